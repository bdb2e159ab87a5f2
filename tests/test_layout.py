import gdstk
import pytest

from efslice.cli import load_layout
from efslice.layout import templates
from efslice.layout.cell import MIDDLE, DoubleRowCell, LayoutError
from efslice.layout.tech import LAYERS
from efslice.layout.templates import contact_stack
from efslice.lef import write_lef
from efslice.pin_access import check_lef as check_access
from efslice.pin_grid import check_lef
from efslice.poly7 import check_gds
from efslice.sizing import sized_cell

CELLS = ["inv_4", "nand3_2", "nor2_2", "a22oi_2", "o21ai_2", "a21oai_2"]
BETAS = [2.5, 3.38, 4.5]


def test_contact_stack_counts():
    assert contact_stack(420) == [210]
    assert len(contact_stack(629)) == 1
    assert len(contact_stack(630)) == 2
    assert contact_stack(650) == [155, 495]


def test_contact_stack_margin_keeps_clear():
    centres = contact_stack(630, margin=100)
    assert len(centres) == 1
    assert centres[0] - 85 >= 100 and 630 - (centres[0] + 85) >= 100


# Columns from the sizer, across the beta band

def sized_columns(short, sized):
    """Poly columns that each cell's plan needs, worked out from the sizer's legs and fingers."""
    def count(kind, port):
        return sized.legs[kind] * sized.fingers(kind, port)[0]

    if short == "inv_4":
        return max(sized.fingers("n", "A")[0], sized.fingers("p", "A")[0])
    if short == "nand3_2":
        return sized.legs["p"] * sized.fingers("p", "A")[0] * 3
    if short == "nor2_2":
        return 2 * sized.legs["p"] * sized.fingers("p", "A")[0]
    if short == "o21ai_2":
        # B1 part beside the A1/A2 part, each as wide as its wider line
        return max(count("n", "B1"), count("p", "B1")) + 2 * max(count("n", "A1"), count("p", "A1"))
    if short == "a22oi_2":
        return 2 * max(count("n", "A1"), count("p", "A1")) + 2 * max(count("n", "B1"), count("p", "B1"))
    # a21oai_2: the PMOS-only columns of the plan for the sizer's counts, then the NMOS line
    script = load_layout("a21oai_2")
    prefix, _ = script.PLANS[(count("p", "A1"), count("p", "C1"))]
    return len(prefix) + len(script.NMOS_GATES)


@pytest.mark.parametrize("beta", BETAS)
@pytest.mark.parametrize("short", CELLS)
def test_cell_builds_across_the_beta_band(short, beta, tmp_path):
    sized = sized_cell(short, beta=beta)
    try:
        cell = load_layout(short).build(sized)
    except LayoutError as error:
        assert False, f"no layout at beta {beta}: {error}"
    assert cell.columns == sized_columns(short, sized)
    gds = tmp_path / f"{short}.gds"
    cell.write_gds(gds)
    lef = tmp_path / f"{short}.lef"
    lef.write_text(write_lef(gds, sized.spec.ports, sized.spec.inputs, [sized.spec.output]))
    check_lef(lef, sized.template)
    check_access(lef, sized.template)
    assert not check_gds(gds).violations, f"poly.7 on P diffusion at beta {beta}"


@pytest.mark.parametrize("short, beta, columns", [
    ("inv_4", 2.5, 3), ("inv_4", 4.5, 4), ("nor2_2", 3.38, 6), ("nor2_2", 4.5, 12),
    ("o21ai_2", 2.5, 9), ("o21ai_2", 3.38, 9), ("o21ai_2", 4.5, 11),
    ("a22oi_2", 2.5, 12), ("a22oi_2", 3.38, 12), ("a22oi_2", 4.5, 16), ("a21oai_2", 3.38, 16),
    ("a21oai_2", 4.5, 16)])
def test_columns_follow_beta(short, beta, columns):
    assert load_layout(short).build(sized_cell(short, beta=beta)).columns == columns


# Widths that cannot be drawn

def with_fingers(short, kind, port, count, width):
    sized = sized_cell(short, beta=3.38)
    sized.finger_split[(kind, port)] = (count, width)
    return sized


@pytest.mark.parametrize("width", [0.41, 0.36])
def test_finger_under_the_floor_is_named(width):
    sized = with_fingers("inv_4", "n", "A", 3, width)
    with pytest.raises(LayoutError, match=rf"efslice__inv_4: nfet A fingers are {width:.2f} um, under the 0.42 um floor"):
        load_layout("inv_4").build(sized)


def test_finger_at_the_floor_is_drawn():
    load_layout("inv_4").build(with_fingers("inv_4", "n", "A", 3, 0.42))


def test_finger_over_the_ceiling_is_named():
    sized = with_fingers("nor2_2", "p", "B", 1, 2.48)
    with pytest.raises(LayoutError, match=r"efslice__nor2_2: pfet B fingers are 2.48 um, over the 2.47 um ceiling"):
        load_layout("nor2_2").build(sized)


def test_nand3_2_more_fingers_than_its_columns_are_named():
    with pytest.raises(LayoutError, match=r"efslice__nand3_2: pfet C needs 2 fingers per leg, the layout draws at most 1"):
        load_layout("nand3_2").build(sized_cell("nand3_2", beta=6.0))


def test_nor2_2_more_fingers_than_its_legs_are_named():
    with pytest.raises(LayoutError, match=r"efslice__nor2_2: pfet A needs 3 fingers per leg, the layout draws at most 2"):
        load_layout("nor2_2").build(sized_cell("nor2_2", beta=9.0))


def test_layout_refuses_other_legs():
    sized = sized_cell("nand3_2", beta=3.38)
    sized.legs["n"] = 2
    with pytest.raises(LayoutError, match=r"efslice__nand3_2: the layout draws four NMOS legs"):
        load_layout("nand3_2").build(sized)


# GDS export of every orientation

def diffusion_boxes(cell, tmp_path):
    path = tmp_path / "cell.gds"
    cell.write_gds(path)
    top = gdstk.read_gds(str(path)).top_level()[0]
    return sorted(tuple(round(v * 1000) for corner in p.bounding_box() for v in corner)
                  for p in top.polygons if (p.layer, p.datatype) == LAYERS[("diff", "drawing")])


@pytest.mark.parametrize("transform, box", [
    ("R0", (920, 2720, 1380, 3220)),
    ("MX", (920, 2220, 1380, 2720)),
    ("MY", (460, 2720, 920, 3220)),
    ("R180", (460, 2220, 920, 2720)),
])
def test_export_draws_every_orientation(transform, box, tmp_path):
    cell = DoubleRowCell("efslice__test", 3)
    params = {"width": 500, "pitch": cell.pitch, "centred": False}
    cell.place(templates.finger, cell.placement, [2, MIDDLE], params, transform)
    assert diffusion_boxes(cell, tmp_path) == [box]


@pytest.mark.parametrize("transform", ["R90", "R270", "MXY"])
def test_export_rejects_other_orientations_by_name(transform, tmp_path):
    cell = DoubleRowCell("efslice__test", 3)
    params = {"width": 500, "pitch": cell.pitch, "centred": False}
    cell.place(templates.finger, cell.placement, [2, MIDDLE], params, transform)
    with pytest.raises(LayoutError, match=rf"efslice__test: instance .* has transform {transform}"):
        cell.write_gds(tmp_path / "cell.gds")
