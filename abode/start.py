import math
from dataclasses import dataclass

import numpy as np

# PSP's operating-point names: cxx = dQx/dVx, cxy = -dQx/dVy, overlaps and junctions apart
QUANTITIES = ("gm", "gds", "gmb", "cgg", "cgd", "cgs", "cdg", "cdd", "cds", "csg", "csd", "css",
              "cgsol", "cgdol", "cjd", "cjs")
SIGNED = ("cgd", "cgs", "cdg", "cdd", "cds", "csg", "csd", "css")
STAGE_DEVICES = ("mps", "mp", "mn", "mns", "mtp", "mtn")
NODES = ("out", "ps", "ns", "tap")

# A ring starts with margin when it cannot rest and no gain change of 12 dB would let it.
# The model put the gain at the first ring's return crossing 10.9 dB below ngspice (tt, VC_LO).
START_GAIN_DB = 12.0


class StartError(ValueError):
    """Small-signal figures or a response that are missing, malformed or undecidable."""


@dataclass(frozen=True)
class Crossing:
    frequency: float
    gain: float
    sense: int


@dataclass(frozen=True)
class Verdict:
    rests: bool
    turns: int
    crossings: tuple
    margin_db: float
    unity_hz: float
    phase_deg: float

    @property
    def starts(self):
        """Cannot rest at DC, with the gain margin of the design rule."""
        return not self.rests and self.margin_db >= START_GAIN_DB

    def __str__(self):
        state = "can rest at DC" if self.rests else "cannot rest at DC"
        return (f"ring {state}: {self.turns} net turns around -1, gain margin {self.margin_db:.2f} dB, "
                f"{self.phase_deg:.1f} deg from -1 at {self.unity_hz / 1e9:.3g} GHz")


# TIAN'S PROBE

def tian_return(vx1, j1, v2, j2):
    """Loop gain from the two runs of Tian's probe.

    The probe is a voltage source from the return side y to the forward side x, v(x) - v(y) = V,
    and a current source into x. Run 1 has V = 1 and no current; run 2 has a current of 1 and
    V = 0. vx1 and v2 are v(x) in runs 1 and 2, j1 and j2 the current through the voltage
    source from y to x. The result is T = -G / (Yr + Yf), positive at DC for negative feedback.
    """
    vx1, j1, v2, j2 = (np.asarray(a, dtype=complex) for a in (vx1, j1, v2, j2))
    if not (vx1.shape == j1.shape == v2.shape == j2.shape):
        raise StartError("the two probe runs have different lengths")
    if not (np.all(np.isfinite(vx1)) and np.all(np.isfinite(j1)) and np.all(np.isfinite(v2)) and np.all(np.isfinite(j2))):
        raise StartError("a probe run holds a value that is not a number")
    if np.any(vx1 == 0) or np.any(v2 == 0):
        raise StartError("a probe voltage is zero, so the loop is not closed through the probe")
    return -((j2 + vx1) / v2) / (vx1 / v2 + j1 / vx1)


# NYQUIST

def crossings(frequency, response):
    """Crossings of the negative real axis, with |T| there and the sense (+1 clockwise)."""
    f = np.asarray(frequency, dtype=float)
    t = np.asarray(response, dtype=complex)
    if f.ndim != 1 or f.shape != t.shape or len(f) < 3:
        raise StartError("a response needs at least three frequencies, one value each")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(t))):
        raise StartError("a response holds a value that is not a number")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise StartError("frequencies must be positive and rising")
    found = []
    for k in range(len(t) - 1):
        a, b = t[k], t[k + 1]
        if (a.imag >= 0) == (b.imag >= 0):
            continue
        w = a.imag / (a.imag - b.imag)
        real = a.real + w * (b.real - a.real)
        if real < 0:
            found.append(Crossing(f[k] + w * (f[k + 1] - f[k]), -real, 1 if a.imag < 0 else -1))
    return found


