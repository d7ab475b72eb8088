# Liberty views

import argparse
import json
import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import verilog
from .function import parse
from .library import LibraryError, load

SIZE = 7
MIDDLE = 3
DELAYS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
ENERGIES = ("rise_power", "fall_power")
SENSES = ("positive_unate", "negative_unate", "non_unate")
PIN_KEYS = ("cell", "corner", "process", "vdd", "temp", "pin", "output", "sense", "slews_ns", "loads_ff",
            "tables", "conditional", "capacitance_ff")
LEAKAGE_KEYS = ("cell", "corner", "vdd", "temp", "states")
DELAY_TEMPLATE = "delay_7x7"
ENERGY_TEMPLATE = "energy_7x7"
SIZE_LINE = re.compile(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", re.M)

TOKEN = re.compile(r"""
    (?P<space>[ \t\r\f\v\n]+|\\[ \t]*\r?\n)
  | (?P<comment>/\*.*?\*/)
  | (?P<open>/\*)
  | (?P<string>"(?:[^"\\]|\\.)*")
  | (?P<mark>[(){}:;,])
  | (?P<word>(?:[^\s(){}:;,"\\\[]|\[[^\]\s"]*\])+)
  | (?P<other>.)
""", re.S | re.X)
CONTINUATION = re.compile(r"\\[ \t]*\r?\n")


class LibertyError(ValueError):
    pass


@dataclass
class Arc:
    path: Path
    pin: str
    output: str
    sense: str
    slews: list
    loads: list
    tables: dict
    conditional: list
    capacitance: tuple


@dataclass
class Cell:
    name: str
    function: object
    area: float
    arcs: list
    leakage: list


# Characterisation results

def load_json(path):
    if not path.is_file():
        raise LibertyError(f"{path}: no such file")
    try:
        data = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise LibertyError(f"{path}: unreadable ({error})") from None
    if not isinstance(data, dict):
        raise LibertyError(f"{path}: not a JSON object")
    return data


def require(data, keys, where):
    if not isinstance(data, dict):
        raise LibertyError(f"{where}: not a JSON object")
    missing = [key for key in keys if key not in data]
    if missing:
        raise LibertyError(f"{where}: no key {', '.join(missing)}")


def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LibertyError(f"{where} is {value!r}, not a finite number")
    return float(value)


def index(values, where):
    if not isinstance(values, list) or len(values) != SIZE:
        raise LibertyError(f"{where} is not a list of {SIZE} numbers")
    numbers = [number(value, f"{where} entry {n + 1}") for n, value in enumerate(values)]
    if numbers[0] <= 0 or any(second <= first for first, second in zip(numbers, numbers[1:])):
        raise LibertyError(f"{where} ({', '.join(map(str, numbers))}) does not rise steadily from above zero")
    return numbers


def table(rows, where, positive):
    """A 7 by 7 table as floats, with every delay and transition positive."""
    if not isinstance(rows, list) or len(rows) != SIZE:
        count = len(rows) if isinstance(rows, list) else "no"
        raise LibertyError(f"{where} has {count} rows, not {SIZE} by {SIZE} numbers")
    values = []
    for row_number, row in enumerate(rows, 1):
        if not isinstance(row, list) or len(row) != SIZE:
            count = len(row) if isinstance(row, list) else "no"
            raise LibertyError(f"{where} row {row_number} holds {count} values, not {SIZE} by {SIZE} numbers")
        values.append([number(value, f"{where} row {row_number} column {column}")
                       for column, value in enumerate(row, 1)])
        for column, value in enumerate(values[-1], 1):
            if positive and value <= 0:
                raise LibertyError(f"{where} row {row_number} column {column} is {value} ns, not a positive time")
    return values


def levels(raw, names, where):
    """Logic levels of the named pins, in their own order."""
    if not isinstance(raw, dict) or set(raw) != set(names):
        raise LibertyError(f"{where} names {sorted(raw) if isinstance(raw, dict) else raw!r}, "
                           f"not exactly {', '.join(names)}")
    for name, level in raw.items():
        if isinstance(level, bool) or level not in (0, 1):
            raise LibertyError(f"{where}: {name} is {level!r}, not 0 or 1")
    return tuple(raw[name] for name in names)


def agree(seen, data, keys, path):
    """Each corner condition must be the same in every file."""
    for key in keys:
        value = data[key]
        if key == "process":
            if not isinstance(value, str) or not value:
                raise LibertyError(f"{path}: process {value!r} is not a name")
        else:
            value = number(value, f"{path}: {key}")
        if key not in seen:
            seen[key] = (value, path)
        elif seen[key][0] != value:
            raise LibertyError(f"{path}: {key} {value} disagrees with {seen[key][0]} in {seen[key][1]}")


def same_names(data, expected, path):
    for key, value in expected.items():
        if data[key] != value:
            raise LibertyError(f"{path}: {key} is {data[key]!r}, not {value!r}")


def read_pin(path, cell, corner, pin, function, seen):
    data = load_json(path)
    require(data, PIN_KEYS, path)
    same_names(data, {"cell": cell, "corner": corner, "pin": pin}, path)
    agree(seen, data, ("process", "vdd", "temp"), path)
    if data["output"] not in function.outputs:
        raise LibertyError(f"{path}: output {data['output']!r} is not an output of {cell}")
    if data["sense"] not in SENSES:
        raise LibertyError(f"{path}: sense {data['sense']!r} is not one of {', '.join(SENSES)}")
    slews = index(data["slews_ns"], f"{path}: slews_ns")
    loads = index(data["loads_ff"], f"{path}: loads_ff")

    # Read the unconditioned tables
    require(data["tables"], DELAYS + ENERGIES, f"{path}: tables")
    tables = {name: table(data["tables"][name], f"{path}: {name}", name in DELAYS) for name in DELAYS + ENERGIES}

    # Read the conditioned delay tables
    if not isinstance(data["conditional"], list):
        raise LibertyError(f"{path}: conditional is not a list")
    conditional = []
    others = [name for name in function.inputs if name != pin]
    for entry_number, entry in enumerate(data["conditional"], 1):
        where = f"{path}: conditional entry {entry_number}"
        require(entry, ("state", "tables"), where)
        state = entry["state"]
        if not isinstance(state, dict) or not state or not set(state) <= set(others):
            raise LibertyError(f"{where}: state {state!r} does not name other inputs of {cell}")
        names = [name for name in others if name in state]
        state = dict(zip(names, levels(state, names, f"{where}: state")))
        require(entry["tables"], DELAYS, f"{where}: tables")
        conditional.append((state, {name: table(entry["tables"][name], f"{where}: {name}", True)
                                    for name in DELAYS}))

    # Read the input capacitance
    capacitance = data["capacitance_ff"]
    require(capacitance, ("rise", "fall"), f"{path}: capacitance_ff")
    rise, fall = (number(capacitance[edge], f"{path}: capacitance_ff {edge}") for edge in ("rise", "fall"))
    if rise < 0 or fall < 0:
        raise LibertyError(f"{path}: capacitance_ff has a negative value (rise {rise} fF, fall {fall} fF)")
    return Arc(path, pin, data["output"], data["sense"], slews, loads, tables, conditional, (rise, fall))


def read_leakage(path, cell, corner, function, seen):
    data = load_json(path)
    require(data, LEAKAGE_KEYS, path)
    same_names(data, {"cell": cell, "corner": corner}, path)
    agree(seen, data, ("vdd", "temp"), path)
    if not isinstance(data["states"], list):
        raise LibertyError(f"{path}: states is not a list")

    # Collect one row per input state
    rows = {}
    for entry_number, entry in enumerate(data["states"], 1):
        where = f"{path}: state {entry_number}"
        require(entry, ("inputs", "outputs", "leakage_nw"), where)
        inputs = levels(entry["inputs"], function.inputs, f"{where} inputs")
        outputs = levels(entry["outputs"], function.outputs, f"{where} outputs")
        value = number(entry["leakage_nw"], f"{where} leakage_nw")
        if value < 0:
            raise LibertyError(f"{where}: leakage {value} nW is negative")
        if inputs in rows:
            raise LibertyError(f"{where}: input state {inputs} is listed twice")
        rows[inputs] = (outputs, value)

    # Require every input state
    if len(rows) != 2 ** len(function.inputs):
        raise LibertyError(f"{path}: {len(rows)} input states, not the {2 ** len(function.inputs)} of "
                           f"{', '.join(function.inputs)}")
    return [(inputs, *rows[inputs]) for inputs in sorted(rows)]


def outline(lef_folder, cell):
    """Width and height of a cell from the SIZE line of its LEF."""
    path = Path(lef_folder) / f"{cell}.lef"
    if not path.is_file():
        raise LibertyError(f"{path}: no such LEF")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"{path}: unreadable ({error})") from None
    match = SIZE_LINE.search(text)
    if not match:
        raise LibertyError(f"{path}: no SIZE line")
    try:
        width, height = float(match.group(1)), float(match.group(2))
    except ValueError:
        raise LibertyError(f"{path}: SIZE {match.group(1)} BY {match.group(2)} is not two numbers") from None
    if not (math.isfinite(width) and math.isfinite(height)) or width <= 0 or height <= 0:
        raise LibertyError(f"{path}: SIZE {width} BY {height} is not an outline")
    return width, height


