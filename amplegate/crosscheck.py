# INV_8 cross-checks

import argparse
import math
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import jinja2

from . import liberty, summary
from .kit import NGSPICE_TROUBLE, KitError, kit_root, spiceinit
from .pex import spice_lines

CELL = "INV_8"
PORTS = {"A", "Y", "VDD", "VSS"}
CORNER = "typ_1p20V_25C"
VDD = 1.2
LOAD_FF = 89.8
RAMP_PS = 100
TOLERANCE = 0.10
SETTLED = 0.02
NGSPICE_GUARD_SECONDS = 300
BENCHES = Path(__file__).resolve().parent.parent / "benches"
DECK = "crosscheck.sp"

# point and limits of the figures check
SLEW_NS = 0.17
RAMP_SHARE = 0.6
MIDDLE = 3
POINTS = 7

# Specify delays are rounded to 1 ps (under 1% here), and INV_8's rise and fall lie only
# 3.8% apart at this point, so 2% still tells a swapped edge.
DELAY_LIMIT = 0.02
ENERGY_LIMIT = 0.05
ENERGY_FLOOR_FJ = 0.5
CAPACITANCE_LIMIT = 0.05

# Bilinear reading between grid points was 2.5 to 3% fast at the summary's point, and INV_8's
# rise and fall lie 9.6% apart there.
SUMMARY_LIMIT = 0.05

# figures the deck prints as "result NAME VALUE", in table order
FIGURES = {
    "cin_rise_ff": ("input capacitance, A rising", "fF"),
    "cin_fall_ff": ("input capacitance, A falling", "fF"),
    "cin_mean_ff": ("input capacitance, mean of both", "fF"),
    "delay_fall_ps": ("delay A to Y, Y falling", "ps"),
    "delay_rise_ps": ("delay A to Y, Y rising", "ps"),
}

# further results of the same deck, which may be zero or negative
SUPPLY = {
    "supply_fall_fc": ("VDD charge over the Y falling window", "fC"),
    "supply_rise_fc": ("VDD charge over the Y rising window", "fC"),
    "current_high_na": ("VDD current with Y settled high", "nA"),
    "current_low_na": ("VDD current with Y settled low", "nA"),
    "current_end_na": ("VDD current with Y settled high again", "nA"),
    "level_start_v": ("Y before A rises", "V"),
    "level_fall_v": ("Y at the end of its falling window", "V"),
    "level_rise_v": ("Y at the end of its rising window", "V"),
}

RESULT = re.compile(r"^result\s+(\S+)(?:\s+(.*?))?\s*$")

# view figure, its name and unit, the simulated figure it must match, relative limit and floor
CHECKS = (
    ("verilog_rise", "Verilog specify (A => Y), Y rising", "ps", "delay_rise_ps", DELAY_LIMIT, 0.0),
    ("verilog_fall", "Verilog specify (A => Y), Y falling", "ps", "delay_fall_ps", DELAY_LIMIT, 0.0),
    ("cell_rise", "Liberty cell_rise", "ps", "delay_rise_ps", DELAY_LIMIT, 0.0),
    ("cell_fall", "Liberty cell_fall", "ps", "delay_fall_ps", DELAY_LIMIT, 0.0),
    ("rise_power", "Liberty rise_power", "fJ", "energy_rise_fj", ENERGY_LIMIT, ENERGY_FLOOR_FJ),
    ("fall_power", "Liberty fall_power", "fJ", "energy_fall_fj", ENERGY_LIMIT, ENERGY_FLOOR_FJ),
    ("rise_capacitance", "Liberty rise_capacitance of A", "fF", "cin_rise_ff", CAPACITANCE_LIMIT, 0.0),
    ("fall_capacitance", "Liberty fall_capacitance of A", "fF", "cin_fall_ff", CAPACITANCE_LIMIT, 0.0),
)

SPECIFY_LINE = re.compile(r"\(\s*A\s*[-+]?=>\s*Y\s*\)\s*=\s*\(([^()]*)\)\s*;")
TIMESCALE = re.compile(r"`timescale\s+(\d+)\s*([munpf]?s)\b")


