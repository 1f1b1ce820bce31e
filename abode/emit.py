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

DUT = """\
XDUT vc out vdd vddo 0 {name}
CL out 0 20f
"""

# The rail's band input in a point deck of one band: 0 holds band 0, {vdd} band 1.
RAIL_DUT = """\
XDUT vc band out vdd vddo 0 {name}
VBAND band 0 {level}
CL out 0 20f
"""

# The benches of every band take BAND from VDD through EBAND, whose gain each point sets
# (0 for band 0, 1 for band 1), so BAND follows the start bench's supply ramp as a logic input would.
BAND_DUT = """\
XDUT vc band out vdd vddo 0 {name}
EBAND band 0 vdd 0 0
CL out 0 20f
"""

CONTROL = """\
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
"""

TUNE_BODY = """\
VDD vdd 0 {{vdd}}
VDDO vddo 0 {{vdd}}
VC vc 0 {vc}
{dut}{wires}.ic v(xdut.n0)=0 v(xdut.n1)={{vdd}}

""" + CONTROL + """save v(out) v(vc) v(vdd) i(vdd) v(xdut.vr) v(xdut.vbp){extra}
"""

TUNE_HEAD = "* {name} tune testbench, written by abode emit from {source}\n" + TUNE_BODY

TUNE_RUN = """tran {step}p {stop}n
wrdata {wave} v(out) v(vc) v(vdd) i(vdd) v(xdut.vr) v(xdut.vbp){extra}
"""

TUNE_POINT = """
* {label}
{band}alter vc dc={vc}
""" + TUNE_RUN + """destroy all
"""


START_HEAD = """\
* {name} start testbench, written by abode emit from {source}
* The supplies ramp from 0 in {ramp}n with VCTRL already at its value: no .ic, no uic, no kick.
* Fixed-seed noise currents on the ring nodes stand in for the devices' own noise.
* benches/start.py runs each point as a deck of its own, first to {short}n and again to the stop
* time below only where the ring has not started by then.
VDD vdd 0 pwl(0 0 {ramp}n {{vdd}})
VDDO vddo 0 pwl(0 0 {ramp}n {{vdd}})
VC vc 0 {vc}
{dut}{noise}
""" + CONTROL + """save v(out) v(vdd) {ring}{extra}
"""

START_POINT = """
* {label}
{band}alter vc dc={vc}
tran {step}p {stop}n{largest}
wrdata {wave} v(out) v(vdd) {ring}{extra}
destroy all
"""

PROBE_HEAD = """\
* {name} {bench} testbench, written by abode emit from {source}
* probe: {probe}
* {about}
* benches/probe.py puts Tian's probe (VPROBE in series, IPROBE into node probe_x) into the netlist.
VDD vdd 0 {{vdd}}
VDDO vddo 0 {{vdd}}
VC vc 0 {vc_lo}
{dut}.param run1=1 run2=0

""" + CONTROL

PROBE_RUN = """
* {label}, {run} INJECTION
alterparam run1={run1}
alterparam run2={run2}
reset
{alter}ac dec 20 {sweep_from} 100G
let x_re = real(v(xdut.probe_x))
let x_im = imag(v(xdut.probe_x))
let j_re = real(-i(v.xdut.vprobe))
let j_im = imag(-i(v.xdut.vprobe))
wrdata {stem}_{tag}.dat x_re x_im j_re j_im
destroy all
"""

PROBES = {
    "loop": ("{mi} um of gates on vr", "The V-to-I loop (OTA, MPV, RDEG, and all that hangs on VBP and VBN), broken at the gate of MI2."),
    "ring": ("{inverter} um of gates on n2, drains or sources on n0", "The ring, broken at the gates of stage 0, at its DC operating point."),
}

