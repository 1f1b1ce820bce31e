import json
import re
from dataclasses import replace
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from abode import design as design_file
from abode import emit, measure
from abode.design import RAIL_DEFAULTS, RAIL_GROUPS, DesignError

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "study"))

import rail  # noqa: E402
from window import StudyError  # noqa: E402

BASE = ROOT / "study" / "rail.toml"
STARVED = ROOT / "designs" / "ringvco_starved.toml"
BLOCK = ROOT / "designs" / "ringvco.toml"
VDD = 1.2
BAND_DEVICES = RAIL_GROUPS[("switch", "gate")]


# DESIGN FILES

def device_tables(group, sizes=None):
    sizes = sizes or {}
    text = ""
    for name, kind in group.items():
        w, l = sizes.get(name, (4.0, 4.0) if kind == "cmim" else (1.0, 0.13))
        text += f'\n[device.{name}]\nkind = "{kind}"\nw = {w}\nl = {l}\n' + ("" if kind == "cmim" else "ng = 1\n")
    return text


def rail_design(tmp_path, options=None, groups=(), sizes=None, table=True, extra=""):
    """The base rail design with its [rail] table rewritten and the device tables of GROUPS added."""
    text = BASE.read_text()
    begin, end = text.index("[rail]\n"), text.index("[control]\n")
    block = ""
    if table:
        values = {**RAIL_DEFAULTS, **(options or {})}
        if values["bands"] == 2 and "switch" not in (options or {}):
            values["switch"] = "gate"
        block = "[rail]\n" + "".join(f"{key} = {json.dumps(value)}\n" for key, value in values.items()) + "\n"
    text = text[:begin] + block + text[end:] + extra
    for group in groups:
        text += device_tables(RAIL_GROUPS[group], sizes)
    path = tmp_path / "rail.toml"
    path.write_text(text)
    return path


def test_base_rail_design_loads_with_one_band():
    loaded = design_file.load(BASE)
    assert loaded.topology == "rail" and loaded.bands == 1
    assert loaded.rail == RAIL_DEFAULTS
    assert set(loaded.devices) == set(design_file.RAIL_BASE)


def test_two_band_design_loads(tmp_path):
    loaded = design_file.load(rail_design(tmp_path, {"bands": 2}, [("switch", "gate")]))
    assert loaded.bands == 2
    assert set(BAND_DEVICES) <= set(loaded.devices)
    assert loaded.devices["mprb"].kind == "pmos"


def test_cmim_keeps_its_size(tmp_path):
    path = rail_design(tmp_path, {"output": "ac"}, [("output", "ac")], sizes={"cc": (5.0, 3.0)})
    cc = design_file.load(path).devices["cc"]
    assert (cc.kind, cc.w, cc.l) == ("cmim", 5.0, 3.0)


BAD_DESIGNS = {
    "no rail table": (dict(table=False), r"needs a \[rail\] table"),
    "unknown rail key": (dict(options={"speed": 2}), r"unknown keys \['speed'\]"),
    "unknown output": (dict(options={"output": "nokit"}), r"output must be one of"),
    "three bands": (dict(options={"bands": 3}), r"bands must be one of"),
    "bands true": (dict(options={"bands": True}), r"bands must be one of"),
    "band devices missing": (dict(options={"bands": 2}), r"missing \['mgn', 'mgp', 'mgu', 'mprb', 'msn', 'msp'\]"),
    "band devices unused": (dict(groups=[("switch", "gate")]), r"unknown \['mgn', 'mgp', 'mgu', 'mprb', 'msn', 'msp'\]"),
    "starved device present": (dict(extra='\n[device.mps]\nkind = "pmos"\nw = 1.0\nl = 0.13\nng = 1\n'),
                               r"unknown \['mps'\]"),
    "cmim negative width": (dict(options={"output": "ac"}, groups=[("output", "ac")], sizes={"cc": (-4.0, 4.0)}),
                            r"device cc: w must be positive"),
}


@pytest.mark.parametrize("case", BAD_DESIGNS)
def test_bad_rail_design_fails(tmp_path, case):
    arguments, message = BAD_DESIGNS[case]
    with pytest.raises(DesignError, match=message):
        design_file.load(rail_design(tmp_path, **arguments))


def test_rail_table_on_a_starved_design_fails(tmp_path):
    path = tmp_path / "starved.toml"
    path.write_text(STARVED.read_text() + "\n[rail]\nbands = 1\n")
    with pytest.raises(DesignError, match="belongs to topology 'rail' only"):
        design_file.load(path)


