# Own RC extraction

import argparse
import re
import subprocess
import sys
from pathlib import Path

from .kit import KIT, KitError, kit_root

MAGIC_GUARD_SECONDS = 600
TRANSISTOR = re.compile(r"sg13_(?:lv|hv)_(nmos|pmos)$")
WELL = re.compile(r"w_n?\d+_n?\d+(?:\.t\d+)?#?$")
SUBSTRATE = ("sub", "sub#", "VSUBS")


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
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice extresist on
ext2spice -o {folder}/{cell}.magic.spice
puts "EXTRACTION DONE"
quit -noprompt
"""


def _body(text, cell):
    """Header words and element lines of the cell's .subckt, continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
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


def tie_wells(text, cell):
    """Put the tapless cell's NWell on VDD and its substrate on VSS, as the row's TAP ties them."""
    header, ports, elements = _body(text, cell)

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
            words = [words[0], *map(rail, words[1:5]), *words[5:]]
            devices += 1
        else:
            words = [words[0], rail(words[1]), rail(words[2]), *words[3:]]
            if words[1] == words[2]:
                continue
            resistors += kind == "R"
        kept.append(" ".join(words))
    if devices == 0:
        raise ExtractionError(f"{cell}: the extracted netlist holds no transistor")
    netlist = "\n".join([f"* {cell}: Magic RC extraction, with the NWell tied to VDD and the substrate to VSS",
                         header, *kept, ".ends", ""])
    check_bodies(netlist, cell)
    return netlist, ports, devices, resistors


def check_bodies(text, cell):
    """Every PMOS body on VDD and every NMOS body on VSS."""
    _, _, elements = _body(text, cell)
    for kind, words in elements:
        if kind != "mos":
            continue
        name, body, polarity = words[0], words[4], TRANSISTOR.match(words[5]).group(1)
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
    output = folder / f"{cell}.magic.spice"
    if "EXTRACTION DONE" not in run.stdout or not output.is_file():
        raise ExtractionError(f"{cell}: magic stopped before writing its netlist; see {folder}/{cell}.magic.log")

    # Tie the wells and write the netlist
    text, ports, devices, resistors = tie_wells(output.read_text(), cell)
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
