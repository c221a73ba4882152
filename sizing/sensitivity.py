"""Crossing sigma from sensitivities: one source on every device that mismatch can move.

The folder is flattened to one level, and a source is placed in series with the gate of each
matched MOS device and with the first terminal of each matched resistor. At each crossing an
operating point with each source stepped (1 mV on a gate, 1 % of its own drop on a resistor)
gives that device's shift of the crossing. Each device's own sigma (of its gate voltage at its
current, or of its resistance) comes from copies of that device alone at the same terminal
voltages on the kit's mismatch models, and the crossing's sigma is the root sum of squares.
"""

import math
import re

from autra.loop import joined

# matched devices, by their flat names
PAIRS = ["XP0_XMA", "XP0_XMB", "XP1_XMA", "XP1_XMB"]
READOUT = ["XMBP", "XMBN", "XMCP", "XMCN", "XMBOP", "XMBON", "XMBSP", "XMBSN", "XMSSP", "XMSSN", "XMSA", "XMSB"]
TAILS = [f"{tail}_{device}" for tail in ("XT0", "XT1", "XTD") for device in ("XM1", "XMP1", "XMP2")]
RESISTORS = ["XRLP", "XRLN", "XRSP", "XRSN", "XS_XR1", "XS_XR2", "XS_XR3", "XS_XR4"]
DEVICES = PAIRS + READOUT + TAILS + RESISTORS
GROUPS = {
    "pairs": PAIRS, "mb": ["XMBP", "XMBN"], "mc": ["XMCP", "XMCN"],
    "boosters": ["XMBOP", "XMBON", "XMBSP", "XMBSN"], "shifts": ["XMSSP", "XMSSN", "XRSP", "XRSN"],
    "servo": ["XMSA", "XMSB"], "tails": TAILS[:6], "dummy": TAILS[6:], "loads": ["XRLP", "XRLN"],
    "string": RESISTORS[4:],
}
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")

# the NMOS sinks that carry all of the readout regulation's current, and the two shift sinks among them
REGULATION = ["XMBSP", "XMBSN", "XMSSP", "XMSSN", "XMST", "XMSD"]
SHIFTS = ["XMSSP", "XMSSN"]
GATE_STEP = 1e-3
RESISTOR_STEP = 0.01
SLOPE_STEP = 0.5e-3
COPIES = 64


class SensitivityError(ValueError):
    pass


class NoGain(SensitivityError):
    """The output does not move with VIN at a crossing, so the crossing has no sensitivity to find."""


