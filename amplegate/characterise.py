# Cell characterisation in ngspice

import argparse
import itertools
import json
import math
import re
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

import jinja2

from . import library, pex
from .function import Device, FunctionError, Parallel, Series, parse
from .kit import NGSPICE_TROUBLE, KitError, kit_root, spiceinit

SLEWS_NS = (0.02, 0.04, 0.08, 0.17, 0.35, 0.73, 1.5)
LOAD_FIRST_FF = 1.0
LOAD_PER_DRIVE_FF = 60.0
POINTS = 7
CORNER_POINTS = ((0, 0), (0, POINTS - 1), (POINTS - 1, 0), (POINTS - 1, POINTS - 1))
NEAR_SLOWEST = 0.05
SLEW_LOW, SLEW_HIGH = 0.2, 0.8
RAMP_SHARE = SLEW_HIGH - SLEW_LOW
START_NS = 0.05
SETTLED = 0.02
FINISH_NS = 0.02

# Window of each edge run. The drive resistance guess only sizes the window:
# every point checks that the output has settled on its rail by its end.
WINDOW_BASE_NS = 0.3
DRIVE_OHMS = 16e3
WINDOW_TAUS = 6

# Step of every edge run. The internal step starts at a tenth of the input slew (1 to 10 ps),
# and a point runs again with a finer step where an output transition spans fewer than ten steps.
STEP_PS = 10
STEP_FLOOR_PS = 1
STEP_SHARE = 0.1
STEPS_PER_TRANSITION = 10
STEP_MARGIN = 1.25
FINEST_STEP_PS = 0.25
STEP_PASSES = 3

# Decay run of each edge. The inner nodes of a series stack settle by sub-threshold current for
# up to about 100 us at typical, and their charge belongs to the edge. Breakpoints from 10 ps
# after the input edge double in spacing up to the end. There the supply current must lie so
# close to the new state's settled current that the difference over the run, times VDD, is
# under DECAY_REST_FJ. The solver's own noise of about 5e-14 A makes 0.01 fJ of it.
DECAY_NS = 200_000
MARK_FIRST_PS = 10
DECAY_REST_FJ = 0.05

LIMITS = "signoff/amplegate.limits.toml"
BENCHES = Path(__file__).resolve().parent.parent / "benches"
# measures of each run of a point, as the deck prints them after the run's tag, row and column
MEASURES = {"edge1": ("delay1", "slew1", "supply1", "input1", "current0", "level0", "settle1"),
            "decay1": ("tail1", "final1"),
            "edge2": ("delay2", "slew2", "supply2", "input2", "current1", "level1", "settle2"),
            "decay2": ("tail2", "final2")}
POINT = re.compile(r"^(edge1|decay1|edge2|decay2)\s+(.*)$")
STATE = re.compile(r"^state\s+(.*)$")


class CharacteriseError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def section(self):
        return f"mos_{self.process}"


@dataclass(frozen=True)
class Arc:
    pin: str
    output: str
    sense: str
    states: tuple


def loads_ff(drive):
    """Load index of a cell: 1 fF to 60 fF times the drive, in equal ratios."""
    if isinstance(drive, bool) or not isinstance(drive, int) or drive < 1:
        raise CharacteriseError(f"drive {drive!r} is not a whole number of 1 or more")
    top = LOAD_PER_DRIVE_FF * drive
    ratio = (top / LOAD_FIRST_FF) ** (1 / (POINTS - 1))
    return tuple(float(f"{LOAD_FIRST_FF * ratio ** n:.3g}") for n in range(POINTS))


def check_point(slew_ns, load_ff, drive):
    """Refuse a point outside the table's range, where the tables would be extrapolated."""
    loads = loads_ff(drive)
    if not SLEWS_NS[0] <= slew_ns <= SLEWS_NS[-1]:
        raise CharacteriseError(f"slew {slew_ns} ns lies outside the table's {SLEWS_NS[0]} to {SLEWS_NS[-1]} ns")
    if not loads[0] <= load_ff <= loads[-1]:
        raise CharacteriseError(f"load {load_ff} fF lies outside the table's {loads[0]} to {loads[-1]} fF "
                                f"for drive {drive}")


