"""Regulated-cascode current source: M1 under cascode M2, regulated by a folded-cascode amplifier.

Every device is drawn as single fingers on the shared rows of autra.rows, all rows in one
column. Three NMOS rows at the bottom form the mirror, M1 with M0 spread one finger a row.
Above them two NMOS rows hold the sinks MN1 and MN2 crossed, with the cascodes MNC1 and MNC2
between the halves of the upper row and M2 and MCC between those of the lower one. The PMOS
follow in NWell inside an n+ ring: the load mirror, then the inputs with their tail. The
crossed pairs and the cascodes are centred on one axis, so the folding nodes run straight up
it, and a p+ ring closes the cell.
"""

import itertools
from dataclasses import dataclass, field

import klayout.db as db

from . import draw
from .guard_ring import add_ring, implant_margin
from .kit import ParameterError
from .rows import STRAP, Block, Space, Unit, legalize, nearest_reach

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
QUIET = ("VSS", "VDD")
SENSITIVE = ("F1", "F2", "G2", "D2", "CS")
PAIRS = (("F1", "F2"), ("G2", "D2"))
STRAP_SPACE = 0.25
WIDE_SPACE = 1.0
M0_SEARCH = 6

# amplifier rows, bottom to top: name, gates up, track orders (the nearest the gates first)
AMPLIFIER = [
    ("sinks", True, ["F1", "F2", "VSS", "OUT", "X", "VNC", "N7"], ["G2", "VNC", "IBIAS"]),
    ("cascodes", False, ["N7", "PB", "VSS", "G2", "F1", "F2", "D2"], ["VNC", "N7", "IBIAS"]),
]
PMOS_ROWS = [
    ("loads", True, ["D2", "G2", "VDD"], ["D2"]),
    ("loads_upper", False, ["D2", "G2", "VDD"], ["D2"]),
    ("inputs", False, ["PB", "VDD", "F2", "F1", "CS"], ["CS", "X", "VX", "PB"]),
    ("inputs_upper", True, ["VNC", "VDD", "F1", "F2", "CS"], ["VX", "X", "PB"]),
]
# the devices each row is centred on
CORES = {
    "sinks": ("MN1", "MN2"), "cascodes": ("MN1", "MN2"),
    "loads": ("MPL1", "MPL2"), "loads_upper": ("MPL1", "MPL2"), "inputs": ("MP1", "MP2"), "inputs_upper": ("MP1", "MP2"),
}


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

    def block(self, name, flip):
        """All fingers of a device as one unit of fixed turn."""
        model, gate, source, drain = DEVICES[name]
        finger, l, fingers = self.sizes[name]
        return Unit(model, finger, l, gate, source, drain, fingers, name, flip)

    def fingers(self, name):
        return self.sizes[name][2]


def crossed(sizes, first, second):
    """Two rows of a matched pair, A A .. B B over B B .. A A, so that the drains of each
    device pair up on shared strips and both rows end on the common source."""
    count = sizes.fingers(first)
    lead = (count + 1) // 2
    lower = sizes.units(first, lead) + sizes.units(second, count - lead)
    upper = sizes.units(second, lead) + sizes.units(first, count - lead)
    return lower, upper


