import re
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from abode import design, predict, size  # noqa: E402
from abode.__main__ import main  # noqa: E402
from abode.design import Device  # noqa: E402
from support import variant  # noqa: E402

SPEC = ROOT / "specs" / "ringvco_starved.toml"
STARVED = ROOT / "designs" / "ringvco_starved.toml"


def spec_variant(tmp_path, old, new):
    return variant(tmp_path, old, new, source=SPEC)


# SPEC

def test_reads_the_starved_spec():
    spec = size.read_spec(SPEC)
    assert spec.i_core_ma == 1.0 and spec.stages == 3
    assert spec.search["rdeg_l_um"][0] == 4.0 and spec.search["rdeg_l_um"][-1] == 8.0
    assert set(spec.fixed) == set(size.FIXED)


@pytest.mark.parametrize("old, new, says", [
    ('kit = "ihp-sg13g2"', 'kit = "nokit"', "nokit"),
    ('corners = ["tt", ', 'corners = ["tt", "ss_warm", ', "ss_warm"),
    ("stages = 3", "stages = 4", "odd"),
    ("i_core_ma = 1.0", 'i_core_ma = "1"', "i_core_ma must be a number"),
    ("[search]", "[search]\nseed = 1", "unknown keys ['seed']"),
    ("rdeg_l_um = {start = 4.0, stop = 8.0, step = 0.25}", "rdeg_l_um = {start = 4.0, stop = 8.1, step = 0.25}",
     "whole number of steps"),
    ('[fixed.mop]\nkind = "pmos"', '[fixed.mop]\nkind = "nmos"', "must be pmos"),
])
def test_bad_spec_exits_2_and_writes_nothing(tmp_path, capsys, old, new, says):
    out = tmp_path / "design.toml"
    assert main(["size", str(spec_variant(tmp_path, old, new)), "--out", str(out)]) == 2
    assert says in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.parametrize("content", [None, "", "name = \n", "\x00\x01garbage"])
def test_missing_or_garbled_spec_exits_2(tmp_path, capsys, content):
    path = tmp_path / "spec.toml"
    if content is not None:
        path.write_text(content)
    out = tmp_path / "design.toml"
    assert main(["size", str(path), "--out", str(out)]) == 2
    assert "abode:" in capsys.readouterr().err
    assert not out.exists()


def test_corner_without_tables_exits_2(tmp_path, capsys):
    path = spec_variant(tmp_path, 'tables = "build/lut"', f'tables = "{(tmp_path / "none").as_posix()}"')
    out = tmp_path / "design.toml"
    assert main(["size", str(path), "--out", str(out)]) == 2
    assert "no tables for corner 'tt'" in capsys.readouterr().err
    assert not out.exists()


def test_even_stage_count_from_the_command_line_exits_2(tmp_path, capsys):
    assert main(["size", str(SPEC), "--stages", "4", "--out", str(tmp_path / "d.toml")]) == 2
    assert "odd" in capsys.readouterr().err


# RANKING

def candidate(geometry="g"):
    return size.Candidate(geometry, 1.0, 6.0, 0.12, 0.42, {})


def result(rows=(), tests=(), area=100.0, current=0.5, name="g"):
    found = size.Result(candidate(name), area_um2=area, current_ma=current)
    found.rows = [(row, corner, 0.0, 0.0, shortfall) for row, corner, shortfall in rows]
    found.tests = [(test, where, 0.0, 0.0, passed) for test, where, passed in tests]
    return found


MET = [("tuning_low", "ff_hot", -5.0), ("tuning_high", "ss_cold", -1.0), ("linearity", "ss_hot", -2.0)]


@pytest.mark.parametrize("order", [1, -1])
def test_feasible_pick_is_the_smallest_area(order):
    small, large = result(MET, area=90.0, current=0.6, name="small"), result(MET, area=91.0, current=0.4, name="large")
    assert size.pick_feasible([small, large][::order]).candidate.geometry == "small"


@pytest.mark.parametrize("order", [1, -1])
def test_equal_area_goes_to_the_lower_current(order):
    low, high = result(MET, current=0.4, name="low"), result(MET, current=0.41, name="high")
    assert size.pick_feasible([low, high][::order]).candidate.geometry == "low"


