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
sys.path.insert(0, str(ROOT / "study"))

from abode import design as design_file  # noqa: E402
from abode import emit, kit  # noqa: E402
from abode.measure import (HYSTERESIS, InputError, NoFigure, duty_cycle_pct, read_wrdata,  # noqa: E402
                           rising_crossings, tune_figures, window_mean)
from abode.runs import run_deck  # noqa: E402
from window import CORNERS, StudyError, apply_edits, copy_tree, header, sim_rows  # noqa: E402

F_REF = 1.47
WIRING_FF = 2.5
FLOOR_GHZ = 0.35
RANGE_GHZ = (1.0, 2.0)
# margins of the rail study: band 0 at most 0.9 GHz at VC_LO, the top band at least 2.2 GHz at VC_HI,
# neighbouring bands overlapping by 10 % where both are needed, 50 mV of the feed above its VDsat
LOW_TARGET = 0.9
HIGH_TARGET = 2.2
OVERLAP_PCT = 10.0
HEADROOM_V = 0.05
SS = ("ss_cold", "ss_hot")
ROWS = {"loop": "loop_stability", "ring": "start_gain_margin", "start": "startup", "start_range": "startup_mid",
        "tune": "tuning_low", "step": "loop_step_agreement"}
COLUMNS = ("time", "v(out)", "v(vdd)", "v(xdut.vring)", "v(xdut.vbp)")


# VARIANTS

def variant_text(base_text, entry):
    """The design text of one run: rail options, added device tables, then number edits."""
    text = base_text
    start = text.find("\n[rail]\n")
    if entry.get("rail") and start < 0:
        raise StudyError(f"{entry['name']}: the base design has no [rail] table")
    for key, value in entry.get("rail", {}).items():
        end = text.find("\n[", start + 1)
        end = len(text) if end < 0 else end
        shown = f'"{value}"' if isinstance(value, str) else str(value)
        block, count = re.subn(rf"^{key} = .*$", f"{key} = {shown}", text[start:end], count=1, flags=re.M)
        if not count:
            raise StudyError(f"{entry['name']}: the base design's [rail] table has no key {key}")
        text = text[:start] + block + text[end:]
    for name in entry.get("drop", []):
        start = text.find(f"[device.{name}]\n")
        if start < 0:
            raise StudyError(f"{entry['name']}: the base design has no device {name} to drop")
        end = text.find("\n[", start + 1)
        text = text[:start] + ("" if end < 0 else text[end + 1:])
    for name, table in entry.get("add", {}).items():
        if f"[device.{name}]" in text:
            raise StudyError(f"{entry['name']}: the base design already has device {name}")
        body = "\n".join(f"{k} = " + (f'"{v}"' if isinstance(v, str) else str(v)) for k, v in table.items())
        text = text.rstrip("\n") + f"\n\n[device.{name}]\n{body}\n"
    for key, value in entry.get("tune", {}).items():
        start = text.find("\n[bench.tune]\n")
        end = text.find("\n[", start + 1)
        block, count = re.subn(rf"^{key} = .*$", f"{key} = {value}", text[start:end], count=1, flags=re.M)
        if start < 0 or not count:
            raise StudyError(f"{entry['name']}: the base design's [bench.tune] table has no key {key}")
        text = text[:start] + block + text[end:]
    return apply_edits(text, entry.get("edits", []))


def write_variant(entry, out):
    base = Path(out).resolve() / entry["name"]
    if base.exists():
        shutil.rmtree(base)
    base.mkdir(parents=True)
    text = variant_text((ROOT / entry.get("design", "study/rail.toml")).read_text(), entry)
    (base / "design.toml").write_text(text)
    try:
        design = design_file.load(base / "design.toml")
    except design_file.DesignError as error:
        raise StudyError(f"{entry['name']}: {error}") from None
    emitted = subprocess.run([sys.executable, "-m", "abode", "emit", str(base / "design.toml"), "--no-layout",
                              "--out", str(base / "emit")], cwd=ROOT, capture_output=True, text=True)
    if emitted.returncode:
        raise StudyError(f"{entry['name']}: abode emit failed: {emitted.stderr.strip()}")
    cells = base / "emit" / "cells" / "ringvco.spice"
    netlist = cells.read_text()
    for old, new in entry.get("replace", []):
        if netlist.count(old) != 1:
            raise StudyError(f"{entry['name']}: the netlist holds {netlist.count(old)} copies of {old!r}, not one")
        netlist = netlist.replace(old, new)
    cells.write_text(netlist)
    return base, design


