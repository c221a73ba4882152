"""Writes the folding amplifier without its readout regulation, at the same sizes: python3 -m autra.unregulated OUT

The copy drops every device from the '* readout regulation' comment of cells/folder.spice to .ends and
ties the gates of both MC devices to VCASP, the replica's gate, as in the folder before regulation.
Benches run it through signoff's [vars]: -D folder_schematic=OUT.
"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "cells" / "folder.spice"
MARKER = "* readout regulation"
GATES = {"XMCP": "GP", "XMCN": "GN"}


class VariantError(ValueError):
    pass


def unregulated(text):
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.lower().startswith(MARKER)]
    if len(starts) != 1:
        raise VariantError(f"the folder schematic has {len(starts)} lines starting '{MARKER}', expected 1")
    ends = [index for index, line in enumerate(lines) if re.match(r"\s*\.ends\b", line, re.I)]
    if len(ends) != 1 or ends[0] < starts[0]:
        raise VariantError("the readout regulation must be the last part of the folder subcircuit")
    kept = lines[:starts[0]] + lines[ends[0]:]

    found = set()
    for index, line in enumerate(kept):
        words = line.split()
        if words and words[0].upper() in GATES:
            gate = GATES[words[0].upper()]
            if len(words) < 5 or words[2].upper() != gate:
                raise VariantError(f"{words[0]} has its gate on {words[2] if len(words) > 2 else 'nothing'}, expected {gate}")
            words[2] = "VCASP"
            kept[index] = " ".join(words)
            found.add(words[0].upper())
    if found != set(GATES):
        raise VariantError(f"the folder schematic has no {' or '.join(sorted(set(GATES) - found))}")
    if any(word.upper() in GATES.values() for line in kept for word in line.split()[1:]):
        raise VariantError("a device outside the readout regulation is still on GP or GN")
    return "\n".join(kept) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print(__doc__, file=sys.stderr)
        return 2
    out = Path(argv[0])
    try:
        text = unregulated(SOURCE.read_text())
    except (OSError, VariantError) as error:
        print(f"unregulated: {error}", file=sys.stderr)
        return 1
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
