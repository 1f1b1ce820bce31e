import json
import math
import zipfile
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

import numpy as np

from abode import start
from abode.kit import KIT, Rppd

FORMAT = 3
MOS_QUANTITIES = ("ids", "gm", "gds", "vth", "cgg", "cgs", "cgd", "cdd", "cjd")
MOS_AXES = ("vsb", "vds", "vgs")
DELAY_QUANTITIES = ("t_rise", "t_fall", "q_rise", "q_fall", "v_ps", "v_ns")
PORTS = ("y11", "y12", "y21", "y22")
START_QUANTITIES = tuple(f"{port}_{part}" for port in PORTS for part in ("re", "im"))
STAGE_DEVICES = ("mps", "mp", "mn", "mns", "mtp", "mtn")
EDGE = 1e-9  # axis ends allow for rounding in the sweep values
LENGTH_MATCH_UM = 1e-4


class LutError(Exception):
    pass


class Delay(NamedTuple):
    t_rise: float  # s, output rising
    t_fall: float  # s, output falling
    q_rise: float  # C from the stage supply over the rising half period
    q_fall: float  # C over the falling half period
    v_ps: float  # V, PMOS source node as the output rises through VDD/2
    v_ns: float  # V, NMOS source node as the output falls through VDD/2


# FILES

def _read(path, kind, corner=None):
    path = Path(path)
    if not path.is_file():
        raise LutError(f"no {kind} table {path}; run abode lut")
    try:
        with np.load(path, allow_pickle=False) as data:
            arrays = {name: data[name] for name in data.files}
    except (OSError, ValueError, zipfile.BadZipFile, EOFError) as error:
        raise LutError(f"{path}: not a readable table ({error})") from None
    if "meta" not in arrays:
        raise LutError(f"{path}: no meta record")
    try:
        meta = json.loads(str(arrays.pop("meta")))
    except json.JSONDecodeError as error:
        raise LutError(f"{path}: meta record is not JSON ({error})") from None
    if not isinstance(meta, dict):
        raise LutError(f"{path}: meta record is not a table")
    if meta.get("kit") != KIT:
        raise LutError(f"{path}: built for kit {meta.get('kit')!r}, not {KIT}")
    if meta.get("format") != FORMAT:
        raise LutError(f"{path}: table format {meta.get('format')!r}, {FORMAT} expected; build the tables again "
                       "with abode lut")
    if meta.get("kind") != kind:
        raise LutError(f"{path}: a {meta.get('kind')!r} table, not {kind}")
    if corner is not None and meta.get("corner") != corner:
        raise LutError(f"{path}: a table of corner {meta.get('corner')!r}, not {corner}")
    return meta, arrays


def _axis(arrays, name, path):
    axis = arrays.get(name)
    if axis is None:
        raise LutError(f"{path}: no axis {name}")
    try:
        axis = np.asarray(axis, dtype=float)
    except (TypeError, ValueError):
        raise LutError(f"{path}: axis {name} is not a list of numbers") from None
    if axis.ndim != 1 or len(axis) < 1 or not np.all(np.isfinite(axis)) or np.any(np.diff(axis) <= 0):
        raise LutError(f"{path}: axis {name} is not an increasing list of numbers")
    return axis


def _grid(arrays, names, shape, path):
    grids = {}
    for name in names:
        grid = arrays.get(name)
        if grid is None:
            raise LutError(f"{path}: no {name} table")
        if grid.shape != shape:
            raise LutError(f"{path}: {name} has shape {grid.shape}, {shape} expected")
        if not np.issubdtype(grid.dtype, np.number) or np.issubdtype(grid.dtype, np.complexfloating):
            raise LutError(f"{path}: {name} holds {grid.dtype} values, not real numbers")
        if not np.all(np.isfinite(grid)):
            raise LutError(f"{path}: {name} holds values that are not finite")
        grids[name] = np.asarray(grid, dtype=float)
    return grids


def write_table(path, meta, arrays):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    record = {"kit": KIT, "format": FORMAT, **meta}
    np.savez_compressed(path, meta=np.array(json.dumps(record, sort_keys=True)), **arrays)
    return path


# INTERPOLATION

