import importlib.util
import shutil

import klayout.db as db
import pytest

from autra import build, guard_ring, schematic
from autra import kit as kits
from autra import resistor_string as rs
from autra.kit import ParameterError

from conftest import CASES, ROOT

W, L = 2.8, 16.0


def _labels(kit, cell):
    layer = kit.layer(cell.layout(), "Metal1.pin")
    return {s.text_string: s.text_dpos for s in cell.shapes(layer).each() if s.is_text()}


def _pins(kit, cell):
    layer = kit.layer(cell.layout(), "Metal1.pin")
    return [s.dbox for s in cell.shapes(layer).each() if s.is_box()]


def _units(cell):
    return sorted(cell.each_inst(), key=lambda inst: inst.dcplx_trans.disp.x)


def _heads(kit, inst):
    """The bottom and top Metal1 heads of one placed segment."""
    layout = inst.cell.layout()
    metal = db.Region(inst.cell.shapes(kit.layer(layout, "Metal1.drawing"))).merged()
    boxes = sorted((p.bbox().to_dtype(layout.dbu) for p in metal.each()), key=lambda box: box.bottom)
    return [box.transformed(inst.dcplx_trans) for box in boxes]


class Metal:
    """The merged Metal1 of a cell, to tell which shapes are joined."""

    def __init__(self, kit, cell):
        self.dbu = cell.layout().dbu
        region = db.Region(cell.begin_shapes_rec(kit.layer(cell.layout(), "Metal1.drawing"))).merged()
        self.polygons = list(region.each())

    def net(self, point):
        spot = db.DBox(point.x - 0.001, point.y - 0.001, point.x + 0.001, point.y + 0.001).to_itype(self.dbu)
        found = [index for index, polygon in enumerate(self.polygons)
                 if db.Region(polygon).interacting(db.Region(spot)).count()]
        assert len(found) == 1, point
        return found[0]


@pytest.mark.parametrize("segments", [2, 3, 4, 5])
def test_ports_are_labelled_on_metal(kit, layout, segments):
    cell = rs.resistor_string(kit, layout, W, L, segments)
    assert sorted(_labels(kit, cell)) == sorted(rs.ports(segments))


@pytest.mark.parametrize("segments", [2, 3, 4, 5])
def test_taps_run_in_order_from_the_bottom_end(kit, layout, segments):
    cell = rs.resistor_string(kit, layout, W, L, segments)
    labels = _labels(kit, cell)
    chain = ["BOTTOM"] + [f"T{index}" for index in range(1, segments)] + ["TOP"]
    xs = [labels[net].x for net in chain]
    assert xs == sorted(xs)
    middle = L / 2
    assert labels["BOTTOM"].y < middle
    for index in range(1, segments):
        assert (labels[f"T{index}"].y > middle) == (index % 2 == 1)
    assert (labels["TOP"].y > middle) == (segments % 2 == 1)


def test_segments_are_equal_and_alike(kit, layout):
    cell = rs.resistor_string(kit, layout, W, L, 4)
    units = _units(cell)
    assert len(units) == 4 + 2
    assert len({inst.cell_index for inst in units}) == 1
    for inst in units:
        assert inst.dcplx_trans.rot() == 0 and not inst.dcplx_trans.is_mirror()
        assert inst.dcplx_trans.disp.y == 0
        body = inst.cell.dbbox_per_layer(kit.layer(layout, "PolyRes.drawing"))
        assert (round(body.width(), 3), round(body.height(), 3)) == (W, L)
        assert inst.cell.pcell_parameters_by_name()["b"] == "0"
    steps = {round(b.dcplx_trans.disp.x - a.dcplx_trans.disp.x, 3) for a, b in zip(units, units[1:])}
    assert len(steps) == 1


