# Exhaustive placement and routing

"""The placement and routing model of route.CellModel, searched without CP-SAT.

The search walks every spread step, break count, finger pattern, order and flip
(place.every_candidate, which joins the candidates of each stage of a multi-stage
cell side by side), every trunk track of every routed net, every pad of every comb
and split half, every stub, jumper and bridge of every diffusion column and every
pair of access points of every pin. A branch is left only where a rule of the model
is already broken, so the least breaks and tracks that it finds are the model's own.
"""

import itertools
import threading
import time
from dataclasses import dataclass

from . import place, route
from .rules import rule, snap
from .template import clearance

MAX_TRANSISTORS = 6

# Search steps before the enumeration stops, which is a failure, never a result
STEPS = 50_000_000

# Search steps of one candidate's turn before the next candidate of its group takes over
TURN = 5_000


class EnumerationError(ValueError):
    pass


class Unroutable(EnumerationError):
    """No candidate routes, with the candidates walked and the steps and seconds it took to show it."""

    def __init__(self, message, candidates, steps, seconds):
        super().__init__(message)
        self.candidates, self.steps, self.seconds = candidates, steps, seconds


@dataclass
class Result:
    cell: str
    breaks: int
    tracks: int
    spread: int
    candidates: int
    steps: int
    seconds: float


class Geometry:
    """Column positions and the Metal1 and Metal2 geometry of one set of candidates."""

    def __init__(self, xs, template, width_for):
        self.xs = list(xs)
        self.slots = len(self.xs)
        self.tracks = len(template.tracks)
        self.heights = list(template.tracks)
        self.pad_tracks = {t for t, y in enumerate(template.tracks) if y in template.pad_tracks}
        self.metal2 = template.metal2_tracks(width_for(snap(self.xs[-1] + place.EDGE)))
        xs, slots = self.xs, self.slots
        self.metal2_x, self.pin_x = route.column_metal(xs, self.metal2)
        self.pin_blocks = route.pin_neighbours(xs, self.pin_x)

        # straps that a vertical pin would come within the pin-to-strap clearance of, by (slot, track)
        self.pin_straps = {}
        limit = clearance(("pin", "strap"), template.clearances)
        for s, t, s2, side, kind, _ in route.pin_strap_conflicts(template, xs, self.metal2_x, self.pin_x,
                                                                  range(slots), limit):
            if abs(s2 - s) > 1:
                raise EnumerationError(f"a pin at slot {s} comes near the strap of slot {s2}, more than one slot "
                                       "away, which the enumeration does not walk")
            self.pin_straps.setdefault((s, t), []).append((s2, side, kind))

        # Metal1 neighbours (M1.b) and Metal2 columns too close (M2.b)
        self.near = {s: [] for s in range(slots)}
        for s, s2 in route.neighbours(xs):
            self.near[s].append(s2)
            self.near[s2].append(s)
        apart = route.METAL2_WIDTH + rule("M2.b")
        self.close = {s: [s2 for s2 in range(slots) if s2 != s and abs(self.metal2_x[s2] - self.metal2_x[s]) < apart - 1e-9]
                      for s in range(slots)}

        # horizontal Metal2: rows, same-row neighbours, Via1 pairs and run ends
        self.rows = set(route.horizontal_rows(template))
        self.m2_near = {s: [] for s in range(slots)}
        for s, s2 in route.horizontal_neighbours(xs):
            self.m2_near[s2].append(s)
        for s, s2 in route.horizontal_neighbours(xs) + route.neighbours(xs):
            if s2 > s + 1:
                raise EnumerationError(f"slots {s} and {s2} are close enough for one net's runs to break a "
                                       "spacing rule across a slot between, which the enumeration does not walk")
        self.via_near = {s: [s2 for s2, s3 in route.via_pairs(xs) if s3 == s] for s in range(slots)}
        self.ends = route.run_ends(xs)
        self.rows_near = [route.rows_near(self.heights, t) for t in range(self.tracks)]

        # column Metal2 against horizontal Metal2: slots near each column, and runs that pass it
        self.band_cells, self.band_links = {}, {}
        for s2 in range(slots):
            self.band_cells[s2], self.band_links[s2] = route.horizontal_near(xs, self.metal2_x[s2])
        self.cells_of_band = {s: [s2 for s2 in range(slots) if s in self.band_cells[s2]] for s in range(slots)}
        self.links_of_band = {s: [s2 for s2 in range(slots) if s - 1 in self.band_links[s2]] for s in range(slots)}

        # a net's own column Metal2 and a run beside it: (column, run slot, next slot toward it)
        self.meets = {}
        for s2, s, toward in route.meeting_runs(xs, self.metal2_x):
            self.meets.setdefault(max(s2, s, s if toward is None else toward), []).append((s2, s, toward))

        # jumper Via1 at a column's Metal2 against trunk Via1s
        self.jumper_vias = {s: [s2 for s2, _ in route.via_pairs(xs, [self.metal2_x[s]])] for s in range(slots)}

        # per Metal2 track: slots of a horizontal via, whether they hold it, blocking columns, pin columns
        access = route.access_geometry(xs, self.metal2, self.metal2_x)
        self.reach = [reach for reach, _, _ in access]
        self.covered = [covered for _, covered, _ in access]
        self.blockers = [blockers for _, _, blockers in access]
        self.pin_slots = [[s for s in range(slots) if self.pin_x[s] == xm] for xm in self.metal2]
        self.pinned = {s for s in range(slots) if self.pin_x[s] is not None}
        self.access_near = [route.horizontal_near(xs, xm, route.ACCESS_HALF_X) for xm in self.metal2]

        # access points of each Metal2 track, counted after the last slot they depend on
        self.counted_after = {}
        for m in range(len(self.metal2)):
            depends = set(self.reach[m] if self.covered[m] else ()) | {s for s in self.pin_slots[m] if s in self.pinned}
            if depends:
                cells, links = self.access_near[m]
                depends |= set(self.blockers[m]) | set(cells) | {s + 1 for s in links}
                self.counted_after.setdefault(max(depends), []).append(m)

        # Metal2 tracks counted after slot s, and the band slots and rows that block each access point
        self.counted_later = [[m for last, ms in self.counted_after.items() if last > s for m in ms]
                              for s in range(slots)]
        self.guard = [[[self._guard(m, t, s) for t in range(self.tracks)] for m in range(len(self.metal2))]
                      for s in range(slots)]

        # earlier slots that the rules at slot s and after still read, for the search state
        self.back = []
        for s in range(slots):
            later = [m for last, ms in self.counted_after.items() if last >= s for m in ms]
            metal1 = ({s2 for s3 in range(s, slots) for s2 in self.near[s3] if s2 < s} | {s - 1, s - 2}
                      | {r for m in later if self.covered[m] for r in self.reach[m] if r < s}
                      | {s2 for s3 in range(s, slots) for s2 in self.via_near[s3] + self.jumper_vias[s3] if s2 < s})
            band = ({s2 for s3 in range(s, slots) for s2 in self.close[s3] if s2 < s}
                    | {b for m in later for b in self.blockers[m] if b < s}
                    | {s2 for s3 in range(s, slots) for s2 in self.cells_of_band[s3] + self.links_of_band[s3]
                       if s2 < s}
                    | {s2 for k, found in self.meets.items() if k >= s for s2, _, _ in found if s2 < s})
            m2 = ({s2 for s3 in range(s, slots) for s2 in self.m2_near[s3] + self.via_near[s3] + self.jumper_vias[s3]
                   + self.band_cells[s3] + [x + d for x in self.band_links[s3] for d in (0, 1)] if s2 < s}
                  | {s - 1, s - 2}
                  | {x + d for m in later for x in self.access_near[m][0] + self.access_near[m][1] for d in (0, 1)
                     if x + d < s}
                  | {x for k, found in self.meets.items() if k >= s for _, s0, toward in found
                     for x in (s0, toward) if x is not None and x < s})
            vias = {s2 for s3 in range(s, slots) for s2 in range(slots) if s2 < s and s3 in self.jumper_vias[s2]}
            pins = {s - 1} | {p for m in later for p in self.pin_slots[m] if p < s}
            low = min([s - 2] + [r for m in later if self.covered[m] for r in self.reach[m]])
            self.back.append(tuple(tuple(sorted(x for x in found if x >= 0)) for found in (metal1, band, pins, m2, vias))
                             + (max(low, 0),))

    def _guard(self, m, t, s):
        """Band (slot, track) pairs, horizontal Metal2 (slot, row) pairs and runs from (slot, row)
        to the slot after, up to slot s, whose metal of any net blocks access point (m, t)."""
        cells, links = self.access_near[m]
        bands = tuple((b, t2) for b in self.blockers[m] if b <= s
                      for t2 in (t - 1, t, t + 1) if 0 <= t2 < self.tracks)
        near = tuple((c, t2) for t2 in self.rows_near[t] for c in cells if c <= s)
        runs = tuple((c, t2) for t2 in self.rows_near[t] for c in links if c + 1 <= s)
        return bands, near, runs


