# Placement and routing model

import dataclasses
from pathlib import Path

import pytest

import klayout.db as db

from amplegate import library, place, route, schematic
from amplegate import template as template_module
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


# Library cells, each solved once in the worker that runs its group of tests
CELLS = {entry.name: entry for entry in logic_cells(Path(__file__).resolve().parent.parent)}
EACH_CELL = [pytest.param(name, id=name, marks=pytest.mark.xdist_group(name)) for name in CELLS]


class Solved(dict):
    def __missing__(self, name):
        print(f"solving {name}")
        self[name] = solved(CELLS[name])
        return self[name]


@pytest.fixture(scope="session")
def cells():
    return CELLS


@pytest.fixture(scope="session")
def layouts():
    return Solved()


# track count against the template
@pytest.mark.parametrize("name", EACH_CELL)
def test_nets_fit_the_tracks(cells, layouts, name):
    placement, routing = layouts[name]
    tracks = len(Template(cells[name].wf).tracks)
    cut = max(placement.crossings())
    beside = max(placement.beside_pads(routing.pads))
    print(f"{name}: {cut} nets across the busiest cut, {beside} tracks beside the busiest pad, "
          f"{tracks} tracks at Wf {cells[name].wf:g}")
    assert cut <= tracks and beside <= tracks
    assert routing.density <= routing.tracks <= route.routed_tracks(Template(cells[name].wf))
    assert routing.metal2 == 0 or routing.tracks == tracks + routing.metal2


@pytest.mark.parametrize("name", EACH_CELL)
def test_every_cell_solves_to_optimal(layouts, name):
    _, routing = layouts[name]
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
@pytest.mark.parametrize("name", EACH_CELL)
def test_device_order_keeps_breaks_and_tracks(cells, layouts, name, turn):
    entry = cells[name]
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


@pytest.mark.parametrize("function, bound, rows", [("NAND2", 2, 1), ("NAND3", 3, 1), ("NAND3", 3, 0)])
def test_bound_past_the_tracks_stops_before_any_model(monkeypatch, function, bound, rows):
    # Wf 1.20 gives two channel tracks and one row of horizontal Metal2: a bound of 3 is
    # still solved, and refused at once where the model has no Metal2 row
    monkeypatch.setattr(route, "METAL2_ROWS", rows)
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
    if bound > route.routed_tracks(template):
        assert "needs at least 3 routed tracks" in str(caught.value)
        assert "Wf 1.20 um gives 2 (2 Metal1 and 0 Metal2)" in str(caught.value)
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


@pytest.mark.parametrize("name", EACH_CELL)
def test_trunks_end_at_slots_that_need_them(layouts, name):
    placement, routing = layouts[name]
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
        held |= {s for s, x in enumerate(xs) for other in routing.shapes
                 if other.net == shape.net and other.layer == "Via1" and abs((other.box[0] + other.box[2]) / 2 - x) < 0.01}
        print(f"{name} {shape.net}: trunk from slot {slots[0]} to {slots[1]}")
        assert set(slots) <= held


# horizontal Metal2
def layout_of(function, drive, wf, rows=route.METAL2_ROWS, breaks=0):
    """The first set of column positions of a break count, solved with the given Metal2 rows."""
    netlist = schematic.build(f"{function}_{drive}", parse(function), drive, wf)
    template = Template(wf)
    group = next(g for g in place.candidates(netlist) if g[0].breaks == breaks)
    layouts = {}
    for candidate in group:
        layouts.setdefault(tuple(place.positions(place.kinds(candidate.columns), place.SPACINGS)), []).append(candidate)
    found = []
    for xs, members in layouts.items():
        model = route.CellModel(netlist, template, template.width_for, members, xs, rows=rows)
        status, solver = model.solve()
        found.append((status, model, solver))
    return found


def test_cell_that_fits_in_metal1_takes_no_metal2():
    # NAND2_4 routes in three Metal1 tracks, so a model that may take a Metal2 row takes none
    for status, model, solver in layout_of("NAND2", 4, 1.00):
        print(f"NAND2_4: {status}")
        if status == "OPTIMAL":
            assert not any(solver.BooleanValue(literal) for literal in model.m2h.values())
            assert solver.Value(model.track_count) <= len(model.tracks)


