"""poly.7 (minimum source/drain length) beside every gate in P diffusion of built cells."""
import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from efslice.layout.tech import LAYERS

SOURCE_DRAIN_NM = 250
DBU_UM = 0.001
GDS_HEADER = b"\x00\x06\x00\x02"
SIDES = {"x": ("left", "right"), "y": ("bottom", "top")}


class Poly7Error(Exception):
    """A GDS that the check cannot judge."""


@dataclass(frozen=True)
class Violation:
    gate: db.Box
    side: str
    length: int
    place: db.Box


@dataclass(frozen=True)
class Result:
    cell: str
    gates: int
    violations: list


def um(value):
    return f"{value * DBU_UM:.3f}"


def box_text(box):
    return f"({um(box.left)}, {um(box.bottom)})-({um(box.right)}, {um(box.top)})"


def read_top(path):
    path = Path(path)
    if not path.exists():
        raise Poly7Error(f"{path}: no such file")
    if not path.is_file():
        raise Poly7Error(f"{path}: not a file")

    # KLayout reads other formats too, so the stream must open with a GDS header record
    with path.open("rb") as stream:
        if stream.read(len(GDS_HEADER)) != GDS_HEADER:
            raise Poly7Error(f"{path}: not a GDS stream")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise Poly7Error(f"{path}: cannot read as GDS ({str(error).splitlines()[0]})") from None
    if abs(layout.dbu - DBU_UM) > 1e-12:
        raise Poly7Error(f"{path}: database unit is {layout.dbu} um, expected {DBU_UM} um")
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise Poly7Error(f"{path}: {len(tops)} top cells ({names}), expected exactly one")
    return layout, tops[0]


def layer_region(layout, top, name):
    index = layout.find_layer(*LAYERS[(name, "drawing")])
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def outside_strip(gate, side, depth):
    if side == "left":
        return db.Box(gate.left - depth, gate.bottom, gate.left, gate.top)
    if side == "right":
        return db.Box(gate.right, gate.bottom, gate.right + depth, gate.top)
    if side == "bottom":
        return db.Box(gate.left, gate.bottom - depth, gate.right, gate.bottom)
    return db.Box(gate.left, gate.top, gate.right, gate.top + depth)


def touches(region, box):
    return not (region & db.Region(box)).is_empty()


def channel_axis(gate, poly):
    """x when the poly runs on past the gate vertically, y when it runs on horizontally."""
    runs = {side: touches(poly, outside_strip(gate, side, 1)) for side in ("left", "right", "bottom", "top")}
    vertical = runs["bottom"] or runs["top"]
    horizontal = runs["left"] or runs["right"]
    if vertical == horizontal:
        raise Poly7Error(f"cannot tell the channel direction of the gate at {box_text(gate)}")
    return "x" if vertical else "y"


def shortfall(gate, side, place):
    """Source/drain length left at the nearest point of an uncovered place beside the gate."""
    if side == "left":
        return gate.left - place.right
    if side == "right":
        return place.left - gate.right
    if side == "bottom":
        return gate.bottom - place.top
    return place.bottom - gate.top


# The kit deck writes poly.7 as diff.enclosing(gate, 0.25, projection). We ask the same of every
# source/drain side of a P gate: P diffusion covers the 0.25 um strip beside it along its whole width.
def check_layout(layout, top):
    diff = layer_region(layout, top, "diff")
    poly = layer_region(layout, top, "poly")
    psdm = layer_region(layout, top, "psdm")
    p_diffusion = diff & psdm
    gates = (poly & diff).merged().overlapping(psdm)
    if gates.is_empty():
        raise Poly7Error(f"{top.name}: no gate in P diffusion")

    violations = []
    for polygon in gates.each():
        gate = polygon.bbox()
        if not polygon.is_box():
            raise Poly7Error(f"{top.name}: the gate at {box_text(gate)} is not a rectangle")
        for side in SIDES[channel_axis(gate, poly)]:
            strip = db.Region(outside_strip(gate, side, SOURCE_DRAIN_NM))
            for uncovered in (strip - p_diffusion).each():
                place = uncovered.bbox()
                violations.append(Violation(gate, side, shortfall(gate, side, place), place))
    return Result(top.name, gates.count(), violations)


def check_gds(path):
    layout, top = read_top(path)
    return check_layout(layout, top)


def report_lines(result):
    lines = [f"{result.cell}: {result.gates} P gates, {len(result.violations)} poly.7 violations"]
    for violation in result.violations:
        lines.append(f"  poly.7 {result.cell}: source/drain {um(violation.length)} um < "
                     f"{um(SOURCE_DRAIN_NM)} um {violation.side} of the gate at {box_text(violation.gate)}, "
                     f"short over {box_text(violation.place)}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="poly.7 on P diffusion of each cell's GDS")
    parser.add_argument("gds", nargs="+", type=Path)
    arguments = parser.parse_args(argv)

    failed = False
    for path in arguments.gds:
        try:
            result = check_gds(path)
        except Poly7Error as error:
            print(f"error: {error}")
            failed = True
            continue
        print("\n".join(report_lines(result)))
        failed = failed or bool(result.violations)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
