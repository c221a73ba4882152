import importlib.util
import re
import shutil
import subprocess
import tomllib

import pytest

from autra import measure

from conftest import CASES, ROOT, run_measure

DC = CASES / "dc"
LARGEST_PEAK = ROOT / "tests" / "faults" / "swing_largest_peak.patch"


def figures_of(case, module=measure):
    (names, rows), = module.read_wrdata(DC / case / "dc.dat")
    return module.fold(names, rows)


def spec_row(name):
    rows = tomllib.loads((ROOT / "signoff" / "folder.toml").read_text())["spec"]
    found = [row for row in rows if row["name"] == name]
    assert len(found) == 1, f"signoff/folder.toml has {len(found)} rows named {name}"
    return found[0]


def printed(run):
    figures = {}
    for line in run.stdout.splitlines():
        name, equals, value = line.split()
        assert equals == "="
        figures[name] = float(value)
    return figures


# zero crossings

@pytest.mark.parametrize("values, crossings", [
    ([-1.0, 3.0, 4.0, 5.0], [0.25]),
    ([-1.0, 0.0, 1.0, 2.0], [1.0]),
    ([1.0, 0.0, 0.0, -1.0], [1.5]),
    ([1.0, 0.0, 1.0, 2.0], []),
    ([-1.0, 0.0, 0.0, -2.0], []),
    ([0.0, 1.0, -1.0, 0.0], [1.5]),
    ([0.0, 0.0, 0.0, 0.0], []),
    ([-2.0, 2.0, -2.0, 2.0], [0.5, 1.5, 2.5]),
])
def test_zero_crossings(values, crossings):
    assert measure.zero_crossings([0.0, 1.0, 2.0, 3.0], values) == pytest.approx(crossings)


# figures

def test_nominal_sweep():
    figures = figures_of("nominal")
    assert figures["crossings"] == 2
    assert figures["crossing_error_mv"] == pytest.approx(0, abs=1e-6)
    assert figures["position_error_mv"] == pytest.approx(0, abs=1e-6)
    assert figures["swing_mv"] == pytest.approx(130)
    assert figures["supply_current_ma"] == pytest.approx(0.9)
    assert figures["tail_headroom_mv"] == pytest.approx(310)
    assert figures["level_error_mv"] == pytest.approx(0, abs=1e-4)
    assert (figures["fp_fn_t1_mv"], figures["fp_fn_t3_mv"]) == pytest.approx((1.5, 1.5), abs=1e-4)


@pytest.mark.parametrize("case, name, value, limit", [
    ("crossing_below_limit", "crossing_error_mv", 3.99, 4),
    ("crossing_above_limit", "crossing_error_mv", 4.01, 4),
    ("position_below_limit", "position_error_mv", 3.99, 4),
    ("position_above_limit", "position_error_mv", 4.01, 4),
    ("swing_below_limit", "swing_mv", 99.9, 100),
    ("swing_above_limit", "swing_mv", 100.1, 100),
    ("supply_below_limit", "supply_current_ma", 1.499, 1.5),
    ("supply_above_limit", "supply_current_ma", 1.501, 1.5),
    ("headroom_below_limit", "tail_headroom_mv", 149.9, 150),
    ("headroom_above_limit", "tail_headroom_mv", 150.1, 150),
])
def test_figure_either_side_of_limit(case, name, value, limit):
    figures = figures_of(case)
    assert figures[name] == pytest.approx(value, abs=1e-5)
    assert (figures[name] > limit) == (value > limit)
    assert figures["crossings"] == 2


@pytest.mark.parametrize("case, t1, t3", [
    ("crossing_below_limit", 3.99, -1.0),
    ("crossing_above_limit", 4.01, -1.0),
    ("signed_t1_below_low", -4.01, 1.0),
    ("signed_t1_above_low", -3.99, 1.0),
    ("signed_t3_below_high", -1.0, 3.99),
    ("signed_t3_above_high", -1.0, 4.01),
    ("signed_t3_below_low", 1.0, -4.01),
])
def test_signed_crossing_errors(case, t1, t3):
    figures = figures_of(case)
    assert figures["crossing_error_t1_mv"] == pytest.approx(t1, abs=1e-5)
    assert figures["crossing_error_t3_mv"] == pytest.approx(t3, abs=1e-5)
    assert figures["crossing_error_mv"] == pytest.approx(max(abs(t1), abs(t3)), abs=1e-5)


