"""Common-centroid NMOS source-coupled pair on sg13_lv_nmos, inside a p+ guard ring.

Each device is split into single-finger units in two rows. The upper row follows
A B B A A B B A ... and the lower row is its complement, so each device's centroid lies
at the centre of the array. Every row ends in a dummy unit at each side, whose gate,
source and drain are tied to the ring. Sources and drains are strapped on Metal2 tracks
across the channel, the gates on Metal2 tracks beside the row, and the two rows are
joined by Metal3 straps mirrored about the centre line.
"""

import klayout.db as db

from . import draw
from .device import Finger
from .guard_ring import add_ring, check_width, implant_margin
from .kit import ParameterError

PORTS = ["DA", "DB", "GA", "GB", "S", "B"]

TRACK = 0.5
TRACK_PITCH = 0.8
STRAP = 0.5
STRAP_PITCH = 1.0
ROW_GAP = 1.2


def pattern(fingers):
    """The upper row's sequence of units; the lower row swaps A and B."""
    return ["A" if (index + 1) % 4 < 2 else "B" for index in range(fingers)]


def minimum_finger_width():
    """Three source and drain tracks must cross each finger."""
    return 2 * TRACK_PITCH + TRACK


def check(kit, w, l, fingers):
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 2:
        raise ParameterError("fingers", fingers, "must be an integer of at least 2")
    if fingers % 2:
        raise ParameterError("fingers", fingers, "must be even, because each row holds half of each device's fingers")
    step = 2 * kit.grid
    least_l = kit.rule("Gat_a1")
    if not l + 1e-9 >= least_l:
        raise ParameterError("l", l, f"below the least channel length of sg13_lv_nmos, {least_l} um")
    if abs(round(l / step) * step - l) > 1e-9:
        raise ParameterError("l", l, f"not a multiple of {step * 1000:.0f} nm, so the gate would not centre on the grid")
    finger = w / fingers
    if abs(round(finger / step) * step - finger) > 1e-9:
        raise ParameterError("w", w, f"the finger width w/fingers = {finger:.4g} um is not a multiple of "
                                     f"{step * 1000:.0f} nm, and the PCell would draw it without contacts")
    least_w = minimum_finger_width()
    if finger + 1e-9 < least_w:
        raise ParameterError("w", w, f"the finger width w/fingers = {finger:.4g} um is below {least_w} um, "
                                     "the least that takes the three Metal2 tracks across the channel")
    return round(finger / step) * step


def source_pair(kit, layout, w, l, fingers, name="source_pair", ring_width=None, ring_space=1.0):
    """Draw the pair: w and l in um per device, `fingers` per device, and return the new cell."""
    finger = check(kit, w, l, fingers)
    check_width(kit, ring_width)
    least_space = 2 * implant_margin(kit, "p")
    if ring_space + 1e-9 < least_space:
        raise ParameterError("ring_space", ring_space, f"below {least_space} um, which keeps the ring's pSD off the devices")

    cell = layout.create_cell(name)
    unit = Finger(kit, layout, "sg13_lv_nmos", finger, l)
    gap = draw.snap(kit, max(kit.rule("Act_b"), kit.rule("M1_b")), up=True)
    pitch = unit.active.width() + gap
    height = unit.active.height()
    units = fingers + 2
    centre_x = units * pitch / 2 - gap / 2

    # row heights: the upper row's gates above it, the lower row's below it
    gate_a = height + 0.6
    gate_b = gate_a + TRACK_PITCH
    gate_top = gate_b + TRACK / 2
    lower = gate_top - height
    upper = gate_top + ROW_GAP

    upper_row = pattern(fingers)
    lower_row = ["B" if letter == "A" else "A" for letter in upper_row]
    for base, flipped, letters in ((upper, False, upper_row), (lower, True, lower_row)):
        _draw_row(kit, cell, unit, base, flipped, letters, pitch, centre_x, gate_a, gate_b)

    # metal3 straps joining the rows, mirrored about the centre
    straps = {"GA": -2, "DA": -1, "S": 0, "DB": 1, "GB": 2}
    bottom = lower + height - gate_b - TRACK / 2
    top = upper + gate_b + TRACK / 2
    for net, slot in straps.items():
        x = centre_x + slot * STRAP_PITCH
        draw.rect(kit, cell, "Metal3.drawing", x - STRAP / 2, bottom, x + STRAP / 2, top)
        for y in _track_heights(net, upper, lower, height, gate_a, gate_b):
            box = db.DBox(x - STRAP / 2, y - TRACK / 2, x + STRAP / 2, y + TRACK / 2)
            draw.vias(kit, cell, "Metal2", box)
        middle = (lower + height + upper) / 2
        draw.pin(kit, cell, "Metal3", db.DBox(x - STRAP / 2, middle - TRACK / 2, x + STRAP / 2, middle + TRACK / 2), net)

    # ring, and the dummies tied out to it
    content = cell.dbbox()
    inner = content.enlarged(ring_space, ring_space)
    add_ring(kit, cell, inner, "B", "p", ring_width)
    for base, flipped in ((upper, False), (lower, True)):
        y = base + gate_a if not flipped else base + height - gate_a
        x_left = unit.source.left
        x_right = (units - 1) * pitch + unit.drain.right
        draw.rect(kit, cell, "Metal1.drawing", inner.left, y - TRACK / 2, x_left, y + TRACK / 2)
        draw.rect(kit, cell, "Metal1.drawing", x_right, y - TRACK / 2, inner.right, y + TRACK / 2)
    return cell


