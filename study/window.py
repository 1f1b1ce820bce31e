import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import tomllib
from multiprocessing import Pool
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from abode import emit, kit, runs  # noqa: E402
from abode.measure import InputError, tune_figures  # noqa: E402
from abode.runs import run_deck  # noqa: E402

CORNERS = {corner.name: corner for corner in kit.corners(ROOT / kit.LIMITS)}
F_REF = 1.47e9
SETTLE_NS = 6.0
PERIODS = 10


class StudyError(ValueError):
    pass


def apply_edits(text, edits):
    """The design text with each DEVICE.KEY=VALUE or control.KEY=VALUE edit made in its own table."""
    for edit in edits:
        match = re.fullmatch(r"([a-z]+)\.([a-z_]+)=([-+0-9.e]+)", edit)
        if not match:
            raise StudyError(f"edit {edit!r} is not TABLE.KEY=NUMBER")
        table, key, value = match.groups()
        float(value)
        head = f"[{table}]\n" if table == "control" else f"[device.{table}]\n"
        start = text.find(head)
        if start < 0:
            raise StudyError(f"edit {edit!r}: the design has no table {head.strip()}")
        end = text.find("\n[", start + 1)
        end = len(text) if end < 0 else end + 1
        block = text[start:end]
        if re.search(rf"^{key} = ", block, re.M):
            block = re.sub(rf"^{key} = .*$", f"{key} = {value}", block, count=1, flags=re.M)
        else:
            block = block.rstrip("\n") + f"\n{key} = {value}\n" + ("\n" if end < len(text) else "")
        text = text[:start] + block + text[end:]
    return text


def header(name, cells, title="window study"):
    return runs.header(CORNERS[name], cells, title)


def point_deck(corner, cells, vc, index, stop_ns, wiring_ff, stages, cell="ringvco", step_ps=5.0, title="window study"):
    return header(corner, cells, title) + emit.point_deck(cell, stages, index, vc, stop_ns, step_ps, wiring_ff)


def resistances(design, corners):
    """RDEG at each corner from the kit's rppd model, which abode lut checks against ngspice."""
    rdeg = design["device"]["rdeg"]
    return {name: kit.rppd(CORNERS[name].res).resistance(rdeg["w"], rdeg["l"], rdeg.get("b", 0), CORNERS[name].temp)
            for name in corners}


def summary(corners, figures, resistances, vcs):
    """Window figures of one run: ends, spreads, worst linearity and the largest current at 1.47 GHz."""
    row = {"corners": {}}
    for corner in corners:
        values = figures[corner]
        row["corners"][corner] = {key: values.get(key) for key in ("f_low_ghz", "f_high_ghz", "lin_err_pct", "i_core_ma", "vr_err_mv")}
    mid = len(vcs) // 2
    at_mid = [figures[c].get(f"f_zc_ghz_{mid:02d}") for c in corners]
    row["spread_vctrl"] = max(at_mid) / min(at_mid) if None not in at_mid else None
    # equal V-to-I current: f at one common RDEG current, read from each corner's curve
    curves = {}
    for corner in corners:
        points = [(figures[corner][f"vc_{n:02d}"] + figures[corner].get(f"vr_err_mv_{n:02d}", 0) * 1e-3,
                   figures[corner][f"f_zc_ghz_{n:02d}"]) for n in range(len(vcs)) if f"f_zc_ghz_{n:02d}" in figures[corner]]
        curves[corner] = [(vr / resistances[corner] * 1e6, f) for vr, f in points]
        # period as charge over current plus a fixed delay: 1/f = Q/I + T
        if len(curves[corner]) >= 3:
            slope, fixed = np.polyfit([1 / i for i, _ in curves[corner]], [1 / f for _, f in curves[corner]], 1)
            row["corners"][corner]["charge_fc"] = float(slope)
            row["corners"][corner]["fixed_ps"] = float(fixed * 1e3)
    if all(len(curve) >= 2 for curve in curves.values()):
        low = max(curve[0][0] for curve in curves.values())
        high = min(curve[-1][0] for curve in curves.values())
        if low < high:
            common = (low + high) / 2
            at_current = [float(np.interp(common, [p[0] for p in curves[c]], [p[1] for p in curves[c]])) for c in corners]
            row["spread_current"] = max(at_current) / min(at_current)
            row["common_ua"] = common
    lows = [row["corners"][c]["f_low_ghz"] for c in corners]
    highs = [row["corners"][c]["f_high_ghz"] for c in corners]
    lins = [row["corners"][c]["lin_err_pct"] for c in corners]
    currents = [row["corners"][c]["i_core_ma"] for c in corners]
    row["worst_f_low"] = None if None in lows else max(lows)
    row["worst_f_high"] = None if None in highs else min(highs)
    row["worst_lin"] = None if None in lins else max(lins)
    row["worst_i_core"] = None if None in currents else max(currents)
    return row


