#!/usr/bin/env python3
"""Compare two GDS files shape by shape with klayout.db's LayoutDiff, top cell against top cell.

    python3 checks/same_layout.py A.gds B.gds

Exit status: 0 when the layouts are the same, 1 when they differ, 2 when a file cannot be read
or does not hold exactly one top cell.
"""

import sys
from pathlib import Path

import klayout.db as db

# the guard-ring check, beside this script, reads a GDS file the same way
sys.path.insert(0, str(Path(__file__).resolve().parent))
from guard_rings import Unreadable, _read as read  # noqa: E402


def compare(path_a, path_b):
    """Whether two layouts are the same, and their differences, one line each."""
    layout_a, top_a = read(path_a)
    layout_b, top_b = read(path_b)
    names = (Path(path_a).name, Path(path_b).name)
    diff = db.LayoutDiff()
    lines = []
    where = {"cell": top_a.name, "layer": ""}

    def note(text):
        lines.append(f"{where['cell']} {where['layer']}: {text}" if where["layer"] else f"{where['cell']}: {text}")

    def begin_cell(cell_a, cell_b):
        where["cell"], where["layer"] = cell_a.name, ""

    def begin_layer(info, index_a, index_b):
        where["layer"] = info.to_s()

    def end_layer():
        where["layer"] = ""

    def shape(kind, side):
        dbu = (layout_a, layout_b)[side].dbu

        def report(item, property_id):
            box = item.bbox().to_dtype(dbu)
            if kind == "text":
                note(f"text '{item.string}' only in {names[side]} at ({box.left:.3f}, {box.bottom:.3f})")
            else:
                note(f"{kind} only in {names[side]} at ({box.left:.3f}, {box.bottom:.3f}; {box.right:.3f}, {box.top:.3f})")
        return report

    def instance(side):
        layout = (layout_a, layout_b)[side]

        def report(array, property_id):
            child = layout.cell(array.cell_index).name
            note(f"instance of {child} only in {names[side]} at {array.trans.to_dtype(layout.dbu)}")
        return report

    # a moved shape also changes the bounding boxes, so those events are left out
    diff.on_dbu_differs = lambda dbu_a, dbu_b: note(f"database unit {dbu_a} against {dbu_b}")
    diff.on_cell_name_differs = lambda cell_a, cell_b: note(f"cell named {cell_a.name} against {cell_b.name}")
    diff.on_cell_in_a_only = lambda cell: lines.append(f"{cell.name}: cell only in {names[0]}")
    diff.on_cell_in_b_only = lambda cell: lines.append(f"{cell.name}: cell only in {names[1]}")
    diff.on_layer_in_a_only = lambda info: lines.append(f"{where['cell']} {info.to_s()}: layer only in {names[0]}")
    diff.on_layer_in_b_only = lambda info: lines.append(f"{where['cell']} {info.to_s()}: layer only in {names[1]}")
    diff.on_layer_name_differs = lambda info_a, info_b: note(f"layer named {info_a.to_s()} against {info_b.to_s()}")
    diff.on_begin_cell = begin_cell
    diff.on_begin_layer = begin_layer
    diff.on_end_layer = end_layer
    for kind in ("polygon", "box", "path", "edge", "edge_pair", "text"):
        setattr(diff, f"on_{kind}_in_a_only", shape(kind.replace("_", " "), 0))
        setattr(diff, f"on_{kind}_in_b_only", shape(kind.replace("_", " "), 1))
    diff.on_instance_in_a_only = instance(0)
    diff.on_instance_in_b_only = instance(1)

    # without Verbose the comparison stops at the first difference and reports none
    flags = db.LayoutDiff.Verbose | db.LayoutDiff.SmartCellMapping
    equal = diff.compare(top_a, top_b, flags)
    if not equal and not lines:
        lines.append(f"{top_a.name}: the layouts differ in a way LayoutDiff does not itemize")

    # LayoutDiff reports a renamed cell but still calls the layouts equal
    return equal and not lines, lines


def main(argv):
    if len(argv) != 2:
        print("usage: same_layout.py A.gds B.gds", file=sys.stderr)
        return 2
    try:
        same, lines = compare(*argv)
    except Unreadable as error:
        print(f"same_layout: ERROR {error}")
        return 2
    for line in lines:
        print(line)
    print("same" if same else "differ")
    return 0 if same else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
