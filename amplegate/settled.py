# Settled-edge check

import argparse
import os
import re
import sys
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from . import characterise, liberty, library
from .characterise import CharacteriseError
from .function import FunctionError, parse

RELATIVE = 0.05
ABSOLUTE_PS = 2.0
ABSOLUTE_FJ = 0.5
LIMIT = f"{RELATIVE:.0%} or {ABSOLUTE_PS:g} ps"
ENERGY_LIMIT = f"{RELATIVE:.0%} or {ABSOLUTE_FJ:g} fJ"

# Energy runs: a fixed 10 ps step for 300 ns from the input edge. The mean VDD current over the
# second half of the run must lie so close to the new state's settled current that the
# difference over the whole run, times VDD, is under half the absolute limit.
ENERGY_STEP_PS = 10
ENERGY_RUN_NS = 300
ENERGY_LATE_FJ = 0.25
ROUNDING = 0.005
START_NS = 0.05
FINISH_NS = 0.02
STEP_LIMIT_PS = 0.25
SETTLED = 0.02
KEYS = ("name", "cell", "pin", "output", "edge", "figure", "corner", "slew_ns", "load_ff", "state", "when")
REQUIRED = ("name", "cell", "pin", "figure", "corner", "slew_ns", "load_ff", "state")
EDGES = ("rise", "fall")
FIGURES = ("delay", "transition", "energy")
ENERGY_MEASURES = ("supply", "current", "late", "level")
ENERGY_RESULT = re.compile(r"^(energy1|energy2)\s+(.*)$")
MEASURES = ("delay", "transition", "level_before", "level_after")
RESULT = re.compile(r"^settled\s+(.*)$")
PENDING_KEY = re.compile(r"settled:(\S+)")
NAME = re.compile(r"[A-Za-z0-9_.-]+")


class SettledError(RuntimeError):
    pass


@dataclass(frozen=True)
class Case:
    name: str
    cell: str
    pin: str
    output: str
    edge: str
    figure: str
    corner: str
    slew_ns: float
    load_ff: float
    state: tuple
    conditioned: bool = False

    @property
    def table(self):
        if self.figure == "energy":
            return "rise_power + fall_power"
        return f"cell_{self.edge}" if self.figure == "delay" else f"{self.edge}_transition"

    @property
    def unit(self):
        return "fJ" if self.figure == "energy" else "ps"

    @property
    def limit(self):
        return ENERGY_LIMIT if self.figure == "energy" else LIMIT

    @property
    def side(self):
        return dict(self.state)

    @property
    def when(self):
        return characterise.when(self.side)


@dataclass(frozen=True)
class Result:
    """A case's Liberty value and its simulated value, in ps or fJ."""
    case: Case
    liberty: float
    settled: float = None
    problem: str = None

    @property
    def error(self):
        return (self.liberty - self.settled) / abs(self.settled)

    @property
    def agrees(self):
        floor = ABSOLUTE_FJ if self.case.figure == "energy" else ABSOLUTE_PS
        return self.problem is None and within(self.liberty, self.settled, floor)


def within(liberty, settled, floor=ABSOLUTE_PS):
    """The Liberty value within 5% of the simulated one or within the floor (2 ps), whichever is larger."""
    return abs(liberty - settled) <= max(RELATIVE * abs(settled), floor)


# Case file