# BENCH TABLES

def block_variant(tmp_path, old, new):
    text = BLOCK.read_text()
    assert text.count(old) == 1
    path = tmp_path / "block.toml"
    path.write_text(text.replace(old, new))
    return path


FLOORS = "f_floor_ghz = [[0.25, 1.05], [0.65, 1.8]]"


def test_each_band_has_its_own_floors():
    tune = design_file.load(BLOCK).tune
    assert (tune.bands, tune.floor(0), tune.floor(1)) == (2, (0.25, 1.05), (0.65, 1.8))
    with pytest.raises(ValueError):
        tune.floor(2)
    with pytest.raises(ValueError):
        tune.floor(True)


def test_one_pair_of_floors_serves_every_band(tmp_path):
    tune = design_file.load(block_variant(tmp_path, FLOORS, "f_floor_ghz = [0.4, 1.2]")).tune
    assert tune.floor(0) == tune.floor(1) == (0.4, 1.2)


@pytest.mark.parametrize("floors", ["[[0.25, 1.05]]", "[[0.25, 1.05], [0.65, 1.8], [1.0, 2.0]]", "[[0.25, 1.05], [0.65]]",
                                    "[[0.25, 1.05], [0.0, 1.8]]", "[[0.25, 1.05], [true, 1.8]]", "[0.4]", "0.4",
                                    '[[0.25, 1.05], ["0.65", 1.8]]'])
def test_garbled_floors_fail(tmp_path, floors):
    with pytest.raises(DesignError, match="f_floor_ghz must be two positive numbers"):
        design_file.load(block_variant(tmp_path, FLOORS, f"f_floor_ghz = {floors}"))


def test_floors_of_each_band_on_one_band_fail(tmp_path):
    path = tmp_path / "starved.toml"
    text = STARVED.read_text()
    assert "f_floor_ghz = [0.4, 1.2]" in text
    path.write_text(text.replace("f_floor_ghz = [0.4, 1.2]", FLOORS))
    with pytest.raises(DesignError, match="f_floor_ghz must be two positive numbers"):
        design_file.load(path)


@pytest.mark.parametrize("short, fails", [(149.9, False), (150.0, True), (200.0, True), (0.0, True)])
def test_the_short_start_window_must_be_shorter_than_the_full_ones(tmp_path, short, fails):
    path = block_variant(tmp_path, "short_window_ns = 40.0", f"short_window_ns = {short}")
    if fails:
        with pytest.raises(DesignError, match="short_window_ns"):
            design_file.load(path)
    else:
        assert design_file.load(path).start.short_window_ns == short


STEPS = "step_ps = [[25.0, 9.0], [13.0, 5.0]]"


def test_each_band_has_its_own_tune_steps():
    tune = design_file.load(BLOCK).tune
    steps = tune.steps(0)
    assert (steps[0], steps[5], steps[10]) == (25.0, 17.0, 9.0)
    assert (tune.steps(1)[0], tune.steps(1)[10]) == (13.0, 5.0)
    with pytest.raises(ValueError):
        tune.steps(2)


def test_one_tune_step_serves_every_point(tmp_path):
    tune = design_file.load(block_variant(tmp_path, STEPS, "step_ps = 5.0")).tune
    assert tune.steps(0) == tune.steps(1) == [5.0] * 11


@pytest.mark.parametrize("steps", ["[[25.0, 9.0]]", "[[25.0, 9.0], [13.0]]", "[[25.0, 9.0], [0.0, 5.0]]", "0.0", "-5.0",
                                   '"5"', "true"])
def test_garbled_tune_steps_fail(tmp_path, steps):
    with pytest.raises(DesignError, match="step_ps must be a positive number"):
        design_file.load(block_variant(tmp_path, STEPS, f"step_ps = {steps}"))


def test_tune_steps_of_each_band_on_one_band_fail(tmp_path):
    path = tmp_path / "starved.toml"
    text = STARVED.read_text()
    start = text.index("[bench.tune]")
    path.write_text(text[:start] + text[start:].replace("step_ps = 5.0", STEPS, 1))
    with pytest.raises(DesignError, match="step_ps must be a positive number$"):
        design_file.load(path)