def area(lef_folder, cell):
    width, height = outline(lef_folder, cell)
    return round(width * height, 4)


def characterised(entry, corner, results, lef_folder, seen):
    function = parse(entry.function)
    if not (function.stages and function.inputs) and function.kind != "TIE":
        raise LibertyError(f"{entry.name}: the {function.kind} function has no Liberty model in this release")
    folder = Path(results) / corner / entry.name
    arcs = []
    for pin in function.inputs:
        arc = read_pin(folder / f"{pin}.json", entry.name, corner, pin, function, seen)
        if arcs and (arc.slews != arcs[0].slews or arc.loads != arcs[0].loads):
            raise LibertyError(f"{arc.path}: slews_ns or loads_ff differ from those of {arcs[0].path}")
        arcs.append(arc)
    leakage = read_leakage(folder / "leakage.json", entry.name, corner, function, seen)
    return Cell(entry.name, function, area(lef_folder, entry.name), arcs, leakage)


# Liberty text

def figure(value):
    return f"{value:.6g}"


def figures(values):
    return ", ".join(figure(value) for value in values)


def when(state):
    return "&".join(name if level else f"!{name}" for name, level in state.items())


def sdf_cond(state):
    return " && ".join(f"{name} == 1'b{level}" for name, level in state.items())