def _position(axis, value, name, unit, transform=None):
    """Index and fraction of value on axis; a value past either end is refused."""
    if not math.isfinite(value):
        raise LutError(f"{name} {value} is not a number")
    low, high = axis[0], axis[-1]
    slack = EDGE * (high - low if len(axis) > 1 else abs(low))
    if value < low - slack or value > high + slack:
        raise LutError(f"{name} {value:g} {unit} is outside the table, {low:g} to {high:g} {unit}")
    if len(axis) == 1:
        return 0, 0.0
    coordinates = axis if transform is None else transform(axis)
    x = value if transform is None else transform(np.array([value]))[0]
    index = int(np.clip(np.searchsorted(coordinates, x, side="right") - 1, 0, len(axis) - 2))
    fraction = (x - coordinates[index]) / (coordinates[index + 1] - coordinates[index])
    return index, float(np.clip(fraction, 0.0, 1.0))


def _delay(grid, positions):
    """A delay at one (current, capacitance) position.

    Delay grows almost linearly with the load and close to a power of the current, so it is
    interpolated linearly in the capacitance and then as a logarithm between the two currents.
    """
    (current, fraction), capacitance = positions
    rows = [_multilinear(grid[row], [capacitance]) for row in (current, min(current + 1, grid.shape[0] - 1))]
    return math.exp((1.0 - fraction) * math.log(rows[0]) + fraction * math.log(rows[1]))


def _multilinear(grid, positions):
    """Interpolate grid at one (index, fraction) per axis."""
    value = 0.0
    for corner in range(2 ** len(positions)):
        weight = 1.0
        index = []
        for axis, (first, fraction) in enumerate(positions):
            upper = (corner >> axis) & 1
            if upper and fraction == 0.0:
                weight = 0.0
                break
            weight *= fraction if upper else 1.0 - fraction
            index.append(min(first + upper, grid.shape[axis] - 1))
        if weight:
            value += weight * grid[tuple(index)]
    return float(value)


# MOS TABLES

class MosTable:
    """One device type at one corner: quantities per um of width against L, VSB, VDS and VGS.

    Voltages are magnitudes, so a PMOS is looked up with positive VGS, VDS and VSB.
    """

    def __init__(self, path, corner=None):
        self.meta, arrays = _read(path, "mos", corner)
        self.path = Path(path)
        self.device = self.meta.get("device")
        self.lengths = _axis(arrays, "l_um", path)
        self.axes = {name: _axis(arrays, name, path) for name in MOS_AXES}
        shape = (len(self.lengths),) + tuple(len(self.axes[name]) for name in MOS_AXES)
        self.grids = _grid(arrays, MOS_QUANTITIES, shape, path)

    def _length(self, l_um):
        matches = np.flatnonzero(np.abs(self.lengths - l_um) < LENGTH_MATCH_UM)
        if not len(matches):
            grid = ", ".join(f"{value:g}" for value in self.lengths)
            raise LutError(f"{self.path}: length {l_um:g} um is not in the table ({grid} um)")
        return int(matches[0])

    def at(self, quantity, l_um, vgs, vds, vsb=0.0):
        if quantity not in self.grids:
            raise LutError(f"{self.path}: no quantity {quantity!r}; the table has {', '.join(self.grids)}")
        length = self._length(l_um)
        positions = [_position(self.axes[name], value, name.upper(), "V")
                     for name, value in zip(MOS_AXES, (vsb, vds, vgs))]
        return _multilinear(self.grids[quantity][length], positions)

    def gm_id(self, l_um, vgs, vds, vsb=0.0):
        current = self.at("ids", l_um, vgs, vds, vsb)
        if current <= 0:
            raise LutError(f"{self.path}: no drain current at VGS {vgs:g} V, VDS {vds:g} V, so no gm/ID")
        return self.at("gm", l_um, vgs, vds, vsb) / current


# DELAY TABLE

def stage_key(devices):
    """Sizes of the six stage devices, as the table stores them."""
    try:
        return {name: [float(devices[name].w), float(devices[name].l), int(devices[name].ng)]
                for name in STAGE_DEVICES}
    except (KeyError, AttributeError) as error:
        raise LutError(f"a stage needs devices {', '.join(STAGE_DEVICES)} with w, l and ng ({error})") from None


class _StageTable:
    """Meta record of a table of stage geometries: their order and their sizes."""

    def _geometries(self, path):
        geometries = self.meta.get("geometries")
        if not isinstance(geometries, dict) or not geometries:
            raise LutError(f"{path}: no geometries in the meta record")
        names = self.meta.get("order", [])
        if not isinstance(names, list) or sorted(names) != sorted(geometries):
            raise LutError(f"{path}: geometry order {names} does not list {sorted(geometries)}")
        self.names = list(names)
        self.geometries = geometries

    def _index(self, geometry):
        if geometry not in self.geometries:
            raise LutError(f"{self.path}: geometry {geometry!r} is not in the table ({', '.join(self.names)})")
        return self.names.index(geometry)

    def find(self, devices):
        key = stage_key(devices)
        for name in self.names:
            stored = self.geometries[name]
            if all(np.allclose(stored[device], key[device], rtol=0, atol=1e-9) for device in STAGE_DEVICES):
                return name
        raise LutError(f"{self.path}: the stage geometry is not in the table ({', '.join(self.names)})")


