"""One trial: the folder at one point, simulated by batch ngspice at every corner.

Each ngspice run is held to one thread and works in its own folder under the trial's folder.
"""

import math
import os
import re
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from autra import loop, measure

from . import design, sensitivity

ROOT = design.ROOT
LIMITS = ROOT / "signoff" / "folder.limits.toml"
HOT = ["slow_hot", "fast_hot", "fast_slow_hot"]
ROUT = ["fast_hot", "fast_slow_hot"]
MISMATCH_SEED = 7
CELL_ORDER = ["resistor_string", "source_pair", "rgc_source", "rgc_source_dummy", "folder"]
# a failed measure voids a trial's run too, where the decks' own measures place VIN
MEASURE_FAILED = re.compile(r"measure .* failed", re.I)


class TrialError(RuntimeError):
    pass


def corners():
    """{name: (process, temp, res, cap)} from the specification's table."""
    table = tomllib.loads(LIMITS.read_text())
    return {corner["name"]: (corner["process"], corner["temp"], corner.get("res", "typ"), corner.get("cap", "typ"))
            for corner in table["corner"]}


def header(corner, trial, mismatch=False, seed=1):
    process, temp, res, cap = corners()[corner]
    models = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    if not models.is_dir():
        raise TrialError(f"no kit models under {models}; PDK_ROOT must hold ihp-sg13g2")
    suffix = "_mismatch" if mismatch else ""
    return "\n".join([f".lib {models}/cornerMOSlv.lib mos_{process}{suffix}", f".lib {models}/cornerRES.lib res_{res}{suffix}",
                      f".lib {models}/cornerCAP.lib cap_{cap}{suffix}", f".option seed={seed}", f".temp {temp}",
                      ".param vdd=1.2", f".include {Path(trial).resolve() / 'references.spice'}"])


def spiceinit():
    path = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise TrialError(f"no {path}")
    return path.read_text() + "\nset num_threads=1\n"


def write(folder, point, wiring=True):
    """The trial's cells (the folder with the estimated wiring) and references in `folder`."""
    texts = design.schematics(point)
    write_texts(folder, dict(texts, folder=design.wired(texts["folder"])) if wiring else texts, design.references(point))
    return texts


def write_texts(folder, texts, references):
    """Cells and references for the runs in `folder`, from their texts."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    missing = [cell for cell in CELL_ORDER if cell not in texts]
    if missing:
        raise TrialError(f"no schematic of {', '.join(missing)}")
    (folder / "cells.spice").write_text("".join(texts[cell] for cell in CELL_ORDER))
    (folder / "references.spice").write_text(references)


def committed(folder):
    """The committed cells and references, without wiring, for the runs in `folder`."""
    texts = {cell: (ROOT / "cells" / f"{cell}.spice").read_text() for cell in CELL_ORDER}
    write_texts(folder, texts, (ROOT / design.REFERENCES).read_text())
    return texts


def bench(name):
    lines = (ROOT / "benches" / f"{name}.sp").read_text().splitlines()
    return lines[0], lines[1:]


def bench_sources(*dropped):
    """The dc bench's lines before its control block, without the instances named in `dropped`."""
    _, body = bench("dc")
    end = next((index for index, line in enumerate(body) if line.strip().lower() == ".control"), None)
    if end is None:
        raise TrialError("benches/dc.sp has no .control block")
    return [line for line in body[:end] if not line.upper().startswith(dropped)]


