# Solver against exhaustive enumeration

import argparse
import json
import math
import resource
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import enumerate as enumerator
from . import library, place, route, schematic
from .grid import write_result
from .function import parse
from .template import Template

CELLS = "library/cells.toml"
CASES = "tests/cases/enumeration.toml"
KEYS = {"name", "function", "drive", "wf", "fingers", "miss", "solver", "enumerator"}
REQUIRED = ("name", "function", "drive", "wf")
UNIT_TESTS = "unit-tests"

# The enumerator's unit tests run as this many jobs, each with every so-many-th test
UNIT_SHARES = 2

# Cases whose jobs start first, longest first by their search steps in the last table, so
# that no long case starts last; the unit-test jobs start before them all
FIRST = ("AOI21_1", "NOR3_2", "OAI21_3_WF080", "OAI21_4", "NAND3_1_WF120", "AOI21_2", "NAND3_2", "NAND3_3",
         "AOI21_4", "AOI21_3")

# The other cases take a few seconds each, so one process runs several of them to save its start-up
BATCH = 7

TABLE_HEAD = ("| Case | From | Nf | Solver breaks, tracks, spread | Enumerator breaks, tracks, spread "
              "| Candidates walked | Search steps | Solver (s) | Enumeration (s) | Agree |\n"
              "|---|---|---|---|---|---|---|---|---|---|\n")


class CaseError(ValueError):
    pass


@dataclass(frozen=True)
class Case:
    name: str
    function: str
    drive: int
    wf: float
    fingers: int = 0
    miss: str = ""
    solver: object = ()
    enumerator: object = ()
    source: str = "library"

    def netlist(self):
        return schematic.build(self.name, parse(self.function), self.drive, self.wf)


# Cases

def library_cases(path=CELLS):
    """The logic cells of the library with at most enumerate.MAX_TRANSISTORS transistors."""
    found = []
    for entry in library.load(path):
        if entry.role == "logic":
            case = Case(entry.name, entry.function, entry.drive, entry.wf)
            if len(case.netlist().transistors) <= enumerator.MAX_TRANSISTORS:
                found.append(case)
    return found


def read_figures(value, where, key):
    """Breaks, tracks and spread steps as a tuple, or 'none' where no placement routes."""
    if value == "none":
        return value
    if (not isinstance(value, list) or len(value) != 3
            or any(isinstance(number, bool) or not isinstance(number, int) or number < 0 for number in value)):
        raise CaseError(f"{where}: {key} figures {value!r} are neither [breaks, tracks, spread] nor \"none\"")
    return tuple(value)


def read_case(raw, number, source):
    where = f"{source}, case {number}"
    if not isinstance(raw, dict):
        raise CaseError(f"{where}: a case is not a table")
    if isinstance(raw.get("name"), str):
        where = f"{source}, case {raw['name']}"
    library.check_keys(raw, where, KEYS, REQUIRED, CaseError)
    if not isinstance(raw["name"], str) or not raw["name"].isidentifier():
        raise CaseError(f"{where}: name {raw['name']!r} is not a cell name")
    miss = raw.get("miss", "")
    if not isinstance(miss, str) or ("miss" in raw and not miss.strip()):
        raise CaseError(f"{where}: miss must give its reason")
    figures = {key: read_figures(raw[key], where, key) for key in ("solver", "enumerator") if key in raw}
    if len(figures) == 1:
        raise CaseError(f"{where}: a miss gives both solver and enumerator figures or neither")
    if figures and not miss:
        raise CaseError(f"{where}: solver and enumerator figures belong to a listed miss")
    return Case(raw["name"], raw["function"], raw["drive"], raw["wf"], raw.get("fingers", 0), miss,
                figures.get("solver", ()), figures.get("enumerator", ()), "tests/cases")


def own_cases(path=CASES):
    path = Path(path)
    if not path.is_file():
        raise CaseError(f"{path}: no such case list")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CaseError(f"{path}: {error}") from None
    raws = data.get("case")
    if not isinstance(raws, list) or not raws or set(data) != {"case"}:
        raise CaseError(f"{path}: the case list holds [[case]] tables and nothing else")
    return [read_case(raw, number, str(path)) for number, raw in enumerate(raws, 1)]


def every_case(cells=CELLS, cases=CASES):
    """Library cases first, then the case list in its own order, with no name twice."""
    found = library_cases(cells) + own_cases(cases)
    names = [case.name for case in found]
    doubled = sorted({name for name in names if names.count(name) > 1})
    if doubled:
        raise CaseError(f"case {', '.join(doubled)} is listed twice")
    return found


