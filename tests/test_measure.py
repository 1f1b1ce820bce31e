import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from abode import kit, measure  # noqa: E402
from abode.measure import InputError, NoFigure  # noqa: E402

CASES = ROOT / "tests" / "cases" / "measure"
VDD = 1.2


# SYNTHETIC WAVEFORMS

def time_axis(stop, step=1e-12):
    # uneven steps, as ngspice writes them
    index = np.arange(int(round(stop / step)) + 1)
    return index * step + 0.3 * step * np.sin(index)


def clipped(phase):
    """Square-ish wave with finite edges, rising through VDD/2 where phase is a whole number."""
    return VDD / 2 + VDD / 2 * np.clip(4 * np.sin(2 * np.pi * phase), -1, 1)


def make_wave(time, out, current=-1e-4, vc=0.2):
    return {
        "time": time,
        "v(out)": out,
        "v(vc)": np.full_like(time, vc),
        "v(vdd)": np.full_like(time, VDD),
        "i(vdd)": np.broadcast_to(current, time.shape).astype(float),
    }


def steady(frequency, stop, first=3.1e-9, step=1e-12):
    time = time_axis(stop, step)
    return make_wave(time, clipped(frequency * (time - first)))


def two_rates(f_first, f_second, first=3.1e-9, periods=10, step=1e-12):
    """Crossings every 1/f_first from first, then every 1/f_second after the tenth."""
    switch = first + periods / f_first
    stop = switch + (periods + 0.5) / f_second
    time = time_axis(stop, step)
    phase = np.where(time < switch, f_first * (time - first), periods + f_second * (time - switch))
    return make_wave(time, clipped(phase))


def write_wrdata(path, wave, names=measure.COLUMNS):
    columns = np.column_stack([wave[name] for name in names])
    lines = [" " + "".join(f"{name:<18}" for name in names)]
    lines += [" " + " ".join(f"{value: .10e}" for value in row) + " " for row in columns]
    path.write_text("\n".join(lines) + "\n")


# READING

def test_read_round_trip(tmp_path):
    wave = steady(1.5e9, 5e-9, step=5e-12)
    write_wrdata(tmp_path / "w.dat", wave)
    read = measure.read_wrdata(tmp_path / "w.dat")
    assert list(read) == list(measure.COLUMNS)
    for name in measure.COLUMNS:
        assert np.allclose(read[name], wave[name], rtol=1e-10, atol=0)


def test_read_extra_column_and_order(tmp_path):
    wave = steady(1.5e9, 1e-9, step=5e-12)
    wave["v(n0)"] = wave["v(out)"] * 0.5
    names = ("time", "i(vdd)", "v(n0)", "v(vdd)", "v(vc)", "v(out)")
    write_wrdata(tmp_path / "w.dat", wave, names)
    read = measure.read_wrdata(tmp_path / "w.dat")
    assert np.allclose(read["i(vdd)"], wave["i(vdd)"])
    assert np.allclose(read["v(out)"], wave["v(out)"])


def test_read_missing_file(tmp_path):
    with pytest.raises(InputError, match="cannot be read"):
        measure.read_wrdata(tmp_path / "absent.dat")


def test_read_empty_file(tmp_path):
    (tmp_path / "w.dat").write_text("")
    with pytest.raises(InputError, match="empty"):
        measure.read_wrdata(tmp_path / "w.dat")


def test_read_header_only(tmp_path):
    (tmp_path / "w.dat").write_text(" time v(out) v(vc) v(vdd) i(vdd)\n")
    with pytest.raises(InputError, match="0 rows"):
        measure.read_wrdata(tmp_path / "w.dat")


def test_read_missing_column(tmp_path):
    wave = steady(1.5e9, 1e-9, step=5e-12)
    write_wrdata(tmp_path / "w.dat", wave, ("time", "v(out)", "v(vc)", "v(vdd)"))
    with pytest.raises(InputError, match=r"no column i\(vdd\)"):
        measure.read_wrdata(tmp_path / "w.dat")


def test_read_without_names(tmp_path):
    wave = steady(1.5e9, 1e-9, step=5e-12)
    write_wrdata(tmp_path / "w.dat", wave)
    lines = (tmp_path / "w.dat").read_text().splitlines()
    (tmp_path / "w.dat").write_text("\n".join(lines[1:]) + "\n")
    with pytest.raises(InputError, match="no column time"):
        measure.read_wrdata(tmp_path / "w.dat")


