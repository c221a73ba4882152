"""Common-centroid NMOS source-coupled pair on sg13_lv_nmos, inside a p+ guard ring.

Each device is split into single-finger units in two rows on shared diffusion. The upper row
follows A B B A A B B A ... and the lower row is its complement, so each device's centroid
lies at the centre of the array. The units are turned alternately (DA|S, S|DB, DB|S, S|DA ...),
so every strip is shared, and a dummy on the end strip closes each end of each row. The rows
face each other across their gate tracks. Sources and drains are strapped on Metal2 tracks
across the channel, and Metal3 straps mirrored about the centre line join the rows.
"""

import klayout.db as db

from . import draw
from .guard_ring import add_ring, check_width, implant_margin
from .device import check_size
from .kit import ParameterError
from .rows import SD_PITCH, SD_TRACK, STRAP, STRAP_PITCH, Block, Unit

PORTS = ["DA", "DB", "GA", "GB", "S", "B"]
MODEL = "sg13_lv_nmos"


def pattern(fingers):
    """The upper row's sequence of units; the lower row swaps A and B."""
    return ["A" if (index + 1) % 4 < 2 else "B" for index in range(fingers)]


def minimum_finger_width():
    """Three source and drain tracks must cross each finger."""
    return 2 * SD_PITCH + SD_TRACK


def check(kit, w, l, fingers):
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 2:
        raise ParameterError("fingers", fingers, "must be an integer of at least 2")
    if fingers % 2:
        raise ParameterError("fingers", fingers, "must be even, because each row holds half of each device's fingers")
    return check_size(kit, w, l, fingers, minimum_finger_width(), "the least that takes the three Metal2 tracks across the channel")


def plan(kit, layout, cell, finger, l, fingers):
    """The pair's two rows in a Block of `cell`, stacked but not drawn."""
    def unit(letter):
        return Unit(MODEL, finger, l, "G" + letter, "S", "D" + letter, device="M" + letter)

    block = Block(kit, layout, cell)
    upper = pattern(fingers)
    lower = ["B" if letter == "A" else "A" for letter in upper]

    # each drain track lies next to the source track only, and the rows mirror each other
    rows = [block.add_row([unit(letter) for letter in lower], gates_up=True,
                          sd_nets=["DA", "S", "DB"], gate_nets=["GA", "GB"]),
            block.add_row([unit(letter) for letter in upper], gates_up=False,
                          sd_nets=["DB", "S", "DA"], gate_nets=["GB", "GA"])]
    block.stack(rows)
    return block


def source_pair(kit, layout, w, l, fingers, name="source_pair", ring_width=None, ring_space=1.0):
    """Draw the pair: w and l in um per device, `fingers` per device, and return the new cell."""
    finger = check(kit, w, l, fingers)
    check_width(kit, ring_width)
    least_space = 2 * implant_margin(kit, "p")
    if ring_space + 1e-9 < least_space:
        raise ParameterError("ring_space", ring_space, f"below {least_space} um, which keeps the ring's pSD off the devices")

    cell = layout.create_cell(name)
    block = plan(kit, layout, cell, finger, l, fingers)
    rows = block.rows
    block.draw_rows()

    # metal3 straps, mirrored about the centre
    centre = (rows[0].left + rows[0].right) / 2
    middle = draw.snap(kit, (rows[0].top + rows[1].bottom) / 2)
    for net, slot in {"GA": -2, "DA": -1, "S": 0, "DB": 1, "GB": 2}.items():
        x = draw.snap(kit, centre + slot * STRAP_PITCH)
        block.strap(net, x)
        draw.pin(kit, cell, "Metal3", db.DBox(x - STRAP / 2, middle - SD_TRACK / 2, x + STRAP / 2, middle + SD_TRACK / 2), net)
    block.draw_tracks()

    # ring
    inner = cell.dbbox().enlarged(ring_space, ring_space)
    add_ring(kit, cell, inner, "B", "p", ring_width)
    return cell

