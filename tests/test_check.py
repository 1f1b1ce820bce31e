import csv
import io
import os
import shutil
import sys
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from abode import check, curves, emit, kit, predict  # noqa: E402
from abode import size as sizing  # noqa: E402
from abode.check import CheckError, Entry  # noqa: E402
from abode.design import load  # noqa: E402
from support import variant as support_variant, write_point  # noqa: E402
from test_predict import VDD, tables  # noqa: E402

STARVED = ROOT / "designs" / "ringvco_starved.toml"
VC = [0.12 + 0.03 * k for k in range(11)]
F_GHZ = [1.0 + 0.1 * k for k in range(11)]
I_MA = [0.4 + 0.02 * k for k in range(11)]


def variant(tmp_path, old, new):
    return support_variant(tmp_path, old, new, source=STARVED)


def entry(index, f_pred=1.25, f_sim=1.25, i_pred=1.25, i_sim=1.25, reason=None):
    return Entry("ringvco", "schematic", "tt", index, VC[index], f_pred, f_sim, i_pred, i_sim, reason)


def keys(found):
    return [miss.key for miss in found]


# ERRORS

def test_error_sense():
    assert check.error_pct(1.1, 1.0) == pytest.approx(10.0)
    assert check.error_pct(0.9, 1.0) == pytest.approx(-10.0)
    assert check.error_pct(None, 1.0) is None
    assert check.error_pct(1.0, None) is None
    with pytest.raises(CheckError):
        check.error_pct(1.0, 0.0)


# 1.25 and 1.25 x 1.1 are exact in binary, so their error is exactly 10 %
@pytest.mark.parametrize("figure", ["f", "i"])
@pytest.mark.parametrize("predicted, missed", [(1.375, False), (1.125, False), (1.375125, True), (1.124875, True)])
def test_limit(figure, predicted, missed):
    found = check.misses([entry(3, **{f"{figure}_pred": predicted})])
    assert keys(found) == ([f"ringvco/schematic/tt/p03/{figure}"] if missed else [])


def test_misses_at_both_ends_are_named():
    entries = [entry(k) for k in range(11)]
    entries[0] = entry(0, f_pred=1.4)
    entries[10] = entry(10, i_pred=1.1)
    found = check.misses(entries)
    assert keys(found) == ["ringvco/schematic/tt/p00/f", "ringvco/schematic/tt/p10/i"]
    assert found[0].error == pytest.approx(12.0)
    assert found[1].error == pytest.approx(-12.0)
    assert "p00/f: frequency predicted +12.0 %" in found[0].text


def test_missing_figure_is_a_miss():
    found = check.misses([entry(4, f_sim=None, i_sim=None, reason="0 rising crossings after 3 ns, 21 needed")])
    assert keys(found) == ["ringvco/schematic/tt/p04/f", "ringvco/schematic/tt/p04/i"]
    assert all(miss.error is None for miss in found)
    assert "0 rising crossings" in found[0].text


@pytest.mark.parametrize("errors", [[3.0, -7.0], [-7.0, 3.0]])
def test_spread_keeps_the_sign_of_the_worst(errors):
    assert check.spread(errors) == (pytest.approx(5.0), -7.0)


def test_spread_median_is_of_magnitudes():
    # the signed median would be -4
    assert check.spread([-4.0, None, -6.0, 5.0]) == (pytest.approx(5.0), -6.0)
    assert check.spread([None]) == (None, None)


# PENDING ROWS

PENDING = """# PREDICTION
ringvco:spec:tuning_high     f_high_ghz misses at ss
abode:size:geometries        wide2 is left out
abode:check:ringvco/schematic/ss_cold/p10/f    -12.3%   the top point at ss runs slower than predicted

abode:checked:anything       another key
abode:check:ringvco/extracted/tt/p00/i  none  the OTA offset at VC_LO
"""


def test_pending_items(tmp_path):
    path = tmp_path / "pending"
    path.write_text(PENDING)
    assert check.pending_items(path) == {"ringvco/schematic/ss_cold/p10/f": -12.3, "ringvco/extracted/tt/p00/i": None}