def table_lines(name, template, slews, loads, rows, indent):
    pad = " " * indent
    lines = [f"{pad}{name} ({template}) {{", f'{pad}  index_1 ("{figures(slews)}");',
             f'{pad}  index_2 ("{figures(load / 1000 for load in loads)}");', f"{pad}  values ( \\"]
    lines += [f'{pad}    "{figures(row)}"' + (", \\" if row_number < len(rows) - 1 else " \\")
              for row_number, row in enumerate(rows)]
    return lines + [f"{pad}  );", f"{pad}}}"]


def template_lines(kind, name, variable, slews, loads):
    return [f"  {kind} ({name}) {{", f"    variable_1 : {variable};",
            "    variable_2 : total_output_net_capacitance;", f'    index_1 ("{figures(slews)}");',
            f'    index_2 ("{figures(load / 1000 for load in loads)}");', "  }"]


def timing_lines(arc, tables, state=None):
    lines = ["      timing () {", f'        related_pin : "{arc.pin}";']
    if state:
        lines.append(f'        sdf_cond : "{sdf_cond(state)}";')
    lines += [f"        timing_sense : {arc.sense};", "        timing_type : combinational;"]
    if state:
        lines.append(f'        when : "{when(state)}";')
    for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        lines += table_lines(name, DELAY_TEMPLATE, arc.slews, arc.loads, tables[name], 8)
    return lines + ["      }"]


def output_functions(function):
    """Liberty function of each output."""
    if function.kind == "TIE":
        return {"HI": "1", "LO": "0"}
    return {output: function.expression for output in function.outputs}


