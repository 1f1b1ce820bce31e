import math
from dataclasses import dataclass

from .geometry import (BIAS_GAP_NM, RESISTOR_GAP_NM, ROW_CLEARANCE_NM, Box, Canvas, LayoutError, column_via, hline,
                       place_mos, rows_inside, supply_rails, tap_strip, to_rail, via, vline, widen_pad)
from .routing import Pins, Router, grid_strap, route_all

BIAS = "ringvco_bias"

# BIAS

@dataclass
class BiasColumn:
    p: str = None
    n: str = None
    p_gate: str = None  # net of a routed gate, "VBP"/"VBN" for a rail
    n_gate: str = None
    p_drain: str = None
    n_drain: str = None
    p_source: str = "VDD"
    n_source: str = "VSS"
    shared_drain: str = None  # drains joined by one Metal3 line, tied to a bias rail
    well: str = "VDD"


BIAS_COLUMNS = [
    BiasColumn(p="mpm", n="mnd", p_gate="VBP", n_gate="VBN", shared_drain="VBN"),
    BiasColumn(p="mpv", p_gate="VBP", p_drain="vr"),
    BiasColumn(p="mop4", n="mon2", p_gate="d3", n_gate="d2", shared_drain="VBP"),
    BiasColumn(p="mop3", n="mon1", p_gate="d3", n_gate="d1", p_drain="d3", n_drain="d3"),
    BiasColumn(p="mpb", p_gate="pb", p_drain="pb"),
    BiasColumn(p="mpt", p_gate="pb", p_drain="tl"),
    BiasColumn(p="mi1", n="ml1", p_gate="VCTRL", n_gate="d1", p_drain="d1", n_drain="d1", p_source="tl", well="tl"),
    BiasColumn(p="mi2", n="ml2", p_gate="vr", n_gate="d2", p_drain="d2", n_drain="d2", p_source="tl", well="tl"),
]
# The shared-rail block has no NMOS mirror, so VBP is its only bias rail.
RAIL_BIAS_COLUMNS = [column for column in BIAS_COLUMNS if column.p != "mpm"]
DESIGN_NAME = {"mop4": "mop", "mop3": "mop", "mon2": "mon", "mon1": "mon",
               "mi1": "mi", "mi2": "mi", "ml1": "ml", "ml2": "ml"}


