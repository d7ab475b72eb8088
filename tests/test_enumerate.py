# Exhaustive enumeration

import dataclasses
import types

import pytest

from amplegate import enumerate as enumerator
from amplegate import place, route, schematic
from amplegate.function import parse
from amplegate.place import PlacementError
from amplegate.template import CLEARANCES, METAL1_PITCH, Clearance, Template


# refusals and limits
def test_more_than_six_transistors_is_refused():
    netlist = schematic.build("NAND4_1", parse("NAND4"), 1, 1.00)
    assert len(netlist.transistors) == 8
    with pytest.raises(enumerator.EnumerationError, match="NAND4_1: 8 transistors, more than the 6"):
        enumerator.least(netlist, Template(1.00), Template(1.00).width_for)


def test_seven_transistors_are_refused_and_six_are_not():
    six = schematic.build("AOI21_1", parse("AOI21"), 1, 1.00)
    assert len(six.transistors) == 6
    enumerator.refuse(six)
    seven = dataclasses.replace(six, transistors=six.transistors + six.transistors[:1])
    with pytest.raises(enumerator.EnumerationError, match="7 transistors, more than the 6"):
        enumerator.refuse(seven)


def test_empty_network_is_refused():
    template = Template(1.00)
    with pytest.raises(PlacementError, match="no transistors"):
        enumerator.least(schematic.empty("EMPTY"), template, template.width_for)


def test_port_without_transistor_is_refused():
    netlist = schematic.build("NAND2_1", parse("NAND2"), 1, 1.00)
    garbled = dataclasses.replace(netlist, ports=netlist.ports + ("C",))
    template = Template(1.00)
    with pytest.raises(enumerator.EnumerationError, match="port C reaches no transistor"):
        enumerator.least(garbled, template, template.width_for)
    with pytest.raises(route.RoutingError, match="port C reaches no transistor"):
        route.solve(garbled, template, template.width_for)


def test_step_limit_is_a_failure(monkeypatch):
    monkeypatch.setattr(enumerator, "STEPS", 100)
    netlist = schematic.build("NAND2_4", parse("NAND2"), 4, 1.00)
    template = Template(1.00)
    with pytest.raises(enumerator.EnumerationError, match="stopped after 100 search steps, so it proves nothing"):
        enumerator.least(netlist, template, template.width_for)


# the least tracks over candidates, with the better one first and last
@pytest.mark.parametrize("turn", ["as listed", "reversed"])
def test_least_tracks_in_either_order(monkeypatch, turn):
    netlist = schematic.build("NOR2_2", parse("NOR2"), 2, 1.00)
    template = Template(1.00)
    listed = place.candidates(netlist)
    # one candidate that routes in three tracks and one that needs four
    group = [listed[0][0], listed[0][-1]]
    found = []
    for candidate in group:
        monkeypatch.setattr(place, "candidates", lambda _, only=candidate: [[only]])
        found.append(enumerator.least(netlist, template, template.width_for).tracks)
    assert sorted(found) == [3, 4]
    if turn == "reversed":
        group.reverse()
    monkeypatch.setattr(place, "candidates", lambda _: [group])
    assert enumerator.least(netlist, template, template.width_for).tracks == 3


# each candidate alone, CP-SAT against the enumeration
def enumerated_tracks(netlist, candidate, xs, template):
    ports = [port for port in netlist.ports if port not in ("VDD", "VSS")]
    search = enumerator.Search(netlist.cell, candidate, enumerator.Geometry(xs, template, template.width_for),
                               ports, [0])
    for limit in range(1, route.routed_tracks(template) + 1):
        if search.routes(limit):
            return limit
    return None


