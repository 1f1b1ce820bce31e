import csv
import re
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "study"))

from abode import design as design_file  # noqa: E402
from abode import emit, measure  # noqa: E402
from abode.measure import InputError, NoFigure  # noqa: E402

import rail  # noqa: E402
import rail_mc_post  # noqa: E402
from window import StudyError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "rail"
BASE = ROOT / "study" / "rail.toml"
VDD = 1.2
PS = 1e-12
SETTLE_NS = 2.0
PERIODS = 10


# SYNTHETIC RING

def time_axis(stop, step):
    # uneven steps, as ngspice writes them
    index = np.arange(int(round(stop / step)) + 1)
    return index * step + 0.3 * step * np.sin(index)


def trapezoid(time, edges, high, ramp):
    """Linear edges of width ramp, each crossing high/2 at its edge time."""
    points, levels = [time[0]], [0.0 if edges[0][1] else high]
    for at, rising in edges:
        points += [at - ramp / 2, at + ramp / 2]
        levels += [0.0, high] if rising else [high, 0.0]
    return np.interp(time, points, levels)


def ring_edges(rise_ps, fall_ps, stop, first=0.3e-9):
    """Mid-level edges of an odd ring: stage k toggles its node rise_ps[k] or fall_ps[k] after node k - 1."""
    stages = len(rise_ps)
    edges = [[] for _ in range(stages)]
    at, rising = first, True
    edges[-1].append((at, rising))
    while at < stop:
        for k in range(stages):
            rising = not rising
            at += (rise_ps[k] if rising else fall_ps[k]) * PS
            edges[k].append((at, rising))
    return edges


def ring(rise_ps, fall_ps, stop, vring=0.5, step=2 * PS, ramp=40 * PS):
    time = time_axis(stop, step)
    edges = ring_edges(rise_ps, fall_ps, stop)
    return time, [trapezoid(time, node, vring, ramp) for node in edges], edges


# STAGE DELAYS

RISE = [120, 130, 120]  # stage 1 rises 10 ps late
FALL = [110, 110, 116]  # stage 2 falls 6 ps late


def test_stage_delays_of_a_known_ring():
    time, nodes, _ = ring(RISE, FALL, 12e-9)
    delays = measure.stage_delays(time, nodes, 0.25, 0.05, 2e-9, PERIODS)
    assert len(delays) == 3
    for k, (rise, fall) in enumerate(delays):
        assert rise == pytest.approx(RISE[k] * PS, abs=0.5 * PS)
        assert fall == pytest.approx(FALL[k] * PS, abs=0.5 * PS)


def test_stage_delays_keep_rise_and_fall_apart():
    time, nodes, _ = ring([120, 140, 120], [120, 120, 120], 12e-9)
    delays = measure.stage_delays(time, nodes, 0.25, 0.05, 2e-9, PERIODS)
    rise, fall = delays[1]
    assert rise - fall == pytest.approx(20 * PS, abs=0.5 * PS)
    for k in (0, 2):
        assert delays[k][0] == pytest.approx(delays[k][1], abs=0.5 * PS)


def test_stage_delays_with_too_few_edges_fail():
    time, nodes, _ = ring(RISE, FALL, 12e-9)
    period = (sum(RISE) + sum(FALL)) * PS
    with pytest.raises(NoFigure, match="input edges after"):
        measure.stage_delays(time, nodes, 0.25, 0.05, time[-1] - 3 * period, PERIODS)


def test_stage_delays_of_a_flat_node_fail():
    time, nodes, _ = ring(RISE, FALL, 12e-9)
    nodes[1] = np.full_like(time, 0.5)
    with pytest.raises(NoFigure):
        measure.stage_delays(time, nodes, 0.25, 0.05, 2e-9, PERIODS)


# DELAY SPREAD

def test_spread_of_equal_stages_is_zero():
    assert measure.delay_spread_pct([(100 * PS, 90 * PS)] * 3) == 0.0


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_spread_in_any_order(order):
    stages = [(100 * PS, 100 * PS), (105 * PS, 105 * PS), (110 * PS, 110 * PS)]
    spread = measure.delay_spread_pct([stages[k] for k in order])
    assert spread == pytest.approx(100 * 10 / 105, rel=1e-9)


def test_spread_takes_the_mean_of_rise_and_fall():
    assert measure.delay_spread_pct([(100 * PS, 120 * PS), (120 * PS, 100 * PS)]) == 0.0
    assert measure.delay_spread_pct([(100 * PS, 120 * PS), (130 * PS, 130 * PS)]) == pytest.approx(
        100 * 20 / 120, rel=1e-9)


