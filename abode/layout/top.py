import sys
from pathlib import Path

import gdstk

from .. import design as design_file
from . import rules
from .bias import RAIL_BIAS_COLUMNS, build_bias
from .geometry import Box, Canvas, LayoutError, Sizes, hline, read_devices, row_heights, snap, via, vline
from .stage import (build_buffer, build_rail_out, build_rail_stage, build_rail_ties, build_rail_wires, build_stage,
                    build_stage_ties, build_stage_wires, rail_heights)

TOP = "ringvco"
PORTS = ("VCTRL", "OUT", "VDD", "VDDO", "VSS")
RAIL_PORTS = ("VCTRL", "BAND", "OUT", "VDD", "VDDO", "VSS")
BIAS_DEVICES = ("mpv", "rdeg", "mpb", "rb", "mpt", "mi", "ml", "mon", "mop", "ntap", "ptap")
RING_ORDER = (0, 2, 1)  # stage index in each slot between the dummies


# DESIGN

def read_design(path):
    """The design file, with the stage count that the layout draws."""
    try:
        loaded = design_file.load(path)
    except design_file.DesignError as error:
        raise LayoutError(str(error))
    if loaded.stages != len(RING_ORDER):
        raise LayoutError(f"{path} has {loaded.stages} stages; the layout draws {len(RING_ORDER)}")
    if loaded.topology == "rail" and (loaded.rail["output"], loaded.rail["bands"], loaded.rail["switch"],
                                      loaded.rail["nmos"], loaded.rail["loads"]) != ("ac_nodes", 2, "source", "vss", "every"):
        raise LayoutError(f"{path}: the layout draws the shared rail with a restorer on every ring node, two bands "
                          f"switched in the fingers' sources and the NMOS on VSS, not {loaded.rail}")
    return loaded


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
    library, devices = read_devices(devices_path, design.devices, deck)
    build = assemble_rail if design.topology == "rail" else assemble_starved
    cells, top, lengths = build(sizes, deck, devices, design)

    # OUTPUT FILE
    out = gdstk.Library(TOP, unit=1e-6, precision=1e-9)
    for cell in library.cells:
        if cell.name in devices:
            out.add(cell)
    for canvas in cells + [top]:
        out.add(canvas.cell)
    Path(out_path).parent.mkdir(parents=True, exist_ok=True)
    out.write_gds(str(out_path))
    (x0, y0), (x1, y1) = top.cell.bounding_box()
    return {"box": (x0, y0, x1, y1), "area": (x1 - x0) * (y1 - y0), "lengths": {k: v / 1000 for k, v in lengths.items()},
            "rules": deck.report()}


def place_stages(top, stage, wires, ties, x0, width):
    """The stage cell at five positions from x0, wired in the folded order between two dummies.

    Returns the x of each live stage by its index and the x where the row ends.
    """
    slots = [x0 + slot * width for slot in range(5)]
    for x in slots:
        top.place(stage.cell, x, 0)
    top.place(ties.cell, slots[0], 0)
    top.place(ties.cell, slots[4], 0)
    stage_slot = {}
    for slot, index in enumerate(RING_ORDER, start=1):
        top.place(wires.cell, slots[slot], 0)
        stage_slot[index] = slots[slot]
    return stage_slot, slots[4] + width


def assemble_starved(sizes, deck, devices, design):
    heights = row_heights(sizes, devices)

    stage, frame = build_stage(sizes, heights, devices)
    wires, x_tap = build_stage_wires(sizes, heights, frame)
    ties = build_stage_ties(sizes, heights, frame)
    buffer, buffer_width, x_b, x_tap_in, buffer_out = build_buffer(sizes, heights, devices)
    bias, bias_labels = build_bias(sizes, heights, devices)

    top = Canvas(TOP, deck)
    top.place(buffer.cell, 0, 0)
    stage_slot, x_bias = place_stages(top, stage, wires, ties, buffer_width, frame.width)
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

    return [stage, wires, ties, buffer, bias], top, lengths


