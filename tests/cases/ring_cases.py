"""Layouts for the guard-ring check, each drawn with Autra's own ring and a kit device."""

import klayout.db as db

from autra import draw
from autra.device import Finger
from autra.guard_ring import add_ring

SPACE = 1.0


def _device(kit, cell, model="sg13_lv_nmos", x=0.0):
    finger = Finger(kit, cell.layout(), model, 2.0, 0.5)
    cell.insert(db.DCellInstArray(finger.cell.cell_index(), db.DTrans(db.DVector(x, 0))))
    return finger.active.moved(x, 0)


def _cut(kit, cell, layers, box):
    """Remove `box` from each of `layers` in `cell` (flat shapes only)."""
    layout = cell.layout()
    for name in layers:
        index = kit.layer(layout, name)
        region = db.Region(cell.shapes(index)) - db.Region(box.to_itype(layout.dbu))
        cell.shapes(index).clear()
        cell.shapes(index).insert(region)


def clean(kit, layout):
    cell = layout.create_cell("clean")
    active = _device(kit, cell)
    add_ring(kit, cell, active.enlarged(SPACE, SPACE), "VSS")
    return cell


def gap(kit, layout):
    """One grid step cut through the whole ring on its left side."""
    cell = clean(kit, layout)
    cell.name = "gap"
    ring = cell.dbbox()
    y = ring.center().y
    _cut(kit, cell, ["Activ.drawing", "Metal1.drawing", "pSD.drawing", "Cont.drawing"],
         db.DBox(ring.left - 1, y, ring.left + 2.0, y + kit.grid))
    return cell


def metal_gap(kit, layout):
    """Tap closed, but its Metal1 cut by one grid step."""
    cell = clean(kit, layout)
    cell.name = "metal_gap"
    ring = cell.dbbox()
    y = ring.center().y
    _cut(kit, cell, ["Metal1.drawing"], db.DBox(ring.left - 1, y, ring.left + 0.9, y + kit.grid))
    return cell


def no_label(kit, layout):
    cell = clean(kit, layout)
    cell.name = "no_label"
    for name in ("Metal1.pin", "Metal1.text"):
        cell.shapes(kit.layer(layout, name)).clear()
    return cell


def outside(kit, layout):
    """A second device beside the ring."""
    cell = clean(kit, layout)
    cell.name = "outside"
    _device(kit, cell, x=cell.dbbox().right + 2.0)
    return cell


def pmos_in_p_ring(kit, layout):
    cell = layout.create_cell("pmos_in_p_ring")
    active = _device(kit, cell, "sg13_lv_pmos")
    well = active.enlarged(kit.rule("NW_c"), kit.rule("NW_c"))
    draw.rect(kit, cell, "NWell.drawing", well.left, well.bottom, well.right, well.top)
    add_ring(kit, cell, well.enlarged(SPACE, SPACE), "VSS")
    return cell


def pmos_in_n_ring(kit, layout):
    cell = layout.create_cell("pmos_in_n_ring")
    active = _device(kit, cell, "sg13_lv_pmos")
    add_ring(kit, cell, active.enlarged(SPACE, SPACE), "VDD", kind="n")
    return cell


CASES = {name: globals()[name] for name in ("clean", "gap", "metal_gap", "no_label", "outside", "pmos_in_p_ring", "pmos_in_n_ring")}


def write(kit, name, path):
    layout = kit.new_layout()
    top = CASES[name](kit, layout)
    for cell in [c for c in layout.top_cells() if c.cell_index() != top.cell_index()]:
        layout.delete_cell(cell.cell_index())
    layout.write(str(path))
    return path