def mirror_plan(sizes):
    """For each mirror row, bottom to top, its M0 and M1 counts."""
    m0, m1 = sizes.fingers("M0"), sizes.fingers("M1")
    if m1 < 2:
        raise ParameterError("M1.ng", m1, "M1 needs a finger in each outer row of the mirror")
    outer_m0 = m0 // 3
    counts_m0 = [outer_m0, m0 - 2 * outer_m0, outer_m0]
    outer = max(1, min(m1 // 2, (m1 + counts_m0[1] - counts_m0[0]) // 3))
    return list(zip(counts_m0, [outer, m1 - 2 * outer, outer]))


def mirror_units(sizes, plan, before, pad=None):
    """One mirror row with `before` fingers of M1 left of M0; `pad` = (side, width) puts a space
    beside M0, on the left (-1) or right (1)."""
    count_m0, count_m1 = plan
    units = [sizes.units(name, 1)[0] for name in ["M1"] * before + ["M0"] * count_m0 + ["M1"] * (count_m1 - before)]
    if pad:
        side, width = pad
        units.insert(before if side < 0 else before + count_m0, Space(width))
    return units


def mirror_rows(sizes, block):
    """The mirror's rows, with M0 placed in each so that M0 and M1 share a centroid at the least width.

    Returns the unit lists and the shift of the middle row against the outer ones. Where the
    rows hold M0 and M1 in one ratio, no shift moves M0 against M1, so the places of M0 are
    chosen for the least error, and a space beside M0, shared by the rows that can take one,
    takes up what is left. Fingers of M0 and M1 of unequal widths cannot share a strip, so M0 then stands
    on a diffusion of its own and each row breaks on both sides of it.
    """
    plan = mirror_plan(sizes)
    breaks = 1 if sizes.sizes["M0"][0] == sizes.sizes["M1"][0] else 2

    def near_middle(count):
        return range(max(0, count // 2 - M0_SEARCH), min(count, count // 2 + M0_SEARCH) + 1)

    def moments(units):
        """Width, breaks, and area and first moment of M0 and of M1 about the row's centre."""
        row = block.layout_row(units, ends=QUIET, centred=True)
        sums = {"M0": [0.0, 0.0], "M1": [0.0, 0.0]}
        for gate in row.gates:
            if gate.unit.device in sums:
                area = gate.l * gate.height
                sums[gate.unit.device][0] += area
                sums[gate.unit.device][1] += area * (gate.x - row.width / 2)
        return row.width, row.breaks, sums

    def error(rows, shift=0.0):
        """Centroid of M0 less that of M1, the middle row moved by `shift`."""
        result = 0.0
        for device, sign in (("M0", 1), ("M1", -1)):
            area = sum(row[2][device][0] for row in rows)
            moment = sum(row[2][device][1] for row in rows) + shift * rows[1][2][device][0]
            result += sign * moment / area if area else 0.0
        return result

    def solve(rows):
        start = error(rows)
        slope = error(rows, 1.0) - start
        return -start / slope if abs(slope) > 1e-9 else 0.0

    options = [{place: moments(mirror_units(sizes, counts, place)) for place in near_middle(counts[1])} for counts in plan]
    best = None
    for places in itertools.product(*options):
        rows = [option[place] for option, place in zip(options, places)]
        if any(row[1] > breaks for row in rows):
            continue
        shift = solve(rows)
        left = min(-rows[0][0] / 2, shift - rows[1][0] / 2, -rows[2][0] / 2)
        right = max(rows[0][0] / 2, shift + rows[1][0] / 2, rows[2][0] / 2)
        centre = sum(abs(place - counts[1] / 2) for place, counts in zip(places, plan))
        # a centroid error that no shift cancels costs more than any width
        key = (round(abs(error(rows, shift)), 2), round(right - left, 2), round(abs(shift), 2), centre)
        if best is None or key < best[0]:
            best = (key, places, rows)
    if best is None:
        raise ParameterError("M1.ng", sizes.fingers("M1"), f"no order of the mirror rows keeps each to {breaks} break(s)")
    _, places, rows = best
    pads = [None, None, None]
    left_over = error(rows, solve(rows))
    if abs(left_over) > 1e-3:
        # a space beside M0 takes up what is left, shared equally by every row that can take one on a
        # side that breaks already, so that no row grows by all of it
        slopes = []
        for index, counts in enumerate(plan):
            steepest = None
            for side in (-1, 1) if counts[0] else ():
                padded = moments(mirror_units(sizes, counts, places[index], (side, 1.0)))
                if padded[1] > breaks:
                    continue
                trial = rows[:index] + [padded] + rows[index + 1:]
                slope = error(trial, solve(trial)) - left_over
                if slope * -left_over > 1e-12 and (steepest is None or abs(slope) > abs(steepest[0])):
                    steepest = (slope, side)
            if steepest:
                slopes.append((index, *steepest))
        if slopes:
            width = draw.snap(block.kit, -left_over / sum(slope for _, slope, _ in slopes))
            for index, _, side in slopes:
                pads[index] = (side, width)
    units = [mirror_units(sizes, counts, place, pad) for counts, place, pad in zip(plan, places, pads)]
    return units, solve([moments(row) for row in units])


def amplifier_units(sizes, block):
    """The units of each amplifier row, by name; every row is one sequence, its core in the middle.

    The two sink rows are crossed, each with a group of other devices between its halves, and
    the narrower group is padded so that both rows space their halves alike.
    """
    count = sizes.fingers("MN1")
    lead = (count + 1) // 2
    # drains outward, so that the folding nodes meet in the middle of the row
    cascodes = [sizes.block("MNC1", True), sizes.block("MNC2", False)]
    halves = {
        "sinks": (sizes.units("MN2", lead), sizes.units("M2") + sizes.units("MCC"), sizes.units("MN1", count - lead)),
        "cascodes": (sizes.units("MN1", lead), cascodes, sizes.units("MN2", count - lead)),
    }
    sides = {"sinks": ([], sizes.units("MN7")), "cascodes": (sizes.units("MN5"), sizes.units("MN8"))}

    def spread(name, pad=0.0):
        left, middle, right = halves[name]
        before, after = sides[name]
        first = draw.snap(block.kit, pad / 2)
        return before + left + [Space(first)] + middle + [Space(pad - first)] + right + after

    def distance(units):
        row = block.layout_row(units, ends=QUIET)
        xs = {}
        for gate in row.gates:
            xs.setdefault(gate.unit.device, []).append(gate.x)
        if "MN1" not in xs or "MN2" not in xs:
            return None
        return abs(sum(xs["MN1"]) / len(xs["MN1"]) - sum(xs["MN2"]) / len(xs["MN2"]))

    apart = {name: distance(spread(name)) for name in halves}
    widest = max((value for value in apart.values() if value is not None), default=0.0)
    units = {name: spread(name, draw.snap(block.kit, widest - apart[name]) if apart[name] is not None else 0.0)
             for name in halves}

    loads = crossed(sizes, "MPL1", "MPL2")
    inputs = crossed(sizes, "MP1", "MP2")
    units.update({
        "loads": loads[0],
        "loads_upper": loads[1],
        "inputs": sizes.units("MP5") + inputs[0] + sizes.units("MCS"),
        "inputs_upper": sizes.units("MP7") + inputs[1] + sizes.units("MPT"),
    })
    return units


@dataclass
class Floorplan:
    block: Block
    mirror: list
    amplifier: list
    pmos: list
    inset: float
    inner: db.DBox = None
    pmos_box: db.DBox = None
    bars: list = field(default_factory=list)

    @property
    def nmos(self):
        return self.mirror + self.amplifier

    @property
    def rows(self):
        return self.mirror + self.amplifier + self.pmos


def floorplan(kit, layout, cell, sizes):
    """Queue and place every row: the mirror, the amplifier's nmos above it and its pmos on top."""
    block = Block(kit, layout, cell)

    # mirror rows, the middle one turned over
    units, shift = mirror_rows(sizes, block)
    mirror = [block.add_row(row, gates_up=index != 1, sd_nets=["X", "VSS", "IBIAS"], gate_nets=["IBIAS"], ends=QUIET,
                            centred=True)
              for index, row in enumerate(units)]
    for index, row in enumerate(mirror):
        row.shift = -row.width / 2 + (shift if index == 1 else 0.0)

    units = amplifier_units(sizes, block)
    rows = {}
    for name, gates_up, sd_nets, gate_nets in AMPLIFIER + PMOS_ROWS:
        row = rows[name] = block.add_row(units[name], gates_up=gates_up, sd_nets=sd_nets, gate_nets=gate_nets, ends=QUIET)
        # centred between the centroids of the two crossed devices, or on the one it holds
        centres = []
        for device in CORES[name]:
            xs = [gate.x for gate in row.gates if gate.unit.device == device]
            if xs:
                centres.append(sum(xs) / len(xs))
        row.shift = -sum(centres) / len(centres)
    amplifier = [rows[name] for name, *_ in AMPLIFIER]
    pmos = [rows[name] for name, *_ in PMOS_ROWS]

    # a substrate tap bar goes in only where some nmos gate would lie beyond LU.b of the ring
    plan = Floorplan(block, mirror, amplifier, pmos, implant_margin(kit, "n") + RING_WIDTH + RING_SPACE)
    for bars in ((), ("mirror",), ("mirror", "top"), ("mirror", "top", "amplifier")):
        _place(kit, plan, bars)
        if _farthest_from_ties(kit, plan) <= kit.rule("LU_b") - 0.5:
            return plan
    raise ParameterError("sizes", sorted(sizes.sizes), "no place for substrate taps keeps every nmos within LU.b")


def _place(kit, plan, bars):
    block, mirror, amplifier, pmos = plan.block, plan.mirror, plan.amplifier, plan.pmos
    slot = block.row_space + tap_width(kit) + block.row_space

    # mirror rows at one pitch, so that the middle row holds the centroid in y
    mirror[1].space_below = None
    mirror[2].space_below = block.row_space + slot if "mirror" in bars else None
    amplifier[0].space_below = block.row_space + slot if "top" in bars else None
    block.stack(mirror, align="left")
    centres = [row.y(row.height / 2) for row in mirror]
    lower, upper = centres[1] - centres[0], centres[2] - centres[1]
    extra = draw.snap(kit, abs(upper - lower), up=True)
    if extra:
        row = mirror[2 if lower > upper else 1]
        row.space_below = (row.space_below or block.row_space) + extra
    nmos_top = block.stack(mirror + amplifier, align="left")

    # pmos in their ring above
    gap = RING_SPACE + (slot if "amplifier" in bars else 0.0)
    pmos_top = block.stack(pmos, y=nmos_top + gap + plan.inset, align="left")
    plan.pmos_box = db.DBox(min(row.left for row in pmos), min(row.bottom for row in pmos),
                            max(row.right for row in pmos), pmos_top)
    nmos = plan.nmos
    content = db.DBox(min(row.left for row in nmos), min(row.bottom for row in nmos),
                      max(row.right for row in nmos), nmos_top)
    content += plan.pmos_box.enlarged(plan.inset, plan.inset)
    plan.inner = content.enlarged(RING_SPACE, RING_SPACE)
    plan.bars = []
    if "mirror" in bars:
        plan.bars.append(draw.snap(kit, (mirror[1].top + mirror[2].bottom) / 2))
    if "top" in bars:
        plan.bars.append(draw.snap(kit, mirror[2].top + block.row_space + tap_width(kit) / 2))
    if "amplifier" in bars:
        plan.bars.append(draw.snap(kit, nmos_top + block.row_space + tap_width(kit) / 2))


def tap_width(kit):
    return draw.snap(kit, kit.rule("Cnt_a") + 2 * kit.rule("Cnt_c"), up=True)


def _farthest_from_ties(kit, plan):
    """The farthest that any point of an nmos gate lies from the ring or a tap bar."""
    inner, half = plan.inner, tap_width(kit) / 2
    worst = 0.0
    for row in plan.nmos:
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


def _straps(kit, block, rails, labels):
    """Where each net's strap goes: as near its tracks' connections as the straps placed before
    it allow, the folding pairs first and mirrored about the axis."""
    nets = []
    for row in block.rows:
        for net in list(row.sd_offsets) + list(row.gate_offsets):
            if net not in nets:
                nets.append(net)
    wanted = {}
    for net in nets:
        tracks = {(id(row), kind) for row, kind, _ in block.track_heights(net)}
        if len(tracks) > 1 or net in labels or net in rails:
            low, high = nearest_reach(block.spans(net))
            # supplies go to the end of their interval away from the axis, the rest to its middle
            wanted[net] = (low if abs(low) > abs(high) else high) if net in rails else (low + high) / 2
    # the rows are centred on x = 0, and each pair straddles it
    for first, second in PAIRS:
        if first in wanted and second in wanted:
            half = max((wanted[second] - wanted[first]) / 2, (STRAP + WIDE_SPACE) / 2)
            wanted[first], wanted[second] = -half, half

    # the pairs, the other amplifier nodes, the long straps, the rest
    order = [net for pair in PAIRS for net in pair if net in wanted]
    order += [net for net in wanted if net in SENSITIVE and net not in order]
    order += sorted((net for net in wanted if net not in order), key=lambda net: net not in ("X", "VSS", "VDD"))

    requests = []
    for net in order:
        ys = [y for _, _, y in block.track_heights(net)] + ([rails[net]] if net in rails else [])
        space = WIDE_SPACE if net in SENSITIVE else STRAP_SPACE
        requests.append((net, wanted[net], min(ys) - STRAP, max(ys) + STRAP, space))
    left = min(row.left for row in block.rows)
    right = max(row.right for row in block.rows)
    places = legalize(requests, left, right)
    return {net: draw.snap(kit, x) for net, x in zip(order, places)}


def rgc_source(kit, layout, sizes, name="rgc_source"):
    """Draw the tail from `sizes` ({device: (w, l, fingers)} in um) and return the new cell."""
    sizes = Sizes(sizes)
    cell = layout.create_cell(name)
    plan = floorplan(kit, layout, cell, sizes)
    block = plan.block
    block.draw_rows()
    block.implant(plan.pmos)

    # n+ ring around the pmos rows, p+ ring around everything
    n_inner = plan.pmos_box.enlarged(RING_SPACE, RING_SPACE)
    n_outer = add_ring(kit, cell, n_inner, "VDD", "n", RING_WIDTH, label_side="top")
    p_inner = plan.inner
    rails = {"VDD": (n_outer.bottom + n_inner.bottom) / 2, "VSS": p_inner.bottom - RING_WIDTH / 2}

    # one metal3 strap a net
    labels = {"OUT", "VX", "IBIAS", "X", "VDD", "VSS"}
    places = _straps(kit, block, rails, labels)
    for net, x in places.items():
        bottom = rails.get(net)
        block.strap(net, x, bottom=bottom, label=net in labels)
    block.draw_tracks()
    for net, y in rails.items():
        x = places[net]
        draw.via_stack(kit, cell, "Metal1", "Metal3", db.DBox(x - STRAP / 2, y - RING_WIDTH / 2, x + STRAP / 2, y + RING_WIDTH / 2))
    add_ring(kit, cell, p_inner, "VSS", "p", RING_WIDTH, label_side="bottom")
    for y in plan.bars:
        _tap_bar(kit, cell, p_inner, y)
    return cell
