"""The study's levers, and the schematics of one point of the study.

Sizes are written into the project's own schematics by rewriting only the w, l and ng fields
of named instances, so a trial and the committed cells share one topology.
"""

import math
import re
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["folder", "source_pair", "rgc_source", "rgc_source_dummy", "resistor_string"]
REFERENCES = Path("benches") / "references.spice"
GRID = 0.01

# wiring of the plan until the folder is extracted: net, capacitance in fF
WIRING = {"FP": 40, "FN": 40, "OUTP": 20, "OUTN": 20, "TAIL0": 20, "TAIL1": 20}

# the least segment area that keeps the string's rppd mismatch in budget, um2
STRING_AREA = 40.0

# sink current of one finger unit: MNB0 carries IBIAS = 10 uA at 10/4 um
SINK_UA_PER_UM = 1.0
REFERENCE_UA = 30.0


class DesignError(ValueError):
    pass


@dataclass(frozen=True)
class Lever:
    name: str
    low: float
    high: float
    step: float = 0
    log: bool = False
    integer: bool = False

    def check(self, value):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise DesignError(f"{self.name} = {value!r} is not a number")
        if not self.low - 1e-9 <= value <= self.high + 1e-9:
            raise DesignError(f"{self.name} = {value} lies outside {self.low} to {self.high}")
        if self.integer and (int(value) != value or (value - self.low) % (self.step or 1)):
            raise DesignError(f"{self.name} = {value} is not an integer on a step of {self.step or 1} from {self.low}")


LEVERS = [
    Lever("pair_fingers", 4, 20, 2, integer=True),
    Lever("pair_finger_um", 5.0, 16.0, 0.5),
    Lever("pair_l_um", 0.3, 1.5, 0.05),
    Lever("mb_fingers", 6, 32, 1, integer=True),
    Lever("mb_finger_um", 6.0, 14.0, 0.5),
    Lever("mb_l_um", 0.4, 3.0, 0.05),
    Lever("mb_ua", 380, 620, 10),
    Lever("mc_fingers", 2, 8, 1, integer=True),
    Lever("mc_finger_um", 2.0, 8.0, 0.25),
    Lever("mc_l_um", 0.13, 0.35, 0.01),
    Lever("load_w_um", 1.0, 8.0, 0.5),
    Lever("load_l_um", 6.0, 48.0, 0.5),
    Lever("string_w_um", 2.0, 6.0, 0.2),
    Lever("string_l_um", 8.0, 24.0, 0.5),
    Lever("m1_finger_um", 8.0, 14.0, 0.1),
    Lever("dummy_ratio", 0.985, 1.0, 0.001),
    Lever("replica_l_um", 20.0, 40.0, 0.5),
    Lever("vrefn", 0.56, 0.66, 0.005),
    Lever("span", 0.5, 0.56, 0.005),
    Lever("tap_cap_um2", 1.0, 250.0, log=True),
    Lever("booster_fingers", 2, 8, 1, integer=True),
    Lever("booster_finger_um", 2.0, 8.0, 0.25),
    Lever("booster_l_um", 0.13, 0.5, 0.01),
    Lever("booster_ua", 12, 40, 1),
]
LEVER = {lever.name: lever for lever in LEVERS}

# search ranges of the study's attempts, narrower than the levers' own: {set: {lever: (low, high)}}
RANGES = {
    "plan": {"pair_l_um": (0.3, 1.0), "mb_l_um": (0.4, 1.2), "load_w_um": (1.0, 4.0), "load_l_um": (6.0, 20.0),
             "booster_l_um": (0.13, 0.3), "m1_finger_um": (8.0, 12.0)},
    "matching": {"pair_fingers": (8, 20), "mb_fingers": (12, 32), "mb_l_um": (0.8, 3.0), "load_w_um": (3.0, 8.0),
                 "load_l_um": (12.0, 48.0), "booster_l_um": (0.2, 0.5), "m1_finger_um": (10.0, 14.0)},
    "refine": {"pair_fingers": (8, 16), "pair_l_um": (0.5, 1.2), "mb_fingers": (12, 26), "mb_finger_um": (6.0, 11.0),
               "mb_l_um": (0.8, 2.0), "load_w_um": (3.0, 8.0), "load_l_um": (12.0, 40.0), "booster_l_um": (0.2, 0.45),
               "mc_l_um": (0.13, 0.3), "m1_finger_um": (9.5, 12.0), "booster_ua": (12, 30)},
    "steering": {"pair_fingers": (12, 20), "pair_finger_um": (8.0, 12.0), "pair_l_um": (0.4, 0.8),
                 "mb_fingers": (14, 26), "mb_finger_um": (8.0, 12.0), "mb_l_um": (0.5, 1.2), "mb_ua": (420, 560),
                 "mc_fingers": (3, 6), "mc_finger_um": (3.0, 6.0), "mc_l_um": (0.13, 0.25), "load_w_um": (1.5, 5.0),
                 "load_l_um": (8.0, 30.0), "string_w_um": (4.0, 6.0), "string_l_um": (8.0, 20.0),
                 "m1_finger_um": (9.0, 11.0), "dummy_ratio": (0.99, 1.0), "replica_l_um": (22.0, 34.0),
                 "vrefn": (0.58, 0.64), "booster_fingers": (3, 8), "booster_finger_um": (3.0, 6.0),
                 "booster_l_um": (0.13, 0.3), "booster_ua": (16, 32)},
}

