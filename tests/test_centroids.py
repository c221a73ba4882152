import importlib.util

import pytest

from autra.groups import GROUPS

from conftest import ROOT

spec = importlib.util.spec_from_file_location("centroids", ROOT / "doc" / "centroids.py")
centroids = importlib.util.module_from_spec(spec)
spec.loader.exec_module(centroids)


@pytest.fixture(scope="module")
def table(kit):
    return {(cell, devices): (first, second) for cell, devices, first, second in centroids.rows(kit)}


def test_every_group_is_listed(table):
    cells = {cell for cell, _ in table}
    assert set(GROUPS) | {"source_pair", "rgc_source", "rgc_source_dummy"} <= cells


@pytest.mark.parametrize("cell", sorted(GROUPS) + ["rgc_source", "rgc_source_dummy"])
def test_matched_groups_share_a_centroid(table, cell):
    for (name, devices), (first, second) in table.items():
        if name == cell and devices != "MNC1, MNC2":
            assert first == pytest.approx(second, abs=0.001), devices


def test_single_finger_cascodes_stand_apart_by_their_pitch(kit, table):
    # MNC1 and MNC2 are one finger each, drains outward on either side of their shared sources' axis
    first, second = table[("rgc_source", "MNC1, MNC2")]
    assert first[1] == pytest.approx(second[1])
    assert 1.0 < abs(first[0] - second[0]) < 3.0


def test_cell_that_is_no_pair_is_refused(kit):
    with pytest.raises(ValueError, match="exactly two rppd devices"):
        centroids._resistor_pair(kit, "resistor_string")
    with pytest.raises(ValueError):
        centroids._matched_pair(kit, "resistor_pair_load")