def test_the_tune_bench_takes_each_point_s_step():
    text = (ROOT / "benches" / "tune.sp").read_text()
    assert "* BAND 0, POINT 00\nalter eband gain=0\nalter vc dc=0.12\ntran 25p " in text
    assert "* BAND 1, POINT 10\nalter eband gain=1\nalter vc dc=0.42\ntran 5p " in text


@pytest.mark.parametrize("largest, fails", [(9.9, True), (10.0, False), (50.0, False), (50.1, True)])
def test_the_largest_start_step_lies_from_the_step_to_the_noise_sample(tmp_path, largest, fails):
    path = block_variant(tmp_path, "max_step_ps = 50.0", f"max_step_ps = {largest}")
    if fails:
        with pytest.raises(DesignError, match="max_step_ps"):
            design_file.load(path)
    else:
        assert design_file.load(path).start.max_step_ps == largest


def test_bands_as_a_float_fails(tmp_path):
    with pytest.raises(DesignError, match="bands must be one of"):
        design_file.load(rail_design(tmp_path, {"bands": 2.0}, [("switch", "gate")]))


# NETLIST

def subckt(text, name):
    match = re.search(rf"^\.subckt {name} ([^\n]*)$(.*?)^\.ends {name}$", text, re.M | re.S)
    assert match, f"no subckt {name}"
    return match.group(1).split(), match.group(2)


def rail_netlist(tmp_path, options, groups):
    loaded = design_file.load(rail_design(tmp_path, options, groups))
    return loaded, emit.netlist(loaded, "rail.toml")


def test_two_band_netlist_ports_and_band_select(tmp_path):
    loaded, text = rail_netlist(tmp_path, {"bands": 2}, [("switch", "gate")])
    ports, stage = subckt(text, "ringvco_stage")
    assert ports == "IN OUT TAP VRING VBP VBB VDD VDDO VSS".split()
    assert ports == emit.rail_stage_ports(loaded)
    assert stage.count("XMPRB ") == 1 and "XMPRB VRING VBB VDD VDD " in stage
    top_ports, top = subckt(text, "ringvco")
    assert top_ports == "VCTRL BAND OUT VDD VDDO VSS".split()
    instances = re.findall(r"^XS\d+ (.*) ringvco_stage$", top, re.M)
    assert len(instances) == loaded.stages
    assert all(len(nodes.split()) == len(ports) and nodes.split()[5] == "vbb" for nodes in instances)
    for device in BAND_DEVICES:
        if device != "mprb":
            assert re.search(rf"^X{device.upper()} ", top, re.M), device
    assert re.search(r"^XMGN vbb BAND vbp ", top, re.M) and re.search(r"^XMGU vbb BAND VDD ", top, re.M)


def test_rail_well_puts_the_pmos_bulk_on_the_rail(tmp_path):
    _, text = rail_netlist(tmp_path, {"well": "rail"}, [])
    _, stage = subckt(text, "ringvco_stage")
    assert re.search(r"^XMP OUT IN VRING VRING ", stage, re.M)
    _, text = rail_netlist(tmp_path, {}, [])
    assert re.search(r"^XMP OUT IN VRING VDD ", subckt(text, "ringvco_stage")[1], re.M)


def test_rail_nmos_adds_the_lower_rail(tmp_path):
    _, text = rail_netlist(tmp_path, {"nmos": "rail"}, [("nmos", "rail")])
    ports, stage = subckt(text, "ringvco_stage")
    assert ports == "IN OUT TAP VRING VBP VRN VBN VDD VDDO VSS".split()
    assert re.search(r"^XMN OUT IN VRN VSS ", stage, re.M) and re.search(r"^XMNR VRN VBN VSS VSS ", stage, re.M)
    _, top = subckt(text, "ringvco")
    assert re.search(r"^XMPM vbn vbp VDD VDD ", top, re.M) and re.search(r"^XMND vbn vbn VSS VSS ", top, re.M)


def test_ac_output_writes_the_cmim(tmp_path):
    _, text = rail_netlist(tmp_path, {"output": "ac"}, [("output", "ac")])
    assert re.search(r"^XCC ai tap0 cap_cmim w=4u l=4u$", subckt(text, "ringvco")[1], re.M)


# BENCHES

