"""Rows of kit MOS fingers on shared diffusion, strapped on Metal2 tracks and joined across rows by Metal3.

A row is a sequence of units. Each unit is turned so that its end strips match those of its
neighbours where it can, and neighbours of one model and finger width whose facing strips
carry the same net abut on one strip. Elsewhere the diffusion breaks. Every finger is a
single-finger PCell placed so that shared strips coincide exactly.

All units of a row stand on one edge, the row's base, and their gates leave on the other
side to Metal2 gate tracks. Source and drain tracks run over the channel where the fingers
are wide enough for all of them, else beside the row below the base. A dummy closes each end
of a row on the end strip, with its gate and outer strip tied to that strip on the base side,
so that all three of its terminals are one net. A row can name the nets it should end on, and
it takes extra breaks to end there, so that no dummy loads a signal net.
"""

from dataclasses import dataclass, field

import klayout.db as db

from . import draw
from .device import Finger
from .kit import ParameterError

SD_TRACK = 0.5
SD_PITCH = 0.8
GATE_TRACK = 0.3
STRAP = 0.5
STRAP_PITCH = 1.0
DUMMY_LENGTH = 1.0
TYPES = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
ALIGNS = {"left": 0.0, "centre": 0.5, "right": 1.0}


@dataclass
class Unit:
    """One device's share of a row: `fingers` fingers of width `w` and length `l` (um).

    `flip` fixes the unit's turn (True puts the drain first); None leaves it to the row.
    """

    model: str
    w: float
    l: float
    gate: str = ""
    source: str = ""
    drain: str = ""
    fingers: int = 1
    device: str = ""
    flip: bool = None

    def strip_nets(self, flipped):
        first, second = (self.drain, self.source) if flipped else (self.source, self.drain)
        return [first if index % 2 == 0 else second for index in range(self.fingers + 1)]


@dataclass
class Space:
    """An empty stretch of a row: the diffusion breaks there and goes on `width` um further on."""

    width: float


@dataclass
class Gate:
    """A placed finger: its gate centre `x` in row coordinates and the strips on either side."""

    unit: Unit
    x: float
    left: int
    right: int
    l: float
    height: float
    finger: Finger
    dummy: bool = False
    lift: float = 0.0


@dataclass
class Strip:
    x: float
    net: str
    height: float
    real: bool = False
    lift: float = 0.0


@dataclass
class Row:
    units: list
    gates_up: bool = True
    dummies: bool = True
    ends: tuple = ()
    sd_nets: list = None
    gate_nets: list = None
    space_below: float = None
    shift: float = 0.0
    gates: list = field(default_factory=list)
    strips: list = field(default_factory=list)
    breaks: int = 0
    width: float = 0.0
    height: float = 0.0
    sd_offsets: dict = field(default_factory=dict)
    gate_offsets: dict = field(default_factory=dict)
    below: float = 0.0
    above: float = 0.0
    x0: float = 0.0
    base: float = 0.0
    shares_with: object = None
    centred: bool = False

    def y(self, u):
        return self.base + u if self.gates_up else self.base - u

    @property
    def bottom(self):
        return self.y(-self.below) if self.gates_up else self.y(self.above)

    @property
    def top(self):
        return self.y(self.above) if self.gates_up else self.y(-self.below)

    @property
    def left(self):
        return self.x0

    @property
    def right(self):
        return self.x0 + self.width

    def islands(self):
        """Runs of strips that share one diffusion, as index ranges."""
        runs, start = [], 0
        for index in range(1, len(self.strips)):
            if not any(g.left == index - 1 and g.right == index for g in self.gates):
                runs.append((start, index - 1))
                start = index
        runs.append((start, len(self.strips) - 1))
        return runs


def abuts(left, right):
    """Whether two units can share a strip: one model and one finger width."""
    return left.model == right.model and round(left.w, 3) == round(right.w, 3)


