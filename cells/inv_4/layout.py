"""efslice__inv_4 layout."""
import sys

from efslice.layout import templates
from efslice.layout.cell import DoubleRowCell, um
from efslice.layout.tech import RULES

NAME = "efslice__inv_4"
SITES = 5
COLUMNS = 3          # A on every column
NMOS_Y = 235         # bottom of the lower NMOS diffusion
GATE_ROW = 12        # li1 track row of the gate contact (y = 4.25 um)
OUTPUT_ROW = 3       # li1 track row of the output strap (y = 1.19 um)


def build(sized):
    n_count, n_width = sized.fingers("n", "A")
    p_count, p_width = sized.fingers("p", "A")
    assert n_count == COLUMNS and p_count == COLUMNS, "inv_4 is drawn with three columns"
    n_width, p_width = um(n_width), um(p_width)
    cell = DoubleRowCell(NAME, SITES)

    # rails, wells and implants
    cell.rails()
    cell.wells()

    # lower NMOS, one finger per column
    for k in range(COLUMNS):
        cell.place(templates.finger, cell.column(k), NMOS_Y, {"width": n_width, "pitch": cell.pitch})
    for i in range(COLUMNS + 1):
        cell.place(templates.sd_contact, cell.between(i), NMOS_Y, {"width": n_width})

    # PMOS fingers shared by both rows, centred on the VPWR rail
    p_bottom = cell.row_height - p_width // 2
    for k in range(COLUMNS):
        cell.place(templates.finger, cell.column(k), p_bottom, {"width": p_width, "pitch": cell.pitch})
    for i in range(COLUMNS + 1):
        cell.place(templates.sd_contact, cell.between(i), p_bottom, {"width": p_width})

    # sources: VGND down to the rail, VPWR through mcon on the middle rail
    half = RULES["li_width"] // 2
    n_middle = NMOS_Y + n_width // 2
    for i in (0, 2):
        x = cell.between(i)
        cell.li(x - half, 0, x + half, n_middle, net="VGND")
        cell.mcon(x, cell.row_height)

    # drains: Y straps from NMOS to PMOS, joined on the output row
    _, y_output = cell.track(0, OUTPUT_ROW)
    for i in (1, 3):
        x = cell.between(i)
        cell.li(x - half, n_middle, x + half, p_bottom + p_width // 2, net="Y")
    cell.li_wire(cell.between(1), y_output, cell.between(3), y_output, net="Y")

    # gate: poly columns joined by a strap above the upper PMOS, one contact
    x_gate, y_gate = cell.track(2, GATE_ROW)
    pad_half = RULES["contact"] // 2 + RULES["poly_licon_enclosure"]
    poly_half = RULES["poly_width"] // 2
    for k in range(COLUMNS):
        x = cell.column(k)
        cell.rect("poly", x - poly_half, NMOS_Y - RULES["poly_endcap"], x + poly_half, y_gate + pad_half)
    cell.rect("poly", cell.column(0) - poly_half, y_gate - pad_half,
              cell.column(COLUMNS - 1) + poly_half, y_gate + pad_half)
    cell.place(templates.gate_contact, x_gate, y_gate, {"net": "A"})

    # pins
    cell.pin("A", x_gate, y_gate)
    cell.pin("Y", *cell.track(2, OUTPUT_ROW))
    return cell


if __name__ == "__main__":
    from efslice.sizing import sized_cell
    build(sized_cell("inv_4")).write_gds(sys.argv[1] if len(sys.argv) > 1 else f"build/gds/{NAME}.gds")