@pytest.mark.parametrize("row", ["abode:check                  not built yet",
                                 "abode:check:ringvco/schematic/tt/p00/f",
                                 "abode:check:ringvco/schematic/tt/p00/f   -12%",
                                 "abode:check:ringvco/schematic/tt/p00/f   slower than predicted",
                                 "abode:check:ringvco/schematic/*/p00/f   -12%  slower",
                                 "abode:check:ringvco     -12%  all of it",
                                 "abode:check:ringvco/schematic/ss_cold/p10/f  -12.3%  twice"])
def test_pending_row_refused(tmp_path, row):
    path = tmp_path / "pending"
    path.write_text(PENDING + row + "\n")
    with pytest.raises(CheckError, match=":8:"):
        check.pending_items(path)


def test_committed_rows_name_only_what_make_check_runs():
    # make check runs the starved design's schematic view alone, so a row of any other view would never fail
    items = check.pending_items(ROOT / "signoff" / "pending")
    assert all(item.startswith("ringvco_starved/schematic/") for item in items)


def test_missing_pending_list_is_refused(tmp_path):
    with pytest.raises(CheckError, match="pending list"):
        check.pending_items(tmp_path / "pending")


def test_pending_item_moves_a_miss():
    found = check.misses([entry(2), entry(5, f_pred=1.5), entry(6, i_pred=1.5)])
    open_, pending, stale = check.judge(found, {"ringvco/schematic/tt/p05/f": 50.0}, {("ringvco", "schematic")})
    assert keys(open_) == ["ringvco/schematic/tt/p06/i"]
    assert keys(pending) == ["ringvco/schematic/tt/p05/f"]
    assert stale == []


@pytest.mark.parametrize("recorded, grown", [(19.85, False), (19.75, True), (-19.85, False), (None, False)])
def test_pending_miss_that_grows_is_open(recorded, grown):
    found = check.misses([entry(5, f_pred=1.5)])  # +20 %
    open_, pending, _ = check.judge(found, {"ringvco/schematic/tt/p05/f": recorded}, {("ringvco", "schematic")})
    assert keys(open_ if grown else pending) == ["ringvco/schematic/tt/p05/f"]


def test_pending_figure_that_goes_missing_is_open():
    found = check.misses([entry(5, f_sim=None, i_sim=None)])
    open_, pending, _ = check.judge(found, {"ringvco/schematic/tt/p05/f": 12.0, "ringvco/schematic/tt/p05/i": None},
                                    {("ringvco", "schematic")})
    assert keys(open_) == ["ringvco/schematic/tt/p05/f"] and keys(pending) == ["ringvco/schematic/tt/p05/i"]


def test_pending_item_without_a_miss_is_stale():
    found = check.misses([entry(5, f_pred=1.5)])
    items = {"ringvco/schematic/tt/p05/f": 50.0, "ringvco/schematic/tt/p05/i": 12.0, "ringvco/extracted/tt/p05/i": 12.0}
    open_, pending, stale = check.judge(found, items, {("ringvco", "schematic")})
    assert open_ == [] and keys(pending) == ["ringvco/schematic/tt/p05/f"]
    # the extracted view was not checked, so its row says nothing yet
    assert stale == ["ringvco/schematic/tt/p05/i"]


# SIMULATED POINTS

@pytest.fixture(scope="module")
def short_design(tmp_path_factory):
    return load(variant(tmp_path_factory.mktemp("design"), "settle_ns = 15.0", "settle_ns = 3.0"))


@pytest.fixture(scope="module")
def waves(tmp_path_factory):
    # point 04 runs 50 uV off the design's VCTRL, inside the tolerance
    folder = tmp_path_factory.mktemp("waves")
    for k in range(11):
        write_point(folder / f"tune_{k:02d}.dat", VC[k] + (5e-5 if k == 4 else 0), F_GHZ[k], I_MA[k])
    return folder


@pytest.fixture
def run_folder(waves, tmp_path):
    return Path(shutil.copytree(waves, tmp_path / "tt"))


def test_simulated_points(run_folder, short_design):
    points, rows = check.simulated(run_folder, short_design)
    assert [p[0] for p in points] == pytest.approx(VC, abs=1e-12)
    assert [p[1] for p in points] == pytest.approx(F_GHZ, rel=5e-3)
    assert [p[2] for p in points] == pytest.approx(I_MA, rel=1e-6)
    assert [p[3] for p in points] == [None] * 11


