import re
from pathlib import Path

import pytest

from efslice.datapath.macro_size import kit_lef
from efslice.datapath.taps import check_def, main

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
CASES = ROOT / "tests" / "cases" / "taps"
SMALL = (CASES / "small.def").read_text()
SUMMARY = "5 cells checked against 5 taps, worst 14.00 um at far_inv on kit row 1"
TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"


def replaced(text, old, new):
    assert text.count(old) == 1, old
    return text.replace(old, new)


def line_of(text, name):
    return re.search(rf"^    - {re.escape(name)} .*$", text, re.MULTILINE).group(0)


def placed(text, name, x=None, y=None):
    """The text with one component moved, found by its name."""
    line = line_of(text, name)
    old_x, old_y = re.search(r"\( (-?\d+) (-?\d+) \)", line).groups()
    moved = line.replace(f"( {old_x} {old_y} )", f"( {old_x if x is None else x} {old_y if y is None else y} )")
    return replaced(text, line, moved)


def counted(text, change):
    count = int(re.search(r"^COMPONENTS (\d+) ;$", text, re.MULTILINE).group(1))
    return replaced(text, f"COMPONENTS {count} ;", f"COMPONENTS {count + change} ;")


def added(text, line, before="tap_0_a"):
    """The text with one more component, listed just before another."""
    return replaced(counted(text, 1), f"    - {before} ", f"    {line}\n    - {before} ")


def removed(text, name):
    return replaced(counted(text, -1), line_of(text, name) + "\n", "")


def tap(name, x, y):
    return f"- {name} {TAP} + FIXED ( {x} {y} ) N ;"


def checked(tmp_path, text, **options):
    path = tmp_path / "case.def"
    path.write_text(text)
    return check_def(path, cells=CELLS, **options)


def passes(tmp_path, text):
    faults, summary = checked(tmp_path, text)
    assert faults == []
    return summary


def faults_of(tmp_path, text, **options):
    faults, summary = checked(tmp_path, text, **options)
    assert faults and summary is None
    prefix = f"{tmp_path / 'case.def'}: "
    assert all(fault.startswith(prefix) for fault in faults)
    return [fault.removeprefix(prefix) for fault in faults]


# the small block

def test_small_block_passes():
    assert check_def(CASES / "small.def", cells=CELLS) == ([], SUMMARY)


def test_order_of_components_does_not_matter(tmp_path):
    lines = [line for line in SMALL.splitlines() if line.startswith("    - ")]
    text = SMALL.replace("\n".join(lines), "\n".join(reversed(lines)))
    assert text != SMALL
    assert passes(tmp_path, text) == SUMMARY


@pytest.mark.parametrize("order", ["as_written", "reg_0_after_far_inv"])
@pytest.mark.parametrize("far_x, tap_x, worst", [
    (36070, 37600, "13.99 um at far_inv on kit row 1"),
    (36050, 37640, "13.99 um at reg_0 on kit row 0"),
], ids=["far_inv_worse", "reg_0_worse"])
def test_worst_cell_in_both_orders(tmp_path, order, far_x, tap_x, worst):
    # 13.99 um against 13.97 um, either cell the worse and listed first or second
    text = placed(placed(SMALL, "far_inv", far_x), "tap_0_b", tap_x)
    if order == "reg_0_after_far_inv":
        line = line_of(text, "reg_0")
        text = added(removed(text, "reg_0"), line.strip(), before="slice_nand")
    assert passes(tmp_path, text) == f"5 cells checked against 5 taps, worst {worst}"


# the 14 um limit at a cell edge

def test_right_edge_just_past_the_limit(tmp_path):
    assert faults_of(tmp_path, placed(SMALL, "far_inv", 36090)) == [
        "far_inv (sky130_fd_sc_hd__inv_1) on kit row 1: its right edge at x 37.47 um is 14.01 um from the nearest "
        "tap (tap_1 at x 23.00 um), past 14 um"]


