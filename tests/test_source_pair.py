import klayout.db as db
import pytest

from autra import source_pair as sp
from autra.kit import ParameterError


@pytest.mark.parametrize("fingers", [2, 4, 6, 12])
def test_pattern_is_common_centroid(fingers):
    upper = sp.pattern(fingers)
    lower = ["B" if letter == "A" else "A" for letter in upper]
    for device in "AB":
        places = [(x, 1) for x, letter in enumerate(upper) if letter == device]
        places += [(x, 0) for x, letter in enumerate(lower) if letter == device]
        assert len(places) == fingers
        assert sum(x for x, _ in places) / fingers == pytest.approx((fingers - 1) / 2)
        assert sum(y for _, y in places) / fingers == pytest.approx(0.5)


def test_pattern_starts_abba():
    assert sp.pattern(8) == list("ABBAABBA")


@pytest.mark.parametrize("fingers", [3, 5, 7])
def test_odd_fingers_refused(kit, layout, fingers):
    with pytest.raises(ParameterError, match=r"fingers=\d+: must be even"):
        sp.source_pair(kit, layout, w=10.0 * fingers, l=0.5, fingers=fingers)


@pytest.mark.parametrize("fingers", [0, 1, 2.0, "6"])
def test_bad_finger_count_refused(kit, layout, fingers):
    with pytest.raises(ParameterError, match="fingers="):
        sp.source_pair(kit, layout, w=60.0, l=0.5, fingers=fingers)


def test_finger_off_grid_refused(kit, layout):
    # 61 um in 6 fingers is 10.1667 um a finger
    with pytest.raises(ParameterError, match=r"w=61.0: .*not a multiple of 10 nm.*without contacts"):
        sp.source_pair(kit, layout, w=61.0, l=0.5, fingers=6)


def test_finger_just_below_tracks_refused(kit, layout):
    least = sp.minimum_finger_width()
    with pytest.raises(ParameterError, match="three Metal2 tracks"):
        sp.source_pair(kit, layout, w=2 * (least - 0.01), l=0.5, fingers=2)
    assert sp.source_pair(kit, layout, w=2 * least, l=0.5, fingers=2) is not None


def test_length_just_below_minimum_refused(kit, layout):
    with pytest.raises(ParameterError, match=r"l=0.12: below the least channel length"):
        sp.source_pair(kit, layout, w=20.0, l=0.12, fingers=4)
    assert sp.source_pair(kit, layout, w=20.0, l=0.13, fingers=4, name="shortest") is not None


def test_length_off_grid_refused(kit, layout):
    with pytest.raises(ParameterError, match="l=0.505"):
        sp.source_pair(kit, layout, w=20.0, l=0.505, fingers=4)


def test_ring_space_just_below_implant_refused(kit, layout):
    with pytest.raises(ParameterError, match="ring_space"):
        sp.source_pair(kit, layout, w=20.0, l=0.5, fingers=4, ring_space=0.35)


def test_ring_width_below_contact_refused(kit, layout):
    with pytest.raises(ParameterError, match="ring_width=0.25"):
        sp.source_pair(kit, layout, w=20.0, l=0.5, fingers=4, ring_width=0.25)


def test_ports_are_labelled_on_metal(kit, layout):
    cell = sp.source_pair(kit, layout, w=60.0, l=0.5, fingers=6)
    labels = {}
    for name in ("Metal1.pin", "Metal3.pin"):
        for shape in cell.shapes(kit.layer(layout, name)).each():
            if shape.is_text():
                labels[shape.text_string] = name
    assert labels == {"DA": "Metal3.pin", "DB": "Metal3.pin", "GA": "Metal3.pin", "GB": "Metal3.pin",
                      "S": "Metal3.pin", "B": "Metal1.pin"}


def test_every_finger_is_drawn(kit, layout):
    cell = sp.source_pair(kit, layout, w=60.0, l=0.5, fingers=6)
    units = [inst for inst in cell.each_inst()]
    # six fingers of each device and a dummy at each end of both rows
    assert len(units) == 2 * 6 + 4
    widths = {round(inst.cell.dbbox_per_layer(kit.layer(layout, "Activ.drawing")).height(), 3) for inst in units}
    assert widths == {10.0}


def test_straps_mirror_about_the_centre(kit, layout):
    cell = sp.source_pair(kit, layout, w=60.0, l=0.5, fingers=6)
    texts = {s.text_string: s.text_dpos.x for s in cell.shapes(kit.layer(layout, "Metal3.pin")).each() if s.is_text()}
    ring = cell.dbbox()
    centre = texts["S"]
    assert texts["DA"] + texts["DB"] == pytest.approx(2 * centre)
    assert texts["GA"] + texts["GB"] == pytest.approx(2 * centre)
    assert ring.center().x == pytest.approx(centre)


@pytest.mark.parametrize("fingers", [2, 4, 6])
def test_each_row_is_one_diffusion(kit, layout, fingers):
    cell = sp.source_pair(kit, layout, w=10.0 * fingers, l=0.5, fingers=fingers)

    def region(name):
        return db.Region(cell.begin_shapes_rec(kit.layer(layout, name))).merged()

    diffusions = region("Activ.drawing").interacting(region("GatPoly.drawing"))
    assert diffusions.count() == 2
