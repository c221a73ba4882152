"""Writes the tail benches of the dummy source from those of rgc_source: python3 benches/make_dummy_decks.py

Each deck names rgc_source_dummy where its bench names rgc_source, except tail_match_dummy, which pairs one
tail with one dummy, as the folder does on one IBIAS. tests/test_folder_schematic.py fails while a written
deck differs from what this script gives.
"""

import sys
from pathlib import Path

BENCHES = Path(__file__).resolve().parent
CELL = "rgc_source"
DUMMY = "rgc_source_dummy"

# bench: the instance lines whose cell becomes the dummy, and what the title adds
DECKS = {"rout": (["XDUT"], f"on {DUMMY}"), "step": (["XDUT"], f"on {DUMMY}"),
         "tail_match": (["XT2"], f"the second tail replaced by {DUMMY}")}


def deck(bench):
    lines = (BENCHES / f"{bench}.sp").read_text().splitlines()
    title = lines[0].replace(f"* {bench}:", f"* {bench}_dummy:", 1)
    if title == lines[0]:
        raise ValueError(f"{bench}.sp has no title '* {bench}: ...'")
    instances, note = DECKS[bench]
    out = [title + f", {note} (written by benches/make_dummy_decks.py)"]
    changed = 0
    for line in lines[1:]:
        words = line.split()
        if words and words[0] in instances:
            if words[-1] != CELL:
                raise ValueError(f"{bench}.sp: {words[0]} is not an instance of {CELL}")
            line = " ".join([*words[:-1], DUMMY])
            changed += 1
        out.append(line)
    if changed != len(instances):
        raise ValueError(f"{bench}.sp: found {changed} of {', '.join(instances)}")
    return "\n".join(out) + "\n"


def main():
    for bench in DECKS:
        path = BENCHES / f"{bench}_dummy.sp"
        path.write_text(deck(bench))
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