STEP_HEAD = """\
* {name} step testbench, written by abode emit from {source}
* probe: {mi} um of gates on vr
* Tian's probe at VCTRL {vc} V, then a {step_mv} mV VCTRL step about it at {settle} ns with the
* ring running and the probe at zero, read from V(vr). benches/probe.py puts the probe in.
VDD vdd 0 {{vdd}}
VDDO vddo 0 {{vdd}}
VC vc 0 dc {vc} pwl(0 {v0} {settle}n {v0} {edge}n {v1})
{dut}.param run1=1 run2=0
.ic v(xdut.n0)=0 v(xdut.n1)={{vdd}}

""" + CONTROL

STEP_TRAN = """
* STEP, PROBE AT ZERO
alterparam run1=0
alterparam run2=0
reset
save v(out) v(vdd) v(xdut.vr) v(vc)
tran {step_ps}p {stop}n
wrdata step.dat v(out) v(vdd) v(xdut.vr) v(vc)
.endc
.end
"""


def number(value):
    return f"{value:.6g}"


def dut(design, band=None):
    """The cell under test and its load. With bands, the benches' BAND comes from EBAND, and a
    point deck of one band (band given) holds it with VBAND."""
    if design.bands > 1 and band is None:
        return BAND_DUT.format(name=design.name)
    return dut_lines(design.name, design.bands, band)


def dut_lines(name, bands=1, band=None):
    if bands == 1:
        if band not in (None, 0):
            raise ValueError(f"a ring of one band has no band {band!r}")
        return DUT.format(name=name)
    if band not in (0, 1) or isinstance(band, bool):
        raise ValueError(f"a ring of two bands needs band 0 or 1, not {band!r}")
    return RAIL_DUT.format(name=name, level="{vdd}" if band else "0")


def tune_columns(design):
    """Columns the tune bench writes beyond the measurement's own: the rail's voltage where there is one, and BAND."""
    return (" v(xdut.vring)" if design.topology == "rail" else "") + (" v(band)" if design.bands > 1 else "")


def stem(bench, band, index, bands):
    """The wave file name of a point without its extension: the band goes in where there are bands."""
    return f"{bench}_{index:02d}" if bands == 1 else f"{bench}_b{band}_{index:02d}"


def label(band, index, bands):
    return f"POINT {index:02d}" if bands == 1 else f"BAND {band}, POINT {index:02d}"


def band_alter(band, bands):
    return "" if bands == 1 else f"alter eband gain={band}\n"


def instance(device):
    if device.kind == "cmim":
        return f"cap_cmim w={number(device.w)}u l={number(device.l)}u"
    if device.kind == "rppd":
        return f"rppd w={number(device.w)}u l={number(device.l)}u b={device.b}"
    return f"sg13_lv_{device.kind} w={number(device.w)}u l={number(device.l)}u ng={device.ng}"


RAIL_BIAS = """\
* V-TO-I
XMPV vr vbp VDD VDD {mpv}
XRDEG vr VSS VSS {rdeg}
"""

RAIL_NBIAS = """\
XMPM vbn vbp VDD VDD {mpm}
XMND vbn vbn VSS VSS {mnd}
"""

RAIL_BAND_SOURCE = """\
* BAND SELECT: BAND high turns on the switch in each band finger's source
XMSP bandb BAND VDD VDD {msp}
XMSN bandb BAND VSS VSS {msn}
"""

RAIL_BAND = """\
* BAND SELECT: BAND high joins the band fingers' gates vbb to VBP, low holds them at VDD
XMSP bandb BAND VDD VDD {msp}
XMSN bandb BAND VSS VSS {msn}
XMGN vbb BAND vbp VSS {mgn}
XMGP vbb bandb vbp VDD {mgp}
XMGU vbb BAND VDD VDD {mgu}
"""

