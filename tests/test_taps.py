# Tap positions

import subprocess
import sys
from fractions import Fraction
from pathlib import Path

import pytest

from amplegate import taps

CASES = Path(__file__).resolve().parent / "cases" / "taps"
LEF = CASES / "cells.lef"


def run(capsys, case, *options, lef=(LEF,)):
    # run the command line on one case and echo its output
    path = case if isinstance(case, Path) else CASES / case
    code = taps.main(["--def", str(path), "--lef", *map(str, lef), *options])
    output = capsys.readouterr().out
    print(output, end="")
    return code, output


def result_lines(output):
    return [line for line in output.splitlines() if line.startswith("taps: ")]


def copy(tmp_path, case, old, new):
    # write a case with one piece of text replaced
    text = (CASES / case).read_text()
    assert old in text, f"{old!r} is not in {case}"
    path = tmp_path / case
    path.write_text(text.replace(old, new))
    return path


# passing placement
def test_passing_placement(capsys):
    code, output = run(capsys, "pass.def")
    assert code == 0
    assert "| ROW_0 | 7 | 3 | 11.760 | u2 (NOR3_2) | pass |" in output
    assert "| ROW_1 | 5 | 3 | 10.800 | u4 (NOR3_2) | pass |" in output
    assert "| ROW_2 | 5 | 3 | 12.000 | u6 (INV_8) | pass |" in output
    assert result_lines(output)[-2:] == ["taps: worst distance 12.000 um, u6 (INV_8) in ROW_2, limit 20 um",
                                         "taps: pass"]


def test_passing_placement_with_the_project_views(capsys, repository):
    code, output = run(capsys, "pass.def", lef=sorted((repository / "views" / "lef").glob("*.lef")))
    assert code == 0
    assert output.endswith("taps: pass\n")


def test_module_runs_from_the_shell(repository):
    run = subprocess.run([sys.executable, "-m", "amplegate.taps", "--def", str(CASES / "pass.def"),
                          "--lef", str(LEF)], cwd=repository, capture_output=True, text=True, timeout=60)
    print(run.stdout, run.stderr)
    assert run.returncode == 0
    assert run.stdout.endswith("taps: pass\n")


# distance limit
def test_centre_exactly_at_the_limit_passes(capsys):
    code, output = run(capsys, "limit_exact.def")
    assert code == 0
    assert "taps: worst distance 20.000 um, u1 (INV_8) in ROW_0, limit 20 um" in output


def test_centre_just_past_the_limit_fails(capsys):
    code, output = run(capsys, "limit_past.def")
    assert code == 1
    assert "| ROW_0 | 3 | 2 | 20.010 | u1 (INV_8) | FAIL |" in output
    assert "taps: u1 (INV_8) in ROW_0 has its centre 20.010 um from TAP_0, past the 20 um limit" in output
    assert "taps: pass" not in output


def test_distance_option_moves_the_limit(capsys):
    assert run(capsys, "limit_past.def", "--distance", "20.01")[0] == 0
    assert run(capsys, "limit_exact.def", "--distance", "19.999")[0] == 1


@pytest.mark.parametrize("text", ["0", "-20", "twenty", "nan"])
def test_distance_that_is_no_positive_number_is_refused(capsys, text):
    with pytest.raises(SystemExit) as stop:
        taps.main(["--def", str(CASES / "pass.def"), "--lef", str(LEF), "--distance", text])
    assert stop.value.code == 2


@pytest.mark.parametrize("case", ["unequal_near_first.def", "unequal_far_first.def"])
def test_larger_of_two_distances_is_reported(capsys, case):
    code, output = run(capsys, case)
    assert code == 0
    assert "| ROW_0 | 4 | 2 | 16.560 | far (NOR3_2) | pass |" in output
    assert "taps: worst distance 16.560 um, far (NOR3_2) in ROW_0, limit 20 um" in output


@pytest.mark.parametrize("case", ["unequal_near_first.def", "unequal_far_first.def"])
def test_both_cells_past_a_tighter_limit_are_listed(capsys, case):
    code, output = run(capsys, case, "--distance", "10")
    assert code == 1
    assert "taps: worst distance 16.560 um, far (NOR3_2) in ROW_0, limit 10 um" in output
    assert "taps: near (INV_8) in ROW_0 has its centre 11.040 um from TAP_0, past the 10 um limit" in output
    assert "taps: far (NOR3_2) in ROW_0 has its centre 16.560 um from TAP_1, past the 10 um limit" in output
    assert "taps: 2 failures" in output