class CrosscheckError(RuntimeError):
    pass


@dataclass(frozen=True)
class Stimulus:
    """Input ramp and load of one run, with the edge times and settling window in ps."""
    ramp_ps: float
    load_ff: float
    first_ps: float = 1000
    second_ps: float = 4000
    window_ps: float = 2000
    stop_ps: float = 7000


SIGNOFF_STIMULUS = Stimulus(RAMP_PS, LOAD_FF)


@dataclass(frozen=True)
class Row:
    figure: str
    unit: str
    own: float
    signoff: float
    ratio: float
    passed: bool


@dataclass(frozen=True)
class Check:
    figure: str
    unit: str
    view: float
    simulated: float
    limit: str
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


def write_deck(label, netlist, folder, stimulus=SIGNOFF_STIMULUS):
    """The bench for one netlist and the kit's .spiceinit, both in folder."""
    ports = ports_of(netlist, label)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in (folder / DECK, folder / "run.log"):
        stale.unlink(missing_ok=True)

    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(BENCHES), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True)
    environment.filters["number"] = lambda value: f"{value:.6g}"
    text = environment.get_template(f"{DECK}.j2").render(
        cell=CELL, label=label, kit=kit_root(), netlist=Path(netlist).resolve(), nodes=ports, corner=CORNER,
        vdd=VDD, load=stimulus.load_ff, ramp=stimulus.ramp_ps, first=stimulus.first_ps, second=stimulus.second_ps,
        window=stimulus.window_ps, stop=stimulus.stop_ps)
    (folder / DECK).write_text(text)
    spiceinit(folder)
    return folder / DECK


def parse(text, where, names=FIGURES):
    """Figures from the result lines of one ngspice run; any trouble raises."""
    results, repeated = {}, set()
    for line in text.splitlines():
        match = RESULT.match(line.strip())
        if match:
            name = match.group(1)
            if name in results:
                repeated.add(name)
            results[name] = match.group(2) or ""
    trouble = [line.strip() for line in text.splitlines() if NGSPICE_TROUBLE.search(line)]
    reason = f"; ngspice reported: {trouble[0]}" if trouble else ""

    # Read every figure
    figures = {}
    for name, (figure, unit) in names.items():
        if name not in results:
            raise CrosscheckError(f"{where}: no result for {figure} ({name}){reason}")
        if name in repeated:
            raise CrosscheckError(f"{where}: {figure} ({name}) printed more than once")
        try:
            value = float(results[name])
        except ValueError:
            raise CrosscheckError(f"{where}: {figure} ({name}) reads {results[name]!r}, "
                                  f"not a number{reason}") from None
        if not math.isfinite(value) or (value <= 0 and name not in SUPPLY):
            raise CrosscheckError(f"{where}: {figure} ({name}) is {value} {unit}, "
                                  f"which no working bench gives{reason}")
        figures[name] = value

    # Refuse a run that complained anyway
    if trouble:
        raise CrosscheckError(f"{where}: ngspice reported: {trouble[0]}")
    return figures


def simulate(label, netlist, folder, stimulus=SIGNOFF_STIMULUS, names=FIGURES):
    """Figures of one netlist from one ngspice run in folder."""
    where = f"{label} netlist {netlist}"
    try:
        deck = write_deck(label, netlist, folder, stimulus)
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
    figures = parse(output, where, names)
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


# Liberty and Verilog figures against a second simulation

def read_text(path, kind):
    path = Path(path)
    if not path.is_file():
        raise CrosscheckError(f"{kind} {path}: no such file")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CrosscheckError(f"{kind} {path}: unreadable ({error})") from None
    if not text.strip():
        raise CrosscheckError(f"{kind} {path}: empty file")
    return text


def numbers(text, where):
    try:
        values = [float(word) for word in re.split(r"[,\s]+", text.strip()) if word]
    except ValueError:
        raise CrosscheckError(f"{where}: {text.strip()!r} is not a list of numbers") from None
    if not values or not all(math.isfinite(value) for value in values):
        raise CrosscheckError(f"{where}: {text.strip()!r} is not a list of finite numbers")
    return values


