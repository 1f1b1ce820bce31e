import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from abode.loop import (LoopError, damping_from_margin, damping_from_overshoot, margin_from_damping, phase_margin,
                        step_overshoot)
from abode.measure import HYSTERESIS, InputError, read_wrdata, rising_crossings, window_mean, worst_of_bands
from abode.start import StartError, modes, tian_return, verdict

PROBE_LINE = re.compile(r"^\*\s*probe:\s*(\S+) um of gates on (\S+?)(?:,\s*drains or sources on (\S+))?\s*$", re.I)
WIDTH = re.compile(r"^w=([-+]?[\d.]+(?:e[-+]?\d+)?)(u|n|m)?$", re.I)
MOS_MODEL = re.compile(r"^sg13_(lv|hv)_(nmos|pmos)$", re.I)
PROBE_NODE = "probe_x"


class ProbeError(ValueError):
    """A probe line, netlist or break that cannot be used."""


@dataclass(frozen=True)
class Element:
    name: str
    nodes: tuple
    model: str
    params: tuple

    def line(self):
        return " ".join((self.name, *self.nodes, *((self.model,) if self.model else ()), *self.params))


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple
    elements: tuple


def probes_of(deck_text):
    """Every (gate width in um, gate net, second net or None) of the deck's probe lines, in order.

    A line reads '* probe: W um of gates on NET[, drains or sources on NET]'. Where there are
    several, break K is measured with breaks 0 to K-1 held open (sequential Nyquist).
    """
    lines = [line.strip() for line in deck_text.splitlines() if line.strip().lower().startswith("* probe:")]
    found = [PROBE_LINE.match(line) for line in lines]
    if not found or None in found:
        raise ProbeError("the deck needs lines '* probe: W um of gates on NET[, drains or sources on NET]'")
    probes = []
    for match in found:
        try:
            width = float(match.group(1))
        except ValueError:
            raise ProbeError(f"the probe line's gate width {match.group(1)!r} is not a number") from None
        probes.append((width, match.group(2), match.group(3)))
    return probes


def probe_of(deck_text):
    """(gate width in um, gate net, second net or None) from the deck's one probe line."""
    probes = probes_of(deck_text)
    if len(probes) != 1:
        raise ProbeError("the deck needs exactly one line '* probe: W um of gates on NET[, drains or sources on NET]'")
    return probes[0]


def width_um(element):
    for parameter in element.params:
        match = WIDTH.match(parameter)
        if match:
            scale = {"u": 1.0, "n": 1e-3, "m": 1e3, None: 1e6}[match.group(2) and match.group(2).lower()]
            return float(match.group(1)) * scale
    raise ProbeError(f"{element.name} has no width")


def _lines(text):
    joined = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise ProbeError(f"line {number}: a continuation with nothing before it")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:].strip())
            continue
        joined.append((number, line.split(";")[0].split("$ ")[0].strip()))
    return joined


def _element(number, line):
    tokens = line.split()
    kind = tokens[0][0].upper()
    if kind == "X":
        plain = [t for t in tokens[1:] if "=" not in t]
        if len(plain) < 2:
            raise ProbeError(f"line {number}: an instance with no model: {line}")
        return Element(tokens[0], tuple(plain[:-1]), plain[-1], tuple(t for t in tokens[1:] if "=" in t))
    if kind == "M":
        if len(tokens) < 6:
            raise ProbeError(f"line {number}: a MOS line needs four nodes and a model: {line}")
        return Element(tokens[0], tuple(tokens[1:5]), tokens[5], tuple(tokens[6:]))
    if kind in "RCLVID":
        if len(tokens) < 4:
            raise ProbeError(f"line {number}: a two-terminal line needs two nodes and a value: {line}")
        return Element(tokens[0], tuple(tokens[1:3]), "", tuple(tokens[3:]))
    raise ProbeError(f"line {number}: element {tokens[0]} is not read here")


def read_netlist(text):
    """Subcircuits of a SPICE netlist by lower-case name."""
    cells = {}
    current = None
    for number, line in _lines(text):
        word = line.split()[0].lower()
        if word == ".subckt":
            if current:
                raise ProbeError(f"line {number}: .subckt inside .subckt {current[0]}")
            tokens = line.split()
            if len(tokens) < 2:
                raise ProbeError(f"line {number}: .subckt with no name")
            current = (tokens[1], tuple(t for t in tokens[2:] if "=" not in t), [])
        elif word == ".ends":
            if not current:
                raise ProbeError(f"line {number}: .ends with no .subckt")
            cells[current[0].lower()] = Cell(current[0], current[1], tuple(current[2]))
            current = None
        elif word.startswith("."):
            continue
        else:
            if not current:
                raise ProbeError(f"line {number}: an element outside any .subckt: {line}")
            current[2].append(_element(number, line))
    if current:
        raise ProbeError(f".subckt {current[0]} has no .ends")
    if not cells:
        raise ProbeError("no .subckt in the netlist")
    return cells