def test_a_failed_test_is_not_feasible():
    failing = result(MET, tests=[("window_low", "ff_hot", False)])
    assert size.pick_feasible([failing]) is None


@pytest.mark.parametrize("order", [1, -1])
def test_closest_misses_the_fewest_rows(order):
    one = result([("tuning_high", "ss_cold", 15.0), ("tuning_low", "ff_hot", -3.0)], name="one")
    two = result([("tuning_high", "ss_cold", 2.0), ("tuning_low", "ff_hot", 0.5)], name="two")
    assert size.pick_closest([one, two][::order]).candidate.geometry == "one"


@pytest.mark.parametrize("order", [1, -1])
def test_closest_then_has_the_least_worst_shortfall(order):
    near = result([("tuning_high", "ss_cold", 9.9), ("tuning_high", "ss_hot", 3.0)], name="near")
    far = result([("tuning_high", "ss_cold", 10.0), ("tuning_high", "ss_hot", 1.0)], name="far")
    assert size.pick_closest([near, far][::order]).candidate.geometry == "near"


@pytest.mark.parametrize("order", [1, -1])
def test_closest_takes_a_ring_that_starts_first(order):
    rests = result([("tuning_high", "ss_cold", 1.0)], tests=[("start", "ff_hot 0.12 V", False)], name="rests")
    starts = result([("tuning_high", "ss_cold", 12.0)], tests=[("start", "ff_hot 0.12 V", True)], name="starts")
    assert size.pick_closest([rests, starts][::order]).candidate.geometry == "starts"


def test_closest_without_a_ring_that_starts_is_still_written():
    rests = result([("tuning_high", "ss_cold", 1.0)], tests=[("start", "ff_hot 0.12 V", False)], name="rests")
    assert size.pick_closest([rests]).candidate.geometry == "rests"
    faulty = result(name="faulty")
    faulty.fault = "outside the tables"
    assert size.pick_closest([faulty]) is None


def test_shortfall_has_the_sense_of_each_row():
    assert size.shortfall_pct("tuning_high", 1.9, 2.0) == pytest.approx(5.0)
    assert size.shortfall_pct("tuning_high", 2.1, 2.0) == pytest.approx(-5.0)
    assert size.shortfall_pct("tuning_low", 1.05, 1.0) == pytest.approx(5.0)
    assert size.shortfall_pct("linearity", 4.5, 5.0) == pytest.approx(-10.0)
    assert size.shortfall_pct("core_current", None, 1.0) == 100.0
    assert size.shortfall_pct("core_current", None, 1.0, reach=12.5) == 12.5


def test_a_missing_linearity_is_a_full_miss(tmp_path):
    spec = size.read_spec(SPEC)
    found = size.Result(candidate(), area_um2=1.0, current_ma=0.5)
    pts = tuple(predict.Point(vc, 1e9, 5e-4, 1e-4, 1e-4, 1e-4, 0.6, 0.5) for vc in (0.12, 0.42))
    found.curves = {"tt": predict.Curve("tt", pts, {"f_low_ghz": 0.9, "f_high_ghz": 2.1, "lin_err_pct": None,
                                                    "i_core_ma": None}, (), 0.3, 0.1, 0.1)}
    found.window = ((0.9, "tt"), (2.1, "tt"))
    rows = {row: shortfall for row, _, _, _, shortfall in size.judge(spec, found).rows}
    assert rows["linearity"] == 100.0
    assert rows["core_current"] == 100.0


@pytest.mark.parametrize("order", [1, -1])
def test_a_curve_nearer_f_ref_ranks_first(order):
    near = result([("core_current", "ss_cold", size.shortfall_pct("core_current", None, 0.9, reach=2.0))], name="near")
    far = result([("core_current", "ss_cold", size.shortfall_pct("core_current", None, 0.9, reach=30.0))], name="far")
    assert size.pick_closest([near, far][::order]).candidate.geometry == "near"


