import klayout.db as db
import pytest

from autra import build, rgc_source as rgc, schematic
from autra.kit import ParameterError

from conftest import ROOT


def sizes():
    sheet = schematic.read(ROOT / "cells" / "rgc_source.spice", "rgc_source")
    return {name: build._size(sheet, sheet.instance(name)) for name in rgc.DEVICES}


def test_ports_and_probe_are_labelled(kit, layout):
    cell = rgc.rgc_source(kit, layout, sizes())
    labels = set()
    for layer in ("Metal1.pin", "Metal3.pin"):
        labels |= {s.text_string for s in cell.shapes(kit.layer(layout, layer)).each() if s.is_text()}
    assert labels == set(rgc.PORTS) | {"X"}


def _plan(kit, layout, given=None):
    cell = layout.create_cell("plan")
    return rgc.floorplan(kit, layout, cell, rgc.Sizes(given or sizes()))


def test_every_finger_and_a_dummy_at_each_row_end(kit, layout):
    cell = rgc.rgc_source(kit, layout, sizes())
    fingers = sum(size[2] for size in sizes().values())
    rows = _plan(kit, layout).rows
    assert len(list(cell.each_inst())) == fingers + 2 * len(rows)
    for row in rows:
        assert row.gates[0].dummy and row.gates[-1].dummy
        assert not any(gate.dummy for gate in row.gates[1:-1])


def test_no_dummy_on_a_node_of_the_amplifier(kit, layout):
    for row in _plan(kit, layout).rows:
        for gate in (row.gates[0], row.gates[-1]):
            assert gate.unit.gate not in ("F1", "F2", "G2", "D2", "CS")


def test_m0_spread_one_finger_a_row(kit, layout):
    for row in _plan(kit, layout).mirror:
        assert [gate.unit.device for gate in row.gates].count("M0") == 1


@pytest.mark.parametrize("first, second", [("M0", "M1"), ("MN1", "MN2"), ("MP1", "MP2"), ("MPL1", "MPL2")])
def test_matched_devices_share_a_centroid(kit, layout, first, second):
    plan = _plan(kit, layout)
    one, other = plan.block.centroid(first), plan.block.centroid(second)
    assert one == pytest.approx(other, abs=0.01)


def test_mirror_shares_its_strips(kit, layout):
    # M0's fingers are narrower than M1's, so M0 stands alone and M1 is one diffusion on either side of it
    for row in _plan(kit, layout).mirror:
        assert row.breaks == 2
        islands = [{gate.unit.device for gate in row.gates if not gate.dummy and first <= gate.left and gate.right <= last}
                   for first, last in row.islands()]
        assert islands == [{"M1"}, {"M0"}, {"M1"}]


def test_mirror_of_equal_fingers_breaks_once(kit, layout):
    equal = sizes()
    equal["M1"] = (390.0, 1.2, 39)
    for row in _plan(kit, layout, equal).mirror:
        assert row.breaks == 1


def test_mirror_centres_narrower_fingers_on_the_row(kit, layout):
    for row in _plan(kit, layout).mirror:
        lifts = {gate.unit.device: gate.lift for gate in row.gates if not gate.dummy}
        assert lifts == {"M0": pytest.approx(0.4), "M1": 0.0}


def _island(row, gate):
    return next(index for index, (first, last) in enumerate(row.islands()) if first <= gate.left and gate.right <= last)


@pytest.mark.parametrize("devices", [("MN1",), ("MN2",), ("MP1", "MP2"), ("M2",), ("MPT",)])
def test_amplifier_rows_share_their_strips(kit, layout, devices):
    # each half of the crossed sinks, and the input pair of a row with its common source, is one diffusion
    for row in _plan(kit, layout).rows:
        assert len({_island(row, gate) for gate in row.gates if gate.unit.device in devices}) <= 1


def test_folding_nodes_on_one_axis(kit, layout):
    plan = _plan(kit, layout)
    axis = plan.block.centroid("MN1")[0]
    for device in ("MN2", "MP1", "MP2", "MPL1", "MPL2"):
        assert plan.block.centroid(device)[0] == pytest.approx(axis, abs=0.01)
    cascodes = (plan.block.centroid("MNC1")[0] + plan.block.centroid("MNC2")[0]) / 2
    assert cascodes == pytest.approx(axis, abs=0.01)
    # none of their tracks runs in the mirror, so no strap of theirs crosses it
    for row in plan.mirror:
        assert not {"F1", "F2", "G2", "D2", "CS"} & (set(row.sd_offsets) | set(row.gate_offsets))
    assert min(row.bottom for row in plan.amplifier) >= max(row.top for row in plan.mirror)


def test_dummy_mirror_shares_a_centroid(kit, layout):
    sheet = schematic.read(ROOT / "cells" / "rgc_source_dummy.spice", "rgc_source_dummy")
    plan = _plan(kit, layout, {name: build._size(sheet, sheet.instance(name)) for name in rgc.DEVICES})
    assert plan.block.centroid("M0") == pytest.approx(plan.block.centroid("M1"), abs=0.01)