def number(text, where):
    values = numbers(text, where)
    if len(values) != 1:
        raise CrosscheckError(f"{where}: {text.strip()!r} is not one number")
    return values[0]


def read_liberty(path):
    """A Liberty file as nested dictionaries."""
    if not Path(path).is_file():
        raise CrosscheckError(f"Liberty {path}: no such file")
    try:
        return liberty.read(path)
    except liberty.LibertyError as error:
        raise CrosscheckError(f"Liberty {error}") from None


def only_arc(groups, kind, where):
    """The one group of the list that relates to A and carries no when condition."""
    found = [group for group in groups if group.get("related_pin") == "A" and not group.get("when")]
    if len(found) != 1:
        raise CrosscheckError(f"{where}: {len(found)} unconditioned {kind} groups related to A, not one")
    return found[0]


def liberty_figures(path):
    """Delays, energies and input capacitance of INV_8 at the middle table entry, in ps, fJ and fF."""
    where = f"Liberty {path}"
    cell = read_liberty(path).get("cells", {}).get(CELL)
    if cell is None:
        raise CrosscheckError(f"{where}: no cell {CELL}")
    pins = cell.get("pins", {})
    for pin in ("A", "Y"):
        if pin not in pins:
            raise CrosscheckError(f"{where}: cell {CELL} has no pin {pin}")
    timing = only_arc(pins["Y"].get("timing", []), "timing", f"{where}: {CELL} pin Y")
    power = only_arc(pins["Y"].get("internal_power", []), "internal_power", f"{where}: {CELL} pin Y")

    # Take the middle entry of each table, all at one slew and load
    figures, loads = {}, set()
    for group, names in ((timing, ("cell_rise", "cell_fall")), (power, ("rise_power", "fall_power"))):
        for name in names:
            table = group.get("tables", {}).get(name)
            if table is None:
                raise CrosscheckError(f"{where}: {CELL} A to Y has no {name} table")
            rows = table.get("values") or []
            if (len(table.get("index_1") or []) != POINTS or len(table.get("index_2") or []) != POINTS
                    or len(rows) != POINTS or any(len(row) != POINTS for row in rows)):
                raise CrosscheckError(f"{where}: {CELL} {name} is not a {POINTS} by {POINTS} table with its indices")
            if abs(table["index_1"][MIDDLE] - SLEW_NS) > 1e-6:
                raise CrosscheckError(f"{where}: {CELL} {name} has index_1 entry {MIDDLE} at "
                                      f"{table['index_1'][MIDDLE]} ns, not {SLEW_NS} ns")
            loads.add(table["index_2"][MIDDLE])
            figures[name] = table["values"][MIDDLE][MIDDLE] * 1000
    if len(loads) != 1:
        raise CrosscheckError(f"{where}: {CELL} tables differ in index_2 entry {MIDDLE} "
                              f"({', '.join(map(str, sorted(loads)))} pF)")
    load = loads.pop()
    if not load > 0:
        raise CrosscheckError(f"{where}: {CELL} middle load is {load} pF")
    figures["load_ff"] = round(load * 1000, 6)

    # Read the input capacitance
    for name in ("rise_capacitance", "fall_capacitance"):
        value = pins["A"].get(name)
        if value is None:
            raise CrosscheckError(f"{where}: {CELL} pin A has no {name}")
        figures[name] = value * 1000
    return figures


