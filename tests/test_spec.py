from pathlib import Path

import pytest

from efslice.spec import (
    ParseError, SpecError, dual, format_network, load_cell, parse_function, parse_network)

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "spec"


def case(name):
    return CASES / name / "spec.toml"


# Committed cells

def test_inv_4():
    spec = load_cell(ROOT / "cells" / "inv_4" / "spec.toml")
    assert (spec.name, spec.short, spec.inputs, spec.output) == ("efslice__inv_4", "inv_4", ["A"], "Y")
    assert spec.pull_down == "A" and spec.pull_up == "A"
    assert spec.legs == {"pull_down": 1, "pull_up": 1}
    assert (spec.drive, spec.pmos, spec.widths) == (4, "shared", {})


def test_o21ai_2_pairs_b1_with_a2():
    spec = load_cell(ROOT / "cells" / "o21ai_2" / "spec.toml")
    assert spec.equal_fingers == {"pull_up": [("B1", "A2")]}


def test_nand3_2():
    spec = load_cell(ROOT / "cells" / "nand3_2" / "spec.toml")
    assert spec.inputs == ["A", "B", "C"]
    assert format_network(spec.pull_down) == "series(A, B, C)"
    assert format_network(spec.pull_up) == "parallel(A, B, C)"
    assert spec.legs == {"pull_down": 4, "pull_up": 2}
    assert (spec.drive, spec.pmos) == (2, "shared")
    assert spec.ports == ["A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y"]


def test_nor2_2():
    spec = load_cell(ROOT / "cells" / "nor2_2" / "spec.toml")
    assert format_network(spec.pull_down) == "parallel(A, B)"
    assert format_network(spec.pull_up) == "series(A, B)"
    assert spec.legs == {"pull_down": 1, "pull_up": 3}


def test_a21oai_dual_keeps_series_order():
    spec = load_cell(case("a21oai_2"))
    assert format_network(spec.pull_up) == "parallel(series(A1, parallel(B1, B2)), C1)"
    assert spec.legs == {"pull_down": 2, "pull_up": 2}


# Parsers

def test_function_precedence():
    assert parse_function("A | B & !C") == (
        "or", (("input", "A"), ("and", (("input", "B"), ("not", ("input", "C"))))))


def test_dual_swaps_groups_in_order():
    assert dual(parse_network("series(C, parallel(B, A))")) == ("parallel", ("C", ("series", ("B", "A"))))


@pytest.mark.parametrize("text", ["", "A &", "(A", "A B", "A & & B", "!", "A)", "A ^ B"])
def test_garbled_function_text(text):
    with pytest.raises(ParseError):
        parse_function(text)


@pytest.mark.parametrize("text", ["", "series(", "series()", "series(A,)", "series(A B)",
                                  "A, B", "parallel(A, B))", "serial(A, B)", "series(A, !B)"])
def test_garbled_network_text(text):
    with pytest.raises(ParseError):
        parse_network(text)


# Networks against the function

@pytest.mark.parametrize("name, message", [
    ("nand3_pull_down_parallel", "pull_down conducts at A=0 B=0 C=1 where Y = 1"),
    ("nor2_pull_down_series", "pull_down does not conduct at A=0 B=1 where Y = 0"),
    ("nand3_pull_up_series", "pull_up does not conduct at A=0 B=0 C=1 where Y = 1"),
    ("nor2_pull_up_parallel", "pull_up conducts at A=0 B=1 where Y = 0"),
])
def test_network_mismatch_names_vector(name, message):
    with pytest.raises(SpecError) as caught:
        load_cell(case(name))
    assert str(caught.value) == f"{case(name)}: efslice__{name}: {message}"


# Garbled specs

@pytest.mark.parametrize("name, fragment", [
    ("garbled_pull_down", "pull_down: unexpected end"),
    ("garbled_pull_up", "pull_up: expected a name but found ','"),
    ("unknown_group", "pull_down: unknown group 'serial'"),
    ("garbled_function", "function: unexpected end"),
    ("function_operator", "function: expected ')' but found '+'"),
    ("unknown_input_network", "pull_down: unknown input D"),
    ("unknown_input_function", "function: unknown input D"),
    ("missing_input_network", "pull_down: input C must appear exactly once, not 0 times"),
    ("repeated_input_network", "pull_down: input A must appear exactly once, not 2 times"),
    ("drive_zero", "drive is 0"),
    ("drive_negative", "drive is -2"),
    ("legs_zero", "legs: pull_down is 0"),
    ("legs_table_zero", "legs: pull_down is 0"),
    ("legs_missing_pull_up", "legs: missing key pull_up"),
    ("legs_fraction", "legs: pull_down is 1.5"),
    ("pmos_both", "pmos is 'both'"),
    ("missing_output", "missing key output"),
    ("unknown_key", "unknown key pullup"),
    ("name_mismatch", "name must be 'efslice__name_mismatch'"),
    ("widths_unknown_input", "widths.pull_up: unknown input C"),
    ("widths_unknown_network", "widths: unknown table pull_middle"),
    ("widths_zero", "widths.pull_down.A is 0, must be a positive number"),
    ("widths_negative", "widths.pull_up.B is -1.5, must be a positive number"),
    ("output_power_port", "output: 'VPWR' clashes with another port"),
    ("equal_fingers_not_table", "equal_fingers must be a table"),
    ("equal_fingers_unknown_network", "equal_fingers: unknown network pull_middle"),
    ("equal_fingers_not_list", "equal_fingers.pull_up must be a list of pairs of inputs"),
    ("equal_fingers_three", "equal_fingers.pull_up: ['A', 'B', 'A'] is not a pair of inputs"),
    ("equal_fingers_unknown_input", "equal_fingers.pull_up: unknown input C"),
    ("equal_fingers_itself", "equal_fingers.pull_down: A is paired with itself"),
    ("syntax_error", "not valid TOML"),
])
def test_garbled_spec_rejected(name, fragment):
    with pytest.raises(SpecError) as caught:
        load_cell(case(name))
    message = str(caught.value)
    assert message.startswith(f"{case(name)}: ")
    assert fragment in message


def test_missing_spec_file():
    with pytest.raises(SpecError, match="no such file"):
        load_cell(CASES / "no_such_cell" / "spec.toml")
