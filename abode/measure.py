import re
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

COLUMNS = ("time", "v(out)", "v(vc)", "v(vdd)", "i(vdd)")
TRACKING = "v(xdut.vr)"  # top of RDEG, which the OTA holds at VCTRL
BIAS = "v(xdut.vbp)"
MIN_ROWS = 8
HYSTERESIS = 0.1  # fraction of vdd below vdd/2 that re-arms the crossing detector
FFT_POINTS = 4096
TUNE_FILE = re.compile(r"tune_(?:b\d_)?\d\d\.dat")


class InputError(ValueError):
    """A waveform file or folder that is missing, unreadable or malformed."""


class NoFigure(Exception):
    """A readable waveform that gives no figure. The message is the reason."""


class Window(NamedTuple):
    start: float
    stop: float
    periods: int
    frequency: float


class Point(NamedTuple):
    f_zc: float
    f_fft: float
    i_core_ma: float
    vr_err_mv: float = None
    vbp_v: float = None
    t_settle: float = None


class Bracket(NamedTuple):
    value: float
    lower: int
    upper: int
    pairs: int


# READING

def print_figures(figures, reasons):
    """Figures as 'name = value' lines for signoff, and the reasons for those missing on stderr."""
    for reason in reasons:
        print(reason, file=sys.stderr)
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


