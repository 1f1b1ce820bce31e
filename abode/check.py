import csv
import math
import os
import re
import shutil
import sys
import time as clock
from dataclasses import dataclass, replace
from multiprocessing import Pool
from pathlib import Path

import numpy as np

from abode import curves, emit, kit, measure, runs
from abode import design as design_file
from abode import size as sizing

LIMIT_PCT = 10.0
FIGURES = {"f": "frequency", "i": "core current"}
VC_TOLERANCE = 1e-4
PENDING_KEY = re.compile(r"abode:check(?::(\S+))?$")
ITEM = re.compile(r"[A-Za-z0-9_]+/[a-z]+/[A-Za-z0-9_]+/p\d\d/[fi]")
ROWS = ("f_low_ghz", "f_high_ghz", "lin_err_pct", "i_core_ma")
GROWTH_PCT = 0.2  # a pending miss fails once it is this much further out than its row records


class CheckError(ValueError):
    pass


@dataclass(frozen=True)
class Entry:
    design: str
    view: str
    corner: str
    index: int
    vc: float
    f_pred: float  # GHz
    f_sim: float  # GHz, None where ngspice gave no frequency
    i_pred: float  # mA
    i_sim: float
    reason: str = None  # why f_sim and i_sim are missing

    @property
    def name(self):
        return f"{self.design}/{self.view}/{self.corner}/p{self.index:02d}"

    @property
    def f_err(self):
        return error_pct(self.f_pred, self.f_sim)

    @property
    def i_err(self):
        return error_pct(self.i_pred, self.i_sim)


@dataclass(frozen=True)
class Miss:
    key: str  # DESIGN/VIEW/CORNER/pNN/FIGURE
    error: float  # %, None where a figure is missing
    text: str


# ERRORS

def error_pct(predicted, simulated):
    """Prediction error in % of the simulated figure; None where either is missing."""
    if predicted is None or simulated is None:
        return None
    if not simulated > 0:
        raise CheckError(f"a simulated figure of {simulated} can't be compared")
    return 100.0 * (predicted - simulated) / simulated


def misses(entries, limit=LIMIT_PCT):
    """Every point and figure whose error lies beyond the limit, or which has no simulated figure."""
    found = []
    for entry in entries:
        for figure, error in (("f", entry.f_err), ("i", entry.i_err)):
            key = f"{entry.name}/{figure}"
            if error is None:
                found.append(Miss(key, None, f"{key}: no {FIGURES[figure]} from ngspice at {entry.vc:g} V"
                                  + (f" ({entry.reason})" if entry.reason else "")))
            elif abs(error) > limit:
                found.append(Miss(key, error, f"{key}: {FIGURES[figure]} predicted {error:+.1f} % "
                                  f"from ngspice at {entry.vc:g} V"))
    return found


def spread(errors):
    """Median magnitude and the error of largest magnitude, its sign kept; (None, None) for none."""
    values = [e for e in errors if e is not None]
    if not values:
        return None, None
    return float(np.median(np.abs(values))), max(values, key=abs)


def groups(entries):
    """Entries by (design, view, corner), in their first order."""
    found = {}
    for entry in entries:
        found.setdefault((entry.design, entry.view, entry.corner), []).append(entry)
    return found


# PENDING ROWS

