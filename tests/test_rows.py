import klayout.db as db
import pytest

from autra import rows
from autra.kit import ParameterError
from autra.rows import Block, Unit

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"


def nmos(gate, source, drain, w=4.0, l=0.5, fingers=1, device="", flip=None):
    return Unit(NMOS, w, l, gate, source, drain, fingers, device, flip)


@pytest.fixture
def block(kit, layout):
    return Block(kit, layout, layout.create_cell("rows"))


def real_strips(row):
    return [strip.net for strip in row.strips[1:-1]]


def test_units_on_one_net_share_the_strip(block):
    row = block.add_row([nmos("GA", "S", "DA"), nmos("GB", "S", "DB")])
    assert row.breaks == 0
    assert real_strips(row) == ["DA", "S", "DB"]


def test_break_where_the_facing_nets_differ(block):
    row = block.add_row([nmos("G", "S1", "D1"), nmos("G", "S2", "D2")])
    assert row.breaks == 1
    assert len(row.islands()) == 2
    gap = row.strips[3].x - row.strips[2].x
    assert gap > block.gap


def test_break_where_the_finger_widths_differ(block):
    row = block.add_row([nmos("G", "S", "DA", w=4.0), nmos("G", "S", "DB", w=2.0)])
    assert row.breaks == 1


def test_pair_of_one_device_shares_its_drain(block):
    row = block.add_row([nmos("G", "S", "D"), nmos("G", "S", "D")])
    assert real_strips(row) == ["S", "D", "S"]


def test_units_of_several_fingers_turn_to_share(block):
    row = block.add_row([nmos("G", "S", "D", fingers=3), nmos("H", "T", "D", fingers=2)])
    assert row.breaks == 0
    assert real_strips(row) == ["S", "D", "S", "D", "T", "D"]
    assert len([gate for gate in row.gates if not gate.dummy]) == 5


def test_strips_coincide_across_a_shared_edge(block):
    row = block.add_row([nmos("GA", "S", "DA", l=0.5), nmos("GB", "S", "DB", l=1.0)])
    first, second = (gate for gate in row.gates if not gate.dummy)
    assert first.right == second.left
    finger = block.finger(NMOS, 4.0, 0.5)
    pitch = finger.drain.center().x - finger.source.center().x
    assert row.strips[first.right].x - row.strips[first.left].x == pytest.approx(pitch)


def test_dummies_share_the_end_strips_on_one_net(block):
    row = block.add_row([nmos("GA", "S", "DA"), nmos("GB", "S", "DB")])
    for dummy, end in ((row.gates[0], row.strips[1]), (row.gates[-1], row.strips[-2])):
        assert dummy.dummy
        assert {dummy.unit.gate, dummy.unit.source, dummy.unit.drain} == {end.net}


def test_dummies_of_long_devices_are_short(block):
    row = block.add_row([nmos("G", "S", "D", l=6.0)])
    assert row.gates[0].l == rows.DUMMY_LENGTH
    assert row.gates[1].l == 6.0


def test_tracks_over_wide_fingers_and_beside_narrow_ones(block):
    wide = block.add_row([nmos("GA", "S", "DA", w=4.0), nmos("GB", "S", "DB", w=4.0)])
    narrow = block.add_row([nmos("GA", "S", "DA", w=1.0), nmos("GB", "S", "DB", w=1.0)])
    for offset in wide.sd_offsets.values():
        assert rows.SD_TRACK / 2 <= offset <= 4.0 - rows.SD_TRACK / 2
    assert all(offset < 0 for offset in narrow.sd_offsets.values())


def test_orient_keeps_the_written_order_on_ties():
    units = [nmos("G", "S", "D", fingers=2), nmos("G", "S", "D", fingers=2)]
    assert rows.orient(units) == [False, False]


