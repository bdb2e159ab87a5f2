"""efslice__a21oai_2 layout."""
import sys

from efslice.layout.columns import Column, draw

NAME = "efslice__a21oai_2"

# The PMOS line fills the first eleven columns and the NMOS line, leg 0 then leg 1, the last
# fourteen. The plan holds the finger counts of the measured beta, and draw() names the device
# whose count differs at another beta.
GATES = ["A1", "A1", "C1", "C1", "A1", "B1", "B2", "B2", "B1", "B1", "B2", "B2", "B1", "A1", "C1", "C1"]
PMOS = ["Y", "m", "Y", "VPWR", "Y", "m", "VPWR", "m", "VPWR", "m", "VPWR", "m"]
NMOS = [None, None, "k0", "VGND", "k0", "Y", "j0", "k0", "j0", "Y", "j1", "k1", "j1", "Y", "k1", "VGND", "k1"]
JOINS = {"k0": "met1", "k1": "met1", "j0": "li1", "j1": "li1"}
TRACKS = {"A1": ("met1", 12), "B2": ("li1", 12), "C1": ("li1", 13), "B1": ("li1", 14)}


def build(sized):
    columns = []
    for index, gate in enumerate(GATES):
        nmos = (NMOS[index], NMOS[index + 1]) if NMOS[index] else None
        pmos = (PMOS[index], PMOS[index + 1]) if index + 1 < len(PMOS) else None
        columns.append(Column(gate, nmos, pmos))
    return draw(sized, columns, JOINS, TRACKS)


if __name__ == "__main__":
    from efslice.sizing import sized_cell
    build(sized_cell("a21oai_2")).write_gds(sys.argv[1] if len(sys.argv) > 1 else f"build/gds/{NAME}.gds")
