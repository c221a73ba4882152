import re
import shutil

import pytest

from autra import measure

from conftest import CASES, ROOT, run_ngspice


def test_overshoot_against_ngspice_measures(tmp_path):
    shutil.copy(ROOT / "cells" / "rgc_source.spice", tmp_path)
    shutil.copy(CASES / "step_meas" / "step_meas.sp", tmp_path)

    # the bench's own body, without its title and control section
    body = (ROOT / "benches" / "step.sp").read_text().split(".control")[0].splitlines()[1:]
    (tmp_path / "step_body.sp").write_text("\n".join(body) + "\n")

    output = run_ngspice(tmp_path, "step_meas.sp")
    found = re.search(r"^excursion = (\S+)$", output, re.MULTILINE)
    assert found, output
    (names, rows), = measure.read_wrdata(tmp_path / "step.dat")
    figures = measure.overshoot([row[0] for row in rows], [row[names.index("i(vm)")] for row in rows], measure.STEP_TIME)

    # the settled value is the mean over the last tenth of the record after the step, 200 to 220 ns, in both
    print(f"overshoot by autra.measure {figures['rgc_overshoot_pct']:.3f} %, by ngspice's measures {float(found.group(1)):.3f} %")
    assert figures["rgc_overshoot_pct"] == pytest.approx(float(found.group(1)), rel=0.02)