def orient(units, ends=(), breaks=()):
    """For each unit, whether to turn it (drain first) so that most neighbours share a strip.

    Breaks cost most, and a row end on a net outside `ends` costs more than a break. The
    diffusion always breaks before the units whose indices are in `breaks`. A drain
    strip left alone at the end of a diffusion costs a little, and turning a unit less, so
    that ties keep the order as written.
    """
    lone, turn, away = 1e-3, 1e-4, 2.0
    options = [(unit.flip,) if unit.flip is not None else (False, True) for unit in units]

    def shares(left, left_flip, right, right_flip):
        return abuts(left, right) and left.strip_nets(left_flip)[-1] == right.strip_nets(right_flip)[0]

    def end_cost(unit, flip, side):
        net = unit.strip_nets(flip)[side]
        return lone if net == unit.drain and net != unit.source else 0.0

    def row_end(unit, flip, side):
        return away if ends and unit.strip_nets(flip)[side] not in ends else 0.0

    costs = [{flip: end_cost(units[0], flip, 0) + row_end(units[0], flip, 0) + turn * flip for flip in options[0]}]
    choices = []
    for index in range(1, len(units)):
        previous, unit = units[index - 1], units[index]
        step, choice = {}, {}
        for flip in options[index]:
            candidates = []
            for before in options[index - 1]:
                cost = costs[-1][before] + turn * flip
                if index in breaks or not shares(previous, before, unit, flip):
                    cost += 1 + end_cost(previous, before, -1) + end_cost(unit, flip, 0)
                candidates.append((cost, before))
            step[flip], choice[flip] = min(candidates, key=lambda candidate: candidate[0])
        costs.append(step)
        choices.append(choice)
    flip = min(options[-1], key=lambda f: costs[-1][f] + end_cost(units[-1], f, -1) + row_end(units[-1], f, -1))
    flips = [flip]
    for choice in reversed(choices):
        flip = choice[flip]
        flips.append(flip)
    return list(reversed(flips))


class Spacing:
    """Spacing figures of the rows, taken from the kit's rules."""

    def __init__(self, kit):
        self.gap = draw.snap(kit, max(kit.rule("Act_b"), kit.rule("M1_b")), up=True)
        self.row_space = draw.snap(kit, max(kit.rule("Act_b"), kit.rule("Mn_e"), kit.rule("Gat_b"), kit.rule("M1_e")), up=True)
        self.pad = draw.pad_size(kit, "Metal1")
        self.gate_pitch = draw.snap(kit, self.landing + kit.rule("Mn_b"), up=True)
        contact = kit.rule("Cnt_a")
        self.tie_contact = (kit.rule("Cnt_e"), kit.rule("Cnt_e") + contact)
        self.tie_depth = kit.rule("Cnt_e") + contact + kit.rule("Cnt_d")
        self.endcap = kit.rule("Gat_c")

    @property
    def landing(self):
        """Height of a gate contact's landing on its track."""
        return max(GATE_TRACK, self.pad)


