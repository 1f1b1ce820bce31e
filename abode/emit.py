import os
import subprocess
import sys
from pathlib import Path

from abode import kit

STAGE = """\
.subckt {name}_stage IN OUT TAP VBP VBN VDD VDDO VSS
XMPS ps VBP VDD VDD {mps}
XMP OUT IN ps VDD {mp}
XMN OUT IN ns VSS {mn}
XMNS ns VBN VSS VSS {mns}
XMTP TAP OUT VDDO VDD {mtp}
XMTN TAP OUT VSS VSS {mtn}
.ends {name}_stage
"""

TOP = """\
.subckt {name} VCTRL OUT VDD VDDO VSS
* RING
{ring}
* OUTPUT BUFFER
XMBP OUT tap0 VDDO VDD {mbp}
XMBN OUT tap0 VSS VSS {mbn}

* V-TO-I
XMPV vr vbp VDD VDD {mpv}
XRDEG vr VSS VSS {rdeg}
XMPM vbn vbp VDD VDD {mpm}
XMND vbn vbn VSS VSS {mnd}

* OTA
XMPB pb pb VDD VDD {mpb}
XRB pb VSS VSS {rb}
XMPT tl pb VDD VDD {mpt}
XMI1 d1 VCTRL tl tl {mi}
XMI2 d2 vr tl tl {mi}
XML1 d1 d1 VSS VSS {ml}
XML2 d2 d2 VSS VSS {ml}
XMO1 d3 d1 VSS VSS {mon}
XMO2 vbp d2 VSS VSS {mon}
XMO3 d3 d3 VDD VDD {mop}
XMO4 vbp d3 VDD VDD {mop}
.ends {name}
"""

TUNE_HEAD = """\
* {name} tune testbench, written by abode emit from {source}
VDD vdd 0 {{vdd}}
VDDO vddo 0 {{vdd}}
VC vc 0 {vc_lo}
XDUT vc out vdd vddo 0 {name}
CL out 0 20f
.ic v(xdut.n0)=0 v(xdut.n1)={{vdd}}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(vc) v(vdd) i(vdd) v(xdut.vr) v(xdut.vbp)
"""

TUNE_POINT = """
* POINT {index:02d}
alter vc dc={vc}
tran {step}p {stop}n
wrdata tune_{index:02d}.dat v(out) v(vc) v(vdd) i(vdd) v(xdut.vr) v(xdut.vbp)
destroy all
"""


def number(value):
    return f"{value:.6g}"


def instance(device):
    if device.kind == "rppd":
        return f"rppd w={number(device.w)}u l={number(device.l)}u b={device.b}"
    return f"sg13_lv_{device.kind} w={number(device.w)}u l={number(device.l)}u ng={device.ng}"


def netlist(design, source):
    sizes = {name: instance(device) for name, device in design.devices.items()}
    count = design.stages
    ring = "\n".join(f"XS{k} n{(k - 1) % count} n{k} tap{k} vbp vbn VDD VDDO VSS {design.name}_stage"
                     for k in range(count)) + "\n"
    header = f"* {design.name} netlist, written by abode emit from {source}\n\n"
    return header + STAGE.format(name=design.name, **sizes) + "\n" + TOP.format(name=design.name, ring=ring, **sizes)


def stop_times(design):
    tune = design.tune
    low, high = tune.f_floor_ghz
    stops = []
    for k in range(tune.points):
        floor = low + (high - low) * k / (tune.points - 1)
        stops.append(round(tune.settle_ns + (2 * tune.periods + 2) / floor, 1))
    return stops


def tune_bench(design, source):
    text = TUNE_HEAD.format(name=design.name, source=source, vc_lo=number(design.vc_lo))
    for index, (vc, stop) in enumerate(zip(design.control_points(), stop_times(design))):
        text += TUNE_POINT.format(index=index, vc=number(vc), step=number(design.tune.step_ps), stop=number(stop))
    return text + ".endc\n.end\n"


def write(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def layout(design, build="build"):
    build = Path(build)
    devices = build / "layout" / "devices.gds"
    gds = build / "gds" / f"{design.name}.gds"
    devices.parent.mkdir(parents=True, exist_ok=True)
    gds.parent.mkdir(parents=True, exist_ok=True)
    here = Path(__file__).resolve().parent
    environment = dict(os.environ, KLAYOUT_PATH=str(kit.klayout_dir(design.kit)))
    subprocess.run(["klayout", "-zz", "-r", str(here / "layout" / "devices.py"),
                    "-rd", f"design={design.path}", "-rd", f"out={devices}"],
                   check=True, env=environment)
    package = dict(os.environ, PYTHONPATH=os.pathsep.join(filter(None, [str(here.parent), os.environ.get("PYTHONPATH")])))
    subprocess.run([sys.executable, "-m", "abode.layout.assemble", str(design.path), str(devices), str(gds)],
                   check=True, env=package)
    return gds


def emit(design, out=".", build="build", with_layout=True):
    out = Path(out)
    source = design.path.as_posix()
    written = [write(out / "cells" / f"{design.name}.spice", netlist(design, source)),
               write(out / "benches" / "tune.sp", tune_bench(design, source))]
    if with_layout:
        written.append(layout(design, build))
    return written