def test_dut_lines_of_each_band():
    with pytest.raises(ValueError):
        emit.dut_lines("ringvco", 1, 1)
    with pytest.raises(ValueError):
        emit.dut_lines("ringvco", 2)
    assert "VBAND band 0 {vdd}\n" in emit.dut_lines("ringvco", 2, 1)
    assert "VBAND band 0 0\n" in emit.dut_lines("ringvco", 2, 0)
    assert emit.dut_lines("ringvco", 2, 0).startswith("XDUT vc band out vdd vddo 0 ringvco\n")
    assert "VBAND" not in emit.dut_lines("ringvco", 1)


def test_emit_of_two_bands_writes_the_benches_of_both(tmp_path):
    loaded = design_file.load(rail_design(tmp_path, {"bands": 2}, [("switch", "gate")]))
    with pytest.raises(ValueError):
        emit.emit(loaded, tmp_path / "out", with_layout=False, band=1)
    assert not (tmp_path / "out").exists()
    emit.emit(loaded, tmp_path / "out", with_layout=False)
    text = (tmp_path / "out" / "benches" / "tune.sp").read_text()
    assert "EBAND band 0 vdd 0 0" in text and text.count("alter eband gain=1\n") == loaded.tune.points
    assert "wrdata tune_b1_10.dat" in text


def test_point_decks_of_one_band_hold_it_with_vband():
    loaded = design_file.load(BLOCK)
    assert "VBAND band 0 {vdd}\n" in emit.tune_point(loaded, 3, band=1)
    assert "VBAND band 0 0\n" in emit.tune_point(loaded, 3, band=0)
    # band 1's own floors set the stop
    step = loaded.tune.steps(1)[3]
    assert step == 10.6
    assert f"tran {step:g}p {emit.stop_times(loaded, 1)[3]:g}n\nwrdata tune_03.dat" in emit.tune_point(loaded, 3, band=1)
    assert "VBAND band 0 0\n" in emit.dut(loaded, 0) and "EBAND" in emit.dut(loaded)


def test_rail_tune_bench_writes_the_rail_voltage():
    loaded = design_file.load(BASE)
    assert emit.tune_columns(loaded) == " v(xdut.vring)"
    text = emit.tune_bench(loaded, "study/rail.toml")
    assert re.search(r"^save .* v\(xdut\.vring\)$", text, re.M)
    writes = re.findall(r"^wrdata tune_\d\d\.dat .*$", text, re.M)
    assert len(writes) == loaded.tune.points and all(line.endswith(" v(xdut.vring)") for line in writes)


def test_starved_netlist_keeps_its_stage(tmp_path, monkeypatch):
    # The starved views are no longer committed; the stage and ring lines are held here.
    monkeypatch.chdir(ROOT)
    loaded = design_file.load("designs/ringvco_starved.toml")
    emit.emit(loaded, tmp_path, with_layout=False)
    text = (tmp_path / "cells" / f"{loaded.name}.spice").read_text()
    ports, stage = subckt(text, f"{loaded.name}_stage")
    assert ports == "IN OUT TAP VBP VBN VDD VDDO VSS".split()
    assert [line.split()[:5] for line in stage.strip().splitlines()] == [
        ["XMPS", "ps", "VBP", "VDD", "VDD"], ["XMP", "OUT", "IN", "ps", "VDD"], ["XMN", "OUT", "IN", "ns", "VSS"],
        ["XMNS", "ns", "VBN", "VSS", "VSS"], ["XMTP", "TAP", "OUT", "VDDO", "VDD"], ["XMTN", "TAP", "OUT", "VSS", "VSS"]]
    top_ports, top = subckt(text, loaded.name)
    assert top_ports == "VCTRL OUT VDD VDDO VSS".split()
    assert re.findall(r"^XS\d+ (\S+ \S+) ", top, re.M) == ["n2 n0", "n0 n1", "n1 n2"]


# DUTY CYCLE

def trapezoid(duty, period=1e-9, edge=10e-12, count=12, step=1e-12):
    """Rising edges centred on k * period, falling edges on k * period + duty * period."""
    edge_times, edge_levels = [], []
    for k in range(count):
        start, fall = k * period, (k + duty) * period
        edge_times += [start - edge / 2, start + edge / 2, fall - edge / 2, fall + edge / 2]
        edge_levels += [0.0, VDD, VDD, 0.0]
    time = np.arange(0, count * period, step)
    return time, np.interp(time, edge_times, edge_levels)


@pytest.mark.parametrize("duty", [0.3, 0.7])
def test_duty_of_a_trapezoid(duty):
    time, out = trapezoid(duty)
    assert measure.duty_cycle_pct(time, out, VDD, 1.5e-9, 10.5e-9) == pytest.approx(100 * duty, abs=0.5)
    supply = np.full_like(time, VDD)
    assert measure.duty_cycle_pct(time, out, supply, 1.5e-9, 10.5e-9) == pytest.approx(100 * duty, abs=0.5)