class Arranger:
    """Lays each row out along x, and sets the heights of its tracks above its base."""

    def __init__(self, kit, layout, spacing):
        self.kit = kit
        self.layout = layout
        self.spacing = spacing
        self.fingers = {}

    def finger(self, model, w, l):
        key = (model, round(w, 4), round(l, 4))
        if key not in self.fingers:
            self.fingers[key] = Finger(self.kit, self.layout, model, w, l)
        return self.fingers[key]

    def check(self, units):
        devices = [unit for unit in units if not isinstance(unit, Space)]
        if not devices:
            raise ParameterError("units", units, "a row needs at least one unit")
        kinds = {TYPES.get(unit.model) for unit in devices}
        if None in kinds or len(kinds) > 1:
            raise ParameterError("units", sorted({unit.model for unit in devices}),
                                 f"a row holds devices of one type, from {', '.join(TYPES)}")
        for space in units:
            if isinstance(space, Space) and not space.width >= 0:
                raise ParameterError("width", space.width, "a space in a row cannot be negative")
        for unit in devices:
            if isinstance(unit.fingers, bool) or not isinstance(unit.fingers, int) or unit.fingers < 1:
                raise ParameterError("fingers", unit.fingers, f"unit of {unit.device or unit.model} needs a positive integer")

    def arrange(self, row):
        """Turn the units, place strips and gates along x, and close both ends with dummies."""
        units, extra, breaks = [], {}, set()
        for item in row.units:
            if isinstance(item, Space):
                extra[len(units)] = extra.get(len(units), 0.0) + item.width
                breaks.add(len(units))
            else:
                units.append(item)
        flips = orient(units, row.ends, breaks)
        strips, gates = [], []
        x = 0.0
        previous = None
        for index, (unit, flip) in enumerate(zip(units, flips)):
            finger = self.finger(unit.model, unit.w, unit.l)
            half = finger.source.center().x - finger.active.left
            pitch = finger.drain.center().x - finger.source.center().x
            height = finger.active.height()
            nets = unit.strip_nets(flip)
            shared = (previous is not None and index not in breaks and abuts(previous[0], unit)
                      and strips[-1].net == nets[0])
            if not shared:
                if strips:
                    x = strips[-1].x + previous[1] + self.spacing.gap + half + extra.get(index, 0.0)
                    row.breaks += 1
                else:
                    x = half
                strips.append(Strip(x, nets[0], height))
            for finger_index in range(unit.fingers):
                left = len(strips) - 1
                strips.append(Strip(strips[-1].x + pitch, nets[finger_index + 1], height))
                gates.append(Gate(unit, strips[left].x + pitch / 2, left, left + 1, unit.l, height, finger))
            previous = (unit, half)
        if row.dummies:
            for side in (0, -1):
                end = gates[side]
                l = min(end.unit.l, DUMMY_LENGTH)
                finger = self.finger(end.unit.model, end.unit.w, l)
                pitch = finger.drain.center().x - finger.source.center().x
                edge = strips[end.left if side == 0 else end.right]
                dummy = Unit(end.unit.model, end.unit.w, l, edge.net, edge.net, edge.net, device="dummy")
                if side == 0:
                    for strip in strips:
                        strip.x += pitch
                    for gate in gates:
                        gate.x += pitch
                        gate.left += 1
                        gate.right += 1
                    strips.insert(0, Strip(edge.x - pitch, edge.net, edge.height))
                    gates.insert(0, Gate(dummy, edge.x - pitch / 2, 0, 1, l, edge.height, finger, dummy=True))
                else:
                    strips.append(Strip(edge.x + pitch, edge.net, edge.height))
                    gates.append(Gate(dummy, edge.x + pitch / 2, len(strips) - 2, len(strips) - 1, l,
                                      edge.height, finger, dummy=True))
        for gate in gates:
            if not gate.dummy:
                strips[gate.left].real = strips[gate.right].real = True
        half = gates[0].finger.source.center().x - gates[0].finger.active.left
        row.strips, row.gates = strips, gates
        row.width = strips[-1].x + half
        row.height = max(gate.height for gate in gates)
        if row.centred:
            # narrower fingers stand on the row's centre line, so that devices of unequal finger
            # widths share a centroid in y
            for gate in gates:
                gate.lift = draw.snap(self.kit, (row.height - gate.height) / 2)
                strips[gate.left].lift = strips[gate.right].lift = gate.lift

    def tracks(self, row, sd_nets, gate_nets):
        """Order the row's tracks and set their heights above the base."""
        nets = list(dict.fromkeys(strip.net for strip in row.strips))
        gates = list(dict.fromkeys(g.unit.gate for g in row.gates if not g.dummy))
        row.sd_nets = _order("sd_nets", sd_nets, nets)
        row.gate_nets = _order("gate_nets", gate_nets, gates)
        self.heights(row)

    def heights(self, row):
        """Track offsets from the base, and how far the row reaches below and above it."""
        kit, spacing = self.kit, self.spacing
        count = len(row.sd_nets)
        span = (count - 1) * SD_PITCH + SD_TRACK
        lowest = min(gate.height for gate in row.gates)
        base_side = spacing.tie_depth if row.dummies else spacing.endcap
        if span <= lowest + 1e-9:
            start = ((row.height if row.centred else lowest) + span) / 2 - SD_TRACK / 2
        elif span <= row.height + 1e-9:
            start = span - SD_TRACK / 2
        else:
            start = -(spacing.row_space + SD_TRACK / 2)
        offsets = [start - index * SD_PITCH for index in range(count)]
        below = max(base_side, -(offsets[-1] - SD_TRACK / 2)) if offsets else base_side
        row.sd_offsets = {net: draw.snap(kit, offset) for net, offset in zip(row.sd_nets, offsets)}
        first_gate = row.height + kit.rule("M1_b") + spacing.landing / 2
        if offsets:
            first_gate = max(first_gate, max(offsets) + SD_TRACK / 2 + spacing.row_space + GATE_TRACK / 2)
        row.gate_offsets = {net: draw.snap(kit, first_gate + index * spacing.gate_pitch, up=True)
                            for index, net in enumerate(row.gate_nets)}
        if row.gate_offsets:
            row.above = max(row.gate_offsets.values()) + spacing.landing / 2
        else:
            row.above = row.height + spacing.endcap
        row.below = draw.snap(kit, below, up=True)


