# INV_8 cross-check against signoff's extraction

import argparse
import math
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import jinja2

from .kit import KitError, kit_root, spiceinit
from .pex import spice_lines

CELL = "INV_8"
PORTS = {"A", "Y", "VDD", "VSS"}
CORNER = "typ_1p20V_25C"
VDD = 1.2
LOAD_FF = 89.8
RAMP_PS = 100
TOLERANCE = 0.10
NGSPICE_GUARD_SECONDS = 300
BENCHES = Path(__file__).resolve().parent.parent / "benches"
DECK = "crosscheck.sp"

# figures the deck prints as "result NAME VALUE", in table order
FIGURES = {
    "cin_rise_ff": ("input capacitance, A rising", "fF"),
    "cin_fall_ff": ("input capacitance, A falling", "fF"),
    "cin_mean_ff": ("input capacitance, mean of both", "fF"),
    "delay_fall_ps": ("delay A to Y, Y falling", "ps"),
    "delay_rise_ps": ("delay A to Y, Y rising", "ps"),
}

RESULT = re.compile(r"^result\s+(\S+)(?:\s+(.*?))?\s*$")
TROUBLE = re.compile(r"^\s*(?:error|fatal)\b|\bfailed\b|due to error|no simulations run", re.IGNORECASE)


class CrosscheckError(RuntimeError):
    pass


@dataclass(frozen=True)
class Row:
    figure: str
    unit: str
    own: float
    signoff: float
    ratio: float
    passed: bool


def ports_of(netlist, label):
    """Port names of the netlist's .subckt INV_8, in its own order."""
    path = Path(netlist)
    where = f"{label} netlist {path}"
    if not path.is_file():
        raise CrosscheckError(f"{where}: no such file, so none of its figures can be measured")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CrosscheckError(f"{where}: unreadable ({error})") from None

    # Find exactly one cell header and its end
    words = [line.split() for line in spice_lines(text)]
    headers = [n for n, line in enumerate(words)
               if len(line) > 1 and line[0].lower() == ".subckt" and line[1].upper() == CELL]
    if not headers:
        raise CrosscheckError(f"{where}: no .subckt {CELL}, so none of its figures can be measured")
    if len(headers) > 1:
        raise CrosscheckError(f"{where}: {len(headers)} definitions of .subckt {CELL}")
    if not any(line and line[0].lower() == ".ends" for line in words[headers[0] + 1:]):
        raise CrosscheckError(f"{where}: .subckt {CELL} has no .ends")

    # Take the port names up to any parameters
    ports = []
    for word in words[headers[0]][2:]:
        if "=" in word or word.lower() == "params:":
            break
        ports.append(word.upper())
    if sorted(ports) != sorted(PORTS):
        raise CrosscheckError(f"{where}: ports {' '.join(ports) or 'none'} are not exactly "
                              f"{', '.join(sorted(PORTS))}")
    return ports


def write_deck(label, netlist, folder):
    """The bench for one netlist and the kit's .spiceinit, both in folder."""
    ports = ports_of(netlist, label)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in (folder / DECK, folder / "run.log"):
        stale.unlink(missing_ok=True)

    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(BENCHES), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True)
    text = environment.get_template(f"{DECK}.j2").render(
        cell=CELL, label=label, kit=kit_root(), netlist=Path(netlist).resolve(),
        nodes=ports, corner=CORNER, vdd=VDD, load_ff=LOAD_FF, ramp_ps=RAMP_PS)
    (folder / DECK).write_text(text)
    spiceinit(folder)
    return folder / DECK


def parse(text, where):
    """Figures from the result lines of one ngspice run; any trouble raises."""
    results, repeated = {}, set()
    for line in text.splitlines():
        match = RESULT.match(line.strip())
        if match:
            name = match.group(1)
            if name in results:
                repeated.add(name)
            results[name] = match.group(2) or ""
    trouble = [line.strip() for line in text.splitlines() if TROUBLE.search(line)]
    reason = f"; ngspice reported: {trouble[0]}" if trouble else ""

    # Read every figure
    figures = {}
    for name, (figure, unit) in FIGURES.items():
        if name not in results:
            raise CrosscheckError(f"{where}: no result for {figure} ({name}){reason}")
        if name in repeated:
            raise CrosscheckError(f"{where}: {figure} ({name}) printed more than once")
        try:
            value = float(results[name])
        except ValueError:
            raise CrosscheckError(f"{where}: {figure} ({name}) reads {results[name]!r}, "
                                  f"not a number{reason}") from None
        if not math.isfinite(value) or value <= 0:
            raise CrosscheckError(f"{where}: {figure} ({name}) is {value} {unit}, "
                                  f"which no working bench gives{reason}")
        figures[name] = value

    # Refuse a run that complained anyway
    if trouble:
        raise CrosscheckError(f"{where}: ngspice reported: {trouble[0]}")
    return figures


