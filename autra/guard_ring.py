"""Closed rings of tap diffusion, joined by Metal1 and labelled with their net."""

import klayout.db as db

from . import draw
from .device import Finger
from .kit import ParameterError

KINDS = ("p", "n")


def minimum_width(kit):
    return draw.snap(kit, kit.rule("Cnt_a") + 2 * kit.rule("Cnt_c"), up=True)


def implant_margin(kit, kind):
    """How far the ring's implant or well reaches past its diffusion."""
    return kit.rule("pSD_c") if kind == "p" else kit.rule("NW_e")


def check_width(kit, width):
    """The ring's width, or the least one when `width` is None; an illegal width raises ParameterError."""
    least = minimum_width(kit)
    if width is None:
        return least
    return _length(kit, "ring_width", width, least, "the least that holds a contact in tap diffusion")


def check_space(kit, space, least, why):
    """A ring's clearance from what it encloses; one below `least` um or off the grid raises ParameterError."""
    return _length(kit, "ring_space", space, least, why)


def _length(kit, name, value, least, why):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(name, value, "must be a number in um")
    if value + 1e-9 < least:
        raise ParameterError(name, value, f"below {least} um, {why}")
    if abs(draw.snap(kit, value) - value) > 1e-9:
        raise ParameterError(name, value, f"not on the {kit.grid} um grid")
    return value


def add_ring(kit, cell, inner, net, kind="p", width=None, label_side="bottom"):
    """Draw a ring around the box `inner` (um) into `cell`, and return its outer box.

    A p ring is p+ tap on the substrate; an n ring is n+ tap, with NWell over the ring and
    everything inside it.
    """
    if kind not in KINDS:
        raise ParameterError("kind", kind, "a ring is 'p' (p+ tap on the substrate) or 'n' (n+ tap in NWell)")
    width = check_width(kit, width)
    if not inner.width() > 0 or not inner.height() > 0:
        raise ParameterError("inner", inner, "the ring must enclose a box of positive size")
    inner = db.DBox(draw.snap(kit, inner.left), draw.snap(kit, inner.bottom),
                    draw.snap(kit, inner.right), draw.snap(kit, inner.top))

    outer = draw.ring(kit, cell, "Activ.drawing", inner, width)
    draw.ring(kit, cell, "Metal1.drawing", inner, width)
    margin = implant_margin(kit, kind)
    if kind == "p":
        draw.ring(kit, cell, "pSD.drawing", inner.enlarged(-margin, -margin), width + 2 * margin)
    else:
        well = outer.enlarged(margin, margin)
        draw.rect(kit, cell, "NWell.drawing", well.left, well.bottom, well.right, well.top)

    # contacts: full rows along top and bottom, then the sides between them
    inset = kit.rule("Cnt_c")
    space = kit.rule("Cnt_b")
    bottom = db.DBox(outer.left + inset, outer.bottom + inset, outer.right - inset, inner.bottom - inset)
    top = db.DBox(outer.left + inset, inner.top + inset, outer.right - inset, outer.top - inset)
    left = db.DBox(outer.left + inset, bottom.top + space, inner.left - inset, top.bottom - space)
    right = db.DBox(inner.right + inset, bottom.top + space, outer.right - inset, top.bottom - space)
    for band in (bottom, top, left, right):
        draw.contacts(kit, cell, band)

    sides = {
        "bottom": db.DBox(inner.left, outer.bottom, inner.right, inner.bottom),
        "top": db.DBox(inner.left, inner.top, inner.right, outer.top),
        "left": db.DBox(outer.left, inner.bottom, inner.left, inner.top),
        "right": db.DBox(inner.right, inner.bottom, outer.right, inner.top),
    }
    draw.pin(kit, cell, "Metal1", sides[label_side], net)
    return outer


def guard_ring(kit, layout, name="guard_ring", inner_width=10.0, inner_height=10.0, kind="p", net="B", width=None):
    """A cell holding one ring around an empty box of the given size, its lower left corner at the origin."""
    for key, value in (("inner_width", inner_width), ("inner_height", inner_height)):
        if not value > 0:
            raise ParameterError(key, value, "must be positive")
    cell = layout.create_cell(name)
    add_ring(kit, cell, db.DBox(0, 0, inner_width, inner_height), net, kind, width)
    return cell


def ringed_device(kit, layout, w, l, name="guard_ring", kind="p", net="B", width=None, space=1.0):
    """One single-finger device inside a ring, with ports D G S and the ring's net as its body.

    The device's body reaches the port only through the substrate (or well) and the ring, so
    LVS of this cell shows that the ring ties what it encloses.
    """
    model = "sg13_lv_nmos" if kind == "p" else "sg13_lv_pmos"
    finger = Finger(kit, layout, model, w, l)
    cell = layout.create_cell(name)
    cell.insert(db.DCellInstArray(finger.cell.cell_index(), db.DTrans()))
    pad = draw.pad_size(kit, "Metal1")
    gate_x = finger.gate.center().x
    gate_y = draw.snap(kit, finger.active.top + kit.rule("Cnt_e") + pad / 2)
    draw.rect(kit, cell, "GatPoly.drawing", finger.gate.left, finger.gate.top, finger.gate.right, gate_y)
    draw.poly_contact(kit, cell, gate_x, gate_y, finger.gate.width())
    draw.pin(kit, cell, "Metal1", db.DBox(gate_x - pad / 2, gate_y - pad / 2, gate_x + pad / 2, gate_y + pad / 2), "G")
    draw.pin(kit, cell, "Metal1", finger.source, "S")
    draw.pin(kit, cell, "Metal1", finger.drain, "D")
    add_ring(kit, cell, cell.dbbox().enlarged(space, space), net, kind, width)
    return cell