class Stacker:
    """Places rows upwards in a column, and lets two facing rows share a gate track."""

    def __init__(self, kit, spacing):
        self.kit = kit
        self.spacing = spacing

    def stack(self, rows, x=0.0, y=0.0, width=None, align="centre"):
        if align not in ALIGNS:
            raise ParameterError("align", align, f"must be one of {', '.join(ALIGNS)}")
        widest = max(row.width for row in rows) if width is None else width
        previous = None
        for index, row in enumerate(rows):
            space = row.space_below if row.space_below is not None else (0.0 if index == 0 else self.spacing.row_space)
            slack = widest - row.width
            offset = slack * ALIGNS[align]
            row.x0 = draw.snap(self.kit, x + offset + row.shift)
            row.shares_with = None
            if row.space_below is None and self.shares_track(previous, row):
                row.base = previous.y(previous.gate_offsets[previous.gate_nets[-1]]) + row.gate_offsets[row.gate_nets[-1]]
                row.shares_with = previous
            else:
                y += space
                row.base = draw.snap(self.kit, y + row.below if row.gates_up else y + row.above, up=True)
            y = row.top
            previous = row
        return y

    def shares_track(self, lower, upper):
        """Whether two facing rows can land their gates on one track: same farthest net, and
        every pair of their contacts on it either coincides or clears the landing spacing."""
        if lower is None or not lower.gates_up or upper.gates_up or not lower.gate_nets or not upper.gate_nets:
            return False
        net = lower.gate_nets[-1]
        if upper.gate_nets[-1] != net:
            return False
        landing = self.spacing.landing
        clear = landing + self.kit.rule("V1_b")
        space = self.kit.rule("Gat_b")
        ends = {}
        for row in (lower, upper):
            # an off gate clears the shared landings when its own end stops a poly space short of them
            bottom = row.gate_offsets[net] - landing / 2
            on = [(row.x0 + g.x, max(g.l, landing)) for g in row.gates if not g.dummy and g.unit.gate == net]
            off = [(row.x0 + g.x, g.l) for g in row.gates
                   if (g.dummy or g.unit.gate != net) and bottom - self.gate_end(row, g) < space - 1e-9]
            ends[row.gates_up] = (on, off)
        for (on, _), (other_on, other_off) in ((ends[True], ends[False]), (ends[False], ends[True])):
            for x, width in on:
                for other, other_width in other_on:
                    gap = abs(x - other)
                    if 1e-6 < gap < clear:
                        return False
                    if (width + other_width) / 2 <= gap < (width + other_width) / 2 + space:
                        return False
                # the other row's gate ends that stop short of the track still reach its landings
                if any(abs(x - other) < (width + l) / 2 + space for other, l in other_off):
                    return False
        return True

    def gate_end(self, row, gate):
        """How far from the base a gate's poly reaches towards the gate tracks."""
        if gate.dummy:
            return gate.lift + gate.height + self.spacing.endcap
        return row.gate_offsets[gate.unit.gate] + self.spacing.landing / 2


