import re
import shutil

import pytest

from autra import measure
from autra.measure import MeasureError

from conftest import CASES, run_measure

AC = CASES / "ac"

# the cases sample 50 points a decade, and interpolating between them moves the -3 dB point by under 0.1 MHz
TOLERANCE_MHZ = 0.1


def bandwidth_of(case):
    return measure.bandwidth(measure.read_wrdata(AC / case / "ac.dat"))




# figures

@pytest.mark.parametrize("case, bandwidth_mhz, crossings", [
    ("nominal", 879, 2),
    ("low_last", 879, 2),
    ("single", 879, 1),
    ("peaking_below", 1000, 2),
])
def test_lowest_bandwidth(case, bandwidth_mhz, crossings):
    figures = bandwidth_of(case)
    assert figures["bandwidth_mhz"] == pytest.approx(bandwidth_mhz, abs=TOLERANCE_MHZ)
    assert figures["crossings_used"] == crossings


@pytest.mark.parametrize("case, bandwidth_mhz", [("below_limit", 599), ("above_limit", 601)])
def test_bandwidth_either_side_of_limit(case, bandwidth_mhz):
    figure = bandwidth_of(case)["bandwidth_mhz"]
    assert figure == pytest.approx(bandwidth_mhz, abs=TOLERANCE_MHZ)
    assert (figure > 600) == (bandwidth_mhz > 600)


@pytest.mark.parametrize("case, message", [
    ("rising", r"ac run 2: the gain rises 19\.7 dB"),
    ("peaking_above", r"ac run 1: the gain rises 3\.2 dB"),
    ("no_rolloff", "ac run 2: the gain never falls 3 dB"),
])
def test_response_without_bandwidth(case, message):
    with pytest.raises(MeasureError, match=message):
        bandwidth_of(case)


def test_frequency_must_increase():
    rows = [[1e6, 1.0, 0.0], [1e7, 0.5, 0.0], [1e7, 0.4, 0.0]]
    with pytest.raises(MeasureError, match="does not increase"):
        measure.bandwidth([(["frequency", "vd", "vd"], rows)])


def test_no_runs():
    with pytest.raises(MeasureError, match="no ac runs"):
        measure.bandwidth([])


# command line

def test_cli_prints_figures():
    run = run_measure("ac", str(AC / "nominal"))
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["bandwidth_mhz", "crossings_used"]
    assert float(lines[0].split(" = ")[1]) == pytest.approx(879, abs=TOLERANCE_MHZ)
    assert lines[1] == "crossings_used = 2"


def test_cli_reads_signoff_dir():
    run = run_measure("ac", signoff_dir=AC / "below_limit")
    assert run.returncode == 0, run.stderr
    assert "bandwidth_mhz = 598.9" in run.stdout


@pytest.mark.parametrize("case, message", [
    ("rising", "rises 19.7 dB"),
    ("empty", "ac.dat: no data"),
    ("truncated", r"ac.dat:505: unreadable line"),
    ("two_points", "ac run 1 has 2 frequencies"),
    ("real_only", "ac run 1 has no complex vd"),
    ("fewer_crossings", "1 crossings but 2 ac runs"),
    ("no_crossings_file", "crossings.dat: no such file"),
])
def test_cli_rejects_data(case, message):
    run = run_measure("ac", str(AC / case))
    assert run.returncode == 1
    assert run.stdout == ""
    assert re.search(message, run.stderr), run.stderr


def test_cli_missing_ac_file(tmp_path):
    shutil.copy(AC / "nominal" / "crossings.dat", tmp_path / "crossings.dat")
    run = run_measure("ac", str(tmp_path))
    assert run.returncode == 1
    assert "ac.dat: no such file" in run.stderr
