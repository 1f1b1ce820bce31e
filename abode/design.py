from dataclasses import dataclass, field
from pathlib import Path

from abode.kit import KIT, read_toml

MOS_KINDS = ("nmos", "pmos")
DEVICES = {
    "mps": "pmos", "mp": "pmos", "mn": "nmos", "mns": "nmos", "mtp": "pmos", "mtn": "nmos",
    "mbp": "pmos", "mbn": "nmos",
    "mpv": "pmos", "mpm": "pmos", "mnd": "nmos", "rdeg": "rppd",
    "mpb": "pmos", "rb": "rppd", "mpt": "pmos", "mi": "pmos", "ml": "nmos", "mon": "nmos", "mop": "pmos",
}
# The shared-rail ring: the PMOS sources of every stage on one rail VRING, fed from VBP
RAIL_BASE = {
    "mpr": "pmos", "mp": "pmos", "mn": "nmos", "mtp": "pmos", "mtn": "nmos", "mbp": "pmos", "mbn": "nmos",
    "mpv": "pmos", "rdeg": "rppd",
    "mpb": "pmos", "rb": "rppd", "mpt": "pmos", "mi": "pmos", "ml": "nmos", "mon": "nmos", "mop": "pmos",
}
RESTORER = {"cc": "cmim", "mfp": "pmos", "mfn": "nmos", "mip": "pmos", "min": "nmos"}
RAIL_GROUPS = {
    ("switch", "gate"): {"mprb": "pmos", "msp": "pmos", "msn": "nmos", "mgp": "pmos", "mgn": "nmos", "mgu": "pmos"},
    ("switch", "source"): {"mprb": "pmos", "msw": "pmos", "msp": "pmos", "msn": "nmos"},
    ("nmos", "rail"): {"mnr": "nmos", "mpm": "pmos", "mnd": "nmos"},
    ("output", "latch"): {"mxp": "pmos", "mxn": "nmos", "mlp": "pmos", "mln": "nmos"},
    ("output", "ac"): RESTORER,
    ("output", "ac_taps"): {**RESTORER, "mdp": "pmos", "mdn": "nmos"},
    ("output", "ac_nodes"): {**RESTORER, "mdp": "pmos", "mdn": "nmos"},
    ("output", "receiver"): {"mrp": "pmos", "mrn": "nmos", "mrt": "pmos", "mrs": "nmos"},
}
RAIL_OPTIONS = {"nmos": ("vss", "rail"), "well": ("vdd", "rail"), "taps": ("vddo", "rail"),
                "output": ("buffer", "latch", "ac", "ac_taps", "ac_nodes", "receiver"), "bands": (1, 2),
                "switch": ("none", "gate", "source"), "loads": ("tap0", "every"), "restorers": ("vddo", "vdd")}
RAIL_DEFAULTS = {"nmos": "vss", "well": "vdd", "taps": "vddo", "output": "buffer", "bands": 1, "switch": "none",
                 "loads": "tap0", "restorers": "vddo"}
TUNE_DEFAULTS = {"points": 11, "settle_ns": 15.0, "periods": 10, "step_ps": 5.0}
START_DEFAULTS = {"ramp_ns": 100.0, "window_lo_ns": 530.0, "window_ns": 150.0, "short_window_ns": 40.0, "step_ps": 10.0,
                  "periods": 10, "noise_ua": 0.1, "noise_step_ps": 50.0, "max_step_ps": 10.0}
STEP_DEFAULTS = {"vc": 0.27, "step_mv": 20.0, "settle_ns": 40.0, "window_ns": 40.0, "step_ps": 5.0}

# Control range bounds: a charge pump on the 1.08 V supply must drive VCTRL.
VC_MIN = 0.1
VC_MAX = 1.0
VC_SPAN_MIN = 0.3
VC_RATIO_MIN = 3.0


class DesignError(Exception):
    pass


