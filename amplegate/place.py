# Transistor placement

from dataclasses import dataclass, field

from .rules import rule, snap
from .template import EDGE_KEEP, GATE_PITCH_CONTACT, CONTACT


class PlacementError(ValueError):
    pass


@dataclass
class Slot:
    """One column of the cell: a diffusion column or a gate column, with its NMOS and PMOS nets."""
    kind: str
    nmos: str = None
    pmos: str = None
    x: float = 0.0


@dataclass
class Placement:
    cell: str
    slots: list = field(default_factory=list)
    breaks: int = 0

    def diffusion(self):
        return [slot for slot in self.slots if slot.kind == "diffusion"]

    def gates(self):
        return [slot for slot in self.slots if slot.kind == "gate"]

    def extent(self):
        """Right edge of the drawn content, with its edge spacing."""
        last = self.slots[-1]
        return snap(last.x + CONTACT / 2 + rule("Cnt.c") + EDGE_KEEP["Activ"])


def first_contact_x():
    return snap(EDGE_KEEP["Activ"] + rule("Cnt.c") + CONTACT / 2)


def single_pair(schematic):
    """Fingers of one NMOS and one PMOS sharing gates, sources at both ends where the count allows."""
    if len(schematic.transistors) != 2:
        raise PlacementError(f"{schematic.cell}: the direct placement takes exactly one transistor pair, "
                             f"not {len(schematic.transistors)} transistors")
    nmos, pmos = sorted(schematic.transistors, key=lambda device: device.polarity)
    if nmos.gate != pmos.gate or nmos.fingers != pmos.fingers or nmos.drain != pmos.drain:
        raise PlacementError(f"{schematic.cell}: the pair does not share its gate, drain and finger count")

    placement = Placement(schematic.cell)
    x = first_contact_x()
    for finger in range(nmos.fingers + 1):
        at_source = finger % 2 == 0
        placement.slots.append(Slot("diffusion",
                                    nmos.source if at_source else nmos.drain,
                                    pmos.source if at_source else pmos.drain, snap(x)))
        if finger < nmos.fingers:
            x += GATE_PITCH_CONTACT / 2
            placement.slots.append(Slot("gate", nmos.gate, pmos.gate, snap(x)))
            x += GATE_PITCH_CONTACT / 2
    return placement