RAIL_OUTPUT = {
    "buffer": """\
* OUTPUT BUFFER
XMBP OUT tap0 VDDO VDD {mbp}
XMBN OUT tap0 VSS VSS {mbn}
""",
    "latch": """\
* OUTPUT PATH: tap0 and its complement set a cross-coupled latch on VDDO
XMXP tapb tap0 VRING {well} {mxp}
XMXN tapb tap0 VSS VSS {mxn}
XMLN1 la tap0 VSS VSS {mln}
XMLN2 lb tapb VSS VSS {mln}
XMLP1 la lb VDDO VDD {mlp}
XMLP2 lb la VDDO VDD {mlp}
XMBP OUT la VDDO VDD {mbp}
XMBN OUT la VSS VSS {mbn}
XMBPD lbo lb VDDO VDD {mbp}
XMBND lbo lb VSS VSS {mbn}
""",
    "receiver": """\
* OUTPUT PATH: a self-biased complementary differential receiver on VDDO compares tap0 with tap1,
* whose difference changes sign every half period; tap2 drives a dummy of the same gates
XMRP1 rx tap0 rsp VDD {mrp}
XMRN1 rx tap0 rsn VSS {mrn}
XMRP2 ro tap1 rsp VDD {mrp}
XMRN2 ro tap1 rsn VSS {mrn}
XMRT rsp rx VDDO VDD {mrt}
XMRS rsn rx VSS VSS {mrs}
XMRPD rd tap2 VDDO VDD {mrp}
XMRND rd tap2 VSS VSS {mrn}
XMBP OUT ro VDDO VDD {mbp}
XMBN OUT ro VSS VSS {mbn}
""",
    "ac": """\
* OUTPUT PATH: tap0 through CC into an inverter on VDDO held at its switching point by the TG MFP, MFN
XCC ai tap0 {cc}
XMIP ao ai VDDO VDD {mip}
XMIN ao ai VSS VSS {min}
XMFP ai VSS ao VDD {mfp}
XMFN ai VDDO ao VSS {mfn}
XMBP OUT ao VDDO VDD {mbp}
XMBN OUT ao VSS VSS {mbn}
""",
    "ac_taps": """\
* OUTPUT BUFFER, two inverters on tap0 as restored to VDDO in stage 0
XMDP bo tap0 VDDO VDD {mdp}
XMDN bo tap0 VSS VSS {mdn}
XMBP OUT bo VDDO VDD {mbp}
XMBN OUT bo VSS VSS {mbn}
""",
}

RAIL_OUTPUT["ac_nodes"] = RAIL_OUTPUT["ac_taps"]

# Each stage restores its own ring node through CC, with no inverter on the rail. On VDD the
# restorers' current counts in the core current, on VDDO it is left out with the buffer's.
AC_NODE = """\
XCC ai OUT {cc}
XMIP TAP ai {supply} VDD {mip}
XMIN TAP ai VSS VSS {min}
XMFP ai VSS TAP VDD {mfp}
XMFN ai {supply} TAP VSS {mfn}"""

# Each stage restores its own tap to VDDO: the rail-domain tap drives CC into an inverter on
# VDDO that the TG MFP, MFN holds at its switching point, so every tap carries the same load.
AC_TAP = """\
XMTP tr OUT VRING {tap_well} {mtp}
XMTN tr OUT VSS VSS {mtn}
XCC ai tr {cc}
XMIP TAP ai VDDO VDD {mip}
XMIN TAP ai VSS VSS {min}
XMFP ai VSS TAP VDD {mfp}
XMFN ai VDDO TAP VSS {mfn}"""


def rail_stage_ports(design):
    rail = design.rail
    ports = ["IN", "OUT", "TAP", "VRING", "VBP"]
    if rail["switch"] == "gate":
        ports.append("VBB")
    if rail["switch"] == "source":
        ports.append("BANDB")
    if rail["nmos"] == "rail":
        ports += ["VRN", "VBN"]
    return ports + ["VDD", "VDDO", "VSS"]