@pytest.mark.parametrize("delays", [[(100 * PS, 100 * PS)], []], ids=["one stage", "none"])
def test_spread_needs_two_stages(delays):
    with pytest.raises(NoFigure, match="at least two stages"):
        measure.delay_spread_pct(delays)


# RING NODE RANGE

def node_wave(means, rail_v=None, stop=20e-9):
    time = np.linspace(0, stop, 2001)
    wave = {"time": time, "v(vdd)": np.full_like(time, VDD)}
    for k, mean in enumerate(means):
        wave[f"v(xdut.n{k})"] = np.full_like(time, mean)
    if rail_v is not None:
        # the rail is high before the last 10 ns, so only the tail mean gives rail_v
        ripple = rail_v + 0.05 * np.sin(2 * np.pi * time / 1e-9)
        wave[measure.RAIL] = np.where(time < 8e-9, 0.9, ripple)
    return wave


@pytest.mark.parametrize("mean", [0.25, 0.101, 0.399, 0.23])
def test_nodes_inside_the_rail_range_pass(mean):
    measure.ring_nodes_in_range(node_wave([0.25, mean, 0.25], rail_v=0.5), "w.dat")


@pytest.mark.parametrize("mean", [0.05, 0.099, 0.401, 0.45])
@pytest.mark.parametrize("bad", [0, 2])
def test_nodes_outside_the_rail_range_fail(mean, bad):
    means = [0.25, 0.25, 0.25]
    means[bad] = mean
    with pytest.raises(InputError, match=rf"v\(xdut\.n{bad}\).*\(v\(xdut\.vring\)\)"):
        measure.ring_nodes_in_range(node_wave(means, rail_v=0.5), "w.dat")


@pytest.mark.parametrize("mean", [0.241, 0.45, 0.959])
def test_nodes_inside_the_vdd_range_pass(mean):
    measure.ring_nodes_in_range(node_wave([0.6, mean, 0.6]), "w.dat")


@pytest.mark.parametrize("mean", [0.23, 0.239, 0.961])
def test_nodes_outside_the_vdd_range_fail(mean):
    with pytest.raises(InputError, match=r"v\(xdut\.n1\).*\(v\(vdd\)\)"):
        measure.ring_nodes_in_range(node_wave([0.6, mean, 0.6]), "w.dat")


def test_wave_without_ring_nodes_fails():
    wave = node_wave([], rail_v=0.5)
    with pytest.raises(InputError, match="no ring node columns"):
        measure.ring_nodes_in_range(wave, "w.dat")


def test_dead_rail_fails():
    wave = node_wave([0.0, 0.0, 0.0])
    wave[measure.RAIL] = np.zeros_like(wave["time"])
    with pytest.raises(InputError):
        measure.ring_nodes_in_range(wave, "w.dat")


# MISMATCH WAVEFORMS

# rise and fall delays (ps), VCTRL, VR - VCTRL (mV) and the rail of each point
POINTS = {
    "lo": ([160, 170, 160], [150, 150, 156], 0.12, 2.0, 0.40),
    "mid": (RISE, FALL, 0.27, -3.5, 0.55),
    "hi": ([80, 84, 80], [75, 75, 78], 0.42, 6.0, 0.75),
}
MC_COLUMNS = ("time", "v(out)", "v(vdd)", "v(vc)", "v(xdut.vr)", "v(xdut.vring)",
              "v(xdut.n0)", "v(xdut.n1)", "v(xdut.n2)")


def mc_wave(rise_ps, fall_ps, vc, offset_mv, vring):
    period = (sum(rise_ps) + sum(fall_ps)) * PS
    stop = 0.3e-9 + SETTLE_NS * 1e-9 + (2 * PERIODS + 4) * period
    time, nodes, edges = ring(rise_ps, fall_ps, stop, vring, step=3 * PS, ramp=45 * PS)
    # OUT follows n0 by 30 ps and swings to VDD, as the buffer does
    out = trapezoid(time, [(at + 30 * PS, rising) for at, rising in edges[0]], VDD, 45 * PS)
    vr = vc + 1e-3 * offset_mv + 4e-3 * np.sin(2 * np.pi * time / period)
    columns = [time, out, np.full_like(time, VDD), np.full_like(time, vc), vr, np.full_like(time, vring)] + nodes
    return np.column_stack(columns)


def write_mc(path, data):
    np.savetxt(path, data, fmt="% .10e", header=" ".join(MC_COLUMNS), comments=" ")


