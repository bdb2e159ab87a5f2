"""Slice pitch, site grid and column alignment of the slice cells in a placed DEF, and the orientation
of its single-height kit cells."""
import argparse
import re
import sys
from collections import defaultdict
from dataclasses import dataclass
from decimal import Decimal
from functools import lru_cache
from pathlib import Path

from efslice.spec import NAME_PREFIX

from .macro_size import LefError, kit_lef, read_sizes

DOUBLE_ROW_UM = Decimal("5.44")
KIT_ROW_UM = Decimal("2.72")
SLICE_NAME = re.compile(r"^slice(\d+)_(\w+)$")
UPPER = "_upper"
INTEGER = re.compile(r"^-?\d+$")
UNITS_LINE = re.compile(r"^UNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s+;$")
ROW_LINE = re.compile(r"^ROW\s+(\S+)\s+(\S+)\s+(-?\d+)\s+(-?\d+)\s+(\S+)\s+DO\s+(\d+)\s+BY\s+1\s+STEP\s+(\d+)\s+0\s+;$")
COMPONENTS_LINE = re.compile(r"^COMPONENTS\s+(\d+)\s+;$")
END_COMPONENTS = re.compile(r"^END\s+COMPONENTS$")
ORIENTS = {"N", "S", "E", "W", "FN", "FS", "FE", "FW"}
# A kit row counted from the first (R0) row has VGND below when even and above when odd.
VGND_BELOW = ("N", "FN")
VGND_ABOVE = ("FS", "S")
PLACED = {"PLACED", "FIXED", "FIRM", "COVER"}
OTHER_ATTRIBUTES = {"EEQMASTER", "SOURCE", "MASKSHIFT", "HALO", "ROUTEHALO", "WEIGHT", "REGION", "PROPERTY",
                    "GENERATE", "FOREIGN"}


class DefError(Exception):
    """Every line of a DEF that could not be read, one message each."""


@dataclass(frozen=True)
class Row:
    name: str
    x: int
    y: int
    step: int
    orient: str


@dataclass(frozen=True)
class Component:
    name: str
    master: str
    placed: bool = False
    x: int = 0
    y: int = 0
    orient: str = ""


@dataclass(frozen=True)
class Design:
    units: int
    rows: list
    components: list


# reading
def read_component(tokens):
    """A Component from one `- name master [+ ...] ;` statement, or None when it cannot be read."""
    if len(tokens) < 4 or tokens[0] != "-" or tokens[-1] != ";" or {tokens[1], tokens[2]} & {"+", ";", "-"}:
        return None
    groups = []
    for token in tokens[3:-1]:
        if token == "+":
            groups.append([])
        elif not groups:
            return None
        else:
            groups[-1].append(token)

    placement = None
    for group in groups:
        if not group:
            return None
        keyword, arguments = group[0], group[1:]
        if keyword in PLACED or keyword == "UNPLACED":
            if placement is not None:
                return None
            placement = (keyword, arguments)
        elif keyword not in OTHER_ATTRIBUTES:
            return None

    component = Component(tokens[1], tokens[2])
    if placement is None:
        return component
    keyword, arguments = placement
    if keyword == "UNPLACED":
        return component if not arguments else None
    if (len(arguments) != 5 or arguments[0] != "(" or arguments[3] != ")" or arguments[4] not in ORIENTS
            or not all(INTEGER.match(value) for value in arguments[1:3])):
        return None
    return Component(tokens[1], tokens[2], True, int(arguments[1]), int(arguments[2]), arguments[4])


def read_units(line, number, units, faults):
    """The database units of a UNITS line, or `units` as it was with a fault added."""
    match = UNITS_LINE.match(line)
    if not match or int(match.group(1)) == 0:
        faults.append(f"line {number}: cannot read units: {line}")
        return units
    if units is not None:
        faults.append(f"line {number}: a second UNITS line")
        return units
    return int(match.group(1))


