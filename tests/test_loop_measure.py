import cmath
import math
import sys

import pytest

from autra import measure
from autra.measure import MeasureError

from conftest import CASES

LOOP = CASES / "loop"
sys.path.insert(0, str(LOOP))
import make_cases as cases  # noqa: E402


def margin_of(case):
    blocks = measure.read_wrdata(LOOP / case / "loop.dat")
    return measure.phase_margin(*measure.loop_gain(blocks[0], blocks[1]))


# loop gain from the two injections

def test_double_injection_gives_the_loop_gain():
    gain_at = cases.two_pole(cases.p2_for(60.0))
    blocks = measure.read_wrdata(LOOP / "nominal" / "loop.dat")
    frequencies, gains = measure.loop_gain(blocks[0], blocks[1])
    for frequency, gain in zip(frequencies[::20], gains[::20]):
        assert gain == pytest.approx(gain_at(frequency), rel=1e-3)


@pytest.mark.parametrize("case, expected", [("nominal", 60.0), ("below_limit", 44.9), ("above_limit", 45.1)])
def test_phase_margin_either_side_of_limit(case, expected):
    figures = margin_of(case)
    assert figures["phase_margin_deg"] == pytest.approx(expected, abs=0.02)
    assert (figures["phase_margin_deg"] >= 45) == (expected >= 45)
    assert figures["loop_gain_db"] == pytest.approx(20 * math.log10(cases.A0), abs=0.01)


def test_unity_frequency():
    _, unity = cases.margin(cases.two_pole(cases.p2_for(60.0)))
    assert margin_of("nominal")["unity_mhz"] == pytest.approx(unity / 1e6, rel=0.005)


def test_lowest_of_several_crossings():
    found = cases.margins(cases.two_pole(cases.p2_for(70.0), resonance=cases.PEAKED))
    assert len(found) == 3 and min(found) == found[-1]
    assert margin_of("peaked")["phase_margin_deg"] == pytest.approx(min(found), abs=1.0)


def crossing_list(first, second):
    """Gains that cross unity twice, with the given margins, at 10 and 100 MHz."""
    def gain(magnitude, margin):
        return magnitude * cmath.exp(1j * math.radians(margin - 180))
    frequencies = [1e6, 5e6, 10e6, 20e6, 50e6, 100e6, 200e6]
    gains = [gain(10, 90), gain(2, first), gain(1, first), gain(0.5, first), gain(2, second), gain(1, second),
             gain(0.5, second)]
    return frequencies, gains


@pytest.mark.parametrize("first, second", [(30.0, 60.0), (60.0, 30.0)])
def test_lowest_margin_in_either_order(first, second):
    figures = measure.phase_margin(*crossing_list(first, second))
    assert figures["phase_margin_deg"] == pytest.approx(30.0, abs=1e-6)
    assert figures["unity_mhz"] == pytest.approx(10.0 if first < second else 100.0, rel=1e-6)


# loops that must be refused

@pytest.mark.parametrize("case, message", [
    ("no_crossing", "never falls to unity"),
    ("no_gain", "has no unity-gain crossing"),
    ("positive", "feedback is not negative"),
])
def test_loop_without_a_margin_is_refused(case, message):
    with pytest.raises(MeasureError, match=message):
        margin_of(case)


@pytest.mark.parametrize("case, message", [
    ("truncated", "unreadable line"),
    ("other_frequencies", "differ in frequency"),
])
def test_garbled_loop_data_is_refused(case, message):
    with pytest.raises(MeasureError, match=message):
        margin_of(case)


def test_missing_vector_is_refused():
    names, rows = measure.read_wrdata(LOOP / "nominal" / "loop.dat")[0]
    cut = [name for name in names if name != "i(vloop)"]
    rows = [row[:-2] for row in rows]
    with pytest.raises(MeasureError, match=r"no complex i\(vloop\)"):
        measure.loop_gain((cut, rows), (cut, rows))


# the rgc_op bench

PRINTED = {name: 1.0 for name in measure.RGC_OP_PRINTED}


def printed(values):
    return "".join(f"{name} = {value:.10e}\n" for name, value in values.items())


@pytest.mark.parametrize("case", ["low_first", "low_last"])
def test_rgc_op_takes_the_lower_margin(case):
    figures = measure.rgc_op(printed(PRINTED), LOOP / case)
    assert figures["phase_margin_deg"] == pytest.approx(44.9, abs=0.02)


@pytest.mark.parametrize("worst", ["cascode1_ua", "cascode2_ua", "low_cascode1_ua", "low_cascode2_ua"])
def test_rgc_op_takes_the_least_cascode_current(worst):
    values = dict(PRINTED, cascode1_ua=3.0, cascode2_ua=2.5, low_cascode1_ua=2.8, low_cascode2_ua=3.1)
    values[worst] = 0.4
    assert measure.rgc_op(printed(values), LOOP / "low_first")["cascode_ua"] == pytest.approx(0.4)


def test_rgc_op_refuses_a_missing_value():
    values = dict(PRINTED)
    del values["startup_error_pct"]
    with pytest.raises(MeasureError, match="printed no startup_error_pct"):
        measure.rgc_op(printed(values), LOOP / "low_first")


def test_rgc_op_refuses_an_unreadable_value():
    text = printed(PRINTED).replace("amplifier_ua = 1.0000000000e+00", "amplifier_ua = nan")
    with pytest.raises(MeasureError, match="amplifier_ua = nan"):
        measure.rgc_op(text, LOOP / "low_first")


def test_rgc_op_needs_four_runs():
    with pytest.raises(MeasureError, match="holds 3 runs, expected 4"):
        measure.rgc_op(printed(PRINTED), LOOP / "three_runs")


def test_rgc_op_needs_its_loop_data(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        measure.rgc_op(printed(PRINTED), tmp_path)