def test_mixed_device_types_refused(block):
    with pytest.raises(ParameterError, match=r"units=.*one type"):
        block.add_row([nmos("G", "S", "D"), Unit(PMOS, 4.0, 0.5, "G", "S", "D")])


def test_unit_without_fingers_refused(block):
    with pytest.raises(ParameterError, match=r"fingers=0"):
        block.add_row([nmos("G", "S", "D", fingers=0)])


def test_track_order_missing_a_net_refused(block):
    with pytest.raises(ParameterError, match=r"sd_nets=\['S'\]: no track for net D"):
        block.add_row([nmos("G", "S", "D")], sd_nets=["S"])


def test_tracks_at_one_height_in_two_columns_stay_apart(kit, layout, block):
    left = block.add_row([nmos("GA", "S", "DA"), nmos("GB", "S", "DB")])
    right = block.add_row([nmos("GC", "T", "DC"), nmos("GD", "T", "DD")])
    block.stack([left], x=0.0)
    block.stack([right], x=20.0)
    block.draw_rows()
    for row, nets in ((left, ("DA", "S", "DB", "GA", "GB")), (right, ("DC", "T", "DD", "GC", "GD"))):
        for index, net in enumerate(nets):
            block.strap(net, row.left + 0.5 + index, rows=[row])
    block.draw_tracks()
    metal2 = db.Region(block.cell.begin_shapes_rec(kit.layer(layout, "Metal2.drawing"))).merged()
    for polygon in metal2.each():
        box = polygon.bbox().to_dtype(layout.dbu)
        assert box.right < 19.0 or box.left > 19.0


def test_space_breaks_the_row_and_widens_it(block):
    plain = block.layout_row([nmos("G", "S", "DA"), nmos("G", "S", "DB")])
    spaced = block.layout_row([nmos("G", "S", "DA"), rows.Space(1.5), nmos("G", "S", "DB")])
    assert plain.breaks == 0 and spaced.breaks == 1
    assert spaced.width > plain.width + 1.5
    first, second = (gate for gate in spaced.gates if not gate.dummy)
    assert spaced.strips[second.left].x - spaced.strips[first.right].x == pytest.approx(block.gap + 1.5 + _strip_width(block), abs=0.01)


def _strip_width(block):
    finger = block.finger(NMOS, 4.0, 0.5)
    return 2 * (finger.source.center().x - finger.active.left)


def test_negative_space_refused(block):
    with pytest.raises(ParameterError, match=r"width=-0.5"):
        block.add_row([nmos("G", "S", "D"), rows.Space(-0.5), nmos("G", "S", "D")])


def test_row_ends_on_the_named_nets(block):
    # sharing the source would leave both drains at the ends, where the dummies tie to them
    units = [nmos("G", "VSS", "DA"), nmos("G", "VSS", "DB")]
    assert [strip.net for strip in (block.layout_row(units).strips[0], block.layout_row(units).strips[-1])] == ["DA", "DB"]
    row = block.layout_row(units, ends=("VSS",))
    assert row.strips[0].net == row.strips[-1].net == "VSS"
    assert row.breaks == 1


def test_fixed_turn_is_kept(block):
    # the free unit turns to share a strip with the fixed one, whichever way that faces
    units = [nmos("G", "S", "D"), nmos("G", "S", "D", flip=True)]
    assert rows.orient(units) == [False, True]
    units[1].flip = False
    assert rows.orient(units) == [True, False]


def _facing(block, lower_nets):
    lower = block.add_row([nmos(net, "S", "D" + net) for net in lower_nets], gates_up=True, gate_nets=list(lower_nets))
    upper = block.add_row([nmos("G", "S", "DU")], gates_up=False, gate_nets=["G"])
    # the upper gate's landing right over the lower row's first dummy
    upper.shift = lower.gates[0].x - upper.gates[1].x
    lower.shift = 0.0
    block.stack([lower, upper], align="left")
    return upper.shares_with is lower


