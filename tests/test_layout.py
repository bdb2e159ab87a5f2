import gdstk
import pytest

from efslice.cli import load_layout
from efslice.layout.tech import LAYERS
from efslice.layout.templates import contact_stack
from efslice.sizing import sized_cell

SITES = {"inv_4": 5, "nand3_2": 8, "nor2_2": 8}


def test_contact_stack_counts():
    assert contact_stack(420) == [210]
    assert len(contact_stack(629)) == 1
    assert len(contact_stack(630)) == 2
    assert contact_stack(650) == [155, 495]


def test_contact_stack_margin_keeps_clear():
    centres = contact_stack(630, margin=100)
    assert len(centres) == 1
    assert centres[0] - 85 >= 100 and 630 - (centres[0] + 85) >= 100


@pytest.mark.parametrize("short", sorted(SITES))
def test_cell_outline_and_pins(short, tmp_path):
    sized = sized_cell(short, beta=3.4)
    path = tmp_path / f"{short}.gds"
    load_layout(short).build(sized).write_gds(path)
    cell = gdstk.read_gds(str(path)).top_level()[0]
    boundary = [p for p in cell.polygons if (p.layer, p.datatype) == LAYERS[("prBoundary", "boundary")]]
    (x0, y0), (x1, y1) = boundary[0].bounding_box()
    assert (round(x1 - x0, 3), round(y1 - y0, 3)) == (round(SITES[short] * 0.46, 3), 5.44)
    layer, texttype = LAYERS[("li1", "label")]
    labels = {label.text for label in cell.labels if (label.layer, label.texttype) == (layer, texttype)}
    assert labels == set(sized.spec.inputs) | {sized.spec.output}


def test_layout_refuses_other_finger_counts():
    sized = sized_cell("nand3_2", beta=6.0)
    with pytest.raises(AssertionError, match="two shared PMOS fingers"):
        load_layout("nand3_2").build(sized)