def control_range_ok(vc_lo, vc_hi):
    """The bounds a charge pump on the 1.08 V supply sets on the control range."""
    return (VC_MIN <= vc_lo < vc_hi <= VC_MAX and vc_hi - vc_lo >= VC_SPAN_MIN - 1e-9
            and vc_hi >= VC_RATIO_MIN * vc_lo - 1e-9)


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    w: float
    l: float
    ng: int = 1
    b: int = 0


@dataclass(frozen=True)
class Tune:
    points: int
    settle_ns: float
    periods: int
    step_ps: float  # one step for every point, or a (VC_LO, VC_HI) pair per band
    f_floor_ghz: tuple  # (VC_LO, VC_HI) for every band, or one such pair per band
    bands: int = 1

    def floor(self, band=0):
        """The (VC_LO, VC_HI) frequency floors of one band, in GHz."""
        if isinstance(band, bool) or band not in range(self.bands):
            raise ValueError(f"no band {band!r} among {self.bands}")
        return self.f_floor_ghz[band] if isinstance(self.f_floor_ghz[0], tuple) else self.f_floor_ghz

    def steps(self, band=0):
        """The largest time step of each point of one band, in ps, linear in the point between the two ends."""
        self.floor(band)
        if not isinstance(self.step_ps, tuple):
            return [self.step_ps] * self.points
        low, high = self.step_ps[band]
        return [round(low + (high - low) * k / (self.points - 1), 1) for k in range(self.points)]


@dataclass(frozen=True)
class Start:
    ramp_ns: float
    window_lo_ns: float
    window_ns: float
    short_window_ns: float
    step_ps: float
    periods: int
    noise_ua: float
    noise_step_ps: float
    max_step_ps: float  # ngspice's largest step; above step_ps only while nothing but the noise moves


@dataclass(frozen=True)
class Step:
    vc: float
    step_mv: float
    settle_ns: float
    window_ns: float
    step_ps: float


@dataclass(frozen=True)
class Design:
    path: Path
    name: str
    kit: str
    topology: str
    stages: int
    f_ref_ghz: float
    vc_lo: float
    vc_hi: float
    tune: Tune
    start: Start
    step: Step
    devices: dict = field(default_factory=dict)
    rail: dict = None

    @property
    def bands(self):
        return self.rail["bands"] if self.rail else 1

    def control_points(self):
        count = self.tune.points
        return [round(self.vc_lo + (self.vc_hi - self.vc_lo) * k / (count - 1), 6) for k in range(count)]

    def probe_points(self):
        """VC_LO, mid-range and VC_HI, where the start and loop benches run."""
        return [self.vc_lo, round((self.vc_lo + self.vc_hi) / 2, 6), self.vc_hi]


def number(table, key, where, kind=float, positive=True):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or (kind is int and not isinstance(value, int)):
        raise DesignError(f"{where}: {key} must be a {'whole ' if kind is int else ''}number, not {value!r}")
    if positive and value <= 0:
        raise DesignError(f"{where}: {key} must be positive, not {value!r}")
    return kind(value)


def rail_devices(options):
    """The devices a shared-rail ring needs with these options."""
    devices = dict(RAIL_BASE)
    for (key, value), group in RAIL_GROUPS.items():
        if options[key] == value:
            devices.update(group)
    if options["output"] == "ac_nodes":
        del devices["mtp"], devices["mtn"]  # each ring node drives its own CC, with no tap inverter
    return devices


