import klayout.db as db
import pytest

from autra import build, guard_ring, schematic
from autra import resistor_pair as rp
from autra.kit import ParameterError
from autra.segments import least_ring_space

from conftest import CASES

W, L = 2.0, 24.0
CASES_DIR = CASES / "resistor_pair"
FOLDINGS = [("series", 2), ("series", 4), ("parallel", 2), ("parallel", 4)]


def _units(cell):
    return sorted(cell.each_inst(), key=lambda inst: inst.dcplx_trans.disp.x)


def _labels(kit, cell):
    layout = cell.layout()
    return sorted(shape.text_string for metal in ("Metal1", "Metal2")
                  for shape in cell.shapes(kit.layer(layout, f"{metal}.pin")).each() if shape.is_text())


class Extracted:
    """The drawn cell through klayout.db's LayoutToNetlist, with each rppd body as a resistor of one ohm a square."""

    def __init__(self, kit, cell):
        layout = cell.layout()
        extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

        def layer(name):
            return extractor.make_polygon_layer(kit.layer(layout, name), name)

        body, poly, cont, metal1, via1, metal2 = (layer(name) for name in (
            "PolyRes.drawing", "GatPoly.drawing", "Cont.drawing", "Metal1.drawing", "Via1.drawing", "Metal2.drawing"))
        texts = [extractor.make_text_layer(kit.layer(layout, f"{metal}.pin"), metal) for metal in ("Metal1", "Metal2")]
        extractor.extract_devices(db.DeviceExtractorResistor("RPPD", 1.0), {"R": body, "C": poly})
        for conductor in (poly, cont, metal1, via1, metal2):
            extractor.connect(conductor)
        for lower, upper in ((poly, cont), (cont, metal1), (metal1, via1), (via1, metal2),
                             (metal1, texts[0]), (metal2, texts[1])):
            extractor.connect(lower, upper)
        extractor.extract_netlist()

        # nets at both heads of every placed segment, from left to right
        self.heads = []
        self.centres = []
        for inst in _units(cell):
            heads = db.Region(inst.cell.shapes(kit.layer(layout, "Metal1.drawing"))).merged()
            points = [polygon.bbox().center().to_dtype(layout.dbu) for polygon in heads.each()]
            self.heads.append({extractor.probe_net(metal1, inst.dcplx_trans * point).expanded_name() for point in points})
            box = inst.cell.dbbox_per_layer(kit.layer(layout, "PolyRes.drawing")).transformed(inst.dcplx_trans)
            self.centres.append(box.center().x)

        netlist = extractor.netlist()
        netlist.flatten()
        circuit = netlist.circuit_by_name(cell.name)

        # labelled nets become pins first, or two resistors that share an end combine in series through it
        netlist.make_top_level_pins()
        netlist.combine_devices()
        self.nets = [net.expanded_name() for net in circuit.each_net()]
        self.devices = []
        for device in circuit.each_device():
            nets = tuple(sorted(device.net_for_terminal(terminal).expanded_name() for terminal in (0, 1)))
            self.devices.append((nets, device.parameter("R")))

    def order(self, nets, sub):
        """A, B or D (dummy) for every placed segment, from the named ends it reaches through unnamed joints."""
        groups = [set(heads) for heads in self.heads]
        merged = True
        while merged:
            merged = False
            for first in range(len(groups)):
                for second in range(first + 1, len(groups)):
                    shared = groups[first] & groups[second]
                    if any(net.startswith("$") for net in shared):
                        groups[first] |= groups.pop(second)
                        merged = True
                        break
                if merged:
                    break
        letters = {sub: "D", **{net: letter for letter, ends in zip("AB", nets) for net in ends}}
        found = []
        for heads in self.heads:
            group = next(group for group in groups if heads <= group)
            named = {letters[net] for net in group if net in letters}
            assert len(named) == 1, group
            found.append(named.pop())
        return "".join(found)


