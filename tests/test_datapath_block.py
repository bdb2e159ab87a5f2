import re
from pathlib import Path

import pytest

from efslice.datapath import block, proof, slices
from efslice.datapath.macro_size import LefError, kit_lef
from efslice.datapath.slices import COLUMNS, Column

ROOT = Path(__file__).resolve().parents[1]
MODELS = sorted((ROOT / "cells").glob("*/efslice__*.v"))
RTL = ROOT / "rtl" / "dp8.v"
INSTANCE = re.compile(r"^\s*(\S+)\s+(\S+)\s+\((.*)\);$")
SIZED = slices.sized(cells=ROOT / "cells")


def cells_with(tmp_path, name=None, old=None, new=None):
    """A copy of our cell LEFs, with one edit to the LEF of cell `name`."""
    cells = tmp_path / "cells"
    for lef in (ROOT / "cells").glob("*/efslice__*.lef"):
        copy = cells / lef.parent.name / lef.name
        copy.parent.mkdir(parents=True, exist_ok=True)
        text = lef.read_text()
        if lef.parent.name == name:
            assert text.count(old) == 1, old
            text = text.replace(old, new)
        copy.write_text(text)
    return cells


def width_of(tmp_path, name, sites):
    """A copy of our cell LEFs with cell `name` `sites` sites wide."""
    lef = ROOT / "cells" / name / f"efslice__{name}.lef"
    old = re.search(r"SIZE \S+ BY", lef.read_text()).group(0)
    return cells_with(tmp_path, name, old, f"SIZE {sites * 0.46:.3f} BY")


def instances(text):
    found = {}
    for line in text.splitlines():
        match = INSTANCE.match(line)
        if match and not line.lstrip().startswith(("module", "input", "output", "wire")):
            found[match.group(2)] = (match.group(1), dict(re.findall(r"\.(\w+)\(([^)]*)\)", match.group(3))))
    return found


# description
def test_block_uses_every_row_cell_of_the_library():
    library = {f"efslice__{path.parent.name}" for path in (ROOT / "cells").glob("*/spec.toml")}
    used = {master for master, _ in instances(block.netlist()).values()}
    assert library <= used, f"not placed: {sorted(library - used)}"


def test_every_slice_holds_the_same_columns_and_no_tap_in_the_netlist():
    found = instances(block.netlist())
    for bit in range(slices.BITS):
        names = sorted(name.split("_", 1)[1] for name in found if name.startswith(f"slice{bit}_"))
        assert names == sorted(column.name for column in COLUMNS if not column.physical)
    assert not [name for name, (master, _) in found.items() if master == slices.TAP]


def test_slices_stack_on_double_rows_with_columns_in_line():
    first = {placement.name.split("_", 1)[1]: placement for placement in slices.placements(0, SIZED)}
    _, core = slices.floorplan()
    assert (first["select"].x - core[0]) % slices.SITE_NM == 0
    assert (first["select"].y - core[1]) % slices.DOUBLE_ROW_NM == 0
    for bit in range(1, slices.BITS):
        for placement in slices.placements(bit, SIZED):
            column = first[placement.name.split("_", 1)[1]]
            assert (placement.x, placement.y - column.y) == (column.x, bit * slices.DOUBLE_ROW_NM)
    taps = [p for p in slices.placements(3, SIZED) if p.master == slices.TAP]
    assert [(p.name, p.orientation, p.y - taps[0].y) for p in taps] == [
        (f"slice3_{column}_{row}", orientation, height) for column in ("left_tap", "tap", "right_tap")
        for row, orientation, height in (("lower", "R0", 0), ("upper", "MX", slices.KIT_ROW_NM))]


def test_tap_reach_of_the_slice():
    assert slices.tap_reach(SIZED) == 14 * slices.SITE_NM


def test_tap_reach_at_14_um_passes_and_one_site_past_fails_on_either_side():
    tap = Column("tap", slices.TAP, sites=1)
    reach = slices.TAP_REACH_NM // slices.SITE_NM
    wide = Column("wide", "efslice__a22oi_2", sites=reach)
    one = Column("one", "efslice__inv_4", sites=1)
    assert slices.tap_reach((wide, tap)) == reach * slices.SITE_NM
    assert slices.tap_reach((tap, wide)) == reach * slices.SITE_NM
    with pytest.raises(slices.SliceError, match=r"^column wide \(efslice__a22oi_2\) has its far edge 14.26 um from "
                                                r"the nearest tap column, past 14 um$"):
        slices.tap_reach((wide, one, tap))
    with pytest.raises(slices.SliceError, match=r"^column wide \(efslice__a22oi_2\) has its far edge 14.26 um"):
        slices.tap_reach((tap, one, wide))