class Painter:
    """Draws placed rows: fingers, gates and strips onto their tracks, and the dummies' ties."""

    def __init__(self, kit, cell, spacing, wiring):
        self.kit = kit
        self.cell = cell
        self.spacing = spacing
        self.wiring = wiring

    def _rect(self, layer, row, x1, u1, x2, u2):
        y1, y2 = row.y(u1), row.y(u2)
        return draw.rect(self.kit, self.cell, layer, row.x0 + x1, min(y1, y2), row.x0 + x2, max(y1, y2))

    def draw(self, row):
        kit, cell = self.kit, self.cell
        pad = self.spacing.pad
        for gate in row.gates:
            finger = gate.finger
            origin_x = row.x0 + row.strips[gate.left].x - finger.source.center().x
            if row.gates_up:
                origin_y = row.base + gate.lift - finger.active.bottom
            else:
                origin_y = row.base - gate.lift - gate.height - finger.active.bottom
            cell.insert(db.DCellInstArray(finger.cell.cell_index(), db.DTrans(db.DVector(origin_x, origin_y))))

        # gates
        for gate in row.gates:
            if gate.dummy:
                self.tie(row, gate)
                continue
            u = row.gate_offsets[gate.unit.gate]
            self._rect("GatPoly.drawing", row, gate.x - gate.l / 2, gate.lift + gate.height, gate.x + gate.l / 2, u)
            y = row.y(u)
            draw.poly_contact(kit, cell, row.x0 + gate.x, y, gate.l)
            box = db.DBox(row.x0 + gate.x - pad / 2, y - pad / 2, row.x0 + gate.x + pad / 2, y + pad / 2)
            draw.rect(kit, cell, "Metal1.drawing", box.left, box.bottom, box.right, box.top)
            draw.vias(kit, cell, "Metal1", box)
            self.wiring.note(row, "gate", gate.unit.gate, row.x0 + gate.x)

        # strips onto their tracks
        for strip in row.strips:
            if not strip.real:
                continue
            u = row.sd_offsets[strip.net]
            half = row.gates[0].finger.source.width() / 2
            start, end = strip.lift, strip.lift + strip.height
            low, high = min(start, u - pad / 2), max(end, u + pad / 2)
            if low < start or high > end:
                self._rect("Metal1.drawing", row, strip.x - half, low, strip.x + half, high)
            # a landing closer than the metal spacing to the strip's end runs on to it, leaving no notch
            space = kit.rule("M1_b")
            bottom = start if 0 < u - pad / 2 - start < space else u - pad / 2
            top = end if 0 < end - (u + pad / 2) < space else u + pad / 2
            self._rect("Metal1.drawing", row, strip.x - pad / 2, bottom, strip.x + pad / 2, top)
            y = row.y(u)
            box = db.DBox(row.x0 + strip.x - pad / 2, y - pad / 2, row.x0 + strip.x + pad / 2, y + pad / 2)
            draw.vias(kit, cell, "Metal1", box)
            self.wiring.note(row, "sd", strip.net, row.x0 + strip.x)

    def tie(self, row, gate):
        """Gate and outer strip of a dummy joined to its inner strip on Metal1 below the base."""
        kit = self.kit
        strips = (row.strips[gate.left], row.strips[gate.right])
        near, far = self.spacing.tie_contact
        depth = self.spacing.tie_depth
        contact = kit.rule("Cnt_a")
        enclosure = kit.rule("Cnt_d")
        landing = max(gate.l, contact + 2 * enclosure)
        self._rect("GatPoly.drawing", row, gate.x - gate.l / 2, -depth, gate.x + gate.l / 2, gate.lift)
        self._rect("GatPoly.drawing", row, gate.x - landing / 2, -depth, gate.x + landing / 2, -near + enclosure)
        self._rect("Cont.drawing", row, gate.x - contact / 2, -far, gate.x + contact / 2, -near)
        half = gate.finger.source.width() / 2
        # a narrow finger's strips stop short of its diffusion's edge, so the tie reaches up into them
        inset = gate.finger.source.bottom - gate.finger.active.bottom
        reach = gate.lift + (inset + gate.finger.source.height() / 2 if inset > 1e-9 else 0.0)
        self._rect("Metal1.drawing", row, strips[0].x - half, -(far + kit.rule("M1_c1")), strips[1].x + half, reach)

    def implant(self, rows):
        """One pSD box over PMOS rows and the gaps between them, which no PCell implant closes."""
        margin = self.kit.rule("pSD_c")
        left = min(row.left for row in rows) - margin
        right = max(row.right for row in rows) + margin
        bottom = min(row.bottom for row in rows)
        top = max(row.top for row in rows)
        return draw.rect(self.kit, self.cell, "pSD.drawing", left, bottom, right, top)


