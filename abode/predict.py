import math
from dataclasses import dataclass

import numpy as np

from abode import lut
from abode.measure import NoFigure, interpolate_at_frequency, linearity_error_pct

ROWS = ("f_low_ghz", "f_high_ghz", "lin_err_pct", "i_core_ma")
VDS_FLOOR = 1e-3  # a diode's VDS equals its VGS, and 0 V lies on the grid's edge


class PredictError(ValueError):
    pass


@dataclass(frozen=True)
class Point:
    vc: float
    f_hz: float
    i_core_a: float
    i_ref_a: float
    i_p_a: float  # MPS as a diode at VBP, the delay table's current axis
    i_n_a: float  # MNS as a diode at VBN
    vbp_v: float
    vbn_v: float


@dataclass(frozen=True)
class Curve:
    corner: str
    points: tuple
    rows: dict  # ROWS, with None where the figure does not exist
    reasons: tuple
    mpv_margin_v: float  # VDS minus the saturation voltage at the highest control voltage, MPV
    mps_margin_v: float  # the same for MPS and MNS, with the source node as the stage's output crosses VDD/2
    mns_margin_v: float


# ONE CORNER'S TABLES

class Model:
    """The tables of one corner, arranged for many lookups at one wiring load.

    MOS currents are linear in VGS and VDS on the table's own grid, with VSB at 0, and
    delays are linear in the capacitance and their logarithm linear in the logarithm of the
    current, as DelayTable.at has them.
    """

    def __init__(self, tables, vdd, wiring_f, post_layout=False):
        self.tables = tables
        self.name = tables.name
        self.vdd = vdd
        self.wiring_f = wiring_f
        self.delay = tables.delay
        if post_layout:
            self.delay = getattr(tables, "delay_layout", None)
            if self.delay is None:
                raise PredictError(f"corner {tables.name} has no delay table of post-layout devices; "
                                   f"list the geometry under [delay] layout of the table spec and run abode lut")
        self._diodes = {}
        self._delays = {}
        for kind in ("nmos", "pmos"):
            table = getattr(tables, kind)
            if abs(table.axes["vsb"][0]) > 1e-9:
                raise PredictError(f"{table.path}: the VSB axis does not start at 0 V")
            if vdd > table.axes["vds"][-1] + 1e-9 or vdd > table.axes["vgs"][-1] + 1e-9:
                raise PredictError(f"{table.path}: VDD {vdd:g} V lies beyond the table")
        delay = self.delay
        if not delay.caps[0] - 1e-21 <= wiring_f <= delay.caps[-1] + 1e-21:
            raise PredictError(f"wiring of {wiring_f * 1e15:g} fF is outside the delay table, "
                               f"{delay.caps[0] * 1e15:g} to {delay.caps[-1] * 1e15:g} fF")

    def _grid(self, kind, l_um):
        table = getattr(self.tables, kind)
        try:
            return table, table.grids["ids"][table._length(l_um), 0]
        except lut.LutError as error:
            raise PredictError(str(error)) from None

    def rows_at_vds(self, kind, l_um, vds):
        """Current per um against the VGS axis, one row for each VDS given."""
        table, grid = self._grid(kind, l_um)
        axis = table.axes["vds"]
        vds = np.atleast_1d(np.asarray(vds, dtype=float))
        if np.any(vds < axis[0] - 1e-9) or np.any(vds > axis[-1] + 1e-9):
            raise PredictError(f"VDS of a {kind} outside the table, {axis[0]:g} to {axis[-1]:g} V")
        index = np.clip(np.searchsorted(axis, vds, side="right") - 1, 0, len(axis) - 2)
        weight = ((vds - axis[index]) / (axis[index + 1] - axis[index]))[:, None]
        return (1 - weight) * grid[index] + weight * grid[index + 1]

    def columns_at_vgs(self, kind, l_um, vgs):
        """Current per um against the VDS axis, one row for each VGS given."""
        table, grid = self._grid(kind, l_um)
        axis = table.axes["vgs"]
        vgs = np.atleast_1d(np.asarray(vgs, dtype=float))
        index = np.clip(np.searchsorted(axis, vgs, side="right") - 1, 0, len(axis) - 2)
        weight = ((vgs - axis[index]) / (axis[index + 1] - axis[index]))[:, None]
        return (1 - weight) * grid[:, index].T + weight * grid[:, index + 1].T

    def diode(self, kind, l_um):
        """Current per um of a diode, VDS equal to VGS, against the VGS axis."""
        key = (kind, l_um)
        if key not in self._diodes:
            table, grid = self._grid(kind, l_um)
            vds_axis, vgs_axis = table.axes["vds"], table.axes["vgs"]
            self._diodes[key] = np.array([np.interp(max(v, VDS_FLOOR), vds_axis, grid[:, j])
                                          for j, v in enumerate(vgs_axis)])
        return self._diodes[key]

    def axis(self, kind):
        return getattr(self.tables, kind).axes["vgs"]

    def delays(self, geometry, currents, wiring_f=None):
        """Rise delay, fall delay and the two supply charges at each current, at this model's wiring or the one given."""
        wiring_f = self.wiring_f if wiring_f is None else wiring_f
        key = (geometry, round(wiring_f * 1e21))
        if key not in self._delays:
            table = self.delay
            if geometry not in table.geometries:
                raise PredictError(f"{table.path}: geometry {geometry!r} is not in the table ({', '.join(table.names)})")
            caps = table.caps
            if not caps[0] - 1e-21 <= wiring_f <= caps[-1] + 1e-21:
                raise PredictError(f"wiring of {wiring_f * 1e15:.4g} fF is outside the delay table, "
                                   f"{caps[0] * 1e15:g} to {caps[-1] * 1e15:g} fF")
            g = table.names.index(geometry)
            c = int(np.clip(np.searchsorted(caps, wiring_f, side="right") - 1, 0, max(len(caps) - 2, 0)))
            w = 0.0 if len(caps) == 1 else (wiring_f - caps[c]) / (caps[c + 1] - caps[c])
            upper = min(c + 1, len(caps) - 1)

            def at_cap(grid):
                return (1 - w) * grid[g, :, c] + w * grid[g, :, upper]
            grids = table.grids
            self._delays[key] = (np.log(table.currents), np.log(at_cap(grids["t_rise"])),
                                 np.log(at_cap(grids["t_fall"])), at_cap(grids["q_rise"]), at_cap(grids["q_fall"]),
                                 at_cap(grids["v_ps"]), at_cap(grids["v_ns"]))
        log_current, t_rise, t_fall, q_rise, q_fall, v_ps, v_ns = self._delays[key]
        x = np.log(np.asarray(currents, dtype=float))
        if np.any(x < log_current[0] - 1e-9) or np.any(x > log_current[-1] + 1e-9):
            low, high = np.exp(x.min()), np.exp(x.max())
            raise PredictError(f"starving currents {low * 1e6:.4g} to {high * 1e6:.4g} uA reach outside the delay table, "
                               f"{self.delay.currents[0] * 1e6:g} to {self.delay.currents[-1] * 1e6:g} uA")
        return (np.exp(np.interp(x, log_current, t_rise)), np.exp(np.interp(x, log_current, t_fall)),
                np.interp(x, log_current, q_rise), np.interp(x, log_current, q_fall),
                np.interp(x, log_current, v_ps), np.interp(x, log_current, v_ns))


