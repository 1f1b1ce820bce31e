import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from abode import design, emit, loop, probe  # noqa: E402
from abode.probe import ProbeError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "probe"
BLOCK = ROOT / "cells" / "ringvco.spice"
STARVED = design.load(ROOT / "designs" / "ringvco_starved.toml")


# PROBE LINE

def test_probe_line_with_and_without_a_side_net():
    assert probe.probe_of("* title\n* probe: 2 um of gates on vr\nV1 a 0 1\n") == (2.0, "vr", None)
    assert probe.probe_of("* probe: 6 um of gates on n2, drains or sources on n0\n") == (6.0, "n2", "n0")


@pytest.mark.parametrize("text", ["* title\nV1 a 0 1\n", "* probe: 2 um of gates on vr\n* probe: 6 um of gates on n2\n",
                                  "* probe: gates on vr\n", "* probe: two um of gates on vr\n"])
def test_missing_or_garbled_probe_line_is_refused(text):
    with pytest.raises(ProbeError):
        probe.probe_of(text)


# INSERTION

@pytest.mark.parametrize("netlist, cell, pair", [
    (BLOCK.read_text(), "ringvco", design.load(ROOT / "designs" / "ringvco.toml").devices["mi"].w),
    (emit.netlist(STARVED, "x"), STARVED.name, STARVED.devices["mi"].w)], ids=["block", "starved"])
def test_schematic_loop_break_moves_the_ota_input_gate(netlist, cell, pair):
    text, moved = probe.insert(netlist, cell, "vr", width=pair)
    assert moved == 1
    assert "VPROBE probe_x vr dc 0 ac {run1}" in text
    assert "IPROBE 0 probe_x dc 0 ac {run2}" in text
    assert any(line.startswith("XMI2 d2 probe_x tl tl") for line in text.splitlines())


def test_schematic_ring_break_moves_stage_0_only():
    width = STARVED.devices["mp"].w + STARVED.devices["mn"].w
    text, moved = probe.insert(emit.netlist(STARVED, "x"), STARVED.name, "n2", "n0", width)
    assert moved == 2
    moved_lines = [line for line in text.splitlines() if " probe_x " in line and line[0] == "X"]
    assert all("xs0" in line for line in moved_lines)
    assert f".subckt {STARVED.name}_stage" not in text


def test_extracted_pieces_and_swapped_terminals():
    text, moved = probe.insert((CASES / "extracted.spice").read_text(), "ringcut", "n2", "n0", 3.0)
    assert moved == 2
    lines = {line.split()[0]: line for line in text.splitlines() if line and line[0] in "XRCV"}
    assert lines["X0"].split()[2] == "probe_x" and lines["X1"].split()[2] == "probe_x"
    assert lines["X2"].split()[2] == "n2" and lines["X3"].split()[2] == "n1"
    assert lines["VPROBE"].split()[2] == "n2__a_2t0"
    assert "as=0.34p" in lines["X1"]


def test_coupling_from_the_gate_net_to_the_moved_stage_moves_too():
    text, _ = probe.insert((CASES / "extracted.spice").read_text(), "ringcut", "n2", "n0", 3.0)
    lines = {line.split()[0]: line.split() for line in text.splitlines() if line and line[0] == "C"}
    assert lines["C2"][1:3] == ["n0__a_3t0", "probe_x"]
    assert lines["C3"][1:3] == ["probe_x", "xs0_ps__a_1t1"]
    assert lines["C0"][1:3] == ["n2__a_2t0", "VSS"]
    assert lines["C4"][1:3] == ["n2", "n1"]


@pytest.mark.parametrize("width", [2.9, 3.1])
def test_gate_width_just_off_the_probe_line_is_refused(width):
    with pytest.raises(ProbeError, match="um wide"):
        probe.insert((CASES / "extracted.spice").read_text(), "ringcut", "n2", "n0", width)


