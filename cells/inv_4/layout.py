"""efslice__inv_4 layout."""
import sys

from efslice.layout.cell import BOTTOM, MIDDLE, DoubleRowCell, finger_plan
from efslice.layout.tech import RULES

NAME = "efslice__inv_4"
# li1 track rows
NMOS_ROW = 1
PMOS_ROW = 7
OUTPUT_ROW = 3
GATE_ROW = 12


def build(sized):
    n_count, n_width = finger_plan(sized, "n", "A")
    p_count, p_width = finger_plan(sized, "p", "A")
    columns = max(n_count, p_count)
    cell = DoubleRowCell(NAME, columns)

    # rails, wells and implants
    cell.rails()
    cell.wells()

    # fingers
    for column in range(1, n_count + 1):
        cell.finger(column, BOTTOM, n_width)
    for column in range(1, p_count + 1):
        cell.finger(column, MIDDLE, p_width)

    # diffusion contacts, sources tied to the rails
    for edge in range(1, n_count + 2):
        cell.contact(edge, BOTTOM, n_width, tie=edge % 2 == 1)
    for edge in range(1, p_count + 2):
        cell.contact(edge, MIDDLE, p_width, tie=edge % 2 == 1)

    # output straps
    drains = list(range(2, columns + 2, 2))
    for edge in drains:
        low = NMOS_ROW if edge <= n_count + 1 else OUTPUT_ROW
        high = PMOS_ROW if edge <= p_count + 1 else OUTPUT_ROW
        cell.route(cell.li1_edge, [[edge, low], [edge, high]])
    cell.route(cell.li1_edge, [[drains[0], OUTPUT_ROW], [drains[-1], OUTPUT_ROW]])

    # poly columns and gate strap
    n_top = cell.row_y(BOTTOM) + n_width
    p_bottom = cell.row_y(MIDDLE) - p_width // 2
    endcap = RULES["poly_endcap"]
    low_strap = n_top + RULES["poly_diff_space"]
    for column in range(1, columns + 1):
        low = cell.row_y(BOTTOM) - endcap if column <= n_count else p_bottom - endcap
        high = cell.pad_top(GATE_ROW) if column <= p_count else low_strap + RULES["poly_width"]
        cell.poly(column, low, high)
    cell.poly_strap(1, p_count, GATE_ROW)

    # A column with no PMOS finger would pass too close to the last PMOS contact, so it stops
    # short and joins its neighbours in poly below the lower PMOS.
    if n_count > p_count:
        half = RULES["poly_width"] // 2
        cell.rect("poly", cell.column_x(p_count) - half, low_strap,
                  cell.column_x(n_count) + half, low_strap + RULES["poly_width"])

    # gate contact and pins
    gate_column = (p_count + 1) // 2
    cell.gate(gate_column, GATE_ROW, "A")
    cell.pin("A", gate_column, GATE_ROW)
    cell.pin("Y", drains[0], OUTPUT_ROW)
    return cell


if __name__ == "__main__":
    from efslice.sizing import sized_cell
    build(sized_cell("inv_4")).write_gds(sys.argv[1] if len(sys.argv) > 1 else f"build/gds/{NAME}.gds")
