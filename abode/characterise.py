import dataclasses
import json
import os
import re
import shutil
import subprocess
import sys
import threading
import time as clock
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from abode import design as design_file
from abode import kit, lut, probe, start
from abode.design import Device
from abode.measure import HYSTERESIS, InputError, rising_crossings, window_mean
from abode.measure import read_wrdata

SELF_CAP = 60e-15  # rough node load of the widest tabled stage, for run lengths only
RING_STAGES = 3
MIN_PERIOD = 0.5e-9  # rough ring period at the highest currents, where the stages no longer starve
SETTLE_PERIODS = 2  # rough ring periods before the first measured edge
MEASURE_PERIODS = 4
MIN_CYCLES = 2  # whole measured periods that a point needs
RING_SETTLED = 0.005  # largest spread of the measured periods
# ngspice can stall at an edge that falls on a multiple of the print step,
# so the check step is kept off a round grid
CHECK_STEP = 0.7e-12
PROGRESS_EVERY = 11
TABLE_FILES = ("nmos.npz", "pmos.npz", "delay.npz", "delay_layout.npz", "start.npz", "rppd.json")
START_CIRCUIT = "start.cir"
RING_CIRCUIT = "ring.cir"
RING_BENCH = "ring"
ERROR_LINE = re.compile(r"\berror\b|timestep too small|aborted|singular matrix", re.I)


LAYOUT_SUFFIX = "_layout"
Z1_UM = 0.34  # the kit's outer diffusion length (z1 of its MOS subcircuits), as Magic extracts it
Z2_UM = 0.38  # the kit's diffusion length between two gates (z2)


class CharacteriseError(Exception):
    pass


@dataclass(frozen=True)
class Sweep:
    start: float
    stop: float
    step: float

    def values(self):
        count = int(round((self.stop - self.start) / self.step)) + 1
        return np.round(self.start + self.step * np.arange(count), 9)


@dataclass(frozen=True)
class Point:
    index: int
    current: float
    cap: float
    step: float
    settle: float
    stop: float


@dataclass(frozen=True)
class Band:
    start: float
    stop: float
    per_decade: int

    def sweep(self):
        return f"ac dec {self.per_decade} {number(self.start)} {number(self.stop)}"


@dataclass(frozen=True)
class Spec:
    path: Path
    corners: list
    width_um: float
    lengths: list
    vgs: Sweep
    vds: Sweep
    vsb: list
    currents: list
    caps: list
    geometries: dict
    band: Band
    check: dict
    layout: tuple = ()  # geometries also tabled with the kit's post-layout devices

    def rings(self):
        """Every delay ring of the table run: (ring name, geometry, post-layout devices)."""
        return ([(name, name, False) for name in self.geometries]
                + [(f"{name}{LAYOUT_SUFFIX}", name, True) for name in self.layout])


# SPEC

