"""Figures that ngspice cannot make in one .meas line, from the data a bench wrote with wrdata.

    python3 -m autra.measure rout [FOLDER]     rout_mohm, x_shift_mv and the low-end operating point
    python3 -m autra.measure step [FOLDER]     rgc_overshoot_pct
    python3 -m autra.measure dc [FOLDER]       crossings, crossing and position errors, swing, supply current, tail headroom
    python3 -m autra.measure ac [FOLDER]       bandwidth_mhz, the lowest over the crossings

FOLDER defaults to $SIGNOFF_DIR. Any missing, empty or unreadable data exits with status 1.
"""

import bisect
import math
import os
import sys
from pathlib import Path

ROUT_FREQUENCY = 1e6


class MeasureError(ValueError):
    pass


def read_wrdata(path):
    """Blocks of a file that ngspice's wrdata wrote with wr_vecnames, each (names, rows).

    With appendwrite every analysis adds a header line and its rows; a complex vector takes
    two columns under one name (real, imaginary).
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    blocks = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            if any(_is_number(word) for word in words):
                raise MeasureError(f"{path}:{number}: unreadable line {line.strip()!r}") from None
            blocks.append((words, []))
            continue
        if not blocks:
            raise MeasureError(f"{path}:{number}: data before any header")
        names, rows = blocks[-1]
        if len(values) != len(names):
            raise MeasureError(f"{path}:{number}: {len(values)} values under {len(names)} names")
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: a value is not finite")
        rows.append(values)
    if not blocks or not any(rows for _, rows in blocks):
        raise MeasureError(f"{path}: no data")
    for names, rows in blocks:
        if not rows:
            raise MeasureError(f"{path}: a header without data ({' '.join(names)})")
    return blocks


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def _column(names, name):
    if name not in names:
        raise MeasureError(f"no vector {name} among {' '.join(names)}")
    return names.index(name)


def rout(op_blocks, ac_blocks, output="v(out)", node="v(xdut.x)", current="i(vo)", frequency=ROUT_FREQUENCY):
    """The lowest |Zout| and the spread of node X over the output sweep.

    Each op block holds one operating point of the sweep, and the ac block that follows it
    the current into the output source at `frequency` with 1 V of AC on the output.
    """
    if len(op_blocks) != len(ac_blocks):
        raise MeasureError(f"{len(op_blocks)} operating points but {len(ac_blocks)} ac runs")
    if len(op_blocks) < 2:
        raise MeasureError(f"{len(op_blocks)} point in the output sweep; at least 2 are needed")
    points = []
    for (op_names, op_rows), (ac_names, ac_rows) in zip(op_blocks, ac_blocks):
        out = op_rows[0][_column(op_names, output)]
        x = op_rows[0][_column(op_names, node)]
        if ac_names.count(current) != 2:
            raise MeasureError(f"ac data has no complex {current}")
        if len(ac_rows) != 1:
            raise MeasureError(f"ac run has {len(ac_rows)} frequencies, expected 1")
        row = ac_rows[0]
        if not math.isclose(row[0], frequency, rel_tol=1e-6):
            raise MeasureError(f"ac run at {row[0]:g} Hz, expected {frequency:g} Hz")
        first = ac_names.index(current)
        magnitude = math.hypot(row[first], row[first + 1])
        if magnitude <= 0:
            raise MeasureError(f"no AC current at {out:.3f} V")
        points.append((out, x, 1.0 / magnitude))
    low = min(points, key=lambda point: point[2])
    start = points[0]
    xs = [point[1] for point in points]
    return {
        "rout_mohm": low[2] / 1e6,
        "rout_at_v": low[0],
        "x_shift_mv": (max(xs) - min(xs)) * 1e3,
        "x_low_v": start[1],
        "vout_low_v": start[0],
        "vds2_low_v": start[0] - start[1],
        "points": len(points),
    }


def overshoot(times, currents, step_time, settle_fraction=0.1):
    """Largest excursion of the current from its settled value after `step_time`, in percent of that value.

    The settled value is the mean over the last `settle_fraction` of the record.
    """
    if len(times) != len(currents):
        raise MeasureError("time and current differ in length")
    if len(times) < 10:
        raise MeasureError(f"{len(times)} samples; too few for a step response")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError("time does not increase")
    if not times[0] < step_time < times[-1]:
        raise MeasureError(f"the step at {step_time:g} s lies outside the record")
    tail_start = times[-1] - settle_fraction * (times[-1] - step_time)
    tail = [i for t, i in zip(times, currents) if t >= tail_start]
    settled = sum(tail) / len(tail)
    if settled == 0:
        raise MeasureError("the settled current is zero")
    after = [i for t, i in zip(times, currents) if t >= step_time]
    before = [i for t, i in zip(times, currents) if t < step_time]
    peak = max(after, key=lambda i: abs(i - settled))
    return {
        "rgc_overshoot_pct": 100 * abs(peak - settled) / abs(settled),
        "tail_current_ua": abs(settled) * 1e6,
        "tail_current_before_ua": abs(before[-1]) * 1e6,
    }


FOLD_OUTPUTS = ("v(outp)", "v(outn)")
FOLD_TAPS = ("v(t1)", "v(t3)")
FOLD_SUPPLIES = ("i(vdd)", "i(vrp)")
# the dummy source sits on FP, far above its node X, and its probe would void the run of a fault that drops it
FOLD_TAILS = (("v(xdut.tail0)", "v(xdut.xt0.x)"), ("v(xdut.tail1)", "v(xdut.xt1.x)"))


def zero_crossings(inputs, values):
    """Places where `values` changes sign, interpolated linearly between samples.

    Samples exactly at zero between opposite signs make one crossing, at the middle of their run.
    A touch of zero that keeps the sign, or zeros at either end of the sweep, make none.
    """
    crossings = []
    last = None
    for index, value in enumerate(values):
        if value == 0:
            continue
        if last is not None and (value > 0) != (values[last] > 0):
            if index == last + 1:
                share = values[last] / (values[last] - value)
                crossings.append(inputs[last] + share * (inputs[index] - inputs[last]))
            else:
                crossings.append((inputs[last + 1] + inputs[index - 1]) / 2)
        last = index
    return crossings


def _value_at(inputs, values, place):
    index = min(max(bisect.bisect_left(inputs, place), 1), len(inputs) - 1)
    share = (place - inputs[index - 1]) / (inputs[index] - inputs[index - 1])
    return values[index - 1] + share * (values[index] - values[index - 1])


def fold(names, rows, sweep="v-sweep", outputs=FOLD_OUTPUTS, taps=FOLD_TAPS, supplies=FOLD_SUPPLIES,
         tails=FOLD_TAILS):
    """Figures of the folding amplifier from one dc sweep of VIN, whose first and last values are VREFN and VREFP.

    Pair k compares VIN with taps[k]. With exactly one crossing for each pair they pair in order; otherwise
    each pair takes the crossing nearest its tap, and a pair without any crossing counts the whole range.
    The signed error of each tap's crossing is printed under the tap's name, crossing_error_t1_mv for v(t1).
    """
    wanted = (sweep, *outputs, *taps, *supplies, *(node for tail in tails for node in tail))
    columns = {name: _column(names, name) for name in wanted}
    if len(rows) < 3:
        raise MeasureError(f"{len(rows)} points in the dc sweep; at least 3 are needed")
    inputs = [row[columns[sweep]] for row in rows]
    if any(later <= earlier for earlier, later in zip(inputs, inputs[1:])):
        raise MeasureError(f"{sweep} does not increase")

    def values(name):
        return [row[columns[name]] for row in rows]

    low, high = inputs[0], inputs[-1]
    span = high - low
    positive, negative = values(outputs[0]), values(outputs[1])
    difference = [p - n for p, n in zip(positive, negative)]
    crossings = zero_crossings(inputs, difference)

    # a crossing for each pair
    tap_values = [values(tap) for tap in taps]

    def tap_distance(k, crossing):
        return abs(crossing - _value_at(inputs, tap_values[k], crossing))

    if len(crossings) == len(taps):
        chosen = list(crossings)
    elif crossings:
        chosen = [min(crossings, key=lambda crossing: tap_distance(k, crossing)) for k in range(len(taps))]
    else:
        chosen = [None] * len(taps)
    signed_errors = [span if crossing is None else crossing - _value_at(inputs, tap_values[k], crossing)
                     for k, crossing in enumerate(chosen)]
    tap_errors = [abs(error) for error in signed_errors]
    ideals = [low + (2 * k + 1) * span / (2 * len(taps)) for k in range(len(taps))]
    position_errors = [span if crossing is None else abs(crossing - ideal) for crossing, ideal in zip(chosen, ideals)]

    # peaks between crossings, end intervals included
    peaks = [0.0] * (len(crossings) + 1)
    for place, value in zip(inputs, difference):
        interval = bisect.bisect_left(crossings, place)
        peaks[interval] = max(peaks[interval], abs(value))

    supply = [-sum(currents) for currents in zip(*(values(name) for name in supplies))]
    headroom = min(t - x for tail, node in tails for t, x in zip(values(tail), values(node)))
    figures = {"crossings": len(crossings)}
    for tap, error in zip(taps, signed_errors):
        figures[f"crossing_error_{_net(tap)}_mv"] = error * 1e3
    return figures | {
        "crossing_error_mv": max(tap_errors) * 1e3,
        "position_error_mv": max(position_errors) * 1e3,
        "swing_mv": min(peaks) * 1e3,
        "supply_current_ma": max(supply) * 1e3,
        "tail_headroom_mv": headroom * 1e3,
    }


def _net(probe):
    """t1 for the probe v(t1)."""
    return probe[2:-1] if probe.startswith("v(") and probe.endswith(")") else probe


def bandwidth(blocks, output="vd"):
    """The lowest -3 dB frequency over the ac runs, one run at each crossing.

    Each run is judged against its gain at its lowest frequency, and the -3 dB point is interpolated
    linearly in log frequency. A run that rises more than 3 dB before it falls (the fold at T2 does,
    toward 1.2 GHz), or that never falls 3 dB, is rejected rather than given a figure.
    """
    if not blocks:
        raise MeasureError("no ac runs")
    cutoffs = []
    for number, (names, rows) in enumerate(blocks, 1):
        frequency = _column(names, "frequency")
        if names.count(output) != 2:
            raise MeasureError(f"ac run {number} has no complex {output}")
        if len(rows) < 3:
            raise MeasureError(f"ac run {number} has {len(rows)} frequencies; at least 3 are needed")
        frequencies = [row[frequency] for row in rows]
        if frequencies[0] <= 0 or any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
            raise MeasureError(f"ac run {number}: the frequency does not increase from above 0 Hz")
        first = names.index(output)
        magnitudes = [math.hypot(row[first], row[first + 1]) for row in rows]
        reference = magnitudes[0]
        if reference <= 0:
            raise MeasureError(f"ac run {number}: no gain at {frequencies[0]:g} Hz")

        target = reference / math.sqrt(2)
        index = next((position for position, magnitude in enumerate(magnitudes) if magnitude <= target), len(rows))
        peak = max(magnitudes[:index])
        if peak > reference * math.sqrt(2):
            rise = 20 * math.log10(peak / reference)
            raise MeasureError(f"ac run {number}: the gain rises {rise:.1f} dB above its level at {frequencies[0]:g} Hz")
        if index == len(rows):
            raise MeasureError(f"ac run {number}: the gain never falls 3 dB up to {frequencies[-1]:g} Hz")
        share = (magnitudes[index - 1] - target) / (magnitudes[index - 1] - magnitudes[index])
        low, high = math.log(frequencies[index - 1]), math.log(frequencies[index])
        cutoffs.append(math.exp(low + share * (high - low)))
    return {"bandwidth_mhz": min(cutoffs) / 1e6, "crossings_used": len(blocks)}


def _rout_command(folder):
    figures = rout(read_wrdata(folder / "rout_op.dat"), read_wrdata(folder / "rout_ac.dat"))
    return {key: value for key, value in figures.items() if key != "points"}


STEP_TIME = 20e-9


def _step_command(folder):
    blocks = read_wrdata(folder / "step.dat")
    if len(blocks) != 1:
        raise MeasureError(f"step.dat holds {len(blocks)} runs, expected 1")
    names, rows = blocks[0]
    time_column = 0
    current = _column(names, "i(vm)")
    return overshoot([row[time_column] for row in rows], [row[current] for row in rows], STEP_TIME)


def _dc_command(folder):
    blocks = read_wrdata(folder / "dc.dat")
    if len(blocks) != 1:
        raise MeasureError(f"dc.dat holds {len(blocks)} runs, expected 1")
    return fold(*blocks[0])


def _ac_command(folder):
    crossings = read_wrdata(folder / "crossings.dat")
    if len(crossings) != 1:
        raise MeasureError(f"crossings.dat holds {len(crossings)} lists, expected 1")
    names, rows = crossings[0]
    _column(names, "vin")
    blocks = read_wrdata(folder / "ac.dat")
    if len(blocks) != len(rows):
        raise MeasureError(f"{len(rows)} crossings but {len(blocks)} ac runs")
    return bandwidth(blocks)


COMMANDS = {"rout": _rout_command, "step": _step_command, "dc": _dc_command, "ac": _ac_command}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in COMMANDS or len(argv) > 2:
        print(__doc__, file=sys.stderr)
        return 2
    target = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "")
    if not target or not Path(target).is_dir():
        print(f"measure {argv[0]}: no run folder {target!r}", file=sys.stderr)
        return 1
    folder = Path(target)
    try:
        figures = COMMANDS[argv[0]](folder)
    except MeasureError as error:
        print(f"measure {argv[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