def finger_counts(netlist):
    return [part.transistors[0].fingers for part in place.stages(netlist)]


def job_order(cases, first=FIRST):
    """The cases named in first, in that order, then the rest in list order."""
    names = [case.name for case in cases]
    stale = [name for name in first if name not in names]
    if stale:
        raise CaseError(f"the job order names {', '.join(stale)}, which is no enumeration case")
    ranks = {name: rank for rank, name in enumerate(first)}
    return sorted(cases, key=lambda case: (ranks.get(case.name, len(first)), names.index(case.name)))


# One case

def solver_figures(netlist, template):
    """Breaks, tracks and spread steps, or 'none' where no model routes."""
    try:
        _, routing = route.solve(netlist, template, template.width_for)
    except route.RoutingError as error:
        if "every placement and routing model ended INFEASIBLE" not in str(error):
            raise
        return "none"
    return (routing.breaks, routing.tracks, routing.spread)


def enumerated_figures(netlist, template):
    try:
        result = enumerator.least(netlist, template, template.width_for)
    except enumerator.Unroutable as error:
        return "none", error
    return (result.breaks, result.tracks, result.spread), result


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


def run_case(case, since=0.0):
    """Both answers of one case as a result, or the error that stopped it, with the CPU seconds of
    this process since the given count (so the first case of a job also carries its start-up)."""
    result = {"name": case.name, "error": ""}
    try:
        netlist = case.netlist()
        counts = finger_counts(netlist)
        result["nf"] = " + ".join(str(count) for count in counts)
        if case.fingers and counts[-1] != case.fingers:
            raise CaseError(f"{case.name} has Nf {counts[-1]}, not the {case.fingers} its case names")
        template = Template(case.wf)

        start = time.perf_counter()
        result["solver"] = solver_figures(netlist, template)
        result["solver_seconds"] = round(time.perf_counter() - start, 3)

        result["enumerator"], found = enumerated_figures(netlist, template)
        result.update(candidates=found.candidates, steps=found.steps, enumeration_seconds=round(found.seconds, 3))
    except Exception as error:  # every failure of a case is its result, never a crash of the stage
        result["error"] = f"{type(error).__name__}: {error}"
    result["cpu_seconds"] = round(cpu_seconds() - since, 3)
    return result


def run_one(case, folder, since=0.0):
    (Path(folder) / "result.json").unlink(missing_ok=True)
    result = run_case(case, since)
    write_result(folder, result)
    if result["error"]:
        print(f"{case.name}: {result['error']}", flush=True)
    else:
        steps = f", {result['steps']} steps"
        print(f"{case.name}: solver {figure_text(result['solver'])}, enumerator {figure_text(result['enumerator'])}"
              f"{steps}, {result['cpu_seconds']:.1f} CPU s", flush=True)
    return result


class Share:
    """Keeps every parts-th test from the part-th on, in collection order."""

    def __init__(self, part, parts):
        if not 1 <= part <= parts:
            raise CaseError(f"unit-test share {part} of {parts} does not exist")
        self.part, self.parts = part, parts

    def pytest_collection_modifyitems(self, config, items):
        kept = items[self.part - 1::self.parts]
        config.hook.pytest_deselected(items=[item for item in items if item not in kept])
        items[:] = kept


def share_name(part):
    return f"{UNIT_TESTS}-{part}"


def run_job(cases, out, name, names):
    """Run the named cases one after another, each into its own run folder, then write the job's stamp."""
    found = {case.name: case for case in cases}
    unknown = [case for case in names if case not in found]
    if unknown:
        raise CaseError(f"{', '.join(unknown)} is no enumeration case")
    stamp = job_stamp(out, name)
    stamp.unlink(missing_ok=True)
    since = 0.0
    for case in names:
        run_one(found[case], run_folder(out, case), since)
        since = cpu_seconds()
    stamp.parent.mkdir(parents=True, exist_ok=True)
    stamp.write_text("\n".join(names) + "\n")


def run_unit_tests(folder, paths, part=1, parts=1):
    """One share of the enumerator's unit tests in this process, with its exit status as the result."""
    # pytest comes with the test packages only, which the other commands do without
    import pytest

    (Path(folder) / "result.json").unlink(missing_ok=True)
    status = int(pytest.main(["-v", "-p", "no:cacheprovider", *paths], plugins=[Share(part, parts)]))
    write_result(folder, {"name": share_name(part), "status": status, "cpu_seconds": round(cpu_seconds(), 3)})
    return status


# Results

def run_folder(out, name):
    return Path(out) / "run" / name


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value) and value >= 0


def _whole(value):
    return isinstance(value, int) and not isinstance(value, bool) and value >= 0