def cell_lines(cell):
    function = cell.function
    mean = sum(value for _, _, value in cell.leakage) / len(cell.leakage)
    lines = [f"  cell ({cell.name}) {{", f"    area : {cell.area:.10g};",
             f'    cell_footprint : "{function.name.lower()}";', f"    cell_leakage_power : {figure(mean * 1000)};"]

    # Write the leakage of each input state, where there are inputs
    for inputs, outputs, value in cell.leakage if function.inputs else ():
        state = dict(zip(function.inputs, inputs)) | dict(zip(function.outputs, outputs))
        lines += ["    leakage_power () {", f"      value : {figure(value * 1000)};", f'      when : "{when(state)}";',
                  "    }"]

    # Write the input pins
    for arc in cell.arcs:
        rise, fall = arc.capacitance
        lines += [f"    pin ({arc.pin}) {{", "      direction : input;",
                  f"      capacitance : {figure((rise + fall) / 2 / 1000)};",
                  f"      rise_capacitance : {figure(rise / 1000)};",
                  f"      fall_capacitance : {figure(fall / 1000)};",
                  f"      max_transition : {figure(max(arc.slews))};", "    }"]

    # Write the output pins with their arcs and energies
    for output, text in output_functions(function).items():
        arcs = [arc for arc in cell.arcs if arc.output == output]
        lines += [f"    pin ({output}) {{", "      direction : output;", f'      function : "{text}";']
        if arcs:
            lines += [f"      max_capacitance : {figure(max(arcs[0].loads) / 1000)};",
                      f"      min_capacitance : {figure(min(arcs[0].loads) / 1000)};"]
        for arc in arcs:
            lines += timing_lines(arc, arc.tables)
            for state, tables in arc.conditional:
                lines += timing_lines(arc, tables, state)
        for arc in arcs:
            lines += ["      internal_power () {", f'        related_pin : "{arc.pin}";']
            for name in ENERGIES:
                rows = [[value / 1000 for value in row] for row in arc.tables[name]]
                lines += table_lines(name, ENERGY_TEMPLATE, arc.slews, arc.loads, rows, 8)
            lines.append("      }")
        lines.append("    }")
    return lines + ["  }"]


def tap_lines(name, cell_area):
    return [f"  cell ({name}) {{", f"    area : {cell_area:.10g};", "    dont_touch : true;", "    dont_use : true;",
            "  }"]


def fill_lines(name, cell_area):
    return [f"  cell ({name}) {{", f"    area : {cell_area:.10g};", '    cell_footprint : "fill";',
            "    cell_leakage_power : 0;", "    dont_touch : true;", "    dont_use : true;",
            "    is_filler_cell : true;", "  }"]


def header_lines(name, corner, seen, slews, loads):
    process, vdd, temp = (seen[key][0] for key in ("process", "vdd", "temp"))
    lines = [f"/* {name}: written by amplegate.liberty from the project's ngspice characterisation */",
             f"library ({name}) {{", f'  comment : "{corner}, process {process}, {figure(vdd)} V, {figure(temp)} C";',
             "  delay_model : table_lookup;", "  capacitive_load_unit (1,pf);", '  current_unit : "1uA";',
             '  leakage_power_unit : "1pW";', '  pulling_resistance_unit : "1kohm";', '  time_unit : "1ns";',
             '  voltage_unit : "1V";']
    lines += [f"  input_threshold_pct_{edge} : 50;" for edge in ("fall", "rise")]
    lines += [f"  output_threshold_pct_{edge} : 50;" for edge in ("fall", "rise")]
    lines += [f"  slew_lower_threshold_pct_{edge} : 20;" for edge in ("fall", "rise")]
    lines += [f"  slew_upper_threshold_pct_{edge} : 80;" for edge in ("fall", "rise")]
    lines += ["  slew_derate_from_library : 1;", "  nom_process : 1;", f"  nom_temperature : {figure(temp)};",
              f"  nom_voltage : {figure(vdd)};", f"  operating_conditions ({corner}) {{", "    process : 1;",
              f"    temperature : {figure(temp)};", f"    voltage : {figure(vdd)};", "  }",
              f"  default_operating_conditions : {corner};"]

    # Add the templates, whose indices every table repeats because the loads scale with drive
    lines += template_lines("lu_table_template", DELAY_TEMPLATE, "input_net_transition", slews, loads)
    lines += template_lines("power_lut_template", ENERGY_TEMPLATE, "input_transition_time", slews, loads)
    return lines


def load_cells(cells_toml):
    try:
        return load(cells_toml)
    except LibraryError as error:
        raise LibertyError(str(error)) from None


def library_text(corner, results, cells_toml, lef_folder):
    name = f"amplegate_{corner}"
    seen, body = {}, []
    first = None
    for entry in load_cells(cells_toml):
        if entry.role != "logic":
            body += (tap_lines if entry.role == "tap" else fill_lines)(entry.name, area(lef_folder, entry.name))
            print(f"{name}: {entry.name}, {entry.role}", flush=True)
            continue
        cell = characterised(entry, corner, results, lef_folder, seen)
        first = first or (cell if cell.arcs else None)
        body += cell_lines(cell)
        print(f"{name}: {cell.name}, arcs from {', '.join(arc.pin for arc in cell.arcs)}, "
              f"{sum(len(arc.conditional) for arc in cell.arcs)} conditioned, {len(cell.leakage)} leakage states",
              flush=True)
    if first is None:
        raise LibertyError(f"{cells_toml}: no logic cell, so the library would hold no timing")
    header = header_lines(name, corner, seen, first.arcs[0].slews, first.arcs[0].loads)
    return "\n".join(header + body + ["}", ""])


