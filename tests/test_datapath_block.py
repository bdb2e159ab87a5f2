import re
from pathlib import Path

import pytest

from efslice.datapath import block, proof, slices
from efslice.datapath.slices import COLUMNS, Column

ROOT = Path(__file__).resolve().parents[1]
MODELS = sorted((ROOT / "cells").glob("*/efslice__*.v"))
RTL = ROOT / "rtl" / "dp8.v"
INSTANCE = re.compile(r"^\s*(\S+)\s+(\S+)\s+\((.*)\);$")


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
    first = {placement.name.split("_", 1)[1]: placement for placement in slices.placements(0)}
    assert (first["select"].x - slices.CORE[0]) % slices.SITE_NM == 0
    assert (first["select"].y - slices.CORE[1]) % slices.DOUBLE_ROW_NM == 0
    for bit in range(1, slices.BITS):
        for placement in slices.placements(bit):
            column = first[placement.name.split("_", 1)[1]]
            assert (placement.x, placement.y - column.y) == (column.x, bit * slices.DOUBLE_ROW_NM)
    taps = [p for p in slices.placements(3) if p.master == slices.TAP]
    assert [(p.orientation, p.y - taps[0].y) for p in taps] == [("R0", 0), ("MX", slices.KIT_ROW_NM)]


def test_tap_reach_of_the_slice():
    assert slices.tap_reach() == 24 * slices.SITE_NM


def test_tap_reach_at_14_um_passes_and_one_site_past_fails_on_either_side():
    tap = Column("tap", slices.TAP, 1)
    reach = slices.TAP_REACH_NM // slices.SITE_NM
    wide = Column("wide", "efslice__a22oi_2", reach)
    one = Column("one", "efslice__inv_4", 1)
    assert slices.tap_reach((wide, tap)) == reach * slices.SITE_NM
    assert slices.tap_reach((tap, wide)) == reach * slices.SITE_NM
    for columns in ((wide, one, tap), (tap, one, wide)):
        with pytest.raises(slices.SliceError, match="14.26 um from the tap column"):
            slices.tap_reach(columns)


def test_a_slice_without_one_tap_column_fails():
    with pytest.raises(slices.SliceError, match="exactly one tap column, not 0"):
        slices.tap_reach(tuple(column for column in COLUMNS if not column.physical))
    with pytest.raises(slices.SliceError, match="not 2"):
        slices.tap_reach(COLUMNS + (Column("tap_2", slices.TAP, 1),))


def test_place_script_places_every_slice_instance_by_lower_left_corner():
    text = block.place_script()
    placed = re.findall(r"place_inst -name (\S+) -location \{(\S+) (\S+)\} -orientation (\S+) -status FIRM", text)
    expected = [p for bit in range(slices.BITS) for p in slices.placements(bit)]
    assert [(name, float(x), float(y), orientation) for name, x, y, orientation in placed] == \
        [(p.name, p.x / 1000, p.y / 1000, p.orientation) for p in expected]
    assert "-origin" not in text.split("# bit slices")[1]
    assert text.count("odb::dbInst_create") == 2 * slices.BITS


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