# POINT FIGURES

def point_extras(wave, start, stop):
    """Rail voltage, VBP and the duty cycle at OUT over the tune bench's window."""
    figures = {"vring_v": window_mean(wave["time"], wave["v(xdut.vring)"], start, stop),
               "vbp_v": window_mean(wave["time"], wave["v(xdut.vbp)"], start, stop)}
    try:
        figures["duty_pct"] = duty_cycle_pct(wave["time"], wave["v(out)"], wave["v(vdd)"], start, stop)
    except NoFigure as reason:
        figures["duty_reason"] = str(reason)
    return figures


def window_of(wave, settle_ns, periods):
    """The tune bench's two windows of whole periods after the settling time, or None."""
    crossings = rising_crossings(wave["time"], wave["v(out)"], 0.5 * wave["v(vdd)"], HYSTERESIS * wave["v(vdd)"])
    crossings = crossings[crossings >= settle_ns * 1e-9]
    if len(crossings) < 2 * periods + 1:
        return None
    return crossings[0], crossings[2 * periods]


HEADROOM_DECK = """* rail feed headroom, {corner}
.lib {models}/cornerMOSlv.lib mos_{process}
.temp {temp:g}
VDD vdd 0 {vdd:g}
VG g 0 {vbp:.6g}
VD d 0 {vring:.6g}
{devices}
.control
op
{prints}
.endc
.end
"""


def headroom(folder, corner, design, vbp, vring, band):
    """VDS less VDsat of the feed and of a band finger (behind its switch, where it has one), from an op run.

    Each device carries its share of one stage at the mean VBP and VRING of the point.
    """
    names = ["mpr"] + (["mprb"] if band else [])
    lines = [f"Xmpr d g vdd vdd {emit.instance(design.devices['mpr'])}"]
    source = "vdd"
    if band and design.rail["switch"] == "source":
        lines.append(f"Xmsw fs 0 vdd vdd {emit.instance(design.devices['msw'])}")
        source = "fs"
    if band:
        lines.append(f"Xmprb d g {source} vdd {emit.instance(design.devices['mprb'])}")
    prints = "\n".join(f"print @n.x{name}.nsg13_lv_pmos[vdss] @n.x{name}.nsg13_lv_pmos[vds]" for name in names)
    c = CORNERS[corner]
    text = HEADROOM_DECK.format(corner=corner, models=kit.model_dir(), process=c.process, temp=c.temp, vdd=c.vdd,
                                vbp=vbp, vring=vring, devices="\n".join(lines), prints=prints)
    run_deck((str(folder), text))
    out = (Path(folder) / "ngspice.out").read_text()
    found = {}
    for name in names:
        values = dict(re.findall(rf"@n\.x{name}\.nsg13_lv_pmos\[(vdss|vds)\] = (\S+)", out))
        if set(values) != {"vdss", "vds"}:
            raise StudyError(f"{folder}: the op run printed no VDS and VDsat of {name}")
        found[name] = abs(float(values["vds"])) - float(values["vdss"])
    return found


# ONE RUN