def rail_netlist(design, source):
    """The shared-rail ring: every stage carries its share of the rail's feed and band fingers."""
    rail = design.rail
    sizes = {name: instance(device) for name, device in design.devices.items()}
    well = "VRING" if rail["well"] == "rail" else "VDD"
    nsource = "VRN" if rail["nmos"] == "rail" else "VSS"
    tap_supply = "VRING" if rail["taps"] == "rail" else "VDDO"
    tap_well = well if rail["taps"] == "rail" else "VDD"
    ports = rail_stage_ports(design)
    lines = [f".subckt {design.name}_stage {' '.join(ports)}",
             f"XMPR VRING VBP VDD VDD {sizes['mpr']}"]
    if rail["switch"] == "gate":
        lines.append(f"XMPRB VRING VBB VDD VDD {sizes['mprb']}")
    if rail["switch"] == "source":
        lines += [f"XMPRB VRING VBP fs VDD {sizes['mprb']}", f"XMSW fs BANDB VDD VDD {sizes['msw']}"]
    lines += [f"XMP OUT IN VRING {well} {sizes['mp']}",
              f"XMN OUT IN {nsource} VSS {sizes['mn']}"]
    if rail["nmos"] == "rail":
        lines.append(f"XMNR VRN VBN VSS VSS {sizes['mnr']}")
    if rail["output"] == "ac_taps":
        if rail["taps"] != "rail":
            raise ValueError(f"{design.name}: the AC-coupled taps need the taps on the rail")
        lines += AC_TAP.format(tap_well=tap_well, **sizes).splitlines()
    elif rail["output"] == "ac_nodes":
        lines += AC_NODE.format(supply=rail["restorers"].upper(), **sizes).splitlines()
    else:
        lines += [f"XMTP TAP OUT {tap_supply} {tap_well} {sizes['mtp']}",
                  f"XMTN TAP OUT VSS VSS {sizes['mtn']}"]
    lines += [f".ends {design.name}_stage", ""]
    nets = {"IN": None, "OUT": None, "TAP": None, "VRING": "VRING", "VBP": "vbp", "VBB": "vbb", "VRN": "vrn",
            "VBN": "vbn", "BANDB": "bandb", "VDD": "VDD", "VDDO": "VDDO", "VSS": "VSS"}
    count = design.stages
    top = [f".subckt {design.name} VCTRL BAND OUT VDD VDDO VSS" if rail["bands"] == 2
           else f".subckt {design.name} VCTRL OUT VDD VDDO VSS", "* RING"]
    for k in range(count):
        own = {"IN": f"n{(k - 1) % count}", "OUT": f"n{k}", "TAP": f"tap{k}"}
        top.append(f"XS{k} " + " ".join(own.get(port) or nets[port] for port in ports) + f" {design.name}_stage")
    text = "\n".join(lines) + "\n" + "\n".join(top) + "\n\n"
    text += RAIL_OUTPUT[rail["output"]].format(well=well, **sizes)
    if rail["loads"] == "every":
        text += "* the same load on every other restored node\n" + "".join(
            f"XMDP{k} bd{k} tap{k} VDDO VDD {sizes['mdp']}\nXMDN{k} bd{k} tap{k} VSS VSS {sizes['mdn']}\n"
            for k in range(1, count))
    text += "\n"
    if rail["switch"] == "gate":
        text += RAIL_BAND.format(**sizes) + "\n"
    if rail["switch"] == "source":
        text += RAIL_BAND_SOURCE.format(**sizes) + "\n"
    text += RAIL_BIAS.format(**sizes)
    if rail["nmos"] == "rail":
        text += RAIL_NBIAS.format(**sizes)
    ota = TOP[TOP.index("* OTA"):]
    return text + "\n" + ota.format(name=design.name, **sizes)


def netlist(design, source):
    if design.topology == "rail":
        header = f"* {design.name} netlist, written by abode emit from {source}\n\n"
        return header + rail_netlist(design, source)
    sizes = {name: instance(device) for name, device in design.devices.items()}
    count = design.stages
    ring = "\n".join(f"XS{k} n{(k - 1) % count} n{k} tap{k} vbp vbn VDD VDDO VSS {design.name}_stage"
                     for k in range(count)) + "\n"
    header = f"* {design.name} netlist, written by abode emit from {source}\n\n"
    return header + STAGE.format(name=design.name, **sizes) + "\n" + TOP.format(name=design.name, ring=ring, **sizes)


