import sys

from autra import schematic

from conftest import ROOT

TAILS = {"T0": "TAIL0", "T1": "TAIL1", "TD": "FP"}


def test_every_tail_is_the_measured_rgc_source():
    # the rout, step and zout benches measure cells/rgc_source.spice, so the folder may hold no tail of its own
    sheet = schematic.read(ROOT / "cells" / "folder.spice", "folder")
    tails = {instance.name: instance for instance in sheet.instances if instance.model.startswith("rgc_source")}
    assert sorted(tails) == sorted(TAILS)
    for name, output in TAILS.items():
        assert tails[name].model == "rgc_source"
        assert tails[name].nets[0] == output
    text = (ROOT / "cells" / "folder.spice").read_text().lower()
    assert text.count(".subckt") == 1, "the folder schematic defines a subcircuit of its own besides folder"


def test_pairs_and_string_are_instances_of_their_cells():
    sheet = schematic.read(ROOT / "cells" / "folder.spice", "folder")
    models = sorted(instance.model for instance in sheet.instances if not instance.model.startswith("sg13_"))
    assert models == ["cap_cmim", "cap_cmim", "resistor_string", "rgc_source", "rgc_source", "rgc_source",
                      *8 * ["rppd"], "source_pair", "source_pair"]


def test_tail_copy_faults_follow_the_cells():
    # the faults carry a copy of rgc_source, so a change of the cell must regenerate them
    sys.path.insert(0, str(ROOT / "tests" / "faults"))
    import make_tail_copies

    for fault in make_tail_copies.FAULTS_TEXT:
        written = (ROOT / "tests" / "faults" / f"{fault}.patch").read_text()
        assert written == make_tail_copies.patch(fault), f"run python3 tests/faults/make_tail_copies.py for {fault}"
        assert written.startswith("Deliberate test bug")