# the plan's steering point of the regulated readout, as far as the plan gives it: pairs of 160 um, MB of 200 um
# and segments of about 550 Ohm, the rest at the first sizing
STEERING = {"pair_fingers": 16, "pair_finger_um": 10.0, "mb_fingers": 20, "mb_finger_um": 10.0, "string_w_um": 6.0,
            "string_l_um": 12.5}


def bounds(lever, ranges="plan"):
    """(low, high) of a lever in a set of search ranges."""
    if ranges not in RANGES:
        raise DesignError(f"no search ranges named {ranges}; known: {', '.join(sorted(RANGES))}")
    return RANGES[ranges].get(lever.name, (lever.low, lever.high))


# the sizing of cells/ when the study began, as a point
FIRST = {
    "pair_fingers": 6, "pair_finger_um": 10.0, "pair_l_um": 0.5,
    "mb_fingers": 8, "mb_finger_um": 10.0, "mb_l_um": 0.6, "mb_ua": 480,
    "mc_fingers": 4, "mc_finger_um": 4.0, "mc_l_um": 0.15,
    "load_w_um": 2.0, "load_l_um": 12.0, "string_w_um": 2.8, "string_l_um": 16.0,
    "m1_finger_um": 10.0, "dummy_ratio": 0.996, "replica_l_um": 27.0,
    "vrefn": 0.6, "span": 0.54, "tap_cap_um2": 1.0,
    "booster_fingers": 4, "booster_finger_um": 4.0, "booster_l_um": 0.13, "booster_ua": 24,
}


def check(point):
    missing = sorted(set(LEVER) - set(point))
    unknown = sorted(set(point) - set(LEVER))
    if missing or unknown:
        raise DesignError(f"the point lacks {', '.join(missing) or 'nothing'} and has unknown {', '.join(unknown) or 'nothing'}")
    for name, value in point.items():
        LEVER[name].check(value)
    if vrefp(point) > 1.2:
        raise DesignError(f"VREFP = {vrefp(point):.3f} V lies above VDD")


def on_grid(value):
    return round(round(value / GRID) * GRID, 4)


def split(total, largest, even=False):
    """(fingers, finger width) for a device of `total` um with fingers of at most `largest` um, on the grid.

    A device of a matched pair takes an even count, because its fingers are shared out over two rows.
    """
    fingers = max(1, math.ceil(total / largest - 1e-9))
    if even:
        fingers += fingers % 2
    return fingers, on_grid(total / fingers)


def paired(fingers, finger_um, l_um):
    """(w, l, ng) of one device of a matched pair at the lever's total width, in an even count of fingers."""
    count = fingers + fingers % 2
    finger = on_grid(fingers * finger_um / count)
    return round(count * finger, 4), l_um, count


