import sys
import tomllib

from autra import schematic

from conftest import ROOT

TAILS = {"T0": "TAIL0", "T1": "TAIL1", "TD": "FP"}


TAIL_CELLS = {"T0": "rgc_source", "T1": "rgc_source", "TD": "rgc_source_dummy"}


def test_every_tail_is_a_measured_cell():
    # the tail benches measure cells/rgc_source.spice and cells/rgc_source_dummy.spice, so the folder may hold no
    # tail of its own
    sheet = schematic.read(ROOT / "cells" / "folder.spice", "folder")
    tails = {instance.name: instance for instance in sheet.instances if instance.model.startswith("rgc_source")}
    assert sorted(tails) == sorted(TAILS)
    for name, output in TAILS.items():
        assert tails[name].model == TAIL_CELLS[name]
        assert tails[name].nets[0] == output
    text = (ROOT / "cells" / "folder.spice").read_text().lower()
    assert text.count(".subckt") == 1, "the folder schematic defines a subcircuit of its own besides folder"

    configuration = tomllib.loads((ROOT / "signoff" / "folder.toml").read_text())
    for cell in set(TAIL_CELLS.values()):
        assert cell in configuration["library"]["cells"]
        rows = [spec for spec in configuration["spec"] if spec.get("cell") == cell]
        assert {"rout", "step", "rgc_op", "tail_match"} <= {row["figure"].split(".")[0].removesuffix("_dummy") for row in rows}


def test_the_dummy_is_rgc_source_with_narrower_m1():
    tail = schematic.read(ROOT / "cells" / "rgc_source.spice", "rgc_source")
    dummy = schematic.read(ROOT / "cells" / "rgc_source_dummy.spice", "rgc_source_dummy")
    assert [(i.name, i.model, i.nets) for i in tail.instances] == [(i.name, i.model, i.nets) for i in dummy.instances]
    for mine, theirs in zip(tail.instances, dummy.instances):
        if mine.name == "M1":
            assert theirs.params["ng"] == mine.params["ng"]
            assert 0.98 * mine.params["w"] <= theirs.params["w"] <= mine.params["w"]
            assert round(theirs.params["w"] / theirs.params["ng"] * 1e8, 6) % 1 == 0, "finger width off the 10 nm grid"
        else:
            assert theirs.params == mine.params, mine.name


def test_dummy_decks_follow_the_tail_decks():
    sys.path.insert(0, str(ROOT / "benches"))
    import make_dummy_decks

    for bench in make_dummy_decks.DECKS:
        written = (ROOT / "benches" / f"{bench}_dummy.sp").read_text()
        assert written == make_dummy_decks.deck(bench), f"run python3 benches/make_dummy_decks.py for {bench}"


def test_pairs_and_string_are_instances_of_their_cells():
    sheet = schematic.read(ROOT / "cells" / "folder.spice", "folder")
    models = sorted(instance.model for instance in sheet.instances if not instance.model.startswith("sg13_"))
    # rppd: two loads, the replica, VX's resistor, two shift and two damping resistors
    assert models == ["cap_cmim", "cap_cmim", "resistor_string", "rgc_source", "rgc_source", "rgc_source_dummy",
                      *["rppd"] * 8, "source_pair", "source_pair"]


def test_tail_copy_faults_follow_the_cells():
    # the faults carry a copy of rgc_source, so a change of the cell must regenerate them
    sys.path.insert(0, str(ROOT / "tests" / "faults"))
    import make_tail_copies

    for fault in make_tail_copies.FAULTS_TEXT:
        written = (ROOT / "tests" / "faults" / f"{fault}.patch").read_text()
        assert written == make_tail_copies.patch(fault), f"run python3 tests/faults/make_tail_copies.py for {fault}"
        assert written.startswith("Deliberate test bug")
