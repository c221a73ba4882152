"""The Optuna study over the folder's levers, and the evaluation of one point."""

import json
import os
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import optuna

from . import area, design, evaluate, score

DEFAULT_OUT = design.ROOT / "build" / "sizing"
STARTUP_TRIALS = 12


def suggest(trial, ranges="plan"):
    point = {}
    for lever in design.LEVERS:
        low, high = design.bounds(lever, ranges)
        if lever.integer:
            point[lever.name] = trial.suggest_int(lever.name, int(low), int(high), step=int(lever.step or 1))
        elif lever.log:
            point[lever.name] = trial.suggest_float(lever.name, low, high, log=True)
        else:
            point[lever.name] = trial.suggest_float(lever.name, low, high, step=lever.step or None)
    return point


def _m1_moved(texts):
    committed = (design.ROOT / "cells" / "rgc_source.spice").read_text()
    return texts["rgc_source"] != committed


def evaluate_point(point, folder, corners=score.CORNERS, jobs=None):
    """Every figure of the point at the given corners, its area, and its score.

    Returns a dict with 'results' ({corner: figures}), 'area', 'parts', 'score', 'worst' (the row and
    corner of the worst margin) and 'unjudged' (rows that no run of the trial judges).
    """
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    texts = evaluate.write(folder, point)
    (folder / "point.json").write_text(json.dumps(point, indent=1, sort_keys=True))
    jobs = jobs or os.cpu_count() or 1
    with ThreadPoolExecutor(jobs) as pool:
        # the settle runs are the longest, so they start first
        settle_jobs = {corner: pool.submit(evaluate.run_settle, folder, corner)
                       for corner in corners if corner in evaluate.HOT}
        area_job = pool.submit(area.estimate, texts)
        corner_jobs = {corner: pool.submit(evaluate.run_corner, folder, corner) for corner in corners}
        rout_jobs = ({corner: pool.submit(evaluate.run_rout, folder, corner) for corner in corners if corner in evaluate.ROUT}
                     if _m1_moved(texts) else {})
        results = {corner: job.result() for corner, job in corner_jobs.items()}
        for jobs_of_bench in (settle_jobs, rout_jobs):
            for corner, job in jobs_of_bench.items():
                results[corner] |= job.result()
        parts, total, factors = area_job.result()
    worst, judgements, unjudged = score.score(results, total)
    lowest = min(judgements)
    summary = {
        "results": results, "area": total, "parts": parts, "factors": factors, "score": worst,
        "worst": {"row": lowest[1], "corner": lowest[2], "value": lowest[3]}, "unjudged": unjudged,
        "judgements": [list(judgement) for judgement in judgements],
    }
    (folder / "summary.json").write_text(json.dumps(summary, indent=1, sort_keys=True))
    return summary


def headline(summary):
    """The figures of the frontier: worst signed crossing error at 3 sigma, lowest bandwidth, supply, area."""
    crossing = bandwidth = supply = None
    for corner, figures in summary["results"].items():
        for figure, sigma in score.SIGNED.items():
            if figure in figures and sigma in figures:
                low, high = score.signed_range(figures[figure], figures[sigma])
                worst = max(abs(low), abs(high))
                crossing = worst if crossing is None else max(crossing, worst)
        if "ac.bandwidth_mhz" in figures:
            bandwidth = figures["ac.bandwidth_mhz"] if bandwidth is None else min(bandwidth, figures["ac.bandwidth_mhz"])
        if "dc.supply_current_ma" in figures:
            supply = figures["dc.supply_current_ma"] if supply is None else max(supply, figures["dc.supply_current_ma"])
    return {"crossing_mv": crossing, "bandwidth_mhz": bandwidth, "supply_ma": supply, "area_um2": summary["area"]}


FRONTIER_ROWS = ("crossing_error", "crossing_error_t1", "crossing_error_t3", "bandwidth")


def others(summary):
    """The worst margin over every row but the crossing errors and the bandwidth, which the frontier trades."""
    margins = [judgement[0] for judgement in summary["judgements"] if judgement[1] not in FRONTIER_ROWS]
    return min(margins) if margins else None


def storage(url, out):
    """Optuna's journal file under `out` by default, or an RDB URL of an existing database server."""
    if url:
        return url
    out.mkdir(parents=True, exist_ok=True)
    backend = optuna.storages.journal.JournalFileBackend(str(out / "journal.log"))
    return optuna.storages.JournalStorage(backend)


def run(trials, seed, out=DEFAULT_OUT, name=None, storage_url=None, corners=score.CORNERS, jobs=None, ranges="plan",
        first=True, starts=()):
    """Run `trials` more trials of the study and return it. Trial 0 of a new study is the first sizing, unless
    `first` is false; the points in `starts` follow it."""
    out = Path(out)
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    sampler = optuna.samplers.TPESampler(seed=seed, n_startup_trials=STARTUP_TRIALS, multivariate=True)
    study = optuna.create_study(study_name=name or f"{ranges}-seed{seed}", storage=storage(storage_url, out),
                                sampler=sampler, direction="maximize", load_if_exists=True)
    if not study.trials:
        study.set_user_attr("ranges", ranges)
        study.set_user_attr("seed", seed)
        study.set_user_attr("corners", list(corners))
        if first:
            study.enqueue_trial(design.FIRST)
        for point in starts:
            design.check(point)
            study.enqueue_trial(point)
    elif study.user_attrs.get("ranges") != ranges:
        raise design.DesignError(f"study {study.study_name} searches the ranges {study.user_attrs.get('ranges')}, not {ranges}")

    def objective(trial):
        point = suggest(trial, ranges)
        summary = evaluate_point(point, out / "trials" / f"{study.study_name}-{trial.number}", corners, jobs)
        trial.set_user_attr("headline", headline(summary))
        trial.set_user_attr("worst", summary["worst"])
        trial.set_user_attr("area", summary["parts"])
        trial.set_user_attr("others", others(summary))
        return summary["score"]

    study.optimize(objective, n_trials=trials, catch=(evaluate.TrialError, score.ScoreError, area.AreaError, design.DesignError))
    return study
