"""Writes the two faults that give tail 0 of the folder its own copy of rgc_source: python3 tests/faults/make_tail_copies.py

shrink_tail.patch and tail_copy_in_folder.patch are generated from cells/folder.spice and cells/rgc_source.spice,
so run this again after either changes; tests/test_folder_schematic.py fails while a copy differs from the cell.
"""

import difflib
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
FAULTS = Path(__file__).resolve().parent

FAULTS_TEXT = {
    "shrink_tail": (
        "rgc_source_half",
        "M1",
        ["Deliberate test bug: tail 0 of the folding amplifier is a copy of rgc_source with M1 at half width.",
         "Its pair then gets about half the tail current, the crossing of T1 moves by tens of mV, and",
         "spec:position_error must fail."],
        "* deliberate test bug: tail 0 is a copy of rgc_source with M1 at half width"),
    "tail_copy_in_folder": (
        "rgc_source_local",
        "M2",
        ["Deliberate test bug: the folding amplifier's tail 0 is a local copy of rgc_source with a narrower cascode.",
         "No tail bench measures that copy, and the folder schematic test must fail."],
        "* deliberate test bug: tail 0 is a copy of rgc_source kept in the folder, with M2 at half width"),
}


def halved(line, device):
    """The instance line of `device` with its width halved and its finger count kept."""
    words = line.split()
    if words[0].upper() != f"X{device}":
        return line
    for index, word in enumerate(words):
        match = re.fullmatch(r"w=([\d.]+)u", word, re.IGNORECASE)
        if match:
            words[index] = f"w={float(match.group(1)) / 2:g}u"
            return " ".join(words)
    raise SystemExit(f"make_tail_copies: X{device} of rgc_source gives no width in um")


def copy_of_cell(name, device, comment):
    lines = (ROOT / "cells" / "rgc_source.spice").read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if line.lower().startswith(".subckt rgc_source "))
    end = next(index for index in range(start, len(lines)) if lines[index].lower().startswith(".ends"))
    body = [halved(line, device) for line in lines[start + 1:end]]
    if body == lines[start + 1:end]:
        raise SystemExit(f"make_tail_copies: rgc_source has no X{device}")
    header = lines[start].replace("rgc_source", name, 1)
    return ["", comment, header, *body, ".ends"]


def patch(fault):
    name, device, heading, comment = FAULTS_TEXT[fault]
    before = (ROOT / "cells" / "folder.spice").read_text().splitlines()
    after = [re.sub(r"^(XT0 .*) rgc_source$", rf"\1 {name}", line) for line in before]
    if after == before:
        raise SystemExit("make_tail_copies: cells/folder.spice has no tail XT0 of rgc_source")
    after += copy_of_cell(name, device, comment)
    diff = difflib.unified_diff([line + "\n" for line in before], [line + "\n" for line in after],
                                "a/cells/folder.spice", "b/cells/folder.spice")
    return "\n".join(heading) + "\n\n" + "diff --git a/cells/folder.spice b/cells/folder.spice\n" + "".join(diff)


def main():
    for fault in FAULTS_TEXT:
        (FAULTS / f"{fault}.patch").write_text(patch(fault))
    return 0


if __name__ == "__main__":
    sys.exit(main())
