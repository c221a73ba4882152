"""Area of the folder at a point: drawn cells from their generators, the rest from W times L.

Cells with a generator (pairs, tails, dummy, string) are built from the trial's schematics and
measured by their bounding boxes. The folder's own devices have no layout yet, so each is its
W times L times a factor measured on the drawn cells of the same trial: MOS devices take the
factor of the pairs and tails together, rppd resistors that of the string, and MIM capacitors
count their plate. The plan's wiring share is added on top of every part.
"""

import hashlib
import json
import os
import tempfile
import threading
from pathlib import Path

from autra import schematic
from autra.build import build

from . import design

DRAWN = {"source_pair": 2, "rgc_source": 2, "rgc_source_dummy": 1, "resistor_string": 1}
WIRING_SHARE = 2900 / 16000

# klayout is not safe to use from two threads at once, as two studies in one process would
DRAWING = threading.RLock()
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")


class AreaError(ValueError):
    pass


def _cache_path():
    return design.ROOT / "build" / "sizing" / "area_cache.json"


def _load_cache():
    path = _cache_path()
    try:
        return json.loads(path.read_text()) if path.is_file() else {}
    except json.JSONDecodeError:
        return {}


def _generators():
    """A digest of the layout code, so that a cached area is redrawn when a generator changes."""
    digest = hashlib.sha256()
    for path in sorted((design.ROOT / "autra").glob("*.py")):
        digest.update(path.name.encode() + path.read_bytes())
    return digest.hexdigest()


def drawn_area(cell, text):
    """Bounding-box area in um2 of the cell drawn from `text`, built once for each distinct text and layout code."""
    key = hashlib.sha256(f"{cell}\n{text}\n{_generators()}".encode()).hexdigest()
    cache = _load_cache()
    if key in cache:
        return cache[key]
    with tempfile.TemporaryDirectory() as folder, DRAWING:
        (Path(folder) / f"{cell}.spice").write_text(text)
        try:
            box = build(cell, Path(folder) / f"{cell}.gds", cells_dir=folder)
        except ValueError as error:
            raise AreaError(f"{cell} cannot be drawn: {error}") from None
    area = box.width() * box.height()
    cache = _load_cache()
    cache[key] = area
    path = _cache_path()
    path.parent.mkdir(parents=True, exist_ok=True)
    # studies in other threads and processes share the cache, so each write goes through a file of its own
    handle, temporary = tempfile.mkstemp(suffix=".tmp", dir=path.parent)
    with os.fdopen(handle, "w") as out:
        out.write(json.dumps(cache))
    os.replace(temporary, path)
    return area


def device_area(sheet, models):
    """Sum of W times L in um2 over the instances of the given models."""
    total = 0.0
    for instance in sheet.instances:
        if instance.model in models:
            total += instance.params["w"] * instance.params["l"] * 1e12 * instance.params.get("m", 1)
    return total


def _sheet(cell, text):
    with tempfile.TemporaryDirectory() as folder, DRAWING:
        path = Path(folder) / f"{cell}.spice"
        path.write_text(text)
        return schematic.read(path, cell)


def estimate(texts):
    """{part: um2} and the total with wiring, from the texts of the trial's schematics."""
    parts = {}
    for cell, count in DRAWN.items():
        parts[cell] = drawn_area(cell, texts[cell]) * count
    sheets = {cell: _sheet(cell, texts[cell]) for cell in ("source_pair", "rgc_source", "resistor_string", "folder")}

    mos_gate = 2 * device_area(sheets["source_pair"], MOS) + 2 * device_area(sheets["rgc_source"], MOS)
    mos_factor = (parts["source_pair"] + parts["rgc_source"]) / mos_gate
    resistor_factor = parts["resistor_string"] / device_area(sheets["resistor_string"], ("rppd",))
    parts["folder MOS (estimated)"] = device_area(sheets["folder"], MOS) * mos_factor
    parts["folder rppd (estimated)"] = device_area(sheets["folder"], ("rppd",)) * resistor_factor
    parts["folder MIM plates (estimated)"] = device_area(sheets["folder"], ("cap_cmim",))
    subtotal = sum(parts.values())
    parts["wiring (budgeted share)"] = subtotal * WIRING_SHARE
    return parts, sum(parts.values()), {"mos": mos_factor, "rppd": resistor_factor}
