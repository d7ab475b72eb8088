# Settled-edge check

import pytest

from amplegate import characterise, library, settled
from amplegate.settled import Case, Result, SettledError

NOR3 = {"name": "NOR3_2_A_rise_delay_slow", "cell": "NOR3_2", "pin": "A", "edge": "rise", "figure": "delay",
        "corner": "slow_1p08V_125C", "slew_ns": 0.02, "load_ff": 1, "state": {"B": 0, "C": 0}}

LIBERTY = """library (tiny) {
  cell (NOR3_2) {
    area : 10;
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          index_1 ("0.02, 0.17");
          index_2 ("0.001, 0.011");
          values ("0.0907, 0.15", "0.0955, 0.1948");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.02, 0.17");
          index_2 ("0.001, 0.011");
          values ("0.03, 0.1", "0.04, 0.11");
        }
      }
      %(conditioned)s
      internal_power () {
        related_pin : "A";
        rise_power (energy_2x2) {
          index_1 ("0.02, 0.17");
          index_2 ("0.001, 0.011");
          values ("0.018, 0.019", "0.0179, 0.0185");
        }
        fall_power (energy_2x2) {
          index_1 ("0.02, 0.17");
          index_2 ("0.001, 0.011");
          values ("0.002, 0.0021", "0.00197, 0.0022");
        }
      }
    }
  }
}
"""

CONDITIONED = """timing () {
        related_pin : "A";
        when : "!B&!C";
        cell_rise (delay_2x2) {
          index_1 ("0.02, 0.17");
          index_2 ("0.001, 0.011");
          values ("0.08, 0.14", "0.085, 0.18");
        }
      }"""

RESULT = "settled 1.01025E-10 6.92673E-11 1.09328E-06 1.07945\ndone\n"


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, dict):
        return "{ " + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + " }"
    return repr(value)


def write_cases(tmp_path, *rows):
    # write [[edge]] rows into tmp_path
    text = "".join("[[edge]]\n" + "".join(f"{key} = {toml_value(value)}\n" for key, value in row.items()) + "\n"
                   for row in rows)
    path = tmp_path / "cases.toml"
    path.write_text(text)
    return path


@pytest.fixture(scope="module")
def known(repository):
    corners = characterise.corners(repository / "signoff" / "amplegate.limits.toml")
    entries = {entry.name: entry for entry in library.load(repository / "library" / "cells.toml")
               if entry.role == "logic"}
    return corners, entries


def load(tmp_path, known, *rows):
    return settled.load_cases(write_cases(tmp_path, *rows), *known)


def case(name="NOR3_2_A_rise_delay_slow", **changes):
    fields = dict(name=name, cell="NOR3_2", pin="A", output="Y", edge="rise", figure="delay",
                  corner="slow_1p08V_125C", slew_ns=0.02, load_ff=1.0, state=(("B", 0), ("C", 0)))
    return Case(**(fields | changes))


# Limit

@pytest.mark.parametrize("liberty_ps, settled_ps, agrees", [
    (105.1, 100.0, False), (104.9, 100.0, True), (94.9, 100.0, False), (95.1, 100.0, True),
    (22.1, 20.0, False), (21.9, 20.0, True), (17.9, 20.0, False), (18.1, 20.0, True),
])
def test_five_percent_or_two_ps_whichever_is_larger(liberty_ps, settled_ps, agrees):
    result = Result(case(), liberty_ps, settled_ps)
    print(f"Liberty {liberty_ps} ps against {settled_ps} ps: {result.error:+.2%}")
    assert settled.within(liberty_ps, settled_ps) is agrees
    assert result.agrees is agrees


# Verdict

@pytest.mark.parametrize("liberty_fj, settled_fj, agrees", [
    (21.1, 20.0, False), (20.9, 20.0, True), (18.9, 20.0, False), (19.1, 20.0, True),
    (2.55, 2.0, False), (2.45, 2.0, True), (1.45, 2.0, False), (1.55, 2.0, True),
])
def test_energy_within_five_percent_or_half_a_femtojoule(liberty_fj, settled_fj, agrees):
    result = Result(case(figure="energy", edge=None), liberty_fj, settled_fj)
    print(f"Liberty {liberty_fj} fJ against {settled_fj} fJ: {result.error:+.2%}")
    assert result.agrees is agrees