def test_missing_wave_is_refused(run_folder, short_design):
    (run_folder / "tune_07.dat").unlink()
    with pytest.raises(CheckError, match="missing tune_07.dat"):
        check.simulated(run_folder, short_design)


def test_garbled_wave_is_refused(run_folder, short_design):
    path = run_folder / "tune_04.dat"
    lines = path.read_text().splitlines()
    lines[100] = "Error: timestep too small"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(CheckError, match="tune_04.dat line 101"):
        check.simulated(run_folder, short_design)


def test_stopped_point_is_a_miss(run_folder, short_design):
    write_point(run_folder / "tune_04.dat", VC[4], 0, 0, running=False)
    points, rows = check.simulated(run_folder, short_design)
    assert points[4][1:3] == (None, None)
    assert "rising crossings" in points[4][3]
    made = tuple(predict.Point(vc, f * 1e9, i * 1e-3, 0, 0, 0, 0, 0) for vc, f, i in zip(VC, F_GHZ, I_MA))
    entries = check.compare("ringvco", "schematic", "tt", predict.Curve("tt", made, {}, (), 0, 0, 0), points)
    found = check.misses(entries)
    assert keys(found) == ["ringvco/schematic/tt/p04/f", "ringvco/schematic/tt/p04/i"]
    assert "rising crossings" in found[0].text


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), 0.0, -1e9])
def test_prediction_without_a_number_fails(bad):
    made = [predict.Point(vc, f * 1e9, i * 1e-3, 0, 0, 0, 0, 0) for vc, f, i in zip(VC, F_GHZ, I_MA)]
    made[6] = replace(made[6], f_hz=bad)
    points = [(vc, f, i, None) for vc, f, i in zip(VC, F_GHZ, I_MA)]
    with pytest.raises(CheckError, match="point 06 has a predicted frequency"):
        check.compare("ringvco", "schematic", "tt", predict.Curve("tt", tuple(made), {}, (), 0, 0, 0), points)


def test_point_at_another_control_voltage(run_folder, short_design):
    write_point(run_folder / "tune_04.dat", VC[4] + 1.5e-4, F_GHZ[4], I_MA[4])
    with pytest.raises(CheckError, match="point 04 ran at 0.24015 V"):
        check.simulated(run_folder, short_design)


def test_stopped_point_at_another_control_voltage(run_folder, short_design):
    write_point(run_folder / "tune_04.dat", VC[4] + 0.01, 0, 0, running=False)
    with pytest.raises(CheckError, match="point 04 ran at"):
        check.simulated(run_folder, short_design)


# COMMAND

class Serial:
    def __init__(self, processes):
        pass

    def __enter__(self):
        return self

    def __exit__(self, *failure):
        return False

    def map(self, function, work, chunksize=1):
        return [function(job) for job in work]


@pytest.fixture(scope="module")
def bench(tmp_path_factory, short_design):
    folder = tmp_path_factory.mktemp("bench")
    # an eighth of the synthetic delays puts the ring near 1.2 to 6 GHz, so 28 ns of wave holds the windows
    model = predict.Model(tables(folder, scale=0.125), VDD, 2.5e-15)
    found = curves.predicted(short_design, {"tt": model})[1]["tt"]
    waves = folder / "waves"
    waves.mkdir()
    for n, point in enumerate(found.points):
        f, i = point.f_hz * 1e-9, point.i_core_a * 1e3
        write_point(waves / f"tune_{n:02d}.dat", point.vc, f / 1.05, i / 1.05)
        if n == 5:
            write_point(waves / "slow_05.dat", point.vc, f / 0.88, i / 1.05)
    return SimpleNamespace(model=model, waves=waves)