def _positive(raw, key, where):
    value = raw[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise SettledError(f"{where}: {key} {value!r} is not a positive number")
    return float(value)


def _text(raw, key, where, choices=None):
    value = raw[key]
    if not isinstance(value, str) or not value:
        raise SettledError(f"{where}: {key} {value!r} is not a name")
    if choices and value not in choices:
        raise SettledError(f"{where}: {key} {value!r} is not one of {', '.join(choices)}")
    return value


def _state(raw, function, pin, output, where):
    """Side levels in the function's input order, checked to name every other input and to sensitise the arc."""
    state = raw["state"]
    if not isinstance(state, dict):
        raise SettledError(f"{where}: state {state!r} is not a table of input levels")
    others = [name for name in function.inputs if name != pin]
    stray = sorted(set(state) - set(others))
    if stray:
        raise SettledError(f"{where}: state names {', '.join(stray)}, which is no side input of {pin} "
                           f"(side inputs: {', '.join(others) or 'none'})")
    missing = [name for name in others if name not in state]
    if missing:
        raise SettledError(f"{where}: state gives no level for {', '.join(missing)}")
    for name, level in state.items():
        if isinstance(level, bool) or level not in (0, 1):
            raise SettledError(f"{where}: state level {name} = {level!r} is not 0 or 1")
    side = {name: state[name] for name in others}
    low = characterise.evaluate(function, {**side, pin: 0})[output]
    high = characterise.evaluate(function, {**side, pin: 1})[output]
    if low == high:
        raise SettledError(f"{where}: state {characterise.when(side)} holds {output} at {low} whatever {pin} does, "
                           "so it does not sensitise the arc")
    return tuple(side.items())


def read_case(raw, number, corners, entries, source):
    where = f"{source}, edge {number}"
    if not isinstance(raw, dict):
        raise SettledError(f"{where}: an edge is not a table")
    if isinstance(raw.get("name"), str):
        where = f"{source}, edge {raw['name']}"
    library.check_keys(raw, where, KEYS, REQUIRED, error=SettledError)
    name = _text(raw, "name", where)
    if not NAME.fullmatch(name):
        raise SettledError(f"{where}: name {name!r} holds characters other than letters, digits, '_', '.' and '-'")

    # Check the cell, pins and corner
    cell = _text(raw, "cell", where)
    if cell not in entries:
        raise SettledError(f"{where}: {cell} is no logic cell of the cell list")
    function = parse(entries[cell].function)
    pin = _text(raw, "pin", where)
    if pin not in function.inputs:
        raise SettledError(f"{where}: {pin} is no input of {cell} (inputs: {', '.join(function.inputs)})")
    output = raw.get("output", "Y")
    if not isinstance(output, str) or output not in function.outputs:
        raise SettledError(f"{where}: output {output!r} is no output of {cell}")
    corner = _text(raw, "corner", where)
    if corner not in corners:
        raise SettledError(f"{where}: corner {corner} is not in the limits file (corners: {', '.join(corners)})")

    # Check the edge, figure and point
    figure = _text(raw, "figure", where, FIGURES)
    if figure == "energy":
        if "edge" in raw:
            raise SettledError(f"{where}: an energy case takes both edges, so it names no edge")
        edge = None
    elif "edge" not in raw:
        raise SettledError(f"{where}: a {figure} case lacks the key edge")
    else:
        edge = _text(raw, "edge", where, EDGES)
    slew, load = _positive(raw, "slew_ns", where), _positive(raw, "load_ff", where)
    conditioned = raw.get("when", False)
    if not isinstance(conditioned, bool):
        raise SettledError(f"{where}: when {conditioned!r} is not true or false")
    state = _state(raw, function, pin, output, where)
    return Case(name, cell, pin, output, edge, figure, corner, slew, load, state, conditioned)


def load_cases(path, corners, entries):
    """The [[edge]] rows of a case file, each checked against the corners and the cell list."""
    return library.read_tables(path, lambda raw, number, source: read_case(raw, number, corners, entries, source),
                               SettledError, "case file", "rows", "edge", table="edge")


# Liberty

def read_liberty(path):
    path = Path(path)
    if not path.is_file():
        raise SettledError(f"{path}: no such Liberty file")
    try:
        return liberty.read(path)
    except liberty.LibertyError as error:
        raise SettledError(str(error)) from None


def _index(values, wanted, scale, what, unit, where):
    for number, value in enumerate(values):
        if abs(value * scale - wanted) <= ROUNDING * wanted:
            return number
    points = ", ".join(f"{value * scale:g}" for value in values)
    raise SettledError(f"{where}: {what} {wanted:g} {unit} is no index point of the table ({points} {unit})")


def liberty_entry(case, data):
    """The case's table entry in ns, or its rise plus fall energy in pJ, and its row and column,
    from a Liberty read by liberty.read()."""
    where = f"{case.name}: {data.get('path', 'Liberty')}"
    cell = data["cells"].get(case.cell)
    if cell is None:
        raise SettledError(f"{where}: no cell {case.cell}")
    pin = cell["pins"].get(case.output)
    if pin is None:
        raise SettledError(f"{where}: {case.cell} has no pin {case.output}")

    # Pick the unconditioned group, or the one whose when matches the state
    groups = [group for group in pin["internal_power" if case.figure == "energy" else "timing"]
              if group["related_pin"] == case.pin]
    if case.conditioned:
        literals = set(case.when.split("&"))
        found = [group for group in groups if group["when"] and set(group["when"].split("&")) == literals]
        kind = f"{'internal_power' if case.figure == 'energy' else 'timing'} group when {case.when}"
    else:
        found = [group for group in groups if group["when"] is None]
        kind = f"unconditioned {'internal_power' if case.figure == 'energy' else 'timing'} group"
    if len(found) != 1:
        known = ", ".join(group["when"] for group in groups if group["when"]) or "none"
        raise SettledError(f"{where}: {case.cell} has {len(found)} {kind} from {case.pin} to {case.output}, "
                           f"not one (when groups: {known})")

    # Find the grid point, in each table that the figure sums
    names = ("rise_power", "fall_power") if case.figure == "energy" else (case.table,)
    value = 0.0
    for name in names:
        table = found[0]["tables"].get(name)
        if table is None:
            raise SettledError(f"{where}: {case.cell} {case.pin} to {case.output} has no {name} table")
        row = _index(table["index_1"], case.slew_ns, 1, "slew", "ns", where)
        column = _index(table["index_2"], case.load_ff, 1000, "load", "fF", where)
        value += table["values"][row][column]
    return value, row, column


# Bench

@dataclass(frozen=True)
class Job:
    name: str
    deck: str
    folder: str
    vdd: float
    rising: bool
    energy: tuple = None


def deck(case, corner, entry, ports, netlist):
    """The bench of one case: one straight input ramp from the operating point."""
    function = parse(entry.function)
    vdd = corner.vdd
    side = case.side

    # Take the input to the level that gives the case's output edge
    high = characterise.evaluate(function, {**side, case.pin: 1})[case.output]
    target = 1 if case.edge == "rise" else 0
    input_high = 1 if high == target else 0
    ramp_ns = case.slew_ns / characterise.RAMP_SHARE
    stop_ns = START_NS + characterise.window_ns(case.slew_ns, case.load_ff, entry.drive)
    low_level, high_level = characterise.SLEW_LOW * vdd, characterise.SLEW_HIGH * vdd
    rising = case.edge == "rise"
    return characterise._render(
        "settled.sp.j2", cell=case.cell, pin=case.pin, output=case.output, edge=case.edge, corner=corner.name,
        state=characterise.state_name(side), models=characterise.model_library(corner), section=corner.section,
        netlist=Path(netlist).resolve(), temp=corner.temp, vdd=vdd, nodes=ports, load=f"{case.load_ff:g}f",
        side=[(name, vdd if level else 0) for name, level in side.items()],
        first=vdd * (1 - input_high), last=vdd * input_high, input_edge="rise" if input_high else "fall",
        start=f"{START_NS:g}n", end=f"{START_NS + ramp_ns:.6g}n", stop=f"{stop_ns:.6g}n",
        finish=f"{stop_ns + FINISH_NS:.6g}n", limit=f"{STEP_LIMIT_PS:g}p", half=vdd / 2,
        from_level=f"{low_level if rising else high_level:.6g}", to_level=f"{high_level if rising else low_level:.6g}")


def energy_deck(case, corner, entry, ports, netlist):
    """The bench of an energy case: one long run for each edge from its operating point."""
    vdd = corner.vdd
    stop_ns = START_NS + ENERGY_RUN_NS
    return characterise._render(
        "settled_energy.sp.j2", cell=case.cell, pin=case.pin, output=case.output, corner=corner.name,
        state=characterise.state_name(case.side), models=characterise.model_library(corner), section=corner.section,
        netlist=Path(netlist).resolve(), temp=corner.temp, vdd=vdd, nodes=ports, load=f"{case.load_ff:g}f",
        side=[(name, vdd if level else 0) for name, level in case.side.items()], start=f"{START_NS:g}n",
        end=f"{START_NS + case.slew_ns / characterise.RAMP_SHARE:.6g}n", stop=f"{stop_ns:g}n",
        late=f"{START_NS + ENERGY_RUN_NS / 2:g}n", finish=f"{stop_ns + FINISH_NS:g}n", limit=f"{ENERGY_STEP_PS:g}p")


def parse_energy(output, where):
    """The measures of both runs of an energy case."""
    found = {}
    for line in output.splitlines():
        match = ENERGY_RESULT.match(line.strip())
        if not match:
            continue
        if match.group(1) in found:
            raise SettledError(f"{where}: ngspice printed the {match.group(1)} run twice")
        try:
            values = characterise._numbers(match.group(2).split(), len(ENERGY_MEASURES), where, line)
        except CharacteriseError as error:
            raise SettledError(str(error)) from None
        found[match.group(1)] = dict(zip(ENERGY_MEASURES, values))
    for run in ("energy1", "energy2"):
        if run not in found:
            raise SettledError(f"{where}: ngspice printed no {run} result")
    return found


def energy_figure(runs, vdd, rising, slew_ns, load_ff, where):
    """Rise plus fall internal energy in fJ, as the characterisation defines it.

    energy1 is the run with the input rising, and rising tells that the output rises with it.
    """
    half = slew_ns / characterise.RAMP_SHARE / 2 * 1e-9
    span = ENERGY_RUN_NS * 1e-9
    total = 0.0
    for run, other, output_rises in (("energy1", "energy2", rising), ("energy2", "energy1", not rising)):
        before, after = runs[run]["current"], runs[other]["current"]

        # Check the output's rail and the settled current at the end
        level = runs[run]["level"]
        expected = vdd if output_rises else 0.0
        if abs(level - expected) > SETTLED * vdd:
            raise SettledError(f"{where}: the output is at {level:.3f} V, not {expected:.2f} V, at the end of {run}")
        left = abs(runs[run]["late"] - after) * span * vdd * 1e15
        if left > ENERGY_LATE_FJ:
            raise SettledError(f"{where}: the mean VDD current late in {run} is {-runs[run]['late']:.4g} A against "
                               f"the settled {-after:.4g} A, so about {left:.3g} fJ would be left out")

        # Take out the settled leakage and, on a rising output, the load's charge
        energy = -vdd * (runs[run]["supply"] - before * half - after * (span - half))
        if output_rises:
            energy -= load_ff * 1e-15 * vdd * vdd
        total += energy
    return {"energy": total * 1e15}


def parse_result(output, where):
    """The four measures of the run's one result line."""
    lines = [match.group(1) for line in output.splitlines() if (match := RESULT.match(line.strip()))]
    if not lines:
        raise SettledError(f"{where}: ngspice printed no result line")
    if len(lines) > 1:
        raise SettledError(f"{where}: ngspice printed {len(lines)} result lines, not one")
    try:
        values = characterise._numbers(lines[0].split(), len(MEASURES), where, f"settled {lines[0]}")
    except CharacteriseError as error:
        raise SettledError(str(error)) from None
    return dict(zip(MEASURES, values))


def figures(measures, vdd, rising, where):
    """Delay and transition in ps, once the output is seen on one rail before the edge and the other at the stop."""
    before, after = (0.0, vdd) if rising else (vdd, 0.0)
    for name, expected in (("level_before", before), ("level_after", after)):
        if abs(measures[name] - expected) > SETTLED * vdd:
            raise SettledError(f"{where}: the output is at {measures[name]:.3f} V, not {expected:.2f} V, "
                               f"{'before the edge' if name == 'level_before' else 'at the stop'}")
    if measures["transition"] <= 0:
        raise SettledError(f"{where}: the transition is {measures['transition']:.4g} s, which no working edge gives")
    return {"delay": measures["delay"] * 1e12, "transition": measures["transition"] * 1e12}


def run(job):
    """Figures of one case from its own ngspice run."""
    try:
        output = characterise.run_ngspice(job.deck, job.folder, job.name)
    except CharacteriseError as error:
        raise SettledError(str(error)) from None
    if job.energy:
        return energy_figure(parse_energy(output, job.name), job.vdd, job.rising, *job.energy, job.name)
    return figures(parse_result(output, job.name), job.vdd, job.rising, job.name)


# Verdict

def listed_misses(pending):
    """{case name: reason} of the settled rows of the pending list."""
    return {key[0]: reason for key, reason in library.listed_rows(pending, PENDING_KEY, SettledError).items()}


def outcome(result, misses):
    if result.problem is not None:
        return "error"
    if result.agrees:
        return "agrees"
    return "listed miss" if result.case.name in misses else "MISS"


def verdict(results, misses):
    """Failure lines: errors, unlisted misses, and listed rows that now agree or name no case."""
    failures = []
    for result in results:
        name = result.case.name
        if result.problem is not None:
            failures.append(result.problem)
        elif not result.agrees and name not in misses:
            case = result.case
            failures.append(f"{name}: Liberty {shown(result.liberty, case)} {case.unit} against "
                            f"{shown(result.settled, case)} {case.unit} settled ({result.error:+.1%}), "
                            f"outside {case.limit}")
        elif result.agrees and name in misses:
            failures.append(f"settled:{name} is listed but now agrees: remove the row")
    names = {result.case.name for result in results}
    failures += [f"settled:{name} names no case" for name in sorted(misses) if name not in names]
    return failures


def shown(value, case):
    return f"{value:.2f}" if case.figure == "energy" else f"{value:.1f}"


def table(results, misses):
    lines = ["| Name | Corner | Slew (ns) | Load (fF) | Figure | Unit | Liberty | Settled | Error (%) | Result |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for result in results:
        case = result.case
        figure = case.table + (f" when {case.when}" if case.conditioned else "")
        if result.problem is None:
            settled, error = shown(result.settled, case), f"{result.error * 100:+.1f}"
        else:
            settled, error = "-", "-"
        lines.append(f"| {case.name} | {case.corner} | {case.slew_ns:g} | {case.load_ff:g} | {figure} | {case.unit} "
                     f"| {shown(result.liberty, case)} | {settled} | {error} | {outcome(result, misses)} |")
    return "\n".join(lines) + "\n"


def report(text, liberty_folder, pending):
    return ("# Settled edges\n\n"
            "Each row is one Liberty table entry simulated again as the first edge after the operating point "
            "of its starting input state, with the side inputs held at the listed state. An energy row is the "
            f"rise plus fall internal energy of one {ENERGY_RUN_NS:g} ns run for each edge with a fixed "
            f"{ENERGY_STEP_PS:g} ps step, less the settled leakage and the load's charge. The Liberty tables "
            f"are read from {liberty_folder}. A row agrees when the Liberty value lies within {LIMIT} "
            f"({ENERGY_LIMIT} for energy) of the simulated one, whichever is larger. A listed miss is a row of "
            f"{pending}.\n\n" + text)


# Command

def prepare(arguments):
    """The cases, their Liberty values and their benches, or an error before any run."""
    corners = characterise.corners(arguments.limits)
    try:
        entries = {entry.name: entry for entry in library.load(arguments.cells) if entry.role == "logic"}
    except library.LibraryError as error:
        raise SettledError(str(error)) from None
    cases = load_cases(arguments.cases, corners, entries)
    misses = listed_misses(arguments.pending)
    libraries, jobs, values = {}, [], []
    for case in cases:
        if case.corner not in libraries:
            path = Path(arguments.liberty_folder) / f"amplegate_{case.corner}.lib"
            print(f"settled: reading {path}", flush=True)
            libraries[case.corner] = read_liberty(path)
        value, _, _ = liberty_entry(case, libraries[case.corner])
        entry, corner = entries[case.cell], corners[case.corner]
        netlist = characterise.netlist_path(arguments.netlists, case.cell)
        ports = characterise.netlist_ports(netlist, case.cell, parse(entry.function))
        folder = str(Path(arguments.out) / case.name)
        if case.figure == "energy":
            function = parse(entry.function)
            rises = characterise.evaluate(function, {**case.side, case.pin: 1})[case.output] == 1
            jobs.append(Job(case.name, energy_deck(case, corner, entry, ports, netlist), folder, corner.vdd, rises,
                            (case.slew_ns, case.load_ff)))
        else:
            jobs.append(Job(case.name, deck(case, corner, entry, ports, netlist), folder, corner.vdd,
                            case.edge == "rise"))
        values.append(value * 1000)
    return cases, values, jobs, misses


def simulate(cases, values, jobs, workers):
    """Every case's run over a pool of workers, reported as each ends and returned in case order."""
    results = [None] * len(cases)
    with ProcessPoolExecutor(max_workers=workers) as pool:
        running = {pool.submit(run, job): number for number, job in enumerate(jobs)}
        for done, future in enumerate(as_completed(running), 1):
            number = running[future]
            case = cases[number]
            try:
                settled = future.result()[case.figure]
                results[number] = Result(case, values[number], settled)
                note = (f"{case.name}: {shown(settled, case)} {case.unit} settled against "
                        f"{shown(values[number], case)} {case.unit} in the Liberty")
            except (SettledError, CharacteriseError) as error:
                results[number] = Result(case, values[number], problem=str(error))
                note = str(error)
            print(f"settled: [{done}/{len(jobs)}] {note}", flush=True)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="amplegate-settled",
                                     description="Liberty table entries against the same edge simulated from "
                                                 "its operating point")
    parser.add_argument("--cases", default="tests/cases/settled_edges.toml")
    parser.add_argument("--cells", default="library/cells.toml")
    parser.add_argument("--limits", default=characterise.LIMITS)
    parser.add_argument("--liberty-folder", default="build/views/lib")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--out", default="build/settled", help="folder for one run folder per case")
    parser.add_argument("--table", default="build/settled-edges.md")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    arguments = parser.parse_args(argv)
    table_path = Path(arguments.table)
    table_path.unlink(missing_ok=True)
    if arguments.jobs < 1:
        print(f"settled: --jobs {arguments.jobs} is not a number of workers", file=sys.stderr)
        return 1

    # Read everything before the first run
    try:
        cases, values, jobs, misses = prepare(arguments)
    except (SettledError, CharacteriseError, FunctionError) as error:
        print(f"settled: {error}", file=sys.stderr)
        return 1

    # Simulate, then judge
    print(f"settled: {len(jobs)} cases on {min(arguments.jobs, len(jobs))} workers in {arguments.out}", flush=True)
    results = simulate(cases, values, jobs, arguments.jobs)
    text = table(results, misses)
    print(text, end="", flush=True)
    table_path.parent.mkdir(parents=True, exist_ok=True)
    table_path.write_text(report(text, arguments.liberty_folder, arguments.pending))
    failures = verdict(results, misses)
    for line in failures:
        print(f"settled: {line}", file=sys.stderr)
    agreeing = sum(result.agrees for result in results)
    listed = sum(outcome(result, misses) == "listed miss" for result in results)
    print(f"settled: {len(results)} cases, {agreeing} agree, {listed} listed misses, {len(failures)} failures; "
          f"table in {table_path}", flush=True)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
