# Planted faults

import hashlib
import os
import shutil
import subprocess
import sys
import tomllib

from pathlib import Path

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


# each fault's build remakes the layout that its item reads and no other file the checks read
def signoff_config(repository):
    return tomllib.loads((repository / "signoff" / "amplegate.toml").read_text())


def fault_params():
    config = signoff_config(Path(__file__).resolve().parent.parent)
    return [pytest.param(fault, id=fault["name"]) for fault in config["fault"]]


def digests(folder):
    return {path.relative_to(folder): hashlib.sha256(path.read_bytes()).hexdigest()
            for path in sorted(folder.rglob("*")) if path.is_file()}


def read_paths(config, cell):
    paths = config["library"]
    lefs = paths["lef"] if isinstance(paths["lef"], list) else [paths["lef"]]
    return paths["layout"].format(cell=cell), [paths["schematic"].format(cell=cell)] + [
        lef.format(cell=cell) for lef in lefs]


@pytest.mark.parametrize("fault", fault_params())
def test_fault_build_remakes_only_its_items_layout(repository, tmp_path, fault):
    config = signoff_config(repository)
    check, _, cell = fault["fails"].partition(":")
    assert check in ("drc", "lvs") and cell in config["library"]["cells"], \
        f"{fault['name']} fails {fault['fails']!r}, not one cell's drc or lvs"

    # copy the sources, with an earlier layout of every cell
    copy = tmp_path / "copy"
    for folder in ("amplegate", "library", "views"):
        shutil.copytree(repository / folder, copy / folder)
    for name in ("Makefile", "pyproject.toml"):
        shutil.copy2(repository / name, copy / name)
    (copy / ".venv").symlink_to(repository / ".venv")
    layouts = {name: copy / read_paths(config, name)[0] for name in config["library"]["cells"]}
    for name, layout in layouts.items():
        layout.parent.mkdir(parents=True, exist_ok=True)
        layout.write_text(f"an earlier layout of {name}")
    views = digests(copy / "views")

    # build as signoff does, in the copy
    environment = {key: value for key, value in os.environ.items() if key not in ("CELLS", "MAKEFLAGS")}
    print(f"{fault['name']}: {fault['build']}")
    subprocess.run(fault["build"], shell=True, cwd=copy, env=environment, check=True, capture_output=True, text=True)

    # the item's layout is new, every view the checks read and every other layout as before
    layout = db.Layout()
    layout.read(str(layouts[cell]))
    assert layout.cell(cell) is not None
    assert digests(copy / "views") == views
    for path in read_paths(config, cell)[1]:
        assert (copy / path).is_file(), f"{path} went missing"
    remade = [name for name, path in layouts.items() if path.read_bytes() != f"an earlier layout of {name}".encode()]
    print(f"remade {remade}")
    assert remade == [cell]