def pending_items(path):
    """Item and recorded error of every 'abode:check:ITEM ERROR reason' row.

    ITEM names one point and figure, DESIGN/VIEW/CORNER/pNN/FIGURE, with no wildcard, so that
    a new miss never hides under an old row. ERROR is the error the row was written for, as
    '-12.3%' or 'none' for a missing figure.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise CheckError(f"pending list {path}: {error.strerror}") from None
    items = {}
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        match = PENDING_KEY.fullmatch(fields[0])
        if not match:
            continue
        where = f"{path}:{number}: {fields[0]}"
        item = match.group(1)
        if not item or not ITEM.fullmatch(item):
            raise CheckError(f"{where} needs an item DESIGN/VIEW/CORNER/pNN/f or /i, without wildcards")
        if len(fields) < 3:
            raise CheckError(f"{where} needs the recorded error (as -12.3% or none) and a reason")
        if fields[1] == "none":
            recorded = None
        else:
            try:
                recorded = float(fields[1].removesuffix("%"))
            except ValueError:
                raise CheckError(f"{where}: {fields[1]!r} is not a recorded error such as -12.3% or none") from None
        if item in items:
            raise CheckError(f"{where} is listed twice")
        items[item] = recorded
    return items


def judge(found, items, checked):
    """Open, pending and stale.

    A miss is pending when its row names it and it has not grown by more than GROWTH_PCT past
    the recorded error (a figure that has gone missing has grown). A row of a checked
    DESIGN/VIEW whose point no longer misses is stale.
    """
    open_, pending = [], []
    for miss in found:
        if miss.key not in items:
            open_.append(miss)
            continue
        recorded = items[miss.key]
        if miss.error is None:
            grown = recorded is not None
        else:
            grown = recorded is not None and abs(miss.error) > abs(recorded) + GROWTH_PCT
        (open_ if grown else pending).append(miss)
    keys = {miss.key for miss in found}
    stale = [item for item in items if tuple(item.split("/")[:2]) in checked and item not in keys]
    return open_, pending, stale


# SIMULATED POINTS

def simulated(folder, design):
    """vc, frequency (GHz), current (mA) and the reason for a missing figure at each point of one corner's
    runs, and the tune bench's rows of that corner."""
    tune = design.tune
    try:
        pairs, reasons = measure.tune_figures(folder, tune.points, design.f_ref_ghz * 1e9, tune.settle_ns * 1e-9,
                                              tune.periods)
    except measure.InputError as error:
        raise CheckError(str(error)) from None
    figures = dict(pairs)
    notes = {}
    for reason in reasons:
        match = re.match(r"point (\d\d): (.*)", reason)
        if match:
            notes[int(match.group(1))] = match.group(2)
    points = []
    for n, vc in enumerate(design.control_points()):
        f, i = figures.get(f"f_zc_ghz_{n:02d}"), figures.get(f"i_core_ma_{n:02d}")
        if f is None and n not in notes:
            raise CheckError(f"{folder}: point {n:02d} has neither a frequency nor a reason")
        run_vc = figures.get(f"vc_{n:02d}")
        if run_vc is None:
            try:
                run_vc = measure.control_voltage(measure.read_wrdata(Path(folder) / f"tune_{n:02d}.dat"))
            except measure.InputError as error:
                raise CheckError(str(error)) from None
        if abs(run_vc - vc) > VC_TOLERANCE:
            raise CheckError(f"{folder}: point {n:02d} ran at {run_vc:.6g} V, the design's point is {vc:.6g} V")
        points.append((vc, f, i, notes.get(n)))
    return points, {key: figures.get(key) for key in ROWS}


def compare(label, view, corner, found, points):
    """Entries of one corner from a predicted curve and the simulated points."""
    if len(found.points) != len(points):
        raise CheckError(f"{label} {view} {corner}: {len(found.points)} predicted points, {len(points)} simulated")
    entries = []
    for n, (point, (vc, f, i, reason)) in enumerate(zip(found.points, points)):
        if abs(point.vc - vc) > VC_TOLERANCE:
            raise CheckError(f"{label} {view} {corner}: point {n:02d} predicted at {point.vc:g} V, run at {vc:g} V")
        for what, value in (("frequency", f), ("core current", i)):
            if value is not None and not value > 0:
                raise CheckError(f"{label} {view} {corner}: point {n:02d} has a simulated {what} of {value:g}")
        for what, value in (("frequency", point.f_hz), ("core current", point.i_core_a)):
            if not (math.isfinite(value) and value > 0):
                raise CheckError(f"{label} {view} {corner}: point {n:02d} has a predicted {what} of {value:g}")
        entries.append(Entry(label, view, corner, n, vc, point.f_hz * 1e-9, f, point.i_core_a * 1e3, i, reason))
    return entries


# CANDIDATES

def width_ratio(sizes):
    return sizes["mp"][0] / sizes["mn"][0]


def other_ratios(spec, geometry, sizes, count):
    """Geometries of the spec's search with another P to N width ratio: the lowest and highest ratio first."""
    own = width_ratio(sizes[geometry])
    others = {}
    for name in spec.search["geometries"]:
        ratio = width_ratio(sizes[name])
        if abs(ratio - own) > 1e-6 and ratio not in others.values():
            others[name] = ratio
    ordered = sorted(others, key=others.get)
    picked = [ordered[0], ordered[-1]] + ordered[1:-1] if len(ordered) > 1 else ordered
    return picked[:count]


