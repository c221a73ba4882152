"""The process kit: SG13_dev PCells, layer numbers and rule values."""

import json
import os
import re
import sys
from pathlib import Path

import klayout.db as db

KITS = {"ihp-sg13g2": "SG13_dev"}
DBU = 0.001


class KitError(ValueError):
    pass


class ParameterError(ValueError):
    """A parameter that a generator cannot draw legally."""

    def __init__(self, name, value, reason):
        self.name = name
        self.value = value
        super().__init__(f"{name}={value!r}: {reason}")


class Kit:
    def __init__(self, name, root):
        self.name = name
        self.root = root
        tech = root / "libs.tech" / "klayout"
        self.layers = _read_layers(tech / "tech" / "sg13g2.lyp")
        params = json.loads((tech / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json").read_text())
        self.rules = params["techParams"]
        self.library = _load_pcells(tech, KITS[name])
        self.grid = self.rules["grid"]

    def rule(self, key):
        """A rule value in um, as the kit's technology file gives it."""
        if key not in self.rules:
            raise KitError(f"rule {key} is not in the {self.name} technology file")
        return float(self.rules[key])

    def layer(self, layout, name):
        if name not in self.layers:
            raise KitError(f"layer {name} is not in the {self.name} layer table")
        number, datatype = self.layers[name]
        return layout.layer(number, datatype)

    def new_layout(self):
        layout = db.Layout()
        layout.dbu = DBU
        layout.technology_name = "sg13g2"
        return layout

    def pcell(self, layout, name, **params):
        """One kit device, its parameters given as strings such as '2u'."""
        cell = layout.create_cell(name, KITS[self.name], params)
        if cell is None:
            raise KitError(f"{name} is not a PCell of {KITS[self.name]}")
        return cell


_loaded = {}


def load(name="ihp-sg13g2"):
    if name not in KITS:
        raise ParameterError("kit", name, f"unknown kit; known: {', '.join(sorted(KITS))}")
    if name in _loaded:
        return _loaded[name]
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set")
    root = Path(pdk_root) / name
    if not (root / "libs.tech" / "klayout").is_dir():
        raise KitError(f"{root} has no libs.tech/klayout")
    _loaded[name] = Kit(name, root)
    return _loaded[name]


def _read_layers(path):
    layers = {}
    for name, source in re.findall(r"<name>([^<]+)</name>\s*<source>([^<]+)</source>", path.read_text()):
        match = re.fullmatch(r"(\d+)/(\d+)", source.strip())
        if match:
            layers[name.strip()] = (int(match.group(1)), int(match.group(2)))
    if not layers:
        raise KitError(f"no layers read from {path}")
    return layers


def _load_pcells(tech, library_name):
    found = db.Library.library_by_name(library_name)
    if found is not None:
        return found
    for folder in ("python", "python/pycell4klayout-api/source/python"):
        path = str(tech / folder)
        if path not in sys.path:
            sys.path.append(path)

    # the kit's library writes progress to stdout while it registers
    saved = sys.stdout
    sys.stdout = sys.stderr
    try:
        import sg13g2_pycell_lib  # noqa: F401
    finally:
        sys.stdout = saved
    found = db.Library.library_by_name(library_name)
    if found is None:
        raise KitError(f"the kit did not register the PCell library {library_name}")
    return found
