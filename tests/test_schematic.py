import pytest

from autra import schematic

from conftest import CASES, ROOT


def test_reads_kit_device_sizes():
    sheet = schematic.read(CASES / "schematics" / "source_pair_first.spice", "source_pair")
    assert sheet.pins == ["DA", "DB", "GA", "GB", "S", "B"]
    device = sheet.instance("MA")
    assert device.model == "sg13_lv_nmos"
    assert device.nets == ["DA", "GA", "S", "B"]
    assert device.params["w"] == pytest.approx(60e-6)
    assert device.params["l"] == pytest.approx(0.5e-6)
    assert device.params["ng"] == 6


@pytest.mark.parametrize("text, value", [("0.5u", 0.5e-6), ("60U", 60e-6), ("1.2meg", 1.2e6),
                                         ("10k", 1e4), ("3", 3.0), ("2e-6", 2e-6), ("50f", 50e-15)])
def test_numbers(text, value):
    assert schematic.number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["sixty", "", "1..2u", "u"])
def test_garbled_numbers_fail(text):
    with pytest.raises(schematic.SchematicError):
        schematic.number(text)


def test_missing_file_fails(tmp_path):
    with pytest.raises(schematic.SchematicError, match="does not exist"):
        schematic.read(tmp_path / "absent.spice", "source_pair")


def test_missing_subcircuit_fails():
    with pytest.raises(schematic.SchematicError, match="no subcircuit nocell"):
        schematic.read(ROOT / "cells" / "source_pair.spice", "nocell")


def test_garbled_size_fails():
    with pytest.raises(schematic.SchematicError, match="(?i)XMA|MA: w of .*sixty"):
        schematic.read(CASES / "schematics" / "pair_garbled.spice", "source_pair")