def read_def(text):
    """The units, rows and components of a DEF. Anything else in it is not read."""
    faults = []
    units = None
    rows = []
    components = []
    declared = None
    inside = ended = False
    statement, start, statements = [], 0, 0
    seen = set()

    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue

        # components, one statement at a time
        if inside:
            if END_COMPONENTS.match(line):
                if statement:
                    faults.append(f"line {start}: cannot read component: {' '.join(statement)}")
                    statements += 1
                inside, ended = False, True
                continue
            for token in line.split():
                if not statement:
                    start = number
                statement.append(token)
                if token == ";":
                    component = read_component(statement)
                    if component is None:
                        faults.append(f"line {start}: cannot read component: {' '.join(statement)}")
                    else:
                        components.append(component)
                    statement = []
                    statements += 1
            continue

        keyword = line.split()[0]
        seen.add(keyword)
        if keyword == "UNITS":
            units = read_units(line, number, units, faults)
        elif keyword == "ROW":
            match = ROW_LINE.match(line)
            if not match or match.group(5) not in ORIENTS:
                faults.append(f"line {number}: cannot read row: {line}")
            elif int(match.group(7)) == 0:
                faults.append(f"line {number}: row has no site step: {line}")
            else:
                rows.append(Row(match.group(1), int(match.group(3)), int(match.group(4)), int(match.group(7)),
                                match.group(5)))
        elif keyword == "COMPONENTS":
            match = COMPONENTS_LINE.match(line)
            if not match:
                faults.append(f"line {number}: cannot read section start: {line}")
            elif declared is not None:
                faults.append(f"line {number}: a second COMPONENTS section")
            else:
                declared = int(match.group(1))
                inside = True

    if "UNITS" not in seen:
        faults.append("no UNITS DISTANCE MICRONS line")
    if "ROW" not in seen:
        faults.append("no ROW lines")
    if "COMPONENTS" not in seen:
        faults.append("no COMPONENTS section")
    elif declared is not None and not ended:
        faults.append("COMPONENTS section has no END COMPONENTS")
    elif declared is not None and declared != statements:
        faults.append(f"COMPONENTS declares {declared} components and lists {statements}")
    if faults:
        raise DefError(faults)
    return Design(units, rows, components)


# reporting
def microns(value, units):
    return f"{Decimal(value) / units:f}"


def lengths(units):
    """A formatter of database units as '1.23 um'."""
    return lambda value: f"{microns(value, units)} um"


def core_origin(design):
    return min(row.x for row in design.rows), min(row.y for row in design.rows)


def slice_list(slices):
    """'slice 7', 'slices 0-6', 'slices 0-2 and 4-7'."""
    runs = []
    for index in sorted(slices):
        if runs and index == runs[-1][1] + 1:
            runs[-1][1] = index
        else:
            runs.append([index, index])
    parts = [f"{first}" if first == last else f"{first}-{last}" for first, last in runs]
    words = parts[0] if len(parts) == 1 else ", ".join(parts[:-1]) + " and " + parts[-1]
    return ("slice " if len(slices) == 1 else "slices ") + words


def differs(column, what, values, text):
    """A fault when the slices of a column disagree on a value, naming each value's slices."""
    groups = defaultdict(list)
    for index, value in values.items():
        groups[value].append(index)
    if len(groups) < 2:
        return []
    ordered = sorted(groups.items(), key=lambda item: min(item[1]))
    listed = ", ".join(f"{text(value)} in {slice_list(indices)}" for value, indices in ordered)
    return [f"column {column}: {what} ({listed})"]


# checks
def whole_units(value_um, units):
    value = value_um * units
    return int(value) if value == value.to_integral_value() else None


