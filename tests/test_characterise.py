import dataclasses
import io
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from abode import characterise, measure  # noqa: E402
from abode.__main__ import main  # noqa: E402
from abode.characterise import CharacteriseError, Sweep  # noqa: E402
from abode.lut import LutError  # noqa: E402
from support import variant  # noqa: E402
from abode.measure import InputError  # noqa: E402

SPEC = ROOT / "specs" / "lut.toml"
VDD = 1.2
HALF = 1e-9
STEP = 1e-12
FIRST = characterise.PULSE_DELAY + characterise.PULSE_EDGE / 2  # first input rise through VDD/2
CHARGE_PULSE = 90e-12  # each supply pulse carries its amplitude times this


# The spec gives the limits and design files relative to the repository.
@pytest.fixture(scope="module", autouse=True)
def from_root():
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(ROOT)
        yield


@pytest.fixture(scope="module")
def spec():
    return characterise.read_spec(SPEC)


def near(value):
    return pytest.approx(value, rel=1e-9, abs=0)


def corner(spec, name):
    return next(entry for entry in spec.corners if entry.name == name)


# SYNTHETIC STAGE

def square(time, crossings, edge, low=0.0, high=VDD, start_high=False):
    """Linear edges of slope VDD / edge that pass VDD/2 exactly at the given times."""
    slope = VDD / edge
    points = []
    up = not start_high
    for t in crossings:
        before, after = (low, high) if up else (high, low)
        points += [(t - abs(VDD / 2 - before) / slope, before), (t + abs(after - VDD / 2) / slope, after)]
        up = not up
    return np.interp(time, *zip(*points))


def stage(rise=60e-12, fall=95e-12, low=0.0, high=VDD, stop=6e-9, base=50e-6, rise_pulse=300e-6,
          fall_pulse=120e-6):
    time = np.arange(int(round(stop / STEP)) + 1) * STEP
    inputs = FIRST + HALF * np.arange(6)
    vin = square(time, inputs, characterise.PULSE_EDGE)
    outputs = inputs + np.where(np.arange(6) % 2 == 0, fall, rise)
    vout = square(time, np.sort(outputs), 40e-12, low, high, start_high=True)

    # a 100 ps supply pulse after every input edge
    supply = np.full_like(time, base)
    for k, t in enumerate(inputs):
        amplitude = fall_pulse if k % 2 == 0 else rise_pulse
        supply += np.interp(time, [t, t + 10e-12, t + 90e-12, t + 100e-12], [0, amplitude, amplitude, 0])
    return time, vin, vout, supply


# STAGE DELAYS

def test_stage_delays_hand_values():
    found = characterise.stage_delays(*stage(rise=60e-12, fall=95e-12), VDD)
    assert found.t_rise == near(60e-12)
    assert found.t_fall == near(95e-12)
    assert found.q_rise == near(50e-6 * HALF + 300e-6 * CHARGE_PULSE)
    assert found.q_fall == near(50e-6 * HALF + 120e-6 * CHARGE_PULSE)


def test_stage_delays_swapped():
    found = characterise.stage_delays(*stage(rise=95e-12, fall=60e-12, rise_pulse=120e-6, fall_pulse=300e-6), VDD)
    assert found.t_rise == near(95e-12)
    assert found.t_fall == near(60e-12)
    assert found.q_rise == near(50e-6 * HALF + 120e-6 * CHARGE_PULSE)
    assert found.q_fall == near(50e-6 * HALF + 300e-6 * CHARGE_PULSE)


def test_stage_delays_constant_supply():
    found = characterise.stage_delays(*stage(rise_pulse=0, fall_pulse=0, base=80e-6), VDD)
    assert found.q_rise == near(80e-6 * HALF)
    assert found.q_fall == near(80e-6 * HALF)


@pytest.mark.parametrize("low, high, settled", [
    (0.0, 0.981 * VDD, True), (0.0, 0.979 * VDD, False),
    (0.019 * VDD, VDD, True), (0.021 * VDD, VDD, False),
])
def test_stage_settling_limit(low, high, settled):
    wave = stage(low=low, high=high)
    if settled:
        found = characterise.stage_delays(*wave, VDD)
        assert (found.t_rise, found.t_fall) == (near(60e-12), near(95e-12))
    else:
        with pytest.raises(LutError, match="not within 2 % of the rails"):
            characterise.stage_delays(*wave, VDD)


