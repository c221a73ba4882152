import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from autra import measure

from conftest import CASES, ROOT


def test_overshoot_against_ngspice_measures(tmp_path):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on the path")
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit", tmp_path)
    shutil.copy(ROOT / "cells" / "rgc_source.spice", tmp_path)
    shutil.copy(CASES / "step_meas" / "step_meas.sp", tmp_path)

    # the bench's own body, without its title and control section
    body = (ROOT / "benches" / "step.sp").read_text().split(".control")[0].splitlines()[1:]
    (tmp_path / "step_body.sp").write_text("\n".join(body) + "\n")

    run = subprocess.run([ngspice, "-b", "step_meas.sp"], cwd=tmp_path, capture_output=True, text=True,
                         env={**os.environ, "PDK": "ihp-sg13g2"})
    assert run.returncode == 0, run.stdout + run.stderr
    found = re.search(r"^excursion = (\S+)$", run.stdout, re.MULTILINE)
    assert found, run.stdout
    (names, rows), = measure.read_wrdata(tmp_path / "step.dat")
    figures = measure.overshoot([row[0] for row in rows], [row[names.index("i(vm)")] for row in rows], measure.STEP_TIME)

    # the settled value is the mean over the last tenth of the record after the step, 200 to 220 ns, in both
    print(f"overshoot by autra.measure {figures['rgc_overshoot_pct']:.3f} %, by ngspice's measures {float(found.group(1)):.3f} %")
    assert figures["rgc_overshoot_pct"] == pytest.approx(float(found.group(1)), rel=0.02)
