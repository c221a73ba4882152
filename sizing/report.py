"""The study's trials, its best point and frontier, and the chosen sizes written into the schematics."""

import csv
import io
import os
import statistics
from pathlib import Path

import optuna

from . import design, evaluate, study

FRONTIER = (3.6, 4.0, 4.5)
SIZES_LINE = "* sizes: sizing study"


class ReportError(ValueError):
    pass


def load(out, storage_url, name):
    try:
        return optuna.load_study(study_name=name, storage=study.storage(storage_url, Path(out)))
    except KeyError:
        raise ReportError(f"no study named {name}") from None


def names(out, storage_url):
    return [summary.study_name for summary in optuna.get_all_study_summaries(study.storage(storage_url, Path(out)))]


def trial_table(result):
    """One row for each trial: number, state, score, headline figures and the worst row."""
    table = []
    for trial in result.trials:
        row = {"study": result.study_name, "trial": trial.number, "state": trial.state.name, "score": trial.value}
        row |= trial.user_attrs.get("headline", {})
        row["worst"] = trial.user_attrs.get("worst")
        row["others"] = trial.user_attrs.get("others")
        table.append(row)
    return table


def frontier(table, levels=FRONTIER):
    """For each crossing-error level, the trial with the highest lowest bandwidth among those within it, and the
    same among those whose other rows all hold too (None where no trial qualifies)."""
    found = {}
    for level in levels:
        within = [row for row in table if row["state"] == "COMPLETE" and row.get("crossing_mv") is not None
                  and row["crossing_mv"] <= level and row.get("bandwidth_mhz") is not None]
        holding = [row for row in within if (row.get("others") if row.get("others") is not None else -1) >= 0]
        found[str(level)] = {
            "any": max(within, key=lambda row: row["bandwidth_mhz"]) if within else None,
            "others_hold": max(holding, key=lambda row: row["bandwidth_mhz"]) if holding else None,
        }
    return found


def times(result):
    """Wall time of a study in s, from the start of its first trial to the end of its last, and its trial count."""
    starts = [trial.datetime_start for trial in result.trials if trial.datetime_start]
    ends = [trial.datetime_complete for trial in result.trials if trial.datetime_complete]
    if not starts or not ends:
        return None
    return {"wall_s": (max(ends) - min(starts)).total_seconds(), "trials": len(result.trials),
            "start": min(starts).isoformat(timespec="seconds"), "end": max(ends).isoformat(timespec="seconds")}


def summary(out, storage_url, chosen=None):
    table = []
    walls = {}
    for name in chosen or names(out, storage_url):
        result = load(out, storage_url, name)
        table += trial_table(result)
        walls[name] = times(result) | {"seed": result.user_attrs.get("seed"), "ranges": result.user_attrs.get("ranges")}
    complete = [row for row in table if row["state"] == "COMPLETE"]
    if not complete:
        raise ReportError("no completed trial")
    best = max(complete, key=lambda row: row["score"])
    return {"trials": len(table), "complete": len(complete), "failed": len(table) - len(complete),
            "studies": walls, "best": best, "frontier": frontier(table), "table": table}


COLUMNS = ["study", "trial", "state", "score", "crossing_mv", "bandwidth_mhz", "supply_ma", "area_um2", "worst_row",
           "worst_corner", "others"]


def table_csv(table):
    """The trials as CSV, one line a trial, figures rounded for the record."""
    out = io.StringIO()
    writer = csv.writer(out, lineterminator="\n")
    writer.writerow(COLUMNS)
    for row in table:
        worst = row.get("worst") or {}
        values = dict(row, worst_row=worst.get("row"), worst_corner=worst.get("corner"))
        writer.writerow(["" if values.get(column) is None else
                         f"{values[column]:.4g}" if isinstance(values[column], float) else values[column]
                         for column in COLUMNS])
    return out.getvalue()


def chosen_point(result, number=None):
    complete = [trial for trial in result.trials if trial.state == optuna.trial.TrialState.COMPLETE]
    if not complete:
        raise ReportError(f"study {result.study_name} has no completed trial")
    if number is None:
        return max(complete, key=lambda trial: trial.value)
    for trial in complete:
        if trial.number == number:
            return trial
    raise ReportError(f"study {result.study_name} has no completed trial {number}")


def check(out, storage_url, name, number, corners, samples=30, jobs=None):
    """Each crossing's signed error, mean minus and plus 3 sigma over `samples` fixed-seed mismatch samples of the
    whole folder (with the estimated wiring) at each corner, beside the trial's own estimate."""
    result = load(out, storage_url, name)
    trial = chosen_point(result, number)
    point = {lever.name: trial.params[lever.name] for lever in design.LEVERS}
    folder = Path(out) / "checks" / f"{name}-{trial.number}"
    evaluate.write(folder, point)
    found = {}
    for corner in corners:
        runs = evaluate.monte_carlo(folder, corner, samples, jobs)
        found[corner] = {}
        for figure, values in runs.items():
            mean, sigma = statistics.mean(values), statistics.stdev(values)
            found[corner][figure] = {"mean": mean, "sigma": sigma, "low": mean - 3 * sigma, "high": mean + 3 * sigma}
    worst = max(max(abs(entry["low"]), abs(entry["high"])) for corner in found.values() for entry in corner.values())
    return {"study": name, "trial": trial.number, "samples": samples, "worst_mv": worst,
            "headline": trial.user_attrs.get("headline"), "corners": found}


def point_of(out, storage_url, name, number):
    """The point of a completed trial, from 'STUDY' and 'TRIAL'."""
    try:
        number = int(number)
    except ValueError:
        raise ReportError(f"{number!r} is not a trial number") from None
    trial = chosen_point(load(out, storage_url, name), number)
    return {lever.name: trial.params[lever.name] for lever in design.LEVERS}


def named(text, line):
    """The text with its sizes line, after the comment lines that open it, set to `line`."""
    lines = [old for old in text.splitlines() if not old.startswith(SIZES_LINE)]
    heading = next((index for index, old in enumerate(lines) if not old.startswith("*")), len(lines))
    return "\n".join([*lines[:heading], line, *lines[heading:]]) + "\n"


def write_chosen(out, storage_url, name, number=None, cells_dir=None, references=None):
    """Write the trial's sizes into the size fields of every cell and its references; all files or none."""
    result = load(out, storage_url, name)
    trial = chosen_point(result, number)
    point = {lever.name: trial.params[lever.name] for lever in design.LEVERS if lever.name in trial.params}
    cells_dir = Path(cells_dir or design.ROOT / "cells")
    references = Path(references or design.ROOT / design.REFERENCES)
    line = (f"{SIZES_LINE} {name}, trial {trial.number} of {len(result.trials)} "
            f"(seed {result.user_attrs.get('seed')}, ranges {result.user_attrs.get('ranges')})")
    texts = {cells_dir / f"{cell}.spice": named(text, line) for cell, text in design.schematics(point, cells_dir).items()}
    texts[references] = named(design.set_references(references.read_text(), point["vrefn"], design.vrefp(point)), line)
    temporary = {}
    try:
        for path, text in texts.items():
            temporary[path] = path.with_name(path.name + ".new")
            temporary[path].write_text(text)
        for path, new in temporary.items():
            os.replace(new, path)
    finally:
        for new in temporary.values():
            if new.exists():
                new.unlink()
    return list(texts)