@pytest.mark.parametrize("rail", ["high", "low"])
def test_stage_rail_reached_after_next_input_edge(rail):
    if rail == "high":
        time, vin, vout, supply = stage(fall=300e-12, high=0.97 * VDD)
        next_edge, sign = FIRST + 4 * HALF, 1
    else:
        time, vin, vout, supply = stage(rise=300e-12, low=0.03 * VDD)
        next_edge, sign = FIRST + 5 * HALF, -1
    late = [next_edge + 10e-12, next_edge + 50e-12, next_edge + 200e-12, next_edge + 240e-12]
    vout = vout + sign * np.interp(time, late, [0, 0.03 * VDD, 0.03 * VDD, 0])
    with pytest.raises(LutError, match="not within 2 % of the rails"):
        characterise.stage_delays(time, vin, vout, supply, VDD)


@pytest.mark.parametrize("stop, message", [
    (2.5e-9, "1 falling input edges, 2 needed"),
    (3.5e-9, "no rising input edge"),
    (4.5e-9, "no third falling input edge"),
])
def test_stage_short_input(stop, message):
    with pytest.raises(LutError, match=message):
        characterise.stage_delays(*stage(stop=stop), VDD)


@pytest.mark.parametrize("level", [0.0, VDD])
def test_stage_output_without_edge(level):
    time, vin, _, supply = stage()
    with pytest.raises(LutError, match="no rising output edge"):
        characterise.stage_delays(time, vin, np.full_like(time, level), supply, VDD)


@pytest.mark.parametrize("rise, fall", [(1.05e-9, 95e-12), (60e-12, 1.05e-9)])
def test_stage_output_edge_after_next_input_edge(rise, fall):
    with pytest.raises(LutError, match="after the next input edge"):
        characterise.stage_delays(*stage(rise=rise, fall=fall), VDD)


def test_stage_output_late_by_a_period():
    with pytest.raises(LutError):
        characterise.stage_delays(*stage(rise=2 * HALF + 60e-12, fall=2 * HALF + 95e-12, stop=8e-9), VDD)


def test_chain_delays_from_file(tmp_path):
    time, vin, vout, supply = stage()
    columns = np.column_stack([time, vin, vin, vout, supply])
    header = "time v(in) v(n1_ringvco) v(n2_ringvco) i(vmid_ringvco)"
    np.savetxt(tmp_path / "delay_00.dat", columns, fmt="%.12e", header=header, comments=" ")
    found = characterise.chain_delays(tmp_path / "delay_00.dat", ["ringvco"], VDD)["ringvco"]
    assert found.t_rise == near(60e-12)

    flat = columns.copy()
    flat[:, 3] = VDD
    np.savetxt(tmp_path / "delay_01.dat", flat, fmt="%.12e", header=header, comments=" ")
    with pytest.raises(LutError, match="chain ringvco: no rising output edge"):
        characterise.chain_delays(tmp_path / "delay_01.dat", ["ringvco"], VDD)


# COMPARE

@pytest.mark.parametrize("direct", [2.0, -2.0])
@pytest.mark.parametrize("ratio, passed", [(1.0199, True), (1.0201, False), (0.9801, True), (0.9799, False)])
def test_compare_tolerance(direct, ratio, passed):
    ok, line = characterise.compare("t_rise", direct * ratio, direct, 2.0)
    assert ok is passed
    assert ("within" if passed else "past") in line


@pytest.mark.parametrize("table, direct", [(1.0, None), (1.0, float("nan")), (1.0, 0.0), (None, 1.0),
                                           (float("nan"), 1.0), (1.0, float("inf"))])
def test_compare_without_figure(table, direct):
    ok, line = characterise.compare("id", table, direct, 1.0)
    assert ok is False
    assert "no comparison" in line


# PRINTED VALUES

NAMES = ["id_n", "id_p", "i_rdeg"]
REPEATS = {"id_n": 3, "id_p": 3, "i_rdeg": 1}


def check_log(tmp_path, lines):
    path = tmp_path / "ngspice.log"
    body = ["Circuit: * abode lut check", "", "No. of Data Rows : 1", *lines, "Note: Simulation executed"]
    path.write_text("\n".join(body) + "\n")
    return path