def read_wrdata(path, columns=COLUMNS, repeated_time=False):
    """Columns of a wrdata file by name.

    With repeated_time, rows whose printed time equals the next row's are dropped, the
    last one kept. ngspice takes steps far below the printed precision after a breakpoint.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"{path}: cannot be read ({error})") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise InputError(f"{path}: empty")

    header = lines[0][1]
    missing = [name for name in columns if name not in header]
    if missing:
        raise InputError(f"{path}: no column {', '.join(missing)}")
    if len(set(header)) != len(header):
        raise InputError(f"{path}: repeated column names in {' '.join(header)}")

    body = lines[1:]
    for number, fields in body:
        if len(fields) != len(header):
            raise InputError(f"{path} line {number}: {len(fields)} fields, {len(header)} expected")
    if len(body) < MIN_ROWS:
        raise InputError(f"{path}: {len(body)} rows of data, at least {MIN_ROWS} needed")

    try:
        data = np.array([fields for _, fields in body], dtype=float)
    except ValueError:
        for number, fields in body:
            try:
                [float(field) for field in fields]
            except ValueError:
                raise InputError(f"{path} line {number}: not a number in {' '.join(fields)!r}") from None
        raise InputError(f"{path}: numbers that numpy cannot read") from None
    finite = np.isfinite(data).all(axis=1)
    if not finite.all():
        number, fields = body[int(np.argmin(finite))]
        raise InputError(f"{path} line {number}: not a finite number in {' '.join(fields)!r}")

    wave = {name: data[:, index] for index, name in enumerate(header)}
    if "time" in wave:
        step = np.diff(wave["time"])
        bad = step < 0 if repeated_time else step <= 0
        if np.any(bad):
            number = body[int(np.argmax(bad)) + 1][0]
            raise InputError(f"{path} line {number}: time does not increase")
        if repeated_time:
            keep = np.append(step > 0, True)
            wave = {name: values[keep] for name, values in wave.items()}
    return wave


def control_voltage(wave):
    return float(np.median(wave["v(vc)"]))


# FREQUENCY

def rising_crossings(time, value, level, hysteresis):
    """Times where value rises through level, interpolated linearly between samples.

    A crossing counts only if value has been below level - hysteresis since the
    last counted one, so ringing on a slow edge is not counted twice.
    """
    offset = value - level
    below = offset < 0
    armed = offset < -hysteresis
    candidates = np.flatnonzero(below[:-1] & ~below[1:])

    crossings = []
    since = 0
    for k in candidates:
        if not armed[since:k + 1].any():
            continue
        fraction = -offset[k] / (offset[k + 1] - offset[k])
        crossings.append(time[k] + fraction * (time[k + 1] - time[k]))
        since = k + 1
    return np.array(crossings)


def window_pair(time, out, vdd, t_settle=3e-9, periods=10):
    """Frequencies of two successive windows of whole periods after t_settle, and their crossings."""
    crossings = rising_crossings(time, out, 0.5 * vdd, HYSTERESIS * vdd)
    crossings = crossings[crossings >= t_settle]
    needed = 2 * periods + 1
    if len(crossings) < needed:
        raise NoFigure(f"{len(crossings)} rising crossings after {t_settle * 1e9:g} ns, {needed} needed")

    first = periods / (crossings[periods] - crossings[0])
    second = periods / (crossings[2 * periods] - crossings[periods])
    return first, second, crossings[:needed]


def window_spread(first, second):
    return max(first, second) / min(first, second) - 1


def duty_cycle_pct(time, out, vdd, start, stop):
    """Time OUT spends above VDD/2 over the whole periods between start and stop, in % of the period.

    Each period runs from one rising crossing to the next and must hold one falling crossing.
    """
    level = 0.5 * vdd
    rising = rising_crossings(time, out, level, HYSTERESIS * vdd)
    falling = falling_crossings(time, out, level, HYSTERESIS * vdd)
    rising = rising[(rising >= start) & (rising <= stop)]
    if len(rising) < 2:
        raise NoFigure(f"{len(rising)} rising crossings between {start * 1e9:g} and {stop * 1e9:g} ns, 2 needed")
    high = 0.0
    for first, second in zip(rising[:-1], rising[1:]):
        inside = falling[(falling > first) & (falling < second)]
        if len(inside) != 1:
            raise NoFigure(f"the period from {first * 1e9:.4g} ns holds {len(inside)} falling crossings, not one")
        high += inside[0] - first
    return 100 * high / float(rising[-1] - rising[0])


def falling_crossings(time, value, level, hysteresis):
    return rising_crossings(time, -np.asarray(value), -level, hysteresis)


def stage_delays(time, nodes, level, hysteresis, start, periods):
    """Mean delay of each stage's output edge after its input edge, rising and falling apart, in s.

    Stage k drives nodes[k] from nodes[k - 1]. Each of the first `periods` input edges after
    start is paired with the next opposite edge of the output.
    """
    delays = []
    for k, out in enumerate(nodes):
        source = nodes[k - 1]
        pairs = {"fall": (rising_crossings(time, source, level, hysteresis), falling_crossings(time, out, level, hysteresis)),
                 "rise": (falling_crossings(time, source, level, hysteresis), rising_crossings(time, out, level, hysteresis))}
        found = {}
        for edge, (inputs, outputs) in pairs.items():
            inputs = inputs[inputs >= start][:periods]
            if len(inputs) < periods:
                raise NoFigure(f"stage {k}: {len(inputs)} input edges after {start * 1e9:g} ns, {periods} needed")
            after = np.searchsorted(outputs, inputs)
            if after[-1] >= len(outputs):
                raise NoFigure(f"stage {k}: the last input edge has no {edge}ing output edge after it")
            found[edge] = float(np.mean(outputs[after] - inputs))
        delays.append((found["rise"], found["fall"]))
    return delays


def delay_spread_pct(delays):
    """Largest minus smallest stage delay, the mean of rise and fall, over the mean of all stages, in %."""
    means = [0.5 * (rise + fall) for rise, fall in delays]
    if len(means) < 2:
        raise NoFigure("a spread needs at least two stages")
    return 100 * (max(means) - min(means)) / float(np.mean(means))


def settled_window(time, out, vdd, t_settle=3e-9, periods=10, tolerance=0.002):
    """Two successive windows of whole periods after t_settle, which must agree."""
    first, second, crossings = window_pair(time, out, vdd, t_settle, periods)
    spread = window_spread(first, second)
    if spread > tolerance:
        raise NoFigure(
            f"not settled, {first * 1e-9:.6g} GHz then {second * 1e-9:.6g} GHz over {periods} periods each "
            f"({spread * 100:.3g} % apart, {tolerance * 100:g} % allowed)")

    start, stop = crossings[0], crossings[2 * periods]
    return Window(start, stop, 2 * periods, 2 * periods / (stop - start))


def fft_frequency(time, value, start, stop, points=FFT_POINTS):
    """Peak of the Hann-windowed spectrum over [start, stop], interpolated between bins.

    The three-bin estimator is exact for one tone under a periodic Hann window.
    """
    grid = start + (stop - start) * np.arange(points) / points
    samples = np.interp(grid, time, value)
    samples = samples - samples.mean()
    hann = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(points) / points)
    spectrum = np.abs(np.fft.rfft(samples * hann))

    # DC leaks into bins 0 and 1 after the window
    k = int(np.argmax(spectrum[2:-1])) + 2
    below, peak, above = spectrum[k - 1:k + 2]
    if peak <= 0:
        raise NoFigure("flat waveform, no spectral peak")
    delta = 2 * (above - below) / (below + 2 * peak + above)
    return (k + delta) / (stop - start)


def check_agreement(f_zc, f_fft, tolerance=0.01):
    difference = abs(f_fft - f_zc) / f_zc
    if difference > tolerance:
        raise NoFigure(
            f"FFT {f_fft * 1e-9:.6g} GHz and zero crossing {f_zc * 1e-9:.6g} GHz "
            f"differ by {difference * 100:.3g} %, {tolerance * 100:g} % allowed")


# CURRENT

def window_mean(time, value, start, stop):
    """Time average of value over [start, stop], trapezoidal, ends interpolated."""
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (stop - start))


def core_current_ma(time, supply_current, start, stop):
    # the supply source current is negative while it delivers
    return -1e3 * window_mean(time, supply_current, start, stop)


# BIAS SETTLING

SETTLE_FLOOR_V = 1e-4


def settling_time(time, out, vdd, tracked, final_start, final_stop, factor=np.exp(-5), floor=SETTLE_FLOOR_V):
    """End of the last period whose mean of tracked is still off its final value.

    Means are taken over whole periods from the first rising crossing, so the
    ring's ripple drops out. A period is off when it differs from the mean over
    [final_start, final_stop] by more than factor times the first period's
    difference, or by more than floor where that is larger.
    """
    crossings = rising_crossings(time, out, 0.5 * vdd, HYSTERESIS * vdd)
    crossings = crossings[crossings <= final_stop]
    if len(crossings) < 3:
        raise NoFigure(f"{len(crossings)} rising crossings, too few to follow the bias")
    final = window_mean(time, tracked, final_start, final_stop)
    means = np.array([window_mean(time, tracked, start, stop) for start, stop in zip(crossings[:-1], crossings[1:])])
    error = np.abs(means - final)
    threshold = max(factor * error[0], floor)
    off = np.flatnonzero(error > threshold)
    if len(off) == 0:
        return float(crossings[0])
    return float(crossings[off[-1] + 1])


# POINT

def measure_point(wave, t_settle=3e-9, periods=10, window_tolerance=0.002, fft_tolerance=0.01):
    time, out = wave["time"], wave["v(out)"]
    window = settled_window(time, out, wave["v(vdd)"], t_settle, periods, window_tolerance)
    f_fft = fft_frequency(time, out, window.start, window.stop)
    check_agreement(window.frequency, f_fft, fft_tolerance)
    current = core_current_ma(time, wave["i(vdd)"], window.start, window.stop)
    tracking = settled = None
    if TRACKING in wave:
        tracking = 1e3 * (window_mean(time, wave[TRACKING], window.start, window.stop)
                          - window_mean(time, wave["v(vc)"], window.start, window.stop))
        settled = settling_time(time, out, wave["v(vdd)"], wave[TRACKING], window.start, window.stop)
    bias = window_mean(time, wave[BIAS], window.start, window.stop) if BIAS in wave else None
    return Point(window.frequency, f_fft, current, tracking, bias, settled)


# SWEEP

def _as_array(values):
    return np.array([np.nan if value is None else value for value in values], dtype=float)


def linearity_error_pct(vc, freq, margin=0.1):
    """Largest deviation from the least-squares line over the middle of the control range.

    The range runs from the lowest to the highest vc given. A point without a
    frequency (None or nan) inside the middle part leaves no figure.
    """
    vc, freq = _as_array(vc), _as_array(freq)
    if len(vc) != len(freq) or np.isnan(vc).any():
        raise NoFigure("control voltages and frequencies do not pair up")
    low, high = vc.min(), vc.max()
    span = high - low
    if span <= 0:
        raise NoFigure("control voltages span no range")

    slack = 1e-6 * span
    inside = (vc >= low + margin * span - slack) & (vc <= high - margin * span + slack)
    missing = inside & np.isnan(freq)
    if missing.any():
        listed = ", ".join(f"{value:.4g} V" for value in vc[missing])
        raise NoFigure(f"no frequency at {listed}, inside the middle of the control range")
    if inside.sum() < 3:
        raise NoFigure(f"{inside.sum()} points inside the middle of the control range, 3 needed")

    slope, intercept = np.polyfit(vc[inside], freq[inside], 1)
    line = slope * vc[inside] + intercept
    if np.any(line <= 0):
        raise NoFigure("least-squares line is not positive over the middle of the control range")
    return float(np.max(np.abs(freq[inside] - line) / line) * 100)


def interpolate_at_frequency(vc, freq, value, f_ref):
    """value at f_ref, linear in frequency between neighbours in control voltage.

    Neighbours bracket f_ref when the lower frequency <= f_ref < the higher one,
    so a point exactly at f_ref belongs to one pair only. When several pairs
    bracket, the pair at the lowest control voltage is taken.
    """
    vc, freq, value = _as_array(vc), _as_array(freq), _as_array(value)
    order = np.argsort(vc, kind="stable")
    pairs = []
    for a, b in zip(order[:-1], order[1:]):
        if np.isnan(freq[a]) or np.isnan(freq[b]) or np.isnan(value[a]) or np.isnan(value[b]):
            continue
        if min(freq[a], freq[b]) <= f_ref < max(freq[a], freq[b]):
            pairs.append((int(a), int(b)))
    if not pairs:
        gaps = int(np.isnan(freq).sum())
        note = f" ({gaps} points without a frequency)" if gaps else ""
        raise NoFigure(f"no two neighbouring points bracket {f_ref * 1e-9:g} GHz{note}")

    a, b = pairs[0]
    result = value[a] + (value[b] - value[a]) * (f_ref - freq[a]) / (freq[b] - freq[a])
    return Bracket(float(result), a, b, len(pairs))


# TUNE BENCH

BAND = "v(band)"
BAND_COLUMNS = COLUMNS + (TRACKING, BIAS, BAND)


def tune_name(band, n, bands):
    return f"tune_{n:02d}.dat" if bands == 1 else f"tune_b{band}_{n:02d}.dat"


def tune_files(folder, count, bands=1):
    """The wave file of every point, one list per band: tune_NN.dat for one band, tune_bB_NN.dat for more."""
    folder = Path(folder)
    if not folder.is_dir():
        raise InputError(f"{folder}: no such folder")
    found = {path.name for path in folder.iterdir() if TUNE_FILE.fullmatch(path.name)}
    if not found:
        raise InputError(f"{folder}: no {'tune_NN.dat' if bands == 1 else 'tune_bB_NN.dat'} files")
    expected = [[tune_name(band, n, bands) for n in range(count)] for band in range(bands)]
    wanted = [name for names in expected for name in names]
    absent = [name for name in wanted if name not in found]
    extra = sorted(found - set(wanted))
    if absent or extra:
        parts = []
        if absent:
            parts.append("missing " + ", ".join(absent))
        if extra:
            parts.append("unexpected " + ", ".join(extra))
        scope = f"{count} points" if bands == 1 else f"{count} points in each of {bands} bands"
        raise InputError(f"{folder}: {scope} expected, {' and '.join(parts)}")
    return [[folder / name for name in names] for names in expected]


class Band(NamedTuple):
    vcs: list
    points: list
    figures: list
    reasons: list
    duties: list
    duty_reasons: list


def tune_band(paths, f_ref, t_settle, periods, band=None):
    """Figures of one band's points, named as for a one-band bench, and what they were made from.

    With band given, each file must hold BAND at the band's level (0 for band 0, VDD above), and the
    duty cycle at OUT is taken over each point's measured periods.
    """
    columns = COLUMNS if band is None else BAND_COLUMNS
    waves = [read_wrdata(path, columns) for path in paths]
    vcs = [control_voltage(wave) for wave in waves]
    for n in range(len(vcs)):
        for m in range(n):
            if abs(vcs[n] - vcs[m]) < 1e-9:
                raise InputError(f"{paths[n].parent}: points {m:02d} and {n:02d} share the control voltage {vcs[n]:.6g} V")
    if band is not None:
        for path, wave in zip(paths, waves):
            level, supply = float(np.median(wave[BAND])), float(np.median(wave["v(vdd)"]))
            if not (level >= 0.9 * supply if band else level <= 0.1 * supply):
                raise InputError(f"{path}: BAND sits at {level:.4g} V with VDD at {supply:.4g} V, "
                                 f"not at the level of band {band}")
    label = "point" if band is None else f"band {band} point"

    figures, reasons = [], []
    points = [None] * len(waves)
    spreads, duties, duty_reasons = [], [None] * len(waves), []
    for n, wave in enumerate(waves):
        try:
            first, second, crossings = window_pair(wave["time"], wave["v(out)"], wave["v(vdd)"], t_settle, periods)
            spreads.append(window_spread(first, second))
            points[n] = measure_point(wave, t_settle, periods)
        except NoFigure as reason:
            reasons.append(f"{label} {n:02d}: {reason}")
            continue
        if band is not None:
            try:
                duties[n] = duty_cycle_pct(wave["time"], wave["v(out)"], wave["v(vdd)"], crossings[0], crossings[-1])
            except NoFigure as reason:
                duty_reasons.append(f"{label} {n:02d}: {reason}")

    for n, point in enumerate(points):
        if point is not None:
            figures += [
                (f"vc_{n:02d}", vcs[n]),
                (f"f_zc_ghz_{n:02d}", point.f_zc * 1e-9),
                (f"f_fft_ghz_{n:02d}", point.f_fft * 1e-9),
                (f"i_core_ma_{n:02d}", point.i_core_ma),
            ]
            if point.vr_err_mv is not None:
                figures.append((f"vr_err_mv_{n:02d}", point.vr_err_mv))
            if point.vbp_v is not None:
                figures.append((f"vbp_v_{n:02d}", point.vbp_v))
            if point.t_settle is not None:
                figures.append((f"t_settle_ns_{n:02d}", point.t_settle * 1e9))
            if duties[n] is not None:
                figures.append((f"duty_pct_{n:02d}", duties[n]))

    # ends of the range, found by control voltage
    for name, n in (("f_low_ghz", int(np.argmin(vcs))), ("f_high_ghz", int(np.argmax(vcs)))):
        if points[n] is None:
            reasons.append(f"{name}: point {n:02d} at {vcs[n]:.6g} V has no frequency")
        else:
            figures.append((name, points[n].f_zc * 1e-9))

    freq = [None if point is None else point.f_zc for point in points]
    current = [None if point is None else point.i_core_ma for point in points]
    try:
        figures.append(("lin_err_pct", linearity_error_pct(vcs, freq)))
    except NoFigure as reason:
        reasons.append(f"lin_err_pct: {reason}")
    try:
        bracket = interpolate_at_frequency(vcs, freq, current, f_ref)
        figures.append(("i_core_ma", bracket.value))
        if bracket.pairs > 1:
            reasons.append(
                f"i_core_ma: frequency is not monotonic in control voltage, {bracket.pairs} pairs bracket "
                f"{f_ref * 1e-9:g} GHz, points {bracket.lower:02d} and {bracket.upper:02d} at the lowest "
                f"control voltage are used")
        if band is not None:
            figures.append(("vc_lock_v", interpolate_at_frequency(vcs, freq, vcs, f_ref).value))
    except NoFigure as reason:
        reasons.append(f"i_core_ma: {reason}")

    # settling and V-to-I tracking over the points that ran
    if spreads:
        figures.append(("window_drift_pct", 100 * max(spreads)))
    else:
        reasons.append("window_drift_pct: no point has two windows of periods")
    tracking = [point.vr_err_mv for point in points if point is not None and point.vr_err_mv is not None]
    if tracking:
        figures.append(("vr_err_mv", max(tracking, key=abs)))
    else:
        reasons.append(f"vr_err_mv: no point with a frequency has a {TRACKING} column")
    settling = [point.t_settle for point in points if point is not None and point.t_settle is not None]
    if settling:
        figures.append(("t_settle_ns", 1e9 * max(settling)))
        figures.append(("settle_margin_ns", 1e9 * (t_settle - max(settling))))
    else:
        reasons.append(f"t_settle_ns: no point with a frequency has a {TRACKING} column")
    return Band(vcs, points, figures, reasons, duties, duty_reasons)


def tune_figures(folder, count=11, f_ref=1.47e9, t_settle=3e-9, periods=10, bands=1):
    """Figures of the tune bench as (name, value) pairs, and the reasons for those missing.

    With more than one band, each band's figures are named bB_NAME and the rows read over the
    bands together take the plain names (band_rows).
    """
    paths = tune_files(folder, count, bands)
    if bands == 1:
        found = tune_band(paths[0], f_ref, t_settle, periods)
        return found.figures, found.reasons
    found = [tune_band(paths[band], f_ref, t_settle, periods, band) for band in range(bands)]
    for band, other in enumerate(found[1:], 1):
        if not np.allclose(other.vcs, found[0].vcs, rtol=0, atol=1e-6):
            raise InputError(f"{folder}: band {band} ran at other control voltages than band 0")
    figures, reasons = [], []
    for band, result in enumerate(found):
        figures += [(f"b{band}_{name}", value) for name, value in result.figures]
        reasons += [reason if reason.startswith("band ") else f"b{band}_{reason}" for reason in result.reasons]
    rows, why = band_rows(found, f_ref)
    return figures + rows, reasons + why


def worst_of_bands(per_band, picks):
    """Each name of picks with its pick (min, max and so on) over the bands' figures, which needs every band."""
    figures, reasons = [], []
    for name, pick in picks.items():
        values = [dict(pairs).get(name) for pairs in per_band]
        missing = [str(band) for band, value in enumerate(values) if value is None]
        if missing:
            reasons.append(f"{name}: band {', '.join(missing)} has no figure")
        else:
            figures.append((name, pick(values)))
    return figures, reasons


