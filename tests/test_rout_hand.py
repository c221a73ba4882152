import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import CASES, ROOT


def simulate(folder):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on the path")
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    spiceinit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        pytest.fail(f"no {spiceinit}")

    shutil.copy(spiceinit, folder / ".spiceinit")
    shutil.copy(ROOT / "cells" / "rgc_source.spice", folder)
    shutil.copy(CASES / "rout_hand" / "rout_hand.sp", folder)
    environment = {**os.environ, "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}
    run = subprocess.run([ngspice, "-b", "rout_hand.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", run.stdout, re.MULTILINE)}


def test_rout_by_hand(tmp_path):
    values = simulate(tmp_path)
    missing = {"gm2", "gds2", "gds1", "vout", "zout", "gain"} - values.keys()
    assert not missing, f"ngspice printed no {' '.join(sorted(missing))}"
    assert values["vout"] == pytest.approx(0.5)

    # 1/|i(vo)| at 10 Hz against gm2 ro2 ro1 A, with A = |v(g2)/v(x)| from the same ac run
    hand = values["gm2"] / (values["gds2"] * values["gds1"]) * values["gain"]
    print(f"rout simulated {values['zout'] / 1e6:.3f} MOhm, by hand {hand / 1e6:.3f} MOhm")
    assert values["zout"] == pytest.approx(hand, rel=0.35)
