"""Writes the dc.dat cases of tests/test_dc_measure.py into this folder: python3 tests/cases/dc/make_cases.py

Every dc.dat here is generated. A case is a sweep of VIN from VREFN = 0.6 V to VREFP = 1.14 V with the columns
of benches/dc.sp. OUTP - OUTN moves away from each crossing at 5 V/V until it reaches that interval's peak, which
it then holds, so the crossings and peaks are known exactly. Unless a case says otherwise, the taps sit at their ideal
places, the sweep steps by 10 mV, and only tail 0 comes near its headroom.

FP and FN stand about their mean, which lies `level` above RS, and FP - FN is `offset` plus OUTP - OUTN over
READOUT_GAIN. Both profiles are flat near the crossings, so the level error and FP - FN at a crossing are exactly
the values that a case gives there. By default the level error is zero and FP - FN is 1.5 mV at the crossings.
"""

import sys
from pathlib import Path

CASES = Path(__file__).resolve().parent
sys.path.insert(0, str(CASES.parent))

from wrdata_format import header, note, row, write  # noqa: E402

GENERATOR = "tests/cases/dc/make_cases.py"

VREFN = 0.6
VREFP = 1.14
T1 = 0.735
T3 = 1.005
SLOPE = 5.0
COMMON = 0.2
X = 0.17
REPLICA = 0.98
OFFSET = 1.5e-3
READOUT_GAIN = 20.0
NAMES = ["v-sweep", "v(outp)", "v(outn)", "v(t1)", "v(t2)", "v(t3)", "i(vdd)", "i(vrp)", "v(xdut.tail0)",
         "v(xdut.tail1)", "v(xdut.xt0.x)", "v(xdut.xt1.x)", "v(xdut.fp)", "v(xdut.fn)", "v(xdut.rs)"]


def difference(vin, crossings, peaks, dips):
    interval = sum(crossing < vin for crossing in crossings)
    level = peaks[interval]
    for crossing in crossings:
        level = min(level, SLOPE * abs(vin - crossing))
    for place, floor in dips:
        level = min(level, max(floor, SLOPE * abs(vin - place)))
    return level if interval % 2 else -level


def profile(points, vin):
    """Linear between the (vin, value) points, held flat beyond the first and the last."""
    if vin <= points[0][0]:
        return points[0][1]
    for (left, low), (right, high) in zip(points, points[1:]):
        if vin <= right:
            return low + (high - low) * (vin - left) / (right - left)
    return points[-1][1]


def near_taps(first, second, between=None):
    """A profile that holds `first` up to 30 mV past T1 and `second` from 30 mV before T3, and passes
    `between` (their mean by default) halfway between the taps."""
    middle = (first + second) / 2 if between is None else between
    return ((T1 + 0.03, first), ((T1 + T3) / 2, middle), (T3 - 0.03, second))


def sweep(crossings=(T1, T3), peaks=(0.13, 0.15, 0.13), dips=(), taps=(T1, T3), drift=0.0, supply_ma=0.9,
          headroom_mv=(310, 330), step=10e-3, level=((VREFN, 0.0),), offset=((VREFN, OFFSET),)):
    """Rows of one sweep. The taps hold their values at the crossings and drift by `drift` volts over the sweep
    around them, the supply current peaks at `supply_ma` at VIN = 0.9 V, and the lowest V(tail) - V(X) of tail 0
    and tail 1 are `headroom_mv`. `level` and `offset` are profiles of (FP + FN)/2 - RS and of the part of
    FP - FN that does not follow the outputs."""
    count = round((VREFP - VREFN) / step)
    rows = []
    for index in range(count + 1):
        vin = round(VREFN + index * step, 10)
        output = difference(vin, crossings, peaks, dips)
        anchors = list(crossings[:2]) if len(crossings) == 2 else list(taps)
        t1, t3 = (tap + drift * (vin - anchor) / (VREFP - VREFN) for tap, anchor in zip(taps, anchors))
        string = 90e-6 + 10e-6 * (vin - VREFN) / (VREFP - VREFN)
        total = supply_ma * 1e-3 - 0.05e-3 * ((vin - 0.9) / 0.27) ** 2
        tail0 = max(vin, T1) - (T1 - X - headroom_mv[0] * 1e-3)
        tail1 = max(vin, T3) - (T3 - X - headroom_mv[1] * 1e-3)
        replica = REPLICA + 0.02 * (vin - VREFN)
        middle = replica + profile(level, vin)
        split = profile(offset, vin) + output / READOUT_GAIN
        rows.append([vin, COMMON + output / 2, COMMON - output / 2, t1, (t1 + t3) / 2, t3, -(total - string), -string,
                     tail0, tail1, X, X, middle + split / 2, middle - split / 2, replica])
    return rows


def case(name, rows, names=NAMES, tail=None):
    columns = [NAMES.index(vector) for vector in names]
    lines = [note(GENERATOR), header(names)] + [row([values[column] for column in columns]) for values in rows]
    if tail is not None:
        lines.append(tail)
    write(CASES / name / "dc.dat", lines)


