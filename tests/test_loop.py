import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from abode import loop  # noqa: E402
from abode.loop import LoopError  # noqa: E402

FREQUENCY = np.logspace(3, 11, 1601)


def two_pole(gain, first, second):
    s = 1j * FREQUENCY
    return gain / ((1 + s / first) * (1 + s / second))


def exact_margin(gain, first, second):
    # |T| = 1 solved on a fine grid
    f = np.logspace(3, 11, 200001)
    t = gain / ((1 + 1j * f / first) * (1 + 1j * f / second))
    k = np.argmin(abs(np.abs(t) - 1))
    return 180 + np.degrees(np.angle(t[k])), f[k]


# PHASE MARGIN

def test_two_pole_loop():
    margin, unity, gain_db = loop.phase_margin(FREQUENCY, two_pole(100, 1e6, 1e8))
    expected, f_unity = exact_margin(100, 1e6, 1e8)
    assert margin == pytest.approx(expected, abs=0.2)
    assert unity == pytest.approx(f_unity, rel=0.01)
    assert gain_db == pytest.approx(40, abs=0.01)


@pytest.mark.parametrize("second", [3e7, 1e9])
def test_margin_just_either_side_of_45_degrees(second):
    # gain 100 and a first pole at 1e6: the second pole sets the margin near 45 degrees
    margin, _, _ = loop.phase_margin(FREQUENCY, two_pole(100, 1e6, second))
    expected, _ = exact_margin(100, 1e6, second)
    assert margin == pytest.approx(expected, abs=0.2)


def through(points):
    f, gain, phase = (np.array(column, dtype=float) for column in zip(*points))
    grid = np.logspace(3, 9, 1201)
    magnitude = np.exp(np.interp(np.log(grid), np.log(f), np.log(gain)))
    return grid, magnitude * np.exp(1j * np.radians(np.interp(np.log(grid), np.log(f), phase)))


@pytest.mark.parametrize("first, second", [(-100, -130), (-130, -100)])
def test_two_unity_crossings_give_the_smaller_margin_in_either_order(first, second):
    f, t = through([(1e3, 100, 0), (1e6, 1.2, first), (1.2e6, 0.8, first), (3e6, 0.8, first),
                    (4e6, 1.2, second), (5e6, 0.8, second), (1e9, 0.01, -200)])
    margin, _, _ = loop.phase_margin(f, t)
    assert margin == pytest.approx(50, abs=0.5)


def test_no_unity_crossing_gives_no_margin():
    with pytest.raises(LoopError, match="never falls"):
        loop.phase_margin(FREQUENCY[:100], two_pole(100, 1e6, 1e8)[:100])


def test_positive_feedback_is_refused():
    with pytest.raises(LoopError, match="not a negative-feedback"):
        loop.phase_margin(FREQUENCY, -two_pole(100, 1e6, 1e8))


@pytest.mark.parametrize("frequency, response", [([1, 2], [10, 1]), ([1, 2, 2], [10, 5, 0.5]),
                                                 ([1, 2, 3], [10, np.nan, 0.5])])
def test_garbled_loop_gain_is_refused(frequency, response):
    with pytest.raises(LoopError):
        loop.phase_margin(frequency, response)


# SECOND-ORDER READING

@pytest.mark.parametrize("zeta", [0.2, 0.5, 0.7])
def test_overshoot_and_damping_invert(zeta):
    overshoot = math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))
    assert loop.damping_from_overshoot(overshoot) == pytest.approx(zeta, rel=1e-9)


def test_margin_of_a_known_damping():
    # a damping ratio of 0.6 is a phase margin of 59.2 degrees
    assert loop.margin_from_damping(0.6) == pytest.approx(59.19, abs=0.05)
    assert loop.damping_from_margin(59.19) == pytest.approx(0.6, abs=1e-3)


def second_order_step(zeta, wn=2 * np.pi * 1e8, t_step=10e-9, stop=60e-9):
    t = np.linspace(0, stop, 6001)
    tau = np.clip(t - t_step, 0, None)
    wd = wn * math.sqrt(1 - zeta ** 2)
    response = 1 - np.exp(-zeta * wn * tau) * (np.cos(wd * tau) + zeta / math.sqrt(1 - zeta ** 2) * np.sin(wd * tau))
    return t, 0.26 + 0.02 * response


@pytest.mark.parametrize("zeta", [0.3, 0.55])
def test_step_overshoot_reads_the_damping(zeta):
    t, v = second_order_step(zeta)
    overshoot, size = loop.step_overshoot(t, v, 10e-9, 5e-9)
    assert size == pytest.approx(0.02, rel=1e-3)
    assert loop.damping_from_overshoot(overshoot) == pytest.approx(zeta, rel=0.02)


def test_a_factor_of_two_in_damping_shows():
    # the step of a loop with twice the damping of the AC reading falls outside 0.71 to 1.41
    t, v = second_order_step(0.27)
    zeta_step = loop.damping_from_overshoot(loop.step_overshoot(t, v, 10e-9, 5e-9)[0])
    ratio = zeta_step / loop.damping_from_margin(loop.margin_from_damping(0.54))
    assert not 0.71 <= ratio <= 1.41


def test_a_step_without_overshoot_gives_no_damping():
    t = np.linspace(0, 60e-9, 601)
    v = 0.26 + 0.02 * (1 - np.exp(-np.clip(t - 10e-9, 0, None) / 2e-9)) * (t > 10e-9)
    with pytest.raises(LoopError, match="can be read"):
        loop.step_overshoot(t, v, 10e-9, 5e-9)


@pytest.mark.parametrize("peak, readable", [(0.0009, False), (0.0011, True)])
def test_overshoot_just_either_side_of_what_can_be_read(peak, readable):
    t = np.linspace(0, 60e-9, 6001)
    v = 0.26 + 0.02 * (t > 10e-9) + 0.02 * peak * ((t > 20e-9) & (t < 21e-9))
    if readable:
        assert loop.step_overshoot(t, v, 10e-9, 5e-9)[0] == pytest.approx(peak, rel=1e-6)
    else:
        with pytest.raises(LoopError):
            loop.step_overshoot(t, v, 10e-9, 5e-9)


def test_a_waveform_too_short_for_the_levels_is_refused():
    t, v = second_order_step(0.5, stop=12e-9)
    with pytest.raises(LoopError, match="settle time"):
        loop.step_overshoot(t, v, 10e-9, 5e-9)


@pytest.mark.parametrize("value", [0.0, 1.0, -0.1])
def test_overshoot_out_of_range_is_refused(value):
    with pytest.raises(LoopError):
        loop.damping_from_overshoot(value)


@pytest.mark.parametrize("value", [0.0, 90.0, -5.0])
def test_margin_out_of_range_is_refused(value):
    with pytest.raises(LoopError):
        loop.damping_from_margin(value)