@pytest.mark.parametrize("join, segments", FOLDINGS)
def test_row_of_equal_segments_in_order(kit, layout, join, segments):
    cell = rp.resistor_pair(kit, layout, W, L, segments, join)
    units = _units(cell)
    assert len(units) == 2 * segments + 2
    assert len({inst.cell_index for inst in units}) == 1
    size = (W, round(L / segments, 3)) if join == "series" else (round(W / segments, 3), L)
    for inst in units:
        assert inst.dcplx_trans.rot() == 0 and not inst.dcplx_trans.is_mirror()
        assert inst.dcplx_trans.disp.y == 0
        body = inst.cell.dbbox_per_layer(kit.layer(layout, "PolyRes.drawing"))
        assert (round(body.width(), 3), round(body.height(), 3)) == size
        assert inst.cell.pcell_parameters_by_name()["b"] == "0"
    steps = {round(b.dcplx_trans.disp.x - a.dcplx_trans.disp.x, 3) for a, b in zip(units, units[1:])}
    assert len(steps) == 1
    assert Extracted(kit, cell).order(rp.NETS, rp.SUBSTRATE) == "D" + "ABBA" * (segments // 2) + "D"


@pytest.mark.parametrize("join, segments", FOLDINGS)
def test_both_resistors_share_one_centroid(kit, layout, join, segments):
    extracted = Extracted(kit, rp.resistor_pair(kit, layout, W, L, segments, join))
    places = list(zip(extracted.order(rp.NETS, rp.SUBSTRATE), extracted.centres))
    a = [x for letter, x in places if letter == "A"]
    b = [x for letter, x in places if letter == "B"]
    assert len(a) == len(b) == segments
    assert abs(sum(a) / len(a) - sum(b) / len(b)) < 0.001


@pytest.mark.parametrize("nets, sub, labels", [
    (rp.NETS, "SUB", ["A1", "A2", "B1", "B2", "SUB"]),
    ((("GP", "DAMP"), ("GN", "DAMP")), "VSS", ["DAMP", "GN", "GP", "VSS"]),
    ((("OUTP", "VSS"), ("OUTN", "VSS")), "VSS", ["OUTN", "OUTP", "VSS"]),
])
@pytest.mark.parametrize("join", ["series", "parallel"])
def test_every_net_labelled_once(kit, layout, join, nets, sub, labels):
    assert _labels(kit, rp.resistor_pair(kit, layout, W, L, 2, join, nets, sub)) == labels


@pytest.mark.parametrize("join, segments, nets, sub", [
    *[(join, segments, rp.NETS, "SUB") for join, segments in FOLDINGS],
    ("series", 2, (("GP", "DAMP"), ("GN", "DAMP")), "VSS"),
    ("parallel", 2, (("OUTP", "VSS"), ("OUTN", "VSS")), "VSS"),
    ("series", 4, (("FP", "VSS"), ("FN", "SN")), "VSS"),
    ("parallel", 2, (("X", "Y"), ("Z", "X")), "SUB"),
    ("parallel", 4, (("P", "N"), ("P", "N")), "SUB"),
])
def test_segments_joined_as_asked(kit, layout, join, segments, nets, sub):
    extracted = Extracted(kit, rp.resistor_pair(kit, layout, W, L, segments, join, nets, sub))

    # each resistor is l / w squares; two on the same nets combine in parallel
    expected = {}
    for ends in nets:
        key = tuple(sorted(ends))
        expected[key] = L / W if key not in expected else L / W / 2
    drawn = {nets: resistance for nets, resistance in extracted.devices if set(nets) != {sub}}
    assert drawn.keys() == expected.keys()
    for key, resistance in expected.items():
        assert drawn[key] == pytest.approx(resistance, rel=1e-6)

    # no short: every label names a net of its own
    names = {net for ends in nets for net in ends} | {sub}
    assert sorted(net for net in extracted.nets if not net.startswith("$")) == sorted(names)
    assert [extracted.heads[0], extracted.heads[-1]] == [{sub}, {sub}]


@pytest.mark.parametrize("segments, reason", [
    (3, "must be even and at least 2"),
    (1, "must be even and at least 2"),
    (0, "must be even and at least 2"),
    (-2, "must be even and at least 2"),
    (2.0, "must be an integer"),
    (True, "must be an integer"),
    ("2", "must be an integer"),
])
def test_bad_segment_count_refused(kit, layout, segments, reason):
    with pytest.raises(ParameterError, match=f"segments={segments!r}: {reason}"):
        rp.resistor_pair(kit, layout, W, L, segments)
    assert not list(layout.each_cell())


@pytest.mark.parametrize("join, key, value, message", [
    ("series", "l", 0.99, r"l=0.99: 2 segments of 0.495 um each, below the least l of rppd, 0.5 um"),
    ("parallel", "w", 0.99, r"w=0.99: 2 segments of 0.495 um each, below the least w of rppd, 0.5 um"),
    ("series", "l", 20.01, r"l=20.01: 2 segments of 10.005 um each, not a multiple of 10 nm"),
    ("parallel", "w", 1.01, r"w=1.01: 2 segments of 0.505 um each, not a multiple of 10 nm"),
    ("series", "w", 0.49, r"w=0.49: below the least w of rppd, 0.5 um"),
    ("parallel", "l", 0.49, r"l=0.49: below the least l of rppd, 0.5 um"),
    ("series", "w", "2u", "w='2u': must be a number in um"),
])
def test_bad_size_refused(kit, layout, join, key, value, message):
    sizes = {"w": W, "l": L}
    with pytest.raises(ParameterError, match=message):
        rp.resistor_pair(kit, layout, segments=2, join=join, **{**sizes, key: value})
    assert not list(layout.each_cell())


@pytest.mark.parametrize("join, key", [("series", "l"), ("parallel", "w")])
def test_least_segment_drawn(kit, layout, join, key):
    cell = rp.resistor_pair(kit, layout, segments=2, join=join, **{"w": W, "l": L, key: 1.0})
    body = _units(cell)[0].cell.dbbox_per_layer(kit.layer(layout, "PolyRes.drawing"))
    assert round(body.height() if key == "l" else body.width(), 3) == 0.5


@pytest.mark.parametrize("join", ["folded", None, "Series"])
def test_unknown_join_refused(kit, layout, join):
    with pytest.raises(ParameterError, match=f"join={join!r}: must be 'series' or 'parallel'"):
        rp.resistor_pair(kit, layout, W, L, 2, join)
    assert not list(layout.each_cell())


@pytest.mark.parametrize("nets, reason", [
    (("A1", "A2"), "must be two pairs of net names"),
    ((("A1", "A2"),), "must be two pairs of net names"),
    ((("A1", "A2"), ("B1",)), "must be two pairs of net names"),
    ((("A1", "A2"), ("B1", "B2"), ("C1", "C2")), "must be two pairs of net names"),
    ((("A1", "A2"), ("B1", 2)), "must be two pairs of net names"),
    ((("A1", "A2"), ("B1", "")), "must be two pairs of net names"),
    ((("A1", "A2"), ("B1", "B 2")), "must be two pairs of net names"),
    ("A1A2B1B2", "must be two pairs of net names"),
    ((("A1", "A2"), ("B1", "B1")), "both ends of B are on B1, which shorts it"),
])
def test_bad_nets_refused(kit, layout, nets, reason):
    with pytest.raises(ParameterError, match=f"nets=.*: {reason}"):
        rp.resistor_pair(kit, layout, W, L, 2, nets=nets)
    assert not list(layout.each_cell())


@pytest.mark.parametrize("sub", ["", None, "V SS"])
def test_bad_ring_net_refused(kit, layout, sub):
    with pytest.raises(ParameterError, match=f"sub={sub!r}: must be a net name"):
        rp.resistor_pair(kit, layout, W, L, 2, sub=sub)
    assert not list(layout.each_cell())


def test_ring_space_just_below_limit_refused(kit, layout):
    least = least_ring_space(kit)
    with pytest.raises(ParameterError, match="ring_space"):
        rp.resistor_pair(kit, layout, W, L, 2, ring_space=round(least - kit.grid, 3))
    assert not list(layout.each_cell())
    assert rp.resistor_pair(kit, layout, W, L, 2, ring_space=least) is not None


def test_ring_width_just_below_contact_refused(kit, layout):
    least = guard_ring.minimum_width(kit)
    with pytest.raises(ParameterError, match="ring_width"):
        rp.resistor_pair(kit, layout, W, L, 2, ring_width=round(least - kit.grid, 3))
    assert not list(layout.each_cell())
    assert rp.resistor_pair(kit, layout, W, L, 2, ring_width=least) is not None


@pytest.mark.parametrize("key", ["ring_space", "ring_width"])
def test_ring_size_not_a_number_refused(kit, layout, key):
    with pytest.raises(ParameterError, match=f"{key}='1': must be a number in um"):
        rp.resistor_pair(kit, layout, W, L, 2, **{key: "1"})
    assert not list(layout.each_cell())


def test_failure_while_drawing_leaves_no_cell(kit, layout, monkeypatch):
    def broken(*args, **kwargs):
        raise ParameterError("inner", None, "planted")

    monkeypatch.setattr(rp, "add_ring", broken)
    with pytest.raises(ParameterError, match="planted"):
        rp.resistor_pair(kit, layout, W, L, 2)
    assert not list(layout.each_cell())


@pytest.mark.parametrize("w, l, folded", [
    (3.5, 20.0, ("parallel", 2)),
    (1.0, 25.0, ("parallel", 2)),
    (0.99, 20.0, ("series", 2)),
    (1.0, 25.01, ("series", 2)),
    (0.5, 24.0, ("series", 2)),
    (0.5, 50.0, ("series", 2)),
    (0.5, 50.01, ("series", 4)),
    (0.5, 100.0, ("series", 4)),
])
def test_folding_from_the_size(kit, w, l, folded):
    assert rp.folding(kit, w, l) == folded


@pytest.mark.parametrize("cell, units, size, labels", [
    ("resistor_pair_load", 6, (1.75, 20.0), ["OUTN", "OUTP", "VSS"]),
    ("resistor_pair_shift", 10, (0.5, 25.0), ["FN", "FP", "SN", "SP", "VSS"]),
    ("resistor_pair_damping", 6, (0.5, 12.0), ["DAMP", "GN", "GP", "VSS"]),
])
def test_builds_from_a_schematic(kit, tmp_path, cell, units, size, labels):
    out = tmp_path / f"{cell}.gds"
    build.build(cell, out, cells_dir=CASES_DIR)
    layout = db.Layout()
    layout.read(str(out))
    top = layout.top_cell()
    assert top.name == cell
    placed = _units(top)
    assert len(placed) == units
    body = placed[0].cell.dbbox_per_layer(kit.layer(layout, "PolyRes.drawing"))
    assert (round(body.width(), 3), round(body.height(), 3)) == size
    assert _labels(kit, top) == labels


@pytest.mark.parametrize("cell, message", [
    ("resistor_pair_unequal", "RB differs in size from RA"),
    ("resistor_pair_nmos", "MB is sg13_lv_nmos, not rppd"),
    ("resistor_pair_three", r"exactly two rppd devices, not 3 \(RA RB RC\)"),
    ("resistor_pair_one", r"exactly two rppd devices, not 1 \(RA\)"),
    ("resistor_pair_multiplied", "RB has m=2"),
    ("resistor_pair_bent", "RA has b=1"),
    ("resistor_pair_bodies", r"the bodies of RA and RB are on different nets \(VSS, SUB\)"),
    ("resistor_pair_ports", "the ports must be exactly the resistors' nets N P Q VSS, not P N VSS"),
])
def test_bad_schematic_refused(tmp_path, cell, message):
    out = tmp_path / "out" / f"{cell}.gds"
    with pytest.raises(schematic.SchematicError, match=rf"{cell}\.spice: .*{message}"):
        build.build(cell, out, cells_dir=CASES_DIR)
    assert not out.exists()
