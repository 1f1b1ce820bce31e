import csv
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from abode import curves, predict  # noqa: E402
from support import variant  # noqa: E402
from test_predict import Q_FALL, Q_RISE, VDD, devices, hand_point, tables  # noqa: E402

CASES = ROOT / "tests" / "cases" / "check"


# EXTRACTED WIRING

def test_wiring_per_node_by_hand():
    found = curves.ring_wiring(CASES / "ring.spice", 3)
    # n0: to ground, on a piece, and the coupling to n1; n1: that coupling, 1.2f and the bias net,
    # not the capacitor between its own pieces; n2: a continued line, 0.25fF and the coupling to its tap
    assert found == pytest.approx((1.0e-15 + 5.3e-17 + 2e-16, 2e-16 + 1.2e-15 + 5e-17, 7.5e-16 + 0.25e-15 + 1e-16),
                                  rel=1e-12)


def test_node_without_capacitor_is_refused():
    with pytest.raises(curves.CurveError, match="no capacitor on ring node n2"):
        curves.ring_wiring(CASES / "open_node.spice", 3)


def test_nodes_beyond_the_netlist_are_refused():
    with pytest.raises(curves.CurveError, match="n3, n4"):
        curves.ring_wiring(CASES / "ring.spice", 5)


@pytest.mark.parametrize("line", ["C3 n0 n1", "C3 n0 n1 0.2fx"])
def test_unparsed_capacitor_is_refused(tmp_path, line):
    path = tmp_path / "ring.spice"
    path.write_text((CASES / "ring.spice").read_text().replace("C3 n0 n1 2e-16", line))
    with pytest.raises(curves.CurveError, match="capacitor line"):
        curves.ring_wiring(path, 3)


def test_unparsed_capacitor_names_its_file_line(tmp_path):
    path = tmp_path / "ring.spice"
    path.write_text((CASES / "ring.spice").read_text().replace("c7 n2__3 VDD 0.25fF", "c7 n2__3 VDD"))
    with pytest.raises(curves.CurveError, match="capacitor line 13 "):
        curves.ring_wiring(path, 3)


def test_missing_netlist_is_refused(tmp_path):
    with pytest.raises(curves.CurveError, match="none.spice"):
        curves.ring_wiring(tmp_path / "none.spice", 3)


# CURVE WITH WIRING PER NODE

def test_wiring_per_node_against_a_hand_calculation(tmp_path):
    # the loads sit on the delay table's own capacitances, where its lookup is exact
    model = predict.Model(tables(tmp_path), VDD, 2e-15)
    wiring = (0.0, 2e-15, 5e-15)
    point = predict.curve(model, devices(), "g", 3, [0.12, 0.24, 0.36], 1.47e9, wiring).points[1]
    _, _, i_p, _, i_n, _ = hand_point()
    loads = [1 + c / 10e-15 for c in wiring]
    f = 1 / sum((Q_RISE / i_p + Q_FALL / i_n) * load for load in loads)
    swapped = 1 / sum((Q_RISE / i_n + Q_FALL / i_p) * load for load in loads)
    assert abs(f / swapped - 1) > 0.05
    assert point.f_hz == pytest.approx(f, rel=3e-3)


def test_equal_wiring_per_node_equals_the_model_wiring(tmp_path):
    model = predict.Model(tables(tmp_path), VDD, 2e-15)
    vcs = [0.12, 0.24, 0.36]
    own = predict.curve(model, devices(), "g", 3, vcs, 1.47e9)
    given = predict.curve(model, devices(), "g", 3, vcs, 1.47e9, (2e-15,) * 3)
    heavier = predict.curve(model, devices(), "g", 3, vcs, 1.47e9, (5e-15,) * 3)
    other = predict.curve(predict.Model(tables(tmp_path / "b"), VDD, 5e-15), devices(), "g", 3, vcs, 1.47e9)
    assert given.points == own.points
    assert [p.f_hz for p in heavier.points] == pytest.approx([p.f_hz for p in other.points], rel=1e-12)
    assert heavier.points[1].f_hz < 0.9 * own.points[1].f_hz


@pytest.mark.parametrize("wiring", [(2e-15,) * 2, (2e-15,) * 4])
def test_wrong_count_of_nodes_is_refused(tmp_path, wiring):
    model = predict.Model(tables(tmp_path), VDD, 2e-15)
    with pytest.raises(predict.PredictError, match="ring node capacitances"):
        predict.curve(model, devices(), "g", 3, [0.12, 0.24, 0.36], 1.47e9, wiring)


def test_node_wiring_outside_the_delay_table_is_refused(tmp_path):
    model = predict.Model(tables(tmp_path), VDD, 2e-15)
    with pytest.raises(predict.PredictError, match="outside the delay table"):
        predict.curve(model, devices(), "g", 3, [0.12, 0.24, 0.36], 1.47e9, (2e-15, 2e-15, 6e-15))


# COMMAND

def made_curve(corner, rows):
    points = tuple(predict.Point(vc, f_ghz * 1e9, i_ma * 1e-3, 0, 0, 0, 0, 0) for vc, f_ghz, i_ma in rows)
    return predict.Curve(corner, points, {}, (), 0, 0, 0)


def test_csv_holds_one_row_per_point(tmp_path):
    found = {"tt": made_curve("tt", [(0.12, 0.755, 0.41), (0.42, 2.2, 0.52)]),
             "ss_hot": made_curve("ss_hot", [(0.12, 0.717, 0.4), (0.42, 1.775, 0.5)])}
    path = curves.write_csv(tmp_path / "out" / "ringvco.csv", found)
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    assert rows == [["corner", "vctrl_v", "f_ghz", "i_core_ma"],
                    ["tt", "0.12", "0.755", "0.41"], ["tt", "0.42", "2.2", "0.52"],
                    ["ss_hot", "0.12", "0.717", "0.4"], ["ss_hot", "0.42", "1.775", "0.5"]]


@pytest.mark.parametrize("case", ["kit", "corner", "rail design", "rail spec"])
def test_command_refuses_bad_input_and_writes_nothing(tmp_path, monkeypatch, capsys, case):
    monkeypatch.chdir(ROOT)
    design, spec = ROOT / "designs" / "ringvco_starved.toml", "specs/ringvco_starved.toml"
    corners, message = None, "not topology 'rail'"
    if case == "kit":
        design = variant(tmp_path, 'kit = "ihp-sg13g2"', 'kit = "nokit"', source=design)
        message = "nokit"
    elif case == "corner":
        corners, message = ["tt", "nocorner"], "nocorner"
    elif case == "rail design":
        design = ROOT / "designs" / "ringvco.toml"
    else:
        spec = "specs/ringvco.toml"
    out = tmp_path / "predict"
    assert curves.command(str(design), spec, corners, out=str(out)) == 2
    assert message in capsys.readouterr().err
    assert not out.exists()
