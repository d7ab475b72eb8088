# Schematic writer

import pytest

from amplegate import library, schematic
from amplegate.function import parse
from amplegate.schematic import SchematicError

# cell: function, drive, .SUBCKT line, device lines
CASES = {
    "INV_8": ("INV", 8, ".SUBCKT INV_8 Y A VDD VSS", [
        "MN0 Y A VSS VSS sg13_lv_nmos w=6.000u l=130.00n ng=6",
        "MP0 Y A VDD VDD sg13_lv_pmos w=9.000u l=130.00n ng=6",
    ]),
    "INV_2": ("INV", 2, ".SUBCKT INV_2 Y A VDD VSS", [
        "MN0 Y A VSS VSS sg13_lv_nmos w=2.000u l=130.00n ng=2",
        "MP0 Y A VDD VDD sg13_lv_pmos w=3.000u l=130.00n ng=2",
    ]),
    "NAND2_4": ("NAND2", 4, ".SUBCKT NAND2_4 Y A B VDD VSS", [
        "MN0 Y A n1 VSS sg13_lv_nmos w=3.000u l=130.00n ng=3",
        "MN1 n1 B VSS VSS sg13_lv_nmos w=3.000u l=130.00n ng=3",
        "MP0 Y A VDD VDD sg13_lv_pmos w=4.500u l=130.00n ng=3",
        "MP1 Y B VDD VDD sg13_lv_pmos w=4.500u l=130.00n ng=3",
    ]),
    "AOI21_4": ("AOI21", 4, ".SUBCKT AOI21_4 Y A1 A2 B1 VDD VSS", [
        "MN0 Y A1 n1 VSS sg13_lv_nmos w=3.000u l=130.00n ng=3",
        "MN1 n1 A2 VSS VSS sg13_lv_nmos w=3.000u l=130.00n ng=3",
        "MN2 Y B1 VSS VSS sg13_lv_nmos w=3.000u l=130.00n ng=3",
        "MP0 Y B1 p1 VDD sg13_lv_pmos w=4.500u l=130.00n ng=3",
        "MP1 p1 A1 VDD VDD sg13_lv_pmos w=4.500u l=130.00n ng=3",
        "MP2 p1 A2 VDD VDD sg13_lv_pmos w=4.500u l=130.00n ng=3",
    ]),
    "OAI21_4": ("OAI21", 4, ".SUBCKT OAI21_4 Y A1 A2 B1 VDD VSS", [
        "MN0 Y A1 n1 VSS sg13_lv_nmos w=3.000u l=130.00n ng=3",
        "MN1 Y A2 n1 VSS sg13_lv_nmos w=3.000u l=130.00n ng=3",
        "MN2 n1 B1 VSS VSS sg13_lv_nmos w=3.000u l=130.00n ng=3",
        "MP0 Y A2 p1 VDD sg13_lv_pmos w=4.500u l=130.00n ng=3",
        "MP1 p1 A1 VDD VDD sg13_lv_pmos w=4.500u l=130.00n ng=3",
        "MP2 Y B1 VDD VDD sg13_lv_pmos w=4.500u l=130.00n ng=3",
    ]),
    "BUF_8": ("BUF", 8, ".SUBCKT BUF_8 X A VDD VSS", [
        "MN0 A_B A VSS VSS sg13_lv_nmos w=2.000u l=130.00n ng=2",
        "MP0 A_B A VDD VDD sg13_lv_pmos w=3.000u l=130.00n ng=2",
        "MN1 X A_B VSS VSS sg13_lv_nmos w=6.000u l=130.00n ng=6",
        "MP1 X A_B VDD VDD sg13_lv_pmos w=9.000u l=130.00n ng=6",
    ]),
    "TIE_1": ("TIE", 1, ".SUBCKT TIE_1 HI LO VDD VSS", [
        "MN0 LO HI VSS VSS sg13_lv_nmos w=1.000u l=130.00n ng=1",
        "MP0 HI LO VDD VDD sg13_lv_pmos w=1.500u l=130.00n ng=1",
    ]),
}


def netlist_text(cell):
    function, drive = CASES[cell][:2]
    return schematic.build(cell, parse(function), drive, 1.00).text()


def device_lines(text):
    return [line for line in text.splitlines() if line.startswith("M")]


# device lines and ports
@pytest.mark.parametrize("cell", list(CASES))
def test_device_lines(cell):
    assert device_lines(netlist_text(cell)) == CASES[cell][3]


@pytest.mark.parametrize("cell", list(CASES))
def test_subckt_ports_are_outputs_inputs_then_supplies(cell):
    lines = netlist_text(cell).splitlines()
    assert CASES[cell][2] in lines
    assert lines[-1] == ".ENDS"


@pytest.mark.parametrize("cell", list(CASES))
def test_no_line_carries_a_multiplier(cell):
    tokens = [token.lower() for line in netlist_text(cell).splitlines() for token in line.split()]
    assert not [token for token in tokens if token.startswith("m=")]


def test_pininfo_gives_directions():
    assert "*.PININFO Y:O A1:I A2:I B1:I VDD:B VSS:B" in netlist_text("AOI21_4").splitlines()


def test_flip_flop_has_no_schematic_yet():
    with pytest.raises(SchematicError, match="DFRQ_1"):
        schematic.build("DFRQ_1", parse("DFRQ"), 1, 1.00)


# layout independence
def test_inverter_schematic_ignores_the_layout(tmp_path, logic_entry):
    before = netlist_text("INV_8")

    # build the layout, then write the schematic again
    views = tmp_path / "views"
    library.build(logic_entry("INV_8", "INV", 8), gds_folder=tmp_path / "gds", views=views)
    assert (tmp_path / "gds" / "INV_8.gds").is_file()
    after = netlist_text("INV_8")

    assert before == after
    assert (views / "cdl" / "INV_8.cdl").read_text() == before
