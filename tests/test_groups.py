import shutil
import subprocess
import sys

import pytest

from autra import groups, schematic

from conftest import ROOT


@pytest.mark.parametrize("cell", sorted(groups.GROUPS))
def test_committed_schematic_is_written_from_the_folder(cell):
    text = (ROOT / "cells" / "folder.spice").read_text()
    assert (ROOT / "cells" / f"{cell}.spice").read_text() == groups.schematic(cell, text)


def test_no_group_is_stale():
    assert groups.write(check=True) == []


@pytest.mark.parametrize("cell", sorted(groups.GROUPS))
def test_group_holds_the_folders_device_lines(cell):
    folder = schematic.read(ROOT / "cells" / "folder.spice", "folder")
    sheet = schematic.read(ROOT / "cells" / f"{cell}.spice", cell)
    names, _ = groups.GROUPS[cell]
    for name in names:
        inner, outer = sheet.instance(name[1:]), folder.instance(name[1:])
        assert (inner.model, inner.nets, inner.params) == (outer.model, outer.nets, outer.params)
    assert len(sheet.instances) == 2


@pytest.fixture
def cells(tmp_path):
    folder = tmp_path / "cells"
    folder.mkdir()
    for cell in ["folder", *groups.GROUPS]:
        shutil.copy(ROOT / "cells" / f"{cell}.spice", folder / f"{cell}.spice")
    return folder


def _command(*arguments):
    return subprocess.run([sys.executable, "-m", "autra.groups", *arguments], cwd=ROOT, capture_output=True, text=True)


def test_a_size_changed_in_the_folder_makes_its_group_stale(cells):
    folder = cells / "folder.spice"
    folder.write_text(folder.read_text().replace("XMCN OUTN GN FN VDD sg13_lv_pmos w=18u", "XMCN OUTN GN FN VDD sg13_lv_pmos w=20u"))
    run = _command("--check", "--cells", str(cells))
    assert run.returncode == 1
    assert run.stdout.strip() == "autra.groups: matched_pair_mc is stale"
    assert "w=18u" in (cells / "matched_pair_mc.spice").read_text()

    assert _command("--cells", str(cells)).returncode == 0
    assert "XMCN OUTN GN FN VDD sg13_lv_pmos w=20u" in (cells / "matched_pair_mc.spice").read_text()
    assert _command("--check", "--cells", str(cells)).returncode == 0


def test_a_hand_edited_group_is_stale(cells):
    path = cells / "resistor_pair_load.spice"
    path.write_text(path.read_text().replace("l=20u", "l=21u", 1))
    assert groups.write(cells, check=True) == ["resistor_pair_load"]


def test_a_device_missing_from_the_folder_is_named(cells):
    folder = cells / "folder.spice"
    folder.write_text("\n".join(line for line in folder.read_text().splitlines() if not line.startswith("XMSB ")) + "\n")
    run = _command("--cells", str(cells))
    assert run.returncode == 2
    assert "no instance XMSB of the folder" in run.stderr


def test_a_device_that_is_no_kit_device_is_refused():
    text = (ROOT / "cells" / "folder.spice").read_text().replace("XRDN GN DAMP VSS rppd", "XRDN GN DAMP VSS resistor_string")
    with pytest.raises(groups.GroupError, match="XRDN is not a kit MOS or rppd instance"):
        groups.schematic("resistor_pair_damping", text)


def test_missing_folder_is_refused(tmp_path):
    run = _command("--check", "--cells", str(tmp_path))
    assert run.returncode == 2
    assert "folder.spice does not exist" in run.stderr


def test_unknown_group_is_refused():
    with pytest.raises(groups.GroupError, match="no group matched_pair_nokit"):
        groups.schematic("matched_pair_nokit", "")
