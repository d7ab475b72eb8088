# Finger-width grid

import json
import tomllib

import pytest

from amplegate import grid
from amplegate.grid import GridError, Point

INV = '[[cell]]\nname = "INV_2_W100"\nfunction = "INV"\ndrive = 2\nwf = 1.00\n'
TIE = '[[cell]]\nname = "TIE_1_W120"\nfunction = "TIE"\ndrive = 1\nwf = 1.20\nrefused = "use a Wf of 1.15 um or less"\n'


@pytest.fixture
def write_grid(write_cells):
    return write_cells


def result(name, seconds, status="built", message=""):
    found = {"name": name, "status": status, "seconds": seconds, "message": message}
    if status == "built":
        found.update(width=1.92, area=9.6768, breaks=0, tracks=2, metal2=0, spread=0, conflicts=10)
    return found


def write_results(out, *results):
    for found in results:
        grid.write_result(grid.run_folder(out, found["name"]), found)


# Reading the grid

def test_grid_is_read(write_grid):
    points = grid.read_grid(write_grid(INV + "\n" + TIE))
    print(points)
    assert points == [Point("INV_2_W100", "INV", 2, 1.0), Point("TIE_1_W120", "TIE", 1, 1.2, "use a Wf of 1.15 um or less")]


def test_project_grid_is_read(repository):
    points = grid.read_grid(repository / grid.GRID)
    swept = [point for point in points if point.sweep]
    print(f"{len(points)} points, {len(swept)} of them from sweeps, {sum(bool(point.refused) for point in points)} refused")
    assert len(points) - len(swept) == 161
    assert sum(bool(point.refused) for point in points) == 4

    # every 5 nm step of INV_1 and NAND2_2, the grid's own points among them
    for function, drive in (("INV", 1), ("NAND2", 2)):
        widths = sorted(point.wf for point in points if (point.function, point.drive) == (function, drive))
        assert widths == [round(0.40 + step * 0.005, 3) for step in range(161)]
    assert len(swept) == 322 - 8


SWEEP = '[[sweep]]\nfunction = "INV"\ndrive = 2\nfrom = 0.99\nto = 1.01\n'


def test_sweep_gives_every_step_once(write_grid):
    points = grid.read_grid(write_grid(INV + "\n" + SWEEP + "\n" + SWEEP))
    print(points)
    assert [point.name for point in points] == ["INV_2_W100", "INV_2_W099", "INV_2_W0995", "INV_2_W1005", "INV_2_W101"]
    assert points[0].sweep == "" and {point.sweep for point in points[1:]} == {"INV_2"}


@pytest.mark.parametrize("text, words", [
    (SWEEP.replace("to = 1.01", "to = 1.013"), "to 1.013 is not a finger width on the 5 nm grid"),
    (SWEEP.replace("from = 0.99", "from = 1.02"), "from 1.02 um lies above to 1.01 um"),
    (SWEEP.replace("drive = 2\n", ""), "no drive"),
    (SWEEP + 'step = 0.01\n', "unknown key step"),
    (SWEEP.replace("drive = 2", "drive = 0"), "drive 0 must be a whole number"),
    ('sweep = 1\n' + INV, "sweep is not a list"),
])
def test_bad_sweep_is_refused(write_grid, text, words):
    with pytest.raises(GridError) as error:
        grid.read_grid(write_grid(INV + "\n" + text if not text.startswith("sweep") else text))
    print(error.value)
    assert words in str(error.value)


@pytest.mark.parametrize("text, words", [
    (INV + 'corner = "typ"\n', "unknown key corner"),
    (INV.replace("drive = 2\n", ""), "no drive"),
    (INV + "\n" + INV, "INV_2_W100 is listed twice"),
    (INV.replace("INV_2_W100", "INV_2_W10"), "is named INV_2_W100"),
    ("[[cell]\nname = 1\n", "Expected ']]'"),
    ("# no points\n", "no [[cell]] points"),
])
def test_bad_grid_is_refused(write_grid, text, words):
    with pytest.raises(GridError) as error:
        grid.read_grid(write_grid(text))
    print(error.value)
    assert words in str(error.value)


def test_missing_grid_is_refused(tmp_path):
    with pytest.raises(GridError, match="no such grid"):
        grid.read_grid(tmp_path / "none.toml")


# Jobs

def test_costly_points_have_a_target_each_and_come_first(write_grid, tmp_path):
    aoi = '[[cell]]\nname = "AOI22_8_W040"\nfunction = "AOI22"\ndrive = 8\nwf = 0.40\n'
    path = write_grid(INV + "\n" + TIE + "\n" + aoi)
    text = grid.job_text(path, tmp_path / "out", ".venv/bin/python")
    print(text)
    assert f"all: {tmp_path}/out/run/AOI22_8_W040/result.json {tmp_path}/out/run/batch/grid_01.done\n" in text
    assert f"--cell AOI22_8_W040 --out {tmp_path}/out/run/AOI22_8_W040\n" in text
    assert "--name grid_01 --cell INV_2_W100 --cell TIE_1_W120 " in text


