import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from abode import start  # noqa: E402
from abode.start import StartError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "start"
FREQUENCY = np.logspace(5, 13, 801)


# SYNTHETIC STAGES

def device(gm=0.0, gds=1e-9, **caps):
    figures = {q: 0.0 for q in start.QUANTITIES}
    figures.update(gm=gm if gm else 1e-12, gds=gds, **caps)
    return figures


def plain_stage(gain, gm=2e-4, c_out=10e-15):
    """An inverter of DC gain `gain` and one pole; the starving devices short ps and ns to the rails."""
    gds = gm / gain
    return {
        "mps": device(gds=1e3, cjd=1e-15),
        "mp": device(gm=gm / 2, gds=gds / 2),
        "mn": device(gm=gm / 2, gds=gds / 2),
        "mns": device(gds=1e3, cjd=1e-15),
        "mtp": device(cjd=1e-15),
        "mtn": device(),
        "c_out": c_out,
    }


def threshold(stages):
    return 1 / math.cos(math.pi / stages)


# GAIN CONDITION

@pytest.mark.parametrize("stages", [3, 5])
def test_just_above_the_gain_condition_cannot_rest(stages):
    gain = 1.02 * threshold(stages)
    verdict = start.can_rest(plain_stage(gain), stages, FREQUENCY)
    assert not verdict.rests and verdict.turns == 1
    assert start.poles(plain_stage(gain), stages)[0].real > 0


@pytest.mark.parametrize("stages", [3, 5])
def test_just_below_the_gain_condition_can_rest(stages):
    gain = 0.98 * threshold(stages)
    verdict = start.can_rest(plain_stage(gain), stages, FREQUENCY)
    assert verdict.rests and verdict.turns == 0
    assert start.poles(plain_stage(gain), stages)[0].real < 0


def test_loop_gain_matches_the_single_pole_formula():
    gain, gm, c_out = 4.0, 2e-4, 10e-15
    t = start.loop_gain(plain_stage(gain, gm, c_out), FREQUENCY, 3)
    s = 2j * np.pi * FREQUENCY
    expected = (gm / (gm / gain + s * c_out)) ** 3
    assert np.allclose(t, expected, rtol=1e-3)


def test_oscillation_frequency_of_the_model():
    # three single-pole stages cross -180 degrees at sqrt(3) times the stage pole
    gain, gm, c_out = 10.0, 2e-4, 10e-15
    verdict = start.can_rest(plain_stage(gain, gm, c_out), 3, FREQUENCY)
    pole = gm / gain / (2 * np.pi * c_out)
    assert verdict.crossings[0].frequency == pytest.approx(math.sqrt(3) * pole, rel=0.01)
    assert verdict.crossings[0].gain == pytest.approx(gain ** 3 / 8, rel=0.01)


# NYQUIST COUNT AND MARGINS

def response_through(points):
    """A smooth T through (frequency, gain, phase in degrees) points, log-interpolated in gain and phase."""
    f, gain, phase = (np.array(column, dtype=float) for column in zip(*points))
    grid = np.logspace(np.log10(f[0]), np.log10(f[-1]), 400)
    magnitude = np.exp(np.interp(np.log(grid), np.log(f), np.log(gain)))
    angle = np.radians(np.interp(np.log(grid), np.log(f), phase))
    return grid, magnitude * np.exp(1j * angle)


def polar(gain, degrees):
    return gain, degrees


def crossing_at(gains):
    """T that crosses the negative real axis once at each of the given gains, alternately down and up."""
    points = [(1e6, 1e4, 0.0)]
    for k, gain in enumerate(gains):
        before, after = (-170.0, -190.0) if k % 2 == 0 else (-190.0, -170.0)
        f = 1e8 * 4 ** k
        points += [(f, gain, before), (1.1 * f, gain, after)]
    points.append((1e12, 1e-4, points[-1][2] - 60))
    return response_through(points)


def test_a_return_across_minus_one_undoes_the_turn():
    verdict = start.verdict(*crossing_at([100, 1.1, 0.1]))
    assert verdict.rests and verdict.turns == 0
    assert [c.sense for c in verdict.crossings] == [1, -1, 1]


def test_a_return_inside_minus_one_keeps_the_turn():
    verdict = start.verdict(*crossing_at([100, 0.9, 0.1]))
    assert not verdict.rests and verdict.turns == 1


@pytest.mark.parametrize("gains", [[100, 0.5, 0.2], [100, 0.2, 0.5]])
def test_gain_margin_is_the_nearest_crossing_in_either_order(gains):
    verdict = start.verdict(*crossing_at(gains))
    assert verdict.turns == 1
    assert verdict.margin_db == pytest.approx(-20 * math.log10(0.5), rel=0.01)


def test_phase_figure_at_unity():
    f, t = response_through([(1e6, *polar(1e3, 0)), (1e8, *polar(10, -200)), (1e10, *polar(0.01, -250))])
    verdict = start.verdict(f, t)
    phase = np.interp(np.log(verdict.unity_hz), np.log(f), np.degrees(np.unwrap(np.angle(t))))
    assert verdict.phase_deg == pytest.approx(180 - abs(math.remainder(phase, 360)), abs=0.5)
    assert verdict.phase_deg > 20


@pytest.mark.parametrize("gain_db, starts", [(12.1, True), (11.9, False)])
def test_start_rule_just_either_side(gain_db, starts):
    verdict = start.Verdict(False, 1, (), gain_db, 1e9, 45.0)
    assert verdict.starts is starts