def corners(path=LIMITS):
    """Corners of the locked limits file, by name."""
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"{path}: no such limits file, so no corner is known")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CharacteriseError(f"{path}: {error}") from None
    found = {}
    for raw in data.get("corner", []):
        try:
            corner = Corner(raw["name"], raw["process"], float(raw["vdd"]), float(raw["temp"]))
        except (KeyError, TypeError, ValueError):
            raise CharacteriseError(f"{path}: corner {raw!r} lacks a name, process, vdd or temp") from None
        found[corner.name] = corner
    if not found:
        raise CharacteriseError(f"{path}: no [[corner]] entries")
    return found


def model_library(corner):
    """The kit's MOS corner library and its section, or a message naming what is missing."""
    try:
        models = kit_root() / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    except KitError as error:
        raise CharacteriseError(str(error)) from None
    if not models.is_file():
        raise CharacteriseError(f"{corner.name}: the kit has no MOS corner library {models}")
    sections = re.findall(r"^\.lib\s+(\S+)", models.read_text(), re.IGNORECASE | re.MULTILINE)
    if corner.section not in (name.lower() for name in sections):
        raise CharacteriseError(f"{corner.name}: {models} has no section {corner.section}")
    return models


# Logic of the stages

def _conducts(network, values):
    if isinstance(network, Device):
        return bool(values[network.gate])
    if isinstance(network, Series):
        return all(_conducts(part, values) for part in network.parts)
    if isinstance(network, Parallel):
        return any(_conducts(part, values) for part in network.parts)
    raise CharacteriseError(f"unknown network element {network!r}")


def evaluate(function, inputs):
    """Output levels of a static cell for one input state, stage by stage."""
    if function.kind == "TIE":
        return {"HI": 1, "LO": 0}
    if not function.stages:
        raise CharacteriseError(f"{function.name} has no static stages to characterise")
    values = dict(inputs)
    for stage in function.stages:
        values[stage.output] = int(not _conducts(stage.pull_down, values))
    return {output: values[output] for output in function.outputs}


def arcs(function):
    """Every input-to-output arc with its sense and its sensitising side states."""
    found = []
    for output in function.outputs:
        for pin in function.inputs:
            others = [name for name in function.inputs if name != pin]
            states, senses = [], set()
            for levels in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, levels))
                low = evaluate(function, {**side, pin: 0})[output]
                high = evaluate(function, {**side, pin: 1})[output]
                if low != high:
                    states.append(side)
                    senses.add("positive_unate" if high else "negative_unate")
            if not states:
                continue
            if len(senses) > 1:
                raise CharacteriseError(f"{function.name}: {pin} to {output} is not unate, "
                                        "which the arc bench does not handle")
            found.append(Arc(pin, output, senses.pop(), tuple(states)))
    return found


def state_name(side):
    return "_".join(f"{name}{'hi' if level else 'lo'}" for name, level in side.items()) or "none"


def when(side):
    return "&".join(name if level else f"!{name}" for name, level in side.items())


# Netlist

def netlist_ports(path, cell, function):
    """Port order of the extracted .subckt, checked against the function's pins."""
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"{cell}: no extracted netlist {path}")
    try:
        text = path.read_text()
        _, ports, elements = pex.subcircuit(text, cell)
        pex.check_pre_layout(text, cell)
    except (OSError, UnicodeDecodeError, pex.ExtractionError) as error:
        raise CharacteriseError(f"{path}: {error}") from None
    if not any(kind == "mos" for kind, _ in elements):
        raise CharacteriseError(f"{path}: {cell} holds no transistor")
    expected = set(function.inputs) | set(function.outputs) | {"VDD", "VSS"}
    if len(ports) != len(set(ports)) or set(ports) != expected:
        raise CharacteriseError(f"{path}: ports {' '.join(ports)} are not exactly {' '.join(sorted(expected))}")
    return ports


# Benches