def stop_times(design, band=0):
    tune = design.tune
    low, high = tune.floor(band)
    stops = []
    for k in range(tune.points):
        floor = low + (high - low) * k / (tune.points - 1)
        stops.append(round(tune.settle_ns + (2 * tune.periods + 2) / floor, 1))
    return stops


def tune_bench(design, source):
    """Every control point of every band, band 0 first, each from the ring held in a logic state."""
    extra = tune_columns(design)
    bands = design.bands
    text = TUNE_HEAD.format(name=design.name, source=source, vc=number(design.vc_lo), wires="", dut=dut(design),
                            extra=extra)
    for band in range(bands):
        points = zip(design.control_points(), stop_times(design, band), design.tune.steps(band))
        for index, (vc, stop, step) in enumerate(points):
            text += TUNE_POINT.format(label=label(band, index, bands), band=band_alter(band, bands), vc=number(vc),
                                      step=number(step), stop=number(stop),
                                      wave=stem("tune", band, index, bands) + ".dat", extra=extra)
    return text + ".endc\n.end\n"


def tune_point(design, index, wiring_ff=0.0, band=None):
    """Point INDEX of the tune bench as a deck of its own, for runs in parallel."""
    return point_deck(design.name, design.stages, index, design.control_points()[index],
                      stop_times(design, band or 0)[index], design.tune.steps(band or 0)[index], wiring_ff, bands=design.bands, band=band,
                      extra=tune_columns(design))


def point_deck(cell, stages, index, vc, stop_ns, step_ps, wiring_ff=0.0, bands=1, band=None, extra=""):
    """One tune point of any control voltage and stop time, for the studies as well.

    The caller puts the title, the corner's models and the netlist first. Where wiring_ff
    is given, each ring node carries that capacitance to ground.
    """
    wires = "".join(f"CW{k} xdut.n{k} 0 {number(wiring_ff)}f\n" for k in range(stages)) if wiring_ff else ""
    return (TUNE_BODY.format(name=cell, vc=number(vc), wires=wires, dut=dut_lines(cell, bands, band), extra=extra)
            + TUNE_RUN.format(wave=f"tune_{index:02d}.dat", step=number(step_ps), stop=number(stop_ns), extra=extra)
            + ".endc\n.end\n")


def start_stop_ns(design, index):
    """VC_LO (index 0) runs long enough to judge the locked 500 ns row; mid-range and VC_HI run shorter."""
    start = design.start
    return start.ramp_ns + (start.window_lo_ns if index == 0 else start.window_ns)


def largest_step(start):
    """ngspice's largest step after the tran's start time of 0, where it exceeds the printed step."""
    return "" if start.max_step_ps == start.step_ps else f" 0 {number(start.max_step_ps)}p"


def start_bench(design, source, indices):
    """The supply ramps at the given probe points of every band, band 0 first."""
    start = design.start
    bands = design.bands
    noise = "\n".join(f"INOISE{k} 0 xdut.n{k} dc 0 trrandom(2 {number(start.noise_step_ps)}p 0 {number(start.noise_ua)}u 0)"
                      for k in range(design.stages))
    ring = " ".join(f"v(xdut.n{k})" for k in range(design.stages))
    extra = tune_columns(design)
    text = START_HEAD.format(name=design.name, source=source, ramp=number(start.ramp_ns),
                             short=number(start.ramp_ns + start.short_window_ns),
                             vc=number(design.probe_points()[indices[0]]), noise=noise, ring=ring, dut=dut(design),
                             extra=extra)
    for band in range(bands):
        for index in indices:
            text += START_POINT.format(label=label(band, index, bands), band=band_alter(band, bands),
                                       vc=number(design.probe_points()[index]), step=number(start.step_ps),
                                       largest=largest_step(start),
                                       stop=number(start_stop_ns(design, index)),
                                       wave=stem("start", band, index, bands) + ".dat", ring=ring, extra=extra)
    return text + ".endc\n.end\n"


