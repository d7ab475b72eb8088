# Library figures beside the kit's

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from . import liberty
from .kit import KitError, kit_root
from .function import parse
from .library import LibraryError, load

SLEW_NS = 0.1
FANOUT = 4
CORNER = "typ_1p20V_25C"


class SummaryError(ValueError):
    pass


@dataclass(frozen=True)
class Figures:
    cell: str
    area: float
    load_ff: float
    delay_ps: float
    worst: str
    capacitance_ff: float
    leakage_pw: float
    energy_fj: float


def kit_liberty(corner=CORNER):
    try:
        return kit_root() / "libs.ref" / "sg13g2_stdcell" / "lib" / f"sg13g2_stdcell_{corner}.lib"
    except KitError as error:
        raise SummaryError(str(error)) from None


def interpolate(table, slew, load, where):
    """Bilinear interpolation inside a table, as static timing reads it; a point outside is refused."""
    slews, loads, values = table["index_1"], table["index_2"], table["values"]
    if len(slews) < 2 or len(loads) < 2:
        raise SummaryError(f"{where}: a table of {len(slews)} by {len(loads)} points has nothing to interpolate between")
    if not slews[0] <= slew <= slews[-1] or not loads[0] <= load <= loads[-1]:
        raise SummaryError(f"{where}: slew {slew} ns and load {load} pF lie outside the table")
    row = max(n for n in range(len(slews) - 1) if slews[n] <= slew)
    column = max(n for n in range(len(loads) - 1) if loads[n] <= load)
    across = (slew - slews[row]) / (slews[row + 1] - slews[row])
    down = (load - loads[column]) / (loads[column + 1] - loads[column])
    low = values[row][column] * (1 - down) + values[row][column + 1] * down
    high = values[row + 1][column] * (1 - down) + values[row + 1][column + 1] * down
    return low * (1 - across) + high * across


def output_pin(cell, data, where):
    outputs = [name for name, pin in data["pins"].items() if pin["direction"] == "output"]
    if len(outputs) != 1:
        raise SummaryError(f"{where}: {cell} has {len(outputs)} outputs, not one")
    return data["pins"][outputs[0]]


def input_capacitance(cell, data, where):
    values = [pin["capacitance"] for pin in data["pins"].values() if pin["direction"] == "input"]
    if not values:
        raise SummaryError(f"{where}: {cell} has no input pin")
    if any(value is None for value in values):
        raise SummaryError(f"{where}: {cell} has an input without a capacitance")
    return max(values)


def figures(cell, data, load_pf, where):
    """Worst delay, largest input capacitance, leakage and energy per transition at one load."""
    output = output_pin(cell, data, where)

    # Take the slowest edge of every timing group, conditioned ones included
    delays = []
    for timing in output["timing"]:
        for edge in ("cell_rise", "cell_fall"):
            if edge not in timing["tables"]:
                raise SummaryError(f"{where}: {cell} {timing['related_pin']} arc has no {edge}")
            delays.append((interpolate(timing["tables"][edge], SLEW_NS, load_pf, where),
                           f"{timing['related_pin']} {edge.split('_')[1]}"))
    if not delays:
        raise SummaryError(f"{where}: {cell} has no timing arc")
    delay, worst = max(delays)

    # Average the internal energy of each input's transitions
    energies = {}
    for group in output.get("internal_power", []):
        tables = group["tables"]
        if "rise_power" not in tables or "fall_power" not in tables:
            raise SummaryError(f"{where}: {cell} {group['related_pin']} energy lacks rise_power or fall_power")
        energy = (interpolate(tables["rise_power"], SLEW_NS, load_pf, where)
                  + interpolate(tables["fall_power"], SLEW_NS, load_pf, where)) / 2
        energies.setdefault(group["related_pin"], []).append(energy)
    if not energies:
        raise SummaryError(f"{where}: {cell} has no internal energy")
    energy = sum(sum(values) / len(values) for values in energies.values()) / len(energies)

    leakage = data["attributes"].get("cell_leakage_power")
    if leakage is None:
        raise SummaryError(f"{where}: {cell} has no cell_leakage_power")
    return Figures(cell, data["area"], load_pf * 1e3, delay * 1e3, worst, input_capacitance(cell, data, where) * 1e3,
                   float(leakage), energy * 1e3)


def compare(cells, own_path, kit_path):
    """Each logic cell and its kit counterpart at the counterpart's fanout-of-four load."""
    own, kit = liberty.read(own_path), liberty.read(kit_path)
    rows = []
    for entry in load(cells):
        if entry.role != "logic" or entry.kit == "none":
            continue

        # Leave out cells with no timing arc, such as TIEHL, and say so
        if not parse(entry.function).inputs:
            print(f"summary: {entry.name} has no input, so no delay or energy to compare", flush=True)
            continue
        if entry.name not in own["cells"]:
            raise SummaryError(f"{own_path}: no cell {entry.name}")
        if entry.kit not in kit["cells"]:
            raise SummaryError(f"{kit_path}: no cell {entry.kit}")
        load_pf = FANOUT * input_capacitance(entry.kit, kit["cells"][entry.kit], kit_path)
        rows.append((figures(entry.name, own["cells"][entry.name], load_pf, own_path),
                     figures(entry.kit, kit["cells"][entry.kit], load_pf, kit_path)))
    return rows


def table(rows):
    lines = ["| Cell | Area (um2) | Load (fF) | Worst delay (ps) | Input capacitance (fF) | Leakage (pW) "
             "| Energy per transition (fJ) |", "|---|---|---|---|---|---|---|"]
    for pair in rows:
        for figures in pair:
            lines.append(f"| {figures.cell} | {figures.area:.2f} | {figures.load_ff:.1f} | {figures.delay_ps:.1f} "
                         f"({figures.worst}) | {figures.capacitance_ff:.2f} | {figures.leakage_pw:.0f} "
                         f"| {figures.energy_fj:.2f} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="amplegate-summary")
    parser.add_argument("--cells", default="library/cells.toml")
    parser.add_argument("--liberty", default=f"build/views/lib/amplegate_{CORNER}.lib")
    parser.add_argument("--kit", help="the kit's Liberty of the same corner")
    parser.add_argument("--out", default="build/kit-comparison.md")
    arguments = parser.parse_args(argv)

    out = Path(arguments.out)
    out.unlink(missing_ok=True)
    try:
        kit_path = Path(arguments.kit) if arguments.kit else kit_liberty()
        rows = compare(arguments.cells, arguments.liberty, kit_path)
    except (SummaryError, liberty.LibertyError, LibraryError) as error:
        print(f"summary: {error}", file=sys.stderr)
        return 1
    text = table(rows)
    print(text, end="")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(f"# Cells beside their kit counterparts at {CORNER}\n\n"
                   f"Read from {arguments.liberty} and {kit_path} at a {SLEW_NS} ns input slew and {FANOUT} times "
                   "the kit counterpart's largest input capacitance. Energy is the internal energy per output "
                   "transition, without the load's.\n\n" + text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