def _render(template, **values):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(BENCHES), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True, trim_blocks=True)
    return environment.get_template(template).render(**values)


def window_ns(slew_ns, load_ff, drive):
    """Length of an edge run after the input starts: the input ramp and the output's settling."""
    return slew_ns / RAMP_SHARE + WINDOW_BASE_NS + WINDOW_TAUS * load_ff * 1e-15 * DRIVE_OHMS / drive * 1e9


def step_limit_ps(slew_ns):
    """First internal time step limit of an edge run: a tenth of the input slew, from 1 to 10 ps."""
    return min(STEP_PS, max(STEP_FLOOR_PS, slew_ns * 1e3 * STEP_SHARE))


def marks_ps():
    """Breakpoints of the decay run after the input edge, doubling in spacing up to its end."""
    marks, mark = [], MARK_FIRST_PS
    while mark < (DECAY_NS - START_NS) * 1e3:
        marks.append(mark)
        mark *= 2
    return marks


def seconds(value):
    return f"{value:.10g}"


def arc_deck(cell, ports, netlist, corner, arc, side, points, slews, loads, drive, steps_ps=None):
    """The deck of one arc and side state over a list of (row, column) grid points.

    Without steps_ps, every point runs both edges and their decays. With it, a point runs again
    only the edges that steps_ps names by (point, edge), at their finer step, and no decay.
    """
    rising = arc.sense == "positive_unate"
    edge1, edge2 = ("rise", "fall") if rising else ("fall", "rise")
    vdd = corner.vdd
    low, high = SLEW_LOW * vdd, SLEW_HIGH * vdd
    start = START_NS * 1e-9
    ends, stops, finishes, limits1, limits2 = [], [], [], [], []
    for row, column in points:
        if not (0 <= row < len(slews) and 0 <= column < len(loads)):
            raise CharacteriseError(f"{cell}: grid point ({row}, {column}) lies outside the {len(slews)} by "
                                    f"{len(loads)} table")
        check_point(slews[row], loads[column], drive)
        window = window_ns(slews[row], loads[column], drive) * 1e-9
        ends.append(seconds(start + slews[row] / RAMP_SHARE * 1e-9))
        stops.append(seconds(start + window))
        finishes.append(seconds(start + window + FINISH_NS * 1e-9))
        for edge, limits in ((1, limits1), (2, limits2)):
            step = step_limit_ps(slews[row]) if steps_ps is None else steps_ps.get(((row, column), edge), 0)
            limits.append(seconds(step * 1e-12))
    decays = ["1" if steps_ps is None else "0"] * len(points)
    marks = ["0", "0"] + [word for mark in marks_ps() for word in (seconds(start + mark * 1e-12), "0")]
    return _render(
        "arc.sp.j2", cell=cell, pin=arc.pin, output=arc.output, corner=corner.name,
        state=state_name(side) if side else "", models=model_library(corner), section=corner.section,
        netlist=Path(netlist).resolve(), temp=corner.temp, vdd=vdd, nodes=ports, t1=seconds(start),
        side=[(name, vdd if level else 0) for name, level in side.items()],
        loads=[seconds(loads[column] * 1e-15) for _, column in points], ends=ends, stops=stops,
        finishes=finishes, limits1=limits1, limits2=limits2, decays=decays, rows=[row for row, _ in points],
        columns=[column for _, column in points],
        marks=marks, decay=seconds(DECAY_NS * 1e-9), decay_finish=seconds((DECAY_NS + FINISH_NS) * 1e-9),
        half=vdd / 2, edge1=edge1, edge2=edge2,
        first1=low if edge1 == "rise" else high, last1=high if edge1 == "rise" else low,
        first2=low if edge2 == "rise" else high, last2=high if edge2 == "rise" else low)