def candidate_text(spec, models, geometry):
    """Design text of the candidate that the sizing search picks among one geometry's candidates."""
    sizes = next(iter(models.values())).tables.delay.geometries
    only = {geometry: {device: tuple(value) for device, value in sizes[geometry].items()}}
    narrowed = replace(spec, search=dict(spec.search, geometries=(geometry,)))
    results = [sizing.evaluate(narrowed, models, c) for c in sizing.candidates(narrowed, only)]
    chosen, status, margins = sizing.choose(narrowed, results)
    if chosen is None:
        raise CheckError(f"no candidate of geometry {geometry} can be predicted within the tables")
    return sizing.design_text(narrowed, chosen, status, len(results), margins)


# RUNS

def timed_run(job):
    started = clock.perf_counter()
    status = runs.run_deck(job)
    return status, clock.perf_counter() - started


def point_jobs(design, folder, cells, corners, wiring_ff, title):
    jobs = []
    for corner in corners:
        for n in range(design.tune.points):
            deck = runs.header(corner, cells, f"{title}, point {n:02d}") + emit.tune_point(design, n, wiring_ff)
            jobs.append((str(folder / corner.name / f"p{n:02d}"), deck))
    return jobs


def gather(folder, corners, design, statuses):
    """Copy each point's waves into its corner folder; ngspice's failures by corner."""
    failed = {}
    for corner in corners:
        for n in range(design.tune.points):
            run = folder / corner.name / f"p{n:02d}"
            status = statuses.get(str(run))
            if status:
                failed.setdefault(corner.name, []).append(f"point {n:02d}: ngspice exited with status {status}, "
                                                          f"see {run / 'ngspice.out'}")
            wave = run / f"tune_{n:02d}.dat"
            if wave.exists():
                shutil.copy(wave, folder / corner.name / wave.name)
    return failed


def corner_lines(corner):
    """Lines that a deck of this corner must hold: its model sections, temperature and supply."""
    return [re.compile(rf"\.lib \S*cornerMOSlv\.lib mos_{corner.process}"),
            re.compile(rf"\.lib \S*cornerRES\.lib res_{corner.res}"),
            re.compile(rf"\.lib \S*cornerCAP\.lib cap_{corner.cap}"),
            re.compile(rf"\.temp {corner.temp:g}"), re.compile(rf"\.param vdd={corner.vdd:g}")]


def same_runs(run_folder, netlist, design, corner):
    """The runs in run_folder are the design's tune bench on netlist at corner, made after the netlist was written."""
    run_folder = Path(run_folder)
    try:
        used = (run_folder / "cells.spice").read_text()
        deck = (run_folder / "run.sp").read_text()
        wanted = Path(netlist).read_text()
        written = Path(netlist).stat().st_mtime
        waves = sorted(run_folder.glob("tune_[0-9][0-9].dat"))
        ages = [wave.stat().st_mtime for wave in waves]
    except OSError as error:
        raise CheckError(f"{error.filename}: {error.strerror}") from None
    start = wanted.find(".subckt")
    if start < 0 or wanted[start:].strip() not in used:
        raise CheckError(f"{run_folder}: these runs did not use the extracted netlist {netlist}")

    def steps(text):
        return [line.strip() for line in text.splitlines() if line.strip().startswith(("alter vc", "tran ", "wrdata "))]
    if steps(deck) != steps(emit.tune_bench(design, "")):
        raise CheckError(f"{run_folder}: run.sp is not the tune bench of {design.path}")
    lines = [line.strip() for line in deck.splitlines()]
    for wanted_line in corner_lines(corner):
        if not any(wanted_line.fullmatch(line) for line in lines):
            raise CheckError(f"{run_folder}: run.sp has no line {wanted_line.pattern!r} of corner {corner.name}")
    if any(age < written for age in ages):
        raise CheckError(f"{run_folder}: a wave is older than {netlist}, so it is from an earlier run")
    return waves


# REPORT

def _cell(value, width, digits=3):
    return f"{'none':>{width}}" if value is None else f"{value:>{width}.{digits}f}"