def flatten(cells, top):
    """Elements of cell top with every subcircuit instance expanded, names joined by '.'."""
    if top.lower() not in cells:
        raise ProbeError(f"no .subckt {top} in the netlist")

    def expand(cell, mapping, prefix, depth):
        if depth > 20:
            raise ProbeError(f"subcircuits nest too deep under {top}")
        out = []
        for element in cell.elements:
            nodes = tuple(mapping.get(n.lower(), f"{prefix}{n}") if n != "0" else "0" for n in element.nodes)
            if element.name[0].upper() == "X" and element.model.lower() in cells:
                inner = cells[element.model.lower()]
                if len(inner.ports) != len(nodes):
                    raise ProbeError(f"{prefix}{element.name}: {len(nodes)} nodes for the {len(inner.ports)} ports of {inner.name}")
                ports = {p.lower(): n for p, n in zip(inner.ports, nodes)}
                out += expand(inner, ports, f"{prefix}{element.name.lower()}.", depth + 1)
            else:
                name = f"{element.name[0]}{prefix.replace('.', '_')}{element.name}" if prefix else element.name
                out.append(Element(name, nodes, element.model, element.params))
        return out

    cell = cells[top.lower()]
    return cell, expand(cell, {p.lower(): p for p in cell.ports}, "", 0)


def net_of(node):
    return node.lower().split("__")[0]


def is_mos(element):
    return element.name[0].upper() == "M" or (element.name[0].upper() == "X" and MOS_MODEL.match(element.model))


def _moves(element, gate_net, side_net):
    if not (is_mos(element) and len(element.nodes) == 4 and net_of(element.nodes[1]) == gate_net.lower()):
        return False
    d, _, s, _ = element.nodes
    return side_net is None or side_net.lower() in (net_of(d), net_of(s))


def move_coupling(elements, gate_net, node):
    """Extracted coupling between gate_net and a drain or source net of the gates now on node, moved to node."""
    ends = {net_of(e.nodes[k]) for e in elements if is_mos(e) and len(e.nodes) == 4 and e.nodes[1] == node for k in (0, 2)}
    for index, element in enumerate(elements):
        if element.name[0].upper() != "C" or len(element.nodes) != 2:
            continue
        a, b = element.nodes
        if net_of(a) == gate_net.lower() and net_of(b) in ends:
            elements[index] = Element(element.name, (node, b), element.model, element.params)
        elif net_of(b) == gate_net.lower() and net_of(a) in ends:
            elements[index] = Element(element.name, (a, node), element.model, element.params)


def insert(text, top, gate_net, side_net=None, width=None, holds=()):
    """A flat copy of cell top with Tian's probe in place, and the number of gates moved.

    Every MOS gate on gate_net (with a drain or source on side_net, where given) moves to node
    probe_x. VPROBE runs from the old gate net to probe_x and IPROBE feeds probe_x, so the DC
    operating point is that of the unbroken circuit. Extracted nets in pieces (NET__*) count
    as their net. An extracted coupling capacitor between the gate net and a net on which a
    moved device has its drain or source moves too: it acts as that device's own gate overlap,
    and left on the return side it would close a second loop around the break.
    Each of holds (width, gate net, side net) is a break held open: its gates move to a node
    that an inductor ties to the old net at DC and a capacitor holds at AC ground, and the
    coupling of their net to their drains and sources moves with them, as at the probe.
    """
    cells = read_netlist(text)
    cell, elements = flatten(cells, top)
    if any(net_of(node) == PROBE_NODE or net_of(node).startswith("hold_") for e in elements for node in e.nodes):
        raise ProbeError(f"the netlist already has a net {PROBE_NODE} or hold_*")
    held = []
    for index, (_, hold_gate, hold_side) in enumerate(holds):
        node = f"hold_{index}"
        count = 0
        for k, element in enumerate(elements):
            if _moves(element, hold_gate, hold_side):
                d, g, s, b = element.nodes
                elements[k] = Element(element.name, (d, node, s, b), element.model, element.params)
                count += 1
                source = g
        if not count:
            raise ProbeError(f"no MOS gate on net {hold_gate} with a drain or source on {hold_side} to hold open in {top}")
        move_coupling(elements, hold_gate, node)
        held += [f"LHOLD{index} {source} {node} 1e12", f"CHOLD{index} {node} 0 1e3"]
    moved = []
    out = []
    for element in elements:
        if _moves(element, gate_net, side_net):
            d, g, s, b = element.nodes
            moved.append(g)
            element = Element(element.name, (d, PROBE_NODE, s, b), element.model, element.params)
        out.append(element)
    if not moved:
        where = f" with a drain or source on {side_net}" if side_net else ""
        raise ProbeError(f"no MOS gate on net {gate_net}{where} in {top}")
    if width is not None:
        total = sum(width_um(e) for e in out if PROBE_NODE in e.nodes)
        if abs(total - width) > 1e-6 * width:
            raise ProbeError(f"the gates moved to the probe are {total:g} um wide, not the {width:g} um of the probe line")
    move_coupling(out, gate_net, PROBE_NODE)
    lines = [f"* {top} with Tian's probe on the gates of net {gate_net}, written by abode probe",
             f".subckt {cell.name} {' '.join(cell.ports)}"]
    lines += [e.line() for e in out]
    if held:
        lines += ["* breaks held open: DC through the inductor, AC ground on the gate side"] + held
    lines += [f"VPROBE {PROBE_NODE} {moved[0]} dc 0 ac {{run1}}",
              f"IPROBE 0 {PROBE_NODE} dc 0 ac {{run2}}",
              f".ends {cell.name}", ""]
    return "\n".join(lines), len(moved)


