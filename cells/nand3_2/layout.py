"""efslice__nand3_2 layout."""
import sys

from efslice.layout.cell import BOTTOM, MIDDLE, TOP, DoubleRowCell, LayoutError, finger_plan
from efslice.layout.tech import RULES

NAME = "efslice__nand3_2"
ORDER = ["C", "B", "A"]   # one NMOS leg from VGND to Y, mirrored about Y in each row

# li1 track rows
NMOS_ROW = 1
JUMPER_ROW = 2
B_ROW = 3
OUTPUT_ROW = 4
PMOS_ROW = 7
GATE_ROW = 12
TOP_NMOS_ROW = 14
C_MET1_ROW = 10


def build(sized):
    legs = sized.legs
    if legs["n"] != 4:
        raise LayoutError(f"{NAME}: the layout draws four NMOS legs, two in each row; the spec gives {legs['n']}")
    n_width = {port: finger_plan(sized, "n", port, most=1)[1] for port in ORDER}
    p_width = {port: finger_plan(sized, "p", port, most=1)[1] for port in ORDER}
    order = ORDER + ORDER[::-1]
    if legs["p"] * len(ORDER) != len(order):
        raise LayoutError(f"{NAME}: the {len(order)} poly columns gate {len(order)} PMOS legs of one finger; "
                          f"the spec gives {legs['p']} legs per input")
    columns = len(order)
    middle = columns // 2 + 1
    cell = DoubleRowCell(NAME, columns)

    # rails, wells and implants
    cell.rails()
    cell.wells()

    # NMOS legs in both rows
    for row in (BOTTOM, TOP):
        for column, port in enumerate(order, start=1):
            cell.finger(column, row, n_width[port])
        cell.contact(1, row, n_width[order[0]], tie=True)
        cell.contact(columns + 1, row, n_width[order[-1]], tie=True)
        cell.contact(middle, row, n_width[order[middle - 1]])

    # PMOS legs across the middle rail. The drains take the odd edges, the outer ones too, so
    # that the upper NMOS drain can come down on the edge next to its own.
    for column, port in enumerate(order, start=1):
        cell.finger(column, MIDDLE, p_width[port])
    for edge in range(1, columns + 2):
        cell.contact(edge, MIDDLE, min(p_width[port] for port in ORDER), tie=edge % 2 == 0)

    # output straps
    drains = range(1, columns + 2, 2)
    for edge in drains:
        cell.route(cell.li1_edge, [[edge, OUTPUT_ROW], [edge, PMOS_ROW]])
    cell.route(cell.li1_edge, [[1, OUTPUT_ROW], [columns + 1, OUTPUT_ROW]])

    # The lower NMOS drain crosses B in met1. Its mcon sits one row up, because on the NMOS
    # row the met1 would come within 0.14 um of the VGND rail.
    cell.route(cell.li1_edge, [[middle, NMOS_ROW], [middle, JUMPER_ROW]])
    cell.route(cell.met1_edge, [[middle, JUMPER_ROW], [middle, OUTPUT_ROW]], vias=True)

    # The upper NMOS drain moves one edge over to pass between the A and C contacts.
    riser = middle + 1
    cell.route(cell.li1_edge, [[middle, TOP_NMOS_ROW], [riser, TOP_NMOS_ROW]])
    cell.route(cell.li1_edge, [[riser, TOP_NMOS_ROW], [riser, PMOS_ROW]])

    # poly columns
    endcap = RULES["poly_endcap"]
    for column in range(1, columns + 1):
        cell.poly(column, cell.row_y(BOTTOM) - endcap, cell.row_y(TOP) + endcap)

    # B contacts
    b_columns = [column for column, port in enumerate(order, start=1) if port == "B"]
    for column in b_columns:
        cell.gate(column, B_ROW, "B")
    cell.route(cell.li1, [[b_columns[0], B_ROW], [b_columns[-1], B_ROW]])

    # A contact
    a_columns = [column for column, port in enumerate(order, start=1) if port == "A"]
    cell.poly_strap(a_columns[0], a_columns[-1], GATE_ROW)
    cell.gate(a_columns[0], GATE_ROW, "A")

    # C contacts, joined in met1 over the PMOS. A met1 strap along the gate row would cover
    # A's li1, where the router has to land.
    c_columns = [column for column, port in enumerate(order, start=1) if port == "C"]
    for column in c_columns:
        cell.gate(column, GATE_ROW, "C")
    cell.route(cell.met1, [[c_columns[0], GATE_ROW], [c_columns[0], C_MET1_ROW],
                           [c_columns[-1], C_MET1_ROW], [c_columns[-1], GATE_ROW]], vias=True)

    # pins
    cell.pin("A", a_columns[0], GATE_ROW)
    cell.pin("B", b_columns[0], B_ROW)
    cell.pin("C", c_columns[0], GATE_ROW)
    cell.pin("Y", 2, OUTPUT_ROW)
    return cell


if __name__ == "__main__":
    from efslice.sizing import sized_cell
    build(sized_cell("nand3_2")).write_gds(sys.argv[1] if len(sys.argv) > 1 else f"build/gds/{NAME}.gds")
