# Own RC extraction and level check

import shutil

import pytest

from amplegate import library, pex
from amplegate.function import parse

GOOD = """* NGSPICE file created from INV_8.ext
.subckt INV_8 VSS VDD Y A
X0 Y.t0 A.t0 VSS.t0 sub sg13_lv_nmos w=1u l=0.13u
X1 Y.t1 A.t0 VDD.t0 w_n48_504.t0 sg13_lv_pmos w=1.5u l=0.13u
R0 Y Y.t0 9.8
C0 w_n48_504.t0 sub 0.6f
.ends
"""

tools = pytest.mark.skipif(not all(shutil.which(tool) for tool in ("magic", "ngspice")),
                           reason="magic or ngspice missing")


def test_tie_puts_well_and_substrate_on_rails():
    text, ports, devices = pex.tie_wells(GOOD, "INV_8")
    assert ports == ["VSS", "VDD", "Y", "A"]
    assert devices == 2
    assert "X0 Y.t0 A.t0 VSS.t0 VSS sg13_lv_nmos" in text
    assert "X1 Y.t1 A.t0 VDD.t0 VDD sg13_lv_pmos" in text
    assert "C0 VDD VSS 0.6f" in text
    assert "w_n48" not in text and " sub " not in text


@pytest.mark.parametrize("text, words", [
    ("", "no single .subckt"),
    ("garbled\n", "no single .subckt"),
    (GOOD.replace(".ends", ""), "no single .subckt"),
    (GOOD.replace("INV_8 VSS VDD", "INV_8 VSS VCC"), "lacks the VDD or VSS port"),
    (GOOD.replace("sg13_lv_", "other_"), "no transistor"),
])
def test_tie_refuses_a_garbled_netlist(text, words):
    with pytest.raises(pex.ExtractionError, match=words):
        pex.tie_wells(text, "INV_8")


@pytest.mark.parametrize("level, measured, misses", [
    (1, 1.081, 0), (1, 1.079, 1),
    (0, 0.119, 0), (0, 0.121, 1),
    (1, 0.0, 1), (0, 1.2, 1),
])
def test_judge_limits_at_ten_percent(level, measured, misses):
    assert len(pex.judge({"Y": level}, {"Y": measured}, 1.2)) == misses


def test_judge_reports_an_unmeasured_output():
    assert pex.judge({"Y": 1}, {}, 1.2) == ["Y was not measured"]


def test_read_levels_needs_every_vector():
    text = "level 0 Y 1.2\nlevel 1 Y 3.1e-05\n"
    assert pex.read_levels(text, 2, ("Y",)) == {0: {"Y": 1.2}, 1: {"Y": 3.1e-05}}
    with pytest.raises(pex.ExtractionError, match="vector 1"):
        pex.read_levels("level 0 Y 1.2\nlevel 1 Y garbled\n", 2, ("Y",))
    with pytest.raises(pex.ExtractionError, match="vector 0"):
        pex.read_levels("", 2, ("Y",))


def test_expected_outputs_follow_the_networks():
    aoi21 = parse("AOI21")
    table = {(0, 0, 0): 1, (1, 1, 0): 0, (0, 0, 1): 0, (1, 0, 0): 1, (0, 1, 0): 1}
    for bits, level in table.items():
        assert pex.expected_outputs(aoi21, dict(zip(aoi21.inputs, bits))) == {"Y": level}
    buffer = parse("BUF")
    assert pex.expected_outputs(buffer, {"A": 1}) == {"X": 1}


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(pex.ExtractionError, match="no layout"):
        pex.extract("INV_8", tmp_path / "missing.gds", tmp_path)
    with pytest.raises(pex.ExtractionError, match="no limits file"):
        pex.corners(tmp_path / "missing.toml")
    (tmp_path / "empty.toml").write_text('kind = "cells"\n')
    with pytest.raises(pex.ExtractionError, match="no \\[\\[corner\\]\\]"):
        pex.corners(tmp_path / "empty.toml")


def test_spiceinit_sets_one_thread_first(tmp_path):
    pex.spiceinit(tmp_path)
    assert (tmp_path / ".spiceinit").read_text().splitlines()[0] == "set num_threads=1"


@tools
def test_inverter_levels_after_extraction(tmp_path, repository):
    entry = next(entry for entry in library.load(repository / "library" / "cells.toml") if entry.name == "INV_8")
    library.build(entry, tmp_path / "gds", tmp_path / "views")
    netlist, ports, devices, resistors = pex.extract("INV_8", tmp_path / "gds" / "INV_8.gds", tmp_path / "pex")
    print(f"INV_8: {devices} fingers, {resistors} resistors")
    assert devices == 12 and resistors > 0
    rows = pex.check_levels("INV_8", "INV", netlist, ports, tmp_path / "levels",
                            repository / "signoff" / "amplegate.limits.toml")
    assert len(rows) == 4
    assert all(not misses for *_, misses in rows)


@tools
def test_swapped_supplies_are_caught(tmp_path, repository):
    entry = next(entry for entry in library.load(repository / "library" / "cells.toml") if entry.name == "INV_8")
    library.build(entry, tmp_path / "gds", tmp_path / "views")
    netlist, ports, *_ = pex.extract("INV_8", tmp_path / "gds" / "INV_8.gds", tmp_path / "pex")
    swapped = ["VDD" if port == "VSS" else "VSS" if port == "VDD" else port for port in ports]
    rows = pex.check_levels("INV_8", "INV", netlist, swapped, tmp_path / "levels",
                            repository / "signoff" / "amplegate.limits.toml")
    assert any(misses for *_, misses in rows)