def test_left_edge_at_and_past_the_limit(tmp_path):
    text = placed(SMALL, "near_buf", 9000)
    assert passes(tmp_path, text) == SUMMARY
    assert faults_of(tmp_path, placed(SMALL, "near_buf", 8990)) == [
        "near_buf (sky130_fd_sc_hd__buf_1) on kit row 1: its left edge at x 8.99 um is 14.01 um from the nearest "
        "tap (tap_1 at x 23.00 um), past 14 um"]


@pytest.mark.parametrize("order", ["near_buf_first", "near_buf_last"])
def test_equal_worst_cells_name_the_first_by_name(tmp_path, order):
    # near_buf and far_inv both 14.00 um
    text = placed(SMALL, "near_buf", 9000)
    if order == "near_buf_last":
        line = line_of(text, "near_buf")
        text = added(removed(text, "near_buf"), line.strip(), before="slice_inv")
    assert passes(tmp_path, text) == SUMMARY


def test_one_nanometre_past_the_limit(tmp_path):
    assert faults_of(tmp_path, placed(SMALL, "far_inv", 36081)) == [
        "far_inv (sky130_fd_sc_hd__inv_1) on kit row 1: its right edge at x 37.461 um is 14.001 um from the nearest "
        "tap (tap_1 at x 23.00 um), past 14 um"]


# the nearest tap on either side

RIGHT_TAP = tap("tap_1_b", 60000, 8160)


@pytest.mark.parametrize("before", ["tap_1", "far_inv"], ids=["right_tap_first", "right_tap_last"])
@pytest.mark.parametrize("x, says", [
    (37480, "its right edge at x 38.86 um is 15.40 um from the nearest tap (tap_1 at x 23.00 um)"),
    (44600, "its left edge at x 44.60 um is 15.40 um from the nearest tap (tap_1_b at x 60.00 um)"),
], ids=["left_tap_nearer", "right_tap_nearer"])
def test_nearest_tap_on_either_side(tmp_path, before, x, says):
    text = added(placed(SMALL, "far_inv", x), RIGHT_TAP, before=before)
    assert faults_of(tmp_path, text) == [f"far_inv (sky130_fd_sc_hd__inv_1) on kit row 1: {says}, past 14 um"]


@pytest.mark.parametrize("before", ["tap_1", "far_inv"], ids=["right_tap_first", "right_tap_last"])
def test_right_tap_in_reach_when_the_left_is_not(tmp_path, before):
    # left edge exactly 14.00 um from tap_1_b and 22.54 um from tap_1
    text = added(placed(SMALL, "far_inv", 46000), RIGHT_TAP, before=before)
    assert passes(tmp_path, text) == "5 cells checked against 6 taps, worst 14.00 um at far_inv on kit row 1"
    text = placed(text, "far_inv", 45990)
    assert faults_of(tmp_path, text) == [
        "far_inv (sky130_fd_sc_hd__inv_1) on kit row 1: its left edge at x 45.99 um is 14.01 um from the nearest "
        "tap (tap_1_b at x 60.00 um), past 14 um"]


# a cell across the gap between two taps

@pytest.mark.parametrize("order", ["as_written", "taps_swapped"])
@pytest.mark.parametrize("tap_x, worst", [(37640, "13.99"), (37680, None)], ids=["just_under", "just_over"])
def test_middle_of_the_gap_is_the_worst_point(tmp_path, order, tap_x, worst):
    text = placed(placed(SMALL, "tap_0_b", tap_x), "far_inv", 36060)
    if order == "taps_swapped":
        text = removed(text, "tap_0_a")
        text = added(text, tap("tap_0_a", 9200, 5440), before="reg_0")
    if worst:
        assert passes(tmp_path, text) == f"5 cells checked against 5 taps, worst {worst} um at reg_0 on kit row 0"
    else:
        assert faults_of(tmp_path, text) == [
            "reg_0 (sky130_fd_sc_hd__dfxtp_1) on kit row 0: its middle of the gap between taps at x 23.67 um is "
            f"14.01 um from the nearest tap (tap_0_a at x 9.20 um, tap_0_b at x {tap_x / 1000:.2f} um), past 14 um"]


