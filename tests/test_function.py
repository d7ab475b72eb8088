# Function string parser

import pytest

from amplegate.function import Device, FunctionError, Parallel, Series, Stage, devices, parse


def series(*parts):
    return Series(tuple(parts))


def parallel(*parts):
    return Parallel(tuple(parts))


A, B, C, D = (Device(name) for name in "ABCD")
A1, A2, A3 = (Device(f"A{n}") for n in (1, 2, 3))
B1, B2, B3 = (Device(f"B{n}") for n in (1, 2, 3))
C1 = Device("C1")

# Series stacks of the pull-up are listed with the last input at the output end, which
# mirrors the pull-down stack, so these trees are written in that order.
SINGLE_STAGE = {
    "INV": (("A",), A, A),
    "NAND2": (("A", "B"), series(A, B), parallel(A, B)),
    "NAND3": (("A", "B", "C"), series(A, B, C), parallel(A, B, C)),
    "NAND4": (("A", "B", "C", "D"), series(A, B, C, D), parallel(A, B, C, D)),
    "NOR2": (("A", "B"), parallel(A, B), series(B, A)),
    "NOR3": (("A", "B", "C"), parallel(A, B, C), series(C, B, A)),
    "NOR4": (("A", "B", "C", "D"), parallel(A, B, C, D), series(D, C, B, A)),
    "AOI21": (("A1", "A2", "B1"),
              parallel(series(A1, A2), B1),
              series(B1, parallel(A1, A2))),
    "AOI22": (("A1", "A2", "B1", "B2"),
              parallel(series(A1, A2), series(B1, B2)),
              series(parallel(B1, B2), parallel(A1, A2))),
    "AOI211": (("A1", "A2", "B1", "C1"),
               parallel(series(A1, A2), B1, C1),
               series(C1, B1, parallel(A1, A2))),
    "AOI33": (("A1", "A2", "A3", "B1", "B2", "B3"),
              parallel(series(A1, A2, A3), series(B1, B2, B3)),
              series(parallel(B1, B2, B3), parallel(A1, A2, A3))),
    "OAI21": (("A1", "A2", "B1"),
              series(parallel(A1, A2), B1),
              parallel(series(A2, A1), B1)),
    "OAI22": (("A1", "A2", "B1", "B2"),
              series(parallel(A1, A2), parallel(B1, B2)),
              parallel(series(A2, A1), series(B2, B1))),
}

EXPRESSIONS = {
    "INV": "!A",
    "BUF": "A",
    "NAND2": "!(A & B)",
    "NOR3": "!(A | B | C)",
    "AOI21": "!((A1 & A2) | B1)",
    "AOI211": "!((A1 & A2) | B1 | C1)",
    "OAI22": "!((A1 | A2) & (B1 | B2))",
}

GARBLED = ["", "AOI", "AOI0", "AOI5", "AOI2x", "NAND5", "NOR1", "XOR2", "inv",
           "AOI11", " INV", "NAND", "OAI", None]


# single-stage gates
@pytest.mark.parametrize("text", sorted(SINGLE_STAGE))
def test_single_stage_gate_networks(text):
    inputs, pull_down, pull_up = SINGLE_STAGE[text]
    function = parse(text)
    assert function.name == text
    assert function.inputs == inputs
    assert function.outputs == ("Y",)
    assert function.stages == (Stage("Y", inputs, pull_down, pull_up),)


@pytest.mark.parametrize("text", sorted(SINGLE_STAGE))
def test_every_input_drives_one_device_in_each_network(text):
    stage = parse(text).stages[0]
    assert sorted(devices(stage.pull_down)) == sorted(stage.inputs)
    assert sorted(devices(stage.pull_up)) == sorted(stage.inputs)


# buffer
def test_buffer_has_a_quarter_drive_first_stage():
    function = parse("BUF")
    assert function.inputs == ("A",)
    assert function.outputs == ("X",)
    first, second = function.stages
    assert first == Stage("A_B", ("A",), Device("A"), Device("A"), drive_scale=0.25)
    assert second == Stage("X", ("A_B",), Device("A_B"), Device("A_B"), drive_scale=1.0)


# cells without stages
def test_tie_has_two_outputs_and_no_stages():
    function = parse("TIE")
    assert (function.kind, function.inputs, function.outputs, function.stages) == ("TIE", (), ("HI", "LO"), ())


def test_flip_flop_ports_and_no_stages():
    function = parse("DFRQ")
    assert function.kind == "DFRQ"
    assert function.inputs == ("D", "CLK", "RESET_B")
    assert function.outputs == ("Q",)
    assert function.stages == ()


# logic expressions
@pytest.mark.parametrize("text", sorted(EXPRESSIONS))
def test_expression_of_the_function(text):
    assert parse(text).expression == EXPRESSIONS[text]


# refused strings
@pytest.mark.parametrize("text", GARBLED, ids=repr)
def test_garbled_string_is_refused_by_name(text):
    with pytest.raises(FunctionError) as caught:
        parse(text)
    assert repr(text) in str(caught.value)


@pytest.mark.parametrize("text", ["NAND02", "NOR03", "NAND\uff12", "AOI\u0662\u0661"], ids=ascii)
def test_non_canonical_digits_are_refused(text):
    with pytest.raises(FunctionError):
        parse(text)
