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
from abode import kit, lut
from abode.design import Device
from abode.measure import HYSTERESIS, InputError, rising_crossings, window_mean
from abode.measure import read_wrdata

PULSE_DELAY = 100e-12
PULSE_EDGE = 20e-12
SELF_CAP = 60e-15  # rough node load of the widest tabled stage, for run lengths only
HALF_PERIODS = 6  # input half period in rough stage delays
MIN_HALF = 0.6e-9  # 0.4 ns was too short for the unstarved 0.22 um stages tabled before
SETTLED = 0.02  # output within this fraction of a rail before the next input edge
# ngspice can stall at a pulse edge that falls on a multiple of the print step,
# so the check step is kept off the 10 ps grid of the pulse times
CHECK_STEP = 0.7e-12
PROGRESS_EVERY = 11
TABLE_FILES = ("nmos.npz", "pmos.npz", "delay.npz", "rppd.json")
ERROR_LINE = re.compile(r"\berror\b|timestep too small|aborted|singular matrix", re.I)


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
    half: float
    step: float
    stop: float


@dataclass(frozen=True)
class Spec:
    path: Path
    corners: list
    width_um: float
    lengths: list
    vgs: Sweep
    vds: Sweep
    vsb: list
    design: object
    currents: list
    caps: list
    geometries: dict
    check: dict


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


def read_spec(path, limits=None):
    path = Path(path)
    data = kit.read_toml(path, "table spec", CharacteriseError)

    where = str(path)
    if data.get("kit") != kit.KIT:
        raise CharacteriseError(f"{where}: kit {data.get('kit')!r} is not on this machine; only {kit.KIT} is")
    unknown = sorted(set(data) - {"kit", "limits", "mos", "delay", "check"})
    if unknown:
        raise CharacteriseError(f"{where}: unknown keys {unknown}")
    limits = limits or data.get("limits", str(kit.LIMITS))
    if not isinstance(limits, (str, Path)):
        raise CharacteriseError(f"{where}: limits must be a path, not {limits!r}")
    try:
        corners = kit.corners(limits)
    except kit.KitError as error:
        raise CharacteriseError(f"{where}: {error}") from None

    mos = data.get("mos")
    if not isinstance(mos, dict):
        raise CharacteriseError(f"{where}: no [mos] table")
    lengths = _increasing(mos.get("lengths_um"), f"{where} [mos] lengths_um")
    if lengths[0] < 0.13:
        raise CharacteriseError(f"{where} [mos] lengths_um: {lengths[0]} um is below the 0.13 um of the devices")
    vsb = _increasing(mos.get("vsb"), f"{where} [mos] vsb", first_may_be_zero=True)

    delay = data.get("delay")
    if not isinstance(delay, dict):
        raise CharacteriseError(f"{where}: no [delay] table")
    try:
        design = design_file.load(delay.get("design", ""))
    except design_file.DesignError as error:
        raise CharacteriseError(f"{where} [delay] design: {error}") from None
    geometries = {design.name: {name: design.devices[name] for name in lut.STAGE_DEVICES}}
    others = delay.get("geometry", {})
    if not isinstance(others, dict):
        raise CharacteriseError(f"{where}: [delay.geometry] must hold named geometries")
    for name, table in others.items():
        if name in geometries or not name.isidentifier():
            raise CharacteriseError(f"{where}: geometry name {name!r} is taken or not an identifier")
        geometries[name] = _geometry(name, table, where)

    check = data.get("check")
    if not isinstance(check, dict):
        raise CharacteriseError(f"{where}: no [check] table")
    try:
        bias = {name: float(check["mos"][name]) for name in ("l", "vgs", "vds", "vsb")}
        point = {name: float(check["delay"][name]) for name in ("current_ua", "cap_ff")}
        tolerances = {name: _positive(check[name], f"{where} [check] {name}")
                      for name in ("mos_tolerance_pct", "delay_tolerance_pct", "rppd_tolerance_pct")}
    except (KeyError, TypeError, ValueError) as error:
        raise CharacteriseError(f"{where}: [check] is incomplete ({error})") from None

    return Spec(path, corners, _positive(mos.get("width_um"), f"{where} [mos] width_um"), lengths,
                _sweep(mos.get("vgs"), f"{where} [mos] vgs"), _sweep(mos.get("vds"), f"{where} [mos] vds"), vsb,
                design, [1e-6 * value for value in _increasing(delay.get("current_ua"), f"{where} current_ua")],
                [1e-15 * value for value in _increasing(delay.get("cap_ff"), f"{where} cap_ff", True)],
                geometries, {"mos": bias, "delay": point, **tolerances})