@pytest.mark.parametrize("segments", [2, 3, 4, 5])
def test_segments_are_joined_in_series(kit, layout, segments):
    cell = rs.resistor_string(kit, layout, W, L, segments)
    metal = Metal(kit, cell)
    labels = _labels(kit, cell)
    units = _units(cell)[1:-1]
    chain = ["BOTTOM"] + [f"T{index}" for index in range(1, segments)] + ["TOP"]
    for index, inst in enumerate(units):
        bottom, top = _heads(kit, inst)
        lower, upper = (chain[index], chain[index + 1]) if index % 2 == 0 else (chain[index + 1], chain[index])
        assert metal.net(bottom.center()) == metal.net(labels[lower])
        assert metal.net(top.center()) == metal.net(labels[upper])
    nets = [metal.net(labels[net]) for net in rs.ports(segments)]
    assert len(set(nets)) == len(nets)


def test_dummies_are_tied_to_the_ring(kit, layout):
    cell = rs.resistor_string(kit, layout, W, L, 4)
    metal = Metal(kit, cell)
    ring = metal.net(_labels(kit, cell)["SUB"])
    units = _units(cell)
    for inst in (units[0], units[-1]):
        assert [metal.net(head.center()) for head in _heads(kit, inst)] == [ring, ring]
    for inst in units[1:-1]:
        assert ring not in [metal.net(head.center()) for head in _heads(kit, inst)]


def test_tap_stubs_are_equal(kit, layout):
    cell = rs.resistor_string(kit, layout, W, L, 4)
    ring = _labels(kit, cell)["SUB"]
    stubs = [box for box in _pins(kit, cell) if not box.contains(ring)]
    assert len(stubs) == 5
    assert len({(round(box.width(), 3), round(box.height(), 3)) for box in stubs}) == 1
    head = _heads(kit, _units(cell)[1])
    reach = {round(max(box.top - head[1].top, head[0].bottom - box.bottom), 3) for box in stubs}
    assert reach == {round(stubs[0].height(), 3)}


def test_ring_encloses_everything(kit, layout):
    cell = rs.resistor_string(kit, layout, W, L, 4)
    activ = db.Region(cell.shapes(kit.layer(layout, "Activ.drawing"))).merged()
    assert activ.count() == 1
    ring = next(activ.each())
    assert ring.holes() == 1
    hole = db.Polygon(list(ring.each_point_hole(0))).to_dtype(layout.dbu).bbox()
    for inst in _units(cell):
        assert hole.contains(inst.dbbox().p1) and hole.contains(inst.dbbox().p2)


@pytest.mark.parametrize("segments, reason", [
    (1, "a string needs at least 2 segments"),
    (0, "a string needs at least 2 segments"),
    (-3, "a string needs at least 2 segments"),
    (4.0, "must be an integer"),
    (True, "must be an integer"),
    ("4", "must be an integer"),
])
def test_bad_segment_count_refused(kit, layout, segments, reason):
    with pytest.raises(ParameterError, match=f"segments={segments!r}: {reason}"):
        rs.resistor_string(kit, layout, W, L, segments)
    assert not list(layout.each_cell())


def test_two_segments_drawn(kit, layout):
    assert len(_units(rs.resistor_string(kit, layout, W, L, 2))) == 4


@pytest.mark.parametrize("key", ["w", "l"])
def test_size_just_below_the_pcell_minimum_refused(kit, layout, key):
    sizes = {"w": W, "l": L}
    with pytest.raises(ParameterError, match=rf"{key}=0.49: below the least {key} of rppd, 0.5 um"):
        rs.resistor_string(kit, layout, segments=4, **{**sizes, key: 0.49})
    assert not list(layout.each_cell())
    assert rs.resistor_string(kit, layout, segments=4, **{**sizes, key: 0.5}) is not None


@pytest.mark.parametrize("key, value", [("w", 2.805), ("l", 16.005), ("w", 2.801)])
def test_size_off_grid_refused(kit, layout, key, value):
    sizes = {"w": W, "l": L}
    with pytest.raises(ParameterError, match=rf"{key}={value}: not a multiple of 10 nm"):
        rs.resistor_string(kit, layout, segments=4, **{**sizes, key: value})
    assert not list(layout.each_cell())


@pytest.mark.parametrize("key, value", [("w", "2.8u"), ("l", None)])
def test_size_not_a_number_refused(kit, layout, key, value):
    sizes = {"w": W, "l": L}
    with pytest.raises(ParameterError, match="must be a number in um"):
        rs.resistor_string(kit, layout, segments=4, **{**sizes, key: value})
    assert not list(layout.each_cell())