def run_ngspice(deck_text, folder, where):
    """One ngspice process on one deck in its own folder with a one-thread .spiceinit."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in (folder / "bench.sp", folder / "run.log"):
        stale.unlink(missing_ok=True)
    (folder / "bench.sp").write_text(deck_text)
    try:
        spiceinit(folder)
    except KitError as error:
        raise CharacteriseError(f"{where}: {error}") from None
    try:
        run = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise CharacteriseError(f"{where}: ngspice is not on PATH") from None
    output = run.stdout + run.stderr
    (folder / "run.log").write_text(output)
    trouble = [line.strip() for line in output.splitlines() if NGSPICE_TROUBLE.search(line)]
    if trouble:
        raise CharacteriseError(f"{where}: ngspice reported '{trouble[0]}' (log in {folder}/run.log)")
    if run.returncode != 0:
        raise CharacteriseError(f"{where}: ngspice exited with code {run.returncode} (log in {folder}/run.log)")
    if not any(line.strip() == "done" for line in output.splitlines()):
        raise CharacteriseError(f"{where}: ngspice stopped before the end of its sweep (log in {folder}/run.log)")
    return output


def _numbers(words, count, where, line):
    if len(words) != count:
        raise CharacteriseError(f"{where}: '{line.strip()}' holds {len(words)} fields, not {count}")
    try:
        values = [float(word) for word in words]
    except ValueError:
        raise CharacteriseError(f"{where}: unreadable number in '{line.strip()}'") from None
    if not all(math.isfinite(value) for value in values):
        raise CharacteriseError(f"{where}: '{line.strip()}' holds a value that is not finite")
    return values


def parse_points(output, expected, where):
    """Raw measures of the runs that expected names for each grid point, or an error for a
    missing, doubled, unread or unexpected run."""
    found = {}
    for line in output.splitlines():
        match = POINT.match(line.strip())
        if not match:
            continue
        run = match.group(1)
        values = _numbers(match.group(2).split(), 2 + len(MEASURES[run]), where, line)
        key = (int(values[0]), int(values[1]))
        runs = found.setdefault(key, {})
        if run in runs:
            raise CharacteriseError(f"{where}: point {key} printed its {run} run twice")
        runs[run] = dict(zip(MEASURES[run], values[2:]))
    for point, names in expected.items():
        missing = [run for run in names if run not in found.get(point, {})]
        if missing:
            count = sum(1 for other in expected if other not in found)
            raise CharacteriseError(f"{where}: no result for grid point {point} ({missing[0]} run; "
                                    f"{count} of {len(expected)} points have none)")
    for point, runs in sorted(found.items()):
        extra = sorted(set(runs) - set(expected.get(point, ())))
        if extra:
            raise CharacteriseError(f"{where}: unexpected {extra[0]} run of grid point {point}")
    return {point: {name: value for run in found[point].values() for name, value in run.items()}
            for point in expected}


def figures(raw, arc, vdd, slew_ns, load_ff, window, where):
    """Delay, slew, energy and input capacitance of one point from its raw measures."""
    rising = arc.sense == "positive_unate"
    settled = SETTLED * vdd

    # Check the output rests on its rails in both input states and after both edges
    low, high = (0.0, vdd) if rising else (vdd, 0.0)
    for name, expected in (("level0", low), ("level1", high), ("settle1", high), ("settle2", low)):
        if abs(raw[name] - expected) > settled:
            raise CharacteriseError(f"{where}: {arc.output} is at {raw[name]:.3f} V, not {expected:.2f} V, "
                                    f"when it should have settled ({name})")

    # Delays and slews by output edge
    first, second = ("rise", "fall") if rising else ("fall", "rise")
    result = {f"cell_{first}": raw["delay1"] * 1e9, f"cell_{second}": raw["delay2"] * 1e9,
              f"{first}_transition": raw["slew1"] * 1e9, f"{second}_transition": raw["slew2"] * 1e9}
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        if result[name] <= 0:
            raise CharacteriseError(f"{where}: {name} is {result[name]:.4g} ns, which no working arc gives")

    # Check the supply current has settled by the end of each decay run
    rest = (DECAY_NS - START_NS - window) * 1e-9
    for name, state in (("final1", "current1"), ("final2", "current0")):
        left = abs(raw[name] - raw[state]) * rest * vdd * 1e15
        if left > DECAY_REST_FJ:
            raise CharacteriseError(f"{where}: VDD current {-raw[name]:.4g} A at {DECAY_NS / 1e3:g} us is not "
                                    f"the settled {-raw[state]:.4g} A, so about {left:.3g} fJ would be left out "
                                    f"({name})")

    # Supply energy of each edge to the end of its decay, less the settled leakage before and
    # after the input's midpoint and the load's charge
    ramp = slew_ns / RAMP_SHARE * 1e-9
    span = (DECAY_NS - START_NS) * 1e-9
    leak1 = raw["current0"] * ramp / 2 + raw["current1"] * (span - ramp / 2)
    leak2 = raw["current1"] * ramp / 2 + raw["current0"] * (span - ramp / 2)
    energy1 = -vdd * (raw["supply1"] + raw["tail1"] - leak1)
    energy2 = -vdd * (raw["supply2"] + raw["tail2"] - leak2)
    load = load_ff * 1e-15 * vdd * vdd
    if rising:
        energy1 -= load
    else:
        energy2 -= load
    result[f"{first}_power"] = energy1 * 1e15
    result[f"{second}_power"] = energy2 * 1e15

    # Input capacitance from the charge over each swing
    result["capacitance_rise"] = -raw["input1"] / vdd * 1e15
    result["capacitance_fall"] = raw["input2"] / vdd * 1e15
    for name in ("capacitance_rise", "capacitance_fall"):
        if result[name] <= 0:
            raise CharacteriseError(f"{where}: input charge gives {name} {result[name]:.4g} fF")
    return result


def finer_steps(raw, points, slews, steps_ps):
    """Edges whose output transitions span fewer than ten steps, by (point, edge), with the step
    that they need.

    The new step leaves a quarter more steps than ten, so that a transition that the finer run
    measures a little shorter needs no third run. It is rounded down to 0.01 ps.
    """
    finer = {}
    for point in points:
        for edge in (1, 2):
            step = steps_ps.get((point, edge), step_limit_ps(slews[point[0]]))
            transition = raw[point][f"slew{edge}"] * 1e12
            if transition < STEPS_PER_TRANSITION * step:
                finer[(point, edge)] = math.floor(transition / (STEPS_PER_TRANSITION * STEP_MARGIN) * 100) / 100
    return finer


def simulate_arc(cell, ports, netlist, corner, arc, side, points, slews, loads, drive, folder):
    """Figures of one arc and side state at the given points, with a finer step where needed."""
    where = f"{cell} {arc.pin} to {arc.output} at {corner.name}, side state {state_name(side)}"
    folder = Path(folder)
    deck = arc_deck(cell, ports, netlist, corner, arc, side, points, slews, loads, drive)
    raw = parse_points(run_ngspice(deck, folder, where), {point: tuple(MEASURES) for point in points}, where)

    # Run again the edges that a finer step must resolve
    steps_ps, due = {}, list(points)
    for passes in range(2, STEP_PASSES + 2):
        finer = finer_steps(raw, due, slews, steps_ps)
        if not finer:
            break
        short = [key for key, step in finer.items() if step < FINEST_STEP_PS]
        if short or passes > STEP_PASSES:
            (point, edge) = (short or sorted(finer))[0]
            raise CharacteriseError(f"{where}, point {point}: the output transition of edge {edge} still spans "
                                    f"fewer than {STEPS_PER_TRANSITION} steps after {passes - 1} runs, and it "
                                    f"needs a step of {finer[(point, edge)]:.3g} ps, where the finest is "
                                    f"{FINEST_STEP_PS} ps")
        steps_ps.update(finer)
        due = sorted({point for point, _ in finer})
        deck = arc_deck(cell, ports, netlist, corner, arc, side, due, slews, loads, drive, steps_ps=finer)
        expected = {point: tuple(f"edge{edge}" for edge in (1, 2) if (point, edge) in finer) for point in due}
        for point, values in parse_points(run_ngspice(deck, folder / f"step{passes}", where), expected,
                                          where).items():
            raw[point].update(values)
    return {point: figures(raw[point], arc, corner.vdd, slews[point[0]], loads[point[1]],
                           window_ns(slews[point[0]], loads[point[1]], drive), f"{where}, point {point}")
            for point in points}


# Side states

def choose(survey):
    """States that get full grids: (slowest and those within 5% of it, extremes of each edge).

    survey maps a state name to {"cell_rise": [...], "cell_fall": [...]} at the grid's four corner
    points. The extremes are the fastest and slowest state of an edge where the two differ by
    more than 5% at some corner point, so a hold check can use the fast one.
    """
    names = list(survey)
    if not names:
        raise CharacteriseError("no side state was surveyed")
    for name in names:
        for edge in ("cell_rise", "cell_fall"):
            values = survey[name].get(edge)
            if not values or len(values) != len(CORNER_POINTS):
                raise CharacteriseError(f"state {name}: {edge} has no value at each of the four corner points")
    full, extremes = [], []
    for edge in ("cell_rise", "cell_fall"):
        for k in range(len(CORNER_POINTS)):
            slowest = max(survey[name][edge][k] for name in names)
            for name in names:
                if survey[name][edge][k] * (1 + NEAR_SLOWEST) >= slowest and name not in full:
                    full.append(name)
        totals = {name: sum(survey[name][edge]) for name in names}
        fast = min(names, key=lambda name: totals[name])
        slow = max(names, key=lambda name: totals[name])
        spread = max(max(survey[name][edge][k] for name in names) / min(survey[name][edge][k] for name in names)
                     for k in range(len(CORNER_POINTS)))
        if spread > 1 + NEAR_SLOWEST:
            for name in (slow, fast):
                if name not in extremes:
                    extremes.append(name)
    order = {name: n for n, name in enumerate(names)}
    return sorted(full, key=order.get), sorted(extremes, key=order.get)


def slowest_tables(grids, names):
    """Tables that take, at every point, the largest value over the named states."""
    tables = {}
    for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power"):
        tables[table] = [[max(grids[name][(row, column)][table] for name in names) for column in range(POINTS)]
                         for row in range(POINTS)]
    return tables


def characterise_arc(entry, corner, pin, netlist, folder):
    """Survey, full grids and tables of one input pin's arc at one corner."""
    start = time.perf_counter()
    function = parse(entry.function)
    ports = netlist_ports(netlist, entry.name, function)
    matching = [arc for arc in arcs(function) if arc.pin == pin]
    if not matching:
        raise CharacteriseError(f"{entry.name}: {pin} is no input of a {entry.function} arc")
    arc = matching[0]
    slews, loads = SLEWS_NS, loads_ff(entry.drive)
    folder = Path(folder)
    names = [state_name(side) for side in arc.states]
    sides = dict(zip(names, arc.states))
    runs = 0

    # Survey every side state at the grid's corners
    survey = {}
    if len(names) > 1:
        for name in names:
            found = simulate_arc(entry.name, ports, netlist, corner, arc, sides[name], list(CORNER_POINTS),
                                 slews, loads, entry.drive, folder / "survey" / name)
            runs += 1
            survey[name] = {edge: [found[point][edge] for point in CORNER_POINTS] for edge in ("cell_rise", "cell_fall")}
        full, extremes = choose(survey)
    else:
        full, extremes = names, []

    # Run full grids
    grid = [(row, column) for row in range(POINTS) for column in range(POINTS)]
    grids = {}
    for name in full + [name for name in extremes if name not in full]:
        print(f"  {entry.name} {pin} {corner.name}: full grid, side state {name}", flush=True)
        grids[name] = simulate_arc(entry.name, ports, netlist, corner, arc, sides[name], grid, slews, loads,
                                   entry.drive, folder / "grid" / name)
        runs += 1

    # Tables and capacitance
    middle = (POINTS // 2, POINTS // 2)
    capacitance = {edge: max(grids[name][middle][f"capacitance_{edge}"] for name in full) for edge in ("rise", "fall")}
    conditional = [{"state": sides[name], "when": when(sides[name]),
                    "tables": {table: [[grids[name][(row, column)][table] for column in range(POINTS)]
                                       for row in range(POINTS)]
                               for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}}
                   for name in extremes]
    return {"cell": entry.name, "corner": corner.name, "process": corner.process, "vdd": corner.vdd,
            "temp": corner.temp, "pin": pin, "output": arc.output, "sense": arc.sense,
            "slews_ns": list(slews), "loads_ff": list(loads), "tables": slowest_tables(grids, full),
            "conditional": conditional, "capacitance_ff": capacitance,
            "states": [{"state": sides[name], "survey": survey.get(name), "full": name in full,
                        "conditional": name in extremes} for name in names],
            "runs": runs, "seconds": round(time.perf_counter() - start, 2)}


def characterise_leakage(entry, corner, netlist, folder):
    """Supply leakage of every input state, with the output checked against the function."""
    start = time.perf_counter()
    function = parse(entry.function)
    ports = netlist_ports(netlist, entry.name, function)
    where = f"{entry.name} leakage at {corner.name}"
    outputs = list(function.outputs)
    states = [dict(zip(function.inputs, levels)) for levels in itertools.product((0, 1), repeat=len(function.inputs))]
    deck = _render("leakage.sp.j2", cell=entry.name, corner=corner.name, models=model_library(corner),
                   section=corner.section, netlist=Path(netlist).resolve(), temp=corner.temp, vdd=corner.vdd,
                   nodes=ports, inputs=list(function.inputs), outputs=outputs, count=len(states),
                   levels={name: [corner.vdd if state[name] else 0 for state in states] for name in function.inputs})
    text = run_ngspice(deck, folder, where)

    # Read one line per state
    found = {}
    for line in text.splitlines():
        match = STATE.match(line.strip())
        if match:
            values = _numbers(match.group(1).split(), 2 + len(outputs) + len(function.inputs), where, line)
            number, current = values[:2]
            found[int(number)] = (current, values[2:2 + len(outputs)], values[2 + len(outputs):])
    rows = []
    for number, state in enumerate(states):
        if number not in found:
            raise CharacteriseError(f"{where}: no result for input state {when(state)}")
        current, levels, inputs = found[number]
        expected = evaluate(function, state)
        for output, level in zip(outputs, levels):
            if abs(level - expected[output] * corner.vdd) > SETTLED * corner.vdd:
                raise CharacteriseError(f"{where}: {output} rests at {level:.3f} V with {when(state) or 'no input'}, "
                                        f"where the function gives {expected[output]}")

        # Count the inputs' gate current too, as the power that their drivers deliver
        delivered = -current * corner.vdd - sum(level_in * current_in for level_in, current_in
                                               in zip((corner.vdd * state[name] for name in function.inputs), inputs))
        leakage = delivered * 1e9
        if leakage <= 0:
            raise CharacteriseError(f"{where}: VDD delivers {leakage:.4g} nW with {when(state) or 'no input'}")
        rows.append({"inputs": state, "outputs": {output: expected[output] for output in outputs}, "leakage_nw": leakage})
    return {"cell": entry.name, "corner": corner.name, "process": corner.process, "vdd": corner.vdd,
            "temp": corner.temp, "states": rows, "seconds": round(time.perf_counter() - start, 2)}


# Jobs

def logic_entries(cells):
    return [entry for entry in library.load(cells) if entry.role == "logic"]


def netlist_path(netlists, cell):
    return Path(netlists) / f"{cell}.spice"


def job_text(cells, limits, netlists, out, python):
    """A makefile with one target for each cell, corner and arc, and each cell's leakage."""
    sources = " ".join(["amplegate/characterise.py", "benches/arc.sp.j2", "benches/leakage.sp.j2", limits])
    targets, rules = [], []
    for corner in corners(limits):
        for entry in logic_entries(cells):
            netlist = netlist_path(netlists, entry.name)
            common = (f"--cells {cells} --limits {limits} --netlist {netlist} --out {out} "
                      f"--corner {corner} --cell {entry.name}")
            for arc in arcs(parse(entry.function)):
                target = f"{out}/{corner}/{entry.name}/{arc.pin}.json"
                targets.append(target)
                rules.append(f"{target}: {netlist} {sources}\n\t{python} -m amplegate.characterise arc {common} "
                             f"--pin {arc.pin}\n")
            target = f"{out}/{corner}/{entry.name}/leakage.json"
            targets.append(target)
            rules.append(f"{target}: {netlist} {sources}\n\t{python} -m amplegate.characterise leakage {common}\n")
    return ("# written by amplegate.characterise jobs\n\n.PHONY: all\n\nall: " + " ".join(targets) + "\n\n"
            + "\n".join(rules))


def times(out, limits=LIMITS):
    """Characterisation time of each cell and corner from the written results."""
    rows = {}
    for path in sorted(Path(out).glob("*/*/*.json")):
        data = json.loads(path.read_text())
        key = (data["cell"], data["corner"])
        seconds, runs = rows.get(key, (0.0, 0))
        rows[key] = (seconds + data["seconds"], runs + data.get("runs", 1))
    if not rows:
        raise CharacteriseError(f"{out}: no characterisation results")
    lines = ["| Cell | Corner | ngspice runs | Time on one core (s) |", "|---|---|---|---|"]
    for (cell, corner), (seconds, runs) in sorted(rows.items()):
        lines.append(f"| {cell} | {corner} | {runs} | {seconds:.1f} |")
    return "\n".join(lines) + "\n"


def _write(path, data):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_suffix(".partial")
    partial.write_text(json.dumps(data, indent=1) + "\n")
    partial.replace(path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="amplegate-characterise")
    commands = parser.add_subparsers(dest="command", required=True)
    for name in ("arc", "leakage", "jobs"):
        command = commands.add_parser(name)
        command.add_argument("--cells", default="library/cells.toml")
        command.add_argument("--limits", default=LIMITS)
        command.add_argument("--out", default="build/characterise")
        if name == "jobs":
            command.add_argument("--netlists", default="build/extracted")
            command.add_argument("--python", default=".venv/bin/python")
        else:
            command.add_argument("--cell", required=True)
            command.add_argument("--corner", required=True)
            command.add_argument("--netlist", required=True)
        if name == "arc":
            command.add_argument("--pin", required=True)
    command = commands.add_parser("times")
    command.add_argument("--out", default="build/characterise")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "jobs":
            out = Path(arguments.out)
            out.mkdir(parents=True, exist_ok=True)
            (out / "jobs.mk").write_text(job_text(arguments.cells, arguments.limits, arguments.netlists,
                                                  arguments.out, arguments.python))
            return 0
        if arguments.command == "times":
            print(times(arguments.out), end="")
            return 0

        # One arc or the leakage of one cell at one corner
        entries = {entry.name: entry for entry in logic_entries(arguments.cells)}
        if arguments.cell not in entries:
            raise CharacteriseError(f"{arguments.cell} is no logic cell of {arguments.cells}")
        known = corners(arguments.limits)
        if arguments.corner not in known:
            raise CharacteriseError(f"corner {arguments.corner} is not in {arguments.limits}")
        entry, corner = entries[arguments.cell], known[arguments.corner]
        folder = Path(arguments.out) / corner.name / entry.name
        if arguments.command == "arc":
            target = folder / f"{arguments.pin}.json"
            target.unlink(missing_ok=True)
            data = characterise_arc(entry, corner, arguments.pin, arguments.netlist, folder / arguments.pin)
        else:
            target = folder / "leakage.json"
            target.unlink(missing_ok=True)
            data = characterise_leakage(entry, corner, arguments.netlist, folder / "leakage")
        _write(target, data)
        print(f"{entry.name} {arguments.command} {getattr(arguments, 'pin', '')} at {corner.name}: "
              f"{data['seconds']:.1f} s", flush=True)
        return 0
    except (CharacteriseError, library.LibraryError, FunctionError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