def test_break_free_oai21_needs_its_metal2_row():
    with_row = [status for status, _, _ in layout_of("OAI21", 4, 1.00)]
    without = [status for status, _, _ in layout_of("OAI21", 4, 1.00, rows=0)]
    print(f"OAI21_4 without breaks: {with_row} with a Metal2 row, {without} without")
    assert "OPTIMAL" in with_row
    assert set(without) == {"INFEASIBLE"}


@pytest.fixture(scope="module")
def oai21_pair():
    """OAI21_4's break-free candidate that needs the Metal2 row, and its two-break one in Metal1 alone."""
    netlist = schematic.build("OAI21_4", parse("OAI21"), 4, 1.00)
    template = Template(1.00)
    chosen = {}
    for rows in (1, 0):
        with pytest.MonkeyPatch.context() as patch:
            patch.setattr(route, "METAL2_ROWS", rows)
            placement, routing = route.solve(netlist, template, template.width_for)
        chosen[rows] = placement.columns()
        print(f"OAI21_4 with {rows} Metal2 rows: {routing.breaks} breaks, {routing.tracks} tracks")
    listed = [candidate for group in place.candidates(netlist) for candidate in group]
    needs = next(c for c in listed if c.columns == chosen[1])
    fits = next(c for c in listed if c.columns == chosen[0])
    return netlist, template, needs, fits


@pytest.mark.xdist_group("OAI21_4")
@pytest.mark.parametrize("turn", ["Metal2 first", "Metal2 last"])
@pytest.mark.parametrize("rows", [1, 0])
def test_metal2_row_against_two_breaks_in_either_order(monkeypatch, oai21_pair, turn, rows):
    # one candidate routes only with a Metal2 row and no break, one in Metal1 with two breaks
    netlist, template, needs, fits = oai21_pair
    assert (needs.breaks, fits.breaks) == (0, 2)
    group = [needs, fits] if turn == "Metal2 first" else [fits, needs]
    monkeypatch.setattr(route, "METAL2_ROWS", rows)
    monkeypatch.setattr(place, "candidates", lambda _: [group])
    placement, routing = route.solve(netlist, template, template.width_for)
    print(f"{turn}, {rows} Metal2 rows: {routing.breaks} breaks, {routing.tracks} tracks, {routing.metal2} Metal2")
    if rows:
        assert (routing.breaks, routing.metal2, placement.columns()) == (0, 1, needs.columns)
    else:
        assert (routing.breaks, routing.metal2, placement.columns()) == (2, 0, fits.columns)


def horizontal_metal2(routing):
    return [shape for shape in routing.shapes if shape.layer == "Metal2"
            and shape.box[2] - shape.box[0] > shape.box[3] - shape.box[1]]


@pytest.mark.parametrize("name", EACH_CELL)
def test_metal2_never_takes_an_access_point(layouts, name):
    apart = rule("M2.b")
    _, routing = layouts[name]
    for shape in [s for s in routing.shapes if s.layer == "Metal2"]:
        x0, y0, x1, y1 = shape.box
        for net, points in routing.access.items():
            for xm, y in points:
                stub = (xm - route.ACCESS_HALF_X, y - route.ACCESS_HALF_Y, xm + route.ACCESS_HALF_X,
                        y + route.ACCESS_HALF_Y)
                gap = max(stub[0] - x1, x0 - stub[2], stub[1] - y1, y0 - stub[3])
                assert gap >= apart - 1e-6, f"{name}: {shape.net} Metal2 {shape.box} is {gap:.3f} from {net} at {xm, y}"


@pytest.mark.xdist_group("OAI21_4")
def test_a_library_cell_takes_horizontal_metal2(layouts):
    # OAI21_4 routes with the Metal2 row, so the Metal2 tests above judge some
    assert horizontal_metal2(layouts["OAI21_4"][1])


@pytest.mark.parametrize("name", EACH_CELL)
def test_metal2_runs_pass_another_nets_metal1(layouts, name):
    # a run of horizontal Metal2 lies only where another net's Metal1 takes its row
    placement, routing = layouts[name]
    for run in horizontal_metal2(routing):
        y = (run.box[1] + run.box[3]) / 2
        crossing = [other for other in routing.shapes if other.layer == "Metal1" and other.net != run.net
                    and other.box[1] - 1e-6 <= y <= other.box[3] + 1e-6
                    and other.box[0] < run.box[2] and other.box[2] > run.box[0]]
        print(f"{name}: {run.net} Metal2 at y {y:.2f} over {sorted({o.net for o in crossing})}")
        assert crossing