def test_tap_reach_names_every_column_past_it_and_only_those():
    tap = Column("tap", slices.TAP, sites=1)
    near = Column("near", "efslice__inv_4", sites=30)
    far = Column("far", "efslice__nand3_2", sites=1)
    left = Column("left", "efslice__a22oi_2", sites=31)
    with pytest.raises(slices.SliceError) as caught:
        slices.tap_reach((left, tap, near, far))
    assert str(caught.value).splitlines() == [
        "column left (efslice__a22oi_2) has its far edge 14.26 um from the nearest tap column, past 14 um",
        "column far (efslice__nand3_2) has its far edge 14.26 um from the nearest tap column, past 14 um"]


def test_a_slice_without_a_tap_column_fails():
    with pytest.raises(slices.SliceError, match="^a slice needs a tap column$"):
        slices.tap_reach(tuple(column for column in SIZED if not column.physical))


def test_tap_reach_takes_the_nearer_of_two_tap_columns_in_either_order():
    first, second = Column("first", slices.TAP, sites=1), Column("second", slices.TAP, sites=1)
    wide = Column("wide", "efslice__a22oi_2", sites=20)
    narrow = Column("narrow", "efslice__inv_4", sites=10)
    assert slices.tap_reach((first, wide, narrow, second)) == 20 * slices.SITE_NM
    assert slices.tap_reach((second, narrow, wide, first)) == 20 * slices.SITE_NM


def test_an_unsized_column_fails():
    with pytest.raises(slices.SliceError, match=r"column left_tap has no width \(take the columns from sized\(\)\)"):
        slices.placements(0, COLUMNS)


# column widths from the LEFs
def test_column_widths_come_from_the_lef_sizes():
    assert [column.master for column in SIZED] == [column.master for column in COLUMNS]
    assert [column.pins for column in SIZED] == [column.pins for column in COLUMNS]
    assert {column.name: column.sites for column in SIZED} == {"left_tap": 1, "select": 14, "tap": 1, "invert": 5,
                                                                "nand": 8, "xnor": 11, "right_tap": 1}
    assert slices.column_sites(SIZED) == {"left_tap": 0, "select": 1, "tap": 15, "invert": 16, "nand": 21,
                                          "xnor": 29, "right_tap": 40}
    assert slices.slice_width(SIZED) == 41


def test_a_wider_inv_4_moves_the_columns_after_it(tmp_path):
    columns = slices.sized(cells=width_of(tmp_path, "inv_4", 6))
    assert slices.column_sites(columns) == {"left_tap": 0, "select": 1, "tap": 15, "invert": 16, "nand": 22,
                                            "xnor": 30, "right_tap": 41}
    before = {p.name: p.x for p in slices.placements(4, SIZED)}
    after = {p.name: p.x for p in slices.placements(4, columns)}
    assert {name: after[name] - before[name] for name in before} == {
        "slice4_left_tap_lower": 0, "slice4_left_tap_upper": 0, "slice4_select": 0, "slice4_tap_lower": 0,
        "slice4_tap_upper": 0, "slice4_invert": 0, "slice4_nand": slices.SITE_NM, "slice4_xnor": slices.SITE_NM,
        "slice4_right_tap_lower": slices.SITE_NM, "slice4_right_tap_upper": slices.SITE_NM}


@pytest.mark.parametrize("size", ["2.310", "2.299", "2.530", "0.460001"])
def test_a_width_off_the_site_grid_fails(tmp_path, size):
    cells = cells_with(tmp_path, "inv_4", "SIZE 2.300 BY", f"SIZE {size} BY")
    with pytest.raises(slices.SliceError) as caught:
        slices.sized(cells=cells)
    assert str(caught.value) == (f"{cells / 'inv_4' / 'efslice__inv_4.lef'}: efslice__inv_4 is {size} um wide, "
                                 f"not a whole number of 0.46 um sites")


def test_a_cell_with_no_width_fails(tmp_path):
    cells = cells_with(tmp_path, "inv_4", "SIZE 2.300 BY", "SIZE 0.000 BY")
    with pytest.raises(slices.SliceError, match=r"efslice__inv_4.lef: efslice__inv_4 has no width$"):
        slices.sized(cells=cells)


