import dataclasses
import math
import re
import io
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from abode import characterise, kit, lut, measure, start  # noqa: E402
from abode.__main__ import main  # noqa: E402
from abode.characterise import CharacteriseError, Sweep  # noqa: E402
from abode.lut import LutError  # noqa: E402
from support import variant  # noqa: E402
from abode.measure import InputError  # noqa: E402

SPEC = ROOT / "specs" / "lut.toml"
VDD = 1.2
PERIOD = 1e-9
SETTLE = 2e-9
STEP = 1e-12
FIRST = 0.25e-9  # first falling input edge through VDD/2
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


def stage(rise=60e-12, fall=95e-12, stop=8e-9, base=50e-6, rise_pulse=300e-6, fall_pulse=120e-6, stretch=0.0,
          source_p=1.1, source_n=0.1):
    """A stage inside a running ring: input edges every half period, the output following them.

    stretch lengthens the fourth period, so the periods after the settle time spread by it.
    """
    time = np.arange(int(round(stop / STEP)) + 1) * STEP
    count = int(stop / PERIOD) + 1
    lengths = np.full(count, PERIOD)
    lengths[3] *= 1 + stretch
    falls = FIRST + np.concatenate([[0.0], np.cumsum(lengths[:-1])])
    rises = falls + lengths / 2
    vin = square(time, np.sort(np.concatenate([falls, rises])), 40e-12, start_high=True)
    vout = square(time, np.sort(np.concatenate([falls + rise, rises + fall])), 40e-12)

    # a 100 ps supply pulse after every input edge
    supply = np.full_like(time, base)
    for edges, amplitude in ((falls, rise_pulse), (rises, fall_pulse)):
        for t in edges:
            supply += np.interp(time, [t, t + 10e-12, t + 90e-12, t + 100e-12], [0, amplitude, amplitude, 0])
    return time, vin, vout, supply, np.full_like(time, source_p), np.full_like(time, source_n)


def delays(wave, settle=SETTLE):
    return characterise.ring_delays(*wave, VDD, settle)


# STAGE DELAYS IN A RING

def test_ring_delays_hand_values():
    found = delays(stage(rise=60e-12, fall=95e-12))
    assert found.t_rise == near(60e-12)
    assert found.t_fall == near(95e-12)
    assert found.q_rise == near(50e-6 * PERIOD / 2 + 300e-6 * CHARGE_PULSE)
    assert found.q_fall == near(50e-6 * PERIOD / 2 + 120e-6 * CHARGE_PULSE)
    assert (found.v_ps, found.v_ns) == (near(1.1), near(0.1))


def test_ring_delays_swapped():
    found = delays(stage(rise=95e-12, fall=60e-12, rise_pulse=120e-6, fall_pulse=300e-6, source_p=0.9,
                         source_n=0.3))
    assert found.t_rise == near(95e-12)
    assert found.t_fall == near(60e-12)
    assert found.q_rise == near(50e-6 * PERIOD / 2 + 120e-6 * CHARGE_PULSE)
    assert found.q_fall == near(50e-6 * PERIOD / 2 + 300e-6 * CHARGE_PULSE)
    assert (found.v_ps, found.v_ns) == (near(0.9), near(0.3))


def test_source_nodes_are_read_at_the_output_edges():
    time, vin, vout, supply, _, _ = stage(rise=60e-12, fall=95e-12)
    # each source node dips by 0.3 V only around the output edge of its own device
    source_p = np.full_like(time, 1.2)
    source_n = np.zeros_like(time)
    for k in range(9):
        begin = FIRST + k * PERIOD
        source_p -= np.interp(time, [begin, begin + 60e-12, begin + 120e-12], [0, 0.3, 0])
        middle = begin + PERIOD / 2
        source_n += np.interp(time, [middle, middle + 95e-12, middle + 190e-12], [0, 0.2, 0])
    found = characterise.ring_delays(time, vin, vout, supply, source_p, source_n, VDD, SETTLE)
    assert (found.v_ps, found.v_ns) == (near(0.9), near(0.2))