def run(entry, out, jobs):
    base, design = write_variant(entry, out)
    row = {"name": entry["name"], "about": entry.get("about", ""), "bands": design.bands}
    if entry.get("benches"):
        rows = run_benches(entry["name"], base, design, entry["benches"], jobs)
        row["rows"] = {"0" if design.bands == 1 else "both": rows}
    if not entry.get("tune", True):
        (base / "result.json").write_text(json.dumps(row, indent=1))
        return row
    vcs = design.control_points()
    settle, periods = design.tune.settle_ns, design.tune.periods
    stop_ns = settle + (2 * periods + 3) / entry.get("floor_ghz", FLOOR_GHZ)
    decks = []
    cells = str((base / "emit" / "cells" / "ringvco.spice").resolve())
    for band in range(design.bands):
        for corner in CORNERS:
            for n, vc in enumerate(vcs):
                deck = header(corner, cells, "rail study") + emit.point_deck(
                    design.name, design.stages, n, vc, stop_ns, design.tune.step_ps, WIRING_FF, bands=design.bands,
                    band=band if design.bands > 1 else None, extra=emit.tune_columns(design))
                decks.append((str(base / f"b{band}" / corner / f"p{n:02d}"), deck))
    with Pool(jobs) as pool:
        pool.map(run_deck, decks)
    row["figures"], row["reasons"], row["points"], row["headroom"] = {}, {}, {}, {}
    for band in range(design.bands):
        for corner in CORNERS:
            key = f"{band}/{corner}"
            folder = base / f"b{band}" / corner
            points = []
            for n in range(len(vcs)):
                wave_path = folder / f"p{n:02d}" / f"tune_{n:02d}.dat"
                extras = {}
                if wave_path.exists():
                    shutil.copy(wave_path, folder / wave_path.name)
                    try:
                        wave = read_wrdata(wave_path, COLUMNS)
                        window = window_of(wave, settle, periods)
                        if window:
                            extras = point_extras(wave, *window)
                    except InputError:
                        pass
                points.append(extras)
            try:
                pairs, why = tune_figures(str(folder), len(vcs), F_REF * 1e9, settle * 1e-9, periods)
            except InputError as error:
                pairs, why = [], [str(error)]
            row["figures"][key], row["reasons"][key], row["points"][key] = dict(pairs), why, points
            top = points[-1]
            if band == design.bands - 1 and "vring_v" in top:
                row["headroom"][corner] = headroom(folder / "headroom", corner, design, top["vbp_v"], top["vring_v"], band)
    (base / "result.json").write_text(json.dumps(row, indent=1))
    return row


PORTS = 'ports = "VCTRL BAND OUT VDD VDDO VSS"'


def band_tree(name, base, design, folder):
    """A copy of the tree with the variant's netlist and benches; a ring of one band has no band input among its ports."""
    emitted = base / "emit"
    tree = copy_tree(base / folder, base / "design.toml", emitted / "cells" / "ringvco.spice", emitted / "benches")
    if design.bands == 1:
        config = tree / "signoff" / "ringvco.toml"
        text = config.read_text()
        if text.count(PORTS) != 1:
            raise StudyError(f"{name}: signoff/ringvco.toml has no single port line with the band input to take out")
        config.write_text(text.replace(PORTS, 'ports = "VCTRL OUT VDD VDDO VSS"'))
    return tree


def run_benches(name, base, design, benches, jobs):
    """Rows of the project's own benches on the variant's schematic, every band read together, from signoff sim in a copy
    of the tree."""
    tree = band_tree(name, base, design, "tree")
    result = subprocess.run(["signoff", "sim", "signoff/ringvco.toml", *benches, "--schematic", "-j", str(min(jobs, 5)),
                             "--out", str(base / "signoff")], cwd=tree, capture_output=True, text=True)
    (base / "signoff.log").write_text(result.stdout + result.stderr)
    rows = sim_rows(result.stdout)
    missing = [bench for bench in benches if not any(row.startswith(ROWS.get(bench, bench)) for row in rows)]
    if missing:
        raise StudyError(f"{name}: signoff sim printed no row of {', '.join(missing)}; see {base / 'signoff.log'}")
    shutil.rmtree(tree)
    return rows


# MISMATCH

MC_HEAD = """* {name} mismatch spot check of the rail study, band {band}, written by study/rail.py
VDD vdd 0 {{vdd}}
VDDO vddo 0 {{vdd}}
VC vc 0 {vc}
{dut}{wires}.ic v(xdut.n0)=0 v(xdut.n1)={{vdd}}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(vc) v(vdd) v(xdut.vr) v(xdut.vring) {nodes}
"""

MC_POINT = """
* POINT {index:02d}
alter vc dc={vc}
tran {step}p {stop}n
wrdata mc_{index:02d}.dat v(out) v(vc) v(vdd) v(xdut.vr) v(xdut.vring) {nodes}
reset
"""


