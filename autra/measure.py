"""Figures that ngspice cannot make in one .meas line, from the data a bench wrote with wrdata.

    python3 -m autra.measure rout [FOLDER]     rout_mohm, x_shift_mv and the low-end operating point
    python3 -m autra.measure step [FOLDER]     rgc_overshoot_pct

FOLDER defaults to $SIGNOFF_DIR. Any missing, empty or unreadable data exits with status 1.
"""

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


COMMANDS = {"rout": _rout_command, "step": _step_command}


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
