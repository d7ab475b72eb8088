# Extraction calibration

import argparse
import re
import sys
import tomllib
from collections import Counter, defaultdict
from dataclasses import dataclass, field
from pathlib import Path

from . import library, pex
from .kit import KitError, kit_root

RELATIVE = 0.10
ABSOLUTE = 0.1e-15
KIT_LAYOUT = "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
KIT_SCHEMATIC = "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"
PENDING_KEY = re.compile(r"sow:calibration:(\S+)/(\S+)$")


class CalibrationError(RuntimeError):
    pass


@dataclass
class Netlist:
    cell: str
    ports: list
    devices: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)

    def totals(self):
        """Capacitance on every net, each capacitor counted on both of its nets."""
        found = defaultdict(float)
        for first, second, farads in self.capacitors:
            if first != second:
                found[first] += farads
                found[second] += farads
        return dict(found)


@dataclass
class Row:
    cell: str
    net: str
    own: float
    reference: float

    @property
    def ratio(self):
        return self.own / self.reference if self.reference else float("inf")

    @property
    def agrees(self):
        return agree(self.own, self.reference)


def agree(first, second):
    """Within 0.1 fF, or the larger within 10% of the smaller, so that the order does not matter."""
    if abs(first - second) <= ABSOLUTE:
        return True
    low, high = sorted((first, second))
    return low > 0 and high <= low * (1 + RELATIVE)


def net_name(node):
    """The net of a node in either extraction: Y.t3 (own) and Y__label0xt3 (signoff) are pieces of Y."""
    return pex.net_of(node.split("__")[0])


def read(path, cell):
    """A netlist of either extraction, with every node named by its net."""
    path = Path(path)
    if not path.is_file():
        raise CalibrationError(f"{cell}: no netlist at {path}")
    try:
        _, ports, elements = pex.subcircuit(path.read_text(), cell)
        netlist = Netlist(cell, ports)
        for kind, words in elements:
            if kind in "RC" and len(words) != 4:
                raise CalibrationError(f"{cell}: unparsed line in {path}: {' '.join(words)}")
            if kind == "mos":
                netlist.devices.append((words[5], *map(net_name, words[1:5])))
            elif kind == "C":
                netlist.capacitors.append((net_name(words[1]), net_name(words[2]), pex.value(words[3], cell)))
    except pex.ExtractionError as error:
        raise CalibrationError(f"{path}: {error}") from None
    return netlist


def signatures(netlist):
    """{internal net: how the transistors touch it}, which names it apart from the extractor's naming."""
    ports = set(netlist.ports)
    found = defaultdict(Counter)
    for model, drain, gate, source, _ in netlist.devices:
        for net in (drain, source):
            if net not in ports:
                found[net]["sd", model, gate if gate in ports else "internal"] += 1
        if gate not in ports:
            found[gate]["gate", model] += 1
    return {net: tuple(sorted(counts.items())) for net, counts in found.items()}


def pair(own, reference):
    """{own net: reference net}: ports by name, internal nets by their transistors."""
    if set(own.ports) != set(reference.ports):
        raise CalibrationError(f"{own.cell}: the ports differ: {' '.join(sorted(own.ports))} "
                               f"against {' '.join(sorted(reference.ports))}")
    pairs = {port: port for port in own.ports}
    mine, theirs = signatures(own), signatures(reference)
    wanted = defaultdict(list)
    for net, signature in theirs.items():
        wanted[signature].append(net)
    for net, signature in mine.items():
        found = wanted.get(signature, [])
        if len(found) != 1 or list(mine.values()).count(signature) != 1:
            raise CalibrationError(f"{own.cell}: internal net {net} matches {len(found)} nets of signoff's netlist")
        pairs[net] = found[0]

    # Refuse capacitance on a net that has no partner
    for netlist, known in ((own, set(pairs)), (reference, set(pairs.values()))):
        stray = sorted(set(netlist.totals()) - known)
        if stray:
            raise CalibrationError(f"{own.cell}: net {stray[0]} has capacitance but no partner in the other netlist")
    return pairs


def compare(own, reference):
    """A row for every net of the cell, own against signoff's total capacitance."""
    pairs = pair(own, reference)
    mine, theirs = own.totals(), reference.totals()
    return [Row(own.cell, net, mine.get(net, 0.0), theirs.get(other, 0.0)) for net, other in sorted(pairs.items())
            if mine.get(net) or theirs.get(other)]


def listed_misses(pending):
    """{(cell, net): reason} of the calibration rows of the pending list."""
    return library.listed_rows(pending, PENDING_KEY, CalibrationError)


def table(rows, misses):
    lines = ["| Cell | Net | Own (fF) | Signoff (fF) | Ratio | Result |", "|---|---|---|---|---|---|"]
    for row in rows:
        result = "agrees" if row.agrees else "listed miss" if (row.cell, row.net) in misses else "MISS"
        lines.append(f"| {row.cell} | {row.net} | {row.own * 1e15:.3f} | {row.reference * 1e15:.3f} | "
                     f"{row.ratio:.3f} | {result} |")
    return "\n".join(lines)


