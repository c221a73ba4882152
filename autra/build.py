"""Build the layout of a signed-off cell from its schematic: python -m autra.build CELL OUT.gds"""

import argparse
import os
import sys
import tempfile
from pathlib import Path

from . import kit as kits
from . import schematic
from .guard_ring import ringed_device
from .kit import ParameterError
from .matched_pair import from_schematic as _matched_pair
from .resistor_pair import resistor_pair_from_schematic
from .resistor_string import ports as string_ports, resistor_string
from .rgc_source import DEVICES, rgc_source
from .source_pair import source_pair

ROOT = Path(__file__).resolve().parent.parent


def _pair_sizes(sheet):
    sizes = []
    for device in (sheet.instance("MA"), sheet.instance("MB")):
        if device.model != "sg13_lv_nmos":
            raise schematic.SchematicError(f"{sheet.path}: {device.name} is {device.model}, not sg13_lv_nmos")
        sizes.append(_size(sheet, device))
    if sizes[0] != sizes[1]:
        raise schematic.SchematicError(f"{sheet.path}: MA and MB differ in size; the pair is matched")
    w, l, fingers = sizes[0]
    return {"w": w, "l": l, "fingers": fingers}


def _source_pair(kit, layout, name, sheet):
    return source_pair(kit, layout, name=name, **_pair_sizes(sheet))


def _guard_ring(kit, layout, name, sheet):
    device = sheet.instance("M1")
    kind = {"sg13_lv_nmos": "p", "sg13_lv_pmos": "n"}.get(device.model)
    if kind is None:
        raise schematic.SchematicError(f"{sheet.path}: M1 is {device.model}; a ring encloses sg13_lv_nmos or sg13_lv_pmos")
    if round(device.params.get("ng", 1)) != 1:
        raise schematic.SchematicError(f"{sheet.path}: M1 must have one finger")
    return ringed_device(kit, layout, device.params["w"] * 1e6, device.params["l"] * 1e6, name=name, kind=kind)


def _rgc_source(kit, layout, name, sheet):
    sizes = {}
    for device, (model, *_nets) in DEVICES.items():
        instance = sheet.instance(device)
        if instance.model != model:
            raise schematic.SchematicError(f"{sheet.path}: {device} is {instance.model}, not {model}")
        sizes[device] = _size(sheet, instance)
    return rgc_source(kit, layout, sizes, name=name)


def _size(sheet, instance):
    for key in ("w", "l", "ng"):
        if key not in instance.params:
            raise schematic.SchematicError(f"{sheet.path}: {instance.name} gives no {key}")
    if instance.params.get("m", 1) != 1:
        raise schematic.SchematicError(f"{sheet.path}: {instance.name} has m other than 1; give its fingers as ng")
    return (round(instance.params["w"] * 1e6, 4), round(instance.params["l"] * 1e6, 4), int(round(instance.params["ng"])))


def _resistor_string(kit, layout, name, sheet):
    resistors = sheet.models("rppd")
    segments = [r for r in resistors if r.nets[0] != r.nets[1]]
    if not segments:
        raise schematic.SchematicError(f"{sheet.path}: no rppd segment")
    for segment in segments:
        for key in ("w", "l"):
            if key not in segment.params:
                raise schematic.SchematicError(f"{sheet.path}: {segment.name} gives no {key}")
        if segment.params.get("m", 1) != 1 or segment.params.get("b", 0) != 0:
            raise schematic.SchematicError(f"{sheet.path}: {segment.name} must have m=1 and b=0")
    first = segments[0].params
    for segment in segments[1:]:
        if any(abs(segment.params[k] - first[k]) > 1e-12 * abs(first[k]) for k in ("w", "l")):
            raise schematic.SchematicError(f"{sheet.path}: {segment.name} differs in size from {segments[0].name}; "
                                           "every segment of the string must have the same w and l")
    expected = string_ports(len(segments))
    if sorted(sheet.pins) != sorted(expected):
        raise schematic.SchematicError(f"{sheet.path}: {len(segments)} segments need the ports {' '.join(expected)}, "
                                       f"not {' '.join(sheet.pins)}")
    return resistor_string(kit, layout, round(first["w"] * 1e6, 4), round(first["l"] * 1e6, 4), len(segments), name=name)


GENERATORS = {
    "matched_pair": _matched_pair,
    "rgc_source": _rgc_source,
    "resistor_pair": resistor_pair_from_schematic,
    "resistor_string": _resistor_string,
    "source_pair": _source_pair,
    "guard_ring": _guard_ring,
}


def generator_of(cell):
    for prefix in sorted(GENERATORS, key=len, reverse=True):
        if cell == prefix or cell.startswith(prefix + "_"):
            return GENERATORS[prefix]
    raise ParameterError("cell", cell, f"no generator draws it; known: {', '.join(sorted(GENERATORS))}")


def build(cell, out, cells_dir=None, kit_name="ihp-sg13g2"):
    """Write the layout of `cell` to `out`, sizes read from cells/CELL.spice; nothing is left on failure."""
    generate = generator_of(cell)
    kit = kits.load(kit_name)
    sheet = schematic.read(Path(cells_dir or ROOT / "cells") / f"{cell}.spice", cell)
    layout = kit.new_layout()
    top = generate(kit, layout, cell, sheet)
    for other in [c for c in layout.each_cell() if c.cell_index() != top.cell_index() and c.is_top()]:
        layout.delete_cell(other.cell_index())
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(suffix=".gds", dir=out.parent)
    os.close(handle)
    try:
        layout.write(temporary)
        os.replace(temporary, out)
    finally:
        if os.path.exists(temporary):
            os.remove(temporary)
    return top.dbbox()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m autra.build", description=__doc__)
    parser.add_argument("cell")
    parser.add_argument("out")
    parser.add_argument("--cells", help="folder of the schematics (default: the project's cells/)")
    parser.add_argument("--kit", default="ihp-sg13g2")
    args = parser.parse_args(argv)
    try:
        box = build(args.cell, args.out, args.cells, args.kit)
    except (ValueError, OSError) as error:
        print(f"autra.build: {args.cell}: {error}", file=sys.stderr)
        return 2
    print(f"{args.cell}: {box.width():.2f} x {box.height():.2f} um -> {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
