# Transistor placement

import dataclasses
import functools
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

# A split column's pads sit on the Metal1 of two nets, so a stub of either net in the
# diffusion column beside it must keep M1.b to the other net's wire end there.
SPLIT_SPACING = Spacing("M1.b", ("diffusion", "split"), 1, 2 * (rule("V1.a") / 2 + rule("V1.c1")) + rule("M1.b"))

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
    """(net, first slot, last slot) of every run of whole gates joined by one poly comb."""
    runs = []
    for slot, (kind, net, other) in enumerate(columns):
        if kind != "gate" or net != other:
            continue
        if runs and runs[-1][0] == net and runs[-1][2] == slot - 2 and columns[slot - 1][0] == "diffusion":
            runs[-1] = (net, runs[-1][1], slot)
        else:
            runs.append((net, slot, slot))
    return runs


def splits(columns):
    """(slot, NMOS gate net, PMOS gate net) of every split gate column."""
    return [(slot, nmos, pmos) for slot, (kind, nmos, pmos) in enumerate(columns) if kind == "gate" and nmos != pmos]


def pieces(columns):
    """Pieces of every routed net: NMOS and PMOS diffusion columns, poly combs and the
    NMOS and PMOS halves of split gate columns."""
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
    for slot, nmos, pmos in splits(columns):
        found.setdefault(nmos, []).append(("gate_n", slot, slot))
        found.setdefault(pmos, []).append(("gate_p", slot, slot))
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


def least_span(found):
    """Fewest slots, as (first, last), that hold every diffusion piece of a net and one
    gate of each of its combs, or None where a lone comb may take any one of its gates."""
    points = [piece[1] for piece in found if not piece[0].startswith("gate")]
    ranges = [(piece[1], piece[2]) for piece in found if piece[0].startswith("gate")]
    if points:
        first, last = min(points), max(points)
    elif len(ranges) > 1:
        first, last = min(end for _, end in ranges), max(start for start, _ in ranges)
        first = min(first, last)
    else:
        return None
    for start, end in ranges:
        first, last = min(first, end), max(last, start)
    return first, last


def track_bound(columns, ports):
    """Least channel tracks of a candidate: the routed nets that must cover a slot, and at
    a lone comb one more than the fewest nets across its gates."""
    return _track_bound(tuple(columns), frozenset(ports))


# The router asks once to drop candidates and again in every model that holds them
@functools.lru_cache(maxsize=None)
def _track_bound(columns, ports):
    spans, free = [], []
    for net, found in pieces(columns).items():
        if len(found) < 2 and net not in ports:
            continue
        span = least_span(found)
        if span is None:
            free.append((found[0][1], found[0][2]))
        else:
            spans.append(span)
    crossing = [sum(first <= slot <= last for first, last in spans) for slot in range(len(columns))]
    return max([max(crossing or [0])] + [1 + min(crossing[start:end + 1]) for start, end in free])


def pairs(schematic):
    """Gate columns of a one-stage schematic, and their common finger count.

    An input that drives one NMOS and one PMOS takes a whole column. The transistors
    left, each alone on its gate, are paired into split columns in schematic order."""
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
        raise PlacementError(f"{cell}: a multi-stage cell is placed stage by stage (place.stages)")

    # whole columns, then split columns
    found, alone = [], {"n": [], "p": []}
    for gate, group in by_gate.items():
        polarities = sorted(device.polarity for device in group)
        if polarities == ["n", "p"]:
            nmos, pmos = sorted(group, key=lambda device: device.polarity)
            found.append(Pair(gate, nmos, pmos))
        elif len(group) == 1:
            alone[group[0].polarity].append(group[0])
        else:
            raise PlacementError(f"{cell}: input {gate} drives {len(group)} transistors ({' '.join(polarities)}), "
                                 "not one NMOS and one PMOS")
    if len(alone["n"]) != len(alone["p"]):
        names = " ".join(device.name for device in alone["n"] + alone["p"])
        raise PlacementError(f"{cell}: {len(alone['n'])} NMOS and {len(alone['p'])} PMOS each have a gate of "
                             f"their own ({names}), so they do not pair into split columns")
    for nmos, pmos in zip(alone["n"], alone["p"]):
        found.append(Pair(f"{nmos.gate}/{pmos.gate}", nmos, pmos))

    fingers = {device.fingers for device in devices}
    if len(fingers) != 1:
        raise PlacementError(f"{cell}: the transistors of one stage have different finger counts {sorted(fingers)}")
    for pair in found:
        for device in (pair.nmos, pair.pmos):
            other = RAILS["p" if device.polarity == "n" else "n"]
            if other in (device.drain, device.source):
                raise PlacementError(f"{cell}: transistor {device.name} reaches the {other} rail across the well")
    return sorted(found, key=lambda pair: pair.gate), fingers.pop()


