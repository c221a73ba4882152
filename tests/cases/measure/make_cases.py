"""Writes the wrdata cases of tests/test_measure.py into this folder: python3 tests/cases/measure/make_cases.py

The rout_* cases and step_ring_up and step_ring_down are generated here; the other files are typed.
"""

import math
from pathlib import Path

CASES = Path(__file__).resolve().parent


def header(names):
    return "".join(f" {name:<17}" for name in names)


def row(values):
    return "".join(f"{value: .10e} " for value in values)


def block(names, rows):
    return [header(names)] + [row(values) for values in rows]


def write(path, lines):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(line + "\n" for line in lines))


def op_block(vout, x):
    return block(["vdd", "v(out)", "vdd", "v(xdut.x)"], [[1.2, vout, 1.2, x]])


def ac_block(zout_mohm, frequency=1e6):
    # a 3-4-5 split between real and imaginary parts keeps |i| = 1/zout
    magnitude = 1 / (zout_mohm * 1e6)
    return block(["frequency", "i(vo)", "i(vo)"], [[frequency, -0.6 * magnitude, -0.8 * magnitude]])


def rout_case(name, points, frequencies=None, op_extra=0, ac_drop=0):
    frequencies = frequencies or [1e6] * len(points)
    op_lines, ac_lines = [], []
    for (vout, x, zout), frequency in zip(points, frequencies):
        op_lines += op_block(vout, x)
        ac_lines += ac_block(zout, frequency)
    for index in range(op_extra):
        op_lines += op_block(points[-1][0] + 0.05 * (index + 1), points[-1][1])
    if ac_drop:
        ac_lines = ac_lines[:-2 * ac_drop]
    write(CASES / name / "rout_op.dat", op_lines)
    write(CASES / name / "rout_ac.dat", ac_lines)


rout_case("rout_low_first", [(0.324, 0.1740, 3.0), (0.374, 0.1741, 4.0), (0.424, 0.1742, 5.0)])
rout_case("rout_low_last", [(0.324, 0.1740, 5.0), (0.374, 0.1741, 4.0), (0.424, 0.1742, 3.0)])
rout_case("rout_rising", [(0.324, 0.1740, 2.5), (0.374, 0.1741, 2.6)])
rout_case("rout_falling", [(0.324, 0.1740, 2.6), (0.374, 0.1741, 2.5)])
rout_case("rout_x_spread", [(0.324, 0.1740, 4.0), (0.374, 0.1765, 4.0), (0.424, 0.1720, 4.0), (0.474, 0.1730, 4.0)])
rout_case("rout_below_limit", [(0.324, 0.1740, 2.5), (0.374, 0.1741, 1.99), (0.424, 0.1742, 2.2)])
rout_case("rout_above_limit", [(0.324, 0.1740, 2.3), (0.374, 0.1741, 2.01), (0.424, 0.1742, 2.6)])
rout_case("rout_mismatched", [(0.324, 0.1740, 3.0), (0.374, 0.1741, 4.0)], op_extra=1)
rout_case("rout_wrong_frequency", [(0.324, 0.1740, 3.0), (0.374, 0.1741, 4.0)], frequencies=[1e6, 1e5])
rout_case("rout_single", [(0.324, 0.1740, 3.0)])


TIME_STEP = 1e-9
STEP_TIME = 20e-9
CURRENT = 127.5e-6
PERIOD = 12e-9
TAU = 5e-9


def ring(amplitude):
    omega = 2 * math.pi / PERIOD
    peak = math.atan(omega * TAU) / omega
    times = sorted({index * TIME_STEP for index in range(121)} | {STEP_TIME + peak})
    rows = []
    for time in times:
        delay = max(time - STEP_TIME, 0.0)
        current = CURRENT * (1 + amplitude * math.exp(-delay / TAU) * math.sin(omega * delay))
        rows.append([time, current, 0.44])
    return rows


write(CASES / "step_ring_up" / "step.dat", block(["time", "i(vm)", "v(tail)"], ring(0.2)))
write(CASES / "step_ring_down" / "step.dat", block(["time", "i(vm)", "v(tail)"], ring(-0.2)))