def write_variant(name, design_path, edits, replace, out):
    """The variant's design file, netlist and benches in out/name, from the base design, its edits and netlist swaps."""
    base = Path(out) / name
    if base.exists():
        shutil.rmtree(base)
    base.mkdir(parents=True)
    text = apply_edits(Path(design_path).read_text(), edits)
    (base / "design.toml").write_text(text)
    design = tomllib.loads(text)
    emitted = subprocess.run([sys.executable, "-m", "abode", "emit", str(base / "design.toml"), "--no-layout", "--out", str(base)],
                             cwd=ROOT, capture_output=True, text=True)
    if emitted.returncode:
        raise StudyError(f"{name}: abode emit failed: {emitted.stderr.strip()}")
    cells = base / "cells" / f"{design['name']}.spice"
    netlist = cells.read_text()
    for old, new in replace:
        if netlist.count(old) != 1:
            raise StudyError(f"{name}: the netlist holds {netlist.count(old)} copies of {old!r}, not one")
        netlist = netlist.replace(old, new)
    cells.write_text(netlist)
    return base, design, str(cells.resolve())


def copy_tree(tree, design, cells, benches=None):
    """A copy of the project without its build, holding a variant's design file, netlist and benches."""
    if tree.exists():
        shutil.rmtree(tree)
    shutil.copytree(ROOT, tree, ignore=shutil.ignore_patterns(".git", ".venv", "build", "__pycache__", "*.egg-info"))
    shutil.copy(design, tree / "designs" / "ringvco.toml")
    shutil.copy(cells, tree / "cells" / "ringvco.spice")
    for deck in (Path(benches).glob("*.sp") if benches else ()):
        shutil.copy(deck, tree / "benches" / deck.name)
    return tree


def sim_rows(stdout):
    """Each row that signoff sim printed: value, unit, met and corner, or the note of a row not measured."""
    rows = {}
    for line in stdout.splitlines():
        match = re.match(r"row (\w+), (met|missed) on the schematic: (\S+) (\S+) .* at (\w+);", line)
        if match:
            rows[match.group(1)] = {"value": float(match.group(3)), "unit": match.group(4), "met": match.group(2) == "met",
                                    "corner": match.group(5)}
        unmeasured = re.match(r"row (\w+), not measured: (.*)$", line)
        if unmeasured:
            rows[unmeasured.group(1)] = {"value": None, "met": False, "note": unmeasured.group(2)}
    return rows


def run_benches(name, base, benches, jobs):
    """Rows of the project's own benches on the variant's schematic, from signoff sim in a copy of the tree."""
    tree = copy_tree(base / "tree", base / "design.toml", base / "cells" / "ringvco.spice", base / "benches")
    result = subprocess.run(["signoff", "sim", "signoff/ringvco.toml", *benches, "--schematic", "-j", str(min(jobs, 5)),
                             "--out", str(base / "signoff")], cwd=tree, capture_output=True, text=True)
    (base / "signoff.log").write_text(result.stdout + result.stderr)
    rows = sim_rows(result.stdout)
    missing = [bench for bench in benches if not any(row.startswith(ROWS[bench]) for row in rows)]
    if missing:
        raise StudyError(f"{name}: signoff sim printed no row of {', '.join(missing)}; see {base / 'signoff.log'}")
    return rows