def test_energy_miss_names_its_unit_and_limit():
    failures = settled.verdict([Result(case("NOR3_2_A_energy_slow", figure="energy", edge=None), 17.12, 19.86)], {})
    assert failures == ["NOR3_2_A_energy_slow: Liberty 17.12 fJ against 19.86 fJ settled (-13.8%), "
                        "outside 5% or 0.5 fJ"]


def test_unlisted_miss_fails():
    results = [Result(case(), 90.7, 101.0)]
    failures = settled.verdict(results, {})
    assert failures == ["NOR3_2_A_rise_delay_slow: Liberty 90.7 ps against 101.0 ps settled (-10.2%), "
                        "outside 5% or 2 ps"]
    assert "| 90.7 | 101.0 | -10.2 | MISS |" in settled.table(results, {})


def test_listed_miss_passes():
    results = [Result(case(), 90.7, 101.0), Result(case("INV_8_A_fall_delay_typ", cell="INV_8"), 58.9, 59.2)]
    misses = {"NOR3_2_A_rise_delay_slow": "listed miss: Liberty 90.7 ps against 101.0 ps settled"}
    assert settled.verdict(results, misses) == []
    text = settled.table(results, misses)
    assert "| -10.2 | listed miss |" in text
    assert "| -0.5 | agrees |" in text


def test_listed_case_that_agrees_fails():
    failures = settled.verdict([Result(case(), 100.0, 101.0)], {"NOR3_2_A_rise_delay_slow": "listed miss"})
    assert failures == ["settled:NOR3_2_A_rise_delay_slow is listed but now agrees: remove the row"]


def test_listed_key_with_no_case_fails():
    failures = settled.verdict([Result(case(), 100.0, 101.0)], {"NOR3_2_A_rise_delay_gone": "listed miss"})
    assert failures == ["settled:NOR3_2_A_rise_delay_gone names no case"]


def test_listed_case_that_could_not_run_fails():
    results = [Result(case(), 90.7, problem="NOR3_2_A_rise_delay_slow: ngspice exited with code 1")]
    failures = settled.verdict(results, {"NOR3_2_A_rise_delay_slow": "listed miss"})
    assert failures == ["NOR3_2_A_rise_delay_slow: ngspice exited with code 1"]
    assert "| 90.7 | - | - | error |" in settled.table(results, {})


def test_pending_rows_are_read(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# open items\nsow:cell:NOR4_2   not built yet\n"
                    "settled:NOR3_2_A_rise_delay_slow     listed miss: Liberty 90.7 ps against 101.0 ps settled\n")
    assert settled.listed_misses(path) == {"NOR3_2_A_rise_delay_slow":
                                           "listed miss: Liberty 90.7 ps against 101.0 ps settled"}


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(SettledError, match="no such pending list"):
        settled.listed_misses(tmp_path / "pending")


# Case file

def test_committed_cases_lie_on_the_committed_grid(repository, known):
    cases = settled.load_cases(repository / "tests" / "cases" / "settled_edges.toml", *known)
    libraries = {corner: settled.read_liberty(repository / "views" / "lib" / f"amplegate_{corner}.lib")
                 for corner in {case.corner for case in cases}}
    for found in cases:
        value, row, column = settled.liberty_entry(found, libraries[found.corner])
        print(f"{found.name}: {found.table} [{row}][{column}] = {value * 1000:.1f} ps")
        assert value > 0


def test_case_file_is_read(tmp_path, known):
    (found,) = load(tmp_path, known, NOR3 | {"state": {"C": 0, "B": 0}})
    assert found == case(slew_ns=0.02, load_ff=1.0)
    assert found.when == "!B&!C"
    assert found.table == "cell_rise"


def test_missing_case_file_fails(tmp_path, known):
    with pytest.raises(SettledError, match="no such case file"):
        settled.load_cases(tmp_path / "cases.toml", *known)


def test_garbled_case_file_fails(tmp_path, known):
    path = tmp_path / "cases.toml"
    path.write_text("[[edge]]\nname = \"NOR3_2_A_rise_delay_slow\ncell = 3\n")
    with pytest.raises(SettledError, match="cases.toml: .*line 2"):
        settled.load_cases(path, *known)


@pytest.mark.parametrize("text, words", [
    (b"[[edge]]\nname = 1\n[limits]\nslew = 1\n", "unknown table limits"),
    (b"\xff\xfe[[edge]]\n", "can't decode|codec"),
])
def test_stray_table_or_unreadable_case_file_fails(tmp_path, known, text, words):
    path = tmp_path / "cases.toml"
    path.write_bytes(text)
    with pytest.raises(SettledError, match=f"cases.toml: .*({words})"):
        settled.load_cases(path, *known)


