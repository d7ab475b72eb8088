# Cell list loader

import pytest

from amplegate import library
from amplegate.library import Entry, LibraryError

GOOD = """
[[cell]]
name = "INV_8"
function = "INV"
drive = 8
wf = 1.00
strap = "m1"
kit = "sg13g2_inv_8"

[[cell]]
name = "NAND2_4"
function = "NAND2"
drive = 4
wf = 0.80
kit = "none"

[[cell]]
name = "TAP"
role = "tap"
kit = "none"
"""

INVERTER = """
[[cell]]
name = "INV_8"
function = "INV"
drive = 8
kit = "sg13g2_inv_8"
"""

# case: cell list, words the message must contain
BAD_CELLS = {
    "no name": (INVERTER + '\n[[cell]]\nfunction = "INV"\ndrive = 2\nkit = "none"\n', ["cell 2", "name"]),
    "bad function": ('[[cell]]\nname = "XOR2_1"\nfunction = "XOR2"\ndrive = 1\nkit = "none"\n',
                     ["XOR2_1", "'XOR2'"]),
    "drive 0": ('[[cell]]\nname = "INV_0"\nfunction = "INV"\ndrive = 0\nkit = "none"\n', ["INV_0", "drive 0"]),
    "missing kit": ('[[cell]]\nname = "INV_2"\nfunction = "INV"\ndrive = 2\n', ["INV_2", "kit"]),
    "unknown key": (INVERTER + 'colour = "red"\n', ["INV_8", "colour"]),
    "wf 0.395": (INVERTER + "wf = 0.395\n", ["INV_8", "0.395"]),
    "tap with drive": ('[[cell]]\nname = "TAP"\nrole = "tap"\ndrive = 1\nkit = "none"\n', ["TAP", "drive"]),
}


# good lists
def test_good_list_gives_its_entries(write_cells):
    entries = library.load(write_cells(GOOD))
    assert entries == [
        Entry("INV_8", "INV", 8, 1.0, "m1", "sg13g2_inv_8", "logic"),
        Entry("NAND2_4", "NAND2", 4, 0.8, "m1", "none", "logic"),
        Entry("TAP", "", 0, 1.0, "m1", "none", "tap"),
    ]


def test_project_list_holds_inverter_and_tap(repository):
    entries = {entry.name: entry for entry in library.load(repository / "library" / "cells.toml")}
    assert {"INV_8", "TAP"} <= set(entries)
    assert (entries["INV_8"].function, entries["INV_8"].drive, entries["INV_8"].wf) == ("INV", 8, 1.0)
    assert entries["TAP"].role == "tap"


# refused files
def test_missing_file_is_named(tmp_path):
    path = tmp_path / "absent.toml"
    with pytest.raises(LibraryError, match="absent.toml"):
        library.load(path)


def test_garbled_toml_names_the_file(write_cells):
    path = write_cells('[[cell]\nname = "INV_8"\n')
    with pytest.raises(LibraryError) as caught:
        library.load(path)
    assert str(path) in str(caught.value)


def test_list_without_cells_names_the_file(write_cells):
    path = write_cells('title = "empty"\n')
    with pytest.raises(LibraryError, match=r"no \[\[cell\]\] entries") as caught:
        library.load(path)
    assert str(path) in str(caught.value)


def test_duplicate_cell_is_named(write_cells):
    path = write_cells(INVERTER + INVERTER)
    with pytest.raises(LibraryError, match="INV_8 is listed twice") as caught:
        library.load(path)
    assert str(path) in str(caught.value)


# refused entries
@pytest.mark.parametrize("case", list(BAD_CELLS))
def test_bad_entry_is_refused_by_cell(write_cells, case):
    text, words = BAD_CELLS[case]
    with pytest.raises(LibraryError) as caught:
        library.load(write_cells(text))
    for word in words:
        assert word in str(caught.value)


def test_bad_entry_names_the_loaded_file(write_cells):
    path = write_cells(BAD_CELLS["bad function"][0])
    with pytest.raises(LibraryError) as caught:
        library.load(path)
    assert str(path) in str(caught.value)


# library build: a failing cell is named, the others still build, and no old layout stays
REFUSED = '[[cell]]\nname = "DFRQ_2"\nfunction = "DFRQ"\ndrive = 2\nkit = "none"\n'
BUILDS = '[[cell]]\nname = "INV_2"\nfunction = "INV"\ndrive = 2\nkit = "none"\n'


