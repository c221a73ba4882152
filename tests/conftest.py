import os
import shutil
import subprocess
import sys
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


def run_measure(*arguments, signoff_dir=None, cwd=ROOT):
    """python3 -m autra.measure, with SIGNOFF_DIR only where a test sets it."""
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if signoff_dir is not None:
        environment["SIGNOFF_DIR"] = str(signoff_dir)
    environment["PYTHONPATH"] = os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")]))
    return subprocess.run([sys.executable, "-m", "autra.measure", *arguments], cwd=cwd, env=environment,
                          capture_output=True, text=True)


def kit_spiceinit(folder):
    """The kit's .spiceinit beside a deck in `folder`, held to one thread; a missing ngspice, PDK_ROOT or file fails."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    spiceinit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        pytest.fail(f"no {spiceinit}")
    (folder / ".spiceinit").write_text(spiceinit.read_text() + "\nset num_threads=1\n")


def run_ngspice(folder, deck):
    """ngspice in batch on `deck` in `folder`, with the kit's .spiceinit beside it."""
    kit_spiceinit(folder)
    run = subprocess.run([shutil.which("ngspice"), "-b", deck], cwd=folder, capture_output=True, text=True,
                         env={**os.environ, "PDK": "ihp-sg13g2"})
    assert run.returncode == 0, run.stdout[-3000:] + run.stderr[-3000:]
    return run.stdout