def mismatch_deck(design, band, floor_ghz):
    """VC_LO, mid-range and VC_HI in one deck: one sample keeps its mismatch across the points."""
    nodes = " ".join(f"v(xdut.n{k})" for k in range(design.stages))
    wires = "".join(f"CW{k} xdut.n{k} 0 {WIRING_FF:g}f\n" for k in range(design.stages))
    stop = design.tune.settle_ns + (2 * design.tune.periods + 3) / floor_ghz
    text = MC_HEAD.format(name=design.name, band=band, vc=design.vc_lo, dut=emit.dut(design, band if design.bands > 1 else None),
                          wires=wires, nodes=nodes)
    for index, vc in enumerate(design.probe_points()):
        text += MC_POINT.format(index=index, vc=vc, step=emit.number(design.tune.step_ps), stop=f"{stop:.1f}", nodes=nodes)
    return text + ".endc\n.end\n"


def run_mismatch(entry, out, band, samples, jobs):
    """signoff sim of the mismatch deck at tt with fixed-seed samples, in a copy of the tree, apart from the tune runs."""
    base, design = write_variant(dict(entry, name=f"{entry['name']}_mc"), out)
    tree = band_tree(entry["name"], base, design, f"mc_tree{band}")
    (tree / "benches" / "mc.sp").write_text(mismatch_deck(design, band, entry.get("floor_ghz", FLOOR_GHZ)))
    config = tree / "signoff" / "ringvco.toml"
    text = config.read_text()
    text += ('\n[[bench]]\nname = "mc"\ndeck = "benches/mc.sp"\n'
             f'post = "python3 study/rail_mc_post.py --stages {design.stages} --settle-ns {design.tune.settle_ns:g} '
             f'--periods {design.tune.periods}"\n')
    for figure in ("spread", "vr_err", "f"):
        for point in ("lo", "mid", "hi"):
            unit = {"spread": "pct", "vr_err": "mv", "f": "ghz"}[figure]
            bound = {"spread": "max = 5.0", "vr_err": "min = -10.0\nmax = 10.0", "f": "min = 0.0"}[figure]
            text += (f'\n[[spec]]\nname = "mc_{figure}_{point}"\nfigure = "mc.{figure}_{point}_{unit}"\n{bound}\n'
                     f'samples = {samples}\nstretch = true\ncorners = ["tt"]\nreason = "the rail study\'s mismatch spot check"\n')
    config.write_text(text)
    out_dir = (base / f"mc{band}").resolve()
    result = subprocess.run(["signoff", "sim", "signoff/ringvco.toml", "mc", "--schematic", "--corner", "tt",
                             "--samples", str(samples), "-j", str(jobs), "--out", str(out_dir)],
                            cwd=tree, capture_output=True, text=True)
    (base / f"mc{band}.log").write_text(result.stdout + result.stderr)
    if result.returncode:
        raise StudyError(f"{entry['name']}: signoff sim of the mismatch deck failed; see {base / f'mc{band}.log'}")
    nominal_dir = base / f"mc{band}_nominal"
    cells = str((base / "emit" / "cells" / "ringvco.spice").resolve())
    run_deck((str(nominal_dir), header("tt", cells, "rail study mismatch, nominal") + mismatch_deck(
        design, band, entry.get("floor_ghz", FLOOR_GHZ)).split("\n", 1)[1]))
    sys.path.insert(0, str(ROOT / "study"))
    from rail_mc_post import figures_of
    nominal, reasons = figures_of(nominal_dir, design.stages, design.tune.settle_ns, design.tune.periods)
    if reasons:
        raise StudyError(f"{entry['name']}: the nominal mismatch deck gave no figure: {'; '.join(reasons)}")
    summary = mismatch_summary(out_dir / "spec" / "values.csv", dict(nominal))
    shutil.rmtree(tree)
    stored = Path(out) / entry["name"]
    stored.mkdir(parents=True, exist_ok=True)
    (stored / f"mc{band}.json").write_text(json.dumps(dict(summary, samples=samples), indent=1))
    return summary


