import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from abode import design, emit, probe, start  # noqa: E402
from abode.probe import ProbeError  # noqa: E402
from abode.start import StartError  # noqa: E402

RAIL = ROOT / "study" / "rail.toml"


def response(dc, poles):
    """T(f) of a gain over real poles, from 1 kHz to 100 GHz."""
    f = np.logspace(3, 11, 400)
    t = np.full(len(f), dc, dtype=complex)
    for pole in poles:
        t = t / (1 + 1j * f / pole)
    return f, t


# MODE COUNT

def test_three_poles_beyond_minus_one_give_a_growing_pair():
    f, t = response(20.0, [1e8, 1e8, 1e8])  # crosses -180 deg at |T| 20 / 8 = 2.5
    count = start.modes(f, t)
    assert count.modes == 2
    assert count.margin_db == pytest.approx(20 * math.log10(2.5), abs=0.05)


def test_three_poles_inside_minus_one_give_none():
    f, t = response(7.0, [1e8, 1e8, 1e8])  # |T| 7 / 8 at -180 deg
    count = start.modes(f, t)
    assert count.modes == 0
    assert count.margin_db == pytest.approx(20 * math.log10(8 / 7), abs=0.05)


@pytest.mark.parametrize("mirrored, expected", [(False, 1), (True, -1)])
def test_a_dc_start_beyond_minus_one_is_one_real_mode_with_its_sense(mirrored, expected):
    # -5 / (1 + s/p) closes to a real pole at s = 4p; its mirror has Im T negative above DC
    f, t = response(-5.0, [1e9])
    if mirrored:
        t = np.conj(t)
    count = start.modes(f, t)
    assert count.modes == expected
    assert count.dc_gain == pytest.approx(-5.0, rel=1e-3)
    assert count.margin_db == pytest.approx(20 * math.log10(5), abs=0.01)


def test_a_dc_start_inside_minus_one_adds_no_mode():
    f, t = response(-0.5, [1e9])
    assert start.modes(f, t).modes == 0


def test_a_sweep_that_starts_off_the_real_axis_or_ends_above_unity_is_refused():
    f, t = response(20.0, [1e2, 1e8, 1e8])  # the first pole lies below the sweep
    with pytest.raises(StartError, match="not near the real axis"):
        start.modes(f, t)
    f, t = response(20.0, [1e12, 1e12, 1e12])
    with pytest.raises(StartError, match="not below 1"):
        start.modes(f, t)


# SEQUENTIAL BREAKS

def gains(dc, poles):
    return [response(dc, poles)] * 3


def test_modes_add_over_the_breaks_and_the_margin_is_that_of_break_zero():
    ring = gains(7.0, [1e8, 1e8, 1e8])       # 0 modes, margin 1.16 dB
    rail = gains(20.0, [1e8, 1e8, 1e8])      # 2 modes, margin 7.96 dB
    figures, reasons = probe.ring_figures_sequential([ring, rail, gains(0.5, [1e9])])
    values = dict(figures)
    assert values["modes_mid"] == 2 and values["modes_mid_break1"] == 2
    assert values["gain_margin_db"] == pytest.approx(20 * math.log10(8 / 7), abs=0.05)
    assert values["rail_margin_mid_db"] == pytest.approx(20 * math.log10(2.5), abs=0.05)
    assert not reasons
    figures, _ = probe.ring_figures_sequential([rail, ring, gains(0.5, [1e9])])
    assert dict(figures)["gain_margin_db"] == pytest.approx(20 * math.log10(2.5), abs=0.05)


def test_no_mode_over_the_breaks_can_rest():
    figures, reasons = probe.ring_figures_sequential([gains(7.0, [1e8] * 3), gains(0.5, [1e9])])
    assert "gain_margin_db" not in dict(figures)
    assert any("can rest at DC" in reason for reason in reasons)


def test_a_break_without_a_verdict_leaves_no_margin():
    bad = [response(20.0, [1e12] * 3)] * 3
    figures, reasons = probe.ring_figures_sequential([gains(20.0, [1e8] * 3), bad])
    assert "gain_margin_db" not in dict(figures)
    assert any("not below 1" in reason for reason in reasons)