def test_read_repeated_column(tmp_path):
    # wrdata without wr_singlescale repeats the time column
    wave = steady(1.5e9, 1e-9, step=5e-12)
    write_wrdata(tmp_path / "w.dat", wave, ("time", "v(out)", "time", "v(vc)", "v(vdd)", "i(vdd)"))
    with pytest.raises(InputError, match="repeated column names"):
        measure.read_wrdata(tmp_path / "w.dat")


def test_read_text_row(tmp_path):
    wave = steady(1.5e9, 1e-9, step=5e-12)
    write_wrdata(tmp_path / "w.dat", wave)
    lines = (tmp_path / "w.dat").read_text().splitlines()
    lines[40] = "Error: measure tp failed"
    (tmp_path / "w.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(InputError, match="line 41"):
        measure.read_wrdata(tmp_path / "w.dat")


def test_read_non_numeric_field(tmp_path):
    wave = steady(1.5e9, 1e-9, step=5e-12)
    write_wrdata(tmp_path / "w.dat", wave)
    lines = (tmp_path / "w.dat").read_text().splitlines()
    fields = lines[12].split()
    fields[3] = "1.2O0e+00"
    lines[12] = " ".join(fields)
    (tmp_path / "w.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(InputError, match="not a number"):
        measure.read_wrdata(tmp_path / "w.dat")


def test_read_short_row(tmp_path):
    wave = steady(1.5e9, 1e-9, step=5e-12)
    write_wrdata(tmp_path / "w.dat", wave)
    lines = (tmp_path / "w.dat").read_text().splitlines()
    lines[-1] = " ".join(lines[-1].split()[:3])
    (tmp_path / "w.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(InputError, match="3 fields, 5 expected"):
        measure.read_wrdata(tmp_path / "w.dat")


def test_read_nan(tmp_path):
    wave = steady(1.5e9, 1e-9, step=5e-12)
    wave["v(out)"][20] = np.nan
    write_wrdata(tmp_path / "w.dat", wave)
    with pytest.raises(InputError, match="not a finite number"):
        measure.read_wrdata(tmp_path / "w.dat")


def test_read_time_not_increasing(tmp_path):
    wave = steady(1.5e9, 1e-9, step=5e-12)
    wave["time"][30] = wave["time"][29]
    write_wrdata(tmp_path / "w.dat", wave)
    with pytest.raises(InputError, match="line 32: time does not increase"):
        measure.read_wrdata(tmp_path / "w.dat")


def test_read_row_count_limit(tmp_path):
    wave = steady(1.5e9, 1e-9, step=5e-12)
    for rows, fails in ((measure.MIN_ROWS, False), (measure.MIN_ROWS - 1, True)):
        short = {name: values[:rows] for name, values in wave.items()}
        write_wrdata(tmp_path / "w.dat", short)
        if fails:
            with pytest.raises(InputError, match="rows of data"):
                measure.read_wrdata(tmp_path / "w.dat")
        else:
            assert len(measure.read_wrdata(tmp_path / "w.dat")["time"]) == rows


# CROSSINGS

def test_crossings_at_whole_phase():
    wave = steady(1.5e9, 10e-9)
    crossings = measure.rising_crossings(wave["time"], wave["v(out)"], VDD / 2, 0.1 * VDD)
    expected = 3.1e-9 + np.arange(-4, 11) / 1.5e9
    assert len(crossings) == len(expected)
    assert np.allclose(crossings, expected, rtol=0, atol=1e-16)


def test_crossing_on_a_sample():
    time = np.arange(6.0)
    value = np.array([0.0, 0.3, 0.6, 1.2, 0.0, 1.2])
    assert list(measure.rising_crossings(time, value, 0.6, 0.12)) == [2.0, 4.5]


def test_hysteresis_limit():
    # a dip through VDD/2 re-arms the detector only if it reaches 0.48 V
    for bottom, count in ((0.4801, 1), (0.4799, 2)):
        time = np.arange(5.0)
        value = np.array([0.0, 1.2, bottom, 1.2, 1.2])
        assert len(measure.rising_crossings(time, value, 0.6, 0.12)) == count


# SETTLED WINDOW

def test_settled_frequency():
    wave = steady(1.5e9, 20e-9)
    window = measure.settled_window(wave["time"], wave["v(out)"], wave["v(vdd)"])
    assert window.frequency == pytest.approx(1.5e9, rel=1e-7)
    assert window.start == pytest.approx(3.1e-9, abs=1e-16)
    assert window.stop == pytest.approx(3.1e-9 + 20 / 1.5e9, abs=1e-16)


def test_twenty_periods_pass_nineteen_fail():
    wave = steady(1.5e9, 3.1e-9 + 20.5 / 1.5e9)
    window = measure.settled_window(wave["time"], wave["v(out)"], wave["v(vdd)"])
    assert window.periods == 20

    wave = steady(1.5e9, 3.1e-9 + 19.5 / 1.5e9)
    with pytest.raises(NoFigure, match="20 rising crossings after 3 ns, 21 needed"):
        measure.settled_window(wave["time"], wave["v(out)"], wave["v(vdd)"])


@pytest.mark.parametrize("ratio, settled", [
    (1.0019, True), (1.0021, False), (1 / 1.0019, True), (1 / 1.0021, False),
])
def test_window_agreement_limit(ratio, settled):
    wave = two_rates(1.5e9, 1.5e9 * ratio)
    args = (wave["time"], wave["v(out)"], wave["v(vdd)"])
    if settled:
        window = measure.settled_window(*args)
        assert window.frequency == pytest.approx(20 / (10 / 1.5e9 + 10 / (1.5e9 * ratio)), rel=1e-7)
    else:
        with pytest.raises(NoFigure, match="not settled"):
            measure.settled_window(*args)


def test_chirp_fails_then_settles():
    # bias loop settling with a 3 ns time constant, 10 % slow at the start
    time = time_axis(60e-9)
    tau = 3e-9
    phase = 1.5e9 * (time - 0.1 * tau * (1 - np.exp(-time / tau)))
    wave = make_wave(time, clipped(phase))
    with pytest.raises(NoFigure, match="not settled"):
        measure.settled_window(wave["time"], wave["v(out)"], wave["v(vdd)"])
    window = measure.settled_window(wave["time"], wave["v(out)"], wave["v(vdd)"], t_settle=40e-9)
    assert window.frequency == pytest.approx(1.5e9, rel=1e-5)


def test_stops_oscillating():
    time = time_axis(25e-9)
    phase = 1.5e9 * np.minimum(time, 8e-9) + 0.25
    wave = make_wave(time, clipped(phase))
    with pytest.raises(NoFigure, match="8 rising crossings after 3 ns, 21 needed"):
        measure.measure_point(wave)


def test_flat_output():
    time = time_axis(25e-9)
    wave = make_wave(time, np.full_like(time, VDD / 2 + 1e-3))
    with pytest.raises(NoFigure, match="0 rising crossings"):
        measure.measure_point(wave)


# FFT

def test_fft_on_whole_periods():
    wave = steady(1.5e9, 20e-9)
    start, stop = 3.1e-9, 3.1e-9 + 20 / 1.5e9
    assert measure.fft_frequency(wave["time"], wave["v(out)"], start, stop) == pytest.approx(1.5e9, rel=1e-6)


def test_fft_off_bin():
    wave = steady(1.5e9, 25e-9)
    start, stop = 3.0e-9, 3.0e-9 + 20.37 / 1.5e9
    assert measure.fft_frequency(wave["time"], wave["v(out)"], start, stop) == pytest.approx(1.5e9, rel=1e-3)


@pytest.mark.parametrize("ratio, agrees", [
    (1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False),
])
def test_fft_agreement_limit(ratio, agrees):
    if agrees:
        measure.check_agreement(1.5e9, 1.5e9 * ratio)
    else:
        with pytest.raises(NoFigure, match="FFT"):
            measure.check_agreement(1.5e9, 1.5e9 * ratio)


@pytest.mark.parametrize("ratio, agrees", [
    (1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False),
])
def test_point_fft_limit(monkeypatch, ratio, agrees):
    # the FFT result is scaled so that the point sits just inside or just past 1 %
    exact = measure.fft_frequency
    monkeypatch.setattr(measure, "fft_frequency", lambda *args: ratio * exact(*args))
    wave = steady(1.5e9, 20e-9)
    if agrees:
        point = measure.measure_point(wave)
        assert point.f_fft == pytest.approx(1.5e9 * ratio, rel=1e-6)
    else:
        with pytest.raises(NoFigure, match="FFT"):
            measure.measure_point(wave)


def test_second_harmonic_rejected():
    # one full pulse and one pulse below VDD/2 in every period, so the spectrum peaks at twice the crossing rate
    time = time_axis(25e-9)
    cycle = (1.5e9 * time) % 1

    def pulse(centre):
        distance = np.minimum(np.abs(cycle - centre), 1 - np.abs(cycle - centre))
        return np.where(distance < 0.2, 0.5 + 0.5 * np.cos(np.pi * distance / 0.2), 0)

    wave = make_wave(time, VDD * pulse(0.25) + 0.55 * pulse(0.75))
    window = measure.settled_window(wave["time"], wave["v(out)"], wave["v(vdd)"])
    assert window.frequency == pytest.approx(1.5e9, rel=1e-6)
    with pytest.raises(NoFigure, match="FFT 3 GHz and zero crossing 1.5 GHz"):
        measure.measure_point(wave)


# CURRENT

def test_window_mean_of_ramp():
    time = np.array([0.0, 1.0, 2.5, 4.0, 5.0])
    value = 2.0 * time
    assert measure.window_mean(time, value, 0.7, 4.6) == pytest.approx(0.7 + 4.6)


def test_window_mean_of_step():
    time = np.array([0.0, 1.0, 1.0 + 1e-9, 3.0])
    value = np.array([0.0, 0.0, 1.0, 1.0])
    assert measure.window_mean(time, value, 0.5, 2.5) == pytest.approx(0.75, rel=1e-6)


def test_core_current_over_whole_periods():
    # ripple at the oscillation frequency averages out only over whole periods
    wave = steady(1.5e9, 20e-9)
    wave["i(vdd)"] = -(2.5e-4 + 1.0e-4 * np.sin(2 * np.pi * 1.5e9 * wave["time"] + 0.4))
    point = measure.measure_point(wave)
    assert point.i_core_ma == pytest.approx(0.25, rel=1e-5)


def test_core_current_sense():
    wave = steady(1.5e9, 20e-9)
    wave["i(vdd)"] = np.full_like(wave["time"], 3e-4)
    assert measure.measure_point(wave).i_core_ma == pytest.approx(-0.3)


# LINEARITY

def test_linearity_hand_calculation():
    # middle 80 % of 0.10 V to 0.30 V is 0.12 V to 0.28 V, so the fit uses 0.12, 0.20 and 0.28 V only
    # mean 0.20 V and 1.5333 GHz, slope (0.08 * 1.0) / (2 * 0.08**2) = 6.25 GHz/V
    # line 1.0333, 1.5333, 2.0333 GHz, worst |1.6 - 1.5333| / 1.5333 = 1 / 23 = 4.3478 %
    vc = [0.10, 0.12, 0.20, 0.28, 0.30]
    freq = [0.2, 1.0, 1.6, 2.0, 9.0]
    assert measure.linearity_error_pct(vc, freq) == pytest.approx(100 / 23, rel=1e-9)


def test_linearity_outer_points_may_be_missing():
    vc = [0.10, 0.12, 0.20, 0.28, 0.30]
    freq = [None, 1.0, 1.6, 2.0, float("nan")]
    assert measure.linearity_error_pct(vc, freq) == pytest.approx(100 / 23, rel=1e-9)


@pytest.mark.parametrize("shape, expected", [
    # residuals orthogonal to 1 and vc, so the fitted line is the base line 1.4 to 1.6 GHz
    ([2.5, -2, -2, 0, 1.5], 2.5 / 1.40),
    ([1.5, 0, -2, -2, 2.5], 2.5 / 1.60),
])
def test_linearity_worst_at_either_end(shape, expected):
    vc = [0.10, 0.15, 0.20, 0.25, 0.30, 0.35, 0.40]
    line = [1.40, 1.45, 1.50, 1.55, 1.60]
    freq = [0.5] + [base + 0.01 * r for base, r in zip(line, shape)] + [3.0]
    assert measure.linearity_error_pct(vc, freq) == pytest.approx(expected, rel=1e-9)


def test_linearity_range_edge():
    # a bad point 0.1 % of the span outside the middle range is left out, one on its edge is not
    vc = [0.10, 0.15, 0.20, 0.25, 0.30, 0.35, 0.40]
    freq = [None, 1.40, 1.45, 1.50, 1.55, 1.60, None]
    assert measure.linearity_error_pct(vc + [0.1297], freq + [5.0]) == pytest.approx(0, abs=1e-9)
    assert measure.linearity_error_pct(vc + [0.13], freq + [1.425 * 1.05]) > 1


def test_linearity_missing_inside_point():
    vc = [0.10, 0.15, 0.20, 0.25, 0.30, 0.35, 0.40]
    freq = [1.3, 1.40, 1.45, None, 1.55, 1.60, 1.7]
    with pytest.raises(NoFigure, match="no frequency at 0.25 V"):
        measure.linearity_error_pct(vc, freq)


def test_linearity_too_few_points():
    with pytest.raises(NoFigure, match="2 points inside"):
        measure.linearity_error_pct([0.0, 0.3, 0.6, 1.0], [1.0, 1.3, 1.6, 2.0])


def test_linearity_garbled():
    with pytest.raises(NoFigure):
        measure.linearity_error_pct([0.1, 0.2, 0.3], [1.0, 1.1])
    with pytest.raises(NoFigure):
        measure.linearity_error_pct([0.1, None, 0.3], [1.0, 1.1, 1.2])
    with pytest.raises(NoFigure):
        measure.linearity_error_pct([0.2, 0.2, 0.2], [1.0, 1.1, 1.2])


# CURRENT AT THE REFERENCE FREQUENCY

def test_bracket_rising():
    # 0.2 + (0.3 - 0.2) * (1.47 - 1.4) / (1.6 - 1.4) = 0.235 mA
    bracket = measure.interpolate_at_frequency([0.1, 0.2, 0.3, 0.4], [1.0, 1.4, 1.6, 2.0], [0.1, 0.2, 0.3, 0.4], 1.47)
    assert bracket.value == pytest.approx(0.235)
    assert (bracket.lower, bracket.upper, bracket.pairs) == (1, 2, 1)


def test_bracket_points_in_reversed_order():
    bracket = measure.interpolate_at_frequency([0.4, 0.3, 0.2, 0.1], [2.0, 1.6, 1.4, 1.0], [0.4, 0.3, 0.2, 0.1], 1.47)
    assert bracket.value == pytest.approx(0.235)
    assert (bracket.lower, bracket.upper) == (2, 1)


def test_bracket_falling_frequency():
    # 0.3 + (0.2 - 0.3) * (1.47 - 1.6) / (1.4 - 1.6) = 0.235 mA
    bracket = measure.interpolate_at_frequency([0.1, 0.2, 0.3, 0.4], [2.0, 1.6, 1.4, 1.0], [0.4, 0.3, 0.2, 0.1], 1.47)
    assert bracket.value == pytest.approx(0.235)
    assert (bracket.lower, bracket.upper) == (1, 2)


@pytest.mark.parametrize("order", [[0, 1, 2, 3, 4], [4, 3, 2, 1, 0]])
def test_bracket_not_monotonic_takes_lowest_control_voltage(order):
    vc = np.array([0.1, 0.2, 0.3, 0.4, 0.5])
    freq = np.array([1.0, 1.6, 1.2, 1.8, 2.0])
    current = np.array([0.1, 0.2, 0.3, 0.4, 0.5])
    bracket = measure.interpolate_at_frequency(vc[order], freq[order], current[order], 1.47)
    # 0.1 + (0.2 - 0.1) * (1.47 - 1.0) / (1.6 - 1.0) = 0.178333 mA, not the pair at 0.2 V and 0.3 V
    assert bracket.value == pytest.approx(0.1 + 0.1 * 0.47 / 0.6)
    assert bracket.pairs == 3
    assert sorted(vc[order][[bracket.lower, bracket.upper]]) == [0.1, 0.2]


def test_bracket_on_a_point():
    bracket = measure.interpolate_at_frequency([0.1, 0.2, 0.3], [1.0, 1.47, 2.0], [0.1, 0.25, 0.4], 1.47)
    assert bracket.value == pytest.approx(0.25)
    assert bracket.pairs == 1


def test_bracket_just_outside():
    vc, current = [0.1, 0.2, 0.3], [0.1, 0.2, 0.3]
    assert measure.interpolate_at_frequency(vc, [1.0, 1.2, 1.4701], current, 1.47).value == pytest.approx(
        0.2 + 0.1 * 0.27 / 0.2701)
    with pytest.raises(NoFigure, match="no two neighbouring points bracket 1.47"):
        measure.interpolate_at_frequency(vc, [1.0, 1.2, 1.4699], current, 1.47)
    with pytest.raises(NoFigure, match="bracket"):
        measure.interpolate_at_frequency(vc, [1.4701, 1.6, 2.0], current, 1.47)


def test_bracket_gap():
    with pytest.raises(NoFigure, match="1 points without a frequency"):
        measure.interpolate_at_frequency([0.1, 0.2, 0.3], [1.0, None, 2.0], [0.1, None, 0.3], 1.47)


# SIMULATED RING

@pytest.fixture(scope="module")
def ring3(tmp_path_factory):
    run = tmp_path_factory.mktemp("ring3")
    shutil.copy(kit.spiceinit(), run / ".spiceinit")
    shutil.copy(CASES / "ring3.sp", run / "ring3.sp")
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit.kit_root().parent))
    result = subprocess.run(["ngspice", "-b", "ring3.sp"], cwd=run, env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return measure.read_wrdata(run / "ring3.dat")


def test_duty_against_the_mean_of_out_on_ring(ring3):
    # OUT swings rail to rail, so its mean over whole periods is the duty cycle but for the edges'
    # asymmetry (about 2 points here); the complement would miss by about 9
    time, out, vdd = ring3["time"], ring3["v(out)"], ring3["v(vdd)"]
    crossings = measure.rising_crossings(time, out, 0.6, measure.HYSTERESIS * 1.2)
    crossings = crossings[crossings >= 3e-9]
    duty = measure.duty_cycle_pct(time, out, vdd, crossings[0], crossings[20])
    mean = 100 * measure.window_mean(time, out, crossings[0], crossings[20]) / 1.2
    assert duty == pytest.approx(mean, abs=3.0)
    assert abs(duty - 50) > 2


def test_fft_against_zero_crossing_on_ring(ring3):
    wave = ring3
    point = measure.measure_point(wave)
    assert point.f_fft == pytest.approx(point.f_zc, rel=0.01)

    # second estimate over a window that is not a whole number of periods
    f_fft = measure.fft_frequency(wave["time"], wave["v(out)"], 3e-9, wave["time"][-1])
    assert f_fft == pytest.approx(point.f_zc, rel=0.01)


# BIAS SETTLING

def settling_wave(f_ghz=1.5, tau=2.1e-9, kick=50e-3, ring_after=0.0):
    time = np.arange(0, 40e-9, 2e-12)
    out = 0.6 + 0.6 * np.clip(4 * np.sin(2 * np.pi * f_ghz * 1e9 * (time - 0.1e-9)), -1, 1)
    tracked = 0.3 + kick * np.exp(-time / tau)
    if ring_after:
        tracked += 0.5e-3 * np.sin(2 * np.pi * time / 4e-9) * (time > ring_after)
    return time, out, np.full_like(time, 1.2), tracked


def test_settling_takes_five_time_constants():
    time, out, vdd, tracked = settling_wave()
    crossings = measure.rising_crossings(time, out, 0.6, 0.12)
    period = 1 / 1.5e9
    # per-period means fall by exp(-T/tau) each period, so they stay above exp(-5) of
    # the first while k < 5 tau / T = 15.75: periods 0 to 15 are off, and the bias is
    # settled at the start of period 16, 10.67 ns after the first crossing
    settle = measure.settling_time(time, out, vdd, tracked, 30e-9, 38e-9)
    assert settle == pytest.approx(crossings[0] + 16 * period, abs=0.05 * period)


def test_settling_just_either_side_of_the_threshold():
    time, out, vdd, tracked = settling_wave()
    crossings = measure.rising_crossings(time, out, 0.6, 0.12)
    period = crossings[1] - crossings[0]
    at = crossings[0] + 15 * period
    # factors just above and below exp(-14 T / tau) move the end by one period
    ratio = np.exp(-period / 2.1e-9)
    loose = measure.settling_time(time, out, vdd, tracked, 30e-9, 38e-9, factor=ratio ** 14 * 1.001)
    tight = measure.settling_time(time, out, vdd, tracked, 30e-9, 38e-9, factor=ratio ** 14 * 0.999)
    assert loose == pytest.approx(at - period, abs=0.05 * period)
    assert tight == pytest.approx(at, abs=0.05 * period)


def test_settling_floor_for_a_tiny_kick():
    time, out, vdd, tracked = settling_wave(kick=1e-5)
    crossings = measure.rising_crossings(time, out, 0.6, 0.12)
    assert measure.settling_time(time, out, vdd, tracked, 30e-9, 38e-9) == pytest.approx(crossings[0])


def test_settling_sees_late_ringing():
    time, out, vdd, tracked = settling_wave(ring_after=20e-9)
    assert measure.settling_time(time, out, vdd, tracked, 30e-9, 38e-9) > 20e-9


def test_settling_needs_a_running_ring():
    time, out, vdd, tracked = settling_wave()
    with pytest.raises(NoFigure, match="too few"):
        measure.settling_time(time, np.full_like(time, 1.2), vdd, tracked, 30e-9, 38e-9)


# START-UP TIME

def start_wave(full_from, stop=130e-9, weak=(), step=5e-12, delay=0.0):
    """Supply ramped to VDD in 100 ns; OUT at 1 GHz, full swing from full_from and small before it."""
    time = np.arange(0, stop, step)
    vdd = VDD * np.clip(time / 100e-9, 0, 1)
    amplitude = np.where(time >= full_from, 1.0, 0.1)
    for start, end in weak:
        amplitude[(time >= start) & (time < end)] = 0.1
    out = VDD / 2 + VDD / 2 * np.clip(4 * amplitude * np.sin(2 * np.pi * 1e9 * (time - delay)), -1, 1)
    return time, out, vdd


def test_startup_time_counts_ten_full_periods_from_90_percent():
    time, out, vdd = start_wave(95.5e-9)
    assert measure.startup_time(time, out, vdd) == pytest.approx(16e-9, abs=5e-12)


def test_startup_time_just_short_of_ten_periods_gives_no_figure():
    time, out, vdd = start_wave(95.5e-9, stop=105.9e-9)
    with pytest.raises(NoFigure, match="9 full-swing periods"):
        measure.startup_time(time, out, vdd)


def test_a_small_period_starts_the_count_again():
    time, out, vdd = start_wave(95.5e-9, weak=[(100.5e-9, 101e-9)])
    assert measure.startup_time(time, out, vdd) == pytest.approx(21e-9, abs=5e-12)


def test_an_output_that_stays_above_a_quarter_of_the_supply_never_starts():
    # design review case 81: OUT running from 25 % to 100 % of VDD is no full-swing period
    time, out, vdd = start_wave(20e-9)
    high = np.clip(out, 0.25 * VDD, None)
    with pytest.raises(NoFigure, match="0 full-swing periods"):
        measure.startup_time(time, high, vdd)
    assert measure.startup_time(time, np.clip(out, 0.09 * VDD, None), vdd) == pytest.approx(10e-9, abs=5e-12)


def test_a_ring_running_before_the_ramp_ends_counts_from_90_percent():
    time, out, vdd = start_wave(20e-9, delay=0.25e-9)
    assert measure.startup_time(time, out, vdd) == pytest.approx(10.25e-9, abs=5e-12)


def test_a_supply_that_never_rises_gives_no_figure():
    time, out, vdd = start_wave(95.5e-9)
    with pytest.raises(NoFigure):
        measure.startup_time(time, out, np.zeros_like(vdd))
    with pytest.raises(NoFigure, match="never rises"):
        measure.startup_time(time, out, np.full_like(vdd, VDD))


def write_start(path, full_from, node=0.6, columns="time v(out) v(vdd) v(xdut.n0) v(xdut.n1) v(xdut.n2)"):
    time, out, vdd = start_wave(full_from, step=20e-12)
    rows = np.column_stack([time, out, vdd] + [out * node / 0.6] * 3)
    np.savetxt(path, rows, header=columns, comments="")
    return path


def test_start_time_of_a_run(tmp_path):
    assert measure.start_time_ns(write_start(tmp_path / "start_00.dat", 95.5e-9)) == pytest.approx(16, abs=0.05)
    with pytest.raises(NoFigure, match="full-swing periods"):
        measure.start_time_ns(write_start(tmp_path / "start_02.dat", 200e-9))


def test_start_time_refuses_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(InputError):
        measure.start_time_ns(tmp_path / "start_00.dat")
    (tmp_path / "start_01.dat").write_text("time v(out)\n1 2\n")
    with pytest.raises(InputError):
        measure.start_time_ns(tmp_path / "start_01.dat")
    with pytest.raises(InputError, match="no column v\\(vdd\\)"):
        measure.start_time_ns(write_start(tmp_path / "start_02.dat", 95.5e-9, columns="time v(out) v(vcc) a b c"))


@pytest.mark.parametrize("node, floating", [(0.6, False), (0.2, True), (1.1, True)])
def test_a_noise_node_off_the_ring_is_refused(tmp_path, node, floating):
    path = write_start(tmp_path / "start_00.dat", 95.5e-9, node)
    if floating:
        with pytest.raises(InputError, match="not a ring node"):
            measure.start_time_ns(path)
    else:
        assert measure.start_time_ns(path) == pytest.approx(16, abs=0.05)


@pytest.mark.parametrize("name, point", [("start_00.dat", (None, 0)), ("start_02.dat", (None, 2)),
                                         ("start_b1_01.dat", (1, 1)), ("start_b0_00.dat", (0, 0))])
def test_start_wave_names(name, point):
    assert measure.start_point(name) == point


@pytest.mark.parametrize("name", ["start_03.dat", "start_1.dat", "start_b1_2.dat", "tune_00.dat", "start_bx_00.dat"])
def test_start_wave_name_that_is_no_point_fails(name):
    with pytest.raises(InputError):
        measure.start_point(name)


def test_start_figures_name_each_control_voltage():
    figures, reasons = measure.start_figures({(None, 0): 16.0, (None, 1): 14.0, (None, 2): "no start by 250 ns"})
    assert figures == [("t_osc_ns", 16.0), ("t_osc_mid_ns", 14.0)]
    assert reasons == ["t_osc_hi_ns: no start by 250 ns"]


@pytest.mark.parametrize("slow", [0, 1])
def test_start_rows_take_the_slower_band_in_either_order(slow):
    times = {(0, 1): 8.0, (0, 2): 6.0, (1, 1): 4.0, (1, 2): 11.0}
    if slow:
        times = {(1 - band, index): value for (band, index), value in times.items()}
    figures, reasons = measure.start_figures(times, bands=2)
    values = dict(figures)
    assert not reasons
    assert (values["t_osc_mid_ns"], values["t_osc_hi_ns"]) == (8.0, 11.0)
    assert values[f"b{slow}_t_osc_mid_ns"] == 8.0 and values[f"b{1 - slow}_t_osc_hi_ns"] == 11.0
    assert list(values) == ["b0_t_osc_mid_ns", "b0_t_osc_hi_ns", "b1_t_osc_mid_ns", "b1_t_osc_hi_ns",
                            "t_osc_mid_ns", "t_osc_hi_ns"]


def test_a_band_without_a_start_leaves_no_row():
    figures, reasons = measure.start_figures({(0, 0): 16.0, (1, 0): "9 full-swing periods in a row"}, bands=2)
    assert figures == [("b0_t_osc_ns", 16.0)]
    assert reasons == ["b1_t_osc_ns: 9 full-swing periods in a row", "t_osc_ns: band 1 has no figure"]


@pytest.mark.parametrize("times, bands", [({(0, 0): 1.0, (1, 1): 2.0}, 2), ({(0, 0): 1.0}, 2), ({(2, 0): 1.0}, 2),
                                          ({(0, 0): 1.0}, 1), ({(None, 3): 1.0}, 1)])
def test_start_points_that_do_not_fit_the_bands_fail(times, bands):
    with pytest.raises(InputError):
        measure.start_figures(times, bands)