def good_lines():
    lines = ["i_rdeg = 2.210000e-04"]
    for id_n, id_p in ((1.5e-4, -6.25e-5), (1.52e-4, -6.3e-5), (1.48e-4, -6.2e-5)):
        lines += [f"id_n = {id_n:e}", f"id_p = {id_p:e}"]
    return lines


def test_printed_values_in_order(tmp_path):
    found = characterise.printed_values(check_log(tmp_path, good_lines()), NAMES, REPEATS)
    assert found == {"id_n": [1.5e-4, 1.52e-4, 1.48e-4], "id_p": [-6.25e-5, -6.3e-5, -6.2e-5], "i_rdeg": [2.21e-4]}


def test_printed_values_missing_name(tmp_path):
    with pytest.raises(LutError, match="i_rdeg printed 0 times, 1 expected"):
        characterise.printed_values(check_log(tmp_path, good_lines()[1:]), NAMES, REPEATS)


def test_printed_values_too_often(tmp_path):
    with pytest.raises(LutError, match="id_n printed 4 times, 3 expected"):
        characterise.printed_values(check_log(tmp_path, good_lines() + ["id_n = 1.5e-04"]), NAMES, REPEATS)


@pytest.mark.parametrize("value", ["1.5e-04x", "nan", "1.5.4", "", "1.5e-04 A"])
def test_printed_values_not_a_number(tmp_path, value):
    lines = good_lines()
    lines[1] = f"id_n = {value}"
    with pytest.raises(LutError, match="id_n printed 2 times"):
        characterise.printed_values(check_log(tmp_path, lines), NAMES, REPEATS)


def test_printed_values_missing_log(tmp_path):
    with pytest.raises(LutError):
        characterise.printed_values(tmp_path / "ngspice.log", NAMES, REPEATS)


# SPEC

def spec_variant(tmp_path, old, new):
    return variant(tmp_path, old, new, SPEC)


def test_committed_spec(spec):
    assert [entry.name for entry in spec.corners] == ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]
    assert list(spec.geometries) == ["ringvco", "ratio15", "ratio3", "wide2"]
    assert len(spec.vgs.values()) == 133 and len(spec.vds.values()) == 23
    assert spec.currents[0] == near(20e-6) and spec.caps[-1] == near(20e-15)
    assert spec.geometries["ratio3"]["mp"].w == 6.0


@pytest.mark.parametrize("old, new, message", [
    ('kit = "ihp-sg13g2"', 'kit = "nokit"', "kit 'nokit' is not on this machine"),
    ("[0.13, 0.18,", "[0.12, 0.18,", "below the 0.13 um"),
    ("mp = {w = 3.0, l = 0.13,", "mp = {w = 3.0, l = 0.12,", r"ratio15.mp l is below 0.13 um"),
    ("vgs = {start = 0.0, stop = 1.32,", "vgs = {start = 0.0, stop = 1.325,", "whole number of steps"),
    ("[20, 30, 50,", "[30, 20, 50,", "current_ua must increase"),
    ("mtn = {w = 0.4, l = 0.13, ng = 1}\n", "", "geometry ratio15 must give exactly"),
    ("mn = {w = 2.0, l = 0.13, ng = 2}", "mn = {w = 2.0, l = 0.13, ng = 0}", "ng must be a whole number"),
    ('limits = "signoff/ringvco.limits.toml"', 'limits = "signoff/ringvco.limits.toml"\nseed = 1',
     r"unknown keys \['seed'\]"),
    ("[mos]", "[mos", "not valid TOML"),
    ('limits = "signoff/ringvco.limits.toml"', "limits = 5", "limits must be a path"),
])
def test_spec_edit_refused(tmp_path, old, new, message):
    with pytest.raises(CharacteriseError, match=message):
        characterise.read_spec(spec_variant(tmp_path, old, new))


def test_spec_without_check(tmp_path):
    text = SPEC.read_text()
    path = tmp_path / "lut.toml"
    path.write_text(text[:text.index("[check]")])
    with pytest.raises(CharacteriseError, match=r"no \[check\] table"):
        characterise.read_spec(path)


def test_spec_missing_file(tmp_path):
    with pytest.raises(CharacteriseError, match="does not exist"):
        characterise.read_spec(tmp_path / "lut.toml")


# REPEATED TIME

def wrdata(path, rows):
    path.write_text(" time v(a)\n" + "".join(f" {t:.6e} {v:.6e}\n" for t, v in rows))
    return path