# horizontal Metal2 geometry, each just past its limit
@pytest.mark.parametrize("last, end", [(0.43, 2), (0.429, None)])
def test_run_reaches_m2_d(last, end):
    # 0.72 um of 0.20 um Metal2 holds M2.d, 0.29 of it in the two end caps
    assert route.HORIZONTAL_RUN == 0.43
    assert route.run_ends((0.0, 0.2, last))[0] == end


@pytest.mark.parametrize("x, near", [(0.4549, [0]), (0.455, [])])
def test_column_metal2_near_a_run(x, near):
    # end 0.145, M2.b 0.21 and half a 0.20 um column
    cells, links = route.horizontal_near((0.0, 2.0), x)
    assert cells == near and links == ([] if near else [0])


def test_run_between_two_slots_passes_a_column():
    assert route.horizontal_near((0.0, 1.0), 0.5) == ([], [0])
    assert route.horizontal_near((0.0, 1.0), 1.5) == ([], [])


@pytest.mark.parametrize("apart, near", [(0.42, [0, 1]), (0.84, [0])])
def test_rows_near_a_column_end(apart, near):
    assert route.rows_near((1.68, 1.68 + apart), 0) == near


@pytest.mark.parametrize("apart, pairs", [(0.4099, [(0, 1)]), (0.41, [])])
def test_trunk_vias_keep_v1_b(apart, pairs):
    assert route.via_pairs((0.0, apart)) == pairs
    assert route.via_pairs((0.0,), [apart]) == [(0, 0)] * len(pairs)


# pin-to-strap clearance
def _single_model(function, drive, wf, clearances=None):
    """The model of one built cell's own placement, at its column positions."""
    template = Template(wf) if clearances is None else Template(wf, clearances)
    netlist = schematic.build(f"{function}_{drive}", parse(function), drive, wf)
    placement, routing = route.solve(netlist, template, template.width_for)
    candidate = next(c for group in place.candidates(netlist) for c in group if c.columns == placement.columns())
    xs = [slot.x for slot in placement.slots]
    return netlist, template, candidate, xs, routing


def _with_pin_clearance(value):
    return [entry for entry in template_module.CLEARANCES if entry.kinds != ("pin", "strap")] + [
        template_module.Clearance("M1.b", ("pin", "strap"), value)]


def test_pin_to_strap_entry_binds_the_model():
    # Without the entry INV_1 at Wf 0.72 puts a pin 0.155 um above a VSS rail strap, as the
    # generator did before the entry existed
    loose = _with_pin_clearance(0.0)
    netlist, template, candidate, xs, _ = _single_model("INV", 1, 0.72, loose)
    model = route.CellModel(netlist, template, template.width_for, [candidate], xs)
    status, solver = model.solve()
    assert status == "OPTIMAL"
    pins = {key: solver.BooleanValue(literal) for key, literal in model.vertical.items()}
    chosen = [(s, t) for (_, s, t), on in pins.items() if on]
    gap = round(min(route.box_gap(route.pin_box(template.tracks, model.pin_x[s], t), boxes["n", "rail"])
                    for s, t in chosen for s2 in model.diffusion
                    if candidate.columns[s2][1] == "VSS"
                    for boxes in [route.strap_boxes(template, xs[s2], model.metal2_x[s2])]), 4)
    print(f"pins {chosen}, least gap to a VSS rail strap {gap:.3f} um")
    assert gap < rule("M1.b")

    # The same pins, held fixed: kept with the entry at that gap, refused just past it
    results = {}
    for value in (gap, round(gap + 0.005, 3)):
        fixed = route.CellModel(netlist, Template(0.72, _with_pin_clearance(value)), template.width_for, [candidate], xs)
        for key, on in pins.items():
            fixed.model.Add(fixed.vertical[key] == int(on))
        results[value] = fixed.solve()[0]
    print(results)
    assert results == {gap: "OPTIMAL", round(gap + 0.005, 3): "INFEASIBLE"}


