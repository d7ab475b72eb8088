# Cell routing

import math
from dataclasses import dataclass, field

from ortools.sat.python import cp_model

from . import place
from .rules import GATE_LENGTH, rule, snap, snap_up
from .template import (CLEARANCES, CONTACT, METAL1_PITCH, PAD, SITE_WIDTH, STRAP_WIDTH, TRACK_WIDTH, VIA_LANDING,
                       VIA_STRAP_WIDTH, WF_MAX, WF_MIN, Template, clearance, clearance_name, wf_text)

# Solver settings: one worker, a fixed seed and a conflict count, never seconds
SEED = 1
CONFLICTS = 2_000_000

VIA = rule("V1.a")
METAL2_WIDTH = VIA + 2 * rule("M2.c")

# Via1 landing on a horizontal Metal1 wire: Metal1 reach either side of the Metal2 track
VIA_REACH = VIA_LANDING / 2

# Wire ends reach past the last column far enough to enclose a Via1 there
WIRE_END = VIA_REACH

# Pads of a split column lie two Metal1 pitches apart or more (Gat.b)
SPLIT_APART = 2 * METAL1_PITCH

# Metal2 of an access point: the Via1 and Via2 landing with its end cap
ACCESS_HALF_X = METAL2_WIDTH / 2
ACCESS_HALF_Y = VIA / 2 + rule("M2.c1")

# Horizontal Metal2 on a trunk row: its end past a via, the least run between its end
# slots that holds M2.d, and the least Via1 pitch (V1.b)
HORIZONTAL_END = VIA / 2 + rule("M2.c1")
HORIZONTAL_RUN = snap(snap_up(rule("M2.d") / METAL2_WIDTH) - 2 * HORIZONTAL_END)
VIA_APART = VIA + rule("V1.b")


class RoutingError(ValueError):
    pass


@dataclass
class Shape:
    layer: str
    net: str
    box: tuple


@dataclass
class Routing:
    shapes: list = field(default_factory=list)
    pins: dict = field(default_factory=dict)
    access: dict = field(default_factory=dict)
    pads: list = field(default_factory=list)
    tracks: int = 0
    metal2: int = 0
    density: int = 0
    breaks: int = 0
    spread: int = 0
    conflicts: int = 0
    status: str = ""

    def add(self, layer, net, x0, y0, x1, y1):
        self.shapes.append(Shape(layer, net, (snap(x0), snap(y0), snap(x1), snap(y1))))


def jog(room):
    """Largest shift of a strap's Via1 from its column, with room to the next strap, that keeps M1.b."""
    return snap(room - VIA_STRAP_WIDTH / 2 - STRAP_WIDTH / 2 - rule("M1.b"))


def pin_offset(room):
    """Largest offset of a vertical pin from its column that keeps M1.b to the next metal, and that
    leaves no notch to the strap or stub of its own column: the two touch at the most."""
    return snap(min(room - WIRE_END - TRACK_WIDTH / 2 - rule("M1.b"), TRACK_WIDTH / 2 + STRAP_WIDTH / 2))


def neighbours(xs):
    """Slot pairs whose Metal1 of two nets, each reaching WIRE_END past its column, would break M1.b."""
    return [(s, s2) for s in range(len(xs)) for s2 in range(s + 1, len(xs))
            if xs[s2] - xs[s] < 2 * WIRE_END + rule("M1.b") - 1e-9]


def column_metal(xs, metal2):
    """x of the in-cell Metal2 of each column, and of its vertical pin (None where no Metal2
    track lies within the pin offset), both within the room to the columns two away."""
    room = [min([abs(xs[s2] - xs[s]) for s2 in (s - 2, s + 2) if 0 <= s2 < len(xs)] or [1.0])
            for s in range(len(xs))]

    # in-cell Metal2 on a Metal2 track where a strap can reach it, so it blocks one track
    metal2_x = []
    for s, x in enumerate(xs):
        near = min(metal2, key=lambda xm: (abs(xm - x), xm)) if metal2 else x
        metal2_x.append(near if abs(near - x) <= jog(room[s]) + 1e-9 else x)

    # vertical pin on the nearest Metal2 track
    pin_x = []
    for s, x in enumerate(xs):
        near = [xm for xm in metal2 if abs(xm - x) <= pin_offset(room[s]) + 1e-9]
        pin_x.append(min(near, key=lambda xm: (abs(xm - x), xm)) if near else None)
    return metal2_x, pin_x


def pin_neighbours(xs, pin_x):
    """For each slot with a vertical pin, the slots whose Metal1 of another net must keep
    M1.b from the pin's ends: its own, and a slot beside it whose wire ends or pin come
    closer than M1.b across."""
    found = {}
    for s, xm in enumerate(pin_x):
        if xm is None:
            continue
        found[s] = [s2 for s2 in (s - 1, s, s + 1) if 0 <= s2 < len(xs) and (
            s2 == s or abs(xs[s2] - xm) < TRACK_WIDTH / 2 + WIRE_END + rule("M1.b") - 1e-9
            or (pin_x[s2] is not None and abs(pin_x[s2] - xm) < TRACK_WIDTH + rule("M1.b") - 1e-9))]
    return found


def box_gap(first, second):
    """Euclidean distance between two boxes (x0, y0, x1, y1), as the kit's M1.b check measures it."""
    across = max(0.0, first[0] - second[2], second[0] - first[2])
    up = max(0.0, first[1] - second[3], second[1] - first[3])
    return math.hypot(across, up)


def pin_box(tracks, x, t):
    """Metal1 of a vertical pin on x from track t to track t + 1, enclosing a Via1 with end caps at each."""
    half = TRACK_WIDTH / 2
    return (x - half, tracks[t] - VIA_REACH, x + half, tracks[t + 1] + VIA_REACH)


def strap_boxes(template, x, metal2_x):
    """Metal1 of a diffusion column on x by side and strap kind: the rail strap, the strap of
    another net, and the Via1 landing of a jumper or bridge whose Metal2 lies on metal2_x."""
    half, via_half = STRAP_WIDTH / 2, VIA_STRAP_WIDTH / 2
    found = {}
    for side, ends in template.straps.items():
        for kind, (low, high) in ends.items():
            if kind == "landing":
                found[side, kind] = (min(metal2_x - via_half, x - half), low, max(metal2_x + via_half, x + half), high)
            else:
                found[side, kind] = (x - half, low, x + half, high)
    return found


def pin_strap_conflicts(template, xs, metal2_x, pin_x, diffusion, limit):
    """(s, t, s2, side, kind, gap) wherever a vertical pin at slot s from track t to t + 1 would
    lie less than limit from the strap of that kind at diffusion slot s2."""
    tracks = template.tracks
    straps = {s2: strap_boxes(template, xs[s2], metal2_x[s2]) for s2 in diffusion}
    found = []
    for s, x in enumerate(pin_x):
        if x is None:
            continue
        for t in range(len(tracks) - 1):
            pin = pin_box(tracks, x, t)
            for s2 in diffusion:
                for (side, kind), box in straps[s2].items():
                    gap = box_gap(pin, box)
                    if gap < limit - 1e-9:
                        found.append((s, t, s2, side, kind, round(gap, 4)))
    return found


def edge_pin_gaps(template, limit):
    """(track, side, kind, gap) for each strap kind that a vertical pin ending on the first or last
    channel track, straight over the strap, would lie less than limit from."""
    tracks = template.tracks
    if len(tracks) < 2:
        return []
    found = []
    for side, t, y in (("n", 0, tracks[0]), ("p", len(tracks) - 2, tracks[-1])):
        pin = pin_box(tracks, 0.0, t)
        for kind, (low, high) in template.straps[side].items():
            gap = box_gap(pin, (0.0, low, 0.0, high))
            if gap < limit - 1e-9:
                found.append((y, side, kind, round(gap, 4)))
    return found


