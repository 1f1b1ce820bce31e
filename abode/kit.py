import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"
LIMITS = Path("signoff/ringvco.limits.toml")


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str


def read_toml(path, what, error=KitError):
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise error(f"{what} {path} does not exist") from None
    except (OSError, UnicodeDecodeError) as failure:
        raise error(f"{what} {path} cannot be read: {failure}") from None
    except tomllib.TOMLDecodeError as failure:
        raise error(f"{what} {path} is not valid TOML: {failure}") from None


def kit_root(kit=KIT):
    if kit != KIT:
        raise KitError(f"kit {kit!r} is not on this machine; only {KIT} is")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set")
    root = Path(pdk_root) / kit
    if not (root / "libs.tech").is_dir():
        raise KitError(f"{root} holds no libs.tech folder")
    return root


def model_dir(kit=KIT):
    return kit_root(kit) / "libs.tech" / "ngspice" / "models"


def spiceinit(kit=KIT):
    return kit_root(kit) / "libs.tech" / "ngspice" / ".spiceinit"


def klayout_dir(kit=KIT):
    return kit_root(kit) / "libs.tech" / "klayout"


def corners(limits=LIMITS):
    data = read_toml(limits, "limits file")

    if data.get("kit") != KIT:
        raise KitError(f"limits file {limits} names kit {data.get('kit')!r}, not {KIT}")
    entries = data.get("corner")
    if not isinstance(entries, list) or not entries:
        raise KitError(f"limits file {limits} has no [[corner]] entries")

    result = []
    for entry in entries:
        try:
            result.append(Corner(str(entry["name"]), str(entry["process"]), float(entry["vdd"]), float(entry["temp"]),
                                 str(entry.get("res", "typ")), str(entry.get("cap", "typ"))))
        except (KeyError, TypeError, ValueError) as error:
            raise KitError(f"limits file {limits}: corner {entry!r} is incomplete ({error})") from None
    return result


# RPPD

TNOM = 27.0  # ngspice's default; the kit's resistor models set none
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
RES_CORNERS = {"typ": "res_typ", "bcs": "res_bcs", "wcs": "res_wcs"}


@dataclass(frozen=True)
class Rppd:
    """The rppd body and contact model of the kit at one resistor corner."""

    corner: str
    rsh: float  # ohm per square
    width_offset_um: float  # weff of the subcircuit
    xw_um: float  # further width offset of the model
    kappa: float
    bend_um: float  # ps, the extra length of a bend
    contact_ohm_um: float  # rzspec, per end, times the drawn width
    tc1: float
    tc2: float
    tc1_contact: float

    def resistance(self, w_um, l_um, bends, temp):
        """Resistance in ohm at temp in C, as the kit's subcircuit gives it at low voltage."""
        if w_um <= 0 or l_um <= 0 or bends < 0:
            raise KitError(f"rppd w {w_um} um, l {l_um} um, b {bends} is not a resistor")
        weff_um = w_um + self.width_offset_um
        leff_um = (bends + 1) * l_um + (2 / self.kappa * weff_um + self.bend_um) * bends
        delta = temp - TNOM
        body = self.rsh * leff_um / (weff_um + self.xw_um) * (1 + self.tc1 * delta + self.tc2 * delta ** 2)
        contacts = 2 * self.contact_ohm_um / w_um * (1 + self.tc1_contact * delta)
        return body + contacts


def _lib_sections(text):
    sections = {}
    name = None
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".lib":
            name = words[1].lower()
            sections[name] = []
        elif words and words[0].lower() == ".endl":
            name = None
        elif name:
            sections[name].append(line)
    return sections


def _assignments(lines):
    values = {}
    for line in lines:
        body = line.split(";")[0].strip().lstrip("+").strip()
        if body.lower().startswith(".param"):
            body = body[len(".param"):]
        for name, value in re.findall(r"([A-Za-z_]\w*)\s*=\s*(\S+)", body):
            values[name.lower()] = value
    return values


def _si(value, where):
    if not re.fullmatch(NUMBER, value):
        raise KitError(f"{where}: {value!r} is not a plain number")
    return float(value)


def rppd(res="typ", kit=KIT):
    """The rppd model at a resistor corner, read from cornerRES.lib and resistors_mod.lib."""
    if res not in RES_CORNERS:
        raise KitError(f"resistor corner {res!r} is not one of {', '.join(RES_CORNERS)}")
    folder = model_dir(kit)
    corner_file = folder / "cornerRES.lib"
    model_file = folder / "resistors_mod.lib"
    try:
        corner_text = corner_file.read_text()
        model_text = model_file.read_text()
    except OSError as error:
        raise KitError(f"cannot read the kit's resistor models ({error})") from None

    section = _lib_sections(corner_text).get(RES_CORNERS[res])
    if section is None:
        raise KitError(f"{corner_file} has no .LIB {RES_CORNERS[res]}")
    rsh = _assignments(section).get("rsh_rppd")
    if rsh is None:
        raise KitError(f"{corner_file} .LIB {RES_CORNERS[res]} sets no rsh_rppd")

    match = re.search(r"^\.subckt\s+rppd\b(.*?)^\.ends", model_text, re.S | re.M | re.I)
    if not match:
        raise KitError(f"{model_file} has no rppd subcircuit")
    values = _assignments(match.group(1).splitlines())
    where = f"{model_file} rppd"
    for name in ("weff", "kappa", "ps", "rzspec", "xw", "tc1", "tc2", "tc1rc", "rsh"):
        if name not in values:
            raise KitError(f"{where} sets no {name}")
    if values["rsh"].lower() != "rsh_rppd":
        raise KitError(f"{where}: the model's rsh is {values['rsh']}, not rsh_rppd")
    offset = re.fullmatch(r"w\+([-+.\deE]+)", values["weff"])
    if not offset:
        raise KitError(f"{where}: weff is {values['weff']}, not w plus an offset")

    # subcircuit offsets are in m, the model's xw in um
    return Rppd(corner=res, rsh=_si(rsh, str(corner_file)),
                width_offset_um=_si(offset.group(1), where) * 1e6, xw_um=_si(values["xw"], where),
                kappa=_si(values["kappa"], where), bend_um=_si(values["ps"], where) * 1e6,
                contact_ohm_um=_si(values["rzspec"], where) * 1e6,
                tc1=_si(values["tc1"], where), tc2=_si(values["tc2"], where),
                tc1_contact=_si(values["tc1rc"], where))