@pytest.mark.parametrize("changes, words", [
    ({"slope_ns": 0.02}, "unknown key slope_ns"),
    ({"output": "Z"}, "output 'Z' is no output of NOR3_2"),
    ({"pin": "D"}, "D is no input of NOR3_2"),
    ({"cell": "NOR9_2"}, "NOR9_2 is no logic cell"),
    ({"edge": "up"}, "edge 'up' is not one of rise, fall"),
    ({"figure": "power"}, "figure 'power' is not one of delay, transition, energy"),
    ({"figure": "energy"}, "an energy case takes both edges, so it names no edge"),
    ({"corner": "nokit"}, "corner nokit is not in the limits file"),
    ({"slew_ns": -0.02}, "slew_ns -0.02 is not a positive number"),
    ({"load_ff": "1 fF"}, "load_ff '1 fF' is not a positive number"),
    ({"when": "yes"}, "when 'yes' is not true or false"),
    ({"name": "NOR3 A"}, "name 'NOR3 A' holds characters other than"),
    ({"state": {"B": 1, "C": 0}}, "state B&!C holds Y at 0 whatever A does"),
    ({"state": {"B": 0, "D": 0}}, "state names D, which is no side input of A"),
    ({"state": {"A": 0, "B": 0, "C": 0}}, "state names A, which is no side input of A"),
    ({"state": {"B": 0}}, "state gives no level for C"),
    ({"state": {"B": 0, "C": 2}}, "state level C = 2 is not 0 or 1"),
    ({"state": {"B": False, "C": 0}}, "state level B = False is not 0 or 1"),
    ({"state": 0}, "state 0 is not a table"),
])
def test_bad_case_fails(tmp_path, known, changes, words):
    with pytest.raises(SettledError, match=f"edge .*: {words}"):
        load(tmp_path, known, NOR3 | changes)


@pytest.mark.parametrize("key", ["name", "cell", "pin", "figure", "corner", "slew_ns", "load_ff", "state"])
def test_missing_key_fails(tmp_path, known, key):
    row = {name: value for name, value in NOR3.items() if name != key}
    with pytest.raises(SettledError, match=f": no {key}$"):
        load(tmp_path, known, row)


@pytest.mark.parametrize("figure", ["delay", "transition"])
def test_timing_case_without_an_edge_fails(tmp_path, known, figure):
    row = {name: value for name, value in NOR3.items() if name != "edge"} | {"figure": figure}
    with pytest.raises(SettledError, match=f"a {figure} case lacks the key edge"):
        load(tmp_path, known, row)


def test_energy_case_is_read(tmp_path, known):
    row = {name: value for name, value in NOR3.items() if name != "edge"} | {"figure": "energy"}
    (found,) = load(tmp_path, known, row)
    assert found.edge is None and found.unit == "fJ" and found.table == "rise_power + fall_power"


def test_duplicate_name_fails(tmp_path, known):
    with pytest.raises(SettledError, match="edge NOR3_2_A_rise_delay_slow is listed twice"):
        load(tmp_path, known, NOR3, NOR3 | {"corner": "typ_1p20V_25C"})


def test_empty_case_file_fails(tmp_path, known):
    with pytest.raises(SettledError, match=r"no \[\[edge\]\] rows"):
        load(tmp_path, known)


# Liberty entry

@pytest.fixture
def tiny(tmp_path):
    # write a small Liberty with or without a conditioned group
    def write(conditioned=""):
        path = tmp_path / "tiny.lib"
        path.write_text(LIBERTY % {"conditioned": conditioned})
        return settled.read_liberty(path)
    return write


@pytest.mark.parametrize("changes, value, point", [
    ({}, 0.0907, (0, 0)),
    ({"slew_ns": 0.17, "load_ff": 11.0}, 0.1948, (1, 1)),
    ({"load_ff": 11.05}, 0.15, (0, 1)),
    ({"figure": "transition", "slew_ns": 0.1705}, 0.04, (1, 0)),
])
def test_table_entry_is_found(tiny, changes, value, point):
    assert settled.liberty_entry(case(**changes), tiny()) == (value, *point)


def test_energy_entry_is_rise_plus_fall(tiny):
    value, row, column = settled.liberty_entry(case(figure="energy", edge=None, slew_ns=0.17), tiny())
    assert (value, row, column) == (pytest.approx(0.0179 + 0.00197), 1, 0)


