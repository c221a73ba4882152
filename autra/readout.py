"""Runs a bench on a copy of the folder whose readout loops are cut: python3 -m autra.readout DECK

The copy, folder_readout, is made from the netlist under test ($SIGNOFF_NETLIST). The gates of both
boosters move from the shift nodes SP and SN to SPB and SNB, the gate of the servo's source MSV moves
from SERVO to SERVOB, and the gate of the servo's input MSB moves from RS to RSB, so the deck can close
each cut with a probe or offset source. The eight nets are ports of the copy. The first finger of each device named in DEVICES is renamed after it (XMBOP, XMSSP ...).
"""

import math
import re
import sys
from pathlib import Path

from . import loop, measure

CELL = "folder"
COPY = "folder_readout"

# device: (model, gate, the other two terminals)
DEVICES = {
    "MBOP": ("sg13_lv_pmos", "SP", {"GP", "VDD"}),
    "MBON": ("sg13_lv_pmos", "SN", {"GN", "VDD"}),
    "MSSP": ("sg13_lv_nmos", "SHIFT", {"SP", "VSS"}),
    "MSSN": ("sg13_lv_nmos", "SHIFT", {"SN", "VSS"}),
    "MSV": ("sg13_lv_pmos", "SERVO", {"SHIFT", "VDD"}),
    "MSB": ("sg13_lv_nmos", "RS", {"SERVO", "ST"}),
    "MBSP": ("sg13_lv_nmos", "IBIAS", {"GP", "VSS"}),
    "MBSN": ("sg13_lv_nmos", "IBIAS", {"GN", "VSS"}),
    "MST": ("sg13_lv_nmos", "IBIAS", {"ST", "VSS"}),
    "MSD": ("sg13_lv_nmos", "SHIFT", {"SHIFT", "VSS"}),
}
CUTS = {"MBOP": ("SP", "SPB"), "MBON": ("SN", "SNB"), "MSV": ("SERVO", "SERVOB"), "MSB": ("RS", "RSB")}
EXTRA_PORTS = ["SP", "SPB", "SN", "SNB", "SERVO", "SERVOB", "RS", "RSB"]
DATA = ("readout.dat", "offset.dat")


class ReadoutError(ValueError):
    pass


def cut_copy(text):
    """The subcircuit folder_readout, cut and renamed as the module says, as netlist text."""
    try:
        return loop.cut(text, CELL, COPY, DEVICES, CUTS, EXTRA_PORTS, error=ReadoutError)
    except loop.LoopError as problem:
        raise ReadoutError(str(problem)) from None


# runs of readout.dat at each crossing, each a voltage run and then a current run
LOOPS = ("booster_common", "booster_differential", "servo")
PROBES = {
    "booster_common": ("v(sp)", "v(spb)", "i(vlp)"),
    "booster_differential": ("v(sp)", "v(spb)", "i(vlp)"),
    "servo": ("v(servo)", "v(servob)", "i(vls)"),
}


def _crossing(names, rows, at):
    """(VIN at the crossing nearest `at`, FP - FN there, (FP + FN)/2 there) of one dc sweep."""
    sweep = measure._column(names, "v-sweep")
    positive, negative = measure._column(names, "v(outp)"), measure._column(names, "v(outn)")
    high, low = measure._column(names, "v(xdut.fp)"), measure._column(names, "v(xdut.fn)")
    inputs = [row[sweep] for row in rows]
    crossings = measure.zero_crossings(inputs, [row[positive] - row[negative] for row in rows])
    if not crossings:
        raise ReadoutError("a dc sweep of the offset runs has no crossing")
    place = min(crossings, key=lambda crossing: abs(crossing - at))
    offset = measure._value_at(inputs, [row[high] - row[low] for row in rows], place)
    level = measure._value_at(inputs, [(row[high] + row[low]) / 2 for row in rows], place)
    return place, offset, level


def loops(folder):
    """{loop: [phase margin, unity gain and DC gain at each crossing]} from readout.dat."""
    blocks = measure.read_wrdata(Path(folder) / "readout.dat")
    if len(blocks) != 2 * 2 * len(LOOPS):
        raise ReadoutError(f"readout.dat holds {len(blocks)} runs, expected {2 * 2 * len(LOOPS)}")
    results = {name: [] for name in LOOPS}
    for crossing in range(2):
        for number, name in enumerate(LOOPS):
            first = 2 * (len(LOOPS) * crossing + number)
            gains = measure.loop_gain(blocks[first], blocks[first + 1], *PROBES[name])
            results[name].append(measure.phase_margin(*gains))
    return results


def figures(output, folder):
    """Figures of the readout bench from its printed shift currents and its data files."""
    folder = Path(folder)
    printed = {}
    for name in ("shift_p_ua", "shift_n_ua", "readout_ua"):
        values = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", output, re.MULTILINE | re.IGNORECASE)
        if len(values) != 2 or not all(measure._is_number(value) and math.isfinite(float(value)) for value in values):
            raise ReadoutError(f"ngspice printed {name} {len(values)} times, expected a number at each of 2 crossings")
        printed[name] = [float(value) for value in values]

    results = loops(folder)
    # the sweeps as they stand, with 1 mV at the FP side's booster gate, and with 1 mV at the servo's input
    sweeps = measure.read_wrdata(folder / "offset.dat")
    if len(sweeps) != 3:
        raise ReadoutError(f"offset.dat holds {len(sweeps)} sweeps, expected 3")
    taps = {}
    for tap, at in (("t1", 0.735), ("t3", 1.005)):
        (place, offset, level), (moved, moved_offset, _), (shifted, _, shifted_level) = (_crossing(*sweep, at) for sweep in sweeps)
        if abs(moved_offset - offset) < 1e-5:
            raise ReadoutError(f"the offset step moved FP - FN by {1e3 * (moved_offset - offset):.3g} mV at the crossing of {tap}")
        if abs(shifted_level - level) < 1e-5:
            raise ReadoutError(f"the servo's offset moved the folding nodes by {1e3 * (shifted_level - level):.3g} mV at the crossing of {tap}")
        taps[f"crossing_per_offset_{tap}"] = (moved - place) / (moved_offset - offset)
        taps[f"crossing_per_level_{tap}"] = (shifted - place) / (shifted_level - level)

    booster = results["booster_common"] + results["booster_differential"]
    worst_booster = min(booster, key=lambda result: result["phase_margin_deg"])
    worst_servo = min(results["servo"], key=lambda result: result["phase_margin_deg"])
    return {
        "booster_phase_margin_deg": worst_booster["phase_margin_deg"],
        "booster_unity_mhz": worst_booster["unity_mhz"],
        "booster_gain_db": min(result["loop_gain_db"] for result in booster),
        "servo_phase_margin_deg": worst_servo["phase_margin_deg"],
        "servo_unity_khz": worst_servo["unity_mhz"] * 1e3,
        "servo_gain_db": min(result["loop_gain_db"] for result in results["servo"]),
        "shift_ua": min(printed["shift_p_ua"] + printed["shift_n_ua"]),
        "readout_ua": max(printed["readout_ua"]),
        **taps,
    }


def main(argv=None):
    return loop.command(sys.argv[1:] if argv is None else argv, "readout", cut_copy, DATA, figures, error=ReadoutError)


if __name__ == "__main__":
    sys.exit(main())
