import math
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from abode import lut, predict  # noqa: E402
from abode.design import Device  # noqa: E402

# SYNTHETIC TABLES
# ids = K vgs (0.5 + vds) per um for every length, which the model's interpolation in VDS
# returns exactly, and delays Q / I, which log-log interpolation returns exactly.

K = 1e-4
Q_RISE = 50e-15
Q_FALL = 40e-15
VDD = 1.2
GRID_VGS = np.round(np.arange(0, 1.3201, 0.01), 9)
GRID_VDS = np.round(np.arange(0, 1.3201, 0.06), 9)
GEOMETRY = {"mps": [8.0, 0.13, 2], "mp": [4.0, 0.13, 2], "mn": [2.0, 0.13, 2], "mns": [4.0, 0.13, 2],
            "mtp": [0.8, 0.13, 1], "mtn": [0.4, 0.13, 1]}


def mos_table(path, kind, gain=K):
    lengths = [0.13, 0.5, 1.0]
    vsb, vds, vgs = np.meshgrid([0.0, 0.2], GRID_VDS, GRID_VGS, indexing="ij")
    ids = gain * vgs * (0.5 + vds)
    arrays = {"l_um": np.array(lengths), "vsb": np.array([0.0, 0.2]), "vds": GRID_VDS, "vgs": GRID_VGS}
    for quantity in lut.MOS_QUANTITIES:
        arrays[quantity] = np.array([np.full(ids.shape, 1e-16) for _ in lengths])
    arrays["ids"] = np.array([ids for _ in lengths])
    arrays["gm"] = np.array([gain * (0.5 + vds) for _ in lengths])
    return lut.MosTable(lut.write_table(path, {"kind": "mos", "corner": "tt", "device": f"sg13_lv_{kind}"}, arrays))


def delay_table(path, scale=1.0):
    currents = np.array([10e-6, 30e-6, 100e-6, 300e-6, 1e-3])
    caps = np.array([0.0, 2e-15, 5e-15])
    shape = (1, len(currents), len(caps))
    arrays = {"current_a": currents, "cap_f": caps}
    for quantity in lut.DELAY_QUANTITIES:
        arrays[quantity] = np.full(shape, 1e-15)
    load = 1 + caps / 10e-15
    arrays["t_rise"] = scale * (Q_RISE / currents[:, None] * load)[None]
    arrays["t_fall"] = scale * (Q_FALL / currents[:, None] * load)[None]
    arrays["q_rise"] = np.full(shape, 30e-15)
    arrays["q_fall"] = np.full(shape, -5e-15)
    arrays["v_ps"] = np.full(shape, 1.0)
    arrays["v_ns"] = np.full(shape, 0.25)
    meta = {"kind": "delay", "corner": "tt", "vdd": VDD, "order": ["g"], "geometries": {"g": GEOMETRY}}
    return lut.DelayTable(lut.write_table(path, meta, arrays))


def tables(tmp_path, name="tt", scale=1.0, ohm_per_square=200.0):
    folder = tmp_path / name
    return SimpleNamespace(name=name, nmos=mos_table(folder / "nmos.npz", "nmos"),
                           pmos=mos_table(folder / "pmos.npz", "pmos"), delay=delay_table(folder / "delay.npz", scale),
                           resistance=lambda w, l, b: ohm_per_square * l / w)


def devices(**changes):
    found = {name: Device(name, "pmos" if name.startswith("mp") else "nmos", w, l, ng)
             for name, (w, l, ng) in GEOMETRY.items()}
    found.update(mpv=Device("mpv", "pmos", 8.0, 0.13, 2), mpm=Device("mpm", "pmos", 8.0, 0.13, 2),
                 mnd=Device("mnd", "nmos", 4.0, 0.13, 2), rdeg=Device("rdeg", "rppd", 1.0, 6.0),
                 mpb=Device("mpb", "pmos", 16.0, 0.5, 2), rb=Device("rb", "rppd", 0.5, 15.0, b=3),
                 mpt=Device("mpt", "pmos", 32.0, 0.5, 4), ml=Device("ml", "nmos", 4.0, 1.0, 2),
                 mon=Device("mon", "nmos", 1.0, 1.0, 2))
    found.update(changes)
    return found


# HAND CALCULATION AT ONE POINT

