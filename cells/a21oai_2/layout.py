"""efslice__a21oai_2 layout."""
import sys

from efslice.layout.cell import LayoutError, finger_plan
from efslice.layout.columns import Column, draw

NAME = "efslice__a21oai_2"

# The NMOS line holds leg 0 then leg 1 from the third column on. The PMOS line starts at the first
# column and runs A1 A1 C1 C1 A1, then the B1/B2 fingers, then one more A1 when the sizer gives four
# of each.
GATES = ["A1", "A1", "C1", "C1", "A1", "B1", "B2", "B2", "B1", "B1", "B2", "B2", "B1", "A1", "C1", "C1"]
NMOS = [None, None, "k0", "VGND", "k0", "Y", "j0", "k0", "j0", "Y", "j1", "k1", "j1", "Y", "k1", "VGND", "k1"]
JOINS = {"k0": "met1", "k1": "met1", "j0": "li1", "j1": "li1"}
TRACKS = {"A1": ("met1", 12), "B2": ("li1", 12), "C1": ("li1", 13), "B1": ("li1", 14)}


def pmos_edges(sized):
    a = sized.legs["p"] * finger_plan(sized, "p", "A1")[0]
    c = sized.legs["p"] * finger_plan(sized, "p", "C1")[0]
    if a not in (3, 4) or c != 2:
        raise LayoutError(f"{NAME}: the plan draws 3 or 4 pfet fingers of A1, B1 and B2 and 2 of C1; "
                          f"the sizer gives {a} and {c}")
    edges = ["Y", "m", "Y", "VPWR", "Y", "m"] + ["VPWR", "m"] * a
    return edges + ["Y"] if a == 4 else edges


def build(sized):
    pmos = pmos_edges(sized)
    columns = []
    for index, gate in enumerate(GATES):
        n_ends = (NMOS[index], NMOS[index + 1]) if NMOS[index] else None
        p_ends = (pmos[index], pmos[index + 1]) if index + 1 < len(pmos) else None
        columns.append(Column(gate, n_ends, p_ends))
    return draw(sized, columns, JOINS, TRACKS)


if __name__ == "__main__":
    from efslice.sizing import sized_cell
    build(sized_cell("a21oai_2")).write_gds(sys.argv[1] if len(sys.argv) > 1 else f"build/gds/{NAME}.gds")