def rail_tracks(sizes, frame):
    """Offsets from the port row of the track of n0 (below) and of n1 and n2 (above), for one wire length.

    The output column lies left of the input column, so n1 and n2 do not overlap and share a track.
    """
    shift = frame.x_m - frame.x_out
    near = snap(sizes.pad_long // 2 + sizes.ring_space + sizes.wire // 2)
    if shift < sizes.wire + sizes.ring_space:
        raise LayoutError("the output column is too close to the input column to share a track")
    return near, near + (frame.width + 2 * shift) // 2


def assemble_rail(sizes, deck, devices, design):
    heights = rail_heights(sizes, devices)
    stage, frame = build_rail_stage(sizes, heights, devices)
    wires, _ = build_rail_wires(sizes, heights, frame, devices)
    ties = build_rail_ties(sizes, heights, frame)
    out, out_width, out_ports = build_rail_out(sizes, heights, devices)
    bias_heights = row_heights(sizes, {name: devices[name] for name in BIAS_DEVICES}, height=heights.height)
    bias, bias_labels = build_bias(sizes, bias_heights, devices, RAIL_BIAS_COLUMNS, rails=("VBP",))

    top = Canvas(TOP, deck)
    top.place(out.cell, 0, 0)
    stage_slot, row_end = place_stages(top, stage, wires, ties, out_width, frame.width)
    x_bias = snap(row_end + sizes.well_apart + sizes.grid)
    top.place(bias.cell, x_bias, 0)

    # RING
    near, far = rail_tracks(sizes, frame)
    lengths = {}
    tracks = {"n0": heights.port - near, "n1": heights.port + far, "n2": heights.port + far}
    for net, (source, sink) in {"n0": (0, 1), "n1": (1, 2), "n2": (2, 0)}.items():
        x_out = stage_slot[source] + frame.x_out
        x_in = stage_slot[sink] + frame.x_m
        y = tracks[net]
        vline(top, sizes, "metal4", x_out, heights.port, y)
        via(top, sizes, 4, x_out, y)
        # An input that rises to the upper track takes Metal3, so that it runs beside its stage's output on another metal.
        metal = "metal3" if y > heights.port else "metal4"
        vline(top, sizes, metal, x_in, heights.port, y)
        if metal == "metal3":
            via(top, sizes, 3, x_in, y, None, (sizes.pad_long, sizes.pad))
        via(top, sizes, 4, x_in, y)
        hline(top, sizes, "metal5", x_out, x_in, y)
        lengths[net] = 2 * abs(y - heights.port) + abs(x_in - x_out)

    # LOAD OF STAGE 0 TO THE BUFFER
    y_bo = heights.tap + sizes.grid + sizes.grid // 2
    x_from = stage_slot[0] + frame.x_bd
    y_bd = heights.y_n - 3 * sizes.grid // 2
    vline(top, sizes, "metal3", x_from, y_bo, y_bd)
    x_in = out_ports["x_in"]
    vline(top, sizes, "metal3", x_in, y_bo, heights.port)
    for x in (x_from, x_in):
        via(top, sizes, 3, x, y_bo, None, (sizes.pad_long, sizes.pad))
    hline(top, sizes, "metal4", x_in, x_from, y_bo)

    # SUPPLIES AND VBP TO THE BIAS
    top.box("metal1_drw", row_end, 0, x_bias, heights.tap)
    top.box("metal1_drw", row_end, heights.tap_top_row, x_bias, heights.height)
    x_jog = snap((row_end + x_bias) // 2)
    hline(top, sizes, "metal2", row_end, x_jog, heights.vbp)
    hline(top, sizes, "metal2", x_jog, x_bias, bias_heights.p_pad)
    for y in (heights.vbp, bias_heights.p_pad):
        via(top, sizes, 2, x_jog, y)
    vline(top, sizes, "metal3", x_jog, bias_heights.p_pad, heights.vbp)

    # PORTS
    half = sizes.pad // 2
    top.label("VSS", "metal1", Box(0, 0, 2 * half, heights.tap))
    top.label("VDD", "metal1", Box(0, heights.tap_top_row, 2 * half, heights.height))
    top.label("VDDO", "metal2", Box(0, heights.vddo - half, 2 * half, heights.vddo + half))
    box = out_ports["out"]
    top.label("OUT", "metal3", Box(box.x0, box.cy - half, box.x1, box.cy + half))
    top.label("BAND", "metal2", out_ports["band"])
    for name, box in bias_labels:
        top.label(name, "metal2", box.moved(x_bias, 0))
    return [stage, wires, ties, out, bias], top, lengths


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    show_rules = "--rules" in argv
    argv = [arg for arg in argv if arg != "--rules"]
    if len(argv) != 3:
        sys.stderr.write("usage: python3 -m abode.layout.top DESIGN.toml DEVICES.gds OUT.gds [--rules]\n")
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
