import os
import re
from pathlib import Path

import pytest

from efslice.liberty_tables import (LibertyError, Table, interpolate, power_table, read_library,
                                    timing_table)

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "liberty"
SMALL = CASES / "small.lib"
KIT_TT = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
          / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib")


@pytest.fixture(scope="module")
def small():
    return read_library(SMALL)


# Library, cells and pins

def test_library_attributes(small):
    assert small.name == "case_small"
    assert small.attributes == {"nom_voltage": 1.8, "nom_temperature": 25.0, "nom_process": 1.0}
    assert small.units["time_unit"] == "1ns"
    assert small.units["leakage_power_unit"] == "1nW"
    assert small.units["capacitive_load_unit"] == (1.0, "pf")
    assert set(small.templates) == {"delay_3x4", "power_3x4"}
    assert small.templates["delay_3x4"].index_2 == (0.001, 0.004, 0.016, 0.064)
    assert small.templates["power_3x4"].variables == ("input_transition_time", "total_output_net_capacitance")


def test_cell_and_pins(small):
    assert list(small.cells) == ["case_nand2", "case_inv"]
    cell = small.cells["case_nand2"]
    assert cell.area == 4.5
    assert cell.cell_leakage_power == 0.003
    assert cell.leakage == [("!A&!B", 0.0011), ("A&B", 0.0052)]
    assert list(cell.pins) == ["A", "B", "Y"]
    pin_a, pin_b, pin_y = cell.pins["A"], cell.pins["B"], cell.pins["Y"]
    assert (pin_a.direction, pin_a.capacitance, pin_a.rise_capacitance, pin_a.fall_capacitance) == \
        ("input", 0.002, 0.0021, 0.0019)
    assert (pin_b.direction, pin_b.capacitance) == ("input", 0.0023)
    assert (pin_y.direction, pin_y.function, pin_y.max_capacitance) == ("output", "(!(A&B))", 0.064)
    assert [arc.related_pin for arc in pin_y.timing] == ["A", "B"]
    assert pin_y.timing[0].timing_sense == "negative_unate"
    assert set(pin_y.timing[0].tables) == {"cell_rise", "rise_transition", "cell_fall", "fall_transition"}
    assert set(pin_y.timing[1].tables) == {"cell_rise", "cell_fall"}
    assert [arc.related_pin for arc in pin_y.internal_power] == ["A"]


def test_unquoted_names(small):
    cell = small.cells["case_inv"]
    assert cell.pins["Y"].timing[0].related_pin == "A"
    assert cell.pins["Y"].timing[0].timing_sense == "negative_unate"
    assert cell.leakage == []


def test_tables_take_missing_indices_from_template(small):
    table = timing_table(small, "case_nand2", "Y", "A", "cell_rise")
    assert table.template == "delay_3x4"
    assert table.index_1 == (0.01, 0.05, 0.25)
    assert table.index_2 == (0.001, 0.004, 0.016, 0.064)
    assert table.values[1] == (0.040, 0.052, 0.085, 0.210)
    power = power_table(small, "case_nand2", "Y", "A", "fall_power")
    assert power.index_2 == (0.001, 0.004, 0.016, 0.064)
    assert power.values[0] == (-0.0010, -0.0012, -0.0020, -0.0051)


def test_table_own_indices_override_template(small):
    table = timing_table(small, "case_nand2", "Y", "A", "cell_fall")
    assert table.index_1 == (0.02, 0.10, 0.50)
    assert table.index_2 == (0.002, 0.008, 0.032, 0.128)


def test_only_named_cells_are_read():
    library = read_library(SMALL, cells=["case_inv"])
    assert list(library.cells) == ["case_inv"]
    assert "delay_3x4" in library.templates


def test_garbled_cell_not_asked_for_is_passed_over():
    # The short row is in case_inv, and only a cell that is read has its tables checked
    with pytest.raises(LibertyError, match="no cell case_nand2"):
        read_library(CASES / "short_row.lib", cells=["case_nand2"])
    with pytest.raises(LibertyError, match="row 2 has 3 values"):
        read_library(CASES / "short_row.lib", cells=["case_inv"])


# Interpolation

def test_grid_nodes_give_table_values(small):
    table = timing_table(small, "case_nand2", "Y", "A", "cell_rise")
    for row, slew in enumerate(table.index_1):
        for column, load in enumerate(table.index_2):
            assert interpolate(table, slew, load) == table.values[row][column]