def ngspice(folder, name, text):
    """Run one deck in its own folder and return what ngspice printed; any error raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / f"{name}.sp").write_text(text)
    for stale in folder.glob("*.dat"):
        stale.unlink()
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                              env={**os.environ, "PDK": "ihp-sg13g2"}, timeout=1800)
    except FileNotFoundError:
        raise TrialError("ngspice is not on the path") from None
    except subprocess.TimeoutExpired:
        raise TrialError(f"{folder / name}.sp ran past 30 minutes") from None
    output = done.stdout + done.stderr
    (folder / f"{name}.out").write_text(output)
    problems = [line for line in output.splitlines() if loop.PROBLEM.search(line) or MEASURE_FAILED.search(line)]
    if done.returncode or problems:
        raise TrialError(f"ngspice failed on {folder / name}.sp: {problems[0].strip() if problems else done.returncode}")
    return output


def _deck(name, corner, trial):
    title, body = bench(name)
    return "\n".join([title, header(corner, trial), f".include {Path(trial).resolve() / 'cells.spice'}", *body]) + "\n"


def run_corner(trial, corner):
    """dc and ac figures, and the crossing sigma from sensitivities, at one corner."""
    trial = Path(trial)
    place = trial / corner
    figures = {}
    try:
        ngspice(place / "dc", "dc", _deck("dc", corner, trial))
        figures |= {f"dc.{key}": value for key, value in measure.COMMANDS["dc"](place / "dc").items()}
        if figures["dc.crossings"] != 2:
            return figures
        ngspice(place / "ac", "ac", _deck("ac", corner, trial))
        figures |= {f"ac.{key}": value for key, value in measure.COMMANDS["ac"](place / "ac").items()}
    except measure.MeasureError as error:
        raise TrialError(f"{corner}: {error}") from None
    return figures | estimate(trial, corner)


def estimate(trial, corner):
    """Crossing sigma at each crossing, from the sensitivity run and the devices' own Monte Carlo."""
    trial = Path(trial)
    place = trial / corner
    try:
        flat = sensitivity.flatten((trial / "cells.spice").read_text())
        lines, devices = sensitivity.instrument(flat)
        sources = bench_sources("XDUT")
        crossings = [crossing for crossing in (read_crossings(place / "dc"))]
        output = ngspice(place / "sens", "sens", sensitivity.deck(
            "* sensitivity of the crossings to each matched device", header(corner, trial), sources, lines, devices,
            crossings))
        try:
            shift, points = sensitivity.shifts(measure.read_wrdata(place / "sens" / "steps.dat"), output, devices)
        except sensitivity.NoGain:
            # a crossing without gain cannot be placed, so it counts as the whole range, as in the dc bench
            (_, rows), = measure.read_wrdata(place / "dc" / "dc.dat")
            span = (rows[-1][0] - rows[0][0]) * 1e3
            return {"sigma.t1_mv": span, "sigma.t3_mv": span}
        output = ngspice(place / "copies", "copies", sensitivity.copies_deck(
            "* matched devices alone on the mismatch models", header(corner, trial, True, MISMATCH_SEED), devices, points))
        sigma = sensitivity.device_sigmas(output, devices)
        readout, shift_ua = sensitivity.regulation(points)
    except (sensitivity.SensitivityError, measure.MeasureError) as error:
        raise TrialError(f"{corner}: {error}") from None
    total, terms = sensitivity.crossing_sigmas(shift, sigma)
    groups = sensitivity.group_sigmas(terms)
    figures = {"sigma.t1_mv": total[0], "sigma.t3_mv": total[1], "readout.readout_ua": readout, "readout.shift_ua": shift_ua}
    for group, values in groups.items():
        figures[f"group.{group}_mv"] = max(values)
    return figures


def read_crossings(folder):
    """The two crossings of the dc bench's sweep in `folder`, in V."""
    (names, rows), = measure.read_wrdata(Path(folder) / "dc.dat")
    column = {name: index for index, name in enumerate(names)}
    inputs = [row[0] for row in rows]
    found = measure.zero_crossings(inputs, [row[column["v(outp)"]] - row[column["v(outn)"]] for row in rows])
    if len(found) != 2:
        raise TrialError(f"{folder}: {len(found)} crossings, expected 2")
    return found


def run_settle(trial, corner):
    place = Path(trial) / corner / "settle"
    ngspice(place, "settle", _deck("settle", corner, trial))
    try:
        return {f"settle.{key}": value for key, value in measure.COMMANDS["settle"](place).items()}
    except measure.MeasureError as error:
        raise TrialError(f"{corner}: settle: {error}") from None