@pytest.mark.parametrize("text, says", [
    (".subckt top a\nX1 a b c d sg13_lv_nmos w=1u l=1u\n", "no .ends"),
    ("X1 a b c d sg13_lv_nmos w=1u l=1u\n", "outside any .subckt"),
    (".subckt top a\nQ1 a b c npn\n.ends\n", "not read here"),
    (".subckt top a\nX1 a b c d sg13_lv_nmos w=1u l=1u\n.ends\n", "no MOS gate on net vr"),
    (".subckt other a\n.ends\n", "no .subckt top"),
    (".subckt top a\nX1 a vr c d sg13_lv_nmos w=1u\nR1 probe_x a 1\n.ends\n", "already has a net probe_x"),
    ("+ w=1u\n", "continuation"),
])
def test_netlists_that_cannot_take_the_probe(text, says):
    with pytest.raises(ProbeError, match=says):
        probe.insert(text, "top", "vr")


# FIGURES FROM THE PROBE RUNS

FREQUENCY = np.logspace(3, 11, 161)


def two_pole(gain, first, second):
    s = 1j * FREQUENCY
    return gain / ((1 + s / first) * (1 + s / second))


def write_runs(folder, bench, index, t, band=None):
    """The two probe runs of a loop whose gain is t, for a forward side of 1 mS and a return side of 1 S."""
    y_f, y_r = 1e-3, 1.0
    g = -t * (y_r + y_f)
    d = y_f + y_r - g
    stem = f"{bench}_{index:02d}" if band is None else f"{bench}_b{band}_{index:02d}"
    for tag, x, j in (("v", y_r / d, y_f * y_r / d), ("i", 1 / d, (g - y_r) / d)):
        rows = np.column_stack([FREQUENCY, x.real, x.imag, j.real, j.imag])
        np.savetxt(folder / f"{stem}_{tag}.dat", rows, header="frequency x_re x_im j_re j_im", comments="")


def test_loop_gain_from_the_two_runs(tmp_path):
    t = two_pole(100, 1e6, 1e8)
    write_runs(tmp_path, "loop", 0, t)
    (f, measured), = probe.loop_gains(tmp_path, "loop", 1)
    assert np.allclose(measured, t, rtol=1e-6)


@pytest.mark.parametrize("low, high", [(3e8, 3e7), (3e7, 3e8)])
def test_pm_deg_is_the_smaller_of_vc_lo_and_vc_hi_in_either_order(tmp_path, low, high):
    for index, second in enumerate((low, 1e9, high)):
        write_runs(tmp_path, "loop", index, two_pole(100, 1e6, second))
    figures, reasons = probe.loop_figures(probe.loop_gains(tmp_path, "loop"))
    values = dict(figures)
    assert values["pm_deg"] == pytest.approx(min(values["pm_lo_deg"], values["pm_hi_deg"]))
    assert values["pm_deg"] < values["pm_mid_deg"]
    assert not reasons


def test_a_point_without_unity_gain_leaves_pm_deg_out(tmp_path):
    for index, gain in enumerate((100, 100, 0.5)):
        write_runs(tmp_path, "loop", index, two_pole(gain, 1e6, 1e8))
    figures, reasons = probe.loop_figures(probe.loop_gains(tmp_path, "loop"))
    assert "pm_deg" not in dict(figures) and reasons


def test_a_missing_run_is_refused(tmp_path):
    write_runs(tmp_path, "loop", 0, two_pole(100, 1e6, 1e8))
    (tmp_path / "loop_00_i.dat").unlink()
    with pytest.raises(ProbeError):
        probe.loop_gains(tmp_path, "loop", 1)


def test_a_garbled_run_is_refused(tmp_path):
    write_runs(tmp_path, "loop", 0, two_pole(100, 1e6, 1e8))
    (tmp_path / "loop_00_v.dat").write_text("frequency x_re x_im j_re j_im\n1 2 3\n")
    with pytest.raises(ProbeError):
        probe.loop_gains(tmp_path, "loop", 1)


def ring_gain(gain):
    s = 1j * FREQUENCY
    return (gain / (1 + s / 1e8)) ** 3


@pytest.mark.parametrize("gains", [(10, 4, 6), (6, 4, 10)])
def test_ring_margin_is_the_least_of_the_points_in_either_order(tmp_path, gains):
    for index, gain in enumerate(gains):
        write_runs(tmp_path, "ring", index, ring_gain(gain))
    values = dict(probe.ring_figures(probe.loop_gains(tmp_path, "ring"))[0])
    assert values["gain_margin_db"] == pytest.approx(20 * math.log10(4 ** 3 / 8), rel=0.02)
    assert values["gain_margin_db"] == pytest.approx(min(values[f"gain_margin_{p}_db"] for p in ("lo", "mid", "hi")))


