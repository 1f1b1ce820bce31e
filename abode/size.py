import math
import sys
import tempfile
import time as clock
from dataclasses import dataclass, field, replace
from pathlib import Path


from abode import design as design_file
from abode import kit, lut, predict
from abode.design import Device

FEASIBLE = 0
BAD_SPEC = 2
INFEASIBLE = 3
PASSED_THROUGH = 4  # written with every size from the spec, nothing predicted
STAGE_DEVICES = ("mps", "mp", "mn", "mns", "mtp", "mtn")
MIRRORS = {"mpv": "mps", "mpm": "mps", "mnd": "mns"}
SLOW_CORNER_VDD = 1.1  # the saturation margins are held at the 1.08 V corners
FLOOR_FRACTION = 0.75  # tune stop times from this fraction of the slowest predicted corner
PROGRESS_EVERY = 500
SPEC_KEYS = {"name", "kit", "topology", "stages", "f_ref_ghz", "i_core_ma", "limits", "tables", "corners",
             "target", "search", "fixed", "bench", "notes"}
TARGET_KEYS = {"f_low_ghz", "f_high_ghz", "lin_err_pct", "f_low_margin_pct", "f_high_margin_pct", "lin_margin_pct",
               "i_core_margin_pct", "wiring_ff", "sat_margin_v", "start_gain_db", "vbp_min_v"}
SEARCH_KEYS = {"geometries", "mirror_ratio", "rdeg_w_um", "rdeg_l_um", "vc_lo", "vc_hi"}
FIXED = ("mbp", "mbn", "mpb", "rb", "mpt", "mi", "ml", "mon", "mop")
DEVICE_KEYS = {"nmos": {"kind", "w", "l", "ng"}, "pmos": {"kind", "w", "l", "ng"}, "cmim": {"kind", "w", "l"},
               "rppd": {"kind", "w", "l", "b"}}
RAIL_SPEC_KEYS = {"name", "kit", "topology", "stages", "f_ref_ghz", "rail", "control", "bench", "fixed", "notes"}
# Sections of a shared-rail design file, with every device that any set of rail options can hold
RAIL_SECTIONS = (
    ("stage", "RING STAGE, per stage", ("mp", "mn", "mtp", "mtn")),
    ("feed", "RAIL FEED, per stage", ("mpr", "mprb", "msw", "mnr")),
    ("restorer", "LEVEL RESTORER, per stage", ("cc", "mip", "min", "mfp", "mfn")),
    ("output", "OUTPUT", ("mdp", "mdn", "mbp", "mbn", "mxp", "mxn", "mlp", "mln", "mrp", "mrn", "mrt", "mrs")),
    ("band", "BAND SELECT", ("msp", "msn", "mgp", "mgn", "mgu")),
    ("vtoi", "V-TO-I", ("mpv", "rdeg", "mpm", "mnd")),
    ("ota", "OTA", ("mpb", "rb", "mpt", "mi", "ml", "mon", "mop")),
)
RAIL_NOTES = {"design", "rail", "control", "tune", "start", "step"} | {key for key, _, _ in RAIL_SECTIONS}


class SpecError(Exception):
    pass


@dataclass(frozen=True)
class Spec:
    path: Path
    name: str
    topology: str
    stages: int
    f_ref_ghz: float
    i_core_ma: float
    limits: str
    tables: str
    corners: tuple
    target: dict
    search: dict
    fixed: dict
    bench: dict
    notes: dict


@dataclass(frozen=True)
class RailSpec:
    path: Path
    name: str
    topology: str
    stages: int
    f_ref_ghz: float
    rail: dict  # the [rail] table as the spec gives it
    vc_lo: float
    vc_hi: float
    bench: dict
    fixed: dict
    notes: dict


@dataclass(frozen=True)
class Candidate:
    geometry: str
    mirror_ratio: float
    rdeg_l_um: float
    vc_lo: float
    vc_hi: float
    devices: dict = field(compare=False, repr=False)


