"""String of equal rppd segments in one row, with a dummy segment at each end, inside a p+ ring.

Every segment is the same unbent kit PCell in the same orientation. The segments are joined
in series on Metal1, alternately at their top and bottom heads, and each end and joint has
an equal Metal1 stub that carries its port. Both heads of each dummy are tied to the ring.
"""

import klayout.db as db

from . import draw
from .guard_ring import add_ring
from .kit import ParameterError
from .segments import Row, Segment, check_count, check_ring, check_size

# still imported from here by the tests and the guard-ring cases
from .segments import least_ring_space, segment_gap  # noqa: F401

SUBSTRATE = "SUB"


def ports(segments):
    return ["TOP", "BOTTOM"] + [f"T{index}" for index in range(1, segments)] + [SUBSTRATE]


def check(kit, w, l, segments, ring_width=None, ring_space=1.0):
    check_count(segments)
    if segments < 2:
        raise ParameterError("segments", segments, "a string needs at least 2 segments")
    check_size(kit, "w", w)
    check_size(kit, "l", l)
    check_ring(kit, ring_width, ring_space)


def resistor_string(kit, layout, w, l, segments, name="resistor_string", ring_width=None, ring_space=1.0):
    """Draw `segments` rppd segments of w x l um in series and return the new cell."""
    check(kit, w, l, segments, ring_width, ring_space)
    return draw.cleanly(layout, _draw, kit, layout, w, l, segments, name, ring_width, ring_space)


def _draw(kit, layout, w, l, segments, name, ring_width, ring_space):
    segment = Segment(kit, layout, w, l)
    cell = layout.create_cell(name)
    row = Row(kit, cell, segment, segments)
    pitch = row.pitch

    # joints, alternately at the top and bottom heads
    ends = [(1, "bottom", "BOTTOM")]
    for joint in range(1, segments):
        side = "top" if joint % 2 else "bottom"
        first, second = row.head(joint, side), row.head(joint + 1, side)
        draw.rect(kit, cell, "Metal1.drawing", first.left, first.bottom, second.right, second.top)
        ends.append((joint + 0.5, side, f"T{joint}"))
    ends.append((segments, "top" if segments % 2 else "bottom", "TOP"))

    # equal stubs carrying the ports
    pad = draw.pad_size(kit, "Metal1")
    centre = segment.body.center().x
    for place, side, net in ends:
        x = draw.snap(kit, place * pitch + centre)
        edge = row.head(1, side)
        if side == "top":
            box = db.DBox(x - pad / 2, edge.top, x + pad / 2, edge.top + pad)
        else:
            box = db.DBox(x - pad / 2, edge.bottom - pad, x + pad / 2, edge.bottom)
        draw.pin(kit, cell, "Metal1", box, net)

    # ring, and both heads of each dummy tied out to it
    inner = cell.dbbox().enlarged(ring_space, ring_space)
    add_ring(kit, cell, inner, SUBSTRATE, "p", ring_width)
    row.tie_dummies(kit, cell, inner)
    return cell
