# Divider-control functional check

import shutil
import subprocess

import pytest

from amplegate import divctl
from amplegate.divctl import CheckError, Divider

FAULTS = ["divctl_wrong_n", "divctl_double_tc", "divctl_wrong_mod"]

# module header of the RTL, up to its port list's end
PORTS = divctl.LOGIC.read_text().split("module divctl_logic", 1)[1].split(");\n", 1)[0]
PORTS = "module divctl_logic" + PORTS + ");\n"

# behavioural divctl_logic without cells, where TERMINAL is the decode of tc_d
BEHAVIOUR = PORTS + """\
  wire last = ~last_b_q;
  assign count_d = last ? P : count_q - 5'd1;
  assign last_b_d = count_q != 5'd2;
  assign half_d = last ? {1'b0, P[4:1]} + 5'd1 : half_q;
  assign tc_d = TERMINAL;
  assign mod_b_d = ~(last | (~mod_b_q & (count_q != half_q)));
  assign reset_b_d = RESET_B;
  assign TC = tc_q;
  assign MOD = ~mod_b_q;
endmodule
"""


def behaviour(tmp_path, terminal, extra=""):
    path = tmp_path / "divctl_logic.v"
    path.write_text(BEHAVIOUR.replace("TERMINAL", terminal).replace("endmodule", extra + "endmodule"))
    return path


def steps(n, edges, reset_cycles=2):
    """TC and MOD after each edge from 0, with P held at n from reset."""
    model = Divider()
    for _ in range(reset_cycles):
        model.drive(0, n)
        model.clock()
    found = []
    for edge in range(edges):
        model.drive(1, n)
        model.clock()
        assert model.edge == edge
        found.append(model.outputs())
    return found


# Reference model

def test_n2_gives_tc_every_second_edge():
    found = steps(2, 8)
    assert [edge for edge, (tc, _) in enumerate(found) if tc] == [2, 4, 6]
    assert [edge for edge, (_, mod) in enumerate(found) if mod] == [0, 2, 4, 6]


def test_n5_holds_mod_high_for_three_of_five_cycles():
    found = steps(5, 20)
    assert "".join(str(mod) for _, mod in found) == "11100" * 4
    assert [edge for edge, (tc, _) in enumerate(found) if tc] == [5, 10, 15]


@pytest.mark.parametrize("n", range(divctl.SHORTEST, divctl.LONGEST + 1))
def test_first_tc_comes_at_edge_n(n):
    found = steps(n, 3 * n + 1)
    assert [edge for edge, (tc, _) in enumerate(found) if tc] == [n, 2 * n, 3 * n]
    assert sum(mod for _, mod in found[:n]) == (n + 1) // 2


def test_reset_clears_tc_and_sets_mod_before_any_edge():
    model = Divider()
    model.drive(0, 4)
    model.clock()
    for _ in range(5):
        model.drive(1, 4)
        model.clock()
    assert model.outputs() == (1, 1)
    model.drive(0, 4)
    assert model.outputs() == (0, 1)
    model.drive(1, 4)
    assert model.outputs() == (0, 1)
    model.clock()
    assert (model.edge, model.outputs()) == (0, (0, 1))


def test_new_p_waits_for_the_reload():
    model = Divider()
    model.drive(0, 6)
    model.clock()
    rising = []
    for edge in range(16):
        model.drive(1, 6 if edge < 3 else 4)
        model.clock()
        if model.outputs()[0]:
            rising.append(edge)
    assert rising == [6, 10, 14]


@pytest.mark.parametrize("p", [0, 1, 32])
def test_model_refuses_p_outside_the_range(p):
    model = Divider()
    model.drive(0, p)
    model.drive(1, p)
    with pytest.raises(ValueError, match=f"P = {p} is loaded at edge 0"):
        model.clock()


# Cases

