import math
from dataclasses import dataclass, field

import gdstk

from . import rules

DEVICE_GAP_NM = 600  # between device columns of a stage
BIAS_GAP_NM = 1000  # between bias columns, leaving room for gate pins
ROW_CLEARANCE_NM = 500  # from a supply rail to the nearest transistor
TOP_CLEARANCE_NM = 500  # from the tallest PMOS to the VDDO rail
RESISTOR_GAP_NM = 1000


class LayoutError(Exception):
    pass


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
        if kind == "cmim":
            plate = distinct_boxes(layer_polygons(cell, deck.layer("metal5_drw")))
            top = distinct_boxes(layer_polygons(cell, deck.layer("topmetal1_drw")))
            mim = distinct_boxes(layer_polygons(cell, deck.layer("mim_drw")))
            if len(plate) != 1 or len(top) != 1 or len(mim) != 1:
                raise LayoutError(f"capacitor {name} of {path} has no single Metal5 plate, MIM and TopMetal1 plate")
            if (mim[0].width, mim[0].height) != (nm(design[name].w), nm(design[name].l)):
                raise LayoutError(f"capacitor {name} of {path} is not w = {design[name].w:g} um, l = {design[name].l:g} um; "
                                  "build the devices again from the design")
            devices[name] = Device(name, kind, cell, plate[0], ends=[plate[0], top[0]])
            continue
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
        self.well_apart = rule("NW.b1")
        self.top_via = rule("TV1.a")
        self.top_via_over = max(rule("TV1.c"), rule("TV1.d"))
        self.top_wire = rule("TM1.a")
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


def row_heights(sizes, devices, height=None):
    """Heights of a row of the devices given; height, where given, raises the top rail to meet a neighbour's."""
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
    if height is not None:
        if height - tap < tap_row:
            raise LayoutError(f"the row needs {tap_row + tap} nm of height, more than the {height} nm asked")
        tap_row = height - tap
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


def tap_keep(sizes, devices):
    """How far a strip of taps keeps from a cell's edge, so that neighbouring strips keep NBL.b."""
    return (sizes.nbl_space + 1) // 2 + (devices["ntap"].activ.x0 - bounding(devices["ntap"].cell.polygons).x0)


def supply_rails(canvas, sizes, heights, devices, width, top_end=None):
    """The VSS rail with substrate taps along the bottom and the VDD rail with well taps along the top."""
    keep = tap_keep(sizes, devices)
    top_end = width if top_end is None else top_end
    canvas.box("metal1_drw", 0, 0, width, heights.tap)
    tap_strip(canvas, sizes, devices["ptap"], 0, width, 0, keep)
    canvas.box("metal1_drw", 0, heights.tap_top_row, top_end, heights.height)
    tap_strip(canvas, sizes, devices["ntap"], 0, top_end, heights.tap_top_row, keep)


def row_frame(canvas, sizes, heights, devices, width, bias_rails=True):
    """Supply rails, taps, well and implant of a block of the row, from x = 0 to width."""
    supply_rails(canvas, sizes, heights, devices, width)
    canvas.box("nwell_drw", 0, heights.nwell_bottom, width, heights.nwell_top)
    canvas.box("psd_drw", 0, heights.psd_bottom, width, heights.psd_top)
    canvas.box("metal2_drw", 0, heights.vddo - sizes.pad_long // 2, width, heights.vddo + sizes.pad_long // 2)
    if bias_rails:
        for y in (heights.p_pad, heights.n_pad):
            canvas.box("metal2_drw", 0, y - sizes.wire // 2, width, y + sizes.wire // 2)