def write(corner, results, cells_toml, lef_folder, out_path):
    out_path = Path(out_path)
    text = library_text(corner, results, cells_toml, lef_folder)

    # Rename a finished file into place so that no reader sees half a library
    out_path.parent.mkdir(parents=True, exist_ok=True)
    temporary = out_path.with_name(f".{out_path.name}.partial")
    try:
        temporary.write_text(text)
        os.replace(temporary, out_path)
    finally:
        temporary.unlink(missing_ok=True)
    return out_path


# Liberty reader

@dataclass
class Group:
    kind: str
    args: list
    line: int
    attributes: dict = field(default_factory=dict)
    complex: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)


def tokens(text, path):
    found, line = [], 1
    for match in TOKEN.finditer(text):
        kind, value = match.lastgroup, match.group()
        if kind == "open":
            raise LibertyError(f"{path}, line {line}: comment is not closed")
        if kind == "other":
            what = "string is not closed" if value == '"' else f"unparsable character {value!r}"
            raise LibertyError(f"{path}, line {line}: {what}")
        end = line + value.count("\n")
        if kind == "string":
            found.append(("string", CONTINUATION.sub("", value[1:-1]), line, end))
        elif kind == "word":
            found.append(("word", value, line, end))
        elif kind == "mark":
            found.append((value, value, line, end))
        line = end
    return found


def arguments(items, position, path, line):
    """Arguments from after the opening parenthesis, and the position after the closing one."""
    args, current = [], []
    while position < len(items):
        kind, value, at, _ = items[position]
        if kind in ("word", "string"):
            current.append(value)
        elif kind == ",":
            args.append(" ".join(current))
            current = []
        elif kind == ")":
            if current or args:
                args.append(" ".join(current))
            return args, position + 1
        else:
            raise LibertyError(f"{path}, line {at}: unexpected {value!r} in the arguments opened on line {line}")
        position += 1
    raise LibertyError(f"{path}, line {line}: the arguments are not closed by ')'")


def parse_text(text, path):
    """Group tree of a Liberty file under a top group of kind "file"."""
    items = tokens(text, path)
    if not items:
        raise LibertyError(f"{path}, line 1: empty, no Liberty statement")
    top = Group("file", [], 1)
    stack, position = [top], 0
    while position < len(items):
        kind, name, line, _ = items[position]

        # Close a group
        if kind == "}":
            if len(stack) == 1:
                raise LibertyError(f"{path}, line {line}: '}}' closes no open group")
            stack.pop()
            position += 1
            continue
        if kind != "word" or position + 1 == len(items):
            raise LibertyError(f"{path}, line {line}: unparsable statement at {name!r}")
        following = items[position + 1][0]

        # Read a simple attribute
        if following == ":":
            end, words = position + 2, []
            while end < len(items) and items[end][0] in ("word", "string") and items[end][2] == line:
                words.append(items[end][1])
                end += 1
            if not words:
                raise LibertyError(f"{path}, line {line}: attribute {name} has no value")
            stack[-1].attributes[name] = (" ".join(words), line)

            # Accept the end of the line in place of the semicolon, as other Liberty readers do
            if end < len(items) and items[end][0] == ";":
                end += 1
            elif end < len(items) and items[end][2] == items[end - 1][3]:
                raise LibertyError(f"{path}, line {line}: attribute {name} is not a value ended by ';'")
            position = end

        # Read a complex attribute or open a group
        elif following == "(":
            args, end = arguments(items, position + 2, path, line)
            closing = items[end][0] if end < len(items) else None
            if closing == "{":
                group = Group(name, args, line)
                stack[-1].groups.append(group)
                stack.append(group)
            elif closing == ";":
                stack[-1].complex.setdefault(name, []).append((args, line))
            else:
                raise LibertyError(f"{path}, line {line}: {name} (...) is followed by neither '{{' nor ';'")
            position = end + 1
        else:
            raise LibertyError(f"{path}, line {line}: unparsable statement at {name!r}")

    if len(stack) > 1:
        group = stack[-1]
        raise LibertyError(f"{path}, line {group.line}: {group.kind} ({', '.join(group.args)}) is not closed "
                           "by the end of the file")
    return top


