import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from efslice.datapath.macro_size import kit_lef
from efslice.datapath.pitch import DefError, check_def, main, read_def, slice_list

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "pitch"
CLEAN = (CASES / "clean.def").read_text()
SUMMARY = ("8 slices of 6 columns on the slice pitch and site grid, 17 single-height kit cells in the orientation of "
           "their kit rows, core origin (5.52, 5.44) um")
COLUMNS = ["select", "tap_lower", "tap_upper", "invert", "nand", "xnor"]


def replaced(text, old, new):
    assert text.count(old) == 1, old
    return text.replace(old, new)


def placed(text, name, x, y, orient="N"):
    """The text with one component moved, found by its name."""
    line = re.search(rf"^    - {re.escape(name)} .*$", text, re.MULTILINE).group(0)
    moved = re.sub(r"\( -?\d+ -?\d+ \) \w+ ;$", f"( {x} {y} ) {orient} ;", line)
    return replaced(text, line, moved)


def checked(tmp_path, text):
    path = tmp_path / "case.def"
    path.write_text(text)
    return check_def(path)


def faults_of(tmp_path, text):
    faults, summary = checked(tmp_path, text)
    assert faults and summary is None
    return faults


def component_lines(text):
    return [line for line in text.splitlines() if line.startswith("    - ")]


def added(text, line):
    """The text with one more component, listed before the tie."""
    count = int(re.search(r"^COMPONENTS (\d+) ;$", text, re.MULTILINE).group(1))
    text = replaced(text, f"COMPONENTS {count} ;", f"COMPONENTS {count + 1} ;")
    return replaced(text, "    - tie_cell", f"    {line}\n    - tie_cell")


# The clean block

def test_clean_block_passes():
    assert check_def(CASES / "clean.def") == ([], SUMMARY)


def test_clean_block_has_the_interface_columns():
    names = re.findall(r"^    - (slice\d+_\w+) ", CLEAN, re.MULTILINE)
    assert len(names) == 48
    assert {name.split("_", 1)[1] for name in names} == set(COLUMNS)
    for index in range(8):
        y = 10880 + 5440 * index
        assert f"- slice{index}_tap_lower sky130_fd_sc_hd__tapvpwrvgnd_1 + FIXED ( 12880 {y} ) N ;" in CLEAN
        assert f"- slice{index}_tap_upper sky130_fd_sc_hd__tapvpwrvgnd_1 + FIXED ( 12880 {y + 2720} ) FS ;" in CLEAN


def test_column_widths_follow_each_other():
    # select 14, tap 1, invert 5, nand 8 sites, each column starting where the last ends
    starts = {column: int(re.search(rf"- slice0_{column} \S+ \+ FIXED \( (\d+) ", CLEAN).group(1))
              for column in COLUMNS}
    assert starts["tap_lower"] - starts["select"] == 14 * 460
    assert starts["tap_upper"] == starts["tap_lower"]
    assert starts["invert"] - starts["tap_lower"] == 460
    assert starts["nand"] - starts["invert"] == 5 * 460
    assert starts["xnor"] - starts["nand"] == 8 * 460


def test_order_of_components_and_rows_does_not_matter(tmp_path):
    lines = CLEAN.splitlines()
    components = component_lines(CLEAN)
    rows = [line for line in lines if line.startswith("ROW ")]
    text = CLEAN.replace("\n".join(components), "\n".join(reversed(components)))
    text = text.replace("\n".join(rows), "\n".join(reversed(rows)))
    assert text != CLEAN
    assert checked(tmp_path, text) == ([], SUMMARY)


def test_component_over_several_lines(tmp_path):
    spread = ["    - slice3_nand efslice__nand3_2", "      + SOURCE NETLIST",
              "      + FIXED ( 15640 27200 ) N", "      ;"]
    text = replaced(CLEAN, "    - slice3_nand efslice__nand3_2 + FIXED ( 15640 27200 ) N ;", "\n".join(spread))
    assert checked(tmp_path, text) == ([], SUMMARY)


def test_escaped_name_is_a_slice_cell(tmp_path):
    text = replaced(CLEAN, "- slice3_nand ", "- slice3\\_nand ")
    assert checked(tmp_path, text) == ([], SUMMARY)
    assert faults_of(tmp_path, placed(text, "slice3\\_nand", 16100, 27200)) == [
        "column nand: x differs between slices (15.64 um in slices 0-2 and 4-7, 16.1 um in slice 3)"]