def test_other_finger_counts_draw(kit, layout):
    # a quarter-size amplifier under the same M0 and M1
    small = sizes()
    small.update({"M2": (5.0, 0.25, 1), "MP1": (12.0, 0.5, 2), "MP2": (12.0, 0.5, 2), "MPT": (8.0, 1.0, 1),
                  "MN1": (20.0, 1.2, 2), "MN2": (20.0, 1.2, 2), "MNC1": (4.0, 0.5, 1), "MNC2": (4.0, 0.5, 1),
                  "MPL1": (4.0, 6.0, 1), "MPL2": (4.0, 6.0, 1), "MCC": (2.0, 1.6, 1), "MN5": (10.0, 1.2, 1)})
    cell = rgc.rgc_source(kit, layout, small)
    assert len(list(cell.each_inst())) > sum(size[2] for size in small.values())
    plan = _plan(kit, layout, small)
    assert plan.block.centroid("M0") == pytest.approx(plan.block.centroid("M1"), abs=0.01)


def _beyond_latch_up_reach(kit, layout, cell):
    def region(name):
        return db.Region(cell.begin_shapes_rec(kit.layer(layout, name))).merged()

    activ, poly, psd, nwell = (region(name) for name in ("Activ.drawing", "GatPoly.drawing", "pSD.drawing", "NWell.drawing"))
    gates = (activ & poly) - nwell
    ties = activ.not_interacting(poly) & psd - nwell
    assert not gates.is_empty()
    return gates - ties.sized(int(kit.rule("LU_b") / layout.dbu))


def test_every_nmos_within_latch_up_reach_of_a_tie(kit, layout):
    cell = rgc.rgc_source(kit, layout, sizes())
    assert _beyond_latch_up_reach(kit, layout, cell).is_empty()
    assert not _plan(kit, layout).bars


def test_wide_mirror_gets_a_tap_bar(kit, layout):
    wide = sizes()
    wide["M1"] = (1200.0, 1.2, 120)
    cell = rgc.rgc_source(kit, layout, wide)
    assert _beyond_latch_up_reach(kit, layout, cell).is_empty()
    assert _plan(kit, layout, wide).bars


def test_missing_device_refused(kit, layout):
    partial = sizes()
    del partial["MN7"]
    with pytest.raises(ParameterError, match="no size for MN7"):
        rgc.rgc_source(kit, layout, partial)


def test_unknown_device_refused(kit, layout):
    extra = sizes()
    extra["MX9"] = (1.0, 1.0, 1)
    with pytest.raises(ParameterError, match="MX9"):
        rgc.rgc_source(kit, layout, extra)


def test_off_grid_finger_refused(kit, layout):
    odd = sizes()
    odd["M2"] = (20.02, 0.25, 4)
    with pytest.raises(ParameterError, match=r"M2.w=20.02: the finger width 5.005 um is not a multiple of 10 nm"):
        rgc.rgc_source(kit, layout, odd)


def test_m1_needs_a_finger_in_each_outer_row(kit, layout):
    wrong = sizes()
    wrong["M1"] = (10.0, 1.2, 1)
    with pytest.raises(ParameterError, match=r"M1.ng=1: M1 needs a finger in each outer row"):
        rgc.rgc_source(kit, layout, wrong)


@pytest.mark.parametrize("device, size, message", [
    ("MN2", (19.5, 1.6, 3), r"MN2.ng=3: MN1 and MN2 are crossed in common-centroid order.*MN1 has 4"),
    ("MP2", (40.0, 0.5, 5), r"MP2.ng=5: MP1 and MP2 are crossed"),
])
def test_unequal_crossed_pair_refused(kit, layout, device, size, message):
    wrong = sizes()
    wrong[device] = size
    with pytest.raises(ParameterError, match=message):
        rgc.rgc_source(kit, layout, wrong)


def test_unequal_cascodes_draw(kit, layout):
    odd = sizes()
    odd["MNC2"] = (6.9, 1.0, 3)
    cell = rgc.rgc_source(kit, layout, odd)
    rows = _plan(kit, layout, odd).rows
    assert len(list(cell.each_inst())) == sum(size[2] for size in odd.values()) + 2 * len(rows)


def test_schematic_with_wrong_device_refused(tmp_path):
    text = (ROOT / "cells" / "rgc_source.spice").read_text().replace("XM2 OUT G2 X VSS sg13_lv_nmos", "XM2 OUT G2 X VSS sg13_lv_pmos")
    (tmp_path / "rgc_source.spice").write_text(text)
    out = tmp_path / "out" / "rgc_source.gds"
    with pytest.raises(schematic.SchematicError, match="M2 is sg13_lv_pmos, not sg13_lv_nmos"):
        build.build("rgc_source", out, cells_dir=tmp_path)
    assert not out.exists()