def sizes(point):
    """{cell: {instance: (w, l, ng)}} in um for the point; instances not named keep their sizes."""
    check(point)
    pair = (point["pair_fingers"] * point["pair_finger_um"], point["pair_l_um"], point["pair_fingers"])
    mb = paired(point["mb_fingers"], point["mb_finger_um"], point["mb_l_um"])
    mc = paired(point["mc_fingers"], point["mc_finger_um"], point["mc_l_um"])
    booster = paired(point["booster_fingers"], point["booster_finger_um"], point["booster_l_um"])

    # MB's reference mirrors REFERENCE_UA at MB's length
    reference_fingers, reference_finger = split(mb[0] * REFERENCE_UA / point["mb_ua"], point["mb_finger_um"])
    sink_fingers, sink_finger = split(point["booster_ua"] * SINK_UA_PER_UM, 6.0, even=True)
    cap_length = 5.0
    cap_fingers, cap_finger = split(max(point["tap_cap_um2"] / cap_length, 0.15), 10.0)
    string_l = max(point["string_l_um"], math.ceil(STRING_AREA / point["string_w_um"] / 0.5) * 0.5)

    m1_fingers = 39
    tail_m1 = (on_grid(point["m1_finger_um"]) * m1_fingers, 1.2, m1_fingers)
    dummy_finger = on_grid(point["m1_finger_um"] * point["dummy_ratio"])
    dummy_m1 = (dummy_finger * m1_fingers, 1.2, m1_fingers)

    folder = {
        "XMBP": mb, "XMBN": mb, "XMCP": mc, "XMCN": mc,
        "XMBR": (reference_fingers * reference_finger, point["mb_l_um"], reference_fingers),
        "XRLP": (point["load_w_um"], point["load_l_um"], None), "XRLN": (point["load_w_um"], point["load_l_um"], None),
        "XRREP": (1.0, point["replica_l_um"], None),
        "XMBOP": booster, "XMBON": booster,
        "XMBSP": (sink_fingers * sink_finger, 4.0, sink_fingers), "XMBSN": (sink_fingers * sink_finger, 4.0, sink_fingers),
        "XCT1": (cap_fingers * cap_finger, cap_length, cap_fingers), "XCT3": (cap_fingers * cap_finger, cap_length, cap_fingers),
    }
    string = {name: (point["string_w_um"], string_l, None) for name in ("XR1", "XR2", "XR3", "XR4")}
    return {
        "folder": folder,
        "source_pair": {"XMA": pair, "XMB": pair},
        "rgc_source": {"XM1": tail_m1},
        "rgc_source_dummy": {"XM1": dummy_m1},
        "resistor_string": string,
    }


def _number(value):
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    return text


def resize(text, instances, cell):
    """The schematic text with the w, l and ng fields of each named instance rewritten; nothing else changes."""
    found = set()
    lines = []
    for line in text.splitlines():
        words = line.split()
        name = words[0].upper() if words else ""
        if name in instances:
            if name in found:
                raise DesignError(f"{cell}: {name} appears twice")
            found.add(name)
            w, l, fingers = instances[name]
            for key, value in (("w", w), ("l", l), ("ng", fingers)):
                if value is None:
                    continue
                pattern = rf"(\s{key}=)(\S+?)(u?)(?=\s|$)"
                if not re.search(pattern, line):
                    raise DesignError(f"{cell}: {name} has no {key} field")
                unit = "" if key == "ng" else "u"
                line = re.sub(pattern, lambda match: f"{match.group(1)}{_number(value) if unit else int(value)}{unit}", line)
        lines.append(line)
    missing = sorted(set(instances) - found)
    if missing:
        raise DesignError(f"{cell} has no instance {', '.join(missing)}")
    return "\n".join(lines) + "\n"


def references(point):
    check(point)
    text = (ROOT / REFERENCES).read_text()
    return set_references(text, point["vrefn"], vrefp(point))


def vrefp(point):
    return round(point["vrefn"] + point["span"], 4)


def set_references(text, vrefn, vrefp):
    pattern = r"^\.param vrefn=\S+ vrefp=\S+$"
    if len(re.findall(pattern, text, re.M)) != 1:
        raise DesignError(f"{REFERENCES} has no single line '.param vrefn=... vrefp=...'")
    return re.sub(pattern, f".param vrefn={_number(vrefn)} vrefp={_number(vrefp)}", text, flags=re.M)


def schematics(point, cells_dir=None):
    """{cell: text} of every cell of the folder at the point."""
    cells_dir = Path(cells_dir or ROOT / "cells")
    return {cell: resize((cells_dir / f"{cell}.spice").read_text(), instances, cell)
            for cell, instances in sizes(point).items()}


def wired(folder_text):
    """The folder's text with the plan's wiring capacitance on its nets, for the study only."""
    lines = folder_text.rstrip().splitlines()
    end = max(index for index, line in enumerate(lines) if line.strip().lower().startswith(".ends"))
    wiring = ["* estimated wiring, not a device of the block"] + [
        f"CW{net} {net} VSS {farads}f" for net, farads in WIRING.items()]
    return "\n".join(lines[:end] + wiring + lines[end:]) + "\n"