def test_conditioned_entry_is_found(tiny):
    assert settled.liberty_entry(case(conditioned=True), tiny(CONDITIONED)) == (0.08, 0, 0)
    assert settled.liberty_entry(case(), tiny(CONDITIONED)) == (0.0907, 0, 0)


@pytest.mark.parametrize("changes, words", [
    ({"slew_ns": 0.08}, r"slew 0.08 ns is no index point of the table \(0.02, 0.17 ns\)"),
    ({"slew_ns": 0.0202}, "slew 0.0202 ns is no index point"),
    ({"load_ff": 11.1}, r"load 11.1 fF is no index point of the table \(1, 11 fF\)"),
    ({"load_ff": 2.22}, "load 2.22 fF is no index point"),
    ({"conditioned": True}, r"NOR3_2 has 0 timing group when !B&!C from A to Y, not one \(when groups: none\)"),
    ({"figure": "transition", "edge": "fall"}, "NOR3_2 A to Y has no fall_transition table"),
    ({"figure": "energy", "edge": None, "conditioned": True},
     r"NOR3_2 has 0 internal_power group when !B&!C from A to Y, not one"),
    ({"cell": "NOR2_2"}, "no cell NOR2_2"),
    ({"output": "Z"}, "NOR3_2 has no pin Z"),
])
def test_entry_off_the_table_fails(tiny, changes, words):
    with pytest.raises(SettledError, match=f"^NOR3_2_A_rise_delay_slow: .*tiny.lib: {words}"):
        settled.liberty_entry(case(**changes), tiny())


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(SettledError, match="no such Liberty file"):
        settled.read_liberty(tmp_path / "amplegate_typ_1p20V_25C.lib")


# Bench and result line

def test_deck_ramps_the_input_once_from_the_operating_point(repository, known):
    corners, entries = known
    netlist = repository / "tests" / "cases" / "characterise" / "INV_2.spice"
    text = settled.deck(case(cell="INV_8", edge="fall", corner="typ_1p20V_25C", slew_ns=0.17, load_ff=21.9, state=()),
                        corners["typ_1p20V_25C"], entries["INV_8"], ["Y", "A", "VDD", "VSS"], netlist)
    print(text)
    assert "va A 0 pwl(0 0.0 0.05n 0.0 0.333333n 1.2)\n" in text
    assert "meas tran delay trig v(A) val=0.6 rise=1 targ v(Y) val=0.6 fall=1\n" in text
    assert "meas tran transition trig v(Y) val=0.96 fall=1 targ v(Y) val=0.24 fall=1\n" in text
    assert " mos_tt\n" in text and "cload Y 0 21.9f\n" in text
    assert "\ntran 1p 0.916133n 0 0.25p\n" in text


def test_deck_without_the_kit_fails(monkeypatch, known, repository):
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    corners, entries = known
    with pytest.raises(characterise.CharacteriseError, match="holds no ihp-sg13g2 kit"):
        settled.deck(case(), corners["slow_1p08V_125C"], entries["NOR3_2"], ["Y", "A", "B", "C", "VDD", "VSS"],
                     repository / "tests" / "cases" / "characterise" / "INV_2.spice")


def test_result_line_is_read():
    measures = settled.parse_result(RESULT, "NOR3_2_A_rise_delay_slow")
    found = settled.figures(measures, 1.08, True, "NOR3_2_A_rise_delay_slow")
    assert found == pytest.approx({"delay": 101.025, "transition": 69.2673})


@pytest.mark.parametrize("text, words", [
    ("done\n", "ngspice printed no result line"),
    ("", "ngspice printed no result line"),
    (RESULT.replace("6.92673E-11", "6.9x673E-11"), "unreadable number"),
    (RESULT.replace(" 1.07945", ""), "holds 3 fields, not 4"),
    (RESULT.replace(" 1.07945", " nan"), "not finite"),
    (RESULT + RESULT, "2 result lines, not one"),
])
def test_garbled_result_line_fails(text, words):
    with pytest.raises(SettledError, match=f"^NOR3_2_A_rise_delay_slow: .*{words}"):
        settled.parse_result(text, "NOR3_2_A_rise_delay_slow")


