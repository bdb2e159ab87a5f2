"""Cells drawn as one line of poly columns: NMOS in the lower row, PMOS across the middle rail,
and every gate contacted in the channel that the empty upper NMOS row leaves."""
import itertools
from dataclasses import dataclass

from .cell import BOTTOM, MIDDLE, DoubleRowCell, LayoutError, finger_plan
from .tech import RULES
from .templates import contact_li1

# li1 track rows
NMOS_ROW = 1
NMOS_MET1_ROW = 2
NMOS_LI1_ROW = 3
OUTPUT_ROW = 4
PMOS_ROW = 7
PMOS_MET1_ROW = 10
GATE_ROWS = (12, 13, 14)
GATE_MET1_ROWS = (12, 13)
UNDER_ROW = 11              # li1 strap under the lowest gate row, reached by a stub from each contact

# pad choices tried before a plan is refused
PAD_CHOICES_MAX = 200000

GROUND, POWER = "VGND", "VPWR"


@dataclass(frozen=True)
class Column:
    """One poly column: its gate, and the nets left and right of its NMOS and PMOS fingers."""
    gate: str
    nmos: tuple = None
    pmos: tuple = None


def line_edges(name, columns, kind):
    """Net on each site edge of one diffusion line, refused where neighbours disagree or a gap is one column."""
    edges = {}
    last = None
    for index, column in enumerate(columns, start=1):
        ends = getattr(column, kind)
        if ends is None:
            continue
        left, right = ends
        if last is not None:
            if last == index - 1 and edges[index] != left:
                raise LayoutError(f"{name}: the {kind.upper()} line has {edges[index]} and {left} on edge {index}")
            if last == index - 2:
                raise LayoutError(f"{name}: the {kind.upper()} line has a one-column gap at column {index - 1}, "
                                  f"too narrow for the diffusion spacing")
        edges[index] = left
        edges[index + 1] = right
        last = index
    return edges


