"""efslice__a21oai_2 layout."""
import sys

from efslice.layout.cell import LayoutError, finger_plan
from efslice.layout.columns import Column, draw

NAME = "efslice__a21oai_2"

# NMOS line, leg 0 then leg 1: gates, and the net on each edge
NMOS_GATES = "C1 C1 A1 B1 B2 B2 B1 B1 B2 B2 B1 A1 C1 C1".split()
NMOS_NETS = "k0 VGND k0 Y j0 k0 j0 Y j1 k1 j1 Y k1 VGND k1".split()
JOINS = {"k0": "met1", "k1": "met1", "j0": "li1", "j1": "li1"}
TRACKS = {"A1": ("li1", 12, 11), "B2": ("li1", 12), "C1": ("li1", 13), "B1": ("li1", 14)}

# PMOS plans by the sizer's pfet fingers of A1 (as of B1 and B2) and of C1: the PMOS-only columns
# ahead of the NMOS line, and the PMOS net on every edge ("." where there is no PMOS). The fourth
# A1 finger sits over the NMOS line's second A1.
PLANS = {
    (3, 2): (["A1", "A1"], "Y m Y VPWR Y m VPWR m VPWR m VPWR m . . . . ."),
    (4, 2): (["A1", "A1"], "Y m Y VPWR Y m VPWR m VPWR m VPWR m VPWR m Y . ."),
}


def plan(sized):
    counts = tuple(sized.legs["p"] * finger_plan(sized, "p", port)[0] for port in ("A1", "C1"))
    if counts not in PLANS:
        raise LayoutError(f"{NAME}: the plans draw {', '.join(f'{a} and {c}' for a, c in PLANS)} pfet fingers "
                          f"of A1 and of C1; the sizer gives {counts[0]} and {counts[1]}")
    prefix, pmos_text = PLANS[counts]
    gates = prefix + NMOS_GATES
    n_nets = [None] * len(prefix) + NMOS_NETS
    p_nets = [None if net == "." else net for net in pmos_text.split()]

    columns = []
    for index, gate in enumerate(gates):
        n_ends = (n_nets[index], n_nets[index + 1]) if n_nets[index] else None
        p_ends = (p_nets[index], p_nets[index + 1]) if p_nets[index] and p_nets[index + 1] else None
        columns.append(Column(gate, n_ends, p_ends))
    return columns


def build(sized):
    return draw(sized, plan(sized), JOINS, TRACKS)


if __name__ == "__main__":
    from efslice.sizing import sized_cell
    build(sized_cell("a21oai_2")).write_gds(sys.argv[1] if len(sys.argv) > 1 else f"build/gds/{NAME}.gds")
