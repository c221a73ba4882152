"""Device sizes from a hand-written SPICE schematic, read with klayout.db's SPICE reader.

The reader keeps the parameters of an undefined subcircuit, such as a kit device, in the
name that it gives that subcircuit, for example SG13_LV_NMOS(L=0.5U,M=1,NG=6,W=60U).
"""

import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class SchematicError(ValueError):
    pass


@dataclass
class Instance:
    name: str
    model: str
    nets: list
    params: dict = field(default_factory=dict)


@dataclass
class Schematic:
    name: str
    path: Path
    pins: list
    instances: list

    def instance(self, name):
        for instance in self.instances:
            if instance.name == name.upper():
                return instance
        raise SchematicError(f"{self.path}: {self.name} has no instance {name}")

    def models(self, model):
        return [i for i in self.instances if i.model == model.lower()]


def number(text):
    """A SPICE number such as 0.5u, 60U or 1.2meg, in base units."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise SchematicError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def _device_name(name):
    match = re.fullmatch(r"([A-Za-z0-9_]+)\((.*)\)", name)
    if not match:
        return name.lower(), {}
    params = {}
    for item in match.group(2).split(","):
        key, _, value = item.partition("=")
        if not _:
            raise SchematicError(f"unreadable parameter {item!r} of {name}")
        try:
            params[key.strip().lower()] = number(value)
        except SchematicError as error:
            raise SchematicError(f"{key.strip().lower()} of {name}: {error}") from None
    return match.group(1).lower(), params


def read(path, cell):
    path = Path(path)
    if not path.is_file():
        raise SchematicError(f"schematic {path} does not exist")
    netlist = db.Netlist()
    try:
        netlist.read(str(path), db.NetlistSpiceReader())
    except RuntimeError as error:
        raise SchematicError(f"{path}: {error}") from None
    circuit = netlist.circuit_by_name(cell.upper())
    if circuit is None:
        raise SchematicError(f"{path} has no subcircuit {cell}")
    pins = [circuit.net_for_pin(pin.id()).name for pin in circuit.each_pin()]
    instances = []
    for sub in circuit.each_subcircuit():
        ref = sub.circuit_ref()
        try:
            model, params = _device_name(ref.name)
        except SchematicError as error:
            raise SchematicError(f"{path}: {sub.name}: {error}") from None
        nets = [sub.net_for_pin(index).name for index in range(ref.pin_count())]
        instances.append(Instance(sub.name, model, nets, params))
    for device in circuit.each_device():
        params = {p.name.lower(): device.parameter(p.id()) for p in device.device_class().parameter_definitions()}
        nets = [device.net_for_terminal(t.id()).name for t in device.device_class().terminal_definitions()]
        instances.append(Instance(device.name, device.device_class().name.lower(), nets, params))
    return Schematic(cell, path, pins, instances)
