# Cell views: LEF, Verilog and GDS

import re

import klayout.db as db
import pytest

from amplegate import library, verilog
from amplegate.function import parse

# Keep the tests of one library build in one worker
pytestmark = pytest.mark.xdist_group("views")


@pytest.fixture(scope="module")
def project_views(tmp_path_factory, repository):
    folder = tmp_path_factory.mktemp("library")

    # build every cell of the project list
    built = {}
    for entry in library.load(repository / "library" / "cells.toml"):
        print(f"building {entry.name}")
        built[entry.name] = library.build(entry, gds_folder=folder / "gds", views=folder / "views")
    return folder, built


def lef_text(folder, cell):
    return (folder / "views" / "lef" / f"{cell}.lef").read_text()


def pin_block(lef, pin):
    match = re.search(rf"^  PIN {pin}\n(.*?)^  END {pin}$", lef, re.M | re.S)
    assert match, f"no PIN {pin} in the LEF"
    return match.group(1)


def pin_value(lef, pin, keyword):
    match = re.search(rf"{keyword} ([0-9.]+) ;", pin_block(lef, pin))
    assert match, f"no {keyword} on pin {pin}"
    return float(match.group(1))


def gds_labels(path, layer=(8, 25)):
    layout = db.Layout()
    layout.read(str(path))
    index = layout.find_layer(*layer)
    if index is None:
        return set()
    return {shape.text_string for shape in layout.top_cell().shapes(index).each() if shape.is_text()}


# macro outline
def test_inverter_lef_size_and_site(project_views):
    lef = lef_text(project_views[0], "INV_8")
    assert "  SIZE 3.840 BY 5.040 ;" in lef.splitlines()
    assert "  SITE AmplegateSite ;" in lef.splitlines()


def test_tap_lef_is_a_well_tap(project_views):
    lines = lef_text(project_views[0], "TAP").splitlines()
    assert "  CLASS CORE WELLTAP ;" in lines
    assert "  SIZE 0.960 BY 5.040 ;" in lines
    assert "  SITE AmplegateSite ;" in lines


# antenna areas
def test_input_gate_area_matches_hand_value(project_views):
    # Compare with a hand calculation, 6 fingers * 0.13 um * (1.00 + 1.50) um = 1.95 um2,
    # so a change in the drawn gates shows up here.
    lef = lef_text(project_views[0], "INV_8")
    assert pin_value(lef, "A", "ANTENNAGATEAREA") == pytest.approx(1.95, abs=1e-4)


def test_output_diffusion_area_matches_hand_value(project_views):
    # Compare with a hand calculation, 3 drain columns * (0.51 - 0.13) um * (1.00 + 1.50) um
    # = 2.85 um2, where 0.51 um is the gate pitch and 0.13 um the gate length.
    lef = lef_text(project_views[0], "INV_8")
    assert pin_value(lef, "Y", "ANTENNADIFFAREA") == pytest.approx(2.85, abs=1e-4)


def test_supply_pins_carry_no_antenna_area(project_views):
    lef = lef_text(project_views[0], "INV_8")
    for pin in ("VDD", "VSS"):
        assert "ANTENNA" not in pin_block(lef, pin)


# Verilog model
def test_inverter_verilog_model(project_views):
    model = (project_views[0] / "views" / "verilog" / "INV_8.v").read_text()
    assert "module INV_8 (Y, A);" in model
    assert "  assign Y = ~A;" in model.splitlines()


def test_flip_flop_verilog_is_refused():
    with pytest.raises(ValueError, match="no Verilog model"):
        verilog.model_text("DFRQ_1", parse("DFRQ"))


# GDS labels
def test_inverter_gds_labels(project_views):
    assert gds_labels(project_views[0] / "gds" / "INV_8.gds") == {"A", "Y", "VDD", "VSS"}


def test_tap_gds_labels(project_views):
    assert gds_labels(project_views[0] / "gds" / "TAP.gds") == {"VDD", "VSS"}


# other finger widths
def test_narrow_finger_inverter_is_laid_out(tmp_path, logic_entry):
    built = library.build(logic_entry("INV_8N", "INV", 8, 0.40), gds_folder=tmp_path / "gds",
                          views=tmp_path / "views")
    layout = db.Layout()
    layout.read(str(tmp_path / "gds" / "INV_8N.gds"))
    assert layout.top_cell().name == "INV_8N"
    assert not layout.top_cell().bbox().empty()

    # check 15 fingers at 0.51 um pitch with 0.255 um at each end, exactly 17 sites
    assert built.width == pytest.approx(8.16)
    assert gds_labels(tmp_path / "gds" / "INV_8N.gds") == {"A", "Y", "VDD", "VSS"}
    assert "ng=15" in (tmp_path / "views" / "cdl" / "INV_8N.cdl").read_text()


def test_widest_finger_inverter_is_laid_out(tmp_path, logic_entry):
    built = library.build(logic_entry("INV_8W", "INV", 8, 1.20), gds_folder=tmp_path / "gds", views=tmp_path / "views")
    assert (tmp_path / "gds" / "INV_8W.gds").is_file()
    assert built.tracks <= 2


def test_wide_finger_inverter_is_laid_out(tmp_path, logic_entry):
    library.build(logic_entry("INV_8W", "INV", 8, 1.10), gds_folder=tmp_path / "gds", views=tmp_path / "views")
    assert (tmp_path / "gds" / "INV_8W.gds").is_file()


def test_inverter_at_pad_track_gap_is_laid_out(tmp_path, logic_entry):
    library.build(logic_entry("INV_8M", "INV", 8, 0.74), gds_folder=tmp_path / "gds", views=tmp_path / "views")