def subcircuits(text):
    """{name: (ports, body lines)} of every subcircuit in a netlist, names in lower case."""
    found, current = {}, None
    for line in joined(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
            found[current] = ([word for word in words[2:] if "=" not in word], [])
        elif head.startswith(".ends"):
            current = None
        elif current is not None:
            found[current][1].append(line.split("*")[0].rstrip() if not line.lstrip().startswith("*") else "")
    return found


def _model(words):
    bare = [word for word in words[1:] if "=" not in word]
    return bare[-1].lower(), bare[:-1]


def flatten(text, top="folder"):
    """The body of `top` with every instance of a subcircuit defined in `text` expanded, one line a device.

    A child's instance becomes PARENT_CHILD and its inner nets PARENT_NET.
    """
    cells = subcircuits(text)
    if top not in cells:
        raise SensitivityError(f"the netlist has no subcircuit {top}")

    def expand(cell, prefix, mapping, depth):
        if depth > 8:
            raise SensitivityError(f"{cell} nests too deeply")
        lines = []
        for line in cells[cell][1]:
            words = line.split()
            if not words:
                continue
            if words[0].lower().startswith("c") and len(words) == 4:
                nets = [mapping.get(net.lower(), f"{prefix}{net}" if prefix else net) for net in words[1:3]]
                lines.append(" ".join([f"{prefix}{words[0]}" if prefix else words[0], *nets, words[3]]))
                continue
            if not words[0].lower().startswith("x"):
                raise SensitivityError(f"{cell}: {words[0]} is neither a subcircuit instance nor a capacitor")
            model, nets = _model(words)
            mapped = [mapping.get(net.lower(), f"{prefix}{net}" if prefix else net) for net in nets]
            name = f"{prefix}{words[0]}" if prefix else words[0]
            if model in cells:
                ports = cells[model][0]
                if len(ports) != len(nets):
                    raise SensitivityError(f"{name} gives {len(nets)} nets to {model}, which has {len(ports)} ports")
                lines += expand(model, f"{name}_", {port.lower(): net for port, net in zip(ports, mapped)}, depth + 1)
            else:
                params = [word for word in words[1:] if "=" in word]
                lines.append(" ".join([name, *mapped, model, *params]))
        return lines

    return expand(top, "", {}, 0)


def instrument(lines, devices=DEVICES):
    """The flat lines with a source at the gate of each MOS device and at the first terminal of each resistor,
    and {device: (kind, nets, model, params)}.

    Device k's source steps only while the slot node SLOT sits at k + 2 (slot 1 steps VIN), so one dc sweep of
    SLOT from 0 steps every device in turn from the operating point before it.
    """
    found = {}
    out = []
    wanted = {device.upper(): device for device in devices}
    order = {device.upper(): index for index, device in enumerate(devices)}
    for line in lines:
        words = line.split()
        name = words[0].upper()
        if name not in wanted:
            out.append(line)
            continue
        model, nets = _model(words)
        params = [word for word in words[1:] if "=" in word]
        on = f"abs(v(slot) - {order[name] + 2}) < 0.5"
        if model in MOS:
            drain, gate, source, bulk = nets
            out += [" ".join([words[0], drain, f"{name}_G", source, bulk, model, *params]),
                    f"BS_{name} {name}_G {gate} V = {on} ? {GATE_STEP} : 0"]
            found[wanted[name]] = ("mos", nets, model, params)
        elif model == "rppd":
            first, second, body = nets
            out += [" ".join([words[0], f"{name}_A", second, body, model, *params]),
                    f"BS_{name} {name}_A {first} V = {on} ? {RESISTOR_STEP} * (v({first}) - v({second})) : 0"]
            found[wanted[name]] = ("res", nets, model, params)
        else:
            raise SensitivityError(f"{name} is {model}, neither MOS nor rppd")
    missing = sorted(set(devices) - set(found))
    if missing:
        raise SensitivityError(f"no device {', '.join(missing)} in the flat folder")
    return out, {device: found[device] for device in devices}


def _vector(device):
    return re.sub(r"\W", "_", device.lower())


def control(devices, crossings):
    """The control block of the sensitivity run: at each crossing its operating point, then one sweep of the
    slot node that steps VIN and every device in turn."""
    lines = [".control", "set noaskquit", "set wr_vecnames", "set wr_singlescale", "set appendwrite"]
    for index, crossing in enumerate(crossings, 1):
        currents = " ".join(f"@n.{sink.lower()}.nsg13_lv_nmos[ids]" for sink in REGULATION)
        lines += [f"alter VIN dc = {crossing:.9g}", "op", f"echo begin operating point {index}", "print all",
                  f"print {currents}", f"echo end operating point {index}", f"dc VSLOT 0 {len(devices) + 1} 1",
                  "wrdata steps.dat v(outp) v(outn)"]
    return lines + [".endc"]


def deck(title, header, bench_body, flat_lines, devices, crossings):
    """The sensitivity deck: the bench's sources with VIN stepped from the slot node, the flat folder at the
    top level, and the steps."""
    body = []
    for line in bench_body:
        if line.split()[:1] == ["VIN"]:
            body += ["VIN VINS 0 0", f"BSLOPE VIN VINS V = abs(v(slot) - 1) < 0.5 ? {SLOPE_STEP} : 0"]
        else:
            body.append(line)
    if "VIN VINS 0 0" not in body:
        raise SensitivityError("the bench drives no VIN")
    return "\n".join([title, header, *body, "VSLOT slot 0 0", "* flat folder", *flat_lines,
                      *control(devices, crossings), ".end"]) + "\n"


def _printed(output, name):
    matches = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", output, re.M | re.I)
    if not matches:
        raise SensitivityError(f"ngspice printed no {name}")
    try:
        value = float(matches[-1])
    except ValueError:
        raise SensitivityError(f"ngspice printed {name} = {matches[-1]}") from None
    if not math.isfinite(value):
        raise SensitivityError(f"ngspice printed {name} = {matches[-1]}")
    return value


def operating_point(output, crossing):
    """{net: volts} that 'print all' gave at a crossing."""
    match = re.search(rf"^begin operating point {crossing}\s*$(.*?)^end operating point {crossing}\s*$", output, re.M | re.S)
    if not match:
        raise SensitivityError(f"no operating point at crossing {crossing} in the output")
    nets = {}
    for line in match.group(1).splitlines():
        found = re.match(r"^\s*(\S+)\s*=\s*(\S+)\s*$", line)
        if found and "#" not in found.group(1):
            nets[found.group(1).lower()] = float(found.group(2))
    if not nets:
        raise SensitivityError(f"the operating point at crossing {crossing} lists no net")
    return nets


def shifts(blocks, output, devices):
    """({device: [crossing shift in mV for one step, at each crossing]}, [the operating point at each crossing]),
    from the two sweeps of the slot node and the printed operating points."""
    if len(blocks) != 2:
        raise SensitivityError(f"{len(blocks)} sweeps of the slot node, expected 2")
    points = [operating_point(output, crossing) for crossing in (1, 2)]
    found = {device: [] for device in devices}
    for names, rows in blocks:
        if len(rows) != len(devices) + 2:
            raise SensitivityError(f"a sweep of the slot node has {len(rows)} points, expected {len(devices) + 2}")
        try:
            positive, negative = names.index("v(outp)"), names.index("v(outn)")
        except ValueError:
            raise SensitivityError("the sweep lacks v(outp) or v(outn)") from None
        difference = [row[positive] - row[negative] for row in rows]
        base = difference[0]
        gain = (difference[1] - base) / SLOPE_STEP
        if gain == 0:
            raise NoGain("no gain at a crossing")
        for index, device in enumerate(devices):
            found[device].append(-(difference[index + 2] - base) / gain * 1e3)
    return found, points


def regulation(points):
    """(current of the whole readout regulation in uA, the larger over the crossings; the least shift current in
    uA) from the sinks' currents printed at each crossing."""
    totals, shifts = [], []
    for point in points:
        currents = {}
        for sink in REGULATION:
            key = f"@n.{sink.lower()}.nsg13_lv_nmos[ids]"
            if key not in point:
                raise SensitivityError(f"no current of {sink} at a crossing")
            currents[sink] = point[key] * 1e6
        totals.append(sum(currents.values()))
        shifts += [currents[sink] for sink in SHIFTS]
    return max(totals), min(shifts)


def _voltage(point, net):
    if net.lower() in ("0", "gnd"):
        return 0.0
    if net.lower() not in point:
        raise SensitivityError(f"the operating point has no net {net}")
    return point[net.lower()]


def copies_deck(title, header, devices, points, copies=COPIES):
    """A deck of `copies` copies of each device at its terminal voltages at each crossing, each copy with its
    own ammeter; the gates of the MOS copies are raised 1 mV for a second operating point."""
    lines = [title, header]
    gates = []
    for index, (device, (kind, nets, model, params)) in enumerate(devices.items()):
        for crossing, point in enumerate(points, 1):
            tag = f"{index}_{crossing}"
            volts = [_voltage(point, net) for net in nets]
            nodes = [f"n{tag}_{terminal}" for terminal in range(len(nets))]
            lines += [f"VT{tag}_{terminal} {node} 0 {value:.9g}" for terminal, (node, value) in enumerate(zip(nodes, volts))]
            if kind == "mos":
                gates.append((f"VT{tag}_1", volts[1]))
            for copy in range(copies):
                lines += [f"VA{tag}_{copy} {nodes[0]} {nodes[0]}_{copy} 0",
                          " ".join([f"X{tag}_{copy}", f"{nodes[0]}_{copy}", *nodes[1:], model, *params])]
    lines += [".control", "set noaskquit", "op", "echo begin currents 1", "print all", "echo end currents 1"]
    lines += [f"alter {source} dc = {volts + GATE_STEP:.9g}" for source, volts in gates]
    lines += ["op", "echo begin currents 2", "print all", "echo end currents 2", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _currents(output, run):
    match = re.search(rf"^begin currents {run}\s*$(.*?)^end currents {run}\s*$", output, re.M | re.S)
    if not match:
        raise SensitivityError(f"no currents of run {run} in the output")
    return {name.lower(): float(value) for name, value in
            re.findall(r"^\s*(va\S+)#branch\s*=\s*(\S+)\s*$", match.group(1), re.M | re.I)}


def _sigma(values):
    if len(values) < 3:
        raise SensitivityError(f"{len(values)} copies; at least 3 are needed")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1)), mean