@dataclass
class Result:
    candidate: Candidate
    curves: dict = field(default_factory=dict)  # corner -> predict.Curve
    rows: list = field(default_factory=list)  # (row, corner, value, target, shortfall_pct) of the binding rows
    tests: list = field(default_factory=list)  # (test, corner, value, target, passed)
    area_um2: float = 0.0
    current_ma: float = 0.0  # largest predicted core current at f_ref over the corners
    fault: str = None  # why the candidate could not be predicted
    window: tuple = None  # predict.window of the candidate

    def failing_rows(self):
        return sorted({row for row, _, _, _, shortfall in self.rows if shortfall > 0})

    def failing_tests(self):
        return sorted({test for test, _, _, _, passed in self.tests if not passed})

    def worst_shortfall(self):
        return max((shortfall for *_, shortfall in self.rows), default=math.inf)

    def starts(self):
        return all(passed for test, _, _, _, passed in self.tests if test == "start")


# SPEC

def _number(table, key, where, positive=True, kind=float):
    try:
        return design_file.number(table, key, where, kind, positive)
    except design_file.DesignError as error:
        raise SpecError(str(error)) from None


def _numbers(table, key, where):
    values = table.get(key)
    if not isinstance(values, list) or not values:
        raise SpecError(f"{where}: {key} must be a list of numbers")
    return tuple(_number({key: value}, key, where) for value in values)


def _steps(table, where):
    if not isinstance(table, dict) or set(table) != {"start", "stop", "step"}:
        raise SpecError(f"{where} must be {{start, stop, step}}")
    start, stop, step = (_number(table, key, where) for key in ("start", "stop", "step"))
    count = (stop - start) / step
    if stop < start or abs(count - round(count)) > 1e-6:
        raise SpecError(f"{where}: stop must lie a whole number of steps above start")
    return tuple(round(start + step * k, 6) for k in range(int(round(count)) + 1))


def _unknown(table, known, where):
    extra = sorted(set(table) - set(known))
    if extra:
        raise SpecError(f"{where}: unknown keys {extra}")


def _device(name, table, where, kinds=design_file.DEVICES):
    """A fixed part; a key that the design file has no place for is refused, so that no value is dropped."""
    if not isinstance(table, dict):
        raise SpecError(f"{where}: [fixed.{name}] is not a table")
    try:
        device = design_file.device_from(name, table, f"{where} [fixed]", kinds)
    except design_file.DesignError as error:
        raise SpecError(str(error)) from None
    _unknown(table, DEVICE_KEYS[device.kind], f"{where} [fixed.{name}]")
    return device


