import pytest

from autra import build, matched_pair as mp, schematic
from autra.groups import GROUPS
from autra.kit import ParameterError

from conftest import CASES, ROOT

PAIRS = sorted(cell for cell in GROUPS if cell.startswith("matched_pair"))
MB = dict(model="sg13_lv_pmos", w=208.0, l=0.8, fingers=26, shared=("gate", "source"),
          nets={"drain": ("FP", "FN"), "gate": "VBP", "source": "VDD"}, body="VDD")


def _sheet(cell, folder=ROOT / "cells"):
    return schematic.read(folder / f"{cell}.spice", cell)


def _plan(kit, layout, sheet):
    first, second = sheet.instances
    nets = {terminal: (first.nets[index], second.nets[index]) for index, terminal in enumerate(mp.TERMINALS)}
    fingers = int(first.params["ng"])
    finger = round(first.params["w"] * 1e6 / fingers, 4)
    return mp.plan(kit, layout, layout.create_cell("plan"), first.model, finger, round(first.params["l"] * 1e6, 4),
                   fingers, nets, (first.name, second.name))


def _labels(kit, layout, cell):
    labels = set()
    for layer in ("Metal1.pin", "Metal3.pin"):
        labels |= {s.text_string for s in cell.shapes(kit.layer(layout, layer)).each() if s.is_text()}
    return labels


@pytest.mark.parametrize("cell", PAIRS)
def test_folder_pairs_share_one_centroid(kit, layout, cell):
    sheet = _sheet(cell)
    block = _plan(kit, layout, sheet)
    first, second = (instance.name for instance in sheet.instances)
    assert block.centroid(first) == pytest.approx(block.centroid(second), abs=0.001)


@pytest.mark.parametrize("cell", PAIRS)
def test_folder_pairs_draw_every_finger_and_label_every_port(kit, layout, cell):
    sheet = _sheet(cell)
    drawn = mp.from_schematic(kit, layout, cell, sheet)
    fingers = sum(int(instance.params["ng"]) for instance in sheet.instances)
    assert len(list(drawn.each_inst())) == fingers + 4
    assert _labels(kit, layout, drawn) == set(sheet.pins)


@pytest.mark.parametrize("cell", PAIRS)
def test_each_row_holds_half_of_each_device_and_ends_on_dummies(kit, layout, cell):
    sheet = _sheet(cell)
    block = _plan(kit, layout, sheet)
    for row in block.rows:
        assert row.gates[0].dummy and row.gates[-1].dummy
        for instance in sheet.instances:
            count = sum(1 for gate in row.gates if gate.unit.device == instance.name)
            assert count == int(instance.params["ng"]) // 2


def test_shared_source_is_one_diffusion_between_the_devices(kit, layout):
    block = _plan(kit, layout, _sheet("matched_pair_mb"))
    for row in block.rows:
        real = [gate for gate in row.gates if not gate.dummy]
        # the diffusion breaks only beside the end fingers, so that both dummies stand on VDD, not on FP or FN
        inner = real[1:-1]
        for left, right in zip(inner, inner[1:]):
            assert left.right == right.left
        assert row.strips[0].net == row.strips[-1].net == "VDD"


def test_separate_devices_never_share_a_strip(kit, layout):
    block = _plan(kit, layout, _sheet("matched_pair_mc"))
    for row in block.rows:
        for first, last in row.islands():
            devices = {gate.unit.device for gate in row.gates if not gate.dummy and first <= gate.left and gate.right <= last}
            assert len(devices) <= 1


def test_body_on_the_source_net_is_one_label(kit, layout):
    cell = mp.matched_pair(kit, layout, **MB, name="mb")
    assert _labels(kit, layout, cell) == {"FP", "FN", "VBP", "VDD"}


def test_default_names_of_separate_terminals(kit, layout):
    cell = mp.matched_pair(kit, layout, "sg13_lv_nmos", 8.0, 0.5, 4)
    assert _labels(kit, layout, cell) == {"DA", "DB", "GA", "GB", "SA", "SB", "B"}


def _nothing_drawn(layout, before):
    return {cell.name for cell in layout.each_cell()} == before


@pytest.mark.parametrize("change, message", [
    ({"fingers": 3, "w": 18.0}, r"fingers=3: is odd"),
    ({"fingers": 1, "w": 6.0}, r"fingers=1: must be an integer of at least 2"),
    ({"fingers": 4.0}, r"fingers=4.0: must be an integer"),
    ({"w": 18.02, "fingers": 4}, r"w=18.02: the finger width w/fingers = 4.505 um is not a multiple of 10 nm"),
    ({"w": 0.28, "fingers": 2}, r"w=0.28: the finger width w/fingers = 0.14 um is below 0.15 um"),
    ({"l": 0.12}, r"l=0.12: below the least channel length"),
    ({"l": 0.145}, r"l=0.145: not a multiple of 10 nm"),
    ({"model": ("sg13_lv_nmos", "sg13_lv_pmos")}, r"model=.*must be of one kind"),
    ({"model": "nokit_nmos"}, r"model='nokit_nmos': a matched pair is two of"),
    ({"shared": ("gate", "bulk")}, r"shared=\['gate', 'bulk'\]: unknown terminal 'bulk'"),
    ({"nets": {"gate": ("GA", "GA")}}, r"nets=.*the gate is separate but both devices name GA"),
    ({"nets": {"well": "VDD"}}, r"nets=.*unknown terminal 'well'"),
    ({"ring_space": 0.2}, r"ring_space=0.2: below"),
])
def test_bad_input_refused_and_nothing_drawn(kit, layout, change, message):
    arguments = dict(model="sg13_lv_nmos", w=18.0, l=0.14, fingers=4, shared=("source",))
    arguments.update(change)
    before = {cell.name for cell in layout.each_cell()}
    with pytest.raises(ParameterError, match=message):
        mp.matched_pair(kit, layout, **arguments)
    assert _nothing_drawn(layout, before)


def test_limits_just_inside_are_drawn(kit, layout):
    assert mp.matched_pair(kit, layout, "sg13_lv_nmos", 0.3, 0.13, 2, name="least") is not None


@pytest.mark.parametrize("case, message", [
    ("unlike", r"XMP is sg13_lv_pmos and .*XMN sg13_lv_nmos; a matched pair is of one kind|"
               r"MP is sg13_lv_pmos and MN sg13_lv_nmos; a matched pair is of one kind"),
    ("unequal", r"differ in size; the pair is matched"),
    ("three", r"holds two kit MOS devices and nothing else"),
    ("multiplied", r"has m other than 1"),
    ("bodies", r"have different bodies"),
])
def test_bad_schematic_refused(kit, layout, case, message):
    sheet = _sheet(f"pair_{case}", CASES / "matched_pair")
    before = {cell.name for cell in layout.each_cell()}
    with pytest.raises(schematic.SchematicError, match=message):
        mp.from_schematic(kit, layout, f"pair_{case}", sheet)
    assert _nothing_drawn(layout, before)


def test_build_draws_a_folder_pair(tmp_path):
    out = tmp_path / "mc.gds"
    box = build.build("matched_pair_mc", out)
    assert out.is_file() and box.width() > 0
