import gdstk
import pytest

from efslice.layout.tech import LAYERS
from efslice.poly7 import Poly7Error, check_gds, main

GATE_UM = 0.15
ENDCAP_UM = 0.13


def write(path, shapes, cells=("efslice__probe",), precision=1e-9):
    library = gdstk.Library(unit=1e-6, precision=precision)
    for name in cells:
        cell = library.new_cell(name)
        for layer, (x1, y1, x2, y2) in shapes:
            number, datatype = LAYERS[(layer, "drawing")]
            cell.add(gdstk.rectangle((x1, y1), (x2, y2), layer=number, datatype=datatype))
    library.write_gds(path)
    return path


def wells(box, implant="psdm", hvtp=True):
    x1, y1, x2, y2 = box
    around = (x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)
    shapes = [(implant, around)]
    if implant == "psdm":
        shapes.append(("nwell", (x1 - 0.3, y1 - 0.3, x2 + 0.3, y2 + 0.3)))
        if hvtp:
            shapes.append(("hvtp", around))
    return shapes


def transistor(before, after, vertical=True, implant="psdm", x=0.0):
    """One gate 1 um wide with `before` um of diffusion left of (or below) it and `after` right of (or above)."""
    length = before + GATE_UM + after
    if vertical:
        diff = (x, 0, x + length, 1.0)
        poly = (x + before, -ENDCAP_UM, x + before + GATE_UM, 1.0 + ENDCAP_UM)
    else:
        diff = (x, 0, x + 1.0, length)
        poly = (x - ENDCAP_UM, before, x + 1.0 + ENDCAP_UM, before + GATE_UM)
    return [("diff", diff), ("poly", poly)] + wells(diff, implant)


def width_step(wide_first, implant="psdm", hvtp=True, x=0.0):
    """A 1.89 um finger beside a 1.42 um one, gate edges 0.31 um apart, the diffusion stepping midway."""
    wide, narrow, space = 1.89, 1.42, 0.31
    inset = (wide - narrow) / 2
    middle = 0.25 + GATE_UM + space / 2
    total = 2 * (0.25 + GATE_UM) + space
    if wide_first:
        wide_diff, narrow_diff = (x, 0, x + middle, wide), (x + middle, inset, x + total, wide - inset)
        gates = [(0.25, 0, wide), (total - 0.25 - GATE_UM, inset, wide - inset)]
    else:
        narrow_diff, wide_diff = (x, inset, x + total - middle, wide - inset), (x + total - middle, 0, x + total, wide)
        gates = [(0.25, inset, wide - inset), (total - 0.25 - GATE_UM, 0, wide)]
    shapes = [("diff", wide_diff), ("diff", narrow_diff)]
    for left, bottom, top in gates:
        shapes.append(("poly", (x + left, bottom - ENDCAP_UM, x + left + GATE_UM, top + ENDCAP_UM)))
    return shapes + wells((x, 0, x + total, wide), implant, hvtp)


# Source/drain length at the limit

@pytest.mark.parametrize("vertical", [True, False])
def test_source_drain_of_the_limit_passes(tmp_path, vertical):
    result = check_gds(write(tmp_path / "cell.gds", transistor(0.25, 0.25, vertical)))
    assert result.cell == "efslice__probe"
    assert result.gates == 1
    assert result.violations == []


@pytest.mark.parametrize("vertical, before, after, side", [
    (True, 0.245, 0.25, "left"),
    (True, 0.25, 0.245, "right"),
    (False, 0.245, 0.25, "bottom"),
    (False, 0.25, 0.245, "top"),
])
def test_source_drain_just_short_fails(tmp_path, vertical, before, after, side):
    result = check_gds(write(tmp_path / "cell.gds", transistor(before, after, vertical)))
    assert [(violation.side, violation.length) for violation in result.violations] == [(side, 245)]


def test_poly_flush_with_the_diffusion_end_is_zero_length(tmp_path):
    shapes = transistor(0.25, 0.25)
    shapes[0] = ("diff", (0, 0, 0.40, 1.0))
    result = check_gds(write(tmp_path / "cell.gds", shapes))
    assert [(violation.side, violation.length) for violation in result.violations] == [("right", 0)]


@pytest.mark.parametrize("reaches", [(0.10, 0.20), (0.20, 0.10)])
def test_a_stepped_edge_reports_its_shortest_length(tmp_path, reaches):
    shapes = [("diff", (0.25, 0, 0.65, 1.2)), ("diff", (0, 0, 0.25, 0.4)),
              ("diff", (0.25 - reaches[0], 0.4, 0.25, 0.8)), ("diff", (0.25 - reaches[1], 0.8, 0.25, 1.2)),
              ("poly", (0.25, -ENDCAP_UM, 0.40, 1.2 + ENDCAP_UM))] + wells((0, 0, 0.65, 1.2))
    result = check_gds(write(tmp_path / "cell.gds", shapes))
    assert [(violation.side, violation.length) for violation in result.violations] == [("left", 100)]


# Width step on a shared edge