def read_spec(path):
    path = Path(path)
    data = kit.read_toml(path, "sizing spec", SpecError)
    where = str(path)
    if data.get("kit") != kit.KIT:
        raise SpecError(f"{where}: kit {data.get('kit')!r} is not on this machine; only {kit.KIT} is")
    name = data.get("name")
    if not isinstance(name, str) or not name.isidentifier():
        raise SpecError(f"{where}: name must be a plain identifier, not {name!r}")
    topology = data.get("topology")
    if topology not in ("starved", "rail"):
        raise SpecError(f"{where}: topology {topology!r} is not built; only 'starved' and 'rail' are")
    stages = _number(data, "stages", where, kind=int)
    if stages < 3 or stages % 2 == 0:
        raise SpecError(f"{where}: stages must be odd and at least 3, not {stages}")
    bench = data.get("bench", {})
    notes = data.get("notes", {})
    if not isinstance(bench, dict) or not all(isinstance(v, dict) for v in bench.values()):
        raise SpecError(f"{where}: [bench.NAME] must be tables")
    if not isinstance(notes, dict) or not all(isinstance(v, str) for v in notes.values()):
        raise SpecError(f"{where}: [notes] must hold strings")
    if topology == "rail":
        return read_rail_spec(path, data, name, stages, bench, notes)
    _unknown(data, SPEC_KEYS, where)
    limits = data.get("limits")
    tables = data.get("tables")
    if not isinstance(limits, str) or not isinstance(tables, str):
        raise SpecError(f"{where}: limits and tables must be paths")
    try:
        known = {corner.name for corner in kit.corners(limits)}
    except kit.KitError as error:
        raise SpecError(f"{where}: {error}") from None
    corners = data.get("corners")
    if not isinstance(corners, list) or not corners or not all(isinstance(c, str) for c in corners):
        raise SpecError(f"{where}: corners must be a list of corner names")
    unknown = sorted(set(corners) - known)
    if unknown:
        raise SpecError(f"{where}: corners {unknown} are not in {limits}")

    target = data.get("target")
    if not isinstance(target, dict):
        raise SpecError(f"{where}: no [target] table")
    _unknown(target, TARGET_KEYS, f"{where} [target]")
    target = {key: _number(target, key, f"{where} [target]", positive=key not in
                           ("f_low_margin_pct", "f_high_margin_pct", "lin_margin_pct", "i_core_margin_pct",
                            "wiring_ff", "sat_margin_v", "start_gain_db"))
              for key in sorted(TARGET_KEYS)}

    search = data.get("search")
    if not isinstance(search, dict):
        raise SpecError(f"{where}: no [search] table")
    _unknown(search, SEARCH_KEYS, f"{where} [search]")
    geometries = search.get("geometries")
    if not isinstance(geometries, list) or not geometries or not all(isinstance(g, str) for g in geometries):
        raise SpecError(f"{where} [search]: geometries must be a list of table geometry names")
    search = {"geometries": tuple(geometries),
              "mirror_ratio": _numbers(search, "mirror_ratio", f"{where} [search]"),
              "rdeg_w_um": _number(search, "rdeg_w_um", f"{where} [search]"),
              "rdeg_l_um": _steps(search.get("rdeg_l_um"), f"{where} [search] rdeg_l_um"),
              "vc_lo": _numbers(search, "vc_lo", f"{where} [search]"),
              "vc_hi": _numbers(search, "vc_hi", f"{where} [search]")}

    fixed = data.get("fixed")
    if not isinstance(fixed, dict) or sorted(fixed) != sorted(FIXED):
        raise SpecError(f"{where}: [fixed] must give exactly {', '.join(FIXED)}")
    devices = {device: _device(device, table, where) for device, table in fixed.items()}

    return Spec(path, name, "starved", stages, _number(data, "f_ref_ghz", where), _number(data, "i_core_ma", where),
                limits, tables, tuple(corners), target, search, devices, bench, notes)


def read_rail_spec(path, data, name, stages, bench, notes):
    """A shared-rail spec, whose every device is a fixed part."""
    where = str(path)
    _unknown(data, RAIL_SPEC_KEYS, where)
    try:
        options = design_file.rail_options(data, where)
    except design_file.DesignError as error:
        raise SpecError(str(error)) from None
    control = data.get("control")
    if not isinstance(control, dict):
        raise SpecError(f"{where}: no [control] table")
    _unknown(control, {"vc_lo", "vc_hi"}, f"{where} [control]")
    vc_lo = _number(control, "vc_lo", f"{where} [control]")
    vc_hi = _number(control, "vc_hi", f"{where} [control]")
    if not design_file.control_range_ok(vc_lo, vc_hi):
        raise SpecError(f"{where}: control range {vc_lo} to {vc_hi} V does not keep the bounds of the control range")

    kinds = design_file.rail_devices(options)
    fixed = data.get("fixed")
    if not isinstance(fixed, dict):
        raise SpecError(f"{where}: no [fixed.NAME] tables")
    unknown, missing = sorted(set(fixed) - set(kinds)), sorted(set(kinds) - set(fixed))
    if unknown or missing:
        raise SpecError(f"{where}: [fixed] must give every device of this rail, devices unknown {unknown}, "
                        f"missing {missing}")
    devices = {device: _device(device, table, where, kinds) for device, table in fixed.items()}
    _unknown(notes, RAIL_NOTES | set(bench), f"{where} [notes]")
    empty = sorted(key for key, _, names in RAIL_SECTIONS if key in notes and not set(names) & set(devices))
    if empty:
        raise SpecError(f"{where} [notes]: {empty} belong to sections that this rail has no device in")
    return RailSpec(path, name, "rail", stages, _number(data, "f_ref_ghz", where), dict(data["rail"]), vc_lo, vc_hi,
                    bench, devices, notes)


