import json
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import asdict
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from abode import characterise, kit, lut, probe, start  # noqa: E402
from abode.design import DEVICES, Device  # noqa: E402
from abode.kit import Rppd  # noqa: E402
from abode.lut import LutError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "lut"


# SYNTHETIC MOS TABLE

LENGTHS = [0.13, 0.3, 1.0]
VSB = [0.0, 0.2, 0.4]
VDS = [0.0, 0.6, 1.2]
VGS = [0.0, 0.4, 0.8, 1.2]


def gain(l_um):
    return 3e-5 * 0.3 / l_um


def ids(l_um, vgs, vds, vsb):
    # a product of terms linear in each voltage, which multilinear interpolation returns exactly
    return gain(l_um) * vgs * (0.5 + vds) * (1 - vsb)


def mos_arrays():
    vsb, vds, vgs = np.meshgrid(VSB, VDS, VGS, indexing="ij")
    arrays = {"l_um": np.array(LENGTHS), "vsb": np.array(VSB), "vds": np.array(VDS), "vgs": np.array(VGS)}
    per_length = {
        "ids": lambda l_um: ids(l_um, vgs, vds, vsb),
        "gm": lambda l_um: gain(l_um) * (0.5 + vds) * (1 - vsb),
        "gds": lambda l_um: gain(l_um) * vgs * (1 - vsb),
        "vth": lambda l_um: 0.35 + 0.1 * vsb,
        "cgg": lambda l_um: 1e-15 * l_um * (1 + vgs),
        "cgs": lambda l_um: 0.6e-15 * l_um * (1 + vgs),
        "cgd": lambda l_um: 1e-16 * (1 + vgs ** 2),
        "cdd": lambda l_um: 0.5e-15 * (1 - 0.2 * vds),
        "cjd": lambda l_um: np.full(vgs.shape, 0.4e-15),
    }
    for name, function in per_length.items():
        arrays[name] = np.array([function(l_um) for l_um in LENGTHS])
    return arrays


def mos_file(path, meta=None, **arrays):
    record = {"kind": "mos", "corner": "tt", "device": "sg13_lv_nmos", "generator": "tests/test_lut.py"}
    record.update(meta or {})
    return lut.write_table(path, record, {**mos_arrays(), **arrays})


@pytest.fixture
def nmos(tmp_path):
    return lut.MosTable(mos_file(tmp_path / "nmos.npz"))


# MOS LOOKUP

def test_mos_value_at_a_grid_point(nmos):
    assert nmos.at("ids", 0.3, 0.8, 0.6, 0.2) == pytest.approx(3e-5 * 0.8 * 1.1 * 0.8, rel=1e-12)
    assert nmos.at("vth", 0.3, 0.8, 0.6, 0.2) == pytest.approx(0.37, rel=1e-12)


def test_mos_value_between_grid_points(nmos):
    assert nmos.at("ids", 0.3, 0.5, 0.3, 0.1) == pytest.approx(3e-5 * 0.5 * 0.8 * 0.9, rel=1e-12)
    assert nmos.at("ids", 0.13, 0.5, 0.3, 0.1) == pytest.approx(3e-5 * 0.3 / 0.13 * 0.5 * 0.8 * 0.9, rel=1e-12)


def test_mos_interpolates_along_the_chord(nmos):
    # cgd is quadratic in VGS: a quarter of the way from 0.4 to 0.8 V gives 0.16 + (0.64 - 0.16) / 4
    assert nmos.at("cgd", 0.3, 0.5, 0.6) == pytest.approx(1e-16 * 1.28, rel=1e-12)


def test_mos_vsb_defaults_to_zero(nmos):
    assert nmos.at("ids", 0.3, 0.8, 0.6) == pytest.approx(3e-5 * 0.8 * 1.1, rel=1e-12)


def lookup(table, axis, value):
    point = {"vgs": 0.6, "vds": 0.9, "vsb": 0.1, axis: value}
    return table.at("ids", 0.3, point["vgs"], point["vds"], point["vsb"]), point


@pytest.mark.parametrize("axis, value", [("vgs", 1e-6), ("vgs", 1.2 - 1e-6), ("vds", 1e-6), ("vds", 1.2 - 1e-6),
                                         ("vsb", 1e-6), ("vsb", 0.4 - 1e-6)])
def test_mos_axis_just_inside(nmos, axis, value):
    found, point = lookup(nmos, axis, value)
    assert found == pytest.approx(ids(0.3, point["vgs"], point["vds"], point["vsb"]), rel=1e-9)


@pytest.mark.parametrize("axis, value", [("vgs", -1e-6), ("vgs", 1.2 + 1e-6), ("vds", -1e-6), ("vds", 1.2 + 1e-6),
                                         ("vsb", -1e-6), ("vsb", 0.4 + 1e-6)])
def test_mos_axis_just_past(nmos, axis, value):
    with pytest.raises(LutError, match=f"{axis.upper()} .* outside the table"):
        lookup(nmos, axis, value)


def test_mos_voltage_not_a_number(nmos):
    with pytest.raises(LutError, match="VDS nan is not a number"):
        nmos.at("ids", 0.3, 0.6, math.nan)


@pytest.mark.parametrize("l_um", [0.2, 1.5])
def test_mos_length_not_in_grid(nmos, l_um):
    with pytest.raises(LutError, match=f"length {l_um:g} um is not in the table"):
        nmos.at("ids", l_um, 0.6, 0.6)