ROWS = {"loop": "loop_stability", "ring": "start_gain_margin"}


def run(name, design_path, edits, out, replace=(), tune=True, benches=(), wiring_ff=2.5, floor_ghz=0.35, jobs=8,
        corners=tuple(CORNERS)):
    base, design, cells = write_variant(name, design_path, edits, replace, out)
    row = {"name": name, "edits": list(edits), "replace": [list(pair) for pair in replace]}
    if benches:
        row["rows"] = run_benches(name, base, list(benches), jobs)
    if not tune:
        (base / "result.json").write_text(json.dumps(row, indent=1))
        return row
    vcs = control_points(design)
    points = len(vcs)
    stop_ns = SETTLE_NS + (2 * PERIODS + 3) / floor_ghz
    jobs_list = [(str(base / corner / f"p{n:02d}"), point_deck(corner, cells, vc, n, stop_ns, wiring_ff, design["stages"]))
                 for corner in corners for n, vc in enumerate(vcs)]
    with Pool(jobs) as pool:
        pool.map(run_deck, jobs_list)

    figures, reasons = {}, {}
    for corner in corners:
        for n in range(points):
            wave = base / corner / f"p{n:02d}" / f"tune_{n:02d}.dat"
            if wave.exists():
                shutil.copy(wave, base / corner / wave.name)
        try:
            pairs, why = tune_figures(str(base / corner), points, F_REF, SETTLE_NS * 1e-9, PERIODS)
        except InputError as error:
            pairs, why = [], [str(error)]
        figures[corner], reasons[corner] = dict(pairs), why
    row.update(wiring_ff=wiring_ff, reasons=reasons, figures=figures)
    (base / "result.json").write_text(json.dumps(row, indent=1))
    return summarised(row, design)


def control_points(design):
    return np.linspace(design["control"]["vc_lo"], design["control"]["vc_hi"], design["bench"]["tune"]["points"])


def summarised(row, design):
    """A stored run with its window figures worked out again from its tune points."""
    if "figures" not in row:
        return row
    corners = list(row["figures"])
    return dict(row, **summary(corners, row["figures"], resistances(design, corners), control_points(design)))