class Wiring:
    """Metal2 tracks between their outermost connections, and the straps and bars that join them."""

    def __init__(self, kit, cell):
        self.kit = kit
        self.cell = cell
        self.reach = {}
        self.straps = {}

    def note(self, row, kind, net, x):
        """Note a connection at `x` to a track of `row`; a gate track shared with the row below is that row's."""
        self.reach.setdefault((id(_owner(row, kind, net)), kind, net), []).append(x)

    def track_heights(self, net, rows):
        heights = []
        for row in rows:
            if net in row.sd_offsets:
                heights.append((row, "sd", row.y(row.sd_offsets[net])))
            if net in row.gate_offsets:
                heights.append((row, "gate", row.y(row.gate_offsets[net])))
        return heights

    def strap(self, net, x, rows, bottom=None, top=None, label=False):
        heights = self.track_heights(net, rows)
        if not heights and (bottom is None or top is None):
            raise ParameterError("net", net, "has no track to strap")
        ys = [y for _, _, y in heights]
        low = min(ys + ([bottom] if bottom is not None else [])) - SD_TRACK / 2
        high = max(ys + ([top] if top is not None else [])) + SD_TRACK / 2
        draw.rect(self.kit, self.cell, "Metal3.drawing", x - STRAP / 2, low, x + STRAP / 2, high)
        drawn = set()
        for row, kind, y in heights:
            self.note(row, kind, net, x)
            if round(y, 4) in drawn:
                continue
            drawn.add(round(y, 4))
            width = SD_TRACK if kind == "sd" else GATE_TRACK
            draw.vias(self.kit, self.cell, "Metal2", db.DBox(x - STRAP / 2, y - width / 2, x + STRAP / 2, y + width / 2))
        self.straps.setdefault(net, []).append((x, low, high))
        if label:
            kind, y = (heights[0][1], heights[0][2]) if heights else ("sd", bottom)
            width = SD_TRACK if kind == "sd" else GATE_TRACK
            draw.pin(self.kit, self.cell, "Metal3", db.DBox(x - STRAP / 2, y - width / 2, x + STRAP / 2, y + width / 2), net)
        return low, high

    def join(self, net, xs, y):
        kit, cell = self.kit, self.cell
        left, right = min(xs) - STRAP / 2, max(xs) + STRAP / 2
        draw.rect(kit, cell, "Metal4.drawing", left, y - STRAP / 2, right, y + STRAP / 2)
        for x in xs:
            if not any(abs(sx - x) < 1e-6 and low <= y - STRAP / 2 and y + STRAP / 2 <= high
                       for sx, low, high in self.straps.get(net, [])):
                raise ParameterError("net", net, f"has no strap at x = {x:.3f} that reaches y = {y:.3f}")
            draw.vias(kit, cell, "Metal3", db.DBox(x - STRAP / 2, y - STRAP / 2, x + STRAP / 2, y + STRAP / 2))

    def spans(self, net, rows):
        spans = []
        for row, kind, _ in self.track_heights(net, rows):
            xs = self.reach.get((id(_owner(row, kind, net)), kind, net))
            if xs:
                spans.append((min(xs), max(xs)))
        return spans

    def draw_tracks(self, rows):
        for row in rows:
            for kind, offsets in (("sd", row.sd_offsets), ("gate", row.gate_offsets)):
                width = SD_TRACK if kind == "sd" else GATE_TRACK
                for net, u in offsets.items():
                    if _owner(row, kind, net) is not row:
                        continue
                    y = row.y(u)
                    xs = self.reach.get((id(row), kind, net))
                    if not xs:
                        raise ParameterError("net", net, "has a track that nothing connects to")
                    low, high = min(xs), max(xs)
                    short = self.kit.rule("Mn_d") / width - width - (high - low)
                    if short > 0:
                        low, high = low - short / 2, high + short / 2
                    draw.wire(self.kit, self.cell, "Metal2", (draw.snap(self.kit, low), y),
                              (draw.snap(self.kit, high), y), width)