def run_check(tmp_path, monkeypatch, bench, pending="", design=None, skip=(), status=None, slow=False):
    """abode check on a design of short settling at tt, with ngspice stood in by the synthetic waves."""
    def open_models(spec_path, corners=None):
        spec = sizing.read_spec(spec_path)
        return replace(spec, corners=("tt",), search=dict(spec.search, geometries=("g",))), {"tt": bench.model}

    def timed_run(job):
        folder, deck = Path(job[0]), job[1]
        assert "cornerMOSlv.lib mos_tt\n" in deck
        n = int(folder.name[1:])
        folder.mkdir(parents=True, exist_ok=True)
        if n not in skip:
            source = bench.waves / (f"slow_{n:02d}.dat" if slow and n == 5 else f"tune_{n:02d}.dat")
            shutil.copy(source, folder / f"tune_{n:02d}.dat")
        return (status or {}).get(n, 0), 2.0

    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    monkeypatch.setattr(check, "Pool", Serial)
    monkeypatch.setattr(check, "timed_run", timed_run)
    monkeypatch.setattr(curves, "open_models", open_models)
    rows = tmp_path / "pending"
    rows.write_text(pending)
    stream = io.StringIO()
    path = design or variant(tmp_path, "settle_ns = 15.0", "settle_ns = 3.0")
    result = check.check(str(path), "specs/ringvco_starved.toml", candidates=0, jobs=2, out=tmp_path / "out",
                         pending=str(rows), corners=["tt"], stream=stream)
    return result, stream.getvalue()


def test_check_passes_within_the_limit(tmp_path, monkeypatch, bench):
    # the extracted view is not checked here, so its row is not stale
    pending = "abode:check:ringvco_starved/extracted/tt/p05/f   -12.0%   not run here\n"
    result, text = run_check(tmp_path, monkeypatch, bench, pending=pending)
    assert result == 0, text
    assert "check: PASS, 11 points within 10 %" in text
    assert "MISS" not in text
    with open(tmp_path / "out" / "check.csv", newline="") as handle:
        rows = list(csv.DictReader(handle))
    # predicted 5 % above the waves, so the sign is positive
    assert [row["point"] for row in rows] == [str(n) for n in range(11)]
    assert [float(row["f_err_pct"]) for row in rows] == pytest.approx([5.0] * 11, abs=0.3)
    assert [float(row["i_err_pct"]) for row in rows] == pytest.approx([5.0] * 11, abs=1e-3)


def test_check_fails_on_a_miss(tmp_path, monkeypatch, bench):
    result, text = run_check(tmp_path, monkeypatch, bench, slow=True)
    assert result == 1
    assert "check: MISS ringvco_starved/schematic/tt/p05/f: frequency predicted -12.0 %" in text
    assert "check: FAIL, 1 open misses" in text


def test_check_passes_a_pending_miss(tmp_path, monkeypatch, bench):
    pending = "abode:check:ringvco_starved/schematic/tt/p05/f   +13.6%   slower than predicted\n"
    result, text = run_check(tmp_path, monkeypatch, bench, pending=pending, slow=True)
    assert result == 0, text
    assert "check: pending miss ringvco_starved/schematic/tt/p05/f" in text
    assert "(1 pending misses)" in text


def test_check_fails_on_a_stale_pending_row(tmp_path, monkeypatch, bench):
    pending = "abode:check:ringvco_starved/schematic/tt/p05/f   +13.6%   slower than predicted\n"
    result, text = run_check(tmp_path, monkeypatch, bench, pending=pending)
    assert result == 1
    assert "STALE pending row abode:check:ringvco_starved/schematic/tt/p05/f" in text


def test_check_fails_on_a_missing_wave(tmp_path, monkeypatch, bench):
    result, text = run_check(tmp_path, monkeypatch, bench, skip={3})
    assert result == 1
    assert "check: FAILED ringvco_starved/schematic/tt:" in text and "missing tune_03.dat" in text
    assert "PASS" not in text


def test_check_fails_on_an_ngspice_error(tmp_path, monkeypatch, bench):
    result, text = run_check(tmp_path, monkeypatch, bench, status={7: 1})
    assert result == 1
    assert "point 07: ngspice exited with status 1" in text


def test_check_refuses_an_unknown_kit(tmp_path, monkeypatch, bench, capsys):
    design = variant(tmp_path, 'kit = "ihp-sg13g2"', 'kit = "nokit"')
    result, text = run_check(tmp_path, monkeypatch, bench, design=design)
    assert result == 2
    assert "nokit" in capsys.readouterr().err


