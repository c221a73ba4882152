import subprocess
import sys

import klayout.db as db
import pytest

from autra.guard_ring import guard_ring
from conftest import ROOT

CHECK = ROOT / "checks" / "same_layout.py"


def _write(kit, path, change=None):
    layout = kit.new_layout()
    cell = guard_ring(kit, layout)
    if change:
        change(kit, layout, cell)
    layout.write(str(path))
    return path


def _run(*paths):
    run = subprocess.run([sys.executable, str(CHECK), *map(str, paths)], capture_output=True, text=True)
    return run.returncode, run.stdout.splitlines()


def _layer(kit, name):
    number, datatype = kit.layers[name]
    return f"{number}/{datatype}"


def _move(kit, layout, cell):
    shapes = cell.shapes(kit.layer(layout, "Metal1.drawing"))
    shape = next(iter(shapes.each()))
    shape.transform(db.DTrans(db.DVector(kit.grid, 0)))


def _rename(kit, layout, cell):
    shape = next(iter(cell.shapes(kit.layer(layout, "Metal1.text")).each()))
    text = shape.text
    text.string = "VSS"
    shape.text = text


def _new_layer(kit, layout, cell):
    cell.shapes(kit.layer(layout, "Metal5.drawing")).insert(db.DBox(0, 0, 1, 1))


def _second_top(kit, layout, cell):
    layout.create_cell("stray").shapes(kit.layer(layout, "Metal1.drawing")).insert(db.DBox(0, 0, 1, 1))


def test_two_builds_are_the_same(kit, tmp_path):
    status, lines = _run(_write(kit, tmp_path / "a.gds"), _write(kit, tmp_path / "b.gds"))
    assert status == 0, lines
    assert lines == ["same"]


@pytest.mark.parametrize("change, layer, found", [
    (_move, "Metal1.drawing", "only in b.gds"),
    (_rename, "Metal1.text", "text 'VSS' only in b.gds"),
    (_new_layer, "Metal5.drawing", "only in b.gds"),
])
def test_one_change_differs(kit, tmp_path, change, layer, found):
    status, lines = _run(_write(kit, tmp_path / "a.gds"), _write(kit, tmp_path / "b.gds", change))
    assert status == 1, lines
    assert lines[-1] == "differ"
    assert any(line.startswith(f"guard_ring {_layer(kit, layer)}:") and found in line for line in lines), lines


def test_renamed_top_cell_differs(kit, tmp_path):
    def rename_top(kit, layout, cell):
        cell.name = "ring"

    status, lines = _run(_write(kit, tmp_path / "a.gds"), _write(kit, tmp_path / "b.gds", rename_top))
    assert status == 1, lines


def test_missing_file_fails(kit, tmp_path):
    status, lines = _run(_write(kit, tmp_path / "a.gds"), tmp_path / "none.gds")
    assert status == 2
    assert "none.gds: no such file" in lines[-1]


def test_garbled_file_fails(kit, tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"\xff" * 40)
    status, lines = _run(_write(kit, tmp_path / "a.gds"), garbled)
    assert status == 2
    assert "unreadable GDS" in lines[-1]


def test_two_top_cells_fail(kit, tmp_path):
    status, lines = _run(_write(kit, tmp_path / "a.gds"), _write(kit, tmp_path / "b.gds", _second_top))
    assert status == 2
    assert "2 top cells" in lines[-1]
