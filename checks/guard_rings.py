#!/usr/bin/env python3
"""Guard-ring check: every device of a layout lies inside a closed ring of tap diffusion.

A ring counts when its tap diffusion is one closed loop around the device, the Metal1 over
that diffusion is a closed loop too and is contacted to it, and a label on the connected
Metal1 names its net. NMOS devices and rppd bodies on the substrate need a p+ ring;
PMOS devices in NWell need an n+ ring. Only the GDS is read.

    python3 checks/guard_rings.py LAYOUT.gds [...]

Exit status: 0 when every layout passes, 1 when one fails, 2 when one cannot be read.
"""

import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "psd": (14, 0),
    "nwell": (31, 0), "polyres": (128, 0),
}
LABELS = [(8, 0), (8, 1), (8, 2), (8, 25)]


class Unreadable(Exception):
    pass


@dataclass
class Ring:
    kind: str
    polygon: db.Polygon
    holes: db.Region
    net: str = ""
    problems: list = field(default_factory=list)
    devices: int = 0

    def where(self, dbu):
        box = self.polygon.bbox().to_dtype(dbu)
        return f"({box.left:.3f}, {box.bottom:.3f})"


@dataclass
class Device:
    kind: str
    shape: db.Polygon

    def where(self, dbu):
        box = self.shape.bbox().to_dtype(dbu)
        return f"({box.center().x:.3f}, {box.center().y:.3f})"


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise Unreadable(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise Unreadable(f"{path}: unreadable GDS ({str(error).splitlines()[0]})") from None
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise Unreadable(f"{path}: {len(tops)} top cells, expected one")
    return layout, tops[0]


def _region(layout, top, key):
    index = layout.find_layer(*LAYERS[key])
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def _labels(layout, top):
    texts = []
    for number, datatype in LABELS:
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        iterator = top.begin_shapes_rec(index)
        while not iterator.at_end():
            shape = iterator.shape()
            if shape.is_text():
                texts.append(shape.text.transformed(iterator.trans()))
            iterator.next()
    return texts


def _holes(polygon):
    region = db.Region()
    for index in range(polygon.holes()):
        region.insert(db.Polygon(list(polygon.each_point_hole(index))))
    return region


def find_rings(layout, top):
    activ = _region(layout, top, "activ")
    gatpoly = _region(layout, top, "gatpoly")
    psd = _region(layout, top, "psd")
    nwell = _region(layout, top, "nwell")
    metal1 = _region(layout, top, "metal1")
    cont = _region(layout, top, "cont")
    labels = _labels(layout, top)

    taps = activ.not_interacting(gatpoly)
    rings, open_taps = [], []
    for kind, taps_of_kind in (("p", taps.interacting(psd).outside(nwell)),
                               ("n", taps.not_interacting(psd).inside(nwell))):
        for polygon in taps_of_kind.each():
            if polygon.holes() == 0:
                open_taps.append((kind, polygon))
                continue
            ring = Ring(kind, polygon, _holes(polygon))
            footprint = db.Region(polygon)
            over = (metal1 & footprint).merged()
            if not any(p.holes() > 0 for p in over.each()):
                ring.problems.append("its Metal1 is not a closed loop over the tap")
            if (cont & footprint).is_empty():
                ring.problems.append("no contact joins its tap to Metal1")
            joined = metal1.interacting(footprint)
            names = sorted({t.string for t in labels if joined.interacting(db.Region(db.Box(t.x - 1, t.y - 1, t.x + 1, t.y + 1))).count()})
            if not names:
                ring.problems.append("no label names its net")
            elif len(names) > 1:
                ring.problems.append(f"labels of several nets on it: {', '.join(names)}")
            else:
                ring.net = names[0]
            rings.append(ring)
    return rings, open_taps


def find_devices(layout, top):
    activ = _region(layout, top, "activ")
    gatpoly = _region(layout, top, "gatpoly")
    nwell = _region(layout, top, "nwell")
    polyres = _region(layout, top, "polyres")
    devices = []
    gates = (gatpoly & activ) - polyres
    for polygon in gates.outside(nwell).each():
        devices.append(Device("nmos", polygon))
    for polygon in gates.inside(nwell).each():
        devices.append(Device("pmos", polygon))
    for polygon in gates.overlapping(nwell).not_inside(nwell).each():
        devices.append(Device("gate across the NWell edge", polygon))
    for polygon in polyres.each():
        devices.append(Device("rppd", polygon))
    return devices


def check(path):
    """Check one layout and return (passed, lines of the report)."""
    layout, top = _read(path)
    rings, open_taps = find_rings(layout, top)
    devices = find_devices(layout, top)
    dbu = layout.dbu
    lines, passed = [], True
    if not devices:
        return False, [f"{top.name}: no device found, so nothing was checked"]

    for device in devices:
        needed = "n" if device.kind == "pmos" else "p"
        around = [r for r in rings if r.kind == needed and (db.Region(device.shape) - r.holes).is_empty()]
        good = [r for r in around if not r.problems]
        if good:
            innermost = min(good, key=lambda r: r.polygon.area())
            innermost.devices += 1
            continue
        passed = False
        if around:
            reasons = "; ".join(f"ring {r.net or '(unlabelled)'} at {r.where(dbu)}: {', '.join(r.problems)}" for r in around)
            lines.append(f"{top.name}: FAIL {device.kind} at {device.where(dbu)}: its {needed}+ ring is faulty ({reasons})")
        else:
            hint = ""
            near = [p for kind, p in open_taps if kind == needed and p.bbox().enlarged(1000, 1000).overlaps(device.shape.bbox())]
            if near:
                box = near[0].bbox().to_dtype(dbu)
                hint = f"; the {needed}+ tap at ({box.left:.3f}, {box.bottom:.3f}) is not closed"
            lines.append(f"{top.name}: FAIL {device.kind} at {device.where(dbu)} is outside any closed {needed}+ ring{hint}")

    for ring in rings:
        if ring.devices:
            lines.append(f"{top.name}: ring {ring.net} ({ring.kind}+) at {ring.where(dbu)} holds {ring.devices} devices")
    verdict = "PASS" if passed else "FAIL"
    lines.append(f"{top.name}: {verdict}, {len(devices)} devices, {len(rings)} closed rings")
    return passed, lines


def main(argv):
    if not argv:
        print("usage: guard_rings.py LAYOUT.gds [...]", file=sys.stderr)
        return 2
    status = 0
    for path in argv:
        try:
            passed, lines = check(path)
        except Unreadable as error:
            print(f"guard-ring check: ERROR {error}")
            status = 2
            continue
        for line in lines:
            print(f"guard-ring check: {line}")
        if not passed and status == 0:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