@pytest.mark.parametrize("key", ["ring_space", "ring_width"])
def test_ring_size_not_a_number_refused(kit, layout, key):
    with pytest.raises(ParameterError, match=f"{key}='1': must be a number in um"):
        rs.resistor_string(kit, layout, W, L, 4, **{key: "1"})
    assert not list(layout.each_cell())


def test_ring_space_just_below_limit_refused(kit, layout):
    least = rs.least_ring_space(kit)
    with pytest.raises(ParameterError, match="ring_space"):
        rs.resistor_string(kit, layout, W, L, 4, ring_space=round(least - kit.grid, 3))
    assert not list(layout.each_cell())
    assert rs.resistor_string(kit, layout, W, L, 4, ring_space=least) is not None


def test_ring_width_just_below_contact_refused(kit, layout):
    least = guard_ring.minimum_width(kit)
    with pytest.raises(ParameterError, match="ring_width"):
        rs.resistor_string(kit, layout, W, L, 4, ring_width=round(least - kit.grid, 3))
    assert not list(layout.each_cell())
    assert rs.resistor_string(kit, layout, W, L, 4, ring_width=least) is not None


def test_unknown_kit_refused(tmp_path):
    with pytest.raises(ParameterError, match="kit='nokit': unknown kit"):
        kits.load("nokit")
    out = tmp_path / "resistor_string.gds"
    with pytest.raises(ParameterError, match="kit='nokit'"):
        build.build("resistor_string", out, kit_name="nokit")
    assert not out.exists()


def test_failure_while_drawing_leaves_no_cell(kit, layout, monkeypatch):
    def broken(*args, **kwargs):
        raise ParameterError("inner", None, "planted")

    monkeypatch.setattr(rs, "add_ring", broken)
    with pytest.raises(ParameterError, match="planted"):
        rs.resistor_string(kit, layout, W, L, 4)
    assert not list(layout.each_cell())


def _cells(tmp_path, case):
    folder = tmp_path / "cells"
    folder.mkdir()
    shutil.copy(CASES / case, folder / "resistor_string.spice")
    return folder


def test_builds_from_the_project_schematic(tmp_path):
    out = tmp_path / "gds" / "resistor_string.gds"
    build.build("resistor_string", out)
    layout = db.Layout()
    layout.read(str(out))
    top = layout.top_cell()
    assert top.name == "resistor_string"
    sheet = schematic.read(ROOT / "cells" / "resistor_string.spice", "resistor_string")
    assert len(list(top.each_inst())) == len(sheet.models("rppd")) + 2


def test_built_string_passes_the_guard_ring_check(tmp_path):
    spec = importlib.util.spec_from_file_location("guard_rings", ROOT / "checks" / "guard_rings.py")
    guard_rings = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(guard_rings)
    out = tmp_path / "resistor_string.gds"
    build.build("resistor_string", out)
    passed, lines = guard_rings.check(out)
    assert passed, lines
    assert lines[-1].endswith("PASS, 6 devices, 1 closed rings")


def test_written_dummies_are_not_segments(tmp_path):
    out = tmp_path / "resistor_string.gds"
    build.build("resistor_string", out, cells_dir=_cells(tmp_path, "string_dummies.spice"))
    layout = db.Layout()
    layout.read(str(out))
    assert len(list(layout.top_cell().each_inst())) == 2 + 2


@pytest.mark.parametrize("case, message", [
    ("string_unequal.spice", "R3 differs in size from R1; every segment of the string must have the same w and l"),
    ("string_bent.spice", "must have m=1 and b=0"),
    ("string_missing_tap.spice", "3 segments need the ports TOP BOTTOM T1 T2 SUB"),
])
def test_bad_schematic_leaves_nothing(tmp_path, case, message):
    out = tmp_path / "out" / "resistor_string.gds"
    with pytest.raises(schematic.SchematicError, match=message):
        build.build("resistor_string", out, cells_dir=_cells(tmp_path, case))
    assert not out.exists()
    assert not (tmp_path / "out").exists() or not list((tmp_path / "out").iterdir())
