"""Writes the loop.dat cases of tests/test_loop_measure.py into this folder: python3 tests/cases/loop/make_cases.py

Every loop.dat here is generated from a loop whose gain is known, T = A0 / ((1 + jf/p1)(1 + jf/p2)), with an
optional resonance, cut between an amplifier side of admittance Ya and a gate side of admittance Yb. A voltage run
(1 V in the probe source) and a current run (1 A into the gate side) are written as ngspice's wrdata writes them,
with the columns v(g2), v(g2b) and i(vloop), each complex.
"""

import cmath
import math
import sys
from pathlib import Path

CASES = Path(__file__).resolve().parent
sys.path.insert(0, str(CASES.parent))

from wrdata_format import header, row, write  # noqa: E402

NAMES = ["frequency", "v(g2)", "v(g2)", "v(g2b)", "v(g2b)", "i(vloop)", "i(vloop)"]
A0 = 200.0
P1 = 0.5e6


def two_pole(p2, resonance=None, gain=A0):
    def gain_at(f):
        value = gain / ((1 + 1j * f / P1) * (1 + 1j * f / p2))
        if resonance:
            centre, quality = resonance
            # a sharp peak over a broad notch of the same order, which keeps the gain and phase below it
            shape = 1 + 1j * f / centre - (f / centre) ** 2
            value *= shape / (1 + 1j * f / (centre * quality) - (f / centre) ** 2)
        return value
    return gain_at


def margin(gain_at, start=1e3, stop=1e10):
    """The first unity-gain crossing's phase margin and frequency, by bisection."""
    low, high = math.log(start), math.log(stop)
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if abs(gain_at(math.exp(middle))) > 1 else (low, middle)
    unity = math.exp(low)
    return 180 + math.degrees(cmath.phase(gain_at(unity))), unity


def margins(gain_at, start=1e3, stop=1e10, steps=200000):
    """Phase margin at every unity-gain crossing, from a fine scan with the phase unwrapped."""
    found, phase, last = [], None, None
    for index in range(steps + 1):
        f = start * (stop / start) ** (index / steps)
        value = gain_at(f)
        angle = math.degrees(cmath.phase(value))
        phase = angle if phase is None else phase + (angle - phase) - 360 * round((angle - phase) / 360)
        above = abs(value) > 1
        if last is not None and above != last:
            found.append(180 + phase)
        last = above
    return found


def p2_for(target):
    low, high = 1e6, 1e11
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if margin(two_pole(middle))[0] < target else (low, middle)
    return math.sqrt(low * high)


def runs(gain_at, per_decade=20, start=1e3, stop=1e10, admittance_a=lambda f: 1e-4 + 2j * math.pi * f * 20e-15,
         admittance_b=lambda f: 2j * math.pi * f * 50e-15):
    """Voltage and current runs of the unilateral cut: the amplifier drives K = -T (Ya + Yb) into its side."""
    count = round(per_decade * math.log10(stop / start))
    voltage, current = [], []
    for index in range(count + 1):
        f = start * 10 ** (index / per_decade)
        ya, yb = admittance_a(f), admittance_b(f)
        k = -gain_at(f) * (ya + yb)
        total = ya + yb
        gate = ya / (k - total)
        voltage.append([f, *split(gate + 1), *split(gate), *split(yb * gate)])
        node = -1 / (k - total)
        current.append([f, *split(node), *split(node), *split((ya - k) / (k - total))])
    return voltage, current


def split(value):
    return value.real, value.imag


def case(name, blocks, extra=None):
    lines = []
    for rows in blocks:
        lines += [header(NAMES)] + [row(values) for values in rows]
    if extra is not None:
        lines.append(extra)
    write(CASES / name / "loop.dat", lines)


PEAKED = (300e6, 5.0)


def main():
    nominal = runs(two_pole(p2_for(60.0)))
    below = runs(two_pole(p2_for(44.9)))
    above = runs(two_pole(p2_for(45.1)))
    peaked = runs(two_pole(p2_for(70.0), resonance=PEAKED), per_decade=100)

    # one loop each
    case("nominal", nominal)
    case("below_limit", below)
    case("above_limit", above)
    case("peaked", peaked)
    case("no_crossing", runs(two_pole(p2_for(60.0)), stop=1e6))
    case("no_gain", runs(two_pole(p2_for(60.0), gain=0.5)))
    case("positive", runs(two_pole(p2_for(60.0), gain=-A0)))
    case("truncated", nominal, extra=" 1.00000000e+10  2.65000000e-01  1.35000000e-")
    case("other_frequencies", [nominal[0], runs(two_pole(p2_for(60.0)), per_decade=10)[1]])

    # the two loops of the rgc_op bench, the lower margin first and last
    case("low_first", below + nominal)
    case("low_last", nominal + below)
    case("three_runs", nominal + nominal[:1])



if __name__ == "__main__":
    main()
