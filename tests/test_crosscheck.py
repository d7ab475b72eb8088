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
    assert text.startswith("* INV_8 input capacitance, delay and supply charge on the own netlist\n")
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


# Liberty and Verilog figures

SLEWS = "0.02, 0.04, 0.08, 0.17, 0.35, 0.73, 1.5"
LOADS = "0.001, 0.0028, 0.00783, 0.0219, 0.0613, 0.172, 0.48"

SIMULATED = {"delay_rise_ps": 65.0, "delay_fall_ps": 55.0, "energy_rise_fj": 28.2, "energy_fall_fj": -5.3,
             "cin_rise_ff": 23.7, "cin_fall_ff": 23.6}

VERILOG = """// INV_8 model
`timescale 1ns/1ps
`celldefine
module INV_8 (Y, A);
  output Y;
  input A;

  assign Y = ~A;

  specify
    (A => Y) = (0.065, 0.055);
  endspecify
endmodule
`endcelldefine
"""


def lookup(name, middle):
    rows = ", ".join('"' + ", ".join(str(middle if (row, column) == (3, 3) else 9.9) for column in range(7)) + '"'
                     for row in range(7))
    return f'{name} (table_7x7) {{ index_1 ("{SLEWS}"); index_2 ("{LOADS}"); values ({rows}); }}\n'


# The conditioned arc comes first and holds other values, so reading it instead would fail.
LIBERTY = f"""library (amplegate_typ_1p20V_25C) {{
  time_unit : "1ns";
  cell (INV_8) {{
    area : 8.5;
    pin (A) {{
      direction : input;
      rise_capacitance : 0.0237;
      fall_capacitance : 0.0236;
    }}
    pin (Y) {{
      direction : output;
      timing () {{
        related_pin : "A";
        when : "!A";
        {lookup("cell_rise", 1.0)}{lookup("cell_fall", 1.0)}      }}
      timing () {{
        related_pin : "A";
        {lookup("cell_rise", 0.065)}{lookup("cell_fall", 0.055)}      }}
      internal_power () {{
        related_pin : "A";
        {lookup("rise_power", 0.0282)}{lookup("fall_power", -0.0053)}      }}
    }}
  }}
}}
"""


def read_views(folder, liberty=LIBERTY, verilog=VERILOG):
    (folder / "views.lib").write_text(liberty)
    (folder / "INV_8.v").write_text(verilog)
    return crosscheck.liberty_figures(folder / "views.lib") | crosscheck.verilog_delays(folder / "INV_8.v")


@pytest.fixture
def views(tmp_path):
    return read_views(tmp_path)


def test_figures_pass_at_equal_values(views):
    assert views["load_ff"] == 21.9
    checks = crosscheck.compare_figures(views, SIMULATED)
    print(crosscheck.figures_table(checks))
    assert [check.passed for check in checks] == [True] * len(crosscheck.CHECKS)
    assert all(check.view == pytest.approx(check.simulated) for check in checks)


@pytest.mark.parametrize("key", [check[0] for check in crosscheck.CHECKS])
def test_factor_two_fails_its_row(views, key):
    checks = crosscheck.compare_figures(dict(views, **{key: views[key] * 2}), SIMULATED)
    keys = [check[0] for check in crosscheck.CHECKS]
    assert [check.passed for check in checks] == [name != key for name in keys]


@pytest.mark.parametrize("rise, fall", [("verilog_rise", "verilog_fall"), ("cell_rise", "cell_fall"),
                                        ("rise_power", "fall_power")])
def test_swapped_edges_fail(views, rise, fall):
    checks = crosscheck.compare_figures(dict(views, **{rise: views[fall], fall: views[rise]}), SIMULATED)
    failed = {key for (key, *_), check in zip(crosscheck.CHECKS, checks) if not check.passed}
    assert failed == {rise, fall}


def test_energies_subtract_leakage_and_load(tmp_path):
    raw = {"supply_fall_fc": -1.26, "supply_rise_fc": 31.2, "current_high_na": 0.05, "current_low_na": 0.05,
           "current_end_na": 0.05, "level_start_v": 1.2, "level_fall_v": 0.0, "level_rise_v": 1.2}
    stimulus = crosscheck.Stimulus(ramp_ps=283.333, load_ff=21.9)
    energies = crosscheck.edge_energies(raw, stimulus, "own")
    assert energies["energy_rise_fj"] == pytest.approx(1.2 * (31.2 - 1e-4) - 21.9 * 1.44)
    assert energies["energy_fall_fj"] == pytest.approx(1.2 * (-1.26 - 1e-4))
    with pytest.raises(crosscheck.CrosscheckError, match=r"Y is at 0.900 V, not 1.2 V.*level_rise_v"):
        crosscheck.edge_energies(dict(raw, level_rise_v=0.9), stimulus, "own")


