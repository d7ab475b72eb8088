# Schematic writer

import math
from dataclasses import dataclass

from .function import Device, Parallel, Series
from .rules import GATE_LENGTH, NMOS_MODEL, PMOS_MODEL, snap
from .template import finger_count, pmos_finger_width


class SchematicError(ValueError):
    pass


@dataclass(frozen=True)
class Transistor:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    width: float
    fingers: int
    stage: int

    @property
    def polarity(self):
        return "n" if self.model == NMOS_MODEL else "p"

    def line(self):
        return (f"{self.name} {self.drain} {self.gate} {self.source} {self.body} {self.model} "
                f"w={self.width:.3f}u l={GATE_LENGTH * 1000:.2f}n ng={self.fingers}")


@dataclass(frozen=True)
class Schematic:
    cell: str
    ports: tuple
    directions: dict
    transistors: tuple

    def internal_nets(self):
        terminals = {net for device in self.transistors for net in (device.drain, device.source, device.gate)}
        return sorted(terminals - set(self.ports))

    def text(self):
        info = " ".join(f"{port}:{self.directions[port]}" for port in self.ports)
        lines = [
            f"* {self.cell}: written by amplegate.schematic from the function string, drive and finger width",
            f".SUBCKT {self.cell} {' '.join(self.ports)}",
            f"*.PININFO {info}",
        ]
        lines += [device.line() for device in self.transistors]
        lines += [".ENDS", ""]
        return "\n".join(lines)


class _Wiring:
    def __init__(self, prefix):
        self.prefix = prefix
        self.count = 0

    def node(self):
        self.count += 1
        return f"{self.prefix}{self.count}"

    def wire(self, network, top, bottom, found):
        """Append (gate, drain side, source side) for each device between top and bottom."""
        if isinstance(network, Device):
            found.append((network.gate, top, bottom))
        elif isinstance(network, Series):
            nodes = [top] + [self.node() for _ in network.parts[1:]] + [bottom]
            for part, upper, lower in zip(network.parts, nodes, nodes[1:]):
                self.wire(part, upper, lower, found)
        elif isinstance(network, Parallel):
            for part in network.parts:
                self.wire(part, top, bottom, found)
        else:
            raise SchematicError(f"network element {network!r} is neither a device, a series nor a parallel group")


def ports_of(function):
    ports = list(function.outputs) + list(function.inputs) + ["VDD", "VSS"]
    directions = {port: "O" for port in function.outputs}
    directions.update({port: "I" for port in function.inputs})
    directions.update(VDD="B", VSS="B")
    return tuple(ports), directions


def build(cell, function, drive, wf):
    """Schematic of one cell, from the function, the drive and Wf alone."""
    wp = pmos_finger_width(wf)
    ports, directions = ports_of(function)
    transistors = []
    down_nodes, up_nodes = _Wiring("n"), _Wiring("p")

    if function.kind == "TIE":
        fingers = finger_count(drive, wf)
        transistors = [
            Transistor("MN0", "LO", "HI", "VSS", "VSS", NMOS_MODEL, snap(fingers * wf), fingers, 0),
            Transistor("MP0", "HI", "LO", "VDD", "VDD", PMOS_MODEL, snap(fingers * wp), fingers, 0),
        ]
    elif not function.stages:
        raise SchematicError(f"{cell}: the {function.kind} topology has no schematic in this release")

    for index, stage in enumerate(function.stages):
        fingers = finger_count(max(1, math.ceil(round(drive * stage.drive_scale, 6))), wf)
        found = []
        down_nodes.wire(stage.pull_down, stage.output, "VSS", found)
        for gate, drain, source in found:
            name = f"MN{sum(device.polarity == 'n' for device in transistors)}"
            transistors.append(Transistor(name, drain, gate, source, "VSS", NMOS_MODEL, snap(fingers * wf), fingers, index))
        found = []
        up_nodes.wire(stage.pull_up, stage.output, "VDD", found)
        for gate, drain, source in found:
            name = f"MP{sum(device.polarity == 'p' for device in transistors)}"
            transistors.append(Transistor(name, drain, gate, source, "VDD", PMOS_MODEL, snap(fingers * wp), fingers, index))

    return Schematic(cell, ports, directions, tuple(transistors))


def empty(cell):
    """Schematic of a cell with no devices, such as TAP."""
    return Schematic(cell, ("VDD", "VSS"), {"VDD": "B", "VSS": "B"}, ())
