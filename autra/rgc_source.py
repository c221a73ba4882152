"""Regulated-cascode current source: M1 under cascode M2, regulated by a folded-cascode amplifier.

Every device is drawn as single fingers on the shared rows of autra.rows. Three NMOS rows at
the bottom form the mirror: M1 with M0 spread one finger a row, the sinks MN1 and MN2 crossed
at the row ends, and MN5, all on one gate net and one source net. Above them the PMOS stand
in NWell inside an n+ ring, with the NMOS of the amplifier and the cascode beside them, and a
p+ ring closes the cell.
"""

from dataclasses import dataclass, field

import klayout.db as db

from . import draw
from .guard_ring import add_ring, implant_margin
from .kit import ParameterError
from .rows import STRAP, Block, Unit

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
    "MN7": (NMOS, "VNC", "N7", "VNC"),
    "MN8": (NMOS, "N7", "VSS", "N7"),
    "MCC": (NMOS, "G2", "VSS", "VSS"),
    "MCS": (PMOS, "CS", "VDD", "VDD"),
}

RING_WIDTH = 0.6
RING_SPACE = 0.5
STRAP_PITCH = 0.75
PMOS_STRAPS = ["VX", "F2", "D2", "PB", "VDD", "CS", "IBIAS", "VNC", "G2", "F1", "X"]
CASCODE_STRAPS = ["OUT", "F2", "D2", "VSS", "N7", "VNC", "G2", "F1", "X"]
M0_SEARCH = 6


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
            if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
                raise ParameterError(f"{name}.ng", fingers, "must be a positive integer")
            finger = w / fingers
            if abs(round(finger / 0.01) * 0.01 - finger) > 1e-9:
                raise ParameterError(f"{name}.w", w, f"the finger width {finger:.4g} um is not a multiple of 10 nm")
            self.sizes[name] = (round(finger, 3), l, fingers)
        # the crossed orders give each device of a pair the other's places, finger for finger
        for first, second in (("MN1", "MN2"), ("MP1", "MP2"), ("MPL1", "MPL2")):
            if self.sizes[first][2] != self.sizes[second][2]:
                raise ParameterError(f"{second}.ng", self.sizes[second][2],
                                     f"{first} and {second} are crossed in common-centroid order, "
                                     f"so they must have equal finger counts ({first} has {self.sizes[first][2]})")

    def units(self, name, count=None):
        model, gate, source, drain = DEVICES[name]
        finger, l, fingers = self.sizes[name]
        return [Unit(model, finger, l, gate, source, drain, device=name) for _ in range(fingers if count is None else count)]

    def fingers(self, name):
        return self.sizes[name][2]


def pattern(count):
    """A B B A A B B A ... of `count` letters; its complement swaps A and B."""
    return ["A" if (index + 1) % 4 < 2 else "B" for index in range(count)]


