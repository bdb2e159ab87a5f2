"""Distance from every placed cell to the nearest tap of its own kit row, after detailed placement."""
import argparse
import sys
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

from efslice.spec import NAME_PREFIX

from .macro_size import LefError, kit_lef, read_sizes
from .pitch import DefError, KIT_ROW_UM, read_def, read_kit
from .slices import TAP, TAP_REACH_NM, cell_lef

ROTATED = {"E", "W", "FE", "FW"}


@dataclass(frozen=True)
class Placed:
    name: str
    master: str
    left: int
    right: int
    rows: tuple


@dataclass(frozen=True)
class Reach:
    """The point of a cell farthest from the taps of one kit row. Lengths are in half database units,
    because the middle of a gap between two taps can fall half a unit off the grid."""
    cell: Placed
    row: int
    distance: int
    point: int
    where: str
    taps: tuple


# sizes
def read_masters(masters, kit, cells):
    """({master: Size}, faults) for the masters, ours from their own LEFs and the rest from the kit's."""
    sizes = {}
    kit_macros, faults = read_kit(kit)

    for master in sorted(masters):
        if master.startswith(NAME_PREFIX):
            path = cell_lef(master, cells)
            try:
                found = read_sizes(path)
            except LefError as problem:
                faults += [f"{master}: {fault}" for fault in problem.faults]
                continue
        elif kit_macros is None:
            continue
        else:
            path, found = kit or kit_lef(), kit_macros
        if master in found:
            sizes[master] = found[master]
        else:
            faults.append(f"{master}: in no LEF (not in {path})")
    return sizes, faults


def um(value, per_um):
    """Exact micrometres with at least two decimals, '14.00 um' or '13.995 um'."""
    value = Decimal(value) / per_um
    return f"{value:.2f} um" if value == round(value, 2) else f"{value.normalize():f} um"


def whole(value_um, units):
    value = Decimal(value_um) * units
    return int(value) if value == value.to_integral_value() else None