def holds(result, f_ref):
    """Whether a band's range holds f_ref: True, False, or None where a missing end leaves it open."""
    measured = [point.f_zc for point in result.points if point is not None]
    if measured and min(measured) <= f_ref <= max(measured):
        return True
    ends = (int(np.argmin(result.vcs)), int(np.argmax(result.vcs)))
    return False if all(result.points[n] is not None for n in ends) else None


def band_rows(found, f_ref):
    """The rows of the tune bench read over the bands.

    f_low comes from band 0 and f_high from the top band. Linearity, tracking, drift and settling
    take the worst band, the current the largest of the bands that hold f_ref, and the overlap the
    least of neighbouring bands. The duty cycle at OUT covers every point with a frequency. The lock
    margin follows the band rule: a die picks the band whose f_ref lies nearest mid-range.
    """
    per_band = [dict(result.figures) for result in found]
    figures, reasons = [], []
    for name, band in (("f_low_ghz", 0), ("f_high_ghz", len(found) - 1)):
        if name in per_band[band]:
            figures.append((name, per_band[band][name]))
        else:
            reasons.append(f"{name}: band {band} has no {name}")
    worst, why = worst_of_bands([result.figures for result in found],
                                {"lin_err_pct": max, "window_drift_pct": max, "vr_err_mv": lambda v: max(v, key=abs),
                                 "t_settle_ns": max, "settle_margin_ns": min})
    figures += worst
    reasons += why

    # bands that hold f_ref
    state = [holds(result, f_ref) for result in found]
    open_ = [str(band) for band, held in enumerate(state) if held is None]
    lost = [str(band) for band, held in enumerate(state) if held and "vc_lock_v" not in per_band[band]]
    holding = [band for band, held in enumerate(state) if held]
    if open_ or lost or not holding:
        why = (f"band {', '.join(open_)} lacks an end of its range, so whether it holds {f_ref * 1e-9:g} GHz is open"
               if open_ else f"band {', '.join(lost)} holds {f_ref * 1e-9:g} GHz but gives no figure there"
               if lost else f"no band holds {f_ref * 1e-9:g} GHz")
        reasons += [f"i_core_ma: {why}", f"lock_margin_mv: {why}"]
    else:
        figures.append(("i_core_ma", max(per_band[band]["i_core_ma"] for band in holding)))
        low, high = min(found[0].vcs), max(found[0].vcs)
        margins = {band: min(per_band[band]["vc_lock_v"] - low, high - per_band[band]["vc_lock_v"]) for band in holding}
        chosen = max(holding, key=lambda band: (margins[band], -band))
        figures += [("lock_band", chosen), ("lock_vc_v", per_band[chosen]["vc_lock_v"]),
                    ("lock_margin_mv", 1e3 * margins[chosen])]

    # overlap of neighbouring bands, negative for a gap
    overlaps = []
    for band in range(len(found) - 1):
        top, bottom = per_band[band].get("f_high_ghz"), per_band[band + 1].get("f_low_ghz")
        if top is None or bottom is None:
            reasons.append(f"overlap_pct: band {band} has no f_high_ghz or band {band + 1} no f_low_ghz")
            break
        overlaps.append(100 * (top - bottom) / bottom)
    else:
        figures.append(("overlap_pct", min(overlaps)))

    # duty cycle at OUT over every point with a frequency
    duty_reasons = [reason for result in found for reason in result.duty_reasons]
    duties = [duty for result in found for duty in result.duties if duty is not None]
    if duty_reasons:
        reasons += [f"duty_err_pct: {reason}" for reason in duty_reasons]
    elif not duties:
        reasons.append("duty_err_pct: no point has a frequency")
    else:
        figures += [("duty_err_pct", max(abs(duty - 50) for duty in duties)), ("duty_min_pct", min(duties)),
                    ("duty_max_pct", max(duties))]
    return figures, reasons


