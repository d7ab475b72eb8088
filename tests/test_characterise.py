# Characteriser

import math
import shutil

import pytest

from amplegate import characterise
from amplegate.characterise import CharacteriseError, Corner
from amplegate.function import parse
from amplegate.library import load

CASES = "tests/cases/characterise"
TYPICAL = Corner("typ_1p20V_25C", "tt", 1.2, 25.0)


@pytest.fixture
def inverter(repository):
    entry = load(repository / CASES / "inverter.toml")[0]
    return entry, repository / CASES / "INV_2.spice"


def survey(*rows):
    # state name to both edges at the four corner points
    return {name: {"cell_rise": list(values), "cell_fall": list(values)} for name, values in rows}


# Side states

@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_slowest_state_is_picked_in_either_order(order):
    values = {"slow": (0.05, 0.50, 0.20, 1.00), "fast": (0.04, 0.40, 0.16, 0.80)}
    full, extremes = characterise.choose(survey(*((name, values[name]) for name in order)))
    print(order, full, extremes)
    assert full == ["slow"]
    assert sorted(extremes) == ["fast", "slow"]


@pytest.mark.parametrize("order", [("slow", "near"), ("near", "slow")])
def test_state_within_five_percent_gets_a_full_grid(order):
    values = {"slow": (0.100, 0.500, 0.200, 1.000), "near": (0.0960, 0.480, 0.192, 0.960)}
    full, extremes = characterise.choose(survey(*((name, values[name]) for name in order)))
    assert sorted(full) == ["near", "slow"]
    assert extremes == []


def test_state_just_past_five_percent_gets_no_full_grid():
    full, extremes = characterise.choose(survey(("slow", (0.1, 0.5, 0.2, 1.0)), ("far", (0.0952, 0.476, 0.19, 0.95))))
    assert full == ["slow"]
    assert extremes == ["slow", "far"]


def test_slowest_table_takes_each_points_largest_value():
    grid = [(row, column) for row in range(7) for column in range(7)]
    one = {point: dict.fromkeys(("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power",
                                 "fall_power"), 1.0) for point in grid}
    two = {point: {name: (2.0 if point == (3, 4) else 0.5) for name in one[point]} for point in grid}
    for names in (["one", "two"], ["two", "one"]):
        tables = characterise.slowest_tables({"one": one, "two": two}, names)
        assert tables["cell_rise"][3][4] == 2.0
        assert tables["cell_fall"][0][0] == 1.0


def test_survey_without_four_points_is_refused():
    with pytest.raises(CharacteriseError, match="four corner points"):
        characterise.choose(survey(("short", (0.1, 0.2, 0.3))))


# Logic and arcs

def test_aoi21_b1_has_three_side_states():
    arcs = {arc.pin: arc for arc in characterise.arcs(parse("AOI21"))}
    assert arcs["B1"].sense == "negative_unate"
    assert arcs["B1"].states == ({"A1": 0, "A2": 0}, {"A1": 0, "A2": 1}, {"A1": 1, "A2": 0})
    assert arcs["A1"].states == ({"A2": 1, "B1": 0},)


def test_buffer_is_positive_unate():
    assert [arc.sense for arc in characterise.arcs(parse("BUF"))] == ["positive_unate"]


# Grid range

def test_load_index_spans_one_to_sixty_times_drive():
    assert characterise.loads_ff(4)[0] == 1.0
    assert characterise.loads_ff(4)[-1] == 240.0
    assert characterise.loads_ff(8)[-1] == 480.0


@pytest.mark.parametrize("slew, load", [(0.0199, 10), (1.5001, 10), (0.1, 0.999), (0.1, 120.1)])
def test_point_just_past_the_table_is_refused(slew, load):
    with pytest.raises(CharacteriseError, match="outside the table"):
        characterise.check_point(slew, load, 2)


def test_table_ends_are_accepted():
    characterise.check_point(0.02, 1.0, 2)
    characterise.check_point(1.5, 120.0, 2)


# Inputs

def test_garbled_netlist_is_refused(inverter, tmp_path):
    entry, netlist = inverter
    garbled = tmp_path / "INV_2.spice"
    garbled.write_text(netlist.read_text().replace(".ends INV_2", ""))
    with pytest.raises(CharacteriseError, match="no single .subckt"):
        characterise.netlist_ports(garbled, "INV_2", parse("INV"))


def test_netlist_without_pre_layout_zero_is_refused(inverter, tmp_path):
    entry, netlist = inverter
    changed = tmp_path / "INV_2.spice"
    changed.write_text(netlist.read_text().replace(" pre_layout=0", "", 1))
    with pytest.raises(CharacteriseError, match="pre_layout=0"):
        characterise.netlist_ports(changed, "INV_2", parse("INV"))


