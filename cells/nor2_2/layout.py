"""efslice__nor2_2 layout."""
import sys

from efslice.layout import templates
from efslice.layout.cell import DoubleRowCell, um
from efslice.layout.tech import RULES

NAME = "efslice__nor2_2"
SITES = 8
ORDER = ["A", "B", "B", "A", "A", "B"]    # PMOS legs Y A B VPWR B A Y A B VPWR
NMOS_COLUMNS = 4                          # A B B A on the lower row
NMOS_Y = 235
INPUT_ROWS = {"B": 12, "A": 13}
OUTPUT_ROW = 3
Y_MARGIN = 100


def build(sized):
    n_count, n_width = sized.fingers("n", "A")
    p_count, p_width = sized.fingers("p", "A")
    assert n_count == 2 and sized.fingers("n", "B")[0] == 2, "nor2_2 draws two NMOS fingers per input"
    assert sized.legs["p"] == 3 and p_count == 1, "nor2_2 draws three single-finger PMOS legs"
    n_width, p_width = um(n_width), um(p_width)
    cell = DoubleRowCell(NAME, SITES)
    half = RULES["li_width"] // 2
    columns = len(ORDER)

    # rails, wells and implants
    cell.rails()
    cell.wells()

    # NMOS on the lower row: VGND A Y B VGND B Y A VGND
    for k in range(NMOS_COLUMNS):
        cell.place(templates.finger, cell.column(k), NMOS_Y, {"width": n_width, "pitch": cell.pitch})
    for i in (0, 2, 4):
        cell.place(templates.sd_contact, cell.between(i), NMOS_Y, {"width": n_width})
    for i in (1, 3):
        cell.place(templates.sd_contact, cell.between(i), NMOS_Y, {"width": n_width, "margin": Y_MARGIN})

    # PMOS legs shared by both rows
    p_bottom = cell.row_height - p_width // 2
    for k in range(columns):
        cell.place(templates.finger, cell.column(k), p_bottom, {"width": p_width, "pitch": cell.pitch})
    for i in (0, 2, 4, 6):
        cell.place(templates.sd_contact, cell.between(i), p_bottom, {"width": p_width})

    # VGND and VPWR
    n_middle = NMOS_Y + n_width // 2
    for i in (0, 2, 4):
        x = cell.between(i)
        cell.li(x - half, 0, x + half, n_middle, net="VGND")
    for i in (2, 6):
        cell.mcon(cell.between(i), cell.row_height)

    # Y: NMOS drains and PMOS drains on one strap below the lower PMOS
    _, y_output = cell.track(0, OUTPUT_ROW)
    for i in (1, 3):
        x = cell.between(i)
        cell.li(x - half, n_middle, x + half, y_output, net="Y")
    for i in (0, 4):
        x = cell.between(i)
        cell.li(x - half, y_output, x + half, cell.row_height, net="Y")
    cell.li_wire(cell.between(0), y_output, cell.between(4), y_output, net="Y")

    # poly columns: the NMOS ones start below the lower NMOS, the others below the PMOS
    poly_half = RULES["poly_width"] // 2
    pad_half = RULES["contact"] // 2 + RULES["poly_licon_enclosure"]
    tops = {name: cell.track(0, row)[1] + pad_half for name, row in INPUT_ROWS.items()}
    for k, name in enumerate(ORDER):
        x = cell.column(k)
        bottom = NMOS_Y if k < NMOS_COLUMNS else p_bottom
        cell.rect("poly", x - poly_half, bottom - RULES["poly_endcap"], x + poly_half, tops[name])

    # gates above the upper PMOS: B on row 12, A on row 13, adjacent columns joined in poly
    _, y_b = cell.track(0, INPUT_ROWS["B"])
    _, y_a = cell.track(0, INPUT_ROWS["A"])
    cell.npc_strip(y_b - 185, y_a + 185)
    cell.rect("poly", cell.column(1) - poly_half, y_b - pad_half, cell.column(2) + poly_half, y_b + pad_half)
    cell.rect("poly", cell.column(3) - poly_half, y_a - pad_half, cell.column(4) + poly_half, y_a + pad_half)
    # the outer contacts lean outwards to keep 0.21 um of poly from the other input's pad
    lean = 80
    b_contacts = [cell.column(2), cell.column(5) + lean]
    a_contacts = [cell.column(0) - lean, cell.column(4)]
    for x in b_contacts:
        cell.place(templates.gate_contact, x, y_b, {"net": "B"})
    for x in a_contacts:
        cell.place(templates.gate_contact, x, y_a, {"net": "A"})
    cell.li_wire(b_contacts[0], y_b, b_contacts[1], y_b, net="B")
    cell.li_wire(a_contacts[0], y_a, a_contacts[1], y_a, net="A")

    # pins
    cell.pin("A", cell.column(0), y_a)
    cell.pin("B", cell.column(5), y_b)
    cell.pin("Y", *cell.track(2, OUTPUT_ROW))
    return cell


if __name__ == "__main__":
    from efslice.sizing import sized_cell
    build(sized_cell("nor2_2")).write_gds(sys.argv[1] if len(sys.argv) > 1 else f"build/gds/{NAME}.gds")
