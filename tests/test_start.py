import json
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from abode import characterise, emit, measure, runs, start  # noqa: E402
from abode import design as design_file  # noqa: E402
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


# START BENCH RUNS

START = ROOT / "benches" / "start.sp"
START_RANGE = ROOT / "benches" / "start_range.sp"


def test_the_start_decks_split_into_their_points():
    head, points = runs.deck_points(START_RANGE.read_text())
    assert head.startswith("* ringvco start testbench") and head.rstrip().endswith("v(xdut.vring) v(band)")
    assert [point.wave for point in points] == ["start_b0_01.dat", "start_b0_02.dat", "start_b1_01.dat", "start_b1_02.dat"]
    assert [point.stop_ns for point in points] == [250.0] * 4
    assert all(point.text.count("alter eband gain=") == 1 for point in points)
    _, points = runs.deck_points(START.read_text())
    assert [(point.wave, point.stop_ns) for point in points] == [("start_b0_00.dat", 630.0), ("start_b1_00.dat", 630.0)]


def test_a_point_without_a_largest_step_keeps_none():
    head, points = runs.deck_points(START_RANGE.read_text().replace(" 0 50p\n", "\n"))
    deck = runs.single_point(head, points[0], 140.0)
    assert "tran 10p 140n\nwrdata start_b0_01.dat" in deck


def test_one_point_as_a_deck_of_its_own():
    head, points = runs.deck_points(START_RANGE.read_text())
    deck = runs.single_point(head, points[2], 140.0)
    assert deck.startswith(head) and deck.endswith("destroy all\n.endc\n.end\n")
    assert "tran 10p 140n 0 50p\nwrdata start_b1_01.dat" in deck
    assert "alter eband gain=1\nalter vc dc=0.27\n" in deck
    assert deck.count("tran ") == 1 and "start_b0_01.dat" not in deck and "250n" not in deck


@pytest.mark.parametrize("change, says", [
    (lambda text: text.replace("* BAND", "* band"), "no '\\* POINT NN' lines"),
    (lambda text: text.replace(".endc\n.end\n", ".endc\n"), "does not end with .endc and .end"),
    (lambda text: text.replace("tran 10p 250n 0 50p\nwrdata start_b0_02", "tran 10p 250n 0 50p\ntran 10p 9n\nwrdata start_b0_02"),
     "BAND 0, POINT 02: 2 tran lines"),
    (lambda text: text.replace("tran 10p 250n 0 50p\nwrdata start_b0_02", "tran 10p 250n 1n 50p\nwrdata start_b0_02"),
     "BAND 0, POINT 02: 0 tran lines"),
    (lambda text: text.replace("wrdata start_b1_01.dat", "print"), "BAND 1, POINT 01: 1 tran lines with a stop in ns and 0"),
    (lambda text: text.replace("tran 10p 250n 0 50p\nwrdata start_b1_02", "tran 10p 250u 0 50p\nwrdata start_b1_02"),
     "0 tran lines"),
    (lambda text: text.replace("tran 10p 250n 0 50p\nwrdata start_b1_02", "tran 10p x250n 0 50p\nwrdata start_b1_02"),
     "not a number"),
    (lambda text: text.replace("start_b1_02.dat", "start_b1_01.dat"), "share a file"),
])
def test_a_garbled_start_deck_is_refused(change, says):
    with pytest.raises(runs.RunError, match=says):
        runs.deck_points(change(START_RANGE.read_text()))


def cut(starts, stops=(630.0,), short=140.0):
    """start_runs on points that start at STARTS (ns, None for never) with a judge that reads the stop time alone."""
    points = [runs.DeckPoint("", f"start_b0_0{n}.dat", stop) for n, stop in enumerate(stops)]
    ran = []

    def simulate(point, stop_ns):
        ran.append((point.wave, stop_ns))
        return Path("/runs") / f"{point.wave}_{stop_ns:g}"

    def judge(path):
        wave, stop = path.parent.name.rsplit("_", 1)
        begins = starts[int(wave[-5])]
        if begins is None or begins > float(stop):
            raise measure.NoFigure(f"no start by {stop} ns")
        return begins - 90.0
    return runs.start_runs(points, short, simulate, judge), ran