# START BENCH

START_COLUMNS = ("time", "v(out)", "v(vdd)")
START_NAMES = ("t_osc_ns", "t_osc_mid_ns", "t_osc_hi_ns")
START_FILE = re.compile(r"start_(?:b(\d)_)?(\d\d)\.dat")


def startup_time(time, out, vdd, periods=10, level=0.9, swing=0.1):
    """From VDD at level of its final value to the end of the periods-th full-swing period at OUT.

    The final supply is the last sample of vdd. A period runs between rising crossings of half
    the final supply, and is full swing when OUT goes below swing and above 1 - swing of the final
    supply within it. Periods count from the first that begins after VDD reaches level, and a
    period short of full swing starts the count again.
    """
    time, out, vdd = (np.asarray(a, dtype=float) for a in (time, out, vdd))
    final = float(vdd[-1])
    if final <= 0:
        raise NoFigure(f"the supply ends at {final:.4g} V")
    reached = np.flatnonzero(vdd >= level * final)
    if len(reached) == 0 or reached[0] == 0:
        raise NoFigure(f"the supply never rises through {level * 100:g} % of {final:.4g} V")
    k = reached[0]
    t_level = time[k - 1] + (level * final - vdd[k - 1]) / (vdd[k] - vdd[k - 1]) * (time[k] - time[k - 1])
    crossings = rising_crossings(time, out, 0.5 * final, HYSTERESIS * final)
    crossings = crossings[crossings >= t_level]
    count = 0
    best = 0
    for start, stop in zip(crossings[:-1], crossings[1:]):
        inside = (time >= start) & (time <= stop)
        full = out[inside].min() <= swing * final and out[inside].max() >= (1 - swing) * final
        count = count + 1 if full else 0
        best = max(best, count)
        if count == periods:
            return float(stop - t_level)
    raise NoFigure(f"{best} full-swing periods in a row after VDD reached {level * 100:g} % "
                   f"({t_level * 1e9:.4g} ns), {periods} needed, by {time[-1] * 1e9:.4g} ns")