def test_ring_delays_constant_supply():
    found = delays(stage(rise_pulse=0, fall_pulse=0, base=80e-6))
    assert found.q_rise == near(80e-6 * PERIOD / 2)
    assert found.q_fall == near(80e-6 * PERIOD / 2)


@pytest.mark.parametrize("stretch, settled", [(0.0049, True), (0.0051, False)])
def test_ring_settling_limit(stretch, settled):
    wave = stage(stretch=stretch)
    if settled:
        assert delays(wave).t_rise == near(60e-12)
    else:
        with pytest.raises(LutError, match="more than 0.5 %"):
            delays(wave)


def test_ring_unsettled_period_before_the_settle_time_is_left_out():
    assert delays(stage(stretch=0.05), settle=4.3e-9).t_rise == near(60e-12)


@pytest.mark.parametrize("stop, found", [(4.2e-9, 1), (4.3e-9, 2)])
def test_ring_needs_two_periods(stop, found):
    wave = stage(stop=stop)
    if found < 2:
        with pytest.raises(LutError, match="1 whole periods after 2 ns, 2 needed"):
            delays(wave)
    else:
        assert delays(wave).t_fall == near(95e-12)


@pytest.mark.parametrize("level", [0.0, VDD])
def test_ring_output_without_edge(level):
    time, vin, _, supply, source_p, source_n = stage()
    with pytest.raises(LutError, match="output edges do not follow"):
        characterise.ring_delays(time, vin, np.full_like(time, level), supply, source_p, source_n, VDD, SETTLE)


@pytest.mark.parametrize("rise, fall", [(0.55e-9, 95e-12), (60e-12, 0.55e-9)])
def test_ring_output_edge_after_next_input_edge(rise, fall):
    with pytest.raises(LutError, match="output edges do not follow"):
        delays(stage(rise=rise, fall=fall))


def test_ring_input_without_edges():
    time, _, vout, supply, source_p, source_n = stage()
    with pytest.raises(LutError, match="0 whole periods"):
        characterise.ring_delays(time, np.full_like(time, VDD), vout, supply, source_p, source_n, VDD, SETTLE)


def test_ring_delays_from_file(tmp_path):
    time, vin, vout, supply, source_p, source_n = stage()
    columns = np.column_stack([time, vin, vout, supply, source_p, source_n])
    header = "time " + " ".join(characterise.ring_vectors(["ringvco"]))
    np.savetxt(tmp_path / "delay_00.dat", columns, fmt="%.12e", header=header, comments=" ")
    found = characterise.ring_file_delays(tmp_path / "delay_00.dat", ["ringvco"], VDD, SETTLE)["ringvco"]
    assert found.t_rise == near(60e-12)

    flat = columns.copy()
    flat[:, 2] = VDD
    np.savetxt(tmp_path / "delay_01.dat", flat, fmt="%.12e", header=header, comments=" ")
    with pytest.raises(LutError, match="ring ringvco: the output edges do not follow"):
        characterise.ring_file_delays(tmp_path / "delay_01.dat", ["ringvco"], VDD, SETTLE)


def test_post_layout_rings_go_to_their_own_table(tmp_path):
    path = spec_variant(tmp_path, "current_ua = [20, 30, 50, 70, 100, 150, 200, 300, 500, 700, 1000]\ncap_ff = [2.5, 8]",
                        "current_ua = [100]\ncap_ff = [0]")
    small = characterise.read_spec(path, ROOT / "signoff" / "ringvco.limits.toml")
    names = [name for name, _, _ in small.rings()]
    waves = {name: stage(rise=90e-12 if name == "ringvco_layout" else 60e-12) for name in names}
    columns = [waves[names[0]][0]] + [column for name in names for column in waves[name][1:]]
    header = "time " + " ".join(characterise.ring_vectors(names))
    run = tmp_path / "tt" / "run"
    run.mkdir(parents=True)
    np.savetxt(run / "delay_00.dat", np.column_stack(columns), fmt="%.12e", header=header, comments=" ")
    tt = corner(small, "tt")
    written = characterise.delay_table(run, small, dataclasses.replace(tt, vdd=VDD), characterise.points(small, VDD))
    assert [path.name for path in written] == ["delay.npz", "delay_layout.npz"]
    schematic, layout = (lut.DelayTable(path) for path in written)
    assert schematic.names == list(small.geometries) and layout.names == ["ringvco"]
    assert layout.meta["devices"] == "pre_layout=0" and schematic.meta["devices"] == "pre_layout=1"
    assert schematic.at("ringvco", 100e-6, 0).t_rise == pytest.approx(60e-12, rel=1e-3)
    assert layout.at("ringvco", 100e-6, 0).t_rise == pytest.approx(90e-12, rel=1e-3)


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
    assert list(spec.geometries) == ["ringvco", "ratio15", "ratio3", "narrow", "long"]
    assert len(spec.vgs.values()) == 133 and len(spec.vds.values()) == 23
    assert spec.currents[0] == near(20e-6) and spec.caps[-1] == near(8e-15) and len(spec.caps) == 2
    assert spec.geometries["ratio3"]["mp"].w == 6.0
    assert spec.band == characterise.Band(1e3, 2e11, 20)