def clearance_note(template):
    """A sentence naming the Wf and the pin-to-strap rule where that rule keeps pins off some straps, or ''."""
    kinds = ("pin", "strap")
    limit = clearance(kinds, template.clearances)
    gaps = edge_pin_gaps(template, limit)
    if not gaps:
        return ""
    words = {"rail": "rail straps", "inner": "off-rail straps", "landing": "Via1 landings"}
    parts = [f"{words[kind]} {'below' if side == 'n' else 'above'} track {y:.2f} um ({gap:.3f} um)"
             for y, side, kind, gap in gaps]
    return (f" At Wf {wf_text(template.wf)} um the model keeps {clearance_name(kinds, template.clearances)} "
            f"({limit:g} um, pin to strap) between a vertical pin's end and the {', '.join(parts)}, "
            "so pins that end there are kept off those straps.")


def access_geometry(xs, metal2, metal2_x):
    """For each Metal2 track: the slots a horizontal via there needs covered, whether their
    wire ends hold it, and the columns whose Metal2 would break M2.b to its stub."""
    found = []
    for xm in metal2:
        reach = [s for s, x in enumerate(xs) if x - WIRE_END < xm + VIA_REACH and x + WIRE_END > xm - VIA_REACH]
        covered = (bool(reach) and xs[reach[0]] - WIRE_END <= xm - VIA_REACH + 1e-9
                   and xs[reach[-1]] + WIRE_END >= xm + VIA_REACH - 1e-9)
        blockers = [s for s, x in enumerate(metal2_x)
                    if abs(x - xm) < METAL2_WIDTH / 2 + ACCESS_HALF_X + rule("M2.b") - 1e-9]
        found.append((reach, covered, blockers))
    return found


def _runs(slots):
    """(first, last) of every run of consecutive slots."""
    found = []
    for s in sorted(slots):
        if found and found[-1][1] == s - 1:
            found[-1] = (found[-1][0], s)
        else:
            found.append((s, s))
    return found


def horizontal_rows(template):
    """Channel tracks whose row may hold horizontal Metal2: every one, over a net's own trunk."""
    return list(range(len(template.tracks)))


# Rows of horizontal Metal2 that one cell may use, each only once every Metal1 channel track is in
# use, and only at the tightest column positions: a cell whose columns spread routes in Metal1 alone
METAL2_ROWS = 1


def metal2_rows(steps):
    """Rows of horizontal Metal2 at a spread step."""
    return METAL2_ROWS if steps == 0 else 0


def routed_tracks(template, steps=0):
    """Metal1 channel tracks and rows of horizontal Metal2 that a cell may route in at a spread step."""
    return len(template.tracks) + min(metal2_rows(steps), len(horizontal_rows(template)))


def horizontal_neighbours(xs):
    """Slot pairs whose horizontal Metal2 of two nets on one row would break M2.b."""
    return [(s, s2) for s in range(len(xs)) for s2 in range(s + 1, len(xs))
            if xs[s2] - xs[s] < 2 * HORIZONTAL_END + rule("M2.b") - 1e-9]


def horizontal_near(xs, x, half=METAL2_WIDTH / 2):
    """Slots whose horizontal Metal2 breaks M2.b to a vertical Metal2 of the given half width
    at x, and slots s whose run on to s + 1 passes it with neither end near."""
    reach = HORIZONTAL_END + rule("M2.b") + half
    cells = [s for s, xc in enumerate(xs) if abs(x - xc) < reach - 1e-9]
    links = [s for s in range(len(xs) - 1) if xs[s] < x < xs[s + 1] and s not in cells and s + 1 not in cells]
    return cells, links


def rows_near(heights, t):
    """Rows whose horizontal Metal2 breaks M2.b to the end of a vertical Metal2 on row t."""
    reach = ACCESS_HALF_Y + METAL2_WIDTH / 2 + rule("M2.b")
    return [t2 for t2, y in enumerate(heights) if abs(y - heights[t]) < reach - 1e-9]


def via_pairs(xs, other=None):
    """Slot pairs (s, s2) whose Via1 at x = xs[s] and at other[s2] (xs where not given) break V1.b."""
    other = xs if other is None else other
    return [(s, s2) for s in range(len(xs)) for s2 in range(len(other))
            if (other is not xs or s2 > s) and abs(other[s2] - xs[s]) < VIA_APART - 1e-9]


def meeting_runs(xs, metal2_x):
    """(column, run slot, next slot toward the column or None) wherever a net's own column Metal2
    lies near a horizontal run slot without meeting it, so that the run must carry on toward it."""
    touch = HORIZONTAL_END + METAL2_WIDTH / 2
    found = []
    for s2, x in enumerate(metal2_x):
        for s in horizontal_near(xs, x)[0]:
            offset = x - xs[s]
            if abs(offset) >= touch - 1e-9:
                toward = s + (1 if offset > 0 else -1)
                found.append((s2, s, toward if 0 <= toward < len(xs) else None))
    return found


def run_ends(xs):
    """For each slot, the last slot that a horizontal Metal2 run starting there must reach
    to hold M2.d, or None where no slot lies far enough."""
    found = []
    for s, x in enumerate(xs):
        far = [s2 for s2 in range(s + 1, len(xs)) if xs[s2] - x >= HORIZONTAL_RUN - 1e-9]
        found.append(far[0] if far else None)
    return found


def _nearest_pads(combs, slots):
    """A pad slot for each comb nearest to the hull of the given slots, and the hull that results."""
    if slots:
        low, high = min(slots), max(slots)
    else:
        # least span that meets every comb, whose allowed slots are each one run
        low, high = min(max(allowed) for _, allowed in combs), max(min(allowed) for _, allowed in combs)
        low = min(low, high)
    chosen = []
    for key, allowed in combs:
        pick = min(allowed, key=lambda p: (max(low - p, p - high, 0), p))
        chosen.append((key, pick))
        low, high = min(low, pick), max(high, pick)
    return chosen, (low, high)


