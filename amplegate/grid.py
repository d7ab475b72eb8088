# Finger-width grid builds

import argparse
import json
import math
import shutil
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import lef, library, place, schematic
from .function import parse
from .template import wf_text

GRID = "tests/cases/wf_grid.toml"
SIGNOFF = "signoff/wfgrid.toml"
KEYS = {"name", "function", "drive", "wf", "refused"}
REQUIRED = ("name", "function", "drive", "wf")
SWEEP_KEYS = ("function", "drive", "from", "to")
WF_STEP = 0.005
CHECKS = ("drc", "lvs", "lef")
STATUSES = ("built", "failed", "refused")
FIGURES = ("width", "area", "breaks", "tracks", "metal2", "spread", "conflicts")
VIEWS = {"cdl": "cdl", "lef": "lef", "verilog": "v"}
SLOWEST = 5
SLOW_SECONDS = 20.0

# Sweep points are quick builds, so one process builds several of them to save its start-up
BATCH = 12

# Grid points of a lower build cost than this share one process, in order of cost, up to this
# cost or BATCH points together
SHARED_COST = 6000


class GridError(ValueError):
    pass


@dataclass(frozen=True)
class Point:
    name: str
    function: str
    drive: int
    wf: float
    refused: str = ""
    sweep: str = ""

    def raw(self):
        return {"name": self.name, "function": self.function, "drive": self.drive, "wf": self.wf, "kit": "none"}


width_text = wf_text


def point_name(function, drive, wf):
    """FUNCTION_DRIVE_Wnnn with Wf in hundredths, or Wnnnn in thousandths off the 0.01 um grid."""
    thousandths = round(wf * 1000)
    if thousandths % 10:
        return f"{function}_{drive}_W{thousandths:04d}"
    return f"{function}_{drive}_W{thousandths // 10:03d}"


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


# Grid

def read_point(raw, number, source):
    """One [[cell]] table of the grid, checked for its keys and their types."""
    where = f"{source}, point {number}"
    if not isinstance(raw, dict):
        raise GridError(f"{where}: a point is not a table")
    if isinstance(raw.get("name"), str):
        where = f"{source}, point {raw['name']}"
    library.check_keys(raw, where, KEYS, REQUIRED, GridError)

    name, function, drive, wf = (raw[key] for key in REQUIRED)
    if not isinstance(name, str) or not name.isidentifier():
        raise GridError(f"{where}: name {name!r} is not a cell name")
    if not isinstance(function, str) or not function:
        raise GridError(f"{where}: function {function!r} is not a function string")
    if isinstance(drive, bool) or not isinstance(drive, int) or drive < 1:
        raise GridError(f"{where}: drive {drive!r} must be a whole number of 1 or more")
    if not _number(wf) or wf <= 0:
        raise GridError(f"{where}: wf {wf!r} is not a finger width in um")
    if name != point_name(function, drive, wf):
        raise GridError(f"{where}: a point of {function}, drive {drive} and Wf {width_text(wf)} um is named "
                        f"{point_name(function, drive, wf)}")
    refused = raw.get("refused", "")
    if not isinstance(refused, str) or ("refused" in raw and not refused.strip()):
        raise GridError(f"{where}: refused must give the words of the refusal")
    return Point(name, function, drive, float(wf), refused)