@pytest.mark.parametrize("hvtp", [True, False])
@pytest.mark.parametrize("wide_first", [True, False])
def test_width_step_on_a_shared_p_edge_fails_on_the_wider_gate(tmp_path, wide_first, hvtp):
    result = check_gds(write(tmp_path / "cell.gds", width_step(wide_first, hvtp=hvtp)))
    assert result.gates == 2
    assert len(result.violations) == 2
    wide_gate = {violation.gate for violation in result.violations}
    assert len(wide_gate) == 1 and wide_gate.pop().height() == 1890
    assert {violation.side for violation in result.violations} == {"right" if wide_first else "left"}
    assert {violation.length for violation in result.violations} == {155}


def test_width_step_on_n_diffusion_is_not_judged(tmp_path):
    shapes = width_step(True, implant="nsdm") + transistor(0.25, 0.25, x=5.0)
    result = check_gds(write(tmp_path / "cell.gds", shapes))
    assert result.gates == 1
    assert result.violations == []


# Inputs that cannot be judged

def test_missing_gds_fails(tmp_path):
    with pytest.raises(Poly7Error, match="none.gds: no such file"):
        check_gds(tmp_path / "none.gds")


def test_folder_in_place_of_a_gds_fails(tmp_path):
    with pytest.raises(Poly7Error, match="not a file"):
        check_gds(tmp_path)


@pytest.mark.parametrize("text", [b"HEADER not a stream\n", b""])
def test_garbled_gds_fails(tmp_path, text):
    path = tmp_path / "cell.gds"
    path.write_bytes(text)
    with pytest.raises(Poly7Error, match="cell.gds: not a GDS stream"):
        check_gds(path)


def test_truncated_gds_fails(tmp_path):
    path = write(tmp_path / "cell.gds", transistor(0.25, 0.25))
    path.write_bytes(path.read_bytes()[:100])
    with pytest.raises(Poly7Error, match="cell.gds: cannot read as GDS"):
        check_gds(path)


def test_other_database_unit_fails(tmp_path):
    path = write(tmp_path / "cell.gds", transistor(0.25, 0.25), precision=5e-9)
    with pytest.raises(Poly7Error, match=r"database unit is 0\.005 um, expected 0\.001 um"):
        check_gds(path)


@pytest.mark.parametrize("cells, expected", [
    ((), r"0 top cells \(none\)"),
    (("efslice__a", "efslice__b"), r"2 top cells \(efslice__a, efslice__b\)"),
])
def test_not_exactly_one_top_cell_fails(tmp_path, cells, expected):
    path = write(tmp_path / "cell.gds", transistor(0.25, 0.25), cells=cells)
    with pytest.raises(Poly7Error, match=expected):
        check_gds(path)


@pytest.mark.parametrize("shapes", [
    transistor(0.25, 0.25, implant="nsdm"),
    [("poly", (0, 0, 0.15, 1.0)), ("psdm", (-0.5, -0.5, 1.0, 1.5))],
])
def test_gds_without_a_p_gate_fails(tmp_path, shapes):
    with pytest.raises(Poly7Error, match="efslice__probe: no gate in P diffusion"):
        check_gds(write(tmp_path / "cell.gds", shapes))


def test_bent_gate_fails(tmp_path):
    shapes = transistor(0.25, 0.25) + [("poly", (0.25, 0.4, 0.55, 0.55))]
    with pytest.raises(Poly7Error, match=r"the gate at \(0\.250, 0\.000\)-\(0\.550, 1\.000\) is not a rectangle"):
        check_gds(write(tmp_path / "cell.gds", shapes))


@pytest.mark.parametrize("poly", [
    [("poly", (0.25, 0, 0.40, 1.0))],
    [("poly", (0.25, -ENDCAP_UM, 0.40, 1.0 + ENDCAP_UM)), ("poly", (-0.2, 0.4, 0.25, 0.55))],
])
def test_gate_without_one_channel_direction_fails(tmp_path, poly):
    shapes = [("diff", (0.25, 0, 0.65, 1.0))] + poly + wells((0, 0, 0.65, 1.0))
    with pytest.raises(Poly7Error, match=r"cannot tell the channel direction of the gate at \(0\.250, 0\.000\)"):
        check_gds(write(tmp_path / "cell.gds", shapes))


# Command line

def test_command_reports_every_file_and_fails_on_any(tmp_path, capsys):
    good = write(tmp_path / "good.gds", transistor(0.25, 0.25))
    short = write(tmp_path / "short.gds", transistor(0.245, 0.25))
    status = main([str(good), str(short), str(tmp_path / "none.gds")])
    lines = capsys.readouterr().out.splitlines()
    assert status == 1
    assert lines == [
        "efslice__probe: 1 P gates, 0 poly.7 violations",
        "efslice__probe: 1 P gates, 1 poly.7 violations",
        "  poly.7 efslice__probe: source/drain 0.245 um < 0.250 um left of the gate at (0.245, 0.000)-(0.395, 1.000), "
        "short over (-0.005, 0.000)-(0.000, 1.000)",
        f"error: {tmp_path / 'none.gds'}: no such file",
    ]


def test_command_passes_on_clean_cells(tmp_path, capsys):
    good = write(tmp_path / "good.gds", transistor(0.25, 0.25))
    assert main([str(good), str(good)]) == 0
