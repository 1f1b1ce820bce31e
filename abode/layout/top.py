import sys
from pathlib import Path

import gdstk

from .. import design as design_file
from . import rules
from .bias import build_bias
from .geometry import Box, Canvas, LayoutError, Sizes, hline, read_devices, row_heights, snap, via, vline
from .stage import build_buffer, build_stage, build_stage_ties, build_stage_wires

TOP = "ringvco"
PORTS = ("VCTRL", "OUT", "VDD", "VDDO", "VSS")
RING_ORDER = (0, 2, 1)  # stage index in each slot between the dummies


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