@pytest.mark.parametrize("window", [(2.1e-9, 2.9e-9), (2.5e-9, 3.5e-9)])
def test_duty_needs_two_rising_crossings(window):
    time, out = trapezoid(0.5)
    with pytest.raises(measure.NoFigure):
        measure.duty_cycle_pct(time, out, VDD, *window)


def test_duty_of_a_flat_output_fails():
    time = np.linspace(0, 10e-9, 1001)
    with pytest.raises(measure.NoFigure):
        measure.duty_cycle_pct(time, np.full_like(time, VDD), VDD, 1e-9, 9e-9)


@pytest.mark.parametrize("glitch", ["two falling", "no falling"])
def test_duty_of_a_glitching_period_fails(glitch):
    ns = 1e-9
    if glitch == "two falling":
        # a dip to 0.52 V, below VDD/2 but above the 0.48 V that re-arms the rising detector
        levels = [(0, 0), (1, 0), (1.01, VDD), (1.3, VDD), (1.31, 0.52), (1.4, 0.52), (1.41, VDD), (1.6, VDD),
                  (1.61, 0), (2, 0), (2.01, VDD), (2.5, VDD), (2.51, 0), (3, 0), (3.01, VDD), (3.5, VDD), (3.51, 0)]
    else:
        # a runt to 0.65 V, above VDD/2 but below the 0.72 V that re-arms the falling detector
        levels = [(0, 0), (1, 0), (1.01, VDD), (1.5, VDD), (1.51, 0), (1.7, 0), (1.71, 0.65), (1.8, 0.65),
                  (1.81, 0), (2, 0), (2.01, VDD), (2.5, VDD), (2.51, 0), (3, 0), (3.01, VDD), (3.5, VDD), (3.51, 0)]
    time = np.arange(0, 4 * ns, 1e-12)
    out = np.interp(time, [t * ns for t, _ in levels], [v for _, v in levels])
    with pytest.raises(measure.NoFigure, match="falling crossings"):
        measure.duty_cycle_pct(time, out, VDD, 0.5 * ns, 3.8 * ns)


# STUDY COVERAGE

def bands(*pairs):
    return {band: {"f_low": low, "f_high": high} for band, (low, high) in enumerate(pairs)}


def test_coverage_just_inside_and_past_the_margins():
    inside = rail.coverage(bands((0.85, 1.6), (1.3, 2.25)))
    assert inside["low_ok"] and inside["high_ok"]
    assert inside["overlap"] == pytest.approx(100 * (1.6 / 1.3 - 1))
    low = rail.coverage(bands((0.91, 1.6), (1.3, 2.25)))
    assert not low["low_ok"] and low["high_ok"]
    high = rail.coverage(bands((0.85, 1.6), (1.3, 2.19)))
    assert high["low_ok"] and not high["high_ok"]
    alone = rail.coverage(bands((0.85, 2.25)))
    assert alone == {"low_ok": True, "high_ok": True, "overlap": None, "needed": False}
    assert rail.coverage(bands((None, 2.25)))["low_ok"] is False
    assert rail.coverage(bands((0.85, 1.6), (1.3, None)))["high_ok"] is False


def test_overlap_only_where_both_bands_are_needed():
    assert rail.coverage(bands((0.85, 2.01), (1.3, 2.25)))["overlap"] is None
    assert rail.coverage(bands((0.85, 1.6), (0.99, 2.25)))["overlap"] is None
    assert rail.coverage(bands((0.85, 1.99), (1.3, 2.25)))["overlap"] == pytest.approx(100 * (1.99 / 1.3 - 1))
    assert rail.coverage(bands((0.85, 1.6), (1.01, 2.25)))["overlap"] == pytest.approx(100 * (1.6 / 1.01 - 1))
    gap = rail.coverage(bands((0.85, 1.4), (1.5, 2.25)))["overlap"]
    assert gap == pytest.approx(100 * (1.4 / 1.5 - 1)) and gap < 0


# STUDY SUMMARY

FIELDS = ("name", "bands", "f_low", "f_high", "lin", "i_core", "overlap", "headroom", "duty")


