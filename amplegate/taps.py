# Tap positions of a placed block

import argparse
import re
import sys
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

TAP = "TAP"
DISTANCE_UM = Fraction(20)

ORIENTATIONS = {"N", "S", "E", "W", "FN", "FS", "FE", "FW"}
TURNED = {"E", "W", "FE", "FW"}
PLACEMENTS = {"PLACED", "FIXED", "COVER"}
SOURCES = {"NETLIST", "DIST", "USER", "TIMING"}

# DEF statements and sections that the check does not read
DEF_STATEMENTS = {"VERSION", "DIVIDERCHAR", "BUSBITCHARS", "NAMESCASESENSITIVE", "TECHNOLOGY", "HISTORY",
                  "TRACKS", "GCELLGRID", "COMPONENTMASKSHIFT"}
DEF_SECTIONS = {"PROPERTYDEFINITIONS", "VIAS", "STYLES", "NONDEFAULTRULES", "REGIONS", "PINS", "PINPROPERTIES",
                "BLOCKAGES", "SLOTS", "FILLS", "SPECIALNETS", "NETS", "SCANCHAINS", "GROUPS"}

# A quoted string is one token, so a semicolon inside a property value ends nothing.
TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|#[^\n]*|;|[^\s;]+')
INTEGER = re.compile(r"[-+]?\d+")


class TapsError(ValueError):
    pass


@dataclass(frozen=True)
class Token:
    text: str
    line: int


@dataclass(frozen=True)
class Row:
    name: str
    site: str
    x: int
    y: int
    orientation: str
    count: int
    step: int
    line: int


@dataclass(frozen=True)
class Component:
    name: str
    master: str
    status: str | None
    source: str | None
    x: int | None
    y: int | None
    orientation: str | None
    line: int


@dataclass(frozen=True)
class Design:
    path: Path
    name: str | None
    units: int
    die: tuple
    rows: tuple
    components: tuple


@dataclass(frozen=True)
class Outline:
    width: Fraction
    height: Fraction
    where: str


@dataclass(frozen=True)
class Library:
    macros: dict
    sites: dict
    paths: tuple

    def describe(self):
        return f"LEF {self.paths[0]}" if len(self.paths) == 1 else f"{len(self.paths)} LEF files"


@dataclass(frozen=True)
class Cell:
    component: Component
    left: Fraction
    right: Fraction

    @property
    def centre(self):
        return (self.left + self.right) / 2

    def describe(self):
        return f"{self.component.name} ({self.component.master})"


@dataclass(frozen=True)
class Span:
    row: Row
    left: Fraction
    right: Fraction
    cells: tuple


@dataclass(frozen=True)
class Placement:
    spans: tuple
    off_row: tuple
    unplaced: tuple


@dataclass(frozen=True)
class RowResult:
    name: str
    cells: int
    taps: int
    worst: Fraction | None
    worst_cell: Cell | None
    failures: tuple


@dataclass(frozen=True)
class Result:
    rows: tuple
    failures: tuple
    worst: tuple | None
    limit: Fraction


# Token stream

def tokens_of(path, kind):
    path = Path(path)
    if not path.is_file():
        raise TapsError(f"{kind} {path}: no such file")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise TapsError(f"{kind} {path}: unreadable ({error})") from None

    # Split into tokens with their line numbers, dropping comments
    tokens, line, last = [], 1, 0
    for match in TOKEN.finditer(text):
        line += text.count("\n", last, match.start())
        last = match.start()
        if not match.group().startswith("#"):
            tokens.append(Token(match.group(), line))
    if not tokens:
        raise TapsError(f"{kind} {path}: empty file")
    return tokens