def verdict(frequency, response):
    """Whether the ring can rest at its DC point, from T of the ring broken at one gate.

    T has the sign of a loop gain, positive and large at DC for an odd ring. Where the broken
    ring has no growing modes of its own, the closed ring has a growing pair of modes for each
    net clockwise turn of T around -1. Crossings of the negative real axis beyond -1 count,
    with their sense.
    The gain margin is the smallest gain change, in dB, that would move a crossing across -1.
    The phase figure is how far T lies from the negative real axis where |T| last falls
    through 1: a change of loop phase that large would move the unity point across -1.
    The sweep must begin where T is real and positive and end where |T| is below 1.
    """
    f = np.asarray(frequency, dtype=float)
    t = np.asarray(response, dtype=complex)
    found = crossings(f, t)
    if not (t[0].real > 0 and abs(t[0].imag) < 0.2 * t[0].real):
        raise StartError(f"T at {f[0]:.3g} Hz is {t[0]:.3g}, not near the positive real axis; start the sweep lower")
    if abs(t[-1]) >= 1:
        raise StartError(f"|T| at {f[-1]:.3g} Hz is {abs(t[-1]):.3g}, not below 1; end the sweep higher")
    turns = sum(c.sense for c in found if c.gain > 1)
    margin = min((abs(20 * math.log10(c.gain)) for c in found), default=math.inf)
    if turns < 0:
        raise StartError(f"T turns {-turns} times counter-clockwise around -1, so the broken ring grows by itself "
                         "and the count cannot decide")
    above = np.abs(t) >= 1
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    if len(falls) == 0:
        raise StartError("|T| never falls through 1 in the sweep")
    k = falls[-1]
    w = math.log(abs(t[k])) / (math.log(abs(t[k])) - math.log(abs(t[k + 1])))
    unity = f[k] * (f[k + 1] / f[k]) ** w
    angle = np.angle(t[k]) + w * (np.angle(t[k + 1] / t[k]))
    phase = 180.0 - abs(math.degrees(math.remainder(angle, 2 * math.pi)))
    return Verdict(turns == 0, turns, tuple(found), margin, unity, phase)


@dataclass(frozen=True)
class Modes:
    modes: int
    margin_db: float
    crossings: tuple
    dc_gain: float


def modes(frequency, response):
    """Growing modes that T adds to the loop it closes, counted over negative and positive frequencies.

    Each crossing of the negative real axis beyond -1 at a positive frequency counts twice with
    its sense (it has a mirror at the negative frequency). T at the lowest frequency must lie near
    the real axis unless it lies inside the unit circle; where it lies beyond -1 there, the contour
    crosses once more at DC, a real mode whose sense follows the sign of Im T just above DC. The margin is the smallest gain change, in
    dB, that would move any of these crossings across -1. The sweep must end where |T| is below 1.
    """
    f = np.asarray(frequency, dtype=float)
    t = np.asarray(response, dtype=complex)
    found = crossings(f, t)
    if abs(t[0]) >= 1 and abs(t[0].imag) >= 0.2 * abs(t[0].real):
        raise StartError(f"T at {f[0]:.3g} Hz is {t[0]:.3g}, not near the real axis; start the sweep lower")
    if abs(t[-1]) >= 1:
        raise StartError(f"|T| at {f[-1]:.3g} Hz is {abs(t[-1]):.3g}, not below 1; end the sweep higher")
    count = 2 * sum(c.sense for c in found if c.gain > 1)
    gains = [c.gain for c in found]
    if t[0].real < 0:
        gains.append(-t[0].real)
        if -t[0].real > 1:
            step = next((value.imag for value in t[1:] if value.imag != 0), 0.0)
            if step == 0:
                raise StartError("T stays on the real axis, so the sense of its DC crossing is undecided")
            count += 1 if step > 0 else -1
    margin = min((abs(20 * math.log10(g)) for g in gains), default=math.inf)
    return Modes(count, margin, tuple(found), float(t[0].real))


# SMALL-SIGNAL MODEL OF THE RING

def _figures(name, figures):
    if not isinstance(figures, dict):
        raise StartError(f"{name}: no small-signal figures")
    missing = [q for q in QUANTITIES if q not in figures]
    if missing:
        raise StartError(f"{name}: no {', '.join(missing)}")
    values = {}
    for q in QUANTITIES:
        value = figures[q]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise StartError(f"{name}: {q} is {value!r}, not a number")
        if q not in SIGNED and (value < 0 or (q in ("gm", "gds") and value == 0)):
            raise StartError(f"{name}: {q} is {value!r}; it must be {'positive' if q in ('gm', 'gds') else 'zero or more'}")
        values[q] = float(value)
    return values


def _stage(stage):
    if not isinstance(stage, dict):
        raise StartError("the stage is not a table of devices")
    missing = [d for d in STAGE_DEVICES if d not in stage]
    if missing:
        raise StartError(f"the stage has no {', '.join(missing)}")
    devices = {d: _figures(d, stage[d]) for d in STAGE_DEVICES}
    loads = {}
    for key in ("c_out", "c_tap"):
        value = stage.get(key, 0.0)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise StartError(f"{key} is {value!r}, not a capacitance")
        loads[key] = float(value)
    return devices, loads