def test_margins_tighten_every_target():
    spec = size.read_spec(SPEC)
    tight, loose = size.targets(spec, True), size.targets(spec, False)
    assert tight["tuning_low"] < loose["tuning_low"] == 1.0
    assert tight["tuning_high"] > loose["tuning_high"] == 2.0
    assert tight["linearity"] < loose["linearity"] == 5.0
    assert tight["core_current"] < loose["core_current"] == 1.0


def test_candidates_keep_the_control_range_bounds():
    spec = size.read_spec(SPEC)
    sizes = {name: {device: (1.0, 0.13, 1) for device in size.STAGE_DEVICES} for name in spec.search["geometries"]}
    found = list(size.candidates(spec, sizes))
    assert found and all(design.control_range_ok(c.vc_lo, c.vc_hi) for c in found)
    assert not any((c.vc_lo, c.vc_hi) == (0.14, 0.40) for c in found)


def test_mirror_keeps_length_and_fingers():
    mirrored = size.mirror(Device("mps", "pmos", 8.0, 0.18, 2), 1.5)
    assert (mirrored.w, mirrored.l, mirrored.ng) == (5.33, 0.18, 2)


# DESIGN FILE

def written(tmp_path, status="infeasible"):
    spec = size.read_spec(SPEC)
    stage = {"mps": (8.0, 0.13, 2), "mp": (4.0, 0.13, 2), "mn": (2.0, 0.13, 2), "mns": (4.0, 0.13, 2),
             "mtp": (0.8, 0.13, 1), "mtn": (0.4, 0.13, 1)}
    chosen = next(c for c in size.candidates(spec, {g: stage for g in spec.search["geometries"]})
                  if c.geometry == "ringvco" and c.mirror_ratio == 1.0 and c.rdeg_l_um == 6.0
                  and (c.vc_lo, c.vc_hi) == (0.12, 0.42))
    found = size.Result(chosen, area_um2=123.4, current_ma=0.5)
    pts = tuple(predict.Point(vc, 1e9 * (0.7 + 4 * (vc - 0.12)), 5e-4, 1e-4, 1e-4, 1e-4, 0.6, 0.5)
                for vc in size.control_points(0.12, 0.42, 11))
    for corner in spec.corners:
        rows, _ = predict.tune_rows(pts, 1.47e9)
        found.curves[corner] = predict.Curve(corner, pts, rows, (), 0.3, 0.1, 0.1)
    found.rows = [("tuning_high", "ss_cold", 1.9, 2.04, 6.9), ("tuning_low", "ff_hot", 0.8, 0.88, -9.0)]
    found.tests = [("window_high", "ss_cold", 1.95, 2.04, False)]
    path = tmp_path / "design.toml"
    path.write_text(size.design_text(spec, found, status, 3060, True))
    return path


def test_written_design_reads_back(tmp_path):
    path = written(tmp_path)
    loaded = design.load(path)
    assert path.read_text().startswith("# written by abode size from ")
    assert (loaded.vc_lo, loaded.vc_hi) == (0.12, 0.42)
    assert loaded.devices["mpv"].w == 8.0 and loaded.devices["mnd"].w == 4.0
    assert loaded.devices["rdeg"].l == 6.0 and loaded.step.vc == 0.27
    assert loaded.tune.f_floor_ghz == (0.5, 1.4)


def test_written_design_names_the_shortfall(tmp_path):
    text = written(tmp_path).read_text()
    assert 'status = "infeasible"' in text
    assert '[[sizing.shortfall]]\nrow = "tuning_high"\ncorner = "ss_cold"' in text
    assert 'row = "tuning_low"' not in text
    assert 'test = "window_high"' in text


def test_floor_rounds_down():
    assert size._round_down(0.5249) == 0.5
    assert size._round_down(0.55) == 0.55


# SIZING ON SMALL TABLES

CASES = ROOT / "tests" / "cases" / "size"
STAGE = {"mps": [8.0, 0.13, 2], "mp": [4.0, 0.13, 2], "mn": [2.0, 0.13, 2], "mns": [4.0, 0.13, 2],
         "mtp": [0.8, 0.13, 1], "mtn": [0.4, 0.13, 1]}


