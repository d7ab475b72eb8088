# Enumeration stage: cases, jobs, results and judging

import json

import pytest

from amplegate import enumeration
from amplegate.enumeration import Case, CaseError

CELLS = """
[[cell]]
name = "INV_1"
function = "INV"
drive = 1
wf = 1.00
strap = "m1"
kit = "none"

[[cell]]
name = "NAND4_1"
function = "NAND4"
drive = 1
wf = 1.00
strap = "m1"
kit = "none"
"""

CASES = """
[[case]]
name = "TIEHL_WF110"
function = "TIE"
drive = 1
wf = 1.10
fingers = 1

[[case]]
name = "NOR2_1"
function = "NOR2"
drive = 1
wf = 1.00
"""


@pytest.fixture
def files(tmp_path):
    cells, cases = tmp_path / "cells.toml", tmp_path / "enumeration.toml"
    cells.write_text(CELLS)
    cases.write_text(CASES)
    return cells, cases


def result(name, solver=(0, 3, 0), enumerated=(0, 3, 0), cpu=1.0, error=""):
    found = {"name": name, "error": error, "cpu_seconds": cpu}
    if not error:
        found.update(nf="1", solver=solver, enumerator=enumerated, solver_seconds=0.1, candidates=4, steps=100,
                     enumeration_seconds=0.2)
    return found


def write(out, name, data):
    path = enumeration.run_folder(out, name) / "result.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(data if isinstance(data, str) else json.dumps(data))
    return path


# case list
def test_cases_keep_library_then_list_order(files):
    cells, cases = files
    found = enumeration.every_case(cells, cases)
    print([case.name for case in found])
    # NAND4_1 has 8 transistors, so only INV_1 of the library is a case
    assert [(case.name, case.source) for case in found] == [
        ("INV_1", "library"), ("TIEHL_WF110", "tests/cases"), ("NOR2_1", "tests/cases")]


def test_the_committed_cases_read():
    found = enumeration.every_case()
    print(f"{len(found)} cases")
    assert found and len({case.name for case in found}) == len(found)
    assert enumeration.job_order(found)[0].name == enumeration.FIRST[0]


@pytest.mark.parametrize("extra, message", [
    ('colour = "red"', "unknown key colour"),
    ('miss = "  "', "miss must give its reason"),
    ('miss = "reason"\nsolver = [1, 3, 0]', "both solver and enumerator figures or neither"),
    ('solver = [1, 3, 0]\nenumerator = [1, 3, 0]', "belong to a listed miss"),
    ('miss = "reason"\nsolver = [1, 3]\nenumerator = [1, 3, 0]', "are neither"),
    ('miss = "reason"\nsolver = [1, 3, -1]\nenumerator = [1, 3, 0]', "are neither"),
    ('miss = "reason"\nsolver = "never"\nenumerator = [1, 3, 0]', "are neither"),
])
def test_garbled_case_is_refused(tmp_path, extra, message):
    path = tmp_path / "enumeration.toml"
    path.write_text(f'[[case]]\nname = "NOR2_1"\nfunction = "NOR2"\ndrive = 1\nwf = 1.00\n{extra}\n')
    with pytest.raises(CaseError, match=message):
        enumeration.own_cases(path)


def test_case_without_drive_and_missing_list_are_refused(tmp_path):
    path = tmp_path / "enumeration.toml"
    path.write_text('[[case]]\nname = "NOR2_1"\nfunction = "NOR2"\nwf = 1.00\n')
    with pytest.raises(CaseError, match="no drive"):
        enumeration.own_cases(path)
    with pytest.raises(CaseError, match="no such case list"):
        enumeration.own_cases(tmp_path / "none.toml")


def test_miss_with_figures_reads_them(tmp_path):
    path = tmp_path / "enumeration.toml"
    path.write_text('[[case]]\nname = "BUF_1"\nfunction = "BUF"\ndrive = 1\nwf = 1.00\nmiss = "stages"\n'
                    'solver = [2, 3, 0]\nenumerator = "none"\n')
    case, = enumeration.own_cases(path)
    assert (case.miss, case.solver, case.enumerator) == ("stages", (2, 3, 0), "none")


def test_doubled_case_is_refused(files):
    cells, cases = files
    cases.write_text(CASES + '\n[[case]]\nname = "INV_1"\nfunction = "INV"\ndrive = 1\nwf = 1.00\n')
    with pytest.raises(CaseError, match="case INV_1 is listed twice"):
        enumeration.every_case(cells, cases)


