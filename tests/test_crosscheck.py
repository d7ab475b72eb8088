# INV_8 cross-check

import subprocess

import pytest

from amplegate import crosscheck, library, pex

FIGURES = {"cin_rise_ff": 23.7, "cin_fall_ff": 23.7, "cin_mean_ff": 23.7, "delay_fall_ps": 57.0,
           "delay_rise_ps": 64.3}

OUTPUT = "".join(f"result {name} {value}\n" for name, value in FIGURES.items()) + "ngspice-45 done\n"

NETLIST = """* INV_8
.subckt INV_8 Y A VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u
X1 Y A VDD VDD sg13_lv_pmos w=1.5u l=0.13u
.ends INV_8
"""

# signoff's extraction of the layouts in tmp_path, in capacitance-only mode
CALIBRATION = """kind = "cells"
kit = "ihp-sg13g2"
name = "crosscheck"

[[corner]]
name = "typ_1p20V_25C"
process = "tt"
vdd = 1.2
temp = 25

[library]
cells = ["INV_8"]
layout = "gds/{cell}.gds"
schematic = "views/cdl/{cell}.cdl"
tap = "TAP"
parasitics = "c"
"""


def scaled(factor):
    return {name: value * factor for name, value in FIGURES.items()}


@pytest.mark.parametrize("factor, passed", [(1.11, False), (0.89, False), (1.09, True), (0.91, True)])
def test_ten_percent_of_signoff(factor, passed):
    rows = crosscheck.compare(scaled(factor), FIGURES)
    print(crosscheck.table(rows))
    assert [row.passed for row in rows] == [passed] * len(FIGURES)
    assert all(row.ratio == pytest.approx(factor) for row in rows)


def test_one_missed_figure_fails_its_row_only():
    own = dict(FIGURES, delay_rise_ps=FIGURES["delay_rise_ps"] * 1.2)
    rows = crosscheck.compare(own, FIGURES)
    assert [row.passed for row in rows] == [True, True, True, True, False]
    assert "| Delay A to Y, Y rising (ps) | 77.16 | 64.30 | 1.200 | FAIL |" in crosscheck.table(rows)


def test_result_lines_are_read():
    assert crosscheck.parse(OUTPUT, "own") == FIGURES


@pytest.mark.parametrize("text, words", [
    (OUTPUT.replace("result delay_rise_ps 64.3\n", ""), r"no result for delay A to Y, Y rising \(delay_rise_ps\)"),
    (OUTPUT.replace("result delay_fall_ps 57.0\n", "meas tran tfall trig v(a) val=0.6 rise=1 failed!\n"
                    "result delay_fall_ps\n"), r"delay_fall_ps\) reads '', not a number; ngspice reported: meas"),
    (OUTPUT.replace("cin_rise_ff 23.7", "cin_rise_ff 0"), r"cin_rise_ff\) is 0.0 fF"),
    (OUTPUT.replace("cin_fall_ff 23.7", "cin_fall_ff nan"), r"cin_fall_ff\) is nan fF"),
    (OUTPUT.replace("cin_mean_ff 23.7", "cin_mean_ff 2x.7"), r"cin_mean_ff\) reads '2x.7'"),
    (OUTPUT + "result cin_rise_ff 23.7\n", r"cin_rise_ff\) printed more than once"),
    (OUTPUT + "Error: unknown subckt: xdut.x0\n", "ngspice reported: Error: unknown subckt"),
    ("Error: incomplete or empty netlist\n", r"no result for input capacitance, A rising \(cin_rise_ff\); "
                                            "ngspice reported: Error: incomplete"),
    ("", r"no result for input capacitance, A rising"),
])
def test_garbled_results_raise(text, words):
    with pytest.raises(crosscheck.CrosscheckError, match=f"^own: .*{words}"):
        crosscheck.parse(text, "own")


def test_ports_are_read_by_name(tmp_path):
    netlist = tmp_path / "INV_8.spice"
    netlist.write_text(NETLIST.replace("INV_8 Y A VDD VSS", "INV_8 VSS VDD\n+ A Y"))
    assert crosscheck.ports_of(netlist, "own") == ["VSS", "VDD", "A", "Y"]


