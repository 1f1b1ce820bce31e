import argparse
import json
import math
import os
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from multiprocessing import Pool
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "study"))

from abode import design as design_file  # noqa: E402
from abode import emit as emitter  # noqa: E402
from abode import kit  # noqa: E402
from abode.measure import InputError, tune_figures  # noqa: E402
from window import CORNERS, StudyError, point_deck, run_deck  # noqa: E402

FIGURES = ("f_low_ghz", "f_high_ghz", "lin_err_pct", "i_core_ma")
LABELS = {"f_low_ghz": "f_low", "f_high_ghz": "f_high", "lin_err_pct": "linearity error", "i_core_ma": "current at {f_ref:g} GHz"}
WIRING_FF = 2.5


@dataclass
class Entry:
    name: str
    path: Path
    text: str
    design: design_file.Design
    status: str
    geometry: str
    mirror_ratio: float
    predicted: dict  # corner to {figure: value}, figures absent where the sizing gave none


# DESIGN FILES

def _is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def read_design(path):
    """A sized design with its predicted rows, or StudyError naming what is wrong with the file."""
    path = Path(path)
    try:
        text = path.read_text()
        data = tomllib.loads(text)
    except OSError as error:
        raise StudyError(f"{path}: can't read the design: {error}") from None
    except tomllib.TOMLDecodeError as error:
        raise StudyError(f"{path}: the design is not TOML: {error}") from None
    try:
        design = design_file.load(path)
    except (design_file.DesignError, kit.KitError) as error:
        raise StudyError(str(error)) from None

    sizing = data.get("sizing")
    if not isinstance(sizing, dict):
        raise StudyError(f"{path}: no [sizing] table, so the design was not written by abode size")
    for key, kind in (("status", str), ("geometry", str)):
        if not isinstance(sizing.get(key), kind):
            raise StudyError(f"{path} [sizing]: {key} must be a string, not {sizing.get(key)!r}")
    if not _is_number(sizing.get("mirror_ratio")) or sizing["mirror_ratio"] <= 0:
        raise StudyError(f"{path} [sizing]: mirror_ratio must be a positive number, not {sizing.get('mirror_ratio')!r}")

    predicted = sizing.get("predicted")
    if not isinstance(predicted, dict) or not predicted:
        raise StudyError(f"{path}: no [sizing.predicted.CORNER] tables, so there is nothing to compare")
    for corner, rows in predicted.items():
        where = f"{path} [sizing.predicted.{corner}]"
        if corner not in CORNERS:
            raise StudyError(f"{where}: no corner {corner!r} in {kit.LIMITS}")
        if not isinstance(rows, dict):
            raise StudyError(f"{where} is not a table")
        unknown = sorted(set(rows) - set(FIGURES))
        if unknown:
            raise StudyError(f"{where}: unknown keys {unknown}")
        for key, value in rows.items():
            if not _is_number(value):
                raise StudyError(f"{where}: {key} must be a finite number, not {value!r}")

    return Entry(path.stem, path, text, design, sizing["status"], sizing["geometry"], float(sizing["mirror_ratio"]),
                 predicted)


def read_designs(paths):
    entries = [read_design(path) for path in paths]
    names = [entry.name for entry in entries]
    twins = sorted({name for name in names if names.count(name) > 1})
    if twins:
        raise StudyError(f"two designs share the file name {', '.join(twins)}, and each needs its own run folder")
    return entries


# RUNS

def emit(entry, folder):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "design.toml").write_text(entry.text)
    emitted = subprocess.run([sys.executable, "-m", "abode", "emit", str(folder / "design.toml"), "--no-layout",
                              "--out", str(folder)], cwd=ROOT, capture_output=True, text=True)
    if emitted.returncode:
        raise StudyError(f"{entry.name}: abode emit failed: {emitted.stderr.strip()}")
    cells = folder / "cells" / f"{entry.design.name}.spice"
    if not cells.exists():
        raise StudyError(f"{entry.name}: abode emit wrote no {cells}")
    return cells.resolve()


def point_jobs(entry, folder, cells, wiring_ff, corners=tuple(CORNERS)):
    # The design's own settle_ns and stop times are used, not the window study's 6 ns, because
    # the tune bench of the emitted design reads after them and a new sizing may settle more slowly.
    tune = entry.design.tune
    stops = emitter.stop_times(entry.design)
    jobs = []
    for corner in corners:
        for n, (vc, stop) in enumerate(zip(entry.design.control_points(), stops)):
            deck = point_deck(corner, str(cells), vc, n, stop, wiring_ff, entry.design.stages, cell=entry.design.name,
                              step_ps=tune.step_ps, title=f"stage-count study, {entry.name}")
            jobs.append((str(folder / corner / f"p{n:02d}"), deck))
    return jobs


