"""Two MOS devices of one kind on one common centroid, in two rows on shared diffusion, inside a ring.

The upper row follows A B B A A B ... and the lower row is its complement, as in source_pair, so
both devices share one centroid in x and in y. Each terminal of the two devices is either one
net (shared) or two. Units that face each other on one net share their strip, and the
diffusion breaks elsewhere. The rows face each other across their gate tracks, Metal3 straps
mirrored about the centre join the rows, and a p+ ring (NMOS) or an n+ ring in NWell (PMOS)
carries the body. A terminal on the body's net is strapped down to the ring.
"""

import klayout.db as db

from . import draw
from .device import check_size
from .guard_ring import add_ring, check_space, check_width, implant_margin
from .kit import ParameterError
from .rows import SD_TRACK, STRAP, STRAP_PITCH, TYPES, Block, Unit
from .source_pair import pattern

TERMINALS = ("drain", "gate", "source")
LETTERS = {"drain": "D", "gate": "G", "source": "S"}
RING = {"n": "p", "p": "n"}
RING_SPACE = 0.4


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(name, value, "must be a number in um")
    return float(value)


def check(kit, model, w, l, fingers, shared):
    """The finger width, or ParameterError for a pair that cannot be drawn."""
    models = (model, model) if isinstance(model, str) else tuple(model)
    if len(models) != 2 or any(m not in TYPES for m in models):
        raise ParameterError("model", model, f"a matched pair is two of {', '.join(TYPES)}")
    if models[0] != models[1]:
        raise ParameterError("model", model, "the two devices of a matched pair must be of one kind")
    for terminal in shared:
        if terminal not in TERMINALS:
            raise ParameterError("shared", list(shared), f"unknown terminal {terminal!r}; known: {', '.join(TERMINALS)}")
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 2:
        raise ParameterError("fingers", fingers, "must be an integer of at least 2 for each device")
    if fingers % 2:
        raise ParameterError("fingers", fingers, "is odd, so the two rows cannot hold half of each device's fingers")
    w, l = _number("w", w), _number("l", l)
    return models[0], check_size(kit, w, l, fingers), l


def port_nets(shared, nets=None):
    """{terminal: (net of A, net of B)}, from the caller's names or the default ones (G, or GA and GB)."""
    nets = dict(nets or {})
    unknown = sorted(set(nets) - set(TERMINALS))
    if unknown:
        raise ParameterError("nets", nets, f"unknown terminal {unknown[0]!r}; known: {', '.join(TERMINALS)}")
    result = {}
    for terminal in TERMINALS:
        letter = LETTERS[terminal]
        given = nets.get(terminal)
        if terminal in shared:
            given = given or letter
            if not isinstance(given, str) or not given:
                raise ParameterError("nets", nets, f"the shared {terminal} takes one net name")
            result[terminal] = (given, given)
        else:
            given = given or (letter + "A", letter + "B")
            if isinstance(given, str) or len(given) != 2 or not all(isinstance(n, str) and n for n in given):
                raise ParameterError("nets", nets, f"the separate {terminal} takes two net names")
            if given[0] == given[1]:
                raise ParameterError("nets", nets, f"the {terminal} is separate but both devices name {given[0]}")
            result[terminal] = tuple(given)
    return result


def _track_order(nets):
    """Source and drain nets of the lower row, nearest the gates first: each drain beside its source."""
    (drain_a, drain_b), (source_a, source_b) = nets["drain"], nets["source"]
    order = [drain_a, source_a, source_b, drain_b]
    return list(dict.fromkeys(order))


def _strap_slots(nets):
    """Net and slot of each Metal3 strap: the shared nets in the middle, A's own nets to the left
    and B's mirrored to the right, drains innermost and gates outermost."""
    middle, sides = [], []
    for terminal in ("drain", "source", "gate"):
        first, second = nets[terminal]
        if first == second:
            middle.append(first)
        else:
            sides.append((first, second))
    order = [first for first, _ in reversed(sides)] + middle + [second for _, second in sides]
    order = list(dict.fromkeys(order))
    return {net: index - (len(order) - 1) / 2 for index, net in enumerate(order)}


def matched_pair(kit, layout, model, w, l, fingers, shared=(), nets=None, body="B", name="matched_pair",
                 devices=("MA", "MB"), ring_width=None, ring_space=RING_SPACE):
    """Draw devices A and B, each w/l um in `fingers` fingers, and return the new cell.

    `shared` lists the terminals ("drain", "gate", "source") that are one net; `nets` names them,
    one net for a shared terminal and (A, B) for a separate one; `body` labels the ring.
    """
    model, finger, l = check(kit, model, w, l, fingers, tuple(shared))
    nets = port_nets(tuple(shared), nets)
    ring_width = check_width(kit, ring_width)
    check_space(kit, ring_space, 2 * implant_margin(kit, "p"), "which keeps the ring's implant off the devices")
    if not isinstance(body, str) or not body:
        raise ParameterError("body", body, "the ring takes one net name")

    return draw.cleanly(layout, _draw, kit, layout, model, finger, l, fingers, nets, body, name, devices, ring_width,
                        ring_space)