@pytest.fixture(scope="module")
def mc_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mc")
    for n, point in enumerate(POINTS.values()):
        write_mc(folder / f"mc_{n:02d}.dat", mc_wave(*point))
    return folder


def copy_of(folder, tmp_path):
    target = tmp_path / "mc"
    shutil.copytree(folder, target)
    return target


def hand_spread(rise_ps, fall_ps):
    means = [0.5 * (r + f) for r, f in zip(rise_ps, fall_ps)]
    return 100 * (max(means) - min(means)) / np.mean(means)


def test_mismatch_figures_of_every_point(mc_folder):
    figures, reasons = rail_mc_post.figures_of(mc_folder, 3, SETTLE_NS, PERIODS)
    assert reasons == []
    found = dict(figures)
    assert list(found) == [f"{figure}_{point}_{unit}" for point in POINTS
                           for figure, unit in (("spread", "pct"), ("vr_err", "mv"), ("f", "ghz"), ("vring", "v"))]
    for point, (rise_ps, fall_ps, _, offset_mv, vring) in POINTS.items():
        period = (sum(rise_ps) + sum(fall_ps)) * PS
        assert found[f"f_{point}_ghz"] == pytest.approx(1e-9 / period, rel=1e-6)
        assert found[f"spread_{point}_pct"] == pytest.approx(hand_spread(rise_ps, fall_ps), abs=0.01)
        assert found[f"vr_err_{point}_mv"] == pytest.approx(offset_mv, abs=0.01)
        assert found[f"vring_{point}_v"] == pytest.approx(vring, abs=1e-9)


def test_mismatch_figures_at_mid_range_by_hand(mc_folder):
    found = dict(rail_mc_post.figures_of(mc_folder, 3, SETTLE_NS, PERIODS)[0])
    # stage means 115, 120 and 118 ps over a 706 ps period
    assert found["spread_mid_pct"] == pytest.approx(100 * 5 / (353 / 3), abs=0.01)
    assert found["f_mid_ghz"] == pytest.approx(1 / 0.706, rel=1e-6)
    assert found["vr_err_mid_mv"] == pytest.approx(-3.5, abs=0.01)


def test_short_point_gives_a_reason(mc_folder, tmp_path):
    folder = copy_of(mc_folder, tmp_path)
    path = folder / "mc_02.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:len(lines) // 3]) + "\n")
    figures, reasons = rail_mc_post.figures_of(folder, 3, SETTLE_NS, PERIODS)
    assert [name for name, _ in figures if name.endswith(("_hi_pct", "_hi_mv", "_hi_ghz", "_hi_v"))] == []
    assert len(reasons) == 1 and reasons[0].startswith("hi: ")


def test_missing_point_file_fails(mc_folder, tmp_path):
    folder = copy_of(mc_folder, tmp_path)
    (folder / "mc_01.dat").unlink()
    with pytest.raises(InputError, match="mc_01.dat"):
        rail_mc_post.figures_of(folder, 3, SETTLE_NS, PERIODS)


def test_garbled_point_file_fails(mc_folder, tmp_path):
    folder = copy_of(mc_folder, tmp_path)
    path = folder / "mc_02.dat"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(InputError, match="mc_02.dat line 41: not a number"):
        rail_mc_post.figures_of(folder, 3, SETTLE_NS, PERIODS)


def test_point_file_without_a_node_fails(mc_folder, tmp_path):
    folder = copy_of(mc_folder, tmp_path)
    path = folder / "mc_00.dat"
    data = np.loadtxt(path, skiprows=1)
    np.savetxt(path, data[:, :-1], fmt="% .10e", header=" ".join(MC_COLUMNS[:-1]), comments=" ")
    with pytest.raises(InputError, match=r"no column v\(xdut\.n2\)"):
        rail_mc_post.figures_of(folder, 3, SETTLE_NS, PERIODS)


# MISMATCH SUMMARY

NOMINAL = {"spread_lo_pct": 3.9, "vr_err_mid_mv": -1.5, "f_hi_ghz": 2.044}


def test_summary_of_two_samples():
    summary = rail.mismatch_summary(CASES / "values.csv", NOMINAL)
    assert set(summary) == {f"{figure}_{point}" for figure in ("spread", "vr_err", "f") for point in POINTS}
    spread = summary["spread_lo"]
    assert spread["nominal"] == 3.9
    assert spread["mean"] == pytest.approx(5.0)
    assert spread["sigma"] == pytest.approx(0.02 / np.sqrt(2))
    assert (spread["min"], spread["max"], spread["samples"]) == (4.99, 5.01, 2)
    assert summary["vr_err_mid"]["nominal"] == -1.5 and summary["f_hi"]["nominal"] == 2.044
    assert (summary["vr_err_hi"]["min"], summary["vr_err_hi"]["max"]) == (-10.01, -3.0)
    assert (summary["spread_mid"]["min"], summary["spread_mid"]["max"]) == (3.2, 4.8)


