"""Two matched rppd resistors interdigitated in one row of equal segments, inside a p+ ring."""

import klayout.db as db

from . import draw
from .guard_ring import add_ring, check_width
from .kit import ParameterError
from .schematic import SchematicError
from .segments import Row, Segment, check_count, check_ring, check_size, limit

JOINS = ("series", "parallel")
NETS = (("A1", "A2"), ("B1", "B2"))
SUBSTRATE = "SUB"
RING_SPACE = 0.5

# longest segment the schematic generator folds to
LONGEST = 25.0


def order(segments):
    """The resistor at each place of the row (0 for A, 1 for B) in the order A B B A A B B A, dummies left out."""
    return [0 if index % 4 in (0, 3) else 1 for index in range(2 * segments)]


def _check_nets(nets, sub):
    def name(value):
        return isinstance(value, str) and value != "" and value.split() == [value]

    if not (isinstance(nets, (tuple, list)) and len(nets) == 2
            and all(isinstance(ends, (tuple, list)) and len(ends) == 2 and all(name(net) for net in ends) for ends in nets)):
        raise ParameterError("nets", nets, "must be two pairs of net names, ((A1, A2), (B1, B2))")
    for resistor, ends in zip("AB", nets):
        if ends[0] == ends[1]:
            raise ParameterError("nets", nets, f"both ends of {resistor} are on {ends[0]}, which shorts it")
    if not name(sub):
        raise ParameterError("sub", sub, "must be a net name")


def check(kit, w, l, segments, join="series", nets=NETS, sub=SUBSTRATE, ring_width=None, ring_space=RING_SPACE):
    check_count(segments)
    if segments < 2 or segments % 2:
        raise ParameterError("segments", segments, "must be even and at least 2, so that both resistors share one centroid")
    if join not in JOINS:
        raise ParameterError("join", join, "must be 'series' or 'parallel'")
    check_size(kit, "w", w, segments if join == "parallel" else 1)
    check_size(kit, "l", l, segments if join == "series" else 1)
    _check_nets(nets, sub)
    check_ring(kit, ring_width, ring_space)


def resistor_pair(kit, layout, w, l, segments, join="series", nets=NETS, sub=SUBSTRATE, name="resistor_pair",
                  ring_width=None, ring_space=RING_SPACE):
    """Draw two rppd resistors of w x l um, each in `segments` segments, and return the new cell."""
    check(kit, w, l, segments, join, nets, sub, ring_width, ring_space)
    nets = tuple(tuple(ends) for ends in nets)
    return draw.cleanly(layout, _draw, kit, layout, w, l, segments, join, nets, sub, name, ring_width, ring_space)


def _wires(segments, join, nets):
    """Every wire as (side, net, places). A joint's net is the tuple (resistor, joint), and place 0 is the left dummy."""
    places = [[], []]
    for place, resistor in enumerate(order(segments), start=1):
        places[resistor].append(place)

    wires = []
    for resistor, ends in enumerate(nets):
        own = places[resistor]
        if join == "series":
            wires.append(("bottom", ends[0], own[:1]))
            for joint in range(1, segments):
                side = "top" if joint % 2 else "bottom"
                wires.append((side, (resistor, joint), own[joint - 1:joint + 1]))
            wires.append(("bottom", ends[1], own[-1:]))
        else:
            # B is turned over where that puts an end it shares with A on A's side
            turned = resistor == 1 and (nets[0][0] == nets[1][1] or nets[0][1] == nets[1][0])
            first, second = ("top", "bottom") if turned else ("bottom", "top")
            wires.append((first, ends[0], own))
            wires.append((second, ends[1], own))

    merged = {}
    for side, net, own in wires:
        merged.setdefault((side, net), []).extend(own)
    return [(side, net, sorted(set(own))) for (side, net), own in merged.items()]


def assign_tracks(spans, space):
    """Give each span (left, right), taken by its left end, the nearest track that it clears by `space`."""
    ends = []
    tracks = [None] * len(spans)
    for index in sorted(range(len(spans)), key=lambda index: spans[index]):
        left, right = spans[index]
        for track, end in enumerate(ends):
            if left >= end + space - 1e-9:
                break
        else:
            track = len(ends)
            ends.append(None)
        ends[track] = right
        tracks[index] = track
    return tracks