def ends(first, first_count, second, second_count):
    """The units of two devices for the left and right ends of a row, in drain-sharing pairs.

    The first device's pairs lean to the left end and the second's to the right, and a
    finger left over stands outermost, where its drain meets the row's dummy.
    """
    first_pairs, first_single = divmod(first_count, 2)
    second_pairs, second_single = divmod(second_count, 2)
    left = [first] * first_single + [first] * 2 * ((first_pairs + 1) // 2) + [second] * 2 * (second_pairs // 2)
    right = [second] * 2 * ((second_pairs + 1) // 2) + [first] * 2 * (first_pairs // 2) + [second] * second_single
    return left, right


def mirror_plan(sizes):
    """For each mirror row, bottom to top: the device names that end it left and right, and its M0 and M1 counts."""
    m0, m1, sinks, mn5 = (sizes.fingers(name) for name in ("M0", "M1", "MN1", "MN5"))
    if m1 < 2:
        raise ParameterError("M1.ng", m1, "M1 needs a finger in each outer row of the mirror")
    outer_m0 = m0 // 3
    counts_m0 = [outer_m0, m0 - 2 * outer_m0, outer_m0]

    # sink fingers of the lower row, whose complement the upper row takes
    lower_a = (sinks + 1) // 2
    lower_b = sinks - lower_a
    sides = [ends("MN1", lower_a, "MN2", lower_b), ends("MN5", mn5, None, 0), ends("MN2", lower_a, "MN1", lower_b)]

    # rows of one length, M1 filling what the others leave
    others = [len(left) + len(right) + count for (left, right), count in zip(sides, counts_m0)]
    outer = max(1, min(m1 // 2, (m1 + others[1] - others[0]) // 3))
    counts_m1 = [outer, m1 - 2 * outer, outer]
    return [(left, right, count_m0, count_m1) for (left, right), count_m0, count_m1 in zip(sides, counts_m0, counts_m1)]


def mirror_units(sizes, plan, before):
    """One mirror row with `before` fingers of M1 left of M0."""
    left, right, count_m0, count_m1 = plan
    names = left + ["M1"] * before + ["M0"] * count_m0 + ["M1"] * (count_m1 - before) + right
    return [sizes.units(name, 1)[0] for name in names]


def mirror_rows(sizes, block):
    """The mirror's rows, with M0 placed in each so that M0 and M1 share a centroid at the least width.

    The outer rows take the same order, so that the sinks stay crossed. Returns the unit lists
    and the shift of the middle row against the outer ones.
    """
    plan = mirror_plan(sizes)
    best = None

    def near_middle(count):
        return range(max(0, count // 2 - M0_SEARCH), min(count, count // 2 + M0_SEARCH) + 1)

    for outer in near_middle(plan[0][3]):
        lower = block.layout_row(mirror_units(sizes, plan[0], outer))
        for middle in near_middle(plan[1][3]):
            centre = block.layout_row(mirror_units(sizes, plan[1], middle))
            shift = _m0_shift(block, [lower, centre, lower])
            span = max(lower.width / 2, shift + centre.width / 2) - min(-lower.width / 2, shift - centre.width / 2)
            key = (round(span, 2), round(abs(shift), 2), abs(outer - plan[0][3] / 2) + abs(middle - plan[1][3] / 2))
            if best is None or key < best[0]:
                best = (key, outer, middle, shift)
    _, outer, middle, shift = best
    units = [mirror_units(sizes, plan[0], outer), mirror_units(sizes, plan[1], middle), mirror_units(sizes, plan[2], outer)]
    return units, shift


def _m0_shift(block, rows):
    """How far the middle row must move off the common axis for M0 and M1 to share a centroid."""
    for row in rows:
        row.x0 = -row.width / 2

    def gap(shift):
        rows[1].x0 = shift - rows[1].width / 2
        return block.centroid("M0", rows)[0] - block.centroid("M1", rows)[0]

    start = gap(0.0)
    slope = gap(1.0) - start
    return -start / slope if abs(slope) > 1e-9 else 0.0


def pmos_rows(sizes):
    """Two PMOS rows: in each, half of the load mirror and half of the input pair, crossed between
    the rows, then half of the tail MPT, and MP5 in one row, MP7 and the capacitor MCS in the other."""
    rows = [[], []]
    for first, second in (("MPL1", "MPL2"), ("MP1", "MP2")):
        letters = pattern(sizes.fingers(first))
        for row, sequence in zip(rows, (letters, ["B" if letter == "A" else "A" for letter in letters])):
            row.extend(sizes.units(first if letter == "A" else second, 1)[0] for letter in sequence)
    tail = sizes.fingers("MPT")
    rows[0].extend(sizes.units("MPT", (tail + 1) // 2) + sizes.units("MP5"))
    if tail // 2:
        rows[1].extend(sizes.units("MPT", tail // 2))
    rows[1].extend(sizes.units("MP7") + sizes.units("MCS"))
    return rows


def cascode_rows(sizes):
    """The NMOS of the amplifier and the cascode, one row each, bottom to top."""
    return [sizes.units("M2"), sizes.units("MCC"), sizes.units("MNC1") + sizes.units("MNC2"),
            sizes.units("MN7") + sizes.units("MN8")]


@dataclass
class Floorplan:
    block: Block
    mirror: list
    pmos: list
    cascodes: list
    base: float
    inset: float
    inner: db.DBox = None
    bars: list = field(default_factory=list)
    pmos_width: float = 0.0
    cascode_width: float = 0.0
    right: float = 0.0


def floorplan(kit, layout, cell, sizes):
    """Queue and place every row: the mirror below, the pmos in their ring and the cascodes side by side above it."""
    block = Block(kit, layout, cell)

    # mirror rows, the middle one turned over, with the sinks' drains either side of VSS
    mirror_nets = (["F1", "X", "VSS", "IBIAS", "F2", "PB"], ["PB", "X", "VSS", "IBIAS", "F1", "F2"],
                   ["F2", "X", "VSS", "IBIAS", "F1", "PB"])
    units, shift = mirror_rows(sizes, block)
    mirror = [block.add_row(row, gates_up=index != 1, sd_nets=nets, gate_nets=["IBIAS"])
              for index, (row, nets) in enumerate(zip(units, mirror_nets))]
    mirror[1].shift = draw.snap(kit, shift)

    # pmos rows face each other across their gate tracks, each input nearest in one row
    units = pmos_rows(sizes)
    pmos = [block.add_row(units[0], gates_up=True, sd_nets=["VDD", "G2", "F1", "CS", "F2", "D2", "PB", "VNC"],
                          gate_nets=["X", "VX", "PB", "D2"]),
            block.add_row(units[1], gates_up=False, sd_nets=["VDD", "D2", "F2", "CS", "F1", "G2", "PB", "VNC"],
                          gate_nets=["VX", "X", "PB", "D2", "CS"])]
    units = cascode_rows(sizes)
    cascodes = [block.add_row(units[0], gates_up=True, gate_nets=["G2"]),
                block.add_row(units[1], gates_up=False, gate_nets=["G2"]),
                block.add_row(units[2], gates_up=True, sd_nets=["G2", "F1", "F2", "D2"], gate_nets=["VNC"]),
                block.add_row(units[3], gates_up=False, gate_nets=["VNC", "N7"])]

    # a substrate tap bar goes in only where some nmos gate would lie beyond LU.b of the ring
    plan = Floorplan(block, mirror, pmos, cascodes, 0.0, implant_margin(kit, "n") + RING_WIDTH + RING_SPACE)
    for bars in ((), ("mirror",), ("mirror", "top")):
        _place(kit, plan, bars)
        if _farthest_from_ties(kit, plan) <= kit.rule("LU_b") - 0.5:
            return plan
    raise ParameterError("sizes", sorted(sizes.sizes), "no place for substrate taps keeps every nmos within LU.b")


def _place(kit, plan, bars):
    block, mirror, pmos, cascodes = plan.block, plan.mirror, plan.pmos, plan.cascodes
    slot = block.row_space + tap_width(kit) + block.row_space

    # mirror rows at one pitch, so that the middle row holds the centroid in y
    mirror[1].space_below = None
    mirror[2].space_below = block.row_space + slot if "mirror" in bars else None
    block.stack(mirror)
    centres = [row.y(row.height / 2) for row in mirror]
    lower, upper = centres[1] - centres[0], centres[2] - centres[1]
    extra = draw.snap(kit, abs(upper - lower), up=True)
    if extra:
        row = mirror[2 if lower > upper else 1]
        row.space_below = (row.space_below or block.row_space) + extra
    block.stack(mirror)

    inset = plan.inset
    # each column is wide enough for its own straps, so that no track leaves it
    pmos_width = max([row.width for row in pmos] + [(len(PMOS_STRAPS) - 1) * STRAP_PITCH + STRAP])
    cascode_width = max([row.width for row in cascodes] + [(len(CASCODE_STRAPS) - 1) * STRAP_PITCH + STRAP])
    top_width = 2 * inset + pmos_width + RING_SPACE + cascode_width
    left = min(row.left for row in mirror)
    mirror_width = max(row.right for row in mirror) - left
    width = max(mirror_width, top_width)
    for row in mirror:
        row.x0 = draw.snap(kit, row.x0 + (width - mirror_width) / 2 - left)
    mirror_top = max(row.top for row in mirror)
    base = mirror_top + (slot + RING_SPACE if "top" in bars else RING_SPACE)
    pmos_top = block.stack(pmos, x=inset, y=base + inset, width=pmos_width, align="left")
    cascode_top = block.stack(cascodes, x=width - cascode_width, y=base, width=cascode_width, align="right")
    plan.base, plan.pmos_width, plan.cascode_width, plan.right = base, pmos_width, cascode_width, width
    content = db.DBox(min(row.left for row in block.rows), min(row.bottom for row in block.rows),
                      max(row.right for row in block.rows), cascode_top)
    content += db.DBox(0.0, base, 2 * inset + pmos_width, pmos_top + inset)
    plan.inner = content.enlarged(RING_SPACE, RING_SPACE)
    plan.bars = []
    if "mirror" in bars:
        plan.bars.append(draw.snap(kit, (mirror[1].top + mirror[2].bottom) / 2))
    if "top" in bars:
        plan.bars.append(draw.snap(kit, mirror_top + block.row_space + tap_width(kit) / 2))


def tap_width(kit):
    return draw.snap(kit, kit.rule("Cnt_a") + 2 * kit.rule("Cnt_c"), up=True)


def _farthest_from_ties(kit, plan):
    """The farthest that any point of an nmos gate lies from the ring or a tap bar."""
    inner, half = plan.inner, tap_width(kit) / 2
    worst = 0.0
    for row in plan.mirror + plan.cascodes:
        for gate in row.gates:
            x = row.x0 + gate.x
            low, high = sorted((row.y(0.0), row.y(gate.height)))
            steps = max(1, int((high - low) / 0.25))
            for y in (low + (high - low) * index / steps for index in range(steps + 1)):
                for px in (x - gate.l / 2, x + gate.l / 2):
                    reach = min(px - inner.left, inner.right - px, y - inner.bottom, inner.top - y,
                                *(abs(y - bar) - half for bar in plan.bars))
                    worst = max(worst, reach)
    return worst


def _tap_bar(kit, cell, inner, y):
    """A p+ tap across the ring at height `y`, joined to the ring by Metal1."""
    half = tap_width(kit) / 2
    gap = 2 * kit.rule("Act_b")
    activ = db.DBox(inner.left + gap, y - half, inner.right - gap, y + half)
    draw.rect(kit, cell, "Activ.drawing", activ.left, activ.bottom, activ.right, activ.top)
    # the implant runs into the ring's, because a gap narrower than pSD.b is not allowed
    margin = implant_margin(kit, "p")
    draw.rect(kit, cell, "pSD.drawing", inner.left, activ.bottom - margin, inner.right, activ.top + margin)
    draw.rect(kit, cell, "Metal1.drawing", inner.left, activ.bottom, inner.right, activ.top)
    inset = kit.rule("Cnt_c")
    draw.contacts(kit, cell, activ.enlarged(-inset, -inset))


def rgc_source(kit, layout, sizes, name="rgc_source"):
    """Draw the tail from `sizes` ({device: (w, l, fingers)} in um) and return the new cell."""
    sizes = Sizes(sizes)
    cell = layout.create_cell(name)
    plan = floorplan(kit, layout, cell, sizes)
    block, mirror, pmos, cascodes, base = plan.block, plan.mirror, plan.pmos, plan.cascodes, plan.base
    block.draw_rows()
    block.implant(pmos)

    # n+ ring around the pmos rows, p+ ring around everything
    pmos_box = db.DBox(plan.inset, min(row.bottom for row in pmos), plan.inset + plan.pmos_width, max(row.top for row in pmos))
    cascode_box = db.DBox(plan.right - plan.cascode_width, base, plan.right, max(row.top for row in cascodes))
    n_inner = pmos_box.enlarged(RING_SPACE, RING_SPACE)
    n_outer = add_ring(kit, cell, n_inner, "VDD", "n", RING_WIDTH, label_side="top")
    p_inner = plan.inner
    vdd_ring = (n_outer.bottom + n_inner.bottom) / 2
    vss_ring = p_inner.bottom - RING_WIDTH / 2
    # straps over each column, mirrored where the nets come in pairs
    columns = {"pmos": (pmos_box, mirror + pmos, PMOS_STRAPS), "cascode": (cascode_box, mirror + cascodes, CASCODE_STRAPS)}
    joins = {net: draw.snap(kit, base + plan.inset + 0.5 + index * 2 * STRAP_PITCH) for index, net in enumerate(("G2", "D2", "VNC"))}
    labels = {"OUT", "VX", "IBIAS", "X", "VDD", "VSS"}
    spots = {}
    for column, (box, rows, nets) in columns.items():
        start = draw.snap(kit, (box.left + box.right) / 2 - (len(nets) - 1) / 2 * STRAP_PITCH)
        for index, net in enumerate(nets):
            if not block.track_heights(net, rows):
                continue
            x = start + index * STRAP_PITCH
            bottom = {"VDD": vdd_ring, "VSS": vss_ring}.get(net, joins.get(net))
            block.strap(net, x, rows=rows, bottom=bottom, label=net in labels)
            labels.discard(net)
            spots.setdefault(net, []).append(x)
    for net, y in joins.items():
        if len(spots.get(net, [])) > 1:
            block.join(net, spots[net], y)
    block.draw_tracks()
    for net, y in (("VDD", vdd_ring), ("VSS", vss_ring)):
        x = spots[net][0]
        draw.via_stack(kit, cell, "Metal1", "Metal3", db.DBox(x - STRAP / 2, y - RING_WIDTH / 2, x + STRAP / 2, y + RING_WIDTH / 2))
    add_ring(kit, cell, p_inner, "VSS", "p", RING_WIDTH, label_side="bottom")
    for y in plan.bars:
        _tap_bar(kit, cell, p_inner, y)
    return cell
