import math

import pytest

from autra import measure
from autra.measure import MeasureError

from conftest import CASES, ROOT, run_measure, run_ngspice

SETTLE = CASES / "settle"


def settle_of(folder):
    return measure.settling(measure.read_wrdata(folder / "settle.dat"))


# figures

@pytest.mark.parametrize("case", ["slow_first", "slow_last"])
def test_slower_crossing_sets_settle_time(case):
    figures = settle_of(SETTLE / case)
    assert figures["settle_ns"] == pytest.approx(0.5 * math.log(100), abs=1e-3)
    assert figures["step_overshoot_pct"] == 0


@pytest.mark.parametrize("case, settle_ns", [
    ("band_inside", 0.3 * math.log(100)),
    # the sag of 1.01 % peaks 1 us after the edge and falls to nothing over 10 ns
    ("band_outside", 1000 + 10 * (1.01 - 1) / 1.01),
])
def test_band_of_one_percent(case, settle_ns):
    assert settle_of(SETTLE / case)["settle_ns"] == pytest.approx(settle_ns, abs=1e-3)


@pytest.mark.parametrize("case", ["overshoot_rising", "overshoot_falling"])
def test_overshoot_either_way(case):
    expected = 100 * math.exp(-math.pi * 0.5 / math.sqrt(1 - 0.5 ** 2))
    assert settle_of(SETTLE / case)["step_overshoot_pct"] == pytest.approx(expected, rel=1e-6)


def test_run_count():
    blocks = measure.read_wrdata(SETTLE / "one_run" / "settle.dat")
    with pytest.raises(MeasureError, match="1 step runs, expected 2"):
        measure.settling(blocks)
    assert measure.settling(blocks, runs=1)["settle_ns"] == pytest.approx(0.3 * math.log(100), abs=1e-3)


# against ngspice and a hand value

def bench_steps():
    """The settle bench's loop over the crossings, from its foreach line to its end line."""
    lines = (ROOT / "benches" / "settle.sp").read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith("foreach crossing"))
    stop = next(index for index in range(start, len(lines)) if lines[index].strip() == "end")
    return "\n".join(lines[start:stop + 1])


def run_steps(folder, circuit):
    """The bench's steps on `circuit`, driven from VIN into OUTP, with OUTN at ground and crossings at 0.2 and 0.5 V."""
    deck = "\n".join([
        "* settle_rc: the settle bench's steps of VIN on a passive network",
        "VIN VIN 0 dc 0 pulse(0 0 5n 20p 20p 10u 20u)",
        circuit,
        "VN OUTN 0 0",
        ".control",
        "set wr_singlescale",
        "set appendwrite",
        "set first = 0.2",
        "set second = 0.5",
        bench_steps(),
        ".endc",
        ".end",
    ])
    (folder / "settle_rc.sp").write_text(deck + "\n")
    run_ngspice(folder, "settle_rc.sp")
    return settle_of(folder)


def test_rc_against_hand_value(tmp_path):
    tau, rise = 0.3e-9, 20e-12
    figures = run_steps(tmp_path, "R1 VIN OUTP 1k\nC1 OUTP 0 0.3p")

    # after a ramp of length `rise` the error is (tau/rise)(e^(rise/tau) - 1) e^(-t/tau) of the step, about tau ln 100 + rise/2
    expected = tau * math.log(100 * tau / rise * math.expm1(rise / tau)) * 1e9
    print(f"settle_ns by autra.measure {figures['settle_ns']:.4f}, hand value {expected:.4f}")
    assert figures["settle_ns"] == pytest.approx(expected, rel=0.01)
    assert figures["step_overshoot_pct"] < 0.01


def test_rlc_overshoot_against_hand_value(tmp_path):
    # 60 Ohm, 10 nH and 1 pF: zeta 0.3 at 1e10 rad/s
    zeta = 60 / 2 * math.sqrt(1e-12 / 10e-9)
    figures = run_steps(tmp_path, "R1 VIN M 60\nL1 M OUTP 10n\nC1 OUTP 0 1p")
    expected = 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))
    print(f"step_overshoot_pct by autra.measure {figures['step_overshoot_pct']:.3f}, hand value {expected:.3f}")
    assert figures["step_overshoot_pct"] == pytest.approx(expected, rel=0.01)


# command line

def test_cli_prints_figures():
    run = run_measure("settle", signoff_dir=SETTLE / "band_outside")
    assert run.returncode == 0, run.stderr
    names = [line.split(" = ")[0] for line in run.stdout.splitlines()]
    assert names == ["settle_ns", "step_overshoot_pct"]
    assert "settle_ns = 1000.1" in run.stdout


@pytest.mark.parametrize("case, message", [
    ("flat", "settle.dat: step run 2: the output steps by -0.5 mV, less than 1 mV"),
    ("one_run", "2 crossings but 1 step runs"),
    ("three_runs", "2 crossings but 3 step runs"),
    ("short", "settle.dat: step run 2 ends at 9.95e-07 s, before 2.005e-06 s"),
    ("garbled", "settle.dat:547: unreadable line"),
    ("empty_run", "settle.dat: a header without data"),
    ("empty", "settle.dat: no data"),
    ("no_settle_file", "settle.dat: no such file"),
])
def test_cli_rejects_data(case, message):
    run = run_measure("settle", str(SETTLE / case))
    assert run.returncode == 1
    assert run.stdout == ""
    assert message in run.stderr
