"""Writes the ac.dat and crossings.dat cases of tests/test_ac_measure.py into this folder:
python3 tests/cases/ac/make_cases.py

Every .dat file here is generated. Each ac run is v(outp) - v(outn) in the columns that benches/ac.sp writes,
from 1 MHz to 100 GHz at 50 points a decade, and crossings.dat lists one VIN for each run unless a case says otherwise.
A run given a bandwidth is a pole pair, the second pole at 20 GHz and the first placed so that the
-3 dB point of the pair falls at that bandwidth.
"""

import cmath
import math
import sys
from pathlib import Path

CASES = Path(__file__).resolve().parent
sys.path.insert(0, str(CASES.parent))

from wrdata_format import header, row, write  # noqa: E402

GAIN = 2.5
SECOND_POLE = 20e9
CROSSINGS = (0.735, 1.005)


def frequencies(points=None):
    values = [1e6 * 10 ** (index / 50) for index in range(251)]
    return values if points is None else values[:points]


def poles(bandwidth):
    ratio = (bandwidth / SECOND_POLE) ** 2
    first = bandwidth / math.sqrt(2 / (1 + ratio) - 1)
    return lambda f: GAIN / ((1 + 1j * f / first) * (1 + 1j * f / SECOND_POLE))


def peaking(bandwidth, peak_db):
    """A second-order low pass whose peak stands `peak_db` above its level at DC and whose -3 dB point is `bandwidth`."""
    low, high = 0.71, 5.0
    for _ in range(100):
        quality = (low + high) / 2
        if 20 * math.log10(quality / math.sqrt(1 - 1 / (4 * quality ** 2))) < peak_db:
            low = quality
        else:
            high = quality
    middle = 2 - 1 / quality ** 2
    natural = bandwidth / math.sqrt((middle + math.sqrt(middle ** 2 + 4)) / 2)
    return lambda f: GAIN / (1 - (f / natural) ** 2 + 1j * f / (natural * quality))


def shelf(zero, pole, far_pole=None, gain=GAIN):
    """A response that steps from `gain` by zero/pole at high frequency, with an optional pole beyond both."""
    def response(f):
        value = gain * (1 + 1j * f / zero) / (1 + 1j * f / pole)
        return value / (1 + 1j * f / far_pole) if far_pole else value
    return response


def run(response, points=None, names=("frequency", "vd", "vd")):
    rows = []
    for f in frequencies(points):
        value = response(f)
        rows.append([f, value.real, value.imag][:len(names)])
    return [header(names)] + [row(values) for values in rows]


def case(name, responses, crossings=None, tail=None):
    lines = [line for response in responses for line in run(response)]
    if tail is not None:
        lines.append(tail)
    write(CASES / name / "ac.dat", lines)
    vins = CROSSINGS[:len(responses)] if crossings is None else crossings
    if vins:
        rows = [row([index, vin]) for index, vin in enumerate(vins)]
        write(CASES / name / "crossings.dat", [header(["index", "vin"])] + rows)


case("nominal", [poles(879e6), poles(950e6)])
case("low_last", [poles(950e6), poles(879e6)])
case("below_limit", [poles(700e6), poles(599e6)])
case("above_limit", [poles(601e6), poles(700e6)])
case("single", [poles(879e6)])

# the fold at T2 sits 34 dB down, rises about 20 dB up to 2.4 GHz and falls past -3 dB near 87 GHz
case("rising", [poles(879e6), shelf(100e6, 1.2e9, 5e9, GAIN * 10 ** (-34 / 20))], crossings=(0.735, 0.87))
case("peaking_below", [peaking(1e9, 2.8), poles(1.1e9)])
case("peaking_above", [peaking(1e9, 3.2), poles(1.1e9)])
case("no_rolloff", [poles(879e6), shelf(10 ** (2 / 20) * 1e9, 1e9)])

# data that cannot be measured
case("fewer_crossings", [poles(879e6), poles(950e6)], crossings=CROSSINGS[:1])
case("no_crossings_file", [poles(879e6), poles(950e6)], crossings=())
case("truncated", [poles(879e6), poles(950e6)], tail=" 1.00000000e+11  2.50000000e-")
write(CASES / "two_points" / "ac.dat", run(poles(879e6), points=2) + run(poles(950e6)))
write(CASES / "two_points" / "crossings.dat", [header(["index", "vin"]), row([0, 0.735]), row([1, 1.005])])
write(CASES / "real_only" / "ac.dat", run(poles(879e6), names=("frequency", "vd")))
write(CASES / "real_only" / "crossings.dat", [header(["index", "vin"]), row([0, 0.735])])
write(CASES / "empty" / "ac.dat", [])
write(CASES / "empty" / "crossings.dat", [header(["index", "vin"]), row([0, 0.735])])