@pytest.mark.parametrize("height", ["2.720", "5.450", "10.880"])
def test_a_cell_that_is_not_one_double_row_high_fails(tmp_path, height):
    cells = cells_with(tmp_path, "nand3_2", "BY 5.440 ;", f"BY {height} ;")
    with pytest.raises(slices.SliceError, match=rf"efslice__nand3_2.lef: efslice__nand3_2 is {height} um high, "
                                                r"not 5.44 um$"):
        slices.sized(cells=cells)


def test_missing_cell_lef_fails_naming_it(tmp_path):
    cells = cells_with(tmp_path)
    (cells / "o21ai_2" / "efslice__o21ai_2.lef").unlink()
    with pytest.raises(LefError, match=rf"^{re.escape(str(cells / 'o21ai_2' / 'efslice__o21ai_2.lef'))}: cannot be "
                                       r"read"):
        slices.sized(cells=cells)


def test_garbled_cell_lef_fails_naming_it(tmp_path):
    cells = cells_with(tmp_path, "a22oi_2", "SIZE 6.440 BY 5.440 ;", "SIZE 6.440 BY 5.440")
    path = cells / "a22oi_2" / "efslice__a22oi_2.lef"
    with pytest.raises(LefError, match=rf"^{re.escape(str(path))}: line \d+: cannot read size: SIZE 6.440 BY 5.440$"):
        slices.sized(cells=cells)


def test_cell_lef_without_its_macro_fails(tmp_path):
    cells = cells_with(tmp_path, "inv_4", "MACRO efslice__inv_4\n", "MACRO efslice__inv_8\n")
    cells_lef = cells / "inv_4" / "efslice__inv_4.lef"
    cells_lef.write_text(cells_lef.read_text().replace("END efslice__inv_4\n", "END efslice__inv_8\n"))
    with pytest.raises(slices.SliceError, match=r"efslice__inv_4.lef: no MACRO efslice__inv_4 for column invert$"):
        slices.sized(cells=cells)


def kit_with_tap(tmp_path, width):
    text = kit_lef().read_text()
    start = text.index("MACRO sky130_fd_sc_hd__tapvpwrvgnd_1\n")
    old = "  SIZE  0.460000 BY  2.720000 ;"
    assert text.index(old, start) < text.index("END sky130_fd_sc_hd__tapvpwrvgnd_1", start)
    path = tmp_path / "kit.lef"
    path.write_text(text[:start] + text[start:].replace(old, f"  SIZE {width} BY 2.72 ;", 1))
    return path


def test_tap_width_comes_from_the_kit_lef(tmp_path):
    columns = slices.sized(cells=ROOT / "cells", kit=kit_with_tap(tmp_path, "0.92"))
    assert slices.column_sites(columns) == {"left_tap": 0, "select": 2, "tap": 16, "invert": 18, "nand": 23,
                                            "xnor": 31, "right_tap": 42}
    with pytest.raises(slices.SliceError, match=r"kit.lef: sky130_fd_sc_hd__tapvpwrvgnd_1 is 0.5 um wide, not a "
                                                r"whole number of 0.46 um sites$"):
        slices.sized(cells=ROOT / "cells", kit=kit_with_tap(tmp_path, "0.5"))


def test_missing_kit_lef_or_flow_home_fails(tmp_path, monkeypatch):
    with pytest.raises(LefError, match=rf"^{re.escape(str(tmp_path / 'nokit.lef'))}: cannot be read"):
        slices.sized(cells=ROOT / "cells", kit=tmp_path / "nokit.lef")
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(LefError, match="FLOW_HOME is not set"):
        slices.sized(cells=ROOT / "cells")


# the generator's checks of a sized slice
def generate(tmp_path, cells):
    out = tmp_path / "out"
    code = block.main(["--out", str(out), "--cells", str(cells)])
    return code, sorted(path.name for path in out.glob("*"))


@pytest.mark.parametrize("name, sites, column", [("nand3_2", 26, "nand (efslice__nand3_2)"),
                                                  ("o21ai_2", 31, "xnor (efslice__o21ai_2)"),
                                                  ("a22oi_2", 31, "select (efslice__a22oi_2)")])
def test_a_cell_pushed_past_14_um_from_the_tap_fails_the_generator(tmp_path, capsys, name, sites, column):
    code, written = generate(tmp_path / "past", width_of(tmp_path / "past", name, sites))
    assert (code, written) == (1, [])
    assert capsys.readouterr().err == (f"dp8: column {column} has its far edge 14.26 um from the nearest tap "
                                       f"column, past 14 um\n")

    # one site narrower reaches 13.8 um and passes
    code, written = generate(tmp_path / "at", width_of(tmp_path / "at", name, sites - 1))
    assert (code, written) == (0, ["netlist.v", "place.tcl"])