def test_repeated_time_keeps_last_row(tmp_path):
    rows = [(0, 0), (1e-12, 1), (2e-12, 2), (2e-12, 3), (2e-12, 4), (3e-12, 5), (4e-12, 6), (4e-12, 7),
            (5e-12, 8), (6e-12, 9)]
    wave = measure.read_wrdata(wrdata(tmp_path / "w.dat", rows), ["time", "v(a)"], repeated_time=True)
    assert list(wave["time"]) == [0, 1e-12, 2e-12, 3e-12, 4e-12, 5e-12, 6e-12]
    assert list(wave["v(a)"]) == [0, 1, 4, 5, 7, 8, 9]


def test_repeated_time_refuses_decrease(tmp_path):
    rows = [(0, 0), (1e-12, 1), (2e-12, 2), (2e-12, 3), (1.5e-12, 4), (3e-12, 5), (4e-12, 6), (5e-12, 7),
            (6e-12, 8)]
    with pytest.raises(InputError, match="line 6: time does not increase"):
        measure.read_wrdata(wrdata(tmp_path / "w.dat", rows), ["time", "v(a)"], repeated_time=True)


# MOS TABLES

@pytest.fixture
def small(spec):
    return dataclasses.replace(spec, lengths=[0.13], vsb=[0.2], vgs=Sweep(0.0, 0.2, 0.1), vds=Sweep(0.0, 0.12, 0.06))


def mos_file(folder, small, swap=False, drop=0, vsb=0.2):
    names = ["v(g)", "v(d)", "v(sb)"] + characterise.mos_vectors(small)
    vds, vgs = np.meshgrid(small.vds.values(), small.vgs.values(), indexing="xy" if swap else "ij")
    rows = len(vgs.ravel()) - drop
    columns = [vgs.ravel()[:rows], vds.ravel()[:rows], np.full(rows, vsb)]
    columns += [np.full(rows, 1e-5 * (k + 1)) for k in range(len(names) - 3)]
    folder.mkdir(exist_ok=True)
    np.savetxt(folder / "mos_0.dat", np.column_stack(columns), fmt="%.10e", header=" ".join(names), comments=" ")


def test_mos_tables_small_grid(tmp_path, spec, small):
    mos_file(tmp_path / "run", small)
    written = characterise.mos_tables(tmp_path / "run", small, corner(spec, "tt"))
    assert [path.name for path in written] == ["nmos.npz", "pmos.npz"]
    with np.load(tmp_path / "nmos.npz") as table:
        assert table["ids"].shape == (1, 1, 3, 3)
        assert table["ids"][0, 0, 2, 1] == near(1e-5 / small.width_um)
        assert list(table["vgs"]) == [0.0, 0.1, 0.2]


@pytest.mark.parametrize("change, message", [
    ({"swap": True}, "does not follow"),
    ({"drop": 1}, "8 rows, 9 expected"),
    ({"vsb": 0.0}, "does not follow"),
])
def test_mos_tables_wrong_sweep(tmp_path, spec, small, change, message):
    mos_file(tmp_path / "run", small, **change)
    with pytest.raises(LutError, match=message):
        characterise.mos_tables(tmp_path / "run", small, corner(spec, "tt"))
    assert not (tmp_path / "nmos.npz").exists()


def test_mos_tables_missing_file(tmp_path, spec, small):
    (tmp_path / "run").mkdir()
    with pytest.raises(InputError, match="cannot be read"):
        characterise.mos_tables(tmp_path / "run", small, corner(spec, "tt"))


# NGSPICE RUNS

DIVIDER = """* divider
V1 a 0 1.2
R1 a b 1k
R2 b 0 3k
.control
set num_threads=1
op
print v(b)
{extra}
.endc
.end
"""


def test_run_ngspice_good_deck(tmp_path):
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / "stale.dat").write_text("old\n")
    log = characterise.run_ngspice(tmp_path / "run", "divider.sp", DIVIDER.format(extra=""), "divider")
    assert not (tmp_path / "run" / "stale.dat").exists()
    assert (tmp_path / "run" / ".spiceinit").is_file()
    assert characterise.printed_values(log, ["v(b)"], {}) == {"v(b)": [near(0.9)]}