def test_other_components_are_ignored(tmp_path):
    text = placed(CLEAN, "TAP_TAPCELL_ROW_0_0", 5525, 8160, "FS")
    text = replaced(text, "- tie_cell sky130_fd_sc_hd__conb_1 ;", "- tie_cell sky130_fd_sc_hd__conb_1 + UNPLACED ;")
    text = replaced(text, "    - tie_cell", "    - slice_sel_inverter sky130_fd_sc_hd__inv_1 + FIXED ( 1 13600 ) FS ;\n"
                                             "    - tie_cell")
    text = replaced(text, "COMPONENTS 51 ;", "COMPONENTS 52 ;")
    assert checked(tmp_path, text) == ([], SUMMARY.replace("17 single-height", "18 single-height"))


def test_firm_and_placed_count_as_placed(tmp_path):
    text = replaced(CLEAN, "- slice3_nand efslice__nand3_2 + FIXED", "- slice3_nand efslice__nand3_2 + FIRM")
    text = replaced(text, "- slice4_nand efslice__nand3_2 + FIXED", "- slice4_nand efslice__nand3_2 + PLACED")
    assert checked(tmp_path, text) == ([], SUMMARY)


def test_units_are_read(tmp_path):
    doubled = re.sub(r"(?<=[ (])(\d+) (\d+)(?= [)NF])", lambda match: f"{2 * int(match.group(1))} "
                     f"{2 * int(match.group(2))}", CLEAN)
    doubled = re.sub(r"STEP 460 0", "STEP 920 0", doubled)
    doubled = replaced(doubled, "MICRONS 1000 ;", "MICRONS 2000 ;")
    assert checked(tmp_path, doubled) == ([], SUMMARY)

    # the same numbers read at 2000 per um put every slice half a double row out
    faults = faults_of(tmp_path, replaced(CLEAN, "MICRONS 1000 ;", "MICRONS 2000 ;"))
    assert "slice 0: double row at y 5.44 um is off the slice pitch, 2.72 um above the core origin and not a " \
           "whole number of 5.44 um double rows" in faults


def test_units_that_cannot_give_a_double_row(tmp_path):
    assert faults_of(tmp_path, replaced(CLEAN, "MICRONS 1000 ;", "MICRONS 10 ;")) == [
        "UNITS DISTANCE MICRONS 10 cannot give a 5.44 um double row and a 2.72 um kit row in whole database units"]


# Site grid

@pytest.mark.parametrize("case, x", [("off_grid_5nm", "19.325"), ("off_grid_1dbu", "19.321")])
def test_cell_off_the_site_grid(case, x):
    faults, summary = check_def(CASES / f"{case}.def")
    assert summary is None
    assert faults == [
        f"slice3_xnor: x {x} um is off the site grid, not a whole number of 0.46 um sites from the core origin "
        f"at x 5.52 um",
        f"column xnor: x differs between slices (19.32 um in slices 0-2 and 4-7, {x} um in slice 3)"]


def test_cell_one_dbu_left_of_the_grid(tmp_path):
    faults = faults_of(tmp_path, placed(CLEAN, "slice3_xnor", 19319, 27200))
    assert faults[0].startswith("slice3_xnor: x 19.319 um is off the site grid")


def test_whole_block_off_the_grid(tmp_path):
    text = CLEAN
    for index in range(8):
        text = placed(text, f"slice{index}_xnor", 19325, 10880 + 5440 * index)
    assert faults_of(tmp_path, text) == [
        f"slice{index}_xnor: x 19.325 um is off the site grid, not a whole number of 0.46 um sites from the core "
        f"origin at x 5.52 um" for index in range(8)]


@pytest.mark.parametrize("first", [True, False])
def test_core_origin_is_the_least_row_origin(tmp_path, first):
    # a row starting half a site further left moves the origin off every cell's grid, wherever it is listed
    extra = "ROW ROW_30 unithd 5290 57120 FS DO 60 BY 1 STEP 460 0 ;"
    text = replaced(CLEAN, "ROW ROW_0 ", f"{extra}\nROW ROW_0 ") if first else \
        replaced(CLEAN, "COMPONENTS 51 ;", f"{extra}\nCOMPONENTS 51 ;")
    faults = faults_of(tmp_path, text)
    assert len(faults) == 48
    assert all("from the core origin at x 5.29 um" in fault for fault in faults)


def test_rows_must_agree_on_the_site_step(tmp_path):
    text = replaced(CLEAN, "ROW ROW_29 unithd 5520 57120 FS DO 60 BY 1 STEP 460 0 ;",
                    "ROW ROW_29 unithd 5520 57120 FS DO 60 BY 1 STEP 230 0 ;")
    assert faults_of(tmp_path, text) == ["ROW_29 has a site step of 0.23 um and ROW_0 one of 0.46 um"]


# Slice pitch