def rail_options(data, where):
    table = data.get("rail")
    if not isinstance(table, dict):
        raise DesignError(f"{where}: topology 'rail' needs a [rail] table")
    unknown = sorted(set(table) - set(RAIL_OPTIONS))
    if unknown:
        raise DesignError(f"{where} [rail]: unknown keys {unknown}")
    options = {**RAIL_DEFAULTS, **table}
    for key, allowed in RAIL_OPTIONS.items():
        if options[key] not in allowed or type(options[key]) is not type(allowed[0]):
            raise DesignError(f"{where} [rail]: {key} must be one of {', '.join(map(repr, allowed))}, not {options[key]!r}")
    if options["loads"] == "every" and options["output"] != "ac_nodes":
        raise DesignError(f"{where} [rail]: loads = 'every' belongs to output 'ac_nodes'")
    if options["restorers"] == "vdd" and options["output"] != "ac_nodes":
        raise DesignError(f"{where} [rail]: restorers = 'vdd' belongs to output 'ac_nodes'")
    if (options["bands"] == 2) != (options["switch"] != "none"):
        raise DesignError(f"{where} [rail]: two bands need a band switch (gate or source), one band none")
    return options


def device_from(name, table, where, kinds=DEVICES):
    if name not in kinds:
        raise DesignError(f"{where}: no device named {name!r}")
    if not isinstance(table, dict):
        raise DesignError(f"{where}: [device.{name}] is not a table")
    kind = table.get("kind")
    if kind != kinds[name]:
        raise DesignError(f"{where}: device {name} must be {kinds[name]}, not {kind!r}")
    w = number(table, "w", f"{where} device {name}")
    l = number(table, "l", f"{where} device {name}")
    if kind in MOS_KINDS:
        if l < 0.13:
            raise DesignError(f"{where}: device {name} has l {l} um, below the 0.13 um of sg13_lv_{kind}")
        return Device(name, kind, w, l, ng=number(table, "ng", f"{where} device {name}", int))
    if kind == "cmim":
        return Device(name, kind, w, l)
    bends = table.get("b", 0)
    if not isinstance(bends, int) or isinstance(bends, bool) or bends < 0:
        raise DesignError(f"{where}: device {name} b must be a whole number of bends, not {bends!r}")
    return Device(name, kind, w, l, b=bends)


def load(path):
    path = Path(path)
    data = read_toml(path, "design file", DesignError)

    where = str(path)
    kit = data.get("kit")
    if kit != KIT:
        raise DesignError(f"{where}: kit {kit!r} is not on this machine; only {KIT} is")
    name = data.get("name")
    if not isinstance(name, str) or not name.isidentifier():
        raise DesignError(f"{where}: name must be a plain identifier, not {name!r}")
    topology = data.get("topology")
    if topology not in ("starved", "rail"):
        raise DesignError(f"{where}: topology {topology!r} is not built; only 'starved' and 'rail' are")
    rail = rail_options(data, where) if topology == "rail" else None
    if rail is None and "rail" in data:
        raise DesignError(f"{where}: a [rail] table belongs to topology 'rail' only")
    kinds = rail_devices(rail) if rail else DEVICES
    stages = number(data, "stages", where, int)
    if stages < 3 or stages % 2 == 0:
        raise DesignError(f"{where}: stages must be odd and at least 3, not {stages}")
    f_ref = number(data, "f_ref_ghz", where)

    control = data.get("control")
    if not isinstance(control, dict):
        raise DesignError(f"{where}: no [control] table")
    vc_lo = number(control, "vc_lo", f"{where} [control]")
    vc_hi = number(control, "vc_hi", f"{where} [control]")
    if not (VC_MIN <= vc_lo < vc_hi <= VC_MAX):
        raise DesignError(f"{where}: control range {vc_lo} to {vc_hi} V is not inside {VC_MIN} to {VC_MAX} V")
    if not control_range_ok(vc_lo, vc_hi):
        raise DesignError(f"{where}: control range {vc_lo} to {vc_hi} V must be {VC_SPAN_MIN} V wide "
                          f"with VC_HI at least {VC_RATIO_MIN} times VC_LO")

    bench = data.get("bench", {}).get("tune", {})
    if not isinstance(bench, dict):
        raise DesignError(f"{where}: [bench.tune] is not a table")
    values = {**TUNE_DEFAULTS, **bench}
    bands = rail["bands"] if rail else 1
    tune = Tune(number(values, "points", f"{where} [bench.tune]", int),
                number(values, "settle_ns", f"{where} [bench.tune]"),
                number(values, "periods", f"{where} [bench.tune]", int),
                tune_steps(values.get("step_ps"), bands, f"{where} [bench.tune]"),
                floors(values.get("f_floor_ghz"), bands, f"{where} [bench.tune]"), bands)
    if tune.points < 3:
        raise DesignError(f"{where} [bench.tune]: points must be at least 3")
    start = _section(data, "start", START_DEFAULTS, where)
    start = Start(*(number(start, key, f"{where} [bench.start]", int if key == "periods" else float)
                    for key in START_DEFAULTS))
    if not start.step_ps <= start.max_step_ps <= start.noise_step_ps:
        raise DesignError(f"{where} [bench.start]: max_step_ps ({start.max_step_ps:g}) must lie from step_ps to "
                          f"noise_step_ps, so that every noise sample is taken")
    if start.short_window_ns >= min(start.window_ns, start.window_lo_ns):
        raise DesignError(f"{where} [bench.start]: short_window_ns ({start.short_window_ns:g}) must be shorter than "
                          f"window_ns and window_lo_ns")
    step = _section(data, "step", STEP_DEFAULTS, where)
    step = Step(*(number(step, key, f"{where} [bench.step]") for key in STEP_DEFAULTS))
    if not (vc_lo < step.vc < vc_hi):
        raise DesignError(f"{where} [bench.step]: vc {step.vc} V is not inside the control range")

    entries = data.get("device")
    if not isinstance(entries, dict):
        raise DesignError(f"{where}: no [device.NAME] tables")
    unknown = sorted(set(entries) - set(kinds))
    missing = sorted(set(kinds) - set(entries))
    if unknown or missing:
        raise DesignError(f"{where}: devices unknown {unknown}, missing {missing}")
    devices = {name: device_from(name, entries[name], where, kinds) for name in kinds}

    return Design(path, name, kit, topology, stages, f_ref, vc_lo, vc_hi, tune, start, step, devices, rail)