def test_resting_ring_never_starts():
    assert not start.Verdict(True, 0, (), 40.0, 1e9, 90.0).starts


# BAD INPUT

def test_sweep_must_start_on_the_positive_axis():
    f, t = response_through([(1e6, *polar(1e3, -90)), (1e10, *polar(1e-2, -250))])
    with pytest.raises(StartError, match="start the sweep lower"):
        start.verdict(f, t)


def test_sweep_must_end_below_unity():
    f, t = response_through([(1e6, *polar(1e3, 0)), (1e10, *polar(2, -250))])
    with pytest.raises(StartError, match="end the sweep higher"):
        start.verdict(f, t)


@pytest.mark.parametrize("frequency, response", [
    ([1, 2], [1, 1]),
    ([1, 2, 3], [1, 1]),
    ([1, 3, 2], [1, 1, 1]),
    ([1, 2, 3], [1, np.nan, 1]),
])
def test_garbled_response_is_refused(frequency, response):
    with pytest.raises(StartError):
        start.verdict(frequency, response)


@pytest.mark.parametrize("change", [
    lambda s: s.pop("mns"),
    lambda s: s["mp"].pop("gm"),
    lambda s: s["mp"].update(gm=float("nan")),
    lambda s: s["mp"].update(gds="1e-5"),
    lambda s: s["mn"].update(gds=0.0),
    lambda s: s["mn"].update(cjd=-1e-15),
    lambda s: s.update(c_out=-1e-15),
    lambda s: s.update(mtp=None),
])
def test_missing_or_garbled_figures_are_refused(change):
    stage = plain_stage(4.0)
    change(stage)
    with pytest.raises(StartError):
        start.can_rest(stage, 3, FREQUENCY)


@pytest.mark.parametrize("stages", [2, 4, 1, "3", True])
def test_stage_count_must_be_odd_and_three_or_more(stages):
    with pytest.raises(StartError):
        start.poles(plain_stage(4.0), stages)


def test_node_without_capacitance_is_refused():
    stage = plain_stage(4.0)
    stage["mps"]["cjd"] = 0.0
    with pytest.raises(StartError, match="no capacitance"):
        start.poles(stage, 3)


# TIAN'S PROBE

def test_tian_formula_against_a_known_loop():
    rng = np.random.default_rng(7)
    y_f, y_r, g = (rng.normal(size=5) + 1j * rng.normal(size=5) for _ in range(3))
    d = y_f + y_r - g
    t = start.tian_return(y_r / d, y_f * y_r / d, 1 / d, (g - y_r) / d)
    assert np.allclose(t, -g / (y_r + y_f))


def test_tian_refuses_runs_of_unequal_length():
    with pytest.raises(StartError, match="different lengths"):
        start.tian_return([1, 2], [1, 2], [1], [1])


# AGAINST NGSPICE AT ONE POINT

@pytest.mark.parametrize("name, starts", [
    ("tt_vclo_repair", True),
    ("tt_vclo_old", False),
    pytest.param("tt_vclo", True, marks=pytest.mark.xfail(strict=True, reason=(
        "on the 0.13 um stage of the window study the model puts the return crossing at 583 MHz with |T| 16.7, "
        "ngspice at 938 MHz with |T| 7.9, so the model is 6.5 dB optimistic there"))),
])
def test_model_against_the_ngspice_probe(name, starts):
    figures = json.loads((CASES / f"{name}_op.json").read_text())
    ring = np.loadtxt(CASES / f"{name}_ring.csv", delimiter=",", comments="#")
    f, t = ring[:, 0], ring[:, 1] + 1j * ring[:, 2]
    simulated = start.verdict(f, t)
    modelled = start.can_rest(figures["stage"], 3, f)
    assert simulated.starts is starts and modelled.starts is starts
    if starts:
        assert modelled.crossings[0].frequency == pytest.approx(simulated.crossings[0].frequency, rel=0.15)
        assert modelled.crossings[0].gain == pytest.approx(simulated.crossings[0].gain, rel=0.25)
        assert modelled.unity_hz == pytest.approx(simulated.unity_hz, rel=0.1)
        assert modelled.phase_deg == pytest.approx(simulated.phase_deg, abs=10)


def test_model_turn_count_near_the_edge_is_a_miss():
    # the starting ring at tt and VC_LO: ngspice returns across -1 at |T| 1.09, the model at 0.31
    figures = json.loads((CASES / "tt_vclo_old_op.json").read_text())
    ring = np.loadtxt(CASES / "tt_vclo_old_ring.csv", delimiter=",", comments="#")
    f = ring[:, 0]
    assert start.verdict(f, ring[:, 1] + 1j * ring[:, 2]).rests
    if not start.can_rest(figures["stage"], 3, f).rests:
        pytest.xfail("the model omits the output buffer on tap 0 and the impedance of VBP and VBN, and counts "
                     "a turn where ngspice finds none; its gain margin (10.1 against 12 dB) still refuses the start")


def test_a_net_counter_clockwise_turn_is_undecided():
    # the first crossing runs counter-clockwise, as when the broken ring grows by itself
    f, t = response_through([(1e6, 1e4, 0.0), (1e8, 100, 170.0), (1.1e8, 100, 190.0), (1e12, 1e-4, 250.0)])
    with pytest.raises(StartError, match="cannot decide"):
        start.verdict(f, t)