class Conflict(Exception):
    pass


class Abandoned(Exception):
    pass


class Search:
    # trunk row layers of a covered slot, Metal1 first
    LAYERS = (("m1",), ("m1", "m2"), ("m2",))

    """Routing of one candidate in at most a given number of tracks, slot by slot from the left.

    At each slot the search decides which routed nets cover it, with its trunk track
    where a net's cover starts and the layers on the trunk row (Metal1, horizontal Metal2
    or both), the pads, the stub, jumper or bridge of each diffusion piece and the
    vertical pins. The rules that read a whole slot are settled once it is filled. An
    access point needs nothing new, so once the search has passed every slot that it
    depends on, each one that the rules allow is counted. A state after a slot that has
    failed before fails again: the state holds the covers and trunks, the Metal1, Metal2
    and pins of the slots that later rules look back on, the open requirements, the
    pads, the access counts and the tracks in use.
    """

    def __init__(self, cell, candidate, geometry, ports, counter):
        self.cell, self.geometry, self.ports, self.counter = cell, geometry, list(ports), counter
        g = geometry
        self.columns = candidate.columns
        found = candidate.pieces()
        for port in ports:
            if port not in found:
                raise EnumerationError(f"{cell}: port {port} reaches no transistor")
        self.nets = sorted(net for net, pieces in found.items() if net in ports or len(pieces) > 1)
        self.combs = [(net, piece[1], piece[2]) for net in self.nets for piece in found[net]
                      if piece[0] in ("gate", "gate_n", "gate_p")]
        self.gated = {net for net, _, _ in self.combs}

        # NMOS and PMOS gate nets of every split column
        self.splits = [(nmos, pmos) for _, nmos, pmos in place.splits(candidate.columns)]

        # slots that each net covers whatever else is chosen: its diffusion pieces, the
        # slot of a split half, and between two combs, from the last gate of the first to
        # the first gate of the last
        self.must = {}
        for net in self.nets:
            slots = [piece[1] for piece in found[net] if piece[0] != "gate"]
            combs = [(first, last) for comb, first, last in self.combs if comb == net]
            if len(combs) > 1:
                slots += [min(last for _, last in combs), max(first for first, _ in combs)]
            self.must[net] = (min(slots), max(slots)) if slots else None
        crossing = [sum(span is not None and span[0] <= s <= span[1] for span in self.must.values())
                    for s in range(g.slots)]
        self.crossing = crossing
        self.density = max(crossing or [0])

        # a net of one comb and no diffusion takes one more track at its pad
        for net, first, last in self.combs:
            if self.must[net] is None:
                self.density = max(self.density, 1 + min(crossing[first:last + 1]))

        # routed pieces of each diffusion column: (nmos net or None, pmos net or None)
        self.column = {}
        for slot, (kind, nmos, pmos) in enumerate(candidate.columns):
            if kind == "diffusion":
                n = nmos if nmos in self.nets else None
                p = pmos if pmos in self.nets else None
                if n or p:
                    self.column[slot] = (n, p)
        self.empty = (None,) * g.tracks
        self.turns, self.place, self.spent = None, 0, 0
        if sum(len(ms) for ms in g.counted_after.values()) * g.tracks < 2:
            raise EnumerationError(f"{cell}: pin {self.ports[0]} has fewer than two possible access points")

    def _step(self):
        self.counter[0] += 1
        if self.counter[0] > STEPS:
            raise EnumerationError(f"{self.cell}: the enumeration stopped after {STEPS} search steps, "
                                   "so it proves nothing")
        if self.turns is not None:
            self.spent += 1
            if self.spent == TURN:
                self.spent = 0
                self.turns.hand_over(self.place)

    def routes(self, limit):
        """True if the candidate routes with at most limit tracks in use."""
        g = self.geometry
        self.limit = limit
        self.trunk = {net: None for net in self.nets}
        self.cover = {net: (None, None) for net in self.nets}
        self.metal1 = [self.empty] * g.slots
        self.band = [self.empty] * g.slots
        self.m2 = [self.empty] * g.slots
        self.pins = [frozenset()] * g.slots
        self.vias = [frozenset()] * g.slots
        self.stubs = [frozenset()] * g.slots
        self.ways = [frozenset()] * g.slots
        self.pad_at = [frozenset()] * g.slots
        self.until = {net: None for net in self.nets}
        self.run = {net: None for net in self.nets}
        self.padded, self.pending, self.in_use = frozenset(), frozenset(), frozenset()
        self.pending_m2 = frozenset()
        self.found = {net: 0 for net in self.ports}
        self.failed = {}
        return self.density <= limit and self._slot(0)

    # rules of one slot
    def _covers(self, net, s):
        start, stop = self.cover[net]
        return start is not None and start <= s and (stop is None or s < stop)

    def _metal1(self, net, s, t):
        g = self.geometry
        row = self.metal1[s]
        if row[t] not in (None, net):
            raise Conflict
        for s2 in g.near[s]:
            if s2 < s and self.metal1[s2][t] not in (None, net):
                raise Conflict
        for s2 in (s - 1, s):
            if s2 >= 0 and s in g.pin_blocks.get(s2, ()):
                for other, t2 in self.pins[s2]:
                    if other != net and t in (t2 - 1, t2 + 2):
                        raise Conflict
        self.metal1[s] = row[:t] + (net,) + row[t + 1:]

    def _band(self, net, s, t):
        g = self.geometry
        row = self.band[s]
        if any(row[t2] not in (None, net) for t2 in (t - 1, t, t + 1) if 0 <= t2 < g.tracks):
            raise Conflict
        for s2 in g.close[s]:
            if s2 < s and any(self.band[s2][t2] is not None for t2 in (t - 1, t, t + 1) if 0 <= t2 < g.tracks):
                raise Conflict

        # another net's horizontal Metal2 near the column
        for t2 in g.rows_near[t]:
            for s2 in g.band_cells[s]:
                if s2 <= s and self.m2[s2][t2] not in (None, net):
                    raise Conflict
            for s2 in g.band_links[s]:
                if s2 + 1 <= s and self.m2[s2][t2] not in (None, net) and self.m2[s2][t2] == self.m2[s2 + 1][t2]:
                    raise Conflict
        self.band[s] = row[:t] + (net,) + row[t + 1:]

    def _m2h(self, net, s, t):
        g = self.geometry
        if t not in g.rows:
            raise Conflict
        row = self.m2[s]
        if row[t] not in (None, net):
            raise Conflict
        for s2 in g.m2_near[s]:
            if self.m2[s2][t] not in (None, net):
                raise Conflict

        # another net's column Metal2 near the run
        for t2 in g.rows_near[t]:
            for s2 in g.cells_of_band[s]:
                if s2 <= s and self.band[s2][t2] not in (None, net):
                    raise Conflict
            if s > 0 and self.m2[s - 1][t] == net:
                for s2 in g.links_of_band[s]:
                    if s2 <= s and self.band[s2][t2] not in (None, net):
                        raise Conflict
        self._use(("m2", t))
        self.m2[s] = row[:t] + (net,) + row[t + 1:]

    def _use(self, t):
        if t not in self.in_use:
            if len(self.in_use) >= self.limit:
                raise Conflict
            rows = [used for used in self.in_use if isinstance(used, tuple)]
            if isinstance(t, tuple) and len(rows) >= route.METAL2_ROWS:
                raise Conflict
            self.in_use = self.in_use | {t}

    def _used_up(self):
        """Horizontal Metal2 only once every Metal1 track is in use."""
        metal1 = [used for used in self.in_use if not isinstance(used, tuple)]
        return len(metal1) == self.geometry.tracks or len(metal1) == len(self.in_use)

    def _cover(self, net, s, on, track=None, layers=("m1",)):
        start, stop = self.cover[net]
        if on:
            if start is None:
                self.cover[net] = (s, None)
                self.trunk[net] = track
                self._use(track)
                self._apart(net)
            if "m1" in layers:
                self._metal1(net, s, self.trunk[net])
            if "m2" in layers:
                self._m2h(net, s, self.trunk[net])
        elif start is not None and stop is None:
            self.cover[net] = (start, s)

    def _apart(self, net):
        """The PMOS half of a split column takes a trunk at least SPLIT_APART above the NMOS half's."""
        heights = self.geometry.heights
        for nmos, pmos in self.splits:
            if net in (nmos, pmos) and self.trunk[nmos] is not None and self.trunk[pmos] is not None:
                if heights[self.trunk[pmos]] - heights[self.trunk[nmos]] < route.SPLIT_APART - 1e-9:
                    raise Conflict

    def _pad(self, net, first, s):
        if not self._covers(net, s):
            raise Conflict
        self.padded = self.padded | {(net, first)}
        self.pad_at[s] = self.pad_at[s] | {net}

    def _way(self, net, side, s, way):
        g = self.geometry
        t = self.trunk[net]
        reach = range(0, t + 1) if side == "n" else range(t, g.tracks)
        if way == "stub":
            for t2 in reach:
                self._metal1(net, s, t2)
            self.stubs[s] = self.stubs[s] | {net}
            return
        meets = self.m2[s][t] == net
        shift = g.metal2_x[s] - g.xs[s]
        if abs(shift) > 1e-9:
            beside = s + (1 if shift > 0 else -1)
            if not 0 <= beside < g.slots:
                raise Conflict
            if beside < s and (not self._covers(net, beside) or (meets and self.m2[beside][t] != net)):
                raise Conflict
            if beside > s:
                self.pending = self.pending | {net}
                if meets:
                    self.pending_m2 = self.pending_m2 | {(net, beside)}
        if not meets:
            self.vias[s] = self.vias[s] | {net}
        for t2 in reach:
            self._band(net, s, t2)

    def _column(self, s, n, p, way):
        way_n, way_p, bridge = way
        self.ways[s] = frozenset([(n, "n", way_n)] * bool(way_n) + [(p, "p", way_p)] * bool(way_p)
                                 + [(n, "n", "bridge"), (n, "p", "bridge")] * bool(bridge))
        if way_n:
            self._way(n, "n", s, way_n)
        if way_p:
            self._way(p, "p", s, way_p)
        if bridge:
            for t in range(self.geometry.tracks):
                self._band(n, s, t)

    def _pin(self, net, s, t):
        if not self._covers(net, s) or self.trunk[net] not in (t, t + 1):
            raise Conflict
        self._use(t)
        self._use(t + 1)
        for s2 in self.geometry.pin_blocks[s]:
            if s2 <= s:
                for t2 in (t - 1, t + 2):
                    if 0 <= t2 < self.geometry.tracks and self.metal1[s2][t2] not in (None, net):
                        raise Conflict
        self._metal1(net, s, t)
        self._metal1(net, s, t + 1)
        for s2, side, kind in self.geometry.pin_straps.get((s, t), ()):
            if self._too_near(net, s2, side, kind, s2 <= s):
                raise Conflict
        self.pins[s] = self.pins[s] | {(net, t)}

    def _too_near(self, net, s2, side, kind, decided):
        """Whether a pin of net breaks the pin-to-strap clearance to the strap of this kind at slot s2.
        While column s2 is not yet decided, only what its candidate column fixes is read."""
        kind_of, nmos, pmos = self.columns[s2]
        if kind_of != "diffusion":
            return False
        strap = nmos if side == "n" else pmos
        if kind == "rail":
            return strap == place.RAILS[side]
        if kind == "inner":
            if strap not in self.nets:
                return False
            if strap != net:
                return True
            return decided and (net, side, "stub") not in self.ways[s2]
        return decided and any(way == "bridge" or (way == "jumper" and other_side == side)
                               for _, other_side, way in self.ways[s2])

    # state of the search
    def _key(self, s, index, needed):
        """Everything that the rest of the search reads: stage index, covers and trunks, the
        slots that later rules look back on, with slot s as far as it is filled, and the rest."""
        metal1, band, pins, m2, vias, low = self.geometry.back[s]
        covers = []
        for net in self.nets:
            start, stop = self.cover[net]
            covers.append((None if start is None else max(start, low), None if stop is None else max(stop, low),
                           self.trunk[net], self.until[net], self.run[net]))
        window = (tuple(self.metal1[s2] for s2 in metal1), tuple(self.band[s2] for s2 in band),
                  tuple(self.pins[s2] for s2 in pins), tuple(self.m2[s2] for s2 in m2),
                  tuple(self.vias[s2] for s2 in vias), self.stubs[s - 1] if s else frozenset(),
                  self.ways[s - 1] if s else frozenset(),
                  self.metal1[s], self.band[s], self.pins[s], self.m2[s], self.vias[s], self.stubs[s], self.ways[s],
                  self.pad_at[s])
        return (s, index, needed, tuple(covers), window, self.pending, self.pending_m2, self.padded)

    def _failed_before(self, key):
        """A state fails if one like it failed with as many access points found and no more tracks in use."""
        found = tuple(self.found[net] for net in self.ports)
        return any(all(a <= b for a, b in zip(found, other)) and used <= self.in_use
                   for other, used in self.failed.get(key, ()))

    def _save(self, s):
        return (self.metal1[s], self.band[s], self.pins[s], self.m2[s], self.vias[s], self.stubs[s], self.ways[s],
                self.pad_at[s],
                dict(self.trunk), dict(self.cover), dict(self.until), dict(self.run), self.padded, self.pending,
                self.pending_m2, dict(self.found), self.in_use)

    def _restore(self, s, saved):
        (self.metal1[s], self.band[s], self.pins[s], self.m2[s], self.vias[s], self.stubs[s], self.ways[s],
         self.pad_at[s], trunk, cover, until, run, self.padded, self.pending, self.pending_m2, found, self.in_use) = saved
        self.trunk, self.cover, self.until, self.found = dict(trunk), dict(cover), dict(until), dict(found)
        self.run = dict(run)

    # search
    def _slot(self, s):
        g = self.geometry
        if s == g.slots:
            return (not self.pending and all(self.cover[net][0] is not None for net in self.nets)
                    and all(count == 2 for count in self.found.values()) and self._landed(s)
                    and all(self.run[net] is not False for net in self.nets) and self._used_up())
        self.metal1[s], self.band[s], self.pins[s] = self.empty, self.empty, frozenset()
        self.m2[s], self.vias[s], self.stubs[s], self.pad_at[s] = self.empty, frozenset(), frozenset(), frozenset()
        self.ways[s] = frozenset()
        n, p = self.column.get(s, (None, None))
        needed = frozenset(self.pending | {net for net in (n, p) if net}
                           | {net for net, span in self.must.items() if span and span[0] <= s <= span[1]}
                           | {net for net, until in self.until.items() if until is not None and until >= s})
        self.pending = frozenset()

        # needed covers, the diffusion column, other covers, pads and pins
        first = sorted(needed)
        stages = [lambda net=net: self._cover_options(net, s, True) for net in first]
        if n or p:
            stages.append(lambda: [lambda way=way: self._column(s, n, p, way) for way in self._ways(n, p)])
        stages += [lambda net=net: self._cover_options(net, s, False) for net in self.nets if net not in needed]
        stages += [lambda comb=comb: self._pad_options(comb, s) for comb in self.combs]
        if s in g.pinned:
            stages += [lambda net=net: self._pin_options(net, s) for net in self.ports]
        return self._fill(s, stages, 0, needed)

    def _fill(self, s, stages, index, needed):
        """Options of each stage of slot s in turn, then the access points and the next slot.
        A state that has failed before fails again."""
        if index == len(stages):
            return self._settle(s) and self._count(s) and self._slot(s + 1)
        options = stages[index]()
        if len(options) == 1:
            self._step()
            try:
                options[0]()
            except Conflict:
                return False
            return self._fill(s, stages, index + 1, needed)
        key = self._key(s, index, needed)
        if self._failed_before(key):
            return False
        saved = self._save(s)
        for option in options:
            self._step()
            try:
                option()
            except Conflict:
                self._restore(s, saved)
                continue
            if self._fill(s, stages, index + 1, needed):
                return True
            self._restore(s, saved)
        self.failed.setdefault(key, []).append((tuple(self.found[net] for net in self.ports), self.in_use))
        return False

    # rules of a filled slot
    def _layers(self, net, s):
        """Metal1 and horizontal Metal2 of a net on its trunk row at slot s."""
        t = self.trunk[net]
        if t is None or not 0 <= s < self.geometry.slots:
            return False, False
        return self.metal1[s][t] == net, self.m2[s][t] == net

    def _crossed(self, net, s, t):
        """Whether another net has Metal1 on row t at slot s."""
        return 0 <= s < self.geometry.slots and self.metal1[s][t] not in (None, net)

    def _landed(self, s):
        """The Metal1 under each trunk Via1 at slot s - 1 holds M1.d: Metal1 beside it, a stub or a pin."""
        for net in self.nets:
            if all(self._layers(net, s - 1)):
                t = self.trunk[net]
                held = (self._layers(net, s - 2)[0] or self._layers(net, s)[0] or net in self.stubs[s - 1]
                        or any(other == net and t in (t2, t2 + 1) for other, t2 in self.pins[s - 1]))
                if not held:
                    return False
        return True

    def _settle(self, s):
        """Rules that read the whole of slot s and the slots before it."""
        g = self.geometry

        # pins of the slot before against the straps and landings of this column
        for net, t in self.pins[s - 1] if s else ():
            if any(s2 == s and self._too_near(net, s2, side, kind, True)
                   for s2, side, kind in g.pin_straps.get((s - 1, t), ())):
                return False

        # a jumper at s - 1 that meets horizontal Metal2 over its own Metal2 track
        due = {(net, slot) for net, slot in self.pending_m2 if slot == s}
        if any(not self._layers(net, s)[1] for net, _ in due):
            return False
        self.pending_m2 = self.pending_m2 - due
        for net in self.nets:
            t = self.trunk[net]
            if t is None:
                continue
            m1, m2 = self._layers(net, s)
            before = self._layers(net, s - 1)

            # pads on Metal1, and two covered slots side by side sharing a layer
            if net in self.pad_at[s] and not m1:
                return False
            if (m1 or m2) and any(before) and not ((m1 and before[0]) or (m2 and before[1])):
                return False

            # Via1s keep V1.b: trunk Via1s, and jumper Via1s onto Metal1
            if m1 and m2:
                if any(all(self._layers(net, s2)) for s2 in g.via_near[s]):
                    return False
                if any(net in self.vias[s2] for s2 in range(s + 1) if s in g.jumper_vias[s2]):
                    return False
            if net in self.vias[s] and any(all(self._layers(net, s2)) for s2 in g.jumper_vias[s] if s2 <= s):
                return False

            # a run of horizontal Metal2 long enough for M2.d
            until = self.until[net]
            if until is not None and s <= until and not m2:
                return False
            if m2 and not before[1]:
                if g.ends[s] is None:
                    return False
                self.until[net] = g.ends[s]
            elif until is not None and s >= until:
                self.until[net] = None

            # each run passes another net's Metal1 on its row at some slot of Metal2 alone
            if before[1] and not before[0] and self._crossed(net, s, t):
                self.run[net] = True
            if m2 and not before[1]:
                self.run[net] = False
            if m2 and not m1 and (self._crossed(net, s - 1, t) or self._crossed(net, s, t)):
                self.run[net] = True
            if before[1] and not m2:
                if not self.run[net]:
                    return False
                self.run[net] = None

            # a net's own column Metal2 meets its run or keeps M2.b from it
            for s2, s0, toward in g.meets.get(s, ()):
                if (self.band[s2][t] == net and self._layers(net, s0)[1]
                        and (toward is None or not self._layers(net, toward)[1])):
                    return False
        return self._landed(s)

    # options of each stage
    def _cover_options(self, net, s, needed):
        """Leave the slot, cover it, or start here on each track that the net may take, with
        Metal1, horizontal Metal2 or both on the trunk row."""
        g = self.geometry
        start, stop = self.cover[net]
        if stop is not None:
            return [] if needed else [lambda: None]
        # leave out the options that must clash, which would each take a step to fail
        on = []
        if start is None:
            tracks = sorted(g.pad_tracks) if net in self.gated else range(g.tracks)
            on = [lambda t=t, layers=layers: self._cover(net, s, True, t, layers)
                  for t in tracks for layers in self._layer_options(net, s, t)
                  if not self._clashes(net, s, t, layers, True)]
        else:
            on = [lambda layers=layers: self._cover(net, s, True, layers=layers)
                  for layers in self._layer_options(net, s, self.trunk[net])
                  if not self._clashes(net, s, self.trunk[net], layers, False)]
        if needed:
            return on
        if not self._useful(net, s):
            return [lambda: self._cover(net, s, False)]
        return on + [lambda: self._cover(net, s, False)]

    def _clashes(self, net, s, t, layers, new):
        """Whether covering slot s on track t with these layers must raise Conflict: another net's
        Metal1 on the row at slot s or a slot near it, or more tracks or Metal2 rows in use than allowed."""
        g = self.geometry
        if "m1" in layers:
            if self.metal1[s][t] not in (None, net):
                return True
            for s2 in g.near[s]:
                if s2 < s and self.metal1[s2][t] not in (None, net):
                    return True
        added = {t} if new else set()
        if "m2" in layers:
            row = ("m2", t)
            if row not in self.in_use and sum(isinstance(used, tuple) for used in self.in_use) >= route.METAL2_ROWS:
                return True
            added.add(row)
        return len(self.in_use | added) > self.limit

    def _layer_options(self, net, s, t):
        """Layers on the trunk row at slot s that the rules of a settled slot can still pass.

        After Metal1 alone the next slot holds Metal1 (a Via1 over it adds Metal2), after
        Metal2 alone it holds Metal2, a Via1 keeps V1.b from the one before it, and a run
        of Metal2 runs on until it holds M2.d. Horizontal Metal2 is only placed here, so
        each option left out would fail when the slot is settled, or reaches the same slot
        as one kept, where a stub, pad or pin adds the Metal1 later.
        """
        g = self.geometry
        if t not in g.rows:
            return self.LAYERS[:1]
        if self.limit <= g.tracks:
            # horizontal Metal2 needs every Metal1 track and one more
            return self.LAYERS[:1]
        m1, m2 = self._layers(net, s - 1) if self.trunk[net] == t else (False, False)
        options = list(self.LAYERS)
        if m1 and not m2:
            options.remove(("m2",))
        if m2 and not m1:
            options.remove(("m1",))
        if m1 and m2 and s - 1 in g.via_near[s]:
            options.remove(("m1", "m2"))
        if self.until[net] is not None and self.until[net] >= s:
            options = [layers for layers in options if "m2" in layers]
        if not m2 and g.ends[s] is None:
            options = [layers for layers in options if "m2" not in layers]
        return options

    def _useful(self, net, s):
        """Whether covering slot s, which nothing needs, can help: metal beyond that only blocks.

        A pin short of two access points may use it, a comb not yet padded may, the jumper
        of the first piece may need the slot before it, a run of horizontal Metal2 may
        start up to two slots before the first piece to hold M2.d, and horizontal Metal2
        at the slot before may run on or need Metal1 beside its Via1.
        """
        span = self.must[net]
        if net in self.ports and self.found[net] < 2:
            return True
        if any(comb == net and (comb, first) not in self.padded for comb, first, _ in self.combs):
            return True
        if self._layers(net, s - 1)[1]:
            return True
        return bool(span) and span[0] - 2 <= s < span[0]

    def _ways(self, n, p):
        """Ways of one diffusion column: (nmos way, pmos way, bridge), none larger than needed."""
        ways = ("stub", "jumper")
        if n and p and n == p:
            yield from ((a, b, False) for a in ways for b in ways)
            yield from ((a, None, True) for a in ways)
            yield from ((None, b, True) for b in ways)
        else:
            yield from ((a, b, False) for a in (ways if n else (None,)) for b in (ways if p else (None,)))

    def _pad_options(self, comb, s):
        net, first, last = comb
        if not first <= s <= last or (net, first) in self.padded:
            return [lambda: None]
        if self._pad_clashes(net, s):
            return [] if s == last else [lambda: None]
        pad = lambda: self._pad(net, first, s)
        return [pad] if s == last else [lambda: None, pad]

    def _pad_clashes(self, net, s):
        """Whether a pad at slot s must raise Conflict, off the net's cover."""
        return not self._covers(net, s)

    def _pin_options(self, net, s):
        """No pin, or pins on the tracks either side of the trunk, for a pin short of two access points."""
        g = self.geometry
        if self.found[net] == 2 or not self._covers(net, s):
            return [lambda: None]
        tracks = [t for t in (self.trunk[net] - 1, self.trunk[net]) if 0 <= t < g.tracks - 1]
        subsets = [subset for size in range(len(tracks) + 1) for subset in itertools.combinations(tracks, size)
                   if not self._pins_clash(net, s, subset)]
        return [lambda subset=subset: [self._pin(net, s, t) for t in subset] for subset in subsets]

    def _pins_clash(self, net, s, subset):
        """Whether pins on these tracks must raise Conflict: another net's Metal1 beside a pin,
        or more tracks in use than allowed."""
        g = self.geometry
        for t in subset:
            for s2 in g.pin_blocks[s]:
                if s2 <= s:
                    for t2 in (t - 1, t + 2):
                        if 0 <= t2 < g.tracks and self.metal1[s2][t2] not in (None, net):
                            return True
        return len(self.in_use | {t + d for t in subset for d in (0, 1)}) > self.limit

    # access points
    def _count(self, s):
        """Access points of the Metal2 tracks whose last slot is s; False where a pin can no longer reach two."""
        g = self.geometry
        for m in g.counted_after.get(s, ()):
            for net in self.ports:
                for t in range(g.tracks):
                    if self.found[net] < 2 and self._open(net, m, t, s):
                        self.found[net] += 1

        # the points after slot s that no metal blocks yet, read once for every pin short of two
        short = [net for net in self.ports if self.found[net] < 2]
        if not short:
            return True
        points = [(m, t) for m in g.counted_later[s] for t in range(g.tracks) if not self._blocked(m, t, s)]
        for net in short:
            need = 2 - self.found[net]
            for m, t in points:
                if self._reaches(net, m, t, s):
                    need -= 1
                    if not need:
                        break
            else:
                return False
        return True

    def _open(self, net, m, t, s):
        """Whether access point (m, t) of net holds, or after slot s still may."""
        return not self._blocked(m, t, s) and self._reaches(net, m, t, s)

    def _blocked(self, m, t, s):
        """Whether column Metal2 or horizontal Metal2 of any net up to slot s blocks access point (m, t)."""
        bands, near, runs = self.geometry.guard[s][m][t]
        band, m2 = self.band, self.m2
        for b, t2 in bands:
            if band[b][t2] is not None:
                return True
        for c, t2 in near:
            if m2[c][t2] is not None:
                return True
        for c, t2 in runs:
            if m2[c][t2] is not None and m2[c][t2] == m2[c + 1][t2]:
                return True
        return False

    def _reaches(self, net, m, t, s):
        """Whether net's trunk or a pin of it reaches access point (m, t), or after slot s still may."""
        g = self.geometry
        start, stop = self.cover[net]
        trunk = self.trunk[net]
        if g.covered[m] and trunk in (t, None):
            for r in g.reach[m]:
                if r <= s:
                    if not (start is not None and start <= r and (stop is None or r < stop)
                            and self.metal1[r][t] == net):
                        break
                elif not (stop is None and self._room(net, t, r)):
                    break
            else:
                return True
        for p in g.pin_slots[m]:
            if p in g.pinned:
                for t2 in (t - 1, t):
                    if 0 <= t2 < g.tracks - 1:
                        if p <= s:
                            if (net, t2) in self.pins[p]:
                                return True
                        elif (stop is None and trunk in (t2, t2 + 1, None)
                              and self._room(net, t2, p) and self._room(net, t2 + 1, p)):
                            return True
        return False

    def _room(self, net, t, r):
        """Whether net may yet take track t at a later slot r: the nets that must cover r
        leave a track over, and where the row holds no horizontal Metal2, no other open
        cover must run on it that far."""
        span = self.must[net]
        if self.crossing[r] - bool(span and span[0] <= r <= span[1]) >= self.limit:
            return False
        if t in self.geometry.rows:
            return True
        return not any(other != net and self.trunk[other] == t and self.cover[other][0] is not None
                       and self.cover[other][1] is None and self.must[other] and self.must[other][1] >= r
                       for other in self.nets)


