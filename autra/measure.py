"""Figures that ngspice cannot make in one .meas line, from the data a bench wrote with wrdata.

    python3 -m autra.measure rout [FOLDER]     rout_mohm, x_shift_mv and the low-end operating point
    python3 -m autra.measure step [FOLDER]     rgc_overshoot_pct
    python3 -m autra.measure dc [FOLDER]       crossings, crossing and position errors, swing, supply current, tail headroom,
                                               readout level and offset at the crossings
    python3 -m autra.measure ac [FOLDER]       bandwidth_mhz, the lowest over the crossings
    python3 -m autra.measure settle [FOLDER]   settle_ns and step_overshoot_pct, the largest over the crossings
    python3 -m autra.measure powerup [FOLDER]  powerup_error_mv and powerup_settle_us

FOLDER defaults to $SIGNOFF_DIR. Any missing, empty or unreadable data exits with status 1.
"""

import bisect
import cmath
import math
import re
import os
import sys
from pathlib import Path

ROUT_FREQUENCY = 1e6


class MeasureError(ValueError):
    pass


def read_wrdata(path):
    """Blocks of a file that ngspice's wrdata wrote with wr_vecnames, each (names, rows).

    With appendwrite every analysis adds a header line and its rows; a complex vector takes
    two columns under one name (real, imaginary). A line that begins with # is a note, which
    ngspice never writes but the generated test cases do.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    blocks = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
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
FOLD_READOUT = ("v(xdut.fp)", "v(xdut.fn)", "v(xdut.rs)")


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
         tails=FOLD_TAILS, readout=FOLD_READOUT):
    """Figures of the folding amplifier from one dc sweep of VIN, whose first and last values are VREFN and VREFP.

    Pair k compares VIN with taps[k]. With exactly one crossing for each pair they pair in order; otherwise
    each pair takes the crossing nearest its tap, and a pair without any crossing counts the whole range.
    The signed error of each tap's crossing is printed under the tap's name, crossing_error_t1_mv for v(t1).

    The readout nodes are FP, FN and RS, in that order. level_error_mv is (FP + FN)/2 - RS at each pair's
    crossing, the signed value of larger magnitude over the pairs; a pair without a crossing takes the value
    of larger magnitude over the whole sweep. FP - FN at each pair's crossing is printed under the tap's
    name, fp_fn_t1_mv for v(t1); a pair without a crossing reads it where VIN equals its tap.
    """
    wanted = (sweep, *outputs, *taps, *supplies, *(node for tail in tails for node in tail), *readout)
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

    # readout level and offset at each pair's crossing
    fp, fn, rs = (values(node) for node in readout)
    level = [(p + n) / 2 - r for p, n, r in zip(fp, fn, rs)]
    offset = [p - n for p, n in zip(fp, fn)]
    levels, offsets = [], []
    for k, crossing in enumerate(chosen):
        if crossing is None:
            levels.append(max(level, key=abs))
            offsets.append(_value_at(inputs, offset, _input_at_tap(inputs, tap_values[k], taps[k])))
        else:
            levels.append(_value_at(inputs, level, crossing))
            offsets.append(_value_at(inputs, offset, crossing))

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
        "level_error_mv": max(levels, key=abs) * 1e3,
    } | {f"fp_fn_{_net(tap)}_mv": value * 1e3 for tap, value in zip(taps, offsets)}


def _input_at_tap(inputs, tap_values, tap):
    """The input at which VIN equals the voltage of `tap`; a tap outside the sweep raises."""
    places = zero_crossings(inputs, [vin - value for vin, value in zip(inputs, tap_values)])
    if len(places) != 1:
        raise MeasureError(f"VIN equals {tap} {len(places)} times in the sweep, expected once")
    return places[0]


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


def loop_gain(voltage_run, current_run, amplifier="v(g2)", gate="v(g2b)", probe="i(vloop)"):
    """Frequencies and complex loop gains from a voltage and a current injection at one cut of the loop.

    In the voltage run the probe source between the amplifier side and the gate side carries 1 V of AC; in
    the current run 1 A of AC flows into the gate side. Middlebrook's double injection then gives
    T = (Tv Ti - 1) / (Tv + Ti + 2), with Tv = -v(amplifier) / v(gate) and Ti = -i / (i + 1), i being the
    current through the probe from the amplifier side, so a negative feedback loop has a positive T at DC.
    """
    runs = []
    for number, (names, rows) in enumerate((voltage_run, current_run), 1):
        frequency = _column(names, "frequency")
        for vector in (amplifier, gate, probe):
            if names.count(vector) != 2:
                raise MeasureError(f"loop run {number} has no complex {vector}")
        if len(rows) < 3:
            raise MeasureError(f"loop run {number} has {len(rows)} frequencies; at least 3 are needed")

        def complex_of(row, vector, names=names):
            first = names.index(vector)
            return complex(row[first], row[first + 1])

        runs.append(([row[frequency] for row in rows],
                     [tuple(complex_of(row, vector) for vector in (amplifier, gate, probe)) for row in rows]))
    (frequencies, voltages), (other, currents) = runs
    if len(frequencies) != len(other) or any(not math.isclose(a, b, rel_tol=1e-9) for a, b in zip(frequencies, other)):
        raise MeasureError("the two loop runs differ in frequency")
    if frequencies[0] <= 0 or any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise MeasureError("the loop runs' frequency does not increase from above 0 Hz")
    gains = []
    for frequency, (amplifier_v, gate_v, _), (_, _, current) in zip(frequencies, voltages, currents):
        if gate_v == 0 or current == -1:
            raise MeasureError(f"the loop is open or shorted at {frequency:g} Hz")
        voltage_ratio = -amplifier_v / gate_v
        current_ratio = -current / (current + 1)
        denominator = voltage_ratio + current_ratio + 2
        if denominator == 0:
            raise MeasureError(f"the loop gain is undefined at {frequency:g} Hz")
        gains.append((voltage_ratio * current_ratio - 1) / denominator)
    return frequencies, gains


def phase_margin(frequencies, gains):
    """Phase margin, unity-gain frequency and DC loop gain of a negative feedback loop.

    Every crossing of unity gain is found, interpolated in log frequency, and the lowest margin is returned
    with its frequency. A loop that is not negative at the lowest frequency, has no gain there, or never
    falls to unity gain in the sweep is refused.
    """
    if len(frequencies) != len(gains) or len(gains) < 3:
        raise MeasureError(f"{len(gains)} loop gains at {len(frequencies)} frequencies; at least 3 are needed")
    first = gains[0]
    if abs(first) <= 1:
        raise MeasureError(f"the loop gain is {abs(first):.3g} at {frequencies[0]:g} Hz, so it has no unity-gain crossing")
    if first.real <= 0:
        raise MeasureError(f"the loop gain at {frequencies[0]:g} Hz has a phase of {math.degrees(cmath.phase(first)):.0f} degrees, "
                           "so the feedback is not negative")

    # phase unwrapped from the first point
    phases = [math.degrees(cmath.phase(first))]
    for gain in gains[1:]:
        step = math.degrees(cmath.phase(gain)) - phases[-1]
        phases.append(phases[-1] + step - 360 * round(step / 360))

    crossings = []
    for index in range(1, len(gains)):
        before, after = abs(gains[index - 1]), abs(gains[index])
        if (before > 1) != (after > 1):
            share = math.log(before) / (math.log(before) - math.log(after)) if before != after else 0.0
            low, high = math.log(frequencies[index - 1]), math.log(frequencies[index])
            phase = phases[index - 1] + share * (phases[index] - phases[index - 1])
            crossings.append((180 + phase, math.exp(low + share * (high - low))))
    if not crossings:
        raise MeasureError(f"the loop gain never falls to unity up to {frequencies[-1]:g} Hz")
    margin, unity = min(crossings)
    return {"phase_margin_deg": margin, "unity_mhz": unity / 1e6, "loop_gain_db": 20 * math.log10(abs(first))}


def _increasing(times, what):
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError(f"{what}: the time does not increase")


def _leaves_band(times, values, centre, width):
    """The last time at which `values` lies more than `width` from `centre`, interpolated to the edge of the band,
    or None if it never does."""
    outside = [index for index, value in enumerate(values) if abs(value - centre) > width]
    if not outside:
        return None
    last = outside[-1]
    if last == len(values) - 1:
        return times[last]
    edge = centre + math.copysign(width, values[last] - centre)
    share = (edge - values[last]) / (values[last + 1] - values[last])
    return times[last] + share * (times[last + 1] - times[last])


SETTLE_EDGE = 5e-9
SETTLE_RECORD = 2e-6
SETTLE_BAND = 0.01
# the 10 mV input step gives 12 to 23 mV at the outputs of the first sizing, so under 1 mV the step was lost
STEP_FLOOR = 1e-3


def settling(blocks, runs=2, edge=SETTLE_EDGE, record=SETTLE_RECORD, band=SETTLE_BAND, floor=STEP_FLOOR, output="vd"):
    """Settling time and overshoot of `output` after a step of the input at `edge`, the largest over the runs.

    The step of a run is its last value minus its value at the edge. The settling time runs from the edge to the
    last time that the output lies more than `band` of the step from its last value, interpolated to the edge of
    the band. The overshoot is the furthest that the output passes its last value in the direction of the step,
    in percent of the step, so a falling step is judged like a rising one. Every run must reach `record` after the
    edge and step by at least `floor`.
    """
    if len(blocks) != runs:
        raise MeasureError(f"{len(blocks)} step runs, expected {runs}")
    settle_times, overshoots = [], []
    for number, (names, rows) in enumerate(blocks, 1):
        time_column = _column(names, "time")
        if names.count(output) != 1:
            raise MeasureError(f"step run {number} has no real {output} among {' '.join(names)}")
        output_column = names.index(output)
        if len(rows) < 3:
            raise MeasureError(f"step run {number} has {len(rows)} samples; at least 3 are needed")
        times = [row[time_column] for row in rows]
        values = [row[output_column] for row in rows]
        _increasing(times, f"step run {number}")
        if not times[0] <= edge < times[-1]:
            raise MeasureError(f"step run {number} runs from {times[0]:g} to {times[-1]:g} s, not across the edge at {edge:g} s")
        end = edge + record
        if times[-1] < end * (1 - 1e-9):
            raise MeasureError(f"step run {number} ends at {times[-1]:g} s, before {end:g} s")

        initial = _value_at(times, values, edge)
        final = values[-1]
        step = final - initial
        if abs(step) < floor:
            raise MeasureError(f"step run {number}: the output steps by {step * 1e3:.3g} mV, less than {floor * 1e3:g} mV")
        settled = _leaves_band(times, values, final, band * abs(step))
        settle_times.append(settled - edge)
        after = [value for time, value in zip(times, values) if time >= edge]
        overshoots.append(max(0.0, max((value - final) / step for value in after)))
    return {"settle_ns": max(settle_times) * 1e9, "step_overshoot_pct": 100 * max(overshoots)}


POWERUP_START = 5e-6
POWERUP_LEVEL = 5e-3
POWERUP_NODES = ("v(xdut.fp)", "v(xdut.fn)", "v(xdut.rs)")


def powerup(names, rows, start=POWERUP_START, level=POWERUP_LEVEL, nodes=POWERUP_NODES):
    """How far the mean of the folding nodes lies from the replica node after a power-up from 0 V.

    The error is (FP + FN)/2 - RS. powerup_error_mv is its largest magnitude from `start` to the end of the run,
    the value at `start` interpolated, and powerup_settle_us the last time at which the magnitude exceeds `level`,
    interpolated to that level, or 0 if it never does.
    """
    time_column = _column(names, "time")
    positive, negative, replica = (_column(names, node) for node in nodes)
    if len(rows) < 3:
        raise MeasureError(f"{len(rows)} samples in the power-up run; at least 3 are needed")
    times = [row[time_column] for row in rows]
    _increasing(times, "power-up run")
    if times[0] > start:
        raise MeasureError(f"the power-up run starts at {times[0]:g} s, after {start:g} s")
    if times[-1] <= start:
        raise MeasureError(f"the power-up run ends at {times[-1]:g} s, before the window from {start:g} s")
    errors = [(row[positive] + row[negative]) / 2 - row[replica] for row in rows]

    window = [_value_at(times, errors, start)] + [error for time, error in zip(times, errors) if time > start]
    settled = _leaves_band(times, errors, 0.0, level)
    return {
        "powerup_error_mv": max(abs(error) for error in window) * 1e3,
        "powerup_settle_us": 0.0 if settled is None else settled * 1e6,
    }


RGC_OP_PRINTED = ("tail_ua", "amplifier_ua", "cascode1_ua", "cascode2_ua", "x_v", "g2_v", "low_cascode1_ua",
                  "low_cascode2_ua", "m1_margin_mv", "m2_margin_mv", "mp1_margin_mv", "mp2_margin_mv", "mn1_margin_mv",
                  "mnc1_margin_mv", "low_x_v", "low_g2_v", "startup_error_pct")


def printed_values(output, names):
    """The values that ngspice printed as 'name = number' for each of `names`; a missing or unreadable one raises."""
    found = {}
    for name in names:
        matches = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", output, re.MULTILINE | re.IGNORECASE)
        if not matches:
            raise MeasureError(f"ngspice printed no {name}")
        if not _is_number(matches[-1]) or not math.isfinite(float(matches[-1])):
            raise MeasureError(f"ngspice printed {name} = {matches[-1]}")
        found[name] = float(matches[-1])
    return found


def rgc_op(output, folder):
    """Figures of the rgc_op bench from its printed values and its loop runs, two at each output voltage."""
    values = printed_values(output, RGC_OP_PRINTED)
    blocks = read_wrdata(Path(folder) / "loop.dat")
    if len(blocks) != 4:
        raise MeasureError(f"loop.dat holds {len(blocks)} runs, expected 4")
    loops = [phase_margin(*loop_gain(blocks[index], blocks[index + 1])) for index in (0, 2)]
    worst = min(loops, key=lambda loop: loop["phase_margin_deg"])
    cascodes = [values[name] for name in ("cascode1_ua", "cascode2_ua", "low_cascode1_ua", "low_cascode2_ua")]
    return values | {
        "cascode_ua": min(cascodes),
        "phase_margin_deg": worst["phase_margin_deg"],
        "unity_mhz": worst["unity_mhz"],
        "loop_gain_db": min(loop["loop_gain_db"] for loop in loops),
    }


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


def _crossing_count(folder):
    crossings = read_wrdata(folder / "crossings.dat")
    if len(crossings) != 1:
        raise MeasureError(f"crossings.dat holds {len(crossings)} lists, expected 1")
    names, rows = crossings[0]
    _column(names, "vin")
    return len(rows)


def _ac_command(folder):
    count = _crossing_count(folder)
    blocks = read_wrdata(folder / "ac.dat")
    if len(blocks) != count:
        raise MeasureError(f"{count} crossings but {len(blocks)} ac runs")
    return bandwidth(blocks)


def _settle_command(folder):
    count = _crossing_count(folder)
    path = folder / "settle.dat"
    blocks = read_wrdata(path)
    if len(blocks) != count:
        raise MeasureError(f"{count} crossings but {len(blocks)} step runs in {path}")
    try:
        return settling(blocks)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


def _powerup_command(folder):
    path = folder / "powerup.dat"
    blocks = read_wrdata(path)
    if len(blocks) != 1:
        raise MeasureError(f"{path} holds {len(blocks)} runs, expected 1")
    try:
        return powerup(*blocks[0])
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


COMMANDS = {"rout": _rout_command, "step": _step_command, "dc": _dc_command, "ac": _ac_command,
            "settle": _settle_command, "powerup": _powerup_command}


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
    print_figures(figures)
    return 0


def print_figures(figures):
    """Each figure as 'name = number', the form that signoff reads."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    sys.exit(main())