# nominal, at the bench's own 0.5 mV step
case("nominal", sweep(step=0.5e-3))

# each figure either side of its limit
case("crossing_below_limit", sweep(crossings=(T1 + 0.00399, T3 - 0.001)))
case("crossing_above_limit", sweep(crossings=(T1 + 0.00401, T3 - 0.001)))
case("position_below_limit", sweep(crossings=(T1 - 0.00399, T3), taps=(T1 - 0.004, T3)))
case("position_above_limit", sweep(crossings=(T1 - 0.00401, T3), taps=(T1 - 0.004, T3)))
case("swing_below_limit", sweep(peaks=(0.13, 0.0999, 0.14)))
case("swing_above_limit", sweep(peaks=(0.13, 0.1001, 0.14)))
case("supply_below_limit", sweep(supply_ma=1.499))
case("supply_above_limit", sweep(supply_ma=1.501))
case("headroom_below_limit", sweep(headroom_mv=(149.9, 330)))
case("headroom_above_limit", sweep(headroom_mv=(150.1, 330)))
case("headroom_second_tail", sweep(headroom_mv=(310, 140)))

# signed crossing errors, each tap either side of both limits
case("signed_t1_below_low", sweep(crossings=(T1 - 0.00401, T3 + 0.001)))
case("signed_t1_above_low", sweep(crossings=(T1 - 0.00399, T3 + 0.001)))
case("signed_t3_below_high", sweep(crossings=(T1 - 0.001, T3 + 0.00399)))
case("signed_t3_above_high", sweep(crossings=(T1 - 0.001, T3 + 0.00401)))
case("signed_t3_below_low", sweep(crossings=(T1 + 0.001, T3 - 0.00401)))

# the worst peak and the worst crossing, first and last
case("swing_low_first", sweep(peaks=(0.11, 0.15, 0.13)))
case("swing_low_middle", sweep(peaks=(0.15, 0.11, 0.13)))
case("swing_low_last", sweep(peaks=(0.13, 0.15, 0.11)))
case("errors_first", sweep(crossings=(T1 + 0.002, T3 - 0.0025), taps=(T1 - 0.001, T3 - 0.0015), drift=0.002))
case("errors_last", sweep(crossings=(T1 - 0.0025, T3 + 0.002), taps=(T1 - 0.0015, T3 - 0.001), drift=0.002))

# other counts of crossings
case("no_crossing", sweep(crossings=(), peaks=(0.3,), dips=((0.74, 0.0), (1.0, 0.023))))
case("one_crossing", sweep(crossings=(0.99,), peaks=(0.12, 0.14)))
case("three_crossings", sweep(crossings=(0.737, 0.8, 1.002), peaks=(0.13, 0.06, 0.12, 0.14), taps=(0.736, 1.0045)))

# readout level either side of +5 and -5 mV, at either tap
case("level_below_high", sweep(level=near_taps(4.99e-3, 1e-3)))
case("level_above_high", sweep(level=near_taps(5.01e-3, 1e-3)))
case("level_above_low", sweep(level=near_taps(-1e-3, -4.99e-3)))
case("level_below_low", sweep(level=near_taps(-1e-3, -5.01e-3)))

# the larger level error first and last, of opposite signs, with a larger one between the crossings
case("level_larger_first", sweep(level=near_taps(4e-3, -3e-3, between=8e-3)))
case("level_larger_last", sweep(level=near_taps(3e-3, -4e-3, between=-8e-3)))

# FP - FN of opposite signs at the two crossings, each 4 mV from its tap
case("offset_opposite", sweep(crossings=(T1 + 0.004, T3 - 0.004), offset=near_taps(2e-3, -3e-3, between=9e-3)))

# no crossing: the level peaks at -7 mV at 0.9 V, away from both taps, which lie on the 5 mV steps
case("level_no_crossing", sweep(crossings=(), peaks=(0.3,), dips=((0.74, 0.0), (1.0, 0.023)), step=5e-3,
                                level=((0.8, 1e-3), (0.9, -7e-3), (1.0, 2e-3)), offset=near_taps(1e-3, -2e-3)))

# data that cannot be measured
case("two_points", sweep(step=VREFP - VREFN))
case("reversed", sweep()[::-1])
case("no_second_x", sweep(), names=[name for name in NAMES if name != "v(xdut.xt1.x)"])
case("no_fp", sweep(), names=[name for name in NAMES if name != "v(xdut.fp)"])
case("truncated", sweep(), tail=" 1.14000000e+00  2.65000000e-01  1.35000000e-")
write(CASES / "two_runs" / "dc.dat", [note(GENERATOR)] + 2 * ([header(NAMES)] + [row(values) for values in sweep()]))
write(CASES / "empty" / "dc.dat", [note(GENERATOR)])
