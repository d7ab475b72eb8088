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
import time
from dataclasses import dataclass

from . import place, route
from .rules import rule, snap

MAX_TRANSISTORS = 6

# Search steps before the enumeration stops, which is a failure, never a result
STEPS = 50_000_000


class EnumerationError(ValueError):
    pass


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

        # Metal1 neighbours (M1.b) and Metal2 columns too close (M2.b)
        self.near = {s: [] for s in range(slots)}
        for s, s2 in route.neighbours(xs):
            self.near[s].append(s2)
            self.near[s2].append(s)
        apart = route.METAL2_WIDTH + rule("M2.b")
        self.close = {s: [s2 for s2 in range(slots) if s2 != s and abs(self.metal2_x[s2] - self.metal2_x[s]) < apart - 1e-9]
                      for s in range(slots)}

        # per Metal2 track: slots of a horizontal via, whether they hold it, blocking columns, pin columns
        access = route.access_geometry(xs, self.metal2, self.metal2_x)
        self.reach = [reach for reach, _, _ in access]
        self.covered = [covered for _, covered, _ in access]
        self.blockers = [blockers for _, _, blockers in access]
        self.pin_slots = [[s for s in range(slots) if self.pin_x[s] == xm] for xm in self.metal2]
        self.pinned = {s for s in range(slots) if self.pin_x[s] is not None}

        # access points of each Metal2 track, counted after the last slot they depend on
        self.counted_after = {}
        for m in range(len(self.metal2)):
            depends = set(self.reach[m] if self.covered[m] else ()) | {s for s in self.pin_slots[m] if s in self.pinned}
            if depends:
                depends |= set(self.blockers[m])
                self.counted_after.setdefault(max(depends), []).append(m)

        # earlier slots that the rules at slot s and after still read, for the search state
        self.back = []
        for s in range(slots):
            later = [m for last, ms in self.counted_after.items() if last >= s for m in ms]
            metal1 = {s2 for s3 in range(s, slots) for s2 in self.near[s3] if s2 < s} | {s - 1}
            band = ({s2 for s3 in range(s, slots) for s2 in self.close[s3] if s2 < s}
                    | {b for m in later for b in self.blockers[m] if b < s})
            pins = {s - 1} | {p for m in later for p in self.pin_slots[m] if p < s}
            low = min([s - 1] + [r for m in later if self.covered[m] for r in self.reach[m]])
            self.back.append((tuple(sorted(x for x in metal1 if x >= 0)), tuple(sorted(x for x in band if x >= 0)),
                              tuple(sorted(x for x in pins if x >= 0)), max(low, 0)))


class Conflict(Exception):
    pass


