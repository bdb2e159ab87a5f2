"""efslice__nor2_2 layout."""
import sys

from efslice.layout.cell import BOTTOM, MIDDLE, DoubleRowCell, LayoutError, finger_plan
from efslice.layout.tech import RULES

NAME = "efslice__nor2_2"
# li1 track rows
NMOS_ROW = 1
OUTPUT_ROW = 3
NODE_ROW = 4
PMOS_ROW = 7
GATE_ROWS = {"B": 12, "A": 13}


def build(sized):
    if sized.legs["n"] != 1:
        raise LayoutError(f"{NAME}: the layout draws one NMOS leg; the spec gives {sized.legs['n']}")
    n_count, n_width = finger_plan(sized, "n", "A")
    if finger_plan(sized, "n", "B") != (n_count, n_width):
        raise LayoutError(f"{NAME}: the layout draws the same NMOS fingers for A and B")
    p_count, p_width = finger_plan(sized, "p", "A", most=2)
    if finger_plan(sized, "p", "B", most=2) != (p_count, p_width):
        raise LayoutError(f"{NAME}: the layout draws the same PMOS fingers for A and B")

    # PMOS chains of Y A n B VPWR, every other one reversed so that neighbours share an end
    chains = sized.legs["p"] * p_count
    p_order, p_nodes = [], ["Y"]
    for chain in range(chains):
        forward = chain % 2 == 0
        p_order += ["A", "B"] if forward else ["B", "A"]
        p_nodes += [f"n{chain // p_count}", "VPWR" if forward else "Y"]

    # NMOS order under the first PMOS columns
    n_order = (["A", "B", "B", "A"] * n_count)[:2 * n_count]
    if n_order != p_order[:len(n_order)] or len(n_order) > len(p_order):
        raise LayoutError(f"{NAME}: {len(n_order)} NMOS columns do not fit under {len(p_order)} PMOS columns")
    columns = len(p_order)
    cell = DoubleRowCell(NAME, columns)

    # rails, wells and implants
    cell.rails()
    cell.wells()

    # NMOS in the lower row
    for column in range(1, len(n_order) + 1):
        cell.finger(column, BOTTOM, n_width)
    for edge in range(1, len(n_order) + 2):
        cell.contact(edge, BOTTOM, n_width, tie=edge % 2 == 1)

    # PMOS legs across the middle rail
    for column in range(1, columns + 1):
        cell.finger(column, MIDDLE, p_width)
    for edge, node in enumerate(p_nodes, start=1):
        if node in ("Y", "VPWR") or p_count > 1:
            cell.contact(edge, MIDDLE, p_width, tie=node == "VPWR")

    # output straps
    n_drains = range(2, len(n_order) + 2, 2)
    p_drains = [edge for edge, node in enumerate(p_nodes, start=1) if node == "Y"]
    for edge in n_drains:
        cell.route(cell.li1_edge, [[edge, NMOS_ROW], [edge, OUTPUT_ROW]])
    for edge in p_drains:
        cell.route(cell.li1_edge, [[edge, OUTPUT_ROW], [edge, PMOS_ROW]])
    cell.route(cell.li1_edge, [[1, OUTPUT_ROW], [max(p_drains[-1], n_drains[-1]), OUTPUT_ROW]])

    # A leg drawn as two chains has its inner node twice, joined below the lower PMOS.
    if p_count > 1:
        for leg in range(sized.legs["p"]):
            edges = [edge for edge, node in enumerate(p_nodes, start=1) if node == f"n{leg}"]
            for edge in edges:
                cell.route(cell.li1_edge, [[edge, NODE_ROW], [edge, PMOS_ROW]])
            cell.route(cell.li1_edge, [[edges[0], NODE_ROW], [edges[-1], NODE_ROW]])

    # poly columns
    endcap = RULES["poly_endcap"]
    p_bottom = cell.row_y(MIDDLE) - p_width // 2
    for column, port in enumerate(p_order, start=1):
        low = cell.row_y(BOTTOM) if column <= len(n_order) else p_bottom
        cell.poly(column, low - endcap, cell.pad_top(GATE_ROWS[port]))

    # gate contacts, one for each run of an input
    runs = []
    for column, port in enumerate(p_order, start=1):
        if runs and runs[-1][0] == port and len(runs[-1][1]) < 2:
            runs[-1][1].append(column)
        else:
            runs.append((port, [column]))
    contacts = {"A": [], "B": []}
    for port, run in runs:
        if len(run) > 1:
            cell.poly_strap(run[0], run[-1], GATE_ROWS[port])
        contacts[port].append(run[-1])
    cell.npc_strip(GATE_ROWS["B"], GATE_ROWS["A"])

    # The last column's pad sits next to its neighbour's, one row away, so it leans outwards
    # until the two poly pads keep the poly spacing.
    pad = RULES["contact"] // 2 + RULES["poly_licon_enclosure_end"]
    lean = RULES["poly_space"] - (cell.pitch - 2 * pad)
    for port, run in runs:
        for column in run[-1:]:
            leaning = column == columns and lean > 0
            cell.gate(column, GATE_ROWS[port], port, lean=lean if leaning else 0)
    for port, row in GATE_ROWS.items():
        cell.route(cell.li1, [[contacts[port][0], row], [contacts[port][-1], row]])

    # pins
    cell.pin("A", contacts["A"][0], GATE_ROWS["A"])
    cell.pin("B", contacts["B"][0], GATE_ROWS["B"])
    cell.pin("Y", 1, OUTPUT_ROW)
    return cell


if __name__ == "__main__":
    from efslice.sizing import sized_cell
    build(sized_cell("nor2_2")).write_gds(sys.argv[1] if len(sys.argv) > 1 else f"build/gds/{NAME}.gds")