class Stream:
    def __init__(self, tokens, where):
        self.tokens, self.where, self.index = tokens, where, 0

    def peek(self):
        return self.tokens[self.index] if self.index < len(self.tokens) else None

    def fail(self, message, token=None):
        token = token or self.peek()
        place = f"line {token.line}" if token else "end of file"
        raise TapsError(f"{self.where} {place}: {message}")

    def take(self, context, what):
        token = self.peek()
        if token is None:
            self.fail(f"{context}: the file ends where {what} should follow")
        self.index += 1
        return token

    def expect(self, text, context, what=None):
        token = self.take(context, what or text)
        if token.text != text:
            self.fail(f"{context}: expected {what or text}, found {token.text}", token)
        return token

    def integer(self, context, what):
        token = self.take(context, what)
        if not INTEGER.fullmatch(token.text):
            self.fail(f"{context}: {what} {token.text} is not an integer", token)
        return int(token.text)

    def point(self, context, what):
        self.expect("(", context, f"( before {what}")
        x = self.integer(context, f"x of {what}")
        y = self.integer(context, f"y of {what}")
        self.expect(")", context, f") after {what}")
        return x, y

    def skip_statement(self, context):
        while self.take(context, ";").text != ";":
            pass

    def skip_section(self, name):
        start = self.peek()
        while self.index + 1 < len(self.tokens):
            if self.tokens[self.index].text == "END" and self.tokens[self.index + 1].text == name:
                self.index += 2
                return
            self.index += 1
        self.fail(f"{name} section has no END {name}", start)

    def skip_extension(self):
        start = self.peek()
        while (token := self.peek()) is not None:
            self.index += 1
            if token.text == "ENDEXT":
                return
        self.fail("BEGINEXT has no ENDEXT", start)


# DEF reader

def _row(stream, line):
    name = stream.take("ROW", "a row name").text
    context = f"row {name}"
    site = stream.take(context, "a site name").text
    x = stream.integer(context, "origin x")
    y = stream.integer(context, "origin y")
    orientation = stream.take(context, "an orientation")
    if orientation.text not in ORIENTATIONS:
        stream.fail(f"{context}: {orientation.text} is not an orientation", orientation)

    # Take the site count and step of a horizontal row
    stream.expect("DO", context, "DO and the site count")
    count = stream.integer(context, "site count")
    stream.expect("BY", context)
    height = stream.integer(context, "row count")
    if count < 1 or height != 1:
        stream.fail(f"{context}: DO {count} BY {height} is not one horizontal row of sites")
    step = 0
    if stream.peek() is not None and stream.peek().text == "STEP":
        stream.take(context, "STEP")
        step = stream.integer(context, "step x")
        step_y = stream.integer(context, "step y")
        if step_y != 0 or (count > 1 and step <= 0):
            stream.fail(f"{context}: STEP {step} {step_y} does not step along a horizontal row")
    elif count > 1:
        stream.fail(f"{context}: {count} sites and no STEP")

    # Pass over properties
    token = stream.take(context, ";")
    if token.text == "+":
        stream.expect("PROPERTY", context, "PROPERTY after +")
        stream.skip_statement(context)
    elif token.text != ";":
        stream.fail(f"{context}: expected + PROPERTY or ;, found {token.text}", token)
    return Row(name, site, x, y, orientation.text, count, step, line)


def _component(stream):
    start = stream.expect("-", "COMPONENTS", "- and a component name or END COMPONENTS")
    name = stream.take("COMPONENTS", "a component name").text
    context = f"component {name}"
    master = stream.take(context, "a master name").text
    if master in {"+", ";"}:
        stream.fail(f"{context}: no master name")
    status = source = x = y = orientation = None

    # Read each + option
    while (token := stream.take(context, "+ or ;")).text != ";":
        if token.text != "+":
            stream.fail(f"{context}: expected + or ;, found {token.text}", token)
        option = stream.take(context, "an option")
        if option.text == "SOURCE":
            value = stream.take(context, "a source")
            if value.text not in SOURCES:
                stream.fail(f"{context}: SOURCE {value.text} is not one of {', '.join(sorted(SOURCES))}", value)
            source = value.text
        elif option.text in PLACEMENTS or option.text == "UNPLACED":
            if status is not None:
                stream.fail(f"{context}: both {status} and {option.text}", option)
            status = option.text
            if option.text != "UNPLACED":
                x, y = stream.point(context, "the location")
                value = stream.take(context, "an orientation")
                if value.text not in ORIENTATIONS:
                    stream.fail(f"{context}: {value.text} is not an orientation", value)
                orientation = value.text
        elif option.text in {"EEQMASTER", "MASKSHIFT", "WEIGHT", "REGION"}:
            stream.take(context, f"the {option.text} value")
        elif option.text == "HALO":
            if stream.peek() is not None and stream.peek().text == "SOFT":
                stream.take(context, "SOFT")
            for side in ("left", "bottom", "right", "top"):
                stream.integer(context, f"HALO {side}")
        elif option.text == "ROUTEHALO":
            stream.integer(context, "ROUTEHALO distance")
            stream.take(context, "the lowest ROUTEHALO layer")
            stream.take(context, "the highest ROUTEHALO layer")
        elif option.text == "PROPERTY":
            while stream.peek() is not None and stream.peek().text not in {"+", ";"}:
                stream.take(context, "a property name")
                stream.take(context, "a property value")
        else:
            stream.fail(f"{context}: unknown option + {option.text}", option)
    return Component(name, master, status, source, x, y, orientation, start.line)