# row ends
def test_row_without_a_tap_at_its_start_fails(capsys):
    code, output = run(capsys, "no_start_tap.def")
    assert code == 1
    assert "| ROW_0 | 4 | 3 | 2.400 | u1 (INV_8) | pass |" in output
    assert "| ROW_1 | 5 | 3 | 10.800 | u3 (NOR3_2) | FAIL |" in output
    assert result_lines(output)[-2:] == [
        "taps: ROW_1 starts with u2 (INV_8) at x 2.400 um, not a TAP at its first site (x 2.400 um)",
        "taps: 1 failure"]


def test_row_without_a_tap_at_its_end_fails(capsys):
    code, output = run(capsys, "no_end_tap.def")
    assert code == 1
    assert "| ROW_0 | 5 | 3 | 2.400 | u1 (INV_8) | FAIL |" in output
    assert result_lines(output)[-2:] == [
        "taps: ROW_0 ends with u2 (INV_8) up to x 50.400 um, not a TAP ending at its last site (x 50.400 um)",
        "taps: 1 failure"]


def test_tap_one_site_into_the_row_fails(capsys, tmp_path):
    path = copy(tmp_path, "pass.def", "TAP_3 TAP + SOURCE DIST + FIXED ( 2400 7440 )",
                "TAP_3 TAP + SOURCE DIST + FIXED ( 2880 7440 )")
    code, output = run(capsys, path)
    assert code == 1
    assert "taps: ROW_1 starts with TAP_3 (TAP) at x 2.880 um, not a TAP at its first site (x 2.400 um)" in output


def test_tap_one_site_short_of_the_row_end_fails(capsys, tmp_path):
    path = copy(tmp_path, "pass.def", "( 49440 12480 )", "( 48960 12480 )")
    code, output = run(capsys, path)
    assert code == 1
    assert "taps: ROW_2 ends with TAP_8 (TAP) up to x 49.920 um, not a TAP ending at its last site" in output


def test_row_with_no_cells_fails(capsys, tmp_path):
    path = copy(tmp_path, "pass.def", "ROW ROW_2 ", "ROW ROW_3 AmplegateSite 2400 17520 N DO 100 BY 1 STEP 480 0 ;\n"
                                                  "ROW ROW_2 ")
    code, output = run(capsys, path)
    assert code == 1
    assert "| ROW_3 | 0 | 0 | - | - | FAIL |" in output
    assert "taps: ROW_3 holds no cells, so no TAP at either end" in output


def test_row_of_taps_alone_fails(capsys, tmp_path):
    path = copy(tmp_path, "limit_exact.def", "COMPONENTS 3 ;", "COMPONENTS 2 ;")
    path.write_text(path.read_text().replace("    - u1 INV_8 + PLACED ( 20960 2400 ) FS ;\n", ""))
    code, output = run(capsys, path)
    assert code == 1
    assert "taps: no placed cell besides TAP on any row, so no distance was measured" in output


# cells the rule cannot be applied to
def test_component_off_every_row_fails(capsys):
    code, output = run(capsys, "off_row.def")
    assert code == 1
    assert result_lines(output)[-2:] == ["taps: u2 (INV_8) at (12.960, 5.040) um lies on no row",
                                         "taps: 1 failure"]


def test_component_past_the_row_end_is_off_the_row(capsys, tmp_path):
    path = copy(tmp_path, "pass.def", "u3 INV_8 + PLACED ( 40800 2400 )", "u3 INV_8 + PLACED ( 50400 2400 )")
    code, output = run(capsys, path)
    assert code == 1
    assert "taps: u3 (INV_8) at (50.400, 2.400) um lies on no row" in output


def test_unplaced_component_fails(capsys, tmp_path):
    path = copy(tmp_path, "pass.def", "u5 INV_8 + PLACED ( 8160 7440 ) N ;", "u5 INV_8 + UNPLACED ;")
    code, output = run(capsys, path)
    assert code == 1
    assert "taps: u5 (INV_8) is not placed (UNPLACED)" in output