def _solve(currents, axis, target, what):
    """VGS at which a rising current curve reaches target."""
    currents = np.maximum.accumulate(currents)
    if not currents[0] < target <= currents[-1]:
        raise PredictError(f"{what}: {target * 1e6:.4g} uA is outside the table, "
                           f"{currents[0] * 1e6:.3g} to {currents[-1] * 1e6:.4g} uA")
    return float(np.interp(target, currents, axis))


def saturation_margin(table, device, vgs, vds):
    """VDS minus an estimate of the saturation voltage, 2 ID / gm of the device as a diode.

    gm / ID is taken in saturation (VDS = VGS), because in triode it would count the
    device's own VDS into the estimate.
    """
    return vds - 2.0 / table.gm_id(device.l, vgs, vgs)


# V-TO-I, MIRRORS AND OTA

def bias(model, devices, vcs, resistance):
    """VBP, VBN and the currents of the V-to-I at each control voltage.

    The OTA holds the top of RDEG at VCTRL, so MPV carries VCTRL / RDEG with VDD - VCTRL
    across it. The starving currents are those of MPS and MNS as diodes at VBP and VBN,
    which is how the delay table forces them.
    """
    mpv, mps, mpm, mnd, mns = (devices[name] for name in ("mpv", "mps", "mpm", "mnd", "mns"))
    vcs = np.asarray(vcs, dtype=float)
    vdd = model.vdd
    i_ref = vcs / resistance
    p_axis, n_axis = model.axis("pmos"), model.axis("nmos")
    rows = model.rows_at_vds("pmos", mpv.l, vdd - vcs) * mpv.w
    vsg = np.array([_solve(row, p_axis, target, f"MPV at {vc:g} V") for row, target, vc in zip(rows, i_ref, vcs)])
    i_p = np.interp(vsg, p_axis, model.diode("pmos", mps.l)) * mps.w

    # MPM into the diode MND, whose VGS sets MPM's VDS
    vds_axis = model.tables.pmos.axes["vds"]
    into = model.columns_at_vgs("pmos", mpm.l, vsg) * mpm.w
    diode = model.diode("nmos", mnd.l) * mnd.w
    vgn = np.empty(len(vcs))
    for k, row in enumerate(into):
        excess = diode - np.interp(np.clip(vdd - n_axis, vds_axis[0], vds_axis[-1]), vds_axis, row)
        if not excess[0] < 0 < excess[-1]:
            raise PredictError(f"MND finds no operating point at {vcs[k]:g} V")
        vgn[k] = np.interp(0.0, np.maximum.accumulate(excess), n_axis)
    i_mirror = np.interp(vgn, n_axis, diode)
    i_n = np.interp(vgn, n_axis, model.diode("nmos", mns.l)) * mns.w
    return i_ref, i_mirror, i_p, i_n, vdd - vsg, vgn