def read_sweep(raw, number, source):
    """The points of one [[sweep]] table: a function and drive at every 5 nm step of Wf from one width to another."""
    where = f"{source}, sweep {number}"
    if not isinstance(raw, dict):
        raise GridError(f"{where}: a sweep is not a table")
    library.check_keys(raw, where, SWEEP_KEYS, SWEEP_KEYS, GridError)

    function, drive, first, last = (raw[key] for key in SWEEP_KEYS)
    if not isinstance(function, str) or not function:
        raise GridError(f"{where}: function {function!r} is not a function string")
    if isinstance(drive, bool) or not isinstance(drive, int) or drive < 1:
        raise GridError(f"{where}: drive {drive!r} must be a whole number of 1 or more")
    for key, wf in (("from", first), ("to", last)):
        if not _number(wf) or wf <= 0 or abs(wf / WF_STEP - round(wf / WF_STEP)) > 1e-6:
            raise GridError(f"{where}: {key} {wf!r} is not a finger width on the 5 nm grid")
    steps = round((last - first) / WF_STEP)
    if steps < 0:
        raise GridError(f"{where}: from {first:g} um lies above to {last:g} um")
    widths = [round(first + step * WF_STEP, 3) for step in range(steps + 1)]
    return [Point(point_name(function, drive, wf), function, drive, wf, "", f"{function}_{drive}") for wf in widths]


def read_sweeps(path=GRID):
    """Every point of each [[sweep]] table of the grid, one list a sweep."""
    sweeps = tomllib.loads(Path(path).read_text()).get("sweep", [])
    if not isinstance(sweeps, list):
        raise GridError(f"{path}: sweep is not a list of [[sweep]] tables")
    return [read_sweep(raw, number, str(path)) for number, raw in enumerate(sweeps, 1)]


def read_grid(path=GRID):
    """The grid's points, then the points of its sweeps that the grid does not already hold."""
    points = library.read_tables(path, read_point, GridError, "grid", "points", "point", others=("sweep",))
    names = {point.name for point in points}
    for sweep in read_sweeps(path):
        for point in sweep:
            if point.name not in names:
                names.add(point.name)
                points.append(point)
    return points


def run_folder(out, name):
    return Path(out) / "run" / name


# Jobs

def cost(point):
    """Build cost of a point from its schematic alone: the columns times the nets of the model,
    times the input orders that the placement tries. A point the grid expects refused costs 0."""
    if point.refused:
        return 0
    try:
        netlist = schematic.build(point.name, parse(point.function), point.drive, point.wf)
        parts = [place.pairs(part) for part in place.stages(netlist)]
    except ValueError:
        return 0
    columns = sum(2 * len(found) * fingers + 1 for found, fingers in parts)
    nets = {net for device in netlist.transistors for net in (device.drain, device.gate, device.source)}
    return columns * len(nets) * max(math.factorial(len(found)) for found, _ in parts)


def batches(points, size=BATCH):
    """(name, points) of each job of sweep points: a sweep's points in order, size to a job."""
    sweeps = {}
    for point in points:
        if point.sweep:
            sweeps.setdefault(point.sweep, []).append(point)
    return [(f"{sweep}_{start // size + 1:02d}", members[start:start + size])
            for sweep, members in sweeps.items() for start in range(0, len(members), size)]


def shared(points, costs, size=BATCH, limit=SHARED_COST):
    """(name, points) of each job of the cheap grid points, taken in order of falling cost."""
    cheap = sorted((point for point in points if not point.sweep and costs[point.name] < limit),
                   key=lambda point: -costs[point.name])
    found, total = [], 0
    for point in cheap:
        if not found or len(found[-1][1]) >= size or total + costs[point.name] > limit:
            found.append((f"grid_{len(found) + 1:02d}", []))
            total = 0
        found[-1][1].append(point)
        total += costs[point.name]
    return found


def batch_stamp(out, name):
    return Path(out) / "run" / "batch" / f"{name}.done"


def jobs(points, size=BATCH, limit=SHARED_COST):
    """(cost, name, points) of every build job, the costliest first, so that the longest
    builds never start last and leave one core idle."""
    costs = {point.name: cost(point) for point in points}
    found = [(costs[point.name], point.name, [point]) for point in points
             if not point.sweep and costs[point.name] >= limit]
    found += [(sum(costs[point.name] for point in members), name, members)
              for name, members in shared(points, costs, size, limit) + batches(points, size)]
    return sorted(found, key=lambda job: -job[0])