# unreadable input
def test_garbled_components_line_exits_2(capsys):
    code, output = run(capsys, "garbled.def")
    assert code == 2
    assert output.splitlines()[-1] == (f"taps: DEF {CASES / 'garbled.def'} line 17: component u2: "
                                       "expected ) after the location, found N")


def test_missing_def_exits_2(capsys, tmp_path):
    code, output = run(capsys, tmp_path / "missing.def")
    assert code == 2
    assert output.splitlines()[-1] == f"taps: DEF {tmp_path / 'missing.def'}: no such file"


def test_missing_lef_exits_2(capsys, tmp_path):
    code, output = run(capsys, "pass.def", lef=(LEF, tmp_path / "missing.lef"))
    assert code == 2
    assert output.splitlines()[-1] == f"taps: LEF {tmp_path / 'missing.lef'}: no such file"


def test_master_missing_from_the_lef_exits_2(capsys):
    code, output = run(capsys, "unknown_master.def")
    assert code == 2
    assert output.splitlines()[-1] == (f"taps: DEF {CASES / 'unknown_master.def'}: 1 master with no SIZE in "
                                       f"LEF {LEF}: NAND9_1 (of u2)")


def test_tap_master_missing_from_the_lef_exits_2(capsys):
    code, output = run(capsys, "pass.def", "--tap", "TAPCELL")
    assert code == 2
    assert output.splitlines()[-1] == f"taps: tap master TAPCELL has no SIZE in LEF {LEF}"


def test_site_missing_from_the_lef_exits_2(capsys, tmp_path):
    path = copy(tmp_path, "pass.def", "ROW ROW_1 AmplegateSite", "ROW ROW_1 CoreSite")
    code, output = run(capsys, path)
    assert code == 2
    assert "row ROW_1 stands on site CoreSite, which has no SIZE in LEF" in output


@pytest.mark.parametrize("old, new, words", [
    ("COMPONENTS 17 ;", "COMPONENTS 16 ;", r"line 12: COMPONENTS 16 heads a section of 17 components"),
    ("- u5 INV_8 + PLACED ( 8160 7440 ) N ;", "- u5 INV_8 + PLACED ( 8160 7440 ) NE ;",
     r"line \d+: component u5: NE is not an orientation"),
    ("- u5 INV_8 + PLACED ( 8160 7440 ) N ;", "- u5 INV_8 + PLACED ( 8160.5 7440 ) N ;",
     r"component u5: x of the location 8160.5 is not an integer"),
    ("- u5 INV_8 + PLACED ( 8160 7440 ) N ;", "- u5 INV_8 + PLACED ( 8160 7440 ) N",
     r"component u5: expected \+ or ;, found -"),
    ("- u5 INV_8 + PLACED", "- u5 INV_8 + PLACE", r"component u5: unknown option \+ PLACE"),
    ("- u5 INV_8 + PLACED ( 8160 7440 ) N ;", "- u5 INV_8 + PLACED ( 8160 7440 ) N + FIXED ( 8160 7440 ) N ;",
     r"component u5: both PLACED and FIXED"),
    ("+ SOURCE USER", "+ SOURCE USR", r"component u4: SOURCE USR is not one of DIST, NETLIST, TIMING, USER"),
    ("- u5 INV_8", "- u1 INV_8", r"component u1 is listed twice"),
    ("END COMPONENTS\n", "", r"line 32: COMPONENTS: expected - and a component name or END COMPONENTS, found PINS"),
    ("DO 100 BY 1 STEP 480 0 ;\nROW ROW_1", "DO 100 BY 2 STEP 480 0 ;\nROW ROW_1",
     r"row ROW_0: DO 100 BY 2 is not one horizontal row of sites"),
    ("DO 100 BY 1 STEP 480 0 ;\nROW ROW_1", "DO 100 BY 1 ;\nROW ROW_1", r"row ROW_0: 100 sites and no STEP"),
    ("DO 100 BY 1 STEP 480 0 ;\nROW ROW_1", "DO 100 BY 1 STEP 0 480 ;\nROW ROW_1",
     r"row ROW_0: STEP 0 480 does not step along a horizontal row"),
    ("2400 7440 N DO", "2400 7440 R0 DO", r"row ROW_1: R0 is not an orientation"),
    ("ROW ROW_2 AmplegateSite", "ROW ROW_1 AmplegateSite", r"row ROW_1 is defined twice"),
    ("UNITS DISTANCE MICRONS 1000 ;", "UNITS DISTANCE MICRONS 1000.0 ;",
     r"UNITS: database units per micron 1000.0 is not an integer"),
    ("UNITS DISTANCE MICRONS 1000 ;", "UNITS DISTANCE MICRONS 0 ;", r"not a positive scale"),
    ("DIEAREA ( 0 0 ) ( 52800 19920 ) ;", "DIEAREA ( 0 0 ) ;", r"DIEAREA has 1 corner, not two or more"),
    ("TRACKS X", "TRAKS X", r"line 10: TRAKS is not a DEF statement"),
    ("END DESIGN\n", "", r"end of file: no END DESIGN, so the file may be cut short"),
    ("END NETS\n", "", r"line 39: NETS section has no END NETS"),
    ("UNITS DISTANCE MICRONS 1000 ;\n", "", r": no UNITS DISTANCE MICRONS statement$"),
    ("END DESIGN\n", "END DESIGN\nROW\n", r"text after END DESIGN"),
])
def test_garbled_def_is_refused(tmp_path, old, new, words):
    path = copy(tmp_path, "pass.def", old, new)
    with pytest.raises(taps.TapsError, match=f"^DEF {path}.*{words}"):
        taps.read_def(path)