def test_spec_lists_every_geometry(spec):
    sizes = {name: (device.w, device.l, device.ng) for name, device in spec.geometries["ringvco"].items()}
    assert sizes == {"mps": (8.0, 0.13, 2), "mp": (4.0, 0.13, 2), "mn": (2.0, 0.13, 2), "mns": (4.0, 0.13, 2),
                     "mtp": (0.8, 0.13, 1), "mtn": (0.4, 0.13, 1)}
    assert spec.geometries["ringvco"]["mtp"].kind == "pmos" and spec.geometries["ringvco"]["mns"].kind == "nmos"
    narrow, long = spec.geometries["narrow"], spec.geometries["long"]
    assert (narrow["mps"].w, narrow["mns"].w, narrow["mp"].w) == (6.0, 3.0, 4.0)
    assert (long["mps"].l, long["mns"].l, long["mp"].l, long["mps"].w) == (0.18, 0.18, 0.13, 8.0)
    assert 0.18 in spec.lengths


def test_spec_check_section(spec):
    check = spec.check
    assert check["geometry"] == "ringvco" and check["stages"] == 3
    assert (check["rdeg"].w, check["rdeg"].l, check["rdeg"].b, check["rdeg_v"]) == (1.0, 6.0, 0, 0.42)
    assert check["start_margin_tolerance_db"] == 1.0 and check["start_crossing_tolerance_pct"] == 3.0


def test_spec_reads_no_design_file(tmp_path):
    text = SPEC.read_text().replace('limits = "signoff/ringvco.limits.toml"',
                                    f'limits = "{(ROOT / "signoff" / "ringvco.limits.toml").as_posix()}"')
    (tmp_path / "lut.toml").write_text(text)
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(tmp_path)
        assert list(characterise.read_spec("lut.toml").geometries)[0] == "ringvco"