def test_cell_one_kit_row_up():
    faults, summary = check_def(CASES / "kit_row_up.def")
    assert summary is None
    assert faults == ["slice3_nand: 2.72 um above its slice's double row, off the slice pitch (its column sits "
                      "at 0 um)",
                      "column nand: height above the slice's double row differs between slices, off the slice "
                      "pitch (0 um in slices 0-2 and 4-7, 2.72 um in slice 3)"]


def test_cell_one_kit_row_down(tmp_path):
    # the lowest cell sets the slice's double row, so the rest of the slice reads as one kit row up
    faults = faults_of(tmp_path, placed(CLEAN, "slice3_nand", 15640, 24480))
    assert faults[0] == ("slice 3: double row at y 24.48 um is off the slice pitch, 19.04 um above the core "
                         "origin and not a whole number of 5.44 um double rows")
    assert ("column nand: height above the slice's double row differs between slices, off the slice pitch "
            "(0 um in slices 0-2 and 4-7, 2.72 um in slice 3)") not in faults
    assert ("column select: height above the slice's double row differs between slices, off the slice pitch "
            "(0 um in slices 0-2 and 4-7, 2.72 um in slice 3)") in faults


@pytest.mark.parametrize("y, height", [(27201, "0.001"), (29921, "2.721"), (28560, "1.36")])
def test_cell_neither_on_its_double_row_nor_a_kit_row_up(tmp_path, y, height):
    faults = faults_of(tmp_path, placed(CLEAN, "slice3_nand", 15640, y))
    assert faults[0] == (f"slice3_nand: {height} um above its slice's double row, off the slice pitch "
                         f"(its column sits at 0 um)")


def test_upper_tap_on_the_lower_row(tmp_path):
    faults = faults_of(tmp_path, placed(CLEAN, "slice5_tap_upper", 12880, 38080, "FS"))
    assert faults == ["slice5_tap_upper: 0 um above its slice's double row, off the slice pitch (its column "
                      "sits at 2.72 um)",
                      "column tap_upper: height above the slice's double row differs between slices, off the "
                      "slice pitch (2.72 um in slices 0-4 and 6-7, 0 um in slice 5)",
                      "slice5_tap_upper: sky130_fd_sc_hd__tapvpwrvgnd_1 is FS on kit row 12 (y 38.08 um), which has "
                      "VGND below, so it must be N or FN"]


def test_a_column_one_kit_row_up_in_every_slice(tmp_path):
    # the slices agree with each other, but a double cell one kit row up is off its double row
    text = CLEAN
    for index in range(8):
        line = re.search(rf"- slice{index}_invert .*\( (\d+) (\d+) \) (\w+) ;", text)
        text = placed(text, f"slice{index}_invert", line.group(1), int(line.group(2)) + 2720, line.group(3))
    faults = faults_of(tmp_path, text)
    assert faults == [f"slice{index}_invert: 2.72 um above its slice's double row, off the slice pitch (its column "
                      f"sits at 0 um)" for index in range(8)]


def test_every_upper_tap_on_the_lower_row(tmp_path):
    text = CLEAN
    for index in range(8):
        line = re.search(rf"- slice{index}_tap_upper .*\( (\d+) (\d+) \) (\w+) ;", text)
        text = placed(text, f"slice{index}_tap_upper", line.group(1), int(line.group(2)) - 2720, line.group(3))
    faults = faults_of(tmp_path, text)
    assert faults[:8] == [f"slice{index}_tap_upper: 0 um above its slice's double row, off the slice pitch (its "
                          f"column sits at 2.72 um)" for index in range(8)]
    assert sorted(faults[8:]) == [f"slice{index}_tap_upper: sky130_fd_sc_hd__tapvpwrvgnd_1 is FS on kit row "
                                  f"{2 * index + 2} (y {10.88 + 5.44 * index:g} um), which has VGND below, so it "
                                  f"must be N or FN" for index in range(8)]


def test_whole_slice_one_kit_row_up(tmp_path):
    text = CLEAN
    for column in COLUMNS:
        line = re.search(rf"- slice3_{column} .*\( (\d+) (\d+) \) (\w+) ;", text)
        text = placed(text, f"slice3_{column}", line.group(1), int(line.group(2)) + 2720, line.group(3))
    assert faults_of(tmp_path, text) == [
        "slice 3: double row at y 29.92 um is off the slice pitch, 24.48 um above the core origin and not a "
        "whole number of 5.44 um double rows",
        "slice3_tap_lower: sky130_fd_sc_hd__tapvpwrvgnd_1 is N on kit row 9 (y 29.92 um), which has VGND above, "
        "so it must be FS or S",
        "slice3_tap_upper: sky130_fd_sc_hd__tapvpwrvgnd_1 is FS on kit row 10 (y 32.64 um), which has VGND below, "
        "so it must be N or FN"]