def test_summary_counts_samples_past_the_bounds():
    summary = rail.mismatch_summary(CASES / "values.csv", NOMINAL)
    past = {name: value["past"] for name, value in summary.items()}
    assert past == {"spread_lo": 1, "spread_mid": 0, "spread_hi": 0, "vr_err_lo": 2, "vr_err_mid": 0,
                    "vr_err_hi": 1, "f_lo": 0, "f_mid": 0, "f_hi": 0}


def test_summary_ignores_nominal_rows():
    summary = rail.mismatch_summary(CASES / "values.csv", NOMINAL)
    assert summary["spread_lo"]["samples"] == 2 and summary["vr_err_mid"]["samples"] == 2
    assert summary["vr_err_mid"]["min"] == -9.99


def test_summary_without_samples_fails(tmp_path):
    with pytest.raises(StudyError, match="no sample of a mismatch row"):
        rail.mismatch_summary(CASES / "no_sample.csv", NOMINAL)
    (tmp_path / "header.csv").write_text("row,where,value,unit,netlist\n")
    with pytest.raises(StudyError, match="no sample of a mismatch row"):
        rail.mismatch_summary(tmp_path / "header.csv", NOMINAL)


def test_summary_of_a_garbled_value_fails():
    with pytest.raises(StudyError, match="is not a number"):
        rail.mismatch_summary(CASES / "garbled.csv", NOMINAL)


def test_summary_of_a_missing_file_fails(tmp_path):
    with pytest.raises(StudyError, match="can't be read"):
        rail.mismatch_summary(tmp_path / "values.csv", NOMINAL)


def test_summary_missing_a_row_fails(tmp_path):
    with open(CASES / "values.csv") as handle:
        records = [record for record in csv.reader(handle) if record[0] != "mc_spread_lo"]
    with open(tmp_path / "values.csv", "w", newline="") as handle:
        csv.writer(handle).writerows(records)
    with pytest.raises(StudyError):
        rail.mismatch_summary(tmp_path / "values.csv", NOMINAL)


# MISMATCH DECK

@pytest.fixture(scope="module")
def base_design():
    return design_file.load(BASE)


def test_mismatch_deck_points(base_design):
    deck = rail.mismatch_deck(base_design, 0, 0.35)
    assert deck.startswith("* ")
    blocks = re.findall(r"^\* POINT (\d\d)\nalter vc dc=(\S+)\ntran 5p (\S+)n\nwrdata mc_(\d\d)\.dat (.*)\nreset$",
                        deck, re.M)
    assert [(index, float(vc), name) for index, vc, _, name, _ in blocks] == [
        ("00", base_design.vc_lo, "00"), ("01", round((base_design.vc_lo + base_design.vc_hi) / 2, 6), "01"),
        ("02", base_design.vc_hi, "02")]
    assert [float(vc) for _, vc, _, _, _ in blocks] == [0.12, 0.27, 0.42]

    # every column that figures_of reads, and each tran long enough for 21 rising edges at the floor
    for _, _, stop, _, vectors in blocks:
        assert sorted(vectors.split()) == sorted(MC_COLUMNS[1:])
        assert float(stop) >= base_design.tune.settle_ns + (2 * base_design.tune.periods + 1) / 0.35


def test_mismatch_deck_loads_every_ring_node(base_design):
    deck = rail.mismatch_deck(base_design, 0, 0.35)
    wires = re.findall(r"^CW(\d) (\S+) 0 (\S+)$", deck, re.M)
    assert wires == [(str(k), f"xdut.n{k}", "2.5f") for k in range(base_design.stages)]

    # the same wiring load as the tune bench
    tune = emit.point_deck(base_design.name, base_design.stages, 0, base_design.vc_lo, 10.0, 5.0, rail.WIRING_FF)
    assert re.findall(r"^CW.*$", tune, re.M) == re.findall(r"^CW.*$", deck, re.M)
    assert "set num_threads=1" in deck
    save = re.search(r"^save (.*)$", deck, re.M).group(1).split()
    assert set(MC_COLUMNS[1:]) <= set(save)
