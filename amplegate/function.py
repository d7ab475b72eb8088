# Function strings

import re
from dataclasses import dataclass, field

MAX_WIDTH = 4
GROUP_LETTERS = "ABCD"


class FunctionError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    """One logical transistor: its gate input."""
    gate: str


@dataclass(frozen=True)
class Series:
    """Elements in series, listed from the output end to the rail end."""
    parts: tuple


@dataclass(frozen=True)
class Parallel:
    parts: tuple


@dataclass(frozen=True)
class Stage:
    """One static CMOS stage: output, input list, pull-down and pull-up networks."""
    output: str
    inputs: tuple
    pull_down: object
    pull_up: object
    drive_scale: float = 1.0


@dataclass(frozen=True)
class Function:
    name: str
    kind: str
    inputs: tuple
    outputs: tuple
    stages: tuple = field(default=())
    expression: str = ""


def devices(network):
    """Gate inputs of a network in drawing order."""
    if isinstance(network, Device):
        return [network.gate]
    return [gate for part in network.parts for gate in devices(part)]


def simplify(network):
    """Collapse one-part groups and merge nested groups of the same kind."""
    if isinstance(network, Device):
        return network
    parts = []
    for part in (simplify(part) for part in network.parts):
        parts.extend(part.parts if type(part) is type(network) else [part])
    return parts[0] if len(parts) == 1 else type(network)(tuple(parts))


def dual(network):
    if isinstance(network, Device):
        return network
    parts = tuple(dual(part) for part in network.parts)
    return simplify(Parallel(parts) if isinstance(network, Series) else Series(parts[::-1]))


def _single(text, letter, output="Y"):
    gate = Device(letter)
    return Stage(output, (letter,), gate, gate)


def _nand(width):
    names = tuple(GROUP_LETTERS[:width])
    down = Series(tuple(Device(name) for name in names))
    return Stage("Y", names, down, dual(down)), "!(" + " & ".join(names) + ")"


def _nor(width):
    names = tuple(GROUP_LETTERS[:width])
    down = Parallel(tuple(Device(name) for name in names))
    return Stage("Y", names, down, dual(down)), "!(" + " | ".join(names) + ")"


def _group_names(sizes):
    return [tuple(f"{GROUP_LETTERS[group]}{n + 1}" for n in range(size)) for group, size in enumerate(sizes)]


def _term(kind, sizes):
    groups = _group_names(sizes)
    inner_and, outer = (" & ", " | ") if kind == "AOI" else (" | ", " & ")
    terms = []
    for names in groups:
        text = inner_and.join(names)
        terms.append(f"({text})" if len(names) > 1 else text)
    expression = "!(" + outer.join(terms) + ")"
    if kind == "AOI":
        down = Parallel(tuple(Series(tuple(Device(name) for name in names)) for names in groups))
    else:
        down = Series(tuple(Parallel(tuple(Device(name) for name in names)) for names in groups))
    names = tuple(name for group in groups for name in group)
    down = simplify(down)
    return Stage("Y", names, down, dual(down)), expression


def parse(text):
    """Parse a function string into a Function, or raise FunctionError naming the string."""
    if not isinstance(text, str):
        raise FunctionError(f"function string {text!r} is not text")
    word = text

    # plain gates
    if word == "INV":
        return Function(word, "INV", ("A",), ("Y",), (_single(word, "A"),), "!A")
    if word == "BUF":
        first = Stage("A_B", ("A",), Device("A"), Device("A"), drive_scale=0.25)
        second = Stage("X", ("A_B",), Device("A_B"), Device("A_B"))
        return Function(word, "BUF", ("A",), ("X",), (first, second), "A")
    if word == "TIE":
        return Function(word, "TIE", (), ("HI", "LO"), (), "HI = 1, LO = 0")
    if word == "DFRQ":
        return Function(word, "DFRQ", ("D", "CLK", "RESET_B"), ("Q",), (), "Q = D at the rising CLK, 0 while RESET_B is low")

    # NAND and NOR
    match = re.fullmatch(r"(NAND|NOR)([1-9][0-9]*|0)", word)
    if match:
        width = int(match.group(2))
        if not 2 <= width <= MAX_WIDTH:
            raise FunctionError(f"function string {text!r}: {match.group(1)} takes 2 to {MAX_WIDTH} inputs, not {width}")
        stage, expression = (_nand if match.group(1) == "NAND" else _nor)(width)
        return Function(word, match.group(1), stage.inputs, ("Y",), (stage,), expression)

    # AND-OR-INVERT and OR-AND-INVERT
    match = re.fullmatch(r"(AOI|OAI)([0-9]*)", word)
    if match:
        kind, digits = match.groups()
        if not digits:
            raise FunctionError(f"function string {text!r}: {kind} needs one digit for each group, such as {kind}21")
        sizes = [int(digit) for digit in digits]
        if any(size < 1 or size > MAX_WIDTH for size in sizes):
            raise FunctionError(f"function string {text!r}: each group holds 1 to {MAX_WIDTH} inputs")
        if len(sizes) < 2:
            raise FunctionError(f"function string {text!r}: {kind} needs at least two groups")
        if len(sizes) > len(GROUP_LETTERS):
            raise FunctionError(f"function string {text!r}: {kind} takes at most {len(GROUP_LETTERS)} groups")
        if max(sizes) < 2:
            plain = ("NOR" if kind == "AOI" else "NAND") + str(len(sizes))
            raise FunctionError(f"function string {text!r}: every group holds one input, so write {plain}")
        stage, expression = _term(kind, sizes)
        return Function(word, kind, stage.inputs, ("Y",), (stage,), expression)

    raise FunctionError(f"function string {text!r} is not INV, BUF, NANDn, NORn, AOI.., OAI.., TIE or DFRQ")
