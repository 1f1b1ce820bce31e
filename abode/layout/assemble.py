import heapq
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from .. import design as design_file
from . import rules

STAGE = "ringvco_stage"
STAGE_WIRES = "ringvco_stage_wires"
STAGE_TIES = "ringvco_stage_ties"
BUFFER = "ringvco_buffer"
BIAS = "ringvco_bias"
TOP = "ringvco"
PORTS = ("VCTRL", "OUT", "VDD", "VDDO", "VSS")
RING_ORDER = (0, 2, 1)  # stage index in each slot between the dummies

DEVICE_GAP_NM = 600  # between device columns of a stage
BIAS_GAP_NM = 1000  # between bias columns, leaving room for gate pins
ROW_CLEARANCE_NM = 500  # from a supply rail to the nearest transistor
TOP_CLEARANCE_NM = 500  # from the tallest PMOS to the VDDO rail
RESISTOR_GAP_NM = 1000


class LayoutError(Exception):
    pass


class NoPath(LayoutError):
    def __init__(self, net):
        super().__init__(f"the bias router found no path for net {net}")
        self.net = net


# DESIGN

def read_design(path):
    """Device entries of a design file, {name: Device with kind, w, l, ng, b}."""
    try:
        loaded = design_file.load(path)
    except design_file.DesignError as error:
        raise LayoutError(str(error))
    if loaded.stages != len(RING_ORDER):
        raise LayoutError(f"{path} has {loaded.stages} stages; the layout draws {len(RING_ORDER)}")
    return loaded.devices


# GEOMETRY

def nm(value):
    return round(value * 1000)


def snap(value):
    return rules.snap(value)


def snap_down(value):
    return rules.GRID_NM * math.floor(value / rules.GRID_NM + 1e-9)


@dataclass
class Box:
    x0: int
    y0: int
    x1: int
    y1: int

    @property
    def cx(self):
        return (self.x0 + self.x1) // 2

    @property
    def cy(self):
        return (self.y0 + self.y1) // 2

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    def moved(self, dx, dy):
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def gap(self, other):
        dx = max(other.x0 - self.x1, self.x0 - other.x1, 0)
        dy = max(other.y0 - self.y1, self.y0 - other.y1, 0)
        return math.hypot(dx, dy)


def bounding(polygons):
    boxes = [polygon.bounding_box() for polygon in polygons]
    return Box(nm(min(b[0][0] for b in boxes)), nm(min(b[0][1] for b in boxes)),
               nm(max(b[1][0] for b in boxes)), nm(max(b[1][1] for b in boxes)))


def distinct_boxes(polygons):
    found = {(b.x0, b.y0, b.x1, b.y1) for b in (bounding([polygon]) for polygon in polygons)}
    return [Box(*key) for key in sorted(found)]


@dataclass
class Device:
    """One kit cell of devices.gds and what its shapes say about its terminals."""

    name: str
    kind: str
    cell: gdstk.Cell
    activ: Box
    fingers: list = field(default_factory=list)
    columns: list = field(default_factory=list)
    ends: list = field(default_factory=list)

    @property
    def sources(self):
        return list(range(0, len(self.columns), 2))

    @property
    def drains(self):
        return list(range(1, len(self.columns), 2))


def layer_polygons(cell, layer):
    return [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer]