def job_text(grid, out, python):
    """A makefile with one target for each costly grid point and each batch of points, and
    an all target over them in order of falling cost."""
    targets, rules = [], []
    for _, name, members in jobs(read_grid(grid)):
        if len(members) == 1 and members[0].name == name:
            target = f"{run_folder(out, name)}/result.json"
            command = f"one --grid {grid} --cell {name} --out {run_folder(out, name)}"
        else:
            target = str(batch_stamp(out, name))
            cells = " ".join(f"--cell {point.name}" for point in members)
            command = f"batch --grid {grid} --name {name} {cells} --out {out}"
        targets.append(target)
        rules.append(f"{target}: {grid} $(SOURCES)\n\t{python} -m amplegate.grid {command}\n")
    return ("# written by amplegate.grid jobs\n\nSOURCES = $(wildcard amplegate/*.py)\n\n.PHONY: all\n\n"
            "all: " + " ".join(targets) + "\n\n" + "\n".join(rules))


# One point

def built_not_refused(point):
    return f"built, where the generator must refuse it with a message that contains '{point.refused}'"


def judge(point, error):
    """Status and message of a build that raised error, or None when it built."""
    if error is None:
        return ("failed", built_not_refused(point)) if point.refused else ("built", "")
    text = str(error)
    if not point.refused:
        return "failed", text
    if point.refused in text:
        return "refused", text
    return "failed", f"refused with '{text}', where the message must contain '{point.refused}'"


def build_point(point, folder, source=GRID):
    """Build one point into its run folder and give its result."""
    folder = Path(folder)
    built, error = None, None
    start = time.perf_counter()
    try:
        entry = library.read_entry(point.raw(), 1, str(source))
        built = library.build(entry, folder / "gds", folder / "views")
    except ValueError as caught:
        error = caught
    seconds = time.perf_counter() - start

    status, message = judge(point, error)
    result = {"name": point.name, "status": status, "seconds": round(seconds, 3), "message": message}
    if built is not None:
        result.update(width=built.width, area=built.area, breaks=built.breaks, tracks=built.tracks,
                      metal2=built.metal2, spread=built.spread, conflicts=built.conflicts)
    return result


def write_result(folder, result):
    # Write beside the target and rename, so that make never sees half a file
    path = Path(folder) / "result.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_suffix(".partial")
    partial.write_text(json.dumps(result, indent=1) + "\n")
    partial.replace(path)
    return path


def build_one(point, folder, source):
    """Build a point into its run folder, write its result and report it."""
    (Path(folder) / "result.json").unlink(missing_ok=True)
    result = build_point(point, folder, source)
    write_result(folder, result)
    message = f": {result['message']}" if result["message"] else ""
    print(f"{result['name']} {result['status']} in {result['seconds']:.2f} s{message}", flush=True)
    return result


def build_batch(grid, out, name, cells):
    """Build sweep points one after another in this process, each into its own run folder, then the stamp."""
    points = {point.name: point for point in read_grid(grid)}
    unknown = [cell for cell in cells if cell not in points]
    if unknown:
        raise GridError(f"{', '.join(unknown)} is no point of {grid}")
    stamp = batch_stamp(out, name)
    stamp.unlink(missing_ok=True)
    for cell in cells:
        build_one(points[cell], run_folder(out, cell), grid)
    stamp.parent.mkdir(parents=True, exist_ok=True)
    stamp.write_text("\n".join(cells) + "\n")


def read_json(path, what):
    """A JSON file, or an error that names it as missing or garbled."""
    path = Path(path)
    if not path.is_file():
        raise GridError(f"{path}: no {what}")
    try:
        return json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise GridError(f"{path}: garbled {what} ({error})") from None