def hand_point(vc=0.24, wiring=2e-15):
    i_ref = vc / (200.0 * 6.0)
    vsg = i_ref / (K * 8.0 * (0.5 + VDD - vc))
    i_p = K * vsg * (0.5 + vsg) * 8.0
    # MND diode against MPM: 4 v (0.5 + v) = 8 vsg (0.5 + VDD - v)
    a, b, c = 4.0, 2.0 + 8.0 * vsg, -8.0 * vsg * (0.5 + VDD)
    vgn = (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)
    i_n = K * vgn * (0.5 + vgn) * 4.0
    load = 1 + wiring / 10e-15
    f = 1 / (3 * (Q_RISE / i_p * load + Q_FALL / i_n * load))
    return i_ref, vsg, i_p, vgn, i_n, f


def test_one_point_against_a_hand_calculation(tmp_path):
    model = predict.Model(tables(tmp_path), VDD, 2e-15)
    found = predict.curve(model, devices(), "g", 3, [0.12, 0.24, 0.36], 1.47e9)
    point = found.points[1]
    i_ref, vsg, i_p, vgn, i_n, f = hand_point()
    assert point.i_ref_a == pytest.approx(i_ref, rel=1e-9)
    assert VDD - point.vbp_v == pytest.approx(vsg, rel=1e-3)
    assert point.i_p_a == pytest.approx(i_p, rel=2e-3)
    assert point.vbn_v == pytest.approx(vgn, rel=2e-3)
    assert point.i_n_a == pytest.approx(i_n, rel=2e-3)
    assert point.f_hz == pytest.approx(f, rel=3e-3)


def test_saturation_margins_against_a_hand_calculation(tmp_path):
    model = predict.Model(tables(tmp_path), VDD, 2e-15)
    found = predict.curve(model, devices(), "g", 3, [0.12, 0.24, 0.36], 1.47e9)
    i_ref, vsg, i_p, vgn, i_n, f = hand_point(0.36)
    # gm / ID of K v (0.5 + v) as a diode is 1 / v, so the saturation voltage is 2 v
    assert found.mpv_margin_v == pytest.approx(VDD - 0.36 - 2 * vsg, rel=2e-3)
    assert found.mps_margin_v == pytest.approx(VDD - 1.0 - 2 * vsg, rel=2e-3)
    assert found.mns_margin_v == pytest.approx(0.25 - 2 * vgn, rel=2e-3)


def test_rise_follows_mps_and_fall_follows_mns(tmp_path):
    model = predict.Model(tables(tmp_path), VDD, 2e-15)
    point = predict.curve(model, devices(), "g", 3, [0.12, 0.24, 0.36], 1.47e9).points[1]
    _, _, i_p, _, i_n, f = hand_point()
    assert i_p != pytest.approx(i_n, rel=0.1)
    swapped = 1 / (3 * (Q_RISE / i_n + Q_FALL / i_p) * 1.2)
    assert abs(point.f_hz / swapped - 1) > 0.05
    assert point.f_hz == pytest.approx(f, rel=3e-3)


def test_five_stages_run_at_three_fifths(tmp_path):
    model = predict.Model(tables(tmp_path), VDD, 2e-15)
    three = predict.curve(model, devices(), "g", 3, [0.12, 0.24, 0.36], 1.47e9).points[1].f_hz
    five = predict.curve(model, devices(), "g", 5, [0.12, 0.24, 0.36], 1.47e9).points[1].f_hz
    assert five == pytest.approx(0.6 * three, rel=1e-9)


def test_each_corner_uses_its_own_tables(tmp_path):
    slow = predict.Model(tables(tmp_path / "a", "ss_hot", scale=1.5, ohm_per_square=240.0), VDD, 2e-15)
    fast = predict.Model(tables(tmp_path / "b", "ff_hot"), VDD, 2e-15)
    f_slow = predict.curve(slow, devices(), "g", 3, [0.12, 0.24, 0.36], 1.47e9).points[1].f_hz
    f_fast = predict.curve(fast, devices(), "g", 3, [0.12, 0.24, 0.36], 1.47e9).points[1].f_hz
    assert f_slow < 0.7 * f_fast


@pytest.mark.parametrize("stages", [2, 4, 1])
def test_even_or_short_ring_is_refused(tmp_path, stages):
    model = predict.Model(tables(tmp_path), VDD, 2e-15)
    with pytest.raises(predict.PredictError, match="odd stage count"):
        predict.curve(model, devices(), "g", stages, [0.12, 0.24, 0.36], 1.47e9)


