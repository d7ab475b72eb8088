# Kit comparison

import pytest

from amplegate import summary
from amplegate.summary import SummaryError

TABLE = {"index_1": [0.0, 0.2], "index_2": [0.0, 0.1], "values": [[10.0, 30.0], [20.0, 60.0]]}


def test_interpolation_by_hand():
    # a quarter of the way along the slews and half along the loads
    low = 10.0 + (30.0 - 10.0) * 0.5
    high = 20.0 + (60.0 - 20.0) * 0.5
    assert summary.interpolate(TABLE, 0.05, 0.05, "test") == pytest.approx(low + (high - low) * 0.25)
    assert summary.interpolate(TABLE, 0.2, 0.1, "test") == 60.0


@pytest.mark.parametrize("slew, load", [(0.2001, 0.05), (0.1, 0.1001), (-0.001, 0.05)])
def test_point_outside_the_table_is_refused(slew, load):
    with pytest.raises(SummaryError, match="outside the table"):
        summary.interpolate(TABLE, slew, load, "test")


def test_one_point_table_is_refused():
    single = {"index_1": [0.1], "index_2": [0.0, 0.1], "values": [[10.0, 30.0]]}
    with pytest.raises(SummaryError, match="test: a table of 1 by 2 points has nothing to interpolate between"):
        summary.interpolate(single, 0.1, 0.05, "test")


def test_cell_with_no_input_is_named():
    tie = {"pins": {"HI": {"direction": "output", "capacitance": None}}}
    with pytest.raises(SummaryError, match="test: TIEHL has no input pin"):
        summary.input_capacitance("TIEHL", tie, "test")


def cell(first, second):
    # one output with two arcs whose delays are the given constants
    def arc(pin, delay):
        table = {"index_1": [0.0, 1.0], "index_2": [0.0, 1.0], "values": [[delay] * 2] * 2}
        return {"related_pin": pin, "when": None, "tables": {"cell_rise": table, "cell_fall": table}}
    energy = {"index_1": [0.0, 1.0], "index_2": [0.0, 1.0], "values": [[0.004] * 2] * 2}
    output = {"direction": "output", "timing": [arc("A", first), arc("B", second)],
              "internal_power": [{"related_pin": "A", "when": None,
                                  "tables": {"rise_power": energy, "fall_power": energy}}]}
    return {"area": 1.0, "attributes": {"cell_leakage_power": 100.0},
            "pins": {"Y": output, "A": {"direction": "input", "capacitance": 0.002},
                     "B": {"direction": "input", "capacitance": 0.003}}}


@pytest.mark.parametrize("first, second, worst", [(0.05, 0.08, "B"), (0.08, 0.05, "A")])
def test_worst_arc_in_either_order(first, second, worst):
    found = summary.figures("X", cell(first, second), 0.01, "test")
    assert found.delay_ps == pytest.approx(80.0)
    assert found.worst.startswith(worst)
    assert found.capacitance_ff == pytest.approx(3.0)
    assert found.energy_fj == pytest.approx(4.0)


def test_cell_without_leakage_is_refused():
    data = cell(0.05, 0.08)
    data["attributes"] = {}
    with pytest.raises(SummaryError, match="cell_leakage_power"):
        summary.figures("X", data, 0.01, "test")


def test_kit_counterpart_load(tmp_path):
    kit = summary.kit_liberty()
    from amplegate import liberty
    data = liberty.read(kit)["cells"]["sg13g2_inv_8"]
    assert summary.input_capacitance("sg13g2_inv_8", data, kit) == pytest.approx(0.0224507)


def test_garbled_liberty_fails(tmp_path, repository):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text("library (x) {\n  cell (INV_8) {\n")
    assert summary.main(["--cells", str(repository / "library" / "cells.toml"), "--liberty", str(garbled),
                         "--out", str(tmp_path / "out.md")]) == 1
    assert not (tmp_path / "out.md").exists()