def test_cost_follows_the_model_size():
    points = [Point("AOI22_8_W040", "AOI22", 8, 0.40), Point("NAND3_8_W040", "NAND3", 8, 0.40),
              Point("INV_2_W100", "INV", 2, 1.0), Point("TIE_1_W120", "TIE", 1, 1.2, "use a Wf")]
    costs = [grid.cost(point) for point in points]
    print(dict(zip((point.name for point in points), costs)))
    assert costs[0] > costs[1] > costs[2] > costs[3] == 0


def test_cheap_points_share_jobs_up_to_a_cost(write_grid):
    points = [Point(f"INV_2_W{n:03d}", "INV", 2, n / 100) for n in range(40, 66)]
    costs = {point.name: 500 for point in points}
    found = grid.shared(points, costs, size=12, limit=2400)
    print([(name, len(members)) for name, members in found])
    assert [len(members) for _, members in found] == [4] * 6 + [2]
    assert [point for _, members in found for point in members] == points


def test_sweep_points_are_built_in_batches(write_grid, tmp_path):
    points = [Point(f"INV_1_W{n:03d}", "INV", 1, n / 100, "", "INV_1") for n in range(40, 66)]
    found = grid.batches(points + [Point("INV_2_W100", "INV", 2, 1.0)], size=12)
    print([(name, len(members)) for name, members in found])
    assert [(name, len(members)) for name, members in found] == [("INV_1_01", 12), ("INV_1_02", 12), ("INV_1_03", 2)]

    text = grid.job_text(write_grid(INV + "\n" + SWEEP), tmp_path / "out", ".venv/bin/python")
    print(text)
    assert f"all: {tmp_path}/out/run/batch/INV_2_01.done {tmp_path}/out/run/batch/grid_01.done\n" in text
    assert "--name INV_2_01 --cell INV_2_W099 --cell INV_2_W0995 --cell INV_2_W1005 --cell INV_2_W101 " in text


def test_batch_builds_each_point_into_its_own_folder(write_grid, tmp_path):
    path = write_grid(INV + "\n" + SWEEP)
    out = tmp_path / "out"
    assert grid.main(["batch", "--grid", str(path), "--name", "INV_2_01", "--cell", "INV_2_W099", "--cell", "INV_2_W101",
                      "--out", str(out)]) == 0
    for name in ("INV_2_W099", "INV_2_W101"):
        assert grid.read_result(grid.run_folder(out, name) / "result.json")["status"] == "built"
        assert (grid.run_folder(out, name) / "gds" / f"{name}.gds").is_file()
    assert grid.batch_stamp(out, "INV_2_01").read_text().split() == ["INV_2_W099", "INV_2_W101"]
    assert grid.main(["batch", "--grid", str(path), "--name", "X", "--cell", "INV_2_W102", "--out", str(out)]) == 1


# One point

def test_refusal_is_judged_by_its_words():
    tie = Point("TIE_1_W120", "TIE", 1, 1.2, "use a Wf of 1.15 um or less")
    inverter = Point("INV_2_W100", "INV", 2, 1.0)
    checks = [
        (tie, ValueError("TIE_1_W120: ...; use a Wf of 1.15 um or less"), "refused"),
        (tie, ValueError("TIE_1_W120: solver ended FEASIBLE"), "failed"),
        (tie, None, "failed"),
        (inverter, None, "built"),
        (inverter, ValueError("INV_2_W100: solver ended FEASIBLE"), "failed"),
    ]
    for point, error, status in checks:
        found, message = grid.judge(point, error)
        print(point.name, error, found, message)
        assert found == status
    assert "use a Wf of 1.15 um or less" in grid.judge(tie, None)[1]
    assert "use a Wf of 1.15 um or less" in grid.judge(tie, ValueError("other words"))[1]


def test_one_point_builds_and_writes_its_result(tmp_path, repository):
    folder = tmp_path / "run" / "INV_2_W100"
    assert grid.main(["one", "--grid", str(repository / grid.GRID), "--cell", "INV_2_W100", "--out", str(folder)]) == 0
    found = grid.read_result(folder / "result.json")
    print(found)
    assert found["status"] == "built"
    assert (folder / "gds" / "INV_2_W100.gds").is_file()


def test_refused_point_is_a_result(tmp_path):
    point = Point("INV_2_W100", "INV", 2, 0.395, "0.395")
    found = grid.build_point(point, tmp_path / "run")
    print(found)
    assert found["status"] == "refused"
    assert not (tmp_path / "run" / "gds").exists()


# Reading a result

