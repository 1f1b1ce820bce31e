import json
import os
import re
import shutil
import sys
from pathlib import Path

import pytest

from abode import design as design_file
from abode import emit

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "study"))

import stages  # noqa: E402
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


# STAGE-COUNT STUDY

CASES = Path(__file__).resolve().parent / "cases" / "stages"
SIZED = CASES / "sized5.toml"


@pytest.fixture
def kit_root(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))


def wired(deck):
    return re.findall(r"^CW\d+ xdut\.(\w+) 0 2\.5f$", deck, re.M)


@pytest.mark.parametrize("count", [3, 5])
def test_point_deck_wires_every_ring_node_once(kit_root, count):
    deck = window.point_deck("tt", "ringvco.spice", 0.27, 4, 60.0, 2.5, count)
    assert sorted(wired(deck)) == sorted(f"n{k}" for k in range(count))


def test_stage_study_wires_the_ring_nodes_of_the_netlist(kit_root, tmp_path):
    entry = stages.read_design(SIZED)
    ring = set(re.findall(r"^XS\d+ (n\d+) (n\d+) ", emit.netlist(entry.design, "x"), re.M))
    nodes = {node for pair in ring for node in pair}
    assert nodes == {f"n{k}" for k in range(5)}
    jobs = stages.point_jobs(entry, tmp_path, tmp_path / "ringvco.spice", 2.5)
    assert len(jobs) == 55
    for _, deck in jobs:
        assert sorted(wired(deck)) == sorted(nodes)
        assert "XDUT vc out vdd vddo 0 ringvco\n" in deck and deck.startswith("* stage-count study, sized5, ")


def test_stop_time_is_the_tune_bench_s(kit_root, tmp_path):
    loaded = design_file.load(SIZED)  # floor 0.3 to 0.6 GHz, 15 ns, 10 periods
    jobs = dict(stages.point_jobs(stages.read_design(SIZED), tmp_path, tmp_path / "x.spice", 2.5, corners=("tt",)))
    assert emit.stop_times(loaded)[0] == pytest.approx(15 + 22 / 0.3, abs=0.05)
    assert emit.stop_times(loaded)[10] == pytest.approx(15 + 22 / 0.6, abs=0.05)
    assert "tran 5p 88.3n\n" in jobs[str(tmp_path / "tt" / "p00")]
    assert "tran 5p 51.7n\n" in jobs[str(tmp_path / "tt" / "p10")]
    assert "VC vc 0 0.42\n" in jobs[str(tmp_path / "tt" / "p10")]


def test_error_has_the_sense_of_predicted_over_simulated():
    assert stages.error_pct(1.1, 1.0) == pytest.approx(10.0)
    assert stages.error_pct(0.9, 1.0) == pytest.approx(-10.0)
    assert stages.error_pct(2.0, 1.0) == pytest.approx(100.0)
    assert stages.error_pct(None, 1.0) is None and stages.error_pct(1.0, None) is None
    with pytest.raises(stages.StudyError):
        stages.error_pct(1.0, 0.0)


@pytest.mark.parametrize("errors, expected", [
    ({"tt": -6.0, "ss_hot": 4.0}, (-6.0, "tt")),
    ({"ss_hot": 4.0, "tt": -6.0}, (-6.0, "tt")),
    ({"tt": 6.0, "ss_hot": -4.0}, (6.0, "tt")),
    ({"ss_hot": -4.0, "tt": 6.0}, (6.0, "tt")),
    ({"tt": None, "ss_hot": -4.0}, (-4.0, "ss_hot")),
    ({"tt": None, "ss_hot": None}, None),
])
def test_worst_error_is_the_largest_magnitude(errors, expected):
    assert stages.worst(errors) == expected


def edited(tmp_path, old, new, name="sized5.toml"):
    text = SIZED.read_text()
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("case", ["garbled", "no_predicted", "no_sizing", "unknown_corner", "text_figure",
                                  "misspelt_figure", "no_mirror_ratio", "wrong_kit", "missing"])
def test_a_design_that_is_not_sized_is_refused(tmp_path, capsys, case):
    if case in ("garbled", "no_predicted"):
        path = CASES / f"{case}.toml"
    elif case == "no_sizing":
        path = tmp_path / "x.toml"
        path.write_text(SIZED.read_text().split("# SIZING")[0])
    elif case == "unknown_corner":
        path = edited(tmp_path, "[sizing.predicted.ff_hot]", "[sizing.predicted.ff_warm]")
    elif case == "text_figure":
        path = edited(tmp_path, "f_low_ghz = 0.55", 'f_low_ghz = "0.55"')
    elif case == "misspelt_figure":
        path = edited(tmp_path, "f_low_ghz = 0.55", "f_lo_ghz = 0.55")
    elif case == "no_mirror_ratio":
        path = edited(tmp_path, "mirror_ratio = 1.25\n", "")
    elif case == "wrong_kit":
        path = edited(tmp_path, 'kit = "ihp-sg13g2"', 'kit = "nokit"')
    else:
        path = tmp_path / "absent.toml"
    table = tmp_path / "table.md"
    status = stages.main([str(path), "--no-run", "--out", str(tmp_path / "out"), "--table", str(table)])
    assert status == 2
    assert not table.exists()
    assert capsys.readouterr().err.startswith("stages: ")