def test_current_outside_the_delay_table_is_refused(tmp_path):
    model = predict.Model(tables(tmp_path), VDD, 2e-15)
    with pytest.raises(predict.PredictError, match="outside"):
        predict.curve(model, devices(rdeg=Device("rdeg", "rppd", 1.0, 600.0)), "g", 3, [0.12, 0.24, 0.36], 1.47e9)


def test_wiring_outside_the_delay_table_is_refused(tmp_path):
    with pytest.raises(predict.PredictError, match="wiring of 6 fF"):
        predict.Model(tables(tmp_path), VDD, 6e-15)


def test_unknown_geometry_is_refused(tmp_path):
    model = predict.Model(tables(tmp_path), VDD, 2e-15)
    with pytest.raises(predict.PredictError, match="geometry 'wide2'"):
        predict.curve(model, devices(), "wide2", 3, [0.12, 0.24, 0.36], 1.47e9)


# ROWS AND WINDOW

def points(pairs):
    return [predict.Point(vc, f * 1e9, 0.4e-3 + 0.1e-3 * vc, 0, 1e-4, 1e-4, 0.6, 0.5) for vc, f in pairs]


def test_rows_read_like_the_tune_bench():
    line = [(0.1 + 0.03 * k, 0.9 + 0.12 * k) for k in range(11)]
    rows, reasons = predict.tune_rows(points(line), 1.47e9)
    assert rows["f_low_ghz"] == pytest.approx(0.9) and rows["f_high_ghz"] == pytest.approx(2.1)
    assert rows["lin_err_pct"] == pytest.approx(0.0, abs=1e-9)
    assert rows["i_core_ma"] == pytest.approx(0.4 + 0.1 * 0.2425, rel=1e-6)
    assert reasons == []


def test_no_current_figure_without_a_bracket():
    rows, reasons = predict.tune_rows(points([(0.1, 0.5), (0.2, 0.7), (0.3, 0.9), (0.4, 1.1)]), 1.47e9)
    assert rows["i_core_ma"] is None
    assert any("bracket" in reason for reason in reasons)


def curve_of(name, pairs):
    return predict.Curve(name, tuple(points(pairs)), {}, (), 0.3, 0.1, 0.1)


@pytest.mark.parametrize("order", [1, -1])
def test_window_takes_the_worst_corner_for_each_end(order):
    fast = curve_of("ff_hot", [(0.1, 0.95), (0.4, 2.9)])
    slow = curve_of("ss_cold", [(0.1, 0.6), (0.4, 1.8)])
    (low, low_corner), (high, high_corner) = predict.window([fast, slow][::order], 0.1, 0.4)
    assert (low_corner, high_corner) == ("ff_hot", "ss_cold")
    assert low == pytest.approx(0.95) and high == pytest.approx(1.8)


def test_window_needs_a_corner():
    with pytest.raises(predict.PredictError):
        predict.window([], 0.1, 0.4)


def test_model_delays_equal_the_table_lookup(tmp_path):
    # the model keeps its own vectorised copy of DelayTable.at, so the two must agree off the grid
    folder = tmp_path / "tt"
    currents = np.array([10e-6, 30e-6, 100e-6])
    caps = np.array([0.0, 2e-15, 5e-15])
    rng = np.random.default_rng(7)
    arrays = {"current_a": currents, "cap_f": caps}
    for quantity in lut.DELAY_QUANTITIES:
        arrays[quantity] = rng.uniform(0.5, 2.0, (1, 3, 3)) * (1e-10 if quantity.startswith("t_") else 1e-14)
    meta = {"kind": "delay", "corner": "tt", "vdd": VDD, "order": ["g"], "geometries": {"g": GEOMETRY}}
    table = lut.DelayTable(lut.write_table(folder / "delay.npz", meta, arrays))
    model = predict.Model(SimpleNamespace(name="tt", nmos=mos_table(folder / "nmos.npz", "nmos"),
                                          pmos=mos_table(folder / "pmos.npz", "pmos"), delay=table), VDD, 3.1e-15)
    found = model.delays("g", [17e-6, 55e-6])
    for k, current in enumerate((17e-6, 55e-6)):
        expected = table.at("g", current, 3.1e-15)
        for column, quantity in enumerate(("t_rise", "t_fall", "q_rise", "q_fall", "v_ps", "v_ns")):
            assert found[column][k] == pytest.approx(getattr(expected, quantity), rel=1e-12), quantity