def check_design(design, kit):
    """(faults, summary) for the slice cells and the single-height kit cells of a design, with the kit
    LEF's {macro: Size}. The summary is None when there are faults."""
    units = design.units
    double_row = whole_units(DOUBLE_ROW_UM, units)
    kit_row = whole_units(KIT_ROW_UM, units)
    if double_row is None or kit_row is None:
        return [f"UNITS DISTANCE MICRONS {units} cannot give a {DOUBLE_ROW_UM} um double row and a "
                f"{KIT_ROW_UM} um kit row in whole database units"], None

    slice_faults, slice_summary = check_slices(design, double_row, kit_row)
    kit_faults, kit_cells = check_kit_rows(design, kit, kit_row)
    if slice_faults or kit_faults:
        return slice_faults + kit_faults, None
    origin_x, origin_y = core_origin(design)
    return [], (f"{slice_summary}, {kit_cells} single-height kit cells in the orientation of their kit rows, "
                f"core origin ({microns(origin_x, units)}, {microns(origin_y, units)}) um")


def check_slices(design, double_row, kit_row):
    """(faults, summary) for the slice cells of a design."""
    um = lengths(design.units)

    # core origin and site step
    faults = []
    origin_x, origin_y = core_origin(design)
    first = design.rows[0]
    for row in design.rows:
        if row.step != first.step:
            faults.append(f"{row.name} has a site step of {um(row.step)} and {first.name} one of {um(first.step)}")
    step = first.step

    # slice cells by slice and column
    cells = {}
    names = defaultdict(list)
    for component in design.components:
        match = SLICE_NAME.match(re.sub(r"\\(.)", r"\1", component.name))
        if not match:
            continue
        key = (int(match.group(1)), match.group(2))
        names[key].append(component.name)
        cells[key] = component
    if not cells:
        return faults + ["no slice cells (components named slice<i>_<column>)"], None
    for (index, column), listed in sorted(names.items()):
        if len(listed) > 1:
            faults.append(f"slice {index} has {len(listed)} {column} cells ({', '.join(listed)})")
    for key, component in sorted(cells.items()):
        if not component.placed:
            faults.append(f"{component.name} is not placed")
    placed = {key: component for key, component in cells.items() if component.placed}

    # slice pitch
    slices = sorted({index for index, _ in cells})
    if slices != list(range(len(slices))):
        faults.append(f"slices are not numbered from 0 without gaps ({slice_list(slices)})")
    rows = {}
    for (index, _), component in placed.items():
        rows[index] = min(rows.get(index, component.y), component.y)
    for index, y in sorted(rows.items()):
        if (y - origin_y) % double_row:
            faults.append(f"slice {index}: double row at y {um(y)} is off the slice pitch, {um(y - origin_y)} "
                          f"above the core origin and not a whole number of {um(double_row)} double rows")
        elif 0 in rows and index != 0 and y != rows[0] + index * double_row:
            faults.append(f"slice {index}: double row at y {um(y)} is off the slice pitch, where {index} double "
                          f"rows above slice 0 is y {um(rows[0] + index * double_row)}")
    for (index, column), component in sorted(placed.items()):
        # Only a column named *_upper (the tap of the upper kit row) sits one kit row up. Every other
        # slice cell is a double cell or a cell of the lower kit row.
        height = component.y - rows[index]
        expected = kit_row if column.endswith(UPPER) else 0
        if height != expected:
            faults.append(f"{component.name}: {um(height)} above its slice's double row, off the slice pitch "
                          f"(its column sits at {um(expected)})")

    # site grid
    for key, component in sorted(placed.items()):
        if (component.x - origin_x) % step:
            faults.append(f"{component.name}: x {um(component.x)} is off the site grid, not a whole number of "
                          f"{um(step)} sites from the core origin at x {um(origin_x)}")

    # columns
    columns = sorted({column for _, column in cells})
    for column in columns:
        missing = [index for index in slices if (index, column) not in cells]
        if missing:
            present = [index for index in slices if (index, column) in cells]
            faults.append(f"column {column}: missing from {slice_list(missing)} (found in {slice_list(present)})")
        found = {index: component for (index, name), component in placed.items() if name == column}
        faults += differs(column, "x differs between slices",
                          {index: component.x for index, component in found.items()}, um)
        faults += differs(column, "orientation differs between slices",
                          {index: component.orient for index, component in found.items()}, str)
        faults += differs(column, "height above the slice's double row differs between slices, off the slice pitch",
                          {index: component.y - rows[index] for index, component in found.items()}, um)

    return faults, f"{len(slices)} slices of {len(columns)} columns on the slice pitch and site grid"