def test_a_point_that_starts_in_the_short_window_runs_once():
    found, ran = cut([112.0])
    assert found == {"start_b0_00.dat": (22.0, 140.0)}
    assert ran == [("start_b0_00.dat", 140.0)]


@pytest.mark.parametrize("begins", [140.5, 600.0])
def test_a_later_start_runs_again_to_the_full_window(begins):
    found, ran = cut([begins])
    assert found == {"start_b0_00.dat": (begins - 90.0, 630.0)}
    assert ran == [("start_b0_00.dat", 140.0), ("start_b0_00.dat", 630.0)]


def test_no_start_by_the_full_window_gives_the_reason():
    found, ran = cut([None])
    assert found == {"start_b0_00.dat": ("no start by 630 ns", 630.0)}
    assert len(ran) == 2


def test_a_point_shorter_than_the_short_window_runs_once_to_its_own_stop():
    found, ran = cut([None, 112.0], stops=(120.0, 630.0))
    assert ran == [("start_b0_00.dat", 120.0), ("start_b0_01.dat", 140.0)]
    assert found["start_b0_00.dat"] == ("no start by 120 ns", 120.0)


def test_a_failed_run_or_wave_is_no_figure():
    points = [runs.DeckPoint("", "start_00.dat", 630.0)]

    def failing(point, stop_ns):
        raise characterise.CharacteriseError("ngspice exited with status 1")
    with pytest.raises(characterise.CharacteriseError):
        runs.start_runs(points, 140.0, failing, lambda path: 1.0)

    def garbled(path):
        raise measure.InputError(f"{path}: empty")
    with pytest.raises(measure.InputError):
        runs.start_runs(points, 140.0, lambda point, stop: Path("/runs"), garbled)


# START BENCH COMMAND, WITH A STAND-IN FOR NGSPICE

FAKE_NGSPICE = """#!{python}
import json, os, re, sys
import numpy as np
deck = open(sys.argv[-1]).read()
stop = float(re.search(r"^tran \\S+ (\\S+)n(?: 0 \\S+p)?$", deck, re.M).group(1)) * 1e-9
wave = re.search(r"^wrdata (\\S+) ", deck, re.M).group(1)
if os.environ.get("FAKE_STATUS"):
    sys.exit(int(os.environ["FAKE_STATUS"]))
begins = json.loads(os.environ["FAKE_STARTS"]).get(wave)
time = np.arange(0, stop, 20e-12)
vdd = 1.2 * np.clip(time / 100e-9, 0, 1)
amplitude = np.where(begins is not None and time >= (begins or 0) * 1e-9, 1.0, 0.1)
out = 0.6 + 0.6 * np.clip(4 * amplitude * np.sin(2 * np.pi * 1e9 * time), -1, 1)
np.savetxt(wave, np.column_stack([time, out, vdd, out, out, out]),
           header="time v(out) v(vdd) v(xdut.n0) v(xdut.n1) v(xdut.n2)", comments="")
print("fake run of", wave, "to", stop)
"""


@pytest.fixture
def fake_bench(tmp_path):
    tools = tmp_path / "bin"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text(FAKE_NGSPICE.format(python=sys.executable))
    fake.chmod(0o755)
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    run = tmp_path / "run"
    run.mkdir()
    return tmp_path