@pytest.mark.parametrize("output, words", [
    (None, "ngspice reported 'Error: unknown subckt'"),
    ("meas tran delay failed!\ndone\n", "ngspice printed no result line"),
    (RESULT.replace("1.07945", "0.7"), "the output is at 0.700 V, not 1.08 V, at the stop"),
])
def test_failed_run_fails(monkeypatch, tmp_path, output, words):
    def fake(deck, folder, where):
        # stand in for ngspice with a fixed log or its error
        if output is None:
            raise characterise.CharacteriseError(f"{where}: ngspice reported 'Error: unknown subckt'")
        return output
    monkeypatch.setattr(characterise, "run_ngspice", fake)
    job = settled.Job("NOR3_2_A_rise_delay_slow", "* deck\n", str(tmp_path), 1.08, True)
    with pytest.raises(SettledError, match=f"^NOR3_2_A_rise_delay_slow: {words}"):
        settled.run(job)


@pytest.mark.parametrize("line, words", [
    ("settled 1e-10 7e-11 0.5 1.08", "at 0.500 V, not 0.00 V, before the edge"),
    ("settled 1e-10 7e-11 0 1.0", "at 1.000 V, not 1.08 V, at the stop"),
    ("settled 1e-10 -7e-11 0 1.08", "transition is -7e-11 s"),
])
def test_unsettled_or_broken_edge_fails(line, words):
    measures = settled.parse_result(line, "NOR3_2_A_rise_delay_slow")
    with pytest.raises(SettledError, match=words):
        settled.figures(measures, 1.08, True, "NOR3_2_A_rise_delay_slow")


# Whole check

INV_2 = {"name": "INV_2_A_fall_delay_typ", "cell": "INV_2", "pin": "A", "edge": "fall", "figure": "delay",
         "corner": "typ_1p20V_25C", "slew_ns": 0.17, "load_ff": 11.0, "state": {}}

# INV_2 of the characteriser's cases gave 66.7 ps for this edge in a run of the check
INV_2_LIBERTY = """library (tiny) {
  cell (INV_2) {
    area : 10;
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_fall (delay_1x1) {
          index_1 ("0.17");
          index_2 ("0.011");
          values ("%s");
        }
      }
    }
  }
}
"""


def whole(repository, tmp_path, pending_text, delay_ns=0.0667, netlists=None):
    """Arguments of a whole check of the INV_2 case against a one-entry Liberty."""
    folder = tmp_path / "lib"
    folder.mkdir(exist_ok=True)
    (folder / "amplegate_typ_1p20V_25C.lib").write_text(INV_2_LIBERTY % delay_ns)
    pending = tmp_path / "pending"
    pending.write_text(pending_text)
    return ["--cases", str(write_cases(tmp_path, INV_2)),
            "--cells", str(repository / "tests" / "cases" / "characterise" / "inverter.toml"),
            "--limits", str(repository / "signoff" / "amplegate.limits.toml"), "--liberty-folder", str(folder),
            "--netlists", str(netlists or repository / "tests" / "cases" / "characterise"), "--pending", str(pending),
            "--out", str(tmp_path / "runs"), "--table", str(tmp_path / "settled-edges.md"), "--jobs", "1"]


def test_missing_netlist_fails_before_any_run(repository, tmp_path, capsys):
    code = settled.main(whole(repository, tmp_path, "", netlists=tmp_path))
    error = capsys.readouterr().err
    print(error)
    assert code == 1
    assert f"no extracted netlist {tmp_path}/INV_2.spice" in error
    assert not (tmp_path / "runs").exists() and not (tmp_path / "settled-edges.md").exists()


@pytest.mark.parametrize("listed", [False, True])
def test_inverter_settled_edge_in_ngspice(repository, tmp_path, capsys, listed):
    pending = "settled:INV_2_A_fall_delay_typ   listed miss\n" if listed else ""
    code = settled.main(whole(repository, tmp_path, pending))
    output = capsys.readouterr()
    print(output.out, output.err)
    table = (tmp_path / "settled-edges.md").read_text()
    assert "| INV_2_A_fall_delay_typ | typ_1p20V_25C | 0.17 | 11 | cell_fall |" in table
    assert "| agrees |" in table
    assert (tmp_path / "runs" / "INV_2_A_fall_delay_typ" / "run.log").is_file()
    if listed:
        assert code == 1
        assert "settled:INV_2_A_fall_delay_typ is listed but now agrees: remove the row" in output.err
    else:
        assert code == 0 and output.err == ""


def test_inverter_off_by_a_tenth_in_ngspice_fails(repository, tmp_path, capsys):
    code = settled.main(whole(repository, tmp_path, "", delay_ns=0.0600))
    output = capsys.readouterr()
    print(output.out, output.err)
    assert code == 1
    assert "| MISS |" in (tmp_path / "settled-edges.md").read_text()
    assert "INV_2_A_fall_delay_typ: Liberty 60.0 ps against 66.7 ps settled" in output.err