def read_result(path):
    data = read_json(path, "result")
    if (not isinstance(data, dict) or not isinstance(data.get("name"), str) or data.get("status") not in STATUSES
            or not _number(data.get("seconds")) or not isinstance(data.get("message"), str)):
        raise GridError(f"{path}: garbled result, without a name, status, seconds or message")
    if data["status"] == "built":
        missing = [key for key in FIGURES if not _number(data.get(key))]
        if missing:
            raise GridError(f"{path}: garbled result, a built cell without {', '.join(missing)}")
    return data


# Collection

def gather(points, out):
    """Every point's result, or one error that names each point without a usable one."""
    results, problems = {}, []
    for point in points:
        path = run_folder(out, point.name) / "result.json"
        try:
            result = read_result(path)
        except GridError as error:
            problems.append(str(error))
            continue
        if result["name"] != point.name:
            problems.append(f"{point.name}: {path} holds the result of {result['name']}")
        elif point.refused and result["status"] == "built":
            problems.append(f"{point.name}: {built_not_refused(point)}")
        elif point.refused and result["status"] != "refused":
            problems.append(f"{point.name}: {result['message']}")
        else:
            results[point.name] = result
    if problems:
        raise GridError(f"{len(problems)} of {len(points)} grid points have no usable result:\n"
                        + "\n".join(f"  {problem}" for problem in problems))
    return results


def copy_views(out, name):
    out, run = Path(out), run_folder(out, name)
    pairs = [(run / "gds" / f"{name}.gds", out / "gds" / f"{name}.gds")]
    pairs += [(run / "views" / view / f"{name}.{suffix}", out / "views" / view / f"{name}.{suffix}")
              for view, suffix in VIEWS.items()]
    for source, target in pairs:
        if not source.is_file():
            raise GridError(f"{name}: its result says built, but {source} is missing")
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(source, target)


def slowest(results, count=SLOWEST):
    return sorted(results, key=lambda result: (-result["seconds"], result["name"]))[:count]


def over_limit(results, limit=SLOW_SECONDS):
    return [result for result in slowest(results, len(results)) if result["seconds"] > limit]


def _figure(result, key, form="{}"):
    return form.format(result[key]) if result["status"] == "built" else ""