def test_missing_netlist_is_refused(tmp_path):
    with pytest.raises(CharacteriseError, match="no extracted netlist"):
        characterise.netlist_ports(tmp_path / "INV_2.spice", "INV_2", parse("INV"))


def test_missing_corner_library_is_refused(tmp_path, monkeypatch):
    (tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(CharacteriseError, match="no MOS corner library"):
        characterise.model_library(TYPICAL)


def test_corner_missing_from_the_library_is_refused():
    with pytest.raises(CharacteriseError, match="no section mos_xx"):
        characterise.model_library(Corner("nokit", "xx", 1.2, 25.0))


def test_corners_come_from_the_limits_file(repository):
    found = characterise.corners(repository / "signoff" / "amplegate.limits.toml")
    assert found["slow_1p08V_125C"] == Corner("slow_1p08V_125C", "ss", 1.08, 125.0)


# ngspice runs

def test_spiceinit_sets_one_thread(tmp_path):
    characterise.run_ngspice("* empty\n.control\necho done\nquit\n.endc\n.end\n", tmp_path, "empty")
    assert (tmp_path / ".spiceinit").read_text().splitlines()[0] == "set num_threads=1"


def test_ngspice_error_stops_the_arc(tmp_path):
    deck = "* broken\nx1 a b NOSUCHCELL\n.control\ntran 1p 1n\necho done\nquit\n.endc\n.end\n"
    with pytest.raises(CharacteriseError, match="ngspice reported"):
        characterise.run_ngspice(deck, tmp_path, "broken")


def test_failed_measure_stops_the_arc(tmp_path):
    deck = ("* failed measure\nv1 a 0 pwl(0 0 1n 1)\nr1 a 0 1k\n.control\ntran 10p 2n\n"
            "meas tran never when v(a)=5\necho point 0 0 $&never\necho done\nquit\n.endc\n.end\n")
    with pytest.raises(CharacteriseError, match="failed"):
        characterise.run_ngspice(deck, tmp_path, "failed measure")


def test_run_that_stops_early_is_refused(tmp_path):
    with pytest.raises(CharacteriseError, match="before the end of its sweep"):
        characterise.run_ngspice("* no end\n.control\nquit\n.endc\n.end\n", tmp_path, "early")


def point_lines(row, column, runs=tuple(characterise.MEASURES), value="1e-11"):
    return "".join(f"{run} {row} {column} " + " ".join([value] * len(characterise.MEASURES[run])) + "\n"
                   for run in runs)


EVERY_RUN = tuple(characterise.MEASURES)


def test_missing_point_is_refused():
    with pytest.raises(CharacteriseError, match=r"no result for grid point \(0, 6\)"):
        characterise.parse_points(point_lines(0, 0), {(0, 0): EVERY_RUN, (0, 6): EVERY_RUN}, "test")


def test_missing_run_of_a_point_is_refused():
    text = point_lines(0, 0, ("edge1", "decay1", "edge2"))
    with pytest.raises(CharacteriseError, match=r"no result for grid point \(0, 0\) \(decay2 run"):
        characterise.parse_points(text, {(0, 0): EVERY_RUN}, "test")


def test_doubled_run_is_refused():
    text = point_lines(0, 0) + point_lines(0, 0, ("edge2",))
    with pytest.raises(CharacteriseError, match="printed its edge2 run twice"):
        characterise.parse_points(text, {(0, 0): EVERY_RUN}, "test")


def test_run_that_the_pass_did_not_ask_for_is_refused():
    with pytest.raises(CharacteriseError, match=r"unexpected edge1 run of grid point \(0, 0\)"):
        characterise.parse_points(point_lines(0, 0, ("edge1", "edge2")), {(0, 0): ("edge2",)}, "test")


def test_runs_of_a_point_are_joined():
    found = characterise.parse_points(point_lines(2, 3), {(2, 3): EVERY_RUN}, "test")
    assert sorted(found[(2, 3)]) == sorted(name for names in characterise.MEASURES.values() for name in names)


@pytest.mark.parametrize("line", ["edge1 0 0 1e-11", "edge1 0 0 " + " ".join(["x"] * 7),
                                  "decay2 0 0 1e-11 nan"])
def test_garbled_point_is_refused(line):
    with pytest.raises(CharacteriseError, match="fields|unreadable|not finite"):
        characterise.parse_points(line, {(0, 0): EVERY_RUN}, "test")


# Figures of one point

RAW = {"delay1": 20e-12, "delay2": 30e-12, "slew1": 15e-12, "slew2": 25e-12, "supply1": -2e-15, "supply2": -20e-15,
       "tail1": -0.5e-15, "tail2": -0.1e-15, "input1": -6e-15, "input2": 6e-15, "current0": 0.0, "current1": 0.0,
       "final1": 0.0, "final2": 0.0, "level0": 1.2, "level1": 0.0, "settle1": 0.0, "settle2": 1.2}
ARC = characterise.Arc("A", "Y", "negative_unate", ({},))
SPAN = (characterise.DECAY_NS - characterise.START_NS) * 1e-9


def test_negative_unate_edges_and_load_share():
    found = characterise.figures(RAW, ARC, 1.2, 0.1, 10.0, 1.0, "test")

    # input rising makes Y fall, so the first delay is the fall
    assert found["cell_fall"] == pytest.approx(0.020)
    assert found["cell_rise"] == pytest.approx(0.030)
    assert found["fall_transition"] == pytest.approx(0.015)

    # edge and decay charge together: 20.1 fC at 1.2 V on the rise, less 10 fF times 1.44 V2 for the load
    assert found["rise_power"] == pytest.approx(24.12 - 14.4)
    assert found["fall_power"] == pytest.approx(3.0)
    assert found["capacitance_rise"] == pytest.approx(5.0)
    assert found["capacitance_fall"] == pytest.approx(5.0)


def test_settled_leakage_of_each_state_is_taken_out():
    # 1 nA settled with the input low, 3 nA with it high; the input's midpoint is 1/12 ns after t1
    half = 0.1 / 0.6 / 2 * 1e-9
    low, high = -1e-9, -3e-9
    raw = dict(RAW, current0=low, current1=high, final1=high, final2=low,
               supply1=-2e-15 + low * half + high * 1e-9, tail1=high * (SPAN - half - 1e-9),
               supply2=-20e-15 + high * half + low * 1e-9, tail2=low * (SPAN - half - 1e-9))
    found = characterise.figures(raw, ARC, 1.2, 0.1, 10.0, 1.0, "test")
    assert found["fall_power"] == pytest.approx(2.4, abs=1e-6)
    assert found["rise_power"] == pytest.approx(24.0 - 14.4, abs=1e-6)

    # the same charge with the states' currents swapped leaves 2 nA for 200 us in each edge
    swapped = dict(raw, current0=high, current1=low, final1=low, final2=high)
    found = characterise.figures(swapped, ARC, 1.2, 0.1, 10.0, 1.0, "test")
    assert found["fall_power"] == pytest.approx(2.4 + 1.2 * 2e-9 * SPAN * 1e15, rel=1e-3)


@pytest.mark.parametrize("final, passes", [("final1", True), ("final1", False), ("final2", True), ("final2", False)])
def test_decay_must_end_at_the_settled_current(final, passes):
    # 0.05 fJ over the 200 us left after a 1 ns window at 1.2 V is 0.208 pA
    rest = SPAN - 1e-9
    limit = characterise.DECAY_REST_FJ * 1e-15 / (rest * 1.2)
    raw = dict(RAW, **{final: -limit * (0.99 if passes else 1.01)})
    if passes:
        characterise.figures(raw, ARC, 1.2, 0.1, 10.0, 1.0, "test")
    else:
        with pytest.raises(CharacteriseError, match=f"would be left out \\({final}\\)"):
            characterise.figures(raw, ARC, 1.2, 0.1, 10.0, 1.0, "test")


@pytest.mark.parametrize("name", ["level0", "level1", "settle1", "settle2"])
def test_unsettled_output_is_refused(name):
    with pytest.raises(CharacteriseError, match=f"should have settled \\({name}\\)"):
        characterise.figures(dict(RAW, **{name: 0.6}), ARC, 1.2, 0.1, 10.0, 1.0, "test")


def test_zero_delay_is_refused():
    with pytest.raises(CharacteriseError, match="no working arc"):
        characterise.figures(dict(RAW, delay2=0.0), ARC, 1.2, 0.1, 10.0, 1.0, "test")


# Step of the edge runs

@pytest.mark.parametrize("transition_ps, finer", [(99.9, 7.99), (100.0, None), (150.0, None)])
def test_edge_under_ten_steps_runs_again(transition_ps, finer):
    raw = {(3, 0): dict(RAW, slew1=transition_ps * 1e-12, slew2=200e-12)}
    found = characterise.finer_steps(raw, [(3, 0)], characterise.SLEWS_NS, {})
    assert found == ({((3, 0), 1): finer} if finer else {})


def test_each_edge_gets_its_own_step():
    raw = {(0, 0): dict(RAW, slew1=30e-12, slew2=12e-12)}
    assert characterise.finer_steps(raw, [(0, 0)], characterise.SLEWS_NS, {}) == {((0, 0), 2): 0.96}
    raw = {(0, 0): dict(RAW, slew1=12e-12, slew2=30e-12)}
    assert characterise.finer_steps(raw, [(0, 0)], characterise.SLEWS_NS, {}) == {((0, 0), 1): 0.96}


def fake_ngspice(transition):
    """An ngspice stand-in that prints every run that a deck asks for, with one output transition."""
    def run(deck, folder, where):
        # every list ends in a spare 0
        vectors = {line.split()[1]: line.split()[3:-1] for line in deck.splitlines() if line.startswith("compose ")}
        lines = []
        for n, (row, column) in enumerate(zip(vectors["rows"], vectors["columns"])):
            values = dict(RAW, slew1=transition, slew2=transition)
            for run_name, names in characterise.MEASURES.items():
                edge = run_name[-1]
                asked = float(vectors[f"limits{edge}"][n]) > 0 if run_name.startswith("edge") \
                    else vectors["decays"][n] == "1"
                if asked:
                    lines.append(f"{run_name} {row} {column} " + " ".join(f"{values[name]:g}" for name in names))
        return "\n".join(lines + ["done"]) + "\n"
    return run


def test_fast_edge_runs_again_at_a_finer_step(inverter, tmp_path, monkeypatch):
    entry, netlist = inverter
    decks = []
    runner = fake_ngspice(15e-12)
    monkeypatch.setattr(characterise, "run_ngspice", lambda deck, folder, where: decks.append(deck) or
                        runner(deck, folder, where))
    arc = characterise.arcs(parse("INV"))[0]
    found = characterise.simulate_arc("INV_2", ["Y", "A", "VDD", "VSS"], netlist, TYPICAL, arc, {}, [(0, 0), (3, 0)],
                                      characterise.SLEWS_NS, characterise.loads_ff(2), 2, tmp_path)

    # 15 ps spans 7.5 steps of 2 ps at (0, 0) and 1.5 of 10 ps at (3, 0): both edges run again at 1.2 ps
    assert len(decks) == 2
    assert "compose rows values 0 3 0\n" in decks[1]
    assert "compose limits1 values 1.2e-12 1.2e-12 0\n" in decks[1]
    assert "compose decays values 0 0 0\n" in decks[1]
    assert found[(3, 0)]["fall_transition"] == pytest.approx(0.015)


def test_edge_too_fast_for_the_finest_step_is_refused(inverter, tmp_path, monkeypatch):
    entry, netlist = inverter
    monkeypatch.setattr(characterise, "run_ngspice", fake_ngspice(3e-12))
    arc = characterise.arcs(parse("INV"))[0]
    with pytest.raises(CharacteriseError, match=r"point \(0, 0\): the output transition of edge 1 still spans"):
        characterise.simulate_arc("INV_2", ["Y", "A", "VDD", "VSS"], netlist, TYPICAL, arc, {}, [(0, 0)],
                                  characterise.SLEWS_NS, characterise.loads_ff(2), 2, tmp_path)


def test_inverter_at_the_grid_corners(inverter, tmp_path):
    entry, netlist = inverter
    arc = characterise.arcs(parse("INV"))[0]
    ports = characterise.netlist_ports(netlist, "INV_2", parse("INV"))
    found = characterise.simulate_arc("INV_2", ports, netlist, TYPICAL, arc, {}, list(characterise.CORNER_POINTS),
                                      characterise.SLEWS_NS, characterise.loads_ff(2), 2, tmp_path)
    for point, values in sorted(found.items()):
        print(point, {name: round(value, 4) for name, value in values.items()})

    # heavier load and slower input both slow the output
    assert found[(0, 6)]["cell_rise"] > 3 * found[(0, 0)]["cell_rise"]
    assert found[(6, 0)]["cell_fall"] > found[(0, 0)]["cell_fall"]

    # the load's 173 fJ at 120 fF leaves a small positive rise energy
    assert 0 < found[(0, 6)]["rise_power"] < 20
    assert all(math.isfinite(value) for values in found.values() for value in values.values())


def test_one_point_runs_in_ngspice(inverter, tmp_path):
    entry, netlist = inverter
    arc = characterise.arcs(parse("INV"))[0]
    ports = characterise.netlist_ports(netlist, "INV_2", parse("INV"))
    found = characterise.simulate_arc("INV_2", ports, netlist, TYPICAL, arc, {}, [(0, 0)], characterise.SLEWS_NS,
                                      characterise.loads_ff(2), 2, tmp_path)
    print(found)
    assert list(found) == [(0, 0)] and 0 < found[(0, 0)]["cell_fall"] < 0.1


def test_leakage_of_every_state(inverter, tmp_path):
    entry, netlist = inverter
    found = characterise.characterise_leakage(entry, TYPICAL, netlist, tmp_path)
    assert [row["outputs"]["Y"] for row in found["states"]] == [1, 0]
    assert all(0 < row["leakage_nw"] < 10 for row in found["states"])


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert shutil.which("ngspice") is None
    with pytest.raises(CharacteriseError, match="not on PATH"):
        characterise.run_ngspice("* none\n.end\n", tmp_path, "no ngspice")


@pytest.mark.parametrize("slew, limit", [(0.02, 2.0), (0.08, 8.0), (0.17, 10.0), (1.5, 10.0), (0.005, 1.0)])
def test_internal_step_is_a_tenth_of_the_slew(slew, limit):
    assert characterise.step_limit_ps(slew) == pytest.approx(limit)


def test_deck_runs_each_edge_and_its_decay_from_the_operating_point(inverter):
    entry, netlist = inverter
    arc = characterise.arcs(parse("INV"))[0]
    deck = characterise.arc_deck("INV_2", ["Y", "A", "VDD", "VSS"], netlist, TYPICAL, arc, {}, [(0, 0), (6, 6)],
                                 characterise.SLEWS_NS, characterise.loads_ff(2), 2)
    assert deck.count("tran 10p $&finish 0 $&limit") == 2
    assert "compose limits1 values 2e-12 1e-11 0\n" in deck and "compose decays values 1 1 0\n" in deck
    assert "alter @va[pwl] = [ 0 0 5e-11 0 $&end 1.2 ]" in deck
    assert "alter @va[pwl] = [ 0 1.2 5e-11 1.2 $&end 0 ]" in deck
    assert "uic" not in deck
    assert deck.count("tran 10p 0.00020000002 0 0.00020000002") == 2


def test_deck_of_a_second_pass_runs_only_the_named_edges(inverter):
    entry, netlist = inverter
    arc = characterise.arcs(parse("INV"))[0]
    deck = characterise.arc_deck("INV_2", ["Y", "A", "VDD", "VSS"], netlist, TYPICAL, arc, {}, [(0, 0)],
                                 characterise.SLEWS_NS, characterise.loads_ff(2), 2, steps_ps={((0, 0), 2): 1.5})
    assert "compose limits1 values 0 0\n" in deck and "compose limits2 values 1.5e-12 0\n" in deck
    assert "compose decays values 0 0\n" in deck


def test_decay_breakpoints_double_up_to_its_end():
    marks = characterise.marks_ps()
    assert marks[0] == 10 and all(later == 2 * earlier for earlier, later in zip(marks, marks[1:]))
    assert marks[-1] < (characterise.DECAY_NS - characterise.START_NS) * 1e3 <= 2 * marks[-1]


def test_point_index_past_the_grid_is_refused(inverter):
    entry, netlist = inverter
    arc = characterise.arcs(parse("INV"))[0]
    with pytest.raises(CharacteriseError, match="outside the 7 by 7 table"):
        characterise.arc_deck("INV_2", ["Y", "A", "VDD", "VSS"], netlist, TYPICAL, arc, {}, [(7, 0)],
                              characterise.SLEWS_NS, characterise.loads_ff(2), 2)


# Tie cell: no arc, both outputs held
def test_tie_has_no_arc():
    assert characterise.arcs(parse("TIE")) == []


def test_tie_leakage_holds_both_outputs(repository, tmp_path):
    entry = load(repository / CASES / "tie.toml")[0]
    found = characterise.characterise_leakage(entry, TYPICAL, repository / CASES / "TIEHL.spice", tmp_path)
    print(f"TIEHL leakage: {found['states']}")
    (state,) = found["states"]
    assert state["inputs"] == {} and state["outputs"] == {"HI": 1, "LO": 0}
    assert 0 < state["leakage_nw"] < 1


def test_tie_output_off_its_rail_is_refused(repository, tmp_path, monkeypatch):
    entry = load(repository / CASES / "tie.toml")[0]
    monkeypatch.setattr(characterise, "evaluate", lambda function, inputs: {"HI": 0, "LO": 0})
    with pytest.raises(CharacteriseError, match="TIEHL leakage at typ_1p20V_25C: HI rests at 1.2.* V with no input"):
        characterise.characterise_leakage(entry, TYPICAL, repository / CASES / "TIEHL.spice", tmp_path)