class Search:
    """Routing of one candidate in at most a given number of tracks, slot by slot from the left.

    At each slot the search decides which routed nets cover it, with its trunk track
    where a net's cover starts, the pads, the stub, jumper or bridge of each diffusion
    piece and the vertical pins. An access point needs nothing new, so once the search
    has passed every slot that it depends on, each one that the rules allow is counted.
    A state after a slot that has failed before fails again: the state holds the covers
    and trunks, the Metal1, Metal2 and pins of the slots that later rules look back on,
    the open requirements, the pads, the access counts and the tracks in use.
    """

    def __init__(self, cell, candidate, geometry, ports, counter):
        self.cell, self.geometry, self.ports, self.counter = cell, geometry, list(ports), counter
        g = geometry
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
        if sum(len(ms) for ms in g.counted_after.values()) * g.tracks < 2:
            raise EnumerationError(f"{cell}: pin {self.ports[0]} has fewer than two possible access points")

    def _step(self):
        self.counter[0] += 1
        if self.counter[0] > STEPS:
            raise EnumerationError(f"{self.cell}: the enumeration stopped after {STEPS} search steps, "
                                   "so it proves nothing")

    def routes(self, limit):
        """True if the candidate routes with at most limit tracks in use."""
        g = self.geometry
        self.limit = limit
        self.trunk = {net: None for net in self.nets}
        self.cover = {net: (None, None) for net in self.nets}
        self.metal1 = [self.empty] * g.slots
        self.band = [self.empty] * g.slots
        self.pins = [frozenset()] * g.slots
        self.padded, self.pending, self.in_use = frozenset(), frozenset(), frozenset()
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
        self.band[s] = row[:t] + (net,) + row[t + 1:]

    def _use(self, t):
        if t not in self.in_use:
            if len(self.in_use) >= self.limit:
                raise Conflict
            self.in_use = self.in_use | {t}

    def _cover(self, net, s, on, track=None):
        start, stop = self.cover[net]
        if on:
            if start is None:
                self.cover[net] = (s, None)
                self.trunk[net] = track
                self._use(track)
                self._apart(net)
            self._metal1(net, s, self.trunk[net])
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

    def _way(self, net, side, s, way):
        g = self.geometry
        t = self.trunk[net]
        reach = range(0, t + 1) if side == "n" else range(t, g.tracks)
        if way == "stub":
            for t2 in reach:
                self._metal1(net, s, t2)
            return
        shift = g.metal2_x[s] - g.xs[s]
        if abs(shift) > 1e-9:
            beside = s + (1 if shift > 0 else -1)
            if not 0 <= beside < g.slots:
                raise Conflict
            if beside < s and not self._covers(net, beside):
                raise Conflict
            if beside > s:
                self.pending = self.pending | {net}
        for t2 in reach:
            self._band(net, s, t2)

    def _column(self, s, n, p, way):
        way_n, way_p, bridge = way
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
        self.pins[s] = self.pins[s] | {(net, t)}

    # state of the search
    def _key(self, s, index, needed):
        """Everything that the rest of the search reads: stage index, covers and trunks, the
        slots that later rules look back on, with slot s as far as it is filled, and the rest."""
        metal1, band, pins, low = self.geometry.back[s]
        covers = []
        for net in self.nets:
            start, stop = self.cover[net]
            covers.append((None if start is None else max(start, low), None if stop is None else max(stop, low),
                           self.trunk[net]))
        window = (tuple(self.metal1[s2] for s2 in metal1), tuple(self.band[s2] for s2 in band),
                  tuple(self.pins[s2] for s2 in pins), self.metal1[s], self.band[s], self.pins[s])
        return (s, index, needed, tuple(covers), window, self.pending, self.padded)

    def _failed_before(self, key):
        """A state fails if one like it failed with as many access points found and no more tracks in use."""
        found = tuple(self.found[net] for net in self.ports)
        return any(all(a <= b for a, b in zip(found, other)) and used <= self.in_use
                   for other, used in self.failed.get(key, ()))

    def _save(self, s):
        return (self.metal1[s], self.band[s], self.pins[s], dict(self.trunk), dict(self.cover),
                self.padded, self.pending, dict(self.found), self.in_use)

    def _restore(self, s, saved):
        self.metal1[s], self.band[s], self.pins[s], trunk, cover, self.padded, self.pending, found, self.in_use = saved
        self.trunk, self.cover, self.found = dict(trunk), dict(cover), dict(found)

    # search
    def _slot(self, s):
        g = self.geometry
        if s == g.slots:
            return (not self.pending and all(self.cover[net][0] is not None for net in self.nets)
                    and all(count == 2 for count in self.found.values()))
        self.metal1[s], self.band[s], self.pins[s] = self.empty, self.empty, frozenset()
        n, p = self.column.get(s, (None, None))
        needed = frozenset(self.pending | {net for net in (n, p) if net}
                           | {net for net, span in self.must.items() if span and span[0] <= s <= span[1]})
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
            return self._count(s) and self._slot(s + 1)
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

    # options of each stage
    def _cover_options(self, net, s, needed):
        """Leave the slot, cover it, or start here on each track that the net may take."""
        g = self.geometry
        start, stop = self.cover[net]
        if stop is not None:
            return [] if needed else [lambda: None]
        on = []
        if start is None:
            tracks = sorted(g.pad_tracks) if net in self.gated else range(g.tracks)
            on = [lambda t=t: self._cover(net, s, True, t) for t in tracks]
        else:
            on = [lambda: self._cover(net, s, True)]
        if needed:
            return on
        if not self._useful(net, s):
            return [lambda: self._cover(net, s, False)]
        return on + [lambda: self._cover(net, s, False)]

    def _useful(self, net, s):
        """Whether covering slot s, which nothing needs, can help: metal beyond that only blocks.

        A pin short of two access points may use it, a comb not yet padded may, and the
        jumper of the first piece may need the slot before it.
        """
        span = self.must[net]
        if net in self.ports and self.found[net] < 2:
            return True
        if any(comb == net and (comb, first) not in self.padded for comb, first, _ in self.combs):
            return True
        return bool(span) and s == span[0] - 1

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
        pad = lambda: self._pad(net, first, s)
        return [pad] if s == last else [lambda: None, pad]

    def _pin_options(self, net, s):
        """No pin, or pins on the tracks either side of the trunk, for a pin short of two access points."""
        g = self.geometry
        if self.found[net] == 2 or not self._covers(net, s):
            return [lambda: None]
        tracks = [t for t in (self.trunk[net] - 1, self.trunk[net]) if 0 <= t < g.tracks - 1]
        subsets = [subset for size in range(len(tracks) + 1) for subset in itertools.combinations(tracks, size)]
        return [lambda subset=subset: [self._pin(net, s, t) for t in subset] for subset in subsets]

    # access points
    def _count(self, s):
        """Access points of the Metal2 tracks whose last slot is s; False where a pin can no longer reach two."""
        g = self.geometry
        for m in g.counted_after.get(s, ()):
            for net in self.ports:
                for t in range(g.tracks):
                    if self.found[net] < 2 and self._open(net, m, t, s):
                        self.found[net] += 1
        return all(self.found[net] + self._hope(net, s) >= 2 for net in self.ports)

    def _open(self, net, m, t, s):
        """Whether access point (m, t) of net holds, or after slot s still may."""
        g = self.geometry
        if any(b <= s and self.band[b][t2] is not None
               for b in g.blockers[m] for t2 in (t - 1, t, t + 1) if 0 <= t2 < g.tracks):
            return False
        start, stop = self.cover[net]
        trunk = self.trunk[net]
        if g.covered[m] and trunk in (t, None):
            if all(self._covers(net, r) if r <= s else stop is None and self._room(net, t, r)
                   for r in g.reach[m]):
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
        """Whether net may yet take track t at a later slot r: no other open cover must run
        on it that far, and the nets that must cover r leave a track over."""
        span = self.must[net]
        if self.crossing[r] - bool(span and span[0] <= r <= span[1]) >= self.limit:
            return False
        return not any(other != net and self.trunk[other] == t and self.cover[other][0] is not None
                       and self.cover[other][1] is None and self.must[other] and self.must[other][1] >= r
                       for other in self.nets)

    def _hope(self, net, s):
        """Access points still open to a pin after slot s, up to two."""
        g = self.geometry
        count = 0
        for last, ms in g.counted_after.items():
            if last > s:
                for m in ms:
                    for t in range(g.tracks):
                        if self._open(net, m, t, s):
                            count += 1
                            if count >= 2:
                                return count
        return count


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
            geometries, best = {}, None
            for candidate in group:
                xs = tuple(place.positions(place.kinds(candidate.columns), spacings))
                if xs not in geometries:
                    geometries[xs] = Geometry(xs, template, width_for)
                search = Search(schematic.cell, candidate, geometries[xs], ports, counter)
                walked += 1

                # routes at all, then in fewer tracks while it can
                top = len(template.tracks) if best is None else best - 1
                if top < 1 or not search.routes(top):
                    continue
                best = top
                while best > 1 and search.routes(best - 1):
                    best -= 1
            if best is not None:
                return Result(schematic.cell, group[0].breaks, best, steps, walked, counter[0],
                              time.perf_counter() - start)
    raise EnumerationError(f"{schematic.cell}: no candidate routes at any break count or spread step")