def test_check_refuses_the_rail_design(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    out = tmp_path / "out"
    assert check.check("designs/ringvco.toml", "specs/ringvco_starved.toml", candidates=0, out=out,
                       pending="signoff/pending", corners=["tt"], stream=io.StringIO()) == 2
    assert "not topology 'rail'" in capsys.readouterr().err
    assert not out.exists()


# CANDIDATES

def sizes(ratios):
    return {name: {"mp": [2.0 * ratio, 0.13, 2], "mn": [2.0, 0.13, 2]} for name, ratio in ratios.items()}


@pytest.mark.parametrize("order", [1, -1])
def test_other_ratios(order):
    ratios = {"own": 2.0, "ratio15": 1.5, "ratio3": 3.0, "twin": 2.0}
    spec = SimpleNamespace(search={"geometries": list(ratios)[::order]})
    assert check.other_ratios(spec, "own", sizes(ratios), 2) == ["ratio15", "ratio3"]
    assert check.other_ratios(spec, "own", sizes(ratios), 3) == ["ratio15", "ratio3"]
    assert check.other_ratios(spec, "own", sizes(ratios), 1) == ["ratio15"]


# RUNS MADE ELSEWHERE

TT = next(corner for corner in kit.corners(ROOT / kit.LIMITS) if corner.name == "tt")

@pytest.fixture
def made_elsewhere(tmp_path):
    design = load(STARVED)
    netlist = tmp_path / "extracted.spice"
    netlist.write_text("* extracted\n.subckt ringvco_starved VCTRL OUT VDD VDDO VSS\nC1 n0 VSS 1f\n.ends ringvco_starved\n")
    folder = tmp_path / "tune" / "tt"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text("* The cells of bench tune\n" + netlist.read_text().split("\n", 1)[1])
    (folder / "run.sp").write_text("* run at tt, 1.2 V, 27 C\n.lib /kit/cornerMOSlv.lib mos_tt\n"
                                   ".lib /kit/cornerRES.lib res_typ\n.lib /kit/cornerCAP.lib cap_typ\n.temp 27\n"
                                   ".param vdd=1.2\n" + emit.tune_bench(design, "designs/ringvco_starved.toml"))
    for n in range(11):
        (folder / f"tune_{n:02d}.dat").write_text("0 0\n")
    return design, netlist, folder


def test_runs_made_elsewhere_are_taken(made_elsewhere):
    design, netlist, folder = made_elsewhere
    assert [wave.name for wave in check.same_runs(folder, netlist, design, TT)] == [f"tune_{n:02d}.dat" for n in range(11)]


def test_runs_of_another_netlist_are_refused(made_elsewhere):
    design, netlist, folder = made_elsewhere
    (folder / "cells.spice").write_text((folder / "cells.spice").read_text().replace("1f", "2f"))
    with pytest.raises(CheckError, match="did not use the extracted netlist"):
        check.same_runs(folder, netlist, design, TT)


def test_runs_of_another_bench_are_refused(made_elsewhere):
    design, netlist, folder = made_elsewhere
    (folder / "run.sp").write_text((folder / "run.sp").read_text().replace("tran 5p 70n", "tran 5p 60n"))
    with pytest.raises(CheckError, match="not the tune bench"):
        check.same_runs(folder, netlist, design, TT)


def test_waves_older_than_the_netlist_are_refused(made_elsewhere):
    design, netlist, folder = made_elsewhere
    os.utime(folder / "tune_03.dat", (netlist.stat().st_mtime - 60,) * 2)
    with pytest.raises(CheckError, match="older than"):
        check.same_runs(folder, netlist, design, TT)


@pytest.mark.parametrize("old, new", [("mos_tt", "mos_ss"), (".temp 27", ".temp -40"), ("vdd=1.2\n", "vdd=1.08\n"),
                                      ("res_typ", "res_wcs")])
def test_runs_of_another_corner_are_refused(made_elsewhere, old, new):
    design, netlist, folder = made_elsewhere
    (folder / "run.sp").write_text((folder / "run.sp").read_text().replace(old, new, 1))
    with pytest.raises(CheckError, match="of corner tt"):
        check.same_runs(folder, netlist, design, TT)


def test_runs_without_a_deck_are_refused(made_elsewhere):
    design, netlist, folder = made_elsewhere
    (folder / "run.sp").unlink()
    with pytest.raises(CheckError, match="run.sp"):
        check.same_runs(folder, netlist, design, TT)