def start_command(folder, starts, deck=START, design="designs/ringvco.toml", status=None, unset=()):
    env = dict(os.environ, PATH=f"{folder / 'bin'}{os.pathsep}{os.environ['PATH']}", FAKE_STARTS=json.dumps(starts),
               SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_NETLIST=str(folder / "cells.spice"),
               SIGNOFF_DIR=str(folder / "run"))
    if status is not None:
        env["FAKE_STATUS"] = str(status)
    for key in unset:
        env.pop(key)
    result = subprocess.run([sys.executable, "benches/start.py", str(deck), "--design", design], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    return result, {name: float(value) for name, value in figures.items()}


def test_both_bands_start_in_the_short_window(fake_bench):
    result, figures = start_command(fake_bench, {"start_b0_00.dat": 95.5, "start_b1_00.dat": 93.5})
    assert result.returncode == 0, result.stderr
    assert figures == pytest.approx({"b0_t_osc_ns": 16.0, "b1_t_osc_ns": 14.0, "t_osc_ns": 16.0}, abs=0.05)
    assert sorted(path.name for path in (fake_bench / "run").iterdir()) == ["start_b0_00_140ns", "start_b1_00_140ns"]
    deck = (fake_bench / "run" / "start_b1_00_140ns" / "point.sp").read_text()
    assert deck.startswith(f"* start point run\n.include {fake_bench / 'header.spice'}\n"
                           f".include {fake_bench / 'cells.spice'}\n")
    assert "alter eband gain=1\nalter vc dc=0.12\ntran 10p 140n 0 50p\nwrdata start_b1_00.dat" in deck


def test_a_late_band_runs_again_and_sets_the_row(fake_bench):
    result, figures = start_command(fake_bench, {"start_b0_00.dat": 95.5, "start_b1_00.dat": 395.5})
    assert result.returncode == 0, result.stderr
    assert figures == pytest.approx({"b0_t_osc_ns": 16.0, "b1_t_osc_ns": 316.0, "t_osc_ns": 316.0}, abs=0.05)
    assert "start_b1_00.dat: no start by 140 ns, run again to 630 ns" in result.stderr
    assert (fake_bench / "run" / "start_b1_00_630ns" / "start_b1_00.dat").exists()


def test_a_band_that_never_starts_leaves_the_row_unmeasured(fake_bench):
    result, figures = start_command(fake_bench, {"start_b0_00.dat": 95.5})
    assert result.returncode == 0, result.stderr
    assert list(figures) == ["b0_t_osc_ns"]
    assert "b1_t_osc_ns: " in result.stderr and "by 630 ns" in result.stderr
    assert "t_osc_ns: band 1 has no figure" in result.stderr


def test_a_failed_simulation_fails_the_command(fake_bench):
    result, figures = start_command(fake_bench, {}, status=1)
    assert result.returncode == 1 and figures == {}
    assert "ngspice exited with status 1" in result.stderr


def test_the_command_needs_signoff_s_folders(fake_bench):
    result, _ = start_command(fake_bench, {}, unset=("SIGNOFF_NETLIST",))
    assert result.returncode == 2 and "SIGNOFF_NETLIST not set" in result.stderr


def test_a_deck_of_other_bands_than_the_design_fails(fake_bench):
    result, figures = start_command(fake_bench, {"start_b0_00.dat": 95.5, "start_b1_00.dat": 95.5},
                                    design="designs/ringvco_starved.toml")
    assert result.returncode == 2 and figures == {}
    assert "names band 0, not one of the design's 1" in result.stderr


def test_one_band_keeps_its_names(fake_bench):
    starved = design_file.load(ROOT / "designs" / "ringvco_starved.toml")
    deck = fake_bench / "start_range.sp"
    deck.write_text(emit.start_bench(starved, "designs/ringvco_starved.toml", [1, 2]))
    result, figures = start_command(fake_bench, {"start_01.dat": 95.5, "start_02.dat": 93.5}, deck=deck,
                                    design="designs/ringvco_starved.toml")
    assert result.returncode == 0, result.stderr
    assert figures == pytest.approx({"t_osc_mid_ns": 16.0, "t_osc_hi_ns": 14.0}, abs=0.05)


def test_the_signoff_environment_names_what_is_unset():
    found, missing = runs.signoff_environment({"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "", "OTHER": "x"})
    assert found == {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "", "SIGNOFF_DIR": None}
    assert missing == ["SIGNOFF_NETLIST", "SIGNOFF_DIR"]