def mismatch_table(name, band, summary):
    lines = [f"Run {name}, band {band}, tt, {summary['samples']} samples of `signoff sim --samples` (seeds 1 to "
             f"{summary['samples']}):", "",
             "| figure | nominal | mean | sigma | least | greatest | past the bound |", "|---|---|---|---|---|---|---|"]
    labels = {"spread": "stage delay spread (%)", "vr_err": "VR - VCTRL (mV)", "f": "frequency (GHz)"}
    points = {"lo": "VC_LO", "mid": "mid-range", "hi": "VC_HI"}
    for key, value in summary.items():
        if key == "samples":
            continue
        figure, point = key.rsplit("_", 1)
        bound = {"spread": "over 5 %", "vr_err": "past 10 mV", "f": ""}[figure]
        lines.append(f"| {labels[figure]} at {points[point]} | {number(value['nominal'], 3)} | {number(value['mean'], 3)} | "
                     f"{number(value['sigma'], 3)} | {number(value['min'], 3)} | {number(value['max'], 3)} | "
                     f"{str(value['past']) + ' ' + bound if bound else ''} |")
    return "\n".join(lines)


MC_BOUNDS = {"spread": (None, 5.0), "vr_err": (-10.0, 10.0), "f": (None, None)}


def mismatch_summary(values_csv, nominal):
    """Nominal, mean, sigma, least, greatest and the count past the study's bound of every mismatch figure."""
    import csv
    rows = {}
    try:
        with open(values_csv) as handle:
            for number, record in enumerate(csv.DictReader(handle), 2):
                if not record["row"].startswith("mc_") or not re.search(r"\bsample \d+$", record["where"]):
                    continue
                try:
                    rows.setdefault(record["row"][3:], []).append(float(record["value"]))
                except (TypeError, ValueError):
                    raise StudyError(f"{values_csv} line {number}: {record['value']!r} is not a number") from None
    except OSError as error:
        raise StudyError(f"{values_csv}: can't be read ({error})") from None
    if not rows:
        raise StudyError(f"{values_csv}: no sample of a mismatch row")
    expected = {f"{figure}_{point}" for figure in MC_BOUNDS for point in ("lo", "mid", "hi")}
    if set(rows) != expected:
        raise StudyError(f"{values_csv}: mismatch rows missing {sorted(expected - set(rows))}, "
                         f"unknown {sorted(set(rows) - expected)}")
    counts = {len(values) for values in rows.values()}
    if len(counts) != 1 or counts.pop() < 2:
        raise StudyError(f"{values_csv}: the mismatch rows hold unequal or too few samples "
                         f"({', '.join(f'{k} {len(v)}' for k, v in sorted(rows.items()))})")
    found = {}
    for name, values in rows.items():
        figure = name.rsplit("_", 1)[0]
        low, high = MC_BOUNDS[figure]
        values = np.array(values)
        unit = {"spread": "pct", "vr_err": "mv", "f": "ghz"}[figure]
        found[name] = {"nominal": nominal.get(f"{name}_{unit}"), "mean": float(values.mean()),
                       "sigma": float(values.std(ddof=1)), "min": float(values.min()), "max": float(values.max()),
                       "samples": len(values),
                       "past": int(np.sum((values < low) if low is not None else 0) + np.sum((values > high) if high is not None else 0))}
    return found


# SUMMARY

def band_windows(row):
    """Per corner and band: f at the ends, linearity, current at 1.47 GHz, tracking, rail and duty ranges."""
    windows = {}
    for key, figures in row["figures"].items():
        band, corner = key.split("/")
        points = row["points"][key]
        rails = [p["vring_v"] for p in points if "vring_v" in p]
        duties = [p.get("duty_pct") for p in points if "vring_v" in p]
        windows.setdefault(corner, {})[int(band)] = {
            "f_low": figures.get("f_low_ghz"), "f_high": figures.get("f_high_ghz"), "lin": figures.get("lin_err_pct"),
            "i_core": figures.get("i_core_ma"), "vr_err": figures.get("vr_err_mv"),
            "vring": (min(rails), max(rails)) if rails else None,
            "duty": (min(duties), max(duties)) if duties and None not in duties else None}
    return windows