def stored_run(tmp_path, design=SIZED):
    folder = tmp_path / "out" / design.stem
    folder.mkdir(parents=True)
    shutil.copy(CASES / "stored" / "sized5" / "result.json", folder / "result.json")
    shutil.copy(design, folder / "design.toml")
    return tmp_path / "out"


def table_rows(text):
    return {line.split(" | ")[5]: line for line in text.splitlines() if line.startswith("| sized5 | 5 | ratio15 |")}


def test_stored_run_with_a_missing_figure_shows_none_and_why(tmp_path, capsys):
    table = tmp_path / "table.md"
    status = stages.main([str(SIZED), "--no-run", "--out", str(stored_run(tmp_path)), "--table", str(table)])
    text = table.read_text()
    assert text.startswith("<!-- written by study/stages.py from the stored runs in ")
    rows = table_rows(text)
    assert list(rows) == ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]
    # hand calculation: f_low 0.55 predicted against 0.50 simulated is +10 %, f_high 1.32 against 1.20 also
    assert rows["tt"].endswith("| 0.550 / 0.500 | 1.320 / 1.200 | 3.10 / 3.40 | 0.610 / 0.600 | +10.0 | +10.0 |")
    assert rows["ss_hot"].endswith("| none / 0.550 | -4.0 | +2.0 |")
    assert "| 0.420 / none | 1.050 / 1.100 |" in rows["ss_cold"] and rows["ss_cold"].endswith("| none | -4.5 |")
    assert rows["ff_hot"].endswith("| 0.560 / none | 1.520 / none | 3.80 / none | 0.660 / none | none | none |")
    assert "0.000" not in text
    assert ("- sized5, ss_cold, simulated f_low is none: f_low_ghz: point 00 at 0.12 V has no frequency; "
            "point 00: 12 rising crossings after 15 ns, 21 needed") in text
    assert "- sized5, ss_hot, predicted current at 1.47 GHz is none: the sizing gave no figure" in text
    assert "- sized5, ss_hot, VR settled 1.5 ns after the 15 ns settling time" in text
    assert "- sized5, ff_hot, simulated f_high is none: build/study/stages/sized5/ff_hot: 11 points expected" in text
    assert "| sized5 | 5 | feasible | +10.0 at tt (none at ss_cold, ff_hot) | +10.0 at tt (none at ff_hot) |" in text
    # the ff_hot runs failed, so the command fails although it writes the table
    assert status == 1
    assert "stages: failed run, sized5, ff_hot:" in capsys.readouterr().err


def test_stored_run_of_another_design_is_refused(tmp_path):
    out = stored_run(tmp_path)
    changed = edited(tmp_path, "f_high_ghz = 1.32", "f_high_ghz = 1.4")
    assert stages.main([str(changed), "--no-run", "--out", str(out)]) == 2
    (out / "sized5" / "result.json").write_text('{"corners": {"tt": ')
    assert stages.main([str(SIZED), "--no-run", "--out", str(out)]) == 2
    (out / "sized5" / "result.json").unlink()
    assert stages.main([str(SIZED), "--no-run", "--out", str(out)]) == 2


@pytest.mark.parametrize("garble", ["no_corner", "text_figure", "no_reasons"])
def test_garbled_stored_run_is_refused(tmp_path, garble):
    out = stored_run(tmp_path)
    path = out / "sized5" / "result.json"
    result = json.loads(path.read_text())
    if garble == "no_corner":
        del result["corners"]["ff_cold"]
    elif garble == "text_figure":
        result["corners"]["tt"]["figures"]["f_low_ghz"] = "0.5"
    else:
        del result["corners"]["tt"]["reasons"]
    path.write_text(json.dumps(result))
    assert stages.main([str(SIZED), "--no-run", "--out", str(out)]) == 2


def test_corner_without_prediction_shows_none_and_why(tmp_path):
    design = edited(tmp_path, "[sizing.predicted.ff_cold]\nf_low_ghz = 0.58\nf_high_ghz = 1.6\nlin_err_pct = 4.2\n"
                    "i_core_ma = 0.7\n\n", "")
    table = tmp_path / "table.md"
    stages.main([str(design), "--no-run", "--out", str(stored_run(tmp_path, design)), "--table", str(table)])
    text = table.read_text()
    assert table_rows(text)["ff_cold"].endswith("| none / 0.600 | none / 1.500 | none / 4.00 | none / 0.720 | none | none |")
    assert "- sized5, ff_cold, predicted f_high is none: the design has no [sizing.predicted.ff_cold] table" in text
