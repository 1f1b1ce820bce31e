import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "study"))

import window  # noqa: E402

DESIGN = """name = "ringvco"

[control]
vc_lo = 0.12
vc_hi = 0.42

[device.mp]
kind = "pmos"
w = 4.0
l = 0.22

[device.mn]
kind = "nmos"
w = 2.0
"""


def test_edit_changes_its_own_table_only():
    text = window.apply_edits(DESIGN, ["mp.w=8.0", "control.vc_hi=0.45"])
    assert "[device.mp]\nkind = \"pmos\"\nw = 8.0\n" in text
    assert "[device.mn]\nkind = \"nmos\"\nw = 2.0\n" in text
    assert "vc_hi = 0.45" in text and "vc_lo = 0.12" in text


def test_edit_adds_a_missing_key():
    text = window.apply_edits(DESIGN, ["mn.l=0.13"])
    assert text.endswith("[device.mn]\nkind = \"nmos\"\nw = 2.0\nl = 0.13\n")
    text = window.apply_edits(DESIGN, ["mp.ng=2"])
    assert "l = 0.22\nng = 2\n\n[device.mn]" in text


@pytest.mark.parametrize("edit", ["mq.w=1.0", "mp.w", "mp.w=wide", "mp.w=1.0; rm", "MP.w=1.0"])
def test_unknown_or_garbled_edit_fails(edit):
    with pytest.raises(window.StudyError):
        window.apply_edits(DESIGN, [edit])


def figures(f_low, f_high, lin, current, mid):
    values = {"f_low_ghz": f_low, "f_high_ghz": f_high, "lin_err_pct": lin, "i_core_ma": current}
    for n, (vc, f) in enumerate(zip((0.1, 0.2, 0.3), (f_low, mid, f_high))):
        values[f"vc_{n:02d}"] = vc
        values[f"f_zc_ghz_{n:02d}"] = f
    return values


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_summary_takes_the_worst_end_of_either_corner(order):
    given = {"a": figures(0.9, 2.1, 3.0, 0.5, 1.5), "b": figures(0.7, 1.6, 4.5, 0.7, 1.2)}
    resistance = {"a": 1000.0, "b": 1000.0}
    row = window.summary(order, given, resistance, [0.1, 0.2, 0.3])
    assert row["worst_f_low"] == 0.9
    assert row["worst_f_high"] == 1.6
    assert row["worst_lin"] == 4.5
    assert row["worst_i_core"] == 0.7
    assert row["spread_vctrl"] == pytest.approx(1.5 / 1.2)
    assert row["spread_current"] == pytest.approx(1.5 / 1.2)


def test_summary_without_a_figure_has_no_worst():
    given = {"a": figures(0.9, 2.1, 3.0, None, 1.5), "b": figures(0.7, 1.6, 4.5, 0.7, 1.2)}
    row = window.summary(("a", "b"), given, {"a": 1000.0, "b": 1000.0}, [0.1, 0.2, 0.3])
    assert row["worst_i_core"] is None
    assert "n/a" in window.table([dict(row, name="x")], corners=("a", "b"))


def test_rdeg_per_corner_from_the_kit_model(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    design = {"device": {"rdeg": {"w": 1.0, "l": 6.0, "b": 0}}}
    values = window.resistances(design, ["tt", "ss_hot", "ff_cold"])
    # abode lut measured 1611.5 ohm at tt in ngspice for this resistor
    assert values["tt"] == pytest.approx(1611.5, rel=1e-3)
    assert values["ss_hot"] > values["tt"] > values["ff_cold"]


def test_netlist_swap_must_match_once(tmp_path):
    base = tmp_path / "base.toml"
    base.write_text((Path(__file__).resolve().parent.parent / "study" / "start_repair.toml").read_text())
    with pytest.raises(window.StudyError):
        window.write_variant("x", base, [], [("XMI9 d2", "XMI9 d3")], tmp_path / "out")


def test_compression_grows_with_range_and_top():
    text = window.compression_table(ratios=(3.0, 4.5), tops=(0.3, 0.7))
    rows = [[float(cell.strip(" %")) for cell in line.split("|")[2:-1]] for line in text.splitlines()[2:]]
    assert rows[0][0] < rows[0][1] and rows[0][0] < rows[1][0]
    assert rows[1][1] > 5.0


def test_bench_table_names_a_ring_that_rests():
    note = ("2 of 5 runs gave no value: at ff_cold, no line 'gain_margin_db = number' was printed (only: turns_lo); "
            "see command.log")
    row = {"name": "w4", "rows": {"start_gain_margin": {"value": None, "met": False, "note": note},
                                  "loop_stability": {"value": 43.4, "met": False, "corner": "ff_hot"}}}
    text = window.bench_table([row])
    assert "| w4 | 43.4 at ff_hot | no value in 2 of 5 corners, the first ff_cold |" in text