def coverage(bands):
    """Margins of one corner's bands against the study's window, and the overlap where both are needed."""
    low, high = bands[0]["f_low"], bands[max(bands)]["f_high"]
    found = {"low_ok": low is not None and low <= LOW_TARGET, "high_ok": high is not None and high >= HIGH_TARGET,
             "overlap": None, "needed": False}
    if len(bands) > 1:
        lower, upper = bands[0], bands[1]
        if lower["f_high"] is None or upper["f_low"] is None:
            found["needed"] = None
        else:
            found["needed"] = lower["f_high"] < RANGE_GHZ[1] and upper["f_low"] > RANGE_GHZ[0]
            if found["needed"]:
                found["overlap"] = 100 * (lower["f_high"] / upper["f_low"] - 1)
    return found


def number(value, digits=3):
    return "n/a" if value is None else f"{value:.{digits}f}"


def span(pair, digits=2):
    return "n/a" if pair is None else f"{pair[0]:.{digits}f} to {pair[1]:.{digits}f}"


def run_table(row):
    windows = band_windows(row)
    lines = [f"### {row['name']}: {row['about']}", "",
             "| corner | band | f_low / f_high (GHz) | linearity (%) | current at 1.47 GHz (mA) | VR - VCTRL (mV) "
             "| VRING (V) | duty at OUT (%) | overlap (%) | feed headroom at VC_HI (mV) |", "|---" * 10 + "|"]
    for corner in CORNERS:
        bands = windows.get(corner, {})
        cover = coverage(bands) if bands else {}
        for band, w in sorted(bands.items()):
            room = row.get("headroom", {}).get(corner) if band == max(bands) else None
            room_text = "" if not room else ", ".join(f"{k} {1e3 * v:.0f}" for k, v in room.items())
            overlap = number(cover.get("overlap"), 1) if band == 0 and len(bands) > 1 else ""
            lines.append(f"| {corner} | {band} | {number(w['f_low'])} / {number(w['f_high'])} | {number(w['lin'], 2)} | "
                         f"{number(w['i_core'])} | {number(w['vr_err'], 1)} | {span(w['vring'])} | {span(w['duty'], 1)} | "
                         f"{overlap} | {room_text} |")
    for band, rows in sorted(row.get("rows", {}).items()):
        which = "Both bands" if band == "both" else f"Band {band}"
        for name, entry in sorted(rows.items()):
            if entry["value"] is None:
                lines.append(f"\n{which}, {name}: not measured, {entry['note']}")
            else:
                lines.append(f"\n{which}, {name}: {entry['value']:g} {entry['unit']} at {entry['corner']}, "
                             f"{'met' if entry['met'] else 'missed'}")
    return "\n".join(lines)


def summary_line(row):
    """One line of the overview: the worst of each figure over corners and bands."""
    windows = band_windows(row)
    if not windows:
        return None
    top = max(max(b) for b in windows.values())
    lows = [w[0]["f_low"] for w in windows.values()]
    highs = [w[top]["f_high"] for w in windows.values()]
    lins = [b["lin"] for w in windows.values() for b in w.values()]
    # current at 1.47 GHz: every band that holds it; a band whose range holds 1.47 GHz must give one
    currents = [b["i_core"] for w in windows.values() for b in w.values()
                if b["i_core"] is not None or holds(b, F_REF) is not False]
    overlaps = [coverage(w) for w in windows.values()]
    overlaps = [o["overlap"] for o in overlaps if o["overlap"] is not None or o["needed"] is not False]
    rooms = [row.get("headroom", {}).get(c) for c in SS if c in windows]
    rooms = [None] if None in rooms else [v for room in rooms for v in room.values()]
    duties = [b["duty"] for w in windows.values() for b in w.values()]
    duties = None if None in duties else [d for pair in duties for d in pair]
    worst = lambda values, pick: None if not values or None in values else pick(values)  # noqa: E731
    rooms_mv = worst(rooms, min)
    return (f"| {row['name']} | {row['bands']} | {number(worst(lows, max))} | {number(worst(highs, min))} | "
            f"{number(worst(lins, max), 2)} | {number(worst(currents, max))} | "
            f"{number(worst(overlaps, min), 1)} | {number(None if rooms_mv is None else 1e3 * rooms_mv, 0)} | "
            f"{span(None if not duties else (min(duties), max(duties)), 1)} |")