@pytest.mark.parametrize("tap_x, worst", [(37641, "13.9905"), (37661, None)])
def test_middle_of_the_gap_half_a_unit_off_the_grid(tmp_path, tap_x, worst):
    # gaps of 27981 and 28001 nm between the taps of kit row 0
    text = placed(placed(SMALL, "tap_0_b", tap_x), "far_inv", 36000)
    if worst:
        assert passes(tmp_path, text) == f"5 cells checked against 5 taps, worst {worst} um at reg_0 on kit row 0"
    else:
        assert faults_of(tmp_path, text) == [
            "reg_0 (sky130_fd_sc_hd__dfxtp_1) on kit row 0: its middle of the gap between taps at x 23.6605 um is "
            "14.0005 um from the nearest tap (tap_0_a at x 9.20 um, tap_0_b at x 37.661 um), past 14 um"]


def test_cell_edges_well_within_reach_of_a_wide_gap(tmp_path):
    # both edges of reg_0 are within 10.5 um of a tap, the middle of the gap is not
    text = placed(SMALL, "tap_0_b", 38640)
    assert faults_of(tmp_path, text)[0].startswith("reg_0 (sky130_fd_sc_hd__dfxtp_1) on kit row 0: its middle of "
                                                   "the gap between taps at x 24.15 um is 14.49 um")


def test_a_tap_in_another_row_does_not_count(tmp_path):
    # reg_0 directly below tap_1, with the far tap of its own row gone
    text = removed(SMALL, "tap_0_b")
    assert faults_of(tmp_path, text) == [
        "reg_0 (sky130_fd_sc_hd__dfxtp_1) on kit row 0: its right edge at x 27.14 um is 17.48 um from the nearest "
        "tap (tap_0_a at x 9.20 um), past 14 um"]


def test_cell_over_a_tap(tmp_path):
    text = placed(SMALL, "far_inv", 22540)
    assert passes(tmp_path, text) == "5 cells checked against 5 taps, worst 13.80 um at slice_inv on kit row 2"


# double-height cells count in both kit rows

def test_double_cell_out_of_reach_in_its_upper_row(tmp_path):
    text = added(placed(SMALL, "slice_inv", 20240), tap("tap_2_b", 32200, 10880))
    assert faults_of(tmp_path, text) == [
        "slice_inv (efslice__inv_4) on kit row 3: its right edge at x 22.54 um is 17.48 um from the nearest tap "
        "(tap_3 at x 4.60 um), past 14 um"]


def test_double_cell_out_of_reach_in_its_lower_row(tmp_path):
    text = added(placed(SMALL, "slice_inv", 20240), tap("tap_3_b", 32200, 13600))
    assert faults_of(tmp_path, text) == [
        "slice_inv (efslice__inv_4) on kit row 2: its right edge at x 22.54 um is 17.48 um from the nearest tap "
        "(tap_2 at x 4.60 um), past 14 um"]


def test_double_cell_in_reach_in_both_rows(tmp_path):
    text = added(placed(SMALL, "slice_inv", 20240), tap("tap_2_b", 32200, 10880))
    text = added(text, tap("tap_3_b", 32200, 13600))
    assert passes(tmp_path, text) == "5 cells checked against 7 taps, worst 14.00 um at far_inv on kit row 1"


# rows, heights and placement

def test_row_with_cells_and_no_tap(tmp_path):
    assert faults_of(tmp_path, removed(SMALL, "tap_1")) == ["kit row 1 has 2 cells and no tap (near_buf, far_inv)"]


def test_cell_above_the_tapped_rows(tmp_path):
    text = placed(SMALL, "near_buf", 9460, 16320)
    assert faults_of(tmp_path, text) == ["kit row 4 has 1 cells and no tap (near_buf)"]