def _spacing(name):
    return property(lambda block: getattr(block.spacing, name))


class Block:
    """Rows of one cell, placed in columns, with the straps that join them."""

    # spacing figures, read only
    gap = _spacing("gap")
    row_space = _spacing("row_space")
    pad = _spacing("pad")
    gate_pitch = _spacing("gate_pitch")
    tie_contact = _spacing("tie_contact")
    tie_depth = _spacing("tie_depth")
    endcap = _spacing("endcap")

    def __init__(self, kit, layout, cell):
        self.kit = kit
        self.layout = layout
        self.cell = cell
        self.rows = []
        self.spacing = Spacing(kit)
        self.arranger = Arranger(kit, layout, self.spacing)
        self.stacker = Stacker(kit, self.spacing)
        self.wiring = Wiring(kit, cell)
        self.painter = Painter(kit, cell, self.spacing, self.wiring)
        self.fingers = self.arranger.fingers
        self.reach = self.wiring.reach
        self.straps = self.wiring.straps

    def finger(self, model, w, l):
        return self.arranger.finger(model, w, l)

    def add_row(self, units, gates_up=True, dummies=True, sd_nets=None, gate_nets=None, space_below=None, ends=(),
                centred=False):
        """Queue a row and lay it out along x. `sd_nets` and `gate_nets` give the order of its
        tracks, nearest the gates first; by default they follow the order of the units. `ends`
        names the nets that the row should end on, where its dummies stand. A `centred` row stands
        its narrower fingers on its centre line instead of on its base."""
        self.arranger.check(units)
        row = self.layout_row(units, gates_up, dummies, space_below, ends, centred)
        self.arranger.tracks(row, sd_nets, gate_nets)
        self.rows.append(row)
        return row

    def layout_row(self, units, gates_up=True, dummies=True, space_below=None, ends=(), centred=False):
        """A row laid out along x, without queuing it; its gates give the centroids of a trial order."""
        self.arranger.check(units)
        row = Row(list(units), gates_up, dummies, tuple(ends), None, None, space_below, centred=centred)
        self.arranger.arrange(row)
        return row

    def stack(self, rows, x=0.0, y=0.0, width=None, align="centre"):
        """Place `rows` upwards from `y` within `width` from `x`; returns the top of the last row.

        A row whose gates face down onto a row whose gates face up shares their farthest gate
        track when both name the same net there.
        """
        return self.stacker.stack(rows, x, y, width, align)

    def draw_rows(self, rows=None):
        for row in rows or self.rows:
            self.painter.draw(row)

    def implant(self, rows):
        """One pSD box over PMOS rows and the gaps between them, which no PCell implant closes."""
        return self.painter.implant(rows)

    def track_heights(self, net, rows=None):
        return self.wiring.track_heights(net, rows or self.rows)

    def strap(self, net, x, rows=None, bottom=None, top=None, label=False):
        """A vertical Metal3 strap of `net` at `x`, with a via onto every track of that net in `rows`."""
        return self.wiring.strap(net, x, rows or self.rows, bottom, top, label)

    def join(self, net, xs, y):
        """A Metal4 bar at height `y` joining the Metal3 straps of `net` at `xs`."""
        self.wiring.join(net, xs, y)

    def spans(self, net, rows=None):
        """For each track of `net` in `rows` that something already reaches, its leftmost and
        rightmost connection; call it after draw_rows."""
        return self.wiring.spans(net, rows or self.rows)

    def draw_tracks(self, rows=None):
        """Each track, from its leftmost to its rightmost connection."""
        self.wiring.draw_tracks(rows or self.rows)

    def centroid(self, device, rows=None):
        """The mean gate centre of a device's fingers, weighted by gate area."""
        total = sx = sy = 0.0
        for row in rows or self.rows:
            for gate in row.gates:
                if gate.dummy or gate.unit.device != device:
                    continue
                area = gate.l * gate.height
                total += area
                sx += area * (row.x0 + gate.x)
                sy += area * row.y(gate.lift + gate.height / 2)
        if not total:
            raise ParameterError("device", device, "has no finger in these rows")
        return sx / total, sy / total


