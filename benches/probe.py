import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from abode import probe  # noqa: E402
from abode.measure import print_figures  # noqa: E402

ERRORS = re.compile(r"error|timestep too small|aborted|singular", re.I)


def main():
    parser = argparse.ArgumentParser(description="Run a probe deck on the cell netlist with Tian's probe in place.")
    parser.add_argument("deck", help="benches/loop.sp or benches/ring.sp")
    parser.add_argument("--cell", default="ringvco")
    args = parser.parse_args()
    environment = {key: os.environ.get(key) for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")}
    missing = [key for key, value in environment.items() if not value]
    if missing:
        print(f"probe: {', '.join(missing)} not set", file=sys.stderr)
        return 2
    deck = Path(args.deck)
    bench = deck.stem
    folder = Path(environment["SIGNOFF_DIR"])
    try:
        text = deck.read_text()
        width, gate, side = probe.probe_of(text)
        probed, moved = probe.insert(Path(environment["SIGNOFF_NETLIST"]).read_text(), args.cell, gate, side, width)
    except (OSError, probe.ProbeError) as error:
        print(f"probe: {error}", file=sys.stderr)
        return 2
    print(f"probe: {moved} gates, {width:g} um in all, moved to the probe", file=sys.stderr)
    (folder / "probed.spice").write_text(probed)
    body = text.split("\n", 1)[1]
    (folder / "probe.sp").write_text(f"* {bench} probe run\n.include {environment['SIGNOFF_HEADER']}\n"
                                     f".include probed.spice\n{body}")
    spiceinit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if spiceinit.is_file() and not (folder / ".spiceinit").exists():
        shutil.copy(spiceinit, folder / ".spiceinit")
    kit = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    run = subprocess.run(["ngspice", "-b", "probe.sp"], cwd=folder, capture_output=True, text=True, env=kit)
    (folder / "probe.log").write_text(run.stdout + run.stderr)
    bad = [line for line in (run.stdout + run.stderr).splitlines() if ERRORS.search(line)]
    if run.returncode != 0 or bad:
        print(f"probe: ngspice exit {run.returncode}; {bad[0] if bad else 'see probe.log'}", file=sys.stderr)
        return 1
    try:
        if bench == "step":
            figures, reasons = probe.step_figures(folder, probe.loop_gains(folder, bench, 1))
        else:
            gains = probe.loop_gains(folder, bench)
            figures, reasons = (probe.loop_figures if bench == "loop" else probe.ring_figures)(gains)
    except probe.ProbeError as error:
        print(f"probe: {error}", file=sys.stderr)
        return 1
    return print_figures(figures, reasons)


if __name__ == "__main__":
    sys.exit(main())
