# Platform and cell census

import re

import pytest

from amplegate import block, platform

NETLIST = """module top (a, y);
  input a;
  output y;
  wire n;
  (* dont_touch = 1 *)
  INV_8 u_one (.A(a), .Y(n));
  {extra}
  BUF_8 \\u_two[0] (.A(n), .X(y));
endmodule
"""

EVERY = ["NAND2_4 u3 (.A(a), .B(a), .Y());", "AOI21_4 u4 (.A1(a), .A2(a), .B1(a), .Y());",
         "OAI21_4 u5 (.A1(a), .A2(a), .B1(a), .Y());", "TIEHL u6 (.HI(), .LO());",
         "NAND4_2 u7 (.A(a), .B(a), .C(a), .D(a), .Y());", "NOR3_2 u8 (.A(a), .B(a), .C(a), .Y());",
         "AOI22_2 u9 (.A1(a), .A2(a), .B1(a), .B2(a), .Y());", "TAP u10 ();"]


def netlist(tmp_path, lines):
    path = tmp_path / "netlist.v"
    path.write_text(NETLIST.format(extra="\n  ".join(lines)))
    return path


def test_census_counts_every_row_cell(repository, tmp_path):
    counts = block.check(netlist(tmp_path, EVERY), repository / "library" / "cells.toml")
    assert counts["INV_8"] == 1 and counts["BUF_8"] == 1 and counts["TAP"] == 1
    assert sum(counts.values()) == 10


@pytest.mark.parametrize("left_out", ["AOI22_2", "TIEHL"])
def test_census_names_a_missing_row_cell(repository, tmp_path, left_out):
    lines = [line for line in EVERY if not line.startswith(left_out)]
    with pytest.raises(block.CensusError, match=f"lacks the row cells {left_out}"):
        block.check(netlist(tmp_path, lines), repository / "library" / "cells.toml")


def test_census_refuses_a_foreign_cell(repository, tmp_path):
    with pytest.raises(block.CensusError, match="outside the library: sg13g2_inv_1"):
        block.check(netlist(tmp_path, EVERY + ["sg13g2_inv_1 k (.A(a), .Y());"]),
                    repository / "library" / "cells.toml")


def test_census_fails_on_a_missing_or_garbled_netlist(repository, tmp_path):
    cells = repository / "library" / "cells.toml"
    with pytest.raises(block.CensusError, match="no netlist"):
        block.check(tmp_path / "absent.v", cells)
    garbled = tmp_path / "garbled.v"
    garbled.write_text("module top (a);\n  INV_8 u (.A(a)\n")
    with pytest.raises(block.CensusError, match="no complete module"):
        block.check(garbled, cells)
    assert block.main(["--netlist", str(garbled), "--cells", str(cells)]) == 1


def test_tracks_follow_the_template():
    text = platform.make_tracks()
    assert "make_tracks Metal1 -x_offset 0.240 -x_pitch 0.480 -y_offset 0.000 -y_pitch 0.420" in text
    assert "make_tracks Metal2 -x_offset 0.240 -x_pitch 0.480 -y_offset 0.000 -y_pitch 0.420" in text
    assert "make_tracks TopMetal1 -x_offset 1.640 -x_pitch 3.280" in text


def test_platform_holds_every_cell_and_the_site(repository, tmp_path):
    folder = platform.write(tmp_path, repository / "views")
    lef = (folder / "lef" / "amplegate.lef").read_text()
    cells = sorted(path.stem for path in (repository / "views" / "lef").glob("*.lef") if path.stem != "site")
    assert re.findall(r"^MACRO (\S+)", lef, re.MULTILINE) == cells
    assert lef.count("SITE AmplegateSite\n") == 1 and lef.rstrip().endswith("END LIBRARY")
    config = (folder / "config.mk").read_text()
    assert "export PLACE_SITE = AmplegateSite" in config
    assert "export TIEHI_CELL_AND_PORT = TIEHL HI" in config
    assert (folder / "lib" / "amplegate_slow_1p08V_125C.lib").is_file()
    assert "tap_distance 20.0" in (folder / "tapcell.tcl").read_text()


def test_platform_fails_without_liberty_or_flow(repository, tmp_path, monkeypatch):
    views = tmp_path / "views"
    (views / "lef").mkdir(parents=True)
    for path in (repository / "views" / "lef").glob("*.lef"):
        (views / "lef" / path.name).write_text(path.read_text())
    with pytest.raises(platform.PlatformError, match="no Liberty"):
        platform.write(tmp_path / "out", views)
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "noflow"))
    with pytest.raises(platform.PlatformError, match="holds no OpenROAD-flow-scripts"):
        platform.write(tmp_path / "out", repository / "views")
