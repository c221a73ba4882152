import klayout.db as db
import pytest

from autra import guard_ring as gr
from autra.kit import ParameterError


def _region(kit, cell, layer):
    return db.Region(cell.begin_shapes_rec(kit.layer(cell.layout(), layer))).merged()


@pytest.mark.parametrize("kind", ["p", "n"])
def test_ring_is_closed(kit, layout, kind):
    cell = gr.guard_ring(kit, layout, kind=kind)
    for layer in ("Activ.drawing", "Metal1.drawing"):
        region = _region(kit, cell, layer)
        assert region.count() == 1
        polygon = next(region.each())
        assert polygon.holes() == 1


def test_p_ring_has_implant_and_n_ring_has_well(kit, layout):
    p = gr.guard_ring(kit, layout, name="p_ring", kind="p")
    n = gr.guard_ring(kit, layout, name="n_ring", kind="n")
    assert not _region(kit, p, "pSD.drawing").is_empty()
    assert _region(kit, p, "NWell.drawing").is_empty()
    assert not _region(kit, n, "NWell.drawing").is_empty()
    assert _region(kit, n, "pSD.drawing").is_empty()


def test_label_names_the_net(kit, layout):
    cell = gr.guard_ring(kit, layout, net="VSS")
    texts = [s.text_string for s in cell.shapes(kit.layer(layout, "Metal1.pin")).each() if s.is_text()]
    assert texts == ["VSS"]


def test_unknown_kind_refused(kit, layout):
    with pytest.raises(ParameterError, match="kind='x'"):
        gr.guard_ring(kit, layout, kind="x")


def test_width_just_below_contact_refused(kit, layout):
    least = gr.minimum_width(kit)
    with pytest.raises(ParameterError, match="ring_width"):
        gr.guard_ring(kit, layout, width=least - kit.grid)
    assert gr.guard_ring(kit, layout, name="least", width=least) is not None


def test_empty_box_refused(kit, layout):
    with pytest.raises(ParameterError, match="inner_width"):
        gr.guard_ring(kit, layout, inner_width=0)


def test_ringed_device_ports(kit, layout):
    cell = gr.ringed_device(kit, layout, 2.0, 0.5)
    texts = sorted(s.text_string for s in cell.shapes(kit.layer(layout, "Metal1.pin")).each() if s.is_text())
    assert texts == ["B", "D", "G", "S"]