class DelayTable(_StageTable):
    """Rise and fall delay, supply charge and source-node voltages of a stage in a running
    ring of three, whose starving devices are forced as diodes.

    The current axis is the starving current and the capacitance axis the load added on
    every ring node beyond the stage devices, so a caller passes wiring only.
    """

    def __init__(self, path, corner=None):
        self.meta, arrays = _read(path, "delay", corner)
        self.path = Path(path)
        self._geometries(path)
        self.currents = _axis(arrays, "current_a", path)
        self.caps = _axis(arrays, "cap_f", path)
        if self.currents[0] <= 0:
            raise LutError(f"{path}: current axis must be positive")
        shape = (len(self.names), len(self.currents), len(self.caps))
        self.grids = _grid(arrays, DELAY_QUANTITIES, shape, path)
        if np.any(self.grids["t_rise"] <= 0) or np.any(self.grids["t_fall"] <= 0):
            raise LutError(f"{path}: delays must be positive")

    def at(self, geometry, current_a, cap_f):
        index = self._index(geometry)
        positions = [_position(self.currents, current_a, "starving current", "A", np.log),
                     _position(self.caps, cap_f, "added capacitance", "F")]
        t_rise = _delay(self.grids["t_rise"][index], positions)
        t_fall = _delay(self.grids["t_fall"][index], positions)
        return Delay(t_rise, t_fall, *(_multilinear(self.grids[name][index], positions)
                                       for name in ("q_rise", "q_fall", "v_ps", "v_ns")))

    def frequency(self, geometry, stages, current_a, cap_f):
        delay = self.at(geometry, current_a, cap_f)
        return 1.0 / (stages * (delay.t_rise + delay.t_fall))


# START TABLE

def chain_gain(y11, y12, y21, y22):
    """v(out) / v(in) of a stage inside an endless chain of its own kind, from its two-port admittances.

    At a node between two stages y21 x[k-1] + (y11 + y22) x[k] + y12 x[k+1] = 0, so the gain H
    solves y12 H^2 + (y11 + y22) H + y21 = 0. The root kept is the one that becomes
    -y21 / (y11 + y22) as y12 goes to zero.
    """
    y11, y12, y21, y22 = (np.asarray(value, dtype=complex) for value in (y11, y12, y21, y22))
    a, b, c = y21, y11 + y22, y12
    if np.any(b == 0):
        raise LutError("the stage has no admittance at its output or input, so it has no chain gain")
    discriminant = 1 - 4 * a * c / b ** 2
    if np.any(discriminant.real <= 0):
        raise LutError("the feedback through the stage is so strong that its chain gain has no unique root")
    return -2 * a / (b * (1 + np.sqrt(discriminant)))


def ring_return(y11, y12, y21, y22, stages):
    """T of a ring of identical stages broken at the input of stage 0, as Tian's probe gives it.

    Node k is the input of stage k and the output of stage k - 1; node 0 keeps the output of
    the last stage (the return side) and node `stages` takes the input of stage 0.
    """
    ports = np.broadcast_arrays(*(np.asarray(value, dtype=complex) for value in (y11, y12, y21, y22)))
    count = len(ports[0])
    size = stages + 2
    x, y = stages, 0
    matrix = np.zeros((count, size, size), dtype=complex)
    for k in range(stages):
        gate = x if k == 0 else k
        out = (k + 1) % stages
        matrix[:, gate, gate] += ports[0]
        matrix[:, gate, out] += ports[1]
        matrix[:, out, gate] += ports[2]
        matrix[:, out, out] += ports[3]

    # branch current j flows from y to x through the probe's source; v(x) - v(y) = V
    matrix[:, x, -1] -= 1
    matrix[:, y, -1] += 1
    matrix[:, -1, x] = 1
    matrix[:, -1, y] = -1
    drive = np.zeros((count, size, 2), dtype=complex)
    drive[:, -1, 0] = 1
    drive[:, x, 1] = 1
    try:
        solved = np.linalg.solve(matrix, drive)
    except np.linalg.LinAlgError:
        raise LutError("the ring's nodal matrix is singular at some frequency") from None
    return start.tian_return(solved[:, x, 0], solved[:, -1, 0], solved[:, x, 1], solved[:, -1, 1])