def test_position_is_not_tap_error():
    figures = figures_of("position_above_limit")
    assert figures["crossing_error_mv"] == pytest.approx(0.01, abs=1e-5)


def test_second_tail_counts():
    assert figures_of("headroom_second_tail")["tail_headroom_mv"] == pytest.approx(140)


@pytest.mark.parametrize("case", ["swing_low_first", "swing_low_middle", "swing_low_last"])
def test_swing_takes_smallest_peak(case):
    assert figures_of(case)["swing_mv"] == pytest.approx(110)


@pytest.mark.parametrize("case", ["errors_first", "errors_last"])
def test_errors_take_worst_pair(case):
    # the worse tap error and the worse position error sit on different pairs, swapped between the cases,
    # and the taps drift 2 mV over the sweep so that they must be read at the crossings
    figures = figures_of(case)
    assert figures["crossing_error_mv"] == pytest.approx(3.0, abs=1e-5)
    assert figures["position_error_mv"] == pytest.approx(2.5, abs=1e-5)
    signed = (3.0, -1.0) if case == "errors_first" else (-1.0, 3.0)
    assert (figures["crossing_error_t1_mv"], figures["crossing_error_t3_mv"]) == pytest.approx(signed, abs=1e-5)


@pytest.mark.parametrize("case, crossings, signed, crossing_error, position_error, swing", [
    ("no_crossing", 0, (540, 540), 540, 540, 300),
    ("one_crossing", 1, (255, -15), 255, 255, 120),
    ("nominal", 2, (0, 0), 0, 0, 130),
    ("three_crossings", 3, (1.0, -2.5), 2.5, 3.0, 60),
])
def test_other_counts_of_crossings(case, crossings, signed, crossing_error, position_error, swing):
    # one crossing at 0.99 V serves both taps; of three, each tap takes its nearest; none counts the whole range
    figures = figures_of(case)
    assert figures["crossings"] == crossings
    assert (figures["crossing_error_t1_mv"], figures["crossing_error_t3_mv"]) == pytest.approx(signed, abs=1e-5)
    assert figures["crossing_error_mv"] == pytest.approx(crossing_error, abs=1e-5)
    assert figures["position_error_mv"] == pytest.approx(position_error, abs=1e-5)
    assert figures["swing_mv"] == pytest.approx(swing)


# readout level and offset

@pytest.mark.parametrize("case, value", [
    ("level_below_high", 4.99),
    ("level_above_high", 5.01),
    ("level_above_low", -4.99),
    ("level_below_low", -5.01),
])
def test_level_either_side_of_limit(case, value):
    row = spec_row("readout_level")
    assert row["figure"] == "dc.level_error_mv"
    assert (row["min"], row["max"]) == (-5, 5)
    figures = figures_of(case)
    assert figures["level_error_mv"] == pytest.approx(value, abs=1e-4)
    assert (row["min"] <= figures["level_error_mv"] <= row["max"]) == (abs(value) < 5)
    assert figures["crossings"] == 2


@pytest.mark.parametrize("case, level", [("level_larger_first", 4.0), ("level_larger_last", -4.0)])
def test_level_takes_larger_crossing(case, level):
    # the other crossing reads 3 mV of the opposite sign, and the level reaches 8 mV between the crossings
    assert figures_of(case)["level_error_mv"] == pytest.approx(level, abs=1e-4)


def test_level_without_crossing_takes_whole_sweep():
    # the level is 1 and 2 mV at the taps and -7 mV at 0.9 V
    figures = figures_of("level_no_crossing")
    assert figures["crossings"] == 0
    assert figures["level_error_mv"] == pytest.approx(-7.0, abs=1e-4)
    assert (figures["fp_fn_t1_mv"], figures["fp_fn_t3_mv"]) == pytest.approx((-0.25, -3.25), abs=1e-4)