def simulate(label, netlist, folder):
    """Figures of one netlist from one ngspice run in folder."""
    where = f"{label} netlist {netlist}"
    try:
        deck = write_deck(label, netlist, folder)
    except KitError as error:
        raise CrosscheckError(f"{where}: {error}") from None

    # Run ngspice
    try:
        run = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True,
                             timeout=NGSPICE_GUARD_SECONDS)
    except FileNotFoundError:
        raise CrosscheckError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise CrosscheckError(f"{where}: ngspice did not finish in {NGSPICE_GUARD_SECONDS} s") from None
    output = run.stdout + run.stderr
    (deck.parent / "run.log").write_text(output)

    # Read the figures
    if not output.strip():
        raise CrosscheckError(f"{where}: ngspice printed nothing, so no figure was measured")
    figures = parse(output, where)
    if run.returncode != 0:
        raise CrosscheckError(f"{where}: ngspice exited with code {run.returncode}; see {deck.parent}/run.log")
    return figures


def compare(own, signoff):
    """One row per figure, own against signoff, which is the reference."""
    rows = []
    for name, (figure, unit) in FIGURES.items():
        ratio = own[name] / signoff[name]
        passed = abs(own[name] - signoff[name]) <= TOLERANCE * abs(signoff[name])
        rows.append(Row(figure, unit, own[name], signoff[name], ratio, passed))
    return rows


def table(rows):
    lines = ["| Figure | Own RC | Signoff c | Ratio | Result |", "|---|---|---|---|---|"]
    for row in rows:
        figure = f"{row.figure[0].upper()}{row.figure[1:]} ({row.unit})"
        lines.append(f"| {figure} | {row.own:.2f} | {row.signoff:.2f} | {row.ratio:.3f} "
                     f"| {'pass' if row.passed else 'FAIL'} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="amplegate-crosscheck",
                                     description=f"{CELL} input capacitance and delay on the own RC netlist "
                                                 "against signoff's extraction")
    parser.add_argument("--own", default=f"build/pex/{CELL}/{CELL}.spice")
    parser.add_argument("--signoff", default=f"build/calibration/signoff/{CELL}.spice")
    parser.add_argument("--out", default="build/crosscheck", help="folder for the two runs")
    parser.add_argument("--table", default="build/crosscheck.md")
    arguments = parser.parse_args(argv)

    # Drop an earlier table so that a failed run leaves none behind
    table_path = Path(arguments.table)
    table_path.unlink(missing_ok=True)

    # Simulate both netlists
    figures = {}
    try:
        for label, netlist in (("own", arguments.own), ("signoff", arguments.signoff)):
            folder = Path(arguments.out) / label
            print(f"{label}: simulating {netlist} in {folder}", flush=True)
            found = figures[label] = simulate(label, netlist, folder)
            print(f"{label}: input capacitance {found['cin_rise_ff']:.2f} fF rising, {found['cin_fall_ff']:.2f} fF "
                  f"falling; delay {found['delay_fall_ps']:.1f} ps Y falling, {found['delay_rise_ps']:.1f} ps Y rising",
                  flush=True)
    except CrosscheckError as error:
        print(f"cross-check: {error}")
        return 1

    # Compare and write the table
    rows = compare(figures["own"], figures["signoff"])
    text = table(rows)
    print(text, end="")
    table_path.parent.mkdir(parents=True, exist_ok=True)
    table_path.write_text(f"# {CELL} cross-check\n\n"
                          f"{CELL} was simulated at {CORNER} with a {RAMP_PS} ps input ramp and a load of "
                          f"{LOAD_FF} fF on the own RC netlist ({arguments.own}) and on signoff's "
                          f"c-mode extraction ({arguments.signoff}). A figure passes when it lies within "
                          f"{TOLERANCE:.0%} of signoff's value.\n\n{text}")
    missed = sum(not row.passed for row in rows)
    print(f"cross-check: {missed} of {len(rows)} figures differ from signoff's by more than "
          f"{TOLERANCE:.0%}; table in {table_path}")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
