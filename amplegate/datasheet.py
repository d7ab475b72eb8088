# Cell datasheets

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import liberty, summary
from .liberty import LibertyError
from .library import LibraryError, load
from .summary import SummaryError
from .template import SITE_WIDTH

CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
TYPICAL = CORNERS[0]
SLEWS_NS = (0.1, 0.5)
FANOUTS = (1, 4, 16)
ENERGY_SLEW_NS = 0.1
ENERGY_FANOUT = 4
EDGES = (("rise", "cell_rise", "rise_transition"), ("fall", "cell_fall", "fall_transition"))
CONSTANTS = ("0", "1")
DASH = "—"
OPERATORS = {"&": "&", "*": "&", "|": "|", "+": "|", "^": "^"}
NO_LOGIC = {"tap": "ties the NWell to VDD and the substrate to VSS",
            "fill": "carries the rails, NWell and pSD and holds no devices"}


class DatasheetError(ValueError):
    pass


@dataclass(frozen=True)
class Library:
    path: Path
    cells: dict

    def cell(self, name):
        if name not in self.cells:
            raise DatasheetError(f"{self.path}: no cell {name}")
        return self.cells[name]


# Inputs

def read_liberty(path):
    path = Path(path)
    try:
        data = liberty.read(path)
    except LibertyError as error:
        raise DatasheetError(str(error)) from None
    return Library(path, data["cells"])


def kit_path(folder, corner):
    if folder is None:
        return summary.kit_liberty(corner)
    return Path(folder) / f"sg13g2_stdcell_{corner}.lib"


def outline(lef_folder, name):
    """Width, height and area of a cell from its LEF, with the LEF's path."""
    try:
        width, height = liberty.outline(lef_folder, name)
    except LibertyError as error:
        raise DatasheetError(str(error)) from None
    return Path(lef_folder) / f"{name}.lef", width, height, round(width * height, 4)


def unconditioned(library, cell, data, output, related, kind):
    """The one timing or internal_power group without a when from an input to an output."""
    pin = data["pins"].get(output)
    found = [group for group in (pin[kind] if pin else []) if group["related_pin"] == related and group["when"] is None]
    if len(found) != 1:
        raise DatasheetError(f"{library.path}: {cell} has {len(found)} {kind} groups from {related} to {output} "
                             "without a when, not one")
    return found[0]


def point(library, cell, group, table, slew, load, label):
    where = f"{library.path}: {cell} {label} {table}"
    if table not in group["tables"]:
        raise DatasheetError(f"{where}: no such table")
    try:
        return summary.interpolate(group["tables"][table], slew, load, where)
    except SummaryError as error:
        raise DatasheetError(str(error)) from None


def capacitance(library, cell, pin, name):
    """A pin's capacitance in fF, required of every input."""
    if pin["capacitance"] is None:
        if pin["direction"] == "input":
            raise DatasheetError(f"{library.path}: input {name} of {cell} has no capacitance")
        return None
    return pin["capacitance"] * 1e3


def kit_pin(cells, name):
    """Kit cell and pin that match one of ours, where the tie cells name theirs L_HI and L_LO."""
    for cell, data in cells.items():
        for candidate in (name, f"L_{name}"):
            if candidate in data["pins"]:
                return cell, candidate
    return None


def arcs(library, cell, data):
    """Input and output of every timing group without a when, in pin order."""
    found = []
    for output, pin in data["pins"].items():
        if pin["direction"] != "output":
            continue
        groups = [group for group in pin["timing"] if group["when"] is None]
        if not groups and pin["function"] not in CONSTANTS:
            raise DatasheetError(f"{library.path}: output {output} of {cell} has no timing group without a when")
        found += [(group["related_pin"], output) for group in groups]
    return found


# Text

def fixed(value, digits):
    if value is None:
        return DASH
    text = f"{value:.{digits}f}"
    return text.lstrip("-") if float(text) == 0 else text