def _pair(value):
    return (isinstance(value, list) and len(value) == 2
            and all(isinstance(x, (int, float)) and not isinstance(x, bool) and x > 0 for x in value))


def floors(value, bands, where):
    """f_floor_ghz: one (VC_LO, VC_HI) pair, which serves every band, or with bands a list of one pair per band."""
    if _pair(value):
        return (float(value[0]), float(value[1]))
    if bands == 1:
        raise DesignError(f"{where}: f_floor_ghz must be two positive numbers (VC_LO and VC_HI ends)")
    if not (isinstance(value, list) and len(value) == bands and all(_pair(pair) for pair in value)):
        raise DesignError(f"{where}: f_floor_ghz must be two positive numbers (VC_LO and VC_HI ends), or a list "
                          f"of {bands} such pairs, one for each band")
    return tuple((float(low), float(high)) for low, high in value)


def tune_steps(value, bands, where):
    """step_ps: one positive number for every point, or with bands a list of one (VC_LO, VC_HI) pair per band."""
    if isinstance(value, (int, float)) and not isinstance(value, bool) and value > 0:
        return float(value)
    if bands == 1 or not (isinstance(value, list) and len(value) == bands and all(_pair(pair) for pair in value)):
        raise DesignError(f"{where}: step_ps must be a positive number" +
                          (f", or a list of {bands} (VC_LO, VC_HI) pairs, one for each band" if bands > 1 else ""))
    return tuple((float(low), float(high)) for low, high in value)


def _section(data, name, defaults, where):
    table = data.get("bench", {}).get(name, {})
    if not isinstance(table, dict):
        raise DesignError(f"{where}: [bench.{name}] is not a table")
    unknown = sorted(set(table) - set(defaults))
    if unknown:
        raise DesignError(f"{where} [bench.{name}]: unknown keys {unknown}")
    return {**defaults, **table}
