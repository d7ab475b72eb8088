# Finger-width grid builds

import argparse
import json
import math
import shutil
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from . import lef, library
from .template import wf_text

GRID = "tests/cases/wf_grid.toml"
KEYS = {"name", "function", "drive", "wf", "refused"}
REQUIRED = ("name", "function", "drive", "wf")
STATUSES = ("built", "failed", "refused")
FIGURES = ("width", "area", "breaks", "tracks", "metal2", "spread", "conflicts")
VIEWS = {"cdl": "cdl", "lef": "lef", "verilog": "v"}
SLOWEST = 5
SLOW_SECONDS = 20.0


class GridError(ValueError):
    pass


@dataclass(frozen=True)
class Point:
    name: str
    function: str
    drive: int
    wf: float
    refused: str = ""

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
    unknown = sorted(set(raw) - KEYS)
    if unknown:
        raise GridError(f"{where}: unknown key {', '.join(unknown)}")
    missing = [key for key in REQUIRED if key not in raw]
    if missing:
        raise GridError(f"{where}: no {', '.join(missing)}")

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


def read_grid(path=GRID):
    return library.read_tables(path, read_point, GridError, "grid", "points", "point")


def run_folder(out, name):
    return Path(out) / "run" / name


# Jobs

def job_text(grid, out, python):
    """A makefile with one target for each grid point and an all target over them."""
    targets, rules = [], []
    for point in read_grid(grid):
        target = f"{run_folder(out, point.name)}/result.json"
        targets.append(target)
        rules.append(f"{target}: {grid} $(SOURCES)\n\t{python} -m amplegate.grid one --grid {grid} "
                     f"--cell {point.name} --out {run_folder(out, point.name)}\n")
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


def read_result(path):
    path = Path(path)
    if not path.is_file():
        raise GridError(f"{path}: no result")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise GridError(f"{path}: garbled result ({error})") from None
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
    every = commands.add_parser("collect", help="gather the grid's results for sign-off")
    every.add_argument("--grid", default=GRID)
    every.add_argument("--out", default="build/grid")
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
            (Path(arguments.out) / "result.json").unlink(missing_ok=True)
            result = build_point(points[arguments.cell], arguments.out, arguments.grid)
            write_result(arguments.out, result)
            message = f": {result['message']}" if result["message"] else ""
            print(f"{result['name']} {result['status']} in {result['seconds']:.2f} s{message}", flush=True)
            return 0

        collect(arguments.grid, arguments.out)
        return 0
    except ValueError as error:
        print(f"grid: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