def _positive(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
        raise CharacteriseError(f"{where} must be a positive number, not {value!r}")
    return float(value)


def _increasing(values, where, first_may_be_zero=False):
    if not isinstance(values, list) or not values:
        raise CharacteriseError(f"{where} must be a list of numbers")
    numbers = []
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise CharacteriseError(f"{where} holds {value!r}, not a number")
        numbers.append(float(value))
    if any(b <= a for a, b in zip(numbers, numbers[1:])):
        raise CharacteriseError(f"{where} must increase")
    if numbers[0] < 0 or (numbers[0] == 0 and not first_may_be_zero):
        raise CharacteriseError(f"{where} must be {'non-negative' if first_may_be_zero else 'positive'}")
    return numbers


def _sweep(table, where):
    if not isinstance(table, dict) or set(table) != {"start", "stop", "step"}:
        raise CharacteriseError(f"{where} must be {{start, stop, step}}")
    start = table["start"]
    if isinstance(start, bool) or not isinstance(start, (int, float)) or start < 0:
        raise CharacteriseError(f"{where} start must be a number of 0 or more")
    sweep = Sweep(float(start), _positive(table["stop"], f"{where} stop"), _positive(table["step"], f"{where} step"))
    count = (sweep.stop - sweep.start) / sweep.step
    if sweep.stop <= sweep.start or abs(count - round(count)) > 1e-6:
        raise CharacteriseError(f"{where}: stop must lie a whole number of steps above start")
    return sweep


def _geometry(name, table, where):
    if not isinstance(table, dict) or set(table) != set(lut.STAGE_DEVICES):
        raise CharacteriseError(f"{where}: geometry {name} must give exactly {', '.join(lut.STAGE_DEVICES)}")
    devices = {}
    for device, size in table.items():
        if not isinstance(size, dict) or set(size) != {"w", "l", "ng"}:
            raise CharacteriseError(f"{where}: {name}.{device} must be {{w, l, ng}}")
        ng = size["ng"]
        if isinstance(ng, bool) or not isinstance(ng, int) or ng < 1:
            raise CharacteriseError(f"{where}: {name}.{device} ng must be a whole number of 1 or more")
        length = _positive(size["l"], f"{where}: {name}.{device} l")
        if length < 0.13:
            raise CharacteriseError(f"{where}: {name}.{device} l is below 0.13 um")
        kind = design_file.DEVICES[device]
        devices[device] = Device(device, kind, _positive(size["w"], f"{where}: {name}.{device} w"), length, ng)
    return devices


def _known(table, keys, where):
    unknown = sorted(set(table) - set(keys))
    if unknown:
        raise CharacteriseError(f"{where}: unknown keys {unknown}")


def _table(data, name, where):
    table = data.get(name)
    if not isinstance(table, dict):
        raise CharacteriseError(f"{where}: no [{name}] table")
    return table


def _whole(value, where, least):
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise CharacteriseError(f"{where} must be a whole number of {least} or more, not {value!r}")
    return value


def _check(check, geometries, where):
    _known(check, ("geometry", "mos", "mos_tolerance_pct", "rdeg", "rdeg_v", "rppd_tolerance_pct", "delay",
                   "delay_tolerance_pct", "start", "start_margin_tolerance_db", "start_crossing_tolerance_pct"),
           f"{where} [check]")
    geometry = check.get("geometry")
    if geometry not in geometries:
        raise CharacteriseError(f"{where} [check] geometry {geometry!r} is not one of {', '.join(geometries)}")
    try:
        bias = {name: float(check["mos"][name]) for name in ("l", "vgs", "vds", "vsb")}
        point = {name: float(check["delay"][name]) for name in ("current_ua", "cap_ff")}
        rdeg = check["rdeg"]
        if not isinstance(rdeg, dict) or set(rdeg) != {"w", "l", "b"}:
            raise CharacteriseError(f"{where} [check] rdeg must be {{w, l, b}}")
        resistor = Device("rdeg", "rppd", _positive(rdeg["w"], f"{where} [check] rdeg w"),
                          _positive(rdeg["l"], f"{where} [check] rdeg l"), 1,
                          _whole(rdeg["b"], f"{where} [check] rdeg b", 0))
        ring = check["start"]
        if not isinstance(ring, dict) or set(ring) != {"stages"}:
            raise CharacteriseError(f"{where} [check] start must be {{stages}}")
        stages = _whole(ring["stages"], f"{where} [check] start stages", 3)
        if stages % 2 == 0:
            raise CharacteriseError(f"{where} [check] start stages must be odd, not {stages}")
        numbers = {name: _positive(check[name], f"{where} [check] {name}")
                   for name in ("rdeg_v", "mos_tolerance_pct", "delay_tolerance_pct", "rppd_tolerance_pct",
                                "start_margin_tolerance_db", "start_crossing_tolerance_pct")}
    except (KeyError, TypeError, ValueError) as error:
        raise CharacteriseError(f"{where}: [check] is incomplete ({error})") from None
    return {"geometry": geometry, "mos": bias, "delay": point, "rdeg": resistor, "stages": stages, **numbers}


def read_spec(path, limits=None):
    path = Path(path)
    data = kit.read_toml(path, "table spec", CharacteriseError)

    where = str(path)
    if data.get("kit") != kit.KIT:
        raise CharacteriseError(f"{where}: kit {data.get('kit')!r} is not on this machine; only {kit.KIT} is")
    _known(data, ("kit", "limits", "mos", "delay", "start", "check"), where)
    limits = limits or data.get("limits", str(kit.LIMITS))
    if not isinstance(limits, (str, Path)):
        raise CharacteriseError(f"{where}: limits must be a path, not {limits!r}")
    try:
        corners = kit.corners(limits)
    except kit.KitError as error:
        raise CharacteriseError(f"{where}: {error}") from None

    mos = _table(data, "mos", where)
    _known(mos, ("width_um", "lengths_um", "vgs", "vds", "vsb"), f"{where} [mos]")
    lengths = _increasing(mos.get("lengths_um"), f"{where} [mos] lengths_um")
    if lengths[0] < 0.13:
        raise CharacteriseError(f"{where} [mos] lengths_um: {lengths[0]} um is below the 0.13 um of the devices")
    vsb = _increasing(mos.get("vsb"), f"{where} [mos] vsb", first_may_be_zero=True)

    delay = _table(data, "delay", where)
    _known(delay, ("current_ua", "cap_ff", "geometry", "layout"), f"{where} [delay]")
    listed = delay.get("geometry")
    if not isinstance(listed, dict) or not listed:
        raise CharacteriseError(f"{where}: [delay.geometry] must hold named geometries")
    geometries = {}
    for name, table in listed.items():
        if not name.isidentifier():
            raise CharacteriseError(f"{where}: geometry name {name!r} is not an identifier")
        geometries[name] = _geometry(name, table, where)

    layout = delay.get("layout", [])
    if not isinstance(layout, list) or not all(isinstance(name, str) for name in layout):
        raise CharacteriseError(f"{where} [delay] layout must be a list of geometry names")
    unknown = sorted(set(layout) - set(geometries))
    if unknown or len(set(layout)) != len(layout):
        raise CharacteriseError(f"{where} [delay] layout must name each geometry of [delay.geometry] once, "
                                f"not {layout}")

    ring = _table(data, "start", where)
    _known(ring, ("frequency_hz", "per_decade"), f"{where} [start]")
    sweep = ring.get("frequency_hz")
    if not isinstance(sweep, dict) or set(sweep) != {"start", "stop"}:
        raise CharacteriseError(f"{where} [start] frequency_hz must be {{start, stop}}")
    band = Band(_positive(sweep["start"], f"{where} [start] frequency_hz start"),
                _positive(sweep["stop"], f"{where} [start] frequency_hz stop"),
                _whole(ring.get("per_decade"), f"{where} [start] per_decade", 1))
    if band.stop < 100 * band.start:
        raise CharacteriseError(f"{where} [start] frequency_hz must span two decades or more")

    check = _check(_table(data, "check", where), geometries, where)

    return Spec(path, corners, _positive(mos.get("width_um"), f"{where} [mos] width_um"), lengths,
                _sweep(mos.get("vgs"), f"{where} [mos] vgs"), _sweep(mos.get("vds"), f"{where} [mos] vds"), vsb,
                [1e-6 * value for value in _increasing(delay.get("current_ua"), f"{where} current_ua")],
                [1e-15 * value for value in _increasing(delay.get("cap_ff"), f"{where} cap_ff", True)],
                geometries, band, check, tuple(layout))


# DECKS

def number(value):
    return f"{value:.6g}"


def size(device):
    return f"w={number(device.w)}u l={number(device.l)}u ng={device.ng}"


def rough_delay(current, cap, vdd):
    return (cap + SELF_CAP) * vdd / (2 * current)


def rough_period(current, cap, vdd):
    return max(2 * RING_STAGES * rough_delay(current, cap, vdd), MIN_PERIOD)


def ring_point(index, current, cap, vdd, step=None):
    period = rough_period(current, cap, vdd)
    if step is None:
        step = min(max(rough_delay(current, cap, vdd) / 40, 1e-12), 20e-12)
    return Point(index, current, cap, round(step, 13), round(SETTLE_PERIODS * period, 12),
                 round((SETTLE_PERIODS + MEASURE_PERIODS) * period, 12))


def points(spec, vdd):
    result = []
    for current in spec.currents:
        for cap in spec.caps:
            result.append(ring_point(len(result), current, cap, vdd))
    return result


def mos_devices(spec):
    lines = ["* MOS SWEEP", "VGS g 0 0", "VDS d 0 0", "VSB sb 0 0",
             "* the PMOS sees the same magnitudes with every sign turned",
             "EGP gp 0 g 0 -1", "EDP dp 0 d 0 -1", "EBN bn 0 sb 0 -1"]
    for k, length in enumerate(spec.lengths):
        lines.append(f"XN{k} d g 0 bn sg13_lv_nmos w={number(spec.width_um)}u l={number(length)}u ng=1")
        lines.append(f"XP{k} dp gp 0 sb sg13_lv_pmos w={number(spec.width_um)}u l={number(length)}u ng=1")
    return lines


def mos_vectors(spec):
    vectors = []
    for k in range(len(spec.lengths)):
        for quantity in lut.MOS_QUANTITIES:
            vectors.append(f"@n.xn{k}.nsg13_lv_nmos[{quantity}]")
            vectors.append(f"@n.xp{k}.nsg13_lv_pmos[{quantity}]")
    return vectors


def fingers(name, drain, gate, source, bulk, model, device):
    """A device as Magic's extraction writes it: one instance of ng=1 per finger, with pre_layout=0
    and the diffusion of each side given. Sources and drains alternate from a source at the left,
    an outer side has z1 of diffusion and a shared one half of z2 on each finger."""
    width = device.w / device.ng
    sides = [source if k % 2 == 0 else drain for k in range(device.ng + 1)]

    def diffusion(k):
        if k in (0, device.ng):
            return width * Z1_UM, 2 * (width + Z1_UM)
        return width * Z2_UM / 2, width + Z2_UM
    lines = []
    for k in range(device.ng):
        left, right = diffusion(k), diffusion(k + 1)
        at_drain, at_source = (right, left) if sides[k + 1] == drain else (left, right)
        lines.append(f"{name}F{k} {drain} {gate} {source} {bulk} {model} w={number(width)}u l={number(device.l)}u "
                     f"ng=1 ad={number(at_drain[0])}p pd={number(at_drain[1])}u as={number(at_source[0])}p "
                     f"ps={number(at_source[1])}u pre_layout=0")
    return lines


def stage_cell(name, devices, post_layout=False):
    """One stage; post_layout writes its devices as the extracted netlist holds them."""
    d = devices
    instances = [("XMPS", "ps", "VBP", "VDD", "VDD", "sg13_lv_pmos", d["mps"]),
                 ("XMP", "OUT", "IN", "ps", "VDD", "sg13_lv_pmos", d["mp"]),
                 ("XMN", "OUT", "IN", "ns", "VSS", "sg13_lv_nmos", d["mn"]),
                 ("XMNS", "ns", "VBN", "VSS", "VSS", "sg13_lv_nmos", d["mns"]),
                 ("XMTP", "TAP", "OUT", "VDDO", "VDD", "sg13_lv_pmos", d["mtp"]),
                 ("XMTN", "TAP", "OUT", "VSS", "VSS", "sg13_lv_nmos", d["mtn"])]
    lines = [f".subckt stage_{name} IN OUT TAP VBP VBN VDD VDDO VSS"]
    for instance, drain, gate, source, bulk, model, device in instances:
        if post_layout:
            lines += fingers(instance, drain, gate, source, bulk, model, device)
        else:
            lines.append(f"{instance} {drain} {gate} {source} {bulk} {model} {size(device)}")
    return lines + [f".ends stage_{name}"]


def diodes(name, devices, current, gates):
    """Ideal current sources into diodes of the starving devices' own sizes; gates is the node suffix."""
    return [f"XPB_{name} vbp_{gates} vbp_{gates} vdd vdd sg13_lv_pmos {size(devices['mps'])}",
            f"IBP_{name} vbp_{gates} 0 {current}",
            f"XNB_{name} vbn_{gates} vbn_{gates} 0 0 sg13_lv_nmos {size(devices['mns'])}",
            f"IBN_{name} vdd vbn_{gates} {current}"]


def ring(name, devices, current, cap, vdd, post_layout=False):
    """Three stages in a ring, started from a logic state; the second stage has its own supply."""
    return [
        f"* RING {name}",
        *stage_cell(name, devices, post_layout),
        *diodes(name, devices, current, name),
        f"VMID_{name} vdd vmid_{name} 0",
        f"X1_{name} n3_{name} n1_{name} t1_{name} vbp_{name} vbn_{name} vdd vddo 0 stage_{name}",
        f"X2_{name} n1_{name} n2_{name} t2_{name} vbp_{name} vbn_{name} vmid_{name} vddo 0 stage_{name}",
        f"X3_{name} n2_{name} n3_{name} t3_{name} vbp_{name} vbn_{name} vdd vddo 0 stage_{name}",
        *(f"C{k}_{name} n{k}_{name} 0 {cap}" for k in (1, 2, 3)),
        f".ic v(n1_{name})=0 v(n2_{name})={number(vdd)}",
    ]


def ring_vectors(names):
    return [vector for name in names for vector in (f"v(n1_{name})", f"v(n2_{name})", f"i(vmid_{name})",
                                                    f"v(x2_{name}.ps)", f"v(x2_{name}.ns)")]


# Gear integration: with trapezoidal steps the wide2 chain of 0.13 um stages stops with
# "timestep too small" at tt, 300 uA and 2 fF.
def head(title, corner, extra=()):
    return [title, f".lib cornerMOSlv.lib mos_{corner.process}", *extra, f".temp {number(corner.temp)}",
            ".option method=gear", ""]


def rings(spec, vdd, point):
    lines = ["* DELAY RINGS", f".param current={number(point.current)} cap={number(point.cap)}",
             f"VDD vdd 0 {number(vdd)}", f"VDDO vddo 0 {number(vdd)}"]
    for name, geometry, post_layout in spec.rings():
        lines += ring(name, spec.geometries[geometry], "{current}", "{cap}", vdd, post_layout)
    return lines


def table_deck(spec, corner):
    runs = points(spec, corner.vdd)
    lines = head(f"* abode lut tables, corner {corner.name}", corner)
    lines += mos_devices(spec) + [""] + rings(spec, corner.vdd, runs[0])
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=10"]

    vgs, vds = spec.vgs, spec.vds
    mos = ["v(g)", "v(d)", "v(sb)"] + mos_vectors(spec)
    for k, vsb in enumerate(spec.vsb):
        lines += ["", f"* MOS VSB {number(vsb)}", "delete all"]
        lines += [f"save {' '.join(mos[i:i + 12])}" for i in range(0, len(mos), 12)]
        lines += [f"alter vsb dc={number(vsb)}",
                  f"dc vgs {number(vgs.start)} {number(vgs.stop)} {number(vgs.step)} "
                  f"vds {number(vds.start)} {number(vds.stop)} {number(vds.step)}",
                  f"wrdata mos_{k}.dat {' '.join(mos)}", "destroy all"]

    # Every point sets parameters and resets the circuit, so each ring starts again from
    # its .ic state. The models stay loaded.
    vectors = ring_vectors([name for name, _, _ in spec.rings()])
    lines += ["", "delete all"] + [f"save {' '.join(vectors[i:i + 10])}" for i in range(0, len(vectors), 10)]
    for point in runs:
        lines += ["", f"* DELAY POINT {point.index:02d}", f"echo abode point {point.index + 1} of {len(runs)}",
                  f"alterparam current={number(point.current)}", f"alterparam cap={number(point.cap)}", "reset",
                  f"tran {number(point.step)} {number(point.stop)}",
                  f"wrdata delay_{point.index:02d}.dat {' '.join(vectors)}", "destroy all"]

    # The start stages sit in a circuit of their own, so the delay transients never carry them.
    lines += ["", "* START TABLE", "delete all", f"source {START_CIRCUIT}"]
    columns = start_columns(spec.geometries)
    for k, current in enumerate(spec.currents):
        lines += ["", f"* START POINT {k:02d}", f"alterparam current={number(current)}", "reset", spec.band.sweep()]
        lines += [f"let {column} = {expression}" for column, expression in columns.items()]
        lines += [f"wrdata start_{k:02d}.dat {' '.join(columns)}", "destroy all"]
    return "\n".join(lines + [".endc", ".end", ""]), runs


# A diode node reached only by its own device and a current source can leave the first
# Newton step singular, and ngspice then falls back on gmin stepping. A node set at
# mid-supply starts every diode in conduction, so the operating point needs no fallback.
def held_rails(name, devices, current, vdd):
    """Diode bias copied by voltage-controlled sources, so VBP and VBN carry no signal."""
    return [*diodes(name, devices, current, f"{name}_diode"),
            f".nodeset v(vbp_{name}_diode)={number(vdd / 2)} v(vbn_{name}_diode)={number(vdd / 2)}",
            f"EBP_{name} vbp_{name} 0 vbp_{name}_diode 0 1", f"EBN_{name} vbn_{name} 0 vbn_{name}_diode 0 1"]


def start_stages(name, devices, vdd):
    # The replica has its input on its output, which is the DC point of a ring of its kind.
    # EM copies that voltage to both ports of stage A (input driven) and stage B (output driven).
    rails = f"vbp_{name} vbn_{name} vdd vddo 0 stage_{name}"
    return [f"* STAGE {name}", *stage_cell(name, devices), *held_rails(name, devices, "{current}", vdd),
            f".nodeset v(dc_{name})={number(vdd / 2)}",
            f"XR_{name} dc_{name} dc_{name} tr_{name} {rails}", f"EM_{name} m_{name} 0 dc_{name} 0 1",
            f"VAI_{name} ia_{name} m_{name} dc 0 ac 1", f"VAO_{name} oa_{name} m_{name} dc 0 ac 0",
            f"XA_{name} ia_{name} oa_{name} ta_{name} {rails}",
            f"VBI_{name} ib_{name} m_{name} dc 0 ac 0", f"VBO_{name} ob_{name} m_{name} dc 0 ac 1",
            f"XB_{name} ib_{name} ob_{name} tb_{name} {rails}"]


def start_columns(names):
    """wrdata columns of the start runs: each port admittance is the current into the stage at 1 V."""
    sources = {"y11": "vai", "y21": "vao", "y12": "vbi", "y22": "vbo"}
    columns = {}
    for name in names:
        for port in lut.PORTS:
            for part in ("re", "im"):
                function = "real" if part == "re" else "imag"
                columns[f"{port}_{part}_{name}"] = f"{function}(-i({sources[port]}_{name}))"
    return columns


def start_circuit(spec, corner):
    lines = head(f"* abode lut start stages, corner {corner.name}", corner)
    lines += [f".param current={number(spec.currents[0])}",
              f"VDD vdd 0 {number(corner.vdd)}", f"VDDO vddo 0 {number(corner.vdd)}"]
    for name, devices in spec.geometries.items():
        lines += start_stages(name, devices, corner.vdd)
    return "\n".join(lines + [".end", ""])


def ring_circuit(spec, corner):
    """A ring of the check geometry at the check current, with Tian's probe at the gates of stage 0."""
    name, stages = spec.check["geometry"], spec.check["stages"]
    current = 1e-6 * spec.check["delay"]["current_ua"]
    lines = head(f"* abode lut check ring, corner {corner.name}", corner)
    lines += [".param run1=1 run2=0", f"VDD vdd 0 {number(corner.vdd)}", f"VDDO vddo 0 {number(corner.vdd)}",
              *stage_cell(name, spec.geometries[name]),
              *held_rails(name, spec.geometries[name], number(current), corner.vdd)]
    for k in range(stages):
        gate = probe.PROBE_NODE if k == 0 else f"n{k - 1}"
        lines.append(f"X{k} {gate} n{k} t{k} vbp_{name} vbn_{name} vdd vddo 0 stage_{name}")
    lines += [f"VPROBE {probe.PROBE_NODE} n{stages - 1} dc 0 ac {{run1}}",
              f"IPROBE 0 {probe.PROBE_NODE} dc 0 ac {{run2}}"]
    return "\n".join(lines + [".end", ""])


def ring_probe(spec):
    lines = ["", "* RING PROBE", "delete all", f"source {RING_CIRCUIT}"]
    for suffix, run1, run2 in (("v", 1, 0), ("i", 0, 1)):
        lines += [f"alterparam run1={run1}", f"alterparam run2={run2}", "reset", spec.band.sweep(),
                  f"let x_re = real(v({probe.PROBE_NODE}))", f"let x_im = imag(v({probe.PROBE_NODE}))",
                  "let j_re = real(-i(vprobe))", "let j_im = imag(-i(vprobe))",
                  f"wrdata {RING_BENCH}_00_{suffix}.dat x_re x_im j_re j_im", "destroy all"]
    return lines


def check_point(spec, corner):
    current = 1e-6 * spec.check["delay"]["current_ua"]
    cap = 1e-15 * spec.check["delay"]["cap_ff"]
    return ring_point(0, current, cap, corner.vdd, CHECK_STEP)


def check_deck(spec, corner):
    bias = spec.check["mos"]
    rdeg = spec.check["rdeg"]
    name = spec.check["geometry"]
    point = check_point(spec, corner)
    res = kit.RES_CORNERS.get(corner.res)
    if res is None:
        raise CharacteriseError(f"corner {corner.name}: resistor corner {corner.res!r} is not in the kit")
    width, length = number(spec.width_um), number(bias["l"])
    lines = head(f"* abode lut check, corner {corner.name}", corner, [f".lib cornerRES.lib {res}"])
    lines += ["* MOS AT ONE BIAS",
              f"VGN gn 0 {number(bias['vgs'])}", f"VDN dn 0 {number(bias['vds'])}", f"VBN bn 0 {number(-bias['vsb'])}",
              f"XN dn gn 0 bn sg13_lv_nmos w={width}u l={length}u ng=1",
              f"VGP gp 0 {number(-bias['vgs'])}", f"VDP dp 0 {number(-bias['vds'])}", f"VBP bp 0 {number(bias['vsb'])}",
              f"XP dp gp 0 bp sg13_lv_pmos w={width}u l={length}u ng=1", "",
              "* RDEG", f"VR r 0 {number(spec.check['rdeg_v'])}",
              f"XR r 0 0 rppd w={number(rdeg.w)}u l={number(rdeg.l)}u b={rdeg.b}", "",
              f"VDD vdd 0 {number(corner.vdd)}", f"VDDO vddo 0 {number(corner.vdd)}"]
    lines += ring(name, spec.geometries[name], number(point.current), number(point.cap), corner.vdd)
    step = 1e-3
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=10",
              "op", "let id_n = -i(vdn)", "let id_p = i(vdp)", "let i_rdeg = -i(vr)", "print id_n id_p i_rdeg",
              f"alter vgn dc={number(bias['vgs'] + step)}", f"alter vgp dc={number(-bias['vgs'] - step)}",
              "op", "let id_n = -i(vdn)", "let id_p = i(vdp)", "print id_n id_p",
              f"alter vgn dc={number(bias['vgs'] - step)}", f"alter vgp dc={number(-bias['vgs'] + step)}",
              "op", "let id_n = -i(vdn)", "let id_p = i(vdp)", "print id_n id_p", "destroy all",
              f"save {' '.join(ring_vectors([name]))}",
              f"tran {number(point.step)} {number(point.stop)}",
              f"wrdata ring.dat {' '.join(ring_vectors([name]))}"]
    lines += ring_probe(spec) + [".endc", ".end", ""]
    return "\n".join(lines), step


