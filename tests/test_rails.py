import os
import re
import shutil
import subprocess
import sys
from decimal import Decimal
from pathlib import Path

import pytest

from efslice.datapath.rails import Shape, check_def, main, read_floorplan

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "rails"
GOOD = CASES / "rows_recreated.def"
BAD = CASES / "rows_present.def"
TEXT = GOOD.read_text()
SUMMARY = "13 ground rails on VSS and 12 power rails on VDD in met1, core bottom 5.44 um and top 70.72 um"
GROUND_YS = range(5440, 70721, 5440)
POWER_YS = range(8160, 70721, 5440)


def replaced(text, old, new):
    assert text.count(old) == 1, old
    return text.replace(old, new)


def followpin(y, left=4600, right=69920):
    return f"      NEW met1 480 + SHAPE FOLLOWPIN ( {left} {y} ) ( {right} {y} )\n"


def without(text, y):
    return replaced(text, followpin(y), "")


def added(text, net, wiring):
    """The text with one more wiring line in a net, after its first."""
    start = re.search(rf"^    - {net} .*\n      \+ ROUTED .*\n", text, re.MULTILINE)
    return text[:start.end()] + wiring + text[start.end():]


def moved(text, y, net):
    """The text with the followpin at y taken from its net and given to another."""
    return added(without(text, y), net, followpin(y))


def checked(tmp_path, text):
    path = tmp_path / "case.def"
    path.write_text(text)
    return check_def(path)


def faults_of(tmp_path, text):
    faults, summary = checked(tmp_path, text)
    assert faults and summary is None
    prefix = f"{tmp_path / 'case.def'}: "
    assert all(fault.startswith(prefix) for fault in faults), faults
    return [fault[len(prefix):] for fault in faults]


def row_lines(text):
    return [line for line in text.splitlines(keepends=True) if line.startswith("ROW ")]


def with_rows(text, rows):
    """The text with its ROW lines replaced by `rows`, in that order."""
    first = text.index(row_lines(text)[0])
    rest = text[first:]
    for line in row_lines(text):
        rest = rest.replace(line, "", 1)
    return text[:first] + "".join(rows) + rest


def line_of(text, fragment):
    return next(number for number, line in enumerate(text.splitlines(), 1) if fragment in line)


def row_y(line):
    return int(line.split()[4])


# The generated grids

def test_good_grid_passes():
    assert check_def(GOOD) == ([], SUMMARY)


def test_good_grid_has_the_rails_of_the_double_rows():
    for y in GROUND_YS:
        assert followpin(y) in TEXT.split("    - VSS ( PIN")[1]
    for y in POWER_YS:
        assert followpin(y) in TEXT.split("    - VSS ( PIN")[0].split("    - VDD ( PIN")[1]


def test_grid_built_with_double_rows_present_fails():
    faults, summary = check_def(BAD)
    assert summary is None
    wrong = [f"{BAD}: line {line}: met1 rail at y {y} um is on VDD, where the ground net VSS belongs"
             for line, y in zip(range(182, 198, 3), ["65.28", "54.4", "43.52", "32.64", "21.76", "10.88"])]
    missing = [f"{BAD}: no met1 rail on the ground net VSS at y {y} um"
               for y in ["10.88", "21.76", "32.64", "43.52", "54.4", "65.28"]]
    assert faults == wrong + missing


