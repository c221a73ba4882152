import math

import pytest

from autra import measure
from autra.measure import MeasureError

from conftest import CASES, run_measure

POWERUP = CASES / "powerup"


def powerup_of(case):
    (names, rows), = measure.read_wrdata(POWERUP / case / "powerup.dat")
    return measure.powerup(names, rows)


# figures

def test_ring_against_its_envelope():
    # the case's error is 100 mV e^(-t/2 us) sin(2 pi t/2.5 us); |error| peaks where tan(omega t) = omega tau
    omega, tau = 2 * math.pi / 2.5e-6, 2e-6

    def error(time):
        return 0.1 * math.exp(-time / tau) * math.sin(omega * time)

    first_after_start = (math.atan(omega * tau) + 4 * math.pi) / omega
    low, high = first_after_start, first_after_start + math.pi / (2 * omega)
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if abs(error(middle)) > 5e-3 else (low, middle)

    figures = powerup_of("ring")
    assert figures["powerup_error_mv"] == pytest.approx(abs(error(first_after_start)) * 1e3, rel=1e-6)
    assert figures["powerup_settle_us"] == pytest.approx(low * 1e6, rel=1e-3)


@pytest.mark.parametrize("case, error_mv, settle_us", [
    # one sample of 8 mV 50 ns after and before 5 us, on 1 mV
    ("window_inside", 8, 5.05 + 0.05 * 3 / 7),
    ("window_outside", 1, 4.95 + 0.05 * 3 / 7),
    # 40 mV at 1 us falling to 1 mV at 2 us, then one sample at 12 us
    ("level_inside", 4.99, 1 + 35 / 39),
    ("level_outside", 5.01, 12 + 0.05 * 0.01 / 4.01),
    ("never", 1, 0),
    ("railed", 160, 20),
])
def test_bounds(case, error_mv, settle_us):
    figures = powerup_of(case)
    assert figures["powerup_error_mv"] == pytest.approx(error_mv, rel=1e-6)
    assert figures["powerup_settle_us"] == pytest.approx(settle_us, abs=1e-6)


def test_time_must_increase():
    names = ["time", "v(xdut.fp)", "v(xdut.fn)", "v(xdut.rs)"]
    rows = [[0, 0, 0, 0], [6e-6, 1, 1, 1], [6e-6, 1, 1, 1], [7e-6, 1, 1, 1]]
    with pytest.raises(MeasureError, match="the time does not increase"):
        measure.powerup(names, rows)


# command line

def test_cli_prints_figures():
    run = run_measure("powerup", signoff_dir=POWERUP / "ring")
    assert run.returncode == 0, run.stderr
    names = [line.split(" = ")[0] for line in run.stdout.splitlines()]
    assert names == ["powerup_error_mv", "powerup_settle_us"]


@pytest.mark.parametrize("case, message", [
    ("short", "powerup.dat: the power-up run ends at 4.5e-06 s, before the window from 5e-06 s"),
    ("no_replica", "powerup.dat: no vector v(xdut.rs)"),
    ("garbled", "powerup.dat:151: unreadable line"),
    ("two_runs", "powerup.dat holds 2 runs, expected 1"),
    ("empty", "powerup.dat: no data"),
])
def test_cli_rejects_data(case, message):
    run = run_measure("powerup", str(POWERUP / case))
    assert run.returncode == 1
    assert run.stdout == ""
    assert message in run.stderr


def test_cli_missing_file(tmp_path):
    run = run_measure("powerup", str(tmp_path))
    assert run.returncode == 1
    assert "powerup.dat: no such file" in run.stderr