def device_sigmas(output, devices, copies=COPIES):
    """{device: [sigma at each crossing]}: mV of gate voltage for MOS, % of resistance for rppd."""
    first, second = _currents(output, 1), _currents(output, 2)
    found = {}
    for index, (device, (kind, *_)) in enumerate(devices.items()):
        found[device] = []
        for crossing in (1, 2):
            names = [f"va{index}_{crossing}_{copy}" for copy in range(copies)]
            missing = [name for name in names if name not in first or name not in second]
            if missing:
                raise SensitivityError(f"no current for {len(missing)} copies of {device}")
            if kind == "res":
                sigma, mean = _sigma([first[name] for name in names])
                if mean == 0:
                    raise SensitivityError(f"{device} carries no current at crossing {crossing}")
                found[device].append(100 * sigma / abs(mean))
            else:
                # the spread of current over the mean transconductance, as gm itself moves with the offset
                spread, _ = _sigma([first[name] for name in names])
                gm = sum(second[name] - first[name] for name in names) / len(names) / GATE_STEP
                found[device].append(spread / abs(gm) * 1e3 if gm else 0.0)
    return found


def crossing_sigmas(shift, sigma):
    """Sigma of each crossing in mV, the root sum of squares over the devices, and each device's share."""
    terms = {device: [shift[device][k] * sigma[device][k] for k in (0, 1)] for device in shift}
    total = [math.sqrt(sum(term[k] ** 2 for term in terms.values())) for k in (0, 1)]
    return total, terms


def group_sigmas(terms, groups=GROUPS):
    """The sigma of each crossing that each group of devices gives alone, in mV."""
    return {group: [math.sqrt(sum(terms[device][k] ** 2 for device in members if device in terms)) for k in (0, 1)]
            for group, members in groups.items()}