def test_cases_cover_every_n_every_change_and_every_count():
    every = divctl.cases()
    names = [case.name for case in every]
    print(f"{len(every)} cases, {sum(len(case.inputs) for case in every)} cycles")
    assert len(set(names)) == len(names)
    assert all(case.inputs[0][0] == 0 for case in every)
    lengths = range(divctl.SHORTEST, divctl.LONGEST + 1)
    for n in lengths:
        assert f"first_period_n{n}" in names
        assert f"periods_n{n}" in names
    changes = [name for name in names if name.startswith("change_")]
    assert len(changes) == len(lengths) * (len(lengths) - 1)

    # every count of N = 31 is reached
    cycles = divctl.expect(divctl.select(every, "every_count_n31"))
    assert [cycle.edge for cycle in cycles if cycle.after[0]] == [31, 62]


def test_a_change_of_p_keeps_the_running_period():
    cycles = divctl.expect(divctl.select(divctl.cases(), "change_n5_to_n9"))
    assert [cycle.edge for cycle in cycles if cycle.after[0]] == [5, 10, 19, 28]
    changed = next(cycle.edge for cycle in cycles if cycle.p == 9)
    assert 5 < changed < 10


def test_no_matching_case_fails():
    with pytest.raises(CheckError, match="no case matches 'nothing_\\*'"):
        divctl.select(divctl.cases(), "nothing_*")


# Output parser

def output_of(cycles):
    return "".join(f"cycle {index} {cycle.reset_b} {cycle.p} {cycle.before[0]} {cycle.before[1]} "
                   f"{cycle.after[0]} {cycle.after[1]}\n" for index, cycle in enumerate(cycles))


@pytest.fixture(scope="module")
def short_cycles():
    return divctl.expect(divctl.select(divctl.cases(), "first_period_n3"))


def test_parser_reads_every_cycle(short_cycles):
    seen = divctl.parse(output_of(short_cycles) + f"done {len(short_cycles)}\n", short_cycles)
    assert divctl.compare(short_cycles, seen) == []


@pytest.mark.parametrize("change, words", [
    (lambda text, count: text, "without its done line"),
    (lambda text, count: "\n".join(text.splitlines()[:-1]) + f"\ndone {count - 1}\n",
     "ran 6 cycles and printed 6, of 7 vectors"),
    (lambda text, count: text + "VCD info: dumpfile\n" + f"done {count}\n", "unexpected 'VCD info: dumpfile'"),
    (lambda text, count: text + "error unreadable vector after cycle 7\n", "reports 'unreadable vector"),
    (lambda text, count: text.replace("cycle 3 1 3", "cycle 3 1 4") + f"done {count}\n",
     "cycle 3 applied RESET_B 1 P 4, where the vector holds RESET_B 1 P 3"),
    (lambda text, count: text.replace("cycle 4 ", "cycle 5 ") + f"done {count}\n", "cycle 5 where cycle 4 was due"),
    (lambda text, count: text + f"done {count}\ncycle 7 1 3 0 0 0 0\n", "comes after the done line"),
])
def test_parser_fails_on_garbled_output(short_cycles, change, words):
    with pytest.raises(CheckError, match=words):
        divctl.parse(change(output_of(short_cycles), len(short_cycles)), short_cycles)


def test_unknown_levels_are_mismatches(short_cycles):
    text = output_of(short_cycles).replace("cycle 2 1 3 0 1 0 1", "cycle 2 1 3 0 1 x 1")
    seen = divctl.parse(text + f"done {len(short_cycles)}\n", short_cycles)
    mismatches = divctl.compare(short_cycles, seen)
    assert [mismatch.describe() for mismatch in mismatches] == [
        "first_period_n3 after edge 0: expected TC 0 MOD 1, seen TC x MOD 1"]


# Simulation

def test_check_passes_on_the_rtl(repository, tmp_path, capsys):
    code = divctl.main(["check", "--netlist", str(repository / "block" / "divctl" / "divctl_logic.v"),
                        "--out", str(tmp_path)])
    output = capsys.readouterr().out
    print(output)
    assert code == 0
    every = divctl.cases()
    cycles = sum(len(case.inputs) for case in every)
    assert f"| {len(every)} | {cycles} | {2 * cycles} | 0 | 0 | none |" in output
    assert (tmp_path / "vvp.log").read_text().count("\ncycle ") == cycles - 1