def test_missing_netlist_raises(tmp_path):
    with pytest.raises(crosscheck.CrosscheckError, match="signoff netlist .*missing.spice: no such file"):
        crosscheck.simulate("signoff", tmp_path / "missing.spice", tmp_path / "run")


@pytest.mark.parametrize("text, words", [
    (NETLIST.replace("INV_8 Y", "INV_4 Y"), "no .subckt INV_8"),
    ("garbled\n", "no .subckt INV_8"),
    (NETLIST + NETLIST, "2 definitions of .subckt INV_8"),
    (NETLIST.replace(".ends INV_8", ""), ".subckt INV_8 has no .ends"),
    (NETLIST.replace("Y A VDD VSS", "Y A VDD GND"), "ports Y A VDD GND are not exactly A, VDD, VSS, Y"),
])
def test_garbled_netlist_raises(tmp_path, text, words):
    netlist = tmp_path / "INV_8.spice"
    netlist.write_text(text)
    with pytest.raises(crosscheck.CrosscheckError, match=f"own netlist .*INV_8.spice: {words}"):
        crosscheck.simulate("own", netlist, tmp_path / "run")


def test_spiceinit_sets_one_thread_first(tmp_path):
    netlist = tmp_path / "INV_8.spice"
    netlist.write_text(NETLIST)
    deck = crosscheck.write_deck("own", netlist, tmp_path / "run")
    assert (tmp_path / "run" / ".spiceinit").read_text().splitlines()[0] == "set num_threads=1"
    text = deck.read_text()
    assert text.startswith("* INV_8 input capacitance and delay on the own netlist\n")
    assert "\nxdut Y A VDD VSS INV_8\n" in text and "\ncload Y 0 89.8f\n" in text
    assert "\n.temp 25\n" in text and "cornerMOSlv.lib mos_tt\n" in text


def test_missing_kit_raises(tmp_path, monkeypatch):
    netlist = tmp_path / "INV_8.spice"
    netlist.write_text(NETLIST)
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    with pytest.raises(crosscheck.CrosscheckError, match="holds no ihp-sg13g2 kit"):
        crosscheck.simulate("own", netlist, tmp_path / "run")


def test_inverter_on_both_netlists(tmp_path, repository):
    entries = {entry.name: entry for entry in library.load(repository / "library" / "cells.toml")}
    for name in ("INV_8", "TAP"):
        library.build(entries[name], tmp_path / "gds", tmp_path / "views")

    # Extract both netlists
    own, *_ = pex.extract("INV_8", tmp_path / "gds" / "INV_8.gds", tmp_path / "pex")
    (tmp_path / "calibration.toml").write_text(CALIBRATION)
    run = subprocess.run(["signoff", "extract", "calibration.toml", "INV_8", "--to", "signoff", "--out", "log",
                          "-j", "1"], cwd=tmp_path, capture_output=True, text=True, timeout=600)
    print(run.stdout + run.stderr)
    assert run.returncode == 0
    signoff = tmp_path / "signoff" / "INV_8.spice"

    # Simulate and compare
    status = crosscheck.main(["--own", str(own), "--signoff", str(signoff), "--out", str(tmp_path / "crosscheck"),
                              "--table", str(tmp_path / "crosscheck.md")])
    assert (tmp_path / "crosscheck.md").is_file(), "the cross-check stopped before its table"
    table = (tmp_path / "crosscheck.md").read_text()
    assert table.count("| pass |") + table.count("| FAIL |") == 5
    assert status == (1 if "| FAIL |" in table else 0)

    # The oxide, overlap and fringe capacitance of the twelve fingers gives 22 to 33 fF, so a factor of 1.5
    # around 27.5 fF still catches a measurement off by a factor of 2.
    for label in ("own", "signoff"):
        figures = crosscheck.parse((tmp_path / "crosscheck" / label / "run.log").read_text(), label)
        assert 27.5 / 1.5 < figures["cin_mean_ff"] < 27.5 * 1.5
