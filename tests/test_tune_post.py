import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from abode import measure  # noqa: E402
from abode.design import load  # noqa: E402
from support import write_point  # noqa: E402

VDD = 1.2
VC = [0.12 + 0.03 * k for k in range(11)]
F_GHZ = [0.9 + 0.13 * k + (0.02 if k == 6 else 0) for k in range(11)]
I_MA = [0.15 + 0.045 * k for k in range(11)]
VR_ERR_MV = [0.5, 1.0, -3.0, 0.2, 0.0, -0.4, 1.5, 2.0, 2.5, -1.0, 0.3]
FIGURE = re.compile(r"^(\w+) = (-?[0-9.]+(e[-+]?\d+)?)$")


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("bench")
    for k in range(11):
        write_point(folder / f"tune_{k:02d}.dat", VC[k], F_GHZ[k], I_MA[k], vr_err_mv=VR_ERR_MV[k])
    return folder


@pytest.fixture
def run_folder(bench, tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(bench, folder)
    return folder


def run_post(folder, *options):
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    if folder is not None:
        env["SIGNOFF_DIR"] = str(folder)
    result = subprocess.run([sys.executable, "benches/tune_post.py", *options], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        assert match, f"unparsed line {line!r}"
        figures[match.group(1)] = float(match.group(2))
    return result, figures


def point_names(k):
    return [f"vc_{k:02d}", f"f_zc_ghz_{k:02d}", f"f_fft_ghz_{k:02d}", f"i_core_ma_{k:02d}", f"vr_err_mv_{k:02d}",
            f"vbp_v_{k:02d}", f"t_settle_ns_{k:02d}"]


ALL_NAMES = [name for k in range(11) for name in point_names(k)] + [
    "f_low_ghz", "f_high_ghz", "lin_err_pct", "i_core_ma", "window_drift_pct", "vr_err_mv", "t_settle_ns",
    "settle_margin_ns"]


# NORMAL RUN

def test_every_figure(run_folder):
    result, figures = run_post(run_folder)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    assert list(figures) == ALL_NAMES

    for k in range(11):
        assert figures[f"vc_{k:02d}"] == pytest.approx(VC[k], rel=1e-5)
        assert figures[f"f_zc_ghz_{k:02d}"] == pytest.approx(F_GHZ[k], rel=1e-5)
        # resampling 8 ps steps moves the FFT peak by up to about 5e-5
        assert figures[f"f_fft_ghz_{k:02d}"] == pytest.approx(F_GHZ[k], rel=1e-4)
        assert figures[f"i_core_ma_{k:02d}"] == pytest.approx(I_MA[k], rel=1e-5)
    assert figures["f_low_ghz"] == pytest.approx(0.9, rel=1e-5)
    assert figures["f_high_ghz"] == pytest.approx(2.2, rel=1e-5)
    assert figures["lin_err_pct"] == pytest.approx(measure.linearity_error_pct(VC, F_GHZ), rel=1e-4)
    # 1.47 GHz lies between 1.42 GHz (point 04) and 1.55 GHz (point 05)
    assert figures["i_core_ma"] == pytest.approx(0.33 + 0.045 * 0.05 / 0.13, rel=1e-5)


def test_reversed_sweep(run_folder):
    # VC_HI written first, so the ends are found by control voltage
    for k in range(11):
        write_point(run_folder / f"tune_{k:02d}.dat", VC[10 - k], F_GHZ[10 - k], I_MA[10 - k])
    result, figures = run_post(run_folder)
    assert result.returncode == 0, result.stderr
    assert figures["f_low_ghz"] == pytest.approx(0.9, rel=1e-5)
    assert figures["f_high_ghz"] == pytest.approx(2.2, rel=1e-5)
    assert figures["vc_00"] == pytest.approx(0.42, rel=1e-5)
    assert figures["i_core_ma"] == pytest.approx(0.33 + 0.045 * 0.05 / 0.13, rel=1e-5)


# POINTS WITHOUT A FIGURE

@pytest.mark.parametrize("stopped, lost", [
    (0, ["f_low_ghz"]),
    (7, ["lin_err_pct"]),
    (10, ["f_high_ghz"]),
    (4, ["lin_err_pct", "i_core_ma"]),
])
def test_stopped_point(run_folder, stopped, lost):
    write_point(run_folder / f"tune_{stopped:02d}.dat", VC[stopped], 0, 0, running=False)
    result, figures = run_post(run_folder)
    assert result.returncode == 0, result.stderr
    expected = [name for name in ALL_NAMES if name not in point_names(stopped) + lost]
    assert list(figures) == expected
    assert f"point {stopped:02d}: 0 rising crossings after 3 ns, 21 needed" in result.stderr.splitlines()
    for name in lost:
        assert f"{name}: " in result.stderr


def test_not_monotonic(run_folder):
    # 1.55 GHz at point 05 and 1.40 GHz at point 06, so three neighbouring pairs bracket 1.47 GHz
    write_point(run_folder / "tune_06.dat", VC[6], 1.40, I_MA[6])
    result, figures = run_post(run_folder)
    assert result.returncode == 0, result.stderr
    assert figures["i_core_ma"] == pytest.approx(0.33 + 0.045 * 0.05 / 0.13, rel=1e-5)
    assert "3 pairs bracket 1.47 GHz, points 04 and 05" in result.stderr


def test_reference_above_range(run_folder):
    result, figures = run_post(run_folder, "--f-ref-ghz", "2.21")
    assert result.returncode == 0, result.stderr
    assert "i_core_ma" not in figures
    assert "i_core_ma: no two neighbouring points bracket 2.21 GHz" in result.stderr


def test_fewer_periods_after_later_settling(run_folder):
    # 28 ns of record at 0.9 GHz holds 21 crossings after 3 ns but not after 6 ns
    result, figures = run_post(run_folder, "--settle-ns", "6")
    assert "f_low_ghz" not in figures
    assert "point 00: 20 rising crossings after 6 ns, 21 needed" in result.stderr
    result, figures = run_post(run_folder, "--settle-ns", "6", "--periods", "9")
    assert figures["f_low_ghz"] == pytest.approx(0.9, rel=1e-5)


# BAD INPUT

def replace_line(path, number, text):
    lines = path.read_text().splitlines()
    lines[number] = text
    path.write_text("\n".join(lines) + "\n")


def test_text_row(run_folder):
    replace_line(run_folder / "tune_04.dat", 100, "Error: timestep too small")
    result, figures = run_post(run_folder)
    assert result.returncode == 2
    assert "tune_04.dat line 101" in result.stderr
    assert figures == {}


def test_empty_file(run_folder):
    (run_folder / "tune_09.dat").write_text("")
    result, _ = run_post(run_folder)
    assert result.returncode == 2
    assert "tune_09.dat: empty" in result.stderr


def test_missing_column(run_folder):
    path = run_folder / "tune_02.dat"
    replace_line(path, 0, path.read_text().splitlines()[0].replace("i(vdd)", "i(vddo)"))
    result, _ = run_post(run_folder)
    assert result.returncode == 2
    assert "no column i(vdd)" in result.stderr


def test_missing_file(run_folder):
    (run_folder / "tune_07.dat").unlink()
    result, figures = run_post(run_folder)
    assert result.returncode == 2
    assert "missing tune_07.dat" in result.stderr
    assert figures == {}


def test_unexpected_file(run_folder):
    shutil.copy(run_folder / "tune_10.dat", run_folder / "tune_11.dat")
    result, _ = run_post(run_folder)
    assert result.returncode == 2
    assert "unexpected tune_11.dat" in result.stderr


def test_shared_control_voltage(run_folder):
    write_point(run_folder / "tune_03.dat", VC[2], F_GHZ[3], I_MA[3])
    result, _ = run_post(run_folder)
    assert result.returncode == 2
    assert "points 02 and 03 share the control voltage" in result.stderr


def test_no_files(tmp_path):
    result, _ = run_post(tmp_path)
    assert result.returncode == 2
    assert "no tune_NN.dat files" in result.stderr


def test_no_run_folder():
    result, _ = run_post(None)
    assert result.returncode == 2
    assert "SIGNOFF_DIR" in result.stderr


# SETTINGS FROM THE DESIGN FILE

def test_design_file_sets_the_settling_time(run_folder):
    result, figures = run_post(run_folder, "--design", "designs/ringvco_starved.toml")
    assert result.returncode == 0, result.stderr
    settle = load(ROOT / "designs" / "ringvco_starved.toml").tune.settle_ns
    # 28 ns of synthetic waveform: the design's settling leaves room for 20 periods only at the top
    assert "f_low_ghz" not in figures
    assert figures["f_high_ghz"] == pytest.approx(F_GHZ[10], rel=1e-5)
    assert "point 00" in result.stderr and f"after {settle:g} ns" in result.stderr


def test_missing_design_file_exits_2(run_folder, tmp_path):
    result, figures = run_post(run_folder, "--design", str(tmp_path / "none.toml"))
    assert result.returncode == 2
    assert figures == {}
    assert "does not exist" in result.stderr


# SETTLING AND TRACKING FIGURES

def spread_pct(path):
    wave = measure.read_wrdata(path)
    first, second, _ = measure.window_pair(wave["time"], wave["v(out)"], wave["v(vdd)"], 3e-9, 10)
    return 100 * measure.window_spread(first, second)


def test_tracking_and_drift_on_clean_points(run_folder):
    result, figures = run_post(run_folder)
    assert figures["vr_err_mv"] == pytest.approx(-3.0, abs=1e-6)
    assert figures["vr_err_mv_08"] == pytest.approx(2.5, abs=1e-6)
    assert figures["vbp_v_03"] == pytest.approx(0.9 - VC[3], abs=1e-6)
    assert 0 <= figures["window_drift_pct"] < 0.01


@pytest.mark.parametrize("larger", [2, 8])
def test_tracking_takes_the_largest_magnitude(run_folder, larger):
    # -3.0 mV stands at point 02; a +3.5 mV error placed before or after it must win
    write_point(run_folder / f"tune_{larger:02d}.dat", VC[larger], F_GHZ[larger], I_MA[larger], vr_err_mv=3.5)
    result, figures = run_post(run_folder)
    assert result.returncode == 0, result.stderr
    assert figures["vr_err_mv"] == pytest.approx(3.5, abs=1e-6)


def test_no_tracking_column(run_folder):
    for k in range(11):
        write_point(run_folder / f"tune_{k:02d}.dat", VC[k], F_GHZ[k], I_MA[k])
    result, figures = run_post(run_folder)
    assert result.returncode == 0, result.stderr
    assert "vr_err_mv" not in figures
    assert "vr_err_mv: no point with a frequency has a v(xdut.vr) column" in result.stderr
    assert "t_settle_ns: no point with a frequency has a v(xdut.vr) column" in result.stderr
    assert "t_settle_ns" not in figures and "settle_margin_ns" not in figures


@pytest.mark.parametrize("first, second", [(2, 8), (8, 2)])
def test_drift_is_the_worst_point(run_folder, first, second):
    write_point(run_folder / f"tune_{first:02d}.dat", VC[first], F_GHZ[first], I_MA[first], vr_err_mv=0.0,
                step_at_ns=9.0, step=0.0005)
    write_point(run_folder / f"tune_{second:02d}.dat", VC[second], F_GHZ[second], I_MA[second], vr_err_mv=0.0,
                step_at_ns=9.0, step=0.0012)
    result, figures = run_post(run_folder)
    assert result.returncode == 0, result.stderr
    worst = spread_pct(run_folder / f"tune_{second:02d}.dat")
    assert spread_pct(run_folder / f"tune_{first:02d}.dat") < worst < 0.2
    assert figures["window_drift_pct"] == pytest.approx(worst, rel=1e-5)
    assert f"f_zc_ghz_{second:02d}" in figures


def test_unsettled_point_still_sets_the_drift(run_folder):
    write_point(run_folder / "tune_05.dat", VC[5], F_GHZ[5], I_MA[5], vr_err_mv=0.0, step_at_ns=9.0, step=0.004)
    result, figures = run_post(run_folder)
    assert result.returncode == 0, result.stderr
    assert "f_zc_ghz_05" not in figures
    assert figures["window_drift_pct"] == pytest.approx(spread_pct(run_folder / "tune_05.dat"), rel=1e-5)
    assert figures["window_drift_pct"] > 0.2
    assert "point 05: not settled" in result.stderr


@pytest.mark.parametrize("slow", [1, 9])
def test_settling_is_the_slowest_point(run_folder, slow):
    # a 20 mV kick decaying over 2 ns settles later than a 2 mV one, which settles later than none
    write_point(run_folder / "tune_05.dat", VC[5], F_GHZ[5], I_MA[5], vr_err_mv=0.0, kick_mv=2.0)
    write_point(run_folder / f"tune_{slow:02d}.dat", VC[slow], F_GHZ[slow], I_MA[slow], vr_err_mv=0.0, kick_mv=20.0)
    result, figures = run_post(run_folder)
    assert result.returncode == 0, result.stderr
    assert figures["t_settle_ns"] == figures[f"t_settle_ns_{slow:02d}"]
    # the windows start at the default 3 ns, which the slow kick overruns
    assert figures["settle_margin_ns"] == pytest.approx(3 - figures["t_settle_ns"], abs=1e-4)
    assert figures["settle_margin_ns"] < 0
    assert figures[f"t_settle_ns_{slow:02d}"] > figures["t_settle_ns_05"] > figures["t_settle_ns_03"]


# TWO BANDS

F1_GHZ = [1.3 + 0.2 * k for k in range(11)]
I1_MA = [0.1 + 0.04 * k for k in range(11)]


def write_band_point(path, vc, f_ghz, i_ma, band, duty=0.5, running=True, vr_err_mv=0.0, level=None, kick_mv=0.0,
                     columns=None):
    """A tune point of a two-band bench: OUT high for duty of each period, BAND at level times VDD."""
    index = np.arange(3501)
    time = index * 8e-12 + 2.4e-12 * np.sin(index)
    if running:
        # high while sin(2 pi phase) > -offset, which is duty of the period
        offset = np.sin(np.pi * (duty - 0.5))
        out = VDD / 2 + VDD / 2 * np.clip(4 * (np.sin(2 * np.pi * f_ghz * 1e9 * (time - 3.1e-9)) + offset), -1, 1)
    else:
        out = np.full_like(time, VDD)
    level = band if level is None else level
    waves = {"time": time, "v(out)": out, "v(vc)": np.full_like(time, vc), "v(vdd)": np.full_like(time, VDD),
             "i(vdd)": np.full_like(time, -i_ma * 1e-3),
             "v(xdut.vr)": vc + vr_err_mv * 1e-3 + kick_mv * 1e-3 * np.exp(-time / 2e-9),
             "v(xdut.vbp)": np.full_like(time, 0.9 - vc), "v(xdut.vring)": np.full_like(time, 0.8),
             "v(band)": np.full_like(time, level * VDD)}
    names = columns or list(waves)
    header = " " + "".join(f"{name:<18}" for name in names)
    np.savetxt(path, np.column_stack([waves[name] for name in names]), fmt="% .10e", header=header, comments="")


def two_bands(folder, f0=None, f1=None, i0=None, i1=None):
    folder.mkdir(exist_ok=True)
    for k in range(11):
        write_band_point(folder / f"tune_b0_{k:02d}.dat", VC[k], (f0 or F_GHZ)[k], (i0 or I_MA)[k], 0,
                         vr_err_mv=VR_ERR_MV[k])
        write_band_point(folder / f"tune_b1_{k:02d}.dat", VC[k], (f1 or F1_GHZ)[k], (i1 or I1_MA)[k], 1)
    return folder


@pytest.fixture(scope="module")
def bands_bench(tmp_path_factory):
    return two_bands(tmp_path_factory.mktemp("bands"))


@pytest.fixture
def bands_folder(bands_bench, tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(bands_bench, folder)
    return folder


def run_bands(folder, *options):
    return run_post(folder, "--bands", "2", *options)


def band_point_names(band, k):
    return [f"b{band}_{name}" for name in point_names(k)] + [f"b{band}_duty_pct_{k:02d}"]


def band_names(band):
    return [name for k in range(11) for name in band_point_names(band, k)] + [
        f"b{band}_{name}" for name in ("f_low_ghz", "f_high_ghz", "lin_err_pct", "i_core_ma", "vc_lock_v",
                                       "window_drift_pct", "vr_err_mv", "t_settle_ns", "settle_margin_ns")]


ROW_NAMES = ["f_low_ghz", "f_high_ghz", "lin_err_pct", "window_drift_pct", "vr_err_mv", "t_settle_ns",
             "settle_margin_ns", "i_core_ma", "lock_band", "lock_vc_v", "lock_margin_mv", "overlap_pct",
             "duty_err_pct", "duty_min_pct", "duty_max_pct"]


def test_two_bands_print_every_band_and_the_rows_over_them(bands_folder):
    result, figures = run_bands(bands_folder)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    assert list(figures) == band_names(0) + band_names(1) + ROW_NAMES
    assert figures["b1_f_zc_ghz_04"] == pytest.approx(F1_GHZ[4], rel=1e-5)
    assert figures["f_low_ghz"] == pytest.approx(0.9, rel=1e-5)
    assert figures["f_high_ghz"] == pytest.approx(3.3, rel=1e-5)
    assert figures["lin_err_pct"] == pytest.approx(measure.linearity_error_pct(VC, F_GHZ), rel=1e-4)
    assert figures["b1_lin_err_pct"] < 0.01
    # band 0 brackets 1.47 GHz between points 04 and 05, band 1 between 00 (1.3 GHz) and 01 (1.5 GHz)
    assert figures["b0_i_core_ma"] == pytest.approx(0.33 + 0.045 * 0.05 / 0.13, rel=1e-5)
    assert figures["b1_i_core_ma"] == pytest.approx(0.1 + 0.04 * 0.85, rel=1e-5)
    assert figures["i_core_ma"] == figures["b0_i_core_ma"]
    assert figures["b0_vc_lock_v"] == pytest.approx(0.24 + 0.03 * 0.05 / 0.13, rel=1e-5)
    assert figures["b1_vc_lock_v"] == pytest.approx(0.12 + 0.03 * 0.85, rel=1e-5)
    # band 0 locks 131.5 mV from VC_LO and 168.5 mV from VC_HI, band 1 25.5 mV from VC_LO
    assert figures["lock_band"] == 0
    assert figures["lock_margin_mv"] == pytest.approx(1e3 * (0.03 * 0.05 / 0.13 + 0.12), rel=1e-4)
    assert figures["overlap_pct"] == pytest.approx(100 * (2.2 - 1.3) / 1.3, rel=1e-5)
    assert figures["duty_err_pct"] < 0.5 and figures["duty_min_pct"] <= 50 <= figures["duty_max_pct"]
    assert figures["vr_err_mv"] == pytest.approx(-3.0, abs=1e-6)


@pytest.mark.parametrize("low", [0.85, 0.95])
def test_f_low_is_band_0_and_f_high_the_top_band(tmp_path, low):
    # band 1 starts below or above band 0's VC_LO point; the rows read band 0 and band 1 alone
    f1 = [low + (3.3 - low) * k / 10 for k in range(11)]
    result, figures = run_bands(two_bands(tmp_path / "run", f1=f1))
    assert result.returncode == 0, result.stderr
    assert figures["f_low_ghz"] == pytest.approx(0.9, rel=1e-5)
    assert figures["f_high_ghz"] == pytest.approx(3.3, rel=1e-5)
    assert figures["overlap_pct"] == pytest.approx(100 * (2.2 - low) / low, rel=1e-5)


@pytest.mark.parametrize("bent", [0, 1])
def test_linearity_is_the_worse_band_in_either_order(tmp_path, bent):
    # F_GHZ bows by 0.02 GHz at point 06; the other band gets a 0.06 GHz bow at point 04 in one case
    f0, f1 = list(F_GHZ), list(F1_GHZ)
    if bent:
        f1[4] += 0.06
    result, figures = run_bands(two_bands(tmp_path / "run", f0=f0, f1=f1))
    worse = max(figures["b0_lin_err_pct"], figures["b1_lin_err_pct"])
    assert figures["lin_err_pct"] == worse
    assert (figures["b1_lin_err_pct"] > figures["b0_lin_err_pct"]) is bool(bent)


@pytest.mark.parametrize("larger", [0, 1])
def test_current_is_the_larger_of_the_bands_that_hold_the_reference(tmp_path, larger):
    i1 = [0.5 + 0.04 * k for k in range(11)] if larger else I1_MA
    result, figures = run_bands(two_bands(tmp_path / "run", i1=i1))
    assert figures["i_core_ma"] == max(figures["b0_i_core_ma"], figures["b1_i_core_ma"])
    assert figures["i_core_ma"] == figures[f"b{larger}_i_core_ma"]


def test_a_band_above_the_reference_adds_no_current(tmp_path):
    # band 1 runs from 1.5 GHz with both ends measured, so it does not hold 1.47 GHz
    f1 = [1.5 + 0.2 * k for k in range(11)]
    i1 = [0.9 + 0.04 * k for k in range(11)]
    result, figures = run_bands(two_bands(tmp_path / "run", f1=f1, i1=i1))
    assert result.returncode == 0, result.stderr
    assert "b1_i_core_ma" not in figures and "b1_vc_lock_v" not in figures
    assert figures["i_core_ma"] == figures["b0_i_core_ma"]
    assert figures["lock_band"] == 0


@pytest.mark.parametrize("nearer", [0, 1])
def test_lock_takes_the_band_nearest_mid_range_in_either_order(tmp_path, nearer):
    # band 0 of 0.9 to 1.5 GHz locks at 0.405 V, 15 mV from VC_HI; band 1 locks 25.5 mV from VC_LO
    f0 = F_GHZ if nearer == 0 else [0.9 + 0.06 * k for k in range(11)]
    result, figures = run_bands(two_bands(tmp_path / "run", f0=f0))
    assert result.returncode == 0, result.stderr
    assert figures["lock_band"] == nearer
    low, high = 0.12, 0.42
    expected = {band: 1e3 * min(figures[f"b{band}_vc_lock_v"] - low, high - figures[f"b{band}_vc_lock_v"])
                for band in (0, 1)}
    assert figures["lock_margin_mv"] == pytest.approx(max(expected.values()), rel=1e-6)
    assert figures["lock_margin_mv"] == pytest.approx(expected[nearer], rel=1e-6)
    if nearer:
        assert figures["lock_margin_mv"] == pytest.approx(25.5, abs=0.01)
        assert expected[0] == pytest.approx(15.0, abs=0.01)


def test_no_band_holds_the_reference(tmp_path):
    f0 = [0.9 + 0.05 * k for k in range(11)]
    f1 = [1.5 + 0.2 * k for k in range(11)]
    result, figures = run_bands(two_bands(tmp_path / "run", f0=f0, f1=f1))
    assert result.returncode == 0, result.stderr
    assert "i_core_ma" not in figures and "lock_margin_mv" not in figures
    assert "lock_margin_mv: no band holds 1.47 GHz" in result.stderr


@pytest.mark.parametrize("bottom, gap", [(2.19, False), (2.21, True), (2.3, True)])
def test_overlap_is_negative_for_a_gap(tmp_path, bottom, gap):
    f1 = [bottom + 0.1 * k for k in range(11)]
    result, figures = run_bands(two_bands(tmp_path / "run", f1=f1))
    assert figures["overlap_pct"] == pytest.approx(100 * (2.2 - bottom) / bottom, rel=1e-4)
    assert (figures["overlap_pct"] < 0) is gap


@pytest.mark.parametrize("first, second", [(0.40, 0.57), (0.57, 0.40)])
def test_duty_takes_the_largest_distance_from_half_in_either_order(bands_folder, first, second):
    write_band_point(bands_folder / "tune_b0_03.dat", VC[3], F_GHZ[3], I_MA[3], 0, duty=first, vr_err_mv=VR_ERR_MV[3])
    write_band_point(bands_folder / "tune_b1_07.dat", VC[7], F1_GHZ[7], I1_MA[7], 1, duty=second)
    result, figures = run_bands(bands_folder)
    assert result.returncode == 0, result.stderr
    assert figures["b0_duty_pct_03"] == pytest.approx(100 * first, abs=0.3)
    assert figures["b1_duty_pct_07"] == pytest.approx(100 * second, abs=0.3)
    assert figures["duty_err_pct"] == pytest.approx(10.0, abs=0.3)
    assert figures["duty_min_pct"] == pytest.approx(40.0, abs=0.3)
    assert figures["duty_max_pct"] == pytest.approx(57.0, abs=0.3)


@pytest.mark.parametrize("duty, past", [(0.352, False), (0.348, True), (0.648, False), (0.652, True)])
def test_duty_just_either_side_of_35_and_65_percent(bands_folder, duty, past):
    write_band_point(bands_folder / "tune_b1_02.dat", VC[2], F1_GHZ[2], I1_MA[2], 1, duty=duty)
    result, figures = run_bands(bands_folder)
    assert (figures["duty_err_pct"] > 15.0) is past


def test_a_glitching_output_leaves_no_duty(bands_folder):
    # a runt pulse in every period: OUT dips to 0.5 V, below VDD/2 but above 0.48 V that re-arms the detector
    path = bands_folder / "tune_b1_05.dat"
    wave = measure.read_wrdata(path, measure.BAND_COLUMNS)
    phase = (F1_GHZ[5] * 1e9 * (wave["time"] - 3.1e-9)) % 1
    wave["v(out)"] = np.where((phase > 0.2) & (phase < 0.25), 0.5, wave["v(out)"])
    names = list(wave)
    np.savetxt(path, np.column_stack([wave[name] for name in names]), fmt="% .10e",
               header=" " + " ".join(names), comments="")
    result, figures = run_bands(bands_folder)
    assert result.returncode == 0, result.stderr
    assert "b1_f_zc_ghz_05" in figures
    assert "duty_err_pct" not in figures and "b1_duty_pct_05" not in figures
    assert "duty_err_pct: band 1 point 05: the period from" in result.stderr


def test_a_stopped_point_voids_only_its_own_figures(bands_folder):
    write_band_point(bands_folder / "tune_b1_05.dat", VC[5], 0, 0, 1, running=False)
    result, figures = run_bands(bands_folder)
    assert result.returncode == 0, result.stderr
    lost = band_point_names(1, 5) + ["b1_lin_err_pct", "lin_err_pct"]
    assert list(figures) == [name for name in band_names(0) + band_names(1) + ROW_NAMES if name not in lost]
    assert "band 1 point 05: 0 rising crossings after 3 ns, 21 needed" in result.stderr
    assert "lin_err_pct: band 1 has no figure" in result.stderr


def test_a_stopped_end_leaves_the_band_rule_open(tmp_path):
    # band 1 measured from 1.5 GHz up with its VC_LO point stopped: whether it holds 1.47 GHz is unknown
    folder = two_bands(tmp_path / "run", f1=[1.5 + 0.2 * k for k in range(11)])
    write_band_point(folder / "tune_b1_00.dat", VC[0], 0, 0, 1, running=False)
    result, figures = run_bands(folder)
    assert result.returncode == 0, result.stderr
    for name in ("i_core_ma", "lock_margin_mv", "overlap_pct", "b1_f_low_ghz"):
        assert name not in figures
    assert "i_core_ma: band 1 lacks an end of its range" in result.stderr
    assert figures["f_high_ghz"] == pytest.approx(3.5, rel=1e-5) and figures["b0_i_core_ma"] > 0


def test_a_holding_band_without_a_bracket_leaves_no_current(bands_folder):
    write_band_point(bands_folder / "tune_b0_05.dat", VC[5], 0, 0, 0, running=False, vr_err_mv=0.0)
    result, figures = run_bands(bands_folder)
    assert "b0_i_core_ma" not in figures and "i_core_ma" not in figures and "lock_margin_mv" not in figures
    assert "i_core_ma: band 0 holds 1.47 GHz but gives no figure there" in result.stderr


@pytest.mark.parametrize("band, level, fails", [(0, 0.09, False), (0, 0.11, True), (1, 0.91, False), (1, 0.89, True)])
def test_band_input_just_either_side_of_its_level(bands_folder, band, level, fails):
    freq, current = (F_GHZ, I_MA) if band == 0 else (F1_GHZ, I1_MA)
    write_band_point(bands_folder / f"tune_b{band}_06.dat", VC[6], freq[6], current[6], band, level=level)
    result, figures = run_bands(bands_folder)
    assert (result.returncode == 2) is fails
    if fails:
        assert f"tune_b{band}_06.dat: BAND sits at" in result.stderr and figures == {}


@pytest.mark.parametrize("larger", [0, 1])
def test_tracking_and_settling_take_the_worse_band_in_either_order(bands_folder, larger):
    freq, current = (F_GHZ, I_MA) if larger == 0 else (F1_GHZ, I1_MA)
    write_band_point(bands_folder / f"tune_b{larger}_08.dat", VC[8], freq[8], current[8], larger, vr_err_mv=4.5)
    write_band_point(bands_folder / f"tune_b{larger}_09.dat", VC[9], freq[9], current[9], larger, kick_mv=20.0)
    result, figures = run_bands(bands_folder)
    assert figures["vr_err_mv"] == pytest.approx(4.5, abs=1e-6) == figures[f"b{larger}_vr_err_mv"]
    assert figures["t_settle_ns"] == figures[f"b{larger}_t_settle_ns"] > figures[f"b{1 - larger}_t_settle_ns"]
    assert figures["settle_margin_ns"] == figures[f"b{larger}_settle_margin_ns"]


def test_two_bands_need_every_file(bands_folder):
    (bands_folder / "tune_b1_10.dat").unlink()
    result, figures = run_bands(bands_folder)
    assert result.returncode == 2 and figures == {}
    assert "11 points in each of 2 bands expected, missing tune_b1_10.dat" in result.stderr


def test_one_band_waves_are_not_two_bands(run_folder):
    result, _ = run_bands(run_folder)
    assert result.returncode == 2
    assert "missing tune_b0_00.dat" in result.stderr and "unexpected tune_00.dat" in result.stderr


def test_a_band_wave_without_the_band_column_fails(bands_folder):
    columns = ["time", "v(out)", "v(vc)", "v(vdd)", "i(vdd)", "v(xdut.vr)", "v(xdut.vbp)"]
    write_band_point(bands_folder / "tune_b1_04.dat", VC[4], F1_GHZ[4], I1_MA[4], 1, columns=columns)
    result, _ = run_bands(bands_folder)
    assert result.returncode == 2
    assert "tune_b1_04.dat: no column v(band)" in result.stderr


def test_bands_at_other_control_voltages_fail(bands_folder):
    write_band_point(bands_folder / "tune_b1_04.dat", VC[4] + 0.001, F1_GHZ[4], I1_MA[4], 1)
    result, _ = run_bands(bands_folder)
    assert result.returncode == 2
    assert "band 1 ran at other control voltages than band 0" in result.stderr


def test_a_garbled_band_wave_fails(bands_folder):
    replace_line(bands_folder / "tune_b1_02.dat", 40, "Error: timestep too small")
    result, figures = run_bands(bands_folder)
    assert result.returncode == 2 and figures == {}
    assert "tune_b1_02.dat line 41" in result.stderr


def test_the_block_design_sets_two_bands(bands_folder):
    # its windows begin at 25 ns, after the 28 ns of these waves, so no point has a frequency
    result, figures = run_post(bands_folder, "--design", "designs/ringvco.toml")
    assert result.returncode == 0, result.stderr
    assert re.search(r"^band 0 point 00: \d+ rising crossings after 25 ns, 21 needed$", result.stderr, re.M)
    assert "f_low_ghz" not in figures and "duty_err_pct: no point has a frequency" in result.stderr