def as_figures(value):
    if value == "none":
        return value
    if isinstance(value, list) and len(value) == 3 and all(_whole(number) for number in value):
        return tuple(value)
    raise CaseError(f"figures {value!r} are neither [breaks, tracks, spread] nor \"none\"")


def _read_json(path, name):
    path = Path(path)
    if not path.is_file():
        raise CaseError(f"{name}: no result ({path})")
    try:
        return json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise CaseError(f"{name}: garbled result {path} ({error})") from None


def read_result(path, name):
    """A case's result with its figures as tuples, or an error naming it as missing or garbled."""
    data = _read_json(path, name)
    if not isinstance(data, dict) or data.get("name") != name or not isinstance(data.get("error"), str):
        raise CaseError(f"{name}: garbled result {path}, without its name or error")
    if not _number(data.get("cpu_seconds")):
        raise CaseError(f"{name}: garbled result {path}, without its CPU seconds")
    if data["error"]:
        return data
    try:
        data["solver"], data["enumerator"] = as_figures(data.get("solver")), as_figures(data.get("enumerator"))
    except CaseError as error:
        raise CaseError(f"{name}: garbled result {path}, {error}") from None
    counted = ("candidates", "steps", "enumeration_seconds")
    if (not isinstance(data.get("nf"), str) or not _number(data.get("solver_seconds"))
            or not all(_number(data.get(key)) for key in counted)):
        raise CaseError(f"{name}: garbled result {path}, without its finger counts, steps or seconds")
    return data


def judge(case, result):
    """The table's Agree entry and the reason the case fails, or '' where it passes.

    Solver and enumerator must agree unless the case is a listed miss. A miss with its
    figures must hold exactly those, and one without must still disagree.
    """
    if result["error"]:
        return "no result", result["error"]
    solver, enumerated = result["solver"], result["enumerator"]
    agree = solver == enumerated
    entry = "yes" if agree else "no, listed miss" if case.miss else "no"
    if case.miss and case.solver:
        if (solver, enumerated) != (case.solver, case.enumerator):
            return entry, (f"listed as a miss at solver {figure_text(case.solver)}, enumerator "
                           f"{figure_text(case.enumerator)}, but found solver {figure_text(solver)}, "
                           f"enumerator {figure_text(enumerated)}")
        return entry, ""
    if case.miss:
        return entry, "" if not agree else f"listed as a miss ({case.miss}), but solver and enumerator agree"
    return entry, "" if agree else f"solver {figure_text(solver)} and enumerator {figure_text(enumerated)} disagree"


def figure_text(figures):
    return figures if figures == "none" else f"({', '.join(str(number) for number in figures)})"


def table_row(case, result, entry):
    if result is None or result["error"]:
        cells = [case.name, case.source, result.get("nf", "") if result else "", "", "", "", "", "", "", entry]
    else:
        cells = [case.name, case.source, result["nf"], figure_text(result["solver"]),
                 figure_text(result["enumerator"]), result["candidates"], result["steps"],
                 f"{result['solver_seconds']:.1f}", f"{result['enumeration_seconds']:.1f}", entry]
    return "| " + " | ".join(str(cell) for cell in cells) + " |"


def collect(out, table, cells=CELLS, cases=CASES, unit_shares=UNIT_SHARES):
    """Judge every case's result, write the table whole and give the failures and CPU seconds."""
    found = every_case(cells, cases)
    rows, failures, cpu = [], [], 0.0
    for case in found:
        try:
            result = read_result(run_folder(out, case.name) / "result.json", case.name)
        except CaseError as error:
            rows.append(table_row(case, None, "no result"))
            failures.append(str(error))
            continue
        cpu += result["cpu_seconds"]
        entry, failure = judge(case, result)
        rows.append(table_row(case, result, entry))
        if failure:
            failures.append(f"{case.name}: {failure}")
    Path(table).parent.mkdir(parents=True, exist_ok=True)
    Path(table).write_text(TABLE_HEAD + "\n".join(rows) + "\n")

    # Unit tests of the enumerator, run beside the cases
    tests_cpu = 0.0
    for part in range(1, unit_shares + 1):
        name = share_name(part)
        try:
            status, seconds = read_unit_tests(run_folder(out, name) / "result.json", name)
        except CaseError as error:
            failures.append(str(error))
            continue
        tests_cpu += seconds
        if status:
            failures.append(f"{name}: pytest ended with status {status}")
    return failures, cpu, tests_cpu