def collect(entry, folder, codes, wiring_ff, corners=tuple(CORNERS)):
    """Tune figures of every corner from the point runs in folder, stored beside them as result.json."""
    tune = entry.design.tune
    result = {"design": entry.name, "stages": entry.design.stages, "wiring_ff": wiring_ff, "settle_ns": tune.settle_ns,
              "periods": tune.periods, "stop_ns": emitter.stop_times(entry.design),
              "corners": {}}
    for corner in corners:
        failed = []
        for n in range(tune.points):
            run = folder / corner / f"p{n:02d}"
            if codes.get(str(run)):
                failed.append(f"point {n:02d}: ngspice exited with status {codes[str(run)]}, see {shown(run / 'ngspice.out')}")
            wave = run / f"tune_{n:02d}.dat"
            if wave.exists():
                shutil.copy(wave, folder / corner / wave.name)
        try:
            pairs, reasons = tune_figures(str(folder / corner), tune.points, entry.design.f_ref_ghz * 1e9,
                                          tune.settle_ns * 1e-9, tune.periods)
            error = None
        except InputError as problem:
            pairs, reasons, error = [], [], str(problem).replace(str(ROOT) + "/", "")
        result["corners"][corner] = {"figures": dict(pairs), "reasons": reasons, "failed": failed, "error": error}
    (folder / "result.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


def run_all(entries, out, jobs, wiring_ff):
    folders = {entry.name: Path(out) / entry.name for entry in entries}
    work = []
    for entry in entries:
        cells = emit(entry, folders[entry.name])
        work += point_jobs(entry, folders[entry.name], cells, wiring_ff)
    print(f"stages: {len(work)} ngspice runs on {jobs} cores", flush=True)
    with Pool(jobs) as pool:
        codes = dict(zip((folder for folder, _ in work), pool.map(run_deck, work, chunksize=1)))
    return {entry.name: collect(entry, folders[entry.name], codes, wiring_ff) for entry in entries}


def stored(entry, out):
    folder = Path(out) / entry.name
    try:
        kept = (folder / "design.toml").read_text()
        result = json.loads((folder / "result.json").read_text())
    except OSError as error:
        raise StudyError(f"{entry.name}: no stored run in {folder} ({error.strerror}: {error.filename})") from None
    except json.JSONDecodeError as error:
        raise StudyError(f"{entry.name}: {folder / 'result.json'} is not JSON: {error}") from None
    if kept != entry.text:
        raise StudyError(f"{entry.name}: {entry.path} differs from the design of the stored run in {folder}; run it again")
    corners = result.get("corners") if isinstance(result, dict) else None
    if not isinstance(corners, dict) or set(corners) != set(CORNERS):
        raise StudyError(f"{entry.name}: {folder / 'result.json'} does not hold the corners {', '.join(CORNERS)}")
    for corner, found in corners.items():
        if (not isinstance(found, dict) or not isinstance(found.get("figures"), dict)
                or not all(_is_number(value) for value in found["figures"].values())
                or not isinstance(found.get("reasons"), list) or not isinstance(found.get("failed"), list)
                or not _is_number(result.get("settle_ns")) or not _is_number(result.get("wiring_ff"))):
            raise StudyError(f"{entry.name}: {folder / 'result.json'} corner {corner} is garbled")
    return result


# COMPARISON

def error_pct(predicted, simulated):
    """Prediction error in % of the simulated figure; None where either figure is missing."""
    if predicted is None or simulated is None:
        return None
    if simulated <= 0:
        raise StudyError(f"a simulated figure of {simulated} can't be compared")
    return 100 * (predicted - simulated) / simulated


def worst(errors):
    """(error, corner) of the largest magnitude over the corners that have one, or None."""
    given = [(value, corner) for corner, value in errors.items() if value is not None]
    if not given:
        return None
    return max(given, key=lambda pair: abs(pair[0]))


def why_missing(key, found):
    """Reasons a simulated figure is missing, from the stored run of one corner."""
    if found.get("error"):
        return [found["error"]] + found["failed"]
    reasons = [reason for reason in found["reasons"] if reason.startswith(f"{key}:")]
    for reason in list(reasons):
        if " point " in reason:
            point = reason.split(" point ")[1][:2]
            reasons += [other for other in found["reasons"] if other.startswith(f"point {point}:")]
    return (reasons or ["the stored run gives no reason"]) + found["failed"]


def rows(entry, result):
    """Per corner, the predicted and simulated figures, the two errors and the notes on every none."""
    lines = []
    labels = {key: label.format(f_ref=entry.design.f_ref_ghz) for key, label in LABELS.items()}
    for corner in CORNERS:
        found = result["corners"][corner]
        predicted = entry.predicted.get(corner)
        row = {"corner": corner, "predicted": {}, "simulated": {}, "notes": []}
        for key in FIGURES:
            row["predicted"][key] = None if predicted is None else predicted.get(key)
            if row["predicted"][key] is None:
                row["notes"].append(f"predicted {labels[key]} is none: " + (
                    f"the design has no [sizing.predicted.{corner}] table" if predicted is None
                    else "the sizing gave no figure"))
            row["simulated"][key] = found["figures"].get(key)
            if row["simulated"][key] is None:
                row["notes"].append(f"simulated {labels[key]} is none: " + "; ".join(why_missing(key, found)))
            else:
                row["notes"] += [f"simulated {labels[key]} is given, but {reason[len(key) + 2:]}"
                                 for reason in found["reasons"] if reason.startswith(f"{key}:")]
        row["errors"] = {key: error_pct(row["predicted"][key], row["simulated"][key]) for key in ("f_low_ghz", "f_high_ghz")}
        margin = found["figures"].get("settle_margin_ns")
        if _is_number(margin) and margin < 0:
            row["notes"].append(f"VR settled {-margin:.1f} ns after the {result['settle_ns']:g} ns settling time, "
                                "so the figures were read while the bias still moved")
        lines.append(row)
    return lines


def number(value, digits=3):
    return "none" if value is None else f"{value:.{digits}f}"


def signed(value):
    return "none" if value is None else f"{value:+.1f}"


def pair(row, key, digits=3):
    return f"{number(row['predicted'][key], digits)} / {number(row['simulated'][key], digits)}"


def shown(out):
    out = Path(out).resolve()
    return out.relative_to(ROOT).as_posix() if out.is_relative_to(ROOT) else str(out)


def table(entries, results, out):
    references = {entry.design.f_ref_ghz for entry in entries}
    current = LABELS["i_core_ma"].format(f_ref=references.pop()) if len(references) == 1 else "current at f_ref"
    head = ("| design | stages | geometry | mirror ratio | control range (V) | corner | f_low (GHz) | f_high (GHz) "
            f"| linearity error (%) | {current} (mA) | f_low error (%) | f_high error (%) |")
    lines = [f"<!-- written by study/stages.py from the stored runs in {shown(out)}; do not edit -->", "",
             "## Prediction against schematic tune runs", ""]
    settings = sorted({(results[e.name]["wiring_ff"], results[e.name]["settle_ns"]) for e in entries})
    for wiring, settle in settings:
        lines.append(f"Each point ran on the schematic with {wiring:g} fF on every ring node, and was read after "
                     f"{settle:g} ns of settling.")
    lines += ["Each figure is given as predicted / simulated, and the error is (predicted - simulated) / simulated. "
              "An error is none where either of its figures is none.", "", head, "|---" * 12 + "|"]
    notes, worst_lines = [], []
    for entry in entries:
        design = entry.design
        found = rows(entry, results[entry.name])
        for row in found:
            lines.append(f"| {entry.name} | {design.stages} | {entry.geometry} | {entry.mirror_ratio:g} "
                         f"| {design.vc_lo:g} to {design.vc_hi:g} | {row['corner']} | {pair(row, 'f_low_ghz')} "
                         f"| {pair(row, 'f_high_ghz')} | {pair(row, 'lin_err_pct', 2)} | {pair(row, 'i_core_ma')} "
                         f"| {signed(row['errors']['f_low_ghz'])} | {signed(row['errors']['f_high_ghz'])} |")
            notes += [f"- {entry.name}, {row['corner']}, {note}" for note in row["notes"]]
        cells = []
        for key in ("f_low_ghz", "f_high_ghz"):
            errors = {row["corner"]: row["errors"][key] for row in found}
            picked = worst(errors)
            missing = [corner for corner, value in errors.items() if value is None]
            cell = "none" if picked is None else f"{picked[0]:+.1f} at {picked[1]}"
            if picked is not None and missing:
                cell += f" (none at {', '.join(missing)})"
            cells.append(cell)
        worst_lines.append(f"| {entry.name} | {design.stages} | {entry.status} | {cells[0]} | {cells[1]} |")
    if notes:
        lines += ["", "Notes on the figures:", ""] + notes
    lines += ["", "## Worst error over the corners", "",
              "| design | stages | sizing status | f_low error (%) | f_high error (%) |", "|---" * 5 + "|"] + worst_lines
    return "\n".join(lines) + "\n"


def failed_runs(results):
    return [f"{name}, {corner}: {found['error'] or '; '.join(found['failed'])}"
            for name, result in results.items() for corner, found in result["corners"].items()
            if found["error"] or found["failed"]]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Schematic tune runs of sized designs against their predicted rows.")
    parser.add_argument("designs", nargs="+", metavar="DESIGN")
    parser.add_argument("--table", help="write the comparison table to this file")
    parser.add_argument("--out", default=str(ROOT / "build" / "study" / "stages"))
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--wiring-ff", type=float, default=WIRING_FF, help="wiring capacitance on every ring node")
    parser.add_argument("--no-run", action="store_true", help="run nothing, write the table from the stored runs")
    args = parser.parse_args(argv)
    if args.jobs < 1 or not (math.isfinite(args.wiring_ff) and args.wiring_ff >= 0):
        print("stages: --jobs must be at least 1 and --wiring-ff a number of fF of at least 0", file=sys.stderr)
        return 2

    try:
        entries = read_designs(args.designs)
        if args.no_run:
            results = {entry.name: stored(entry, args.out) for entry in entries}
        else:
            kit.kit_root()
            results = run_all(entries, args.out, args.jobs, args.wiring_ff)
        text = table(entries, results, args.out)
    except (StudyError, kit.KitError) as error:
        print(f"stages: {error}", file=sys.stderr)
        return 2

    print(text, end="")
    if args.table:
        Path(args.table).write_text(text)
    failed = failed_runs(results)
    for line in failed:
        print(f"stages: failed run, {line}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