# job order
@pytest.mark.parametrize("turn", ["as listed", "reversed"])
def test_named_cases_start_first_in_either_list_order(turn):
    cases = [Case(name, "INV", 1, 1.0) for name in ("A", "B", "C", "D")]
    if turn == "reversed":
        cases.reverse()
    order = [case.name for case in enumeration.job_order(cases, first=("C", "A"))]
    print(turn, order)
    assert order[:2] == ["C", "A"]
    assert order[2:] == (["B", "D"] if turn == "as listed" else ["D", "B"])


def test_stale_name_in_the_job_order_is_refused():
    with pytest.raises(CaseError, match="names E, which is no enumeration case"):
        enumeration.job_order([Case("A", "INV", 1, 1.0)], first=("A", "E"))


def test_job_file_runs_unit_tests_then_cases(files, tmp_path):
    cells, cases = files
    text = enumeration.job_text(tmp_path / "out", "python", cells, cases, first=("NOR2_1",))
    targets = text.split("all: ")[1].split("\n")[0].split()
    print(targets)
    assert [target.split("/")[-2] for target in targets] == ["unit-tests-1", "unit-tests-2", "jobs", "jobs"]
    assert [target.split("/")[-1] for target in targets[2:]] == ["NOR2_1.done", "batch_01.done"]
    assert "tests --out " + str(tmp_path / "out" / "run" / "unit-tests-2") + " --part 2 --parts 2" in text
    assert "--job NOR2_1 --case NOR2_1\n" in text
    assert "--job batch_01 --case INV_1 --case TIEHL_WF110\n" in text


@pytest.mark.parametrize("size, batches", [(1, 3), (2, 2), (3, 1), (4, 1)])
def test_other_cases_go_in_batches_of_a_size(size, batches):
    cases = [Case(name, "INV", 1, 1.0) for name in ("A", "B", "C", "D")]
    found = enumeration.jobs(cases, first=("B",), size=size)
    print(size, [(name, [case.name for case in members]) for name, members in found])
    assert found[0][0] == "B" and len(found) == 1 + batches
    assert [case.name for _, members in found[1:] for case in members] == ["A", "C", "D"]
    assert all(len(members) <= size for _, members in found[1:])


# judging
def judged(case, found):
    return enumeration.judge(case, enumeration.read_result(write(judged.out, case.name, found), case.name))


@pytest.fixture
def out(tmp_path):
    judged.out = tmp_path
    return tmp_path


def test_agreeing_case_passes(out):
    assert judged(Case("A", "INV", 1, 1.0), result("A")) == ("yes", "")


@pytest.mark.parametrize("solver, enumerated", [((0, 3, 0), (0, 4, 0)), ((0, 4, 0), (0, 3, 0)),
                                                ((0, 3, 0), "none"), ("none", (0, 3, 0))])
def test_disagreeing_case_fails(out, solver, enumerated):
    entry, failure = judged(Case("A", "INV", 1, 1.0), result("A", solver, enumerated))
    print(failure)
    assert entry == "no" and "disagree" in failure


def test_listed_miss_without_figures_must_disagree(out):
    case = Case("A", "INV", 1, 1.0, miss="stage by stage")
    assert judged(case, result("A", (1, 3, 0), (0, 3, 0))) == ("no, listed miss", "")
    entry, failure = judged(case, result("A"))
    assert entry == "yes" and "but solver and enumerator agree" in failure


def test_listed_miss_holds_exactly_its_figures(out):
    case = Case("A", "INV", 1, 1.0, miss="stage by stage", solver=(1, 3, 0), enumerator=(0, 3, 0))
    assert judged(case, result("A", (1, 3, 0), (0, 3, 0))) == ("no, listed miss", "")
    for solver, enumerated in [((0, 3, 0), (1, 3, 0)), ((1, 3, 0), (0, 4, 0)), ((1, 3, 0), (1, 3, 0))]:
        entry, failure = judged(case, result("A", solver, enumerated))
        print(failure)
        assert "listed as a miss at solver (1, 3, 0), enumerator (0, 3, 0)" in failure


def test_crashed_case_fails_even_as_a_listed_miss(out):
    case = Case("A", "INV", 1, 1.0, miss="stage by stage")
    entry, failure = judged(case, result("A", error="EnumerationError: stopped after 100 search steps"))
    assert entry == "no result" and "stopped after 100 search steps" in failure