def read_unit_tests(path, name):
    """Exit status and CPU seconds of a unit-test job, or an error naming its result as missing or garbled."""
    data = _read_json(path, name)
    if (not isinstance(data, dict) or data.get("name") != name or not _whole(data.get("status"))
            or not _number(data.get("cpu_seconds"))):
        raise CaseError(f"{name}: garbled result {path}, without its status or CPU seconds")
    return data["status"], data["cpu_seconds"]


def wall_seconds(started, now=None):
    """Seconds since the start time that the jobs command wrote."""
    try:
        start = float(Path(started).read_text())
    except (OSError, ValueError):
        raise CaseError(f"{started}: no start time of the jobs") from None
    elapsed = (time.time() if now is None else now) - start
    if not math.isfinite(elapsed) or elapsed < 0:
        raise CaseError(f"{started}: start time {start} lies after the end")
    return elapsed


def jobs(cases, first=FIRST, size=BATCH):
    """(name, cases) of each case job: one for each case named in first, in that order, then
    the other cases in list order, size to a job."""
    order = job_order(cases, first)
    named = [(case.name, [case]) for case in order[:len(first)]]
    rest = order[len(first):]
    return named + [(f"batch_{start // size + 1:02d}", rest[start:start + size]) for start in range(0, len(rest), size)]


def job_stamp(out, name):
    return Path(out) / "run" / "jobs" / f"{name}.done"


def job_text(out, python, cells=CELLS, cases=CASES, first=FIRST, unit_tests=("tests/test_enumerate.py",),
             unit_shares=UNIT_SHARES):
    """A makefile with a target for each share of the unit tests, then one for each case job, longest first."""
    targets, rules = [], []
    for part in range(1, unit_shares + 1):
        folder = run_folder(out, share_name(part))
        targets.append(f"{folder}/result.json")
        rules.append(f"{folder}/result.json: $(SOURCES)\n\t{python} -m amplegate.enumeration tests --out {folder} "
                     f"--part {part} --parts {unit_shares} {' '.join(unit_tests)}\n")
    for name, members in jobs(every_case(cells, cases), first):
        target = str(job_stamp(out, name))
        targets.append(target)
        names = " ".join(f"--case {case.name}" for case in members)
        rules.append(f"{target}: {cells} {cases} $(SOURCES)\n\t{python} -m amplegate.enumeration run --out {out} "
                     f"--job {name} {names}\n")
    return ("# written by amplegate.enumeration jobs\n\nSOURCES = $(wildcard amplegate/*.py)\n\n.PHONY: all\n\n"
            "all: " + " ".join(targets) + "\n\n" + "\n".join(rules))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="amplegate-enumeration")
    commands = parser.add_subparsers(dest="command", required=True)
    jobs = commands.add_parser("jobs", help="write the makefile of the cases, heaviest first")
    jobs.add_argument("--out", default="build/enumeration")
    jobs.add_argument("--python", default=".venv/bin/python")
    run = commands.add_parser("run", help="solve and enumerate cases, each into its own run folder")
    run.add_argument("--out", default="build/enumeration")
    run.add_argument("--job", required=True)
    run.add_argument("--case", action="append", required=True)
    tests = commands.add_parser("tests", help="run the enumerator's unit tests into a run folder")
    tests.add_argument("--out", required=True)
    tests.add_argument("--part", type=int, default=1)
    tests.add_argument("--parts", type=int, default=1)
    tests.add_argument("paths", nargs="+")
    every = commands.add_parser("collect", help="judge the results and write the table")
    every.add_argument("--out", default="build/enumeration")
    every.add_argument("--table", default="build/enumeration.md")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "jobs":
            out = Path(arguments.out)
            out.mkdir(parents=True, exist_ok=True)
            (out / "jobs.mk").write_text(job_text(arguments.out, arguments.python))
            (out / "started").write_text(f"{time.time():.3f}\n")
            return 0

        if arguments.command == "run":
            run_job(every_case(), arguments.out, arguments.job, arguments.case)
            return 0

        if arguments.command == "tests":
            run_unit_tests(arguments.out, arguments.paths, arguments.part, arguments.parts)
            return 0

        failures, cpu, tests_cpu = collect(arguments.out, arguments.table)
        print(Path(arguments.table).read_text())
        try:
            wall = f"{wall_seconds(Path(arguments.out) / 'started'):.1f} s wall"
        except CaseError as error:
            wall = "no wall seconds"
            failures.append(str(error))
        print(f"enumeration: {cpu:.1f} CPU s over the cases, {tests_cpu:.1f} CPU s of unit tests, {wall}")
        for failure in failures:
            print(f"  FAILED {failure}")
        return 1 if failures else 0
    except ValueError as error:
        print(f"enumeration: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
