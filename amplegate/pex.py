# Own RC extraction

import argparse
import re
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

from .kit import KIT, KitError, kit_root

MAGIC_GUARD_SECONDS = 600
TRANSISTOR = re.compile(r"sg13_(?:lv|hv)_(nmos|pmos)$")
WELL = re.compile(r"w_n?\d+_n?\d+(?:\.t\d+)?#?$")
SUBSTRATE = ("sub", "sub#", "VSUBS")
PIECE = re.compile(r"(.+?)\.[tn]\d+")
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnumk]?)", re.IGNORECASE)
SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


class ExtractionError(RuntimeError):
    pass


_MAGIC_SCRIPT = """crashbackups stop
drc off
gds read {gds}
if {{[cellname list exists {cell}] eq 0}} {{ puts "NO CELL {cell}"; quit -noprompt }}
load {cell}
select top cell
extract path {folder}
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o {folder}/{cell}.lumped.spice
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
ext2spice extresist on
ext2spice -o {folder}/{cell}.magic.spice
puts "EXTRACTION DONE"
quit -noprompt
"""


def spice_lines(text):
    """Lines of a SPICE netlist with the + continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuit(text, cell):
    """Header words and element lines of the cell's .subckt, continuations joined."""
    lines = spice_lines(text)
    header = [n for n, line in enumerate(lines) if line.lower().startswith(f".subckt {cell.lower()} ")]
    ends = [n for n, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(header) != 1 or not ends or ends[-1] < header[0]:
        raise ExtractionError(f"{cell}: the extracted netlist has no single .subckt {cell} ... .ends")
    ports = lines[header[0]].split()[2:]
    if not {"VDD", "VSS"} <= set(ports):
        raise ExtractionError(f"{cell}: the extracted netlist lacks the VDD or VSS port")
    elements = []
    for line in lines[header[0] + 1:ends[-1]]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        kind = words[0][0].upper()
        if kind == "X" and len(words) > 5 and TRANSISTOR.match(words[5]):
            elements.append(("mos", words))
        elif kind in "RC" and len(words) >= 4:
            elements.append((kind, words))
        else:
            raise ExtractionError(f"{cell}: unparsed line in the extracted netlist: {line.strip()}")
    return lines[header[0]], ports, elements


def value(word, cell):
    match = NUMBER.fullmatch(word)
    if not match:
        raise ExtractionError(f"{cell}: unreadable value {word!r} in the extracted netlist")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def net_of(node):
    """Net of a node: extresist names the pieces of net Y as Y.t0 and Y.n0."""
    match = PIECE.fullmatch(node)
    return (match.group(1) if match else node).rstrip("#")


def pair_shares(first, second):
    """Pair two nets' node shares so that each node keeps its own share: (node, node, share).

    Walking both sides in order and taking the smaller remainder each step (the north-west corner
    rule) gives at most n + m - 1 capacitors where every pairing would give n * m.
    """
    first, second = sorted(first.items()), sorted(second.items())
    pairs, i, j = [], 0, 0
    left, right = first[0][1], second[0][1]
    while True:
        share = min(left, right)
        if share > 0:
            pairs.append((first[i][0], second[j][0], share))
        left, right = left - share, right - share
        if left <= right:
            i += 1
            if i == len(first):
                return pairs
            left = first[i][1]
        else:
            j += 1
            if j == len(second):
                return pairs
            right = second[j][1]


def spread_capacitance(lumped, networked, cell, substrate="sub"):
    """The resistor network with each lumped capacitor shared out over the nodes of its two nets.

    extresist gives every node of a network a capacitor to the substrate that carries the node's share
    of the whole net's capacitance, coupling included, and ext2spice keeps the lumped capacitors beside
    them, so every net would be counted about twice. Those substrate capacitors serve here only as the
    weights by which the lumped ones are shared out. Capacitors to the substrate stay on its own node.
    Returns (netlist, total farads).
    """
    header, _, elements = subcircuit(networked, cell)
    _, _, lumped_elements = subcircuit(lumped, cell)

    # Collect every node of every net
    nodes = defaultdict(dict)
    for kind, words in elements:
        for node in words[1:5] if kind == "mos" else words[1:3]:
            nodes[net_of(node)].setdefault(node, 0.0)
    nodes[net_of(substrate)] = {substrate: 0.0}

    # Weigh the network nodes
    for kind, words in elements:
        if kind != "C":
            continue
        pieces = [node for node in words[1:3] if PIECE.fullmatch(node)]
        if pieces and (len(pieces) == 2 or substrate not in words[1:3]):
            raise ExtractionError(f"{cell}: {words[0]} joins two nodes and neither is the substrate "
                                  f"{substrate}: {' '.join(words[:3])}")
        if pieces:
            nodes[net_of(pieces[0])][pieces[0]] += value(words[3], cell)

    def shares(net):
        found = nodes.get(net)
        if not found:
            raise ExtractionError(f"{cell}: net {net} of the lumped extraction is not in the resistor network")
        weighed = {node: weight for node, weight in found.items() if weight > 0}
        total = sum(weighed.values())
        if total > 0:
            return {node: weight / total for node, weight in weighed.items()}
        if len(found) == 1:
            return {next(iter(found)): 1.0}
        named = [node for node in found if node.rstrip("#") == net]
        if len(named) == 1:
            return {named[0]: 1.0}
        raise ExtractionError(f"{cell}: net {net} has several nodes and none with a weight")

    # Share out the lumped capacitors
    pairs, lumped_total = defaultdict(float), 0.0
    for kind, words in lumped_elements:
        if kind == "R":
            raise ExtractionError(f"{cell}: the lumped extraction holds a resistor, {words[0]}")
        if kind != "C":
            continue
        farads = value(words[3], cell)
        first, second = net_of(words[1]), net_of(words[2])
        if first == second:
            continue
        lumped_total += farads
        for node, other, share in pair_shares(shares(first), shares(second)):
            pairs[tuple(sorted((node, other)))] += farads * share

    kept = [" ".join(words) for kind, words in elements if kind != "C"]
    spread = [f"C{n} {a} {b} {farads * 1e15:.6g}f" for n, ((a, b), farads) in enumerate(sorted(pairs.items()))]
    netlist = "\n".join([header, *kept, *spread, ".ends", ""])
    return netlist, lumped_total


def tie_wells(text, cell):
    """Put the tapless cell's NWell on VDD and its substrate on VSS, as the row's TAP ties them."""
    header, ports, elements = subcircuit(text, cell)

    # Find the well pieces
    wells = {words[4] for kind, words in elements
             if kind == "mos" and TRANSISTOR.match(words[5]).group(1) == "pmos" and WELL.match(words[4])}

    # Refuse a well joined to anything but bodies
    for kind, words in elements:
        if kind == "mos":
            joined = [net for net in words[1:4] if net in wells]
            if joined:
                raise ExtractionError(f"{cell}: the NWell net {joined[0]} is a terminal of {words[0]}")
        elif kind == "R" and (words[1] in wells) != (words[2] in wells):
            raise ExtractionError(f"{cell}: {words[0]} joins the NWell to net "
                                  f"{words[2] if words[1] in wells else words[1]}")

    # Map the wells and substrate onto the rails
    def rail(net):
        return "VDD" if net in wells else "VSS" if net in SUBSTRATE else net

    kept, devices, resistors = [], 0, 0
    for kind, words in elements:
        if kind == "mos":
            words = [words[0], *map(rail, words[1:5]), words[5],
                     *(word for word in words[6:] if not word.lower().startswith("pre_layout=")), "pre_layout=0"]
            devices += 1
        else:
            # Drop a capacitor within one net, such as VSS metal over the substrate
            words = [words[0], rail(words[1]), rail(words[2]), *words[3:]]
            if words[1] == words[2] or kind == "C" and net_of(words[1]) == net_of(words[2]):
                continue
            resistors += kind == "R"
        kept.append(" ".join(words))
    if devices == 0:
        raise ExtractionError(f"{cell}: the extracted netlist holds no transistor")
    netlist = "\n".join([f"* {cell}: Magic RC extraction, with the NWell tied to VDD and the substrate to VSS",
                         header, *kept, ".ends", ""])
    check_bodies(netlist, cell)
    check_pre_layout(netlist, cell)
    return netlist, ports, devices, resistors


def check_pre_layout(text, cell):
    """Every MOS line sets pre_layout=0, as the kit's extraction writes them.

    The kit's MOS models default to pre_layout=1, which adds their own estimate of the layout's
    capacitance on top of the extracted capacitors.
    """
    _, _, elements = subcircuit(text, cell)
    for kind, words in elements:
        if kind != "mos":
            continue
        flags = [word.split("=", 1)[1] for word in words[6:] if word.lower().startswith("pre_layout=")]
        if flags != ["0"]:
            raise ExtractionError(f"{cell}: {words[0]} does not set pre_layout=0"
                                  + (f" (it sets pre_layout={'/'.join(flags)})" if flags else ""))


def check_bodies(text, cell):
    """Every PMOS body on VDD and every NMOS body on VSS."""
    _, _, elements = subcircuit(text, cell)
    for kind, words in elements:
        if kind != "mos":
            continue
        # A body on a piece of a rail is tied through the cell's own tap
        name, body, polarity = words[0], words[4], TRANSISTOR.match(words[5]).group(1)
        if PIECE.fullmatch(body) and net_of(body) in ("VDD", "VSS"):
            body = net_of(body)
        if polarity == "pmos" and body == "VSS":
            raise ExtractionError(f"{cell}: the NWell of {name} is tied to VSS, or {name} lies outside the NWell")
        if polarity == "pmos" and body != "VDD":
            raise ExtractionError(f"{cell}: the NWell of {name} floats on net {body}, which is not tied to VDD")
        if polarity == "nmos" and body != "VSS":
            raise ExtractionError(f"{cell}: the substrate of {name} is on net {body}, not on VSS")


def extract(cell, gds, folder):
    """RC netlist of one cell: (path, ports, transistors, resistors)."""
    gds, folder = Path(gds).resolve(), Path(folder).resolve()
    if not gds.is_file():
        raise ExtractionError(f"{cell}: no layout at {gds}")
    folder.mkdir(parents=True, exist_ok=True)
    lumped, output, extracted = (folder / f"{cell}.{kind}" for kind in ("lumped.spice", "magic.spice", "ext"))
    for old in (lumped, output, extracted, folder / f"{cell}.spice"):
        old.unlink(missing_ok=True)
    script = folder / f"{cell}.tcl"
    script.write_text(_MAGIC_SCRIPT.format(gds=gds, cell=cell, folder=folder))
    try:
        rc = kit_root() / "libs.tech" / "magic" / f"{KIT}.magicrc"
    except KitError as error:
        raise ExtractionError(str(error)) from None

    # Run Magic
    try:
        run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script)],
                             cwd=folder, capture_output=True, text=True, timeout=MAGIC_GUARD_SECONDS)
    except FileNotFoundError:
        raise ExtractionError("magic is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise ExtractionError(f"{cell}: magic did not finish in {MAGIC_GUARD_SECONDS} s") from None
    (folder / f"{cell}.magic.log").write_text(run.stdout + run.stderr)
    if "EXTRACTION DONE" not in run.stdout or not output.is_file() or not lumped.is_file():
        raise ExtractionError(f"{cell}: magic stopped before writing its netlists; see {folder}/{cell}.magic.log")

    # Share out the capacitors, tie the wells and write the netlist
    found = re.search(r'^substrate "([^"]+)"', extracted.read_text(), re.M) if extracted.is_file() else None
    if not found:
        raise ExtractionError(f"{cell}: magic wrote no substrate node; see {folder}/{cell}.ext")
    spread, _ = spread_capacitance(lumped.read_text(), output.read_text(), cell, found.group(1).rstrip("!"))
    text, ports, devices, resistors = tie_wells(spread, cell)
    if resistors == 0:
        raise ExtractionError(f"{cell}: the extraction holds no wire resistance")
    path = folder / f"{cell}.spice"
    path.write_text(text)
    return path, ports, devices, resistors


def main(argv=None):
    from .library import load

    parser = argparse.ArgumentParser(prog="amplegate-pex", description="Own RC extraction of the logic cells")
    parser.add_argument("--cells", default="library/cells.toml")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--out", default="build/pex")
    arguments = parser.parse_args(argv)

    failed = 0
    for entry in load(arguments.cells):
        if entry.role != "logic":
            continue
        try:
            netlist, _, devices, resistors = extract(entry.name, Path(arguments.gds) / f"{entry.name}.gds",
                                                     Path(arguments.out) / entry.name)
            print(f"{entry.name}: {devices} transistor fingers, {resistors} wire resistors in {netlist}")
        except ExtractionError as error:
            print(f"{entry.name}: {error}")
            failed += 1
    print(f"own RC extraction: {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
