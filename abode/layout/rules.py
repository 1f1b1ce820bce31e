import json
import math
import os
import re
from pathlib import Path

DECK_FOLDER = Path("ihp-sg13g2", "libs.tech", "klayout", "tech", "drc", "rule_decks")
VALUES_FILE = "sg13g2_tech_default.json"
EXTRA_DECK = "sg13g2_maximal.drc"
LAYERS_FILE = "layers_def.drc"
GRID_NM = 5


class RuleError(Exception):
    pass


class Rules:
    """Rule values and GDS layers as the kit's decks give them."""

    def __init__(self, values, layers, sources):
        self.values = values
        self.layers = layers
        self.sources = sources
        self.used = {}

    def um(self, name):
        if name not in self.values:
            raise RuleError(f"the kit's rule files give no value for {name}")
        self.used[name] = self.values[name]
        return self.values[name]

    def nm(self, name):
        return round(self.um(name) * 1000)

    def layer(self, name):
        if name not in self.layers:
            raise RuleError(f"the kit's layer definitions have no {name}")
        return self.layers[name]

    def report(self):
        return [f"{name} = {value:g} um ({self.sources[name]})" for name, value in sorted(self.used.items())]


def snap(value):
    return GRID_NM * math.ceil(value / GRID_NM - 1e-9)


def _deck_folder(pdk_root):
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT is not set")
    folder = Path(root, DECK_FOLDER)
    if not folder.is_dir():
        raise RuleError(f"{folder} does not exist")
    return folder


def _read(path):
    try:
        return path.read_text()
    except OSError as error:
        raise RuleError(f"can't read {path}: {error}")


def load(pdk_root=None):
    folder = _deck_folder(pdk_root)
    values, sources = {}, {}

    # VALUES FROM THE DECK'S JSON
    try:
        table = json.loads(_read(folder / VALUES_FILE))["drc_rules"]
    except (ValueError, KeyError) as error:
        raise RuleError(f"{folder / VALUES_FILE} is not the kit's rule table: {error}")
    grid = round(table.get("grid", 0) * 1000, 3)
    if grid != GRID_NM:
        raise RuleError(f"{folder / VALUES_FILE} gives a grid of {grid} nm, not the {GRID_NM} nm that shapes are snapped to")
    for key, value in table.items():
        if isinstance(value, (int, float)):
            name = key.replace("_", ".", 1)
            values[name] = float(value)
            sources[name] = f"{VALUES_FILE}, key {key}"

    # RULES THAT ONLY THE MAXIMAL DECK STATES
    for name, value in re.findall(r'output\("([\w.]+)", "[^"]*= ([0-9.]+)"\)', _read(folder / EXTRA_DECK)):
        if name not in values:
            values[name] = float(value)
            sources[name] = f"{EXTRA_DECK}, rule {name}"

    # LAYERS
    layers = {}
    pattern = r"^(\w+) = (?:get_polygons|labels)\((\d+), (\d+)\)"
    for name, number, datatype in re.findall(pattern, _read(folder / LAYERS_FILE), re.M):
        layers[name] = (int(number), int(datatype))
    if not values or not layers:
        raise RuleError(f"no rules or layers were read from {folder}")
    return Rules(values, layers, sources)