def _track_heights(net, upper, lower, height, gate_a, gate_b):
    """The heights of the Metal2 tracks of `net` in both rows."""
    over = {"DA": height / 2 + TRACK_PITCH, "S": height / 2, "DB": height / 2 - TRACK_PITCH}
    beside = {"GA": gate_a, "GB": gate_b}
    offset = over.get(net, beside.get(net))
    return [upper + offset, lower + height - offset]


def _draw_row(kit, cell, unit, base, flipped, letters, pitch, centre_x, gate_a, gate_b):
    height = unit.active.height()

    def y(offset):
        return base + height - offset if flipped else base + offset

    def span(low, high):
        return (min(y(low), y(high)), max(y(low), y(high)))

    first_x = pitch
    last_x = len(letters) * pitch
    track_left = min(first_x + unit.source.left, centre_x - 2 * STRAP_PITCH - STRAP)
    track_right = max(last_x + unit.drain.right, centre_x + 2 * STRAP_PITCH + STRAP)
    pad = draw.pad_size(kit, "Metal1")
    gate_end = gate_b + TRACK / 2

    # metal2 tracks
    for net in ("DA", "S", "DB", "GA", "GB"):
        offset = _track_heights(net, 0, 0, height, gate_a, gate_b)[0]
        draw.wire(kit, cell, "Metal2", (track_left, y(offset)), (track_right, y(offset)), TRACK)

    for index, letter in enumerate(["dummy"] + letters + ["dummy"]):
        x = index * pitch
        cell.insert(db.DCellInstArray(unit.cell.cell_index(), db.DTrans(db.DVector(x, base))))
        gate = unit.gate.moved(x, 0)
        source = unit.source.moved(x, 0)
        drain = unit.drain.moved(x, 0)
        gate_x = gate.center().x

        # poly up to the gate tracks, with one contact at the unit's own track
        low, high = span(height, gate_end)
        draw.rect(kit, cell, "GatPoly.drawing", gate.left, low, gate.right, high)
        own = gate_b if letter == "B" else gate_a
        cy = y(own)
        draw.poly_contact(kit, cell, gate_x, cy, gate.width())

        if letter == "dummy":
            # gate, source and drain joined on Metal1 above the channel
            low, high = span(height - 0.1, own + TRACK / 2)
            for strip in (source, drain):
                draw.rect(kit, cell, "Metal1.drawing", strip.left, low, strip.right, high)
            draw.rect(kit, cell, "Metal1.drawing", source.left, cy - TRACK / 2, drain.right, cy + TRACK / 2)
            continue

        draw.rect(kit, cell, "Metal1.drawing", gate_x - pad / 2, cy - TRACK / 2, gate_x + pad / 2, cy + TRACK / 2)
        draw.vias(kit, cell, "Metal1", db.DBox(gate_x - pad / 2, cy - TRACK / 2, gate_x + pad / 2, cy + TRACK / 2))
        drain_net = "D" + letter
        for strip, net in ((source, "S"), (drain, drain_net)):
            offset = _track_heights(net, 0, 0, height, gate_a, gate_b)[0]
            sx = strip.center().x
            box = db.DBox(sx - pad / 2, y(offset) - TRACK / 2, sx + pad / 2, y(offset) + TRACK / 2)
            draw.rect(kit, cell, "Metal1.drawing", box.left, box.bottom, box.right, box.top)
            draw.vias(kit, cell, "Metal1", box)