def check_kit_rows(design, kit, kit_row):
    """(faults, count) for every placed single-height kit cell against the rails of its kit row."""
    um = lengths(design.units)

    # The rows alternate from an R0 first row, so a first row of any other orientation leaves the
    # rails unknown.
    faults = []
    _, origin_y = core_origin(design)
    for row in design.rows:
        if row.y == origin_y and row.orient != "N":
            faults.append(f"{row.name} at the core origin is {row.orient}, but the kit rows are counted from an "
                          f"N (R0) first row")

    count = 0
    for component in design.components:
        if not component.placed or component.master.startswith(NAME_PREFIX):
            continue
        size = kit.get(component.master)
        if size is None:
            faults.append(f"{component.name}: {component.master} is neither our cell nor in the kit LEF")
            continue
        if size.height != KIT_ROW_UM:
            continue
        count += 1
        offset = component.y - origin_y
        if offset < 0:
            faults.append(f"{component.name}: y {um(component.y)} is below the first kit row at {um(origin_y)}")
            continue
        if offset % kit_row:
            faults.append(f"{component.name}: y {um(component.y)} is not on a kit row, {um(offset)} above the core "
                          f"origin and not a whole number of {um(kit_row)} kit rows")
            continue
        row = offset // kit_row
        allowed, side = (VGND_BELOW, "below") if row % 2 == 0 else (VGND_ABOVE, "above")
        if component.orient not in allowed:
            faults.append(f"{component.name}: {component.master} is {component.orient} on kit row {row} "
                          f"(y {um(component.y)}), which has VGND {side}, so it must be {' or '.join(allowed)}")
    return faults, count


@lru_cache(maxsize=4)
def kit_sizes(path, stamp):
    """The kit LEF's sizes, read once for each state of the file (its stamp), because a test run checks
    many DEFs against the same 68,000-line LEF."""
    return read_sizes(path)


def read_kit(kit=None):
    """(sizes, faults) of the kit LEF, FLOW_HOME's unless `kit` names one. sizes is None on a fault."""
    try:
        kit = Path(kit) if kit else kit_lef()
        stat = kit.stat()
        return kit_sizes(kit.resolve(), (stat.st_mtime_ns, stat.st_size)), []
    except OSError as problem:
        return None, [f"{kit}: cannot be read ({problem})"]
    except LefError as problem:
        return None, list(problem.faults)


def check_def(path, kit=None):
    """(faults, summary) for a DEF file against the kit LEF (FLOW_HOME's unless `kit` names one), with
    the file named in every fault of reading."""
    faults = []
    try:
        text = Path(path).read_text(encoding="utf-8")
        design = read_def(text)
    except (OSError, UnicodeDecodeError) as problem:
        faults.append(f"{path}: cannot be read ({problem})")
    except DefError as problem:
        faults += [f"{path}: {fault}" for fault in problem.args[0]]

    sizes, problems = read_kit(kit)
    faults += problems

    if faults:
        return faults, None
    return check_design(design, sizes)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m efslice.datapath.pitch",
                                     description="Check the slice cells of a placed DEF against the slice pitch, "
                                                 "the site grid and their columns, and the orientation of its "
                                                 "single-height kit cells against their kit rows.")
    parser.add_argument("def_file", metavar="DEF")
    parser.add_argument("--kit-lef", help="the kit's cell LEF (default: the sky130hd platform's in FLOW_HOME)")
    arguments = parser.parse_args(argv)
    path = arguments.def_file

    faults, summary = check_def(path, arguments.kit_lef)
    for fault in faults:
        print(f"pitch: {fault}")
    if faults:
        return 1
    print(f"{path}: {summary}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