def test_slices_out_of_stack_order():
    faults, summary = check_def(CASES / "stack_order.def")
    assert summary is None
    assert faults == [
        "slice 2: double row at y 27.2 um is off the slice pitch, where 2 double rows above slice 0 is y 21.76 um",
        "slice 3: double row at y 21.76 um is off the slice pitch, where 3 double rows above slice 0 is y 27.2 um"]


def test_slice_one_double_row_too_high(tmp_path):
    text = CLEAN
    for column in COLUMNS:
        line = re.search(rf"- slice7_{column} .*\( (\d+) (\d+) \) (\w+) ;", text)
        text = placed(text, f"slice7_{column}", line.group(1), int(line.group(2)) + 5440, line.group(3))
    assert faults_of(tmp_path, text) == [
        "slice 7: double row at y 54.4 um is off the slice pitch, where 7 double rows above slice 0 is y 48.96 um"]


def test_slices_numbered_with_a_gap(tmp_path):
    text = re.sub(r"- slice7_", "- slice8_", CLEAN)
    faults = faults_of(tmp_path, text)
    assert faults[0] == "slices are not numbered from 0 without gaps (slices 0-6 and 8)"
    assert faults[1].startswith("slice 8: double row at y 48.96 um is off the slice pitch")


def test_slices_not_numbered_from_zero(tmp_path):
    text = CLEAN
    for index in range(7, -1, -1):
        text = re.sub(rf"- slice{index}_", f"- slice{index + 1}_", text)
    faults = faults_of(tmp_path, text)
    assert faults[0] == "slices are not numbered from 0 without gaps (slices 1-8)"


def test_one_cell_named_twice_over(tmp_path):
    text = replaced(CLEAN, "    - tie_cell", "    - slice03_nand efslice__nand3_2 + FIXED ( 15640 27200 ) N ;\n"
                                             "    - tie_cell")
    text = replaced(text, "COMPONENTS 51 ;", "COMPONENTS 52 ;")
    assert faults_of(tmp_path, text) == ["slice 3 has 2 nand cells (slice3_nand, slice03_nand)"]


# Columns

def test_cell_one_site_right():
    faults, summary = check_def(CASES / "one_site_right.def")
    assert summary is None
    assert faults == ["column xnor: x differs between slices (19.32 um in slices 0-2 and 4-7, 19.78 um in slice 3)"]


@pytest.mark.parametrize("case, expected", [
    ("select_off_slice0", "column select: x differs between slices (5.98 um in slice 0, 6.44 um in slices 1-7)"),
    ("select_off_slice7", "column select: x differs between slices (6.44 um in slices 0-6, 5.98 um in slice 7)")])
def test_column_off_in_the_first_or_the_last_slice(case, expected):
    assert check_def(CASES / f"{case}.def") == ([expected], None)


def test_column_in_three_places(tmp_path):
    text = placed(CLEAN, "slice2_invert", 13800, 21760)
    text = placed(text, "slice5_invert", 13800, 38080)
    text = placed(text, "slice6_invert", 12420, 43520)
    assert faults_of(tmp_path, text) == ["column invert: x differs between slices (13.34 um in slices 0-1, 3-4 and "
                                         "7, 13.8 um in slices 2 and 5, 12.42 um in slice 6)"]


def test_orientation_differs(tmp_path):
    assert faults_of(tmp_path, placed(CLEAN, "slice5_invert", 13340, 38080, "FN")) == [
        "column invert: orientation differs between slices (N in slices 0-4 and 6-7, FN in slice 5)"]


def test_slice_missing_a_column():
    assert check_def(CASES / "missing_column.def") == (
        ["column xnor: missing from slice 3 (found in slices 0-2 and 4-7)"], None)


def test_slice_with_an_extra_column(tmp_path):
    text = replaced(CLEAN, "    - tie_cell", "    - slice0_spare efslice__inv_4 + FIXED ( 24380 10880 ) N ;\n"
                                             "    - tie_cell")
    text = replaced(text, "COMPONENTS 51 ;", "COMPONENTS 52 ;")
    assert faults_of(tmp_path, text) == ["column spare: missing from slices 1-7 (found in slice 0)"]


@pytest.mark.parametrize("placement", ["", " + UNPLACED", " + SOURCE NETLIST"])
def test_unplaced_slice_cell(tmp_path, placement):
    text = replaced(CLEAN, "- slice3_nand efslice__nand3_2 + FIXED ( 15640 27200 ) N ;",
                    f"- slice3_nand efslice__nand3_2{placement} ;")
    assert faults_of(tmp_path, text) == ["slice3_nand is not placed"]


def test_unplaced_slice_cell_case():
    assert check_def(CASES / "unplaced_slice_cell.def") == (["slice3_nand is not placed"], None)