def test_between_nodes_rising_table(small):
    # 0.02 ns is a quarter of the way from 0.01 to 0.05, 0.013 pF three quarters from 0.004 to 0.016
    table = timing_table(small, "case_nand2", "Y", "A", "cell_rise")
    expected = (0.75 * 0.25 * 0.030 + 0.75 * 0.75 * 0.060
                + 0.25 * 0.25 * 0.052 + 0.25 * 0.75 * 0.085)
    assert interpolate(table, 0.02, 0.013) == pytest.approx(expected, abs=1e-12)
    assert interpolate(table, 0.02, 0.013) == pytest.approx(0.0585625, abs=1e-12)


def test_between_nodes_falling_table(small):
    # The same point in a table whose values fall along both axes
    table = timing_table(small, "case_nand2", "Y", "B", "cell_rise")
    expected = (0.75 * 0.25 * 0.160 + 0.75 * 0.75 * 0.115
                + 0.25 * 0.25 * 0.085 + 0.25 * 0.75 * 0.052)
    assert interpolate(table, 0.02, 0.013) == pytest.approx(expected, abs=1e-12)
    assert interpolate(table, 0.02, 0.013) == pytest.approx(0.10975, abs=1e-12)


def test_on_one_grid_line(small):
    table = timing_table(small, "case_nand2", "Y", "A", "cell_rise")
    assert interpolate(table, 0.05, 0.010) == pytest.approx((0.052 + 0.085) / 2, abs=1e-12)
    assert interpolate(table, 0.15, 0.064) == pytest.approx((0.210 + 0.300) / 2, abs=1e-12)


def test_last_cell_of_the_table(small):
    table = timing_table(small, "case_nand2", "Y", "A", "cell_fall")
    expected = 0.5 * 0.5 * (0.066 + 0.155 + 0.120 + 0.230)
    assert interpolate(table, 0.30, 0.080) == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("slew, load", [
    (0.0099, 0.004),
    (0.2501, 0.004),
    (0.05, 0.00099),
    (0.05, 0.06401),
    (-0.05, 0.004),
])
def test_outside_the_index_fails(small, slew, load):
    table = timing_table(small, "case_nand2", "Y", "A", "cell_rise")
    with pytest.raises(LibertyError, match="outside") as raised:
        interpolate(table, slew, load)
    assert str(SMALL) in str(raised.value)


def test_index_ends_are_inside(small):
    table = timing_table(small, "case_nand2", "Y", "A", "cell_rise")
    assert interpolate(table, 0.01, 0.001) == 0.020
    assert interpolate(table, 0.25, 0.064) == 0.300


def test_one_axis_table_is_not_interpolated():
    table = Table((0.01, 0.05), (), ((0.1, 0.2),), where="one axis")
    with pytest.raises(LibertyError, match="not a two-axis table"):
        interpolate(table, 0.02, 0.0)


# Failures that name the file

def test_missing_file(tmp_path):
    path = tmp_path / "absent.lib"
    with pytest.raises(LibertyError, match=re.escape(f"{path}: no such file")):
        read_library(path)


def test_missing_cell():
    with pytest.raises(LibertyError, match=re.escape(f"{SMALL}: no cell case_nor2")):
        read_library(SMALL, cells=["case_inv", "case_nor2"])


@pytest.mark.parametrize("pin, related, kind, says", [
    ("Y", "C", "cell_rise", "cell case_nand2 pin Y has no timing group related to C"),
    ("Y", "B", "rise_transition", "cell case_nand2 pin Y timing related to B has no rise_transition"),
    ("Z", "A", "cell_rise", "cell case_nand2 has no pin Z"),
])
def test_missing_table(small, pin, related, kind, says):
    with pytest.raises(LibertyError, match=re.escape(f"{SMALL}: {says}")):
        timing_table(small, "case_nand2", pin, related, kind)


def test_missing_table_of_missing_cell(small):
    with pytest.raises(LibertyError, match=re.escape(f"{SMALL}: no cell case_nor2")):
        timing_table(small, "case_nor2", "Y", "A", "cell_rise")


def test_missing_power_table(small):
    with pytest.raises(LibertyError, match=re.escape(f"{SMALL}: cell case_nand2 pin Y has no internal_power group related to B")):
        power_table(small, "case_nand2", "Y", "B", "rise_power")


