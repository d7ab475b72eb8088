# Placement and routing model

import dataclasses

import pytest

from amplegate import library, place, route, schematic
from amplegate.function import parse
from amplegate.place import Placement, PlacementError, Slot
from amplegate.route import RoutingError
from amplegate.rules import GATE_LENGTH, rule
from amplegate.schematic import Schematic, Transistor
from amplegate.template import CONTACT, Template


def logic_cells(repository):
    return [entry for entry in library.load(repository / "library" / "cells.toml") if entry.role == "logic"]


def netlist_of(entry):
    return schematic.build(entry.name, parse(entry.function), entry.drive, entry.wf)


def solved(entry, netlist=None, conflicts=route.CONFLICTS):
    template = Template(entry.wf)
    return route.solve(netlist or netlist_of(entry), template, template.width_for, conflicts)


@pytest.fixture(scope="module")
def cells(repository):
    return {entry.name: entry for entry in logic_cells(repository)}


@pytest.fixture(scope="module")
def layouts(cells):
    found = {}
    for name, entry in cells.items():
        print(f"solving {name}")
        found[name] = solved(entry)
    return found


# track count against the template
def test_nets_fit_the_tracks(cells, layouts):
    for name, (placement, routing) in layouts.items():
        tracks = len(Template(cells[name].wf).tracks)
        cut = max(placement.crossings())
        beside = max(placement.beside_pads(routing.pads))
        print(f"{name}: {cut} nets across the busiest cut, {beside} tracks beside the busiest pad, "
              f"{tracks} tracks at Wf {cells[name].wf:g}")
        assert cut <= tracks and beside <= tracks
        assert routing.density <= routing.tracks <= tracks


def test_every_cell_solves_to_optimal(cells, layouts):
    for name, (_, routing) in layouts.items():
        print(f"{name}: {routing.status} after {routing.conflicts} conflicts, "
              f"{routing.breaks} breaks, {routing.tracks} tracks")
        assert routing.status == "OPTIMAL"
        assert routing.conflicts < route.CONFLICTS


# density counts on a hand-made row
def row(*columns):
    slots = []
    for n, column in enumerate(columns):
        if column == "|":
            slots.append(Slot("gap", x=n))
        elif column.startswith("g"):
            slots.append(Slot("gate", column[1:], column[1:], n))
        else:
            nmos, pmos = column.split("/")
            slots.append(Slot("diffusion", nmos, pmos, n))
    return Placement("ROW", slots)


def test_crossings_count_nets_across_each_cut():
    placement = row("Y/VDD", "gA", "n1/Y", "gB", "Y/VDD", "gA", "n1/Y")
    assert placement.hulls() == {"Y": (0, 6), "n1": (2, 6), "A": (1, 5)}
    assert placement.crossings() == [1, 2, 3, 3, 3, 2]


def test_pad_needs_its_own_track_beside_passing_nets():
    placement = row("Y/VDD", "gA", "n1/Y", "gB", "Y/VDD", "gA", "n1/Y")
    assert placement.beside_pads([("A", 1), ("B", 3)]) == [2, 4]
    assert placement.beside_pads([("B", 3), ("A", 1)]) == [4, 2]


def test_one_comb_is_one_piece():
    placement = row("Y/VDD", "gA", "n1/Y", "gA", "Y/VDD")
    assert "A" not in placement.hulls()


def test_single_pieces_cross_no_cut():
    placement = row("VSS/VDD", "gA", "Y/Y", "|", "VSS/VDD")
    assert placement.hulls() == {"Y": (2, 2)}
    assert placement.crossings() == [0, 0, 0, 0]


# solver limits
def test_small_conflict_limit_leaves_no_layout(tmp_path, cells):
    with pytest.raises(RoutingError, match=r"AOI21_4: .* ended (FEASIBLE|UNKNOWN), not OPTIMAL.*no layout"):
        library.build(cells["AOI21_4"], gds_folder=tmp_path / "gds", views=tmp_path / "views", conflicts=1)
    assert not (tmp_path / "gds" / "AOI21_4.gds").exists()
    assert not (tmp_path / "views" / "lef" / "AOI21_4.lef").exists()


@pytest.mark.parametrize("turn", ["reversed", "rotated", "pairs apart"])
def test_device_order_keeps_breaks_and_tracks(cells, layouts, turn):
    for name, entry in cells.items():
        devices = list(netlist_of(entry).transistors)
        if turn == "reversed":
            devices.reverse()
        elif turn == "rotated":
            devices = devices[2:] + devices[:2]
        else:
            devices = devices[::2] + devices[1::2]
        netlist = dataclasses.replace(netlist_of(entry), transistors=tuple(devices))
        placement, routing = solved(entry, netlist)
        expected = layouts[name][1]
        print(f"{name} {turn}: {routing.breaks} breaks, {routing.tracks} tracks")
        assert (routing.breaks, routing.tracks) == (expected.breaks, expected.tracks)
        assert placement.extent() == layouts[name][0].extent()


# refused networks
def test_empty_network_is_refused():
    empty = schematic.empty("EMPTY")
    with pytest.raises(PlacementError, match="EMPTY: the network has no transistors"):
        place.candidates(empty)