def test_mos_unknown_quantity(nmos):
    with pytest.raises(LutError, match="no quantity 'gmb'"):
        nmos.at("gmb", 0.3, 0.6, 0.6)


def test_mos_gm_id(nmos):
    assert nmos.gm_id(0.3, 0.4, 0.6, 0.2) == pytest.approx(1 / 0.4, rel=1e-12)
    assert nmos.gm_id(1.0, 0.5, 0.3) == pytest.approx(1 / 0.5, rel=1e-12)


def test_mos_gm_id_without_current(nmos):
    with pytest.raises(LutError, match="no drain current"):
        nmos.gm_id(0.3, 0.0, 0.6)


def test_pmos_looked_up_with_magnitudes(tmp_path):
    pmos = lut.MosTable(mos_file(tmp_path / "pmos.npz", {"device": "sg13_lv_pmos"}), corner="tt")
    assert pmos.device == "sg13_lv_pmos"
    assert pmos.at("ids", 0.3, 0.5, 0.3, 0.1) == pytest.approx(3e-5 * 0.5 * 0.8 * 0.9, rel=1e-12)
    with pytest.raises(LutError, match="VGS"):
        pmos.at("ids", 0.3, -0.5, 0.3, 0.1)
    with pytest.raises(LutError, match="VDS"):
        pmos.at("ids", 0.3, 0.5, -0.3, 0.1)


# SYNTHETIC DELAY TABLE

CURRENTS = [50e-6, 100e-6, 200e-6]
CAPS = [0.0, 2e-15, 5e-15]
RING = {"mps": (16.0, 0.3, 2), "mp": (4.0, 0.13, 2), "mn": (2.0, 0.13, 2), "mns": (8.0, 0.3, 2),
        "mtp": (4.0, 0.13, 2), "mtn": (2.0, 0.13, 2)}
RATIO15 = dict(RING, mps=(12.0, 0.3, 2), mp=(3.0, 0.13, 2), mtp=(3.0, 0.13, 2))
ORDER = ["ratio15", "ringvco"]
SCALE = {"ratio15": 1.5, "ringvco": 1.0}


def delay_arrays():
    current, cap = np.meshgrid(CURRENTS, CAPS, indexing="ij")
    # delays inverse to the current, charges linear in its logarithm, both rising with the load
    grids = {"t_rise": 40e-12 * (100e-6 / current) * (1 + cap / 5e-15),
             "t_fall": 25e-12 * (100e-6 / current) * (1 + cap / 5e-15),
             "q_rise": 12e-15 + 1.2 * cap + 1e-15 * np.log2(current / 50e-6),
             "q_fall": 10e-15 + 1.0 * cap + 0.5e-15 * np.log2(current / 50e-6),
             "v_ps": 1.1 - 0.01 * np.log2(current / 50e-6) + 0 * cap,
             "v_ns": 0.1 + 0.02 * np.log2(current / 50e-6) + 0 * cap}
    arrays = {"current_a": np.array(CURRENTS), "cap_f": np.array(CAPS)}
    for name, grid in grids.items():
        arrays[name] = np.array([SCALE[geometry] * grid for geometry in ORDER])
    return arrays


def delay_file(path, meta=None, **arrays):
    geometries = {"ringvco": {name: list(size) for name, size in RING.items()},
                  "ratio15": {name: list(size) for name, size in RATIO15.items()}}
    record = {"kind": "delay", "corner": "tt", "vdd": 1.2, "order": ORDER, "geometries": geometries,
              "generator": "tests/test_lut.py"}
    record.update(meta or {})
    return lut.write_table(path, record, {**delay_arrays(), **arrays})


def stage(sizes, **changes):
    sizes = dict(sizes, **changes)
    return {name: Device(name, DEVICES[name], *size) for name, size in sizes.items()}


@pytest.fixture
def delay(tmp_path):
    return lut.DelayTable(delay_file(tmp_path / "delay.npz"), corner="tt")


# DELAY LOOKUP

def test_delay_rise_and_fall_kept_apart(delay):
    found = delay.at("ringvco", 100e-6, 2e-15)
    assert found.t_rise == pytest.approx(56e-12, rel=1e-12)
    assert found.t_fall == pytest.approx(35e-12, rel=1e-12)
    assert found.q_rise == pytest.approx(15.4e-15, rel=1e-12)
    assert found.q_fall == pytest.approx(12.5e-15, rel=1e-12)
    assert (found.v_ps, found.v_ns) == (pytest.approx(1.09, rel=1e-12), pytest.approx(0.12, rel=1e-12))


def test_delay_between_grid_points(delay):
    # halfway in log current (100 and 200 uA) and in capacitance (2 and 5 fF): delays are linear
    # in the capacitance, then geometric means of the two currents; charges are plain means
    found = delay.at("ringvco", 100e-6 * math.sqrt(2), 3.5e-15)
    assert found.t_rise == pytest.approx(40e-12 / math.sqrt(2) * 1.7, rel=1e-12)
    assert found.t_fall == pytest.approx(25e-12 / math.sqrt(2) * 1.7, rel=1e-12)
    assert found.q_rise == pytest.approx(12e-15 + 1.2 * 3.5e-15 + 1.5e-15, rel=1e-12)
    assert found.q_fall == pytest.approx(10e-15 + 3.5e-15 + 0.75e-15, rel=1e-12)


def test_delay_of_the_other_geometry(delay):
    assert delay.at("ratio15", 100e-6, 2e-15).t_rise == pytest.approx(1.5 * 56e-12, rel=1e-12)