def test_behaviour_without_cells_passes(tmp_path):
    netlist = behaviour(tmp_path, "count_q == 5'd1")
    result = divctl.check([netlist], tmp_path / "run")
    print(result.table())
    assert result.mismatches == () and result.cases == len(divctl.cases())


def test_planted_change_fails_in_its_own_cases(tmp_path, capsys):
    netlist = behaviour(tmp_path, "count_q == 5'd1 && half_q != 5'd5")
    code = divctl.main(["check", "--netlist", str(netlist), "--out", str(tmp_path / "run")])
    output = capsys.readouterr().out
    print(output)
    assert code == 1
    assert "divctl: FAIL" in output
    assert "first_period_n8 after edge 8: expected TC 1 MOD 1, seen TC 0 MOD 1" in output
    result = divctl.check([netlist], tmp_path / "again", pattern="periods_n*")
    assert result.failing() == ["periods_n8", "periods_n9"]


def test_missing_netlist_fails(tmp_path, capsys):
    code = divctl.main(["check", "--netlist", str(tmp_path / "absent.v"), "--out", str(tmp_path / "run")])
    error = capsys.readouterr().err
    print(error)
    assert code == 1
    assert f"netlist {tmp_path / 'absent.v'}: no such file" in error
    assert not (tmp_path / "run").exists()


def test_garbled_netlist_fails_to_compile(tmp_path, capsys):
    netlist = tmp_path / "divctl_logic.v"
    netlist.write_text(PORTS + "  assign TC = tc_q\nendmodule\n")
    code = divctl.main(["check", "--netlist", str(netlist), "--out", str(tmp_path / "run")])
    error = capsys.readouterr().err
    print(error)
    assert code == 1
    assert "iverilog failed with code" in error and "syntax error" in error


def test_missing_cell_models_fail(repository, tmp_path):
    with pytest.raises(CheckError, match="no .v file"):
        divctl.check([repository / "block" / "divctl" / "divctl_logic.v"], tmp_path / "run", cells=tmp_path)


@pytest.mark.parametrize("extra, words", [
    ("  initial #1000 $finish(0);\n", "ended after 100 of 105 cycles without its done line"),
    ("  initial #1000 $fatal(1, \"planted stop\");\n", "vvp exited with code 1"),
    ("  initial #1000 $display(\"planted line\");\n", "line 101: unexpected 'planted line'"),
])
def test_simulation_that_goes_wrong_fails(tmp_path, extra, words):
    netlist = behaviour(tmp_path, "count_q == 5'd1", extra)
    with pytest.raises(CheckError, match=words):
        divctl.check([netlist], tmp_path / "run", pattern="periods_n[2-7]")


# Planted faults

@pytest.mark.parametrize("name", FAULTS)
def test_planted_fault_fails_the_check(repository, tmp_path, name):
    text = (repository / "tests" / "faults" / f"{name}.patch").read_text()
    assert text.startswith("Deliberate test bug:")

    # Patch a copy of the block
    shutil.copytree(repository / "block" / "divctl", tmp_path / "block" / "divctl")
    subprocess.run(["patch", "-p1", "-d", str(tmp_path)], input=text, text=True, check=True, capture_output=True)

    # Check the patched logic
    result = divctl.check([tmp_path / "block" / "divctl" / "divctl_logic.v"], tmp_path / "run")
    print(f"{name}:\n{result.table()}")
    assert result.mismatches
    tc_wrong = any(str(mismatch.expected[0]) != mismatch.seen[0] for mismatch in result.mismatches)
    mod_wrong = any(str(mismatch.expected[1]) != mismatch.seen[1] for mismatch in result.mismatches)
    assert (tc_wrong, mod_wrong) == {"divctl_wrong_n": (True, True), "divctl_double_tc": (True, False),
                                     "divctl_wrong_mod": (False, True)}[name]
