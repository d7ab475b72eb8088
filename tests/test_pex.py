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
X0 Y.t0 A.t0 VSS.t0 VSS sg13_lv_nmos w=1u l=0.13u pre_layout=0
X1 Y.t1 A.t0 VDD.t0 VDD sg13_lv_pmos w=1.5u l=0.13u pre_layout=0
R0 Y Y.t0 9.8
.ends
"""

# Lumped extraction of RAW's layout, and its network with extresist's node capacitors
LUMPED = """.subckt INV_8 VSS VDD Y A
X0 Y A VSS sub sg13_lv_nmos w=1u l=0.13u
X1 Y A VDD w_n48_504# sg13_lv_pmos w=1.5u l=0.13u
C0 Y VSS 0.6f
C1 Y w_n48_504# 0.1f
C2 A Y 0.4f
C3 Y sub 0.3f
C4 VSS sub 0.38f
.ends
"""

NETWORK = """.subckt INV_8 VSS VDD Y A
X0 Y.t0 A.t0 VSS.t0 sub sg13_lv_nmos w=1u l=0.13u
X1 Y.t1 A.t0 VDD.t0 w_n48_504.t0 sg13_lv_pmos w=1.5u l=0.13u
R0 Y Y.t0 9.8
R1 Y Y.t1 4.7
R2 A A.t0 15
C0 Y VSS 0.6f
C1 A Y 0.4f
C2 Y sub 0.3f
C3 Y.t0 sub 0.3f
C4 Y.t1 sub 0.9f
C5 A.t0 sub 0.4f
C6 w_n48_504.t0 sub 0.1f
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
    pex.check_pre_layout(netlist.read_text(), "INV_8")

    # No node capacitor of extresist survives beside the lumped ones
    lumped = capacitors((tmp_path / "pex" / "INV_8.lumped.spice").read_text())
    kept = capacitors(netlist.read_text())
    print(f"INV_8: {sum(kept.values()):.3f} fF kept of {sum(lumped.values()):.3f} fF lumped")
    assert sum(kept.values()) < sum(lumped.values())
    assert sum(kept.values()) > 0.5 * sum(lumped.values())


def capacitors(text):
    """{node pair: fF} of a netlist's capacitors."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("C"):
            pair = tuple(sorted(words[1:3]))
            found[pair] = found.get(pair, 0) + pex.value(words[3], "INV_8") * 1e15
    return found


def on(found, node):
    return sum(farads for pair, farads in found.items() if node in pair)


def test_lumped_capacitors_are_counted_once():
    text, total = pex.spread_capacitance(LUMPED, NETWORK, "INV_8")
    found = capacitors(text)
    print(text)
    assert total * 1e15 == pytest.approx(1.78)
    assert sum(found.values()) == pytest.approx(1.78)

    # Y is shared out 1 to 3 over Y.t0 and Y.t1, A lies wholly on A.t0
    assert on(found, "Y.t0") == pytest.approx(0.35) and on(found, "Y.t1") == pytest.approx(1.05)
    assert on(found, "A.t0") == pytest.approx(0.4)
    assert on(found, "sub") == pytest.approx(0.68) and on(found, "w_n48_504.t0") == pytest.approx(0.1)
    assert on(found, "Y") == 0 and on(found, "A") == 0


def test_spread_netlist_ties_and_keeps_network():
    text, _ = pex.spread_capacitance(LUMPED, NETWORK, "INV_8")
    tied, _, devices, resistors = pex.tie_wells(text, "INV_8")
    assert (devices, resistors) == (2, 3)
    found = capacitors(tied)

    # VSS to the substrate vanishes once the substrate is VSS
    assert sum(found.values()) == pytest.approx(1.4)
    assert on(found, "VDD") == pytest.approx(0.1) and on(found, "VSS") == pytest.approx(0.9)
    assert not any(node == "sub" or node.startswith("w_") for pair in found for node in pair)


def test_node_shares_keep_every_node_share():
    pairs = pex.pair_shares({"a": 0.5, "b": 0.5}, {"x": 0.2, "y": 0.3, "z": 0.5})
    assert len(pairs) <= 4
    for node, share in {"a": 0.5, "b": 0.5, "x": 0.2, "y": 0.3, "z": 0.5}.items():
        assert sum(part for first, second, part in pairs if node in (first, second)) == pytest.approx(share)


@pytest.mark.parametrize("change, words", [
    (("C3 Y.t0 sub 0.3f", "C3 Y.t0 A.t0 0.3f"), "joins two nodes and neither is the substrate"),
    (("C3 Y.t0 sub 0.3f", "C3 Y.t0 sub 0.3q"), "unreadable value"),
])
def test_garbled_network_capacitor_is_refused(change, words):
    with pytest.raises(pex.ExtractionError, match=words):
        pex.spread_capacitance(LUMPED, NETWORK.replace(*change), "INV_8")


def test_lumped_net_missing_from_network_is_refused():
    with pytest.raises(pex.ExtractionError, match="net B of the lumped extraction is not in the resistor network"):
        pex.spread_capacitance(LUMPED.replace("C2 A Y", "C2 B Y"), NETWORK, "INV_8")


def test_kit_substrate_is_its_own_node():
    network = NETWORK.replace(" sub", " VSS")
    lumped = LUMPED.replace(" sub", " VSS").replace("C4 VSS VSS 0.38f\n", "")
    text, total = pex.spread_capacitance(lumped, network, "INV_8", substrate="VSS")
    assert on(capacitors(text), "VSS") == pytest.approx(0.9)


def test_tie_sets_pre_layout_zero():
    text, *_ = pex.tie_wells(RAW.replace("w=1u l=0.13u", "w=1u l=0.13u pre_layout=1"), "INV_8")
    lines = [line for line in text.splitlines() if line.startswith("X")]
    assert all(line.endswith(" pre_layout=0") and line.count("pre_layout") == 1 for line in lines)


@pytest.mark.parametrize("change, words", [
    ((" w=1.5u l=0.13u pre_layout=0", " w=1.5u l=0.13u"), "X1 does not set pre_layout=0$"),
    (("w=1u l=0.13u pre_layout=0", "w=1u l=0.13u pre_layout=1"), r"X0 does not set pre_layout=0 \(it sets pre_layout=1\)"),
])
def test_netlist_without_pre_layout_zero_is_refused(change, words):
    pex.check_pre_layout(TIED, "INV_8")
    with pytest.raises(pex.ExtractionError, match=words):
        pex.check_pre_layout(TIED.replace(*change), "INV_8")


def test_capacitor_within_one_net_is_dropped():
    network = NETWORK.replace(".ends", "C7 VSS.t0 sub 0.2f\n.ends")
    text, _ = pex.spread_capacitance(LUMPED, network, "INV_8")
    assert on(capacitors(text), "VSS.t0") == pytest.approx(0.98)
    tied, *_ = pex.tie_wells(text, "INV_8")
    assert on(capacitors(tied), "VSS.t0") == pytest.approx(0.6)
    assert sum(capacitors(tied).values()) == pytest.approx(1.4)
