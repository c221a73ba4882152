import math
import shutil

import pytest

from autra import measure
from autra.measure import MeasureError

from conftest import CASES, run_measure

MEASURE = CASES / "measure"
BAD = MEASURE / "bad"


def rout_of(folder):
    return measure.rout(measure.read_wrdata(folder / "rout_op.dat"), measure.read_wrdata(folder / "rout_ac.dat"))


def overshoot_of(case, step_time=20e-9):
    (names, rows), = measure.read_wrdata(MEASURE / case / "step.dat")
    current = names.index("i(vm)")
    return measure.overshoot([row[0] for row in rows], [row[current] for row in rows], step_time)




# reader

def test_reads_blocks_with_complex_columns():
    blocks = measure.read_wrdata(MEASURE / "rout_low_first" / "rout_ac.dat")
    assert len(blocks) == 3
    names, rows = blocks[0]
    assert names == ["frequency", "i(vo)", "i(vo)"]
    assert rows == [[1e6, -2e-7, pytest.approx(-2.6666666667e-7)]]


def test_missing_file_raises(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        measure.read_wrdata(tmp_path / "rout_ac.dat")


@pytest.mark.parametrize("name, message", [
    ("empty.dat", "no data"),
    ("blank.dat", "no data"),
    ("header_only.dat", "no data"),
    ("header_without_data.dat", "header without data"),
    ("truncated_number.dat", ":4: unreadable line"),
    ("text_in_row.dat", ":4: unreadable line"),
    ("text_row.dat", "header without data"),
    ("not_finite.dat", "not finite"),
    ("short_row.dat", ":4: 2 values under 3 names"),
    ("long_row.dat", ":2: 5 values under 4 names"),
    ("data_first.dat", "data before any header"),
])
def test_bad_file_raises(name, message):
    with pytest.raises(MeasureError, match=message):
        measure.read_wrdata(BAD / name)


# output resistance

@pytest.mark.parametrize("case, rout_mohm, at_v", [
    ("rout_low_first", 3.0, 0.324),
    ("rout_low_last", 3.0, 0.424),
    ("rout_rising", 2.5, 0.324),
    ("rout_falling", 2.5, 0.374),
    ("rout_below_limit", 1.99, 0.374),
    ("rout_above_limit", 2.01, 0.374),
])
def test_rout_takes_lowest_impedance(case, rout_mohm, at_v):
    figures = rout_of(MEASURE / case)
    assert figures["rout_mohm"] == pytest.approx(rout_mohm, rel=1e-6)
    assert figures["rout_at_v"] == pytest.approx(at_v, abs=1e-9)


def test_rout_either_side_of_limit():
    assert rout_of(MEASURE / "rout_below_limit")["rout_mohm"] < 2 < rout_of(MEASURE / "rout_above_limit")["rout_mohm"]


def test_x_shift_is_spread_of_x():
    figures = rout_of(MEASURE / "rout_x_spread")
    assert figures["x_shift_mv"] == pytest.approx(4.5, rel=1e-6)
    assert figures["x_low_v"] == pytest.approx(0.174, abs=1e-9)
    assert figures["vout_low_v"] == pytest.approx(0.324, abs=1e-9)
    assert figures["vds2_low_v"] == pytest.approx(0.15, abs=1e-9)
    assert figures["points"] == 4


@pytest.mark.parametrize("case, message", [
    ("rout_mismatched", "3 operating points but 2 ac runs"),
    ("rout_wrong_frequency", r"at 100000 Hz, expected 1e\+06 Hz"),
    ("rout_single", "at least 2"),
])
def test_rout_rejects_sweep(case, message):
    with pytest.raises(MeasureError, match=message):
        rout_of(MEASURE / case)


@pytest.mark.parametrize("bad, name", [("truncated_number.dat", "rout_ac.dat"), ("empty.dat", "rout_ac.dat"),
                                       ("text_in_row.dat", "rout_op.dat")])
def test_rout_rejects_bad_file(tmp_path, bad, name):
    for data in ("rout_op.dat", "rout_ac.dat"):
        shutil.copy(MEASURE / "rout_low_first" / data, tmp_path / data)
    shutil.copy(BAD / bad, tmp_path / name)
    with pytest.raises(MeasureError):
        rout_of(tmp_path)


# overshoot

@pytest.mark.parametrize("case", ["step_ring_up", "step_ring_down"])
def test_ring_peak(case):
    # the ring files hold 127.5 uA (1 + a exp(-t/5 ns) sin(2 pi t/12 ns)) from 20 ns, a = +-0.2, sampled at the peak
    omega = 2 * math.pi / 12e-9
    peak = math.atan(omega * 5e-9) / omega
    expected = 100 * 0.2 * math.exp(-peak / 5e-9) * math.sin(omega * peak)
    figures = overshoot_of(case)
    assert figures["rgc_overshoot_pct"] == pytest.approx(expected, rel=1e-6)
    assert figures["tail_current_ua"] == pytest.approx(127.5, rel=1e-6)
    assert figures["tail_current_before_ua"] == pytest.approx(127.5, rel=1e-6)


@pytest.mark.parametrize("case, percent", [("step_below_limit", 9.99), ("step_above_limit", 10.01)])
def test_overshoot_either_side_of_limit(case, percent):
    assert overshoot_of(case)["rgc_overshoot_pct"] == pytest.approx(percent, rel=1e-6)


@pytest.mark.parametrize("step_time", [-1e-9, 0.0, 120e-9, 200e-9])
def test_step_outside_record(step_time):
    with pytest.raises(MeasureError, match="outside the record"):
        overshoot_of("step_ring_up", step_time)


@pytest.mark.parametrize("case", ["step_repeated_time", "step_backwards"])
def test_time_must_increase(case):
    with pytest.raises(MeasureError, match="does not increase"):
        overshoot_of(case)


def test_too_few_samples():
    with pytest.raises(MeasureError, match="9 samples"):
        overshoot_of("step_short")


def test_lengths_must_agree():
    with pytest.raises(MeasureError, match="differ in length"):
        measure.overshoot([0.0, 1.0, 2.0], [1.0, 1.0], 0.5)


# command line

def test_cli_rout_prints_figures():
    run = run_measure("rout", str(MEASURE / "rout_low_first"))
    assert run.returncode == 0, run.stderr
    figures = {}
    for line in run.stdout.splitlines():
        name, equals, value = line.split()
        assert equals == "="
        figures[name] = float(value)
    assert figures["rout_mohm"] == pytest.approx(3.0)
    assert figures["x_shift_mv"] == pytest.approx(0.2)
    assert "points" not in figures


def test_cli_step_prints_overshoot():
    run = run_measure("step", str(MEASURE / "step_below_limit"))
    assert run.returncode == 0, run.stderr
    assert "rgc_overshoot_pct = 9.99\n" in run.stdout


def test_cli_missing_folder(tmp_path):
    run = run_measure("rout", str(tmp_path / "absent"))
    assert run.returncode == 1
    assert "no run folder" in run.stderr


def test_cli_bad_data(tmp_path):
    shutil.copy(MEASURE / "rout_low_first" / "rout_op.dat", tmp_path / "rout_op.dat")
    shutil.copy(BAD / "truncated_number.dat", tmp_path / "rout_ac.dat")
    run = run_measure("rout", str(tmp_path))
    assert run.returncode == 1
    assert "unreadable line" in run.stderr
    assert run.stdout == ""


@pytest.mark.parametrize("arguments", [["noise", str(MEASURE / "rout_low_first")], [],
                                       ["rout", str(MEASURE / "rout_low_first"), "extra"]])
def test_cli_wrong_subcommand(arguments):
    assert run_measure(*arguments).returncode == 2


def test_cli_without_folder_fails():
    run = run_measure("rout", cwd=MEASURE / "rout_low_first")
    assert run.returncode == 1