def point_table(points, results):
    lines = ["| Cell | Function | Drive | Wf (um) | Status | Build (s) | Breaks | Tracks | Metal2 rows | Spread "
             "| Width (um) |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for point in points:
        result = results[point.name]
        lines.append(f"| {point.name} | {point.function} | {point.drive} | {width_text(point.wf)} | {result['status']} | "
                     f"{result['seconds']:.2f} | {_figure(result, 'breaks')} | {_figure(result, 'tracks')} | "
                     f"{_figure(result, 'metal2')} | {_figure(result, 'spread')} | {_figure(result, 'width', '{:.2f}')} |")
    return "\n".join(lines) + "\n"


def wf_table(points, results):
    lines = ["| Wf (um) | Points | Built | No layout | Refused |", "|---|---|---|---|---|"]
    for wf in sorted({point.wf for point in points}):
        statuses = [results[point.name]["status"] for point in points if point.wf == wf]
        lines.append(f"| {width_text(wf)} | {len(statuses)} | {statuses.count('built')} | {statuses.count('failed')} | "
                     f"{statuses.count('refused')} |")
    return "\n".join(lines) + "\n"


def timing_lines(results, limit=SLOW_SECONDS):
    lines = [f"{SLOWEST} slowest builds:"]
    lines += [f"  {result['name']}: {result['seconds']:.2f} s ({result['status']})" for result in slowest(results)]
    slow = over_limit(results, limit)
    lines.append(f"builds over {limit:g} s: {len(slow)}")
    lines += [f"  {result['name']}: {result['seconds']:.2f} s ({result['status']})" for result in slow]
    return lines


def collect(grid, out):
    """Gather the results into one library folder with its TAP and site, and write the tables."""
    points = read_grid(grid)
    results = gather(points, out)
    out = Path(out)

    # Copy the built cells and add the TAP and site
    for point in points:
        result = results[point.name]
        if result["status"] == "built":
            copy_views(out, point.name)
        elif result["status"] == "failed":
            print(f"  {point.name} failed: {result['message']}", flush=True)
    tap = library.read_entry({"name": "TAP", "role": "tap", "kit": "none"}, 1, "the grid's TAP")
    library.build(tap, out / "gds", out / "views")
    (out / "views" / "lef" / "site.lef").write_text(lef.site_text())

    # Tables
    by_point, by_wf = point_table(points, results), wf_table(points, results)
    (out / "builds.md").write_text(f"{by_point}\n{by_wf}")
    print(by_point)
    print(by_wf)
    for line in timing_lines(list(results.values())):
        print(line)
    return results


# Sign-off configuration

def signoff_text(points, grid=GRID):
    """signoff/wfgrid.toml: every point that must build, and the TAP."""
    names = [point.name for point in points if not point.refused] + ["TAP"]
    lines, line = [], "   "
    for name in names:
        word = f' "{name}",'
        if len(line) + len(word) > 118:
            lines.append(line)
            line = "   "
        line += word
    lines.append(line.rstrip(","))
    return (f"# amplegate finger-width grid sign-off\n"
            f"# Written by python -m amplegate.grid config from {grid}, so edit the grid, not this file\n"
            f'include = "signoff/amplegate.limits.toml"\nname = "wfgrid"\n\n'
            f"# Every point of the grid and its sweeps that the generator must build, from make grid\n"
            f"[library]\ncells = [\n" + "\n".join(lines) + "\n]\n"
            f'layout = "build/grid/gds/{{cell}}.gds"\n'
            f'schematic = "build/grid/views/cdl/{{cell}}.cdl"\n'
            f'lef = ["build/grid/views/lef/{{cell}}.lef", "build/grid/views/lef/site.lef"]\n'
            f'verilog = "build/grid/views/verilog/{{cell}}.v"\n'
            f'tap = "TAP"\nendcap = "TAP"\n')


# Judged tables

def read_verdicts(path):
    """Each cell of signoff's report with True where every drc, lvs and lef item of it passed."""
    data = read_json(path, "signoff report")
    checks = data.get("checks") if isinstance(data, dict) else None
    if not isinstance(checks, dict):
        raise GridError(f"{path}: garbled signoff report, without checks")
    verdicts = {}
    for check in CHECKS:
        items = checks.get(check, {}).get("items") if isinstance(checks.get(check), dict) else None
        if not isinstance(items, list) or not items:
            raise GridError(f"{path}: the signoff report has no {check} items")
        for item in items:
            if (not isinstance(item, dict) or not isinstance(item.get("name"), str)
                    or not isinstance(item.get("status"), str)):
                raise GridError(f"{path}: garbled {check} item {item!r}")
            cell = item["name"].split("/")[0]
            verdicts[cell] = verdicts.get(cell, True) and item["status"] == "pass"
    return verdicts


def judged_rows(points, results, verdicts):
    """(Wf, points, clean, dirty, no layout, refused) for every Wf of the points, in order of Wf."""
    rows = []
    for wf in sorted({point.wf for point in points}):
        counts = [0, 0, 0, 0]
        for point in points:
            if point.wf != wf:
                continue
            status = results[point.name]["status"]
            if status == "built":
                if point.name not in verdicts:
                    raise GridError(f"{point.name}: built, but the signoff report does not judge it")
                counts[0 if verdicts[point.name] else 1] += 1
            else:
                counts[2 if status == "failed" else 3] += 1
        rows.append((wf, sum(counts), *counts))
    return rows


def judged_table(rows, ranges=False):
    """Markdown table of judged rows; with ranges, neighbouring Wf steps with equal counts share a row."""
    lines = ["| Wf (um) | Points | Clean | Dirty | No layout | Refused |", "|---|---|---|---|---|---|"]
    groups = []
    for row in rows:
        if ranges and groups and groups[-1][-1][1:] == row[1:] and round(row[0] - groups[-1][-1][0], 3) == WF_STEP:
            groups[-1].append(row)
        else:
            groups.append([row])
    for group in groups:
        first, last = group[0], group[-1]
        widths = width_text(first[0]) if len(group) == 1 else f"{width_text(first[0])} to {width_text(last[0])}"
        counts = [sum(row[n] for row in group) for n in range(1, 6)]
        lines.append(f"| {widths} | " + " | ".join(str(count) for count in counts) + " |")
    return "\n".join(lines) + "\n"


def report(grid, out, path):
    """The grid's and the sweeps' tables by Wf: clean, dirty, without a layout and refused."""
    points = read_grid(grid)
    results = gather(points, out)
    verdicts = read_verdicts(path)
    fixed = [point for point in points if not point.sweep]
    members = {point.name for sweep in read_sweeps(grid) for point in sweep}
    swept = [point for point in points if point.name in members]
    text = "Grid by Wf\n\n" + judged_table(judged_rows(fixed, results, verdicts))
    if swept:
        names = ", ".join(sorted({f"{point.function}_{point.drive}" for point in swept}))
        text += f"\nSweeps ({names}) by Wf, equal neighbouring steps together\n\n"
        text += judged_table(judged_rows(swept, results, verdicts), ranges=True)
    (Path(out) / "judged.md").write_text(text)
    print(text)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="amplegate-grid")
    commands = parser.add_subparsers(dest="command", required=True)
    jobs = commands.add_parser("jobs", help="write the makefile of the grid's builds")
    jobs.add_argument("--grid", default=GRID)
    jobs.add_argument("--out", default="build/grid")
    jobs.add_argument("--python", default=".venv/bin/python")
    one = commands.add_parser("one", help="build one grid point into its run folder")
    one.add_argument("--grid", default=GRID)
    one.add_argument("--cell", required=True)
    one.add_argument("--out", required=True)
    batch = commands.add_parser("batch", help="build several sweep points in one process")
    batch.add_argument("--grid", default=GRID)
    batch.add_argument("--name", required=True)
    batch.add_argument("--cell", action="append", required=True)
    batch.add_argument("--out", required=True)
    every = commands.add_parser("collect", help="gather the grid's results for sign-off")
    every.add_argument("--grid", default=GRID)
    every.add_argument("--out", default="build/grid")
    config = commands.add_parser("config", help="write the sign-off configuration of the grid")
    config.add_argument("--grid", default=GRID)
    config.add_argument("--to", default=SIGNOFF)
    judged = commands.add_parser("report", help="tables by Wf of the built cells as signoff judged them")
    judged.add_argument("--grid", default=GRID)
    judged.add_argument("--out", default="build/grid")
    judged.add_argument("--report", default="build/signoff/wfgrid/report.json")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "jobs":
            out = Path(arguments.out)
            out.mkdir(parents=True, exist_ok=True)
            (out / "jobs.mk").write_text(job_text(arguments.grid, arguments.out, arguments.python))
            return 0

        if arguments.command == "one":
            points = {point.name: point for point in read_grid(arguments.grid)}
            if arguments.cell not in points:
                raise GridError(f"{arguments.cell} is no point of {arguments.grid}")
            build_one(points[arguments.cell], arguments.out, arguments.grid)
            return 0

        if arguments.command == "batch":
            build_batch(arguments.grid, arguments.out, arguments.name, arguments.cell)
            return 0

        if arguments.command == "config":
            Path(arguments.to).write_text(signoff_text(read_grid(arguments.grid), arguments.grid))
            return 0

        if arguments.command == "report":
            report(arguments.grid, arguments.out, arguments.report)
            return 0

        collect(arguments.grid, arguments.out)
        return 0
    except ValueError as error:
        print(f"grid: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