def small_tables(folder):
    """Tables of corner tt that abode lut could have written, from simple laws."""
    import json

    import numpy as np

    from abode import lut
    from abode.kit import KIT

    # ids = K VGS, so every mirror copies exactly and the frequency is linear in VCTRL
    tt = folder / "tt"
    vgs_axis, vds_axis = np.round(np.arange(0, 1.3201, 0.01), 9), np.round(np.arange(0, 1.3201, 0.06), 9)
    lengths = [0.13, 0.5, 1.0]
    vsb, vds, vgs = np.meshgrid([0.0, 0.2], vds_axis, vgs_axis, indexing="ij")
    for kind in ("nmos", "pmos"):
        arrays = {"l_um": np.array(lengths), "vsb": np.array([0.0, 0.2]), "vds": vds_axis, "vgs": vgs_axis}
        for quantity in lut.MOS_QUANTITIES:
            arrays[quantity] = np.full((len(lengths),) + vgs.shape, 1e-16)
        arrays["ids"] = np.array([1e-4 * vgs for _ in lengths])
        arrays["gm"] = np.full((len(lengths),) + vgs.shape, 1e-4)
        lut.write_table(tt / f"{kind}.npz", {"kind": "mos", "corner": "tt", "device": f"sg13_lv_{kind}"}, arrays)
    currents = np.array([10e-6, 30e-6, 100e-6, 300e-6, 1e-3])
    caps = np.array([0.0, 2e-15, 5e-15])
    shape = (1, len(currents), len(caps))
    load = 1 + caps / 10e-15
    delay = {"current_a": currents, "cap_f": caps,
             "t_rise": (20e-15 / currents[:, None] * load)[None], "t_fall": (16e-15 / currents[:, None] * load)[None],
             "q_rise": np.full(shape, 30e-15), "q_fall": np.full(shape, -5e-15),
             "v_ps": np.full(shape, 1.0), "v_ns": np.full(shape, 0.2)}
    meta = {"kind": "delay", "corner": "tt", "vdd": 1.2, "order": ["ringvco"], "geometries": {"ringvco": STAGE}}
    lut.write_table(tt / "delay.npz", meta, delay)

    # an inverting stage of gain 10 with one pole near 0.8 GHz and no feedback: 42 dB of start margin
    frequency = 1e3 * 10 ** (np.arange(84) / 10)
    omega = 2j * np.pi * frequency
    ports = {"y11": omega * 10e-15, "y12": 0 * omega, "y21": 1e-3 + 0 * omega, "y22": 1e-4 + omega * 10e-15}
    start = {"current_a": currents, "frequency_hz": frequency}
    for port, value in ports.items():
        grid = np.broadcast_to(value, (1, len(currents), len(frequency)))
        start[f"{port}_re"], start[f"{port}_im"] = grid.real.copy(), grid.imag.copy()
    lut.write_table(tt / "start.npz", dict(meta, kind="start"), start)

    model = {"corner": "typ", "rsh": 200.0, "width_offset_um": 0.0, "xw_um": 0.0, "kappa": 1e9, "bend_um": 0.0,
             "contact_ohm_um": 0.0, "tc1": 0.0, "tc2": 0.0, "tc1_contact": 0.0}
    (tt / "rppd.json").write_text(json.dumps({"kit": KIT, "corner": "tt", "temp": 27.0, "model": model}))
    return folder


def case_spec(tmp_path, name, budget=None):
    text = (CASES / name).read_text().replace('"TABLES"', f'"{small_tables(tmp_path / "lut").as_posix()}"')
    if budget is not None:
        text = text.replace("i_core_ma = 1.0", f"i_core_ma = {budget!r}")
    path = tmp_path / name
    path.write_text(text)
    return path


def test_feasible_spec_writes_its_design(tmp_path, capsys):
    out = tmp_path / "design.toml"
    assert main(["size", str(case_spec(tmp_path, "feasible.toml")), "--out", str(out)]) == 0
    loaded = design.load(out)
    text = out.read_text()
    assert 'status = "feasible"' in text and "[[sizing.shortfall]]" not in text
    assert loaded.devices["mps"].w == 8.0 and loaded.devices["mpv"].w == 8.0
    assert "11 candidates predicted" in capsys.readouterr().out