def test_slice_lists():
    assert slice_list([7]) == "slice 7"
    assert slice_list([0, 1, 2, 3, 4, 5, 6]) == "slices 0-6"
    assert slice_list([6, 4, 0, 1, 2, 5]) == "slices 0-2 and 4-6"
    assert slice_list([0, 2, 4]) == "slices 0, 2 and 4"


# Kit rows. Counted from the first row (R0), an even kit row has VGND below and an odd one above.

TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"


def test_committed_placement_passes():
    faults, summary = check_def(CASES / "dp8_placed.def")
    assert faults == []
    assert summary == ("8 slices of 10 columns on the slice pitch and site grid, 48 single-height kit cells in the "
                       "orientation of their kit rows, core origin (4.6, 5.44) um")


def microns(value):
    return f"{value / 1000:g}"


def test_swapped_taps_fail_in_every_slice():
    # the lower tap MX and the upper R0 line up in every slice, so only the kit row rule sees them
    faults, summary = check_def(CASES / "swapped_taps.def")
    assert summary is None
    expected = []
    for index in range(8):
        lower = 4 + 2 * index
        expected += [f"slice{index}_tap_lower: {TAP} is FS on kit row {lower} (y {microns(5440 + 2720 * lower)} "
                     f"um), which has VGND below, so it must be N or FN",
                     f"slice{index}_tap_upper: {TAP} is N on kit row {lower + 1} "
                     f"(y {microns(5440 + 2720 * (lower + 1))} um), which has VGND above, so it must be FS or S"]
    assert faults == expected


def test_tap_n_on_an_odd_kit_row_fails():
    assert check_def(CASES / "tap_n_odd_row.def") == (
        [f"TAP_TAPCELL_ROW_1_0: {TAP} is N on kit row 1 (y 8.16 um), which has VGND above, so it must be FS or S"],
        None)


@pytest.mark.parametrize("orient", sorted(["N", "S", "E", "W", "FN", "FS", "FE", "FW"]))
@pytest.mark.parametrize("row", [0, 1, 2, 3, 22, 23])
def test_every_orientation_on_even_and_odd_kit_rows(tmp_path, orient, row):
    y = 5440 + 2720 * row
    text = added(CLEAN, f"- extra_tap {TAP} + FIXED ( 30360 {y} ) {orient} ;")
    suits = orient in (("N", "FN") if row % 2 == 0 else ("FS", "S"))
    faults, summary = checked(tmp_path, text)
    if suits:
        assert faults == [] and "18 single-height kit cells" in summary
    else:
        side, allowed = ("below", "N or FN") if row % 2 == 0 else ("above", "FS or S")
        assert faults == [f"extra_tap: {TAP} is {orient} on kit row {row} (y {microns(y)} um), which has VGND "
                          f"{side}, so it must be {allowed}"]


@pytest.mark.parametrize("master, orient", [
    ("sky130_fd_sc_hd__dfxtp_1", "FS"), ("sky130_fd_sc_hd__conb_1", "S"), ("sky130_fd_sc_hd__fill_1", "FS"),
    ("sky130_ef_sc_hd__fill_8", "FS")])
def test_registers_tie_and_fill_follow_the_rule_too(tmp_path, master, orient):
    faults = faults_of(tmp_path, added(CLEAN, f"- extra {master} + PLACED ( 30360 16320 ) {orient} ;"))
    assert faults == [f"extra: {master} is {orient} on kit row 4 (y 16.32 um), which has VGND below, so it must "
                      f"be N or FN"]


def test_an_unplaced_kit_cell_is_not_judged(tmp_path):
    assert "a_q\\[0\\]$_DFF_P_ sky130_fd_sc_hd__dfxtp_1 ;" in CLEAN
    assert checked(tmp_path, added(CLEAN, f"- extra {TAP} + UNPLACED ;")) == ([], SUMMARY)


def test_a_double_height_kit_cell_is_not_judged(tmp_path):
    # the kit's level shifters are two kit rows high, so the single-height rule says nothing of them
    master = "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1"
    assert checked(tmp_path, added(CLEAN, f"- shifter {master} + PLACED ( 30360 8160 ) N ;")) == ([], SUMMARY)


def test_our_double_cells_are_not_judged(tmp_path):
    text = added(CLEAN, "- tree_nor efslice__nor2_2 + PLACED ( 30360 8160 ) FS ;")
    assert checked(tmp_path, text) == ([], SUMMARY)


@pytest.mark.parametrize("y, says", [
    (8161, "y 8.161 um is not on a kit row, 2.721 um above the core origin and not a whole number of 2.72 um kit "
           "rows"),
    (8159, "y 8.159 um is not on a kit row, 2.719 um above the core origin and not a whole number of 2.72 um kit "
           "rows"),
    (5439, "y 5.439 um is below the first kit row at 5.44 um"),
    (2720, "y 2.72 um is below the first kit row at 5.44 um")])
