"""Runs a bench on a copy of rgc_source whose loop is cut at the gate of M2: python3 -m autra.loop DECK [--cell NAME]

The copy is made from the netlist under test ($SIGNOFF_NETLIST, schematic or extracted), so it
carries that netlist's devices and parasitics. It is named rgc_source_loop and has six more
ports: G2 and G2B on either side of the cut (G2 the amplifier's output, G2B the gate of M2),
and F1, F1C, F2 and F2C on either side of the sources of the folding cascodes, for ammeters.
The first finger of each device of the topology is renamed after it (XM1, XMP1 ...), so the
deck can probe it the same way on either netlist. With --cell rgc_source_dummy the copy is cut from
the dummy source, a size variant of the same topology.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

from . import measure
from .rgc_source import DEVICES

CELL = "rgc_source"
COPY = "rgc_source_loop"
MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")

# device whose terminal moves: (the net that it leaves, the net that it takes)
CUTS = {
    "M2": ("G2", "G2B"),
    "MNC1": ("F1", "F1C"),
    "MNC2": ("F2", "F2C"),
}
EXTRA_PORTS = ["G2", "G2B", "F1", "F1C", "F2", "F2C"]


# lines of ngspice's output that void a run
PROBLEM = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|"
                     r"unable to open|undefined|could not find", re.I)


class LoopError(ValueError):
    pass


def joined(text):
    """Netlist lines with continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuit(text, name=CELL):
    """(ports, body lines) of the subcircuit `name` in a netlist."""
    lines = joined(text)
    start = next((index for index, line in enumerate(lines)
                  if re.match(rf"\s*\.subckt\s+{re.escape(name)}(\s|$)", line, re.I)), None)
    if start is None:
        raise LoopError(f"the netlist has no subcircuit {name}")
    end = next((index for index in range(start + 1, len(lines)) if re.match(r"\s*\.ends\b", lines[index], re.I)), None)
    if end is None:
        raise LoopError(f"the subcircuit {name} has no .ends")
    ports = [word for word in lines[start].split()[2:] if "=" not in word]
    return ports, lines[start + 1:end]


def _mos(words):
    """(drain, gate, source, bulk, model) of a kit MOS instance line, or None."""
    if len(words) < 6 or not words[0].lower().startswith("x"):
        return None
    model = words[5].lower()
    return (*words[1:5], model) if model in MODELS else None


def cut(text, cell, copy, devices, cuts, extra_ports, error=LoopError):
    """The subcircuit `cell` of a netlist as the subcircuit `copy` with more ports and its loops cut, as text.

    `devices` names each device of interest by its terminals, {name: (model, gate, {the other two terminals})},
    and the first finger of each is renamed X<name> (later ones X<name>_2 ...). `cuts` moves one terminal of
    every finger of a device from one net to another, {name: (net, new net)}, the gate first where both match.
    """
    ports, body = subcircuit(text, cell)
    if {port.lower() for port in ports} & {port.lower() for port in extra_ports}:
        raise error(f"{cell} already has a port among {' '.join(extra_ports)}")
    found = {name: 0 for name in devices}
    lines = []
    for line in body:
        words = line.split()
        terminals = _mos(words)
        name = terminals and _device_of(devices, *terminals)
        if not name:
            lines.append(line)
            continue
        drain, gate, source, bulk, _ = terminals
        found[name] += 1
        if name in cuts:
            moved, new = (net.lower() for net in cuts[name])
            if gate.lower() == moved:
                gate = cuts[name][1]
            elif source.lower() == moved:
                source = cuts[name][1]
            elif drain.lower() == moved:
                drain = cuts[name][1]
        label = f"X{name}" if found[name] == 1 else f"X{name}_{found[name]}"
        lines.append(" ".join([label, drain, gate, source, bulk, *words[5:]]))
    missing = [name for name, count in found.items() if not count]
    if missing:
        raise error(f"no instance of {', '.join(missing)} found in {cell} by its terminals")
    return "\n".join([f".subckt {copy} {' '.join(ports + extra_ports)}", *lines, f".ends {copy}"]) + "\n"


def _device_of(devices, drain, gate, source, bulk, model):
    sides = {drain.lower(), source.lower()}
    for name, (kind, device_gate, others) in devices.items():
        if kind == model and gate.lower() == device_gate.lower() and sides == {other.lower() for other in others}:
            return name
    return None


def cut_copy(text, cell=CELL):
    """The subcircuit rgc_source_loop, cut and renamed as the module says, from `cell` (rgc_source or one of its
    size variants), as netlist text."""
    devices = {name: (model, gate, {source, drain}) for name, (model, gate, source, drain) in DEVICES.items()}
    return cut(text, cell, COPY, devices, CUTS, EXTRA_PORTS)


def run(deck, folder, netlist, header, copy=None, data=("loop.dat",)):
    """Write the copy and the deck into `folder`, run ngspice there, and return its output.

    `copy` makes the cut copy from the netlist's text (cut_copy unless given), and the files named in `data`
    are removed first, so a run that fails early cannot leave an older run's data behind.
    """
    folder = Path(folder)
    text = Path(netlist).read_text()
    (folder / "loop_cells.spice").write_text(text + "\n" + (copy or cut_copy)(text))
    body = Path(deck).read_text().splitlines()
    title, body = body[0], body[1:]
    (folder / "loop.sp").write_text("\n".join([title, f".include {Path(header).resolve()}", ".include loop_cells.spice", *body]) + "\n")
    for stale in data:
        (folder / stale).unlink(missing_ok=True)
    done = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder / "loop_ngspice.txt").write_text(output)
    problems = [line for line in output.splitlines() if PROBLEM.search(line)]
    if done.returncode or problems:
        raise LoopError(f"ngspice failed on {deck}: {(problems or [f'exit code {done.returncode}'])[0].strip()}")
    return output


def command(argv, program, copy, data, figures, error=LoopError):
    """The body of a signoff command bench: run the deck in argv on a cut copy of $SIGNOFF_NETLIST in
    $SIGNOFF_DIR, print `figures(output, folder)`, and return the exit status."""
    if len(argv) != 1:
        print(f"usage: python3 -m autra.{program} DECK", file=sys.stderr)
        return 2
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_HEADER") if not os.environ.get(name)]
    if missing:
        print(f"{program}: {' '.join(missing)} not set", file=sys.stderr)
        return 1
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        output = run(argv[0], folder, os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_HEADER"], copy=copy, data=data)
        found = figures(output, folder)
    except (error, LoopError, measure.MeasureError, OSError) as problem:
        print(f"{program}: {problem}", file=sys.stderr)
        return 1
    measure.print_figures(found)
    return 0


VARIANTS = (CELL, "rgc_source_dummy")


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    cell = CELL
    if "--cell" in argv:
        place = argv.index("--cell")
        if place + 1 >= len(argv) or argv[place + 1] not in VARIANTS:
            print(f"loop: --cell takes one of {', '.join(VARIANTS)}", file=sys.stderr)
            return 2
        cell = argv[place + 1]
        del argv[place:place + 2]
    return command(argv, "loop", lambda text: cut_copy(text, cell), ("loop.dat",), measure.rgc_op)


if __name__ == "__main__":
    sys.exit(main())