@pytest.mark.parametrize("first_site, first_double_row, fault", [
    (100, 2, None),
    (101, 2, "the slices, 41 sites wide, end at x 69.92 um, less than a tap's 0.46 um left of the core's edge at "
             "69.92 um"),
    (1, 2, None),
    (0, 2, "the slices start at x 4.6 um, less than a tap's 0.46 um right of the core's edge at 4.6 um"),
    (20, 4, None),
    (20, 5, "slice 7 ends at y 76.16 um, above the core's edge at 70.72 um"),
    (20, 0, None),
    (20, -1, "slice 0 starts at y 0 um, below the core's edge at 5.44 um")])
def test_a_slice_out_of_the_core_fails(monkeypatch, first_site, first_double_row, fault):
    monkeypatch.setattr(slices, "FIRST_SITE", first_site)
    monkeypatch.setattr(slices, "FIRST_DOUBLE_ROW", first_double_row)
    if fault is None:
        slices.check(SIZED)
    else:
        with pytest.raises(slices.SliceError) as caught:
            slices.check(SIZED)
        assert str(caught.value) == fault


def test_generator_lists_every_fault(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(slices, "FIRST_SITE", 100)
    code, written = generate(tmp_path, width_of(tmp_path, "nand3_2", 26))
    assert (code, written) == (1, [])
    assert capsys.readouterr().err.splitlines() == [
        "dp8: column nand (efslice__nand3_2) has its far edge 14.26 um from the nearest tap column, past 14 um",
        "dp8: the slices, 59 sites wide, end at x 77.74 um, less than a tap's 0.46 um left of the core's edge at "
        "69.92 um"]


def test_generator_with_a_missing_lef_fails_naming_it(tmp_path, capsys):
    cells = cells_with(tmp_path)
    (cells / "inv_4" / "efslice__inv_4.lef").unlink()
    code, written = generate(tmp_path, cells)
    assert (code, written) == (1, [])
    assert capsys.readouterr().err.startswith(f"dp8: {cells / 'inv_4' / 'efslice__inv_4.lef'}: cannot be read")


def test_place_script_starts_from_the_floorplan_and_writes_the_placed_slices():
    lines = block.place_script(SIZED).splitlines()
    assert "read_db $::env(RESULTS_DIR)/1_floorplan.odb" in lines
    assert lines[-2:] == ["write_db $::env(RESULTS_DIR)/2_slices.odb", "write_def $::env(RESULTS_DIR)/placed.def"]
    assert not [line for line in lines if line.startswith(("read_lef", "read_verilog", "initialize_floorplan"))]


def test_place_script_places_every_slice_instance_by_lower_left_corner():
    text = block.place_script(SIZED)
    placed = re.findall(r"place_inst -name (\S+) -location \{(\S+) (\S+)\} -orientation (\S+) -status FIRM", text)
    expected = [p for bit in range(slices.BITS) for p in slices.placements(bit, SIZED)]
    assert [(name, float(x), float(y), orientation) for name, x, y, orientation in placed] == \
        [(p.name, p.x / 1000, p.y / 1000, p.orientation) for p in expected]
    assert "-origin" not in text.split("# bit slices")[1]
    assert text.count("odb::dbInst_create") == 6 * slices.BITS


# equivalence proof
def test_netlist_is_proved_equal_to_the_rtl(tmp_path):
    netlist = tmp_path / "netlist.v"
    netlist.write_text(block.netlist())
    summary = proof.prove(RTL, netlist, MODELS, tmp_path / "run")
    assert "0 are unproven" in summary


def test_a_and_b_exchanged_in_one_bit_fail_the_proof(tmp_path):
    text = block.netlist()
    good = "slice3_select (.A1(a_q[3]), .A2(sel_q), .B1(b_q[3])"
    assert good in text
    netlist = tmp_path / "netlist.v"
    netlist.write_text(text.replace(good, "slice3_select (.A1(b_q[3]), .A2(sel_q), .B1(a_q[3])"))
    with pytest.raises(proof.ProofError, match="is not proved equal"):
        proof.prove(RTL, netlist, MODELS, tmp_path / "run")


def test_missing_netlist_tool_or_garbled_netlist_fail(tmp_path):
    with pytest.raises(proof.ProofError, match="no such file"):
        proof.prove(RTL, tmp_path / "absent.v", MODELS, tmp_path / "run")
    netlist = tmp_path / "netlist.v"
    netlist.write_text(block.netlist())
    with pytest.raises(proof.ProofError, match="not found on PATH"):
        proof.prove(RTL, netlist, MODELS, tmp_path / "run", yosys="nokit-yosys")
    with pytest.raises(proof.ProofError, match="no cell models"):
        proof.prove(RTL, netlist, [], tmp_path / "run")
    netlist.write_text(block.netlist().replace("endmodule", ""))
    with pytest.raises(proof.ProofError, match="is not proved equal"):
        proof.prove(RTL, netlist, MODELS, tmp_path / "run")


def test_proof_needs_the_kit_liberty(tmp_path, monkeypatch):
    netlist = tmp_path / "netlist.v"
    netlist.write_text(block.netlist())
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(proof.ProofError, match="PDK_ROOT is not set"):
        proof.prove(RTL, netlist, MODELS, tmp_path / "run")
    with pytest.raises(proof.ProofError, match="no such file"):
        proof.prove(RTL, netlist, MODELS, tmp_path / "run", liberty=tmp_path / "nokit.lib")


def test_proof_reads_the_repository_rtl_and_models_from_any_folder(monkeypatch, tmp_path):
    given = []
    monkeypatch.setattr(proof, "prove", lambda *arguments: given.append(arguments) or "proven")
    monkeypatch.chdir(tmp_path)
    assert proof.main(["netlist.v"]) == 0
    rtl, netlist, models, _ = given[0]
    assert (rtl, netlist, models) == (RTL, Path("netlist.v"), MODELS)


# floorplan from the flow's config
CONFIG = ROOT / "flow" / "dp8" / "config.mk"


def config_with(tmp_path, old, new):
    text = CONFIG.read_text()
    assert text.count(old) == 1, old
    path = tmp_path / "config.mk"
    path.write_text(text.replace(old, new))
    return path


def test_floorplan_comes_from_the_flow_config():
    assert slices.floorplan() == ((0, 0, 74520, 76160), (4600, 5440, 69920, 70720))
    assert slices.floorplan(CONFIG) == slices.floorplan()


@pytest.mark.parametrize("old, new, fault", [
    ("export CORE_AREA = 4.6 5.44 69.92 70.72\n", "", r"config.mk: no CORE_AREA$"),
    ("export DIE_AREA = 0 0 74.52 76.16\n", "", r"config.mk: no DIE_AREA$"),
    ("CORE_AREA = 4.6 5.44 69.92 70.72", "CORE_AREA = 4.6 5.44 69.92", r"config.mk:\d+: cannot read CORE_AREA"),
    ("CORE_AREA = 4.6 5.44 69.92 70.72", "CORE_AREA = 4.6 5.44 69,92 70.72", r"config.mk:\d+: cannot read CORE_AREA"),
    ("CORE_AREA = 4.6 5.44 69.92 70.72", "CORE_AREA 4.6 5.44 69.92 70.72", r"config.mk:\d+: cannot read CORE_AREA"),
    ("CORE_AREA = 4.6 5.44 69.92 70.72", "CORE_AREA = 4.6 5.44 69.9205 70.72", r"CORE_AREA is not in whole nm"),
    ("CORE_AREA = 4.6 5.44 69.92 70.72", "CORE_AREA = 4.6 5.44 74.53 70.72", r"does not lie inside DIE_AREA"),
    ("CORE_AREA = 4.6 5.44 69.92 70.72", "CORE_AREA = 4.6 5.44 4.6 70.72", r"does not lie inside DIE_AREA"),
    ("export PLACE_SITE", "DIE_AREA = 0 0 80 80\nexport PLACE_SITE", r"config.mk:\d+: a second DIE_AREA$")])
def test_a_missing_or_garbled_floorplan_fails(tmp_path, old, new, fault):
    with pytest.raises(slices.SliceError, match=fault):
        slices.floorplan(config_with(tmp_path, old, new))


def test_a_missing_flow_config_fails(tmp_path):
    with pytest.raises(slices.SliceError, match=r"absent.mk: cannot be read"):
        slices.floorplan(tmp_path / "absent.mk")


def test_the_slice_block_leaves_one_tap_width_to_the_core_edge():
    (left, bottom), (right, top) = slices.block_corners(SIZED)
    _, core = slices.floorplan()
    assert left - core[0] >= slices.SITE_NM and core[2] - right >= slices.SITE_NM