@pytest.mark.parametrize("old, new, message", [
    ('kit = "ihp-sg13g2"', 'kit = "nokit"', "kit 'nokit' is not on this machine"),
    ("[0.13, 0.18,", "[0.12, 0.18,", "below the 0.13 um"),
    ("mp = {w = 3.0, l = 0.13,", "mp = {w = 3.0, l = 0.12,", r"ratio15.mp l is below 0.13 um"),
    ("vgs = {start = 0.0, stop = 1.32,", "vgs = {start = 0.0, stop = 1.325,", "whole number of steps"),
    ("[20, 30, 50,", "[30, 20, 50,", "current_ua must increase"),
    ("mtn = {w = 0.4, l = 0.13, ng = 1}\n", "", "geometry ringvco must give exactly"),
    ("mn = {w = 2.0, l = 0.13, ng = 2}", "mn = {w = 2.0, l = 0.13, ng = 0}", "ng must be a whole number"),
    ('limits = "signoff/ringvco.limits.toml"', 'limits = "signoff/ringvco.limits.toml"\nseed = 1',
     r"unknown keys \['seed'\]"),
    ("[mos]", "[mos", "not valid TOML"),
    ('limits = "signoff/ringvco.limits.toml"', "limits = 5", "limits must be a path"),
    ("cap_ff = [2.5, 8]", 'cap_ff = [2.5, 8]\ndesign = "designs/ringvco.toml"',
     r"\[delay\]: unknown keys \['design'\]"),
    ("width_um = 2.0", "width_um = 2.0\nstep = 1", r"\[mos\]: unknown keys \['step'\]"),
    ('geometry = "ringvco"', 'geometry = "ringvco"\nseed = 1', r"\[check\]: unknown keys \['seed'\]"),
    ("per_decade = 20", "per_decade = 20\npoints = 5", r"\[start\]: unknown keys \['points'\]"),
    ("[delay.geometry.ringvco]", "[delay.geometry.ring-vco]", "not an identifier"),
    ('layout = ["ringvco"]', 'layout = ["nostage"]', "layout must name each geometry"),
    ('layout = ["ringvco"]', 'layout = ["ringvco", "ringvco"]', "layout must name each geometry"),
    ('layout = ["ringvco"]', 'layout = "ringvco"', "layout must be a list of geometry names"),
    ('geometry = "ringvco"', 'geometry = "nostage"', "geometry 'nostage' is not one of ringvco, ratio15"),
    ("rdeg = {w = 1.0, l = 6.0, b = 0}", "rdeg = {w = 1.0, l = 6.0}", r"rdeg must be \{w, l, b\}"),
    ("rdeg = {w = 1.0, l = 6.0, b = 0}", "rdeg = {w = 1.0, l = 6.0, b = -1}", "rdeg b must be a whole number of 0"),
    ("rdeg_v = 0.42", "rdeg_v = 0", "rdeg_v must be a positive number"),
    ("start = {stages = 3}", "start = {stages = 4}", "stages must be odd"),
    ("start = {stages = 3}", "start = {stages = 1}", "stages must be a whole number of 3 or more"),
    ("start = {stages = 3}", "start = {stages = 3.0}", "stages must be a whole number of 3 or more"),
    ("start_margin_tolerance_db = 1.0", "start_margin_tolerance_db = 0", "must be a positive number"),
    ("start_crossing_tolerance_pct = 3.0\n", "", "start_crossing_tolerance_pct"),
    ("per_decade = 20", "per_decade = 0", "per_decade must be a whole number of 1 or more"),
    ("frequency_hz = {start = 1e3, stop = 2e11}", "frequency_hz = {start = 1e3, stop = 9.9e4}",
     "must span two decades"),
    ("frequency_hz = {start = 1e3, stop = 2e11}", "frequency_hz = {start = 1e3}", r"must be \{start, stop\}"),
])
def test_spec_edit_refused(tmp_path, old, new, message):
    with pytest.raises(CharacteriseError, match=message):
        characterise.read_spec(spec_variant(tmp_path, old, new))


def test_spec_two_decades_just_met(tmp_path):
    path = spec_variant(tmp_path, "frequency_hz = {start = 1e3, stop = 2e11}",
                        "frequency_hz = {start = 1e3, stop = 1e5}")
    assert characterise.read_spec(path).band == characterise.Band(1e3, 1e5, 20)


def test_spec_without_geometries(tmp_path):
    text = SPEC.read_text()
    path = tmp_path / "lut.toml"
    path.write_text(text[:text.index("# GEOMETRIES")] + text[text.index("# The verdict needs"):])
    with pytest.raises(CharacteriseError, match=r"\[delay.geometry\] must hold named geometries"):
        characterise.read_spec(path)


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
    def run_ngspice(folder, deck, text, label, progress=None, files=None):
        raise CharacteriseError(f"{label}: ngspice exited with status 1")
    monkeypatch.setattr(characterise, "run_ngspice", run_ngspice)
    (tmp_path / "tt").mkdir()
    for name in ("nmos.npz", "start.npz"):
        (tmp_path / "tt" / name).write_bytes(b"from an earlier run")
    assert not characterise.build(spec, tmp_path, jobs=1, only=["tt"], out=io.StringIO())
    assert not (tmp_path / "tt" / "nmos.npz").exists() and not (tmp_path / "tt" / "start.npz").exists()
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
    assert lines.count("reset") == len(runs) + len(spec.currents)
    assert sum(line.startswith("tran ") for line in lines) == len(runs)
    assert "alter @vin" not in text


