# Transistor placement

import itertools
from dataclasses import dataclass, field

from .rules import GATE_LENGTH, NMOS_MODEL, PMOS_MODEL, rule, snap
from .template import CONTACT, EDGE_KEEP, PAD, STRAP_WIDTH

RAILS = {"n": "VSS", "p": "VDD"}
PATTERNS = ("comb", "legs")


class PlacementError(ValueError):
    pass


@dataclass(frozen=True)
class Spacing:
    """A named centre-to-centre spacing between two column kinds, one or two slots apart."""
    name: str
    kinds: tuple
    apart: int
    value: float


# Column spacings of the placement model, each under the rule it keeps.  The drawer
# puts every column where these leave it, so dropping one moves the drawn shapes.
SPACINGS = (
    Spacing("Cnt.f", ("diffusion", "gate"), 1, GATE_LENGTH / 2 + rule("Cnt.f") + CONTACT / 2),
    Spacing("Act.b", ("diffusion", "gap"), 1, (CONTACT + 2 * rule("Cnt.c") + rule("Act.b")) / 2),
    Spacing("Cnt.b", ("diffusion", "diffusion"), 2, CONTACT + rule("Cnt.b")),
    Spacing("M1.b", ("diffusion", "diffusion"), 2, STRAP_WIDTH + rule("M1.b")),
    Spacing("Gat.b", ("gate", "gate"), 2, GATE_LENGTH / 2 + rule("Gat.b") + PAD / 2),
    Spacing("overlap", ("diffusion", "gate"), 1, GATE_LENGTH / 2 + CONTACT / 2),
    Spacing("overlap", ("diffusion", "gap"), 1, CONTACT / 2),
)

# First contact column from the left edge
EDGE = EDGE_KEEP["Activ"] + rule("Cnt.c") + CONTACT / 2

# Wider diffusion pitches tried, step by step, when no placement routes at the tightest
SPREAD_STEP = 0.04
SPREAD_STEPS = 8


@dataclass
class Slot:
    """One column of the cell: a diffusion column, a gate column or the gap of a diffusion break."""
    kind: str
    nmos: str = None
    pmos: str = None
    x: float = 0.0


@dataclass(frozen=True)
class Pair:
    """The NMOS and PMOS that one input drives, placed in the same gate columns."""
    gate: str
    nmos: object
    pmos: object


@dataclass
class Candidate:
    """One finger pattern, transistor order and set of flips, laid out as columns."""
    pattern: str
    order: tuple
    flips: tuple
    columns: tuple
    breaks: int

    def pieces(self):
        return pieces(self.columns)


def combs(columns):
    """(net, first slot, last slot) of every run of gates joined by one poly comb."""
    runs = []
    for slot, (kind, net, _) in enumerate(columns):
        if kind != "gate":
            continue
        if runs and runs[-1][0] == net and runs[-1][2] == slot - 2 and columns[slot - 1][0] == "diffusion":
            runs[-1] = (net, runs[-1][1], slot)
        else:
            runs.append((net, slot, slot))
    return runs


def pieces(columns):
    """Pieces of every routed net: NMOS and PMOS diffusion columns and poly combs."""
    found = {}
    for slot, (kind, nmos, pmos) in enumerate(columns):
        if kind != "diffusion":
            continue
        if nmos != RAILS["n"]:
            found.setdefault(nmos, []).append(("n", slot))
        if pmos != RAILS["p"]:
            found.setdefault(pmos, []).append(("p", slot))
    for net, first, last in combs(columns):
        found.setdefault(net, []).append(("gate", first, last))
    return found


@dataclass
class Placement:
    cell: str
    slots: list = field(default_factory=list)
    breaks: int = 0
    pattern: str = ""
    order: tuple = ()

    def diffusion(self):
        return [slot for slot in self.slots if slot.kind == "diffusion"]

    def gates(self):
        return [slot for slot in self.slots if slot.kind == "gate"]

    def extent(self):
        """Right edge of the drawn content, with its edge spacing."""
        return snap(self.slots[-1].x + EDGE)

    def columns(self):
        return tuple((slot.kind, slot.nmos, slot.pmos) for slot in self.slots)

    def hulls(self):
        """First and last slot of every net of two or more pieces."""
        spans = {}
        for net, found in pieces(self.columns()).items():
            slots = [slot for piece in found for slot in piece[1:]]
            if len(found) > 1:
                spans[net] = (min(slots), max(slots))
        return spans

    def crossings(self):
        """Nets that cross each cut between neighbouring slots."""
        hulls = self.hulls()
        return [sum(first <= cut < last for first, last in hulls.values()) for cut in range(len(self.slots) - 1)]

    def beside_pads(self, pads):
        """Tracks needed at each pad's slot: its own and one for each other net passing there."""
        hulls = self.hulls()
        return [1 + sum(first <= slot <= last for other, (first, last) in hulls.items() if other != net)
                for net, slot in pads]


