"""Writes the settle.dat and crossings.dat cases of tests/test_settle_measure.py into this folder:
python3 tests/cases/settle/make_cases.py

Every .dat file here is generated. A case holds one run for each crossing in the columns that benches/settle.sp
writes, with the input edge at 5 ns and the run ending 2 us later. The output is an ideal step response: first order
(settled to 1 % at tau ln 100) or second order (peak overshoot exp(-pi zeta / sqrt(1 - zeta^2)) at pi / omega_d).
The samples are 20 ps apart for 5 ns after the edge and sparser after that.
"""

import math
import sys
from pathlib import Path

CASES = Path(__file__).resolve().parent
sys.path.insert(0, str(CASES.parent))

from wrdata_format import header, note, row, write  # noqa: E402

GENERATOR = "tests/cases/settle/make_cases.py"
EDGE = 5e-9
END = EDGE + 2e-6
STEP = 17e-3
CROSSINGS = (0.735, 1.005)
BUMP_WIDTH = 10e-9


def first_order(tau):
    return lambda delay: 1 - math.exp(-delay / tau)


def second_order(zeta, natural):
    damped = natural * math.sqrt(1 - zeta ** 2)
    ratio = zeta / math.sqrt(1 - zeta ** 2)

    def response(delay):
        return 1 - math.exp(-zeta * natural * delay) * (math.cos(damped * delay) + ratio * math.sin(damped * delay))

    response.peak = math.pi / damped
    return response


def grid(extra=()):
    times = {index * 1e-9 for index in range(5)}
    times |= {EDGE + index * 20e-12 for index in range(250)}
    times |= {10e-9 + index * 0.5e-9 for index in range(90)}
    times |= {55e-9 + index * 20e-9 for index in range(98)}
    times |= {END, *extra}
    return sorted({round(time, 16) for time in times if time <= END})


def run(response, step=STEP, bump=None, end=END):
    """Lines of one run that ends at `end`. A bump (time, height) pulls the output back against the step by `height`
    of the step at `time`, falling linearly to nothing 10 ns either side."""
    extra = [EDGE + response.peak] if hasattr(response, "peak") else []
    if bump:
        extra += [bump[0] - BUMP_WIDTH, bump[0], bump[0] + BUMP_WIDTH]
    initial = -step / 2
    rows = []
    for time in grid(extra):
        if time > end:
            break
        value = initial if time <= EDGE else initial + step * response(time - EDGE)
        if bump and abs(time - bump[0]) < BUMP_WIDTH:
            value -= step * bump[1] * (1 - abs(time - bump[0]) / BUMP_WIDTH)
        rows.append([time, value])
    return [header(["time", "vd"])] + [row(values) for values in rows]


def crossing_list(name):
    rows = [row([index, vin]) for index, vin in enumerate(CROSSINGS)]
    write(CASES / name / "crossings.dat", [note(GENERATOR), header(["index", "vin"])] + rows)


def case(name, runs, garble=None):
    """A case of `runs`. If `garble` is given, that line of the second run, counted from its header, loses the digits
    of its last exponent."""
    lines = [note(GENERATOR)] + [line for lines in runs for line in lines]
    if garble is not None:
        index = 1 + len(runs[0]) + garble
        lines[index] = lines[index].rstrip()[:-3]
    write(CASES / name / "settle.dat", lines)
    crossing_list(name)


# the crossing of a rising step and that of a falling one, the slower in either place
case("slow_first", [run(first_order(0.5e-9)), run(first_order(0.2e-9), step=-STEP)])
case("slow_last", [run(first_order(0.2e-9)), run(first_order(0.5e-9), step=-STEP)])

# a sag of 0.99 % and of 1.01 % of the step 1 us after the edge
case("band_inside", [run(first_order(0.3e-9)), run(first_order(0.3e-9), step=-STEP, bump=(EDGE + 1e-6, 0.0099))])
case("band_outside", [run(first_order(0.3e-9)), run(first_order(0.3e-9), step=-STEP, bump=(EDGE + 1e-6, 0.0101))])

# zeta 0.5 at 1 GHz, 16.3 % past the final value, on a rising and on a falling step
ringing = second_order(0.5, 2 * math.pi * 1e9)
case("overshoot_rising", [run(ringing), run(first_order(0.3e-9), step=-STEP)])
case("overshoot_falling", [run(first_order(0.3e-9)), run(ringing, step=-STEP)])

# data that cannot be measured
case("flat", [run(first_order(0.3e-9)), run(first_order(0.3e-9), step=-0.5e-3)])
case("one_run", [run(first_order(0.3e-9))])
case("three_runs", [run(first_order(0.3e-9)), run(first_order(0.3e-9), step=-STEP), run(first_order(0.3e-9))])
case("short", [run(first_order(0.3e-9)), run(first_order(0.3e-9), step=-STEP, end=EDGE + 1e-6)])
case("garbled", [run(first_order(0.3e-9)), run(first_order(0.3e-9), step=-STEP)], garble=100)
case("empty_run", [run(first_order(0.3e-9)), [header(["time", "vd"])]])
case("empty", [])
crossing_list("no_settle_file")
