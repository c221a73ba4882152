"""Equal unbent rppd segments standing side by side in one row, with a dummy at each end."""

import klayout.db as db

from . import draw
from .guard_ring import check_space, check_width, implant_margin
from .kit import ParameterError
from .schematic import SchematicError, number


def limit(kit, key):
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


def check_count(segments):
    if isinstance(segments, bool) or not isinstance(segments, int):
        raise ParameterError("segments", segments, "must be an integer")


def check_size(kit, key, value, share=1):
    """Refuse a w or l that the rppd PCell cannot draw once it is split into `share` equal segments."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(key, value, "must be a number in um")
    suffix = key.upper()
    least, most = limit(kit, f"rppd_min{suffix}"), limit(kit, f"rppd_max{suffix}")
    part = value / share
    split = "" if share == 1 else f"{share} segments of {part:g} um each, "
    step = 2 * kit.grid
    if not part + 1e-9 >= least:
        raise ParameterError(key, value, f"{split}below the least {key} of rppd, {least:g} um")
    if part > most + 1e-9:
        raise ParameterError(key, value, f"{split}above the largest {key} of rppd, {most:g} um")
    if abs(round(part / step) * step - part) > 1e-9:
        raise ParameterError(key, value, f"{split}not a multiple of {step * 1000:.0f} nm")


def check_ring(kit, ring_width, ring_space):
    check_width(kit, ring_width)
    check_space(kit, ring_space, least_ring_space(kit), "which keeps the ring's pSD a pSD space off the segments")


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


class Row:
    """`count` segments in one orientation at one pitch, with dummies at places 0 and count + 1."""

    def __init__(self, kit, cell, segment, count):
        self.segment = segment
        self.count = count
        self.pitch = segment.body.width() + segment_gap(kit)
        for index in range(count + 2):
            cell.insert(db.DCellInstArray(segment.cell.cell_index(), db.DTrans(db.DVector(index * self.pitch, 0))))

    def head(self, index, side):
        return (self.segment.top if side == "top" else self.segment.bottom).moved(index * self.pitch, 0)

    def tie_dummies(self, kit, cell, inner):
        """Join both heads of each dummy out to the ring whose inner edge is `inner`."""
        for side in ("bottom", "top"):
            left, right = self.head(0, side), self.head(self.count + 1, side)
            draw.rect(kit, cell, "Metal1.drawing", inner.left, left.bottom, left.right, left.top)
            draw.rect(kit, cell, "Metal1.drawing", right.left, right.bottom, inner.right, right.top)
