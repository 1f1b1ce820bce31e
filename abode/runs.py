import os
import shutil
import subprocess
from pathlib import Path

from abode import kit


def header(corner, cells, title):
    """Models, temperature and supply of one corner, and the netlist under test."""
    models = kit.model_dir()
    return (f"* {title}, {corner.name}\n.lib {models}/cornerMOSlv.lib mos_{corner.process}\n"
            f".lib {models}/cornerRES.lib res_{corner.res}\n.lib {models}/cornerCAP.lib cap_{corner.cap}\n"
            f".temp {corner.temp:g}\n.param vdd={corner.vdd:g}\n.include {cells}\n")


def run_deck(job):
    """ngspice on one deck in its own folder; returns its exit status."""
    folder, text = job
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit.spiceinit(), folder / ".spiceinit")
    (folder / "run.sp").write_text(text)
    env = dict(os.environ, PDK=kit.KIT)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env, capture_output=True, text=True)
    (folder / "ngspice.out").write_text(result.stdout + result.stderr)
    return result.returncode