@pytest.mark.parametrize("case, says", [
    ("unbalanced_open.lib", ":2: group library (case_unbalanced_open) is not closed by the end of the file"),
    ("unbalanced_close.lib", ":12: text after the library group"),
    ("short_row.lib", ":12: cell case_inv pin Y timing related to A cell_rise: row 2 has 3 values for 4 index_2 entries"),
    ("long_row.lib", ":12: cell case_inv pin Y timing related to A cell_rise: row 2 has 5 values for 4 index_2 entries"),
    ("missing_row.lib", ":12: cell case_inv pin Y timing related to A cell_rise: 2 rows of values for 3 index_1 entries"),
    ("bad_number.lib", ":12: cell case_inv pin Y timing related to A cell_rise values: '0.O52' is not a number"),
    ("bad_area.lib", ":4: area: 'small' is not a number"),
    ("decreasing_index.lib", ":11: cell case_inv pin Y timing related to A cell_rise index_2 does not increase"),
    ("unterminated_string.lib", ":7: unterminated string"),
    ("no_template.lib", ":9: cell case_inv pin Y timing related to A cell_rise: template 'delay_3x4' is not in the library"),
])
def test_garbled_file(case, says):
    path = CASES / case
    with pytest.raises(LibertyError, match=re.escape(f"{path}{says}")):
        read_library(path)


@pytest.mark.parametrize("text, says", [
    ("", "empty file"),
    ("cell (x) { }", "expected a library group"),
    ("library (x) { area 1.0; }", "expected ':' or '('"),
    ("library (x) { area : 1.0 }", "expected ';'"),
    ("library (x) { index_1 (\"1, 2\"; }", "unexpected ';' in an argument list"),
    ("library (x) { /* no end }", "unterminated comment"),
    ("library (x) { area : ; }", "expected a value for area, found ';'"),
    ("library (x) { cell (y) { area : 1.0; area : 2.0; } }", "area given twice"),
    ("library (x) { cell (y) { } cell (y) { } }", "cell y given twice"),
])
def test_garbled_text(tmp_path, text, says):
    path = tmp_path / "garbled.lib"
    path.write_text(text)
    with pytest.raises(LibertyError, match=re.escape(says)) as raised:
        read_library(path)
    assert str(raised.value).startswith(str(path))


def test_unclosed_cell_not_asked_for(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text("library (x) {\n    cell (a) {\n    }\n    cell (b) {\n        pin (A) {\n    }\n")
    with pytest.raises(LibertyError, match=re.escape(f"{path}:4: group cell (b) is not closed by the end of the file")):
        read_library(path, cells=["a"])
    with pytest.raises(LibertyError, match=re.escape(f"{path}:4: group cell (b) is not closed by the end of the file")):
        read_library(path)


# The kit's own Liberty

def test_kit_inverter():
    assert KIT_TT.is_file(), f"{KIT_TT}: no such file"
    library = read_library(KIT_TT, cells=["sky130_fd_sc_hd__inv_4"])
    assert list(library.cells) == ["sky130_fd_sc_hd__inv_4"]
    cell = library.cells["sky130_fd_sc_hd__inv_4"]
    assert cell.area == 6.256
    assert cell.pins["A"].capacitance == 0.009004
    table = timing_table(library, "sky130_fd_sc_hd__inv_4", "Y", "A", "cell_fall")
    assert (table.index_1[0], table.index_2[0]) == (0.01, 0.0005)
    assert interpolate(table, table.index_1[0], table.index_2[0]) == 0.0119441
    assert library.attributes["nom_voltage"] == 1.8


# energy of each side state, as the characteriser writes it
COMMITTED_TT = Path(__file__).resolve().parent.parent / "lib" / "efslice__tt_025C_1v80.lib"


def test_power_table_of_one_side_state():
    library = read_library(COMMITTED_TT, ["efslice__a21oai_2"])
    groups = library.cells["efslice__a21oai_2"].pins["Y"].internal_power
    assert sorted(arc.when for arc in groups if arc.related_pin == "C1") == \
        ["!A1&B1&B2", "A1&!B1&!B2", "A1&!B1&B2", "A1&B1&!B2", "A1&B1&B2"]
    one = power_table(library, "efslice__a21oai_2", "Y", "C1", "rise_power", when="A1&B1&B2")
    other = power_table(library, "efslice__a21oai_2", "Y", "C1", "rise_power", when="!A1&B1&B2")
    assert len(one.values) == 7 and one.values != other.values


@pytest.mark.parametrize("when, says", [
    (None, "has 5 internal_power groups related to C1"),
    ("A1&B1&!B2&C1", "has no internal_power (when A1&B1&!B2&C1) group related to C1"),
])
def test_power_table_needs_one_side_state(when, says):
    library = read_library(COMMITTED_TT, ["efslice__a21oai_2"])
    with pytest.raises(LibertyError, match=re.escape(says)):
        power_table(library, "efslice__a21oai_2", "Y", "C1", "fall_power", when=when)