def open_models(spec):
    """One prediction model per corner; a corner without tables is an error of the spec."""
    corners = {corner.name: corner for corner in kit.corners(spec.limits)}
    models = {}
    for name in spec.corners:
        try:
            tables = lut.open_corner(name, spec.tables)
        except lut.LutError as error:
            raise SpecError(f"corner {name}: {error}") from None
        try:
            models[name] = predict.Model(tables, corners[name].vdd, spec.target["wiring_ff"] * 1e-15)
        except predict.PredictError as error:
            raise SpecError(f"corner {name}: {error}") from None
    missing = [g for g in spec.search["geometries"] if g not in next(iter(models.values())).tables.delay.geometries]
    if missing:
        raise SpecError(f"geometries {missing} are not in the delay table of {spec.tables}")
    return models


# CANDIDATES

def mirror(device, ratio):
    """The mirror of a starving device at a width ratio, on a 0.01 um grid, with its length and fingers."""
    return replace(device, w=round(device.w / ratio, 2))


def candidates(spec, geometry_sizes):
    """Every candidate of the search grid whose control range keeps the design's bounds."""
    search = spec.search
    for geometry in search["geometries"]:
        stage = {name: Device(name, design_file.DEVICES[name], *geometry_sizes[geometry][name])
                 for name in STAGE_DEVICES}
        for ratio in search["mirror_ratio"]:
            mirrors = {name: replace(mirror(stage[source], ratio), name=name, kind=design_file.DEVICES[name])
                       for name, source in MIRRORS.items()}
            for length in search["rdeg_l_um"]:
                rdeg = Device("rdeg", "rppd", search["rdeg_w_um"], length)
                for vc_lo in search["vc_lo"]:
                    for vc_hi in search["vc_hi"]:
                        if not design_file.control_range_ok(vc_lo, vc_hi):
                            continue
                        devices = {**stage, **mirrors, "rdeg": rdeg, **spec.fixed}
                        yield Candidate(geometry, ratio, length, vc_lo, vc_hi, devices)


def control_points(vc_lo, vc_hi, count):
    return [round(vc_lo + (vc_hi - vc_lo) * k / (count - 1), 6) for k in range(count)]


def area_um2(devices, stages):
    """Drawn gate and resistor area, stage devices counted once per stage: a measure to rank by, not the layout."""
    total = 0.0
    for name, device in devices.items():
        area = device.w * device.l * (device.b + 1 if device.kind == "rppd" else 1)
        total += area * (stages if name in STAGE_DEVICES else 1)
    return total


# EVALUATION

def targets(spec, margins=True):
    """Binding targets, tightened by the spec's margins or at the limits."""
    t = spec.target
    scale = (lambda pct: pct / 100) if margins else (lambda pct: 0.0)
    return {"tuning_low": t["f_low_ghz"] * (1 - scale(t["f_low_margin_pct"])),
            "tuning_high": t["f_high_ghz"] * (1 + scale(t["f_high_margin_pct"])),
            "linearity": t["lin_err_pct"] - (t["lin_margin_pct"] if margins else 0.0),
            "core_current": spec.i_core_ma * (1 - scale(t["i_core_margin_pct"]))}


def shortfall_pct(row, value, target, reach=None):
    """How far a predicted figure misses its target, in % of the target; negative where it is met.

    A curve that never reaches f_ref has no current figure. Its shortfall is then how far
    the curve stops short of f_ref, reach, in % of f_ref, so that a nearer miss ranks first.
    A figure missing for any other reason is a full miss.
    """
    if value is None:
        return reach if reach is not None and reach > 0 else 100.0
    if row == "tuning_high":
        return 100 * (target - value) / target
    return 100 * (value - target) / target