@pytest.mark.parametrize("name, function, drive", [("NOR2_2", "NOR2", 2), ("NAND2_4", "NAND2", 4)])
def test_each_candidate_alone(name, function, drive):
    netlist = schematic.build(name, parse(function), drive, 1.00)
    template = Template(1.00)
    for number, candidate in enumerate(place.candidates(netlist)[0]):
        xs = place.positions(place.kinds(candidate.columns))
        model = route.CellModel(netlist, template, template.width_for, [candidate], xs)
        status, solver = model.solve()
        assert status in ("OPTIMAL", "INFEASIBLE")
        tracks = solver.Value(model.track_count) if status == "OPTIMAL" else None
        print(f"{name} candidate {number} {candidate.pattern} {candidate.order}: "
              f"solver {tracks}, enumerator {enumerated_tracks(netlist, candidate, xs, template)}")
        assert tracks == enumerated_tracks(netlist, candidate, xs, template)


# the search state after a slot: a state that failed before fails again, and forgetting
# every failed state gives the same answers on a small cell
def test_failed_states_change_no_answer(monkeypatch):
    netlist = schematic.build("NOR2_1", parse("NOR2"), 1, 1.00)
    template = Template(1.00)
    candidates = [candidate for group in place.candidates(netlist)[:2] for candidate in group]
    remembered = [[enumerated_tracks(netlist, c, place.positions(place.kinds(c.columns)), template)]
                  for c in candidates]
    monkeypatch.setattr(enumerator.Search, "_failed_before", lambda self, key: False)
    forgotten = [[enumerated_tracks(netlist, c, place.positions(place.kinds(c.columns)), template)]
                 for c in candidates]
    print(f"NOR2_1, {len(candidates)} candidates: {remembered}")
    assert remembered == forgotten
    assert {tracks for tracks, in remembered} >= {3, None}


def test_failed_states_change_no_answer_with_split_columns(monkeypatch):
    netlist = schematic.build("TIEHL", parse("TIE"), 1, 0.60)
    template = Template(0.60)
    candidates = [candidate for group in place.candidates(netlist) for candidate in group]
    remembered = [enumerated_tracks(netlist, c, place.positions(place.kinds(c.columns)), template)
                  for c in candidates]
    monkeypatch.setattr(enumerator.Search, "_failed_before", lambda self, key: False)
    forgotten = [enumerated_tracks(netlist, c, place.positions(place.kinds(c.columns)), template)
                 for c in candidates]
    print(f"TIEHL at Wf 0.60, {len(candidates)} candidates: {remembered}")
    assert remembered == forgotten


# split columns: one column of NMOS gate on one net and PMOS gate on the other
def split_case(nmos, pmos, wf):
    columns = (("diffusion", "VSS", nmos), ("gate", nmos, pmos), ("diffusion", pmos, "VDD"))
    candidate = place.Candidate("comb", (f"{nmos}/{pmos}",), (), columns, 0)
    netlist = types.SimpleNamespace(cell="SPLIT", ports=("A", "B", "VDD", "VSS"))
    return netlist, candidate, place.positions(place.kinds(columns)), Template(wf)


def split_search(netlist, candidate, xs, template):
    geometry = enumerator.Geometry(xs, template, template.width_for)
    return enumerator.Search(netlist.cell, candidate, geometry, ["A", "B"], [0])


def solver_tracks(netlist, candidate, xs, template):
    model = route.CellModel(netlist, template, template.width_for, [candidate], xs)
    status, solver = model.solve()
    assert status in ("OPTIMAL", "INFEASIBLE")
    return solver.Value(model.track_count) if status == "OPTIMAL" else None


@pytest.mark.parametrize("nmos, pmos", [("A", "B"), ("B", "A")])
def test_split_pads_one_track_apart_do_not_route(monkeypatch, nmos, pmos):
    # Wf 1.20 leaves two channel tracks, one pitch apart
    netlist, candidate, xs, template = split_case(nmos, pmos, 1.20)
    assert len(template.tracks) == 2
    tracks = enumerated_tracks(netlist, candidate, xs, template)
    print(f"NMOS gate {nmos}, PMOS gate {pmos} at Wf 1.20: enumerator {tracks}")
    assert tracks is None
    assert solver_tracks(netlist, candidate, xs, template) is None

    # check that the split rule alone stops it
    monkeypatch.setattr(route, "SPLIT_APART", METAL1_PITCH)
    assert enumerated_tracks(netlist, candidate, xs, template) == 2
    assert solver_tracks(netlist, candidate, xs, template) == 2