@pytest.mark.parametrize("weaker", [0, 1])
def test_rail_ring_rows_take_the_weaker_band_in_either_order(weaker):
    strong = [gains(40.0, [1e8] * 3), gains(0.5, [1e9])]   # 2 modes, 14 dB at break 0
    weak = [gains(20.0, [1e8] * 3), gains(0.5, [1e9])]     # 2 modes, 8 dB
    per_band = [probe.ring_figures_sequential(weak if band == weaker else strong) for band in range(2)]
    figures, reasons = probe.band_figures(per_band, probe.RAIL_RING_ROWS)
    values = dict(figures)
    assert not reasons
    assert values["gain_margin_db"] == pytest.approx(20 * math.log10(2.5), abs=0.05)
    assert values["gain_margin_db"] == values[f"b{weaker}_gain_margin_db"]
    assert values[f"b{1 - weaker}_gain_margin_db"] == pytest.approx(20 * math.log10(5), abs=0.05)
    assert values["b0_modes_mid"] == values["b1_modes_mid"] == 2


def test_a_band_that_can_rest_leaves_no_ring_row():
    per_band = [probe.ring_figures_sequential([gains(20.0, [1e8] * 3), gains(0.5, [1e9])]),
                probe.ring_figures_sequential([gains(7.0, [1e8] * 3), gains(0.5, [1e9])])]
    figures, reasons = probe.band_figures(per_band, probe.RAIL_RING_ROWS)
    assert "gain_margin_db" not in dict(figures) and "b0_gain_margin_db" in dict(figures)
    assert "gain_margin_db: band 1 has no figure" in reasons
    assert any(reason.startswith("band 1: ring at lo: can rest at DC") for reason in reasons)


# DECK AND NETLIST

def test_rail_ring_bench_breaks_every_stage_in_turn():
    rail = design.load(RAIL)
    text = emit.probe_bench(rail, "study/rail.toml", "ring")
    width = rail.devices["mp"].w + rail.devices["mn"].w
    assert probe.probes_of(text) == [(width, "n2", "n0"), (width, "n0", "n1"), (width, "n1", "n2")]
    with pytest.raises(ProbeError, match="exactly one"):
        probe.probe_of(text)
    starved = design.load(ROOT / "designs" / "ringvco_starved.toml")
    assert len(probe.probes_of(emit.probe_bench(starved, "designs/ringvco_starved.toml", "ring"))) == 1


def test_held_breaks_tie_their_gates_through_an_inductor():
    rail = design.load(RAIL)
    netlist = emit.netlist(rail, "study/rail.toml")
    width = rail.devices["mp"].w + rail.devices["mn"].w
    probes = [(width, "n2", "n0"), (width, "n0", "n1"), (width, "n1", "n2")]
    text, moved = probe.insert(netlist, "ringvco", "n1", "n2", width, holds=probes[:2])
    lines = text.splitlines()
    assert moved == 2
    assert "LHOLD0 n2 hold_0 1e12" in lines and "CHOLD0 hold_0 0 1e3" in lines
    assert "LHOLD1 n0 hold_1 1e12" in lines and "CHOLD1 hold_1 0 1e3" in lines
    assert any(line.startswith("Xxs0_XMP n0 hold_0 ") for line in lines)
    assert any(line.startswith("Xxs1_XMN n1 hold_1 ") for line in lines)
    assert any(line.startswith("Xxs2_XMP n2 probe_x ") for line in lines)


def test_held_breaks_take_the_coupling_of_their_net_to_their_drains():
    rail = design.load(RAIL)
    netlist = emit.netlist(rail, "study/rail.toml").replace(
        ".ends ringvco\n", "Cc0 n2__1 n0__2 1f\nCc1 n2 tap0 1f\nCc2 n0__3 n1 1f\n.ends ringvco\n")
    width = rail.devices["mp"].w + rail.devices["mn"].w
    probes = [(width, "n2", "n0"), (width, "n0", "n1"), (width, "n1", "n2")]
    lines = probe.insert(netlist, "ringvco", "n1", "n2", width, holds=probes[:2])[0].splitlines()
    # n2 to n0 is stage 0's own overlap and n0 to n1 stage 1's, so both move with their breaks
    assert "Cc0 hold_0 n0__2 1f" in lines and "Cc2 hold_1 n1 1f" in lines
    # n2 to tap0 couples to no drain or source of stage 0's ring devices, so it stays
    assert "Cc1 n2 tap0 1f" in lines


def test_a_hold_with_no_gate_is_refused():
    rail = design.load(RAIL)
    netlist = emit.netlist(rail, "study/rail.toml")
    with pytest.raises(ProbeError, match="to hold open"):
        probe.insert(netlist, "ringvco", "n1", "n2", holds=[(1.0, "nowhere", "n0")])


def test_a_sweep_that_starts_inside_the_unit_circle_off_the_axis_is_counted():
    f, t = response(20.0, [1e8, 1e8, 1e8])
    small = t * 2.5e-4 * np.exp(-0.3j)  # |T| 0.005 at 1 kHz, 17 deg off the axis
    assert start.modes(f, small).modes == 0