def test_two_finger_inverter_is_laid_out(tmp_path, logic_entry):
    library.build(logic_entry("INV_2", "INV", 2, 1.00), gds_folder=tmp_path / "gds", views=tmp_path / "views")
    assert (tmp_path / "gds" / "INV_2.gds").is_file()


# one finger routes only with its columns spread, which gives pins on Metal2 tracks further out
def test_one_finger_inverter_is_laid_out(tmp_path, logic_entry):
    built = library.build(logic_entry("INV_1", "INV", 1, 1.00), gds_folder=tmp_path / "gds",
                          views=tmp_path / "views")
    assert (tmp_path / "gds" / "INV_1.gds").is_file()
    assert built.spread > 0


# pin access
def rects(block, layer):
    """RECT lines under one LAYER statement of a PIN or OBS block."""
    part = re.search(rf"LAYER {layer} ;\n((?:\s+RECT .*\n)+)", block)
    if not part:
        return []
    return [tuple(map(float, found)) for found in
            re.findall(r"RECT ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ;", part.group(1))]


def obstruction(lef):
    match = re.search(r"^  OBS\n(.*?)^  END$", lef, re.M | re.S)
    return rects(match.group(1), "Metal2") if match else []


def access_points(lef, pin):
    """Metal1 and Metal2 track crossings inside a pin where a Via1 with its Metal1 enclosure fits,
    and whose Metal2 stub keeps 0.21 from the cell's own Metal2."""
    region = db.Region([db.Box(*(round(value * 1000) for value in rect))
                        for rect in rects(pin_block(lef, pin), "Metal1")]).merged()
    metal2 = db.Region([db.Box(*(round(value * 1000) for value in rect)) for rect in obstruction(lef)])
    points = []
    for column in range(20):
        for row in range(13):
            x, y = 240 + 480 * column, 420 * row
            enclosures = [db.Box(x - 145, y - 105, x + 145, y + 105), db.Box(x - 105, y - 145, x + 105, y + 145)]
            stub = db.Region(db.Box(x - 100 - 210, y - 145 - 210, x + 100 + 210, y + 145 + 210))
            if any((db.Region(box) - region).is_empty() for box in enclosures) and (stub & metal2).is_empty():
                points.append((x / 1000, y / 1000))
    return points


PINS = [("INV_8", "A"), ("INV_8", "Y"), ("NAND2_4", "A"), ("NAND2_4", "B"), ("NAND2_4", "Y"),
        ("AOI21_4", "A1"), ("AOI21_4", "A2"), ("AOI21_4", "B1"), ("AOI21_4", "Y"),
        ("OAI21_4", "A1"), ("OAI21_4", "A2"), ("OAI21_4", "B1"), ("OAI21_4", "Y")]


@pytest.mark.parametrize("cell, pin", PINS)
def test_pins_have_two_access_points(project_views, cell, pin):
    points = access_points(lef_text(project_views[0], cell), pin)
    print(f"{cell} {pin}: access points {points}")
    assert len(points) >= 2


def test_access_point_keeps_clear_of_cell_metal2():
    pin = "  PIN Z\n    PORT\n      LAYER Metal1 ;\n        RECT 0.095 1.575 0.385 1.785 ;\n    END\n  END Z\n"
    near = "  OBS\n    LAYER Metal2 ;\n      RECT 0.545 0.800 0.745 3.500 ;\n  END\n"
    clear = "  OBS\n    LAYER Metal2 ;\n      RECT 0.555 0.800 0.755 3.500 ;\n  END\n"
    assert access_points(pin + near, "Z") == []
    assert access_points(pin + clear, "Z") == [(0.24, 1.68)]


@pytest.mark.parametrize("left, points", [(0.095, [(0.24, 1.68)]), (0.100, [])])
def test_access_point_needs_the_whole_enclosure(left, points):
    lef = f"  PIN Z\n    PORT\n      LAYER Metal1 ;\n        RECT {left:.3f} 1.575 0.385 1.785 ;\n    END\n  END Z\n"
    assert access_points(lef, "Z") == points


# uncontacted internal node of a series stack
def test_lone_internal_column_has_no_contacts(tmp_path, logic_entry):
    from amplegate import place, route, schematic
    from amplegate.template import Template
    entry = logic_entry("NAND2_1", "NAND2", 1)
    netlist = schematic.build(entry.name, parse(entry.function), entry.drive, entry.wf)
    template = Template(entry.wf)
    placement, _ = route.solve(netlist, template, template.width_for)
    lone = [slot.x for slot in placement.diffusion() if slot.nmos == "n1"]
    others = [slot.x for slot in placement.diffusion() if slot.nmos != "n1"]
    assert len(lone) == 1 and len(place.pieces(placement.columns())["n1"]) == 1

    library.build(entry, gds_folder=tmp_path / "gds", views=tmp_path / "views")
    layout = db.Layout()
    layout.read(str(tmp_path / "gds" / "NAND2_1.gds"))
    contacts = db.Region(layout.top_cell().begin_shapes_rec(layout.find_layer(6, 0)))
    nmos = [box for box in (polygon.bbox() for polygon in contacts.each()) if box.top * layout.dbu < template.nmos[1]]
    xs = {round(box.center().x * layout.dbu, 3) for box in nmos}
    print(f"NMOS contact columns at {sorted(xs)}, lone n1 column at {lone}")
    assert not xs & {round(x, 3) for x in lone}
    assert {round(x, 3) for x in others} <= xs