def _components(stream, start):
    count = stream.integer("COMPONENTS", "component count")
    stream.expect(";", "COMPONENTS", "; after the component count")
    found, names = [], set()
    while stream.peek() is not None and stream.peek().text != "END":
        component = _component(stream)
        if component.name in names:
            stream.fail(f"component {component.name} is listed twice")
        names.add(component.name)
        found.append(component)
    stream.expect("END", "COMPONENTS", "END COMPONENTS")
    stream.expect("COMPONENTS", "COMPONENTS", "END COMPONENTS")
    if len(found) != count:
        stream.fail(f"COMPONENTS {count} heads a section of {len(found)} components", start)
    return found


def read_def(path):
    """Units, die area, rows and components of a DEF, with locations in database units."""
    path = Path(path)
    stream = Stream(tokens_of(path, "DEF"), f"DEF {path}")
    name = units = die = components = None
    rows, row_names, ended = [], set(), False

    # Read the top-level statements up to END DESIGN
    while (token := stream.peek()) is not None:
        keyword = token.text
        stream.take(keyword, keyword)
        if keyword == "END":
            stream.expect("DESIGN", "END", "END DESIGN")
            ended = True
            break
        if keyword == "DESIGN":
            name = stream.take("DESIGN", "a design name").text
            stream.expect(";", "DESIGN")
        elif keyword == "UNITS":
            if units is not None:
                stream.fail("a second UNITS statement", token)
            stream.expect("DISTANCE", "UNITS", "DISTANCE MICRONS")
            stream.expect("MICRONS", "UNITS", "DISTANCE MICRONS")
            units = stream.integer("UNITS", "database units per micron")
            if units <= 0:
                stream.fail(f"UNITS DISTANCE MICRONS {units} is not a positive scale", token)
            stream.expect(";", "UNITS")
        elif keyword == "DIEAREA":
            if die is not None:
                stream.fail("a second DIEAREA statement", token)
            points = []
            while stream.peek() is not None and stream.peek().text != ";":
                points.append(stream.point("DIEAREA", f"corner {len(points) + 1}"))
            stream.expect(";", "DIEAREA")
            if len(points) < 2:
                stream.fail(f"DIEAREA has {len(points)} corner, not two or more", token)
            die = tuple(points)
        elif keyword == "ROW":
            row = _row(stream, token.line)
            if row.name in row_names:
                stream.fail(f"row {row.name} is defined twice", token)
            row_names.add(row.name)
            rows.append(row)
        elif keyword == "COMPONENTS":
            if components is not None:
                stream.fail("a second COMPONENTS section", token)
            components = _components(stream, token)
        elif keyword in DEF_SECTIONS:
            stream.skip_section(keyword)
        elif keyword == "BEGINEXT":
            stream.skip_extension()
        elif keyword in DEF_STATEMENTS:
            stream.skip_statement(keyword)
        else:
            stream.fail(f"{keyword} is not a DEF statement", token)

    # Require what the check reads
    if not ended:
        stream.fail("no END DESIGN, so the file may be cut short")
    if stream.peek() is not None:
        stream.fail("text after END DESIGN")
    for missing, statement in ((units is None, "UNITS DISTANCE MICRONS statement"), (not rows, "ROW statement"),
                               (components is None, "COMPONENTS section")):
        if missing:
            raise TapsError(f"DEF {path}: no {statement}")
    return Design(path, name, units, die, tuple(rows), tuple(components))


# LEF reader

def _size(stream, context):
    stream.expect("SIZE", context)
    values = []
    for what in ("width", "height"):
        token = stream.take(context, f"the {what}")
        try:
            value = Fraction(token.text)
        except ValueError:
            stream.fail(f"{context}: SIZE {what} {token.text} is not a number", token)
        if value <= 0:
            stream.fail(f"{context}: SIZE {what} {token.text} is not positive", token)
        values.append(value)
        if what == "width":
            stream.expect("BY", context)
    stream.expect(";", context)
    return values


