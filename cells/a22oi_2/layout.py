"""efslice__a22oi_2 layout."""
import sys

from efslice.layout.cell import LayoutError, finger_plan
from efslice.layout.columns import Column, draw

NAME = "efslice__a22oi_2"
TRACKS = {"A1": ("li1", 12), "B2": ("li1", 12), "A2": ("li1", 14), "B1": ("li1", 14)}


def chains(sized, first, second):
    """NMOS chains of a series pair, one finger of each device per leg."""
    for port in (first, second):
        if finger_plan(sized, "n", port)[0] != 1:
            raise LayoutError(f"{NAME}: the layout draws one nfet finger of {port} per leg")
    return sized.legs["n"]


def part(sized, first, second, inner, outer):
    """Columns of one pair of inputs, read outwards from the junction.

    The NMOS chains run VGND-second-inner-first-Y and back, so neighbours share an edge; the PMOS of
    both inputs sit between m and `outer` on alternate edges."""
    n_chains = chains(sized, first, second)
    p_count = sized.legs["p"] * finger_plan(sized, "p", first)[0]
    if sized.legs["p"] * finger_plan(sized, "p", second)[0] != p_count:
        raise LayoutError(f"{NAME}: the layout draws as many pfet fingers of {first} as of {second}")

    columns = []
    for step in range(max(2 * n_chains, 2 * p_count)):
        chain, half = divmod(step, 2)
        gate = (second, first)[half] if chain % 2 == 0 else (first, second)[half]
        rail_end, output_end = ("VGND", "Y") if chain % 2 == 0 else ("Y", "VGND")
        nmos = None
        if chain < n_chains:
            nmos = (rail_end, f"{inner}{chain}") if half == 0 else (f"{inner}{chain}", output_end)
        pmos = None
        if step < 2 * p_count:
            pmos = ("m", outer) if step % 2 == 0 else (outer, "m")
        columns.append(Column(gate, nmos, pmos))
    return columns


def build(sized):
    # A part leftwards from the junction, B part rightwards; both start at VGND in NMOS and m in PMOS.
    left = [mirrored(column) for column in part(sized, "A1", "A2", "x", "Y")][::-1]
    right = part(sized, "B1", "B2", "y", "VPWR")
    return draw(sized, left + right, {}, TRACKS)


def mirrored(column):
    flip = lambda ends: ends[::-1] if ends else None
    return Column(column.gate, flip(column.nmos), flip(column.pmos))


if __name__ == "__main__":
    from efslice.sizing import sized_cell
    build(sized_cell("a22oi_2")).write_gds(sys.argv[1] if len(sys.argv) > 1 else f"build/gds/{NAME}.gds")
