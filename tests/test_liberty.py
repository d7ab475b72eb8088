# Liberty writer, reader and Verilog delays

import json
import math
import shutil
from pathlib import Path

import pytest

from amplegate import liberty, verilog
from amplegate.function import parse
from amplegate.kit import kit_root

CASES = Path(__file__).resolve().parent / "cases" / "characterise" / "liberty"
CORNER = "typ_1p20V_25C"
KIT_LIBERTY = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"

INVERTER_MODEL = """// INV_8: written by amplegate.verilog from the function string
`timescale 1ns/1ps
`celldefine
module INV_8 (Y, A);
  output Y;
  input A;

  assign Y = ~A;
endmodule
`endcelldefine
"""

# one table of two slews by three loads
TABLE = """library (small) {
  cell (INV_1) {
    area : 1.8;
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (scalar) {
          index_1 ("0.1, 0.2");
          index_2 ("0.001, 0.01, 0.1");
          values ("1, 2, 3", \\
                  "4, 5, 6");
        }
      }
    }
  }
}
"""


def results(cell, pin):
    return json.loads((CASES / CORNER / cell / f"{pin}.json").read_text())


def write(folder, out):
    return liberty.write(CORNER, folder, folder / "cells.toml", folder / "lef", out)


def flat(rows, factor=1.0):
    assert len(rows) == 7 and all(len(row) == 7 for row in rows), "not a 7 by 7 table"
    return [value * factor for row in rows for value in row]


def arc(data, cell, pin, when=None):
    found = [timing for timing in data["cells"][cell]["pins"]["Y"]["timing"]
             if timing["related_pin"] == pin and timing["when"] == when]
    assert len(found) == 1, f"{cell}: {len(found)} arcs from {pin} with when {when}"
    return found[0]


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    path = tmp_path_factory.mktemp("liberty") / "fixture.lib"
    print(f"writing {path}")
    write(CASES, path)
    return path, liberty.read(path)


@pytest.fixture
def copied(tmp_path):
    folder = tmp_path / "results"
    shutil.copytree(CASES, folder)
    return folder


# header and units
def test_header_and_units(written):
    path, data = written
    assert path.read_text().splitlines()[0].startswith("/* amplegate_typ_1p20V_25C: written by amplegate.liberty")
    assert data["name"] == "amplegate_typ_1p20V_25C"
    attributes = data["attributes"]
    assert (attributes["time_unit"], attributes["leakage_power_unit"]) == ("1ns", "1pW")
    assert attributes["capacitive_load_unit"] == ["1", "pf"]
    assert (attributes["nom_voltage"], attributes["nom_temperature"]) == ("1.2", "25")


def test_same_results_give_the_same_file(written, tmp_path):
    again = write(CASES, tmp_path / "again.lib")
    assert again.read_bytes() == written[0].read_bytes()


# cells
def test_area_from_the_lef_outline(written):
    cells = written[1]["cells"]
    assert cells["INV_8"]["area"] == pytest.approx(3.84 * 5.04)
    assert cells["NAND2_4"]["area"] == pytest.approx(2.88 * 5.04)
    assert cells["TAP"]["area"] == pytest.approx(0.96 * 5.04)
    assert cells["TAP"]["pins"] == {}
    assert cells["TAP"]["attributes"]["dont_use"] == "true"


def test_capacitance_in_pf(written):
    pins = written[1]["cells"]["NAND2_4"]["pins"]
    assert pins["B"]["capacitance"] == pytest.approx((12.6 + 12.2) / 2 / 1000)
    assert (pins["B"]["rise_capacitance"], pins["B"]["fall_capacitance"]) == pytest.approx((0.0126, 0.0122))
    assert pins["Y"]["max_capacitance"] == pytest.approx(0.24)
    assert pins["Y"]["function"] == "!(A & B)"


def test_leakage_in_pw(written):
    cell = written[1]["cells"]["INV_8"]
    assert cell["leakage_power"] == pytest.approx((352 + 661) / 2)
    assert [(state["when"], state["value"]) for state in cell["leakage"]] == [("!A&Y", 352), ("A&!Y", 661)]


def test_tables_read_back(written):
    data, source = written[1], results("NAND2_4", "A")
    timing = arc(data, "NAND2_4", "A")
    assert timing["timing_sense"] == "negative_unate"
    for name in liberty.DELAYS:
        assert flat(timing["tables"][name]["values"]) == pytest.approx(flat(source["tables"][name]), rel=1e-5), name
    assert timing["tables"]["cell_rise"]["index_1"] == pytest.approx(source["slews_ns"])
    assert timing["tables"]["cell_rise"]["index_2"] == pytest.approx([load / 1000 for load in source["loads_ff"]])

    # energy in pJ
    power = data["cells"]["NAND2_4"]["pins"]["Y"]["internal_power"][0]
    assert power["related_pin"] == "A"
    for name in liberty.ENERGIES:
        assert flat(power["tables"][name]["values"]) == pytest.approx(flat(source["tables"][name], 1e-3), rel=1e-5)