def _owner(row, kind, net):
    """The row whose track it is: a gate track shared with the row below is that row's."""
    if kind == "gate" and row.shares_with is not None and net == row.gate_nets[-1]:
        return row.shares_with
    return row


def _order(name, given, nets):
    if given is None:
        return nets
    missing = [net for net in nets if net not in given]
    if missing:
        raise ParameterError(name, list(given), f"no track for net {missing[0]} of a row")
    return [net for net in given if net in nets]


def nearest_reach(spans):
    """The interval of x over which a strap adds the least track length to reach every span
    (low, high)."""
    if not spans:
        raise ParameterError("spans", spans, "no track to reach")

    def added(x):
        return sum(max(0.0, low - x) + max(0.0, x - high) for low, high in spans)

    points = sorted({value for span in spans for value in span})
    least = min(added(x) for x in points)
    best = [x for x in points if added(x) <= least + 1e-9]
    return best[0], best[-1]


def legalize(straps, left, right, step=0.05):
    """A place for each strap (net, wanted x, low, high, space), taken in order: the one nearest
    its wanted x that keeps the strap within left and right and, from every strap of another net
    placed before it whose span in y comes within STRAP of its own, a centre distance of at least
    STRAP plus the larger of their spaces."""
    placed = []
    for net, wanted, low, high, space in straps:
        least, most = left + STRAP / 2, right - STRAP / 2
        if least > most:
            raise ParameterError("straps", net, f"no room between x = {left:.3f} and {right:.3f}")
        start = min(max(wanted, least), most)
        limit = int((most - least) / step) + 2
        for index in range(2 * limit + 1):
            offset = (index + 1) // 2 * step * (1 if index % 2 else -1)
            x = start + offset
            if not least - 1e-9 <= x <= most + 1e-9:
                continue
            if all(other == net or high + STRAP <= other_low or other_high + STRAP <= low
                   or abs(x - other_x) >= STRAP + max(space, other_space) - 1e-9
                   for other, other_x, other_low, other_high, other_space in placed):
                break
        else:
            raise ParameterError("straps", net, f"no place between x = {left:.3f} and {right:.3f}")
        placed.append((net, x, low, high, space))
    return [x for _, x, _, _, _ in placed]