def test_no_tap_at_all(tmp_path):
    text = SMALL
    for name in ("tap_0_a", "tap_0_b", "tap_1", "tap_2", "tap_3"):
        text = removed(text, name)
    assert faults_of(tmp_path, text) == [f"no tap ({TAP}) in the design"]


def test_taps_and_nothing_else(tmp_path):
    text = SMALL
    for name in ("reg_0", "near_buf", "far_inv", "slice_nand", "slice_inv"):
        text = removed(text, name)
    assert faults_of(tmp_path, text) == ["no placed cell besides the taps"]


@pytest.mark.parametrize("name, y, says", [
    ("reg_0", 5450, "reg_0: y 5.45 um is off the kit rows, 0.01 um from the core bottom at 5.44 um and not a whole "
                    "number of 2.72 um kit rows"),
    ("slice_nand", 8160 + 1360, "slice_nand: y 9.52 um is off the kit rows, 4.08 um from the core bottom at "
                                "5.44 um and not a whole number of 2.72 um kit rows"),
    ("tap_1", 2720, "tap_1: y 2.72 um is off the kit rows, -2.72 um from the core bottom at 5.44 um and not a whole "
                    "number of 2.72 um kit rows"),
])
def test_cell_off_the_kit_rows(tmp_path, name, y, says):
    assert faults_of(tmp_path, placed(SMALL, name, y=y)) == [says]


def test_double_cell_one_kit_row_up_counts_in_rows_1_and_2(tmp_path):
    text = placed(SMALL, "slice_nand", 6440, 8160)
    assert faults_of(tmp_path, text) == [
        "slice_nand (efslice__nand3_2) on kit row 1: its left edge at x 6.44 um is 16.56 um from the nearest tap "
        "(tap_1 at x 23.00 um), past 14 um"]


def test_rotated_cell_is_neither_height(tmp_path):
    line = line_of(SMALL, "reg_0")
    text = replaced(SMALL, line, line.replace(") N ;", ") E ;"))
    assert faults_of(tmp_path, text) == [
        "reg_0: sky130_fd_sc_hd__dfxtp_1 is 7.36 um high as placed (E), neither one kit row (2.72 um) nor two"]


@pytest.mark.parametrize("name", ["reg_0", "tap_1", "slice_nand"])
def test_unplaced_component(tmp_path, name):
    line = line_of(SMALL, name)
    master = line.split()[2]
    text = replaced(SMALL, line, f"    - {name} {master} + UNPLACED ;")
    assert faults_of(tmp_path, text) == [f"{name} ({master}) is not placed"]


def test_component_with_no_placement(tmp_path):
    text = added(SMALL, "- spare sky130_fd_sc_hd__inv_1 ;")
    assert faults_of(tmp_path, text) == ["spare (sky130_fd_sc_hd__inv_1) is not placed"]


def test_units_are_read(tmp_path):
    text = replaced(SMALL, "MICRONS 1000 ;", "MICRONS 2000 ;")
    text = re.sub(r"\( (\d+) (\d+) \)", lambda m: f"( {2 * int(m[1])} {2 * int(m[2])} )", text)
    text = re.sub(r"^ROW (\S+) (\S+) (\d+) (\d+) (\S+) DO 150 BY 1 STEP 460",
                  lambda m: f"ROW {m[1]} {m[2]} {2 * int(m[3])} {2 * int(m[4])} {m[5]} DO 150 BY 1 STEP 920",
                  text, flags=re.MULTILINE)
    assert passes(tmp_path, text) == SUMMARY
    assert faults_of(tmp_path, placed(text, "far_inv", 72161))[0].startswith(
        "far_inv (sky130_fd_sc_hd__inv_1) on kit row 1: its right edge at x 37.4605 um is 14.0005 um")