def test_facing_rows_share_over_a_dummy_that_ends_short(block):
    # the shared track is the lower row's second, a gate pitch above the dummy's end cap
    assert _facing(block, ["H", "G"])


def test_facing_rows_do_not_share_over_a_dummy_close_below(block):
    # one track only: the dummy's end cap comes within a poly space of the landing
    assert not _facing(block, ["G"])


def test_nearest_reach_is_the_stretch_between_the_tracks():
    assert rows.nearest_reach([(0.0, 1.0), (3.0, 4.0)]) == (1.0, 3.0)
    assert rows.nearest_reach([(0.0, 4.0), (1.0, 2.0)]) == (1.0, 2.0)


def test_straps_of_other_nets_keep_their_space():
    places = rows.legalize([("A", 0.0, 0.0, 10.0, 1.0), ("B", 0.0, 5.0, 20.0, 0.25), ("A", 0.0, 0.0, 10.0, 1.0),
                            ("C", 0.0, 11.0, 20.0, 0.25)], -5.0, 5.0)
    assert places[0] == pytest.approx(0.0)
    assert abs(places[1]) >= rows.STRAP + 1.0 - 1e-9
    # a strap of the same net, and one that overlaps no other in y, keep their wanted place
    assert places[2] == pytest.approx(0.0)
    assert abs(places[3] - places[1]) >= rows.STRAP + 0.25 - 1e-9


def test_straps_without_room_refused():
    with pytest.raises(ParameterError, match=r"straps='B': no place"):
        rows.legalize([("A", 0.0, 0.0, 10.0, 1.0), ("B", 0.0, 0.0, 10.0, 1.0)], -0.5, 0.5)


def test_centred_row_stands_narrower_fingers_on_its_centre_line(block):
    row = block.add_row([nmos("G", "S", "DA", w=4.0, device="A"), nmos("G", "S", "DB", w=3.0, device="B")], centred=True)
    lifts = {gate.unit.device: gate.lift for gate in row.gates}
    assert lifts["A"] == 0.0 and lifts["B"] == pytest.approx(0.5)
    block.stack([row])
    assert block.centroid("A")[1] == pytest.approx(block.centroid("B")[1])


def test_base_row_keeps_every_finger_on_its_base(block):
    row = block.add_row([nmos("G", "S", "DA", w=4.0), nmos("G", "S", "DB", w=3.0)])
    assert {gate.lift for gate in row.gates} == {0.0}


def test_narrow_dummy_is_tied_into_its_strips(kit, layout, block):
    # the PCell's strips of a 0.25 um finger stop short of its diffusion's edge
    row = block.add_row([nmos("G", "S", "D", w=0.25, l=2.0)], sd_nets=["S", "D"])
    block.stack([row])
    block.draw_rows()
    block.strap("S", row.left + 1.0)
    block.strap("D", row.right - 1.0)
    block.draw_tracks()
    metal = db.Region(block.cell.begin_shapes_rec(kit.layer(layout, "Metal1.drawing"))).merged()
    for gate in (row.gates[0], row.gates[-1]):
        outer = row.strips[gate.left if gate is row.gates[0] else gate.right]
        point = db.DPoint(row.x0 + outer.x, row.y(gate.finger.source.center().y - gate.finger.active.bottom))
        tie = db.DPoint(row.x0 + gate.x, row.y(-block.tie_contact[1]))
        pieces = [p for p in metal.each() if p.inside(point.to_itype(layout.dbu)) or p.inside(tie.to_itype(layout.dbu))]
        assert len(pieces) == 1


def test_unknown_alignment_refused(block):
    row = block.add_row([nmos("G", "S", "D")])
    with pytest.raises(ParameterError, match="align='middle': must be one of"):
        block.stack([row], align="middle")


def test_trial_row_of_no_units_refused(block):
    with pytest.raises(ParameterError, match="a row needs at least one unit"):
        block.layout_row([rows.Space(1.0)])