# RUNS

def run_ngspice(folder, deck, text, label, progress=None, files=None):
    """Run one deck in its own folder beside the kit's .spiceinit, one thread; files are written beside it."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(kit.spiceinit(), folder / ".spiceinit")
    (folder / deck).write_text(text)
    for name, content in (files or {}).items():
        (folder / name).write_text(content)
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit.kit_root().parent), OMP_NUM_THREADS="1")
    log = folder / "ngspice.log"
    # ngspice buffers its output into a pipe, so the progress lines come late without stdbuf
    command = ["ngspice", "-b", deck]
    if shutil.which("stdbuf"):
        command = ["stdbuf", "-oL"] + command
    try:
        process = subprocess.Popen(command, cwd=folder, env=environment, text=True,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    except OSError as error:
        raise CharacteriseError(f"{label}: ngspice cannot be started ({error})") from None
    errors = []
    with open(log, "w") as handle:
        for line in process.stdout:
            handle.write(line)
            if ERROR_LINE.search(line):
                errors.append(line.strip())
            if progress and line.startswith("abode point"):
                progress(line.split()[2:])
    status = process.wait()
    if status != 0:
        raise CharacteriseError(f"{label}: ngspice exited with status {status}; see {log}")
    if errors:
        raise CharacteriseError(f"{label}: ngspice reported {errors[0]!r}; see {log}")
    return log


# MEASUREMENT

def falling_crossings(time, value, level, hysteresis):
    return rising_crossings(time, -value, -level, hysteresis)


def ring_delays(time, vin, vout, supply, source_p, source_n, vdd, settle, cycles=MIN_CYCLES, settled=RING_SETTLED):
    """Delays, supply charges and source-node voltages of one stage of a running ring.

    Every whole period of the stage's input after settle counts, starting at a falling input
    edge. The output must rise once before the input rises again and fall once before the
    next falling input edge, and the periods must agree within settled. The PMOS source node
    is read where the output rises through VDD/2 and the NMOS one where it falls, because a
    starving device carries the edge current only then and rests near its rail otherwise.
    """
    level, hysteresis = 0.5 * vdd, HYSTERESIS * vdd
    in_fall = falling_crossings(time, vin, level, hysteresis)
    in_rise = rising_crossings(time, vin, level, hysteresis)
    out_rise = rising_crossings(time, vout, level, hysteresis)
    out_fall = falling_crossings(time, vout, level, hysteresis)
    starts = in_fall[in_fall >= settle]
    if len(starts) < cycles + 1:
        raise lut.LutError(f"{max(len(starts) - 1, 0)} whole periods after {settle * 1e9:.4g} ns, {cycles} needed")
    periods = np.diff(starts)
    spread = (periods.max() - periods.min()) / periods.mean()
    if spread > settled:
        raise lut.LutError(f"the periods spread by {spread * 100:.3g} %, more than {settled * 100:g} %, "
                           "so the ring has not settled")

    rises, falls, q_rise, q_fall, at_rise, at_fall = [], [], [], [], [], []
    for begin, end in zip(starts[:-1], starts[1:]):
        middle = in_rise[(in_rise > begin) & (in_rise < end)]
        if len(middle) != 1:
            raise lut.LutError(f"the input rises {len(middle)} times in the period from {begin * 1e9:.4g} ns")
        middle = middle[0]
        rise = out_rise[(out_rise > begin) & (out_rise < middle)]
        fall = out_fall[(out_fall > middle) & (out_fall < end)]
        if len(rise) != 1 or len(fall) != 1:
            raise lut.LutError(f"the output edges do not follow the input edges in the period from {begin * 1e9:.4g} ns")
        rises.append(rise[0] - begin)
        falls.append(fall[0] - middle)
        q_rise.append(window_mean(time, supply, begin, middle) * (middle - begin))
        q_fall.append(window_mean(time, supply, middle, end) * (end - middle))
        at_rise.append(np.interp(rise[0], time, source_p))
        at_fall.append(np.interp(fall[0], time, source_n))
    return lut.Delay(*(float(np.mean(values)) for values in (rises, falls, q_rise, q_fall, at_rise, at_fall)))


def ring_file_delays(path, names, vdd, settle):
    wave = read_wrdata(path, ["time"] + ring_vectors(names), repeated_time=True)
    result = {}
    for name in names:
        try:
            result[name] = ring_delays(wave["time"], wave[f"v(n1_{name})"], wave[f"v(n2_{name})"],
                                       wave[f"i(vmid_{name})"], wave[f"v(x2_{name}.ps)"], wave[f"v(x2_{name}.ns)"],
                                       vdd, settle)
        except lut.LutError as error:
            raise lut.LutError(f"{path}: ring {name}: {error}") from None
    return result


def mos_tables(folder, spec, corner):
    vgs, vds = spec.vgs.values(), spec.vds.values()
    shape = (len(spec.lengths), len(spec.vsb), len(vds), len(vgs))
    grids = {kind: {quantity: np.empty(shape) for quantity in lut.MOS_QUANTITIES} for kind in ("nmos", "pmos")}
    for k, vsb in enumerate(spec.vsb):
        path = Path(folder) / f"mos_{k}.dat"
        wave = read_wrdata(path, ["v(g)", "v(d)", "v(sb)"] + mos_vectors(spec))
        rows = len(wave["v(g)"])
        if rows != len(vgs) * len(vds):
            raise lut.LutError(f"{path}: {rows} rows, {len(vgs) * len(vds)} expected")
        if (np.abs(wave["v(g)"].reshape(len(vds), len(vgs)) - vgs).max() > 1e-6
                or np.abs(wave["v(d)"].reshape(len(vds), len(vgs)) - vds[:, None]).max() > 1e-6
                or np.abs(wave["v(sb)"] - vsb).max() > 1e-6):
            raise lut.LutError(f"{path}: the sweep does not follow the VGS, VDS and VSB grid")
        for n in range(len(spec.lengths)):
            for quantity in lut.MOS_QUANTITIES:
                scale = 1.0 if quantity == "vth" else 1.0 / spec.width_um
                grids["nmos"][quantity][n, k] = scale * wave[f"@n.xn{n}.nsg13_lv_nmos[{quantity}]"].reshape(
                    len(vds), len(vgs))
                grids["pmos"][quantity][n, k] = scale * wave[f"@n.xp{n}.nsg13_lv_pmos[{quantity}]"].reshape(
                    len(vds), len(vgs))
    written = []
    for kind in ("nmos", "pmos"):
        meta = {"kind": "mos", "corner": corner.name, "process": corner.process, "temp": corner.temp,
                "device": f"sg13_lv_{kind}", "width_um": spec.width_um, "ng": 1, "generator": "abode lut",
                "units": "ids A/um, gm and gds S/um, vth V, capacitances F/um; voltages are magnitudes"}
        arrays = {"l_um": np.array(spec.lengths), "vsb": np.array(spec.vsb), "vds": vds, "vgs": vgs,
                  **grids[kind]}
        written.append(lut.write_table(Path(folder).parent / f"{kind}.npz", meta, arrays))
    return written


def delay_table(folder, spec, corner, runs):
    """delay.npz of every geometry, and delay_layout.npz of the post-layout rings where the spec lists any."""
    rings = spec.rings()
    found = {}
    for point in runs:
        found[point.index] = ring_file_delays(Path(folder) / f"delay_{point.index:02d}.dat",
                                              [name for name, _, _ in rings], corner.vdd, point.settle)
    written = []
    for post_layout, file in ((False, "delay.npz"), (True, "delay_layout.npz")):
        chosen = [(name, geometry) for name, geometry, mode in rings if mode == post_layout]
        if not chosen:
            continue
        shape = (len(chosen), len(spec.currents), len(spec.caps))
        grids = {quantity: np.empty(shape) for quantity in lut.DELAY_QUANTITIES}
        for point in runs:
            i, c = spec.currents.index(point.current), spec.caps.index(point.cap)
            for g, (name, _) in enumerate(chosen):
                for quantity, value in zip(lut.DELAY_QUANTITIES, found[point.index][name]):
                    grids[quantity][g, i, c] = value
        meta = {"kind": "delay", "corner": corner.name, "process": corner.process, "temp": corner.temp,
                "vdd": corner.vdd, "generator": "abode lut", "order": [geometry for _, geometry in chosen],
                "geometries": {geometry: lut.stage_key(spec.geometries[geometry]) for _, geometry in chosen},
                "devices": "pre_layout=0" if post_layout else "pre_layout=1",
                "units": "delays s, charges C per half period of the stage supply, source nodes V, current A, "
                         "capacitance F"}
        arrays = {"current_a": np.array(spec.currents), "cap_f": np.array(spec.caps), **grids}
        written.append(lut.write_table(Path(folder).parent / file, meta, arrays))
    return written


def start_table(folder, spec, corner):
    names = list(spec.geometries)
    columns = ["frequency", *start_columns(names)]
    waves = [read_wrdata(Path(folder) / f"start_{k:02d}.dat", columns) for k in range(len(spec.currents))]
    frequency = waves[0]["frequency"]
    for k, wave in enumerate(waves):
        if len(wave["frequency"]) != len(frequency) or np.abs(wave["frequency"] / frequency - 1).max() > 1e-9:
            raise lut.LutError(f"{folder}: the frequencies of start_{k:02d}.dat differ from those of start_00.dat")
    grids = {quantity: np.array([[wave[f"{quantity}_{name}"] for wave in waves] for name in names])
             for quantity in lut.START_QUANTITIES}
    band = spec.band
    if (len(frequency) < 3 or abs(frequency[0] / band.start - 1) > 1e-6 or frequency[-1] > band.stop * (1 + 1e-6)
            or frequency[-1] < band.stop / 10 ** (1 / band.per_decade)):
        raise lut.LutError(f"{folder}: the start runs sweep {frequency[0]:g} to {frequency[-1]:g} Hz, "
                           f"not {band.start:g} to {band.stop:g} Hz")
    meta = {"kind": "start", "corner": corner.name, "process": corner.process, "temp": corner.temp,
            "vdd": corner.vdd, "generator": "abode lut", "order": names,
            "geometries": {name: lut.stage_key(devices) for name, devices in spec.geometries.items()},
            "units": "two-port admittances of one stage in S, port 1 its input (the gates of MP and MN), "
                     "port 2 its output with the tap, at the DC point of a ring of its kind; current A, "
                     "frequency Hz"}
    arrays = {"current_a": np.array(spec.currents), "frequency_hz": frequency, **grids}
    return lut.write_table(Path(folder).parent / "start.npz", meta, arrays)


def rppd_record(folder, corner):
    model = kit.rppd(corner.res)
    record = {"kit": kit.KIT, "corner": corner.name, "temp": corner.temp, "generator": "abode lut",
              "model": dataclasses.asdict(model)}
    path = Path(folder) / "rppd.json"
    path.write_text(json.dumps(record, indent=2, sort_keys=True) + "\n")
    return path


# CHECKS

def printed_values(log, names, repeats):
    """Values that ngspice printed as 'name = value', in order; each name exactly repeats times."""
    found = {name: [] for name in names}
    try:
        text = Path(log).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise lut.LutError(f"{log}: cannot be read ({error})") from None
    pattern = re.compile(rf"^\s*(\S+)\s*=\s*({kit.NUMBER})\s*$")
    for line in text.splitlines():
        match = pattern.match(line)
        if match and match.group(1) in found:
            found[match.group(1)].append(float(match.group(2)))
    for name, values in found.items():
        if len(values) != repeats.get(name, 1):
            raise lut.LutError(f"{log}: {name} printed {len(values)} times, {repeats.get(name, 1)} expected")
    return found


def compare(name, table, direct, tolerance_pct):
    """One check line; a missing, non-finite or zero direct figure fails."""
    if table is None or direct is None or not np.isfinite(table) or not np.isfinite(direct) or direct == 0:
        return False, f"{name}: table {table!r}, direct {direct!r}, no comparison"
    error = 100 * (table - direct) / abs(direct)
    passed = abs(error) <= tolerance_pct
    return passed, (f"{name}: table {table:.6g}, direct {direct:.6g}, {error:+.3f} % "
                    f"({'within' if passed else 'past'} {tolerance_pct:g} %)")


def corner_checks(spec, corner, root, check_folder, step):
    tables = lut.open_corner(corner.name, root)
    bias = spec.check["mos"]
    values = printed_values(check_folder / "ngspice.log", ["id_n", "id_p", "i_rdeg"],
                            {"id_n": 3, "id_p": 3, "i_rdeg": 1})
    lines = []
    tolerance = spec.check["mos_tolerance_pct"]
    where = (f"L {bias['l']:g} um, VGS {bias['vgs']:g} V, VDS {bias['vds']:g} V, VSB {bias['vsb']:g} V, "
             f"W {spec.width_um:g} um")
    for kind, vector in (("nmos", "id_n"), ("pmos", "id_p")):
        table = getattr(tables, kind)
        current, above, below = values[vector]
        args = (bias["l"], bias["vgs"], bias["vds"], bias["vsb"])
        lines.append(compare(f"{kind} ID ({where})", table.at("ids", *args) * spec.width_um, current, tolerance))
        gm = (above - below) / (2 * step)
        lines.append(compare(f"{kind} gm ({where}, from ID at VGS +- {step * 1e3:g} mV)",
                             table.at("gm", *args) * spec.width_um, gm, tolerance))

    rdeg, volts = spec.check["rdeg"], spec.check["rdeg_v"]
    lines.append(compare(f"RDEG ({rdeg.w:g} by {rdeg.l:g} um, b {rdeg.b}, {corner.res}, {corner.temp:g} C, "
                         f"{volts:g} V)", tables.resistance(rdeg.w, rdeg.l, rdeg.b), volts / values["i_rdeg"][0],
                         spec.check["rppd_tolerance_pct"]))

    name = spec.check["geometry"]
    point = check_point(spec, corner)
    current, cap = point.current, point.cap
    direct = ring_file_delays(check_folder / "ring.dat", [name], corner.vdd, point.settle)[name]
    predicted = tables.delay.at(name, current, cap)
    tolerance = spec.check["delay_tolerance_pct"]
    where = f"{name}, {current * 1e6:g} uA, {cap * 1e15:g} fF"
    for quantity in ("t_rise", "t_fall"):
        lines.append(compare(f"{quantity} ({where})", getattr(predicted, quantity), getattr(direct, quantity),
                             tolerance))
    return lines + start_checks(spec, tables.start, check_folder)


def compare_db(name, table, direct, tolerance_db):
    """One check line on a figure in dB; a missing or non-finite figure fails."""
    if table is None or direct is None or not np.isfinite(table) or not np.isfinite(direct):
        return False, f"{name}: table {table!r}, direct {direct!r}, no comparison"
    error = table - direct
    passed = abs(error) <= tolerance_db
    return passed, (f"{name}: table {table:.3f} dB, direct {direct:.3f} dB, {error:+.3f} dB "
                    f"({'within' if passed else 'past'} {tolerance_db:g} dB)")


def largest_crossing(verdict):
    """Frequency of the crossing of the negative real axis with the largest |T|, or None."""
    if not verdict.crossings:
        return None
    return max(verdict.crossings, key=lambda crossing: crossing.gain).frequency


def compare_verdicts(where, table, direct, margin_db, crossing_pct):
    return [(table.turns == direct.turns, f"start turns ({where}): table {table.turns}, direct {direct.turns}"),
            compare_db(f"start gain margin ({where})", table.margin_db, direct.margin_db, margin_db),
            compare(f"start crossing with the largest |T| ({where})", largest_crossing(table),
                    largest_crossing(direct), crossing_pct)]


def start_checks(spec, table, folder):
    """The start table's verdict against Tian's probe on a ring of the check geometry."""
    name, stages = spec.check["geometry"], spec.check["stages"]
    current = 1e-6 * spec.check["delay"]["current_ua"]
    where = f"{name}, {stages} stages, {current * 1e6:g} uA"
    try:
        predicted = table.verdict(name, stages, current)
        (frequency, gain), = probe.loop_gains(folder, RING_BENCH, 1)
        direct = start.verdict(frequency, gain)
    except (lut.LutError, start.StartError, probe.ProbeError) as error:
        return [(False, f"start ({where}): no comparison ({error})")]
    return compare_verdicts(where, predicted, direct, spec.check["start_margin_tolerance_db"],
                            spec.check["start_crossing_tolerance_pct"])


# COMMAND

def build(spec, root="build/lut", jobs=None, only=None, keep_waves=False, out=sys.stdout):
    root = Path(root)
    corners = [corner for corner in spec.corners if not only or corner.name in only]
    unknown = sorted(set(only or []) - {corner.name for corner in spec.corners})
    if unknown:
        raise CharacteriseError(f"corners {unknown} are not in the limits file")
    jobs = jobs or os.cpu_count() or 1
    lock = threading.Lock()

    def say(text):
        with lock:
            print(text, file=out, flush=True)

    def tables(corner):
        started = clock.monotonic()
        for name in TABLE_FILES:
            (root / corner.name / name).unlink(missing_ok=True)
        folder = root / corner.name / "run"
        text, runs = table_deck(spec, corner)
        say(f"lut {corner.name}: started, {len(spec.vsb)} MOS sweeps, {len(runs)} delay points and "
            f"{len(spec.currents)} start points")

        def progress(words):
            if int(words[0]) % PROGRESS_EVERY == 0:
                say(f"lut {corner.name}: delay point {words[0]} of {words[2]}")

        run_ngspice(folder, "tables.sp", text, f"lut {corner.name}", progress,
                    {START_CIRCUIT: start_circuit(spec, corner)})
        mos_tables(folder, spec, corner)
        delay_table(folder, spec, corner, runs)
        start_table(folder, spec, corner)
        rppd_record(root / corner.name, corner)
        if not keep_waves:
            for path in folder.glob("*.dat"):
                path.unlink()
        seconds = clock.monotonic() - started
        say(f"lut {corner.name}: tables written in {seconds:.0f} s")
        return seconds

    def check_run(corner):
        folder = root / corner.name / "check"
        text, step = check_deck(spec, corner)
        run_ngspice(folder, "check.sp", text, f"lut {corner.name} check",
                    files={RING_CIRCUIT: ring_circuit(spec, corner)})
        return folder, step

    def outcome(future, label):
        try:
            return future.result()
        except CharacteriseError as error:
            failures.append(str(error))
        except (lut.LutError, InputError, kit.KitError) as error:
            failures.append(f"{label}: {error}")

    failures = []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        table_runs = {corner.name: pool.submit(tables, corner) for corner in corners}
        check_runs = {corner.name: pool.submit(check_run, corner) for corner in corners}
        times = {name: outcome(future, f"lut {name}") for name, future in table_runs.items()}
        checks = {name: outcome(future, f"lut {name} check") for name, future in check_runs.items()}

    report = [f"# abode lut report, written by abode lut from {spec.path.as_posix()}", ""]
    passed = not failures
    for corner in corners:
        if times[corner.name] is None or checks[corner.name] is None:
            continue
        report.append(f"{corner.name}: tables in {times[corner.name]:.0f} s")
        try:
            lines = corner_checks(spec, corner, root, *checks[corner.name])
        except (lut.LutError, InputError, kit.KitError) as error:
            lines = [(False, f"no comparison ({error})")]
        for ok, line in lines:
            report.append(f"  {'pass' if ok else 'FAIL'} {line}")
            passed = passed and ok
    report += failures
    report.append(f"LUT {'PASS' if passed else 'FAIL'}")
    (root / "report.txt").parent.mkdir(parents=True, exist_ok=True)
    (root / "report.txt").write_text("\n".join(report) + "\n")
    for line in report[2:]:
        say(line)
    return passed
