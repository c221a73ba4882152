import re
import shutil

import pytest

from conftest import CASES, ROOT, run_ngspice


def test_rout_by_hand(tmp_path):
    shutil.copy(ROOT / "cells" / "rgc_source.spice", tmp_path)
    shutil.copy(CASES / "rout_hand" / "rout_hand.sp", tmp_path)
    output = run_ngspice(tmp_path, "rout_hand.sp")
    values = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", output, re.MULTILINE)}
    missing = {"gm2", "gds2", "gds1", "vout", "zout", "gain"} - values.keys()
    assert not missing, f"ngspice printed no {' '.join(sorted(missing))}"
    assert values["vout"] == pytest.approx(0.5)

    # 1/|i(vo)| at 10 Hz against gm2 ro2 ro1 A, with A = |v(g2)/v(x)| from the same ac run
    estimate = values["gm2"] / (values["gds2"] * values["gds1"]) * values["gain"]
    print(f"rout simulated {values['zout'] / 1e6:.3f} MOhm, from gm2 ro2 ro1 A {estimate / 1e6:.3f} MOhm")
    assert values["zout"] == pytest.approx(estimate, rel=0.35)