def test_delay_geometry_not_in_table(delay):
    with pytest.raises(LutError, match="geometry 'wide2' is not in the table"):
        delay.at("wide2", 100e-6, 2e-15)


@pytest.mark.parametrize("current, cap", [(50e-6 * 1.01, 2e-15), (200e-6 * 0.99, 2e-15),
                                          (100e-6, 0.01e-15), (100e-6, 4.99e-15)])
def test_delay_axis_just_inside(delay, current, cap):
    found = delay.at("ringvco", current, cap)
    assert found.t_rise == pytest.approx(40e-12 * 100e-6 / current * (1 + cap / 5e-15), rel=2e-3)


@pytest.mark.parametrize("current, cap, name", [
    (50e-6 * 0.99, 2e-15, "starving current"), (200e-6 * 1.01, 2e-15, "starving current"),
    (100e-6, -0.05e-15, "added capacitance"), (100e-6, 5.05e-15, "added capacitance")])
def test_delay_axis_just_past(delay, current, cap, name):
    with pytest.raises(LutError, match=f"{name} .* outside the table"):
        delay.at("ringvco", current, cap)


def test_delay_find_picks_the_matching_geometry(delay):
    assert delay.find(stage(RING)) == "ringvco"
    assert delay.find(stage(RATIO15)) == "ratio15"


def test_delay_find_refuses_another_geometry(delay):
    with pytest.raises(LutError, match="not in the table"):
        delay.find(stage(RING, mn=(2.5, 0.13, 2)))
    with pytest.raises(LutError, match="not in the table"):
        delay.find(stage(RING, mps=(16.0, 0.3, 4)))


def test_delay_find_needs_every_stage_device(delay):
    devices = stage(RING)
    del devices["mtn"]
    with pytest.raises(LutError, match="a stage needs devices"):
        delay.find(devices)


def test_frequency_of_a_ring(delay):
    assert delay.frequency("ringvco", 5, 100e-6, 2e-15) == pytest.approx(1 / (5 * (56e-12 + 35e-12)), rel=1e-12)


# FILE FAULTS

def garbage(path):
    path.write_bytes(b"\x13\x37 not a table" * 40)
    return path


def no_meta(path):
    np.savez(path, **mos_arrays())
    return path


def meta_not_json(path):
    np.savez(path, meta=np.array("{kind: mos"), **mos_arrays())
    return path


def meta_not_a_record(path):
    np.savez(path, meta=np.array("[1, 2]"), **mos_arrays())
    return path


FAULTS = {
    "missing": (lambda path: path, "no mos table"),
    "garbage": (garbage, "not a readable table"),
    "no_meta": (no_meta, "no meta record"),
    "meta_not_json": (meta_not_json, "not JSON"),
    "meta_not_a_record": (meta_not_a_record, "not a table"),
    "nokit": (lambda path: mos_file(path, {"kit": "nokit"}), "kit 'nokit'"),
    "format_old": (lambda path: mos_file(path, {"format": 2}), "table format 2, 3 expected"),
    "format_new": (lambda path: mos_file(path, {"format": 4}), "table format 4, 3 expected"),
    "kind": (lambda path: delay_file(path), "a 'delay' table, not mos"),
    "shape": (lambda path: mos_file(path, ids=mos_arrays()["ids"][..., :-1]), "ids has shape"),
    "not_finite": (lambda path: mos_file(path, gm=np.where(mos_arrays()["gm"] > 0, np.nan, 0.0)), "not finite"),
    "axis_repeats": (lambda path: mos_file(path, vgs=np.array([0.0, 0.4, 0.4, 1.2])), "axis vgs is not an increasing list"),
    "axis_falls": (lambda path: mos_file(path, l_um=np.array([1.0, 0.3, 0.13])), "axis l_um is not an increasing list"),
    "no_axis": (lambda path: no_axis(path), "no axis vds"),
}


def no_axis(path):
    arrays = mos_arrays()
    del arrays["vds"]
    np.savez(path, meta=np.array(json.dumps({"kit": kit.KIT, "format": lut.FORMAT, "kind": "mos"})), **arrays)
    return path


@pytest.mark.parametrize("fault", FAULTS)
def test_mos_file_fault(tmp_path, fault):
    make, message = FAULTS[fault]
    path = make(tmp_path / "nmos.npz")
    with pytest.raises(LutError, match=message):
        lut.MosTable(path)


def test_mos_corner_mismatch(tmp_path):
    with pytest.raises(LutError, match="corner 'tt', not ss_hot"):
        lut.MosTable(mos_file(tmp_path / "nmos.npz"), corner="ss_hot")


def test_mos_table_opened_as_delay(tmp_path):
    with pytest.raises(LutError, match="a 'mos' table, not delay"):
        lut.DelayTable(mos_file(tmp_path / "nmos.npz"))


def test_mos_quantity_as_text(tmp_path):
    text = np.full(mos_arrays()["ids"].shape, "1e-5")
    with pytest.raises(LutError):
        lut.MosTable(mos_file(tmp_path / "nmos.npz", ids=text))


