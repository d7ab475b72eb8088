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
    print(f"{len(points)} points, {sum(bool(point.refused) for point in points)} refused")
    assert len(points) == 144
    assert sum(bool(point.refused) for point in points) == 4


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

def test_jobs_have_one_target_a_point(write_grid, tmp_path):
    path = write_grid(INV + "\n" + TIE)
    text = grid.job_text(path, tmp_path / "out", ".venv/bin/python")
    print(text)
    targets = [f"{tmp_path}/out/run/{name}/result.json" for name in ("INV_2_W100", "TIE_1_W120")]
    assert f"all: {' '.join(targets)}\n" in text
    assert f"--cell TIE_1_W120 --out {tmp_path}/out/run/TIE_1_W120\n" in text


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
    configuration = tomllib.loads((repository / "signoff" / "wfgrid.toml").read_text())
    expected = [point.name for point in grid.read_grid(repository / grid.GRID) if not point.refused] + ["TAP"]
    print(f"{len(expected)} cells")
    assert configuration["library"]["cells"] == expected


@pytest.mark.parametrize("wf, name", [(0.40, "NAND3_2_W040"), (0.475, "NAND3_2_W0475"), (0.48, "NAND3_2_W048"),
                                      (0.735, "NAND3_2_W0735"), (0.74, "NAND3_2_W074"), (1.15, "NAND3_2_W115")])
def test_point_names_keep_widths_apart(wf, name):
    assert grid.point_name("NAND3", 2, wf) == name
    assert float(grid.width_text(wf)) == wf