def test_conditioned_arc(written):
    source = results("NAND2_4", "A")["conditional"][0]
    timing = arc(written[1], "NAND2_4", "A", when="B")
    assert timing["sdf_cond"] == "B == 1'b1"
    assert flat(timing["tables"]["cell_fall"]["values"]) == pytest.approx(flat(source["tables"]["cell_fall"]), rel=1e-5)


# refused results
def shorten(data):
    data["tables"]["cell_fall"][2].pop()


def zero_delay(data):
    data["tables"]["cell_rise"][0][0] = 0.0


def negative_capacitance(data):
    data["capacitance_ff"]["fall"] = -0.1


def not_a_number(data):
    data["tables"]["rise_transition"][6][6] = math.nan


def other_loads(data):
    data["loads_ff"][-1] = 250.0


def other_supply(data):
    data["vdd"] = 1.08


def no_sense(data):
    del data["sense"]


@pytest.mark.parametrize("change, words", [
    (shorten, "cell_fall row 3 holds 6 values, not 7 by 7"),
    (zero_delay, "cell_rise row 1 column 1 is 0.0 ns, not a positive time"),
    (negative_capacitance, r"capacitance_ff has a negative value \(rise 12.6 fF, fall -0.1 fF\)"),
    (not_a_number, "rise_transition row 7 column 7 is nan, not a finite number"),
    (other_loads, "slews_ns or loads_ff differ from those of .*A.json"),
    (other_supply, "vdd 1.08 disagrees with 1.2 in .*A.json"),
    (no_sense, "no key sense"),
], ids=lambda item: getattr(item, "__name__", ""))
def test_bad_pin_results_are_refused(copied, change, words):
    path = copied / CORNER / "NAND2_4" / "B.json"
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))
    out = copied / "refused.lib"
    with pytest.raises(liberty.LibertyError, match=f"B.json: {words}") as caught:
        write(copied, out)
    print(caught.value)
    assert not out.exists() and not list(copied.glob("*.partial"))


@pytest.mark.parametrize("missing, words", [
    (f"{CORNER}/NAND2_4/B.json", "no such file"),
    (f"{CORNER}/NAND2_4/leakage.json", "no such file"),
    ("lef/TAP.lef", "no such LEF"),
])
def test_missing_file_is_named(copied, missing, words):
    (copied / missing).unlink()
    with pytest.raises(liberty.LibertyError, match=f"{missing}: {words}"):
        write(copied, copied / "refused.lib")


def test_lef_without_size_is_refused(copied):
    (copied / "lef" / "INV_8.lef").write_text("MACRO INV_8\nEND INV_8\n")
    with pytest.raises(liberty.LibertyError, match="INV_8.lef: no SIZE line"):
        write(copied, copied / "refused.lib")


def test_unreadable_lef_is_refused(copied):
    (copied / "lef" / "INV_8.lef").write_bytes(b"MACRO INV_8\n\xff\xfe SIZE\n")
    with pytest.raises(liberty.LibertyError, match="INV_8.lef: unreadable"):
        write(copied, copied / "refused.lib")


# reader
def test_small_table_is_read(tmp_path):
    path = tmp_path / "small.lib"
    path.write_text(TABLE)
    table = liberty.read(path)["cells"]["INV_1"]["pins"]["Y"]["timing"][0]["tables"]["cell_rise"]
    assert table == {"index_1": [0.1, 0.2], "index_2": [0.001, 0.01, 0.1], "values": [[1, 2, 3], [4, 5, 6]]}


@pytest.mark.parametrize("text, words", [
    ("", "line 1: empty"),
    ("/* nothing but a comment */\n", "line 1: empty"),
    (TABLE.rsplit("}", 1)[0], r"line 1: library \(small\) is not closed"),
    (TABLE + "}\n", "line 18: '}' closes no open group"),
    (TABLE.replace('"4, 5, 6"', '"4, 5"'),
     "line 11: cell_rise holds 2 rows of 3/2 values, but its indices ask for 2 by 3"),
    (TABLE.replace("    area : 1.8;\n", ""), "line 2: cell INV_1 has no area"),
    (TABLE.replace("direction : output;", "direction output;"), "line 5: unparsable statement at 'direction'"),
    (TABLE.replace("library (small)", "libraries (small)"), "line 1: no library group"),
])
def test_garbled_liberty_is_refused(tmp_path, text, words):
    path = tmp_path / "garbled.lib"
    path.write_text(text)
    with pytest.raises(liberty.LibertyError, match=f"garbled.lib, {words}"):
        liberty.read(path)


