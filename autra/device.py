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


def check_size(kit, w, l, fingers, least_finger=None, why=""):
    """The finger width of a device of w/l um in `fingers` fingers, or ParameterError: w/fingers and l
    on the 10 nm grid, l at least the kit's least channel length, and each finger at least
    `least_finger` um (the kit's least diffusion width by default)."""
    step = 2 * kit.grid
    least_l = kit.rule("Gat_a1")
    if not l + 1e-9 >= least_l:
        raise ParameterError("l", l, f"below the least channel length, {least_l} um")
    if abs(round(l / step) * step - l) > 1e-9:
        raise ParameterError("l", l, f"not a multiple of {step * 1000:.0f} nm, so the gate would not centre on the grid")
    finger = w / fingers
    if abs(round(finger / step) * step - finger) > 1e-9:
        raise ParameterError("w", w, f"the finger width w/fingers = {finger:.4g} um is not a multiple of "
                                     f"{step * 1000:.0f} nm, and the PCell would draw it without contacts")
    least = kit.rule("Act_a") if least_finger is None else least_finger
    if finger + 1e-9 < least:
        raise ParameterError("w", w, f"the finger width w/fingers = {finger:.4g} um is below {least} um"
                                     + (f", {why}" if why else ""))
    return round(finger / step) * step
