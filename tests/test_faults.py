# Planted faults

import shutil
import subprocess
import sys

import klayout.db as db
import pytest

from amplegate.rules import LAYERS, rule

FAULTS = ["aoi21_swap_a1_b1", "drop_gate_contact_spacing"]


def patch_text(repository, name):
    return (repository / "tests" / "faults" / f"{name}.patch").read_text()


@pytest.mark.parametrize("name", FAULTS)
def test_patch_says_it_is_a_test_bug_and_applies(repository, tmp_path, name):
    text = patch_text(repository, name)
    assert text.lower().startswith("deliberate test bug")
    shutil.copytree(repository / "amplegate", tmp_path / "amplegate")
    subprocess.run(["patch", "-p1", "--dry-run", "-d", str(tmp_path)], input=text, text=True,
                   check=True, capture_output=True)


def gate_to_contact(gds, cell):
    """Least distance in um from a contact on Activ to a gate (GatPoly over Activ)."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)

    def region(name):
        return db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[name])))

    activ = region("Activ")
    contacts = region("Cont") & activ
    gates = region("GatPoly") & activ
    if contacts.is_empty() or gates.is_empty():
        raise AssertionError(f"{cell}: no contact or no gate on Activ in {gds}")
    pairs = contacts.separation_check(gates, 1000)
    return min(pair.distance() for pair in pairs.each()) * layout.dbu


def build_in(folder, out):
    command = [sys.executable, "-m", "amplegate.cli", "build", "NAND2", "--drive", "4",
               "--name", "NAND2_4", "--out", str(out)]
    subprocess.run(command, cwd=folder, check=True, capture_output=True, text=True)
    return out / "gds" / "NAND2_4.gds"


# Cnt.f binds: without it in a copy, NAND2_4 draws a contact too close to a gate
def test_cnt_f_binds_in_the_placement_model(repository, tmp_path):
    clean = gate_to_contact(build_in(repository, tmp_path / "clean"), "NAND2_4")
    copy = tmp_path / "copy"
    shutil.copytree(repository / "amplegate", copy / "amplegate")
    subprocess.run(["patch", "-p1", "-d", str(copy)], input=patch_text(repository, "drop_gate_contact_spacing"),
                   text=True, check=True, capture_output=True)
    faulty = gate_to_contact(build_in(copy, tmp_path / "faulty"), "NAND2_4")
    print(f"NAND2_4 gate to contact: {clean:.3f} um as built, {faulty:.3f} um without Cnt.f")
    assert clean >= rule("Cnt.f") - 1e-9
    assert faulty < rule("Cnt.f") - 1e-9


def test_measure_fails_on_a_layout_without_gates(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("BARE")
    cell.shapes(layout.layer(*LAYERS["Activ"])).insert(db.DBox(0, 0, 1, 1))
    layout.write(str(tmp_path / "bare.gds"))
    with pytest.raises(AssertionError, match="no contact or no gate"):
        gate_to_contact(tmp_path / "bare.gds", "BARE")