class CellModel:
    """Placement and routing of one cell as one CP-SAT model."""

    settings = {}
    drops_unused_metal2 = False

    def __init__(self, schematic, template, width_for, candidates, xs, conflicts=CONFLICTS, rows=METAL2_ROWS,
                 clearances=None):
        self.cell = schematic.cell
        self.clearances = template.clearances if clearances is None else tuple(clearances)
        self.metal2_rows = rows
        self.schematic = schematic
        self.template = template
        self.conflicts = conflicts
        self.candidates = candidates
        if not template.tracks:
            raise RoutingError(f"{self.cell}: the channel at Wf {template.wf:g} holds no track")

        # columns common to every candidate
        self.xs = list(xs)
        self.slots = len(self.xs)
        self.widths = [width_for(snap(self.xs[-1] + place.EDGE)) for _ in self.candidates]
        self.width = self.widths[0]
        self.metal2 = template.metal2_tracks(self.width)
        self.tracks = list(template.tracks)
        self.pad_tracks = [t for t, y in enumerate(self.tracks) if y in template.pad_tracks]
        self.ports = [port for port in schematic.ports if port not in ("VDD", "VSS")]

        self.rows = horizontal_rows(template)
        self.horizontal_metal2 = rows > 0 or not self.drops_unused_metal2
        self.metal2_x, self.pin_x = column_metal(self.xs, self.metal2)
        self.model = cp_model.CpModel()
        self._build()

    # literal equal to the sum of candidate choices
    def _choice(self, name, members):
        literal = self.model.NewBoolVar(name)
        self.model.Add(literal == sum(self.choose[c] for c in members))
        return literal

    def _build(self):
        self.diffusion = [s for s in range(self.slots)
                          if any(c.columns[s][0] == "diffusion" for c in self.candidates)]
        for part in (self._placement, self._trunks, self._grids, self._pieces, self._pads, self._pins, self._straps,
                     self._landings, self._tracks, self._objective):
            part(self.model, self.slots, range(len(self.tracks)), self.diffusion)

    def _placement(self, model, slots, tracks, diffusion):
        """Candidate choice, the contents of every column, and the nets to route."""

        # placement choice
        self.choose = [model.NewBoolVar(f"candidate{c}") for c in range(len(self.candidates))]
        model.AddExactlyOne(self.choose)

        # contents of every column
        sides, comb_members, counts = {}, {}, {}
        for c, candidate in enumerate(self.candidates):
            for net, found in candidate.pieces().items():
                counts.setdefault(net, {}).setdefault(len(found), []).append(c)
                for piece in found:
                    if piece[0].startswith("gate"):
                        comb_members.setdefault((net, piece[1], piece[2], piece[0]), []).append(c)
                    else:
                        sides.setdefault((net, piece[0], piece[1]), []).append(c)
        self.side = {key: self._choice(f"d_{key[0]}_{key[1]}{key[2]}", members) for key, members in sides.items()}
        self.comb = {key: self._choice(f"comb_{key[0]}_{key[1]}_{key[2]}_{key[3]}", members)
                     for key, members in comb_members.items()}
        # routed nets: ports and nets of two or more pieces
        def routed(net, used):
            single = [c for size, members in counts[net].items() if size <= 1 for c in members]
            model.Add(used == 1 - sum(self.choose[c] for c in single))

        self._routed(model, counts, routed)

    def _routed(self, model, nets, routed):
        """Every port is routed, and each other net as routed(net, used) ties it to the placement."""
        self.nets = sorted(nets)
        for port in self.ports:
            if port not in nets:
                raise RoutingError(f"{self.cell}: port {port} reaches no transistor")
        self.used = {}
        for net in self.nets:
            used = model.NewBoolVar(f"used_{net}")
            if net in self.ports:
                model.Add(used == 1)
            else:
                routed(net, used)
            self.used[net] = used

    def _trunks(self, model, slots, tracks, diffusion):
        """One trunk track and one interval of slots for every routed net."""

        # one trunk track each
        self.trunk = {(n, t): model.NewBoolVar(f"trunk_{n}_{t}") for n in self.nets for t in tracks}
        for net in self.nets:
            model.Add(sum(self.trunk[net, t] for t in tracks) == self.used[net])
            gated = [literal for (n, _, _, _), literal in self.comb.items() if n == net]
            for t in tracks:
                if t not in self.pad_tracks:
                    for literal in gated:
                        model.AddImplication(literal, self.trunk[net, t].Not())

        # trunk span as one interval of slots
        self.cover = {}
        for net in self.nets:
            after = [model.NewBoolVar(f"after_{net}_{s}") for s in range(slots)]
            before = [model.NewBoolVar(f"before_{net}_{s}") for s in range(slots)]
            for s in range(slots - 1):
                model.AddImplication(after[s], after[s + 1])
                model.AddImplication(before[s + 1], before[s])
            for s in range(slots):
                cover = model.NewBoolVar(f"cover_{net}_{s}")
                model.AddBoolAnd([after[s], before[s]]).OnlyEnforceIf(cover)
                model.AddBoolOr([after[s].Not(), before[s].Not(), cover])
                model.AddImplication(cover, self.used[net])
                self.cover[net, s] = cover
            model.Add(sum(self.cover[net, s] for s in range(slots)) >= 1).OnlyEnforceIf(self.used[net])

    def _grids(self, model, slots, tracks, diffusion):
        """Metal1 cells of the channel and Metal2 bands of the diffusion columns."""

        # Metal1 grid: one net a cell, and M1.b between neighbouring columns
        self.metal1 = {(n, s, t): model.NewBoolVar(f"m1_{n}_{s}_{t}")
                       for n in self.nets for s in range(slots) for t in tracks}

        # a covered slot of the trunk row holds Metal1, horizontal Metal2 or both
        if self.horizontal_metal2:
            self.m2h = {(n, s, t): model.NewBoolVar(f"m2h_{n}_{s}_{t}")
                        for n in self.nets for s in range(slots) for t in tracks}
        else:
            # Hold every slot to Metal1 with one constant, and leave out every clause that a slot of
            # horizontal Metal2 alone could break, because a model of no Metal2 row has none
            never = model.NewConstant(0)
            self.m2h = {(n, s, t): never for n in self.nets for s in range(slots) for t in tracks}
        for net in self.nets:
            for s in range(slots):
                for t in tracks:
                    m1, m2 = self.metal1[net, s, t], self.m2h[net, s, t]
                    model.AddBoolOr([self.cover[net, s].Not(), self.trunk[net, t].Not(), m1, m2])
                    if not self.horizontal_metal2:
                        continue
                    model.AddImplication(m2, self.cover[net, s])
                    model.AddImplication(m2, self.trunk[net, t])
                    if t not in self.rows:
                        model.Add(m2 == 0)
        self._horizontal_rules(model, slots, tracks)
        for s in range(slots):
            for t in tracks:
                model.AddAtMostOne(self.metal1[n, s, t] for n in self.nets)
        for s, s2 in neighbours(self.xs):
            for t in tracks:
                for net in self.nets:
                    for other in self.nets:
                        if other != net:
                            model.AddBoolOr([self.metal1[net, s, t].Not(), self.metal1[other, s2, t].Not()])

        # Metal2 over diffusion columns, M2.b between nets in one column
        self.metal2_band = {(n, s, t): model.NewBoolVar(f"m2_{n}_{s}_{t}")
                            for n in self.nets for s in diffusion for t in tracks}
        for s in diffusion:
            for t in tracks:
                model.AddAtMostOne(self.metal2_band[n, s, t] for n in self.nets)
                if t + 1 < len(self.tracks):
                    for net in self.nets:
                        for other in self.nets:
                            if other != net:
                                model.AddBoolOr([self.metal2_band[net, s, t].Not(),
                                                 self.metal2_band[other, s, t + 1].Not()])

        # M2.b between the Metal2 of two columns
        apart = METAL2_WIDTH + rule("M2.b")
        for s in diffusion:
            for s2 in diffusion:
                if s2 <= s or abs(self.metal2_x[s2] - self.metal2_x[s]) >= apart - 1e-9:
                    continue
                for t in tracks:
                    for t2 in (t - 1, t, t + 1):
                        if 0 <= t2 < len(self.tracks):
                            for net in self.nets:
                                for other in self.nets:
                                    model.AddBoolOr([self.metal2_band[net, s, t].Not(),
                                                     self.metal2_band[other, s2, t2].Not()])

        if not self.horizontal_metal2:
            return

        # M2.b between a column's Metal2 and another net's horizontal Metal2
        for s2 in diffusion:
            cells, links = horizontal_near(self.xs, self.metal2_x[s2])
            for t2 in tracks:
                for t in rows_near(self.tracks, t2):
                    for net in self.nets:
                        for other in self.nets:
                            if other == net:
                                continue
                            band = self.metal2_band[other, s2, t2].Not()
                            for s in cells:
                                model.AddBoolOr([band, self.m2h[net, s, t].Not()])
                            for s in links:
                                model.AddBoolOr([band, self.m2h[net, s, t].Not(), self.m2h[net, s + 1, t].Not()])

        # a net's own column Metal2 meets its run or keeps M2.b from it
        for s2, s, toward in meeting_runs(self.xs, self.metal2_x):
            if s2 not in diffusion:
                continue
            for net in self.nets:
                for t in tracks:
                    ways = [self.m2h[net, toward, t]] if toward is not None else []
                    model.AddBoolOr([self.metal2_band[net, s2, t].Not(), self.m2h[net, s, t].Not()] + ways)

    def _horizontal_rules(self, model, slots, tracks):
        """Runs of horizontal Metal2 over a trunk row, joined to its Metal1 by Via1."""
        m1, m2 = self.metal1, self.m2h
        ends, vias = run_ends(self.xs), via_pairs(self.xs)
        layers = [(m1, neighbours(self.xs))]
        if self.horizontal_metal2:
            layers.append((m2, horizontal_neighbours(self.xs)))
        for net in self.nets:
            for t in tracks:
                if self.horizontal_metal2:
                    self._metal2_runs(model, slots, net, t, ends, vias)

                # runs of one net on one row close enough to break M1.b or M2.b are one run
                for layer, pairs in layers:
                    for s, s2 in pairs:
                        for s3 in range(s + 1, s2):
                            model.AddBoolOr([layer[net, s, t].Not(), layer[net, s2, t].Not(), layer[net, s3, t]])
        if not self.horizontal_metal2:
            return

        # M2.b between the horizontal Metal2 of two nets on one row
        for s, s2 in layers[1][1] + [(s, s) for s in range(slots)]:
            for t in tracks:
                for net in self.nets:
                    for other in self.nets:
                        if other != net:
                            model.AddBoolOr([m2[net, s, t].Not(), m2[other, s2, t].Not()])

    def _metal2_runs(self, model, slots, net, t, ends, vias):
        """One net's runs of horizontal Metal2 on row t: layers of neighbouring slots, Via1s, M2.d
        and the passing of other nets' Metal1."""
        m1, m2 = self.metal1, self.m2h
        for s in range(slots - 1):
            # two covered slots side by side share a layer
            model.AddBoolOr([m1[net, s, t].Not(), m2[net, s, t], m2[net, s + 1, t].Not(), m1[net, s + 1, t]])
            model.AddBoolOr([m2[net, s, t].Not(), m1[net, s, t], m1[net, s + 1, t].Not(), m2[net, s + 1, t]])

        # a Via1 where both layers lie, keeping V1.b to the next
        for s, s2 in vias:
            model.AddBoolOr([m1[net, s, t].Not(), m2[net, s, t].Not(), m1[net, s2, t].Not(), m2[net, s2, t].Not()])

        # a run long enough for M2.d
        for s in range(slots):
            before = [m2[net, s - 1, t]] if s > 0 else []
            if ends[s] is None:
                model.AddBoolOr([m2[net, s, t].Not()] + before)
            for s2 in range(s + 1, (ends[s] or s) + 1):
                model.AddBoolOr([m2[net, s, t].Not(), m2[net, s2, t]] + before)

        # each run passes another net's Metal1 on its row at a slot of Metal2 alone: the
        # run so far without one carries on, and a run ends only past one
        unmet = [model.NewBoolVar(f"unmet_{net}_{s}_{t}") for s in range(slots)]
        for s in range(slots):
            crossed = [m1[other, s2, t] for other in self.nets if other != net
                       for s2 in (s - 1, s, s + 1) if 0 <= s2 < slots]
            passed = model.NewBoolVar(f"passed_{net}_{s}_{t}")
            model.AddImplication(passed, m2[net, s, t])
            model.AddImplication(passed, m1[net, s, t].Not())
            model.AddBoolOr([passed.Not()] + crossed)
            before = [m2[net, s - 1, t]] if s > 0 else []
            model.AddBoolOr([m2[net, s, t].Not(), passed, unmet[s]] + before)
            if s > 0:
                model.AddBoolOr([m2[net, s, t].Not(), unmet[s - 1].Not(), passed, unmet[s]])
            model.AddBoolOr([unmet[s].Not()] + ([m2[net, s + 1, t]] if s + 1 < slots else []))

    def _pieces(self, model, slots, tracks, diffusion):
        """Diffusion pieces: Metal1 stub, Metal2 jumper or Metal2 bridge to the other side."""

        # stubs and jumpers to the trunk
        self.stub, self.jumper, self.bridge = {}, {}, {}
        for (net, side, s), present in self.side.items():
            used = self.used[net]
            model.AddBoolOr([present.Not(), used.Not(), self.cover[net, s]])
            stub = model.NewBoolVar(f"stub_{net}_{side}{s}")
            jumper = model.NewBoolVar(f"jumper_{net}_{side}{s}")
            for literal in (stub, jumper):
                model.AddImplication(literal, present)
                model.AddImplication(literal, used)
            model.AddAtMostOne([stub, jumper])
            self.stub[net, side, s], self.jumper[net, side, s] = stub, jumper
            shifted = self.metal2_x[s] - self.xs[s]
            if abs(shifted) > 1e-9:
                beside = s + (1 if shifted > 0 else -1)
                if 0 <= beside < slots:
                    model.AddImplication(jumper, self.cover[net, beside])

                    # a jumper that meets horizontal Metal2 meets it over its own Metal2 track
                    for t in tracks if self.horizontal_metal2 else ():
                        model.AddBoolOr([jumper.Not(), self.m2h[net, s, t].Not(), self.m2h[net, beside, t]])
                else:
                    model.Add(jumper == 0)

            # a jumper onto Metal1 ends in a Via1, which keeps V1.b from the net's own Via1s
            for s2, _ in via_pairs(self.xs, [self.metal2_x[s]]) if self.horizontal_metal2 else ():
                for t in tracks:
                    model.AddBoolOr([jumper.Not(), self.m2h[net, s, t], self.metal1[net, s2, t].Not(),
                                     self.m2h[net, s2, t].Not()])
            for t2 in tracks:
                if side == "n":
                    reach = [self.trunk[net, t] for t in tracks if t >= t2]
                else:
                    reach = [self.trunk[net, t] for t in tracks if t <= t2]
                for literal in reach:
                    model.AddBoolOr([stub.Not(), literal.Not(), self.metal1[net, s, t2]])
                    model.AddBoolOr([jumper.Not(), literal.Not(), self.metal2_band[net, s, t2]])

        # bridges between the two sides of a column
        for (net, side, s), present in self.side.items():
            if side != "n" or (net, "p", s) not in self.side:
                continue
            bridge = model.NewBoolVar(f"bridge_{net}_{s}")
            self.bridge[net, s] = bridge
            model.AddImplication(bridge, present)
            model.AddImplication(bridge, self.side[net, "p", s])
            model.AddBoolOr([bridge.Not(), self.stub[net, "n", s], self.jumper[net, "n", s],
                             self.stub[net, "p", s], self.jumper[net, "p", s]])
            for t in tracks:
                model.AddImplication(bridge, self.metal2_band[net, s, t])

        # every piece of a routed net reaches it
        for (net, side, s), present in self.side.items():
            ways = [self.stub[net, side, s], self.jumper[net, side, s]]
            if (net, s) in self.bridge:
                ways.append(self.bridge[net, s])
            model.AddBoolOr([present.Not(), self.used[net].Not()] + ways)

    def _pads(self, model, slots, tracks, diffusion):
        """Comb pads on the trunk track, at a gate or between two gates of the comb."""
        self.pad = {}
        for (net, first, last, half), present in self.comb.items():
            choices = []
            for p in range(first, last + 1):
                literal = model.NewBoolVar(f"pad_{net}_{first}_{p}_{half}")
                model.AddImplication(literal, self.cover[net, p])
                for t in tracks:
                    model.AddBoolOr([literal.Not(), self.trunk[net, t].Not(), self.metal1[net, p, t]])
                self.pad[net, first, last, half, p] = literal
                choices.append(literal)
            model.Add(sum(choices) == present)

        # split columns: the PMOS half's pad at least two tracks above the NMOS half's
        for (net, first, _, half), present in self.comb.items():
            if half != "gate_n":
                continue
            for (other, slot, _, other_half), beside in self.comb.items():
                if other_half != "gate_p" or slot != first:
                    continue
                for t in tracks:
                    for t2 in tracks:
                        if self.tracks[t2] - self.tracks[t] < SPLIT_APART - 1e-9:
                            model.AddBoolOr([present.Not(), beside.Not(), self.trunk[net, t].Not(),
                                             self.trunk[other, t2].Not()])

    def _pins(self, model, slots, tracks, diffusion):
        """Vertical pins on a Metal2 track beside a column, and access points."""

        # vertical pins
        self.vertical, self.access, self.horizontal = {}, {}, {}
        blocks = pin_neighbours(self.xs, self.pin_x)
        near = [horizontal_near(self.xs, xm, ACCESS_HALF_X) for xm in self.metal2]
        for net in self.ports:
            for s in range(slots):
                if self.pin_x[s] is None:
                    continue
                for t in range(len(self.tracks) - 1):
                    literal = model.NewBoolVar(f"pin_{net}_{s}_{t}")
                    self.vertical[net, s, t] = literal
                    model.AddImplication(literal, self.metal1[net, s, t])
                    model.AddImplication(literal, self.metal1[net, s, t + 1])
                    model.AddImplication(literal, self.cover[net, s])
                    model.AddBoolOr([literal.Not(), self.trunk[net, t], self.trunk[net, t + 1]])
                    for s2 in blocks[s]:
                        for t2 in (t - 1, t + 2):
                            if 0 <= t2 < len(self.tracks):
                                for other in self.nets:
                                    if other != net:
                                        model.AddBoolOr([literal.Not(), self.metal1[other, s2, t2].Not()])

            # access points along the trunk or on a vertical pin, clear of the cell's Metal2
            access = access_geometry(self.xs, self.metal2, self.metal2_x)
            for m, (xm, (reach, covered, blockers)) in enumerate(zip(self.metal2, access)):
                blockers = [s for s in blockers if s in diffusion]
                for t in tracks:
                    ways = []
                    if covered:
                        horizontal = model.NewBoolVar(f"via_{net}_{m}_{t}")
                        model.AddImplication(horizontal, self.trunk[net, t])
                        for s in reach:
                            model.AddImplication(horizontal, self.cover[net, s])
                            model.AddImplication(horizontal, self.metal1[net, s, t])
                        ways.append(horizontal)
                        self.horizontal[net, m, t] = (horizontal, reach)
                    for s in range(slots):
                        if self.pin_x[s] == xm:
                            ways += [self.vertical[net, s, t2] for t2 in (t - 1, t) if (net, s, t2) in self.vertical]
                    if not ways:
                        continue
                    literal = model.NewBoolVar(f"access_{net}_{m}_{t}")
                    model.AddBoolOr([literal.Not()] + ways)
                    for s in blockers:
                        for t2 in (t - 1, t, t + 1):
                            if 0 <= t2 < len(self.tracks):
                                for other in self.nets:
                                    model.AddBoolOr([literal.Not(), self.metal2_band[other, s, t2].Not()])
                    for t2 in rows_near(self.tracks, t) if self.horizontal_metal2 else ():
                        for other in self.nets:
                            for s in near[m][0]:
                                model.AddBoolOr([literal.Not(), self.m2h[other, s, t2].Not()])
                            for s in near[m][1]:
                                model.AddBoolOr([literal.Not(), self.m2h[other, s, t2].Not(),
                                                 self.m2h[other, s + 1, t2].Not()])
                    self.access[net, m, t] = literal
            points = [literal for (n, _, _), literal in self.access.items() if n == net]
            if len(points) < 2:
                raise RoutingError(f"{self.cell}: pin {net} has fewer than two possible access points")
            model.Add(sum(points) >= 2)

    def _straps(self, model, slots, tracks, diffusion):
        """Vertical pins keep the pin-to-strap clearance from every strap that their ends come near."""
        limit = clearance(("pin", "strap"), self.clearances)
        for s, t, s2, side, kind, _ in pin_strap_conflicts(self.template, self.xs, self.metal2_x, self.pin_x,
                                                           diffusion, limit):
            for net in self.ports:
                pin = self.vertical.get((net, s, t))
                if pin is None:
                    continue
                if kind == "rail":
                    self._off_rail(model, pin, s2, side)
                elif kind == "inner":
                    # a strap of the pin's own net with a stub up to its trunk merges with that stub
                    for (other, other_side, s3), present in self.side.items():
                        if other_side == side and s3 == s2:
                            merged = [self.stub[net, side, s2]] if other == net else []
                            model.AddBoolOr([pin.Not(), present.Not(), self.used[other].Not()] + merged)
                else:
                    landings = [self.jumper.get((other, side, s2)) for other in self.nets]
                    landings += [self.bridge.get((other, s2)) for other in self.nets]
                    for literal in landings:
                        if literal is not None:
                            model.AddBoolOr([pin.Not(), literal.Not()])

    def _off_rail(self, model, pin, s2, side):
        """A vertical pin stays clear of the rail strap of every candidate with a rail piece at slot s2."""
        on_rail = 1 if side == "n" else 2
        for c, candidate in enumerate(self.candidates):
            if candidate.columns[s2][0] == "diffusion" and candidate.columns[s2][on_rail] == place.RAILS[side]:
                model.AddBoolOr([pin.Not(), self.choose[c].Not()])

    def _landings(self, model, slots, tracks, diffusion):
        """Metal1 under a trunk's Via1 holds M1.d: two slots of trunk, a stub or a vertical pin."""
        for net in self.nets if self.horizontal_metal2 else ():
            stubs = {}
            for (other, _, s), literal in self.stub.items():
                if other == net:
                    stubs.setdefault(s, []).append(literal)
            pins = {}
            for (other, s, t), literal in self.vertical.items():
                if other == net:
                    pins.setdefault(s, []).extend([(t, literal), (t + 1, literal)])
            for s in range(slots):
                for t in tracks:
                    beside = [self.metal1[net, s2, t] for s2 in (s - 1, s + 1) if 0 <= s2 < slots]
                    held = beside + stubs.get(s, []) + [literal for t2, literal in pins.get(s, []) if t2 == t]
                    model.AddBoolOr([self.metal1[net, s, t].Not(), self.m2h[net, s, t].Not()] + held)

    def _tracks(self, model, slots, tracks, diffusion):
        """Tracks and rows of horizontal Metal2 in use, with the cut density as a lower bound."""

        # tracks in use, with the cut density as a lower bound
        self.in_use = [model.NewBoolVar(f"track_{t}") for t in tracks]
        for t in tracks:
            for net in self.nets:
                model.AddImplication(self.trunk[net, t], self.in_use[t])
        for (net, s, t), literal in self.vertical.items():
            model.AddImplication(literal, self.in_use[t])
            model.AddImplication(literal, self.in_use[t + 1])
        # rows of horizontal Metal2 in use count as tracks too, at most METAL2_ROWS of them
        # and only once every Metal1 track is in use; a track or row is in use only where
        # a net takes it
        self.in_use_m2 = [model.NewBoolVar(f"row_{t}") for t in tracks]
        takers = {t: [self.trunk[net, t] for net in self.nets] for t in tracks}
        for (net, s, t), literal in self.vertical.items():
            takers[t].append(literal)
            takers[t + 1].append(literal)
        rows = {t: [] for t in tracks}
        for (net, s, t), literal in self.m2h.items() if self.horizontal_metal2 else ():
            model.AddImplication(literal, self.in_use_m2[t])
            rows[t].append(literal)
        for t in tracks:
            model.AddBoolOr([self.in_use[t].Not()] + takers[t])
            model.AddBoolOr([self.in_use_m2[t].Not()] + rows[t])
            for t2 in tracks:
                model.AddImplication(self.in_use_m2[t], self.in_use[t2])
        model.Add(sum(self.in_use_m2) <= self.metal2_rows)
        self.track_count = sum(self.in_use) + sum(self.in_use_m2)
        for s in range(slots):
            model.Add(self.track_count >= sum(self.cover[net, s] for net in self.nets))

    def _objective(self, model, slots, tracks, diffusion):
        """The candidates' track bound, and the objective."""
        model.Add(self.track_count >= sum(place.track_bound(c.columns, self.ports) * self.choose[n]
                                          for n, c in enumerate(self.candidates)))

        # Breaks, then tracks, then width, then Metal2 pieces, vertical pins and slots of
        # horizontal Metal2. Wire length is left out, because proving it least took minutes
        # on wide cells; every trunk is cut back to the slots that need it when the layout
        # is read out.
        breaks = sum(c.breaks * self.choose[n] for n, c in enumerate(self.candidates))
        width = sum(round(w / SITE_WIDTH) * self.choose[n] for n, w in enumerate(self.widths))
        metal2 = list(self.jumper.values()) + list(self.bridge.values())
        rest = 2 * sum(metal2) + sum(self.vertical.values()) + sum(self.m2h.values())
        rest_top = 2 * len(metal2) + len(self.vertical) + len(self.m2h) + 1
        width_top = max(round(w / SITE_WIDTH) for w in self.widths) + 1
        track_top = routed_tracks(self.template) + 1
        self.model.Minimize(((breaks * track_top + self.track_count) * width_top + width) * rest_top + rest)
        self.parts = (breaks, self.track_count, width, rest)

    def key(self, solver):
        """Breaks, tracks, width in sites and the rest, to compare models of other column positions."""
        return tuple(solver.Value(part) for part in self.parts)

    def solve(self):
        """Solver status name and the solver."""
        solver = cp_model.CpSolver()
        solver.parameters.num_workers = 1
        solver.parameters.random_seed = SEED
        solver.parameters.max_number_of_conflicts = self.conflicts
        for name, value in self.settings.items():
            setattr(solver.parameters, name, value)
        status = solver.Solve(self.model)
        return solver.StatusName(status), solver

    def _extract(self, solver, status):
        value = solver.BooleanValue
        chosen = next(c for c, literal in enumerate(self.choose) if value(literal))
        candidate = self.candidates[chosen]
        placement = place.placement_of(self.cell, candidate, self.xs)
        routing = Routing(breaks=candidate.breaks, status=status, conflicts=solver.NumConflicts())
        template, xs = self.template, self.xs
        half = TRACK_WIDTH / 2
        trunk = {net: t for (net, t), literal in self.trunk.items() if value(literal)}

        # trunks over the slots that need them: runs of Metal1 and of horizontal Metal2, with a
        # Via1 at each slot that holds both
        spans, pads, access = self._read_spans(solver)
        rows = set()
        for net, t in trunk.items():
            span = spans[net]
            if not all(value(self.cover[net, s]) for s in range(span[0], span[1] + 1)):
                raise RoutingError(f"{self.cell}: net {net} needs its trunk at a slot that it does not cover")
            y = self.tracks[t]
            slots = range(span[0], span[1] + 1)
            for first, last in _runs([s for s in slots if value(self.metal1[net, s, t])]):
                routing.add("Metal1", net, xs[first] - WIRE_END, y - half, xs[last] + WIRE_END, y + half)
                if net in self.ports:
                    routing.pins.setdefault(net, []).append(routing.shapes[-1].box)
            for first, last in _runs([s for s in slots if value(self.m2h[net, s, t])]):
                rows.add(t)
                routing.add("Metal2", net, xs[first] - HORIZONTAL_END, y - METAL2_WIDTH / 2,
                            xs[last] + HORIZONTAL_END, y + METAL2_WIDTH / 2)
            for s in slots:
                if value(self.metal1[net, s, t]) and value(self.m2h[net, s, t]):
                    self._via(routing, net, xs[s], y)

        # stubs, jumpers and bridges of the diffusion pieces
        nmos_top = template.nmos_inner.top + rule("M1.c1")
        pmos_bottom = template.pmos_inner.bottom - rule("M1.c1")
        landing = {"n": (template.nmos_via, template.nmos_landing), "p": (template.pmos_via, template.pmos_landing)}
        for (net, side, s), literal in self.stub.items():
            if value(literal):
                y = self.tracks[trunk[net]]
                if side == "n":
                    routing.add("Metal1", net, xs[s] - STRAP_WIDTH / 2, nmos_top - rule("M1.c1"),
                                xs[s] + STRAP_WIDTH / 2, y + half)
                else:
                    routing.add("Metal1", net, xs[s] - STRAP_WIDTH / 2, y - half,
                                xs[s] + STRAP_WIDTH / 2, pmos_bottom + rule("M1.c1"))
        for (net, side, s), literal in self.jumper.items():
            if value(literal):
                y, x = self.tracks[trunk[net]], self.metal2_x[s]
                end, box = landing[side]
                self._via(routing, net, x, end, strap=xs[s], landing=box)
                if not value(self.m2h[net, s, trunk[net]]):
                    self._via(routing, net, x, y)
                routing.add("Metal2", net, x - METAL2_WIDTH / 2, min(end, y) - ACCESS_HALF_Y,
                            x + METAL2_WIDTH / 2, max(end, y) + ACCESS_HALF_Y)
        for (net, s), literal in self.bridge.items():
            if value(literal):
                x = self.metal2_x[s]
                for end, box in landing.values():
                    self._via(routing, net, x, end, strap=xs[s], landing=box)
                routing.add("Metal2", net, x - METAL2_WIDTH / 2, landing["n"][0] - ACCESS_HALF_Y,
                            x + METAL2_WIDTH / 2, landing["p"][0] + ACCESS_HALF_Y)

        # poly combs, pads and gate contacts
        for (net, first, last, kind), p in pads:
            y = self.tracks[trunk[net]]
            routing.pads.append((net, p))

            # a split half runs from its own Activ to its pad
            if kind == "gate_n":
                routing.add("GatPoly", net, xs[p] - GATE_LENGTH / 2, template.nmos[0] - rule("Gat.c"),
                            xs[p] + GATE_LENGTH / 2, y)
            elif kind == "gate_p":
                routing.add("GatPoly", net, xs[p] - GATE_LENGTH / 2, y,
                            xs[p] + GATE_LENGTH / 2, template.pmos[1] + rule("Gat.c"))
            if last > first:
                routing.add("GatPoly", net, xs[first] - GATE_LENGTH / 2, y - PAD / 2,
                            xs[last] + GATE_LENGTH / 2, y + PAD / 2)
            routing.add("GatPoly", net, xs[p] - PAD / 2, y - PAD / 2, xs[p] + PAD / 2, y + PAD / 2)
            routing.add("Cont", net, xs[p] - CONTACT / 2, y - CONTACT / 2, xs[p] + CONTACT / 2, y + CONTACT / 2)

        # vertical pins
        for (net, s, t), literal in self.vertical.items():
            if value(literal):
                routing.add("Metal1", net, *pin_box(self.tracks, self.pin_x[s], t))
                routing.pins.setdefault(net, []).append(routing.shapes[-1].box)

        # access points
        routing.access = {net: points for net, points in access.items() if points}
        routing.metal2 = len(rows)
        routing.tracks = sum(value(literal) for literal in self.in_use) + routing.metal2
        routing.density = max(placement.crossings() + placement.beside_pads(routing.pads))
        return placement, routing

    def _read_spans(self, solver):
        """Each routed net's trunk span, pads and access points, as short as the solution allows.

        A trunk must reach its pieces, shifted jumpers and vertical pins. Each comb's pad may
        lie at any of its slots that the solver's trunk covers, and each pin keeps the two of
        its access points that stretch the trunk least, with every other one it still reaches."""
        value = solver.BooleanValue
        spans, pads, access = {}, [], {}
        for net in self.nets:
            if not value(self.used[net]):
                continue

            # slots fixed by the solution
            fixed = set()
            for (other, side, s), present in self.side.items():
                if other == net and value(present):
                    fixed.add(s)
                    if value(self.jumper[net, side, s]) and abs(self.metal2_x[s] - self.xs[s]) > 1e-9:
                        fixed.add(s + (1 if self.metal2_x[s] > self.xs[s] else -1))
            # every slot of horizontal Metal2, and the Metal1 beside each of its Via1s
            for s in range(self.slots):
                for t in range(len(self.tracks)):
                    if value(self.m2h[net, s, t]):
                        fixed.add(s)
                        if value(self.metal1[net, s, t]):
                            fixed.update(s2 for s2 in (s - 1, s + 1)
                                         if 0 <= s2 < self.slots and value(self.metal1[net, s2, t]))
            pins = set()
            for (other, s, t), literal in self.vertical.items():
                if other == net and value(literal):
                    fixed.add(s)
                    pins.update({(self.pin_x[s], t), (self.pin_x[s], t + 1)})

            # pad slots the trunk covers, and what each access point needs
            combs = [(key, [p for p in range(key[1], key[2] + 1) if value(self.cover[net, p])])
                     for key, present in self.comb.items() if key[0] == net and value(present)]
            points = []
            for (other, m, t), literal in self.access.items():
                if other != net or not value(literal):
                    continue
                if (self.metal2[m], t) in pins:
                    points.append(((m, t), set()))
                elif (net, m, t) in self.horizontal and value(self.horizontal[net, m, t][0]):
                    points.append(((m, t), set(self.horizontal[net, m, t][1])))
            if net in self.ports and len(points) < 2:
                raise RoutingError(f"{self.cell}: pin {net} has {len(points)} access points in the solution, not two")
            pairs = [(a, b) for n, a in enumerate(points) for b in points[n + 1:]] if net in self.ports else [None]

            best = None
            for pair in pairs:
                slots = set(fixed).union(*(need for _, need in (pair or ())))
                chosen, span = _nearest_pads(combs, slots)
                key = (span[1] - span[0], span)
                if best is None or key < best[0]:
                    best = (key, span, chosen)
            _, span, chosen = best
            spans[net] = span
            pads += chosen
            access[net] = [(self.metal2[m], self.tracks[t]) for (m, t), need in points
                           if all(span[0] <= s <= span[1] for s in need)]
        return spans, pads, access

    def _via(self, routing, net, x, y, strap=None, landing=None):
        """Via1 at (x, y); on a strap at column x = strap, with its Metal1 landing widened to enclose it."""
        routing.add("Via1", net, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
        if strap is not None:
            half = VIA_STRAP_WIDTH / 2
            routing.add("Metal1", net, min(x - half, strap - STRAP_WIDTH / 2), landing[0],
                        max(x + half, strap + STRAP_WIDTH / 2), landing[1])


def column_automaton(sequences):
    """Start state, final state and transitions (state, label, next state) of the least
    acyclic automaton that accepts exactly the given label sequences, all of one length."""
    trie = [{}]
    for sequence in sequences:
        state = 0
        for label in sequence:
            if label not in trie[state]:
                trie.append({})
                trie[state][label] = len(trie) - 1
            state = trie[state][label]

    # merge the states whose suffixes are the same, leaves first
    merged, names = {}, {}
    for state in reversed(range(len(trie))):
        key = tuple(sorted((label, merged[child]) for label, child in trie[state].items()))
        merged[state] = names.setdefault(key, len(names))
    transitions = sorted({(merged[state], label, merged[child])
                          for state in range(len(trie)) for label, child in trie[state].items()})
    return merged[0], names[()], transitions


class ProofModel(CellModel):
    """The model of CellModel with the choice of a candidate replaced by the contents of each
    column, held to the candidates' column sequences by an automaton, and with no objective.

    Every constraint of the routing is that of CellModel, so a solution of CellModel is one
    of this model too, and INFEASIBLE here proves CellModel INFEASIBLE. The routing sees
    a candidate only through its columns, so CP-SAT learns about columns that many
    candidates share rather than about each candidate."""

    # No objective is left to bound, and the linear relaxation took half the time of the proofs.
    # Presolve is off as well, because it cost more than the search it saved: ten grid points
    # whose time goes mostly into proofs took 118 s with it off against 142 s with it on.
    settings = {"linearization_level": 0, "cp_model_presolve": False}
    drops_unused_metal2 = True

    def _holding(self, s, test):
        return [literal for column, literal in self.column[s].items() if test(column)]

    def _any(self, name, members):
        literal = self.model.NewBoolVar(name)
        self.model.Add(literal == sum(members))
        return literal

    def _placement(self, model, slots, tracks, diffusion):
        """Contents of every column, the pieces they hold, and the nets to route."""

        # one content a column, in a sequence of some candidate
        labels = {column: n for n, column in enumerate(sorted({column for candidate in self.candidates
                                                                 for column in candidate.columns}, key=repr))}
        self.column, sequence = [], []
        for s in range(slots):
            here = sorted({candidate.columns[s] for candidate in self.candidates}, key=repr)
            self.column.append({column: model.NewBoolVar(f"column_{s}_{labels[column]}") for column in here})
            model.AddExactlyOne(self.column[s].values())
            label = model.NewIntVar(0, len(labels) - 1, f"label_{s}")
            model.Add(label == sum(labels[column] * literal for column, literal in self.column[s].items()))
            sequence.append(label)
        start, final, transitions = column_automaton([[labels[column] for column in candidate.columns]
                                                      for candidate in self.candidates])
        model.AddAutomaton(sequence, start, [final], transitions)

        # diffusion pieces
        sides, combs, counts = set(), set(), set()
        for candidate in self.candidates:
            for net, found in candidate.pieces().items():
                counts.add(net)
                for piece in found:
                    if piece[0].startswith("gate"):
                        combs.add((net, piece[1], piece[2], piece[0]))
                    else:
                        sides.add((net, piece[0], piece[1]))
        self.side = {}
        for net, side, s in sorted(sides):
            on = 1 if side == "n" else 2
            members = self._holding(s, lambda column: column[0] == "diffusion" and column[on] == net)
            self.side[net, side, s] = self._any(f"d_{net}_{side}{s}", members)

        # Combs, as place.combs finds them: whole gates of the net at every second slot with
        # diffusion between, and no such gate two slots past either end
        self.comb = {}
        for key in sorted(combs):
            net, first, last, half = key
            if half == "gate":
                whole = lambda column: column[0] == "gate" and column[1] == column[2] == net
                needed = [self._any(f"gate_{net}_{s}", self._holding(s, whole)) for s in range(first, last + 1, 2)]
                needed += [self._any(f"diffusion_{s}", self._holding(s, lambda column: column[0] == "diffusion"))
                           for s in range(first + 1, last, 2)]
                longer = []
                for beyond, between in ((first - 2, first - 1), (last + 2, last + 1)):
                    if 0 <= beyond < slots:
                        gate = self._any(f"gate_{net}_{beyond}", self._holding(beyond, whole))
                        diffusion = self._any(f"diffusion_{between}",
                                              self._holding(between, lambda column: column[0] == "diffusion"))
                        joined = model.NewBoolVar(f"joined_{net}_{beyond}")
                        model.AddBoolAnd([gate, diffusion]).OnlyEnforceIf(joined)
                        model.AddBoolOr([gate.Not(), diffusion.Not(), joined])
                        longer.append(joined)
            else:
                on = 1 if half == "gate_n" else 2
                split = lambda column: column[0] == "gate" and column[1] != column[2] and column[on] == net
                needed, longer = [self._any(f"split_{net}_{first}", self._holding(first, split))], []
            literal = model.NewBoolVar(f"comb_{net}_{first}_{last}_{half}")
            model.AddBoolAnd(needed + [joined.Not() for joined in longer]).OnlyEnforceIf(literal)
            model.AddBoolOr([present.Not() for present in needed] + longer + [literal])
            self.comb[key] = literal
        # routed nets: ports and nets of other than one piece, as in CellModel
        def routed(net, used):
            pieces = sum(literal for key, literal in list(self.side.items()) + list(self.comb.items())
                         if key[0] == net)
            model.Add(pieces != 1).OnlyEnforceIf(used)
            model.Add(pieces == 1).OnlyEnforceIf(used.Not())

        self._routed(model, counts, routed)

    def _off_rail(self, model, pin, s2, side):
        on_rail = 1 if side == "n" else 2
        for literal in self._holding(s2, lambda column: column[0] == "diffusion" and column[on_rail] == place.RAILS[side]):
            model.AddBoolOr([pin.Not(), literal.Not()])

    def _objective(self, model, slots, tracks, diffusion):
        pass


def proved_infeasible(schematic, template, width_for, candidates, xs, conflicts=CONFLICTS, rows=METAL2_ROWS):
    """True where the ProofModel of the candidates at columns xs ends INFEASIBLE."""
    status, _ = ProofModel(schematic, template, width_for, candidates, xs, conflicts, rows).solve()
    return status == "INFEASIBLE"


def split_tracks(template):
    """Channel tracks that can hold the two pads of a split column, lowest and highest."""
    usable = [y for y in template.tracks if y in template.pad_tracks]
    if len(usable) < 2 or usable[-1] - usable[0] < SPLIT_APART - 1e-9:
        return None
    return usable[0], usable[-1]


def widest_split_wf():
    """Widest finger width on the 5 nm grid whose channel holds a split column."""
    wf = WF_MAX
    while wf >= WF_MIN - 1e-9:
        if split_tracks(Template(round(wf, 3))):
            return round(wf, 3)
        wf -= 0.005
    return None


def solve(schematic, template, width_for, conflicts=CONFLICTS):
    """Placement and routing of a cell, OPTIMAL or an error naming the cell and status.

    A multi-stage cell is placed stage by stage in the order of its topology, each stage
    OPTIMAL on its own, and the stages side by side are then routed as one cell.
    """
    parts = place.stages(schematic)
    if len(parts) == 1:
        groups = place.candidates(schematic)
    else:
        placed = [_solve_groups(part, template, width_for, conflicts, place.candidates(part))[0] for part in parts]
        groups = place.joins(placed)

    return _solve_groups(schematic, template, width_for, conflicts, groups)


def _solve_groups(schematic, template, width_for, conflicts, groups):
    """Best OPTIMAL placement and routing over candidate groups in order of their breaks.

    Breaks come first in the objective, so the candidates are solved in order of their
    break count, and a count whose model is proved INFEASIBLE passes on to the next.
    Where every count is INFEASIBLE, the diffusion columns are spread one step and all
    counts are tried again.
    """
    # split columns need two pad tracks far enough apart
    if any(place.splits(candidate.columns) for group in groups for candidate in group) and not split_tracks(template):
        raise RoutingError(f"{schematic.cell}: a split column needs its two gate pads {SPLIT_APART:g} um apart on "
                           f"channel tracks, and Wf {template.wf:g} um gives pad tracks at "
                           f"{', '.join(f'{y:g}' for y in template.tracks if y in template.pad_tracks)} um; "
                           f"use a Wf of {widest_split_wf():g} um or less")
    # Drop the candidates whose nets must cross more tracks than the channel's Metal1 and
    # horizontal Metal2 rows hold. The bound does not depend on the column positions, so
    # no spread step can route them.
    ports = [port for port in schematic.ports if port not in ("VDD", "VSS")]
    bounds = {candidate.columns: place.track_bound(candidate.columns, ports) for group in groups for candidate in group}
    room = routed_tracks(template)
    fitting = [[c for c in group if bounds[c.columns] <= room] for group in groups]
    if not any(fitting):
        raise RoutingError(f"{schematic.cell}: every placement needs at least {min(bounds.values())} routed tracks "
                           f"for the nets that cross one slot, and Wf {template.wf:.2f} um gives {room} "
                           f"({len(template.tracks)} Metal1 and {room - len(template.tracks)} Metal2), "
                           "so no layout is written")
    groups = [group for group in fitting if group]

    for steps in range(place.SPREAD_STEPS + 1):
        spacings = place.spread(place.SPACINGS, steps)
        for group in groups:

            # one model for each set of column positions
            layouts = {}
            for candidate in group:
                kinds = place.kinds(candidate.columns)
                layouts.setdefault(tuple(place.positions(kinds, spacings)), []).append(candidate)

            # Metal1 alone first. Horizontal Metal2 needs every Metal1 track in use and counts
            # as one track more, so a layout takes it only where Metal1 alone routes it not at
            # all and no layout of fewer breaks routes with Metal1 alone. A candidate whose
            # bound passes the Metal1 tracks waits for the Metal2 row.
            best, refused = None, []
            for rows in sorted({0, metal2_rows(steps)}):
                for xs, members in layouts.items():
                    if rows and (xs not in refused or (best and min(c.breaks for c in members) >= best[0][0])):
                        continue
                    members = [c for c in members if bounds[c.columns] <= len(template.tracks) + rows]
                    if not members:
                        refused.append(xs)
                        continue
                    # Try a proof of infeasibility over the columns first, because the full model
                    # took minutes to prove the Metal2-row layouts of AOI22_1 INFEASIBLE. A layout
                    # that it does not refuse is solved in full, unchanged.
                    if proved_infeasible(schematic, template, width_for, members, xs, conflicts, rows):
                        refused.append(xs)
                        continue
                    model = CellModel(schematic, template, width_for, members, xs, conflicts, rows)
                    status, solver = model.solve()
                    if status not in ("OPTIMAL", "INFEASIBLE"):
                        raise RoutingError(f"{schematic.cell}: the placement and routing solve ended {status}, "
                                           f"not OPTIMAL, after {solver.NumConflicts()} conflicts, so no layout "
                                           "is written")
                    if status == "INFEASIBLE":
                        refused.append(xs)
                    elif best is None or model.key(solver) < best[0]:
                        best = (model.key(solver), model._extract(solver, status))
            if best:
                placement, routing = best[1]
                routing.spread = steps
                return placement, routing
    raise RoutingError(f"{schematic.cell}: every placement and routing model ended INFEASIBLE, so no placement "
                       f"of any break count can be routed in {len(template.tracks)} channel tracks, with "
                       f"{routed_tracks(template) - len(template.tracks)} row of horizontal Metal2 at the tightest "
                       f"columns, or with the diffusion columns spread by up to {place.SPREAD_STEPS} steps of "
                       f"{place.SPREAD_STEP:g} um in Metal1 alone, where the nets that cross one slot need at "
                       f"least {min(bounds.values())} routed tracks.{clearance_note(template)}")
