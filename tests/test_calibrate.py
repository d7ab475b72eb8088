# Extraction calibration

import tomllib

import pytest

from amplegate import calibrate

OWN = """* own
.subckt NAND2_4 VSS VDD A B Y
X0 VSS.t0 B.t0 a_115_60.t0 VSS sg13_lv_nmos w=1u l=0.13u pre_layout=0
X1 a_115_60.t1 A.t0 Y.t0 VSS sg13_lv_nmos w=1u l=0.13u pre_layout=0
X2 Y.t1 B.t0 VDD.t0 VDD sg13_lv_pmos w=1.5u l=0.13u pre_layout=0
X3 VDD.t1 A.t0 Y.t1 VDD sg13_lv_pmos w=1.5u l=0.13u pre_layout=0
R0 Y Y.t0 9.8
R1 Y Y.t1 4.7
C0 Y.t0 VSS {y}f
C1 a_115_60.t0 VSS 0.05f
C2 A.t0 B.t0 0.2f
.ends
"""

SIGNOFF = """* signoff
.subckt NAND2_4 Y A B VDD VSS
X0 VSS B net1 VSS sg13_lv_nmos w=1u l=0.13u pre_layout=0
X1 net1 A Y VSS sg13_lv_nmos w=1u l=0.13u pre_layout=0
X2 Y B VDD VDD sg13_lv_pmos w=1.5u l=0.13u pre_layout=0
X3 VDD A Y VDD sg13_lv_pmos w=1.5u l=0.13u pre_layout=0
Cw0 VSS Y {y}e-15
Cw1 VSS net1 5e-17
Cw2 A B 2e-16
.ends NAND2_4
"""


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def rows_of(tmp_path, own_y, signoff_y, swapped=False):
    """Rows of two netlists that differ on Y only; swapped reads them the other way round."""
    own = write(tmp_path, "own.spice", OWN.format(y=own_y))
    theirs = write(tmp_path, "signoff.spice", SIGNOFF.format(y=signoff_y))
    first, second = (theirs, own) if swapped else (own, theirs)
    return {row.net: row for row in calibrate.compare(calibrate.read(first, "NAND2_4"), calibrate.read(second, "NAND2_4"))}


@pytest.mark.parametrize("swapped", [False, True])
@pytest.mark.parametrize("own_y, signoff_y, agrees", [
    (1.11, 1.0, False),
    (1.0, 1.11, False),
    (1.09, 1.0, True),
    (1.0, 1.09, True),
])
def test_ten_percent_in_either_order(tmp_path, swapped, own_y, signoff_y, agrees):
    rows = rows_of(tmp_path, own_y, signoff_y, swapped)
    print({net: (row.own, row.reference, row.agrees) for net, row in rows.items()})
    assert rows["Y"].agrees is agrees
    assert rows["A"].agrees and rows["VSS"].agrees is agrees


@pytest.mark.parametrize("own_y, signoff_y, agrees", [
    (0.61, 0.5, False),
    (0.5, 0.61, False),
    (0.59, 0.5, True),
    (0.5, 0.59, True),
])
def test_a_tenth_of_a_femtofarad_on_small_nets(tmp_path, own_y, signoff_y, agrees):
    assert rows_of(tmp_path, own_y, signoff_y)["Y"].agrees is agrees


def test_internal_nets_pair_by_their_transistors(tmp_path):
    rows = rows_of(tmp_path, 1.0, 1.0)
    assert rows["a_115_60"].reference == pytest.approx(5e-17)
    assert set(rows) == {"A", "B", "VSS", "Y", "a_115_60"}


def test_internal_net_with_no_partner_fails(tmp_path):
    own = write(tmp_path, "own.spice", OWN.format(y=1).replace("X1 a_115_60.t1 A.t0", "X1 a_115_60.t1 B.t0"))
    theirs = write(tmp_path, "signoff.spice", SIGNOFF.format(y=1))
    with pytest.raises(calibrate.CalibrationError, match="internal net a_115_60 matches 0 nets"):
        calibrate.compare(calibrate.read(own, "NAND2_4"), calibrate.read(theirs, "NAND2_4"))