def test_units_that_cannot_give_a_kit_row(tmp_path):
    text = replaced(SMALL, "MICRONS 1000 ;", "MICRONS 10 ;")
    assert faults_of(tmp_path, text) == [
        "UNITS DISTANCE MICRONS 10 cannot give a 2.72 um kit row and the 14 um tap reach in whole database units"]


# missing and garbled inputs

def test_kit_master_in_no_lef(tmp_path):
    text = added(SMALL, "- odd sky130_fd_sc_hd__nokit_1 + PLACED ( 9460 8160 ) FS ;")
    faults = faults_of(tmp_path, text)
    assert len(faults) == 1
    assert faults[0].startswith("sky130_fd_sc_hd__nokit_1: in no LEF (not in ")


def test_our_master_with_no_lef(tmp_path):
    text = added(SMALL, "- odd efslice__nokit_2 + PLACED ( 9460 10880 ) N ;")
    faults = faults_of(tmp_path, text)
    assert len(faults) == 1
    assert faults[0].startswith(f"efslice__nokit_2: {CELLS / 'nokit_2' / 'efslice__nokit_2.lef'}: cannot be read")


def test_our_lef_without_the_macro(tmp_path):
    folder = tmp_path / "cells" / "nand3_2"
    folder.mkdir(parents=True)
    lef = (CELLS / "nand3_2" / "efslice__nand3_2.lef").read_text()
    (folder / "efslice__nand3_2.lef").write_text(lef.replace("efslice__nand3_2", "efslice__nand3_9"))
    (tmp_path / "cells" / "inv_4").symlink_to(CELLS / "inv_4")
    path = tmp_path / "case.def"
    path.write_text(SMALL)
    faults, summary = check_def(path, cells=tmp_path / "cells")
    assert summary is None
    assert faults == [f"{path}: efslice__nand3_2: in no LEF (not in {folder / 'efslice__nand3_2.lef'})"]


def test_cells_folder_in_the_wrong_place(tmp_path):
    path = tmp_path / "case.def"
    path.write_text(SMALL)
    faults, summary = check_def(path, cells=tmp_path)
    assert summary is None
    assert [fault.split(" (")[0] for fault in faults] == [
        f"{path}: efslice__inv_4: {tmp_path / 'inv_4' / 'efslice__inv_4.lef'}: cannot be read",
        f"{path}: efslice__nand3_2: {tmp_path / 'nand3_2' / 'efslice__nand3_2.lef'}: cannot be read"]


def test_missing_kit_lef(tmp_path):
    missing = tmp_path / "nokit.lef"
    faults = faults_of(tmp_path, SMALL, kit=missing)
    assert len(faults) == 1
    assert faults[0].startswith(f"{missing}: cannot be read")


