"""Writes the powerup.dat cases of tests/test_powerup_measure.py into this folder:
python3 tests/cases/powerup/make_cases.py

Every .dat file here is generated. A case is a run of 20 us in the columns that benches/powerup.sp writes, sampled
every 50 ns. RS ramps to 0.99 V over the first 1 us, and FP and FN stand 17 mV above and below RS plus the error,
which each case gives, so (FP + FN)/2 - RS is exactly that error.
"""

import math
import sys
from pathlib import Path

CASES = Path(__file__).resolve().parent
sys.path.insert(0, str(CASES.parent))

from wrdata_format import header, note, row, write  # noqa: E402

GENERATOR = "tests/cases/powerup/make_cases.py"
NAMES = ["time", "v(xdut.fp)", "v(xdut.fn)", "v(xdut.rs)"]
SAMPLE = 50e-9
END = 20e-6
REPLICA = 0.99
RAIL = 1.15
SPLIT = 17e-3

# a ring of the servo, 100 mV e^(-t/2 us) sin(2 pi t/2.5 us)
RING_AMPLITUDE = 0.1
RING_TAU = 2e-6
RING_PERIOD = 2.5e-6


def ring(time):
    return RING_AMPLITUDE * math.exp(-time / RING_TAU) * math.sin(2 * math.pi * time / RING_PERIOD)


def ring_peaks():
    """The times at which |ring| peaks, up to the end of the run."""
    omega = 2 * math.pi / RING_PERIOD
    first = math.atan(omega * RING_TAU) / omega
    return [first + index * RING_PERIOD / 2 for index in range(round(END / RING_PERIOD) * 2)]


def corners(points):
    """An error that runs straight between the (time, volts) points and holds the last one."""
    def error(time):
        for (start, low), (stop, high) in zip(points, points[1:]):
            if start <= time <= stop:
                return low + (high - low) * (time - start) / (stop - start)
        return points[-1][1]
    return error


def spike(base, at, height):
    """`base` with the one sample at `at` raised to `height`."""
    return lambda time: height if abs(time - at) < SAMPLE / 2 else base(time)


def samples(end=END, extra=()):
    count = round(end / SAMPLE)
    return sorted({round(index * SAMPLE, 12) for index in range(count + 1)} | set(extra))


def rows(error, end=END, extra=(), railed_from=None):
    """Samples of a run whose error is `error`, or whose folding nodes stand about RAIL from `railed_from` on."""
    lines = []
    for time in samples(end, extra):
        rise = min(time / 1e-6, 1.0)
        rs = REPLICA * rise
        middle = RAIL if railed_from is not None and time >= railed_from else rs + error(time)
        lines.append([time, middle + SPLIT * rise, middle - SPLIT * rise, rs])
    return lines


def case(name, data, names=NAMES, runs=1, garble=None):
    """A powerup.dat of `runs` copies of `data`; if `garble` is given, that line loses the digits of its last exponent."""
    lines = [note(GENERATOR)]
    for _ in range(runs):
        lines += [header(names)] + [row(values[:len(names)]) for values in data]
    if garble is not None:
        lines[garble] = lines[garble].rstrip()[:-3]
    write(CASES / name / "powerup.dat", lines)


# the ring, whose last peak above 5 mV falls after 5 us
case("ring", rows(ring, extra=[peak for peak in ring_peaks() if peak < END]))

# 40 mV at 1 us, 1 mV from 2 us
settling = corners([(0.0, 0.0), (1e-6, 40e-3), (2e-6, 1e-3)])
case("never", rows(corners([(0.0, 0.0), (1e-6, 4e-3), (2e-6, 1e-3)])))

# one sample of 8 mV either side of the start of the window at 5 us
case("window_inside", rows(spike(settling, 5.05e-6, 8e-3)))
case("window_outside", rows(spike(settling, 4.95e-6, 8e-3)))

# one sample at 12 us just under and just over 5 mV
case("level_inside", rows(spike(settling, 12e-6, 4.99e-3)))
case("level_outside", rows(spike(settling, 12e-6, 5.01e-3)))

# a servo railed from 1.5 us, FP and FN about 1.15 V
case("railed", rows(settling, railed_from=1.5e-6))

# data that cannot be measured
case("short", rows(settling, end=4.5e-6))
case("no_replica", rows(settling), names=NAMES[:3])
case("garbled", rows(settling), garble=150)
case("two_runs", rows(settling), runs=2)
write(CASES / "empty" / "powerup.dat", [note(GENERATOR)])