DELAY_FAULTS = {
    "zero_delay": ({}, {"t_fall": np.where(delay_arrays()["t_fall"] < 20e-12, 0.0, delay_arrays()["t_fall"])},
                   "delays must be positive"),
    "negative_delay": ({}, {"t_rise": -delay_arrays()["t_rise"]}, "delays must be positive"),
    "zero_current": ({}, {"current_a": np.array([0.0, 100e-6, 200e-6])}, "current axis must be positive"),
    "shape": ({}, {"q_rise": delay_arrays()["q_rise"][:1]}, "q_rise has shape"),
    "not_finite": ({}, {"t_rise": delay_arrays()["t_rise"] * np.inf}, "not finite"),
    "no_geometries": ({"geometries": {}}, {}, "no geometries"),
    "order": ({"order": ["ringvco"]}, {}, "geometry order"),
}


@pytest.mark.parametrize("fault", DELAY_FAULTS)
def test_delay_file_fault(tmp_path, fault):
    meta, arrays, message = DELAY_FAULTS[fault]
    with pytest.raises(LutError, match=message):
        lut.DelayTable(delay_file(tmp_path / "delay.npz", meta, **arrays))


def test_delay_corner_mismatch(tmp_path):
    with pytest.raises(LutError, match="not ss_hot"):
        lut.DelayTable(delay_file(tmp_path / "delay.npz"), corner="ss_hot")


# SYNTHETIC START TABLE

START_CURRENTS = [50e-6, 100e-6, 200e-6]
GAINS = [1.9, 3.0, 4.0]  # DC gain of one stage at each current
POLE = 1e9
G_OUT = 1e-4
FREQUENCY = np.logspace(3, math.log10(2e11), 2001)


def start_arrays(frequency=FREQUENCY):
    """First-order inverting stages with no input admittance and no feedback: H = -A / (1 + j f / fp)."""
    shape = (len(ORDER), len(START_CURRENTS), len(frequency))
    ports = {"y11": np.zeros(shape, complex), "y12": np.zeros(shape, complex),
             "y21": np.zeros(shape, complex), "y22": np.zeros(shape, complex)}
    for g, geometry in enumerate(ORDER):
        for i, gain in enumerate(GAINS):
            ports["y21"][g, i] = SCALE[geometry] * gain * G_OUT
            ports["y22"][g, i] = G_OUT * (1 + 1j * frequency / POLE)
    arrays = {"current_a": np.array(START_CURRENTS), "frequency_hz": np.array(frequency)}
    for port, grid in ports.items():
        arrays[f"{port}_re"], arrays[f"{port}_im"] = grid.real, grid.imag
    return arrays


def start_file(path, meta=None, **arrays):
    geometries = {"ringvco": {name: list(size) for name, size in RING.items()},
                  "ratio15": {name: list(size) for name, size in RATIO15.items()}}
    record = {"kind": "start", "corner": "tt", "vdd": 1.2, "order": ORDER, "geometries": geometries,
              "generator": "tests/test_lut.py"}
    record.update(meta or {})
    return lut.write_table(path, record, {**start_arrays(), **arrays})


@pytest.fixture
def starts(tmp_path):
    return lut.StartTable(start_file(tmp_path / "start.npz"), corner="tt")


def first_order(gain, frequency=FREQUENCY):
    return -gain / (1 + 1j * frequency / POLE)


# START LOOKUP

def test_start_response_at_a_grid_point(starts):
    frequency, response = starts.response("ringvco", 100e-6)
    assert np.array_equal(frequency, FREQUENCY)
    assert np.allclose(response, first_order(3.0), rtol=1e-12, atol=0)
    stored = [starts.grids[port][ORDER.index("ringvco"), 1] for port in lut.PORTS]
    assert all(np.array_equal(found, grid) for found, grid in zip(starts.admittances("ringvco", 100e-6), stored))


def test_start_response_of_the_other_geometry(starts):
    assert np.allclose(starts.response("ratio15", 200e-6)[1], first_order(1.5 * 4.0), rtol=1e-12, atol=0)


def test_start_response_between_grid_points(starts):
    # halfway in log current between 50 and 100 uA the gain is the mean of 1.9 and 3.0
    _, response = starts.response("ringvco", math.sqrt(50e-6 * 100e-6))
    assert np.allclose(response, first_order(2.45), rtol=1e-12, atol=0)
    _, low = starts.response("ringvco", 50e-6)
    _, high = starts.response("ringvco", 100e-6)
    _, between = starts.response("ringvco", 60e-6)
    assert np.all(np.abs(low) < np.abs(between)) and np.all(np.abs(between) < np.abs(high))
    assert np.allclose(np.angle(between), np.angle(low), rtol=0, atol=1e-12)


def test_start_admittances_between_grid_points(starts):
    for low, between, high in zip(starts.admittances("ringvco", 100e-6), starts.admittances("ringvco", 150e-6),
                                  starts.admittances("ringvco", 200e-6)):
        for part in (np.real, np.imag):
            slack = 1e-12 * np.abs(part(low))
            assert np.all(part(between) >= np.minimum(part(low), part(high)) - slack)
            assert np.all(part(between) <= np.maximum(part(low), part(high)) + slack)


def test_start_loop_gain_of_unilateral_stages(starts):
    # the solve loses relative precision only where |T| has fallen far below 1
    for stages in (3, 5, 7):
        frequency, gain = starts.loop_gain("ringvco", stages, 100e-6)
        assert np.allclose(gain, -first_order(3.0) ** stages, rtol=1e-6, atol=1e-12)


def test_start_verdict_three_stages_that_cannot_rest(starts):
    # three poles at fp cross the negative axis at fp tan(60 deg), where |T| = A^3 / 8
    verdict = starts.verdict("ringvco", 3, 100e-6)
    assert not verdict.rests and verdict.turns == 1
    assert len(verdict.crossings) == 1
    assert verdict.crossings[0].frequency == pytest.approx(POLE * math.tan(math.radians(60)), rel=1e-3)
    assert verdict.crossings[0].gain == pytest.approx(27 / 8, rel=1e-3)
    assert verdict.margin_db == pytest.approx(20 * math.log10(27 / 8), abs=0.01)