def verilog_delays(path):
    """Rise and fall delay of the (A => Y) specify line of the INV_8 model, in ps."""
    where = f"Verilog {path}"
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", read_text(path, "Verilog"), flags=re.S)
    module = re.search(rf"\bmodule\s+{CELL}\b(.*?)\bendmodule\b", text, re.S)
    if not module:
        raise CrosscheckError(f"{where}: no module {CELL}")
    scale = TIMESCALE.search(text)
    if not scale or (scale.group(1), scale.group(2)) != ("1", "ns"):
        raise CrosscheckError(f"{where}: no `timescale 1ns, so the unit of its delays is unknown")
    block = re.search(r"\bspecify\b(.*?)\bendspecify\b", module.group(1), re.S)
    lines = SPECIFY_LINE.findall(block.group(1)) if block else []
    if len(lines) != 1:
        raise CrosscheckError(f"{where}: {len(lines)} specify lines (A => Y) = (rise, fall), not one")
    values = lines[0].split(",")
    if len(values) != 2:
        raise CrosscheckError(f"{where}: (A => Y) holds {len(values)} delays, not rise and fall")
    rise, fall = (number(value, f"{where}: (A => Y)") for value in values)
    if rise <= 0 or fall <= 0:
        raise CrosscheckError(f"{where}: (A => Y) = ({rise}, {fall}) is not two positive delays")
    return {"verilog_rise": rise * 1000, "verilog_fall": fall * 1000}


def edge_energies(raw, stimulus, where):
    """Supply energy of each Y edge in fJ, less leakage, and less the load's C*V^2 when Y rises."""
    for name, level in (("level_start_v", VDD), ("level_fall_v", 0.0), ("level_rise_v", VDD)):
        if abs(raw[name] - level) > SETTLED * VDD:
            raise CrosscheckError(f"{where}: Y is at {raw[name]:.3f} V, not {level} V, where it should have "
                                  f"settled ({name})")

    # Subtract leakage at the settled currents before and after each switching point (nA times ps is 1e-6 fC)
    half, rest = stimulus.ramp_ps / 2, stimulus.window_ps - stimulus.ramp_ps / 2
    leak_fall = (raw["current_high_na"] * half + raw["current_low_na"] * rest) * 1e-6
    leak_rise = (raw["current_low_na"] * half + raw["current_end_na"] * rest) * 1e-6
    return {"energy_fall_fj": VDD * (raw["supply_fall_fc"] - leak_fall),
            "energy_rise_fj": VDD * (raw["supply_rise_fc"] - leak_rise) - stimulus.load_ff * VDD ** 2}


def simulate_figures(netlist, folder, load_ff):
    """Delays, edge energies and input capacitance of the own netlist at the check point."""
    stimulus = Stimulus(ramp_ps=round(SLEW_NS / RAMP_SHARE * 1000, 3), load_ff=load_ff)
    raw = simulate("own", netlist, folder, stimulus, FIGURES | SUPPLY)
    figures = {name: raw[name] for name in ("delay_rise_ps", "delay_fall_ps", "cin_rise_ff", "cin_fall_ff")}
    return figures | edge_energies(raw, stimulus, f"own netlist {netlist}")


def compare_figures(views, simulated):
    """One check per view figure against the simulated one, which is the reference."""
    checks = []
    for key, figure, unit, reference, limit, floor in CHECKS:
        view, value = views[key], simulated[reference]
        passed = abs(view - value) <= max(limit * abs(value), floor)
        text = f"{limit:.0%}" + (f" or {floor} {unit}" if floor else "")
        checks.append(Check(figure, unit, view, value, text, passed))
    return checks


def summary_checks(liberty_path, netlist, folder):
    """The summary's delays, read between grid points, against a run at their own point."""
    # Interpolate the unconditioned A to Y tables
    where = f"Liberty {liberty_path}"
    cell = read_liberty(liberty_path)["cells"].get(CELL)
    if cell is None or "Y" not in cell["pins"]:
        raise CrosscheckError(f"{where}: no interpolated {CELL} delay, for it has no cell {CELL} with pin Y")
    timing = only_arc(cell["pins"]["Y"]["timing"], "timing", f"{where}: {CELL} pin Y")
    try:
        views = {edge: summary.interpolate(timing["tables"][edge], summary.SLEW_NS, LOAD_FF / 1e3, where) * 1e3
                 for edge in ("cell_rise", "cell_fall")}
    except (summary.SummaryError, KeyError) as error:
        raise CrosscheckError(f"{where}: no interpolated {CELL} delay ({error})") from None

    # Simulate that point
    stimulus = Stimulus(ramp_ps=round(summary.SLEW_NS / RAMP_SHARE * 1000, 3), load_ff=LOAD_FF)
    simulated = simulate("own", netlist, folder, stimulus)
    checks = []
    for edge, reference, name in (("cell_rise", "delay_rise_ps", "Y rising"), ("cell_fall", "delay_fall_ps", "Y falling")):
        passed = abs(views[edge] - simulated[reference]) <= SUMMARY_LIMIT * simulated[reference]
        checks.append(Check(f"Summary delay at {summary.SLEW_NS} ns and {LOAD_FF} fF, {name}", "ps", views[edge],
                            simulated[reference], f"{SUMMARY_LIMIT:.0%}", passed))
    return checks


