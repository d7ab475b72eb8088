# Planted faults through synthesis

import os
import re
import shutil
import subprocess
import sys
from fractions import Fraction
from pathlib import Path

import pytest

from amplegate import taps

FAULTS = ["divctl_wrong_n", "divctl_double_tc", "divctl_wrong_mod"]
RESULTS = Path("results") / "amplegate" / "divctl_logic" / "base"


def synthesise(repository, design, work):
    """Run the flow's synthesis on a copy of the block and return its netlist."""
    platform = repository / "build" / "platform" / "amplegate" / "config.mk"
    assert platform.is_file(), "no platform: run make platform first"
    command = ["make", "--no-print-directory", "-f", f"{os.environ['FLOW_HOME']}/Makefile",
               f"DESIGN_CONFIG={design / 'config.mk'}", f"PLATFORM_HOME={platform.parent.parent}",
               f"WORK_HOME={work}", "NUM_CORES=1", "synth"]
    print("flow:", " ".join(command))
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]
    netlist = work / RESULTS / "1_2_yosys.v"
    assert netlist.is_file()
    return netlist


def check(repository, design, netlist, out):
    command = [sys.executable, "-m", "amplegate.divctl", "check", "--netlist", str(netlist),
               "--rtl", str(design / "divctl.v"), "--out", str(out)]
    return subprocess.run(command, capture_output=True, text=True, cwd=repository)


@pytest.mark.parametrize("name", FAULTS)
def test_planted_fault_fails_the_synthesised_check(repository, tmp_path, name):
    design = tmp_path / "block" / "divctl"
    shutil.copytree(repository / "block" / "divctl", design)
    patch = (repository / "tests" / "faults" / f"{name}.patch").read_text()
    assert patch.lower().startswith("deliberate test bug")
    subprocess.run(["patch", "-p1", "-d", str(tmp_path)], input=patch, text=True, check=True, capture_output=True)

    netlist = synthesise(repository, design, tmp_path / "work")
    result = check(repository, design, netlist, tmp_path / "functional")
    print(result.stdout[-1500:])
    assert result.returncode == 1
    assert re.search(r"divctl: FAIL, [1-9][0-9]* mismatches", result.stdout)


def test_unpatched_copy_passes(repository, tmp_path):
    design = tmp_path / "block" / "divctl"
    shutil.copytree(repository / "block" / "divctl", design)
    netlist = synthesise(repository, design, tmp_path / "work")
    result = check(repository, design, netlist, tmp_path / "functional")
    print(result.stdout[-800:])
    assert result.returncode == 0


@pytest.mark.parametrize("width", [4.80, 39.84, 40.32, 41.28, 100.32, 200.16])
def test_tapcell_keeps_every_site_within_the_distance(repository, tmp_path, width):
    folder = repository / "build" / "platform" / "amplegate"
    assert (folder / "tapcell.tcl").is_file(), "no platform: run make platform first"
    script = tmp_path / "taps.tcl"
    (tmp_path / "rows.v").write_text("module rows ();\nendmodule\n")
    script.write_text(f"""read_lef {folder / 'lef' / 'sg13g2_tech.lef'}
read_lef {folder / 'lef' / 'amplegate.lef'}
read_verilog {tmp_path / 'rows.v'}
link_design rows
initialize_floorplan -die_area {{0 0 {width} 15.12}} -core_area {{0 0 {width} 15.12}} -site AmplegateSite
source {folder / 'tapcell.tcl'}
write_def {tmp_path / 'rows.def'}
""")
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True)
    assert result.returncode == 0 and (tmp_path / "rows.def").is_file(), result.stdout[-2000:] + result.stderr
    print(result.stdout[-300:])

    design = taps.read_def(tmp_path / "rows.def")
    library = taps.read_lef([folder / "lef" / "amplegate.lef"])
    spans = taps.placement(design, library).spans
    assert len(spans) == 3
    for span in spans:
        centres = [cell.centre for cell in span.cells]
        assert all(cell.component.master == "TAP" for cell in span.cells)
        assert span.cells[0].left == span.left and span.cells[-1].right == span.right
        sites = [span.left + Fraction(48, 100) * (index + Fraction(1, 2))
                 for index in range(int((span.right - span.left) / Fraction(48, 100)))]
        worst = max(min(abs(site - centre) for centre in centres) for site in sites)
        print(f"{span.row.name}: {len(centres)} TAPs, worst site centre {float(worst):.2f} um")
        assert worst <= 20


def place_report(repository, tmp_path, odb, leave_out=None):
    base = repository / "build" / "block" / RESULTS
    folder = repository / "build" / "platform" / "amplegate"
    environment = dict(os.environ, PLACED_ODB=str(odb), PLACED_SDC=str(base / "3_place.sdc"),
                       SLOW_LIB=str(folder / "lib" / "amplegate_slow_1p08V_125C.lib"),
                       SET_RC=str(folder / "setRC.tcl"), PLACED_DEF=str(tmp_path / "placed.def"),
                       PLACED_VERILOG=str(tmp_path / "placed.v"))
    environment.pop(leave_out, None)
    return subprocess.run(["openroad", "-no_init", "-no_splash", "-exit",
                           str(repository / "block" / "flow" / "place_report.tcl")],
                          capture_output=True, text=True, env=environment)


def placed_odb(repository):
    odb = repository / "build" / "block" / RESULTS / "3_place.odb"
    assert odb.is_file(), "no placed block: run make block first"
    return odb


def test_place_report_passes_the_placed_block(repository, tmp_path):
    result = place_report(repository, tmp_path, placed_odb(repository))
    assert result.returncode == 0, result.stdout[-2000:]
    assert re.search(r"place report: worst setup slack at slow -?[0-9.]+ ns", result.stdout)
    assert (tmp_path / "placed.def").is_file()


def test_place_report_fails_on_a_kept_cell_off_its_supply(repository, tmp_path):
    # Cut VDD of a dont_touch instance, which global_connect leaves alone
    script = tmp_path / "cut.tcl"
    script.write_text(f"""read_db {placed_odb(repository)}
set inst [[ord::get_db_block] findInst u_tie]
$inst setDoNotTouch 0
[$inst findITerm VDD] disconnect
$inst setDoNotTouch 1
write_db {tmp_path / 'cut.odb'}
""")
    subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)], check=True, capture_output=True)
    result = place_report(repository, tmp_path, tmp_path / "cut.odb")
    assert result.returncode != 0
    assert "u_tie VDD is on no supply net" in result.stdout


def test_place_report_fails_without_its_inputs(repository, tmp_path):
    result = place_report(repository, tmp_path, tmp_path / "absent.odb")
    assert result.returncode != 0
    result = place_report(repository, tmp_path, placed_odb(repository), leave_out="PLACED_DEF")
    assert result.returncode != 0 and "PLACED_DEF is not set" in result.stdout