@pytest.mark.parametrize("nmos, pmos", [("A", "B"), ("B", "A")])
def test_split_pads_two_tracks_apart_route(nmos, pmos):
    # Wf 1.15 leaves three channel tracks
    netlist, candidate, xs, template = split_case(nmos, pmos, 1.15)
    assert len(template.tracks) == 3
    search = split_search(netlist, candidate, xs, template)
    assert not search.routes(2)
    assert search.routes(3)
    heights = {net: template.tracks[track] for net, track in search.trunk.items()}
    print(f"NMOS gate {nmos}, PMOS gate {pmos} at Wf 1.15: trunks at {heights}")
    assert heights[pmos] - heights[nmos] >= route.SPLIT_APART - 1e-9
    assert solver_tracks(netlist, candidate, xs, template) == 3


# stages: the solver's joined placement is one of the whole-cell candidates
@pytest.mark.parametrize("drive, wf", [(1, 1.00), (8, 1.00), (8, 0.80)])
def test_joined_stages_are_whole_cell_candidates(drive, wf):
    netlist = schematic.build(f"BUF_{drive}", parse("BUF"), drive, wf)
    template = Template(wf)
    placement, _ = route.solve(netlist, template, template.width_for)
    whole = {candidate.columns for group in place.every_candidate(netlist) for candidate in group}
    print(f"BUF_{drive} at Wf {wf}: {len(placement.slots)} columns, {len(whole)} whole-cell candidates")
    assert placement.columns() in whole


# the BUF_1 miss comes from the stage-by-stage placement: CP-SAT over the whole cell agrees
def test_whole_cell_solve_of_buf_1_matches_enumeration():
    netlist = schematic.build("BUF_1", parse("BUF"), 1, 1.00)
    template = Template(1.00)
    _, routing = route._solve_groups(netlist, template, template.width_for, route.CONFLICTS,
                                     place.every_candidate(netlist))
    result = enumerator.least(netlist, template, template.width_for)
    print(f"BUF_1 whole cell: solver {(routing.breaks, routing.tracks, routing.spread)}, "
          f"enumerator {(result.breaks, result.tracks, result.spread)}")
    assert (routing.breaks, routing.tracks, routing.spread) == (result.breaks, result.tracks, result.spread) == (1, 3, 0)


# horizontal Metal2: the search's own pruning against the model
def break_free(function, drive, wf):
    netlist = schematic.build(f"{function}_{drive}", parse(function), drive, wf)
    template = Template(wf)
    ports = [port for port in netlist.ports if port not in ("VDD", "VSS")]
    searches = []
    for candidate in place.candidates(netlist)[0]:
        xs = place.positions(place.kinds(candidate.columns))
        searches.append(enumerator.Search(netlist.cell, candidate, enumerator.Geometry(xs, template, template.width_for),
                                          ports, [0]))
    return searches, route.routed_tracks(template)


def every_layer(self, net, s, t):
    """Every layer wherever the row may hold horizontal Metal2, as settling the slot alone would judge."""
    g = self.geometry
    if t not in g.rows or self.limit <= g.tracks:
        return self.LAYERS[:1]
    return self.LAYERS


# the first two candidates of OAI21_3 route only with the Metal2 row; its third takes minutes to fail
@pytest.mark.parametrize("function, drive, wf, count", [("OAI21", 3, 0.80, 2), ("NAND2", 1, 1.00, 4)])
def test_layer_options_left_out_change_no_answer(monkeypatch, function, drive, wf, count):
    searches, top = break_free(function, drive, wf)
    pruned = [[search.routes(limit) for limit in range(top - 1, top + 1)] for search in searches[:count]]
    monkeypatch.setattr(enumerator.Search, "_layer_options", every_layer)
    searches, _ = break_free(function, drive, wf)
    full = [[search.routes(limit) for limit in range(top - 1, top + 1)] for search in searches[:count]]
    print(f"{function}_{drive} at Wf {wf}, limits {top - 1} and {top}: {pruned}")
    assert pruned == full
    assert any(any(found) for found in pruned)