class Turns:
    """Candidates of one group searched at one limit in turns of TURN steps.

    Whether any candidate routes does not depend on the order of their searches, so the
    walk stops at the first candidate that routes and the others need no proof at this
    limit. Every other turn goes to the first candidate still searching, which finds a
    candidate early in the list in about twice the steps of the plain walk in list order,
    and the turns between go round all the candidates, which finds one late in the list
    without first proving every one before it.
    Each search runs in a thread of its own, but a thread runs only while it holds its
    baton and hands it on after a fixed count of steps, so the steps and the answer never
    depend on timing.
    """

    def __init__(self, searches, limit):
        self.searches, self.limit = searches, limit
        self.batons = [threading.Semaphore(0) for _ in searches]
        self.ended = threading.Semaphore(0)
        self.done = [False] * len(searches)
        self.routed, self.error, self.closing = False, None, False
        self.turn, self.cursor = 0, 0

    def walk(self):
        threads = [threading.Thread(target=self._run, args=(place,), daemon=True)
                   for place in range(len(self.searches))]
        for place, search in enumerate(self.searches):
            search.turns, search.place, search.spent = self, place, 0
        for thread in threads:
            thread.start()
        self.batons[0].release()
        self.ended.acquire()

        # wake the threads left waiting one at a time, each to give up its search
        self.closing = True
        for place, thread in enumerate(threads):
            if not self.done[place]:
                self.batons[place].release()
            thread.join()
        for search in self.searches:
            search.turns = None
        if self.error is not None:
            raise self.error
        return self.routed

    def _run(self, place):
        self.batons[place].acquire()
        try:
            if not self.closing and self.searches[place].routes(self.limit):
                self.routed = True
        except Abandoned:
            pass
        except BaseException as error:
            self.error = error
        self.done[place] = True
        if self.closing:
            return
        following = self._following()
        if self.routed or self.error is not None or following is None:
            self.ended.release()
        else:
            self.batons[following].release()

    def _following(self):
        """The next turn's candidate: the first one still searching, or the next one round."""
        live = [place for place, done in enumerate(self.done) if not done]
        if not live:
            return None
        self.turn += 1
        if self.turn % 2 == 0:
            return live[0]
        self.cursor = next((place for place in live if place > self.cursor), live[0])
        return self.cursor

    def hand_over(self, place):
        """Pass the baton on and wait for it to come back."""
        following = self._following()
        if following == place:
            return
        self.batons[following].release()
        self.batons[place].acquire()
        if self.closing:
            raise Abandoned