# results
@pytest.mark.parametrize("data, message", [
    (None, "A: no result"),
    ('{"name": "A", "error": ""', "A: garbled result"),
    ("[]", "without its name or error"),
    (dict(result("B")), "without its name or error"),
    (dict(result("A"), cpu_seconds=-0.1), "without its CPU seconds"),
    (dict(result("A"), cpu_seconds=None), "without its CPU seconds"),
    (dict(result("A"), solver=[0, 3]), "are neither"),
    (dict(result("A"), enumerator=[0, 3, True]), "are neither"),
    ({key: value for key, value in result("A").items() if key != "steps"}, "without its finger counts, steps"),
    ({key: value for key, value in result("A").items() if key != "solver_seconds"}, "without its finger counts"),
])
def test_missing_or_garbled_result_is_refused(tmp_path, data, message):
    path = enumeration.run_folder(tmp_path, "A") / "result.json"
    if data is not None:
        write(tmp_path, "A", data)
    with pytest.raises(CaseError, match=message):
        enumeration.read_result(path, "A")


def test_result_without_a_routing_keeps_its_steps(tmp_path):
    found = enumeration.read_result(write(tmp_path, "A", result("A", "none", "none")), "A")
    assert (found["solver"], found["enumerator"], found["steps"]) == ("none", "none", 100)
    garbled = {key: value for key, value in result("A", "none", "none").items() if key != "candidates"}
    with pytest.raises(CaseError, match="without its finger counts, steps"):
        enumeration.read_result(write(tmp_path, "A", garbled), "A")


def write_unit_tests(out, status=0, cpu=2.5, parts=(1, 2)):
    for part in parts:
        name = enumeration.share_name(part)
        write(out, name, {"name": name, "status": status, "cpu_seconds": cpu})


def test_collect_writes_the_whole_table_in_order(files, tmp_path):
    cells, cases = files
    out, table = tmp_path / "out", tmp_path / "enumeration.md"
    write(out, "INV_1", result("INV_1", (0, 2, 0), (0, 2, 0), cpu=1.25))
    write(out, "TIEHL_WF110", result("TIEHL_WF110", cpu=0.5))
    write(out, "NOR2_1", result("NOR2_1", cpu=3.0))
    write_unit_tests(out)
    failures, cpu, tests_cpu = enumeration.collect(out, table, cells, cases)
    print(table.read_text())
    assert failures == [] and (cpu, tests_cpu) == (4.75, 5.0)
    rows = table.read_text().splitlines()[2:]
    assert [row.split(" | ")[0] for row in rows] == ["| INV_1", "| TIEHL_WF110", "| NOR2_1"]
    assert rows[0] == "| INV_1 | library | 1 | (0, 2, 0) | (0, 2, 0) | 4 | 100 | 0.1 | 0.2 | yes |"


def test_collect_fails_a_missing_case_and_still_writes_its_row(files, tmp_path):
    cells, cases = files
    out, table = tmp_path / "out", tmp_path / "enumeration.md"
    write(out, "INV_1", result("INV_1"))
    write(out, "NOR2_1", "garbled")
    write_unit_tests(out)
    failures, _, _ = enumeration.collect(out, table, cells, cases)
    print(failures)
    assert len(failures) == 2 and "TIEHL_WF110: no result" in failures[0] and "NOR2_1: garbled" in failures[1]
    assert "| TIEHL_WF110 | tests/cases |  |  |  |  |  |  |  | no result |" in table.read_text()


@pytest.mark.parametrize("status, cpu, message", [
    (1, 2.0, "unit-tests-2: pytest ended with status 1"),
    (5, 2.0, "unit-tests-2: pytest ended with status 5"),
    (None, 2.0, "unit-tests-2: garbled result"),
    (0, "2.0", "unit-tests-2: garbled result"),
    ("missing", 0.0, "unit-tests-2: no result"),
])
def test_collect_fails_unit_tests_that_failed_or_left_no_result(files, tmp_path, status, cpu, message):
    cells, cases = files
    out = tmp_path / "out"
    for name in ("INV_1", "TIEHL_WF110", "NOR2_1"):
        write(out, name, result(name))
    write_unit_tests(out, parts=(1,))
    if status != "missing":
        write_unit_tests(out, status, cpu, parts=(2,))
    failures, _, _ = enumeration.collect(out, tmp_path / "enumeration.md", cells, cases)
    print(failures)
    assert len(failures) == 1 and message in failures[0]


def test_result_of_the_other_share_is_refused(tmp_path):
    path = write(tmp_path, "unit-tests-2", {"name": "unit-tests-1", "status": 0, "cpu_seconds": 1.0})
    with pytest.raises(CaseError, match="unit-tests-2: garbled result"):
        enumeration.read_unit_tests(path, "unit-tests-2")