class StartTable(_StageTable):
    """Small-signal two-port admittances of one stage at the DC point of a ring of its kind.

    Port 1 is the stage input (the gates of MP and MN), port 2 its output with the tap
    inverter on it. VBP, VBN and the supplies are AC ground. The axes are the starving
    current and the frequency. The verdict works from the ring's own return ratio. It equals
    -H**stages only where the stage has no gate-drain feedback (y12 = 0).
    """

    def __init__(self, path, corner=None):
        self.meta, arrays = _read(path, "start", corner)
        self.path = Path(path)
        self._geometries(path)
        self.currents = _axis(arrays, "current_a", path)
        self.frequencies = _axis(arrays, "frequency_hz", path)
        if self.currents[0] <= 0:
            raise LutError(f"{path}: current axis must be positive")
        if self.frequencies[0] <= 0 or len(self.frequencies) < 3:
            raise LutError(f"{path}: frequency axis must be positive and hold three frequencies or more")
        shape = (len(self.names), len(self.currents), len(self.frequencies))
        grids = _grid(arrays, START_QUANTITIES, shape, path)
        self.grids = {port: grids[f"{port}_re"] + 1j * grids[f"{port}_im"] for port in PORTS}

    def admittances(self, geometry, current_a):
        """y11, y12, y21 and y22 against frequency, linear in log current between grid points."""
        index = self._index(geometry)
        start_index, fraction = _position(self.currents, current_a, "starving current", "A", np.log)
        result = []
        for port in PORTS:
            grid = self.grids[port][index]
            if fraction == 0.0:
                result.append(grid[start_index].copy())
            elif fraction == 1.0:
                result.append(grid[start_index + 1].copy())
            else:
                result.append((1 - fraction) * grid[start_index] + fraction * grid[start_index + 1])
        return result

    def response(self, geometry, current_a):
        """Frequency and H = v(out) / v(in) of one stage inside a chain of its own kind."""
        ports = self.admittances(geometry, current_a)
        try:
            return self.frequencies.copy(), chain_gain(*ports)
        except LutError as error:
            raise LutError(f"{self.path}: {geometry} at {current_a * 1e6:g} uA: {error}") from None

    def loop_gain(self, geometry, stages, current_a):
        """Frequency and T of a ring of `stages` stages broken at the gates of stage 0."""
        if isinstance(stages, bool) or not isinstance(stages, int) or stages < 3 or stages % 2 == 0:
            raise LutError(f"a ring needs an odd count of 3 stages or more, not {stages!r}")
        ports = self.admittances(geometry, current_a)
        try:
            return self.frequencies.copy(), ring_return(*ports, stages)
        except (LutError, start.StartError) as error:
            raise LutError(f"{self.path}: {geometry} at {current_a * 1e6:g} uA: {error}") from None

    def verdict(self, geometry, stages, current_a):
        """Whether a ring of `stages` stages of this geometry can rest at its DC point (abode.start.verdict)."""
        frequency, gain = self.loop_gain(geometry, stages, current_a)
        try:
            return start.verdict(frequency, gain)
        except start.StartError as error:
            raise LutError(f"{self.path}: {geometry}, {stages} stages at {current_a * 1e6:g} uA: {error}") from None


# RESISTOR

def read_rppd(path, corner=None):
    path = Path(path)
    if not path.is_file():
        raise LutError(f"no rppd table {path}; run abode lut")
    try:
        record = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise LutError(f"{path}: not a readable rppd record ({error})") from None
    if not isinstance(record, dict) or record.get("kit") != KIT:
        raise LutError(f"{path}: built for kit {record.get('kit') if isinstance(record, dict) else None!r}, "
                       f"not {KIT}")
    if corner is not None and record.get("corner") != corner:
        raise LutError(f"{path}: a record of corner {record.get('corner')!r}, not {corner}")
    try:
        model = Rppd(**record["model"])
        temp = record["temp"]
    except (KeyError, TypeError) as error:
        raise LutError(f"{path}: incomplete rppd record ({error})") from None
    values = {name: value for name, value in vars(model).items() if name != "corner"}
    values["temp"] = temp
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise LutError(f"{path}: rppd {name} is {value!r}, not a number")
    return model, float(temp)


# ONE CORNER