def stages(schematic):
    """One schematic for each stage, in the order of the topology, whose ports are the
    stage's inputs and output."""
    devices = getattr(schematic, "transistors", None)
    if not devices:
        raise PlacementError(f"{getattr(schematic, 'cell', '?')}: the network has no transistors to place")
    numbers = sorted({device.stage for device in devices})
    if len(numbers) == 1:
        return [schematic]
    found = []
    for number in numbers:
        members = tuple(device for device in devices if device.stage == number)
        drains = {net for device in members for net in (device.drain, device.source)} - set(RAILS.values())
        gates = {device.gate for device in members}
        outputs = sorted(net for net in drains
                         if net in schematic.ports or any(other.gate == net for other in devices if other.stage != number))
        inputs = sorted(gates)
        ports = tuple(outputs + inputs + ["VDD", "VSS"])
        directions = {port: "O" for port in outputs} | {port: "I" for port in inputs} | {"VDD": "B", "VSS": "B"}
        name = f"{schematic.cell} stage {number + 1} of {len(numbers)} ({', '.join(outputs)} from {', '.join(inputs)})"
        found.append(dataclasses.replace(schematic, cell=name, ports=ports, directions=directions, transistors=members))
    return found


def least_extent(schematic):
    """Right edge of the narrowest row that can hold every gate finger of a cell: one gate
    column a finger between diffusion columns, with no break and no split spacing."""
    gates = 0
    for part in stages(schematic):
        found, fingers = pairs(part)
        gates += len(found) * fingers
    xs = positions(["diffusion"] + ["gate", "diffusion"] * gates)
    return snap(xs[-1] + EDGE)


def _side_by_side(parts):
    """Every join of column lists in order: at each junction a shared diffusion column where
    the two ends are equal, and a diffusion break in any case, as (columns, added breaks)."""
    found = [(list(parts[0]), 0)]
    for part in parts[1:]:
        joined = []
        for columns, breaks in found:
            if columns[-1] == part[0] and columns[-1][0] == "diffusion":
                joined.append((columns + list(part[1:]), breaks))
            joined.append((columns + [("gap", None, None)] + list(part), breaks + 1))
        found = joined
    return found


def _grouped(found):
    groups, seen = {}, set()
    for candidate in found:
        if candidate.columns not in seen:
            seen.add(candidate.columns)
            groups.setdefault(candidate.breaks, []).append(candidate)
    return [groups[breaks] for breaks in sorted(groups)]


def joins(parts):
    """Stage placements side by side in topology order, each as placed or turned, grouped by
    breaks. A turned stage is its mirror image, which is a legal placement of the same stage."""
    found = []
    for turns in itertools.product((1, -1), repeat=len(parts)):
        columns = [part.columns()[::turn] for part, turn in zip(parts, turns)]
        for joined, added in _side_by_side(columns):
            found.append(Candidate("stages", tuple(part.cell for part in parts), turns, tuple(joined),
                                   sum(part.breaks for part in parts) + added))
    return _grouped(found)


def _ends(device, flip):
    return (device.source, device.drain) if flip == 0 else (device.drain, device.source)


def _columns(fingers):
    """Columns of a row of single fingers (gate, nmos ends, pmos ends), with a break where they differ.
    The gate is one net, or the NMOS and PMOS nets of a split column."""
    columns, breaks = [], 0
    for gate, (n_left, n_right), (p_left, p_right) in fingers:
        nmos_gate, pmos_gate = (gate, gate) if isinstance(gate, str) else gate
        if columns and columns[-1][1:] != (n_left, p_left):
            columns.append(("gap", None, None))
            breaks += 1
        if not columns or columns[-1][0] != "diffusion":
            columns.append(("diffusion", n_left, p_left))
        columns.append(("gate", nmos_gate, pmos_gate))
        columns.append(("diffusion", n_right, p_right))
    return tuple(columns), breaks


def candidates(schematic):
    """Every finger pattern, order and flip of a one-stage cell, grouped by their diffusion breaks."""
    found, count = pairs(schematic)
    seen, result = set(), []
    for pattern in PATTERNS:
        for order in itertools.permutations(found):
            for flips in itertools.product((0, 1), repeat=2 * len(order)):
                ends = [((pair.nmos.gate, pair.pmos.gate), _ends(pair.nmos, flips[2 * n]),
                         _ends(pair.pmos, flips[2 * n + 1])) for n, pair in enumerate(order)]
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


def kinds(columns):
    """Kind of every column, with split gate columns apart from whole ones."""
    return ["split" if kind == "gate" and nmos != pmos else kind for kind, nmos, pmos in columns]


def every_candidate(schematic):
    """Candidates of a whole cell grouped by breaks: a one-stage cell's own, and for a
    multi-stage cell every side-by-side join of its stages' candidates in topology order,
    for an exhaustive search to set against the stage-by-stage solve."""
    parts = stages(schematic)
    if len(parts) == 1:
        return candidates(schematic)
    found = []
    for chosen in itertools.product(*[[c for group in candidates(part) for c in group] for part in parts]):
        for joined, added in _side_by_side([candidate.columns for candidate in chosen]):
            found.append(Candidate("stages", tuple(c.order for c in chosen), tuple(c.flips for c in chosen),
                                   tuple(joined), sum(c.breaks for c in chosen) + added))
    return _grouped(found)


def positions(kinds, spacings=SPACINGS):
    """Column centres along the cell from the named spacings: the smallest x each spacing allows.
    A split column keeps every spacing of a gate column and SPLIT_SPACING besides."""
    xs = []
    whole = ["gate" if kind == "split" else kind for kind in kinds]
    for slot, kind in enumerate(kinds):
        x = EDGE if slot == 0 else xs[-1]
        for spacing in tuple(spacings) + (SPLIT_SPACING,):
            before = slot - spacing.apart
            if before < 0:
                continue
            named = kinds if spacing is SPLIT_SPACING else whole
            if {named[before], named[slot]} != set(spacing.kinds):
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