def test_a_resting_point_leaves_the_ring_margins_out(tmp_path):
    for index, gain in enumerate((4, 1.9, 4)):
        write_runs(tmp_path, "ring", index, ring_gain(gain))
    figures, reasons = probe.ring_figures(probe.loop_gains(tmp_path, "ring"))
    values = dict(figures)
    assert values["turns_mid"] == 0
    assert "gain_margin_db" not in values and "phase_deg" not in values


# ROWS OVER THE BANDS

def band_loops(folder, seconds):
    """Loop runs of two bands whose second poles (lo, mid, hi) are seconds[band]."""
    for band, poles in enumerate(seconds):
        for index, second in enumerate(poles):
            write_runs(folder, "loop", index, two_pole(100, 1e6, second), band)
    return [probe.loop_figures(probe.loop_gains(folder, "loop", band=band)) for band in range(len(seconds))]


@pytest.mark.parametrize("worse", [0, 1])
def test_loop_rows_take_the_worse_band_in_either_order(tmp_path, worse):
    seconds = [(3e8, 1e9, 3e8), (1e8, 2e8, 2e8)]
    if worse == 0:
        seconds.reverse()
    figures, reasons = probe.band_figures(band_loops(tmp_path, seconds), probe.LOOP_ROWS)
    values = dict(figures)
    assert not reasons
    assert values["pm_deg"] == values[f"b{worse}_pm_deg"] < values[f"b{1 - worse}_pm_deg"]
    assert values["pm_mid_deg"] == values[f"b{worse}_pm_mid_deg"] < values[f"b{1 - worse}_pm_mid_deg"]
    assert list(values)[-2:] == ["pm_deg", "pm_mid_deg"]
    assert f"b{worse}_ugf_lo_mhz" in values


def test_a_band_without_a_margin_leaves_the_row_out(tmp_path):
    for index in range(3):
        write_runs(tmp_path, "loop", index, two_pole(100, 1e6, 1e8), 0)
        write_runs(tmp_path, "loop", index, two_pole(0.5 if index == 2 else 100, 1e6, 1e8), 1)
    results = [probe.loop_figures(probe.loop_gains(tmp_path, "loop", band=band)) for band in range(2)]
    figures, reasons = probe.band_figures(results, probe.LOOP_ROWS)
    values = dict(figures)
    assert "pm_deg" not in values and "pm_mid_deg" in values and "b0_pm_deg" in values
    assert "pm_deg: band 1 has no figure" in reasons
    assert any(reason.startswith("band 1: loop at hi:") for reason in reasons)


def test_a_missing_band_run_is_refused(tmp_path):
    band_loops(tmp_path, [(3e8, 1e9, 3e8)])
    with pytest.raises(ProbeError, match="loop_b1_00_v.dat"):
        probe.loop_gains(tmp_path, "loop", band=1)
    with pytest.raises(ProbeError, match="loop_00_v.dat"):
        probe.loop_gains(tmp_path, "loop")


@pytest.mark.parametrize("weaker", [0, 1])
def test_ring_rows_take_the_weaker_band_in_either_order(tmp_path, weaker):
    gains = [(10, 4, 6), (6, 5, 10)]
    if weaker == 1:
        gains.reverse()
    for band, per_point in enumerate(gains):
        for index, gain in enumerate(per_point):
            write_runs(tmp_path, "ring", index, ring_gain(gain), band)
    results = [probe.ring_figures(probe.loop_gains(tmp_path, "ring", band=band)) for band in range(2)]
    values = dict(probe.band_figures(results, probe.RING_ROWS)[0])
    assert values["gain_margin_db"] == values[f"b{weaker}_gain_margin_db"] < values[f"b{1 - weaker}_gain_margin_db"]
    assert values["gain_margin_db"] == pytest.approx(20 * math.log10(4 ** 3 / 8), rel=0.02)
    assert values["phase_deg"] == min(values["b0_phase_deg"], values["b1_phase_deg"])


# STEP CROSS-CHECK