def test_offset_at_each_crossing():
    # the crossings lie 4 mV from their taps, where FP - FN is 1 mV lower and the offset 9 mV between them
    figures = figures_of("offset_opposite")
    assert figures["crossings"] == 2
    assert (figures["fp_fn_t1_mv"], figures["fp_fn_t3_mv"]) == pytest.approx((2.0, -3.0), abs=1e-4)
    assert figures["level_error_mv"] == pytest.approx(0, abs=1e-4)


@pytest.mark.parametrize("case, level, offsets", [
    ("one_crossing", 0, (1.5, 1.5)),
    ("three_crossings", 0, (1.5, 1.5)),
    ("no_crossing", 0, (0.25, -0.325)),
])
def test_readout_at_other_counts_of_crossings(case, level, offsets):
    # without a crossing, FP - FN is read where VIN meets each tap, and T3 falls between samples across a bend
    # of OUTP - OUTN
    figures = figures_of(case)
    assert figures["level_error_mv"] == pytest.approx(level, abs=1e-4)
    assert (figures["fp_fn_t1_mv"], figures["fp_fn_t3_mv"]) == pytest.approx(offsets, abs=1e-4)


# command line

def test_cli_prints_figures():
    run = run_measure("dc", str(DC / "nominal"))
    assert run.returncode == 0, run.stderr
    assert "crossings = 2\n" in run.stdout
    assert printed(run) == pytest.approx({"crossings": 2, "crossing_error_t1_mv": 0, "crossing_error_t3_mv": 0,
                                          "crossing_error_mv": 0, "position_error_mv": 0,
                                          "swing_mv": 130, "supply_current_ma": 0.9, "tail_headroom_mv": 310,
                                          "level_error_mv": 0, "fp_fn_t1_mv": 1.5, "fp_fn_t3_mv": 1.5},
                                         abs=1e-4)


def test_cli_reads_signoff_dir():
    run = run_measure("dc", signoff_dir=DC / "swing_below_limit")
    assert run.returncode == 0, run.stderr
    assert "swing_mv = 99.9\n" in run.stdout


@pytest.mark.parametrize("case, message", [
    ("empty", "no data"),
    ("truncated", ":58: unreadable line"),
    ("no_second_x", r"no vector v\(xdut.xt1.x\)"),
    ("no_fp", r"no vector v\(xdut.fp\)"),
    ("two_points", "2 points in the dc sweep"),
    ("reversed", "v-sweep does not increase"),
    ("two_runs", "holds 2 runs"),
])
def test_cli_rejects_data(case, message):
    run = run_measure("dc", str(DC / case))
    assert run.returncode == 1
    assert run.stdout == ""
    assert re.search(message, run.stderr), run.stderr


def test_cli_missing_file(tmp_path):
    run = run_measure("dc", str(tmp_path))
    assert run.returncode == 1
    assert "dc.dat: no such file" in run.stderr
    assert run.stdout == ""


# planted bug

def test_swing_cases_catch_largest_peak(tmp_path):
    assert LARGEST_PEAK.read_text().startswith("Deliberate test bug")
    patch = shutil.which("patch")
    if patch is None:
        pytest.fail("patch is not on the path")
    copy = tmp_path / "autra" / "measure.py"
    copy.parent.mkdir()
    shutil.copy(ROOT / "autra" / "measure.py", copy)
    run = subprocess.run([patch, "-p1", "-i", str(LARGEST_PEAK)], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr

    spec = importlib.util.spec_from_file_location("measure_largest_peak", copy)
    patched = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(patched)
    for case in ("swing_low_first", "swing_low_middle", "swing_low_last"):
        assert figures_of(case, patched)["swing_mv"] == pytest.approx(150)
    assert figures_of("swing_below_limit", patched)["swing_mv"] > 100