def numbers(text, path, line):
    values = []
    for word in re.split(r"[,\s]+", text.strip()):
        if not word:
            continue
        try:
            value = float(word)
        except ValueError:
            raise LibertyError(f"{path}, line {line}: {word!r} is not a number") from None
        if not math.isfinite(value):
            raise LibertyError(f"{path}, line {line}: {word!r} is not a finite number")
        values.append(value)
    return values


def attribute_number(group, name, path):
    if name not in group.attributes:
        return None
    value, line = group.attributes[name]
    found = numbers(value, path, line)
    if len(found) != 1:
        raise LibertyError(f"{path}, line {line}: {name} {value!r} is not one number")
    return found[0]


def attribute_text(group, name):
    return group.attributes[name][0] if name in group.attributes else None


def read_table(group, path, templates):
    """Indices and rows of one table, each index from the template where the table has none."""
    template = templates.get(group.args[0]) if group.args else None

    def index_of(name):
        found = group.complex.get(name) or (template.complex.get(name) if template else None)
        if not found:
            return None
        args, line = found[-1]
        return numbers(",".join(args), path, line)

    index_1, index_2 = index_of("index_1"), index_of("index_2")
    args, line = group.complex["values"][-1]
    rows = [numbers(arg, path, line) for arg in args]

    # Check the shape against the indices
    if index_1 is not None and index_2 is not None:
        shape = (len(index_1), len(index_2))
    elif index_1 is not None:
        shape = (1, len(index_1))
    else:
        shape = (1, 1)
    if len(rows) != shape[0] or any(len(row) != shape[1] for row in rows):
        counts = "/".join(str(len(row)) for row in rows) or "no"
        raise LibertyError(f"{path}, line {line}: {group.kind} holds {len(rows)} rows of {counts} values, "
                           f"but its indices ask for {shape[0]} by {shape[1]}")
    return {"index_1": index_1 or [], "index_2": index_2 or [], "values": rows}


def read_tables(group, path, templates):
    return {table_group.kind: read_table(table_group, path, templates)
            for table_group in group.groups if "values" in table_group.complex}


def read_pin_group(group, path, templates):
    pin = {"direction": attribute_text(group, "direction"), "function": attribute_text(group, "function")}
    for name in ("capacitance", "rise_capacitance", "fall_capacitance", "max_transition", "max_capacitance",
                 "min_capacitance"):
        pin[name] = attribute_number(group, name, path)
    pin["timing"] = [{"related_pin": attribute_text(timing, "related_pin"), "when": attribute_text(timing, "when"),
                      "sdf_cond": attribute_text(timing, "sdf_cond"),
                      "timing_sense": attribute_text(timing, "timing_sense"),
                      "timing_type": attribute_text(timing, "timing_type"),
                      "tables": read_tables(timing, path, templates)}
                     for timing in group.groups if timing.kind == "timing"]
    pin["internal_power"] = [{"related_pin": attribute_text(power, "related_pin"),
                              "when": attribute_text(power, "when"), "tables": read_tables(power, path, templates)}
                             for power in group.groups if power.kind == "internal_power"]
    return pin


def read_cell_group(group, path, templates):
    if "area" not in group.attributes:
        raise LibertyError(f"{path}, line {group.line}: cell {', '.join(group.args)} has no area")
    pins = {}
    for pin_group in group.groups:
        if pin_group.kind == "pin":
            for name in pin_group.args:
                pins[name] = read_pin_group(pin_group, path, templates)
    leakage = [{"value": attribute_number(power, "value", path), "when": attribute_text(power, "when")}
               for power in group.groups if power.kind == "leakage_power"]
    return {"area": attribute_number(group, "area", path),
            "attributes": {name: value for name, (value, _) in group.attributes.items()},
            "leakage_power": attribute_number(group, "cell_leakage_power", path), "leakage": leakage, "pins": pins}


