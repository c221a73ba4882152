"""Regulated-cascode current source: M1 under cascode M2, regulated by a folded-cascode amplifier.

The NMOS rows stand on the substrate inside a p+ ring tied to VSS. M1 fills three rows
with one finger of its reference M0 at the centre of each, and every row ends in dummies.
The amplifier's PMOS rows sit above them in NWell inside an n+ ring tied to VDD. Metal3
straps join the rows, and the ports OUT, VX, IBIAS, VDD and VSS and the probe node X are
labelled on them.
"""

import klayout.db as db

from . import draw
from .guard_ring import add_ring, implant_margin
from .kit import ParameterError
from .rows import PITCH, STRAP_PITCH, TRACK, Block, Unit

PORTS = ["OUT", "VX", "IBIAS", "VDD", "VSS"]
NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"

# device: model, gate, source, drain
DEVICES = {
    "M0": (NMOS, "IBIAS", "VSS", "IBIAS"),
    "M1": (NMOS, "IBIAS", "VSS", "X"),
    "M2": (NMOS, "G2", "X", "OUT"),
    "MP1": (PMOS, "X", "CS", "F1"),
    "MP2": (PMOS, "VX", "CS", "F2"),
    "MPT": (PMOS, "PB", "VDD", "CS"),
    "MN1": (NMOS, "IBIAS", "VSS", "F1"),
    "MN2": (NMOS, "IBIAS", "VSS", "F2"),
    "MNC1": (NMOS, "VNC", "F1", "G2"),
    "MNC2": (NMOS, "VNC", "F2", "D2"),
    "MPL1": (PMOS, "D2", "VDD", "G2"),
    "MPL2": (PMOS, "D2", "VDD", "D2"),
    "MN5": (NMOS, "IBIAS", "VSS", "PB"),
    "MP5": (PMOS, "PB", "VDD", "PB"),
    "MP7": (PMOS, "PB", "VDD", "VNC"),
    "MN7": (NMOS, "VNC", "VSS", "VNC"),
    "MCC": (NMOS, "G2", "VSS", "VSS"),
}

RING_WIDTH = 0.6
RING_SPACE = 1.0
TAP = 0.6


class Sizes:
    """Finger width, length and finger count of each device, in um."""

    def __init__(self, sizes):
        missing = sorted(set(DEVICES) - set(sizes))
        if missing:
            raise ParameterError("sizes", sorted(sizes), f"no size for {', '.join(missing)}")
        self.sizes = {}
        for name, (w, l, fingers) in sizes.items():
            if name not in DEVICES:
                raise ParameterError("sizes", name, "not a device of rgc_source")
            if not isinstance(fingers, int) or fingers < 1:
                raise ParameterError(f"{name}.ng", fingers, "must be a positive integer")
            finger = w / fingers
            if abs(round(finger / 0.01) * 0.01 - finger) > 1e-9:
                raise ParameterError(f"{name}.w", w, f"the finger width {finger:.4g} um is not a multiple of 10 nm")
            self.sizes[name] = (round(finger, 3), l, fingers)

    def units(self, name, count=None):
        model, gate, source, drain = DEVICES[name]
        finger, l, fingers = self.sizes[name]
        return [Unit(model, finger, l, gate, source, drain) for _ in range(fingers if count is None else count)]

    def fingers(self, name):
        return self.sizes[name][2]


def _dummy(unit):
    return Unit(unit.model, unit.w, unit.l, dummy=True)


def _framed(units):
    return [_dummy(units[0])] + units + [_dummy(units[-1])]