GOOD = schematic.build("NAND2_X", parse("NAND2"), 2, 1.00)

# case: change to the first transistor, words of the message
GARBLED = {
    "no gate": ({"gate": None}, "missing terminal net"),
    "empty drain": ({"drain": ""}, "missing terminal net"),
    "no fingers": ({"fingers": 0}, "0 fingers"),
    "fingers as text": ({"fingers": "2"}, "'2' fingers"),
    "unknown model": ({"model": "nokit_nmos"}, "model 'nokit_nmos'"),
    "drain on source": ({"drain": "n1"}, "drain and source on n1"),
    "input on three": ({"gate": "B"}, r"input B drives 3 transistors \(n n p\)"),
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_network_is_refused(case):
    change, words = GARBLED[case]
    devices = list(GOOD.transistors)
    devices[0] = dataclasses.replace(devices[0], **change)
    with pytest.raises(PlacementError, match=words):
        place.candidates(dataclasses.replace(GOOD, transistors=tuple(devices)))


def test_garbled_network_fails_the_build(tmp_path, logic_entry, monkeypatch):
    good = schematic.build

    def garbled(*arguments):
        netlist = good(*arguments)
        return dataclasses.replace(netlist, transistors=netlist.transistors[1:])

    monkeypatch.setattr(schematic, "build", garbled)
    with pytest.raises(PlacementError, match=r"NAND2_G: 0 NMOS and 1 PMOS each have a gate of their own \(MP0\)"):
        library.build(logic_entry("NAND2_G", "NAND2", 2), gds_folder=tmp_path / "gds", views=tmp_path / "views")
    assert not (tmp_path / "gds" / "NAND2_G.gds").exists()


# named spacings
def test_columns_keep_cnt_f():
    xs = place.positions(["diffusion", "gate", "diffusion", "gate", "diffusion"])
    gap = xs[1] - GATE_LENGTH / 2 - (xs[0] + CONTACT / 2)
    assert gap == pytest.approx(rule("Cnt.f"))


def test_dropping_cnt_f_moves_the_columns():
    kinds = ["diffusion", "gate", "diffusion", "gate", "diffusion"]
    without = [spacing for spacing in place.SPACINGS if spacing.name != "Cnt.f"]
    xs = place.positions(kinds, without)
    assert xs != place.positions(kinds)
    gaps = [abs(xs[g] - xs[d]) - GATE_LENGTH / 2 - CONTACT / 2 for g in (1, 3) for d in (g - 1, g + 1)]
    print(f"gate to contact without Cnt.f: {gaps}")
    assert min(gaps) < rule("Cnt.f") - 1e-9


def test_break_keeps_act_b():
    xs = place.positions(["diffusion", "gap", "diffusion"])
    assert xs[2] - xs[0] - CONTACT - 2 * rule("Cnt.c") == pytest.approx(rule("Act.b"))


# breaks against hand counts
def test_shared_ends_give_no_break():
    # NAND2 pull-down Y-A-n1-B-VSS as two single fingers, pull-up A and B each from Y to VDD
    columns, breaks = place._columns([("A", ("Y", "n1"), ("Y", "VDD")), ("B", ("n1", "VSS"), ("VDD", "Y"))])
    assert breaks == 0
    assert [kind for kind, _, _ in columns] == ["diffusion", "gate", "diffusion", "gate", "diffusion"]


@pytest.mark.parametrize("flipped, breaks", [(False, 1), (True, 0)])
def test_unshared_end_breaks_the_diffusion(flipped, breaks):
    # B's PMOS with its drain on the left meets A's PMOS drain; with its source there the ends differ
    b_pmos = ("Y", "VDD") if flipped else ("VDD", "Y")
    columns, counted = place._columns([("A", ("Y", "n1"), ("VDD", "Y")), ("B", ("n1", "VSS"), b_pmos)])
    assert counted == breaks
    assert [kind for kind, _, _ in columns].count("gap") == breaks


# models of other column positions: the best by breaks, tracks and width, in either order
@pytest.mark.parametrize("turn", ["fewer breaks first", "fewer breaks last"])
def test_best_model_in_either_order(monkeypatch, turn):
    netlist = schematic.build("NOR2_2", parse("NOR2"), 2, 1.00)
    listed = place.candidates(netlist)
    group = [listed[0][0], listed[1][0]]
    if turn == "fewer breaks last":
        group.reverse()
    monkeypatch.setattr(place, "candidates", lambda _: [group])
    template = Template(1.00)
    placement, routing = route.solve(netlist, template, template.width_for)
    assert routing.breaks == 0
    assert placement.columns() == listed[0][0].columns


# track bound of a candidate, before any model
def columns_of(*columns):
    return row(*columns).columns()


def test_track_bound_counts_the_busiest_slot():
    # Y spans 0 to 6, n1 2 to 6 and A's two combs 1 to 5, so B's lone gate at 3 makes four
    columns = columns_of("Y/VDD", "gA", "n1/Y", "gB", "Y/VDD", "gA", "n1/Y")
    assert place.track_bound(columns, ["Y", "A", "B"]) == 4


@pytest.mark.parametrize("columns, bound", [
    (("n1/VDD", "gA", "Y/Y", "gA", "n1/VDD", "gB", "VSS/Y", "gB", "n1/VDD"), 2),
    (("n1/Y", "gA", "Y/VDD", "gA", "n1/Y", "gB", "VSS/VDD", "gB", "n1/Y"), 3),
])
def test_track_bound_in_either_order(columns, bound):
    for turn in (1, -1):
        print(f"{' '.join(columns[::turn])}: bound {bound}")
        assert place.track_bound(columns_of(*columns[::turn]), ["Y", "A", "B"]) == bound


def test_lone_comb_adds_one_to_the_fewest_nets_across_it():
    # A's comb spans slots 1 to 3, where n1 alone crosses slot 1
    columns = columns_of("n1/VDD", "gA", "Y/Y", "gA", "n1/VDD")
    assert place.least_span([("gate", 1, 3)]) is None
    assert place.track_bound(columns, ["Y", "A"]) == 2


def test_comb_outside_the_diffusion_stretches_the_span():
    assert place.least_span([("n", 4), ("p", 6), ("gate", 9, 11)]) == (4, 9)
    assert place.least_span([("gate", 0, 2), ("n", 4), ("p", 6)]) == (2, 6)
    assert place.least_span([("gate", 1, 3), ("gate", 7, 9)]) == (3, 7)


def test_garbled_columns_fail_the_bound():
    with pytest.raises(ValueError):
        place.track_bound((("diffusion", "Y"),), ["Y"])


@pytest.mark.parametrize("function, bound", [("NAND2", 2), ("NAND3", 3)])
def test_bound_past_the_tracks_stops_before_any_model(monkeypatch, function, bound):
    # Wf 1.20 gives two channel tracks: a bound of 2 is still solved, 3 is refused at once
    netlist = schematic.build(f"{function}_2", parse(function), 2, 1.20)
    template = Template(1.20)
    least = min(place.track_bound(c.columns, ["Y", "A", "B", "C"]) for g in place.candidates(netlist) for c in g)
    assert least == bound
    models = []
    original = route.CellModel.__init__

    def counted(self, *arguments, **keywords):
        models.append(1)
        original(self, *arguments, **keywords)

    monkeypatch.setattr(route.CellModel, "__init__", counted)
    with pytest.raises(RoutingError) as caught:
        route.solve(netlist, template, template.width_for)
    print(f"{function}_2 at Wf 1.20: {caught.value}")
    if bound > len(template.tracks):
        assert "needs at least 3 channel tracks" in str(caught.value) and "Wf 1.20 um gives 2" in str(caught.value)
        assert not models
    else:
        assert "ended INFEASIBLE" in str(caught.value)
        assert models


# trunks read out as short as the solution allows
@pytest.mark.parametrize("slots, picks, span", [({4, 6}, [3, 8], (3, 8)), ({2}, [2, 8], (2, 8)), (set(), [3, 8], (3, 8))])
def test_nearest_pads_in_either_order(slots, picks, span):
    combs = [(("A", 1, 3, "gate"), [1, 2, 3]), (("B", 8, 10, "gate"), [8, 9, 10])]
    for turn in (1, -1):
        chosen, found = route._nearest_pads(combs[::turn], slots)
        print(f"slots {sorted(slots)}, combs {[key[0] for key, _ in combs[::turn]]}: pads {chosen}, span {found}")
        assert sorted(pick for _, pick in chosen) == picks
        assert found == span


def test_nearest_pad_of_one_comb():
    chosen, span = route._nearest_pads([(("A", 1, 3, "gate"), [1, 2, 3])], set())
    assert chosen == [(("A", 1, 3, "gate"), 1)] and span == (1, 1)


def test_trunks_end_at_slots_that_need_them(cells, layouts):
    for name, (placement, routing) in layouts.items():
        xs = [slot.x for slot in placement.slots]
        for shape in routing.shapes:
            if shape.layer != "Metal1" or shape.box[3] - shape.box[1] > 0.25:
                continue
            ends = [shape.box[0] + route.WIRE_END, shape.box[2] - route.WIRE_END]
            slots = [min(range(len(xs)), key=lambda s: abs(xs[s] - end)) for end in ends]
            pieces = place.pieces(placement.columns()).get(shape.net, [])
            held = {piece[1] for piece in pieces} | {piece[-1] for piece in pieces}
            held |= {slot for net, slot in routing.pads if net == shape.net}
            held |= {s for s, x in enumerate(xs) for xm, _ in routing.access.get(shape.net, [])
                     if abs(x - xm) < route.WIRE_END + route.VIA_REACH}
            held |= {s for s, x in enumerate(xs) for other in routing.shapes
                     if other.net == shape.net and other.layer in ("Metal1", "Metal2")
                     and other.box[0] - 0.3 <= x <= other.box[2] + 0.3 and other.box[3] - other.box[1] > 0.25}
            print(f"{name} {shape.net}: trunk from slot {slots[0]} to {slots[1]}")
            assert set(slots) <= held