def readable(function):
    text = re.sub(r"\s*([&*|+^])\s*", lambda match: f" {OPERATORS[match.group(1)]} ", function.strip())
    return re.sub(r"!\s+", "!", text)


def names(items):
    items = list(items)
    return items[0] if len(items) == 1 else f"{', '.join(items[:-1])} and {items[-1]}"


def heading(text, mark):
    return [text, mark * len(text), ""]


def list_table(caption, heads, rows):
    lines = [f".. list-table:: {caption}", "   :header-rows: 1", ""]
    for row in [heads, *rows]:
        lines += [f"   * - {row[0]}"] + [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


# One datasheet

def description(entry, data, kit_names):
    if entry.role in NO_LOGIC:
        text = f"{entry.name} {NO_LOGIC[entry.role]}."
    else:
        outputs = [(name, pin["function"]) for name, pin in data["pins"].items() if pin["direction"] == "output"]
        verb = "holds" if all(function in CONSTANTS for _, function in outputs) else "computes"
        text = f"{entry.name} {verb} {names(f'``{name} = {readable(function)}``' for name, function in outputs)}."
        if entry.drive:
            text += f" It is drawn at drive {entry.drive} with a finger width Wf of {entry.wf:.2f} um."
    if not kit_names:
        return text + " It has no kit counterpart."
    counterparts = "counterparts are" if len(kit_names) > 1 else "counterpart is"
    return text + f" Its kit {counterparts} {names(kit_names)}."


def check_logic(entry, own, cells):
    """Pins that agree between the corners and fit the cell's role."""
    first = cells[TYPICAL]
    for corner, data in cells.items():
        directions = {name: pin["direction"] for name, pin in data["pins"].items()}
        if directions != {name: pin["direction"] for name, pin in first["pins"].items()}:
            raise DatasheetError(f"{own[corner].path}: the pins of {entry.name} differ from those in "
                                 f"{own[TYPICAL].path}")
        if entry.role in NO_LOGIC and data["pins"]:
            raise DatasheetError(f"{own[corner].path}: {entry.name} is a {entry.role} cell but has pins "
                                 f"{', '.join(data['pins'])}")
        if entry.role == "fill" and data["attributes"].get("is_filler_cell") != "true":
            raise DatasheetError(f"{own[corner].path}: filler {entry.name} lacks is_filler_cell : true")
        if entry.role not in NO_LOGIC and "output" not in directions.values():
            raise DatasheetError(f"{own[corner].path}: {entry.name} has no output pin")
        for name, pin in data["pins"].items():
            if pin["direction"] is None:
                raise DatasheetError(f"{own[corner].path}: pin {name} of {entry.name} has no direction")
            if pin["direction"] == "output" and not pin["function"]:
                raise DatasheetError(f"{own[corner].path}: output {name} of {entry.name} has no function")


def size_lines(entry, own, cells, kit_cells, lef_folder):
    lef, width, height, area = outline(lef_folder, entry.name)
    for corner, data in cells.items():
        if abs(data["area"] - area) > 1e-4:
            raise DatasheetError(f"{own[corner].path}: area {data['area']} um2 of {entry.name} differs from the "
                                 f"{width} by {height} um of {lef}")
    sites = width / SITE_WIDTH
    if abs(sites - round(sites)) > 1e-6:
        raise DatasheetError(f"{lef}: width {width} um of {entry.name} is not a whole number of "
                             f"{SITE_WIDTH} um sites")

    rows = [[entry.name, fixed(width, 2), fixed(height, 2), fixed(area, 2), str(round(sites))]]
    rows += [[name, DASH, DASH, fixed(data["area"], 2), DASH] for name, data in kit_cells[TYPICAL].items()]
    text = f"Sites are those of AmplegateSite, {SITE_WIDTH:.2f} um wide."
    if kit_cells[TYPICAL]:
        text += f" The kit's area is that of its {TYPICAL} Liberty."
    return heading("Size", "-") + [text, ""] + list_table("Size", ["Cell", "Width (um)", "Height (um)",
                                                                   "Area (um2)", "Sites"], rows)


def pin_lines(entry, own, cells, kit, kit_cells):
    several = len(kit_cells[TYPICAL]) > 1
    rows = []
    for name, pin in cells[TYPICAL]["pins"].items():
        row = [name, pin["direction"]]
        row += [fixed(capacitance(own[corner], entry.name, cells[corner]["pins"][name], name), 2)
                for corner in CORNERS]
        found = kit_pin(kit_cells[TYPICAL], name)
        if found is None:
            row += [DASH] * (1 + len(CORNERS))
        else:
            cell, kit_name = found
            row.append(f"{kit_name} ({cell})" if several else kit_name)
            for corner in CORNERS:
                pins = kit_cells[corner][cell]["pins"]
                if kit_name not in pins:
                    raise DatasheetError(f"{kit[corner].path}: {cell} has no pin {kit_name}")
                row.append(fixed(capacitance(kit[corner], cell, pins[kit_name], kit_name), 2))
        rows.append(row)
    heads = ["Pin", "Direction"] + [f"{corner} (fF)" for corner in CORNERS]
    heads += ["Kit pin"] + [f"Kit {corner} (fF)" for corner in CORNERS]
    text = ("Capacitance is the Liberty pin capacitance of each input. The kit's column gives the pin of the same "
            "name in the kit counterpart, and a dash stands where there is none.")
    return heading("Pins", "-") + [text, ""] + list_table("Pins", heads, rows)


def load_base(entry, own, cells, kit, kit_cells):
    """Largest input capacitance in pF at typical, of the kit counterpart where there is one."""
    try:
        if kit_cells[TYPICAL]:
            base = max(summary.input_capacitance(name, data, kit[TYPICAL].path)
                       for name, data in kit_cells[TYPICAL].items())
            return base, f"the kit counterpart {names(kit_cells[TYPICAL])}"
        base = summary.input_capacitance(entry.name, cells[TYPICAL], own[TYPICAL].path)
        return base, f"{entry.name} itself, which has no kit counterpart"
    except SummaryError as error:
        raise DatasheetError(str(error)) from None


def arc_rows(entry, own, cells, kit, kit_cells, corner, arc_list, kind, reader):
    """Our row and the kit's for every arc, each figure read by reader from one group."""
    rows = []
    for related, output in arc_list:
        label = f"{related} to {output}"
        group = unconditioned(own[corner], entry.name, cells[corner], output, related, kind)
        rows.append((label, entry.name, reader(own[corner], entry.name, group, label)))
        if not kit_cells[corner]:
            continue
        found = kit_pin(kit_cells[corner], output)
        if found is None:
            raise DatasheetError(f"{kit[corner].path}: {names(kit_cells[corner])} has no output {output} to set "
                                 f"beside {entry.name}")
        cell, kit_output = found
        group = unconditioned(kit[corner], cell, kit_cells[corner][cell], kit_output, related, kind)
        rows.append((label, cell, reader(kit[corner], cell, group, f"{related} to {kit_output}")))
    return rows


def edge_reader(delay_table, transition_table, loads):
    def reader(library, cell, group, label):
        figures = []
        for slew in SLEWS_NS:
            for load in loads:
                delay, transition = (point(library, cell, group, table, slew, load, label) * 1e3
                                     for table in (delay_table, transition_table))
                figures.append(f"{fixed(delay, 1)} / {fixed(transition, 1)}")
        return figures
    return reader


def delay_lines(entry, own, cells, kit, kit_cells, arc_list, base, source):
    loads = [base * fanout for fanout in FANOUTS]
    heads = ["Arc", "Cell"] + [f"{slew} ns, {fixed(load * 1e3, 2)} fF" for slew in SLEWS_NS for load in loads]
    lines = heading("Delay", "-")
    lines += [f"Each entry gives the delay and then the output transition in ps, for an input slew of "
              f"{names(f'{slew}' for slew in SLEWS_NS)} ns and loads of {names(str(fanout) for fanout in FANOUTS)} "
              f"times the largest input capacitance of {source} at {TYPICAL} ({fixed(base * 1e3, 2)} fF). Only the "
              "timing groups without a when condition are shown, and the kit's rows are read from its own tables "
              "in the same way.", ""]

    # Build one table per corner, with our row and the kit's for each arc and edge
    for corner in CORNERS:
        rows = []
        for arc in arc_list:
            for edge, delay_table, transition_table in EDGES:
                reader = edge_reader(delay_table, transition_table, loads)
                rows += [[f"{label} {edge}", cell, *figures]
                         for label, cell, figures in arc_rows(entry, own, cells, kit, kit_cells, corner, [arc],
                                                              "timing", reader)]
        lines += list_table(f"Delay and output transition at {corner} (ps)", heads, rows)
    return lines


def energy_lines(entry, own, cells, kit, kit_cells, arc_list, base):
    load = base * ENERGY_FANOUT

    def reader(library, cell, group, label):
        return [fixed(point(library, cell, group, table, ENERGY_SLEW_NS, load, label) * 1e3, 2)
                for table in ("rise_power", "fall_power")]

    rows = {}
    for corner in CORNERS:
        for label, cell, figures in arc_rows(entry, own, cells, kit, kit_cells, corner, arc_list, "internal_power",
                                             reader):
            rows.setdefault((label, cell), [label, cell]).extend(figures)
    heads = ["Arc", "Cell"] + [f"{corner} {edge} (fJ)" for corner in CORNERS for edge in ("rise", "fall")]
    text = (f"Energy is the internal energy of one output transition at a {ENERGY_SLEW_NS} ns input slew and "
            f"{fixed(load * 1e3, 2)} fF, from the rise_power and fall_power tables. It leaves out the energy that "
            "charges the load, so it can be negative on an edge where the input's gate charge flows back into VDD. "
            "Because the two libraries split the energy between the edges differently, compare the sum of the rise "
            "and fall figures with the kit's.")
    return [text, ""] + list_table("Energy per output transition (fJ)", heads, list(rows.values()))


def leakage_lines(entry, own, cells, kit, kit_cells):
    rows = [[entry.name]]
    for corner in CORNERS:
        if cells[corner]["leakage_power"] is None:
            raise DatasheetError(f"{own[corner].path}: {entry.name} has no cell_leakage_power")
        rows[0].append(fixed(cells[corner]["leakage_power"], 0))
    for name in kit_cells[TYPICAL]:
        rows.append([name])
        for corner in CORNERS:
            value = kit_cells[corner][name]["leakage_power"]
            if value is None:
                raise DatasheetError(f"{kit[corner].path}: {name} has no cell_leakage_power")
            rows[-1].append(fixed(value, 0))
    text = "Leakage is the cell_leakage_power of each Liberty file."
    return [text, ""] + list_table("Leakage (pW)", ["Cell"] + [f"{corner} (pW)" for corner in CORNERS], rows)


def source_lines(entry, own, kit, kit_names):
    text = (f"The figures are read from {names(own[corner].path.name for corner in CORNERS)}, which ``make liberty`` "
            "writes from the project's ngspice characterisation on the RC netlists that ``signoff extract`` writes. "
            f"The size is read from {entry.name}.lef, which ``make library`` writes.")
    if kit_names:
        text += f" The kit's figures are read from {names(kit[corner].path.name for corner in CORNERS)}."
    return heading("Source", "-") + [text]


def datasheet(entry, own, kit, lef_folder):
    """The text of one cell's datasheet and the number of its arcs."""
    # Check the pins and arcs at both corners
    cells = {corner: own[corner].cell(entry.name) for corner in CORNERS}
    kit_names = [] if entry.kit == "none" else entry.kit.split()
    kit_cells = {corner: {name: kit[corner].cell(name) for name in kit_names} for corner in CORNERS}
    check_logic(entry, own, cells)

    arc_list = arcs(own[TYPICAL], entry.name, cells[TYPICAL])
    for corner in CORNERS:
        if arcs(own[corner], entry.name, cells[corner]) != arc_list:
            raise DatasheetError(f"{own[corner].path}: the arcs of {entry.name} differ from those in "
                                 f"{own[TYPICAL].path}")

    # Write the title and description
    lines = [f".. {entry.name}: written by amplegate.datasheet from the Liberty and LEF views", ""]
    lines += heading(entry.name, "=") + [description(entry, cells[TYPICAL], kit_names), ""]

    # Add the size and pins
    lines += size_lines(entry, own, cells, kit_cells, lef_folder)
    if cells[TYPICAL]["pins"]:
        lines += pin_lines(entry, own, cells, kit, kit_cells)

    # Add the delay, energy and leakage that apply
    leaks = entry.role != "tap" or any(cells[corner]["leakage_power"] is not None for corner in CORNERS)
    if arc_list:
        base, source = load_base(entry, own, cells, kit, kit_cells)
        lines += delay_lines(entry, own, cells, kit, kit_cells, arc_list, base, source)
        lines += heading("Energy and leakage", "-")
        lines += energy_lines(entry, own, cells, kit, kit_cells, arc_list, base)
    elif leaks:
        lines += heading("Leakage", "-")
    if leaks:
        lines += leakage_lines(entry, own, cells, kit, kit_cells)

    lines += source_lines(entry, own, kit, kit_names)
    return "\n".join(lines) + "\n", len(arc_list)


# Library

def index_text(entries):
    lines = [".. index: written by amplegate.datasheet from the cell list", ""]
    lines += heading("Cell datasheets", "=")
    lines += ["You will find one page for each cell of the library, in the order of the cell list.", "",
              ".. toctree::", "   :maxdepth: 1", ""]
    return "\n".join(lines + [f"   {entry.name}" for entry in entries]) + "\n"


def write(entries, liberty_folder, lef_folder, out, kit_folder=None):
    """One datasheet for each entry and an index, or a DatasheetError on the first fault."""
    # Read our Liberty and check that it holds every cell
    own = {corner: read_liberty(Path(liberty_folder) / f"amplegate_{corner}.lib") for corner in CORNERS}
    for entry in entries:
        for corner in CORNERS:
            own[corner].cell(entry.name)

    # Read the kit only where a cell has a counterpart, because its files are large
    kit = {}
    if any(entry.kit != "none" for entry in entries):
        kit = {corner: read_liberty(kit_path(kit_folder, corner)) for corner in CORNERS}

    # Remove each old datasheet before its cell is read, so that a failed cell leaves none
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    index = out / "index.rst"
    index.unlink(missing_ok=True)
    written = []
    for entry in entries:
        path = out / f"{entry.name}.rst"
        path.unlink(missing_ok=True)
        text, count = datasheet(entry, own, kit, lef_folder)
        try:
            path.write_text(text)
        except OSError as error:
            path.unlink(missing_ok=True)
            raise DatasheetError(f"{path}: not written ({error})") from None
        print(f"{entry.name}: {path}, {count} timing arc{'' if count == 1 else 's'}", flush=True)
        written.append(path)
    index.write_text(index_text(entries))
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="amplegate-datasheet", description="one reStructuredText page per cell")
    parser.add_argument("--cells", default="library/cells.toml")
    parser.add_argument("--liberty", default="build/views/lib", help="folder of amplegate_CORNER.lib")
    parser.add_argument("--lef", default="build/views/lef")
    parser.add_argument("--out", default="build/doc/datasheets")
    parser.add_argument("--kit-liberty", help="folder of the kit's Liberty files (the kit's own by default)")
    arguments = parser.parse_args(argv)

    try:
        written = write(load(arguments.cells), arguments.liberty, arguments.lef, arguments.out,
                        arguments.kit_liberty)
    except (DatasheetError, LibraryError, LibertyError, SummaryError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: {len(written)} cells and index.rst in {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
