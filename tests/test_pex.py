# Own RC extraction

import pytest

from amplegate import library, pex

RAW = """* NGSPICE file created from INV_8.ext - technology: ihp-sg13g2

.subckt INV_8 VSS VDD Y A
X0 Y.t0 A.t0 VSS.t0 sub sg13_lv_nmos w=1u l=0.13u
X1 Y.t1 A.t0 VDD.t0 w_n48_504.t0 sg13_lv_pmos w=1.5u l=0.13u
R0 Y Y.t0 9.8
R1 Y Y.t1 4.7
C0 w_n48_504.t0 sub 0.6f
C1 VSS sub 0.38f
C2 Y sub 0.19f
.ends
"""

TIED = """.subckt INV_8 VSS VDD Y A
X0 Y.t0 A.t0 VSS.t0 VSS sg13_lv_nmos w=1u l=0.13u
X1 Y.t1 A.t0 VDD.t0 VDD sg13_lv_pmos w=1.5u l=0.13u
R0 Y Y.t0 9.8
.ends
"""


def test_tie_puts_well_and_substrate_on_rails():
    text, ports, devices, resistors = pex.tie_wells(RAW, "INV_8")
    print(text)
    assert ports == ["VSS", "VDD", "Y", "A"]
    assert (devices, resistors) == (2, 2)
    assert "X0 Y.t0 A.t0 VSS.t0 VSS sg13_lv_nmos" in text
    assert "X1 Y.t1 A.t0 VDD.t0 VDD sg13_lv_pmos" in text
    assert "C0 VDD VSS 0.6f" in text and "C2 Y VSS 0.19f" in text
    assert "C1" not in text
    assert "w_n48" not in text and " sub " not in text


def test_tie_joins_continuation_lines():
    text, *_ = pex.tie_wells(RAW.replace(" w=1.5u l=0.13u", "\n+ w=1.5u l=0.13u"), "INV_8")
    assert "X1 Y.t1 A.t0 VDD.t0 VDD sg13_lv_pmos w=1.5u l=0.13u" in text


def test_floating_well_is_refused():
    with pytest.raises(pex.ExtractionError, match="NWell of X1 floats on net w_n48_504.t0"):
        pex.check_bodies(RAW.replace("sub sg13_lv_nmos", "VSS sg13_lv_nmos"), "INV_8")
    with pytest.raises(pex.ExtractionError, match="NWell of X1 floats on net a_n48_504#"):
        pex.tie_wells(RAW.replace("w_n48_504.t0", "a_n48_504#"), "INV_8")


def test_well_on_vss_is_refused():
    with pytest.raises(pex.ExtractionError, match="NWell of X1 is tied to VSS"):
        pex.check_bodies(TIED.replace("VDD sg13_lv_pmos", "VSS sg13_lv_pmos"), "INV_8")
    with pytest.raises(pex.ExtractionError, match="NWell of X1 is tied to VSS"):
        pex.tie_wells(RAW.replace("VDD.t0 w_n48_504.t0", "VDD.t0 sub"), "INV_8")


def test_substrate_off_vss_is_refused():
    with pytest.raises(pex.ExtractionError, match="substrate of X0 is on net VDD"):
        pex.check_bodies(TIED.replace("VSS sg13_lv_nmos", "VDD sg13_lv_nmos"), "INV_8")


def test_tied_netlist_passes():
    pex.check_bodies(TIED, "INV_8")


@pytest.mark.parametrize("change, words", [
    (("Y.t0 A.t0 VSS.t0 sub", "Y.t0 A.t0 w_n48_504.t0 sub"), "NWell net w_n48_504.t0 is a terminal of X0"),
    (("R1 Y Y.t1 4.7", "R1 w_n48_504.t0 Y 4.7"), "R1 joins the NWell to net Y"),
    (("R1 Y Y.t1 4.7", "R1 Y w_n48_504.t0 4.7"), "R1 joins the NWell to net Y"),
])
def test_well_joined_to_a_signal_is_refused(change, words):
    with pytest.raises(pex.ExtractionError, match=words):
        pex.tie_wells(RAW.replace(*change), "INV_8")


@pytest.mark.parametrize("text, words", [
    ("", "no single .subckt"),
    ("garbled\n", "no single .subckt"),
    (RAW.replace(".ends", ""), "no single .subckt"),
    (RAW.replace("INV_8 VSS VDD", "INV_8 VSS VCC"), "lacks the VDD or VSS port"),
    (RAW.replace("sg13_lv_", "other_"), "unparsed line"),
    (RAW.replace("C2 Y sub 0.19f", "D0 Y sub diode"), "unparsed line"),
    (RAW.replace("R1 Y Y.t1 4.7", "R1 Y"), "unparsed line"),
    ("\n".join(line for line in RAW.splitlines() if not line.startswith("X")), "no transistor"),
])
def test_garbled_netlist_is_refused(text, words):
    with pytest.raises(pex.ExtractionError, match=words):
        pex.tie_wells(text, "INV_8")


def test_missing_layout_fails(tmp_path):
    with pytest.raises(pex.ExtractionError, match="no layout"):
        pex.extract("INV_8", tmp_path / "missing.gds", tmp_path)


def test_missing_kit_stops_extraction(tmp_path, monkeypatch):
    (tmp_path / "INV_8.gds").write_bytes(b"")
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    with pytest.raises(pex.ExtractionError, match="holds no ihp-sg13g2 kit"):
        pex.extract("INV_8", tmp_path / "INV_8.gds", tmp_path)


def test_inverter_extraction(tmp_path, repository):
    entry = next(entry for entry in library.load(repository / "library" / "cells.toml") if entry.name == "INV_8")
    library.build(entry, tmp_path / "gds", tmp_path / "views")
    netlist, ports, devices, resistors = pex.extract("INV_8", tmp_path / "gds" / "INV_8.gds", tmp_path / "pex")
    print(f"INV_8: {devices} fingers, {resistors} resistors")
    assert devices == 12 and resistors > 0
    assert set(ports) == {"A", "Y", "VDD", "VSS"}
    pex.check_bodies(netlist.read_text(), "INV_8")