def corner_figures(f_low=0.85, f_high=2.25, lin=3.0, i_core=1.5, vr_err=2.0):
    values = {"f_low_ghz": f_low, "f_high_ghz": f_high, "lin_err_pct": lin, "i_core_ma": i_core, "vr_err_mv": vr_err}
    return {key: value for key, value in values.items() if value is not None}


def study_row(corners, count=1, duty=True):
    """CORNERS maps a corner to the figures of each band."""
    row = {"name": "x", "about": "", "bands": count, "figures": {}, "points": {},
           "headroom": {corner: {"mpr": 0.08} for corner in corners if corner in rail.SS}}
    for corner, per_band in corners.items():
        for band, figures in enumerate(per_band):
            key = f"{band}/{corner}"
            row["figures"][key] = figures
            row["points"][key] = [{"vring_v": 0.7 + 0.1 * n, **({"duty_pct": 48.0 + 2 * n} if duty else {})}
                                  for n in range(3)]
    return row


def summary(row):
    cells = [cell.strip() for cell in rail.summary_line(row).strip().strip("|").split("|")]
    return dict(zip(FIELDS, cells, strict=True))


@pytest.mark.parametrize("order", [0, 1])
def test_summary_picks_the_worst_corner(order):
    figures = [corner_figures(0.80, 2.30, 2.0, 1.2), corner_figures(0.86, 2.21, 4.0, 1.7)]
    if order:
        figures.reverse()
    line = summary(study_row({"ss_cold": [figures[0]], "ss_hot": [figures[1]]}))
    assert (line["f_low"], line["f_high"], line["lin"], line["i_core"]) == ("0.860", "2.210", "4.00", "1.700")
    assert line["duty"] == "48.0 to 52.0" and line["headroom"] == "80"


def test_summary_takes_the_least_overlap():
    cold = [corner_figures(0.85, 1.6), corner_figures(1.3, 2.25)]
    hot = [corner_figures(0.85, 1.5), corner_figures(1.4, 2.25)]
    line = summary(study_row({"ss_cold": cold, "ss_hot": hot}, count=2))
    assert line["overlap"] == f"{100 * (1.5 / 1.4 - 1):.1f}"




def missing(figure):
    """A two-corner row whose ss_hot corner lacks FIGURE."""
    if figure == "overlap":
        cold = [corner_figures(0.85, 1.6), corner_figures(1.3, 2.25)]
        hot = [corner_figures(0.85, None), corner_figures(1.3, 2.25)]
        return study_row({"ss_cold": cold, "ss_hot": hot}, count=2)
    if figure in ("duty", "headroom"):
        row = study_row({"ss_cold": [corner_figures()]})
        other = study_row({"ss_hot": [corner_figures()]}, duty=figure != "duty")
        row["figures"].update(other["figures"])
        row["points"].update(other["points"])
        if figure == "duty":
            row["headroom"].update(other["headroom"])
        return row
    values = {"f_low": {"f_low": None}, "f_high": {"f_high": None}, "lin": {"lin": None}, "i_core": {"i_core": None}}
    return study_row({"ss_cold": [corner_figures()], "ss_hot": [corner_figures(**values[figure])]})


@pytest.mark.parametrize("figure", [
    "f_low", "f_high", "lin",
    "i_core",
    "overlap",
    "duty",
    "headroom",
])
def test_summary_of_a_missing_figure_is_na(figure):
    assert summary(missing(figure))[figure] == "n/a"


def test_band_windows_span_the_points():
    row = study_row({"tt": [corner_figures()]})
    row["points"]["0/tt"].append({})
    window = rail.band_windows(row)["tt"][0]
    assert window["vring"] == pytest.approx((0.7, 0.9)) and window["duty"] == (48.0, 52.0)
    assert (window["f_low"], window["f_high"]) == (0.85, 2.25)


# STUDY VARIANTS

def test_every_committed_run_is_a_valid_design(tmp_path):
    runs = tomllib.loads((ROOT / "study" / "rail_runs.toml").read_text())["run"]
    for entry in runs:
        path = tmp_path / f"{entry['name']}.toml"
        path.write_text(rail.variant_text(BASE.read_text(), entry))
        loaded = design_file.load(path)
        assert loaded.rail == {**RAIL_DEFAULTS, **entry.get("rail", {})}, entry["name"]


def test_variant_of_a_key_the_base_lacks_fails():
    base = BASE.read_text()
    assert "\nbands = 1\n" in base
    with pytest.raises(StudyError, match="no key bands"):
        rail.variant_text(base.replace("\nbands = 1\n", "\n"), {"name": "x", "rail": {"bands": 2}})