# DECKS

def number(value):
    return f"{value:.6g}"


def size(device):
    return f"w={number(device.w)}u l={number(device.l)}u ng={device.ng}"


def rough_delay(current, cap, vdd):
    return (cap + SELF_CAP) * vdd / (2 * current)


def half_period(current, cap, vdd):
    return round(max(HALF_PERIODS * rough_delay(current, cap, vdd), MIN_HALF), 13)


def points(spec, vdd):
    result = []
    for current in spec.currents:
        for cap in spec.caps:
            half = half_period(current, cap, vdd)
            step = round(min(max(rough_delay(current, cap, vdd) / 40, 1e-12), 20e-12), 13)
            result.append(Point(len(result), current, cap, half, step, round(PULSE_DELAY + 5 * half, 12)))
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


def chain(name, devices, current, cap):
    d = devices
    return [
        f"* CHAIN {name}",
        f".subckt stage_{name} IN OUT TAP VBP VBN VDD VDDO VSS",
        f"XMPS ps VBP VDD VDD sg13_lv_pmos {size(d['mps'])}",
        f"XMP OUT IN ps VDD sg13_lv_pmos {size(d['mp'])}",
        f"XMN OUT IN ns VSS sg13_lv_nmos {size(d['mn'])}",
        f"XMNS ns VBN VSS VSS sg13_lv_nmos {size(d['mns'])}",
        f"XMTP TAP OUT VDDO VDD sg13_lv_pmos {size(d['mtp'])}",
        f"XMTN TAP OUT VSS VSS sg13_lv_nmos {size(d['mtn'])}",
        f".ends stage_{name}",
        f"XPB_{name} vbp_{name} vbp_{name} vdd vdd sg13_lv_pmos {size(d['mps'])}",
        f"IBP_{name} vbp_{name} 0 {current}",
        f"XNB_{name} vbn_{name} vbn_{name} 0 0 sg13_lv_nmos {size(d['mns'])}",
        f"IBN_{name} vdd vbn_{name} {current}",
        f"VMID_{name} vdd vmid_{name} 0",
        f"X1_{name} in n1_{name} t1_{name} vbp_{name} vbn_{name} vdd vddo 0 stage_{name}",
        f"X2_{name} n1_{name} n2_{name} t2_{name} vbp_{name} vbn_{name} vmid_{name} vddo 0 stage_{name}",
        f"X3_{name} n2_{name} n3_{name} t3_{name} vbp_{name} vbn_{name} vdd vddo 0 stage_{name}",
        *(f"C{k}_{name} n{k}_{name} 0 {cap}" for k in (1, 2, 3)),
    ]


def chain_vectors(names):
    return [vector for name in names for vector in (f"v(n1_{name})", f"v(n2_{name})", f"i(vmid_{name})")]


def pulse(vdd, width, period):
    return f"0 {number(vdd)} {number(PULSE_DELAY)} {number(PULSE_EDGE)} {number(PULSE_EDGE)} {width} {period}"


# Gear integration: with trapezoidal steps the wide2 chain of 0.13 um stages stops with
# "timestep too small" at tt, 300 uA and 2 fF.
def head(title, corner, extra=()):
    return [title, f".lib cornerMOSlv.lib mos_{corner.process}", *extra, f".temp {number(corner.temp)}",
            ".option method=gear", ""]


def chains(spec, vdd, point):
    lines = ["* DELAY CHAINS",
             f".param half={number(point.half)} current={number(point.current)} cap={number(point.cap)}",
             f"VDD vdd 0 {number(vdd)}", f"VDDO vddo 0 {number(vdd)}",
             f"VIN in 0 pulse({pulse(vdd, f'{{half-{number(PULSE_EDGE)}}}', '{2*half}')})"]
    for name, devices in spec.geometries.items():
        lines += chain(name, devices, "{current}", "{cap}")
    return lines