def verdict(rows, misses, cells):
    """Failure lines: unlisted misses, and listed misses that now agree or name no checked net."""
    failures = [f"{row.cell} {row.net}: {row.own * 1e15:.3f} fF against {row.reference * 1e15:.3f} fF"
                for row in rows if not row.agrees and (row.cell, row.net) not in misses]
    checked = {(row.cell, row.net): row for row in rows}
    for key in sorted(misses):
        if key[0] not in cells:
            continue
        if key not in checked:
            failures.append(f"sow:calibration:{key[0]}/{key[1]} names no net of {key[0]}")
        elif checked[key].agrees:
            failures.append(f"sow:calibration:{key[0]}/{key[1]} is listed but now agrees: remove the row")
    return failures


def cases(path):
    path = Path(path)
    if not path.is_file():
        raise CalibrationError(f"no calibration cases at {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CalibrationError(f"{path}: {error}") from None
    kit = data.get("kit")
    if not isinstance(kit, list) or not kit or not all(isinstance(name, str) for name in kit):
        raise CalibrationError(f"{path}: kit must list the kit cells to calibrate on")
    return kit


def configuration(library_cells, kit_cells):
    """A throw-away signoff configuration: the library's layouts in c mode, the kit's in rc mode."""
    lines = ["# Calibration of the own RC extraction, written by amplegate.calibrate", 'include = "signoff/amplegate.limits.toml"',
             'name = "calibration"', "", "[library]",
             f"cells = [{', '.join(f'{name!r}' for name in [*library_cells, *kit_cells])}]".replace("'", '"'),
             'layout = "build/gds/{cell}.gds"', 'schematic = "build/views/cdl/{cell}.cdl"', 'parasitics = "c"', 'tap = "TAP"']
    for name in kit_cells:
        lines += ["", "[[cell]]", f'name = "{name}"', f'layout = "$PDK_ROOT/ihp-sg13g2/{KIT_LAYOUT}"',
                  f'schematic = "$PDK_ROOT/ihp-sg13g2/{KIT_SCHEMATIC}"', 'parasitics = "rc"']
    return "\n".join(lines) + "\n"


def kit_layout(name, folder):
    """The kit cell alone in a GDS of its own under build/, for Magic."""
    import klayout.db as db

    try:
        source = kit_root() / KIT_LAYOUT
    except KitError as error:
        raise CalibrationError(str(error)) from None
    layout = db.Layout()
    layout.read(str(source))
    if not layout.has_cell(name):
        raise CalibrationError(f"the kit's layout library has no cell {name}")
    top = layout.cell(name)
    kept = {top.cell_index(), *top.called_cells()}
    layout.delete_cells([cell.cell_index() for cell in layout.each_cell() if cell.cell_index() not in kept])
    Path(folder).mkdir(parents=True, exist_ok=True)
    path = Path(folder) / f"{name}.gds"
    layout.write(str(path))
    return path


def logic_cells(path):
    from .library import LibraryError, load

    try:
        return [entry.name for entry in load(path) if entry.role == "logic"]
    except LibraryError as error:
        raise CalibrationError(str(error)) from None


def prepare(arguments):
    """The configuration for signoff extract, and the own extraction of the kit cells."""
    kit_cells = cases(arguments.cases)
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "calibration.toml").write_text(configuration(logic_cells(arguments.cells), kit_cells))
    print(f"wrote {out / 'calibration.toml'}", flush=True)
    for name in kit_cells:
        gds = kit_layout(name, out / "kit")
        try:
            netlist, _, devices, resistors = pex.extract(name, gds, out / "own" / name)
        except pex.ExtractionError as error:
            raise CalibrationError(str(error)) from None
        print(f"{name}: {devices} transistor fingers, {resistors} wire resistors in {netlist}", flush=True)


def check(arguments):
    """Compare every net of every cell and print the table."""
    kit_cells, library_cells = cases(arguments.cases), logic_cells(arguments.cells)
    misses = listed_misses(arguments.pending)
    out = Path(arguments.out)
    rows = []
    for name in [*library_cells, *kit_cells]:
        own = out / "own" / name / f"{name}.spice" if name in kit_cells else Path(arguments.pex) / name / f"{name}.spice"
        print(f"comparing {name}", flush=True)
        rows += compare(read(own, name), read(out / "signoff" / f"{name}.spice", name))
    text = table(rows, misses)
    print(text)
    (out / "calibration.md").write_text(text + "\n")
    failures = verdict(rows, misses, {*library_cells, *kit_cells})
    for line in failures:
        print(f"  {line}")
    listed = sum(not row.agrees and (row.cell, row.net) in misses for row in rows)
    print(f"calibration: {len(rows)} nets, {sum(row.agrees for row in rows)} agree, {listed} listed misses, "
          f"{len(failures)} failures")
    return 1 if failures else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="amplegate-calibrate",
                                     description="Own RC extraction against signoff extract, net by net")
    parser.add_argument("step", choices=("prepare", "check"))
    parser.add_argument("--cells", default="library/cells.toml")
    parser.add_argument("--cases", default="tests/cases/calibration.toml")
    parser.add_argument("--pex", default="build/pex")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--out", default="build/calibration")
    arguments = parser.parse_args(argv)
    try:
        if arguments.step == "prepare":
            prepare(arguments)
            return 0
        return check(arguments)
    except CalibrationError as error:
        print(f"calibration: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