def test_def_without_rows_is_refused(tmp_path):
    text = "".join(line for line in (CASES / "pass.def").read_text().splitlines(keepends=True)
                   if not line.startswith("ROW "))
    path = tmp_path / "rowless.def"
    path.write_text(text)
    with pytest.raises(taps.TapsError, match=f"^DEF {path}: no ROW statement$"):
        taps.read_def(path)


def test_def_without_components_is_refused(tmp_path):
    text = (CASES / "pass.def").read_text()
    path = tmp_path / "empty.def"
    path.write_text(text[:text.index("COMPONENTS 17")] + text[text.index("END COMPONENTS\n") + 15:])
    with pytest.raises(taps.TapsError, match=f"^DEF {path}: no COMPONENTS section$"):
        taps.read_def(path)


def test_empty_def_is_refused(tmp_path):
    path = tmp_path / "empty.def"
    path.write_text("# nothing\n\n")
    with pytest.raises(taps.TapsError, match=f"^DEF {path}: empty file$"):
        taps.read_def(path)


# DEF reader
def test_def_rows_and_components_are_read():
    design = taps.read_def(CASES / "pass.def")
    assert (design.name, design.units, design.die) == ("taps_pass", 1000, ((0, 0), (52800, 19920)))
    assert [(row.name, row.site, row.x, row.y, row.orientation, row.count, row.step) for row in design.rows] == [
        ("ROW_0", "AmplegateSite", 2400, 2400, "FS", 100, 480),
        ("ROW_1", "AmplegateSite", 2400, 7440, "N", 100, 480),
        ("ROW_2", "AmplegateSite", 2400, 12480, "FS", 100, 480)]
    components = {component.name: component for component in design.components}
    assert len(components) == 17
    assert components["TAP_0"] == taps.Component("TAP_0", "TAP", "FIXED", "DIST", 2400, 2400, "FS", 13)
    assert components["u1"] == taps.Component("u1", "INV_8", "PLACED", None, 3360, 2400, "FS", 22)
    assert components["u4"] == taps.Component("u4", "NOR3_2", "PLACED", "USER", 36960, 7440, "N", 26)


def test_def_extensions_halos_and_properties_are_passed_over(tmp_path):
    path = copy(tmp_path, "pass.def", "TRACKS X", 'HISTORY placed by "a; b" ;\nBEGINEXT "tag"\n  CREATOR "x" ;\n'
                                                "ENDEXT\nTRACKS X")
    path.write_text(path.read_text()
                    .replace("STEP 480 0 ;\nROW ROW_1", "STEP 480 0 + PROPERTY height 5040 ;\nROW ROW_1")
                    .replace("- u5 INV_8 + PLACED ( 8160 7440 ) N ;",
                             "- u5 INV_8 + EEQMASTER INV_4 + PLACED ( 8160 7440 ) N + HALO SOFT 0 0 480 0\n"
                             "      + WEIGHT 2 + REGION core + PROPERTY drive 8 fanout 3 ;"))
    design = taps.read_def(path)
    assert len(design.rows) == 3
    assert [component for component in design.components if component.name == "u5"] == [
        taps.Component("u5", "INV_8", "PLACED", None, 8160, 7440, "N", 33)]