# FIGURES

POINTS = ("lo", "mid", "hi")


def read_run(path):
    """Frequency, v(probe_x) and the probe current of one run's wrdata file."""
    try:
        wave = read_wrdata(path, ("frequency", "x_re", "x_im", "j_re", "j_im"))
    except InputError as error:
        raise ProbeError(str(error)) from None
    return wave["frequency"], wave["x_re"] + 1j * wave["x_im"], wave["j_re"] + 1j * wave["j_im"]


def loop_gains(folder, bench, count=len(POINTS), band=None):
    """T at each probe point from BENCH_NN_v.dat and BENCH_NN_i.dat, or BENCH_bB_NN_* of band B."""
    folder = Path(folder)
    gains = []
    for n in range(count):
        stem = f"{bench}_{n:02d}" if band is None else f"{bench}_b{band}_{n:02d}"
        f1, vx1, j1 = read_run(folder / f"{stem}_v.dat")
        f2, v2, j2 = read_run(folder / f"{stem}_i.dat")
        if f1.shape != f2.shape or not (abs(f1 - f2) <= 1e-9 * f1).all():
            raise ProbeError(f"{stem}: the two runs have different frequencies")
        try:
            gains.append((f1, tian_return(vx1, j1, v2, j2)))
        except StartError as error:
            raise ProbeError(f"{stem}: {error}") from None
    return gains


# ROWS OVER THE BANDS

LOOP_ROWS = {"pm_deg": min, "pm_mid_deg": min}
RING_ROWS = {"gain_margin_db": min, "phase_deg": min}
RAIL_RING_ROWS = {"gain_margin_db": min}


def band_figures(results, rows):
    """Each band's (figures, reasons) under bB_NAME, and each row figure of rows over the bands, which needs every band."""
    figures, reasons = [], []
    for band, (pairs, why) in enumerate(results):
        figures += [(f"b{band}_{name}", value) for name, value in pairs]
        reasons += [f"band {band}: {reason}" for reason in why]
    worst, why = worst_of_bands([pairs for pairs, _ in results], rows)
    return figures + worst, reasons + why


def loop_figures(gains):
    """Phase margins and unity-gain frequencies of the V-to-I loop; pm_deg is the smaller of lo and hi."""
    figures, reasons, margins = [], [], {}
    for point, (f, t) in zip(POINTS, gains):
        try:
            margin, unity, gain = phase_margin(f, t)
        except LoopError as error:
            reasons.append(f"loop at {point}: {error}")
            continue
        margins[point] = margin
        figures += [(f"pm_{point}_deg", margin), (f"ugf_{point}_mhz", unity * 1e-6), (f"gain_{point}_db", gain)]
    if "lo" in margins and "hi" in margins:
        figures.append(("pm_deg", min(margins["lo"], margins["hi"])))
    else:
        reasons.append("pm_deg: VC_LO or VC_HI has no phase margin")
    return figures, reasons