def read_devices(path, design, deck):
    try:
        library = gdstk.read_gds(str(path))
    except (OSError, RuntimeError) as error:
        raise LayoutError(f"can't read devices file {path}: {error}")
    cells = {cell.name: cell for cell in library.cells}
    activ, poly, metal1 = deck.layer("activ_drw"), deck.layer("gatpoly_drw"), deck.layer("metal1_drw")
    devices = {}
    for name in [*design, "ntap", "ptap"]:
        if name not in cells:
            raise LayoutError(f"devices file {path} has no cell {name}; build it again from the design")
        cell = cells[name]
        kind = design[name].kind if name in design else name
        if not layer_polygons(cell, activ) and kind != "rppd":
            raise LayoutError(f"cell {name} of {path} has no Activ")
        if kind in ("nmos", "pmos"):
            fingers = distinct_boxes(layer_polygons(cell, poly))
            columns = distinct_boxes(layer_polygons(cell, metal1))
            entry = design[name]
            expected = entry.ng
            if len(fingers) != expected or len(columns) != expected + 1:
                raise LayoutError(f"cell {name} has {len(fingers)} gates and {len(columns)} contact columns, "
                                  f"not ng = {expected}; build the devices again from the design")
            device = Device(name, kind, cell, bounding(layer_polygons(cell, activ)), fingers, columns)
            finger_off = abs(device.activ.height - nm(entry.w) / expected)
            if finger_off > rules.GRID_NM or abs(fingers[0].width - nm(entry.l)) > rules.GRID_NM:
                raise LayoutError(f"cell {name} of {path} is not w = {entry.w:g} um, l = {entry.l:g} um; "
                                  "build the devices again from the design")
            devices[name] = device
        elif kind == "rppd":
            ends = distinct_boxes(layer_polygons(cell, metal1))
            if len(ends) != 2:
                raise LayoutError(f"resistor {name} has {len(ends)} Metal1 ends, not 2")
            body = distinct_boxes(layer_polygons(cell, deck.layer("polyres_drw")))
            if not body or min(min(piece.width, piece.height) for piece in body) != nm(design[name].w):
                raise LayoutError(f"resistor {name} of {path} is not w = {design[name].w:g} um; "
                                  "build the devices again from the design")
            devices[name] = Device(name, kind, cell, bounding(cell.polygons), ends=ends)
        else:
            devices[name] = Device(name, kind, cell, bounding(layer_polygons(cell, activ)),
                                   columns=distinct_boxes(layer_polygons(cell, metal1)))
    return library, devices


# DRAWING

class Canvas:
    def __init__(self, name, deck):
        self.cell = gdstk.Cell(name)
        self.deck = deck

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        if x1 <= x0 or y1 <= y0:
            raise LayoutError(f"empty shape on {layer} in {self.cell.name}")
        if any(value % rules.GRID_NM for value in (x0, y0, x1, y1)):
            raise LayoutError(f"shape ({x0}, {y0}, {x1}, {y1}) nm on {layer} in {self.cell.name} is off the 5 nm grid")
        number, datatype = self.deck.layer(layer)
        self.cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=number, datatype=datatype))
        return Box(x0, y0, x1, y1)

    def place(self, cell, x, y):
        self.cell.add(gdstk.Reference(cell, (x / 1000, y / 1000)))

    def label(self, text, metal, box):
        self.box(f"{metal}_pin", box.x0, box.y0, box.x1, box.y1)
        number, datatype = self.deck.layer(f"{metal}_text")
        self.cell.add(gdstk.Label(text, (box.cx / 1000, box.cy / 1000), layer=number, texttype=datatype))


METALS = ["metal1", "metal2", "metal3", "metal4", "metal5"]


class Sizes:
    """Widths, spaces and enclosures from the kit's deck, in nm."""

    def __init__(self, deck):
        self.deck = deck
        rule = deck.nm
        self.cut = {1: rule("V1.a"), 2: rule("Vn.a"), 3: rule("Vn.a"), 4: rule("Vn.a")}
        # pads enclose a cut by the endcap value on every side (V1.c1, M2.c1, Vn.c1)
        self.pad = max(rule("V1.a") + 2 * rule("V1.c1"), rule("V1.a") + 2 * rule("M2.c1"), rule("Vn.a") + 2 * rule("Vn.c1"))
        self.wire = self.pad
        area = max(deck.um(name) for name in ("M2.d", "M3.d", "M4.d", "M5.d")) * 1e6
        self.pad_long = snap(area / self.pad)
        self.m1_line = rule("V1.a") + 2 * rule("V1.c")
        self.space = rule("Mn.b")
        self.ring_space = 2 * rule("Mn.b")
        self.m1_space = rule("M1.b")
        self.m1_area = round(deck.um("M1.d") * 1e6)
        self.cont = rule("Cnt.a")
        self.cont_space = rule("Cnt.b")
        self.poly_over_cont = rule("Cnt.d")
        self.strap = rule("Cnt.a") + 2 * rule("Cnt.d")
        self.m1_over_cont = rule("M1.c1")
        self.nwell_over_pactiv = rule("NW.c")
        self.nwell_over_ntap = rule("NW.e")
        self.psd_over_gate = rule("pSD.i")
        self.psd_to_nactiv = rule("pSD.d")
        self.nbl_to_pactiv = rule("NBL.f")
        self.nbl_space = rule("NBL.b")
        self.nbl_apart = rule("NBL.c")
        self.cont_on_poly_to_activ = rule("Cnt.e")
        self.activ_space = rule("Act.b")
        self.grid = snap(self.pad + self.space)


