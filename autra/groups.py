"""Schematics of the folder's matched groups, written from cells/folder.spice: python3 -m autra.groups [--check]

Each group is two devices of the folder that are drawn as one cell (matched_pair or
resistor_pair) and signed off on its own. Its schematic holds the two device lines exactly as
cells/folder.spice has them, so sizes live only there; the ports are the nets of the two
devices. --check writes nothing and exits 1 when a committed schematic is stale.
"""

import argparse
import sys
from pathlib import Path

from .loop import LoopError, joined, subcircuit

ROOT = Path(__file__).resolve().parent.parent
FOLDER = "folder"

# cell: the two devices of cells/folder.spice that it holds, and what they do in the folder
GROUPS = {
    "matched_pair_mb": (("XMBP", "XMBN"), "folding-node current sources MB"),
    "matched_pair_mc": (("XMCP", "XMCN"), "common-gate readout devices MC"),
    "matched_pair_booster": (("XMBOP", "XMBON"), "boosters of the readout regulation"),
    "matched_pair_booster_sink": (("XMBSP", "XMBSN"), "the boosters' current sinks"),
    "matched_pair_shift_sink": (("XMSSP", "XMSSN"), "the level shifts' current sinks"),
    "matched_pair_servo": (("XMSA", "XMSB"), "input pair of the servo"),
    "matched_pair_servo_load": (("XMSL1", "XMSL2"), "mirror load of the servo"),
    "resistor_pair_load": (("XRLP", "XRLN"), "load resistors"),
    "resistor_pair_shift": (("XRSP", "XRSN"), "level-shift resistors"),
    "resistor_pair_damping": (("XRDP", "XRDN"), "damping resistors"),
}
TERMINALS = {"rppd": 3, "sg13_lv_nmos": 4, "sg13_lv_pmos": 4}


class GroupError(ValueError):
    pass


def _device(lines, name, source):
    """(the instance line, its terminal nets) of one device of the folder."""
    found = [line.split() for line in lines if line.split() and line.split()[0].upper() == name]
    if len(found) != 1:
        raise GroupError(f"{source}: {'no' if not found else len(found)} instance {name} of the folder")
    words = found[0]
    for count in sorted(set(TERMINALS.values())):
        if len(words) > count + 1 and TERMINALS.get(words[count + 1].lower()) == count:
            return " ".join(words), words[1:count + 1]
    raise GroupError(f"{source}: {name} is not a kit MOS or rppd instance")


def schematic(cell, folder_text, source="cells/folder.spice"):
    """The text of one group's schematic."""
    if cell not in GROUPS:
        raise GroupError(f"no group {cell}; known: {', '.join(GROUPS)}")
    try:
        _, body = subcircuit(folder_text, FOLDER)
    except LoopError as error:
        raise GroupError(f"{source}: {error}") from None
    names, role = GROUPS[cell]
    first, second = (_device(body, name, source) for name in names)
    # drains (or the resistors' first ends) first, then the rest in order, the body last
    ports = []
    for index in range(len(first[1])):
        for nets in (first[1], second[1]):
            if nets[index] not in ports:
                ports.append(nets[index])
    lines = [
        f"* {role}, {names[0]} and {names[1]} of the folding amplifier, as a cell of their own",
        f"* written by python3 -m autra.groups from {source}; sizes are edited there",
        "",
        f".subckt {cell} {' '.join(ports)}",
        first[0],
        second[0],
        ".ends",
    ]
    return "\n".join(lines) + "\n"


def write(cells_dir=None, check=False):
    """Write (or compare) every group's schematic; returns the cells that were stale."""
    cells_dir = Path(cells_dir or ROOT / "cells")
    folder = cells_dir / f"{FOLDER}.spice"
    if not folder.is_file():
        raise GroupError(f"{folder} does not exist")
    text = "\n".join(joined(folder.read_text())) + "\n"
    texts = {cell: schematic(cell, text, f"cells/{FOLDER}.spice") for cell in GROUPS}
    stale = []
    for cell, wanted in texts.items():
        path = cells_dir / f"{cell}.spice"
        if not path.is_file() or path.read_text() != wanted:
            stale.append(cell)
            if not check:
                path.write_text(wanted)
    return stale


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m autra.groups", description=__doc__.splitlines()[0])
    parser.add_argument("--check", action="store_true", help="write nothing; exit 1 when a schematic is stale")
    parser.add_argument("--cells", help="folder of the schematics (default: the project's cells/)")
    args = parser.parse_args(argv)
    try:
        stale = write(args.cells, args.check)
    except (GroupError, OSError) as error:
        print(f"autra.groups: {error}", file=sys.stderr)
        return 2
    for cell in stale:
        print(f"autra.groups: {cell} {'is stale' if args.check else 'written'}")
    return 1 if args.check and stale else 0


if __name__ == "__main__":
    sys.exit(main())
