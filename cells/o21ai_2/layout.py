"""efslice__o21ai_2 layout."""
import sys

from efslice.layout.cell import finger_plan
from efslice.layout.columns import Column, draw

NAME = "efslice__o21ai_2"
TRACKS = {"B1": ("li1", 12), "A1": ("li1", 12), "A2": ("li1", 14)}
JOINS = {"k": "met1"}


def count(sized, kind, port):
    return sized.legs[kind] * finger_plan(sized, kind, port)[0]


def build(sized):
    n_a, n_b = count(sized, "n", "A1"), count(sized, "n", "B1")
    p_a, p_b = count(sized, "p", "A1"), count(sized, "p", "B1")

    # B1 part, leftwards from the junction: NMOS k VGND k ..., PMOS VPWR Y VPWR ...
    left = []
    for step in range(1, max(n_b, p_b) + 1):
        nmos = pmos = None
        if step <= n_b:
            nmos = ("k" if step % 2 == 0 else "VGND", "VGND" if step % 2 == 0 else "k")
        if step <= p_b:
            pmos = ("VPWR" if step % 2 == 0 else "Y", "Y" if step % 2 == 0 else "VPWR")
        left.insert(0, Column("B1", nmos, pmos))

    # A part, rightwards: PMOS VPWR A2 m A1 Y A1 m A2 VPWR ..., NMOS k A Y A k ...
    p_nets = ["VPWR", "m", "Y", "m"]
    gates = [("A2", "A1", "A1", "A2")[step % 4] for step in range(2 * p_a)]

    # NMOS-only columns past the PMOS: the first shares its neighbour's gate, the rest even the counts
    if n_a > p_a:
        gates.append(gates[-1])
        for port in ("A1", "A2"):
            gates += [port] * (n_a - gates.count(port))
    right = []
    for step, port in enumerate(gates):
        nmos = ("k" if step % 2 == 0 else "Y", "Y" if step % 2 == 0 else "k") if step < 2 * n_a else None
        pmos = (p_nets[step % 4], p_nets[(step + 1) % 4]) if step < 2 * p_a else None
        right.append(Column(port, nmos, pmos))

    return draw(sized, left + right, JOINS, TRACKS)


if __name__ == "__main__":
    from efslice.sizing import sized_cell
    build(sized_cell("o21ai_2")).write_gds(sys.argv[1] if len(sys.argv) > 1 else f"build/gds/{NAME}.gds")