def _pct(value, width=7):
    return f"{'none':>{width}}" if value is None else f"{value:>+{width}.1f}"


def table_lines(entries, limit=LIMIT_PCT):
    lines = [f"{'design/view/corner/point':<36} {'VCTRL':>6} {'f pred':>7} {'f sim':>7} {'err %':>7} "
             f"{'I pred':>7} {'I sim':>7} {'err %':>7}"]
    for e in entries:
        flag = any(err is None or abs(err) > limit for err in (e.f_err, e.i_err))
        lines.append(f"{e.name:<36} {e.vc:6.3f} {_cell(e.f_pred, 7)} {_cell(e.f_sim, 7)} {_pct(e.f_err)} "
                     f"{_cell(e.i_pred, 7)} {_cell(e.i_sim, 7)} {_pct(e.i_err)}" + ("  MISS" if flag else ""))
    return lines


def summary(entries):
    """(label, f median, f worst, current median, current worst) of each design/view/corner, then of each
    design/view over every corner."""
    found = []
    for label, group in [("/".join(key), group) for key, group in groups(entries).items()] + \
            [("/".join(key) + "/every corner", group) for key, group in by_view(entries).items()]:
        found.append((label, *spread([e.f_err for e in group]), *spread([e.i_err for e in group])))
    return found


def summary_lines(entries):
    lines = [f"{'design/view/corner':<40} {'f median':>8} {'f worst':>8} {'I median':>8} {'I worst':>8}"]
    for label, f_median, f_worst, i_median, i_worst in summary(entries):
        lines.append(f"{label:<40} {_cell(f_median, 8, 1)} {_pct(f_worst, 8)} {_cell(i_median, 8, 1)} {_pct(i_worst, 8)}")
    return lines


def by_view(entries):
    found = {}
    for entry in entries:
        found.setdefault((entry.design, entry.view), []).append(entry)
    return found


def row_lines(rows):
    def pair(values, digits):
        return "/".join("none" if v is None else f"{v:.{digits}f}" for v in values)
    lines = [f"{'design/view/corner':<30} {'f_low GHz':>13} {'f_high GHz':>13} {'lin %':>11} {'I mA':>13}"]
    for (design, view, corner), (predicted, found) in rows.items():
        cells = [pair((predicted.get(key), found.get(key)), 2 if key == "lin_err_pct" else 3) for key in ROWS]
        lines.append(f"{design + '/' + view + '/' + corner:<30} {cells[0]:>13} {cells[1]:>13} {cells[2]:>11} "
                     f"{cells[3]:>13}")
    return lines


def write_csv(path, entries):
    with open(path, "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["design", "view", "corner", "point", "vctrl_v", "f_pred_ghz", "f_sim_ghz", "f_err_pct",
                      "i_pred_ma", "i_sim_ma", "i_err_pct", "reason"])
        for e in entries:
            cells = [e.f_pred, e.f_sim, e.f_err, e.i_pred, e.i_sim, e.i_err]
            out.writerow([e.design, e.view, e.corner, e.index, f"{e.vc:.6g}"]
                         + ["" if v is None else f"{v:.6g}" for v in cells] + [e.reason or ""])