def compression_table(ratios=(3.0, 3.5, 4.5), tops=(0.3, 0.5, 0.58, 0.7)):
    """Linearity of f = I / (Q + T I) over a current range, as the tune bench reads it, per range and top f T."""
    from abode.measure import linearity_error_pct
    lines = ["| current range | " + " | ".join(f"f T = {top:g} at the top" for top in tops) + " |",
             "|---" * (len(tops) + 1) + "|"]
    for ratio in ratios:
        cells = []
        for top in tops:
            current = np.linspace(1 / ratio, 1, 11)
            scale = top / (1 - top)
            cells.append(f"{linearity_error_pct(list(current), list(scale * current / (1 + scale * current))):.2f} %")
        lines.append(f"| {ratio:g} to 1 | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def number(value, digits=3):
    return "n/a" if value is None else f"{value:.{digits}f}"


def bench_table(rows):
    lines = ["| run | loop phase margin, worst (deg) | start gain margin, worst (dB) |", "|---|---|---|"]
    for row in rows:
        cells = []
        for name in ("loop_stability", "start_gain_margin"):
            entry = row.get("rows", {}).get(name)
            if entry is None:
                cells.append("not run")
            elif entry["value"] is None:
                count = re.match(r"(\d+) of (\d+) runs", entry["note"])
                first = re.search(r"at (\w+), no line", entry["note"])
                cells.append(f"no value in {count.group(1)} of {count.group(2)} corners, the first {first.group(1)}"
                             if count and first else "no value")
            else:
                cells.append(f"{entry['value']:.1f} at {entry['corner']}")
        lines.append(f"| {row['name']} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def tracking(row, corners):
    errors = [row["corners"][c].get("vr_err_mv") for c in corners]
    if None in errors:
        return "n/a"
    return f"{min(errors):.1f} / {max(errors):.1f}"


def table(rows, corners=tuple(CORNERS)):
    rows = [row for row in rows if "corners" in row]
    lines = ["| run | " + " | ".join(f"{c} f_low / f_high (GHz)" for c in corners)
             + " | spread, equal VCTRL | spread, equal current | worst linearity (%) | largest current at 1.47 GHz (mA) "
             + "| fixed delay T at ss_hot (ps) | V-to-I tracking, least and greatest (mV) |",
             "|---" * (len(corners) + 7) + "|"]
    for row in rows:
        ends = [f"{number(row['corners'][c]['f_low_ghz'])} / {number(row['corners'][c]['f_high_ghz'])}" for c in corners]
        lines.append(f"| {row['name']} | " + " | ".join(ends) + f" | {number(row.get('spread_vctrl'), 2)} | "
                     f"{number(row.get('spread_current'), 2)} | {number(row['worst_lin'], 2)} | {number(row['worst_i_core'])} | "
                     f"{number(row['corners'].get('ss_hot', {}).get('fixed_ps'), 0)} | {tracking(row, corners)} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Schematic tune runs of the window study, one ngspice run per point.")
    parser.add_argument("--runs", default=str(ROOT / "study" / "window.toml"))
    parser.add_argument("--only", action="append", help="run this entry only (repeatable)")
    parser.add_argument("--out", default=str(ROOT / "build" / "study"))
    parser.add_argument("--table", help="write the table of every stored result to this file")
    parser.add_argument("--no-run", action="store_true", help="run nothing, only write the table")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--compression", action="store_true", help="print the linearity of a compressing ring and stop")
    args = parser.parse_args(argv)
    if args.compression:
        print(compression_table())
        return 0
    try:
        kit.kit_root()
    except kit.KitError as error:
        print(f"window: {error}", file=sys.stderr)
        return 2
    try:
        entries = tomllib.loads(Path(args.runs).read_text())["run"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        print(f"window: can't read the runs of {args.runs}: {error}", file=sys.stderr)
        return 2
    names = [entry["name"] for entry in entries]
    unknown = sorted(set(args.only or []) - set(names))
    if unknown:
        print(f"window: no run named {', '.join(unknown)}", file=sys.stderr)
        return 2
    for entry in entries:
        if args.no_run or (args.only and entry["name"] not in args.only):
            continue
        print(f"window: run {entry['name']}", flush=True)
        try:
            row = run(entry["name"], ROOT / entry.get("design", "designs/ringvco.toml"), entry.get("edits", []), args.out,
                      replace=entry.get("replace", []), tune=entry.get("tune", True), benches=entry.get("benches", []),
                      jobs=args.jobs)
        except StudyError as error:
            print(f"window: {error}", file=sys.stderr)
            return 2
        if "corners" in row:
            print(table([row]))
        if "rows" in row:
            print(bench_table([row]))
    if args.table:
        rows = []
        for name in names:
            stored = Path(args.out) / name / "result.json"
            if not stored.exists():
                print(f"window: run {name} has no stored result in {args.out}", file=sys.stderr)
                return 2
            design = tomllib.loads((Path(args.out) / name / "design.toml").read_text())
            rows.append(summarised(json.loads(stored.read_text()), design))
        Path(args.table).write_text("<!-- written by study/window.py --table from the stored runs; do not edit -->\n\n"
                                    + "## Tune runs\n\n" + table(rows) + "\n\n## Loop and ring benches\n\n"
                                    + bench_table([row for row in rows if "rows" in row]) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
