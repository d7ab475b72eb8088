# Cell census of the block

import argparse
import re
import sys
from collections import Counter
from pathlib import Path

from .library import LibraryError, load

# Instance line of a gate netlist: master, instance, opening bracket
INSTANCE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s+(\\\S+|[A-Za-z_][A-Za-z0-9_$]*)\s*\(")
KEYWORDS = {"module", "input", "output", "inout", "wire", "assign", "endmodule", "reg", "supply0", "supply1"}


class CensusError(RuntimeError):
    pass


def census(netlist):
    """Instances of a flat gate netlist, counted by master."""
    path = Path(netlist)
    if not path.is_file():
        raise CensusError(f"no netlist at {path}")
    text = re.sub(r"/\*.*?\*/", "", path.read_text(), flags=re.DOTALL)
    text = re.sub(r"\(\*.*?\*\)", "", text, flags=re.DOTALL)
    if not re.search(r"^\s*module\s", text, re.MULTILINE) or "endmodule" not in text:
        raise CensusError(f"{path} holds no complete module")
    counts = Counter()
    for line in text.splitlines():
        found = INSTANCE.match(line)
        if found and found.group(1) not in KEYWORDS:
            counts[found.group(1)] += 1
    if not counts:
        raise CensusError(f"{path} holds no instances")
    return counts


def check(netlist, cells):
    """Counts by master; stops with the names of row cells that are absent or unknown."""
    counts = census(netlist)
    entries = load(cells)
    known = {entry.name for entry in entries}
    missing = [entry.name for entry in entries if entry.role == "logic" and counts[entry.name] == 0]
    foreign = sorted(name for name in counts if name not in known)
    if foreign:
        raise CensusError(f"{netlist} uses cells outside the library: {', '.join(foreign)}")
    if missing:
        raise CensusError(f"{netlist} lacks the row cells {', '.join(missing)}")
    return counts


def table(counts):
    lines = ["| Cell | Count |", "|---|---|"]
    lines += [f"| {name} | {counts[name]} |" for name in sorted(counts)]
    lines.append(f"| all | {sum(counts.values())} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="amplegate.block", description="Cell census of a block netlist")
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--cells", default="library/cells.toml")
    arguments = parser.parse_args(argv)
    try:
        counts = check(arguments.netlist, arguments.cells)
    except (CensusError, LibraryError, OSError) as error:
        print(f"census: {error}", file=sys.stderr)
        return 1
    print(table(counts))
    print(f"census: every row cell is used in {arguments.netlist}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
