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


def test_every_finger_and_a_dummy_at_each_row_end(kit, layout):
    cell = rgc.rgc_source(kit, layout, sizes())
    fingers = sum(size[2] for size in sizes().values())
    rows = len(rgc.nmos_rows(rgc.Sizes(sizes()))) + len(rgc.pmos_rows(rgc.Sizes(sizes())))
    assert len(list(cell.each_inst())) == fingers + 2 * rows


def test_m0_spread_one_finger_a_row(kit):
    rows = rgc.nmos_rows(rgc.Sizes(sizes()))[:3]
    for units, _, _ in rows:
        drains = [unit.drain for unit in units if not unit.dummy]
        assert drains.count("IBIAS") == 1
        assert drains.index("IBIAS") in (len(drains) // 2, (len(drains) - 1) // 2)


def test_sinks_share_a_centroid():
    sinks = rgc.nmos_rows(rgc.Sizes(sizes()))[3:5]
    for net in ("F1", "F2"):
        places = [(x, y) for y, (units, _, _) in enumerate(sinks)
                  for x, unit in enumerate(u for u in units if not u.dummy and u.drain in ("F1", "F2"))
                  if unit.drain == net]
        assert sum(y for _, y in places) / len(places) == pytest.approx(0.5)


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


def test_m0_must_match_the_rows(kit, layout):
    wrong = sizes()
    wrong["M0"] = (40.0, 1.2, 4)
    with pytest.raises(ParameterError, match="M0 needs one finger in each of 3 rows"):
        rgc.rgc_source(kit, layout, wrong)


def test_unequal_sinks_refused(kit, layout):
    wrong = sizes()
    wrong["MN2"] = (70.0, 1.2, 7)
    with pytest.raises(ParameterError, match="MN1 and MN2 must have equal finger counts"):
        rgc.rgc_source(kit, layout, wrong)


def test_schematic_with_wrong_device_refused(tmp_path):
    text = (ROOT / "cells" / "rgc_source.spice").read_text().replace("XM2 OUT G2 X VSS sg13_lv_nmos", "XM2 OUT G2 X VSS sg13_lv_pmos")
    (tmp_path / "rgc_source.spice").write_text(text)
    out = tmp_path / "out" / "rgc_source.gds"
    with pytest.raises(schematic.SchematicError, match="M2 is sg13_lv_pmos, not sg13_lv_nmos"):
        build.build("rgc_source", out, cells_dir=tmp_path)
    assert not out.exists()