RAIL = "v(xdut.vring)"  # the shared rail, where the ring has one: its nodes swing from 0 to the rail


def ring_nodes_in_range(wave, path, low=0.2, high=0.8, tail=10e-9):
    """A noise source on a node that does not exist floats; a ring node averages mid-range of its supply."""
    time, vdd = wave["time"], wave["v(vdd)"]
    nodes = sorted(name for name in wave if name.startswith("v(xdut.n"))
    if not nodes:
        raise InputError(f"{path}: no ring node columns v(xdut.nK)")
    supply = RAIL if RAIL in wave else "v(vdd)"
    final = window_mean(time, wave[supply], time[-1] - tail, time[-1]) if supply == RAIL else float(vdd[-1])
    if supply == RAIL and final < low * float(vdd[-1]):
        raise InputError(f"{path}: the rail averages {final:.4g} V over the last {tail * 1e9:g} ns, below {low:g} of "
                         f"{float(vdd[-1]):.4g} V, so the ring has no supply")
    for name in nodes:
        mean = window_mean(time, wave[name], time[-1] - tail, time[-1])
        if not low * final <= mean <= high * final:
            raise InputError(f"{path}: {name} averages {mean:.4g} V over the last {tail * 1e9:g} ns, "
                             f"outside {low:g} to {high:g} of {final:.4g} V ({supply}), so it is not a ring node")