def test_kit_cell_off_the_kit_rows(tmp_path, y, says):
    assert faults_of(tmp_path, added(CLEAN, f"- extra_tap {TAP} + FIXED ( 30360 {y} ) FS ;")) == [
        f"extra_tap: {says}"]


def test_kit_cell_on_the_first_kit_row_passes(tmp_path):
    text = added(CLEAN, f"- extra_tap {TAP} + FIXED ( 30360 5440 ) FN ;")
    assert checked(tmp_path, text)[0] == []


def test_placed_master_in_no_library(tmp_path):
    faults = faults_of(tmp_path, added(CLEAN, "- extra nokit__inv_1 + PLACED ( 30360 8160 ) FS ;"))
    assert faults == ["extra: nokit__inv_1 is neither our cell nor in the kit LEF"]


@pytest.mark.parametrize("orient", ["FS", "S", "FN"])
def test_first_row_must_be_r0(tmp_path, orient):
    text = replaced(CLEAN, "ROW ROW_10 unithd 5520 5440 N ", f"ROW ROW_10 unithd 5520 5440 {orient} ")
    assert faults_of(tmp_path, text) == [f"ROW_10 at the core origin is {orient}, but the kit rows are counted "
                                         f"from an N (R0) first row"]


def test_only_the_first_row_sets_the_count(tmp_path):
    # a row above the first is not read for its orientation
    text = replaced(CLEAN, "ROW ROW_11 unithd 5520 8160 FS ", "ROW ROW_11 unithd 5520 8160 N ")
    assert checked(tmp_path, text) == ([], SUMMARY)


def test_kit_lef_given_on_the_command_line_is_read(tmp_path):
    lef = tmp_path / "kit.lef"
    lef.write_text(kit_lef().read_text().replace("MACRO sky130_fd_sc_hd__tapvpwrvgnd_1\n",
                                                 "MACRO sky130_fd_sc_hd__tapvpwrvgnd_1\n  SIZE 0.46 BY 5.44 ;\n", 1))
    faults, summary = check_def(CASES / "clean.def", lef)
    assert summary is None
    assert faults == [f"{lef}: line {line_of(lef, 'MACRO sky130_fd_sc_hd__tapvpwrvgnd_1')}: MACRO "
                      f"sky130_fd_sc_hd__tapvpwrvgnd_1 has 2 SIZE lines"]


def line_of(path, text):
    return path.read_text().splitlines().index(text) + 1


def test_missing_kit_lef(tmp_path):
    faults, summary = check_def(CASES / "clean.def", tmp_path / "nokit.lef")
    assert summary is None
    assert faults == [f"{tmp_path / 'nokit.lef'}: cannot be read ([Errno 2] No such file or directory: "
                      f"'{tmp_path / 'nokit.lef'}')"]


def test_kit_lef_with_no_macro(tmp_path):
    lef = tmp_path / "kit.lef"
    lef.write_text("VERSION 5.7 ;\nEND LIBRARY\n")
    assert check_def(CASES / "clean.def", lef) == ([f"{lef}: no MACRO"], None)