def ring_figures(gains):
    """Start condition of the ring at each point; the least margins where no point can rest."""
    figures, reasons, found = [], [], []
    for point, (f, t) in zip(POINTS, gains):
        try:
            v = verdict(f, t)
        except StartError as error:
            reasons.append(f"ring at {point}: {error}")
            continue
        figures += [(f"turns_{point}", v.turns), (f"gain_margin_{point}_db", v.margin_db),
                    (f"phase_{point}_deg", v.phase_deg), (f"unity_{point}_ghz", v.unity_hz * 1e-9)]
        if v.rests:
            reasons.append(f"ring at {point}: {v}")
        found.append(v)
    if len(found) == len(POINTS) and not any(v.rests for v in found):
        figures += [("gain_margin_db", min(v.margin_db for v in found)),
                    ("phase_deg", min(v.phase_deg for v in found))]
    else:
        reasons.append("gain_margin_db, phase_deg: a point can rest at DC or has no verdict")
    return figures, reasons


def ring_figures_sequential(gains_by_break):
    """Start condition of a ring with loops that do not pass one break, such as a shared rail.

    gains_by_break[K] holds T at each point of break K, measured with breaks 0 to K-1 held open.
    The closed ring's growing modes at a point are the sum over the breaks of each T's
    encirclements of -1, counted over the whole frequency axis (a DC start beyond -1 is one real
    mode), because the last break leaves a circuit without loops of its own. The gain margin is
    that of break 0, the ring's own loop, as for a single break; the margin of the other breaks,
    whose counts give the modes that break 0 starts from, is printed apart.
    """
    figures, reasons, found = [], [], []
    for index, point in enumerate(POINTS):
        try:
            counts = [modes(*gains[index]) for gains in gains_by_break]
        except (StartError, IndexError) as error:
            reasons.append(f"ring at {point}: {error}")
            continue
        total = sum(count.modes for count in counts)
        margin = counts[0].margin_db
        figures += [(f"modes_{point}", total), (f"gain_margin_{point}_db", margin),
                    (f"rail_margin_{point}_db", min((count.margin_db for count in counts[1:]), default=math.inf))]
        figures += [(f"modes_{point}_break{k}", count.modes) for k, count in enumerate(counts)]
        if total <= 0:
            reasons.append(f"ring at {point}: can rest at DC, {total} growing modes "
                           f"({', '.join(str(c.modes) for c in counts)} over the breaks)")
        found.append((total, margin))
    if len(found) == len(POINTS) and all(total > 0 for total, _ in found):
        figures.append(("gain_margin_db", min(margin for _, margin in found)))
    else:
        reasons.append("gain_margin_db: a point can rest at DC or has no verdict")
    return figures, reasons


STEP_COLUMNS = ("time", "v(out)", "v(vdd)", "v(xdut.vr)", "v(vc)")


def step_figures(folder, gains, settle_ns=10.0):
    """Phase margin from the probe against the second-order reading of the VCTRL step.

    V(vr) is averaged over each ring period, so the ring's ripple drops out. The levels before
    and after the step are the means over the last settle_ns before the step and of the run.
    """
    figures, reasons = [], []
    try:
        margin, unity, _ = phase_margin(*gains[0])
    except LoopError as error:
        return figures, [f"step: {error}"]
    figures += [("pm_ac_deg", margin), ("ugf_mhz", unity * 1e-6)]
    try:
        wave = read_wrdata(Path(folder) / "step.dat", STEP_COLUMNS, repeated_time=True)
    except InputError as error:
        raise ProbeError(str(error)) from None
    time, vc = wave["time"], wave["v(vc)"]
    vdd = float(np.median(wave["v(vdd)"]))
    middle = (vc.min() + vc.max()) / 2
    t_step = float(time[np.flatnonzero(vc > middle)[0]]) if vc.max() - vc.min() > 1e-4 else None
    crossings = rising_crossings(time, wave["v(out)"], 0.5 * vdd, HYSTERESIS * vdd)
    if t_step is None or len(crossings) < 20:
        return figures, reasons + ["step: no VCTRL step, or the ring is not running"]
    centres = (crossings[:-1] + crossings[1:]) / 2
    means = np.array([window_mean(time, wave["v(xdut.vr)"], a, b) for a, b in zip(crossings[:-1], crossings[1:])])
    try:
        overshoot, size = step_overshoot(centres, means, t_step, settle_ns * 1e-9)
        zeta_step = damping_from_overshoot(overshoot)
        zeta_ac = damping_from_margin(margin)
    except LoopError as error:
        return figures, reasons + [f"step: {error}"]
    figures += [("overshoot_pct", 100 * overshoot), ("step_mv", 1e3 * size), ("zeta_ac", zeta_ac),
                ("zeta_step", zeta_step), ("pm_step_deg", margin_from_damping(zeta_step)),
                ("zeta_ratio", zeta_step / zeta_ac)]
    return figures, reasons
