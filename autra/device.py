"""Single-finger kit MOS devices, and where their PCell puts diffusion, gate and strips."""

import klayout.db as db

from .kit import ParameterError

PCELLS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}


class Finger:
    def __init__(self, kit, layout, model, w, l):
        if model not in PCELLS:
            raise ParameterError("model", model, f"not a device that Autra draws; known: {', '.join(PCELLS)}")
        self.model = model
        self.cell = kit.pcell(layout, PCELLS[model], model=model, w=f"{w:.3f}u", l=f"{l:.3f}u", ng=1)
        self.active = _bbox(kit, self.cell, "Activ.drawing")
        self.gate = _bbox(kit, self.cell, "GatPoly.drawing")
        metal = db.Region(self.cell.shapes(kit.layer(layout, "Metal1.drawing"))).merged()
        strips = sorted((p.bbox().to_dtype(layout.dbu) for p in metal.each()), key=lambda box: box.left)
        contacts = [s.dbox for s in self.cell.shapes(kit.layer(layout, "Cont.drawing")).each()]
        if len(strips) != 2 or not all(any(strip.contains(c.center()) for c in contacts) for strip in strips):
            raise ParameterError("w", w, f"the {model} PCell drew the finger without contacts on both sides")
        self.source, self.drain = strips


def _bbox(kit, cell, layer):
    box = cell.dbbox_per_layer(kit.layer(cell.layout(), layer))
    if box.empty():
        raise ParameterError("w", None, f"the PCell {cell.name} drew no {layer}")
    return box