def test_kit_liberty_is_read():
    data = liberty.read(kit_root() / KIT_LIBERTY)
    print(f"{data['name']}: {len(data['cells'])} cells")
    inverter = data["cells"]["sg13g2_inv_8"]
    assert inverter["area"] == 18.144
    assert inverter["pins"]["A"]["capacitance"] == pytest.approx(0.0224507)

    # unconditioned and conditioned arcs of the AOI
    timing = data["cells"]["sg13g2_a21oi_2"]["pins"]["Y"]["timing"]
    assert [entry["related_pin"] for entry in timing if entry["when"] is None] == ["A1", "A2", "B1"]
    first = timing[0]["tables"]["cell_rise"]
    assert (first["values"][0][0], first["index_2"][-1]) == (0.0426879, 0.6)
    assert liberty.specify_delays(data, "sg13g2_a21oi_2")[("A1", "Y")] == (0.537448, 0.466909)


# Verilog delays
def test_specify_delays_are_the_middle_entries(written):
    delays = liberty.specify_delays(written[1], "NAND2_4")
    for pin in ("A", "B"):
        tables = results("NAND2_4", pin)["tables"]
        assert delays[(pin, "Y")] == pytest.approx((tables["cell_rise"][3][3], tables["cell_fall"][3][3]), rel=1e-5)
    assert delays[("A", "Y")][0] != pytest.approx(delays[("A", "Y")][1], rel=0.01)


def test_models_carry_the_specify_block(written, tmp_path):
    liberty.write_models(written[0], CASES / "cells.toml", tmp_path)
    model = (tmp_path / "NAND2_4.v").read_text()
    rise, fall = liberty.specify_delays(written[1], "NAND2_4")[("B", "Y")]
    print(model)
    assert model.splitlines()[0].endswith("delays from fixture.lib")
    assert f"    (B => Y) = ({rise:.3f}, {fall:.3f});" in model.splitlines()
    assert (tmp_path / "TAP.v").read_text() == verilog.empty_text("TAP")


def test_missing_cell_or_arc_is_refused(written):
    data = json.loads(json.dumps(written[1]))
    with pytest.raises(liberty.LibertyError, match="fixture.lib: no cell NOR2_4"):
        liberty.specify_delays(data, "NOR2_4")
    del data["cells"]["NAND2_4"]["pins"]["Y"]["timing"][0]
    with pytest.raises(liberty.LibertyError, match="no unconditioned arc from A to Y"):
        liberty.specify_delays(data, "NAND2_4")


def test_model_without_delays_is_unchanged():
    assert verilog.model_text("INV_8", parse("INV")) == INVERTER_MODEL


# tie and filler cells
def test_tie_cell_has_constant_outputs_and_one_leakage(tmp_path):
    cell = liberty.Cell("TIEHL", parse("TIE"), 9.6768, [], [((), (1, 0), 0.0596)])
    path = tmp_path / "tie.lib"
    path.write_text("library (tie) {\n" + "\n".join(liberty.cell_lines(cell)) + "\n}\n")
    data = liberty.read(path)["cells"]["TIEHL"]
    print(f"TIEHL read back: {data}")
    assert {name: (pin["direction"], pin["function"]) for name, pin in data["pins"].items()} == {
        "HI": ("output", "1"), "LO": ("output", "0")}
    assert float(data["attributes"]["cell_leakage_power"]) == pytest.approx(59.6)
    assert "leakage_power ()" not in path.read_text()
    assert not any(pin["timing"] for pin in data["pins"].values())


def test_filler_is_marked_as_the_kit_marks_its_own(tmp_path):
    path = tmp_path / "fill.lib"
    path.write_text("library (fill) {\n" + "\n".join(liberty.fill_lines("FILL", 2.4192)) + "\n}\n")
    data = liberty.read(path)["cells"]["FILL"]
    assert data["area"] == pytest.approx(2.4192)
    assert data["attributes"]["is_filler_cell"] in ("true", True)
    assert float(data["attributes"]["cell_leakage_power"]) == 0
    assert not data["pins"]


def test_tie_model_has_no_specify_block(written, tmp_path):
    text = verilog.model_text("TIEHL", parse("TIE"))
    assert "assign HI = 1'b1;" in text and "assign LO = 1'b0;" in text and "specify" not in text
