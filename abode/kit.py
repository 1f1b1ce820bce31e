import os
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
    try:
        with open(limits, "rb") as handle:
            data = tomllib.load(handle)
    except FileNotFoundError:
        raise KitError(f"limits file {limits} does not exist") from None
    except tomllib.TOMLDecodeError as error:
        raise KitError(f"limits file {limits} is not valid TOML: {error}") from None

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