def report_text(plan, entries, rows, pended, open_, errors, speed, command):
    lines = [f"<!-- written by {command}; do not edit -->", "", "## Prediction against the tune bench", "",
             f"Each point is the tune bench at one control voltage, run on its own in ngspice and read after "
             f"{plan['runs'][0]['design'].tune.settle_ns:g} ns of settling. An error is (predicted - simulated) / "
             f"simulated. A point misses when an error lies beyond {LIMIT_PCT:g} % or ngspice gives no figure.", ""]
    lines += ["| design | view | geometry | devices of the delay table | wiring per ring node (fF) |",
              "|---|---|---|---|---|"]
    for entry in plan["runs"]:
        wiring = ", ".join(f"{c * 1e15:.2f}" for c in entry["wiring"])
        devices = "post-layout" if entry["view"] == "extracted" else "schematic"
        lines.append(f"| {entry['label']} | {entry['view']} | {entry['geometry']} | {devices} | {wiring} |")
    lines += ["", "| design / view / corner | f median (%) | f worst (%) | current median (%) | current worst (%) |",
              "|---|---|---|---|---|"]
    for label, f_median, f_worst, i_median, i_worst in summary(entries):
        lines.append(f"| {label.replace('/', ' / ')} | {_cell(f_median, 1, 1)} | {_pct(f_worst, 1)} | "
                     f"{_cell(i_median, 1, 1)} | {_pct(i_worst, 1)} |")
    lines += ["", "The rows of the tune bench, predicted / simulated. They are not gated here.", "",
              "| design / view / corner | f_low (GHz) | f_high (GHz) | linearity (%) | current at 1.47 GHz (mA) |",
              "|---|---|---|---|---|"]
    for line in row_lines(rows)[1:]:
        name, *cells = line.split()
        lines.append(f"| {name.replace('/', ' / ')} | " + " | ".join(cells).replace("/", " / ") + " |")
    lines += ["", "## Misses", ""]
    if not (open_ or pended or errors):
        lines.append("None.")
    lines += [f"- open: {m.text}" for m in open_] + [f"- pending: {m.text}" for m in pended]
    lines += [f"- no result: {error}" for error in errors]
    lines += ["", "## Speed", "", speed, ""]
    return "\n".join(lines)


# COMMAND

def check(design_path, spec_path="specs/ringvco_starved.toml", extracted=None, extracted_runs=None, candidates=2,
          jobs=None, out="build/check", pending="signoff/pending", corners=None, report=None, command="abode check",
          stream=None):
    """abode check: returns 0 when every miss is pending, 1 on an open miss or a failed run, 2 on bad input."""
    stream = stream or sys.stdout
    out = Path(out)
    try:
        plan = prepare(design_path, spec_path, extracted, extracted_runs, candidates, out, corners)
        items = pending_items(pending)
    except (CheckError, curves.CurveError) as error:
        print(f"abode: {error}", file=sys.stderr)
        return 2

    work = [job for entry in plan["runs"] for job in entry["jobs"]]
    jobs = jobs or os.cpu_count()
    print(f"check: {len(work)} ngspice runs on {jobs} cores, one thread each", file=stream, flush=True)
    started = clock.perf_counter()
    with Pool(jobs) as pool:
        done = pool.map(timed_run, work, chunksize=1)
    wall = clock.perf_counter() - started
    statuses = {folder: status for (folder, _), (status, _) in zip(work, done)}
    seconds = {folder: took for (folder, _), (_, took) in zip(work, done)}

    entries, errors, rows = [], [], {}
    for entry in plan["runs"]:
        failed = gather(entry["folder"], plan["corners"], entry["design"], statuses) if entry["jobs"] else {}
        for corner in plan["corners"]:
            folder = entry["folder"] / corner.name
            try:
                if corner.name in failed:
                    raise CheckError("; ".join(failed[corner.name]))
                points, found_rows = simulated(folder, entry["design"])
                entries += compare(entry["label"], entry["view"], corner.name, entry["curves"][corner.name], points)
                rows[(entry["label"], entry["view"], corner.name)] = (entry["curves"][corner.name].rows, found_rows)
            except CheckError as error:
                errors.append(f"{entry['label']}/{entry['view']}/{corner.name}: {error}")

    found = misses(entries)
    checked = {(entry["label"], entry["view"]) for entry in plan["runs"]}
    open_, pended, stale = judge(found, items, checked)
    write_csv(out / "check.csv", entries)

    for line in table_lines(entries):
        print(f"check: {line}", file=stream)
    print("check: errors in % of the ngspice figure; median of magnitudes, worst with its sign", file=stream)
    for line in summary_lines(entries):
        print(f"check: {line}", file=stream)
    print("check: rows of the tune bench, predicted / simulated (not gated here)", file=stream)
    for line in row_lines(rows):
        print(f"check: {line}", file=stream)
    bench = plan["benchmark"]
    serial = sum(seconds[folder] for folder, _ in bench["jobs"])
    speed = (f"The prediction of {bench['label']} ({bench['points']} points, {len(plan['corners'])} corners) took "
             f"{bench['seconds'] * 1e3:.1f} ms. Its {len(bench['jobs'])} schematic runs took {serial:.0f} s of "
             f"ngspice added up, {serial / bench['seconds']:.3g} times as long, and all {len(work)} runs of the "
             f"check took {wall:.0f} s of wall time on {jobs} cores.")
    print(f"check: speed: {speed}", file=stream)
    for miss in pended:
        print(f"check: pending miss {miss.text}", file=stream)
    for miss in open_:
        grown = f" (its pending row records {items[miss.key]}%)" if miss.key in items else ""
        print(f"check: MISS {miss.text}{grown}", file=stream)
    for item in stale:
        print(f"check: STALE pending row abode:check:{item} matches no miss", file=stream)
    for error in errors:
        print(f"check: FAILED {error}", file=stream)
    print(f"wrote {out / 'check.csv'}", file=stream)
    if report:
        Path(report).write_text(report_text(plan, entries, rows, pended, open_, errors, speed, command))
        print(f"wrote {report}", file=stream)
    if open_ or stale or errors:
        print(f"check: FAIL, {len(open_)} open misses past {LIMIT_PCT:g} %, {len(pended)} pending, "
              f"{len(stale)} stale pending rows, {len(errors)} corners without a result", file=stream)
        return 1
    print(f"check: PASS, {len(entries)} points within {LIMIT_PCT:g} % or pending ({len(pended)} pending misses)",
          file=stream)
    return 0


