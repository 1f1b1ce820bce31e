import argparse
import json
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from abode import characterise, emit, kit, probe, start  # noqa: E402
from abode.design import load  # noqa: E402

KINDS = {"mps": "pmos", "mp": "pmos", "mn": "nmos", "mns": "nmos", "mtp": "pmos", "mtn": "nmos"}
BENCH = """VDD vdd 0 {vdd}
VDDO vddo 0 {vdd}
VC vc 0 {vc}
XDUT vc out vdd vddo 0 ringvco
CL out 0 20f
"""


def header(title, corner, cells):
    return "\n".join(characterise.head(title, corner, [f".lib cornerRES.lib {kit.RES_CORNERS[corner.res]}"])
                     + [f".param vdd={corner.vdd}", f".include {cells}", ""])


def op_figures(folder, design, corner, netlist):
    (folder / "cells.spice").write_text(netlist)
    lines = [header("* stage 0 operating point", corner, folder / "cells.spice"),
             BENCH.format(vdd=corner.vdd, vc=design.vc_lo), ".control", "set num_threads=1", "op"]
    names = []
    for device, kind in KINDS.items():
        for quantity in start.QUANTITIES:
            name = f"{device}_{quantity}"
            names.append(name)
            lines.append(f"let {name} = @n.xdut.xs0.x{device}.nsg13_lv_{kind}[{quantity}]")
    lines += [f"print {name}" for name in names] + [".endc", ".end", ""]
    log = characterise.run_ngspice(folder / "op", "op.sp", "\n".join(lines), "op")
    values = dict(line.split(" = ") for line in log.read_text().splitlines() if line.count(" = ") == 1)
    stage = {}
    for device in KINDS:
        figures = {q: float(values[f"{device}_{q}"]) for q in start.QUANTITIES}
        for q in ("gm", "gds", "gmb"):
            figures[q] = abs(figures[q])
        stage[device] = figures
    return stage


def main():
    parser = argparse.ArgumentParser(description="Operating point and ring loop gain of a design at tt and VC_LO.")
    parser.add_argument("design")
    parser.add_argument("name")
    args = parser.parse_args()
    design = load(args.design)
    corner = next(c for c in kit.corners() if c.name == "tt")
    netlist = emit.netlist(design, args.design)
    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(scratch)
        stage = op_figures(folder, design, corner, netlist)
        probed, moved = probe.insert(netlist, design.name, "n2", "n0", design.devices["mp"].w + design.devices["mn"].w)
        (folder / "probed.spice").write_text(probed)
        body = emit.probe_bench(design, args.design, "ring").split("\n", 1)[1]
        body = body[:body.index("* POINT 01")] + ".endc\n.end\n"
        deck = header("* ring probe", corner, folder / "probed.spice") + body
        characterise.run_ngspice(folder / "ring", "ring.sp", deck, "ring")
        (f, t), = probe.loop_gains(folder / "ring", "ring", 1)
    out = Path(__file__).resolve().parent
    source = f"python3 tests/cases/start/make.py {args.design} {args.name}"
    text = json.dumps({"generator": source, "corner": "tt", "vc": design.vc_lo, "stage": stage}, indent=1)
    (out / f"{args.name}_op.json").write_text(text.replace('{\n "generator"', '{"generator"', 1) + "\n")
    rows = np.column_stack([f, t.real, t.imag])
    np.savetxt(out / f"{args.name}_ring.csv", rows, delimiter=",", fmt="%.9g",
               header=f"written by {source}\nfrequency_hz,t_re,t_im")
    print(f"wrote {args.name}_op.json and {args.name}_ring.csv ({moved} gates moved)")


if __name__ == "__main__":
    main()
