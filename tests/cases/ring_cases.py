"""Layouts for the guard-ring check, each drawn with Autra's own ring and a kit device."""

import klayout.db as db

from autra import draw
from autra.device import Finger
from autra.guard_ring import add_ring, implant_margin, minimum_width
from autra.resistor_string import Segment, segment_gap

SPACE = 1.0
BOOSTER = (4.0, 0.13)
SHIFT = (0.5, 2.0)
RING_GAP = 2.0


def _device(kit, cell, model="sg13_lv_nmos", x=0.0, w=2.0, l=0.5):
    finger = Finger(kit, cell.layout(), model, w, l)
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


def _boosters(kit, cell):
    """Both boosters side by side, each in the NWell of its PCell; returns their diffusion's box."""
    first = _device(kit, cell, "sg13_lv_pmos", 0.0, *BOOSTER)
    second = _device(kit, cell, "sg13_lv_pmos", first.width() + SPACE, *BOOSTER)
    return first + second


def _shift_resistors(kit, cell, left):
    """Both shift resistors from x = `left` on; returns their box."""
    segment = Segment(kit, cell.layout(), *SHIFT)
    pitch = segment.body.width() + segment_gap(kit)
    x = left - segment.cell.dbbox().left
    for index in range(2):
        cell.insert(db.DCellInstArray(segment.cell.cell_index(), db.DTrans(db.DVector(x + index * pitch, 0))))
    return segment.cell.dbbox().moved(x, 0) + segment.cell.dbbox().moved(x + pitch, 0)


def _readout(kit, layout, name, booster_ring):
    cell = layout.create_cell(name)
    boosters = _boosters(kit, cell)

    # the resistors stand where they would beside a drawn booster ring
    width = minimum_width(kit)
    left = boosters.right + SPACE + width + implant_margin(kit, "n") + RING_GAP + width + SPACE
    resistors = _shift_resistors(kit, cell, left)

    if booster_ring:
        add_ring(kit, cell, boosters.enlarged(SPACE, SPACE), "VDD", kind="n")
    add_ring(kit, cell, resistors.enlarged(SPACE, SPACE), "VSS")
    return cell


def boosters(kit, layout):
    """The regulated readout's two boosters in one n+ ring on VDD, the two shift resistors in
    their own p+ ring on VSS.

    Each booster is drawn as one sg13_lv_pmos finger of 4 um by 0.13 um, a sixth of its 24 um,
    because the check counts every gate finger as a device and the faulty cases should name
    each booster once. The shift resistors are rppd of 0.5 um by 2 um.
    """
    return _readout(kit, layout, "boosters", booster_ring=True)


def booster_without_ring(kit, layout):
    """The boosters' n+ ring left out, the resistors' ring still drawn."""
    return _readout(kit, layout, "booster_without_ring", booster_ring=False)


def booster_in_resistor_ring(kit, layout):
    """The boosters inside the resistors' p+ ring, with no n+ ring of their own."""
    cell = layout.create_cell("booster_in_resistor_ring")
    boosters = _boosters(kit, cell)
    resistors = _shift_resistors(kit, cell, boosters.right + SPACE + RING_GAP)
    add_ring(kit, cell, (boosters + resistors).enlarged(SPACE, SPACE), "VSS")
    return cell


CASES = {name: globals()[name] for name in ("clean", "gap", "metal_gap", "no_label", "outside", "pmos_in_p_ring", "pmos_in_n_ring",
                                            "boosters", "booster_without_ring", "booster_in_resistor_ring")}


def write(kit, name, path):
    layout = kit.new_layout()
    top = CASES[name](kit, layout)
    for cell in [c for c in layout.top_cells() if c.cell_index() != top.cell_index()]:
        layout.delete_cell(cell.cell_index())
    layout.write(str(path))
    return path