def _outline(stream, kind, where):
    """SIZE of the MACRO or SITE block that starts at the stream, which is left after its END."""
    start = stream.peek()
    name = stream.take(kind, f"a {kind} name").text
    context = f"{kind} {name}"
    size = None
    while True:
        if stream.peek() is None:
            stream.fail(f"{context} has no END {name}", start)
        token = stream.tokens[stream.index]
        following = stream.tokens[stream.index + 1].text if stream.index + 1 < len(stream.tokens) else None
        if token.text == "END" and following == name:
            stream.index += 2
            break
        if token.text == "SIZE":
            if size is not None:
                stream.fail(f"{context} has a second SIZE", token)
            size = _size(stream, context)
        else:
            stream.index += 1
    return name, (Outline(size[0], size[1], where) if size else None)


def read_lef(paths):
    """SIZE of every MACRO and SITE in the LEF files, in um."""
    macros, sites = {}, {}
    if not paths:
        raise TapsError("no LEF file given")
    for path in paths:
        where = f"LEF {path}"
        stream = Stream(tokens_of(path, "LEF"), where)

        # Find the MACRO and SITE blocks, passing over property definitions that name them
        while (token := stream.peek()) is not None:
            stream.index += 1
            if token.text == "PROPERTYDEFINITIONS":
                stream.skip_section("PROPERTYDEFINITIONS")
            elif token.text == "BEGINEXT":
                stream.skip_extension()
            elif token.text in {"MACRO", "SITE"}:
                kind = token.text
                name, outline = _outline(stream, kind, str(path))
                found = macros if kind == "MACRO" else sites
                if outline is None:
                    continue
                known = found.get(name)
                if known and (known.width, known.height) != (outline.width, outline.height):
                    raise TapsError(f"{where}: {kind} {name} is {float(outline.width):g} by "
                                    f"{float(outline.height):g} um, but {float(known.width):g} by "
                                    f"{float(known.height):g} um in {known.where}")
                found.setdefault(name, outline)
    return Library(macros, sites, tuple(str(path) for path in paths))


# Rows and the cells on them

def placement(design, library, tap=TAP):
    """Every placed component on its row in x order, with those on no row and those not placed."""
    where = f"DEF {design.path}"

    # Size every master, the tap and every site
    missing = {}
    for component in design.components:
        if component.master not in library.macros:
            missing.setdefault(component.master, component.name)
    if missing:
        names = ", ".join(f"{master} (of {name})" for master, name in sorted(missing.items()))
        raise TapsError(f"{where}: {len(missing)} master{'s' if len(missing) > 1 else ''} with no SIZE in "
                        f"{library.describe()}: {names}")
    if tap not in library.macros:
        raise TapsError(f"tap master {tap} has no SIZE in {library.describe()}")
    for row in design.rows:
        if row.site not in library.sites:
            raise TapsError(f"{where}: row {row.name} stands on site {row.site}, which has no SIZE in "
                            f"{library.describe()}")

    # Span each row from its first site to the end of its last
    scale = Fraction(1, design.units)
    spans = {}
    for row in design.rows:
        left = row.x * scale
        spans[row.name] = (row, left, left + (row.count - 1) * row.step * scale + library.sites[row.site].width, [])

    # Put each component on the row whose origin y and span it starts on
    off_row, unplaced = [], []
    for component in design.components:
        if component.status not in PLACEMENTS:
            unplaced.append(component)
            continue
        outline = library.macros[component.master]
        width = outline.height if component.orientation in TURNED else outline.width
        cell = Cell(component, component.x * scale, component.x * scale + width)
        for row, left, right, cells in spans.values():
            if component.y == row.y and left <= cell.left < right:
                cells.append(cell)
                break
        else:
            off_row.append(cell)

    found = tuple(Span(row, left, right, tuple(sorted(cells, key=lambda cell: (cell.left, cell.component.name))))
                  for row, left, right, cells in spans.values())
    return Placement(found, tuple(off_row), tuple(unplaced))


# Tap rule

def um(value):
    return f"{float(value):.3f}"