# Energy runs

def energy_runs(supply1=-2e-15, supply2=-20e-15, low=-1e-9, high=-3e-9, late1=None, late2=None, level1=0.0,
                level2=1.2):
    """Measures of an inverting cell's two runs: energy1 with the input rising, so the output falls."""
    return {"energy1": {"supply": supply1, "current": low, "late": high if late1 is None else late1, "level": level1},
            "energy2": {"supply": supply2, "current": high, "late": low if late2 is None else late2,
                        "level": level2}}


def test_energy_takes_out_each_states_leakage_and_the_load():
    # 0.1 ns slew: the input's midpoint lies 1/12 ns after the start of the 300 ns run
    half, span = 0.1 / 0.6 / 2 * 1e-9, 300e-9
    runs = energy_runs(supply1=-2e-15 + -1e-9 * half + -3e-9 * (span - half),
                       supply2=-20e-15 + -3e-9 * half + -1e-9 * (span - half))
    found = settled.energy_figure(runs, 1.2, False, 0.1, 10.0, "test")
    assert found["energy"] == pytest.approx(2.4 + 24.0 - 14.4, abs=1e-6)

    # a cell whose output rises with the input must rest high at the end of the first run
    with pytest.raises(SettledError, match="not 1.20 V, at the end of energy1"):
        settled.energy_figure(runs, 1.2, True, 0.1, 10.0, "test")

    # 1 nA more settled leakage in both states takes 1.2 V times 1 nA for 300 ns out of each edge
    more = dict(runs, energy1=dict(runs["energy1"], current=-2e-9), energy2=dict(runs["energy2"], current=-4e-9))
    more["energy1"]["late"], more["energy2"]["late"] = -4e-9, -2e-9
    found = settled.energy_figure(more, 1.2, False, 0.1, 10.0, "test")
    assert found["energy"] == pytest.approx(2.4 + 24.0 - 14.4 - 2 * 1.2 * 1e-9 * span * 1e15, abs=1e-6)


@pytest.mark.parametrize("run", ["late1", "late2"])
@pytest.mark.parametrize("share, passes", [(0.99, True), (1.01, False)])
def test_decay_left_late_in_the_run_fails(run, share, passes):
    # 0.25 fJ over 300 ns at 1.2 V is 0.694 nA above the settled current
    step = settled.ENERGY_LATE_FJ * 1e-15 / (300e-9 * 1.2) * share
    settled_current = -3e-9 if run == "late1" else -1e-9
    runs = energy_runs(**{run: settled_current - step})
    if passes:
        settled.energy_figure(runs, 1.2, False, 0.1, 10.0, "test")
    else:
        with pytest.raises(SettledError, match="would be left out"):
            settled.energy_figure(runs, 1.2, False, 0.1, 10.0, "test")


@pytest.mark.parametrize("output, words", [
    ("energy1 1e-15 1e-9 1e-9 0\ndone\n", "no energy2 result"),
    ("energy1 1e-15 1e-9 1e-9 0\nenergy1 1e-15 1e-9 1e-9 0\n", "printed the energy1 run twice"),
    ("energy1 1e-15 1e-9 0\nenergy2 1e-15 1e-9 1e-9 0\n", "holds 3 fields, not 4"),
    ("energy1 1e-15 x 1e-9 0\nenergy2 1e-15 1e-9 1e-9 0\n", "unreadable number"),
    ("done\n", "no energy1 result"),
])
def test_garbled_energy_result_fails(output, words):
    with pytest.raises(SettledError, match=words):
        settled.parse_energy(output, "NOR3_2_A_energy_slow")


def test_energy_deck_runs_each_edge_from_its_operating_point(repository, known):
    corners, entries = known
    netlist = repository / "tests" / "cases" / "characterise" / "INV_2.spice"
    text = settled.energy_deck(case(cell="INV_8", figure="energy", edge=None, corner="typ_1p20V_25C", slew_ns=0.17,
                                    load_ff=21.9, state=()), corners["typ_1p20V_25C"], entries["INV_8"],
                               ["Y", "A", "VDD", "VSS"], netlist)
    print(text)
    assert text.count("tran 10p 300.07n 0 10p\n") == 2 and "uic" not in text
    assert "alter @va[pwl] = [ 0 0 0.05n 0 0.333333n 1.2 ]" in text
    assert "meas tran late avg i(vvdd) from=150.05n to=300.05n" in text
