"""Rows of single-finger devices, strapped on Metal2 tracks and joined across rows by Metal3.

Every unit of a row stands on the same diffusion baseline. Its source and drain strips run
down on Metal1 to the row's source and drain tracks below it, and its gate runs up in poly to
the row's gate tracks above it. A vertical Metal3 strap of a net meets every track of that
net. Tracks are drawn last, each from its leftmost to its rightmost connection.
"""

from dataclasses import dataclass, field

import klayout.db as db

from . import draw
from .device import Finger
from .kit import ParameterError

TRACK = 0.5
PITCH = 0.8
STRAP = 0.5
STRAP_PITCH = 1.0
GATE_GAP = 0.6
TRACK_GAP = 0.6


@dataclass
class Unit:
    model: str
    w: float
    l: float
    gate: str = ""
    source: str = ""
    drain: str = ""
    dummy: bool = False


@dataclass
class Row:
    units: list
    space_below: float
    sd_nets: list
    gate_nets: list
    base: float = 0.0
    height: float = 0.0
    tracks: dict = field(default_factory=dict)
    gate_tracks: dict = field(default_factory=dict)
    top: float = 0.0
    bottom: float = 0.0


class Block:
    """Rows stacked upwards from y = 0, each row given as a list of units."""

    def __init__(self, kit, layout, cell):
        self.kit = kit
        self.layout = layout
        self.cell = cell
        self.rows = []
        self.fingers = {}
        self.gap = draw.snap(kit, max(kit.rule("Act_b"), kit.rule("M1_b")), up=True)
        self.left = 0.0
        self.right = 0.0
        self.straps = {}
        self.reach = {}

    def finger(self, unit):
        key = (unit.model, round(unit.w, 4), round(unit.l, 4))
        if key not in self.fingers:
            self.fingers[key] = Finger(self.kit, self.layout, unit.model, unit.w, unit.l)
        return self.fingers[key]

    def width_of(self, units):
        widths = [self.finger(u).active.width() for u in units]
        return sum(widths) + self.gap * (len(units) - 1)

    def add_row(self, units, sd_nets, gate_nets, space_below=PITCH - TRACK):
        """Queue a row; `sd_nets` and `gate_nets` give the order of its tracks, nearest the devices first."""
        for unit in units:
            if unit.dummy:
                continue
            for net in (unit.source, unit.drain):
                if net not in sd_nets:
                    raise ParameterError("sd_nets", sd_nets, f"no track for net {net} of a row")
            if unit.gate not in gate_nets:
                raise ParameterError("gate_nets", gate_nets, f"no gate track for net {unit.gate} of a row")
        row = Row(units, space_below, list(sd_nets), list(gate_nets))
        self.rows.append(row)
        return row

    def place(self, y=0.0, x=0.0):
        """Fix the height of every queued row, from `y` upwards, and centre the rows on one axis."""
        widest = max(self.width_of(row.units) for row in self.rows)
        self.left, self.right = x, x + widest
        for row in self.rows:
            y += row.space_below
            row.bottom = y
            row.base = y + TRACK_GAP + (len(row.sd_nets) - 1) * PITCH + TRACK / 2
            row.height = max(self.finger(u).active.height() for u in row.units)
            for index, net in enumerate(row.sd_nets):
                row.tracks[net] = row.base - TRACK_GAP - index * PITCH
            gate_base = row.base + row.height + GATE_GAP
            for index, net in enumerate(row.gate_nets):
                row.gate_tracks[net] = gate_base + index * PITCH
            row.top = gate_base + (len(row.gate_nets) - 1) * PITCH + TRACK / 2
            y = row.top
        return y

    def draw_rows(self, ring_net_of):
        """Draw units, strips and gates; `ring_net_of(model)` names a dummy's net."""
        for row in self.rows:
            start = self.left + (self.right - self.left - self.width_of(row.units)) / 2
            x = start
            for unit in row.units:
                finger = self.finger(unit)
                self._draw_unit(row, unit, finger, x - finger.active.left, ring_net_of(unit.model))
                x += finger.active.width() + self.gap

    def _reach(self, y, x):
        self.reach.setdefault(round(y, 4), []).append(x)

    def draw_tracks(self):
        """Each track, from its leftmost to its rightmost connection."""
        for row in self.rows:
            for net, y in list(row.tracks.items()) + list(row.gate_tracks.items()):
                xs = self.reach.get(round(y, 4))
                if not xs:
                    raise ParameterError("net", net, "has a track that nothing connects to")
                draw.wire(self.kit, self.cell, "Metal2", (min(xs), y), (max(xs), y), TRACK)

    def _draw_unit(self, row, unit, finger, x, ring_net):
        kit, cell = self.kit, self.cell
        cell.insert(db.DCellInstArray(finger.cell.cell_index(), db.DTrans(db.DVector(x, row.base - finger.active.bottom))))
        dy = row.base - finger.active.bottom
        gate = finger.gate.moved(x, dy)
        source = finger.source.moved(x, dy)
        drain = finger.drain.moved(x, dy)
        pad = draw.pad_size(kit, "Metal1")
        gate_x = gate.center().x
        gate_net = ring_net if unit.dummy else unit.gate
        gate_y = row.gate_tracks[row.gate_nets[0]] if unit.dummy else row.gate_tracks[gate_net]
        top = max(row.gate_tracks.values()) + TRACK / 2

        draw.rect(kit, cell, "GatPoly.drawing", gate.left, gate.top - 0.01, gate.right, top)
        draw.poly_contact(kit, cell, gate_x, gate_y, gate.width())
        lowest = min(row.tracks.values()) - TRACK / 2
        nets = ((source, ring_net if unit.dummy else unit.source), (drain, ring_net if unit.dummy else unit.drain))
        for strip, net in nets:
            draw.rect(kit, cell, "Metal1.drawing", strip.left, lowest, strip.right, strip.bottom + 0.1)
            y = row.tracks[net]
            box = db.DBox(strip.center().x - pad / 2, y - TRACK / 2, strip.center().x + pad / 2, y + TRACK / 2)
            draw.rect(kit, cell, "Metal1.drawing", box.left, box.bottom, box.right, box.top)
            draw.vias(kit, cell, "Metal1", box)
            self._reach(y, strip.center().x)

        if unit.dummy:
            # gate, source and drain of a dummy joined on Metal1 above the channel
            for strip in (source, drain):
                draw.rect(kit, cell, "Metal1.drawing", strip.left, strip.top - 0.1, strip.right, gate_y + TRACK / 2)
            draw.rect(kit, cell, "Metal1.drawing", source.left, gate_y - TRACK / 2, drain.right, gate_y + TRACK / 2)
            return
        box = db.DBox(gate_x - pad / 2, gate_y - TRACK / 2, gate_x + pad / 2, gate_y + TRACK / 2)
        draw.rect(kit, cell, "Metal1.drawing", box.left, box.bottom, box.right, box.top)
        draw.vias(kit, cell, "Metal1", box)
        self._reach(gate_y, gate_x)

    def track_heights(self, net):
        heights = []
        for row in self.rows:
            for tracks in (row.tracks, row.gate_tracks):
                if net in tracks:
                    heights.append(tracks[net])
        return heights

    def strap(self, net, x, bottom=None, top=None, label=False):
        """A vertical Metal3 strap of `net` at `x`, with a via onto every track of that net."""
        heights = self.track_heights(net)
        if not heights and (bottom is None or top is None):
            raise ParameterError("net", net, "has no track to strap")
        low = min(heights + ([bottom] if bottom is not None else [])) - TRACK / 2
        high = max(heights + ([top] if top is not None else [])) + TRACK / 2
        draw.rect(self.kit, self.cell, "Metal3.drawing", x - STRAP / 2, low, x + STRAP / 2, high)
        for y in heights:
            draw.vias(self.kit, self.cell, "Metal2", db.DBox(x - STRAP / 2, y - TRACK / 2, x + STRAP / 2, y + TRACK / 2))
            self._reach(y, x)
        self.straps[net] = (x, low, high)
        if label:
            y = heights[0]
            draw.pin(self.kit, self.cell, "Metal3", db.DBox(x - STRAP / 2, y - TRACK / 2, x + STRAP / 2, y + TRACK / 2), net)
        return low, high