def any_routes(searches, limit):
    """Whether any of a group's candidates routes with at most limit tracks in use."""
    # a candidate denser than the limit fails before its first step
    live = [search for search in searches if search.density <= limit]
    if len(live) < 2:
        return any(search.routes(limit) for search in live)
    return Turns(live, limit).walk()


def refuse(schematic):
    count = len(getattr(schematic, "transistors", ()) or ())
    if count > MAX_TRANSISTORS:
        raise EnumerationError(f"{schematic.cell}: {count} transistors, more than the {MAX_TRANSISTORS} "
                               "that the exhaustive enumeration walks")


def least(schematic, template, width_for):
    """Least breaks, and least tracks at those breaks, as the solver's order of spread steps sets them."""
    refuse(schematic)
    start = time.perf_counter()
    counter = [0]
    ports = [port for port in schematic.ports if port not in ("VDD", "VSS")]
    groups = place.every_candidate(schematic)
    walked = 0
    for steps in range(place.SPREAD_STEPS + 1):
        spacings = place.spread(place.SPACINGS, steps)
        for group in groups:
            geometries, searches = {}, []
            for candidate in group:
                xs = tuple(place.positions(place.kinds(candidate.columns), spacings))
                if xs not in geometries:
                    geometries[xs] = Geometry(xs, template, width_for)
                searches.append(Search(schematic.cell, candidate, geometries[xs], ports, counter))
                walked += 1

            # the fewest tracks in use at which any candidate routes, counted up from the least density
            low = max(1, min(search.density for search in searches))
            for limit in range(low, route.routed_tracks(template, steps) + 1):
                if any_routes(searches, limit):
                    return Result(schematic.cell, group[0].breaks, limit, steps, walked, counter[0],
                                  time.perf_counter() - start)
    raise Unroutable(f"{schematic.cell}: no candidate routes at any break count or spread step", walked, counter[0],
                     time.perf_counter() - start)