def build_bias(sizes, heights, devices, columns=BIAS_COLUMNS, rails=("VBP", "VBN")):
    canvas = Canvas(BIAS, sizes.deck)
    rail_y = {"VBP": heights.p_pad, "VBN": heights.n_pad}
    grid = sizes.grid
    origin = (0, heights.port % grid)

    def mos(name):
        return devices[DESIGN_NAME.get(name, name)]

    # COLUMNS
    x = BIAS_GAP_NM // 2
    centres, well_end, tl_start = [], None, None
    for column in columns:
        width = max(mos(name).activ.width for name in (column.p, column.n) if name)
        if column.well == "tl" and tl_start is None:
            well_end = x - BIAS_GAP_NM // 2
            x = well_end + sizes.nbl_apart + BIAS_GAP_NM // 2
            tl_start = x - BIAS_GAP_NM // 2
        centre = grid * math.ceil((x + width // 2 - grid // 2) / grid) + grid // 2
        centres.append(centre)
        x = centre + (width + 1) // 2 + BIAS_GAP_NM
    tl_end = x - BIAS_GAP_NM // 2
    resistors = [devices["rdeg"], devices["rb"]]
    x_res = tl_end + RESISTOR_GAP_NM
    res_x = []
    for resistor in resistors:
        res_x.append(x_res - resistor.activ.x0)
        x_res += resistor.activ.width + RESISTOR_GAP_NM
    width = 10 * math.ceil(x_res / 10)

    tallest = max(resistor.activ.height for resistor in resistors)
    router = Router(sizes, Box(grid, 0, width - grid, heights.height + tallest), origin)
    pins = Pins(router)

    # FRAME
    supply_rails(canvas, sizes, heights, devices, width, top_end=well_end)
    canvas.box("nwell_drw", 0, heights.nwell_bottom, well_end, heights.nwell_top)
    canvas.box("psd_drw", 0, heights.psd_bottom, well_end, heights.psd_top)
    canvas.box("nwell_drw", tl_start, heights.nwell_bottom, tl_end, heights.nwell_top)
    canvas.box("psd_drw", tl_start, heights.psd_bottom, tl_end, heights.psd_top)
    for net in rails:
        y = rail_y[net]
        rail = canvas.box("metal2_drw", 0, y - sizes.wire // 2, width, y + sizes.wire // 2)
        router.add("metal2", rail, net)

    # TL WELL TIE
    ntap = devices["ntap"]
    tl_taps = tap_strip(canvas, sizes, ntap, tl_start, tl_end, heights.tap_top_row, sizes.nwell_over_ntap)
    if not tl_taps:
        raise LayoutError("the tl well has no room for its tie")
    canvas.box("metal1_drw", tl_taps[0], heights.tap_top_row, tl_taps[1], heights.height)
    tie_row = origin[1] + grid * math.ceil((heights.tap_top_row + sizes.pad // 2 - origin[1]) / grid)
    if tie_row + sizes.pad // 2 > heights.height:
        raise LayoutError("no routing row crosses the tl well tie")
    tie_x = grid * math.floor((tl_taps[0] + tl_taps[1]) / 2 / grid)
    via(canvas, sizes, 1, tie_x, tie_row)
    box, _ = grid_strap(canvas, sizes, router, [tie_x], tie_row)
    pins.add("tl", box)

    # TRANSISTORS
    rows_p = [heights.port + grid * k for k in range(2, 40)]
    rows_n = [heights.port - grid * k for k in range(2, 40)]
    labels = []
    for column, centre in zip(columns, centres):
        top = place_mos(canvas, sizes, mos(column.p), centre, heights.y_p, True) if column.p else None
        bottom = place_mos(canvas, sizes, mos(column.n), centre, heights.y_n, False) if column.n else None
        x_gate = {"p": centre - grid // 2, "n": centre + grid // 2}
        sides = (("p", top, column.p_gate, column.p_drain, column.p_source, rows_p),
                 ("n", bottom, column.n_gate, column.n_drain, column.n_source, rows_n))
        for side, placed, gate, drain, source, rows in sides:
            if placed is None:
                continue
            name = column.p if side == "p" else column.n
            free = rows_inside(placed, sizes, rows)
            if source in ("VDD", "VSS"):
                to_rail(canvas, placed, placed.device.sources, heights.tap_top_row if side == "p" else heights.tap)
            if gate in ("VBP", "VBN"):
                via(canvas, sizes, 1, placed.pad.cx, rail_y[gate])
            elif gate:
                xg = x_gate[side]
                widen_pad(canvas, sizes, placed, xg)
                reach_y = heights.port - sizes.pad // 2 if side == "p" else heights.port + sizes.pad // 2
                canvas.box("metal1_drw", xg - sizes.m1_line // 2, reach_y, xg + sizes.m1_line // 2,
                           placed.pad.y1 if side == "p" else placed.pad.y0)
                via(canvas, sizes, 1, xg, heights.port, (sizes.m1_line, sizes.pad))
                reach = (xg - grid, xg) if side == "p" else (xg, xg + grid)
                box = hline(canvas, sizes, "metal2", *reach, heights.port)
                pins.add(gate, box)
                if gate == "VCTRL":
                    labels.append(("VCTRL", box))
            if drain and column.shared_drain is None:
                if not free:
                    raise LayoutError(f"{name} is too narrow for a via row")
                y = free.pop(0)
                xs = [column_via(canvas, sizes, placed, index, y) for index in placed.device.drains]
                box, _ = grid_strap(canvas, sizes, router, xs, y)
                pins.add(drain, box)
            if source not in ("VDD", "VSS"):
                if not free:
                    raise LayoutError(f"{name} is too narrow for a second via row")
                y = free.pop(0)
                xs = [column_via(canvas, sizes, placed, index, y) for index in placed.device.sources]
                box, _ = grid_strap(canvas, sizes, router, xs, y)
                pins.add(source, box)
        if column.shared_drain:
            x_d = top.column_x(top.device.drains[0])
            ends = []
            for placed, y in ((top, heights.out_p), (bottom, heights.out_n)):
                xs = [column_via(canvas, sizes, placed, index, y, (sizes.pad_long, sizes.pad)) for index in placed.device.drains]
                xs.append(x_d)
                hline(canvas, sizes, "metal2", min(xs), max(xs), y)
                half = sizes.pad_long // 2
                router.add("metal2", Box(min(xs) - half, y - sizes.pad // 2, max(xs) + half, y + sizes.pad // 2), column.shared_drain)
                via(canvas, sizes, 2, x_d, y)
                ends.append(y)
            line = vline(canvas, sizes, "metal3", x_d, *ends)
            router.add("metal3", line, column.shared_drain)
            via(canvas, sizes, 2, x_d, rail_y[column.shared_drain])

    # RESISTORS
    for resistor, dx, net in zip(resistors, res_x, ("vr", "pb")):
        supply, signal = sorted(resistor.ends, key=lambda end: (end.cy, end.cx))
        lowest = heights.tap + ROW_CLEARANCE_NM - supply.y0
        dy = origin[1] + grid * math.ceil((lowest + signal.cy - origin[1]) / grid) - signal.cy
        canvas.place(resistor.cell, dx, dy)
        tie = supply.moved(dx, dy)
        canvas.box("metal1_drw", tie.x0, heights.tap, tie.x1, tie.y1)
        end = signal.moved(dx, dy)
        via(canvas, sizes, 1, end.cx, end.cy, (end.width, end.height))
        box, _ = grid_strap(canvas, sizes, router, [end.cx], end.cy)
        pins.add(net, box)

    # ROUTING
    nets = {net: found for net, found in pins.nets.items() if len(found) > 1}
    router.draw(canvas, route_all(router, nets))
    return canvas, labels