def test_generated_grids_come_from_their_generator(tmp_path):
    assert shutil.which("openroad"), "openroad is not on PATH"
    environment = dict(os.environ, RAILS_CASES=str(tmp_path), HOME=os.environ.get("HOME", str(tmp_path)))
    result = subprocess.run(["openroad", "-exit", "-no_init", str(CASES / "grid.tcl")], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    for case in (GOOD, BAD):
        written = (tmp_path / case.name).read_text()
        assert written.splitlines()[0] == ("# written by tests/cases/rails/grid.tcl "
                                           "(openroad -exit -no_init tests/cases/rails/grid.tcl)")
        assert written == case.read_text(), case.name


def test_ground_net_is_found_by_its_use(tmp_path):
    # The platform's ground net is VSS. A check that looked for the cells' VGND would stop this grid.
    text = TEXT.replace("    - VSS ( PIN VSS )", "    - GND ( PIN VSS )")
    assert checked(tmp_path, text) == ([], SUMMARY.replace("on VSS", "on GND"))


# Rails missing or on the wrong net

def test_no_met1_rails_fails(tmp_path):
    text = TEXT
    for y in list(GROUND_YS) + list(POWER_YS):
        text = without(text, y)
    faults = faults_of(tmp_path, text)
    assert len(faults) == 25
    assert faults[0] == "no met1 rail on the ground net VSS at y 5.44 um"
    assert faults[1] == "no met1 rail on the power net VDD at y 8.16 um"
    assert faults[-1] == "no met1 rail on the ground net VSS at y 70.72 um"


@pytest.mark.parametrize("y, shift, kind, net", [(27200, 1, "ground", "VSS"), (27200, -1, "ground", "VSS"),
                                                  (29920, 1, "power", "VDD"), (29920, -1, "power", "VDD")])
def test_rail_one_dbu_off_its_boundary_fails(tmp_path, y, shift, kind, net):
    text = replaced(TEXT, followpin(y), followpin(y + shift))
    assert faults_of(tmp_path, text) == [f"no met1 rail on the {kind} net {net} at y {y / 1000:g} um"]


def test_ground_rail_on_power_net_fails(tmp_path):
    text = moved(TEXT, 27200, "VDD")
    assert faults_of(tmp_path, text) == [
        f"line {line_of(text, 'FOLLOWPIN ( 4600 27200 )')}: met1 rail at y 27.2 um is on VDD, where the ground net "
        f"VSS belongs",
                      "no met1 rail on the ground net VSS at y 27.2 um"]


def test_power_rail_on_ground_net_fails(tmp_path):
    text = moved(TEXT, 29920, "VSS")
    assert faults_of(tmp_path, text) == [
        f"line {line_of(text, 'FOLLOWPIN ( 4600 29920 )')}: met1 rail at y 29.92 um is on VSS, where the power net "
        f"VDD belongs",
                      "no met1 rail on the power net VDD at y 29.92 um"]


def test_extra_rail_on_wrong_net_fails_beside_a_good_one(tmp_path):
    start = TEXT.index("      NEW met1 480 + SHAPE FOLLOWPIN ( 4600 68000 )")
    text = TEXT[:start] + followpin(65280) + TEXT[start:]
    assert faults_of(tmp_path, text) == [
        f"line {line_of(text, 'FOLLOWPIN ( 4600 65280 )')}: met1 rail at y 65.28 um is on VDD, where the ground net "
        f"VSS belongs"]


def test_wire_on_wrong_net_one_dbu_off_a_rail_fails(tmp_path):
    text = added(TEXT, "VDD", followpin(10881))
    assert faults_of(tmp_path, text) == [
        f"line {line_of(text, 'FOLLOWPIN ( 4600 10881 )')}: met1 shape on VDD from (4.6, 10.641) to (69.92, 11.121) um "
        f"touches the ground rail on VSS at y 10.88 um (line {line_of(text, 'FOLLOWPIN ( 4600 10880 )')})"]


def test_wire_on_wrong_net_touching_a_rail_edge_fails(tmp_path):
    # 0.48 um above the ground rail, so its lower edge meets the rail's upper edge
    text = added(TEXT, "VDD", "      NEW met1 480 ( 4600 5920 ) ( 69920 5920 )\n")
    assert faults_of(tmp_path, text) == [
        f"line {line_of(text, '( 4600 5920 )')}: met1 shape on VDD from (4.6, 5.68) to (69.92, 6.16) um "
        f"touches the ground rail on VSS at y 5.44 um (line {line_of(text, 'FOLLOWPIN ( 4600 5440 )')})"]


def test_wire_on_wrong_net_one_dbu_clear_of_a_rail_passes(tmp_path):
    text = added(TEXT, "VDD", "      NEW met1 480 ( 4600 5921 ) ( 69920 5921 )\n")
    assert checked(tmp_path, text) == ([], SUMMARY)


def test_vertical_wire_across_a_rail_of_another_net_fails(tmp_path):
    text = added(TEXT, "VSS", "      NEW met1 480 ( 9000 7000 ) ( 9000 9000 )\n")
    assert faults_of(tmp_path, text) == [
        f"line {line_of(text, '( 9000 7000 )')}: met1 shape on VSS from (8.76, 7) to (9.24, 9) um "
        f"touches the power rail on VDD at y 8.16 um (line {line_of(text, 'FOLLOWPIN ( 4600 8160 )')})"]


def test_diagonal_met1_wire_fails(tmp_path):
    text = added(TEXT, "VSS", "      NEW met1 480 ( 9000 7000 ) ( 9500 7500 )\n")
    assert faults_of(tmp_path, text) == [
        f"line {line_of(text, '( 9000 7000 )')}: cannot read special net VSS "
        f"(a diagonal met1 wire cannot be checked against the rails)"]


def test_via_of_wrong_net_on_a_rail_fails(tmp_path):
    # The met1 enclosure of a VDD via on the ground rail shorts the two nets.
    text = added(TEXT, "VDD", "      NEW met1 0 + SHAPE STRIPE ( 9000 5440 ) via2_3_1600_480_1_5_320_320\n")
    faults, summary = checked(tmp_path, text)
    assert faults, "a VDD via on the ground rail at y 5.44 um passes the rail check"


def test_top_rail_missing_fails(tmp_path):
    assert faults_of(tmp_path, without(TEXT, 70720)) == ["no met1 rail on the ground net VSS at y 70.72 um"]


def test_bottom_rail_missing_fails(tmp_path):
    assert faults_of(tmp_path, without(TEXT, 5440)) == ["no met1 rail on the ground net VSS at y 5.44 um"]


def test_top_power_rail_missing_fails(tmp_path):
    assert faults_of(tmp_path, without(TEXT, 68000)) == ["no met1 rail on the power net VDD at y 68 um"]


@pytest.mark.parametrize("left, right, gap", [(4601, 69920, "4.6 um to 4.601 um"),
                                              (4600, 69919, "69.919 um to 69.92 um")])
def test_rail_one_dbu_short_of_the_core_edge_fails(tmp_path, left, right, gap):
    text = replaced(TEXT, followpin(38080), followpin(38080, left, right))
    assert faults_of(tmp_path, text) == [
        f"met1 rail on VSS at y 38.08 um leaves x {gap} of the core (4.6 um to 69.92 um) without a rail"]


def test_rail_in_two_abutting_pieces_passes(tmp_path):
    text = replaced(TEXT, followpin(38080), followpin(38080, 30000, 69920) + followpin(38080, 4600, 30000))
    assert checked(tmp_path, text) == ([], SUMMARY)


def test_rail_in_two_pieces_one_dbu_apart_fails(tmp_path):
    text = replaced(TEXT, followpin(38080), followpin(38080, 30001, 69920) + followpin(38080, 4600, 30000))
    assert faults_of(tmp_path, text) == [
        "met1 rail on VSS at y 38.08 um leaves x 30 um to 30.001 um of the core (4.6 um to 69.92 um) without a rail"]


# Core from the rows, in either order

@pytest.mark.parametrize("order", ["ascending", "descending"])
def test_rows_in_either_order_pass(tmp_path, order):
    rows = sorted(row_lines(TEXT), key=row_y, reverse=order == "descending")
    assert checked(tmp_path, with_rows(TEXT, rows)) == ([], SUMMARY)


@pytest.mark.parametrize("first", [True, False], ids=["first", "last"])
def test_kit_row_below_the_core_fails(tmp_path, first):
    # One kit row lower moves the core bottom to a power rail, so every double row starts on one too.
    extra = "ROW ROW_36 unithd 4600 2720 FS DO 142 BY 1 STEP 460 0 ;\n"
    rows = [extra] + row_lines(TEXT) if first else row_lines(TEXT) + [extra]
    text = with_rows(TEXT, rows)
    doubles = [line.strip() for line in rows if " efslice_dh " in line]
    assert faults_of(tmp_path, text) == [
        f"line {line_of(text, line)}: {line.split()[1]} (efslice_dh) at y {row_y(line) / 1000:g} um is "
        f"{(row_y(line) - 2720) / 1000:g} um above the core bottom, not a whole number of 5.44 um rows"
        for line in doubles] + [
        "core from y 2.72 um to 70.72 um is 68 um high, not a whole number of 5.44 um double rows"]


@pytest.mark.parametrize("first", [True, False], ids=["first", "last"])
def test_kit_row_above_the_core_fails(tmp_path, first):
    extra = "ROW ROW_36 unithd 4600 70720 N DO 142 BY 1 STEP 460 0 ;\n"
    rows = [extra] + row_lines(TEXT) if first else row_lines(TEXT) + [extra]
    assert faults_of(tmp_path, with_rows(TEXT, rows)) == [
        "core from y 5.44 um to 73.44 um is 68 um high, not a whole number of 5.44 um double rows"]


@pytest.mark.parametrize("first", [True, False], ids=["first", "last"])
def test_double_row_above_the_core_fails(tmp_path, first):
    # A whole double row more makes the core one double row higher, whose top rail is missing.
    extra = "ROW ROW_36 efslice_dh 4600 70720 FS DO 142 BY 1 STEP 460 0 ;\n"
    rows = [extra] + row_lines(TEXT) if first else row_lines(TEXT) + [extra]
    assert faults_of(tmp_path, with_rows(TEXT, rows)) == [
        "no met1 rail on the power net VDD at y 73.44 um",
        "no met1 rail on the ground net VSS at y 76.16 um"]


def test_double_row_on_a_power_rail_fails(tmp_path):
    text = replaced(TEXT, "ROW ROW_3 efslice_dh 4600 21760 FS", "ROW ROW_3 efslice_dh 4600 24480 FS")
    assert faults_of(tmp_path, text) == [
        f"line {line_of(text, 'ROW ROW_3 ')}: ROW_3 (efslice_dh) at y 24.48 um is 19.04 um above the core bottom, "
        f"not a whole number of "
        "5.44 um rows"]


def test_kit_row_one_dbu_off_fails(tmp_path):
    text = replaced(TEXT, "ROW ROW_15 unithd 4600 13600 FS", "ROW ROW_15 unithd 4600 13601 FS")
    assert faults_of(tmp_path, text) == [
        f"line {line_of(text, 'ROW ROW_15 ')}: ROW_15 (unithd) at y 13.601 um is 8.161 um above the core bottom, "
        f"not a whole number of 2.72 um rows"]


def test_unknown_row_site_fails(tmp_path):
    text = replaced(TEXT, "ROW ROW_20 unithd", "ROW ROW_20 unithddbl")
    assert faults_of(tmp_path, text) == [
        f"line {line_of(text, 'ROW ROW_20 ')}: ROW_20 has site unithddbl, whose height is not known "
        f"(only unithd, efslice_dh)"]


# Garbled or missing input

def test_missing_file_fails(tmp_path):
    path = tmp_path / "absent.def"
    faults, summary = check_def(path)
    assert summary is None and len(faults) == 1 and faults[0].startswith(f"{path}: cannot be read")


def test_undecodable_file_fails(tmp_path):
    path = tmp_path / "case.def"
    path.write_bytes(TEXT.encode() + b"\xff\xfe\n")
    faults, summary = check_def(path)
    assert summary is None and len(faults) == 1 and faults[0].startswith(f"{path}: cannot be read")


def test_garbled_special_net_line_fails(tmp_path):
    text = replaced(TEXT, "FOLLOWPIN ( 4600 8160 ) ( 69920 8160 )", "FOLLOWPIN ( 4600 8160 ) ( 69920 8160")
    assert faults_of(tmp_path, text) == [
        f"line {line_of(text, 'FOLLOWPIN ( 4600 8160 )')}: cannot read special net VDD "
        f"(expected an extension or ')', found NEW on line {line_of(text, 'FOLLOWPIN ( 4600 8160 )') + 1})"]


def test_unknown_keyword_fails(tmp_path):
    text = replaced(TEXT, "( * VGND ) + USE GROUND", "( * VGND ) + USE GROUND + CROSSTALK 3")
    assert faults_of(tmp_path, text) == ["line 317: cannot read special net VSS (unknown keyword CROSSTALK)"]


def test_unknown_shape_fails(tmp_path):
    text = replaced(TEXT, "+ SHAPE FOLLOWPIN ( 4600 5440 )", "+ SHAPE FOLLOW ( 4600 5440 )")
    assert faults_of(tmp_path, text) == [
        f"line {line_of(text, 'SHAPE FOLLOW (')}: cannot read special net VSS (unknown shape FOLLOW)"]


def test_stray_line_in_section_fails(tmp_path):
    text = replaced(TEXT, "END SPECIALNETS\n", "NEW met1 480 ( 4600 5440 ) ( 69920 5440 ) ;\nEND SPECIALNETS\n")
    assert faults_of(tmp_path, text) == [
        "line 469: cannot read special nets: NEW met1 480 ( 4600 5440 ) ( 69920 5440 ) ;"]


def test_first_point_with_star_fails(tmp_path):
    text = replaced(TEXT, followpin(5440), "      NEW met1 480 + SHAPE FOLLOWPIN ( * 5440 ) ( 69920 * )\n")
    assert faults_of(tmp_path, text) == [
        f"line {line_of(text, '( * 5440 )')}: cannot read special net VSS (expected a coordinate, found *)"]


def test_no_special_nets_section_fails(tmp_path):
    start, end = TEXT.index("SPECIALNETS 2 ;"), TEXT.index("END SPECIALNETS\n") + len("END SPECIALNETS\n")
    assert faults_of(tmp_path, TEXT[:start] + TEXT[end:]) == ["no SPECIALNETS section"]


def test_special_nets_without_end_fails(tmp_path):
    text = TEXT[:TEXT.index("END SPECIALNETS\n")]
    assert faults_of(tmp_path, text) == ["SPECIALNETS section has no END SPECIALNETS"]


def test_special_net_count_differs_fails(tmp_path):
    text = replaced(TEXT, "SPECIALNETS 2 ;", "SPECIALNETS 3 ;")
    assert faults_of(tmp_path, text) == ["SPECIALNETS declares 3 nets and lists 2"]


def test_second_special_nets_section_fails(tmp_path):
    text = replaced(TEXT, "NETS 97 ;", "SPECIALNETS 0 ;\nEND SPECIALNETS\nNETS 97 ;")
    assert faults_of(tmp_path, text) == ["line 470: a second SPECIALNETS section"]


def test_no_ground_net_fails(tmp_path):
    text = replaced(TEXT, "( * VGND ) + USE GROUND", "( * VGND ) + USE SIGNAL")
    assert faults_of(tmp_path, text) == ["no special net has USE GROUND"]


def test_two_ground_nets_fail(tmp_path):
    text = replaced(TEXT, "( * VPWR ) + USE POWER", "( * VPWR ) + USE GROUND")
    assert faults_of(tmp_path, text) == ["2 special nets have USE GROUND: VDD (line 176), VSS (line 317)",
                                         "no special net has USE POWER"]


def test_no_power_net_fails(tmp_path):
    text = replaced(TEXT, "( * VPWR ) + USE POWER", "( * VPWR )")
    assert faults_of(tmp_path, text) == ["no special net has USE POWER"]


def test_no_units_fails(tmp_path):
    text = replaced(TEXT, "UNITS DISTANCE MICRONS 1000 ;\n", "")
    assert faults_of(tmp_path, text) == ["no UNITS DISTANCE MICRONS line"]


def test_no_rows_fail(tmp_path):
    assert faults_of(tmp_path, with_rows(TEXT, [])) == ["no ROW lines"]


def test_garbled_row_fails(tmp_path):
    text = replaced(TEXT, "ROW ROW_20 unithd 4600 27200 N DO 142", "ROW ROW_20 unithd 4600 27200 N DO")
    assert faults_of(tmp_path, text) == [
        f"line {line_of(text, 'ROW ROW_20 ')}: cannot read row: ROW ROW_20 unithd 4600 27200 N DO BY 1 STEP 460 0 ;"]


# Other forms of special wiring

def test_rect_rail_counts(tmp_path):
    text = replaced(TEXT, followpin(5440), "")
    text = replaced(text, "( * VGND ) + USE GROUND", "( * VGND ) + USE GROUND + RECT met1 ( 4600 5200 ) ( 69920 5680 )")
    assert checked(tmp_path, text) == ([], SUMMARY)


def test_rect_rail_on_power_net_fails(tmp_path):
    text = replaced(TEXT, "( * VPWR ) + USE POWER", "( * VPWR ) + USE POWER + RECT met1 ( 4600 5200 ) ( 69920 5680 )")
    assert faults_of(tmp_path, text) == ["line 176: met1 rail at y 5.44 um is on VDD, where the ground net VSS belongs"]


def test_met1_polygon_fails(tmp_path):
    text = replaced(TEXT, "( * VGND ) + USE GROUND",
                    "( * VGND ) + USE GROUND + POLYGON met1 ( 4600 5200 ) ( 9000 5200 ) ( 9000 5680 )")
    assert faults_of(tmp_path, text) == [
        "line 317: cannot read special net VSS (a met1 polygon cannot be checked against the rails)"]


def test_points_with_extension_and_via_arrays_are_read(tmp_path):
    text = replaced(TEXT, followpin(5440), "      NEW met1 480 + SHAPE FOLLOWPIN ( 4600 5440 0 ) ( 69920 * 0 )\n"
                                           "      NEW met1 0 ( 9000 5440 ) via2_3_1600_480_1_5_320_320 DO 2 BY 1 "
                                           "STEP 1000 0\n")
    assert checked(tmp_path, text) == ([], SUMMARY)


def test_path_going_on_after_a_via_fails(tmp_path):
    text = added(TEXT, "VDD", "      NEW met2 480 ( 9000 7000 ) via2_3_1600_480_1_5_320_320 ( 12000 7000 )\n")
    assert faults_of(tmp_path, text) == [
        f"line {line_of(text, '( 12000 7000 )')}: cannot read special net VDD "
        f"(a path that goes on after a via cannot be checked against the rails)"]


# Vias of the special wiring

VIA = "via2_3_1600_480_1_5_320_320"
# Three by two cuts of 150 at 170 spacing span 790 by 470, so met1 with its 85 by 165 enclosure is
# 960 by 800, centred on ORIGIN plus the met1 (bottom) OFFSET, (10 + 30, -20 + 40) = (40, 20).
RULE_VIA = ("    - via_rule_case + VIARULE M1M2_PR + CUTSIZE 150 150  + LAYERS met1 via met2  + CUTSPACING 170 170 "
            " + ENCLOSURE 85 165 55 85  + ROWCOL 2 3  + ORIGIN 10 -20  + OFFSET 30 40 -5 -5  ;\n")
RECT_VIA = "    - via_rect_case + RECT met2 ( -100 0 ) ( 100 300 ) + RECT met1 ( -100 0 ) ( 100 300 ) ;\n"


def with_via(text, definition):
    text = replaced(text, "VIAS 4 ;", "VIAS 5 ;")
    return replaced(text, "END VIAS\n", definition + "END VIAS\n")


# With met1 on top, its enclosure is 55 by 85 and its OFFSET (-5, -5), so it is 900 by 640 about (5, -25).
@pytest.mark.parametrize("layers, left, bottom, right, top", [("met1 via met2", 19560, 29620, 20520, 30420),
                                                              ("li1 mcon met1", 19555, 29655, 20455, 30295)])
def test_rule_via_met1_extent(layers, left, bottom, right, top):
    definition = replaced(RULE_VIA, "met1 via met2", layers)
    text = added(with_via(TEXT, definition), "VSS", "      NEW met1 0 ( 20000 30000 ) via_rule_case\n")
    line = line_of(text, ") via_rule_case")
    assert [shape for shape in read_floorplan(text).shapes if shape.line == line] == [
        Shape("VSS", Decimal(left), Decimal(bottom), Decimal(right), Decimal(top), None, top - bottom, line)]


@pytest.mark.parametrize("y, touches", [(29259, False), (29260, True)])
def test_rule_via_at_a_rail_of_another_net(tmp_path, y, touches):
    # The VDD rail at y 29.92 um starts at 29.68 um, where the via's met1 ends at y + 420.
    text = added(with_via(TEXT, RULE_VIA), "VSS", f"      NEW met1 0 ( 20000 {y} ) via_rule_case\n")
    if not touches:
        assert checked(tmp_path, text) == ([], SUMMARY)
        return
    assert faults_of(tmp_path, text) == [
        f"line {line_of(text, ') via_rule_case')}: met1 shape on VSS from (19.56, 28.88) to (20.52, 29.68) um "
        f"touches the power rail on VDD at y 29.92 um (line {line_of(text, 'FOLLOWPIN ( 4600 29920 )')})"]


@pytest.mark.parametrize("orient, touches", [("N", False), ("FS", True)])
def test_rect_via_turned_onto_a_rail_of_another_net(tmp_path, orient, touches):
    # Its met1 runs from 0 to 300 above its origin, or below it when flipped, and the VSS rail ends at 5.68 um.
    text = added(with_via(TEXT, RECT_VIA), "VDD", f"      NEW met1 0 ( 9000 5681 ) via_rect_case {orient}\n")
    if not touches:
        assert checked(tmp_path, text) == ([], SUMMARY)
        return
    assert faults_of(tmp_path, text) == [
        f"line {line_of(text, 'via_rect_case ' + orient)}: met1 shape on VDD from (8.9, 5.381) to (9.1, 5.681) um "
        f"touches the ground rail on VSS at y 5.44 um (line {line_of(text, 'FOLLOWPIN ( 4600 5440 )')})"]


def test_via_on_its_own_rail_passes(tmp_path):
    text = added(TEXT, "VSS", f"      NEW met1 0 + SHAPE STRIPE ( 9000 5440 ) {VIA}\n")
    assert checked(tmp_path, text) == ([], SUMMARY)


def test_via_statement_on_its_own_rail_passes(tmp_path):
    text = replaced(TEXT, "( * VGND ) + USE GROUND",
                    f"( * VGND ) + USE GROUND + VIA {VIA} ( 9000 5440 ) ( 20000 5440 )")
    assert checked(tmp_path, text) == ([], SUMMARY)


def test_via_statement_of_wrong_net_on_a_rail_fails(tmp_path):
    text = replaced(TEXT, "( * VPWR ) + USE POWER", f"( * VPWR ) + USE POWER + VIA {VIA} ( 20000 5440 )")
    assert faults_of(tmp_path, text) == [
        f"line 176: met1 shape on VDD from (19.2, 5.2) to (20.8, 5.68) um touches the ground rail on VSS at "
        f"y 5.44 um (line {line_of(text, 'FOLLOWPIN ( 4600 5440 )')})"]


def test_via_array_copy_on_a_rail_of_another_net_fails(tmp_path):
    # Only the second copy, 2.72 um up, lands on the VDD rail.
    text = added(TEXT, "VSS", f"      NEW met1 0 ( 9000 5440 ) {VIA} DO 1 BY 2 STEP 0 2720\n")
    assert faults_of(tmp_path, text) == [
        f"line {line_of(text, 'DO 1 BY 2')}: met1 shape on VSS from (8.2, 7.92) to (9.8, 8.4) um touches the power "
        f"rail on VDD at y 8.16 um (line {line_of(text, 'FOLLOWPIN ( 4600 8160 )')})"]


def test_via_not_in_vias_fails(tmp_path):
    text = added(TEXT, "VSS", "      NEW met1 0 ( 9000 5440 ) M1M2_PR\n")
    assert faults_of(tmp_path, text) == [
        f"line {line_of(text, ') M1M2_PR')}: via M1M2_PR on VSS is not defined in VIAS, so its met1 cannot be "
        f"checked against the rails"]


def test_garbled_via_definition_fails(tmp_path):
    text = replaced(TEXT, "+ CUTSIZE 150 150  + LAYERS met1", "+ CUTSIZE 150  + LAYERS met1")
    assert faults_of(tmp_path, text) == [
        f"line {line_of(text, '+ CUTSIZE 150  +')}: cannot read via {VIA} (expected a CUTSIZE value, found +)"]


def test_rule_via_without_enclosure_fails(tmp_path):
    text = replaced(TEXT, "+ ENCLOSURE 85 165 55 85  ", "")
    assert faults_of(tmp_path, text) == [
        f"line {line_of(text, VIA + ' +')}: cannot read via {VIA} (a VIARULE via needs ENCLOSURE)"]


def test_stray_line_in_vias_fails(tmp_path):
    text = replaced(TEXT, "END VIAS\n", "+ ROWCOL 1 5 ;\nEND VIAS\n")
    assert faults_of(tmp_path, text) == [f"line {line_of(text, '+ ROWCOL 1 5 ;')}: cannot read vias: + ROWCOL 1 5 ;"]


def test_via_count_differs_fails(tmp_path):
    assert faults_of(tmp_path, replaced(TEXT, "VIAS 4 ;", "VIAS 5 ;")) == ["VIAS declares 5 vias and lists 4"]


def test_vias_without_end_fails(tmp_path):
    text = replaced(TEXT, "END VIAS\n", "")
    faults = faults_of(tmp_path, text)
    assert "VIAS section has no END VIAS" in faults


def test_via_defined_twice_fails(tmp_path):
    definition = TEXT.splitlines(keepends=True)[line_of(TEXT, "- " + VIA) - 1]
    text = with_via(TEXT, definition)
    assert faults_of(tmp_path, text) == [
        f"line {line_of(text, 'END VIAS') - 1}: a second via {VIA} (first on line {line_of(TEXT, '- ' + VIA)})"]


def test_met1_polygon_in_a_via_fails(tmp_path):
    text = with_via(TEXT, "    - via_polygon_case + POLYGON met1 ( 0 0 ) ( 100 0 ) ( 100 100 ) ;\n")
    assert faults_of(tmp_path, text) == [
        f"line {line_of(text, 'via_polygon_case')}: cannot read via via_polygon_case "
        f"(a met1 polygon cannot be checked against the rails)"]


# Command line

def test_command_line_exit_codes():
    good = subprocess.run([sys.executable, "-m", "efslice.datapath.rails", str(GOOD)], cwd=ROOT,
                          capture_output=True, text=True)
    assert good.returncode == 0, good.stdout + good.stderr
    assert good.stdout == f"{GOOD}: {SUMMARY}\n"

    bad = subprocess.run([sys.executable, "-m", "efslice.datapath.rails", str(BAD)], cwd=ROOT,
                         capture_output=True, text=True)
    assert bad.returncode == 1
    lines = bad.stdout.splitlines()
    assert len(lines) == 12 and all(line.startswith(f"rails: {BAD}: ") for line in lines)


def test_main_on_missing_file(tmp_path, capsys):
    path = tmp_path / "absent.def"
    assert main([str(path)]) == 1
    assert capsys.readouterr().out.startswith(f"rails: {path}: cannot be read")