def via(canvas, sizes, level, x, y, lower=None, upper=None):
    """A cut between metal level and level+1, with pads (width, height) on both metals."""
    half = sizes.cut[level] // 2
    canvas.box(f"via{level}_drw", x - half, y - half, x + half, y + half)
    for metal, size in ((METALS[level - 1], lower), (METALS[level], upper)):
        width, height = size or (sizes.pad, sizes.pad)
        canvas.box(f"{metal}_drw", x - width // 2, y - height // 2, x + width // 2, y + height // 2)


def stack(canvas, sizes, x, y, low, high):
    """Cuts from metal level low to high at one point, every pad large enough to stand alone (Mn.d)."""
    size = (sizes.pad, sizes.pad_long)
    for level in range(low, high):
        via(canvas, sizes, level, x, y, size if level > low else None, size)


def hline(canvas, sizes, metal, x0, x1, y, width=None):
    half = (width or sizes.wire) // 2
    x0, x1 = sorted((x0, x1))
    return canvas.box(f"{metal}_drw", x0 - half, y - half, x1 + half, y + half)


def vline(canvas, sizes, metal, x, y0, y1, width=None):
    half = (width or sizes.wire) // 2
    y0, y1 = sorted((y0, y1))
    return canvas.box(f"{metal}_drw", x - half, y0 - half, x + half, y1 + half)


# TRANSISTORS

@dataclass
class Placed:
    """A transistor placed in a cell, its gate side toward the row's middle."""

    device: Device
    dx: int
    dy: int
    gate_below: bool
    pad: Box = None

    def column(self, index):
        return self.device.columns[index].moved(self.dx, self.dy)

    def column_x(self, index):
        return self.column(index).cx

    @property
    def activ(self):
        return self.device.activ.moved(self.dx, self.dy)

    @property
    def far_edge(self):
        return self.activ.y1 if self.gate_below else self.activ.y0

    @property
    def all_columns(self):
        return [self.column(index) for index in range(len(self.device.columns))]


def place_mos(canvas, sizes, device, cx, edge, gate_below):
    """Place a transistor with its Activ centred on cx and its gate-side edge at edge, and strap its gates."""
    activ = device.activ
    dx = cx - activ.cx
    dy = edge - activ.y0 if gate_below else edge - activ.y1
    placed = Placed(device, dx, dy, gate_below)
    canvas.place(device.cell, dx, dy)

    # GATE STRAP
    fingers = [finger.moved(dx, dy) for finger in device.fingers]
    overhang = activ.y0 - device.fingers[0].y0
    left, right = fingers[0].x0, fingers[-1].x1
    if right - left < sizes.strap:
        middle = snap_down((left + right) // 2)
        left, right = middle - sizes.strap // 2, middle + sizes.strap // 2
    sign = -1 if gate_below else 1
    near = edge + sign * overhang
    far = near + sign * sizes.strap
    canvas.box("gatpoly_drw", left, near, right, far)
    contact_edge = overhang + sizes.poly_over_cont
    if contact_edge < sizes.cont_on_poly_to_activ:
        raise LayoutError(f"gate contacts of {device.name} would sit too close to Activ (Cnt.e)")
    count = max(1, (right - left - 2 * sizes.poly_over_cont + sizes.cont_space) // (sizes.cont + sizes.cont_space))
    span = count * sizes.cont + (count - 1) * sizes.cont_space
    start = snap_down((left + right - span) // 2)
    inner = edge + sign * contact_edge
    for index in range(count):
        x = start + index * (sizes.cont + sizes.cont_space)
        canvas.box("cont_drw", x, inner, x + sizes.cont, inner + sign * sizes.cont)
    pad_inner = inner - sign * sizes.m1_over_cont
    if abs(pad_inner - edge) < sizes.m1_space:
        raise LayoutError(f"gate pad of {device.name} would sit too close to its source and drain Metal1 (M1.b)")
    pad_outer = inner + sign * (sizes.cont + sizes.m1_over_cont)
    reach = max(span + 2 * sizes.m1_over_cont, snap(sizes.m1_area / abs(pad_outer - pad_inner)))
    pad_left = snap_down(start + span // 2 - reach // 2)
    placed.pad = canvas.box("metal1_drw", pad_left, pad_inner, pad_left + reach, pad_outer)
    return placed


def widen_pad(canvas, sizes, placed, x):
    """Stretch a gate pad sideways so that a Metal1 line at x lands on it."""
    pad = placed.pad
    half = sizes.m1_line // 2
    canvas.box("metal1_drw", min(pad.x0, x - half), pad.y0, max(pad.x1, x + half), pad.y1)


def to_rail(canvas, placed, indices, rail_edge):
    for index in indices:
        column = placed.column(index)
        canvas.box("metal1_drw", column.x0, placed.far_edge, column.x1, rail_edge)


def column_via(canvas, sizes, placed, index, y, upper=None):
    """Via1 on a contact column, the column widened to enclose it (V1.c, V1.c1)."""
    x = placed.column_x(index)
    via(canvas, sizes, 1, x, y, (sizes.m1_line, sizes.pad), upper)
    column = placed.column(index)
    if column.width * column.height < sizes.m1_area:
        # A short column and its via pad fall below M1.d, so the pad grows toward the far side, away from the gate pad.
        length = snap(sizes.m1_area / sizes.m1_line)
        start = y - sizes.pad // 2 if placed.gate_below else y + sizes.pad // 2
        canvas.box("metal1_drw", x - sizes.m1_line // 2, start, x + sizes.m1_line // 2,
                   start + (length if placed.gate_below else -length))
    return x


def to_vddo(canvas, sizes, heights, placed):
    for index in placed.device.sources:
        column = placed.column(index)
        canvas.box("metal1_drw", column.x0, placed.far_edge, column.x1, heights.vddo)
        column_via(canvas, sizes, placed, index, heights.vddo, (sizes.pad, sizes.pad_long))


def rows_inside(placed, sizes, rows):
    activ = placed.activ
    return [y for y in rows if activ.y0 + sizes.pad // 2 <= y <= activ.y1 - sizes.pad // 2]


# ROW HEIGHTS

@dataclass
class Heights:
    """Heights shared by every block of the row."""

    tap: int
    y_n: int
    y_p: int
    n_pad: int
    p_pad: int
    port: int
    vddo: int
    tap_top_row: int
    height: int
    nwell_bottom: int
    nwell_top: int
    psd_bottom: int
    psd_top: int
    out_p: int
    out_n: int
    inner_p: int
    inner_n: int


def row_heights(sizes, devices):
    tap = devices["ptap"].activ.height
    nmos = [d for d in devices.values() if d.kind == "nmos"]
    pmos = [d for d in devices.values() if d.kind == "pmos"]
    some_mos = (nmos + pmos)[0]
    overhang = some_mos.activ.y0 - some_mos.fingers[0].y0
    pad_centre = overhang + sizes.poly_over_cont + sizes.cont // 2
    psd_overhang = devices["ptap"].activ.y0 - bounding(layer_polygons(devices["ptap"].cell, sizes.deck.layer("psd_drw"))).y0
    clearance = ROW_CLEARANCE_NM
    if clearance < psd_overhang + sizes.psd_to_nactiv or clearance < sizes.m1_space:
        raise LayoutError("the row clearance is below pSD.d or M1.b")
    y_n = tap + clearance + max(d.activ.height for d in nmos)
    n_pad = y_n + pad_centre
    port = n_pad + sizes.wire // 2 + sizes.ring_space + sizes.pad_long // 2
    p_pad = port + sizes.pad_long // 2 + sizes.ring_space + sizes.wire // 2
    y_p = p_pad + pad_centre
    top = y_p + max(d.activ.height for d in pmos)
    vddo = top + TOP_CLEARANCE_NM
    ntap = devices["ntap"]
    nbl_overhang = ntap.activ.y0 - bounding(layer_polygons(ntap.cell, sizes.deck.layer("nbulay_drw"))).y0
    tap_row = snap(max(vddo + sizes.pad_long // 2 + sizes.m1_space, top + nbl_overhang + sizes.nbl_to_pactiv))
    height = tap_row + tap
    strap_reach = overhang + sizes.strap
    return Heights(tap=tap, y_n=y_n, y_p=y_p, n_pad=n_pad, p_pad=p_pad, port=port, vddo=vddo, tap_top_row=tap_row,
                height=height, nwell_bottom=y_p - sizes.nwell_over_pactiv, nwell_top=height + sizes.nwell_over_ntap,
                psd_bottom=y_p - strap_reach - sizes.psd_over_gate, psd_top=top + sizes.psd_over_gate,
                out_p=p_pad + sizes.wire + sizes.space, out_n=n_pad - sizes.wire - sizes.space,
                inner_p=p_pad + sizes.wire + sizes.space + sizes.grid, inner_n=n_pad - sizes.wire - sizes.space - sizes.grid)


def tap_strip(canvas, sizes, tap, x0, x1, y, keep):
    """Taps spaced by Act.b and centred in [x0, x1], keep clear of either end; abutted taps would break Cnt.b."""
    size = tap.activ.width
    pitch = size + sizes.activ_space
    count = (x1 - x0 - 2 * keep + sizes.activ_space) // pitch
    if count < 1:
        return []
    length = count * pitch - sizes.activ_space
    start = snap_down((x0 + x1 - length) // 2)
    for index in range(count):
        canvas.place(tap.cell, start + index * pitch - tap.activ.x0, y - tap.activ.y0)
    implant = layer_polygons(tap.cell, sizes.deck.layer("psd_drw"))
    if implant:
        edge = bounding(implant)
        canvas.box("psd_drw", start + edge.x0 - tap.activ.x0, y + edge.y0 - tap.activ.y0,
                   start + length + edge.x1 - tap.activ.x1, y + edge.y1 - tap.activ.y0)
    return [start, start + length]


def row_frame(canvas, sizes, heights, devices, width, bias_rails=True):
    """Supply rails, taps, well and implant of a block of the row, from x = 0 to width."""
    keep = (sizes.nbl_space + 1) // 2 + (devices["ntap"].activ.x0 - bounding(devices["ntap"].cell.polygons).x0)
    canvas.box("metal1_drw", 0, 0, width, heights.tap)
    tap_strip(canvas, sizes, devices["ptap"], 0, width, 0, keep)
    canvas.box("metal1_drw", 0, heights.tap_top_row, width, heights.height)
    tap_strip(canvas, sizes, devices["ntap"], 0, width, heights.tap_top_row, keep)
    canvas.box("nwell_drw", 0, heights.nwell_bottom, width, heights.nwell_top)
    canvas.box("psd_drw", 0, heights.psd_bottom, width, heights.psd_top)
    canvas.box("metal2_drw", 0, heights.vddo - sizes.pad_long // 2, width, heights.vddo + sizes.pad_long // 2)
    if bias_rails:
        for y in (heights.p_pad, heights.n_pad):
            canvas.box("metal2_drw", 0, y - sizes.wire // 2, width, y + sizes.wire // 2)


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


# ROUTER

class Router:
    """Maze routing on a square grid over Metal2 (horizontal), Metal3 (vertical) and Metal4 (horizontal)."""

    LAYERS = ("metal2", "metal3", "metal4")
    PREFERRED = ("x", "y", "x")

    def __init__(self, sizes, area, origin):
        self.sizes = sizes
        self.area = area
        self.origin = origin
        self.pitch = sizes.grid
        self.shapes = {layer: [] for layer in self.LAYERS}
        self.columns = math.floor((area.x1 - origin[0]) / self.pitch)
        self.rows = math.floor((area.y1 - origin[1]) / self.pitch)
        self.first_column = math.ceil((area.x0 - origin[0]) / self.pitch)
        self.first_row = math.ceil((area.y0 - origin[1]) / self.pitch)

    def point(self, i, j):
        return self.origin[0] + i * self.pitch, self.origin[1] + j * self.pitch

    def add(self, layer, box, net):
        if layer in self.shapes:
            self.shapes[layer].append((box, net))

    def pad(self, i, j):
        x, y = self.point(i, j)
        half = self.sizes.pad // 2
        return Box(x - half, y - half, x + half, y + half)

    def clear(self, layer, box, net):
        for shape, owner in self.shapes[layer]:
            distance = box.gap(shape)
            if distance < self.sizes.space and (owner != net or distance > 0):
                return False
        return True

    def inside(self, i, j):
        return self.first_column <= i <= self.columns and self.first_row <= j <= self.rows

    def route(self, net, pins):
        """Join the pins (lists of (layer index, i, j)) of one net; returns the drawn pieces."""
        tree = set(pins[0])
        pieces = []
        for pin in pins[1:]:
            targets = set(pin)
            if targets & tree:
                tree |= targets
                continue
            path = self._search(net, tree, targets)
            if path is None:
                raise NoPath(net)
            pieces.append(path)
            tree |= set(path) | targets
            self._claim(net, path)
        return pieces

    def _claim(self, net, path):
        for (layer, i, j), (other, k, m) in zip(path, path[1:]):
            if layer == other:
                self.add(self.LAYERS[layer], self._segment(layer, i, j, k, m), net)
            else:
                self.add(self.LAYERS[layer], self.pad(i, j), net)
                self.add(self.LAYERS[other], self.pad(k, m), net)

    def _segment(self, layer, i, j, k, m):
        a, b = self.pad(i, j), self.pad(k, m)
        return Box(min(a.x0, b.x0), min(a.y0, b.y0), max(a.x1, b.x1), max(a.y1, b.y1))

    def _search(self, net, sources, targets):
        usable = {}

        def node_ok(node):
            if node not in usable:
                layer, i, j = node
                usable[node] = self.inside(i, j) and self.clear(self.LAYERS[layer], self.pad(i, j), net)
            return usable[node]

        def guess(node):
            return min(abs(node[1] - t[1]) + abs(node[2] - t[2]) for t in targets)

        queue, best, parent = [], {}, {}
        for node in sources:
            state = (node, False)
            best[state] = 0
            heapq.heappush(queue, (guess(node), 0, state))
        while queue:
            _, cost, state = heapq.heappop(queue)
            if cost > best.get(state, math.inf):
                continue
            node, stacked = state
            if node in targets:
                path = [node]
                while state in parent:
                    state = parent[state]
                    path.append(state[0])
                return path[::-1]
            layer, i, j = node
            moves = []
            for di, dj in ((1, 0), (-1, 0), (0, 1), (0, -1)):
                step = 1 if (self.PREFERRED[layer] == "x") == (di != 0) else 4
                moves.append(((layer, i + di, j + dj), step, False))
            if not stacked:
                for other in (layer - 1, layer + 1):
                    if 0 <= other < len(self.LAYERS):
                        moves.append(((other, i, j), 3, True))
            for neighbour, step, by_via in moves:
                if neighbour not in targets and not node_ok(neighbour):
                    continue
                if not by_via:
                    segment = self._segment(layer, i, j, neighbour[1], neighbour[2])
                    if not self.clear(self.LAYERS[layer], segment, net):
                        continue
                next_state = (neighbour, by_via)
                total = cost + step
                if total < best.get(next_state, math.inf):
                    best[next_state] = total
                    parent[next_state] = state
                    heapq.heappush(queue, (total + guess(neighbour), total, next_state))
        return None

    def draw(self, canvas, pieces):
        sizes = self.sizes
        for path in pieces:
            for (layer, i, j), (other, k, m) in zip(path, path[1:]):
                if layer == other:
                    box = self._segment(layer, i, j, k, m)
                    canvas.box(f"{self.LAYERS[layer]}_drw", box.x0, box.y0, box.x1, box.y1)
                else:
                    x, y = self.point(i, j)
                    via(canvas, sizes, min(layer, other) + 2, x, y)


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
DESIGN_NAME = {"mop4": "mop", "mop3": "mop", "mon2": "mon", "mon1": "mon",
               "mi1": "mi", "mi2": "mi", "ml1": "ml", "ml2": "ml"}


class Pins:
    def __init__(self, router):
        self.router = router
        self.nets = {}

    def add(self, net, box):
        """A Metal2 shape of net whose grid points become the net's pins."""
        router = self.router
        router.add("metal2", box, net)
        half = router.sizes.pad // 2

        def span(low, high, origin):
            return range(math.ceil((low + half - origin) / router.pitch), math.floor((high - half - origin) / router.pitch) + 1)

        nodes = [(0, i, j) for i in span(box.x0, box.x1, router.origin[0]) for j in span(box.y0, box.y1, router.origin[1])]
        if not nodes:
            raise LayoutError(f"a pin of net {net} covers no routing point")
        self.nets.setdefault(net, []).append(nodes)


def grid_strap(canvas, sizes, router, xs, y):
    """A Metal2 strap along grid row y over xs, stretched over at least two grid points."""
    half = sizes.pad // 2
    x0, x1 = min(xs), max(xs)
    first = router.origin[0] + math.floor((x0 - router.origin[0]) / router.pitch) * router.pitch
    last = router.origin[0] + math.ceil((x1 - router.origin[0]) / router.pitch) * router.pitch
    if last - first < router.pitch:
        last = first + router.pitch
    return hline(canvas, sizes, "metal2", first, last, y), (first - half, last + half)


def build_bias(sizes, heights, devices):
    canvas = Canvas(BIAS, sizes.deck)
    grid = sizes.grid
    origin = (0, heights.port % grid)

    def mos(name):
        return devices[DESIGN_NAME.get(name, name)]

    # COLUMNS
    x = BIAS_GAP_NM // 2
    centres, well_end, tl_start = [], None, None
    for column in BIAS_COLUMNS:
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
    keep = (sizes.nbl_space + 1) // 2 + (devices["ntap"].activ.x0 - bounding(devices["ntap"].cell.polygons).x0)
    canvas.box("metal1_drw", 0, 0, width, heights.tap)
    tap_strip(canvas, sizes, devices["ptap"], 0, width, 0, keep)
    canvas.box("metal1_drw", 0, heights.tap_top_row, well_end, heights.height)
    tap_strip(canvas, sizes, devices["ntap"], 0, well_end, heights.tap_top_row, keep)
    canvas.box("nwell_drw", 0, heights.nwell_bottom, well_end, heights.nwell_top)
    canvas.box("psd_drw", 0, heights.psd_bottom, well_end, heights.psd_top)
    canvas.box("nwell_drw", tl_start, heights.nwell_bottom, tl_end, heights.nwell_top)
    canvas.box("psd_drw", tl_start, heights.psd_bottom, tl_end, heights.psd_top)
    for y in (heights.p_pad, heights.n_pad):
        rail = canvas.box("metal2_drw", 0, y - sizes.wire // 2, width, y + sizes.wire // 2)
        router.add("metal2", rail, "VBP" if y == heights.p_pad else "VBN")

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
    for column, centre in zip(BIAS_COLUMNS, centres):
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
                via(canvas, sizes, 1, placed.pad.cx, heights.p_pad if side == "p" else heights.n_pad)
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
            via(canvas, sizes, 2, x_d, heights.p_pad if column.shared_drain == "VBP" else heights.n_pad)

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


def route_all(router, nets):
    """Route every net, moving a net that fails to the front and starting again."""
    base = {layer: list(shapes) for layer, shapes in router.shapes.items()}
    order = sorted(nets, key=lambda net: len(nets[net]))
    for _ in range(len(order) ** 2 + 1):
        router.shapes = {layer: list(shapes) for layer, shapes in base.items()}
        drawn = []
        try:
            for net in order:
                drawn.append(router.route(net, nets[net]))
            return [pieces for found in drawn for pieces in found]
        except NoPath as error:
            if order[0] == error.net:
                raise
            order.remove(error.net)
            order.insert(0, error.net)
    raise LayoutError("the bias router found no order in which every net fits")


# TOP

def ring_tracks(sizes, frame):
    """Track offsets from the port row that give all three ring wires one length."""
    shift = frame.x_m - frame.x_out
    near = snap(sizes.pad_long // 2 + sizes.ring_space + sizes.wire // 2)
    far = near + (frame.width + 2 * shift) // 2
    if far - near < sizes.wire + sizes.ring_space:
        raise LayoutError("the stage is too narrow to match the ring wires")
    return near, far


def assemble(design_path, devices_path, out_path):
    deck = rules.load()
    sizes = Sizes(deck)
    design = read_design(design_path)
    library, devices = read_devices(devices_path, design, deck)
    heights = row_heights(sizes, devices)

    stage, frame = build_stage(sizes, heights, devices)
    wires, x_tap = build_stage_wires(sizes, heights, frame)
    ties = build_stage_ties(sizes, heights, frame)
    buffer, buffer_width, x_b, x_tap_in, buffer_out = build_buffer(sizes, heights, devices)
    bias, bias_labels = build_bias(sizes, heights, devices)

    top = Canvas(TOP, deck)
    top.place(buffer.cell, 0, 0)
    slots = [buffer_width + slot * frame.width for slot in range(5)]
    for x in slots:
        top.place(stage.cell, x, 0)
    top.place(ties.cell, slots[0], 0)
    top.place(ties.cell, slots[4], 0)
    stage_slot = {}
    for slot, index in enumerate(RING_ORDER, start=1):
        top.place(wires.cell, slots[slot], 0)
        stage_slot[index] = slots[slot]
    x_bias = slots[4] + frame.width
    top.place(bias.cell, x_bias, 0)

    # RING
    near, far = ring_tracks(sizes, frame)
    lengths = {}
    tracks = {"n0": heights.port + near, "n1": heights.port + far, "n2": heights.port - far}
    for net, (source, sink) in {"n0": (0, 1), "n1": (1, 2), "n2": (2, 0)}.items():
        x_out = stage_slot[source] + frame.x_out
        x_in = stage_slot[sink] + frame.x_m
        y = tracks[net]
        for x in (x_out, x_in):
            vline(top, sizes, "metal4", x, heights.port, y)
            via(top, sizes, 4, x, y)
        hline(top, sizes, "metal5", x_out, x_in, y)
        lengths[net] = 2 * abs(y - heights.port) + abs(x_in - x_out)

    # TAP TO BUFFER
    y_tap = heights.port - near
    x_from = stage_slot[0] + x_tap
    via(top, sizes, 3, x_from, y_tap, None, (sizes.pad, sizes.pad_long))
    via(top, sizes, 4, x_from, y_tap, (sizes.pad, sizes.pad_long))
    hline(top, sizes, "metal5", x_tap_in, x_from, y_tap)
    via(top, sizes, 4, x_tap_in, y_tap, (sizes.pad, sizes.pad_long))
    for level in (3, 2):
        via(top, sizes, level, x_tap_in, y_tap, None, (sizes.pad, sizes.pad_long))
    hline(top, sizes, "metal2", x_b, x_tap_in, y_tap)
    via(top, sizes, 1, x_b, y_tap, (sizes.m1_line, sizes.pad))

    # PORTS
    half = sizes.pad // 2
    top.label("VSS", "metal1", Box(buffer_width, 0, buffer_width + 2 * half, heights.tap))
    top.label("VDD", "metal1", Box(buffer_width, heights.tap_top_row, buffer_width + 2 * half, heights.height))
    top.label("VDDO", "metal2", Box(buffer_width, heights.vddo - half, buffer_width + 2 * half, heights.vddo + half))
    top.label("OUT", "metal3", Box(buffer_out.x0, buffer_out.cy - half, buffer_out.x1, buffer_out.cy + half))
    for name, box in bias_labels:
        top.label(name, "metal2", box.moved(x_bias, 0))

    # OUTPUT FILE
    out = gdstk.Library(TOP, unit=1e-6, precision=1e-9)
    for cell in library.cells:
        if cell.name in devices:
            out.add(cell)
    for canvas in (stage, wires, ties, buffer, bias, top):
        out.add(canvas.cell)
    Path(out_path).parent.mkdir(parents=True, exist_ok=True)
    out.write_gds(str(out_path))
    (x0, y0), (x1, y1) = top.cell.bounding_box()
    return {"box": (x0, y0, x1, y1), "area": (x1 - x0) * (y1 - y0), "lengths": {k: v / 1000 for k, v in lengths.items()},
            "rules": deck.report()}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    show_rules = "--rules" in argv
    argv = [arg for arg in argv if arg != "--rules"]
    if len(argv) != 3:
        sys.stderr.write("usage: python3 -m abode.layout.assemble DESIGN.toml DEVICES.gds OUT.gds [--rules]\n")
        return 2
    try:
        summary = assemble(*argv)
    except (LayoutError, rules.RuleError) as error:
        sys.stderr.write(f"assemble: {error}\n")
        return 2
    x0, y0, x1, y1 = summary["box"]
    print(f"bounding box ({x0:.3f}, {y0:.3f}) to ({x1:.3f}, {y1:.3f}) um, area {summary['area']:.1f} um2")
    for net, length in summary["lengths"].items():
        print(f"ring wire {net}: {length:.3f} um")
    for line in summary["rules"] if show_rules else []:
        print(f"rule {line}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