def draw(sized, columns, joins, tracks):
    """Draw `columns` for a sized cell.

    `joins` puts each NMOS inner net that sits on several edges on "met1" or "li1"; `tracks` gives
    each input its channel row, as ("li1", row) or ("met1", row), or ("li1", 12, 11) for contacts on
    row 12 joined by a li1 strap on row 11."""
    spec = sized.spec
    name = spec.name
    output = spec.output
    for index, column in enumerate(columns, start=1):
        if column.nmos is None and column.pmos is None:
            raise LayoutError(f"{name}: column {index} ({column.gate}) has neither NMOS nor PMOS")

    # devices against the sizer
    widths = {}
    for kind, attribute in (("n", "nmos"), ("p", "pmos")):
        for port in spec.inputs:
            drawn = sum(1 for column in columns if column.gate == port and getattr(column, attribute))
            count, width = finger_plan(sized, kind, port)
            wanted = sized.legs[kind] * count
            if drawn != wanted:
                raise LayoutError(f"{name}: the plan draws {drawn} {'nfet' if kind == 'n' else 'pfet'} "
                                  f"fingers of {port}, the sizer gives {wanted}")
            widths[(kind, port)] = width
    n_edges = line_edges(name, columns, "nmos")
    p_edges = line_edges(name, columns, "pmos")

    # A width step between two gates 0.31 um apart leaves less than poly.7's 0.25 um of source or
    # drain beside the wider one, so fingers on a shared edge must be equally wide.
    for kind, attribute in (("n", "nmos"), ("p", "pmos")):
        device = "nfet" if kind == "n" else "pfet"
        for index in range(1, len(columns)):
            left, right = columns[index - 1], columns[index]
            if not getattr(left, attribute) or not getattr(right, attribute):
                continue
            left_width, right_width = widths[(kind, left.gate)], widths[(kind, right.gate)]
            if left_width != right_width:
                raise LayoutError(f"{name}: {device} {left.gate} ({left_width / 1000:.2f} um) in column {index} "
                                  f"and {device} {right.gate} ({right_width / 1000:.2f} um) in column {index + 1} "
                                  f"share diffusion edge {index + 1} with different widths (poly.7)")

    cell = DoubleRowCell(name, len(columns), sized.template)

    # rails, wells and implants
    cell.rails()
    cell.wells()

    # fingers
    n_width, p_width = {}, {}
    for index, column in enumerate(columns, start=1):
        if column.nmos:
            n_width[index] = widths[("n", column.gate)]
            cell.finger(index, BOTTOM, n_width[index])
        if column.pmos:
            p_width[index] = widths[("p", column.gate)]
            cell.finger(index, MIDDLE, p_width[index])

    def edge_width(widths_by_column, edge):
        return min(widths_by_column[c] for c in (edge - 1, edge) if c in widths_by_column)

    def spans(edges):
        found = {}
        for edge, net in edges.items():
            found.setdefault(net, []).append(edge)
        return found

    # NMOS contacts
    n_nets = spans(n_edges)
    n_joined = {}
    for edge, net in sorted(n_edges.items()):
        width = edge_width(n_width, edge)
        if net == GROUND:
            cell.contact(edge, BOTTOM, width, tie=True)
            continue
        if net != output and len(n_nets[net]) == 1:
            if edge - 1 not in n_width or edge not in n_width:
                raise LayoutError(f"{name}: inner net {net} ends the NMOS line at edge {edge}")
            continue
        cell.contact(edge, BOTTOM, width)
        if net == output:
            cell.route(cell.li1_edge, [[edge, NMOS_ROW], [edge, OUTPUT_ROW]])
            continue
        layer = joins.get(net)
        if layer not in ("met1", "li1"):
            raise LayoutError(f"{name}: NMOS net {net} sits on edges {n_nets[net]}; join it in met1 or li1")
        row = NMOS_MET1_ROW if layer == "met1" else NMOS_LI1_ROW
        cell.route(cell.li1_edge, [[edge, NMOS_ROW], [edge, row]])
        n_joined.setdefault(layer, {})[net] = n_nets[net]

    # NMOS joins
    for layer, nets in n_joined.items():
        for low, high, net in spans_apart(name, "NMOS", layer, nets):
            if layer == "li1":
                risers = [edge for edge, other in n_edges.items() if other == output and low < edge < high]
                if risers:
                    raise LayoutError(f"{name}: the li1 join of {net} crosses the output at edge {risers[0]}")
                cell.route(cell.li1_edge, [[low, NMOS_LI1_ROW], [high, NMOS_LI1_ROW]])
            else:
                cell.route(cell.met1_edge, [[edge, NMOS_MET1_ROW] for edge in sorted(nets[net])], vias="every")

    # PMOS contacts. All but the output's keep their li1 off the output strap, and every one keeps
    # its li1 below a strap on the row under the gate contacts.
    strap_top = cell.track_y(OUTPUT_ROW) + RULES["li_width"] // 2
    under = [port for port in spec.inputs if port in tracks and strap_row(tracks[port]) == UNDER_ROW]
    ceiling = cell.track_y(UNDER_ROW) - RULES["li_width"] // 2 - RULES["li_space"]

    def p_contact(edge, width, **params):
        if under:
            _, (_, top) = contact_li1(-width // 2, width // 2, params.get("margin", 0))
            top += cell.row_y(MIDDLE)
            if top > ceiling:
                raise LayoutError(f"{name}: the li1 of the PMOS contact on edge {edge} comes "
                                  f"{top - ceiling} nm too close to the strap of {under[0]} on row {UNDER_ROW}")
        cell.contact(edge, MIDDLE, width, **params)

    p_nets = spans(p_edges)
    p_joined = {}
    for edge, net in sorted(p_edges.items()):
        width = edge_width(p_width, edge)
        lowest = strap_top + RULES["li_space"] + RULES["li_licon_enclosure_end"]
        margin = max(0, lowest - (cell.row_y(MIDDLE) - width // 2))
        if net == POWER:
            p_contact(edge, width, tie=True, margin=margin)
            continue
        if net == output:
            p_contact(edge, width)
            cell.route(cell.li1_edge, [[edge, OUTPUT_ROW], [edge, PMOS_ROW]])
            continue
        if len(p_nets[net]) == 1:
            if edge - 1 not in p_width or edge not in p_width:
                raise LayoutError(f"{name}: inner net {net} ends the PMOS line at edge {edge}")
            continue
        p_contact(edge, width, margin=margin)
        cell.route(cell.li1_edge, [[edge, PMOS_ROW], [edge, PMOS_MET1_ROW]])
        p_joined[net] = p_nets[net]
    riser_top = cell.track_y(PMOS_MET1_ROW) + RULES["li_width"] // 2
    if under and p_joined and riser_top > ceiling:
        raise LayoutError(f"{name}: the PMOS risers to row {PMOS_MET1_ROW} come {riser_top - ceiling} nm "
                          f"too close to the strap of {under[0]} on row {UNDER_ROW}")

    # PMOS joins
    for _, _, net in spans_apart(name, "PMOS", "met1", p_joined):
        cell.route(cell.met1_edge, [[edge, PMOS_MET1_ROW] for edge in sorted(p_joined[net])], vias="every")

    # output strap
    drains = sorted(edge for edges in (n_edges, p_edges) for edge, net in edges.items() if net == output)
    if len(drains) < 2:
        raise LayoutError(f"{name}: the output sits on fewer than two edges")
    cell.route(cell.li1_edge, [[drains[0], OUTPUT_ROW], [drains[-1], OUTPUT_ROW]])

    # gate channel
    low = low_partners(name, columns)
    pads = choose_pads(name, columns, tracks, set(low))
    endcap = RULES["poly_endcap"]
    for index, column in enumerate(columns, start=1):
        if column.nmos:
            bottom = cell.row_y(BOTTOM) - endcap
        else:
            bottom = cell.row_y(MIDDLE) - p_width[index] // 2 - endcap
        if index in low:
            continue
        cell.poly(index, bottom, cell.pad_top(tracks[column.gate][1]))
    strap_y = max(n_width.values()) + cell.row_y(BOTTOM) + RULES["poly_diff_space"]
    half = RULES["poly_width"] // 2
    for index, partner in low.items():
        cell.poly(index, cell.row_y(BOTTOM) - endcap, strap_y + RULES["poly_width"])
        left, right = sorted((index, partner))
        cell.rect("poly", cell.column_x(left) - half, strap_y, cell.column_x(right) + half,
                  strap_y + RULES["poly_width"])

    for port, members, pad in pads:
        row = tracks[port][1]
        if len(members) > 1:
            cell.poly_strap(members[0], members[-1], row)
        cell.gate(pad, row, port)
    rows = set()
    for port in spec.inputs:
        layer, row = tracks[port][:2]
        strap = strap_row(tracks[port])
        rows.add(row)
        own = sorted(pad for other, _, pad in pads if other == port)
        if layer == "met1":
            if len(own) > 1:
                cell.route(cell.met1, [[pad, row] for pad in own], vias="every")
            continue
        if strap != row:
            for pad in own:
                cell.route(cell.li1, [[pad, row], [pad, strap]])
        if len(own) > 1:
            cell.route(cell.li1, [[own[0], strap], [own[-1], strap]])
    cell.npc_strip(min(rows), max(rows))

    # pins
    for port in spec.inputs:
        cell.pin(port, min(pad for other, _, pad in pads if other == port), tracks[port][1])
    cell.pin(output, drains[0], OUTPUT_ROW)
    return cell


def spans_apart(name, kind, layer, nets):
    """(first edge, last edge, net) of each joined net, refused where two nets' spans on one track overlap."""
    ranges = sorted((min(edges), max(edges), net) for net, edges in nets.items())
    for (_, high, first), (low, _, second) in zip(ranges, ranges[1:]):
        if low <= high:
            raise LayoutError(f"{name}: {kind} nets {first} and {second} overlap in {layer}")
    return ranges


def low_partners(name, columns):
    """NMOS-only columns beside the PMOS, each with the neighbour that it joins below the PMOS.

    Such a column would pass too close to the PMOS end contact, so it stops short and shares the
    poly of a neighbour with the same gate."""
    low = {}
    for index, column in enumerate(columns, start=1):
        neighbours = [c for c in (index - 1, index + 1) if 1 <= c <= len(columns)]
        if not column.nmos or column.pmos or not any(columns[c - 1].pmos for c in neighbours):
            continue
        partners = [c for c in neighbours if columns[c - 1].gate == column.gate and columns[c - 1].nmos]
        if not partners:
            raise LayoutError(f"{name}: NMOS-only column {index} ({column.gate}) sits beside the PMOS "
                              f"with no neighbour of the same gate")
        low[index] = partners[0]
    return low


def gate_runs(columns, low):
    """Runs of neighbouring columns with one gate, as (gate, columns that reach the channel)."""
    runs = []
    for index, column in enumerate(columns, start=1):
        if runs and runs[-1][0] == column.gate:
            runs[-1][1].append(index)
        else:
            runs.append((column.gate, [index]))
    return [(gate, [c for c in members if c not in low]) for gate, members in runs]


def choose_pads(name, columns, tracks, low):
    """One gate contact for each run, placed so that contacts of different gates keep the poly and li1 spacing.

    Contacts on neighbouring columns need rows two apart, contacts on one row need a column between
    them, and a li1 strap may not reach within a column of another gate's contact on its row."""
    gates = {column.gate for column in columns}
    for port in sorted(gates):
        if port not in tracks:
            raise LayoutError(f"{name}: input {port} has no channel track")
        layer, row = tracks[port][:2]
        if layer == "li1" and row not in GATE_ROWS or layer == "met1" and row not in GATE_MET1_ROWS:
            raise LayoutError(f"{name}: input {port} cannot run on {layer} row {row}")
        strap = strap_row(tracks[port])
        if strap != row and (layer != "li1" or row != GATE_ROWS[0] or strap != UNDER_ROW):
            raise LayoutError(f"{name}: input {port} cannot join its {layer} contacts on row {row} "
                              f"with a strap on row {strap}")
    runs = gate_runs(columns, low)
    for gate, members in runs:
        if not members:
            raise LayoutError(f"{name}: a run of {gate} has no column that reaches the channel")

    tried = 0
    for choice in itertools.product(*(members for _, members in runs)):
        if tried == PAD_CHOICES_MAX:
            raise LayoutError(f"{name}: the search for gate contact places stopped after {tried} choices "
                              f"with none fitting the channel tracks; the rest were not tried")
        tried += 1
        pads = [(gate, tracks[gate][1], pad) for (gate, _), pad in zip(runs, choice)]
        if pads_fit(pads, tracks):
            return [(gate, members, pad) for (gate, members), pad in zip(runs, choice)]
    raise LayoutError(f"{name}: no placement of the gate contacts fits the channel tracks "
                      f"(all {tried} tried)")


def strap_row(track):
    """Row of the strap that joins an input's contacts: the contact row unless a third entry gives another."""
    return track[2] if len(track) > 2 else track[1]


def pads_fit(pads, tracks):
    for (first, row1, col1), (second, row2, col2) in itertools.combinations(pads, 2):
        if first == second:
            continue
        if col1 == col2 or abs(col1 - col2) == 1 and abs(row1 - row2) < 2:
            return False
        if row1 == row2 and abs(col1 - col2) < 2:
            return False
    straps = {}
    for gate, row, col in pads:
        low, high = straps.get(gate, (col, col))
        straps[gate] = (min(low, col), max(high, col))
    for gate, (low, high) in straps.items():
        layer, row = tracks[gate][:2]
        strap = strap_row(tracks[gate])
        for other, other_row, col in pads:
            if other != gate and other_row == strap and layer == "li1" and low - 1 <= col <= high + 1:
                return False
        for other, (other_low, other_high) in straps.items():
            if other == gate or tracks[other][0] != layer:
                continue
            other_strap = strap_row(tracks[other])
            # li1 straps keep a column apart on one row; met1 wires are 0.23 um wide, so on
            # neighbouring rows they stand 0.11 um apart and may not overlap at all
            if other_strap == strap and not (high + 1 < other_low or other_high + 1 < low):
                return False
            if layer == "met1" and abs(other_strap - strap) == 1 and not (high < other_low or other_high < low):
                return False
    return True