@pytest.mark.parametrize("gap, refused", [(0.49, True), (0.50, False)])
def test_runs_across_a_slot_are_refused(gap, refused):
    # the search walks M1.b and M2.b between one net's runs only between slots side by side
    template = Template(1.00)
    xs = (0.255, 0.255 + gap / 2, 0.255 + gap)
    if refused:
        with pytest.raises(enumerator.EnumerationError, match="slots 0 and 2 are close enough"):
            enumerator.Geometry(xs, template, template.width_for)
    else:
        enumerator.Geometry(xs, template, template.width_for)


@pytest.mark.parametrize("value, refused", [(0.18, False), (0.30, True)])
def test_pins_near_straps_past_the_next_slot_are_refused(value, refused):
    # the search judges a pin against the straps of its own slot and the slots beside it only
    clearances = [entry for entry in CLEARANCES if entry.kinds != ("pin", "strap")] + [
        Clearance("M1.b", ("pin", "strap"), value)]
    template = Template(0.72, clearances)
    xs = place.positions(["diffusion", "gate", "diffusion", "gate", "diffusion"])
    if refused:
        with pytest.raises(enumerator.EnumerationError, match="more than one slot away"):
            enumerator.Geometry(xs, template, template.width_for)
    else:
        geometry = enumerator.Geometry(xs, template, template.width_for)
        print(geometry.pin_straps)
        assert geometry.pin_straps and all(abs(s2 - s) <= 1 for (s, _), found in geometry.pin_straps.items()
                                           for s2, _, _ in found)



# turns: a group's candidates searched in turns at each limit
def plain_walk(searches, limit):
    return any(search.routes(limit) for search in searches)


def group_searches(name, function, drive, counter):
    netlist = schematic.build(name, parse(function), drive, 1.00)
    template = Template(1.00)
    ports = [port for port in netlist.ports if port not in ("VDD", "VSS")]
    return [enumerator.Search(name, candidate, enumerator.Geometry(place.positions(place.kinds(candidate.columns)),
                                                                   template, template.width_for), ports, counter)
            for candidate in place.candidates(netlist)[0]]


# NOR2_1's first three candidates fail at 3 tracks in 49494 steps in all, and its last routes in 87
@pytest.mark.parametrize("turn", [1, 86, 87, 88, 20_000])
def test_turns_end_at_the_first_candidate_that_routes(monkeypatch, turn):
    monkeypatch.setattr(enumerator, "TURN", turn)
    counter = [0]
    searches = group_searches("NOR2_1", "NOR2", 1, counter)
    assert [search.routes(3) for search in searches] == [False, False, False, True]
    plain = counter[0]
    counter[0] = 0
    assert enumerator.any_routes(searches, 3)
    print(f"turns of {turn}: {counter[0]} steps, against {plain} for every candidate")
    if turn < 20_000:
        assert counter[0] < plain - 87
    assert all(search.turns is None for search in searches)
    assert not enumerator.any_routes(searches[:3], 3)


def test_turns_fail_at_the_step_limit(monkeypatch):
    monkeypatch.setattr(enumerator, "TURN", 50)
    monkeypatch.setattr(enumerator, "STEPS", 400)
    searches = group_searches("NOR2_1", "NOR2", 1, [0])
    with pytest.raises(enumerator.EnumerationError, match="stopped after 400 search steps"):
        enumerator.any_routes(searches[:3], 3)


# the least breaks, tracks and spread with turns against the plain walk in list order
@pytest.mark.parametrize("name, function, drive, wf", [
    ("NOR2_1", "NOR2", 1, 1.00), ("NOR2_2", "NOR2", 2, 1.00), ("BUF_4_WF120", "BUF", 4, 1.20),
    ("TIEHL", "TIE", 1, 0.60), ("INV_1", "INV", 1, 0.72)])