def test_variant_adding_a_device_the_base_has_fails():
    with pytest.raises(StudyError, match="already has device mpr"):
        rail.variant_text(BASE.read_text(), {"name": "x", "add": {"mpr": {"kind": "pmos", "w": 2.0, "l": 0.13, "ng": 1}}})


def test_variant_rail_key_outside_the_rail_table_fails():
    with pytest.raises(StudyError):
        rail.variant_text(BASE.read_text(), {"name": "x", "rail": {"stages": 5}})


def test_the_block_is_run_g8_of_the_study_with_its_changes_after_extraction(tmp_path):
    runs = {entry["name"]: entry for entry in tomllib.loads((ROOT / "study" / "rail_runs.toml").read_text())["run"]}
    path = tmp_path / "g8.toml"
    path.write_text(rail.variant_text(BASE.read_text(), runs["g8"]))
    study, chosen = design_file.load(path), design_file.load(ROOT / "designs" / "ringvco.toml")
    changed = {"mprb": (10.4, 12.4), "mbp": (10.0, 5.0), "mbn": (5.0, 2.5)}  # design review cases 79 and 80
    assert {name: (study.devices[name].w, chosen.devices[name].w) for name in changed} == changed
    assert chosen.devices["mbp"].ng == chosen.devices["mbn"].ng == 2
    assert {name: device for name, device in chosen.devices.items() if name not in changed} == \
        {name: device for name, device in study.devices.items() if name not in changed}
    assert {key: value for key, value in chosen.rail.items() if key not in ("taps", "restorers")} == \
        {key: value for key, value in study.rail.items() if key not in ("taps", "restorers")}
    assert (study.rail["restorers"], chosen.rail["restorers"]) == ("vddo", "vdd")
    assert (chosen.vc_lo, chosen.vc_hi, chosen.stages) == (study.vc_lo, study.vc_hi, study.stages)
    # the block's tune bench stops each band at its own floors and steps; the study's harness set its own
    assert replace(chosen.tune, f_floor_ghz=None, step_ps=None) == replace(study.tune, f_floor_ghz=None, step_ps=None)
    assert chosen.tune.f_floor_ghz == ((0.25, 1.05), (0.65, 1.8))
    assert (study.tune.step_ps, chosen.tune.step_ps) == (5.0, ((25.0, 9.0), (13.0, 5.0)))


def test_run_table_reads_rows_of_both_bands_and_of_one():
    row = study_row({"tt": [corner_figures(), corner_figures(1.2, 3.0)]}, count=2)
    row["rows"] = {"both": {"startup": {"value": 22.45, "unit": "ns", "corner": "ss_cold", "met": True}},
                   "0": {"band_overlap": {"value": None, "met": False, "note": "no figure"}}}
    text = rail.run_table(row)
    assert "\nBoth bands, startup: 22.45 ns at ss_cold, met" in text
    assert "\nBand 0, band_overlap: not measured, no figure" in text


def test_the_study_tree_of_one_band_has_no_band_input(tmp_path, monkeypatch):
    entries = {entry["name"]: entry for entry in tomllib.loads((ROOT / "study" / "rail_runs.toml").read_text())["run"]}
    copied = []
    monkeypatch.setattr(rail, "copy_tree", lambda tree, *files: copied.append(files) or tree)
    for name, bands in (("s0", 1), ("g8", 2)):
        base, loaded = rail.write_variant(entries[name], tmp_path)
        assert loaded.bands == bands
        tree = base / "tree"
        (tree / "signoff").mkdir(parents=True)
        (tree / "signoff" / "ringvco.toml").write_text((ROOT / "signoff" / "ringvco.toml").read_text())
        assert rail.band_tree(name, base, loaded, "tree") == tree
        ports = re.findall(r'^ports = "(.*)"$', (tree / "signoff" / "ringvco.toml").read_text(), re.M)
        assert ports == ["VCTRL BAND OUT VDD VDDO VSS" if bands == 2 else "VCTRL OUT VDD VDDO VSS"]
        deck = (base / "emit" / "benches" / "tune.sp").read_text()
        assert deck.count("wrdata ") == 11 * bands
    assert [files[1] for files in copied] == [tmp_path / name / "emit" / "cells" / "ringvco.spice" for name in ("s0", "g8")]