def read(path):
    """A Liberty file as nested dictionaries of cells, pins, arcs and tables."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: no such Liberty file")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"{path}: unreadable ({error})") from None
    top = parse_text(text, path)

    # Find exactly one library group
    libraries = [group for group in top.groups if group.kind == "library"]
    if not libraries:
        raise LibertyError(f"{path}, line 1: no library group")
    if len(libraries) > 1:
        raise LibertyError(f"{path}, line {libraries[1].line}: a second library group")
    group = libraries[0]
    templates = {template.args[0]: template for template in group.groups
                 if template.kind in ("lu_table_template", "power_lut_template") and template.args}

    # Keep the library attributes, a complex one as its argument list
    attributes = {name: value for name, (value, _) in group.attributes.items()}
    attributes |= {name: entries[-1][0] for name, entries in group.complex.items()}
    cells = {}
    for cell in group.groups:
        if cell.kind == "cell":
            if len(cell.args) != 1:
                raise LibertyError(f"{path}, line {cell.line}: a cell group takes one name")
            cells[cell.args[0]] = read_cell_group(cell, path, templates)
    return {"path": str(path), "name": group.args[0] if group.args else "", "attributes": attributes,
            "cells": cells}


# Verilog specify delays

def specify_delays(library_data, cell):
    """Rise and fall delay of every arc at the middle of its unconditioned 7 by 7 tables."""
    where = library_data.get("path") or library_data.get("name")
    if cell not in library_data["cells"]:
        raise LibertyError(f"{where}: no cell {cell}")
    pins = library_data["cells"][cell]["pins"]
    inputs = [name for name, pin in pins.items() if pin["direction"] == "input"]
    outputs = [name for name, pin in pins.items() if pin["direction"] == "output"]
    if not inputs or not outputs:
        raise LibertyError(f"{where}: cell {cell} has no input or no output pin")

    delays = {}
    for output in outputs:
        arcs = {arc["related_pin"]: arc for arc in pins[output]["timing"] if arc["when"] is None}
        for pin in inputs:
            if pin not in arcs:
                raise LibertyError(f"{where}: cell {cell} has no unconditioned arc from {pin} to {output}")
            edges = []
            for name in ("cell_rise", "cell_fall"):
                found = arcs[pin]["tables"].get(name)
                if found is None or len(found["index_1"]) != SIZE or len(found["index_2"]) != SIZE:
                    raise LibertyError(f"{where}: cell {cell}, arc {pin} to {output} has no {SIZE} by {SIZE} {name}")
                edges.append(found["values"][MIDDLE][MIDDLE])
            delays[(pin, output)] = tuple(edges)
    return delays


def write_models(liberty, cells_toml, out_folder):
    data = read(liberty)
    texts = {}
    for entry in load_cells(cells_toml):
        if entry.role != "logic":
            texts[entry.name] = verilog.empty_text(entry.name)
            continue
        function = parse(entry.function)
        if not function.inputs:
            texts[entry.name] = verilog.model_text(entry.name, function)
            continue
        delays = specify_delays(data, entry.name)
        expected = {(pin, output) for pin in function.inputs for output in function.outputs}
        if set(delays) != expected:
            arcs = sorted(f"{pin} to {output}" for pin, output in set(delays) ^ expected)
            raise LibertyError(f"{liberty}: the arcs of {entry.name} differ from its function at {', '.join(arcs)}")
        texts[entry.name] = verilog.model_text(entry.name, function, delays, Path(liberty).name)

    # Write only once every model is ready
    out_folder = Path(out_folder)
    out_folder.mkdir(parents=True, exist_ok=True)
    for name, text in texts.items():
        (out_folder / f"{name}.v").write_text(text)
        print(f"{name}: {out_folder / name}.v", flush=True)
    return sorted(texts)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="amplegate-liberty", description="Liberty views of the characterised cells")
    commands = parser.add_subparsers(dest="command", required=True)

    writer = commands.add_parser("write", help="write one corner's Liberty from the characterisation results")
    writer.add_argument("--corner", default="typ_1p20V_25C")
    writer.add_argument("--results", default="build/characterise")
    writer.add_argument("--cells", default="library/cells.toml")
    writer.add_argument("--lef", default="build/views/lef")
    writer.add_argument("--out", required=True)

    models = commands.add_parser("verilog", help="rewrite the Verilog models with delays from a Liberty file")
    models.add_argument("--liberty", required=True)
    models.add_argument("--cells", default="library/cells.toml")
    models.add_argument("--out", default="build/views/verilog")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "write":
            path = write(arguments.corner, arguments.results, arguments.cells, arguments.lef, arguments.out)
            print(f"liberty: {path}")
        else:
            names = write_models(arguments.liberty, arguments.cells, arguments.out)
            print(f"liberty: {len(names)} Verilog models in {arguments.out}")
    except ValueError as error:
        print(f"liberty: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
