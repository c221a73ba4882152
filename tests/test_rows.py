import klayout.db as db
import pytest

from autra import rows
from autra.kit import ParameterError
from autra.rows import Block, Unit

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"


def nmos(gate, source, drain, w=4.0, l=0.5, fingers=1, device=""):
    return Unit(NMOS, w, l, gate, source, drain, fingers, device)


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