def _spread(main, inserts):
    """`main` units with `inserts` placed symmetrically about the middle."""
    units = list(main)
    if not inserts:
        return units
    if len(inserts) == 1:
        units.insert(len(units) // 2, inserts[0])
        return units
    step = len(units) / (len(inserts) + 1)
    for index, unit in enumerate(inserts):
        units.insert(round(step * (index + 1)) + index, unit)
    return units


def _interleave(first, second):
    """A B B A A B ... for two equal lists."""
    if len(first) != len(second):
        raise ParameterError("fingers", (len(first), len(second)), "interleaved devices must have equal finger counts")
    sequence, a, b = [], list(first), list(second)
    for index in range(len(first) + len(second)):
        sequence.append(a.pop() if (index + 1) % 4 < 2 else b.pop())
    return sequence


def nmos_rows(sizes, m1_rows=3):
    """M1 in rows with one M0 finger at each row's centre, the sinks and the cascodes."""
    m1 = sizes.units("M1")
    m0 = sizes.units("M0")
    if len(m0) != m1_rows or len(m1) % m1_rows:
        raise ParameterError("M0.ng", len(m0), f"M0 needs one finger in each of {m1_rows} rows, "
                                               f"and M1 ({len(m1)} fingers) an equal share of each")
    share = len(m1) // m1_rows
    mirrors = [_spread(m1[index * share:(index + 1) * share], [m0[index]]) for index in range(m1_rows)]

    # sinks in two rows, the lower one the complement of the upper
    mn1, mn2 = sizes.units("MN1"), sizes.units("MN2")
    if len(mn1) != len(mn2):
        raise ParameterError("MN2.ng", len(mn2), f"the sinks MN1 and MN2 must have equal finger counts ({len(mn1)})")
    upper = [mn1[0] if index % 4 in (0, 3) else mn2[0] for index in range(len(mn1))]
    lower = [mn2[0] if unit is mn1[0] else mn1[0] for unit in upper]
    mn5 = sizes.units("MN5")
    half = len(mn5) // 2
    sinks = [upper + mn5[:half], mn5[half:] + lower]

    cascodes = sizes.units("MN7") + _interleave(sizes.units("MNC1"), sizes.units("MNC2")) + sizes.units("MCC")
    middle = len(cascodes) // 2 + 1
    cascodes = cascodes[:middle] + sizes.units("M2") + cascodes[middle:]
    rows = [(_framed(units), ["X", "IBIAS", "VSS"], ["IBIAS"]) for units in mirrors]
    rows += [(_framed(units), ["F1", "F2", "PB", "VSS"], ["IBIAS"]) for units in sinks]
    rows.append((_framed(cascodes), ["OUT", "X", "G2", "F1", "D2", "F2", "VNC", "VSS"], ["G2", "VNC"]))
    return rows


def pmos_rows(sizes):
    tail = sizes.units("MPT")
    inputs = _interleave(sizes.units("MP1"), sizes.units("MP2"))
    half = len(tail) // 2
    loads = sizes.units("MP7") + _interleave(sizes.units("MPL1"), sizes.units("MPL2")) + sizes.units("MP5")
    return [
        (_framed(tail[:half] + inputs + tail[half:]), ["F1", "F2", "CS", "VDD"], ["X", "VX", "PB"]),
        (_framed(loads), ["G2", "D2", "PB", "VNC", "VDD"], ["D2", "PB"]),
    ]


def rgc_source(kit, layout, sizes, name="rgc_source"):
    """Draw the tail from `sizes` ({device: (w, l, fingers)} in um) and return the new cell."""
    sizes = Sizes(sizes)
    cell = layout.create_cell(name)
    block = Block(kit, layout, cell)
    nmos = nmos_rows(sizes)
    pmos = pmos_rows(sizes)
    # a substrate tap between every second pair of nmos rows keeps each device within LU.b of a tie
    bars = []
    for index, (units, sd_nets, gate_nets) in enumerate(nmos):
        space = 0.0 if index == 0 else PITCH - TRACK
        if index and index % 2 == 0:
            space = TAP + 2 * PITCH
            bars.append(index)
        block.add_row(units, sd_nets, gate_nets, space_below=space)
    well_gap = TAP + PITCH + RING_SPACE + RING_WIDTH + 2 * implant_margin(kit, "n") + RING_SPACE
    for index, (units, sd_nets, gate_nets) in enumerate(pmos):
        block.add_row(units, sd_nets, gate_nets, space_below=well_gap if index == 0 else PITCH - TRACK)
    block.place()
    ring_net = {NMOS: "VSS", PMOS: "VDD"}
    block.draw_rows(lambda model: ring_net[model])

    # straps, mirrored about the centre where the nets come in pairs
    centre = (block.left + block.right) / 2
    slots = {"VSS": -6, "IBIAS": -5, "F1": -4, "X": -3, "OUT": -2, "G2": -1, "VNC": 0,
             "D2": 1, "PB": 2, "VX": 3, "F2": 4, "VDD": 6}
    labels = {"OUT", "VX", "IBIAS", "X"}
    for net, slot in slots.items():
        if net in ("VSS", "VDD") or (len(block.track_heights(net)) < 2 and net not in labels):
            continue
        block.strap(net, centre + slot * STRAP_PITCH, label=net in labels)

    # rings: n+ around the pmos rows, p+ around everything, with tap bars between nmos rows
    pmos_rows_placed = block.rows[len(nmos):]
    content = cell.dbbox()
    pmos_box = db.DBox(content.left, pmos_rows_placed[0].bottom, content.right, content.top)
    n_inner = pmos_box.enlarged(RING_SPACE, RING_SPACE)
    n_outer = add_ring(kit, cell, n_inner, "VDD", "n", RING_WIDTH, label_side="top")
    well = n_outer.enlarged(implant_margin(kit, "n"), implant_margin(kit, "n"))
    p_inner = (content + well).enlarged(RING_SPACE, RING_SPACE)
    p_outer = add_ring(kit, cell, p_inner, "VSS", "p", RING_WIDTH, label_side="bottom")
    for index in bars:
        _tap_bar(kit, cell, p_inner, (block.rows[index - 1].top + block.rows[index].bottom) / 2)
    _tap_bar(kit, cell, p_inner, block.rows[len(nmos) - 1].top + PITCH + TAP / 2)

    # supplies: straps onto their rings
    vss_x = centre + slots["VSS"] * STRAP_PITCH
    vdd_x = centre + slots["VDD"] * STRAP_PITCH
    vss_ring = (p_outer.bottom + p_inner.bottom) / 2
    vdd_ring = (n_outer.bottom + n_inner.bottom) / 2
    block.strap("VSS", vss_x, bottom=vss_ring, label=True)
    block.strap("VDD", vdd_x, bottom=vdd_ring, label=True)
    block.draw_tracks()
    for x, y in ((vss_x, vss_ring), (vdd_x, vdd_ring)):
        box = db.DBox(x - RING_WIDTH / 2, y - RING_WIDTH / 2, x + RING_WIDTH / 2, y + RING_WIDTH / 2)
        draw.via_stack(kit, cell, "Metal1", "Metal3", box)
    return cell


def _tap_bar(kit, cell, inner, y):
    """A p+ tap across the ring at height `y`, joined to the ring by Metal1."""
    gap = 2 * kit.rule("Act_b")
    activ = db.DBox(inner.left + gap, y - TAP / 2, inner.right - gap, y + TAP / 2)
    draw.rect(kit, cell, "Activ.drawing", activ.left, activ.bottom, activ.right, activ.top)
    # the implant runs into the ring's, because a gap narrower than pSD.b is not allowed
    margin = implant_margin(kit, "p")
    draw.rect(kit, cell, "pSD.drawing", inner.left, activ.bottom - margin, inner.right, activ.top + margin)
    draw.rect(kit, cell, "Metal1.drawing", inner.left, activ.bottom, inner.right, activ.top)
    inset = kit.rule("Cnt_c")
    draw.contacts(kit, cell, activ.enlarged(-inset, -inset))