def chosen_current(path):
    import tomllib
    return tomllib.loads(path.read_text())["sizing"]["predicted"]["tt"]["i_core_ma"]


def test_budget_just_below_the_best_current_exits_3_naming_row_and_corner(tmp_path, capsys):
    feasible = tmp_path / "feasible"
    feasible.mkdir()
    first = feasible / "design.toml"
    assert main(["size", str(case_spec(feasible, "feasible.toml")), "--out", str(first)]) == 0
    # the least current of any candidate, just out of reach even at the limits
    spec = size.read_spec(case_spec(feasible, "feasible.toml"))
    models = size.open_models(spec)
    pool = [size.evaluate(spec, models, c) for c in size.candidates(
        spec, {"ringvco": {device: tuple(value) for device, value in STAGE.items()}})]
    least = min(r.current_ma for r in pool)
    capsys.readouterr()

    out = tmp_path / "design.toml"
    budget = round(0.999 * least, 6)
    assert main(["size", str(case_spec(tmp_path, "feasible.toml", budget)), "--out", str(out)]) == 3
    printed = capsys.readouterr().out
    assert "INFEASIBLE" in printed
    assert any(line.split()[1:3] == ["core_current", "tt"] for line in printed.splitlines())
    assert '[[sizing.shortfall]]\nrow = "core_current"\ncorner = "tt"' in out.read_text()
    assert design.load(out).devices["rdeg"].l == design.load(first).devices["rdeg"].l
    assert chosen_current(first) == pytest.approx(least, abs=1e-3)


def test_impossible_spec_exits_2_and_writes_nothing(tmp_path, capsys):
    out = tmp_path / "design.toml"
    assert main(["size", str(case_spec(tmp_path, "impossible.toml")), "--out", str(out)]) == 2
    assert "no candidate whose control range keeps the bounds" in capsys.readouterr().err
    assert not out.exists()


# THE COMMITTED DESIGN AGAINST THE SCHEMATIC

def test_committed_prediction_against_the_schematic_at_tt():
    import json
    import tomllib

    case = json.loads((CASES / "schematic_tt.json").read_text())
    committed = tomllib.loads(STARVED.read_text())
    chosen = case["design"]
    assert committed["sizing"]["geometry"] == chosen["geometry"]
    assert committed["sizing"]["mirror_ratio"] == chosen["mirror_ratio"]
    assert committed["device"]["rdeg"]["l"] == chosen["rdeg_l_um"] and committed["stages"] == chosen["stages"]
    assert (committed["control"]["vc_lo"], committed["control"]["vc_hi"]) == (chosen["vc_lo"], chosen["vc_hi"])
    predicted = committed["sizing"]["predicted"][case["corner"]]
    for figure in ("f_low_ghz", "f_high_ghz", "i_core_ma"):
        assert predicted[figure] == pytest.approx(case["figures"][figure], rel=0.1), figure
    assert predicted["lin_err_pct"] == pytest.approx(case["figures"]["lin_err_pct"], abs=1.0)


@pytest.mark.parametrize("corner", ["ss_cold", "ff_hot"])
def test_another_corner_would_be_caught(corner):
    import json
    import tomllib

    case = json.loads((CASES / "schematic_tt.json").read_text())
    predicted = tomllib.loads(STARVED.read_text())["sizing"]["predicted"][corner]
    assert predicted["f_high_ghz"] != pytest.approx(case["figures"]["f_high_ghz"], rel=0.1)


def test_starved_design_has_its_own_name():
    # so that abode emit of it writes cells/ringvco_starved.spice beside the block's own netlist
    assert design.load(STARVED).name == "ringvco_starved"
    assert STARVED.read_text().startswith("# written by abode size from specs/ringvco_starved.toml;")


# SHARED RAIL

RAIL_SPEC = ROOT / "specs" / "ringvco.toml"
RAIL = ROOT / "designs" / "ringvco.toml"