@pytest.mark.parametrize("deck, message", [
    (DIVIDER.format(extra="wrdata out.dat v(nothere)"), "reported 'Error: no such vector nothere'"),
    (DIVIDER.replace("V1 a", ".include missing.lib\nV1 a").format(extra=""), "exited with status 1"),
])
def test_run_ngspice_error(tmp_path, deck, message):
    with pytest.raises(CharacteriseError, match=f"divider: ngspice {message}"):
        characterise.run_ngspice(tmp_path / "run", "divider.sp", deck, "divider")


def test_run_ngspice_missing_tool(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CharacteriseError, match="ngspice cannot be started"):
        characterise.run_ngspice(tmp_path / "run", "divider.sp", DIVIDER.format(extra=""), "divider")


# COMMAND

# A refused command must never reach the table build, which runs for minutes.
@pytest.fixture
def no_build(monkeypatch):
    def build(*args, **kwargs):
        raise AssertionError("abode lut started the table build")
    monkeypatch.setattr(characterise, "build", build)


@pytest.mark.parametrize("old, new", [("[mos]", "[mos"), ('kit = "ihp-sg13g2"', 'kit = "nokit"')])
def test_lut_command_bad_spec(tmp_path, capsys, no_build, old, new):
    out = tmp_path / "out"
    assert main(["lut", str(spec_variant(tmp_path, old, new)), "--out", str(out), "--corner", "tt"]) == 2
    assert "abode:" in capsys.readouterr().err
    assert not out.exists()


def test_lut_command_no_jobs(tmp_path, no_build):
    out = tmp_path / "out"
    assert main(["lut", str(SPEC), "--out", str(out), "--jobs", "0", "--corner", "tt"]) == 2
    assert not out.exists()


def test_lut_command_unknown_corner(tmp_path, capsys):
    out = tmp_path / "out"
    assert main(["lut", str(SPEC), "--out", str(out), "--corner", "nocorner"]) == 1
    assert "not in the limits file" in capsys.readouterr().err
    assert not out.exists()


def test_failed_run_leaves_no_table(spec, tmp_path, monkeypatch):
    def run_ngspice(folder, deck, text, label, progress=None):
        raise CharacteriseError(f"{label}: ngspice exited with status 1")
    monkeypatch.setattr(characterise, "run_ngspice", run_ngspice)
    stale = tmp_path / "tt" / "nmos.npz"
    stale.parent.mkdir(parents=True)
    stale.write_bytes(b"from an earlier run")
    assert not characterise.build(spec, tmp_path, jobs=1, only=["tt"], out=io.StringIO())
    assert not stale.exists()
    report = (tmp_path / "report.txt").read_text().splitlines()
    assert "lut tt: ngspice exited with status 1" in report
    assert "lut tt check: ngspice exited with status 1" in report
    assert report[-1] == "LUT FAIL"


# DECKS

def test_table_deck_tt(spec):
    text, runs = characterise.table_deck(spec, corner(spec, "tt"))
    lines = text.splitlines()
    assert "set num_threads=1" in lines
    assert lines.count(".lib cornerMOSlv.lib mos_tt") == 1
    assert sum(line.startswith(".lib") for line in lines) == 1
    assert ".temp 27" in lines
    assert len(runs) == len(spec.currents) * len(spec.caps)
    assert lines.count("reset") == len(runs)
    assert sum(line.startswith("tran ") for line in lines) == len(runs)
    assert "alter @vin" not in text


def test_check_deck_tt(spec):
    text, _ = characterise.check_deck(spec, corner(spec, "tt"))
    lines = text.splitlines()
    rdeg = spec.design.devices["rdeg"]
    assert f"XR r 0 0 rppd w={rdeg.w:g}u l={rdeg.l:g}u b={rdeg.b}" in lines
    assert ".lib cornerRES.lib res_typ" in lines
    assert ".lib cornerMOSlv.lib mos_tt" in lines
    assert "set num_threads=1" in lines


def test_decks_ss_hot(spec):
    ss_hot = corner(spec, "ss_hot")
    table, _ = characterise.table_deck(spec, ss_hot)
    check, _ = characterise.check_deck(spec, ss_hot)
    for text in (table, check):
        lines = text.splitlines()
        assert lines.count(".lib cornerMOSlv.lib mos_ss") == 1
        assert ".temp 125" in lines
        assert "mos_tt" not in text
    assert ".lib cornerRES.lib res_wcs" in check.splitlines()