def test_start_verdict_three_stages_that_can_rest(starts):
    verdict = starts.verdict("ringvco", 3, 50e-6)
    assert verdict.rests and verdict.turns == 0
    assert verdict.crossings[0].gain == pytest.approx(1.9 ** 3 / 8, rel=1e-3)
    assert verdict.margin_db == pytest.approx(20 * math.log10(8 / 1.9 ** 3), abs=0.01)


@pytest.mark.parametrize("stages", [1, 2, 4, -3, 3.0, True, "3"])
def test_start_stage_count_refused(starts, stages):
    with pytest.raises(LutError, match="odd count of 3 stages or more"):
        starts.verdict("ringvco", stages, 100e-6)


@pytest.mark.parametrize("current", [50e-6 * 0.99, 200e-6 * 1.01, math.nan])
def test_start_current_outside_the_axis(starts, current):
    with pytest.raises(LutError, match="starving current"):
        starts.verdict("ringvco", 3, current)
    with pytest.raises(LutError, match="starving current"):
        starts.response("ringvco", current)


@pytest.mark.parametrize("current", [50e-6 * 1.001, 200e-6 * 0.999])
def test_start_current_just_inside_the_axis(starts, current):
    assert starts.verdict("ringvco", 3, current).turns == (0 if current < 100e-6 else 1)


def test_start_geometry_not_in_table(starts):
    with pytest.raises(LutError, match="geometry 'wide2' is not in the table"):
        starts.verdict("wide2", 3, 100e-6)


def test_start_find(starts):
    assert starts.find(stage(RING)) == "ringvco"


def test_start_verdict_undecided_is_refused(tmp_path):
    # a sweep that ends below the ring's last crossing leaves |T| above 1 at its top
    table = lut.StartTable(start_file(tmp_path / "start.npz", **start_arrays(np.logspace(3, 8, 101))))
    with pytest.raises(LutError, match=r"ringvco, 3 stages at 100 uA: .*not below 1"):
        table.verdict("ringvco", 3, 100e-6)


def start_arrays_at(geometry, port):
    arrays = start_arrays()
    return arrays[f"{port}_re"][ORDER.index(geometry)] + 1j * arrays[f"{port}_im"][ORDER.index(geometry)]


START_FAULTS = {
    "garbage": (lambda path: garbage(path), "not a readable table"),
    "kind": (lambda path: delay_file(path), "a 'delay' table, not start"),
    "format": (lambda path: start_file(path, {"format": 2}), "table format 2, 3 expected; build the tables again"),
    "nan": (lambda path: start_file(path, y21_re=np.where(start_arrays()["y21_re"] > 0, np.nan, 0.0)),
            "y21_re holds values that are not finite"),
    "shape": (lambda path: start_file(path, y22_im=start_arrays()["y22_im"][:, :2]), "y22_im has shape"),
    "no_port": (lambda path: no_port(path), "no y12_im table"),
    "complex": (lambda path: start_file(path, y11_re=start_arrays()["y11_re"] + 0j), "not real numbers"),
    "zero_current": (lambda path: start_file(path, current_a=np.array([0.0, 100e-6, 200e-6])),
                     "current axis must be positive"),
    "short_sweep": (lambda path: start_file(path, **start_arrays(np.array([1e3, 1e6]))), "three frequencies"),
    "falling_sweep": (lambda path: start_file(path, frequency_hz=FREQUENCY[::-1]), "axis frequency_hz"),
    "no_geometries": (lambda path: start_file(path, {"geometries": {}}), "no geometries"),
    "order": (lambda path: start_file(path, {"order": ["ringvco"]}), "geometry order"),
}


def no_port(path):
    start_file(path)
    with np.load(path) as data:
        arrays = {name: data[name] for name in data.files if name != "y12_im"}
    np.savez(path, **arrays)
    return path


@pytest.mark.parametrize("fault", START_FAULTS)
def test_start_file_fault(tmp_path, fault):
    make, message = START_FAULTS[fault]
    with pytest.raises(LutError, match=message):
        lut.StartTable(make(tmp_path / "start.npz"), corner="tt")


def test_start_corner_mismatch(tmp_path):
    with pytest.raises(LutError, match="corner 'tt', not ff_hot"):
        lut.StartTable(start_file(tmp_path / "start.npz"), corner="ff_hot")


def test_start_missing_file(tmp_path):
    with pytest.raises(LutError, match="no start table"):
        lut.StartTable(tmp_path / "start.npz")


# CHAIN GAIN AND RING RETURN

def test_chain_gain_of_a_ladder():
    # an endless ladder of series and shunt conductances g: each node keeps (3 - sqrt 5) / 2 of the one before
    assert lut.chain_gain([1.0], [-1.0], [-1.0], [2.0])[0] == pytest.approx((3 - math.sqrt(5)) / 2, rel=1e-12)


def test_chain_gain_without_feedback():
    y21, y22, y11 = 2e-3, 1e-4 + 2e-5j, 3e-6j
    assert lut.chain_gain([y11], [0.0], [y21], [y22])[0] == pytest.approx(-y21 / (y11 + y22), rel=1e-12)