def test_no_flow_home_and_no_kit_lef(tmp_path, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    assert faults_of(tmp_path, SMALL) == ["FLOW_HOME is not set, so the kit's cell LEF cannot be found"]


def test_missing_def(tmp_path):
    path = tmp_path / "missing.def"
    faults, summary = check_def(path, cells=CELLS)
    assert summary is None
    assert len(faults) == 1 and faults[0].startswith(f"{path}: cannot be read")


@pytest.mark.parametrize("line", [
    "    - reg_0 sky130_fd_sc_hd__dfxtp_1 + PLACED ( 19780 5440 N ;",
    "    - reg_0 sky130_fd_sc_hd__dfxtp_1 + PLACED ( 19780.5 5440 ) N ;",
    "    - reg_0 sky130_fd_sc_hd__dfxtp_1 + PLCED ( 19780 5440 ) N ;",
    "    - reg_0 + PLACED ( 19780 5440 ) N ;",
])
def test_garbled_component_line(tmp_path, line):
    text = replaced(SMALL, line_of(SMALL, "reg_0"), line)
    faults = faults_of(tmp_path, text)
    assert len(faults) == 1
    assert re.match(r"line 19: cannot read component: ", faults[0])


def test_garbled_header(tmp_path):
    text = replaced(SMALL, "COMPONENTS 10 ;", "COMPONENTS 11 ;")
    assert faults_of(tmp_path, text) == ["COMPONENTS declares 11 components and lists 10"]


# real tapcell runs on the dp8 block

def test_tapcell_without_end_caps_fails():
    # The platform's tapcell staggers the taps, so the odd kit rows have none near the core edges.
    path = CASES / "tapcell_no_endcap.def"
    faults, summary = check_def(path, cells=CELLS)
    assert summary is None
    assert faults == [f"{path}: {fault}, past 14 um" for fault in [
        "b_reg_0 (sky130_fd_sc_hd__dfxtp_1) on kit row 1: its left edge at x 8.74 um is 23.46 um from the nearest "
        "tap (TAP_TAPCELL_ROW_13_4 at x 32.20 um)",
        "b_reg_7 (sky130_fd_sc_hd__dfxtp_1) on kit row 21: its left edge at x 9.20 um is 23.00 um from the nearest "
        "tap (TAP_TAPCELL_ROW_33_28 at x 32.20 um)",
        "sel_invert (efslice__inv_4) on kit row 3: its left edge at x 11.50 um is 20.70 um from the nearest tap "
        "(TAP_TAPCELL_ROW_15_8 at x 32.20 um)"]]


def test_tapcell_with_end_caps_passes():
    assert check_def(CASES / "tapcell_endcap.def", cells=CELLS) == (
        [], "71 cells checked against 132 taps, worst 13.57 um at c_reg_2 on kit row 2")


@pytest.mark.parametrize("name", ["tapcell_no_endcap.def", "tapcell_endcap.def"])
def test_real_cases_name_their_generator(name):
    first = (CASES / name).read_text().splitlines()[0]
    assert first.startswith("# Written by OpenROAD from tests/cases/taps/tapcell_run.tcl")


# the command

def test_main_exit_codes(tmp_path, capsys):
    good = tmp_path / "good.def"
    good.write_text(SMALL)
    bad = tmp_path / "bad.def"
    bad.write_text(placed(SMALL, "far_inv", 36090))
    cells = ["--cells", str(CELLS)]

    assert main([str(good), *cells]) == 0
    assert capsys.readouterr().out == f"{good}: {SUMMARY}\n"
    assert main([str(bad), *cells]) == 1
    out = capsys.readouterr().out.splitlines()
    assert out == [f"taps: {bad}: far_inv (sky130_fd_sc_hd__inv_1) on kit row 1: its right edge at x 37.47 um is "
                   f"14.01 um from the nearest tap (tap_1 at x 23.00 um), past 14 um"]
    assert main([str(tmp_path / "none.def"), *cells]) == 1
    assert capsys.readouterr().out.startswith(f"taps: {tmp_path / 'none.def'}: cannot be read")


def test_main_reads_the_kit_lef_given(tmp_path, capsys, monkeypatch):
    # taps twice as wide in the given LEF, so far_inv comes 0.46 um nearer to tap_1
    text = kit_lef().read_text()
    start = text.index("MACRO sky130_fd_sc_hd__tapvpwrvgnd_1\n")
    size = text.index("SIZE  0.460000 BY  2.720000 ;", start)
    kit = tmp_path / "kit.lef"
    kit.write_text(text[:size] + "SIZE  0.920000 BY  2.720000 ;" + text[size + 29:])
    monkeypatch.delenv("FLOW_HOME", raising=False)
    good = tmp_path / "good.def"
    good.write_text(SMALL)

    assert main([str(good), "--cells", str(CELLS), "--kit-lef", str(kit)]) == 0
    assert capsys.readouterr().out == (f"{good}: 5 cells checked against 5 taps, worst 13.54 um at far_inv on "
                                       f"kit row 1\n")
    assert main([str(good), "--cells", str(CELLS), "--kit-lef", str(tmp_path / "nokit.lef")]) == 1
    assert capsys.readouterr().out.startswith(f"taps: {good}: {tmp_path / 'nokit.lef'}: cannot be read")