# placement
def place(design, sizes, kit_row):
    """(cells, faults) with each placed cell's x extent and kit rows counted from the core bottom."""
    length = lambda value: um(value, design.units)
    bottom = min(row.y for row in design.rows)
    cells, faults = [], []
    for component in design.components:
        if not component.placed:
            faults.append(f"{component.name} ({component.master}) is not placed")
            continue
        size = sizes.get(component.master)
        if size is None:
            continue
        width, height = whole(size.width, design.units), whole(size.height, design.units)
        if width is None or height is None:
            faults.append(f"{component.name}: {component.master} ({size.width} x {size.height} um) is not a whole "
                          f"number of database units")
            continue
        if component.orient in ROTATED:
            width, height = height, width
        if height not in (kit_row, 2 * kit_row):
            faults.append(f"{component.name}: {component.master} is {length(height)} high as placed "
                          f"({component.orient}), neither one kit row ({length(kit_row)}) nor two")
            continue
        offset = component.y - bottom
        if offset < 0 or offset % kit_row:
            faults.append(f"{component.name}: y {length(component.y)} is off the kit rows, {length(offset)} from "
                          f"the core bottom at {length(bottom)} and not a whole number of {length(kit_row)} kit rows")
            continue
        first = offset // kit_row
        rows = tuple(range(first, first + height // kit_row))
        cells.append(Placed(component.name, component.master, component.x, component.x + width, rows))
    return cells, faults


# reach
def merged(taps):
    """The x extents covered by taps, in half units, joined where taps touch or overlap."""
    spans = []
    for tap in sorted(taps, key=lambda tap: (tap.left, tap.right, tap.name)):
        left, right = 2 * tap.left, 2 * tap.right
        if spans and left <= spans[-1][1]:
            spans[-1][1] = max(spans[-1][1], right)
        else:
            spans.append([left, right])
    return spans


def gap(point, tap):
    return max(2 * tap.left - point, point - 2 * tap.right, 0)


def reach(cell, row, taps):
    """The Reach of a cell on one kit row: the farther of its edges from the taps, or the middle of a
    gap between taps where the cell spans it."""
    spans = merged(taps)
    points = [(2 * cell.left, "left edge"), (2 * cell.right, "right edge")]
    for (_, right), (left, _) in zip(spans, spans[1:]):
        middle = (right + left) // 2
        if 2 * cell.left < middle < 2 * cell.right:
            points.append((middle, "middle of the gap between taps"))

    worst = None
    for point, label in points:
        distance = min(gap(point, tap) for tap in taps)
        if worst is None or distance > worst[0]:
            worst = (distance, point, label)
    distance, point, label = worst
    nearest = tuple(sorted((tap for tap in taps if gap(point, tap) == distance), key=lambda tap: tap.left))
    return Reach(cell, row, distance, point, label, nearest)


# checks
def check_design(design, sizes):
    """(faults, summary) of the own-row tap reach of every placed cell of a design."""
    units = design.units
    kit_row = whole(KIT_ROW_UM, units)
    limit = whole(Decimal(TAP_REACH_NM) / 1000, units)
    if kit_row is None or limit is None:
        return [f"UNITS DISTANCE MICRONS {units} cannot give a {KIT_ROW_UM} um kit row and the "
                f"{TAP_REACH_NM / 1000:g} um tap reach in whole database units"], None
    half = lambda value: um(value, 2 * units)

    cells, faults = place(design, sizes, kit_row)
    taps = [cell for cell in cells if cell.master == TAP]
    others = [cell for cell in cells if cell.master != TAP]
    if not taps:
        faults.append(f"no tap ({TAP}) in the design")
    if not others:
        faults.append("no placed cell besides the taps")
    if faults:
        return faults, None

    by_row = {}
    for tap in taps:
        by_row.setdefault(tap.rows[0], []).append(tap)
    bare = {}
    reaches = []
    for cell in others:
        for row in cell.rows:
            if row in by_row:
                reaches.append(reach(cell, row, by_row[row]))
            else:
                bare.setdefault(row, []).append(cell.name)

    for row, names in sorted(bare.items()):
        faults.append(f"kit row {row} has {len(names)} cells and no tap ({', '.join(names)})")
    for found in reaches:
        if found.distance > 2 * limit:
            nearest = ", ".join(f"{tap.name} at x {um(tap.left, units)}" for tap in found.taps)
            faults.append(f"{found.cell.name} ({found.cell.master}) on kit row {found.row}: its {found.where} at "
                          f"x {half(found.point)} is {half(found.distance)} from the nearest tap ({nearest}), "
                          f"past {TAP_REACH_NM / 1000:g} um")
    if faults:
        return faults, None

    # ties go to the first name, so that the summary does not hang on the order of the DEF
    worst = min(reaches, key=lambda found: (-found.distance, found.cell.name, found.row))
    return [], (f"{len(others)} cells checked against {len(taps)} taps, worst {half(worst.distance)} at "
                f"{worst.cell.name} on kit row {worst.row}")


def check_def(path, kit=None, cells=Path("cells")):
    """(faults, summary) for a placed DEF, each fault naming the file."""
    faults = []
    try:
        design = read_def(Path(path).read_text(encoding="utf-8"))
    except (OSError, UnicodeDecodeError) as problem:
        return [f"{path}: cannot be read ({problem})"], None
    except DefError as problem:
        return [f"{path}: {fault}" for fault in problem.args[0]], None

    sizes, faults = read_masters({component.master for component in design.components}, kit, cells)
    if not faults:
        faults, summary = check_design(design, sizes)
    if faults:
        return [f"{path}: {fault}" for fault in faults], None
    return [], summary


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m efslice.datapath.taps",
                                     description="Check that every part of every placed cell lies within "
                                                 f"{TAP_REACH_NM / 1000:g} um of a tap in each of its kit rows.")
    parser.add_argument("def_file", metavar="DEF")
    parser.add_argument("--kit-lef", help="the kit's cell LEF (default: the sky130hd platform's in FLOW_HOME)")
    parser.add_argument("--cells", default="cells", help="the folder of our cells, each in cells/NAME/ "
                                                         "(default: cells)")
    arguments = parser.parse_args(argv)

    faults, summary = check_def(arguments.def_file, arguments.kit_lef, Path(arguments.cells))
    for fault in faults:
        print(f"taps: {fault}")
    if faults:
        return 1
    print(f"{arguments.def_file}: {summary}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
