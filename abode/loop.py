import math

import numpy as np


MIN_OVERSHOOT = 1e-3  # the levels come from finite windows, so a smaller peak is not read


class LoopError(ValueError):
    """A loop gain or step response that gives no figure."""


def phase_margin(frequency, response):
    """(phase margin in degrees, unity-gain frequency in Hz, DC gain in dB) of a negative-feedback loop.

    T must start near the positive real axis. Where |T| falls through 1 more than once, the
    smallest margin is taken, with its frequency.
    """
    f = np.asarray(frequency, dtype=float)
    t = np.asarray(response, dtype=complex)
    if f.ndim != 1 or f.shape != t.shape or len(f) < 3:
        raise LoopError("a loop gain needs at least three frequencies, one value each")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(t))) or f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise LoopError("frequencies must be positive and rising, and every value a number")
    if not (t[0].real > 1 and abs(t[0].imag) < 0.2 * t[0].real):
        raise LoopError(f"T at {f[0]:.3g} Hz is {t[0]:.3g}: not a negative-feedback loop with gain above 1 at DC")
    magnitude = np.abs(t)
    phase = np.degrees(np.unwrap(np.angle(t)))
    falls = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if len(falls) == 0:
        raise LoopError("|T| never falls through 1 in the sweep")
    found = []
    for k in falls:
        w = math.log(magnitude[k]) / (math.log(magnitude[k]) - math.log(magnitude[k + 1]))
        unity = f[k] * (f[k + 1] / f[k]) ** w
        found.append((180.0 + phase[k] + w * (phase[k + 1] - phase[k]), unity))
    margin, unity = min(found)
    return margin, unity, 20 * math.log10(magnitude[0])


def damping_from_overshoot(overshoot):
    """Damping ratio of a second-order step response with this fractional overshoot."""
    if not (0 < overshoot < 1):
        raise LoopError(f"overshoot {overshoot:.4g} is not between 0 and 1, so it gives no damping ratio")
    log = math.log(overshoot)
    return -log / math.sqrt(math.pi ** 2 + log ** 2)


def margin_from_damping(zeta):
    """Phase margin in degrees of the loop whose closed loop is second order with this damping."""
    if not zeta > 0:
        raise LoopError(f"damping ratio {zeta!r} is not positive")
    return math.degrees(math.atan(2 * zeta / math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)))


def damping_from_margin(margin):
    """Inverse of margin_from_damping, by bisection, for margins between 0 and 90 degrees."""
    if not 0 < margin < 90:
        raise LoopError(f"phase margin {margin!r} deg is not between 0 and 90")
    low, high = 1e-6, 50.0
    for _ in range(200):
        middle = (low + high) / 2
        if margin_from_damping(middle) < margin:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def step_overshoot(time, value, t_step, settle_after):
    """Fractional overshoot of a step in a smoothed waveform.

    The level before the step is the mean over the settle_after seconds before t_step; the final
    level is the mean over the last settle_after seconds. The peak is taken past the final level
    in the direction of the step.
    """
    t = np.asarray(time, dtype=float)
    v = np.asarray(value, dtype=float)
    if t.shape != v.shape or len(t) < 8:
        raise LoopError("a step response needs at least eight points")
    before = (t >= t_step - settle_after) & (t < t_step)
    final = t >= t[-1] - settle_after
    after = t > t_step
    if before.sum() < 2 or final.sum() < 2 or t[-1] - settle_after <= t_step:
        raise LoopError("the waveform does not cover the settle time before the step and after it")
    start, end = v[before].mean(), v[final].mean()
    size = end - start
    if abs(size) < 1e-6:
        raise LoopError(f"the step is only {size * 1e3:.3g} mV")
    peak = float(np.max((v[after] - end) / size))
    if peak < MIN_OVERSHOOT:
        raise LoopError(f"the step overshoots by {100 * peak:.3g} %, below the {100 * MIN_OVERSHOOT:g} % that can be read")
    return peak, size
