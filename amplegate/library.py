# Cell list and cell builds

import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import draw, lef, place, route, schematic, verilog
from .function import FunctionError, parse
from .template import TIED_WIDTH, WF_DEFAULT, Template, TemplateError

ROLES = ("logic", "tap", "fill")
STRAPS = ("m1",)
KEYS = {"name", "function", "drive", "wf", "strap", "kit", "role"}


class LibraryError(ValueError):
    pass


@dataclass(frozen=True)
class Entry:
    name: str
    function: str
    drive: int
    wf: float
    strap: str
    kit: str
    role: str


def read_entry(raw, number, source="library/cells.toml"):
    where = f"{source}, cell {number}"
    if not isinstance(raw, dict):
        raise LibraryError(f"{where}: an entry is not a table")
    name = raw.get("name")
    if not isinstance(name, str) or not name.isidentifier():
        raise LibraryError(f"{where}: name {name!r} is missing or not a cell name")
    where = f"{source}, cell {name}"
    check_keys(raw, where, KEYS)
    role = raw.get("role", "logic")
    if role not in ROLES:
        raise LibraryError(f"{where}: role {role!r} is not one of {', '.join(ROLES)}")
    kit = raw.get("kit")
    if not isinstance(kit, str) or not kit:
        raise LibraryError(f"{where}: kit counterpart is missing (write \"none\" where there is none)")
    wf = raw.get("wf", WF_DEFAULT)
    if isinstance(wf, bool) or not isinstance(wf, (int, float)):
        raise LibraryError(f"{where}: wf {wf!r} is not a number")
    try:
        wf = Template(float(wf)).wf
    except TemplateError as error:
        raise LibraryError(f"{where}: {error}") from None
    strap = raw.get("strap", "m1")
    if strap not in STRAPS:
        raise LibraryError(f"{where}: strap {strap!r} is not one of {', '.join(STRAPS)}")
    if role != "logic":
        if "function" in raw or "drive" in raw:
            raise LibraryError(f"{where}: a {role} cell has no function or drive")
        return Entry(name, "", 0, wf, strap, kit, role)
    function = raw.get("function")
    if not isinstance(function, str):
        raise LibraryError(f"{where}: function is missing")
    try:
        parse(function)
    except FunctionError as error:
        raise LibraryError(f"{where}: {error}") from None
    drive = raw.get("drive")
    if isinstance(drive, bool) or not isinstance(drive, int) or drive < 1:
        raise LibraryError(f"{where}: drive {drive!r} must be a whole number of 1 or more")
    return Entry(name, function, drive, wf, strap, kit, role)


def check_keys(raw, where, known, required=(), error=LibraryError):
    """Refuse a table with a key outside known or without one of required."""
    unknown = sorted(set(raw) - set(known))
    if unknown:
        raise error(f"{where}: unknown key {', '.join(unknown)}")
    missing = [key for key in required if key not in raw]
    if missing:
        raise error(f"{where}: no {', '.join(missing)}")