def test_chain_gain_solves_the_node_equation():
    y11, y12, y21, y22 = 5e-5j, -2e-5j, 1e-3 - 2e-5j, 1e-4 + 8e-5j
    gain = lut.chain_gain([y11], [y12], [y21], [y22])[0]
    assert abs(y21 + (y11 + y22) * gain + y12 * gain ** 2) < 1e-12 * abs(y21)
    assert abs(gain - (-y21 / (y11 + y22))) < abs(gain)  # the root near the gain without feedback


# with y21 = 1 and y11 + y22 = 3 the discriminant 1 - 4 y21 y12 / (y11 + y22)^2 is zero at y12 = 2.25
@pytest.mark.parametrize("y12", [2.26, 3.0, 2.25 + 1j])
def test_chain_gain_refused_past_a_unique_root(y12):
    with pytest.raises(LutError, match="no unique root"):
        lut.chain_gain([0.0], [y12], [1.0], [3.0])


def test_chain_gain_just_inside_a_unique_root():
    gain = lut.chain_gain([0.0], [2.24], [1.0], [3.0])[0]
    assert abs(1 + 3 * gain + 2.24 * gain ** 2) < 1e-12


def test_start_response_without_unique_root(tmp_path):
    # y12 = 1e-5 S against y21 = 3e-4 S and y22 = 1e-4 S at low frequencies: 1 - 4 y21 y12 / y22^2 < 0
    table = lut.StartTable(start_file(tmp_path / "start.npz", y12_re=np.full(start_arrays()["y12_re"].shape, 1e-5)))
    with pytest.raises(LutError, match="ringvco at 100 uA: .*no unique root"):
        table.response("ringvco", 100e-6)


def test_ring_return_singular():
    zeros = np.zeros(3, complex)
    with pytest.raises(LutError, match="singular"):
        lut.ring_return(zeros, zeros, zeros, zeros, 3)


def test_chain_gain_without_admittance():
    with pytest.raises(LutError, match="no admittance"):
        lut.chain_gain([0.0], [0.0], [1.0], [0.0])


# CORNER FOLDER

TYP = Rppd(corner="typ", rsh=260.0, width_offset_um=0.006, xw_um=0.006, kappa=1.85, bend_um=0.18,
           contact_ohm_um=35.0, tc1=170e-6, tc2=0.4e-6, tc1_contact=-950e-6)


def corner_folder(root, name="tt", record=None, temp=27.0):
    folder = root / name
    mos_file(folder / "nmos.npz", {"corner": name})
    mos_file(folder / "pmos.npz", {"corner": name, "device": "sg13_lv_pmos"})
    delay_file(folder / "delay.npz", {"corner": name})
    start_file(folder / "start.npz", {"corner": name})
    if record is None:
        record = {"kit": kit.KIT, "corner": name, "temp": temp, "model": asdict(TYP)}
    (folder / "rppd.json").write_text(record if isinstance(record, str) else json.dumps(record))
    return folder


def test_open_corner(tmp_path):
    corner_folder(tmp_path, "ss_hot", temp=125.0)
    tables = lut.open_corner("ss_hot", tmp_path)
    assert tables.temp == 125.0
    assert tables.nmos.device == "sg13_lv_nmos" and tables.pmos.device == "sg13_lv_pmos"
    assert tables.delay.find(stage(RING)) == "ringvco"
    assert tables.start.find(stage(RING)) == "ringvco"
    assert tables.start.verdict("ringvco", 3, 100e-6).turns == 1
    delta = 125.0 - 27.0
    body = 260.0 * 7 / 1.012 * (1 + 170e-6 * delta + 0.4e-6 * delta ** 2)
    assert tables.resistance(1.0, 7.0, 0) == pytest.approx(body + 70.0 * (1 - 950e-6 * delta), rel=1e-12)


def test_open_corner_missing_folder(tmp_path):
    corner_folder(tmp_path, "tt")
    with pytest.raises(LutError, match="no tables for corner 'ss_hot'"):
        lut.open_corner("ss_hot", tmp_path)


def test_open_corner_missing_rppd(tmp_path):
    (corner_folder(tmp_path) / "rppd.json").unlink()
    with pytest.raises(LutError, match="no rppd table"):
        lut.open_corner("tt", tmp_path)


def test_open_corner_missing_start(tmp_path):
    (corner_folder(tmp_path) / "start.npz").unlink()
    with pytest.raises(LutError, match="no start table"):
        lut.open_corner("tt", tmp_path)


def test_open_corner_table_of_another_corner(tmp_path):
    folder = corner_folder(tmp_path)
    mos_file(folder / "pmos.npz", {"corner": "ff_cold"})
    with pytest.raises(LutError, match="corner 'ff_cold', not tt"):
        lut.open_corner("tt", tmp_path)


def record(**changes):
    result = {"kit": kit.KIT, "corner": "tt", "temp": 27.0, "model": asdict(TYP)}
    result.update(changes)
    return result


def without(mapping, key):
    return {name: value for name, value in mapping.items() if name != key}


RPPD_FAULTS = {
    "garbled": ('{"kit": "ihp-sg13g2", "corner"', "not a readable rppd record"),
    "not_a_record": ("[1, 2]", "built for kit None"),
    "nokit": (record(kit="nokit"), "kit 'nokit'"),
    "corner": (record(corner="ff_cold"), "corner 'ff_cold', not tt"),
    "model_incomplete": (record(model=without(asdict(TYP), "tc2")), "incomplete rppd record"),
    "model_extra": (record(model=dict(asdict(TYP), tc3=1e-9)), "incomplete rppd record"),
    "no_model": (without(record(), "model"), "incomplete rppd record"),
    "no_temp": (without(record(), "temp"), "incomplete rppd record"),
    "temp_garbled": (record(temp="warm"), "rppd temp is .warm., not a number"),
}


