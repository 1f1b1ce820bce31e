import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from abode import kit
from abode.measure import NoFigure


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


# SIGNOFF COMMANDS

SIGNOFF_KEYS = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")


def signoff_environment(environ):
    """The header, netlist and run folder that signoff gives a command bench, and the keys it left unset."""
    found = {key: environ.get(key) for key in SIGNOFF_KEYS}
    return found, [key for key, value in found.items() if not value]


# POINTS OF A BENCH DECK

POINT_LINE = re.compile(r"^\* (?:BAND \d+, )?POINT \d\d$", re.M)
TRAN = re.compile(r"^tran (\S+) (\S+)n( 0 \S+p)?$", re.M)
WRDATA = re.compile(r"^wrdata (\S+\.dat) ", re.M)
TAIL = ".endc\n.end\n"


class RunError(ValueError):
    """A bench deck that cannot be split into its points."""


@dataclass(frozen=True)
class DeckPoint:
    text: str
    wave: str
    stop_ns: float


def deck_points(text):
    """The head of a bench deck (title, circuit and control settings) and its points.

    A point runs from its '* POINT NN' or '* BAND B, POINT NN' line to the next, and holds exactly
    one tran whose stop time is in ns (and perhaps a largest step in ps after a start time of 0) and one
    wrdata. The deck ends with .endc and .end.
    """
    starts = [match.start() for match in POINT_LINE.finditer(text)]
    if not starts:
        raise RunError("the deck has no '* POINT NN' lines")
    if not text.endswith(TAIL):
        raise RunError("the deck does not end with .endc and .end")
    end = len(text) - len(TAIL)
    points = []
    for start, stop in zip(starts, starts[1:] + [end]):
        block = text[start:stop].rstrip("\n") + "\n"
        title = block.splitlines()[0]
        trans, waves = TRAN.findall(block), WRDATA.findall(block)
        if len(trans) != 1 or len(waves) != 1:
            raise RunError(f"{title}: {len(trans)} tran lines with a stop in ns and {len(waves)} wrdata lines, "
                           "one each needed")
        try:
            stop_ns = float(trans[0][1])
        except ValueError:
            raise RunError(f"{title}: the stop time {trans[0][1]}n is not a number") from None
        points.append(DeckPoint(block, waves[0], stop_ns))
    names = [point.wave for point in points]
    if len(set(names)) != len(names):
        raise RunError(f"the points write {', '.join(names)}, so some share a file")
    return text[:starts[0]], points


def single_point(head, point, stop_ns):
    """One point of a bench deck as a deck of its own, stopped at stop_ns."""
    block = TRAN.sub(lambda match: f"tran {match.group(1)} {stop_ns:.6g}n{match.group(3) or ''}", point.text)
    return head + block + TAIL


def start_runs(points, short_stop_ns, simulate, judge):
    """Each start point, first run to short_stop_ns and run again to its own stop where the ring has not started.

    simulate(point, stop_ns) runs one point and returns its folder; judge(path) gives the start time
    or raises NoFigure. The result maps each wave name to (the start time, or the reason for none,
    and the stop time of the run judged).
    """
    found = {}
    for point in points:
        stops = [short_stop_ns, point.stop_ns] if short_stop_ns < point.stop_ns else [point.stop_ns]
        for stop in stops:
            folder = Path(simulate(point, stop))
            try:
                found[point.wave] = (judge(folder / point.wave), stop)
                break
            except NoFigure as reason:
                found[point.wave] = (str(reason), stop)
    return found