@dataclass
class Corner:
    name: str
    nmos: MosTable
    pmos: MosTable
    delay: DelayTable
    start: StartTable
    rppd: Rppd
    temp: float
    delay_layout: DelayTable = None  # the same rings with the kit's post-layout devices, where tabled

    def resistance(self, w_um, l_um, bends):
        return self.rppd.resistance(w_um, l_um, bends, self.temp)


def open_corner(name, root="build/lut"):
    folder = Path(root) / name
    if not folder.is_dir():
        raise LutError(f"no tables for corner {name!r} in {root}; run abode lut")
    model, temp = read_rppd(folder / "rppd.json", name)
    layout = folder / "delay_layout.npz"
    return Corner(name, MosTable(folder / "nmos.npz", name), MosTable(folder / "pmos.npz", name),
                  DelayTable(folder / "delay.npz", name), StartTable(folder / "start.npz", name), model, temp,
                  DelayTable(layout, name) if layout.exists() else None)


# SLICES

def select(axis, wanted, name, scale=1.0):
    """Indices of axis picked by 'a,b,c' (exact values) or 'a:b' (every value between), in scaled units."""
    if wanted is None:
        return list(range(len(axis)))
    try:
        if ":" in wanted:
            low, high = (float(part) * scale for part in wanted.split(":"))
            slack = 1e-9 * scale
            picked = list(np.flatnonzero((axis >= low - slack) & (axis <= high + slack)))
        else:
            picked = []
            for part in wanted.split(","):
                value = float(part) * scale
                matches = np.flatnonzero(np.abs(axis - value) <= 1e-6 * max(abs(value), scale * 1e-3))
                if not len(matches):
                    raise LutError(f"{name} {part} is not on the table's axis")
                picked.append(int(matches[0]))
    except ValueError:
        raise LutError(f"{name} {wanted!r} is not a list a,b,c or a range a:b") from None
    if not picked:
        raise LutError(f"{name} {wanted!r} picks nothing from the table")
    return [int(index) for index in picked]


def _pick_geometries(table, picks, source):
    names = picks.get("geometry", ",".join(table.names)).split(",")
    for name in names:
        if name not in table.geometries:
            raise LutError(f"geometry {name!r} is not in {source}")
    return names


def slice_table(source, target, command, picks):
    """A small copy of a table on a subset of its axes, for unit tests."""
    source = Path(source)
    try:
        with np.load(source, allow_pickle=False) as data:
            kind = json.loads(str(data["meta"])).get("kind")
    except (OSError, KeyError, ValueError, zipfile.BadZipFile, json.JSONDecodeError) as error:
        raise LutError(f"{source}: not a readable table ({error})") from None
    if kind == "mos":
        table = MosTable(source)
        keep = [select(table.lengths, picks.get("l"), "L")]
        keep += [select(table.axes[name], picks.get(name), name.upper()) for name in MOS_AXES]
        result = {"l_um": table.lengths[keep[0]]}
        result.update({name: table.axes[name][index] for name, index in zip(MOS_AXES, keep[1:])})
        quantities = MOS_QUANTITIES
        meta = dict(table.meta)
    elif kind == "delay":
        table = DelayTable(source)
        names = _pick_geometries(table, picks, source)
        keep = [[table.names.index(name) for name in names],
                select(table.currents, picks.get("current_ua"), "current", 1e-6),
                select(table.caps, picks.get("cap_ff"), "capacitance", 1e-15)]
        result = {"current_a": table.currents[keep[1]], "cap_f": table.caps[keep[2]]}
        quantities = DELAY_QUANTITIES
        meta = dict(table.meta, order=names, geometries={name: table.geometries[name] for name in names})
    elif kind == "start":
        table = StartTable(source)
        names = _pick_geometries(table, picks, source)
        keep = [[table.names.index(name) for name in names],
                select(table.currents, picks.get("current_ua"), "current", 1e-6),
                list(range(len(table.frequencies)))]
        result = {"current_a": table.currents[keep[1]], "frequency_hz": table.frequencies}
        for port in PORTS:
            grid = table.grids[port][np.ix_(*keep)]
            result[f"{port}_re"], result[f"{port}_im"] = grid.real, grid.imag
        quantities = ()
        meta = dict(table.meta, order=names, geometries={name: table.geometries[name] for name in names})
    else:
        raise LutError(f"{source}: kind {kind!r} has no slices")
    for quantity in quantities:
        result[quantity] = table.grids[quantity][np.ix_(*keep)]
    for key in ("kit", "format"):
        meta.pop(key, None)
    meta.update(generator=command, sliced_from=source.as_posix())
    return write_table(target, meta, result)