def holds(band, f_ghz):
    """Whether a band's range holds f_ghz: True, False, or None where an end is missing."""
    if band["f_low"] is None or band["f_high"] is None:
        return None
    return band["f_low"] <= f_ghz <= band["f_high"]


def overview(rows):
    lines = ["| run | bands | worst f_low (GHz) | worst f_high, top band (GHz) | worst linearity (%) "
             "| largest current at 1.47 GHz (mA) | least overlap (%) | least feed headroom at ss (mV) | duty at OUT (%) |",
             "|---" * 9 + "|"]
    lines += [line for line in map(summary_line, rows) if line]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Schematic runs of the rail study, one ngspice run per tune point.")
    parser.add_argument("--runs", default=str(ROOT / "study" / "rail_runs.toml"))
    parser.add_argument("--only", action="append", help="run this entry only (repeatable)")
    parser.add_argument("--out", default=str(ROOT / "build" / "rail"))
    parser.add_argument("--table", help="write the tables of every stored result to this file")
    parser.add_argument("--no-run", action="store_true", help="run nothing, only write the table")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--mismatch", help="run the mismatch spot check of this entry at tt, every band")
    parser.add_argument("--samples", type=int, default=30)
    args = parser.parse_args(argv)
    try:
        kit.kit_root()
        entries = tomllib.loads(Path(args.runs).read_text())["run"]
    except kit.KitError as error:
        print(f"rail: {error}", file=sys.stderr)
        return 2
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        print(f"rail: can't read the runs of {args.runs}: {error}", file=sys.stderr)
        return 2
    names = [entry["name"] for entry in entries]
    unknown = sorted(set(args.only or []) - set(names))
    if unknown:
        print(f"rail: no run named {', '.join(unknown)}", file=sys.stderr)
        return 2
    if args.mismatch:
        entry = next((e for e in entries if e["name"] == args.mismatch), None)
        if entry is None:
            print(f"rail: no run named {args.mismatch}", file=sys.stderr)
            return 2
        bands = design_file.rail_options(tomllib.loads(variant_text((ROOT / entry.get("design", "study/rail.toml")).read_text(),
                                                                    entry)), args.mismatch)["bands"]
        for band in range(bands):
            try:
                print(mismatch_table(args.mismatch, band, dict(run_mismatch(entry, args.out, band, args.samples, args.jobs),
                                                               samples=args.samples)), flush=True)
            except StudyError as error:
                print(f"rail: {error}", file=sys.stderr)
                return 2
        return 0
    for entry in entries:
        if args.no_run or (args.only and entry["name"] not in args.only):
            continue
        print(f"rail: run {entry['name']}", flush=True)
        try:
            row = run(entry, args.out, args.jobs)
        except StudyError as error:
            print(f"rail: {error}", file=sys.stderr)
            return 2
        if "figures" in row:
            print(overview([row]))
        print(run_table(row), flush=True)
    if args.table:
        rows = []
        for name in names:
            stored = Path(args.out) / name / "result.json"
            if not stored.exists():
                print(f"rail: run {name} has no stored result in {args.out}", file=sys.stderr)
                return 2
            rows.append(json.loads(stored.read_text()))
        checks = []
        for name in names:
            for band in (0, 1):
                stored = Path(args.out) / name / f"mc{band}.json"
                if stored.exists():
                    checks.append(mismatch_table(name, band, json.loads(stored.read_text())))
        Path(args.table).write_text(
            "<!-- written by study/rail.py --table from the stored runs; do not edit -->\n\n# Rail study runs\n\n"
            "## Overview\n\nWorst over the five corners and every band.\n\n" + overview(rows) + "\n\n## Every run\n\n"
            + "\n\n".join(run_table(row) for row in rows) + "\n"
            + ("\n## Mismatch spot checks\n\n" + "\n\n".join(checks) + "\n" if checks else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main())