def figures_table(checks):
    lines = ["| Figure | View | Simulated | Ratio | Limit | Result |", "|---|---|---|---|---|---|"]
    for check in checks:
        ratio = f"{check.view / check.simulated:.3f}" if check.simulated else "-"
        lines.append(f"| {check.figure} ({check.unit}) | {check.view:.2f} | {check.simulated:.2f} | {ratio} "
                     f"| {check.limit} | {'pass' if check.passed else 'FAIL'} |")
    return "\n".join(lines) + "\n"


def figures_main(argv):
    parser = argparse.ArgumentParser(prog="amplegate-crosscheck figures",
                                     description=f"Liberty and Verilog figures of {CELL} against a second simulation")
    parser.add_argument("--netlist", default=f"build/pex/{CELL}/{CELL}.spice")
    parser.add_argument("--liberty", default=f"build/views/lib/amplegate_{CORNER}.lib")
    parser.add_argument("--verilog", default=f"build/views/verilog/{CELL}.v")
    parser.add_argument("--out", default="build/crosscheck/figures", help="folder for the run")
    parser.add_argument("--table", default="build/crosscheck-figures.md")
    arguments = parser.parse_args(argv)
    table_path = Path(arguments.table)
    table_path.unlink(missing_ok=True)

    # Read the views and simulate their point
    try:
        print(f"figures: reading {arguments.liberty} and {arguments.verilog}", flush=True)
        views = liberty_figures(arguments.liberty) | verilog_delays(arguments.verilog)
        print(f"figures: simulating {arguments.netlist} at {SLEW_NS} ns slew and {views['load_ff']:g} fF "
              f"in {arguments.out}", flush=True)
        simulated = simulate_figures(arguments.netlist, arguments.out, views["load_ff"])
        print(f"figures: simulating {arguments.netlist} at the summary's point, {LOAD_FF} fF", flush=True)
        interpolated = summary_checks(arguments.liberty, arguments.netlist, Path(arguments.out) / "summary")
    except CrosscheckError as error:
        print(f"figures: {error}")
        return 1

    # Compare and write the table
    checks = compare_figures(views, simulated) + interpolated
    text = figures_table(checks)
    print(text, end="")
    table_path.parent.mkdir(parents=True, exist_ok=True)
    table_path.write_text(
        f"# {CELL} Liberty and Verilog figures\n\n"
        f"{CELL} was simulated at {CORNER} on the own RC netlist ({arguments.netlist}) with a {SLEW_NS} ns "
        f"input slew (20% to 80% of a straight ramp) and a load of {views['load_ff']:g} fF, the middle entry of "
        f"the tables in {arguments.liberty}. Each figure of that file and of {arguments.verilog} is compared "
        "with the simulation. An energy is the VDD supply energy of one Y edge less leakage, and less the "
        "load's C*V^2 when Y rises. The summary rows compare the delays that the kit comparison reads "
        f"between grid points with a second run at {LOAD_FF} fF, four times the input capacitance of "
        "sg13g2_inv_8, and a 0.1 ns input slew.\n\n" + text)
    missed = sum(not check.passed for check in checks)
    print(f"figures: {missed} of {len(checks)} figures miss their limit; table in {table_path}")
    return 1 if missed else 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv[:1] == ["figures"]:
        return figures_main(argv[1:])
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