def test_post_layout_ring_holds_the_devices_as_extracted(spec):
    assert spec.layout == ("ringvco",)
    assert ("ringvco_layout", "ringvco", True) in spec.rings() and ("ringvco", "ringvco", False) in spec.rings()
    text, _ = characterise.table_deck(spec, corner(spec, "tt"))
    cells = {name: text.split(f".subckt stage_{name} ")[1].split(".ends")[0] for name in ("ringvco", "ringvco_layout")}
    assert "pre_layout" not in cells["ringvco"] and "XMP OUT IN ps VDD sg13_lv_pmos w=4u l=0.13u ng=2\n" in cells["ringvco"]
    # ten fingers of ng=1, as the extracted netlist of ringvco holds them (MP: drain shared, sources outer)
    assert cells["ringvco_layout"].count("pre_layout=0") == 10 and cells["ringvco_layout"].count(" ng=1 ") == 10
    assert ("XMPF0 OUT IN ps VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.38p pd=2.38u as=0.68p ps=4.68u pre_layout=0"
            in cells["ringvco_layout"])
    assert ("XMTPF0 TAP OUT VDDO VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p pd=2.28u as=0.272p ps=2.28u "
            "pre_layout=0" in cells["ringvco_layout"])
    assert "v(n1_ringvco_layout)" in text and "v(x2_ringvco_layout.ps)" in text


def test_four_fingers_share_their_inner_sides():
    device = dataclasses.replace(characterise.read_spec(SPEC).geometries["ratio3"]["mps"])
    lines = characterise.fingers("XMPS", "ps", "VBP", "VDD", "VDD", "sg13_lv_pmos", device)
    assert device.ng == 4 and len(lines) == 4
    # S D S D S: the outer sources carry z1 of diffusion, every inner side half of z2
    assert "ad=0.57p pd=3.38u as=1.02p ps=6.68u" in lines[0]
    assert "ad=0.57p pd=3.38u as=0.57p ps=3.38u" in lines[1] and "ad=0.57p pd=3.38u as=0.57p ps=3.38u" in lines[2]
    assert "ad=0.57p pd=3.38u as=1.02p ps=6.68u" in lines[3]


def test_diffusion_lengths_are_the_kit_s():
    text = (kit.kit_root() / "libs.tech" / "ngspice" / "models" / "sg13g2_moslv_mod.lib").read_text()
    found = set(re.findall(r"z1=([0-9.e-]+) z2=([0-9.e-]+)", text))
    assert found == {(f"{characterise.Z1_UM:g}e-6", f"{characterise.Z2_UM:g}e-6")}


def test_table_deck_start_runs(spec):
    text, _ = characterise.table_deck(spec, corner(spec, "tt"))
    lines = text.splitlines()
    start = lines.index("source start.cir")
    assert lines.index(f"* DELAY POINT {len(spec.currents) * len(spec.caps) - 1:02d}") < start
    assert sum(line.startswith("ac dec 20 1000 2e+11") for line in lines[start:]) == len(spec.currents)
    assert sum(line.startswith("ac ") for line in lines) == len(spec.currents)
    assert "alterparam current=2e-05" in lines[start:] and "alterparam current=0.001" in lines[start:]
    assert f"wrdata start_10.dat {' '.join(characterise.start_columns(spec.geometries))}" in lines
    assert "let y21_im_long = imag(-i(vao_long))" in lines


