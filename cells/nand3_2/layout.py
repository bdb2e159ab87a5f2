"""efslice__nand3_2 layout."""
import sys

from efslice.layout import templates
from efslice.layout.cell import DoubleRowCell, um
from efslice.layout.tech import RULES

NAME = "efslice__nand3_2"
SITES = 8
ORDER = ["C", "B", "A", "A", "B", "C"]    # poly columns; NMOS legs mirror about the Y contact
NMOS_Y = 235
INPUT_ROWS = {"B": 3, "A": 12, "C": 11}   # li1 track rows of the gate contacts
OUTPUT_ROW = 4
Y_MARGIN = 100       # keeps the drain's li1 0.17 um off the rail li1


def build(sized):
    n_count, n_width = sized.fingers("n", "A")
    p_count, p_width = sized.fingers("p", "A")
    assert sized.legs["n"] == 4 and n_count == 1, "nand3_2 draws four single-finger NMOS legs"
    assert p_count == 2, "nand3_2 draws two shared PMOS fingers per input"
    n_width, p_width = um(n_width), um(p_width)
    cell = DoubleRowCell(NAME, SITES)
    half = RULES["li_width"] // 2
    columns = len(ORDER)

    # rails, wells and implants
    cell.rails()
    cell.wells()

    # NMOS legs in both rows: VGND C B A | Y | A B C VGND
    for row in ("bottom", "top"):
        y0, _ = cell.span(row, NMOS_Y, NMOS_Y + n_width)
        for k in range(columns):
            cell.place(templates.finger, cell.column(k), y0, {"width": n_width, "pitch": cell.pitch})
        for i in (0, 6):
            cell.place(templates.sd_contact, cell.between(i), y0, {"width": n_width})
        cell.place(templates.sd_contact, cell.between(3), y0, {"width": n_width, "margin": Y_MARGIN})

    # PMOS fingers shared by both rows: VPWR and Y alternate
    p_bottom = cell.row_height - p_width // 2
    p_top = p_bottom + p_width
    for k in range(columns):
        cell.place(templates.finger, cell.column(k), p_bottom, {"width": p_width, "pitch": cell.pitch})
    for i in range(columns + 1):
        cell.place(templates.sd_contact, cell.between(i), p_bottom, {"width": p_width})

    # VGND and VPWR
    n_middle = NMOS_Y + n_width // 2
    for row in ("bottom", "top"):
        for i in (0, 6):
            x = cell.between(i)
            y0, y1 = cell.span(row, 0, n_middle)
            cell.li(x - half, y0, x + half, y1, net="VGND")
    for i in (0, 2, 4, 6):
        cell.mcon(cell.between(i), cell.row_height)

    # PMOS drains joined under the lower PMOS
    _, y_output = cell.track(0, OUTPUT_ROW)
    for i in (1, 3, 5):
        x = cell.between(i)
        cell.li(x - half, y_output - half, x + half, p_bottom + p_width // 2, net="Y")
    cell.li_wire(cell.between(1), y_output, cell.between(5), y_output, net="Y")

    # lower NMOS drain to the output strap: met1 jumper over the B gate strap
    x = cell.between(3)
    y_low = n_middle
    cell.mcon(x, y_low)
    cell.mcon(x, y_output)
    cell.met1_jumper(x, y_low, y_output)

    # upper NMOS drain: li1 over the NMOS to column 5, then a met1 jumper onto the PMOS drain
    y_high = cell.flip(n_middle)
    cell.li_wire(cell.between(3), y_high, cell.between(5), y_high, net="Y")
    # the landing mcon's met1 keeps 0.14 um from the VPWR rail
    rail_top = cell.row_height + um(cell.template["rails"]["width_um"]) // 2
    y_landing = rail_top + 140 + RULES["contact"] // 2 + RULES["mcon_met1_enclosure_end"]
    assert y_landing + RULES["contact"] // 2 <= p_top, "PMOS too short for the upper jumper"
    cell.mcon(cell.between(5), y_high)
    cell.mcon(cell.between(5), y_landing)
    cell.met1_jumper(cell.between(5), y_landing, y_high)

    # poly columns, ending above their gate contacts
    poly_half = RULES["poly_width"] // 2
    pad_half = RULES["contact"] // 2 + RULES["poly_licon_enclosure"]
    for k, name in enumerate(ORDER):
        x = cell.column(k)
        cell.rect("poly", x - poly_half, NMOS_Y - RULES["poly_endcap"],
                  x + poly_half, cell.flip(NMOS_Y - RULES["poly_endcap"]))

    # A: adjacent columns joined in poly above the upper PMOS
    _, y_a = cell.track(0, INPUT_ROWS["A"])
    cell.rect("poly", cell.column(2) - poly_half, y_a - pad_half, cell.column(3) + poly_half, y_a + pad_half)
    cell.place(templates.gate_contact, cell.column(2), y_a, {"net": "A"})

    # B: contacts on both columns, joined in li1 below the lower PMOS
    _, y_b = cell.track(0, INPUT_ROWS["B"])
    for k in (1, 4):
        cell.place(templates.gate_contact, cell.column(k), y_b, {"net": "B"})
    cell.li_wire(cell.column(1), y_b, cell.column(4), y_b, net="B")

    # C: contacts on the outer columns, joined in li1 above the upper PMOS
    _, y_c = cell.track(0, INPUT_ROWS["C"])
    for k in (0, 5):
        cell.place(templates.gate_contact, cell.column(k), y_c, {"net": "C"})
    cell.li_wire(cell.column(0), y_c, cell.column(5), y_c, net="C")

    # pins
    cell.pin("A", cell.column(2), y_a)
    cell.pin("B", cell.column(1), y_b)
    cell.pin("C", cell.column(0), y_c)
    cell.pin("Y", *cell.track(5, OUTPUT_ROW))
    return cell


if __name__ == "__main__":
    from efslice.sizing import sized_cell
    build(sized_cell("nand3_2")).write_gds(sys.argv[1] if len(sys.argv) > 1 else f"build/gds/{NAME}.gds")