def run_rout(trial, corner):
    place = Path(trial) / corner / "rout"
    ngspice(place, "rout", _deck("rout", corner, trial))
    try:
        return {f"rout.{key}": value for key, value in measure.COMMANDS["rout"](place).items()}
    except measure.MeasureError as error:
        raise TrialError(f"{corner}: rout: {error}") from None


def run_sample(trial, corner, seed):
    """The dc figures of one mismatch sample of the whole folder."""
    place = Path(trial) / corner / f"sample_{seed}"
    title, body = bench("dc")
    text = "\n".join([title, header(corner, trial, True, seed), f".include {Path(trial).resolve() / 'cells.spice'}", *body]) + "\n"
    ngspice(place, "dc", text)
    try:
        return measure.COMMANDS["dc"](place)
    except measure.MeasureError as error:
        raise TrialError(f"{corner} sample {seed}: {error}") from None


def monte_carlo(trial, corner, samples=30, jobs=None):
    """Each crossing's signed error over `samples` fixed-seed mismatch samples: {figure: [values]}."""
    with ThreadPoolExecutor(jobs or os.cpu_count() or 1) as pool:
        runs = list(pool.map(lambda seed: run_sample(trial, corner, seed), range(1, samples + 1)))
    return {figure: [run[figure.split(".", 1)[1]] for run in runs] for figure in
            ("dc.crossing_error_t1_mv", "dc.crossing_error_t3_mv")}


NODE_FREQUENCIES = (1e6, 50e6)
HOLD_FARADS = 1.0


def admittance(block, net="fp", frequencies=NODE_FREQUENCIES):
    """(conductance in mS at the first frequency, capacitance in fF at the second) of a node driven by a 1 A
    ac current, from one ac run of the node voltage that wrdata wrote."""
    names, rows = block
    if names.count(f"v({net})") != 2:
        raise TrialError(f"no complex v({net}) in the ac run")
    column = names.index(f"v({net})")
    found = []
    for frequency in frequencies:
        row = min(rows, key=lambda row: abs(math.log(row[0] / frequency)))
        if abs(math.log(row[0] / frequency)) > 0.01:
            raise TrialError(f"the ac run has no point at {frequency:g} Hz")
        voltage = complex(row[column], row[column + 1])
        if voltage == 0:
            raise TrialError(f"v({net}) is 0 at {frequency:g} Hz")
        found.append((row[0], 1 / voltage))
    (_, low), (high_frequency, high) = found
    return low.real * 1e3, high.imag / (2 * math.pi * high_frequency) * 1e15


def fold_node(trial, corner):
    """What FP presents at the first crossing: its capacitance and conductance with the gates of MC held at ac
    ground by 1 F each (MC alone reads FP), and its conductance with the regulation working."""
    trial = Path(trial)
    place = trial / corner / "fold_node"
    first = read_crossings(trial / corner / "dc")[0]
    sources = bench_sources("XDUT", "VIN")
    flat = sensitivity.flatten((trial / "cells.spice").read_text())
    text = "\n".join(["* admittance of the folding node FP at the first crossing", header(corner, trial), *sources,
                      f"VIN VIN 0 {first:.9g}", "IFP 0 FP dc 0 ac 1", f"CHOLDP GP VDD {HOLD_FARADS}",
                      f"CHOLDN GN VDD {HOLD_FARADS}", *flat, ".control", "set wr_vecnames", "set wr_singlescale",
                      "set appendwrite", "ac dec 50 1e5 1e10", "wrdata node.dat v(fp)", "alter CHOLDP = 1e-21",
                      "alter CHOLDN = 1e-21", "ac dec 50 1e5 1e10", "wrdata node.dat v(fp)", ".endc", ".end"]) + "\n"
    ngspice(place, "node", text)
    blocks = measure.read_wrdata(place / "node.dat")
    if len(blocks) != 2:
        raise TrialError(f"{len(blocks)} ac runs at FP, expected 2")
    conductance, capacitance = admittance(blocks[0])
    regulated, _ = admittance(blocks[1])
    return {"node.fp_capacitance_ff": capacitance, "node.fp_conductance_ms": conductance,
            "node.fp_regulated_conductance_ms": regulated}