def test_start_circuit_tt(spec):
    lines = characterise.start_circuit(spec, corner(spec, "tt")).splitlines()
    assert lines[:3] == ["* abode lut start stages, corner tt", ".lib cornerMOSlv.lib mos_tt", ".temp 27"]
    assert lines[-1] == ".end" and not any(line.startswith((".control", "tran", "ac ")) for line in lines)
    assert sum(line.startswith(".subckt stage_") for line in lines) == len(spec.geometries)
    for name in spec.geometries:
        assert f"XR_{name} dc_{name} dc_{name} tr_{name} vbp_{name} vbn_{name} vdd vddo 0 stage_{name}" in lines
        for source, nodes, level in (("VAI", "ia", 1), ("VAO", "oa", 0), ("VBI", "ib", 0), ("VBO", "ob", 1)):
            assert f"{source}_{name} {nodes}_{name} m_{name} dc 0 ac {level}" in lines
        assert f".nodeset v(vbp_{name}_diode)=0.6 v(vbn_{name}_diode)=0.6" in lines
    assert "XPB_long vbp_long_diode vbp_long_diode vdd vdd sg13_lv_pmos w=8u l=0.18u ng=2" in lines
    assert "XMNS ns VBN VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2" in lines


def test_ring_circuit_tt(spec):
    lines = characterise.ring_circuit(spec, corner(spec, "tt")).splitlines()
    assert "X0 probe_x n0 t0 vbp_ringvco vbn_ringvco vdd vddo 0 stage_ringvco" in lines
    assert "X2 n1 n2 t2 vbp_ringvco vbn_ringvco vdd vddo 0 stage_ringvco" in lines
    assert not any(line.startswith("X3 ") for line in lines)
    assert "VPROBE probe_x n2 dc 0 ac {run1}" in lines and "IPROBE 0 probe_x dc 0 ac {run2}" in lines
    assert "IBP_ringvco vbp_ringvco_diode 0 0.00012" in lines
    assert "EBN_ringvco vbn_ringvco 0 vbn_ringvco_diode 0 1" in lines


def test_ring_circuit_five_stages(spec):
    five = dataclasses.replace(spec, check=dict(spec.check, stages=5))
    lines = characterise.ring_circuit(five, corner(spec, "tt")).splitlines()
    assert "X4 n3 n4 t4 vbp_ringvco vbn_ringvco vdd vddo 0 stage_ringvco" in lines
    assert "VPROBE probe_x n4 dc 0 ac {run1}" in lines


def test_check_deck_tt(spec):
    text, _ = characterise.check_deck(spec, corner(spec, "tt"))
    lines = text.splitlines()
    assert "XR r 0 0 rppd w=1u l=6u b=0" in lines and "VR r 0 0.42" in lines
    assert ".lib cornerRES.lib res_typ" in lines
    assert ".lib cornerMOSlv.lib mos_tt" in lines
    assert "set num_threads=1" in lines
    probe = lines.index("source ring.cir")
    assert lines.index("wrdata ring.dat " + " ".join(characterise.ring_vectors(["ringvco"]))) < probe
    assert ".ic v(n1_ringvco)=0 v(n2_ringvco)=1.2" in lines
    assert "X1_ringvco n3_ringvco n1_ringvco t1_ringvco vbp_ringvco vbn_ringvco vdd vddo 0 stage_ringvco" in lines
    assert lines[probe:].count("ac dec 20 1000 2e+11") == 2
    assert "wrdata ring_00_v.dat x_re x_im j_re j_im" in lines and "wrdata ring_00_i.dat x_re x_im j_re j_im" in lines
    assert lines.index("alterparam run2=1") > lines.index("wrdata ring_00_v.dat x_re x_im j_re j_im")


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


# START TABLE FROM THE RUN FILES

FREQUENCY = 1e3 * 10 ** (np.arange(167) / 20)


@pytest.fixture
def two_points(spec):
    return dataclasses.replace(spec, currents=[100e-6, 150e-6], geometries={"ringvco": spec.geometries["ringvco"]})


def start_files(folder, small, frequency=FREQUENCY, drop=None):
    columns = characterise.start_columns(small.geometries)
    folder.mkdir(exist_ok=True)
    for k, current in enumerate(small.currents):
        values = [frequency] + [np.full(len(frequency), (k + 1) * 1e-4 + n * 1e-6) for n in range(len(columns))]
        names = ["frequency", *columns]
        if drop is not None:
            del values[names.index(drop)], names[names.index(drop)]
        np.savetxt(folder / f"start_{k:02d}.dat", np.column_stack(values), fmt="%.10e", header=" ".join(names),
                   comments=" ")