def prepare(design_path, spec_path, extracted, extracted_runs, candidates, out, corners=None):
    """Designs, their predicted curves and the ngspice runs that the check compares."""
    if candidates not in (0, 1, 2):
        raise CheckError(f"--candidates must be 0, 1 or 2, not {candidates}")
    if extracted_runs and not extracted:
        raise CheckError("--extracted-runs needs --extracted, the netlist that those runs used")
    design = curves.load_design(design_path)
    spec, models = curves.open_models(spec_path, corners)
    corners = [corner for corner in kit.corners(spec.limits) if corner.name in models]
    wiring_ff = spec.target["wiring_ff"]
    out.mkdir(parents=True, exist_ok=True)
    title = "abode check"

    started = clock.perf_counter()
    geometry, predicted = curves.predicted(design, models)
    seconds = clock.perf_counter() - started

    plan = {"corners": corners, "runs": []}
    entries = [(design.name, design, geometry, predicted)]
    sizes = next(iter(models.values())).tables.delay.geometries
    for other in other_ratios(spec, geometry, sizes, candidates):
        folder = out / f"{design.name}_{other}"
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / "design.toml"
        path.write_text(candidate_text(spec, models, other))
        loaded = curves.load_design(path)
        entries.append((f"{design.name}_{other}", loaded, *curves.predicted(loaded, models)))

    for label, loaded, shape, found in entries:
        folder = out / label / "schematic"
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        cells = folder / f"{loaded.name}.spice"
        cells.write_text(emit.netlist(loaded, f"abode check of {label}"))
        plan["runs"].append({"label": label, "view": "schematic", "design": loaded, "curves": found, "folder": folder,
                             "geometry": shape, "wiring": (wiring_ff * 1e-15,) * loaded.stages,
                             "jobs": point_jobs(loaded, folder, cells.resolve(), corners, wiring_ff, title)})
    plan["benchmark"] = {"label": design.name, "seconds": seconds, "jobs": plan["runs"][0]["jobs"],
                         "points": design.tune.points}

    if extracted:
        wiring = curves.ring_wiring(extracted, design.stages)
        found = curves.predicted(design, curves.post_layout(models), wiring)[1]
        folder = out / design.name / "extracted"
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        if extracted_runs:
            for corner in corners:
                (folder / corner.name).mkdir()
                for wave in same_runs(Path(extracted_runs) / corner.name, extracted, design, corner):
                    shutil.copy(wave, folder / corner.name / wave.name)
            jobs = []
        else:
            jobs = point_jobs(design, folder, Path(extracted).resolve(), corners, 0.0, title)
        plan["runs"].append({"label": design.name, "view": "extracted", "design": design, "curves": found,
                             "folder": folder, "geometry": geometry, "wiring": wiring, "jobs": jobs})
        # the sizing's own prediction, before layout, against the same extracted runs
        plan["runs"].append({"label": design.name, "view": "floorplan", "design": design, "curves": predicted,
                             "folder": folder, "geometry": geometry, "wiring": (wiring_ff * 1e-15,) * design.stages,
                             "jobs": []})
    return plan