def pairs(schematic):
    """Input pairs of a one-stage schematic, and their common finger count."""
    cell = getattr(schematic, "cell", "?")
    devices = getattr(schematic, "transistors", None)
    if not devices:
        raise PlacementError(f"{cell}: the network has no transistors to place")
    by_gate = {}
    for device in devices:
        names = (device.drain, device.gate, device.source)
        if not all(isinstance(name, str) and name for name in names):
            raise PlacementError(f"{cell}: transistor {device.name} has a missing terminal net")
        if device.model not in (NMOS_MODEL, PMOS_MODEL):
            raise PlacementError(f"{cell}: transistor {device.name} has model {device.model!r}")
        if not isinstance(device.fingers, int) or device.fingers < 1:
            raise PlacementError(f"{cell}: transistor {device.name} has {device.fingers!r} fingers")
        if device.drain == device.source:
            raise PlacementError(f"{cell}: transistor {device.name} has its drain and source on {device.drain}")
        by_gate.setdefault(device.gate, []).append(device)
    if len({device.stage for device in devices}) != 1:
        raise PlacementError(f"{cell}: multi-stage cells are placed stage by stage, which this release does not do")
    found = []
    for gate, group in by_gate.items():
        polarities = sorted(device.polarity for device in group)
        if polarities != ["n", "p"]:
            raise PlacementError(f"{cell}: input {gate} drives {len(group)} transistors ({' '.join(polarities)}), "
                                 "not one NMOS and one PMOS, and split columns are not placed by this release")
        nmos, pmos = sorted(group, key=lambda device: device.polarity)
        found.append(Pair(gate, nmos, pmos))
    fingers = {device.fingers for device in devices}
    if len(fingers) != 1:
        raise PlacementError(f"{cell}: the transistors of one stage have different finger counts {sorted(fingers)}")
    for pair in found:
        for device in (pair.nmos, pair.pmos):
            other = RAILS["p" if device.polarity == "n" else "n"]
            if other in (device.drain, device.source):
                raise PlacementError(f"{cell}: transistor {device.name} reaches the {other} rail across the well")
    return sorted(found, key=lambda pair: pair.gate), fingers.pop()


def _ends(device, flip):
    return (device.source, device.drain) if flip == 0 else (device.drain, device.source)


def _columns(fingers):
    """Columns of a row of single fingers (gate, nmos ends, pmos ends), with a break where they differ."""
    columns, breaks = [], 0
    for gate, (n_left, n_right), (p_left, p_right) in fingers:
        if columns and columns[-1][1:] != (n_left, p_left):
            columns.append(("gap", None, None))
            breaks += 1
        if not columns or columns[-1][0] != "diffusion":
            columns.append(("diffusion", n_left, p_left))
        columns.append(("gate", gate, gate))
        columns.append(("diffusion", n_right, p_right))
    return tuple(columns), breaks


def candidates(schematic):
    """Every finger pattern, order and flip of a one-stage cell, grouped by their diffusion breaks."""
    found, count = pairs(schematic)
    seen, result = set(), []
    for pattern in PATTERNS:
        for order in itertools.permutations(found):
            for flips in itertools.product((0, 1), repeat=2 * len(order)):
                ends = [(pair.gate, _ends(pair.nmos, flips[2 * n]), _ends(pair.pmos, flips[2 * n + 1]))
                        for n, pair in enumerate(order)]
                fingers = []
                if pattern == "comb":
                    for gate, n_ends, p_ends in ends:
                        for finger in range(count):
                            turn = -1 if finger % 2 else 1
                            fingers.append((gate, n_ends[::turn], p_ends[::turn]))
                else:
                    mirrored = [(gate, n_ends[::-1], p_ends[::-1]) for gate, n_ends, p_ends in reversed(ends)]
                    for leg in range(count):
                        fingers.extend(mirrored if leg % 2 else ends)
                columns, breaks = _columns(fingers)
                if columns in seen:
                    continue
                seen.add(columns)
                result.append(Candidate(pattern, tuple(pair.gate for pair in order), flips, columns, breaks))
    groups = {}
    for candidate in result:
        groups.setdefault(candidate.breaks, []).append(candidate)
    return [groups[breaks] for breaks in sorted(groups)]


def positions(kinds, spacings=SPACINGS):
    """Column centres along the cell from the named spacings: the smallest x each spacing allows."""
    xs = []
    for slot, kind in enumerate(kinds):
        x = EDGE if slot == 0 else xs[-1]
        for spacing in spacings:
            before = slot - spacing.apart
            if before < 0 or {kinds[before], kind} != set(spacing.kinds):
                continue
            x = max(x, xs[before] + spacing.value)
        xs.append(snap(x))
    return xs


def spread(spacings, steps):
    """The spacings with diffusion columns two apart kept steps of SPREAD_STEP further than they allow."""
    if not steps:
        return tuple(spacings)
    pitch = positions(["diffusion", "gate", "diffusion"], spacings)
    return tuple(spacings) + (Spacing("spread", ("diffusion", "diffusion"), 2,
                                      snap(pitch[2] - pitch[0] + steps * SPREAD_STEP)),)


def placement_of(cell, candidate, xs):
    slots = [Slot(kind, nmos, pmos, x) for (kind, nmos, pmos), x in zip(candidate.columns, xs)]
    return Placement(cell, slots, candidate.breaks, candidate.pattern, candidate.order)