def write_step(folder, zeta, wn=2 * np.pi * 1.5e8):
    time = np.arange(0, 80e-9, 5e-12)
    tau = np.clip(time - 40e-9, 0, None)
    wd = wn * math.sqrt(1 - zeta ** 2)
    shape = 1 - np.exp(-zeta * wn * tau) * (np.cos(wd * tau) + zeta / math.sqrt(1 - zeta ** 2) * np.sin(wd * tau))
    vc = 0.26 + 0.02 * (time >= 40e-9)
    vr = 0.26 + 0.02 * shape + 0.005 * np.sin(2 * np.pi * 1.4e9 * time)
    out = 0.6 + 0.6 * np.clip(4 * np.sin(2 * np.pi * 1.4e9 * time), -1, 1)
    rows = np.column_stack([time, out, np.full_like(time, 1.2), vr, vc])
    np.savetxt(folder / "step.dat", rows, header="time v(out) v(vdd) v(xdut.vr) v(vc)", comments="")


@pytest.mark.parametrize("zeta, agrees", [(0.55, True), (0.27, False)])
def test_step_damping_against_the_probe(tmp_path, zeta, agrees):
    t = two_pole(100, 1e6, 2.3e8)
    margin, _, _ = loop.phase_margin(FREQUENCY, t)
    write_runs(tmp_path, "step", 0, t)
    write_step(tmp_path, zeta)
    figures, reasons = probe.step_figures(tmp_path, probe.loop_gains(tmp_path, "step", 1))
    values = dict(figures)
    # the per-period mean takes a little off the peak
    assert values["zeta_step"] == pytest.approx(zeta, rel=0.08)
    assert values["zeta_ac"] == pytest.approx(loop.damping_from_margin(margin))
    assert (0.71 <= values["zeta_ratio"] <= 1.41) is agrees


# PROBE COMMAND, WITH A STAND-IN FOR NGSPICE

FAKE_NGSPICE = """#!{python}
import re, sys
import numpy as np
deck = open(sys.argv[-1]).read()
f = np.logspace(3, 11, 161)
for name in re.findall(r"^wrdata (\\S+_([vi])\\.dat) ", deck, re.M):
    band = re.search(r"_b(\\d)_", name[0])
    second = 1e8 if band and band.group(1) == "1" else 3e8
    t = 100 / ((1 + 1j * f / 1e6) * (1 + 1j * f / second))
    y_f, y_r = 1e-3, 1.0
    g = -t * (y_r + y_f)
    d = y_f + y_r - g
    x, j = (y_r / d, y_f * y_r / d) if name[1] == "v" else (1 / d, (g - y_r) / d)
    np.savetxt(name[0], np.column_stack([f, x.real, x.imag, j.real, j.imag]), header="frequency x_re x_im j_re j_im",
               comments="")
"""


def probe_command(tmp_path, *options):
    tools = tmp_path / "bin"
    tools.mkdir(exist_ok=True)
    (tools / "ngspice").write_text(FAKE_NGSPICE.format(python=sys.executable))
    (tools / "ngspice").chmod(0o755)
    (tmp_path / "header.spice").write_text("* header\n")
    run = tmp_path / "run"
    run.mkdir(exist_ok=True)
    env = dict(os.environ, PATH=f"{tools}{os.pathsep}{os.environ['PATH']}", SIGNOFF_HEADER=str(tmp_path / "header.spice"),
               SIGNOFF_NETLIST=str(BLOCK), SIGNOFF_DIR=str(run))
    result = subprocess.run([sys.executable, "benches/probe.py", "benches/loop.sp", *options], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    return result, {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}


def test_the_loop_command_reads_every_band_of_the_design(tmp_path):
    result, figures = probe_command(tmp_path, "--design", "designs/ringvco.toml")
    assert result.returncode == 0, result.stderr
    assert figures["pm_deg"] == figures["b1_pm_deg"] < figures["b0_pm_deg"]
    assert figures["pm_mid_deg"] == figures["b1_pm_mid_deg"]
    assert figures["b1_pm_deg"] == pytest.approx(loop.phase_margin(FREQUENCY, two_pole(100, 1e6, 1e8))[0], abs=1e-3)


def test_the_loop_command_without_the_design_reads_one_band_and_fails_on_two(tmp_path):
    result, figures = probe_command(tmp_path)
    assert result.returncode == 1 and figures == {}
    assert "loop_00_v.dat" in result.stderr