def ota_current(model, devices):
    """Supply current of the OTA: reference branch, tail and output branch."""
    mpb, rb, mpt, ml, mon = (devices[name] for name in ("mpb", "rb", "mpt", "ml", "mon"))
    resistance = model.tables.resistance(rb.w, rb.l, rb.b)
    axis = model.axis("pmos")
    excess = model.diode("pmos", mpb.l) * mpb.w - (model.vdd - axis) / resistance
    if not excess[0] < 0 < excess[-1]:
        raise PredictError("the OTA reference finds no operating point")
    vsg = float(np.interp(0.0, np.maximum.accumulate(excess), axis))
    reference = (model.vdd - vsg) / resistance
    tail = reference * (mpt.w / mpt.l) / (mpb.w / mpb.l)
    branch = tail * (mon.w / mon.l) / (ml.w / ml.l)  # two legs, each mirroring half the tail
    return reference + tail + branch


# ONE CORNER

def curve(model, devices, geometry, stages, vcs, f_ref, wiring=None):
    """Frequency and core current at each control voltage, and the rows of the tune bench.

    wiring holds the capacitance of each ring node in F; without it every node carries the model's.
    """
    if stages < 3 or stages % 2 == 0:
        raise PredictError(f"a ring needs an odd stage count of 3 or more, not {stages}")
    wiring = (model.wiring_f,) * stages if wiring is None else tuple(wiring)
    if len(wiring) != stages:
        raise PredictError(f"{len(wiring)} ring node capacitances for a ring of {stages} stages")
    rdeg = devices["rdeg"]
    resistance = model.tables.resistance(rdeg.w, rdeg.l, rdeg.b)
    i_ref, i_mirror, i_p, i_n, vbp, vbn = bias(model, devices, vcs, resistance)
    period = np.zeros(len(vcs))
    charge = np.zeros(len(vcs))
    v_ps = v_ns = None
    for load in sorted(set(wiring)):
        count = wiring.count(load)
        t_rise, _, q_rise, _, rise_ps, _ = model.delays(geometry, i_p, load)
        _, t_fall, _, q_fall, _, fall_ns = model.delays(geometry, i_n, load)
        period += count * (t_rise + t_fall)
        charge += count * (q_rise + q_fall)
        # the least drain voltage of MPS and MNS over the nodes
        v_ps = rise_ps if v_ps is None else np.maximum(v_ps, rise_ps)
        v_ns = fall_ns if v_ns is None else np.minimum(v_ns, fall_ns)
    f = 1.0 / period
    core = f * charge + i_ref + i_mirror + ota_current(model, devices)
    points = tuple(Point(*values) for values in zip(map(float, vcs), f, core, i_ref, i_p, i_n, vbp, vbn))
    rows, reasons = tune_rows(points, f_ref)
    top = points[-1]
    vsg = model.vdd - top.vbp_v
    margins = (saturation_margin(model.tables.pmos, devices["mpv"], vsg, model.vdd - top.vc),
               saturation_margin(model.tables.pmos, devices["mps"], vsg, model.vdd - float(v_ps[-1])),
               saturation_margin(model.tables.nmos, devices["mns"], top.vbn_v, float(v_ns[-1])))
    return Curve(model.name, points, rows, tuple(reasons), *margins)


def tune_rows(points, f_ref):
    """f_low, f_high, linearity and the current at f_ref, as the tune bench reads them."""
    vcs = [p.vc for p in points]
    freq = [p.f_hz for p in points]
    rows = {"f_low_ghz": points[int(np.argmin(vcs))].f_hz * 1e-9, "f_high_ghz": points[int(np.argmax(vcs))].f_hz * 1e-9}
    reasons = []
    try:
        rows["lin_err_pct"] = linearity_error_pct(vcs, freq)
    except NoFigure as reason:
        rows["lin_err_pct"] = None
        reasons.append(f"lin_err_pct: {reason}")
    try:
        rows["i_core_ma"] = interpolate_at_frequency(vcs, freq, [p.i_core_a * 1e3 for p in points], f_ref).value
    except NoFigure as reason:
        rows["i_core_ma"] = None
        reasons.append(f"i_core_ma: {reason}")
    return rows, reasons


def window(curves, vc_lo, vc_hi):
    """Design review case 1 on the least-squares line of each corner's curve.

    Returns ((highest line value at VC_LO, its corner), (lowest line value at VC_HI, its corner)) in GHz.
    """
    if not curves:
        raise PredictError("no corners to test the window on")
    lows, highs = [], []
    for found in curves:
        vcs = np.array([p.vc for p in found.points])
        freq = np.array([p.f_hz for p in found.points]) * 1e-9
        slope, intercept = np.polyfit(vcs, freq, 1)
        lows.append((float(slope * vc_lo + intercept), found.corner))
        highs.append((float(slope * vc_hi + intercept), found.corner))
    return max(lows), min(highs)


def start_current(point):
    """One current for the start table, which forces MPS and MNS alike: their geometric mean."""
    return math.sqrt(point.i_p_a * point.i_n_a)
