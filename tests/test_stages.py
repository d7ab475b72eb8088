# Multi-stage cells and split columns

import pytest

from amplegate import library, place, route, schematic
from amplegate.function import parse
from amplegate.route import RoutingError
from amplegate.template import WF_MIN, Template, finger_count


def entry(name, function, drive, wf=1.00):
    return library.read_entry({"name": name, "function": function, "drive": drive, "wf": wf, "kit": "none"}, 1, "test")


def solved(cell):
    template = Template(cell.wf)
    netlist = schematic.build(cell.name, parse(cell.function), cell.drive, cell.wf)
    return route.solve(netlist, template, template.width_for)


def pad_heights(routing, net):
    return sorted({round((box[1] + box[3]) / 2, 3) for shape in routing.shapes
                   for box in [shape.box] if shape.layer == "Cont" and shape.net == net})


# stage by stage
def test_buffer_splits_into_two_stages_in_topology_order():
    netlist = schematic.build("BUF_8", parse("BUF"), 8, 1.00)
    first, second = place.stages(netlist)
    print(f"stages: {first.cell}; {second.cell}")
    assert first.cell == "BUF_8 stage 1 of 2 (A_B from A)"
    assert second.cell == "BUF_8 stage 2 of 2 (X from A_B)"
    assert {device.fingers for device in first.transistors} == {2}
    assert {device.fingers for device in second.transistors} == {6}
    assert first.ports == ("A_B", "A", "VDD", "VSS") and second.ports == ("X", "A_B", "VDD", "VSS")


def test_buffer_stages_share_a_rail_column():
    placement, routing = solved(entry("BUF_8", "BUF", 8))
    print(f"BUF_8: {routing.breaks} breaks, {routing.tracks} tracks, {len(placement.slots)} columns")
    assert routing.status == "OPTIMAL" and routing.breaks == 0
    assert [slot.nmos for slot in placement.gates()] == ["A"] * 2 + ["A_B"] * 6


def test_stopped_stage_solve_names_the_stage_and_leaves_no_layout(tmp_path):
    with pytest.raises(RoutingError) as caught:
        library.build(entry("BUF_8", "BUF", 8), gds_folder=tmp_path / "gds", views=tmp_path / "views", conflicts=1)
    print(f"refused: {caught.value}")
    assert str(caught.value).startswith("BUF_8 stage 1 of 2 (A_B from A): the placement and routing solve ended")
    assert "not OPTIMAL" in str(caught.value)
    assert not (tmp_path / "gds" / "BUF_8.gds").exists()
    assert not list((tmp_path / "views").rglob("BUF_8.*"))


def test_single_stage_cell_is_its_own_stage():
    netlist = schematic.build("NAND2_2", parse("NAND2"), 2, 1.00)
    assert place.stages(netlist) == [netlist]


# split columns
def accepted_widths():
    widest = route.widest_split_wf()
    steps = round((widest - WF_MIN) / 0.005)
    return [round(WF_MIN + 0.005 * step, 3) for step in range(steps + 1)]


def test_tie_pads_lie_two_tracks_apart_at_every_accepted_width():
    widths = accepted_widths()
    print(f"TIEHL at {len(widths)} widths from {widths[0]} to {widths[-1]} um")
    assert widths[-1] == 1.15
    for wf in widths:
        placement, routing = solved(entry("TIEHL", "TIE", 1, wf))
        nmos_pads, pmos_pads = pad_heights(routing, "HI"), pad_heights(routing, "LO")
        assert nmos_pads and pmos_pads
        assert min(pmos_pads) - max(nmos_pads) >= 2 * 0.42 - 1e-9, f"Wf {wf}: pads at {nmos_pads} and {pmos_pads}"
        columns = [(slot.nmos, slot.pmos) for slot in placement.gates()]
        assert columns == [("HI", "LO")] * finger_count(1, wf)


@pytest.mark.parametrize("wf", [1.155, 1.16, 1.165, 1.20])
def test_tie_past_the_widest_width_is_refused(wf, tmp_path):
    with pytest.raises(RoutingError, match=r"TIEHL: a split column needs its two gate pads 0\.84 um apart .* "
                                           r"use a Wf of 1\.15 um or less"):
        library.build(entry("TIEHL", "TIE", 1, wf), gds_folder=tmp_path / "gds", views=tmp_path / "views")
    assert not (tmp_path / "gds" / "TIEHL.gds").exists()


def test_split_columns_keep_m1_b_beside_their_pads():
    xs = place.positions(["diffusion", "split", "diffusion"])
    whole = place.positions(["diffusion", "gate", "diffusion"])
    print(f"split column at {xs}, whole column at {whole}")
    assert xs[1] - xs[0] >= place.SPLIT_SPACING.value - 1e-9
    assert whole[1] - whole[0] < place.SPLIT_SPACING.value