@pytest.mark.parametrize("wf", [round(0.675 + 0.005 * n, 3) for n in range(13)])
def test_drawn_pins_keep_m1_b_from_straps(tmp_path, logic_entry, wf):
    # Wf 0.675 to 0.735, where the first channel track lies closest to the rail straps
    built = library.build(logic_entry("INV_1", "INV", 1, wf), tmp_path / "gds", tmp_path / "views")
    layout = db.Layout()
    layout.read(str(tmp_path / "gds" / "INV_1.gds"))
    metal1 = db.Region(layout.top_cell().begin_shapes_rec(layout.find_layer(8, 0))).merged()
    violations = metal1.space_check(round(rule("M1.b") * 1000), False, db.Region.Euclidian)
    print(f"INV_1 at Wf {wf}: {built.width:.2f} um wide, {violations.count()} M1.b markers")
    assert violations.count() == 0


def test_clearance_note_names_the_width_and_rule():
    note = route.clearance_note(Template(0.70))
    print(note)
    assert "Wf 0.70 um" in note and "M1.b (0.18 um, pin to strap)" in note and "rail straps below track 1.26 um" in note
    assert route.clearance_note(Template(1.00)) == ""


def test_missing_clearance_entry_is_refused():
    with pytest.raises(KeyError, match="no clearance between pin and strap"):
        template_module.clearance(("pin", "strap"), [template_module.CLEARANCES[0]])


def test_width_that_routes_nothing_names_its_tracks_and_rule(tmp_path, logic_entry):
    # OAI21_2 at Wf 1.10: three Metal1 tracks and one Metal2 row, but no pin reaches two access points
    with pytest.raises(RoutingError) as error:
        library.build(logic_entry("OAI21_2", "OAI21", 2, 1.10), tmp_path / "gds", tmp_path / "views")
    print(error.value)
    assert "routed in 3 channel tracks, with 1 row of horizontal Metal2" in str(error.value)
    assert "need at least 3 routed tracks" in str(error.value)
    assert "At Wf 1.10 um the model keeps M1.b (0.18 um, pin to strap)" in str(error.value)
    assert not (tmp_path / "gds" / "OAI21_2.gds").exists()


# proofs of infeasibility over the columns
def test_column_automaton_accepts_exactly_the_sequences():
    sequences = [(1, 2, 3), (4, 2, 3), (1, 5, 3)]
    start, final, transitions = route.column_automaton(sequences)
    step = {(state, label): head for state, label, head in transitions}
    accepted, frontier = set(), [(start, ())]
    while frontier:
        state, path = frontier.pop()
        if state == final:
            accepted.add(path)
        frontier += [(head, path + (label,)) for (tail, label), head in step.items() if tail == state]
    states = {state for state, _, _ in transitions} | {head for _, _, head in transitions}
    print(f"{len(states)} states, {len(transitions)} transitions for {len(sequences)} sequences")
    assert accepted == set(sequences)
    # 1 and 4 lead to one state, because the suffix 2 3 follows both
    assert step[start, 1] != step[start, 4]
    assert step[step[start, 1], 2] == step[step[start, 4], 2]


def aoi22_layout(wf, breaks, steps, rows):
    netlist = schematic.build("AOI22_1", parse("AOI22"), 1, wf)
    template = Template(wf)
    group = next(g for g in place.candidates(netlist) if g[0].breaks == breaks)
    members = [c for c in group if place.track_bound(c.columns, ["Y", "A1", "A2", "B1", "B2"])
               <= len(template.tracks) + rows]
    xs = place.positions(place.kinds(members[0].columns), place.spread(place.SPACINGS, steps))
    return netlist, template, members, xs


@pytest.mark.parametrize("breaks, steps, rows, proved", [(0, 0, 0, True), (0, 0, 1, True), (1, 2, 0, False)])
def test_proof_refuses_only_what_the_full_model_refuses(breaks, steps, rows, proved):
    # AOI22_1 at Wf 0.80 routes with one break once the columns spread two steps
    netlist, template, members, xs = aoi22_layout(0.80, breaks, steps, rows)
    found = route.proved_infeasible(netlist, template, template.width_for, members, xs, rows=rows)
    status, _ = route.CellModel(netlist, template, template.width_for, members, xs, rows=rows).solve()
    print(f"AOI22_1, {breaks} breaks, {steps} steps, {rows} rows: proved {found}, full model {status}")
    assert found == proved
    assert status == ("INFEASIBLE" if proved else "OPTIMAL")