def test_no_flow_home_and_no_kit_lef(monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    assert check_def(CASES / "clean.def") == (["FLOW_HOME is not set, so the kit's cell LEF cannot be found"], None)


def test_garbled_def_and_missing_kit_lef_are_both_named(tmp_path):
    faults, summary = check_def(CASES / "garbled_component.def", tmp_path / "nokit.lef")
    assert summary is None
    assert [fault.split(":")[0] for fault in faults] == [str(CASES / "garbled_component.def"),
                                                        str(tmp_path / "nokit.lef")]


# Missing and garbled input

def test_missing_def(tmp_path):
    faults, summary = check_def(tmp_path / "placed.def")
    assert summary is None
    assert faults == [f"{tmp_path / 'placed.def'}: cannot be read ([Errno 2] No such file or directory: "
                      f"'{tmp_path / 'placed.def'}')"]


def test_def_that_is_not_text(tmp_path):
    path = tmp_path / "placed.def"
    path.write_bytes(b"\xff\xfe" + CLEAN.encode())
    faults, summary = check_def(path)
    assert summary is None and len(faults) == 1 and "cannot be read" in faults[0]


def test_closing_bracket_wrong():
    # one token past what the reader takes: the opening bracket right, the closing one not
    assert check_def(CASES / "closing_bracket.def") == (
        [f"{CASES / 'closing_bracket.def'}: line 59: cannot read component: "
         f"- slice3_nand efslice__nand3_2 + FIXED ( 15640 27200 ] N ;"], None)


def test_garbled_component():
    assert check_def(CASES / "garbled_component.def") == (
        [f"{CASES / 'garbled_component.def'}: line 59: cannot read component: "
         f"- slice3_nand efslice__nand3_2 + FIXED ( 15640 ) N ;"], None)


@pytest.mark.parametrize("line", [
    "- slice3_nand efslice__nand3_2 + FIXED ( 15640 27200 ) ;",
    "- slice3_nand efslice__nand3_2 + FIXED ( 15640 27200 ) R0 ;",
    "- slice3_nand efslice__nand3_2 + FIXED ( 15640 27.2 ) N ;",
    "- slice3_nand efslice__nand3_2 + FIXED 15640 27200 N ;",
    "- slice3_nand efslice__nand3_2 + FIXED ( 15640 27200 ( N ;",
    "- slice3_nand efslice__nand3_2 + FIXED [ 15640 27200 ) N ;",
    "- slice3_nand efslice__nand3_2 + FIXED ) 15640 27200 ( N ;",
    "- slice3_nand efslice__nand3_2 + FIXED ( 15640 27200 ) N + PLACED ( 15640 27200 ) N ;",
    "- slice3_nand efslice__nand3_2 + UNPLACED ( 15640 27200 ) N ;",
    "- slice3_nand efslice__nand3_2 + ROTATED ( 15640 27200 ) N ;",
    "- slice3_nand efslice__nand3_2 FIXED ( 15640 27200 ) N ;",
    "- slice3_nand efslice__nand3_2 + ;",
    "- slice3_nand ;",
    "slice3_nand efslice__nand3_2 + FIXED ( 15640 27200 ) N ;",
    "- slice3_nand efslice__nand3_2 + FIXED ( 15640 27200 ) N;",
])
def test_garbled_component_lines(tmp_path, line):
    faults = faults_of(tmp_path, replaced(CLEAN, "- slice3_nand efslice__nand3_2 + FIXED ( 15640 27200 ) N ;", line))
    assert faults[0].startswith(f"{tmp_path / 'case.def'}: line 59: cannot read component: {line}")


def test_component_with_no_end(tmp_path):
    text = replaced(CLEAN, "    - tie_cell sky130_fd_sc_hd__conb_1 ;", "    - tie_cell sky130_fd_sc_hd__conb_1")
    assert faults_of(tmp_path, text) == [f"{tmp_path / 'case.def'}: line 88: cannot read component: "
                                         f"- tie_cell sky130_fd_sc_hd__conb_1"]


@pytest.mark.parametrize("declared, listed", [(52, 51), (50, 51)])
def test_declared_count_differs(tmp_path, declared, listed):
    text = replaced(CLEAN, "COMPONENTS 51 ;", f"COMPONENTS {declared} ;")
    assert faults_of(tmp_path, text) == [
        f"{tmp_path / 'case.def'}: COMPONENTS declares {declared} components and lists {listed}"]


@pytest.mark.parametrize("old, new, fault", [
    ("UNITS DISTANCE MICRONS 1000 ;\n", "", "no UNITS DISTANCE MICRONS line"),
    ("UNITS DISTANCE MICRONS 1000 ;", "UNITS DISTANCE MICRONS 1e3 ;",
     "line 5: cannot read units: UNITS DISTANCE MICRONS 1e3 ;"),
    ("UNITS DISTANCE MICRONS 1000 ;", "UNITS DISTANCE MICRONS 0 ;",
     "line 5: cannot read units: UNITS DISTANCE MICRONS 0 ;"),
    ("DIEAREA", "UNITS DISTANCE MICRONS 1000 ;\nDIEAREA", "line 6: a second UNITS line"),
    ("COMPONENTS 51 ;", "COMPONENTS ;", "line 37: cannot read section start: COMPONENTS ;"),
    ("END COMPONENTS", "END COMPONENTS\nCOMPONENTS 0 ;\nEND COMPONENTS", "line 90: a second COMPONENTS section"),
    ("END COMPONENTS\n", "", "COMPONENTS section has no END COMPONENTS"),
    ("ROW ROW_3 efslice_dh 5520 21760 FS DO 60 BY 1 STEP 460 0 ;",
     "ROW ROW_3 efslice_dh 5520 21760 FS DO 60 BY 1 ;",
     "line 10: cannot read row: ROW ROW_3 efslice_dh 5520 21760 FS DO 60 BY 1 ;"),
    ("ROW ROW_3 efslice_dh 5520 21760 FS DO 60 BY 1 STEP 460 0 ;",
     "ROW ROW_3 efslice_dh 5520 21760 MX DO 60 BY 1 STEP 460 0 ;",
     "line 10: cannot read row: ROW ROW_3 efslice_dh 5520 21760 MX DO 60 BY 1 STEP 460 0 ;"),
    ("ROW ROW_3 efslice_dh 5520 21760 FS DO 60 BY 1 STEP 460 0 ;",
     "ROW ROW_3 efslice_dh 5520 21760 FS DO 1 BY 1 STEP 0 0 ;",
     "line 10: row has no site step: ROW ROW_3 efslice_dh 5520 21760 FS DO 1 BY 1 STEP 0 0 ;"),
])
def test_garbled_or_missing_lines(tmp_path, old, new, fault):
    assert faults_of(tmp_path, replaced(CLEAN, old, new)) == [f"{tmp_path / 'case.def'}: {fault}"]


def test_no_rows(tmp_path):
    text = "\n".join(line for line in CLEAN.splitlines() if not line.startswith("ROW ")) + "\n"
    assert faults_of(tmp_path, text) == [f"{tmp_path / 'case.def'}: no ROW lines"]


def test_no_components_section(tmp_path):
    start, end = CLEAN.index("COMPONENTS 51 ;"), CLEAN.index("END DESIGN")
    assert faults_of(tmp_path, CLEAN[:start] + CLEAN[end:]) == [f"{tmp_path / 'case.def'}: no COMPONENTS section"]


def test_empty_def(tmp_path):
    assert faults_of(tmp_path, "") == [f"{tmp_path / 'case.def'}: {fault}" for fault in
                                       ("no UNITS DISTANCE MICRONS line", "no ROW lines", "no COMPONENTS section")]


def test_no_slice_cell():
    assert check_def(CASES / "no_slice_cell.def") == (["no slice cells (components named slice<i>_<column>)"], None)


def test_read_def_lists_every_fault():
    text = replaced(CLEAN, "FIXED ( 15640 27200 ) N ;", "FIXED ( 15640 ) N ;")
    text = replaced(text, "FIXED ( 15640 32640 ) N ;", "FIXED ( 15640 32640 ) X ;")
    with pytest.raises(DefError) as caught:
        read_def(text)
    assert [fault.split(":")[0] for fault in caught.value.args[0]] == ["line 59", "line 65"]


# Command

def run(*arguments):
    return subprocess.run([sys.executable, "-m", "efslice.datapath.pitch", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True)


def test_command_on_the_clean_block():
    done = run(CASES / "clean.def")
    assert done.returncode == 0, done.stdout + done.stderr
    assert done.stdout == f"{CASES / 'clean.def'}: {SUMMARY}\n"


@pytest.mark.parametrize("case, says", [
    ("one_site_right", "x differs between slices"),
    ("off_grid_5nm", "off the site grid"),
    ("kit_row_up", "off the slice pitch"),
    ("garbled_component", "cannot read component"),
    ("closing_bracket", "cannot read component"),
    ("swapped_taps", "slice0_tap_lower: sky130_fd_sc_hd__tapvpwrvgnd_1 is FS on kit row 4"),
    ("tap_n_odd_row", "TAP_TAPCELL_ROW_1_0: sky130_fd_sc_hd__tapvpwrvgnd_1 is N on kit row 1"),
    ("no_slice_cell", "no slice cells"),
    ("missing", "cannot be read"),
])
def test_command_fails(case, says):
    done = run(CASES / f"{case}.def")
    assert done.returncode == 1
    assert done.stdout and all(line.startswith("pitch: ") for line in done.stdout.splitlines())
    assert says in done.stdout
    assert "Traceback" not in done.stderr


def test_main_returns_one_on_a_fault(capsys):
    assert main([str(CASES / "select_off_slice7.def")]) == 1
    assert capsys.readouterr().out == ("pitch: column select: x differs between slices (6.44 um in slices 0-6, "
                                       "5.98 um in slice 7)\n")


def test_command_reads_the_kit_lef_it_is_given(tmp_path):
    done = run(CASES / "clean.def", "--kit-lef", kit_lef())
    assert done.returncode == 0, done.stdout + done.stderr
    done = run(CASES / "clean.def", "--kit-lef", tmp_path / "nokit.lef")
    assert done.returncode == 1
    assert done.stdout.startswith(f"pitch: {tmp_path / 'nokit.lef'}: cannot be read")


def test_command_without_flow_home_fails():
    environment = {key: value for key, value in os.environ.items() if key != "FLOW_HOME"}
    done = subprocess.run([sys.executable, "-m", "efslice.datapath.pitch", str(CASES / "clean.def")], cwd=ROOT,
                          capture_output=True, text=True, env=environment)
    assert done.returncode == 1
    assert done.stdout == "pitch: FLOW_HOME is not set, so the kit's cell LEF cannot be found\n"