def table_deck(spec, corner):
    runs = points(spec, corner.vdd)
    lines = head(f"* abode lut tables, corner {corner.name}", corner)
    lines += mos_devices(spec) + [""] + chains(spec, corner.vdd, runs[0])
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

    # An altered pulse can stall the time step at its next edge, so every point sets
    # parameters and resets the circuit instead. The models stay loaded.
    vectors = chain_vectors(spec.geometries)
    lines += ["", "delete all", f"save v(in) {' '.join(vectors)}"]
    for point in runs:
        lines += ["", f"* DELAY POINT {point.index:02d}", f"echo abode point {point.index + 1} of {len(runs)}",
                  f"alterparam half={number(point.half)}", f"alterparam current={number(point.current)}",
                  f"alterparam cap={number(point.cap)}", "reset",
                  f"tran {number(point.step)} {number(point.stop)}",
                  f"wrdata delay_{point.index:02d}.dat v(in) {' '.join(vectors)}", "destroy all"]
    return "\n".join(lines + [".endc", ".end", ""]), runs


def check_deck(spec, corner):
    bias = spec.check["mos"]
    rdeg = spec.design.devices["rdeg"]
    current = 1e-6 * spec.check["delay"]["current_ua"]
    cap = 1e-15 * spec.check["delay"]["cap_ff"]
    half = half_period(current, cap, corner.vdd)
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
              "* RDEG", f"VR r 0 {number(spec.design.vc_hi)}",
              f"XR r 0 0 rppd w={number(rdeg.w)}u l={number(rdeg.l)}u b={rdeg.b}", "",
              f"VDD vdd 0 {number(corner.vdd)}", f"VDDO vddo 0 {number(corner.vdd)}",
              f"VIN in 0 pulse({pulse(corner.vdd, number(half - PULSE_EDGE), number(2 * half))})"]
    lines += chain(spec.design.name, spec.geometries[spec.design.name], number(current), number(cap))
    step = 1e-3
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=10",
              "op", "let id_n = -i(vdn)", "let id_p = i(vdp)", "let i_rdeg = -i(vr)", "print id_n id_p i_rdeg",
              f"alter vgn dc={number(bias['vgs'] + step)}", f"alter vgp dc={number(-bias['vgs'] - step)}",
              "op", "let id_n = -i(vdn)", "let id_p = i(vdp)", "print id_n id_p",
              f"alter vgn dc={number(bias['vgs'] - step)}", f"alter vgp dc={number(-bias['vgs'] + step)}",
              "op", "let id_n = -i(vdn)", "let id_p = i(vdp)", "print id_n id_p", "destroy all",
              f"save v(in) {' '.join(chain_vectors([spec.design.name]))}",
              f"tran {number(CHECK_STEP)} {number(PULSE_DELAY + 5 * half)}",
              f"wrdata chain.dat v(in) {' '.join(chain_vectors([spec.design.name]))}",
              ".endc", ".end", ""]
    return "\n".join(lines), step


# RUNS