def test_start_table_from_files(tmp_path, spec, two_points):
    start_files(tmp_path / "run", two_points)
    path = characterise.start_table(tmp_path / "run", two_points, corner(spec, "tt"))
    table = lut.StartTable(path, corner="tt")
    assert table.names == ["ringvco"] and list(table.currents) == [100e-6, 150e-6]
    assert np.allclose(table.frequencies, FREQUENCY, rtol=1e-9, atol=0)
    # columns run y11, y12, y21, y22 with real and imaginary parts, so y21 is the fifth and sixth
    assert table.grids["y21"][0, 1, 0] == pytest.approx(2e-4 + 4e-6 + 1j * (2e-4 + 5e-6), rel=1e-9)
    assert table.geometries["ringvco"]["mps"] == [8.0, 0.13, 2]
    assert table.meta["vdd"] == 1.2 and table.meta["generator"] == "abode lut"


def test_start_table_missing_column(tmp_path, spec, two_points):
    start_files(tmp_path / "run", two_points, drop="y12_im_ringvco")
    with pytest.raises(InputError, match="no column y12_im_ringvco"):
        characterise.start_table(tmp_path / "run", two_points, corner(spec, "tt"))


def test_start_table_missing_run(tmp_path, spec, two_points):
    start_files(tmp_path / "run", two_points)
    (tmp_path / "run" / "start_01.dat").unlink()
    with pytest.raises(InputError, match="start_01.dat"):
        characterise.start_table(tmp_path / "run", two_points, corner(spec, "tt"))


def test_start_table_frequencies_differ(tmp_path, spec, two_points):
    start_files(tmp_path / "run", two_points)
    first = (tmp_path / "run" / "start_00.dat").read_text()
    start_files(tmp_path / "run", two_points, frequency=FREQUENCY * 1.001)
    (tmp_path / "run" / "start_00.dat").write_text(first)
    with pytest.raises(LutError, match="frequencies of start_01.dat differ"):
        characterise.start_table(tmp_path / "run", two_points, corner(spec, "tt"))


@pytest.mark.parametrize("frequency", [FREQUENCY[1:], FREQUENCY[:-1], FREQUENCY * 1.5])
def test_start_table_sweep_not_the_band(tmp_path, spec, two_points, frequency):
    start_files(tmp_path / "run", two_points, frequency=frequency)
    with pytest.raises(LutError, match="not 1000 to 2e"):
        characterise.start_table(tmp_path / "run", two_points, corner(spec, "tt"))
    assert not (tmp_path / "start.npz").exists()


# START CHECK

def verdict(turns, margin, *gains):
    crossings = tuple(start.Crossing(frequency, gain, 1) for frequency, gain in gains)
    return start.Verdict(turns == 0, turns, crossings, margin, 5e9, 45.0)


@pytest.mark.parametrize("table, direct, passed", [(17.0, 16.01, True), (16.0, 16.99, True), (17.0, 15.99, False),
                                                   (15.99, 17.0, False)])
def test_compare_db_tolerance(table, direct, passed):
    ok, line = characterise.compare_db("margin", table, direct, 1.0)
    assert ok is passed
    assert ("within 1 dB" if passed else "past 1 dB") in line


@pytest.mark.parametrize("table, direct", [(1.0, None), (None, 1.0), (math.inf, 1.0), (1.0, math.nan)])
def test_compare_db_without_figure(table, direct):
    ok, line = characterise.compare_db("margin", table, direct, 1.0)
    assert ok is False and "no comparison" in line


def test_largest_crossing_in_either_order():
    assert characterise.largest_crossing(verdict(1, 10.0, (1e9, 7.0), (3e9, 0.2))) == 1e9
    assert characterise.largest_crossing(verdict(1, 10.0, (3e9, 0.2), (1e9, 7.0))) == 1e9
    assert characterise.largest_crossing(verdict(0, math.inf)) is None


def test_compare_verdicts_agree():
    lines = characterise.compare_verdicts("ringvco", verdict(1, 16.8, (1.571e9, 6.9)),
                                          verdict(1, 16.85, (1.572e9, 6.96)), 1.0, 3.0)
    assert [ok for ok, _ in lines] == [True, True, True]
    assert lines[0][1] == "start turns (ringvco): table 1, direct 1"