ROW_FIGURES = {"tuning_low": "f_low_ghz", "tuning_high": "f_high_ghz", "linearity": "lin_err_pct",
               "core_current": "i_core_ma"}


def evaluate(spec, models, candidate, margins=True):
    """Predict a candidate at every corner and judge it against the targets."""
    result = Result(candidate, area_um2=area_um2(candidate.devices, spec.stages))
    vcs = control_points(candidate.vc_lo, candidate.vc_hi, spec.bench.get("tune", {}).get("points", 11))
    t = spec.target
    try:
        for name, model in models.items():
            found = predict.curve(model, candidate.devices, candidate.geometry, spec.stages, vcs, spec.f_ref_ghz * 1e9)
            result.curves[name] = found
            vbp = min(p.vbp_v for p in found.points)
            result.tests.append(("vbp_range", name, vbp, t["vbp_min_v"], vbp >= t["vbp_min_v"]))
            if model.vdd < SLOW_CORNER_VDD:
                for device in ("mpv", "mps", "mns"):
                    margin = getattr(found, f"{device}_margin_v")
                    result.tests.append((f"{device}_saturation", name, margin, t["sat_margin_v"],
                                         margin >= t["sat_margin_v"]))
            for index in (0, len(vcs) // 2, len(vcs) - 1):
                point = found.points[index]
                verdict = model.tables.start.verdict(candidate.geometry, spec.stages, predict.start_current(point))
                margin = -verdict.margin_db if verdict.rests else verdict.margin_db
                result.tests.append(("start", f"{name} {point.vc:g} V", margin, t["start_gain_db"],
                                     (not verdict.rests) and margin >= t["start_gain_db"]))
        result.window = predict.window(list(result.curves.values()), candidate.vc_lo, candidate.vc_hi)
    except (predict.PredictError, lut.LutError) as error:
        result.fault = str(error)
        return result
    currents = [found.rows["i_core_ma"] for found in result.curves.values()]
    result.current_ma = math.inf if None in currents else max(currents)
    return judge(spec, result, margins)


def judge(spec, result, margins=True):
    """The binding rows and the window test of a predicted candidate, against the targets with or without margins."""
    if result.fault is not None:
        return result
    goal = targets(spec, margins)
    rows = []
    f_ref = spec.f_ref_ghz
    for name, found in result.curves.items():
        low, high = found.rows["f_low_ghz"], found.rows["f_high_ghz"]
        reach = 100 * max(f_ref - high, low - f_ref) / f_ref
        for row, figure in ROW_FIGURES.items():
            value = found.rows[figure]
            rows.append((row, name, value, goal[row],
                         shortfall_pct(row, value, goal[row], reach if row == "core_current" else None)))
    (low, low_corner), (high, high_corner) = result.window
    tests = [test for test in result.tests if not test[0].startswith("window")]
    tests.append(("window_low", low_corner, low, goal["tuning_low"], low <= goal["tuning_low"]))
    tests.append(("window_high", high_corner, high, goal["tuning_high"], high >= goal["tuning_high"]))
    return replace(result, rows=rows, tests=tests)


def feasible(result):
    return result.fault is None and not result.failing_rows() and not result.failing_tests()


def rank_key(result):
    """Order of the infeasible: fewest binding rows missed, then the least worst shortfall, then the
    fewest design tests failed, then area and current."""
    return (len(result.failing_rows()), round(result.worst_shortfall(), 6), len(result.failing_tests()),
            round(result.area_um2, 6), round(result.current_ma, 9))


def pick_feasible(results):
    """The smallest area, then the lowest current, among candidates that meet everything."""
    found = [r for r in results if feasible(r)]
    return min(found, key=lambda r: (round(r.area_um2, 6), round(r.current_ma, 9)), default=None)


def pick_closest(results):
    """The closest candidate; one that fails the start test only where none passes it."""
    found = [r for r in results if r.fault is None]
    return min(found, key=lambda r: (not r.starts(), *rank_key(r)), default=None)


def choose(spec, results):
    """The chosen candidate, "feasible" or "infeasible", and whether the margins held.

    A feasible candidate with margins wins, then one at the limits, then the closest.
    """
    chosen = pick_feasible(results)
    if chosen is not None:
        return chosen, "feasible", True
    chosen = pick_feasible([judge(spec, r, margins=False) for r in results])
    if chosen is not None:
        return chosen, "feasible", False
    return pick_closest(results), "infeasible", True


# DESIGN FILE

def _value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        text = f"{value:.6g}"
        return text if any(c in text for c in ".en") else text + ".0"
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(_value(v) for v in value) + "]"
    raise TypeError(f"no TOML for {value!r}")


def _note(text):
    return "".join(f"# {line}".rstrip() + "\n" for line in text.strip("\n").splitlines())


def _device_block(device):
    lines = [f"[device.{device.name}]", f'kind = "{device.kind}"', f"w = {_value(float(device.w))}",
             f"l = {_value(float(device.l))}"]
    if device.kind in design_file.MOS_KINDS:
        lines.append(f"ng = {device.ng}")
    elif device.kind == "rppd":
        lines.append(f"b = {device.b}")
    return "\n".join(lines) + "\n"


def _round_down(value, step=0.05):
    return round(math.floor(value / step + 1e-9) * step, 2)


def floors(result):
    lows = [c.rows["f_low_ghz"] for c in result.curves.values()]
    highs = [c.rows["f_high_ghz"] for c in result.curves.values()]
    return [_round_down(FLOOR_FRACTION * min(lows)), _round_down(FLOOR_FRACTION * min(highs))]


def design_text(spec, result, status, count, margins):
    c = result.candidate
    notes = spec.notes
    out = [f"# written by abode size from {spec.path.as_posix()}; do not edit", "",
           f'name = "{spec.name}"', f'kit = "{kit.KIT}"', f'topology = "{spec.topology}"',
           f"stages = {spec.stages}", f"f_ref_ghz = {_value(spec.f_ref_ghz)}", "",
           "[control]", f"vc_lo = {_value(c.vc_lo)}", f"vc_hi = {_value(c.vc_hi)}", ""]
    tune = dict(spec.bench.get("tune", {}), f_floor_ghz=floors(result))
    out += [_note(notes["tune"]).rstrip("\n")] if "tune" in notes else []
    out += ["[bench.tune]"] + [f"{key} = {_value(value)}" for key, value in tune.items()] + [""]
    out.append(f"# RING STAGE, geometry {c.geometry} of the delay table")
    out += [_note(notes["stage"]).rstrip("\n")] if "stage" in notes else []
    out += [_device_block(c.devices[name]) for name in STAGE_DEVICES]
    out.append("# OUTPUT BUFFER")
    out += [_note(notes["buffer"]).rstrip("\n")] if "buffer" in notes else []
    out += [_device_block(c.devices[name]) for name in ("mbp", "mbn")]
    out.append(f"# V-TO-I, mirror ratio {c.mirror_ratio:g} and RDEG of {c.rdeg_l_um / c.devices['rdeg'].w:g} squares")
    out += [_note(notes["vtoi"]).rstrip("\n")] if "vtoi" in notes else []
    out += [_device_block(c.devices[name]) for name in ("mpv", "mpm", "mnd", "rdeg")]
    for bench in ("start", "step"):
        table = dict(spec.bench.get(bench, {}))
        if bench == "step":
            table = {"vc": round((c.vc_lo + c.vc_hi) / 2, 3), **table}
        out += [_note(notes[bench]).rstrip("\n")] if bench in notes else []
        out += [f"[bench.{bench}]"] + [f"{key} = {_value(value)}" for key, value in table.items()] + [""]
    out.append("# OTA")
    out += [_note(notes["ota"]).rstrip("\n")] if "ota" in notes else []
    out += [_device_block(c.devices[name]) for name in ("mpb", "rb", "mpt", "mi", "ml", "mon", "mop")]
    out += sizing_tables(result, status, count, margins)
    return "\n".join(out).rstrip("\n") + "\n"


def sizing_tables(result, status, count, margins):
    c = result.candidate
    out = ["# SIZING", "[sizing]", f'status = "{status}"', f"margins = {_value(margins)}",
           f"candidates = {count}", f'geometry = "{c.geometry}"', f"mirror_ratio = {_value(c.mirror_ratio)}",
           f"area_um2 = {_value(round(result.area_um2, 1))}", ""]
    for corner, found in result.curves.items():
        out.append(f"[sizing.predicted.{corner}]")
        for key in predict.ROWS:
            value = found.rows[key]
            if value is not None:
                out.append(f"{key} = {_value(round(float(value), 3))}")
        out.append("")
    for row, corner, value, target, shortfall in result.rows:
        if shortfall > 0:
            out += ["[[sizing.shortfall]]", f'row = "{row}"', f'corner = "{corner}"',
                    "predicted = nan" if value is None else f"predicted = {_value(round(float(value), 3))}",
                    f"target = {_value(round(target, 3))}", f"shortfall_pct = {_value(round(shortfall, 1))}", ""]
    for test, where, value, target, passed in result.tests:
        if not passed:
            out += ["[[sizing.failed]]", f'test = "{test}"', f'at = "{where}"',
                    f"value = {_value(round(float(value), 3))}", f"target = {_value(round(float(target), 3))}", ""]
    return out


def rail_text(spec):
    """The design file of a shared-rail spec, every size passed through."""
    notes = spec.notes

    def note(key):
        return [_note(notes[key]).rstrip("\n")] if key in notes else []

    out = [f"# written by abode size from {spec.path.as_posix()}; do not edit",
           "# Every size passed through from the spec, because the search does not cover the shared rail yet",
           "# (abode:rail:tool). Nothing in this file was predicted.", ""]
    if "design" in notes:
        out += note("design") + [""]
    out += [f'name = "{spec.name}"', f'kit = "{kit.KIT}"', f'topology = "{spec.topology}"',
            f"stages = {spec.stages}", f"f_ref_ghz = {_value(spec.f_ref_ghz)}", ""]
    out += note("rail") + ["[rail]"] + [f"{key} = {_value(value)}" for key, value in spec.rail.items()] + [""]
    out += note("control") + ["[control]", f"vc_lo = {_value(spec.vc_lo)}", f"vc_hi = {_value(spec.vc_hi)}", ""]
    for bench, table in spec.bench.items():
        out += note(bench) + [f"[bench.{bench}]"] + [f"{key} = {_value(value)}" for key, value in table.items()] + [""]
    for key, heading, names in RAIL_SECTIONS:
        present = [name for name in names if name in spec.fixed]
        if present:
            out += [f"# {heading}"] + note(key) + [_device_block(spec.fixed[name]) for name in present]
    out += ["# SIZING", "[sizing]", 'status = "passed_through"']
    return "\n".join(out).rstrip("\n") + "\n"


def checked_rail_text(spec):
    """The rail's design file, once it reads back as a design; a bench table the design refuses is an error of the spec."""
    try:
        text = rail_text(spec)
    except TypeError as error:
        raise SpecError(f"{spec.path} as a design: {error}") from None
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / f"{spec.name}.toml"
        path.write_text(text)
        try:
            design_file.load(path)
        except design_file.DesignError as error:
            raise SpecError(str(error).replace(str(path), f"{spec.path} as a design")) from None
    return text


# REPORT

def shortfall_lines(result):
    lines = [f"{'row':<14} {'at':<15} {'predicted':>10} {'target':>8} {'shortfall':>10}"]
    for row, corner, value, target, shortfall in result.rows:
        if shortfall > 0:
            shown = "none" if value is None else f"{value:.3f}"
            lines.append(f"{row:<14} {corner:<15} {shown:>10} {target:>8.3f} {shortfall:>9.1f}%")
    for test, where, value, target, passed in result.tests:
        if not passed:
            lines.append(f"{test:<14} {where:<15} {value:>10.3f} {target:>8.3f} {'failed':>10}")
    return lines


def summary_lines(result):
    c = result.candidate
    lines = [f"geometry {c.geometry}, mirror ratio {c.mirror_ratio:g}, RDEG {c.devices['rdeg'].w:g} by {c.rdeg_l_um:g} um, "
             f"control range {c.vc_lo:g} to {c.vc_hi:g} V, area measure {result.area_um2:.1f} um2"]
    lines.append(f"{'corner':<8} {'f_low':>7} {'f_high':>7} {'lin %':>6} {'I mA':>6}")
    for corner, found in result.curves.items():
        cells = [found.rows[key] for key in predict.ROWS]
        lines.append(f"{corner:<8} " + " ".join("   none" if v is None else f"{v:7.3f}" for v in cells))
    return lines


# COMMAND

def size(spec_path, out=None, stages=None, stream=None):
    """Size the ring; returns the exit status. Nothing is written unless a design is chosen."""
    stream = stream or sys.stdout
    started = clock.monotonic()
    try:
        spec = read_spec(spec_path)
        if isinstance(spec, RailSpec):
            if stages is not None:
                raise SpecError(f"{spec.path}: --stages does not apply to the shared rail, whose sizes pass through")
            return pass_through(spec, out, stream)
        if stages is not None:
            if stages < 3 or stages % 2 == 0:
                raise SpecError(f"--stages must be odd and at least 3, not {stages}")
            spec = replace(spec, stages=stages)
        models = open_models(spec)
    except SpecError as error:
        print(f"abode: {error}", file=sys.stderr)
        return BAD_SPEC
    sizes = next(iter(models.values())).tables.delay.geometries
    pool = list(candidates(spec, {name: {device: tuple(value) for device, value in sizes[name].items()}
                                  for name in spec.search["geometries"]}))
    if not pool:
        print(f"abode: {spec.path}: the search grid holds no candidate whose control range keeps the bounds",
              file=sys.stderr)
        return BAD_SPEC
    print(f"size: {len(pool)} candidates over {len(models)} corners", file=stream, flush=True)
    results = []
    for k, candidate in enumerate(pool, 1):
        results.append(evaluate(spec, models, candidate))
        if k % PROGRESS_EVERY == 0:
            print(f"size: {k} of {len(pool)} candidates predicted", file=stream, flush=True)
    faults = [r for r in results if r.fault]
    print(f"size: {len(pool)} candidates predicted in {clock.monotonic() - started:.1f} s, "
          f"{len(faults)} outside the tables", file=stream)

    chosen, status, margins = choose(spec, results)
    if not (status == "feasible" and margins):
        print("size: no candidate meets every row with margin; trying the limits", file=stream)
    if chosen is None:
        print("abode: no candidate can be predicted within the tables; nothing written", file=sys.stderr)
        return INFEASIBLE
    if status == "infeasible" and not chosen.starts():
        print("size: no candidate passes the start test at every corner and point", file=stream)
    for line in summary_lines(chosen):
        print(f"size: {line}", file=stream)
    if status == "infeasible":
        print("size: INFEASIBLE, the closest candidate misses:", file=stream)
        for line in shortfall_lines(chosen):
            print(f"size:   {line}", file=stream)
    target = Path(out or f"designs/{spec.name}.toml")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(design_text(spec, chosen, status, len(pool), margins))
    print(f"wrote {target}", file=stream)
    return FEASIBLE if status == "feasible" else INFEASIBLE


def pass_through(spec, out, stream):
    """Write the shared rail's design with the spec's sizes; returns PASSED_THROUGH, or raises SpecError."""
    text = checked_rail_text(spec)
    print(f"size: topology rail, {len(spec.fixed)} devices passed through from {spec.path}, "
          f"because the search does not cover the shared rail yet; nothing predicted", file=stream)
    target = Path(out or f"designs/{spec.name}.toml")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    print(f"wrote {target}", file=stream)
    return PASSED_THROUGH