def run_ngspice(folder, deck, text, label, progress=None):
    """Run one deck in its own folder beside the kit's .spiceinit, one thread."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(kit.spiceinit(), folder / ".spiceinit")
    (folder / deck).write_text(text)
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


def _after(times, start, label):
    later = times[times > start]
    if not len(later):
        raise lut.LutError(f"{label} after {start * 1e9:.4g} ns")
    return float(later[0])


def stage_delays(time, vin, vout, supply, vdd, settled=SETTLED):
    """Delays and supply charges of a stage over its input's second cycle.

    The first cycle brings the stage's inner nodes to their running state. Each output
    must reach within settled of its rail before the next input edge crosses mid-supply,
    so that the table never holds an edge that was cut short.
    """
    level, hysteresis = 0.5 * vdd, HYSTERESIS * vdd
    in_fall = falling_crossings(time, vin, level, hysteresis)
    if len(in_fall) < 2:
        raise lut.LutError(f"{len(in_fall)} falling input edges, 2 needed")
    start = float(in_fall[1])
    middle = _after(rising_crossings(time, vin, level, hysteresis), start, "no rising input edge")
    end = _after(in_fall, middle, "no third falling input edge")
    out_rise = rising_crossings(time, vout, level, hysteresis)
    out_fall = falling_crossings(time, vout, level, hysteresis)
    rise = _after(out_rise, start, "no rising output edge")
    fall = _after(out_fall, middle, "no falling output edge")
    if rise >= middle or fall >= end:
        raise lut.LutError("an output edge comes after the next input edge")

    # a stage late by whole periods looks fast on a periodic wave, so edges are counted from the start
    in_rise = rising_crossings(time, vin, level, hysteresis)
    if (np.sum(out_rise < start) != np.sum(in_fall < start)
            or np.sum(out_fall < middle) != np.sum(in_rise < middle)):
        raise lut.LutError("the output edges do not pair with the input edges from the start")
    high = vout[(time >= rise) & (time <= middle)].max(initial=-np.inf)
    low = vout[(time >= fall) & (time <= end)].min(initial=np.inf)
    if high < (1 - settled) * vdd or low > settled * vdd:
        raise lut.LutError(f"output reaches only {high:.4g} V and {low:.4g} V before the next input edges, "
                           f"not within {settled * 100:g} % of the rails")
    q_rise = window_mean(time, supply, start, middle) * (middle - start)
    q_fall = window_mean(time, supply, middle, end) * (end - middle)
    return lut.Delay(rise - start, fall - middle, q_rise, q_fall)


def chain_delays(path, names, vdd):
    wave = read_wrdata(path, ["time"] + chain_vectors(names), repeated_time=True)
    result = {}
    for name in names:
        try:
            result[name] = stage_delays(wave["time"], wave[f"v(n1_{name})"], wave[f"v(n2_{name})"],
                                        wave[f"i(vmid_{name})"], vdd)
        except lut.LutError as error:
            raise lut.LutError(f"{path}: chain {name}: {error}") from None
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
    names = list(spec.geometries)
    shape = (len(names), len(spec.currents), len(spec.caps))
    grids = {quantity: np.empty(shape) for quantity in lut.DELAY_QUANTITIES}
    for point in runs:
        found = chain_delays(Path(folder) / f"delay_{point.index:02d}.dat", names, corner.vdd)
        i, c = spec.currents.index(point.current), spec.caps.index(point.cap)
        for g, name in enumerate(names):
            for quantity, value in zip(lut.DELAY_QUANTITIES, found[name]):
                grids[quantity][g, i, c] = value
    meta = {"kind": "delay", "corner": corner.name, "process": corner.process, "temp": corner.temp,
            "vdd": corner.vdd, "generator": "abode lut", "order": names,
            "geometries": {name: lut.stage_key(devices) for name, devices in spec.geometries.items()},
            "units": "delays s, charges C per half period of the stage supply, current A, capacitance F"}
    arrays = {"current_a": np.array(spec.currents), "cap_f": np.array(spec.caps), **grids}
    return lut.write_table(Path(folder).parent / "delay.npz", meta, arrays)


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

    rdeg = spec.design.devices["rdeg"]
    measured = spec.design.vc_hi / values["i_rdeg"][0]
    lines.append(compare(f"RDEG ({rdeg.w:g} by {rdeg.l:g} um, b {rdeg.b}, {corner.res}, {corner.temp:g} C, "
                         f"{spec.design.vc_hi:g} V)", tables.resistance(rdeg.w, rdeg.l, rdeg.b), measured,
                         spec.check["rppd_tolerance_pct"]))

    name = spec.design.name
    current = 1e-6 * spec.check["delay"]["current_ua"]
    cap = 1e-15 * spec.check["delay"]["cap_ff"]
    direct = chain_delays(check_folder / "chain.dat", [name], corner.vdd)[name]
    predicted = tables.delay.at(name, current, cap)
    tolerance = spec.check["delay_tolerance_pct"]
    where = f"{name}, {current * 1e6:g} uA, {cap * 1e15:g} fF"
    for quantity in ("t_rise", "t_fall"):
        lines.append(compare(f"{quantity} ({where})", getattr(predicted, quantity), getattr(direct, quantity),
                             tolerance))
    return lines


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
        say(f"lut {corner.name}: started, {len(spec.vsb)} MOS sweeps and {len(runs)} delay points")

        def progress(words):
            if int(words[0]) % PROGRESS_EVERY == 0:
                say(f"lut {corner.name}: delay point {words[0]} of {words[2]}")

        run_ngspice(folder, "tables.sp", text, f"lut {corner.name}", progress)
        mos_tables(folder, spec, corner)
        delay_table(folder, spec, corner, runs)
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
        run_ngspice(folder, "check.sp", text, f"lut {corner.name} check")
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