@pytest.mark.parametrize("table, failed", [
    (verdict(0, 16.85, (1.572e9, 6.96)), 0),
    (verdict(1, 18.0, (1.572e9, 6.96)), 1),
    (verdict(1, 16.85, (1.62e9, 6.96)), 2),
    (verdict(1, 16.85, (1.52e9, 6.96)), 2),
    (verdict(1, math.inf), 1),
])
def test_compare_verdicts_one_figure_off(table, failed):
    lines = characterise.compare_verdicts("ringvco", table, verdict(1, 16.85, (1.572e9, 6.96)), 1.0, 3.0)
    assert [ok for ok, _ in lines].count(False) >= 1 and lines[failed][0] is False


class FixedTable:
    def __init__(self, result):
        self.result = result

    def verdict(self, geometry, stages, current):
        assert (geometry, stages, current) == ("ringvco", 3, near(120e-6))
        if isinstance(self.result, Exception):
            raise self.result
        return self.result


def probe_runs(folder, loop):
    """Tian's two runs for a return ratio T: with v(x) = 1 and j = 0 in run 1 and v(x) = 1, j = -(1 + T) in run 2."""
    ones = np.ones(len(FREQUENCY))
    for suffix, j in (("v", 0 * ones), ("i", -(1 + loop))):
        columns = [FREQUENCY, ones, 0 * ones, np.real(j), np.imag(j)]
        np.savetxt(folder / f"ring_00_{suffix}.dat", np.column_stack(columns), fmt="%.12e",
                   header="frequency x_re x_im j_re j_im", comments=" ")


def three_poles(gain):
    return gain ** 3 / (1 + 1j * FREQUENCY / 1e9) ** 3


def test_start_checks_against_the_probe_runs(tmp_path, spec):
    probe_runs(tmp_path, three_poles(3.0))
    lines = characterise.start_checks(spec, FixedTable(start.verdict(FREQUENCY, three_poles(3.02))), tmp_path)
    assert [ok for ok, _ in lines] == [True, True, True]
    direct = start.verdict(FREQUENCY, three_poles(3.0)).margin_db
    assert direct == pytest.approx(20 * math.log10(27 / 8), abs=0.1)
    assert f"direct {direct:.3f} dB" in lines[1][1]


@pytest.mark.parametrize("gain, failed", [(1.9, [0, 1]), (3.4, [1]), (2.65, [1])])
def test_start_checks_table_off_the_probe(tmp_path, spec, gain, failed):
    probe_runs(tmp_path, three_poles(3.0))
    lines = characterise.start_checks(spec, FixedTable(start.verdict(FREQUENCY, three_poles(gain))), tmp_path)
    assert [index for index, (ok, _) in enumerate(lines) if not ok] == failed


def test_start_checks_without_probe_runs(tmp_path, spec):
    lines = characterise.start_checks(spec, FixedTable(verdict(1, 16.8, (1.57e9, 6.9))), tmp_path)
    assert len(lines) == 1 and lines[0][0] is False
    assert "start (ringvco, 3 stages, 120 uA): no comparison" in lines[0][1]


def test_start_checks_table_refuses(tmp_path, spec):
    lines = characterise.start_checks(spec, FixedTable(LutError("starving current outside the table")), tmp_path)
    assert lines == [(False, "start (ringvco, 3 stages, 120 uA): no comparison (starving current outside the table)")]


def test_start_checks_garbled_probe_run(tmp_path, spec):
    tmp_path.joinpath("ring_00_v.dat").write_text(" frequency x_re x_im j_re j_im\n 1e3 0.5 0 nan 0\n")
    tmp_path.joinpath("ring_00_i.dat").write_text(" frequency x_re x_im j_re j_im\n 1e3 0.5 0 0 0\n")
    lines = characterise.start_checks(spec, FixedTable(verdict(1, 16.8, (1.57e9, 6.9))), tmp_path)
    assert len(lines) == 1 and lines[0][0] is False and "no comparison" in lines[0][1]
