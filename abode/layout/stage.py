import math
from dataclasses import dataclass

from .geometry import (DEVICE_GAP_NM, ROW_CLEARANCE_NM, TOP_CLEARANCE_NM, Canvas, LayoutError, bounding, column_via,
                       hline, layer_polygons, place_mos, row_frame, rows_inside, snap, snap_down, stack, supply_rails,
                       tap_keep, tap_strip, to_rail, to_vddo, via, vline, widen_pad)

STAGE = "ringvco_stage"
STAGE_WIRES = "ringvco_stage_wires"
STAGE_TIES = "ringvco_stage_ties"
BUFFER = "ringvco_buffer"

# STAGE

@dataclass
class StageFrame:
    width: int
    x_s: int
    x_m: int
    x_t: int
    x_out: int
    placed: dict


def stage_columns(sizes, devices):
    def wide(*names):
        return max(devices[name].activ.width for name in names)

    gap = DEVICE_GAP_NM
    left = gap // 2
    x_s = snap_down(left + wide("mps", "mns") // 2)
    x_m = snap_down(left + wide("mps", "mns") + gap + wide("mp", "mn") // 2)
    x_out = x_m + snap(sizes.pad + sizes.ring_space + sizes.space)
    x_t = max(snap_down(x_m + wide("mp", "mn") // 2 + gap + wide("mtp", "mtn") // 2), x_out + sizes.pad + sizes.ring_space)
    width = x_t + wide("mtp", "mtn") // 2 + gap // 2
    width = 10 * math.ceil(width / 10)
    return width, x_s, x_m, x_t, x_out


def build_stage(sizes, heights, devices):
    canvas = Canvas(STAGE, sizes.deck)
    width, x_s, x_m, x_t, x_out = stage_columns(sizes, devices)
    row_frame(canvas, sizes, heights, devices, width)
    placed = {}
    for name, x in (("mps", x_s), ("mp", x_m), ("mtp", x_t)):
        placed[name] = place_mos(canvas, sizes, devices[name], x, heights.y_p, True)
    for name, x in (("mns", x_s), ("mn", x_m), ("mtn", x_t)):
        placed[name] = place_mos(canvas, sizes, devices[name], x, heights.y_n, False)

    # SUPPLY TIES SHARED WITH THE DUMMIES
    to_rail(canvas, placed["mps"], placed["mps"].device.sources, heights.tap_top_row)
    to_rail(canvas, placed["mns"], placed["mns"].device.sources, heights.tap)
    to_rail(canvas, placed["mtn"], placed["mtn"].device.sources, heights.tap)
    return canvas, StageFrame(width, x_s, x_m, x_t, x_out, placed)


def strap_columns(canvas, sizes, parts, y):
    xs = [column_via(canvas, sizes, placed, index, y) for placed, index in parts]
    hline(canvas, sizes, "metal2", min(xs), max(xs), y)
    return min(xs), max(xs)


def starved_strap(canvas, sizes, parts, y):
    """Strap the columns at row y, or just beyond the shorter transistor when its fingers are too narrow for that row."""
    placed = {id(part[0]): part[0] for part in parts}.values()
    if any(not rows_inside(one, sizes, [y]) for one in placed):
        upward = next(iter(placed)).gate_below
        sign = 1 if upward else -1
        edge = min(one.far_edge for one in placed) if upward else max(one.far_edge for one in placed)
        y = edge + sign * (sizes.m1_space + sizes.pad // 2)
        y = snap(y) if upward else snap_down(y)
        for one, index in parts:
            column = one.column(index)
            if not column.y0 + sizes.pad // 2 <= y <= column.y1 - sizes.pad // 2:
                canvas.box("metal1_drw", column.x0, one.far_edge, column.x1, y + sign * (sizes.pad // 2))
    strap_columns(canvas, sizes, parts, y)


def build_stage_wires(sizes, heights, frame):
    canvas = Canvas(STAGE_WIRES, sizes.deck)
    p = frame.placed
    for name in ("mp", "mn", "mtp", "mtn"):
        if not rows_inside(p[name], sizes, [heights.out_p if name[-1] == "p" else heights.out_n]):
            raise LayoutError(f"the fingers of {name} are too narrow for its output via")

    # CURRENT SOURCE GATES
    via(canvas, sizes, 1, frame.x_s, heights.p_pad)
    via(canvas, sizes, 1, frame.x_s, heights.n_pad)

    # STARVED NODES
    for switch, source, y in (("mp", "mps", heights.inner_p), ("mn", "mns", heights.inner_n)):
        parts = [(p[switch], index) for index in p[switch].device.sources]
        parts += [(p[source], index) for index in p[source].device.drains]
        starved_strap(canvas, sizes, parts, y)

    # OUTPUT
    for name, y in (("mp", heights.out_p), ("mn", heights.out_n)):
        xs = [column_via(canvas, sizes, p[name], index, y) for index in p[name].device.drains]
        hline(canvas, sizes, "metal2", min(xs), frame.x_out, y)
        via(canvas, sizes, 2, frame.x_out, y)
    vline(canvas, sizes, "metal3", frame.x_out, heights.out_n, heights.out_p)

    # INPUT AND TAP GATES
    for x, top, bottom in ((frame.x_m, "mp", "mn"), (frame.x_t, "mtp", "mtn")):
        widen_pad(canvas, sizes, p[top], x)
        widen_pad(canvas, sizes, p[bottom], x)
        canvas.box("metal1_drw", x - sizes.m1_line // 2, p[bottom].pad.y0, x + sizes.m1_line // 2, p[top].pad.y1)
    hline(canvas, sizes, "metal2", frame.x_out, frame.x_t, heights.port)
    via(canvas, sizes, 1, frame.x_t, heights.port)
    via(canvas, sizes, 2, frame.x_out, heights.port)

    # RING PORTS
    stack(canvas, sizes, frame.x_m, heights.port, 1, 4)
    via(canvas, sizes, 3, frame.x_out, heights.port, None, (sizes.pad, sizes.pad_long))

    # TAP
    x_tap = p["mtp"].column_x(p["mtp"].device.drains[0])
    for name, y in (("mtp", heights.out_p), ("mtn", heights.out_n)):
        xs = [column_via(canvas, sizes, p[name], index, y, (sizes.pad_long, sizes.pad)) for index in p[name].device.drains]
        hline(canvas, sizes, "metal2", min(xs + [x_tap]), max(xs + [x_tap]), y)
        via(canvas, sizes, 2, x_tap, y)
    vline(canvas, sizes, "metal3", x_tap, heights.out_n, heights.out_p)

    to_vddo(canvas, sizes, heights, p["mtp"])
    return canvas, x_tap


def build_stage_ties(sizes, heights, frame):
    """Every terminal of the dummy's PMOS to VDD and of its NMOS to VSS."""
    canvas = Canvas(STAGE_TIES, sizes.deck)
    for placed in frame.placed.values():
        columns = placed.all_columns
        x0, x1 = columns[0].x0, columns[-1].x1
        if placed.gate_below:
            canvas.box("metal1_drw", x0, placed.pad.y0, x1, heights.tap_top_row)
        else:
            canvas.box("metal1_drw", x0, heights.tap, x1, placed.pad.y1)
    return canvas


# BUFFER

def build_buffer(sizes, heights, devices):
    canvas = Canvas(BUFFER, sizes.deck)
    mbp, mbn = devices["mbp"], devices["mbn"]
    gap = DEVICE_GAP_NM
    x_b = snap_down(gap // 2 + max(mbp.activ.width, mbn.activ.width) // 2)
    x_in = x_b + snap(sizes.pad + sizes.ring_space + sizes.space)
    width = 10 * math.ceil((x_in + sizes.pad // 2 + sizes.ring_space + sizes.pad) / 10)
    width = max(width, 10 * math.ceil((x_b + max(mbp.activ.width, mbn.activ.width) // 2 + gap // 2) / 10))
    row_frame(canvas, sizes, heights, devices, width, bias_rails=False)
    top = place_mos(canvas, sizes, mbp, x_b, heights.y_p, True)
    bottom = place_mos(canvas, sizes, mbn, x_b, heights.y_n, False)
    to_rail(canvas, bottom, mbn.sources, heights.tap)
    to_vddo(canvas, sizes, heights, top)

    # OUTPUT
    x_out = top.column_x(mbp.drains[0])
    for placed, y in ((top, heights.out_p), (bottom, heights.out_n)):
        xs = [column_via(canvas, sizes, placed, index, y, (sizes.pad_long, sizes.pad)) for index in placed.device.drains]
        hline(canvas, sizes, "metal2", min(xs + [x_out]), max(xs + [x_out]), y)
        via(canvas, sizes, 2, x_out, y)
    out = vline(canvas, sizes, "metal3", x_out, heights.out_n, heights.out_p)

    # INPUT
    widen_pad(canvas, sizes, top, x_b)
    widen_pad(canvas, sizes, bottom, x_b)
    canvas.box("metal1_drw", x_b - sizes.m1_line // 2, bottom.pad.y0, x_b + sizes.m1_line // 2, top.pad.y1)
    return canvas, width, x_b, x_in, out


# RAIL STAGE

RAIL_STAGE = "ringvco_rail_stage"
RAIL_WIRES = "ringvco_rail_stage_wires"
RAIL_TIES = "ringvco_rail_stage_ties"
RAIL_OUT = "ringvco_rail_out"
RAIL_NMOS = ("mn", "mfn", "min", "mdn")
RAIL_FEEDS = ("mpr", "mprb", "msw")
RAIL_COLUMNS = (("mfp", "mfn"), ("mip", "min"), ("mdp", "mdn"))  # right of the feeds, PMOS over NMOS


@dataclass
class RailHeights:
    """Heights of the shared-rail row: NMOS, the channel, MP in the VRING well, then the PMOS of the VDD well."""

    tap: int
    y_n: int
    n_pad: int
    port: int
    p_pad: int
    y_p: int
    out_n: int
    out_p: int
    vring_tap: int
    vring_top: int
    vring_well: tuple
    bandb: int
    vbp: int
    q_pad: int
    y_q: int
    top: int
    vddo: int
    tap_top_row: int
    height: int
    well: tuple
    psd_ring: tuple
    psd_upper: tuple

    def rows(self, start, count=12):
        """Via rows inside the VDD well's PMOS, from start grid steps above their gate edge."""
        return [self.y_q + 500 * k for k in range(start, start + count)]


def rail_heights(sizes, devices):
    tap = devices["ptap"].activ.height
    mos = devices["mn"]
    overhang = mos.activ.y0 - mos.fingers[0].y0
    pad_centre = overhang + sizes.poly_over_cont + sizes.cont // 2
    strap_reach = overhang + sizes.strap
    ntap = devices["ntap"]
    nbl_overhang = ntap.activ.y0 - bounding(layer_polygons(ntap.cell, sizes.deck.layer("nbulay_drw"))).y0

    y_n = tap + ROW_CLEARANCE_NM + max(devices[name].activ.height for name in RAIL_NMOS)
    n_pad = y_n + pad_centre
    port = n_pad + sizes.wire // 2 + sizes.ring_space + sizes.pad_long // 2
    p_pad = port + sizes.pad_long // 2 + sizes.ring_space + sizes.wire // 2
    y_p = p_pad + pad_centre
    ring_top = y_p + devices["mp"].activ.height
    vring_tap = snap(ring_top + nbl_overhang + sizes.nbl_to_pactiv)
    vring_top = vring_tap + ntap.activ.height
    vring_well = (y_p - sizes.nwell_over_pactiv, vring_top + sizes.nwell_over_ntap)

    # The VDD well keeps NW.b1 from the VRING well, and VBP and BANDB run in that gap.
    y_q = vring_well[1] + sizes.well_apart + sizes.nwell_over_pactiv
    q_pad = y_q - pad_centre
    vbp = q_pad - sizes.grid
    bandb = vbp - sizes.grid
    if bandb - sizes.pad // 2 < vring_top + sizes.m1_space:
        raise LayoutError("no room for the BANDB rail between the wells")
    upper = [devices[name] for name in RAIL_FEEDS + tuple(p for p, _ in RAIL_COLUMNS)]
    top = y_q + max(device.activ.height for device in upper)
    vddo = top + TOP_CLEARANCE_NM
    tap_top_row = snap(max(vddo + sizes.pad_long // 2 + sizes.m1_space, top + nbl_overhang + sizes.nbl_to_pactiv))
    height = tap_top_row + tap
    return RailHeights(
        tap=tap, y_n=y_n, n_pad=n_pad, port=port, p_pad=p_pad, y_p=y_p,
        out_n=n_pad - sizes.wire - sizes.space, out_p=p_pad + sizes.wire + sizes.space,
        vring_tap=vring_tap, vring_top=vring_top, vring_well=vring_well, bandb=bandb, vbp=vbp, q_pad=q_pad, y_q=y_q,
        top=top, vddo=vddo, tap_top_row=tap_top_row, height=height,
        well=(y_q - sizes.nwell_over_pactiv, height + sizes.nwell_over_ntap),
        psd_ring=(y_p - strap_reach - sizes.psd_over_gate, ring_top + sizes.psd_over_gate),
        psd_upper=(y_q - strap_reach - sizes.psd_over_gate, top + sizes.psd_over_gate))


def rail_frame(canvas, sizes, heights, devices, width, ring=True):
    """Supply rails, taps, wells and implants of a cell of the rail row; ring adds the VRING well and rail."""
    supply_rails(canvas, sizes, heights, devices, width)
    canvas.box("nwell_drw", 0, heights.well[0], width, heights.well[1])
    canvas.box("psd_drw", 0, heights.psd_upper[0], width, heights.psd_upper[1])
    canvas.box("metal2_drw", 0, heights.vddo - sizes.pad_long // 2, width, heights.vddo + sizes.pad_long // 2)
    canvas.box("metal2_drw", 0, heights.bandb - sizes.wire // 2, width, heights.bandb + sizes.wire // 2)
    if ring:
        canvas.box("metal1_drw", 0, heights.vring_tap, width, heights.vring_top)
        tap_strip(canvas, sizes, devices["ntap"], 0, width, heights.vring_tap, tap_keep(sizes, devices))
        canvas.box("nwell_drw", 0, heights.vring_well[0], width, heights.vring_well[1])
        canvas.box("psd_drw", 0, heights.psd_ring[0], width, heights.psd_ring[1])
        canvas.box("metal2_drw", 0, heights.vbp - sizes.wire // 2, width, heights.vbp + sizes.wire // 2)


@dataclass
class RailFrame:
    width: int
    x_m: int
    x_out: int
    x_ai: int
    x_tap: int
    x_bd: int
    placed: dict


def rail_columns(sizes, devices):
    """Centres of the feeds and the restorer columns in the VDD well, and of the ring inverter below the feeds."""
    gap = DEVICE_GAP_NM
    x, centres = gap // 2, {}
    for name in RAIL_FEEDS:
        width = devices[name].activ.width
        centres[name] = snap_down(x + width // 2)
        x = centres[name] + (width + 1) // 2 + gap
    feeds_end = x

    # The plate of CC lies left of the output column, which lies left of the input column.
    plate = devices["cc"].activ.width
    shift = snap(sizes.pad + sizes.ring_space + sizes.space)
    x_out = snap(plate - sizes.pad)
    x_m = x_out + shift
    centres["mn"] = centres["mp"] = x_m
    x = max(feeds_end, x_m + devices["mn"].activ.width // 2 + gap)
    for upper, lower in RAIL_COLUMNS:
        width = max(devices[upper].activ.width, devices[lower].activ.width)
        centres[upper] = centres[lower] = snap_down(x + width // 2)
        x = centres[upper] + (width + 1) // 2 + gap
    x_ai = centres["mip"]
    x_tap = centres["mdp"]
    x_bd = x_tap + sizes.grid
    width = 10 * math.ceil(max(x - gap // 2, x_bd + sizes.pad // 2 + sizes.ring_space) / 10)
    return width, centres, x_m, x_out, x_ai, x_tap, x_bd


def build_rail_stage(sizes, heights, devices):
    canvas = Canvas(RAIL_STAGE, sizes.deck)
    width, centres, x_m, x_out, x_ai, x_tap, x_bd = rail_columns(sizes, devices)
    rail_frame(canvas, sizes, heights, devices, width)
    placed = {}
    for name in RAIL_FEEDS + tuple(p for p, _ in RAIL_COLUMNS):
        placed[name] = place_mos(canvas, sizes, devices[name], centres[name], heights.y_q, True)
    placed["mp"] = place_mos(canvas, sizes, devices["mp"], x_m, heights.y_p, True)
    for name in RAIL_NMOS:
        placed[name] = place_mos(canvas, sizes, devices[name], centres[name], heights.y_n, False)

    # SUPPLY TIES SHARED WITH THE DUMMIES
    for name in ("mpr", "msw", "mip"):
        to_rail(canvas, placed[name], placed[name].device.sources, heights.tap_top_row)
    to_rail(canvas, placed["mp"], placed["mp"].device.sources, heights.vring_tap)
    for name in ("mn", "min", "mdn"):
        to_rail(canvas, placed[name], placed[name].device.sources, heights.tap)
    return canvas, RailFrame(width, x_m, x_out, x_ai, x_tap, x_bd, placed)


def column_out(canvas, sizes, placed, index, y):
    """Via1 beyond a column's far edge, for fingers too short to hold one."""
    column = placed.column(index)
    sign = 1 if placed.gate_below else -1
    canvas.box("metal1_drw", column.x0, placed.far_edge - sign * sizes.m1_line, column.x1, y + sign * (sizes.pad // 2))
    via(canvas, sizes, 1, column.cx, y, (sizes.m1_line, sizes.pad))
    return column.cx


def gate_to(canvas, sizes, placed, x, y, upper=None):
    """A gate pad's Metal1 stretched to x, then straight to a via1 at height y."""
    widen_pad(canvas, sizes, placed, x)
    pad = placed.pad
    half = sizes.m1_line // 2
    canvas.box("metal1_drw", x - half, min(pad.y0, y - sizes.pad // 2), x + half, max(pad.y1, y + sizes.pad // 2))
    via(canvas, sizes, 1, x, y, (sizes.m1_line, sizes.pad), upper)


def drain_row(canvas, sizes, placed, indices, y, x_to):
    xs = [column_via(canvas, sizes, placed, index, y) for index in indices]
    hline(canvas, sizes, "metal2", min(xs + [x_to]), max(xs + [x_to]), y)
    return xs


def build_rail_wires(sizes, heights, frame, devices):
    canvas = Canvas(RAIL_WIRES, sizes.deck)
    p = frame.placed
    rows = heights.rows(2)
    for name, y in (("mp", heights.out_p), ("mn", heights.out_n)):
        if not rows_inside(p[name], sizes, [y]):
            raise LayoutError(f"the fingers of {name} are too narrow for its output via")

    # FEED GATES
    for name in ("mpr", "mprb"):
        gate_to(canvas, sizes, p[name], p[name].pad.cx, heights.vbp)
    gate_to(canvas, sizes, p["msw"], p["msw"].pad.cx, heights.bandb)

    # FEED TO VRING
    y_vring, y_fs = rows[0], rows[2]
    for name in ("mpr", "mprb"):
        if not rows_inside(p[name], sizes, [y_vring]) or not rows_inside(p[name], sizes, [y_fs]) and name == "mprb":
            raise LayoutError(f"the fingers of {name} are too short for the feed's via rows")
    x_vring = p["mpr"].column_x(p["mpr"].device.drains[0])
    drain_row(canvas, sizes, p["mpr"], p["mpr"].device.drains, y_vring, x_vring)
    drain_row(canvas, sizes, p["mprb"], p["mprb"].device.drains, y_vring, x_vring)
    via(canvas, sizes, 2, x_vring, y_vring)
    y_rail = (heights.vring_tap + heights.vring_top) // 2
    vline(canvas, sizes, "metal3", x_vring, y_rail, y_vring)
    via(canvas, sizes, 2, x_vring, y_rail, (sizes.pad, sizes.pad_long))
    via(canvas, sizes, 1, x_vring, y_rail, (sizes.pad, sizes.pad))

    # BAND FINGER SOURCE
    xs = drain_row(canvas, sizes, p["mprb"], p["mprb"].device.sources, y_fs, p["mprb"].column_x(0))
    drain_row(canvas, sizes, p["msw"], p["msw"].device.drains, y_fs, max(xs))

    # OUTPUT
    for name, y in (("mp", heights.out_p), ("mn", heights.out_n)):
        drain_row(canvas, sizes, p[name], p[name].device.drains, y, frame.x_out)
        via(canvas, sizes, 2, frame.x_out, y)
    vline(canvas, sizes, "metal3", frame.x_out, heights.out_n, heights.out_p)

    # INPUT
    widen_pad(canvas, sizes, p["mp"], frame.x_m)
    widen_pad(canvas, sizes, p["mn"], frame.x_m)
    canvas.box("metal1_drw", frame.x_m - sizes.m1_line // 2, p["mn"].pad.y0, frame.x_m + sizes.m1_line // 2,
               p["mp"].pad.y1)

    # RING PORTS
    stack(canvas, sizes, frame.x_m, heights.port, 1, 4)
    via(canvas, sizes, 3, frame.x_out, heights.port, None, (sizes.pad, sizes.pad_long))

    # COUPLING CAPACITOR
    cc = devices["cc"]
    plate, top_plate = cc.ends
    dx = frame.x_out + sizes.pad - plate.x1
    dy = heights.port - plate.y0
    canvas.place(cc.cell, dx, dy)
    plate, top_plate = plate.moved(dx, dy), top_plate.moved(dx, dy)
    y_plate = snap_down(plate.cy)
    via(canvas, sizes, 3, frame.x_out, heights.out_p, None, (sizes.pad, sizes.pad_long))
    via(canvas, sizes, 4, frame.x_out, heights.out_p)
    landing = sizes.top_via + 2 * sizes.top_via_over
    half = landing // 2
    canvas.box("topmetal1_drw", top_plate.x0, y_plate - sizes.top_wire // 2, frame.x_ai + half,
               y_plate + sizes.top_wire // 2)
    cut = sizes.top_via // 2
    canvas.box("topvia1_drw", frame.x_ai - cut, y_plate - cut, frame.x_ai + cut, y_plate + cut)
    canvas.box("metal5_drw", frame.x_ai - half, y_plate - half, frame.x_ai + half, y_plate + half)
    via(canvas, sizes, 4, frame.x_ai, y_plate, (sizes.pad, sizes.pad_long))
    via(canvas, sizes, 3, frame.x_ai, y_plate)

    # RESTORER INPUT
    y_ai_p, y_ai_n = heights.y_q + sizes.grid, heights.y_n - 3 * sizes.grid // 2
    long, wide = (sizes.pad, sizes.pad_long), (sizes.pad_long, sizes.pad)
    gate_to(canvas, sizes, p["min"], frame.x_ai, heights.n_pad, long)
    gate_to(canvas, sizes, p["mip"], frame.x_ai, heights.q_pad, wide)
    x_p = column_out(canvas, sizes, p["mfp"], p["mfp"].device.drains[0], y_ai_p)
    x_n = column_out(canvas, sizes, p["mfn"], p["mfn"].device.drains[0], y_ai_n)
    hline(canvas, sizes, "metal2", x_p, frame.x_ai, y_ai_p)
    hline(canvas, sizes, "metal2", x_n, frame.x_ai, y_ai_n)
    for y in (heights.n_pad, heights.q_pad, y_ai_p, y_ai_n):
        via(canvas, sizes, 2, frame.x_ai, y)
    vline(canvas, sizes, "metal3", frame.x_ai, y_ai_n, y_ai_p)

    # RESTORER OUTPUT
    y_tap_p, y_tap_n = heights.y_q + 3 * sizes.grid, heights.tap + ROW_CLEARANCE_NM + sizes.grid // 2
    x_p = column_out(canvas, sizes, p["mfp"], p["mfp"].device.sources[0], y_tap_p)
    x_n = column_out(canvas, sizes, p["mfn"], p["mfn"].device.sources[0], y_tap_n)
    for placed, x, y in ((p["mip"], x_p, y_tap_p), (p["min"], x_n, y_tap_n)):
        for index in placed.device.drains:
            column_via(canvas, sizes, placed, index, y)
        hline(canvas, sizes, "metal2", x, frame.x_tap, y)
        via(canvas, sizes, 2, frame.x_tap, y)
    gate_to(canvas, sizes, p["mdn"], frame.x_tap, heights.n_pad, long)
    gate_to(canvas, sizes, p["mdp"], frame.x_tap, heights.q_pad, wide)
    for y in (heights.n_pad, heights.q_pad):
        via(canvas, sizes, 2, frame.x_tap, y)
    vline(canvas, sizes, "metal3", frame.x_tap, y_tap_n, y_tap_p)

    # TRANSMISSION GATE
    x_gate = p["mfp"].pad.cx - sizes.grid
    gate_to(canvas, sizes, p["mfp"], x_gate, heights.q_pad, wide)
    via(canvas, sizes, 2, x_gate, heights.q_pad)
    vline(canvas, sizes, "metal3", x_gate, heights.tap // 2, heights.q_pad)
    via(canvas, sizes, 2, x_gate, heights.tap // 2, long)
    via(canvas, sizes, 1, x_gate, heights.tap // 2, (sizes.pad, sizes.pad))
    x_gate = p["mfn"].pad.cx + sizes.grid
    gate_to(canvas, sizes, p["mfn"], x_gate, heights.n_pad, long)
    via(canvas, sizes, 2, x_gate, heights.n_pad)
    y_vdd = (heights.tap_top_row + heights.height) // 2
    vline(canvas, sizes, "metal3", x_gate, heights.n_pad, y_vdd)
    via(canvas, sizes, 2, x_gate, y_vdd, long)
    via(canvas, sizes, 1, x_gate, y_vdd, (sizes.pad, sizes.pad))

    # LOAD OUTPUT AND SUPPLY
    y_bd_p, y_bd_n = heights.y_q + 5 * sizes.grid, heights.y_n - 3 * sizes.grid // 2
    for placed, y in ((p["mdp"], y_bd_p), (p["mdn"], y_bd_n)):
        drain_row(canvas, sizes, placed, placed.device.drains, y, frame.x_bd)
        via(canvas, sizes, 2, frame.x_bd, y)
    vline(canvas, sizes, "metal3", frame.x_bd, y_bd_n, y_bd_p)
    to_vddo(canvas, sizes, heights, p["mdp"])
    return canvas, {"bd": (y_bd_n, y_bd_p)}


def build_rail_ties(sizes, heights, frame):
    """Every terminal of a dummy's PMOS to the rail above it, and of its NMOS to VSS."""
    canvas = Canvas(RAIL_TIES, sizes.deck)
    for name, placed in frame.placed.items():
        columns = placed.all_columns
        x0, x1 = min(columns[0].x0, placed.pad.x0), max(columns[-1].x1, placed.pad.x1)
        if not placed.gate_below:
            canvas.box("metal1_drw", x0, heights.tap, x1, placed.pad.y1)
        elif name == "mp":
            canvas.box("metal1_drw", x0, placed.pad.y0, x1, heights.vring_tap)
        else:
            canvas.box("metal1_drw", x0, placed.pad.y0, x1, heights.tap_top_row)
    return canvas


def build_rail_out(sizes, heights, devices):
    """The band select and the output buffer's second inverter, left of the stage row.

    MBP sits at MP's height in a VDD well that keeps NW.b1 from the stage row's VRING well, so
    that the buffer's input is as short as the ring inverter's.
    """
    canvas = Canvas(RAIL_OUT, sizes.deck)
    gap = DEVICE_GAP_NM
    msp, msn, mbp, mbn = (devices[name] for name in ("msp", "msn", "mbp", "mbn"))
    x_s = snap_down(gap // 2 + max(msp.activ.width, msn.activ.width) // 2)
    x_d = x_s + snap(max(msp.activ.width, msn.activ.width) // 2 + sizes.pad)
    wide = max(mbp.activ.width, mbn.activ.width)
    x_b = snap_down(x_d + sizes.pad + gap + wide // 2)
    x_in = x_b + snap(wide // 2 + gap)
    well_end = x_b + (mbp.activ.width + 1) // 2 + sizes.nwell_over_pactiv
    width = 10 * math.ceil(max(x_in + sizes.pad // 2 + gap, well_end + sizes.well_apart) / 10)
    rail_frame(canvas, sizes, heights, devices, width, ring=False)
    canvas.box("nwell_drw", 0, heights.vring_well[0], well_end, heights.well[0])
    canvas.box("psd_drw", 0, heights.psd_ring[0], well_end, heights.psd_ring[1])
    sp = place_mos(canvas, sizes, msp, x_s, heights.y_q, True)
    sn = place_mos(canvas, sizes, msn, x_s, heights.y_n, False)
    bp = place_mos(canvas, sizes, mbp, x_b, heights.y_p, True)
    bn = place_mos(canvas, sizes, mbn, x_b, heights.y_n, False)
    to_rail(canvas, sp, msp.sources, heights.tap_top_row)
    for placed in (sn, bn):
        to_rail(canvas, placed, placed.device.sources, heights.tap)
    to_vddo(canvas, sizes, heights, bp)

    # BAND SELECT
    for placed in (sp, sn):
        widen_pad(canvas, sizes, placed, x_s)
    canvas.box("metal1_drw", x_s - sizes.m1_line // 2, sn.pad.y0, x_s + sizes.m1_line // 2, sp.pad.y1)
    via(canvas, sizes, 1, x_s, heights.port, (sizes.m1_line, sizes.pad))
    band = hline(canvas, sizes, "metal2", x_s - sizes.grid // 2, x_s + sizes.grid // 2, heights.port)
    y_p = heights.y_q + sp.activ.height // 2
    y_n = heights.y_n - sizes.grid - sizes.grid // 2
    drain_row(canvas, sizes, sp, msp.drains, y_p, x_d)
    column_out(canvas, sizes, sn, msn.drains[0], y_n)
    hline(canvas, sizes, "metal2", sn.column_x(msn.drains[0]), x_d, y_n)
    for y in (y_n, heights.bandb, y_p):
        via(canvas, sizes, 2, x_d, y)
    vline(canvas, sizes, "metal3", x_d, y_n, y_p)

    # OUTPUT
    x_out = bp.column_x(mbp.drains[0])
    for placed, y in ((bp, heights.out_p), (bn, heights.out_n)):
        drain_row(canvas, sizes, placed, placed.device.drains, y, x_out)
        hline(canvas, sizes, "metal2", x_out - sizes.grid // 2, x_out + sizes.grid // 2, y)
        via(canvas, sizes, 2, x_out, y)
    out = vline(canvas, sizes, "metal3", x_out, heights.out_n, heights.out_p)

    # INPUT
    for placed in (bp, bn):
        widen_pad(canvas, sizes, placed, x_b)
    canvas.box("metal1_drw", x_b - sizes.m1_line // 2, bn.pad.y0, x_b + sizes.m1_line // 2, bp.pad.y1)
    via(canvas, sizes, 1, x_b, heights.port, (sizes.m1_line, sizes.pad))
    hline(canvas, sizes, "metal2", x_b, x_in, heights.port)
    via(canvas, sizes, 2, x_in, heights.port)
    return canvas, width, {"band": band, "out": out, "x_in": x_in}
