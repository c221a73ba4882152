import shutil

import pytest

from autra import build, schematic
from autra.kit import ParameterError

from conftest import CASES


def _cells(tmp_path, case):
    folder = tmp_path / "cells"
    folder.mkdir()
    shutil.copy(CASES / "schematics" / case, folder / "source_pair.spice")
    return folder


def test_builds_pair(tmp_path):
    out = tmp_path / "gds" / "source_pair.gds"
    box = build.build("source_pair", out)
    assert out.is_file()
    assert box.width() > 0


@pytest.mark.parametrize("case, message", [
    ("pair_unequal.spice", "MA and MB differ"),
    ("pair_odd.spice", "fingers=3: must be even"),
    ("pair_pmos.spice", "not sg13_lv_nmos"),
])
def test_bad_schematic_leaves_nothing(tmp_path, case, message):
    out = tmp_path / "out" / "source_pair.gds"
    with pytest.raises((schematic.SchematicError, ParameterError), match=message):
        build.build("source_pair", out, cells_dir=_cells(tmp_path, case))
    assert not out.exists()
    assert not list((tmp_path / "out").glob("*")) if (tmp_path / "out").exists() else True


def test_unknown_cell_refused(tmp_path):
    with pytest.raises(ParameterError, match="cell='nocell'"):
        build.build("nocell", tmp_path / "nocell.gds")


def test_unknown_kit_refused(tmp_path):
    with pytest.raises(ParameterError, match="kit='nokit'"):
        build.build("source_pair", tmp_path / "x.gds", kit_name="nokit")


def test_command_line_reports_error(tmp_path, capsys):
    assert build.main(["nocell", str(tmp_path / "x.gds")]) == 2
    assert "nocell" in capsys.readouterr().err
    assert not (tmp_path / "x.gds").exists()