@pytest.mark.parametrize("fault", RPPD_FAULTS)
def test_rppd_record_fault(tmp_path, fault):
    text, message = RPPD_FAULTS[fault]
    corner_folder(tmp_path, record=text)
    with pytest.raises(LutError, match=message):
        lut.read_rppd(tmp_path / "tt" / "rppd.json", "tt")
    with pytest.raises(LutError, match=message):
        lut.open_corner("tt", tmp_path)


def test_read_rppd(tmp_path):
    corner_folder(tmp_path)
    model, temp = lut.read_rppd(tmp_path / "tt" / "rppd.json")
    assert model == TYP and temp == 27.0


def test_rppd_model_value_not_a_number(tmp_path):
    corner_folder(tmp_path, record=record(model=dict(asdict(TYP), rsh="260 ohm")))
    with pytest.raises(LutError):
        lut.read_rppd(tmp_path / "tt" / "rppd.json", "tt")


# SELECT AND SLICE

AXIS = np.array([0.5, 0.6, 0.7, 0.8])


def test_select_everything():
    assert lut.select(AXIS, None, "VGS") == [0, 1, 2, 3]


def test_select_list():
    assert lut.select(AXIS, "0.8,0.5", "VGS") == [3, 0]


def test_select_range():
    assert lut.select(AXIS, "0.55:0.7", "VGS") == [1, 2]
    assert lut.select(AXIS, "0.5:0.8", "VGS") == [0, 1, 2, 3]


def test_select_scaled():
    assert lut.select(np.array(CURRENTS), "100,200", "current", 1e-6) == [1, 2]
    assert lut.select(np.array(CAPS), "0:2", "capacitance", 1e-15) == [0, 1]


@pytest.mark.parametrize("wanted, message", [("0.65", "VGS 0.65 is not on the table's axis"),
                                             ("0.5,0.66", "VGS 0.66 is not on the table's axis"),
                                             ("0.81:0.9", "picks nothing"),
                                             ("low:high", "not a list a,b,c or a range a:b"),
                                             ("0.5;0.6", "not a list a,b,c or a range a:b"),
                                             ("0.5:0.6:0.7", "not a list a,b,c or a range a:b")])
def test_select_refuses(wanted, message):
    with pytest.raises(LutError, match=message):
        lut.select(AXIS, wanted, "VGS")


def test_slice_of_mos_table(tmp_path):
    source = mos_file(tmp_path / "nmos.npz")
    command = "abode slice nmos.npz small.npz --l 0.3 --vgs 0.4:0.8 --vds 0.6"
    target = lut.slice_table(source, tmp_path / "small.npz", command, {"l": "0.3", "vgs": "0.4:0.8", "vds": "0.6"})
    small = lut.MosTable(target, corner="tt")
    assert list(small.lengths) == [0.3]
    assert list(small.axes["vgs"]) == [0.4, 0.8] and list(small.axes["vds"]) == [0.6]
    assert list(small.axes["vsb"]) == VSB
    assert small.at("ids", 0.3, 0.8, 0.6, 0.2) == pytest.approx(ids(0.3, 0.8, 0.6, 0.2), rel=1e-12)
    assert small.at("cgd", 0.3, 0.4, 0.6, 0.4) == pytest.approx(1e-16 * 1.16, rel=1e-12)
    assert small.meta["generator"] == command
    assert small.meta["sliced_from"] == source.as_posix()
    assert small.meta["kit"] == kit.KIT and small.meta["device"] == "sg13_lv_nmos"


def test_slice_of_delay_table(tmp_path):
    source = delay_file(tmp_path / "delay.npz")
    command = "abode slice delay.npz small.npz --geometry ringvco --current-ua 100,200 --cap-ff 2:5"
    picks = {"geometry": "ringvco", "current_ua": "100,200", "cap_ff": "2:5"}
    small = lut.DelayTable(lut.slice_table(source, tmp_path / "small.npz", command, picks), corner="tt")
    assert small.names == ["ringvco"] and list(small.geometries) == ["ringvco"]
    assert list(small.currents) == [100e-6, 200e-6] and list(small.caps) == [2e-15, 5e-15]
    assert small.at("ringvco", 100e-6, 2e-15) == pytest.approx(delay_arrays_at("ringvco", 1, 1), rel=1e-12)
    assert small.at("ringvco", 200e-6, 5e-15) == pytest.approx(delay_arrays_at("ringvco", 2, 2), rel=1e-12)
    assert small.meta["generator"] == command


def delay_arrays_at(geometry, current, cap):
    arrays = delay_arrays()
    return tuple(arrays[name][ORDER.index(geometry), current, cap] for name in lut.DELAY_QUANTITIES)


def test_slice_of_start_table(tmp_path):
    source = start_file(tmp_path / "start.npz")
    command = "abode slice start.npz small.npz --geometry ratio15 --current-ua 100,200"
    picks = {"geometry": "ratio15", "current_ua": "100,200"}
    small = lut.StartTable(lut.slice_table(source, tmp_path / "small.npz", command, picks), corner="tt")
    assert small.names == ["ratio15"] and list(small.currents) == [100e-6, 200e-6]
    assert np.array_equal(small.frequencies, FREQUENCY)
    assert np.array_equal(small.grids["y21"][0], start_arrays_at("ratio15", "y21")[[1, 2]])
    assert np.array_equal(small.grids["y22"][0], start_arrays_at("ratio15", "y22")[[1, 2]])
    assert small.verdict("ratio15", 3, 100e-6) == lut.StartTable(source).verdict("ratio15", 3, 100e-6)
    assert small.meta["generator"] == command and small.meta["kind"] == "start"