def injections(bench, index, alter="", sweep_from="1k", band=0, bands=1):
    return "".join(PROBE_RUN.format(label=label(band, index, bands), run=run, run1=run1, run2=run2, alter=alter,
                                    stem=stem(bench, band, index, bands), tag=tag, sweep_from=sweep_from)
                   for tag, run1, run2, run in (("v", 1, 0, "VOLTAGE"), ("i", 0, 1, "CURRENT")))


# The shared rail closes a loop through every stage's source that does not pass a single break,
# so the rail's ring bench breaks every stage in turn, each with the breaks before it held open.
def rail_ring_probe(stages):
    breaks = [f"{{inverter}} um of gates on n{(k - 1) % stages}, drains or sources on n{k}" for k in range(stages)]
    return ("\n* probe: ".join(breaks), "The ring, broken at the gates of each stage in turn (each with the breaks "
            "before it held open), at its DC operating point.")


def probe_bench(design, source, bench):
    probe, about = rail_ring_probe(design.stages) if bench == "ring" and design.topology == "rail" else PROBES[bench]
    devices = design.devices
    probe = probe.format(mi=number(devices["mi"].w), inverter=number(devices["mp"].w + devices["mn"].w))
    text = PROBE_HEAD.format(name=design.name, bench=bench, source=source, probe=probe, about=about,
                             vc_lo=number(design.vc_lo), dut=dut(design))
    # T of the rail's breaks still turns below 1 kHz at some points (run g5, ss_hot), so its sweep starts at 1 Hz
    sweep_from = "1" if bench == "ring" and design.topology == "rail" else "1k"
    # reset undoes every alter, so each run sets its band and control voltage after it
    for band in range(design.bands):
        for index, vc in enumerate(design.probe_points()):
            text += injections(bench, index, band_alter(band, design.bands) + f"alter vc dc={number(vc)}\n", sweep_from,
                               band, design.bands)
    return text + ".endc\n.end\n"


def step_bench(design, source):
    """Band 0 alone: EBAND's gain stays at the netlist's 0."""
    step = design.step
    half = step.step_mv / 2000
    text = STEP_HEAD.format(name=design.name, source=source, step_mv=number(step.step_mv), vc=number(step.vc),
                            mi=number(design.devices["mi"].w), dut=dut(design),
                            settle=number(step.settle_ns), v0=number(step.vc - half), v1=number(step.vc + half),
                            edge=number(step.settle_ns + 0.05))
    return text + injections("step", 0) + STEP_TRAN.format(step_ps=number(step.step_ps), stop=number(step.settle_ns + step.window_ns))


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
    subprocess.run([sys.executable, "-m", "abode.layout.top", str(design.path), str(devices), str(gds)],
                   check=True, env=package)
    return gds


def emit(design, out=".", build="build", with_layout=True, band=None):
    """The netlist and the benches, which run every band of the design."""
    out = Path(out)
    source = design.path.as_posix()
    if band is not None:
        raise ValueError(f"{design.name}: the benches run every band, so abode emit takes no band")
    written = [write(out / "cells" / f"{design.name}.spice", netlist(design, source)),
               write(out / "benches" / "tune.sp", tune_bench(design, source)),
               write(out / "benches" / "start.sp", start_bench(design, source, [0])),
               write(out / "benches" / "start_range.sp", start_bench(design, source, [1, 2])),
               write(out / "benches" / "loop.sp", probe_bench(design, source, "loop")),
               write(out / "benches" / "ring.sp", probe_bench(design, source, "ring")),
               write(out / "benches" / "step.sp", step_bench(design, source))]
    if with_layout:
        written.append(layout(design, build))
    return written