def rail_variant(tmp_path, old, new):
    return variant(tmp_path, old, new, source=RAIL_SPEC)


def rail_line(tmp_path, key, new):
    """The rail spec with the first line that sets key set to new instead, whatever its value."""
    text, count = re.subn(rf"^{key} = .*$", new, RAIL_SPEC.read_text(), count=1, flags=re.M)
    assert count == 1
    path = tmp_path / "variant.toml"
    path.write_text(text)
    return path


def without(text, table):
    start = text.index(f"[{table}]")
    end = text.index("\n[", start + 1)
    return text[:start] + text[end + 1:]


def test_rail_spec_writes_the_committed_design(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    out = tmp_path / "ringvco.toml"
    assert main(["size", "specs/ringvco.toml", "--out", str(out)]) == size.PASSED_THROUGH == 4
    assert out.read_bytes() == RAIL.read_bytes()
    assert "25 devices passed through" in capsys.readouterr().out


def test_rail_design_says_nothing_was_predicted():
    text = RAIL.read_text()
    lines = text.splitlines()
    assert lines[0] == "# written by abode size from specs/ringvco.toml; do not edit"
    assert "Every size passed through from the spec, because the search does not cover the shared rail" in lines[1]
    assert 'status = "passed_through"' in text
    assert "[sizing.predicted" not in text and "feasible" not in text


def test_rail_pass_through_keeps_every_value(tmp_path):
    out = tmp_path / "design.toml"
    assert main(["size", str(RAIL_SPEC), "--out", str(out)]) == 4
    spec, loaded = size.read_spec(RAIL_SPEC), design.load(out)
    assert loaded.devices == spec.fixed and sorted(loaded.devices) == sorted(design.rail_devices(loaded.rail))
    assert (loaded.vc_lo, loaded.vc_hi, loaded.stages, loaded.f_ref_ghz) == (spec.vc_lo, spec.vc_hi, 3, 1.47)
    assert {key: loaded.rail[key] for key in spec.rail} == spec.rail
    written = tomllib.loads(out.read_text())["bench"]
    assert written == tomllib.loads(RAIL_SPEC.read_text())["bench"] == spec.bench
    assert loaded.tune.settle_ns == spec.bench["tune"]["settle_ns"] and loaded.step.vc == spec.bench["step"]["vc"]


@pytest.mark.parametrize("first, second", [(3.1, 1.6), (1.6, 3.1)])
def test_rail_pass_through_keeps_unequal_values_apart(tmp_path, first, second):
    path = rail_variant(tmp_path, '[fixed.mip]\nkind = "pmos"\nw = 3.0', f'[fixed.mip]\nkind = "pmos"\nw = {first}')
    path.write_text(path.read_text().replace('[fixed.min]\nkind = "nmos"\nw = 1.5',
                                             f'[fixed.min]\nkind = "nmos"\nw = {second}'))
    out = tmp_path / "design.toml"
    assert main(["size", str(path), "--out", str(out)]) == 4
    devices = design.load(out).devices
    assert (devices["mip"].w, devices["min"].w) == (first, second)
    assert devices["mdp"].w == 3.0 and devices["mdn"].w == 1.5


def test_rail_device_missing_from_the_spec_exits_2(tmp_path, capsys):
    path = tmp_path / "spec.toml"
    path.write_text(without(RAIL_SPEC.read_text(), "fixed.rb"))
    out = tmp_path / "design.toml"
    assert main(["size", str(path), "--out", str(out)]) == 2
    assert "missing ['rb']" in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.parametrize("old, new, says", [
    ('kit = "ihp-sg13g2"', 'kit = "nokit"', "nokit"),
    ('topology = "rail"', 'topology = "differential"', "not built"),
    ("bands = 2", "bands = 3", "bands must be one of"),
    ('restorers = "vdd"', 'restorers = "vdd"\nseed = 1', "unknown keys ['seed']"),
    ("vc_lo = 0.12", "vc_lo = 0.15", "bounds of the control range"),
    ("[fixed.mp]", '[fixed.mxp]\nkind = "pmos"\nw = 1.0\nl = 0.13\nng = 1\n\n[fixed.mp]', "unknown ['mxp']"),
    ('[fixed.cc]\nkind = "cmim"', '[fixed.cc]\nkind = "rppd"', "must be cmim"),
    ('[fixed.cc]\nkind = "cmim"', '[fixed.cc]\nkind = "cmim"\nng = 2', "unknown keys ['ng']"),
    ("[fixed.mpv]\nkind = \"pmos\"\nw = 40.0", "[fixed.mpv]\nkind = \"pmos\"\nw = \"40\"", "w must be a number"),
    ("output = \"\"\"\nThe buffer", "buffer = \"\"\"\nThe buffer", "unknown keys ['buffer']"),
])
def test_bad_rail_spec_exits_2_and_writes_nothing(tmp_path, capsys, old, new, says):
    out = tmp_path / "design.toml"
    assert main(["size", str(rail_variant(tmp_path, old, new)), "--out", str(out)]) == 2
    assert says in capsys.readouterr().err
    assert not out.exists()


# the bench tables are checked as the design file reads them back
@pytest.mark.parametrize("key, new, says", [
    ("vc", "vc = 0.42", "not inside the control range"),
    ("vc", "vc = 0.12", "not inside the control range"),
    ("f_floor_ghz", "f_floor_ghz = [0.4]", "f_floor_ghz must be two positive numbers"),
    ("settle_ns", "settle_ns = {ns = 25.0}", "no TOML"),
    ("noise_ua", "noise_ua = 0.1\nseed = 3", "unknown keys ['seed']"),
])
def test_bad_rail_bench_exits_2_and_writes_nothing(tmp_path, capsys, key, new, says):
    out = tmp_path / "design.toml"
    assert main(["size", str(rail_line(tmp_path, key, new)), "--out", str(out)]) == 2
    error = capsys.readouterr().err
    assert says in error and "as a design" in error
    assert not out.exists()


@pytest.mark.parametrize("content", ["", "name = \n", "\x00\x01garbage", 'kit = "ihp-sg13g2"\nname = "ringvco"\n'
                                     'topology = "rail"\nstages = 3\nf_ref_ghz = 1.47\n'])
def test_garbled_rail_spec_exits_2(tmp_path, capsys, content):
    path = tmp_path / "spec.toml"
    path.write_text(content)
    out = tmp_path / "design.toml"
    assert main(["size", str(path), "--out", str(out)]) == 2
    assert "abode:" in capsys.readouterr().err
    assert not out.exists()


def test_note_of_a_section_without_devices_exits_2(tmp_path, capsys):
    text = RAIL_SPEC.read_text().replace("bands = 2", "bands = 1").replace('switch = "source"', 'switch = "none"')
    text = text.replace("step_ps = [[25.0, 9.0], [13.0, 5.0]]", "step_ps = 5.0")
    text = text.replace("f_floor_ghz = [[0.25, 1.05], [0.65, 1.8]]", "f_floor_ghz = [0.25, 1.05]")
    for device in ("mprb", "msw", "msp", "msn"):
        text = without(text, f"fixed.{device}")
    path = tmp_path / "spec.toml"
    path.write_text(text.replace('output = """\nThe buffer', 'band = "The band select."\noutput = """\nThe buffer'))
    out = tmp_path / "design.toml"
    assert main(["size", str(path), "--out", str(out)]) == 2
    assert "['band'] belong to sections that this rail has no device in" in capsys.readouterr().err
    assert not out.exists()


def test_rail_spec_refuses_another_stage_count(tmp_path, capsys):
    out = tmp_path / "design.toml"
    assert main(["size", str(RAIL_SPEC), "--stages", "5", "--out", str(out)]) == 2
    assert "--stages does not apply" in capsys.readouterr().err
    assert not out.exists()


def test_every_rail_device_has_one_section():
    placed = [name for _, _, names in size.RAIL_SECTIONS for name in names]
    every = set(design.RAIL_BASE).union(*design.RAIL_GROUPS.values())
    assert sorted(placed) == sorted(every)