def test_slice_refuses_unknown_geometry(tmp_path):
    with pytest.raises(LutError, match="geometry 'wide2' is not in"):
        lut.slice_table(delay_file(tmp_path / "delay.npz"), tmp_path / "small.npz", "abode slice",
                        {"geometry": "wide2"})


def test_slice_refuses_a_value_off_the_axis(tmp_path):
    with pytest.raises(LutError, match="L 0.2 is not on the table's axis"):
        lut.slice_table(mos_file(tmp_path / "nmos.npz"), tmp_path / "small.npz", "abode slice", {"l": "0.2"})
    assert not (tmp_path / "small.npz").exists()


def test_slice_refuses_garbage(tmp_path):
    with pytest.raises(LutError, match="not a readable table"):
        lut.slice_table(garbage(tmp_path / "nmos.npz"), tmp_path / "small.npz", "abode slice", {})


# COMMITTED SLICES OF THE TT TABLES

def test_committed_slices_open_as_tt():
    nmos = lut.MosTable(CASES / "tt_nmos.npz", corner="tt")
    pmos = lut.MosTable(CASES / "tt_pmos.npz", corner="tt")
    delay = lut.DelayTable(CASES / "tt_delay.npz", corner="tt")
    for table in (nmos, pmos):
        assert list(table.lengths) == pytest.approx([0.13, 0.3])
        assert table.axes["vgs"][0] == pytest.approx(0.5) and table.axes["vgs"][-1] == pytest.approx(0.8)
        assert list(table.axes["vds"]) == pytest.approx([0.54, 0.6, 0.66])
        assert list(table.axes["vsb"]) == pytest.approx([0.0, 0.2])
        assert table.meta["generator"].startswith("abode slice")
    assert (nmos.device, pmos.device) == ("sg13_lv_nmos", "sg13_lv_pmos")
    assert delay.find(committed_spec().geometries["ringvco"]) == "ringvco"
    assert list(delay.currents) == pytest.approx([100e-6, 150e-6])
    assert list(delay.caps) == pytest.approx([2.5e-15, 8e-15])


def committed_spec():
    return characterise.read_spec(ROOT / "specs" / "lut.toml", ROOT / "signoff" / "ringvco.limits.toml")


def test_committed_start_slice_opens_as_tt():
    table = lut.StartTable(CASES / "tt_start.npz", corner="tt")
    assert table.find(committed_spec().geometries["ringvco"]) == "ringvco" and table.names == ["ringvco"]
    assert list(table.currents) == pytest.approx([100e-6, 150e-6])
    assert len(table.frequencies) == 167
    assert table.frequencies[0] == pytest.approx(1e3) and table.frequencies[-1] == pytest.approx(2e11)
    assert table.meta["generator"].startswith("abode slice")


def test_start_slice_against_the_ngspice_probe(tmp_path, monkeypatch):
    # Tian's probe on a ring of three, the second simulation that abode lut also runs at every corner
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    spec = committed_spec()
    tt = next(corner for corner in spec.corners if corner.name == "tt")
    deck = ["* ring probe at tt", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
            "set numdgt=10", *characterise.ring_probe(spec), ".endc", ".end", ""]
    characterise.run_ngspice(tmp_path / "ring", "ring.sp", "\n".join(deck), "ring",
                             files={"ring.cir": characterise.ring_circuit(spec, tt)})
    (frequency, gain), = probe.loop_gains(tmp_path / "ring", "ring", 1)
    direct = start.verdict(frequency, gain)
    table = lut.StartTable(CASES / "tt_start.npz", corner="tt").verdict("ringvco", 3, 120e-6)
    assert table.turns == direct.turns == 1
    assert table.margin_db == pytest.approx(direct.margin_db, abs=0.2)
    assert max(table.crossings, key=lambda c: c.gain).frequency == pytest.approx(
        max(direct.crossings, key=lambda c: c.gain).frequency, rel=0.01)


OP_DECK = """* sg13_lv_nmos operating point against the tt table
.lib cornerMOSlv.lib mos_tt
.temp 27
VGS g 0 0.655
VDS d 0 0.63
VBS b 0 -0.2
XM1 d g 0 b sg13_lv_nmos w=2u l=0.3u ng=1
.control
set num_threads=1
op
let drain = -vds#branch
echo abode ids $&drain
.endc
.end
"""


def test_nmos_slice_against_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    table = lut.MosTable(CASES / "tt_nmos.npz", corner="tt")
    run = tmp_path / "op"
    run.mkdir()
    shutil.copy(kit.spiceinit(), run / ".spiceinit")
    (run / "op.sp").write_text(OP_DECK)
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit.kit_root().parent))
    result = subprocess.run(["ngspice", "-b", "op.sp"], cwd=run, env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    found = re.findall(r"^abode ids (\S+)$", result.stdout, re.M)
    assert len(found) == 1, result.stdout[-2000:]
    assert table.at("ids", 0.3, 0.655, 0.63, 0.2) * 2 == pytest.approx(float(found[0]), rel=0.01)