def check_row(span, limit, tap):
    name, cells = span.row.name, span.cells
    taps = [cell for cell in cells if cell.component.master == tap]
    failures = []
    if not cells:
        return RowResult(name, 0, 0, None, None, (f"{name} holds no cells, so no {tap} at either end",))

    # Require a TAP on the first and the last site
    first = cells[0]
    if first.component.master != tap or first.left != span.left:
        failures.append(f"{name} starts with {first.describe()} at x {um(first.left)} um, "
                        f"not a {tap} at its first site (x {um(span.left)} um)")
    last = max(cells, key=lambda cell: (cell.right, cell.left))
    if last.component.master != tap or last.right != span.right:
        failures.append(f"{name} ends with {last.describe()} up to x {um(last.right)} um, "
                        f"not a {tap} ending at its last site (x {um(span.right)} um)")

    # Measure each cell's centre to the nearest TAP centre
    worst = worst_cell = None
    for cell in cells:
        if cell.component.master == tap:
            continue
        if not taps:
            failures.append(f"{cell.describe()} in {name} has no {tap} in its row")
            continue
        nearest = min(taps, key=lambda other: (abs(cell.centre - other.centre), other.left))
        distance = abs(cell.centre - nearest.centre)
        if worst is None or distance > worst:
            worst, worst_cell = distance, cell
        if distance > limit:
            failures.append(f"{cell.describe()} in {name} has its centre {um(distance)} um from "
                            f"{nearest.component.name}, past the {float(limit):g} um limit")
    return RowResult(name, len(cells), len(taps), worst, worst_cell, tuple(failures))


def check(design, library, limit=DISTANCE_UM, tap=TAP):
    """Tap rule on every row of the design."""
    placed = placement(design, library, tap)
    rows = tuple(check_row(span, limit, tap) for span in placed.spans)
    failures = [failure for row in rows for failure in row.failures]

    # Refuse cells the rule cannot be applied to
    scale = Fraction(1, design.units)
    for cell in placed.off_row:
        failures.append(f"{cell.describe()} at ({um(cell.left)}, {um(cell.component.y * scale)}) um "
                        f"lies on no row")
    for component in placed.unplaced:
        failures.append(f"{component.name} ({component.master}) is not placed "
                        f"({component.status or 'no placement status'})")

    # Name the worst cell, or fail when there was none to measure
    measured = [row for row in rows if row.worst is not None]
    worst = None
    if measured:
        row = max(measured, key=lambda row: row.worst)
        worst = (row.worst, row.worst_cell, row.name)
    elif not any(cell.component.master != tap for span in placed.spans for cell in span.cells):
        failures.append(f"no placed cell besides {tap} on any row, so no distance was measured")
    return Result(rows, tuple(failures), worst, limit)


def table(result):
    lines = ["| Row | Cells | TAPs | Worst distance (um) | Worst cell | Result |", "|---|---|---|---|---|---|"]
    for row in result.rows:
        distance = um(row.worst) if row.worst is not None else "-"
        cell = row.worst_cell.describe() if row.worst_cell else "-"
        lines.append(f"| {row.name} | {row.cells} | {row.taps} | {distance} | {cell} "
                     f"| {'FAIL' if row.failures else 'pass'} |")
    return "\n".join(lines) + "\n"


def limit_of(text):
    try:
        value = Fraction(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a distance in um") from None
    if value <= 0:
        raise argparse.ArgumentTypeError(f"{text} um is not a positive distance")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m amplegate.taps",
                                     description="TAP positions of a placed DEF against the tap rule")
    parser.add_argument("--def", dest="def_path", required=True, metavar="FILE", help="placed DEF")
    parser.add_argument("--lef", nargs="+", required=True, metavar="FILE",
                        help="LEF files with the SITE and every MACRO of the DEF")
    parser.add_argument("--distance", type=limit_of, default=DISTANCE_UM,
                        help="largest distance in um from a cell's centre to a TAP centre in its row (default 20)")
    parser.add_argument("--tap", default=TAP, help="tap cell master (default TAP)")
    arguments = parser.parse_args(argv)

    # Read the LEF and the DEF
    try:
        print(f"taps: reading {len(arguments.lef)} LEF file{'s' if len(arguments.lef) > 1 else ''}", flush=True)
        library = read_lef(arguments.lef)
        print(f"taps: reading {arguments.def_path}", flush=True)
        design = read_def(arguments.def_path)
        print(f"taps: {len(design.rows)} row{'s' if len(design.rows) > 1 else ''} and "
              f"{len(design.components)} components, "
              f"{design.units} database units per um", flush=True)
        result = check(design, library, arguments.distance, arguments.tap)
    except TapsError as error:
        print(f"taps: {error}")
        return 2

    # Report the rows, the worst cell and any failure
    print(table(result), end="")
    limit = f"{float(result.limit):g} um"
    if result.worst:
        distance, cell, row = result.worst
        print(f"taps: worst distance {um(distance)} um, {cell.describe()} in {row}, limit {limit}")
    for failure in result.failures:
        print(f"taps: {failure}")
    if result.failures:
        print(f"taps: {len(result.failures)} failure{'s' if len(result.failures) > 1 else ''}")
        return 1
    print("taps: pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())
