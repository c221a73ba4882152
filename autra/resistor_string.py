"""String of equal rppd segments in one row, with a dummy segment at each end, inside a p+ ring.

Every segment is the same unbent kit PCell in the same orientation. The segments are joined
in series on Metal1, alternately at their top and bottom heads, and each end and joint has
an equal Metal1 stub that carries its port. Both heads of each dummy are tied to the ring.
"""

import klayout.db as db

from . import draw
from .guard_ring import add_ring, check_width, implant_margin
from .kit import ParameterError
from .schematic import SchematicError, number

SUBSTRATE = "SUB"


def ports(segments):
    return ["TOP", "BOTTOM"] + [f"T{index}" for index in range(1, segments)] + [SUBSTRATE]


def _limit(kit, key):
    """An rppd limit of the kit's technology file, such as '0.50u', in um."""
    try:
        return number(str(kit.rules[key])) * 1e6
    except (KeyError, SchematicError):
        raise ParameterError("kit", kit.name, f"its technology file gives no readable {key}") from None


def segment_gap(kit):
    """Space between neighbouring bodies that keeps their SalBlocks apart by the SalBlock space."""
    return draw.snap(kit, 2 * kit.rule("Sal_c") + kit.rule("Sal_b"), up=True)


def least_ring_space(kit):
    """The ring's pSD must stay a pSD space off the segments' pSD and EXTBlock."""
    return draw.snap(kit, max(kit.rule("pSD_b"), kit.rule("EXTB_c")) + implant_margin(kit, "p"), up=True)


def check(kit, w, l, segments, ring_width=None, ring_space=1.0):
    if isinstance(segments, bool) or not isinstance(segments, int):
        raise ParameterError("segments", segments, "must be an integer")
    if segments < 2:
        raise ParameterError("segments", segments, "a string needs at least 2 segments")
    step = 2 * kit.grid
    for key, value, least, most in (("w", w, _limit(kit, "rppd_minW"), _limit(kit, "rppd_maxW")),
                                    ("l", l, _limit(kit, "rppd_minL"), _limit(kit, "rppd_maxL"))):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ParameterError(key, value, "must be a number in um")
        if not value + 1e-9 >= least:
            raise ParameterError(key, value, f"below the least {key} of rppd, {least:g} um")
        if value > most + 1e-9:
            raise ParameterError(key, value, f"above the largest {key} of rppd, {most:g} um")
        if abs(round(value / step) * step - value) > 1e-9:
            raise ParameterError(key, value, f"not a multiple of {step * 1000:.0f} nm")
    check_width(kit, ring_width)
    least = least_ring_space(kit)
    if isinstance(ring_space, bool) or not isinstance(ring_space, (int, float)):
        raise ParameterError("ring_space", ring_space, "must be a number in um")
    if ring_space + 1e-9 < least:
        raise ParameterError("ring_space", ring_space, f"below {least} um, which keeps the ring's pSD a pSD space off the segments")
    if abs(draw.snap(kit, ring_space) - ring_space) > 1e-9:
        raise ParameterError("ring_space", ring_space, f"not on the {kit.grid} um grid")


class Segment:
    """One unbent rppd PCell, with its body and its two Metal1 heads."""

    def __init__(self, kit, layout, w, l):
        self.cell = kit.pcell(layout, "rppd", w=f"{w:.3f}u", l=f"{l:.3f}u", b="0")
        self.body = self.cell.dbbox_per_layer(kit.layer(layout, "PolyRes.drawing"))
        if abs(self.body.width() - w) > 1e-6 or abs(self.body.height() - l) > 1e-6:
            raise ParameterError("w", w, f"the rppd PCell drew a body of {self.body.width():g} x {self.body.height():g} um "
                                         f"for {w:g} x {l:g} um")
        metal = db.Region(self.cell.shapes(kit.layer(layout, "Metal1.drawing"))).merged()
        heads = sorted((p.bbox().to_dtype(layout.dbu) for p in metal.each()), key=lambda box: box.bottom)
        if len(heads) != 2:
            raise ParameterError("w", w, f"the rppd PCell drew {len(heads)} Metal1 heads, not 2")
        self.bottom, self.top = heads


def resistor_string(kit, layout, w, l, segments, name="resistor_string", ring_width=None, ring_space=1.0):
    """Draw `segments` rppd segments of w x l um in series and return the new cell."""
    check(kit, w, l, segments, ring_width, ring_space)
    before = {cell.cell_index() for cell in layout.each_cell()}
    try:
        return _draw(kit, layout, w, l, segments, name, ring_width, ring_space)
    except Exception:
        layout.delete_cells([cell.cell_index() for cell in layout.each_cell() if cell.cell_index() not in before])
        raise


def _draw(kit, layout, w, l, segments, name, ring_width, ring_space):
    segment = Segment(kit, layout, w, l)
    cell = layout.create_cell(name)
    pitch = segment.body.width() + segment_gap(kit)

    # dummies at 0 and segments + 1, all in the same orientation
    for index in range(segments + 2):
        cell.insert(db.DCellInstArray(segment.cell.cell_index(), db.DTrans(db.DVector(index * pitch, 0))))

    def head(index, side):
        return (segment.top if side == "top" else segment.bottom).moved(index * pitch, 0)

    # joints, alternately at the top and bottom heads
    ends = [(1, "bottom", "BOTTOM")]
    for joint in range(1, segments):
        side = "top" if joint % 2 else "bottom"
        first, second = head(joint, side), head(joint + 1, side)
        draw.rect(kit, cell, "Metal1.drawing", first.left, first.bottom, second.right, second.top)
        ends.append((joint + 0.5, side, f"T{joint}"))
    ends.append((segments, "top" if segments % 2 else "bottom", "TOP"))

    # equal stubs carrying the ports
    pad = draw.pad_size(kit, "Metal1")
    centre = segment.body.center().x
    for place, side, net in ends:
        x = draw.snap(kit, place * pitch + centre)
        edge = head(1, side)
        if side == "top":
            box = db.DBox(x - pad / 2, edge.top, x + pad / 2, edge.top + pad)
        else:
            box = db.DBox(x - pad / 2, edge.bottom - pad, x + pad / 2, edge.bottom)
        draw.pin(kit, cell, "Metal1", box, net)

    # ring, and both heads of each dummy tied out to it
    inner = cell.dbbox().enlarged(ring_space, ring_space)
    add_ring(kit, cell, inner, SUBSTRATE, "p", ring_width)
    for side in ("bottom", "top"):
        left, right = head(0, side), head(segments + 1, side)
        draw.rect(kit, cell, "Metal1.drawing", inner.left, left.bottom, left.right, left.top)
        draw.rect(kit, cell, "Metal1.drawing", right.left, right.bottom, inner.right, right.top)
    return cell