def read_tables(path, reader, error=LibraryError, what="cell list", noun="entries", item="cell", others=(),
                table="cell"):
    """The [[cell]] tables of a TOML file, or those that table names, each read by
    reader(raw, number, source), with no name twice. Tables named in others are left to the caller."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: no such {what}")
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as caught:
        raise error(f"{path}: {caught}") from None
    rows = data.get(table)
    if not isinstance(rows, list) or not rows:
        raise error(f"{path}: no [[{table}]] {noun}")
    unknown = sorted(set(data) - {table} - set(others))
    if unknown:
        raise error(f"{path}: unknown table {', '.join(unknown)}")
    found = [reader(raw, number + 1, str(path)) for number, raw in enumerate(rows)]
    names = [entry.name for entry in found]
    doubled = sorted({name for name in names if names.count(name) > 1})
    if doubled:
        raise error(f"{path}: {item} {', '.join(doubled)} is listed twice")
    return found


def listed_rows(path, key, error=LibraryError):
    """{key's groups: reason} of the rows of a pending list whose key fully matches the pattern key."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: no such pending list")
    found = {}
    for line in path.read_text().splitlines():
        words = line.split(None, 1)
        if words and (match := key.fullmatch(words[0])):
            found[match.groups()] = words[1].strip() if len(words) > 1 else ""
    return found


def load(path="library/cells.toml"):
    return read_tables(path, read_entry)


@dataclass
class Built:
    name: str
    width: float
    height: float
    seconds: float
    tracks: int = 0
    metal2: int = 0
    breaks: int = 0
    spread: int = 0
    conflicts: int = 0
    density: int = 0

    @property
    def area(self):
        return round(self.width * self.height, 4)


def largest_drive(entry):
    """Largest drive of the entry's function and Wf whose narrowest row a TAP on each side ties."""
    function = parse(entry.function)
    template = Template(entry.wf)
    drive = entry.drive
    while drive > 1:
        netlist = schematic.build(entry.name, function, drive, entry.wf)
        if template.width_for(place.least_extent(netlist)) <= TIED_WIDTH + 1e-9:
            return drive
        drive -= 1
    return drive


def build(entry, gds_folder="build/gds", views="views", conflicts=route.CONFLICTS):
    """Schematic, layout, LEF and Verilog of one cell."""
    start = time.perf_counter()
    template = Template(entry.wf)
    views = Path(views)

    # no earlier layout or view outlives a failed build
    for path in (Path(gds_folder) / f"{entry.name}.gds", views / "cdl" / f"{entry.name}.cdl",
                 views / "lef" / f"{entry.name}.lef", views / "verilog" / f"{entry.name}.v"):
        path.unlink(missing_ok=True)

    if entry.role != "logic":
        netlist = schematic.empty(entry.name)
        drawing = (draw.draw_tap if entry.role == "tap" else draw.draw_fill)(entry.name, template)
        model = verilog.empty_text(entry.name)
        routing = route.Routing()
        options = {"subclass": "WELLTAP" if entry.role == "tap" else "SPACER"}
    else:
        function = parse(entry.function)
        netlist = schematic.build(entry.name, function, entry.drive, entry.wf)
        least = template.width_for(place.least_extent(netlist))
        if least > TIED_WIDTH + 1e-9:
            raise LibraryError(f"{entry.name}: drive {entry.drive} at Wf {entry.wf:g} um gives a cell at least "
                               f"{least:.2f} um wide, and a TAP on each side ties at most {TIED_WIDTH:.2f} um (LU.a); "
                               f"the largest drive of {entry.function} at this Wf is {largest_drive(entry)}")
        placement, routing = route.solve(netlist, template, template.width_for, conflicts)
        width = template.width_for(placement.extent())
        if width > TIED_WIDTH + 1e-9:
            raise LibraryError(f"{entry.name}: the placed cell is {width:.2f} um wide with {routing.breaks} breaks, "
                               f"and a TAP on each side ties at most {TIED_WIDTH:.2f} um (LU.a), so no layout is written")
        drawing = draw.draw_cell(placement, routing, template, width)
        model = verilog.model_text(entry.name, function)
        options = {}

    # views
    (views / "cdl").mkdir(parents=True, exist_ok=True)
    (views / "cdl" / f"{entry.name}.cdl").write_text(netlist.text())
    (views / "verilog").mkdir(parents=True, exist_ok=True)
    (views / "verilog" / f"{entry.name}.v").write_text(model)
    layout = drawing.layout()
    Path(gds_folder).mkdir(parents=True, exist_ok=True)
    layout.write(str(Path(gds_folder) / f"{entry.name}.gds"))
    lef.write(views / "lef" / f"{entry.name}.lef", layout.top_cell(), netlist, drawing.width, **options)
    return Built(entry.name, drawing.width, drawing.height, time.perf_counter() - start, tracks=routing.tracks,
                 metal2=routing.metal2, breaks=routing.breaks, spread=routing.spread, conflicts=routing.conflicts, density=routing.density)


def build_all(path="library/cells.toml", gds_folder="build/gds", views="views", only=()):
    """Every cell of the list, or the ones named in only; a cell that fails is named and the others still build."""
    entries = load(path)
    if only:
        names = [entry.name for entry in entries]
        unknown = [name for name in only if name not in names]
        if unknown:
            raise LibraryError(f"{path} holds no cell {', '.join(unknown)}")
        entries = [entry for entry in entries if entry.name in only]
    (Path(views) / "lef").mkdir(parents=True, exist_ok=True)
    (Path(views) / "lef" / "site.lef").write_text(lef.site_text())
    results, failed = [], []
    for entry in entries:
        print(f"building {entry.name}", flush=True)
        try:
            built = build(entry, gds_folder, views)
        except ValueError as error:
            print(f"  {entry.name} failed: {error}", flush=True)
            failed.append(entry.name)
            continue
        spread = f"columns spread {built.spread} steps, " if built.spread else ""
        metal2 = f" ({built.metal2} of horizontal Metal2)" if built.metal2 else ""
        print(f"  {entry.name}: {built.width:.2f} x {built.height:.2f} um, {built.area:.2f} um2, "
              f"{built.breaks} breaks, {built.tracks} tracks{metal2} over a cut density of {built.density}, "
              f"{spread}{built.conflicts} conflicts, {built.seconds:.2f} s",
              flush=True)
        results.append(built)
    if failed:
        raise LibraryError(f"{len(failed)} of {len(entries)} cells failed and have no layout: {', '.join(failed)}")
    return results