def test_turns_change_no_answer(monkeypatch, name, function, drive, wf):
    netlist = schematic.build(name, parse(function), drive, wf)
    template = Template(wf)
    monkeypatch.setattr(enumerator, "TURN", 97)
    turns = enumerator.least(netlist, template, template.width_for)
    monkeypatch.setattr(enumerator, "any_routes", plain_walk)
    plain = enumerator.least(netlist, template, template.width_for)
    print(f"{name}: turns {turns.breaks, turns.tracks, turns.spread} in {turns.steps} steps, "
          f"plain {plain.breaks, plain.tracks, plain.spread} in {plain.steps}")
    assert (turns.breaks, turns.tracks, turns.spread, turns.candidates) == \
        (plain.breaks, plain.tracks, plain.spread, plain.candidates)


# the access points read through the per-slot tables walk the same search as before them:
# steps of NOR2_2's candidates at 3, 4 and 5 tracks (5 with the row of horizontal Metal2)
# as counted before the tables, with every option tried as then
@pytest.mark.parametrize("number, steps", [
    (0, [10607, 13893]), (1, [6288, 4163, 78363]), (5, [0, 84, 2188]), (7, [0, 120, 1188])])
def test_access_tables_walk_the_same_steps(monkeypatch, number, steps):
    for clash in ("_clashes", "_pins_clash", "_pad_clashes"):
        monkeypatch.setattr(enumerator.Search, clash, lambda *_: False)
    netlist = schematic.build("NOR2_2", parse("NOR2"), 2, 1.00)
    template = Template(1.00)
    candidate = place.candidates(netlist)[0][number]
    geometry = enumerator.Geometry(place.positions(place.kinds(candidate.columns)), template, template.width_for)
    found = []
    for limit in (3, 4, 5)[:len(steps)]:
        counter = [0]
        enumerator.Search("NOR2_2", candidate, geometry, ["Y", "A", "B"], counter).routes(limit)
        found.append(counter[0])
    print(f"NOR2_2 candidate {number}: {found}")
    assert found == steps


def test_no_routing_keeps_its_counts():
    # TIEHL's two gate pads of a split column cannot be far enough apart on the tracks of Wf 1.20
    template = Template(1.20)
    with pytest.raises(enumerator.Unroutable, match="no candidate routes at any break count") as caught:
        enumerator.least(schematic.build("TIEHL", parse("TIE"), 1, 1.20), template, template.width_for)
    print(f"TIEHL at Wf 1.20: {caught.value.candidates} candidates, {caught.value.steps} steps")
    assert caught.value.candidates == 36 and caught.value.steps > 0


# options that must clash are left out before their step: every candidate's answer at every
# limit (5 with the row of horizontal Metal2) against the search that tries them
@pytest.mark.parametrize("name, function, drive, wf, numbers", [
    ("NOR2_2", "NOR2", 2, 1.00, (1, 3, 5, 6, 7)), ("NAND2_1", "NAND2", 1, 1.00, (1, 3)),
    ("TIEHL", "TIE", 1, 0.60, (0, 1, 2, 3))])
def test_clashing_options_left_out_change_no_answer(monkeypatch, name, function, drive, wf, numbers):
    netlist = schematic.build(name, parse(function), drive, wf)
    template = Template(wf)
    ports = [port for port in netlist.ports if port not in ("VDD", "VSS")]
    candidates = [place.candidates(netlist)[0][number] for number in numbers]

    def answers():
        found, counter = [], [0]
        for candidate in candidates:
            geometry = enumerator.Geometry(place.positions(place.kinds(candidate.columns)), template,
                                           template.width_for)
            search = enumerator.Search(name, candidate, geometry, ports, counter)
            found.append([search.routes(limit) for limit in range(2, route.routed_tracks(template) + 1)])
        return found, counter[0]

    left_out, fewer = answers()
    for clash in ("_clashes", "_pins_clash", "_pad_clashes"):
        monkeypatch.setattr(enumerator.Search, clash, lambda *_: False)
    tried, steps = answers()
    print(f"{name}: {left_out} in {fewer} steps, {steps} with every option tried")
    assert left_out == tried
    assert any(any(found) for found in left_out) and fewer < steps