def test_missing_result_is_refused(tmp_path):
    with pytest.raises(GridError, match="no result"):
        grid.read_result(tmp_path / "result.json")


@pytest.mark.parametrize("text", ["{", "[]", '{"name": "INV_2_W100"}',
                                  json.dumps({"name": "INV_2_W100", "status": "built", "seconds": 1.0, "message": ""})])
def test_garbled_result_is_refused(tmp_path, text):
    path = tmp_path / "result.json"
    path.write_text(text)
    with pytest.raises(GridError, match="garbled result") as error:
        grid.read_result(path)
    print(error.value)


# Times

@pytest.mark.parametrize("reverse", [False, True])
def test_five_slowest_in_either_order(reverse):
    results = [result(f"CELL_{number}", seconds) for number, seconds in enumerate((3.0, 41.5, 0.2, 20.0, 7.5, 12.25))]
    if reverse:
        results.reverse()
    names = [found["name"] for found in grid.slowest(results)]
    print(names)
    assert names == ["CELL_1", "CELL_3", "CELL_5", "CELL_4", "CELL_0"]


def test_builds_over_twenty_seconds():
    results = [result("AT_LIMIT", 20.0), result("PAST_LIMIT", 20.01), result("QUICK", 1.0)]
    names = [found["name"] for found in grid.over_limit(results)]
    print(names)
    assert names == ["PAST_LIMIT"]


# Tables

def test_tables_count_every_status():
    points = [Point("INV_2_W100", "INV", 2, 1.0), Point("INV_2_W120", "INV", 2, 1.2),
              Point("TIE_1_W120", "TIE", 1, 1.2, "use a Wf")]
    results = {"INV_2_W100": result("INV_2_W100", 1.5), "INV_2_W120": result("INV_2_W120", 3.0, "failed", "no"),
               "TIE_1_W120": result("TIE_1_W120", 0.1, "refused", "use a Wf")}
    by_point, by_wf = grid.point_table(points, results), grid.wf_table(points, results)
    print(by_point)
    print(by_wf)
    assert "| INV_2_W100 | INV | 2 | 1.00 | built | 1.50 | 0 | 2 | 0 | 0 | 1.92 |" in by_point
    assert "| INV_2_W120 | INV | 2 | 1.20 | failed | 3.00 |  |  |  |  |  |" in by_point
    assert "| 1.00 | 1 | 1 | 0 | 0 |" in by_wf
    assert "| 1.20 | 2 | 0 | 1 | 1 |" in by_wf


# Collection

@pytest.mark.parametrize("status, message", [
    ("built", ""),
    ("failed", "refused with 'TIE_1_W120: solver ended FEASIBLE', where the message must contain 'use a Wf'"),
])
def test_collect_fails_for_a_refused_point_not_refused(write_grid, tmp_path, status, message):
    path = write_grid(INV + "\n" + TIE)
    out = tmp_path / "out"
    write_results(out, result("INV_2_W100", 1.0), result("TIE_1_W120", 0.5, status, message))
    with pytest.raises(GridError) as error:
        grid.collect(path, out)
    print(error.value)
    assert "TIE_1_W120" in str(error.value)
    assert "INV_2_W100" not in str(error.value)


def test_collect_fails_for_a_missing_result(write_grid, tmp_path):
    path = write_grid(INV + "\n" + TIE)
    out = tmp_path / "out"
    write_results(out, result("TIE_1_W120", 0.5, "refused", "use a Wf of 1.15 um or less"))
    with pytest.raises(GridError, match="INV_2_W100/result.json: no result") as error:
        grid.collect(path, out)
    print(error.value)


def test_collect_fails_for_a_misnamed_result(write_grid, tmp_path):
    path = write_grid(INV)
    out = tmp_path / "out"
    grid.write_result(grid.run_folder(out, "INV_2_W100"), result("INV_8_W100", 1.0))
    with pytest.raises(GridError, match="INV_2_W100: .* holds the result of INV_8_W100"):
        grid.collect(path, out)


# Sign-off configuration

def test_signoff_cells_follow_the_grid(repository):
    committed = (repository / grid.SIGNOFF).read_text()
    configuration = tomllib.loads(committed)
    expected = [point.name for point in grid.read_grid(repository / grid.GRID) if not point.refused] + ["TAP"]
    print(f"{len(expected)} cells")
    assert configuration["library"]["cells"] == expected
    assert committed == grid.signoff_text(grid.read_grid(repository / grid.GRID))


# Judged tables

def write_report(path, items):
    checks = {check: {"status": "pass", "items": [{"name": name, "status": status} for name, status in found]}
              for check, found in items.items()}
    path.write_text(json.dumps({"verdict": "PARTIAL", "checks": checks}))
    return path