# shares of the unit tests
class Config:
    def __init__(self):
        self.deselected = []
        self.hook = self

    def pytest_deselected(self, items):
        self.deselected += items


@pytest.mark.parametrize("parts", [1, 2, 3])
def test_shares_hold_every_test_once(parts):
    tests = [f"test_{number}" for number in range(7)]
    kept = []
    for part in range(1, parts + 1):
        items, config = list(tests), Config()
        enumeration.Share(part, parts).pytest_collection_modifyitems(config, items)
        assert sorted(items + config.deselected) == sorted(tests)
        kept += items
    print(parts, kept)
    assert sorted(kept) == sorted(tests)


@pytest.mark.parametrize("part, parts", [(0, 2), (3, 2)])
def test_share_past_the_count_is_refused(part, parts):
    with pytest.raises(CaseError, match=f"share {part} of {parts} does not exist"):
        enumeration.Share(part, parts)


def test_wall_seconds_need_a_start_time(tmp_path):
    started = tmp_path / "started"
    started.write_text("100.0\n")
    assert enumeration.wall_seconds(started, now=160.5) == 60.5
    with pytest.raises(CaseError, match="lies after the end"):
        enumeration.wall_seconds(started, now=99.9)
    started.write_text("soon\n")
    with pytest.raises(CaseError, match="no start time"):
        enumeration.wall_seconds(started, now=160.5)
    with pytest.raises(CaseError, match="no start time"):
        enumeration.wall_seconds(tmp_path / "none", now=160.5)


# one case
def test_case_runs_and_reports_both_answers(tmp_path):
    case = Case("TIEHL_WF110", "TIE", 1, 1.10, fingers=1)
    found = enumeration.run_one(case, tmp_path)
    read = enumeration.read_result(tmp_path / "result.json", case.name)
    print(read)
    assert found["error"] == "" and read["solver"] == read["enumerator"] == (0, 3, 0)
    assert read["steps"] > 0 and read["cpu_seconds"] > 0


def test_wrong_finger_count_is_a_failed_result(tmp_path):
    found = enumeration.run_case(Case("TIEHL_WF110", "TIE", 1, 1.10, fingers=2))
    assert "has Nf 1, not the 2 its case names" in found["error"]


def test_enumerator_failure_is_a_failed_result(monkeypatch):
    def stopped(*_):
        raise enumeration.enumerator.EnumerationError("TIEHL_WF110: the enumeration stopped after 5 search steps")
    monkeypatch.setattr(enumeration.enumerator, "least", stopped)
    found = enumeration.run_case(Case("TIEHL_WF110", "TIE", 1, 1.10))
    assert found["error"].startswith("EnumerationError: TIEHL_WF110: the enumeration stopped")
    assert enumeration.judge(Case("TIEHL_WF110", "TIE", 1, 1.10, miss="x"), found)[1]


def test_unknown_case_fails_the_job(capsys, tmp_path):
    assert enumeration.main(["run", "--out", str(tmp_path), "--job", "x", "--case", "NOPE_1"]) == 1
    assert "NOPE_1 is no enumeration case" in capsys.readouterr().err
    assert not enumeration.job_stamp(tmp_path, "x").exists()


def test_job_writes_each_case_then_its_stamp(tmp_path):
    cases = [Case("TIEHL_WF110", "TIE", 1, 1.10), Case("INV_1_WF072", "INV", 1, 0.72)]
    enumeration.run_job(cases, tmp_path, "batch_01", ["TIEHL_WF110", "INV_1_WF072"])
    for case in cases:
        found = enumeration.read_result(enumeration.run_folder(tmp_path, case.name) / "result.json", case.name)
        print(found)
        assert found["solver"] == found["enumerator"]
    assert enumeration.job_stamp(tmp_path, "batch_01").read_text().split() == ["TIEHL_WF110", "INV_1_WF072"]


def test_unroutable_case_keeps_its_steps(monkeypatch):
    # TIEHL's two gate pads of a split column cannot be far enough apart on the tracks of Wf 1.20,
    # which the solver refuses before its search
    found = enumeration.run_case(Case("TIEHL_WF120", "TIE", 1, 1.20))
    assert found["error"].startswith("RoutingError: TIEHL_WF120: a split column needs its two gate pads")
    monkeypatch.setattr(enumeration, "solver_figures", lambda *_: "none")
    found = enumeration.run_case(Case("TIEHL_WF120", "TIE", 1, 1.20))
    print(found)
    assert found["error"] == "" and found["enumerator"] == "none"
    assert found["steps"] > 0 and found["candidates"] == 36