@pytest.mark.parametrize("liberty, verilog, words", [
    (LIBERTY.replace("cell (INV_8)", "cell (INV_4)"), VERILOG, "no cell INV_8"),
    (LIBERTY.replace('"A";\n        cell_rise', '"B";\n        cell_rise'), VERILOG,
     "0 unconditioned timing groups related to A"),
    (LIBERTY.replace("0.0237", "0.02x7"), VERILOG, "0.02x7"),
    (LIBERTY.replace(SLEWS, SLEWS.replace("0.17", "0.16")), VERILOG, "index_1 entry 3 at 0.16 ns, not 0.17 ns"),
    ("", VERILOG, "empty"),
    (LIBERTY, VERILOG.replace("    (A => Y) = (0.065, 0.055);\n", ""), r"0 specify lines \(A => Y\)"),
    (LIBERTY, VERILOG.replace("0.065, 0.055", "0.065"), "holds 1 delays, not rise and fall"),
    (LIBERTY, VERILOG.replace("0.055", "O.055"), "'O.055' is not a list of numbers"),
    (LIBERTY, VERILOG.replace("module INV_8", "module INV_4"), "no module INV_8"),
    (LIBERTY, "", "Verilog .*INV_8.v: empty file"),
])
def test_garbled_views_raise(tmp_path, liberty, verilog, words):
    print(f"expecting {words!r}")
    with pytest.raises(crosscheck.CrosscheckError, match=words):
        read_views(tmp_path, liberty, verilog)


def test_figures_command(tmp_path, monkeypatch):
    monkeypatch.setattr(crosscheck, "simulate_figures", lambda netlist, folder, load_ff: SIMULATED)
    summary = [crosscheck.Check("Summary delay", "ps", 80.0, 82.0, "5%", True)]
    monkeypatch.setattr(crosscheck, "summary_checks", lambda liberty, netlist, folder: summary)
    (tmp_path / "views.lib").write_text(LIBERTY)
    arguments = ["figures", "--netlist", "INV_8.spice", "--liberty", str(tmp_path / "views.lib"),
                 "--verilog", str(tmp_path / "INV_8.v"), "--out", str(tmp_path / "run"),
                 "--table", str(tmp_path / "figures.md")]

    # Run it with good views, with swapped Verilog delays and without the Verilog file
    (tmp_path / "INV_8.v").write_text(VERILOG)
    assert crosscheck.main(arguments) == 0
    assert (tmp_path / "figures.md").read_text().count("| pass |") == len(crosscheck.CHECKS) + 1
    (tmp_path / "INV_8.v").write_text(VERILOG.replace("0.065, 0.055", "0.055, 0.065"))
    assert crosscheck.main(arguments) == 1
    assert (tmp_path / "figures.md").read_text().count("| FAIL |") == 2
    (tmp_path / "INV_8.v").unlink()
    assert crosscheck.main(arguments) == 1
    assert not (tmp_path / "figures.md").exists()


def test_figures_bench_on_small_inverter(tmp_path):
    netlist = tmp_path / "INV_8.spice"
    netlist.write_text(NETLIST)
    simulated = crosscheck.simulate_figures(netlist, tmp_path / "run", 21.9)
    print(simulated)

    # The load's C*V^2 of 31.5 fJ dominates the supply energy of the rising edge, and the little that remains
    # falls outside 0 to 15 fJ if that term is dropped, halved or doubled.
    assert 0 < simulated["energy_rise_fj"] < 15
    assert abs(simulated["energy_fall_fj"]) < simulated["energy_rise_fj"]
    assert simulated["delay_rise_ps"] > 0 and simulated["delay_fall_ps"] > 0


def test_summary_check_needs_the_cell(tmp_path):
    lib = tmp_path / "empty.lib"
    lib.write_text("library (x) {\n  cell (NAND2_4) {\n    area : 1.0;\n  }\n}\n")
    with pytest.raises(crosscheck.CrosscheckError, match="no interpolated INV_8 delay"):
        crosscheck.summary_checks(lib, tmp_path / "INV_8.spice", tmp_path / "run")