PASSED = {"drc": [("INV_1_W040", "pass"), ("INV_1_W0405", "pass")],
          "lvs": [("INV_1_W040", "pass"), ("INV_1_W040/port_order", "pass"), ("INV_1_W0405", "pass")],
          "lef": [("INV_1_W040/size", "pass"), ("INV_1_W0405/size", "pass")]}


@pytest.mark.parametrize("order", [1, -1])
def test_one_failing_item_makes_a_cell_dirty(tmp_path, order):
    items = dict(PASSED, lvs=[("INV_1_W040", "pass"), ("INV_1_W040/port_order", "fail"), ("INV_1_W0405", "pass")][::order])
    verdicts = grid.read_verdicts(write_report(tmp_path / "report.json", items))
    print(verdicts)
    assert verdicts == {"INV_1_W040": False, "INV_1_W0405": True}


@pytest.mark.parametrize("text, words", [
    (None, "no signoff report"),
    ("{", "garbled signoff report"),
    ('{"checks": []}', "without checks"),
    (json.dumps({"checks": {"drc": {"items": [{"name": "A", "status": "pass"}]},
                            "lvs": {"items": [{"name": "A", "status": "pass"}]}}}), "has no lef items"),
    (json.dumps({"checks": {check: {"items": [{"name": "A"}]} for check in ("drc", "lvs", "lef")}}), "garbled drc item"),
])
def test_bad_signoff_report_is_refused(tmp_path, text, words):
    path = tmp_path / "report.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(GridError, match=words) as error:
        grid.read_verdicts(path)
    print(error.value)


def test_judged_rows_count_each_status():
    points = [Point("INV_1_W040", "INV", 1, 0.40, "", "INV_1"), Point("INV_1_W0405", "INV", 1, 0.405, "", "INV_1"),
              Point("NAND2_2_W040", "NAND2", 2, 0.40, "", "NAND2_2"), Point("TIE_1_W040", "TIE", 1, 0.40, "words")]
    results = {"INV_1_W040": result("INV_1_W040", 0.1), "INV_1_W0405": result("INV_1_W0405", 0.1),
               "NAND2_2_W040": result("NAND2_2_W040", 0.2, "failed", "no"),
               "TIE_1_W040": result("TIE_1_W040", 0.1, "refused", "words")}
    rows = grid.judged_rows(points, results, {"INV_1_W040": False, "INV_1_W0405": True})
    print(rows)
    assert rows == [(0.40, 3, 0, 1, 1, 1), (0.405, 1, 1, 0, 0, 0)]
    with pytest.raises(GridError, match="INV_1_W0405: built, but the signoff report does not judge it"):
        grid.judged_rows(points, results, {"INV_1_W040": True})


def test_equal_neighbouring_steps_share_a_row():
    rows = [(0.40, 1, 1, 0, 0, 0), (0.405, 1, 1, 0, 0, 0), (0.41, 1, 0, 0, 1, 0), (0.42, 1, 0, 0, 1, 0)]
    table = grid.judged_table(rows, ranges=True)
    print(table)
    assert "| 0.40 to 0.405 | 2 | 2 | 0 | 0 | 0 |" in table
    assert "| 0.41 | 1 | 0 | 0 | 1 | 0 |" in table
    assert "| 0.42 | 1 | 0 | 0 | 1 | 0 |" in table


@pytest.mark.parametrize("wf, name", [(0.40, "NAND3_2_W040"), (0.475, "NAND3_2_W0475"), (0.48, "NAND3_2_W048"),
                                      (0.735, "NAND3_2_W0735"), (0.74, "NAND3_2_W074"), (1.15, "NAND3_2_W115")])
def test_point_names_keep_widths_apart(wf, name):
    assert grid.point_name("NAND3", 2, wf) == name
    assert float(grid.width_text(wf)) == wf


def test_report_counts_a_sweep_with_the_grid_points_it_holds(write_grid, tmp_path):
    path = write_grid(INV + "\n" + SWEEP)
    out = tmp_path / "out"
    names = ["INV_2_W100", "INV_2_W099", "INV_2_W0995", "INV_2_W1005", "INV_2_W101"]
    write_results(out, *[result(name, 0.1) for name in names[:-1]], result("INV_2_W101", 0.1, "failed", "no"))
    items = {check: [(name, "pass") for name in names[:-1]] for check in grid.CHECKS}
    items["drc"][1] = ("INV_2_W099", "fail")
    text = grid.report(path, out, write_report(tmp_path / "report.json", items))
    assert "| 1.00 | 1 | 1 | 0 | 0 | 0 |" in text
    assert "| 0.99 | 1 | 0 | 1 | 0 | 0 |" in text
    assert "| 0.995 to 1.005 | 3 | 3 | 0 | 0 | 0 |" in text
    assert "| 1.01 | 1 | 0 | 0 | 1 | 0 |" in text
