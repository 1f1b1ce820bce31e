import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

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
    result, figures = run_post(run_folder, "--design", "designs/ringvco.toml")
    assert result.returncode == 0, result.stderr
    settle = load(ROOT / "designs" / "ringvco.toml").tune.settle_ns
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