def test_differing_ports_fail(tmp_path):
    own = write(tmp_path, "own.spice", OWN.format(y=1).replace("VDD A B Y", "VDD A C Y"))
    theirs = write(tmp_path, "signoff.spice", SIGNOFF.format(y=1))
    with pytest.raises(calibrate.CalibrationError, match="the ports differ"):
        calibrate.compare(calibrate.read(own, "NAND2_4"), calibrate.read(theirs, "NAND2_4"))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(calibrate.CalibrationError, match="no netlist at"):
        calibrate.read(tmp_path / "missing.spice", "NAND2_4")


@pytest.mark.parametrize("change, words", [
    (("C2 A.t0 B.t0 0.2f", "C2 A.t0 B.t0 0.2q"), "unreadable value '0.2q'"),
    (("C2 A.t0 B.t0 0.2f", "L2 A.t0 B.t0 1n"), "unparsed line"),
    (("C2 A.t0 B.t0 0.2f", "C2 A.t0 0.2f"), "unparsed line"),
    (("C2 A.t0 B.t0 0.2f", "C2 A.t0 B.t0 0.2f m=2"), "unparsed line"),
    ((".ends", ""), "no single .subckt NAND2_4"),
    (("NAND2_4", "NAND2_2"), "no single .subckt NAND2_4"),
])
def test_garbled_netlist_fails(tmp_path, change, words):
    path = write(tmp_path, "own.spice", OWN.format(y=1).replace(*change))
    with pytest.raises(calibrate.CalibrationError, match=words):
        calibrate.read(path, "NAND2_4")


def test_listed_miss_passes_and_stale_row_fails(tmp_path):
    rows = list(rows_of(tmp_path, 1.5, 1.0).values())
    pending = write(tmp_path, "pending", "sow:calibration:NAND2_4/Y  Y misses\n"
                    "sow:calibration:NAND2_4/VSS  VSS misses\nsow:other  not this\n")
    misses = calibrate.listed_misses(pending)
    assert misses == {("NAND2_4", "Y"): "Y misses", ("NAND2_4", "VSS"): "VSS misses"}
    assert calibrate.verdict(rows, misses, {"NAND2_4"}) == []
    assert calibrate.table(rows, misses).count("listed miss") == 2

    # An unlisted miss, a listed net that agrees, a listed net that is not there
    assert calibrate.verdict(rows, {}, {"NAND2_4"}) == ["NAND2_4 VSS: 1.550 fF against 1.050 fF",
                                                        "NAND2_4 Y: 1.500 fF against 1.000 fF"]
    agreeing = [row for row in rows_of(tmp_path, 1.0, 1.0).values() if row.net != "VSS"]
    assert calibrate.verdict(agreeing, misses, {"NAND2_4"}) == [
        "sow:calibration:NAND2_4/VSS names no net of NAND2_4",
        "sow:calibration:NAND2_4/Y is listed but now agrees: remove the row"]


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(calibrate.CalibrationError, match="no such pending list"):
        calibrate.listed_misses(tmp_path / "pending")


@pytest.mark.parametrize("text, words", [
    (None, "no calibration cases"),
    ("kit = [", "calibration.toml"),
    ("kit = []", "kit must list"),
    ("other = 1", "kit must list"),
])
def test_garbled_cases_fail(tmp_path, text, words):
    path = tmp_path / "calibration.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(calibrate.CalibrationError, match=words):
        calibrate.cases(path)


def test_configuration_extracts_kit_cells_with_resistance():
    data = tomllib.loads(calibrate.configuration(["INV_8"], ["sg13g2_inv_8"]))
    assert data["library"]["cells"] == ["INV_8", "sg13g2_inv_8"]
    assert data["library"]["parasitics"] == "c"
    assert data["cell"] == [{"name": "sg13g2_inv_8", "parasitics": "rc",
                             "layout": "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds",
                             "schematic": "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"}]


def test_unknown_kit_cell_fails(tmp_path):
    with pytest.raises(calibrate.CalibrationError, match="has no cell nokit_inv_1"):
        calibrate.kit_layout("nokit_inv_1", tmp_path)


def test_cases_list_the_kit_counterparts(repository):
    kit = calibrate.cases(repository / "tests" / "cases" / "calibration.toml")
    assert {"sg13g2_inv_8", "sg13g2_nand2_2", "sg13g2_a21oi_2"} <= set(kit)