def plan(kit, layout, cell, model, finger, l, fingers, nets, devices=("MA", "MB")):
    """The two rows of the pair in a Block of `cell`, stacked but not drawn."""
    def unit(letter):
        index = 0 if letter == "A" else 1
        return Unit(model, finger, l, nets["gate"][index], nets["source"][index], nets["drain"][index],
                    device=devices[index])

    block = Block(kit, layout, cell)
    upper = pattern(fingers)
    lower = ["B" if letter == "A" else "A" for letter in upper]
    sd_nets = _track_order(nets)
    gates = list(dict.fromkeys(nets["gate"]))
    quiet = tuple(net for net in dict.fromkeys(nets["source"]) if nets["source"][0] == nets["source"][1])

    # the rows face each other across their gate tracks, mirrored
    rows = [block.add_row([unit(letter) for letter in lower], gates_up=True, sd_nets=sd_nets, gate_nets=gates, ends=quiet),
            block.add_row([unit(letter) for letter in upper], gates_up=False, sd_nets=sd_nets[::-1],
                          gate_nets=gates[::-1], ends=quiet)]
    block.stack(rows)
    return block


def _draw(kit, layout, model, finger, l, fingers, nets, body, name, devices, ring_width, ring_space):
    kind = TYPES[model]
    cell = layout.create_cell(name)
    block = plan(kit, layout, cell, model, finger, l, fingers, nets, devices)
    rows = block.rows
    block.draw_rows()
    if kind == "p":
        block.implant(rows)

    # metal3 straps, mirrored about the centre
    centre = (rows[0].left + rows[0].right) / 2
    middle = draw.snap(kit, (rows[0].top + rows[1].bottom) / 2)
    placed = {}
    for net, slot in _strap_slots(nets).items():
        x = draw.snap(kit, centre + slot * STRAP_PITCH)
        placed[net] = x
        block.strap(net, x)
        draw.pin(kit, cell, "Metal3", db.DBox(x - STRAP / 2, middle - SD_TRACK / 2, x + STRAP / 2, middle + SD_TRACK / 2), net)
    block.draw_tracks()

    # ring, with the body's own terminal strapped down to it
    inner = cell.dbbox().enlarged(ring_space, ring_space)
    outer = add_ring(kit, cell, inner, body, RING[kind], ring_width)
    if body in placed:
        x = placed[body]
        rail = (outer.bottom + inner.bottom) / 2
        low = min(y for _, _, y in block.track_heights(body)) - SD_TRACK / 2
        draw.rect(kit, cell, "Metal3.drawing", x - STRAP / 2, rail - ring_width / 2, x + STRAP / 2, low)
        draw.via_stack(kit, cell, "Metal1", "Metal3",
                       db.DBox(x - STRAP / 2, rail - ring_width / 2, x + STRAP / 2, rail + ring_width / 2))
    return cell


def from_schematic(kit, layout, name, sheet):
    """The pair of a cell schematic that holds exactly two kit MOS devices of one size."""
    from .schematic import SchematicError

    devices = [i for i in sheet.instances if i.model in TYPES]
    others = [i for i in sheet.instances if i.model not in TYPES]
    if len(devices) != 2 or others:
        raise SchematicError(f"{sheet.path}: a matched pair holds two kit MOS devices and nothing else, "
                             f"not {', '.join(i.name for i in sheet.instances) or 'nothing'}")
    first, second = devices
    if first.model != second.model:
        raise SchematicError(f"{sheet.path}: {first.name} is {first.model} and {second.name} {second.model}; "
                             "a matched pair is of one kind")
    sizes = []
    for device in devices:
        for key in ("w", "l", "ng"):
            if key not in device.params:
                raise SchematicError(f"{sheet.path}: {device.name} gives no {key}")
        if device.params.get("m", 1) != 1:
            raise SchematicError(f"{sheet.path}: {device.name} has m other than 1; give its fingers as ng")
        sizes.append((round(device.params["w"] * 1e6, 4), round(device.params["l"] * 1e6, 4),
                      int(round(device.params["ng"]))))
    if sizes[0] != sizes[1]:
        raise SchematicError(f"{sheet.path}: {first.name} and {second.name} differ in size; the pair is matched")
    if first.nets[3] != second.nets[3]:
        raise SchematicError(f"{sheet.path}: {first.name} and {second.name} have different bodies, "
                             f"{first.nets[3]} and {second.nets[3]}; one ring carries both")
    nets, shared = {}, []
    for index, terminal in enumerate(("drain", "gate", "source")):
        pair = (first.nets[index], second.nets[index])
        if pair[0] == pair[1]:
            shared.append(terminal)
            nets[terminal] = pair[0]
        else:
            nets[terminal] = pair
    w, l, fingers = sizes[0]
    return matched_pair(kit, layout, first.model, w, l, fingers, shared, nets, body=first.nets[3], name=name,
                        devices=(first.name, second.name))