def test_proof_keeps_the_rail_strap_clearance():
    # INV_1 at Wf 0.72 with its pins held where they lie 0.155 um above a VSS rail strap:
    # kept by a clearance of that gap, refused by one just past it, in the proof as in the model
    loose = _with_pin_clearance(0.0)
    netlist, template, candidate, xs, _ = _single_model("INV", 1, 0.72, loose)
    model = route.CellModel(netlist, template, template.width_for, [candidate], xs)
    status, solver = model.solve()
    pins = {key: solver.BooleanValue(literal) for key, literal in model.vertical.items()}
    results = {}
    for value in (0.155, 0.16):
        clearances = Template(0.72, _with_pin_clearance(value))
        for kind in (route.CellModel, route.ProofModel):
            fixed = kind(netlist, clearances, template.width_for, [candidate], xs)
            for key, on in pins.items():
                fixed.model.Add(fixed.vertical[key] == int(on))
            results[value, kind.__name__] = fixed.solve()[0]
    print(results)
    assert results == {(0.155, "CellModel"): "OPTIMAL", (0.155, "ProofModel"): "OPTIMAL",
                       (0.16, "CellModel"): "INFEASIBLE", (0.16, "ProofModel"): "INFEASIBLE"}


@pytest.mark.parametrize("function, drive, wf", [("INV", 1, 0.80), ("NAND2", 2, 0.80), ("NOR2", 2, 1.00),
                                                 ("AOI21", 1, 0.80)])
def test_proofs_give_the_answer_of_the_full_search(monkeypatch, function, drive, wf):
    netlist = schematic.build(f"{function}_{drive}", parse(function), drive, wf)
    template = Template(wf)
    solved = {}
    for proofs in (True, False):
        models = []
        original = route.CellModel.solve

        def counted(self):
            status, solver = original(self)
            if type(self) is route.CellModel:
                models.append(status)
            return status, solver

        with pytest.MonkeyPatch.context() as patch:
            patch.setattr(route.CellModel, "solve", counted)
            if not proofs:
                patch.setattr(route, "proved_infeasible", lambda *arguments, **keywords: False)
            placement, routing = route.solve(netlist, template, template.width_for)
        solved[proofs] = (placement.columns(), routing.breaks, routing.tracks, routing.metal2, routing.spread,
                          template.width_for(placement.extent()), models)
        print(f"{function}_{drive} at Wf {wf:.2f}, proofs {proofs}: {routing.breaks} breaks, {routing.tracks} tracks, "
              f"{routing.spread} steps, full models {models}")
    assert solved[True][:-1] == solved[False][:-1]
    assert "INFEASIBLE" not in solved[True][-1]
    assert solved[True][-1] == [status for status in solved[False][-1] if status != "INFEASIBLE"]


@pytest.mark.parametrize("breaks, steps, proved", [(0, 0, True), (1, 1, True), (1, 2, False)])
def test_proof_without_a_metal2_row_leaves_out_its_rules(monkeypatch, breaks, steps, proved):
    # AOI22_1 at Wf 0.80 with no Metal2 row, proved with and without the rules of horizontal Metal2
    netlist, template, members, xs = aoi22_layout(0.80, breaks, steps, 0)
    found = {}
    for drops in (True, False):
        monkeypatch.setattr(route.ProofModel, "drops_unused_metal2", drops)
        model = route.ProofModel(netlist, template, template.width_for, members, xs, rows=0)
        found[drops] = (model.solve()[0], len(model.model.Proto().constraints))
    print(f"AOI22_1, {breaks} breaks, {steps} steps: lean {found[True]}, whole {found[False]}")
    assert found[True][0] == found[False][0] == ("INFEASIBLE" if proved else "OPTIMAL")
    assert found[True][1] < found[False][1]


def test_full_model_keeps_every_metal2_rule():
    # the full model of no Metal2 row still holds a variable for every slot of horizontal Metal2
    netlist, template, members, xs = aoi22_layout(0.80, 1, 2, 0)
    model = route.CellModel(netlist, template, template.width_for, members, xs, rows=0)
    literals = {id(literal) for literal in model.m2h.values()}
    print(f"{len(model.m2h)} slots of horizontal Metal2, {len(literals)} variables")
    assert model.horizontal_metal2 and len(literals) == len(model.m2h)
