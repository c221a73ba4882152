import math
import statistics
import threading
from pathlib import Path

import klayout.db as db
import pytest

from autra import measure
from sizing import area, design, evaluate, sensitivity, study

from conftest import ROOT, kit_spiceinit

# sample sigma over true sigma for 30 samples, 99 % two-sided: sqrt(chi2(29) quantiles / 29)
CHI_LOW, CHI_HIGH = math.sqrt(13.121 / 29), math.sqrt(52.336 / 29)


@pytest.fixture(scope="module")
def twice(tmp_path_factory):
    """The CI form of the study, two trials at typical from seed 3, run twice side by side."""
    kit_spiceinit(tmp_path_factory.mktemp("init"))
    runs, errors = {}, []

    def one(name):
        try:
            out = tmp_path_factory.mktemp(name)
            runs[name] = (out, study.run(2, 3, out, corners=["typical"], jobs=4))
        except Exception as error:
            errors.append(f"{name}: {error!r}")

    threads = [threading.Thread(target=one, args=(name,)) for name in ("first", "second")]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    if errors:
        pytest.fail("; ".join(errors))
    return runs


def test_the_ci_form_gives_the_same_trials_twice(twice):
    first, second = twice["first"][1], twice["second"][1]
    assert [trial.state.name for trial in first.trials] == ["COMPLETE", "COMPLETE"]
    assert [trial.params for trial in first.trials] == [trial.params for trial in second.trials]
    assert [trial.value for trial in first.trials] == [trial.value for trial in second.trials]
    assert first.trials[0].params == design.FIRST


def _steps(twice):
    out, result = twice["first"]
    folder = Path(out) / "trials" / f"{result.study_name}-0" / "typical" / "sens"
    lines, devices = sensitivity.instrument(sensitivity.flatten((folder.parent.parent / "cells.spice").read_text()))
    shift, _ = sensitivity.shifts(measure.read_wrdata(folder / "steps.dat"), (folder / "sens.out").read_text(), devices)
    return shift


def test_a_pair_gate_moves_its_crossing_by_its_own_step(twice):
    # 1 mV in series with the VIN-side gate of pair 0 is 1 mV less input: its crossing moves by -1 mV
    shift = _steps(twice)
    assert shift["XP0_XMA"][0] == pytest.approx(-1.0, abs=0.02)
    # and the tap-side gate of pair 1 sees T3 1 mV higher
    assert shift["XP1_XMB"][1] == pytest.approx(1.0, abs=0.02)
    assert abs(shift["XP0_XMA"][1]) < 0.05


def test_a_string_segment_moves_its_tap_by_the_divider(twice):
    # the step drives 1 % more current through the lowest segment, as if it were R / 1.01
    span = design.FIRST["span"]
    tap = span * (1 / 1.01) / (3 + 1 / 1.01)
    shift = _steps(twice)
    assert shift["XS_XR1"][0] == pytest.approx((tap - span / 4) * 1e3, rel=0.02)


def test_drawn_area_is_the_layout_that_signoff_measures():
    gds = ROOT / "build" / "gds" / "rgc_source.gds"
    if not gds.is_file():
        pytest.fail(f"no {gds}; make layouts builds it")
    layout = db.Layout()
    layout.read(str(gds))
    box = layout.top_cell().dbbox()
    drawn = area.drawn_area("rgc_source", (ROOT / "cells" / "rgc_source.spice").read_text())
    assert drawn == pytest.approx(box.width() * box.height(), rel=1e-9)


@pytest.mark.parametrize("corner", ["typical", "fast_hot"])
def test_the_estimate_against_thirty_samples(tmp_path, corner):
    kit_spiceinit(tmp_path)
    evaluate.committed(tmp_path)
    evaluate.run_corner(tmp_path, corner)
    estimate = evaluate.estimate(tmp_path, corner)
    samples = evaluate.monte_carlo(tmp_path, corner, 30)
    for figure, sigma in (("dc.crossing_error_t1_mv", "sigma.t1_mv"), ("dc.crossing_error_t3_mv", "sigma.t3_mv")):
        ratio = statistics.stdev(samples[figure]) / estimate[sigma]
        assert CHI_LOW <= ratio <= CHI_HIGH, f"{figure} at {corner}: 30 samples give {ratio:.2f} times the estimate"
