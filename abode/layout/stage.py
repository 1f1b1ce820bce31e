import math
from dataclasses import dataclass

from .geometry import (DEVICE_GAP_NM, Canvas, LayoutError, column_via, hline, place_mos, row_frame, rows_inside, snap,
                       snap_down, stack, to_rail, to_vddo, via, vline, widen_pad)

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