@pytest.mark.parametrize("order", ["failing first", "failing last"])
def test_failing_cell_is_named_and_the_others_build(write_cells, tmp_path, capsys, order):
    text = REFUSED + "\n" + BUILDS if order == "failing first" else BUILDS + "\n" + REFUSED
    gds = tmp_path / "gds"
    gds.mkdir()
    (gds / "DFRQ_2.gds").write_text("an earlier layout")
    with pytest.raises(LibraryError, match=r"1 of 2 cells failed and have no layout: DFRQ_2"):
        library.build_all(write_cells(text), gds, tmp_path / "views")
    assert "DFRQ_2 failed: DFRQ_2: the DFRQ topology has no schematic" in capsys.readouterr().out
    assert (gds / "INV_2.gds").is_file()
    assert not (gds / "DFRQ_2.gds").exists()


# a build of named cells: the others keep their earlier layouts
SMALL = '[[cell]]\nname = "INV_1"\nfunction = "INV"\ndrive = 1\nkit = "none"\n'


def test_only_the_named_cells_are_built(write_cells, tmp_path):
    gds = tmp_path / "gds"
    gds.mkdir()
    (gds / "INV_2.gds").write_text("an earlier layout")
    built = library.build_all(write_cells(BUILDS + "\n" + SMALL), gds, tmp_path / "views", only=("INV_1",))
    print(f"built {[cell.name for cell in built]}")
    assert [cell.name for cell in built] == ["INV_1"]
    assert (gds / "INV_1.gds").is_file()
    assert (gds / "INV_2.gds").read_text() == "an earlier layout"
    assert not (tmp_path / "views" / "cdl" / "INV_2.cdl").exists()


def test_a_name_not_in_the_list_is_refused(write_cells, tmp_path):
    with pytest.raises(LibraryError, match="holds no cell INV_3"):
        library.build_all(write_cells(BUILDS), tmp_path / "gds", tmp_path / "views", only=("INV_2", "INV_3"))
    assert not (tmp_path / "gds").exists()


# largest drive that a TAP on each side ties
def test_tied_width_comes_from_the_tap_and_lu_a():
    from amplegate.template import DIFFUSION_REACH, TAP_WIDTH, TIED_WIDTH
    from amplegate.rules import rule
    reach = 2 * (rule("LU.a") - (TAP_WIDTH / 2 - DIFFUSION_REACH))
    print(f"a TAP on each side ties {reach:.2f} um, {TIED_WIDTH:.2f} um in whole sites")
    assert TIED_WIDTH == 38.88 and TIED_WIDTH <= reach < TIED_WIDTH + 0.48


@pytest.mark.parametrize("function, largest", [("INV", 101), ("AOI21", 33)])
def test_drive_past_the_largest_is_refused(tmp_path, logic_entry, function, largest):
    entry = logic_entry(f"{function}_{largest + 1}", function, largest + 1)
    assert library.largest_drive(logic_entry("X", function, largest)) == largest
    assert library.largest_drive(entry) == largest
    with pytest.raises(LibraryError) as caught:
        library.build(entry, gds_folder=tmp_path / "gds", views=tmp_path / "views")
    print(caught.value)
    assert f"the largest drive of {function} at this Wf is {largest}" in str(caught.value)
    assert "LU.a" in str(caught.value)
    assert not (tmp_path / "gds" / f"{entry.name}.gds").exists()


@pytest.mark.parametrize("tied, refused", [(3.84, True), (4.32, False)])
def test_placed_cell_past_the_tied_width_is_refused(tmp_path, logic_entry, monkeypatch, tied, refused):
    # NOR3_2 fits 3.84 um with no break and is placed 4.32 um wide with one
    monkeypatch.setattr(library, "TIED_WIDTH", tied)

    def build():
        return library.build(logic_entry("NOR3_2", "NOR3", 2), gds_folder=tmp_path / "gds", views=tmp_path / "views")

    if refused:
        with pytest.raises(LibraryError, match=r"NOR3_2: the placed cell is 4.32 um wide with 1 breaks"):
            build()
        assert not (tmp_path / "gds" / "NOR3_2.gds").exists()
    else:
        assert build().width == 4.32
