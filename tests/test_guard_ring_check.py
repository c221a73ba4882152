import importlib.util
import subprocess
import sys

import pytest

from autra import build, groups, matched_pair, resistor_pair
from autra.guard_ring import check_width

from conftest import CASES, ROOT

spec = importlib.util.spec_from_file_location("guard_rings", ROOT / "checks" / "guard_rings.py")
guard_rings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(guard_rings)
sys.path.insert(0, str(CASES))
import ring_cases  # noqa: E402


def _run(kit, tmp_path, name):
    path = ring_cases.write(kit, name, tmp_path / f"{name}.gds")
    return guard_rings.check(path)


@pytest.mark.parametrize("name", ["clean", "pmos_in_n_ring"])
def test_clean_ring_passes(kit, tmp_path, name):
    passed, lines = _run(kit, tmp_path, name)
    assert passed, lines
    assert lines[-1].endswith("PASS, 1 devices, 1 closed rings")


@pytest.mark.parametrize("name, message", [
    ("gap", "outside any closed p+ ring; the p+ tap at"),
    ("metal_gap", "Metal1 is not a closed loop"),
    ("no_label", "no label names its net"),
    ("outside", "outside any closed p+ ring"),
    ("pmos_in_p_ring", "pmos at"),
])
def test_faulty_ring_fails(kit, tmp_path, name, message):
    passed, lines = _run(kit, tmp_path, name)
    assert not passed
    assert any(message in line for line in lines), lines


def test_outside_names_only_the_stray_device(kit, tmp_path):
    passed, lines = _run(kit, tmp_path, "outside")
    fails = [line for line in lines if "FAIL" in line and "devices" not in line]
    assert len(fails) == 1


def test_boosters_pass(kit, tmp_path):
    passed, lines = _run(kit, tmp_path, "boosters")
    assert passed, lines
    assert any("ring VDD (n+)" in line and "holds 2 devices" in line for line in lines), lines
    assert any("ring VSS (p+)" in line and "holds 2 devices" in line for line in lines), lines
    assert lines[-1].endswith("PASS, 4 devices, 2 closed rings")


@pytest.mark.parametrize("name", ["booster_without_ring", "booster_in_resistor_ring"])
def test_booster_outside_n_ring_fails(kit, tmp_path, name):
    passed, lines = _run(kit, tmp_path, name)
    assert not passed
    fails = [line for line in lines if "FAIL" in line and "devices" not in line]
    assert len(fails) == 2, lines
    assert all("FAIL pmos at" in line and "outside any closed n+ ring" in line for line in fails), lines
    assert len({line.split(" at ")[1] for line in fails}) == 2
    assert any("ring VSS (p+)" in line and "holds 2 devices" in line for line in lines), lines
    assert lines[-1].endswith("FAIL, 4 devices, 1 closed rings")


def test_missing_gds_fails(tmp_path):
    with pytest.raises(guard_rings.Unreadable, match="no such file"):
        guard_rings.check(tmp_path / "absent.gds")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x00\x03not a stream file at all")
    with pytest.raises(guard_rings.Unreadable, match="unreadable GDS"):
        guard_rings.check(path)


def test_layout_without_devices_fails(kit, tmp_path):
    from autra.guard_ring import guard_ring
    layout = kit.new_layout()
    guard_ring(kit, layout)
    path = tmp_path / "empty.gds"
    layout.write(str(path))
    passed, lines = guard_rings.check(path)
    assert not passed
    assert "no device found" in lines[0]


def test_command_exit_codes(kit, tmp_path):
    good = ring_cases.write(kit, "clean", tmp_path / "clean.gds")
    bad = ring_cases.write(kit, "outside", tmp_path / "outside.gds")
    script = str(ROOT / "checks" / "guard_rings.py")
    assert subprocess.run([sys.executable, script, str(good)]).returncode == 0
    assert subprocess.run([sys.executable, script, str(good), str(bad)]).returncode == 1
    assert subprocess.run([sys.executable, script, str(tmp_path / "absent.gds")]).returncode == 2
    assert subprocess.run([sys.executable, script]).returncode == 2


def _without_ring(kit, cell, inner, net, kind="p", width=None, label_side="bottom"):
    width = check_width(kit, width)
    return inner.enlarged(width, width)


@pytest.mark.parametrize("cell", sorted(groups.GROUPS))
def test_folder_group_passes_in_its_ring(kit, tmp_path, cell):
    out = tmp_path / f"{cell}.gds"
    build.build(cell, out)
    passed, lines = guard_rings.check(out)
    assert passed, lines
    assert lines[-1].endswith("1 closed rings")


@pytest.mark.parametrize("cell", sorted(groups.GROUPS))
def test_folder_group_without_its_ring_fails(kit, tmp_path, monkeypatch, cell):
    module = matched_pair if cell.startswith("matched_pair") else resistor_pair
    monkeypatch.setattr(module, "add_ring", _without_ring)
    out = tmp_path / f"{cell}.gds"
    build.build(cell, out)
    passed, lines = guard_rings.check(out)
    assert not passed
    fails = [line for line in lines if "FAIL" in line and "devices" not in line]
    kind = "n+" if any(" pmos at " in line for line in fails) else "p+"
    assert fails and all(f"outside any closed {kind} ring" in line for line in fails), lines
    assert lines[-1].endswith("0 closed rings")
