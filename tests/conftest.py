from pathlib import Path

import pytest

from autra import kit as kits

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="session")
def kit():
    return kits.load("ihp-sg13g2")


@pytest.fixture
def layout(kit):
    return kit.new_layout()