def test_row_spans_and_cells_in_x_order():
    design = taps.read_def(CASES / "unequal_far_first.def")
    placed = taps.placement(design, taps.read_lef([LEF]))
    assert not placed.off_row and not placed.unplaced
    span, = placed.spans
    assert (span.left, span.right) == (Fraction("2.4"), Fraction("50.4"))
    assert [(cell.component.name, cell.left, cell.right) for cell in span.cells] == [
        ("TAP_0", Fraction("2.4"), Fraction("3.36")), ("near", Fraction(12), Fraction("15.84")),
        ("far", Fraction("31.2"), Fraction("35.52")), ("TAP_1", Fraction("49.44"), Fraction("50.4"))]


def test_turned_cell_spans_its_height():
    design = taps.read_def(CASES / "limit_exact.def")
    component = design.components[2]
    turned = taps.Design(design.path, design.name, design.units, design.die, design.rows,
                         design.components[:2] + (taps.Component(component.name, component.master, "PLACED", None,
                                                                 component.x, component.y, "E", component.line),))
    span, = taps.placement(turned, taps.read_lef([LEF])).spans
    assert span.cells[1].right - span.cells[1].left == Fraction("5.04")


# LEF reader
def test_lef_sizes_are_read():
    library = taps.read_lef([LEF])
    assert {name: (outline.width, outline.height) for name, outline in library.macros.items()} == {
        "TAP": (Fraction("0.96"), Fraction("5.04")), "FILL": (Fraction("0.48"), Fraction("5.04")),
        "INV_8": (Fraction("3.84"), Fraction("5.04")), "NOR3_2": (Fraction("4.32"), Fraction("5.04"))}
    assert {name: (site.width, site.height) for name, site in library.sites.items()} == {
        "AmplegateSite": (Fraction("0.48"), Fraction("5.04"))}


def test_project_views_and_a_merged_lef_agree(repository, tmp_path):
    files = sorted((repository / "views" / "lef").glob("*.lef"))
    merged = tmp_path / "merged.lef"
    merged.write_text("".join(path.read_text() for path in files))
    apart, together = taps.read_lef(files), taps.read_lef([merged])
    assert apart.macros["TAP"].width == Fraction("0.96")
    assert apart.sites["AmplegateSite"].width == Fraction("0.48")
    assert {name: (outline.width, outline.height) for name, outline in apart.macros.items()} == {
        name: (outline.width, outline.height) for name, outline in together.macros.items()}
    assert set(apart.macros) == {path.stem for path in files if path.stem != "site"}


@pytest.mark.parametrize("old, new, words", [
    ("SIZE 3.840 BY 5.040 ;", "SIZE 3.840 BY 5.040 ;\n  SIZE 3.840 BY 5.040 ;", "MACRO INV_8 has a second SIZE"),
    ("SIZE 3.840 BY 5.040 ;", "SIZE 3,840 BY 5.040 ;", "MACRO INV_8: SIZE width 3,840 is not a number"),
    ("SIZE 3.840 BY 5.040 ;", "SIZE 3.840 5.040 ;", "MACRO INV_8: expected BY, found 5.040"),
    ("SIZE 4.320 BY 5.040 ;", "SIZE 0 BY 5.040 ;", "MACRO NOR3_2: SIZE width 0 is not positive"),
    ("END NOR3_2\n", "", "MACRO NOR3_2 has no END NOR3_2"),
])
def test_garbled_lef_is_refused(tmp_path, old, new, words):
    path = copy(tmp_path, "cells.lef", old, new)
    with pytest.raises(taps.TapsError, match=f"^LEF {path} line \\d+: {words}"):
        taps.read_lef([path])


def test_two_sizes_of_one_macro_are_refused(tmp_path):
    other = copy(tmp_path, "cells.lef", "SIZE 3.840 BY 5.040 ;", "SIZE 4.320 BY 5.040 ;")
    with pytest.raises(taps.TapsError, match=f"^LEF {other}: MACRO INV_8 is 4.32 by 5.04 um, but 3.84 by 5.04 um"):
        taps.read_lef([LEF, other])
