"""Wires, contacts, via stacks, labels and pins, in micrometres on the kit's grid."""

import math

import klayout.db as db

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4"}


def snap(kit, value, up=False):
    steps = value / kit.grid
    steps = math.ceil(steps - 1e-9) if up else round(steps)
    return round(steps * kit.grid, 6)


def rect(kit, cell, layer, x1, y1, x2, y2):
    layout = cell.layout()
    box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    cell.shapes(kit.layer(layout, layer)).insert(box)
    return box


def ring(kit, cell, layer, inner, width):
    """A closed rectangular ring of one layer, `width` wide, outside the box `inner`."""
    layout = cell.layout()
    outer = inner.enlarged(width, width)
    region = db.Region(outer.to_itype(layout.dbu)) - db.Region(inner.to_itype(layout.dbu))
    cell.shapes(kit.layer(layout, layer)).insert(region)
    return outer


def _array(size, space, length):
    count = max(1, int((length + space + 1e-9) // (size + space)))
    used = count * size + (count - 1) * space
    return count, used


def cut_array(kit, cell, layer, box, size, space, space_big=None, big_count=None):
    """Square cuts of one size, centred in `box`; none fits is an error."""
    if box.width() + 1e-9 < size or box.height() + 1e-9 < size:
        raise ValueError(f"{layer} does not fit in {box}: the cut is {size} um")
    columns, used_x = _array(size, space, box.width())
    rows, used_y = _array(size, space, box.height())
    if space_big is not None and columns >= big_count and rows >= big_count:
        space = space_big
        columns, used_x = _array(size, space, box.width())
        rows, used_y = _array(size, space, box.height())
    x0 = snap(kit, box.left + (box.width() - used_x) / 2)
    y0 = snap(kit, box.bottom + (box.height() - used_y) / 2)
    for column in range(columns):
        for row in range(rows):
            x = x0 + column * (size + space)
            y = y0 + row * (size + space)
            rect(kit, cell, layer, x, y, x + size, y + size)
    return columns * rows


def contacts(kit, cell, box):
    """Cont cuts in `box`, which already lies inside Activ or GatPoly by their enclosures."""
    return cut_array(kit, cell, "Cont.drawing", box, kit.rule("Cnt_a"), kit.rule("Cnt_b"),
                     kit.rule("Cnt_b1"), int(kit.rules["Cnt_b1_nr"]))


def poly_contact(kit, cell, x, y, poly_width):
    """One gate contact centred at (x, y) on a poly line `poly_width` wide, with its poly landing."""
    contact = kit.rule("Cnt_a")
    height = snap(kit, contact + 2 * kit.rule("Cnt_d"), up=True)
    width = max(poly_width, height)
    rect(kit, cell, "GatPoly.drawing", x - width / 2, y - height / 2, x + width / 2, y + height / 2)
    rect(kit, cell, "Cont.drawing", x - contact / 2, y - contact / 2, x + contact / 2, y + contact / 2)


def vias(kit, cell, lower, box):
    """The cuts between metal `lower` and the one above it, inside `box` less the metal enclosure."""
    enclosure = max(kit.rule("V1_c1"), kit.rule("Vn_c1"))
    inner = box.enlarged(-enclosure, -enclosure)
    via = VIAS[lower]
    if via == "Via1":
        size, space, big, count = kit.rule("V1_a"), kit.rule("V1_b"), kit.rule("V1_b1"), int(kit.rules["V1_b1_nr"])
    else:
        size, space, big, count = kit.rule("Vn_a"), kit.rule("Vn_b"), kit.rule("Vn_b1"), int(kit.rules["Vn_b1_nr"])
    return cut_array(kit, cell, f"{via}.drawing", inner, size, space, big, count)


def via_stack(kit, cell, bottom, top, box):
    """Metal on every layer from `bottom` to `top` over `box`, with the cuts between them."""
    first, last = METALS.index(bottom), METALS.index(top)
    if first > last:
        raise ValueError(f"via stack from {bottom} up to {top}")
    for index in range(first, last + 1):
        rect(kit, cell, f"{METALS[index]}.drawing", box.left, box.bottom, box.right, box.top)
        if index < last:
            vias(kit, cell, METALS[index], box)
    return box


def pad_size(kit, metal):
    """The side of a square via landing that meets the metal's width and area rules."""
    enclosure = max(kit.rule("V1_c1"), kit.rule("Vn_c1"))
    side = kit.rule("V1_a") + 2 * enclosure
    area = kit.rule("M1_d") if metal == "Metal1" else kit.rule("Mn_d")
    return snap(kit, max(side, math.sqrt(area)), up=True)


def wire(kit, cell, metal, start, end, width):
    """A straight horizontal or vertical wire on `metal` whose ends are covered by half its width."""
    (x1, y1), (x2, y2) = start, end
    if x1 != x2 and y1 != y2:
        raise ValueError(f"wire from {start} to {end} is neither horizontal nor vertical")
    half = width / 2
    return rect(kit, cell, f"{metal}.drawing", min(x1, x2) - half, min(y1, y2) - half,
                max(x1, x2) + half, max(y1, y2) + half)


def label(kit, cell, metal, net, x, y):
    layout = cell.layout()
    text = db.DText(net, db.DTrans(db.DVector(x, y)))
    cell.shapes(kit.layer(layout, f"{metal}.pin")).insert(text)
    cell.shapes(kit.layer(layout, f"{metal}.text")).insert(text)


def pin(kit, cell, metal, box, net):
    """A port: the metal, its pin shape, and the net's label at the centre."""
    rect(kit, cell, f"{metal}.drawing", box.left, box.bottom, box.right, box.top)
    rect(kit, cell, f"{metal}.pin", box.left, box.bottom, box.right, box.top)
    centre = box.center()
    label(kit, cell, metal, net, centre.x, centre.y)
    return box


def cleanly(layout, function, *arguments):
    """Call function(*arguments), and on any error delete every cell it created before raising."""
    before = {cell.cell_index() for cell in layout.each_cell()}
    try:
        return function(*arguments)
    except Exception:
        layout.delete_cells([cell.cell_index() for cell in layout.each_cell() if cell.cell_index() not in before])
        raise