class _Ring:
    """Nodal matrices of a ring of identical stages; rails are AC ground (None)."""

    def __init__(self, stage, stages, broken=False):
        if isinstance(stages, bool) or not isinstance(stages, int) or stages < 3 or stages % 2 == 0:
            raise StartError(f"stages must be odd and at least 3, not {stages!r}")
        devices, loads = _stage(stage)
        self.stages = stages
        self.size = len(NODES) * stages + (1 if broken else 0)
        self.g = np.zeros((self.size, self.size))
        self.c = np.zeros((self.size, self.size))
        for k in range(stages):
            node = {n: len(NODES) * k + i for i, n in enumerate(NODES)}
            gate = node_of(stages, k - 1, "out")
            if broken and k == 0:
                gate = self.size - 1
            self.mos(devices["mps"], node["ps"], None, None)
            self.mos(devices["mp"], node["out"], gate, node["ps"])
            self.mos(devices["mn"], node["out"], gate, node["ns"])
            self.mos(devices["mns"], node["ns"], None, None)
            self.mos(devices["mtp"], node["tap"], node["out"], None)
            self.mos(devices["mtn"], node["tap"], node["out"], None)
            self.cap(node["out"], None, loads["c_out"])
            self.cap(node["tap"], None, loads["c_tap"])

    def cap(self, a, b, value):
        for x, y, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
            if x is not None and y is not None:
                self.c[x, y] += sign * value

    def conductance(self, row, column, value):
        if row is not None and column is not None:
            self.g[row, column] += value

    def mos(self, f, d, g, s):
        # drain current gm vgs + gds vds - gmb vs, bulk on a rail
        for row, sign in ((d, 1), (s, -1)):
            self.conductance(row, g, sign * f["gm"])
            self.conductance(row, d, sign * f["gds"])
            self.conductance(row, s, -sign * (f["gm"] + f["gds"] + f["gmb"]))
        # intrinsic charges, bulk on a rail
        terminals = {"d": d, "g": g, "s": s}
        for x, row in terminals.items():
            for y, column in terminals.items():
                value = f[f"c{x}{y}"] if x == y else -f[f"c{x}{y}"]
                if row is not None and column is not None:
                    self.c[row, column] += value
        self.cap(g, s, f["cgsol"])
        self.cap(g, d, f["cgdol"])
        self.cap(d, None, f["cjd"])
        self.cap(s, None, f["cjs"])


def node_of(stages, k, name):
    return len(NODES) * (k % stages) + NODES.index(name)


def poles(stage, stages=3):
    """Poles of the closed ring in rad/s, largest real part first."""
    ring = _Ring(stage, stages)
    if np.linalg.matrix_rank(ring.c) < ring.size:
        raise StartError("a node of the stage has no capacitance, so the ring has no finite poles there")
    roots = np.linalg.eigvals(-np.linalg.solve(ring.c, ring.g))
    return roots[np.argsort(-roots.real)]


def loop_gain(stage, frequency, stages=3):
    """T of the ring broken at the gates of stage 0, by the same two runs as Tian's probe."""
    ring = _Ring(stage, stages, broken=True)
    x = ring.size - 1
    y = node_of(stages, stages - 1, "out")
    size = ring.size + 1
    result = []
    for f in np.asarray(frequency, dtype=float):
        s = 2j * math.pi * f
        a = np.zeros((size, size), dtype=complex)
        a[:ring.size, :ring.size] = ring.g + s * ring.c
        # branch current j flows from y to x through the source; v(x) - v(y) = V
        a[x, -1] -= 1
        a[y, -1] += 1
        a[-1, x] = 1
        a[-1, y] = -1
        first = np.zeros(size, dtype=complex)
        first[-1] = 1
        second = np.zeros(size, dtype=complex)
        second[x] = 1
        one = np.linalg.solve(a, first)
        two = np.linalg.solve(a, second)
        result.append((one[x], one[-1], two[x], two[-1]))
    vx1, j1, v2, j2 = (np.array(column) for column in zip(*result))
    return tian_return(vx1, j1, v2, j2)


def can_rest(stage, stages=3, frequency=None):
    """The verdict from small-signal figures of one stage at the ring's DC point."""
    if frequency is None:
        frequency = np.logspace(6, 12, 481)
    return verdict(frequency, loop_gain(stage, frequency, stages))