def start_point(name):
    """(band or None, point index) of a start wave file name."""
    match = START_FILE.fullmatch(name)
    if not match or int(match.group(2)) not in range(len(START_NAMES)):
        raise InputError(f"{name} is not a start wave of point 00 (VC_LO), 01 (mid-range) or 02 (VC_HI)")
    return None if match.group(1) is None else int(match.group(1)), int(match.group(2))


def start_time_ns(path, periods=10):
    """From VDD at 90 % to the periods-th full-swing period at OUT in one start run, in ns.

    A file that cannot be read or whose noise sources sit off the ring is an InputError; a run
    that has not started is a NoFigure.
    """
    wave = read_wrdata(path, START_COLUMNS, repeated_time=True)
    ring_nodes_in_range(wave, path)
    return 1e9 * startup_time(wave["time"], wave["v(out)"], wave["v(vdd)"], periods)


def start_figures(results, bands=1):
    """Figures of a start bench from {(band, point): t_osc in ns, or the reason for none}.

    Point 0 is VC_LO (t_osc_ns), 1 mid-range (t_osc_mid_ns) and 2 VC_HI (t_osc_hi_ns). One band
    keeps those names (its band is None). With more, each band's figure is bB_NAME, and NAME is
    the slower band's, which needs every band.
    """
    per_band = {band: [] for band in (range(bands) if bands > 1 else [None])}
    reasons = []
    for (band, index), value in sorted(results.items(), key=lambda item: (item[0][0] or 0, item[0][1])):
        if band not in per_band:
            raise InputError(f"start point {index:02d} names band {band}, not one of the design's {bands}")
        name = START_NAMES[index] if index in range(len(START_NAMES)) else None
        if name is None:
            raise InputError(f"start point {index} is not one of 0, 1 and 2")
        prefix = "" if band is None else f"b{band}_"
        if isinstance(value, (int, float)) and not isinstance(value, bool):
            per_band[band].append((name, float(value)))
        else:
            reasons.append(f"{prefix}{name}: {value}")
    if bands == 1:
        return per_band[None], reasons
    points = [sorted(index for (band, index) in results if band == b) for b in range(bands)]
    if any(indices != points[0] for indices in points):
        raise InputError(f"the bands ran different start points ({'; '.join(map(str, points))})")
    figures = [(f"b{band}_{name}", value) for band, pairs in per_band.items() for name, value in pairs]
    worst, why = worst_of_bands(list(per_band.values()), {START_NAMES[index]: max for index in points[0]})
    return figures + worst, reasons + why