def _draw(kit, layout, w, l, segments, join, nets, sub, name, ring_width, ring_space):
    if join == "series":
        segment = Segment(kit, layout, w, round(l / segments, 6))
    else:
        segment = Segment(kit, layout, round(w / segments, 6), l)
    cell = layout.create_cell(name)
    row = Row(kit, cell, segment, 2 * segments)

    width = draw.pad_size(kit, "Metal2")
    space = kit.rule("Mn_b")
    pitch = draw.snap(kit, width + space, up=True)
    landing = draw.pad_size(kit, "Metal1")
    nearest = {"top": draw.snap(kit, segment.top.top + space + width / 2, up=True),
               "bottom": -draw.snap(kit, -segment.bottom.bottom + space + width / 2, up=True)}
    outward = {"top": 1, "bottom": -1}

    def x_of(place):
        return draw.snap(kit, row.head(place, "top").center().x)

    # tracks, per side; a wire to the ring runs out to the nearer side of the row
    wires = _wires(segments, join, nets)
    spans = {}
    for index, (side, net, places) in enumerate(wires):
        left, right = x_of(places[0]) - width / 2, x_of(places[-1]) + width / 2
        if net == sub:
            if places[0] - 1 <= 2 * segments - places[-1]:
                left = float("-inf")
            else:
                right = float("inf")
        spans[index] = (left, right)
    track_of = {}
    for side in ("top", "bottom"):
        indices = [index for index, wire in enumerate(wires) if wire[0] == side]
        for index, track in zip(indices, assign_tracks([spans[index] for index in indices], space)):
            track_of[index] = track

    # wires on Metal2, stubs on Metal1 up to them
    tracks = {}
    for index, (side, net, places) in enumerate(wires):
        y = round(nearest[side] + outward[side] * track_of[index] * pitch, 6)
        tracks[index] = y
        draw.wire(kit, cell, "Metal2", (x_of(places[0]), y), (x_of(places[-1]), y), width)
        for place in places:
            x = x_of(place)
            head = row.head(place, side).center().y
            draw.rect(kit, cell, "Metal1.drawing", x - landing / 2, head, x + landing / 2, y + outward[side] * landing / 2)
            draw.vias(kit, cell, "Metal1", db.DBox(x - landing / 2, y - landing / 2, x + landing / 2, y + landing / 2))

    # one pin for each end net but the ring's
    labelled = set()
    for index, (side, net, places) in enumerate(wires):
        if isinstance(net, str) and net != sub and net not in labelled:
            x, y = x_of(places[0]), tracks[index]
            draw.pin(kit, cell, "Metal2", db.DBox(x - width / 2, y - width / 2, x + width / 2, y + width / 2), net)
            labelled.add(net)

    # ring, the dummies' heads, and the ends on the ring's net
    inner = cell.dbbox().enlarged(ring_space, ring_space)
    outer = add_ring(kit, cell, inner, sub, "p", ring_width)
    row.tie_dummies(kit, cell, inner)
    ring = check_width(kit, ring_width)
    for index, (side, net, places) in enumerate(wires):
        if net != sub:
            continue
        y = tracks[index]
        if spans[index][0] == float("-inf"):
            start, edge, inward = x_of(places[0]), outer.left, ring
        else:
            start, edge, inward = x_of(places[-1]), outer.right, -ring
        draw.rect(kit, cell, "Metal2.drawing", start, y - width / 2, edge, y + width / 2)
        draw.vias(kit, cell, "Metal1", db.DBox(edge, y - width / 2, edge + inward, y + width / 2))
    return cell


def folding(kit, w, l):
    """The join and segment count for two resistors of w x l um."""
    if w / 2 + 1e-9 >= limit(kit, "rppd_minW") and l <= LONGEST + 1e-9:
        return "parallel", 2
    segments = 2
    while l / segments > LONGEST + 1e-9:
        segments += 2
    return "series", segments


def resistor_pair_from_schematic(kit, layout, name, sheet):
    """The pair of a cell schematic that holds exactly two rppd devices of one size and nothing else."""
    where = sheet.path
    for device in sheet.instances:
        if device.model != "rppd":
            raise SchematicError(f"{where}: {device.name} is {device.model}, not rppd")
    if len(sheet.instances) != 2:
        names = " ".join(device.name for device in sheet.instances) or "none"
        raise SchematicError(f"{where}: a resistor pair holds exactly two rppd devices, not {len(sheet.instances)} ({names})")
    for device in sheet.instances:
        for key in ("w", "l"):
            if key not in device.params:
                raise SchematicError(f"{where}: {device.name} gives no {key}")
        for key, value in (("m", 1), ("b", 0)):
            if device.params.get(key, value) != value:
                raise SchematicError(f"{where}: {device.name} has {key}={device.params[key]:g}; a pair's resistors "
                                     f"have m=1 and b=0")
    first, second = sheet.instances
    if any(abs(second.params[key] - first.params[key]) > 1e-12 * abs(first.params[key]) for key in ("w", "l")):
        raise SchematicError(f"{where}: {second.name} differs in size from {first.name}; both resistors of the pair "
                             "must have the same w and l")
    if first.nets[2] != second.nets[2]:
        raise SchematicError(f"{where}: the bodies of {first.name} and {second.name} are on different nets "
                             f"({first.nets[2]}, {second.nets[2]}); both stand in one ring")
    used = set(first.nets) | set(second.nets)
    if set(sheet.pins) != used:
        raise SchematicError(f"{where}: the ports must be exactly the resistors' nets {' '.join(sorted(used))}, "
                             f"not {' '.join(sheet.pins)}")

    w, l = round(first.params["w"] * 1e6, 4), round(first.params["l"] * 1e6, 4)
    join, segments = folding(kit, w, l)
    nets = (tuple(first.nets[:2]), tuple(second.nets[:2]))
    return resistor_pair(kit, layout, w, l, segments, join, nets, first.nets[2], name=name)
