"""Met1 power rails of a floorplan DEF against the kit rows and the double rows."""
import argparse
import sys
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

from .pitch import (DOUBLE_ROW_UM, KIT_ROW_UM, ORIENTS, ROW_LINE, DefError, lengths, microns, read_units,
                    whole_units)

RAIL_LAYER = "met1"
SITE_HEIGHTS = {"unithd": KIT_ROW_UM, "efslice_dh": DOUBLE_ROW_UM}
USES = {"SIGNAL", "POWER", "GROUND", "CLOCK", "TIEOFF", "ANALOG", "SCAN", "RESET"}
SHAPES = {"RING", "PADRING", "BLOCKRING", "STRIPE", "FOLLOWPIN", "IOWIRE", "COREWIRE", "BLOCKWIRE",
          "BLOCKAGEWIRE", "FILLWIRE", "FILLWIREOPC", "DRCFILL"}
ROUTING = {"COVER", "FIXED", "ROUTED"}
VIA_RULE_VALUES = {"VIARULE": 1, "CUTSIZE": 2, "LAYERS": 3, "CUTSPACING": 2, "ENCLOSURE": 4, "ROWCOL": 2, "ORIGIN": 2,
                   "OFFSET": 4, "PATTERN": 1}
VIA_RULE_NEEDS = ("CUTSIZE", "LAYERS", "CUTSPACING", "ENCLOSURE")
SECTIONS = {"VIAS": "vias", "SPECIALNETS": "special nets"}
ONE_VALUE = {"SOURCE", "ORIGINAL", "PATTERN", "ESTCAP", "WEIGHT", "VOLTAGE"}
RESERVED = {"(", ")", "+", ";", "-", "NEW", "MASK", "*"}


@dataclass(frozen=True)
class Row:
    name: str
    site: str
    x: int
    y: int
    count: int
    step: int
    line: int


@dataclass(frozen=True)
class Shape:
    """A rectangle of metal on the rail layer. A horizontal one has its centre line in `y`, others None."""
    net: str
    left: Decimal
    bottom: Decimal
    right: Decimal
    top: Decimal
    y: Decimal | None
    width: int
    line: int

    def touches(self, other):
        return (self.left <= other.right and other.left <= self.right and self.bottom <= other.top
                and other.bottom <= self.top)


def segment(net, start, end, width, line):
    """The Shape of a wire from start to end. Special wires end flush with their points."""
    half = Decimal(width) / 2
    (x1, y1), (x2, y2) = start, end
    if y1 == y2 and x1 != x2:
        return Shape(net, Decimal(min(x1, x2)), y1 - half, Decimal(max(x1, x2)), y1 + half, Decimal(y1), width, line)
    return Shape(net, x1 - half, Decimal(min(y1, y2)), x1 + half, Decimal(max(y1, y2)), None, width, line)


# Orientations as OpenDB reads them from a DEF (FE is MYR90, FW is MXR90)
TURNS = {"N": lambda x, y: (x, y), "W": lambda x, y: (-y, x), "S": lambda x, y: (-x, -y),
         "E": lambda x, y: (y, -x), "FN": lambda x, y: (-x, y), "FS": lambda x, y: (x, -y),
         "FE": lambda x, y: (-y, -x), "FW": lambda x, y: (y, x)}


@dataclass(frozen=True)
class Via:
    """A via of the VIAS section with its rail-layer rectangles about its origin, (left, bottom, right, top)."""
    name: str
    rectangles: tuple
    line: int


@dataclass(frozen=True)
class Placement:
    """A via placed in special wiring, `columns` by `rows` copies `step` apart."""
    net: str
    via: str
    orient: str
    x: int
    y: int
    line: int
    columns: int = 1
    rows: int = 1
    step: tuple = (0, 0)


def placed(via, placement):
    """The rail-layer Shapes of every copy of a placed via."""
    turn = TURNS[placement.orient]
    shapes = []
    for left, bottom, right, top in via.rectangles:
        corners = [turn(left, bottom), turn(right, top)]
        xs, ys = [x for x, _ in corners], [y for _, y in corners]
        for column in range(placement.columns):
            for row in range(placement.rows):
                x = placement.x + column * placement.step[0]
                y = placement.y + row * placement.step[1]
                shapes.append(Shape(placement.net, Decimal(x + min(xs)), Decimal(y + min(ys)), Decimal(x + max(xs)),
                                    Decimal(y + max(ys)), None, max(ys) - min(ys), placement.line))
    return shapes


@dataclass(frozen=True)
class SpecialNet:
    name: str
    use: str
    line: int


@dataclass(frozen=True)
class Floorplan:
    units: int
    rows: list
    nets: list
    shapes: list


class Unreadable(Exception):
    """One statement that could not be read, at the line of the token where reading stopped."""

    def __init__(self, line, message):
        super().__init__(message)
        self.line = line


# reading special nets
class Statement:
    """The tokens of one `- net ... ;` statement with the line of each."""

    def __init__(self, tokens):
        self.tokens = tokens
        self.index = 0

    def peek(self, ahead=0):
        index = self.index + ahead
        return self.tokens[index][0] if index < len(self.tokens) else None

    def line(self):
        return self.tokens[max(self.index - 1, 0)][1]

    def fault(self, message, found=True):
        """Unreadable at the line of the last token read, naming the next token when `found`."""
        if found:
            token = self.peek()
            message += f", found {token}" if token is not None else ", found the end"
            if token is not None and self.tokens[self.index][1] != self.line():
                message += f" on line {self.tokens[self.index][1]}"
        return Unreadable(self.line(), message)

    def take(self, what="a value"):
        token = self.peek()
        if token is None or token in RESERVED:
            raise self.fault(f"expected {what}")
        self.index += 1
        return token

    def expect(self, token):
        if self.peek() != token:
            raise self.fault(f"expected '{token}'")
        self.index += 1

    def number(self, what):
        token = self.peek()
        try:
            value = int(token)
        except (TypeError, ValueError):
            raise self.fault(f"expected {what}") from None
        self.index += 1
        return value

    def point(self, previous=None):
        """(x, y) of `( x y [extension] )`, where * repeats the previous point's value."""
        self.expect("(")
        values = []
        while self.peek() not in (")", None) and len(values) < 3:
            token = self.peek()
            if token == "*" and previous is not None and len(values) < 2:
                values.append(previous[len(values)])
                self.index += 1
            else:
                values.append(self.number("a coordinate" if len(values) < 2 else "an extension or ')'"))
        self.expect(")")
        if len(values) < 2:
            raise self.fault("a point needs x and y", found=False)
        return values[0], values[1]


def read_wiring(statement, net, shapes, placements):
    """One COVER, FIXED, ROUTED or SHIELD wiring: segments joined by NEW, each a layer, a width, an
    optional shape and style, and a path of points and vias."""
    while True:
        layer = statement.take("a layer")
        width = statement.number("a width")
        while statement.peek() == "+" and statement.peek(1) in ("SHAPE", "STYLE"):
            statement.index += 1
            if statement.take() == "SHAPE":
                shape = statement.take("a shape")
                if shape not in SHAPES:
                    raise statement.fault(f"unknown shape {shape}", found=False)
            else:
                statement.number("a style")

        previous = statement.point()
        while True:
            token = statement.peek()
            if token == "(":
                point = statement.point(previous)
                if layer == RAIL_LAYER and point != previous:
                    if point[0] != previous[0] and point[1] != previous[1]:
                        raise statement.fault(f"a diagonal {RAIL_LAYER} wire cannot be checked against the rails",
                                              found=False)
                    shapes.append(segment(net, previous, point, width, statement.line()))
                previous = point
            elif token == "MASK":
                statement.index += 1
                statement.number("a mask number")
            elif token not in RESERVED and token is not None:
                read_via(statement, net, previous, placements)
                # The path would go on in the via's other layer, which only the via's definition gives.
                if statement.peek() == "(":
                    raise statement.fault("a path that goes on after a via cannot be checked against the rails",
                                          found=False)
            else:
                break

        if statement.peek() != "NEW":
            return
        statement.index += 1


def read_via(statement, net, point, placements):
    """`via [orient] [DO n BY n STEP x y]` at the last point of a path."""
    name = statement.take("a via")
    line = statement.line()
    orient = "N"
    if statement.peek() in ORIENTS:
        orient = statement.take()
    columns = rows = 1
    step = (0, 0)
    if statement.peek() == "DO":
        statement.index += 1
        columns = statement.number("a column count")
        statement.expect("BY")
        rows = statement.number("a row count")
        statement.expect("STEP")
        step = statement.number("a column step"), statement.number("a row step")
        if columns < 1 or rows < 1:
            raise statement.fault(f"a via array of {columns} by {rows}", found=False)
    placements.append(Placement(net, name, orient, point[0], point[1], line, columns, rows, step))


def read_polygon(statement):
    """Read a POLYGON's layer and points, failing on one of the rail layer, which is not judged."""
    line = statement.line()
    layer = statement.take("a layer")
    read_mask(statement)
    corners = [statement.point()]
    while statement.peek() == "(":
        corners.append(statement.point(corners[-1]))
    if len(corners) < 3:
        raise Unreadable(line, "a polygon needs three points")
    if layer == RAIL_LAYER:
        raise Unreadable(line, f"a {RAIL_LAYER} polygon cannot be checked against the rails")


def read_mask(statement):
    if statement.peek() == "+" and statement.peek(1) == "MASK":
        statement.index += 2
        statement.number("a mask number")


def read_special_net(tokens):
    """(SpecialNet, [Shape], [Placement]) from the tokens of one statement, or Unreadable."""
    statement = Statement(tokens)
    statement.expect("-")
    name = statement.take("a net name")
    line = tokens[0][1]

    # connections
    while statement.peek() == "(":
        statement.index += 1
        if statement.peek() == "*":
            statement.index += 1
        else:
            statement.take("an instance, PIN or *")
        statement.take("a pin")
        if statement.peek() == "+":
            statement.index += 1
            statement.expect("SYNTHESIZED")
        statement.expect(")")

    use = None
    shapes, placements = [], []
    while statement.peek() == "+":
        statement.index += 1
        keyword = statement.take("a keyword")
        if keyword in ROUTING:
            read_wiring(statement, name, shapes, placements)
        elif keyword == "SHIELD":
            statement.take("a shielded net")
            read_wiring(statement, name, shapes, placements)
        elif keyword == "RECT":
            layer = statement.take("a layer")
            read_mask(statement)
            (x1, y1), (x2, y2) = statement.point(), statement.point()
            if layer == RAIL_LAYER:
                centre = Decimal(y1 + y2) / 2 if abs(x2 - x1) > abs(y2 - y1) else None
                shapes.append(Shape(name, Decimal(min(x1, x2)), Decimal(min(y1, y2)), Decimal(max(x1, x2)),
                                    Decimal(max(y1, y2)), centre, abs(y2 - y1), statement.line()))
        elif keyword == "POLYGON":
            read_polygon(statement)
        elif keyword == "VIA":
            via = statement.take("a via")
            read_mask(statement)
            orient = statement.take() if statement.peek() in ORIENTS else "N"
            while True:
                x, y = statement.point()
                placements.append(Placement(name, via, orient, x, y, statement.line()))
                if statement.peek() != "(":
                    break
        elif keyword == "USE":
            if use is not None:
                raise statement.fault("a second USE", found=False)
            use = statement.take("a use")
            if use not in USES:
                raise statement.fault(f"unknown use {use}", found=False)
        elif keyword in ONE_VALUE:
            statement.take()
        elif keyword == "FIXEDBUMP":
            pass
        elif keyword == "PROPERTY":
            statement.take("a property")
            while statement.peek() not in ("+", ";", None):
                statement.index += 1
        else:
            raise statement.fault(f"unknown keyword {keyword}", found=False)

    statement.expect(";")
    if statement.peek() is not None:
        raise statement.fault("more after the end of the statement")
    return SpecialNet(name, use, line), shapes, placements


# reading vias
def via_rule_rectangles(values, line):
    """The rail-layer rectangles of a via generated from a rule: the cut array centred on the origin, grown by
    the layer's enclosure, then moved by ORIGIN and by the layer's OFFSET."""
    missing = [keyword for keyword in VIA_RULE_NEEDS if keyword not in values]
    if missing:
        raise Unreadable(line, f"a VIARULE via needs {', '.join(missing)}")
    bottom_layer, _, top_layer = values["LAYERS"]
    if RAIL_LAYER not in (bottom_layer, top_layer):
        return ()
    cut_x, cut_y = values["CUTSIZE"]
    space_x, space_y = values["CUTSPACING"]
    rows, columns = values.get("ROWCOL", (1, 1))
    origin_x, origin_y = values.get("ORIGIN", (0, 0))
    offsets = values.get("OFFSET", (0, 0, 0, 0))
    enclosures = values["ENCLOSURE"]
    side = 0 if bottom_layer == RAIL_LAYER else 2
    enclosure_x, enclosure_y = enclosures[side:side + 2]
    offset_x, offset_y = offsets[side:side + 2]

    half_x = Decimal(columns * cut_x + (columns - 1) * space_x) / 2 + enclosure_x
    half_y = Decimal(rows * cut_y + (rows - 1) * space_y) / 2 + enclosure_y
    centre_x, centre_y = origin_x + offset_x, origin_y + offset_y
    return ((centre_x - half_x, centre_y - half_y, centre_x + half_x, centre_y + half_y),)


def read_via_definition(tokens):
    """A Via from the tokens of one `- name ... ;` statement of the VIAS section, or Unreadable."""
    statement = Statement(tokens)
    statement.expect("-")
    name = statement.take("a via name")
    line = tokens[0][1]

    values = {}
    rectangles = []
    shapes = False
    while statement.peek() == "+":
        statement.index += 1
        keyword = statement.take("a keyword")
        if keyword in VIA_RULE_VALUES:
            if keyword in values:
                raise statement.fault(f"a second {keyword}", found=False)
            if keyword in ("VIARULE", "PATTERN"):
                values[keyword] = statement.take(f"a {keyword.lower()} name")
            elif keyword == "LAYERS":
                values[keyword] = tuple(statement.take("a layer") for _ in range(3))
            else:
                values[keyword] = tuple(statement.number(f"a {keyword} value")
                                        for _ in range(VIA_RULE_VALUES[keyword]))
                if keyword in ("CUTSIZE", "ROWCOL") and min(values[keyword]) < 1:
                    raise statement.fault(f"{keyword} must be at least 1", found=False)
                if keyword in ("CUTSPACING", "ENCLOSURE") and min(values[keyword]) < 0:
                    raise statement.fault(f"{keyword} cannot be negative", found=False)
        elif keyword == "RECT":
            shapes = True
            layer = statement.take("a layer")
            read_mask(statement)
            (x1, y1), (x2, y2) = statement.point(), statement.point()
            if layer == RAIL_LAYER:
                rectangles.append((min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))
        elif keyword == "POLYGON":
            shapes = True
            read_polygon(statement)
        else:
            raise statement.fault(f"unknown keyword {keyword}", found=False)

    statement.expect(";")
    if statement.peek() is not None:
        raise statement.fault("more after the end of the statement")
    if values and "VIARULE" not in values:
        raise Unreadable(line, f"{', '.join(values)} without VIARULE")
    if values and shapes:
        raise Unreadable(line, "a via has either a VIARULE or shapes, not both")
    if not values and not shapes:
        raise Unreadable(line, "a via needs a VIARULE or shapes")
    if values:
        rectangles = via_rule_rectangles(values, line)
    return Via(name, tuple(rectangles), line)


# reading the DEF
def read_floorplan(text):
    """The units, rows, special nets and rail-layer shapes of a DEF, the vias of its special wiring among
    them. Only the UNITS line, the ROW lines and the VIAS and SPECIALNETS sections are read."""
    faults = []
    units = None
    rows, nets, shapes, placements = [], [], [], []
    vias, unreadable_vias = {}, set()
    starts = {section: 0 for section in SECTIONS}
    declared = dict.fromkeys(SECTIONS)
    listed = {section: 0 for section in SECTIONS}
    ended = set()
    inside = None
    tokens = []

    def close(section, tokens):
        listed[section] += 1
        name = tokens[1][0] if len(tokens) > 1 else tokens[0][0]
        try:
            if section == "VIAS":
                via = read_via_definition(tokens)
            else:
                net, found, found_placements = read_special_net(tokens)
        except Unreadable as problem:
            kind = "via" if section == "VIAS" else "special net"
            faults.append(f"line {problem.line}: cannot read {kind} {name} ({problem})")
            if section == "VIAS":
                unreadable_vias.add(name)
            return
        if section == "SPECIALNETS":
            nets.append(net)
            shapes.extend(found)
            placements.extend(found_placements)
        elif via.name in vias:
            faults.append(f"line {via.line}: a second via {via.name} (first on line {vias[via.name].line})")
        else:
            vias[via.name] = via

    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue

        # vias and special nets, one statement at a time
        if inside:
            if line.split() == ["END", inside]:
                if tokens:
                    close(inside, tokens)
                    tokens = []
                ended.add(inside)
                inside = None
                continue
            if not tokens and not line.startswith("- "):
                faults.append(f"line {number}: cannot read {SECTIONS[inside]}: {line}")
                continue
            for token in line.split():
                tokens.append((token, number))
                if token == ";":
                    close(inside, tokens)
                    tokens = []
            continue

        keyword = line.split()[0]
        if keyword == "UNITS":
            units = read_units(line, number, units, faults)
        elif keyword == "ROW":
            match = ROW_LINE.match(line)
            if not match or match.group(5) not in ORIENTS:
                faults.append(f"line {number}: cannot read row: {line}")
            else:
                rows.append(Row(match.group(1), match.group(2), int(match.group(3)), int(match.group(4)),
                                int(match.group(6)), int(match.group(7)), number))
        elif keyword in SECTIONS:
            starts[keyword] += 1
            parts = line.split()
            if len(parts) != 3 or not parts[1].isdigit() or parts[2] != ";":
                faults.append(f"line {number}: cannot read section start: {line}")
            elif starts[keyword] > 1:
                faults.append(f"line {number}: a second {keyword} section")
            else:
                declared[keyword] = int(parts[1])
            if starts[keyword] == 1:
                inside = keyword

    if units is None:
        faults.append("no UNITS DISTANCE MICRONS line")
    if not rows:
        faults.append("no ROW lines")
    if not starts["SPECIALNETS"]:
        faults.append("no SPECIALNETS section")
    for section, noun in SECTIONS.items():
        if not starts[section]:
            continue
        if section not in ended:
            faults.append(f"{section} section has no END {section}")
        elif declared[section] is not None and declared[section] != listed[section]:
            faults.append(f"{section} declares {declared[section]} {noun.split()[-1]} and lists {listed[section]}")

    # A via that the technology LEF defines would also be legal here, but we read no LEF.
    for placement in placements:
        if placement.via in vias:
            shapes.extend(placed(vias[placement.via], placement))
        elif placement.via not in unreadable_vias:
            faults.append(f"line {placement.line}: via {placement.via} on {placement.net} is not defined in VIAS, "
                          f"so its {RAIL_LAYER} cannot be checked against the rails")

    if faults:
        raise DefError(faults)
    return Floorplan(units, rows, nets, shapes)


# checks
def supply_net(nets, use):
    """(net name, faults) for the one special net of a use."""
    found = [net for net in nets if net.use == use]
    if len(found) == 1:
        return found[0].name, []
    if not found:
        return None, [f"no special net has USE {use}"]
    listed = ", ".join(f"{net.name} (line {net.line})" for net in found)
    return None, [f"{len(found)} special nets have USE {use}: {listed}"]


def covered(wires, left, right):
    """The parts of [left, right] that no wire covers, as (start, end) pairs."""
    gaps = []
    reached = left
    for wire in sorted(wires, key=lambda wire: wire.left):
        if wire.left > reached:
            gaps.append((reached, min(wire.left, right)))
        reached = max(reached, wire.right)
        if reached >= right:
            break
    if reached < right:
        gaps.append((reached, right))
    return [gap for gap in gaps if gap[0] < gap[1]]


def check_floorplan(floorplan):
    """(faults, summary) for the rail-layer shapes of a floorplan. The summary is None when there are faults."""
    units = floorplan.units
    um = lengths(units)
    double_row = whole_units(DOUBLE_ROW_UM, units)
    kit_row = whole_units(KIT_ROW_UM, units)
    if double_row is None or kit_row is None:
        return [f"UNITS DISTANCE MICRONS {units} cannot give a {DOUBLE_ROW_UM} um double row and a "
                f"{KIT_ROW_UM} um kit row in whole database units"], None

    ground, faults = supply_net(floorplan.nets, "GROUND")
    power, power_faults = supply_net(floorplan.nets, "POWER")
    faults += power_faults

    # core from the rows
    heights = {}
    for row in floorplan.rows:
        if row.site not in SITE_HEIGHTS:
            faults.append(f"line {row.line}: {row.name} has site {row.site}, whose height is not known "
                          f"(only {', '.join(SITE_HEIGHTS)})")
        else:
            heights[row] = whole_units(SITE_HEIGHTS[row.site], units)
    if faults:
        return faults, None
    bottom = min(row.y for row in floorplan.rows)
    top = max(row.y + heights[row] for row in floorplan.rows)
    left = min(row.x for row in floorplan.rows)
    right = max(row.x + row.count * row.step for row in floorplan.rows)
    # A double row has ground on both edges, so it must start on a ground rail.
    for row in floorplan.rows:
        grid = double_row if heights[row] == double_row else kit_row
        if (row.y - bottom) % grid:
            faults.append(f"line {row.line}: {row.name} ({row.site}) at y {um(row.y)} is {um(row.y - bottom)} above "
                          f"the core bottom, not a whole number of {um(grid)} rows")
    if (top - bottom) % double_row:
        faults.append(f"core from y {um(bottom)} to {um(top)} is {um(top - bottom)} high, not a whole number of "
                      f"{um(double_row)} double rows")
    if faults:
        return faults, None

    # rail-layer shapes centred on a kit-row boundary
    nets = {True: ground, False: power}
    kinds = {True: "ground", False: "power"}
    rails = {}
    misplaced = []
    for shape in floorplan.shapes:
        if shape.y is None or (shape.y - bottom) % kit_row:
            continue
        is_ground = (shape.y - bottom) % double_row == 0
        if shape.net != nets[is_ground]:
            faults.append(f"line {shape.line}: {RAIL_LAYER} rail at y {um(shape.y)} is on {shape.net}, where the "
                          f"{kinds[is_ground]} net {nets[is_ground]} belongs")
            misplaced.append(shape)
        elif shape.width > 0:
            rails.setdefault(int(shape.y), []).append(shape)

    # every other shape clear of the rails of other nets
    for shape in floorplan.shapes:
        if shape in misplaced:
            continue
        for y, found in sorted(rails.items()):
            touched = [rail for rail in found if rail.net != shape.net and rail.touches(shape)]
            if touched:
                kind = kinds[(y - bottom) % double_row == 0]
                corners = [microns(value, units) for value in (shape.left, shape.bottom, shape.right, shape.top)]
                faults.append(f"line {shape.line}: {RAIL_LAYER} shape on {shape.net} from ({corners[0]}, {corners[1]}) "
                              f"to ({corners[2]}, {corners[3]}) um touches the {kind} rail on {touched[0].net} at "
                              f"y {um(y)} (line {touched[0].line})")

    # every boundary covered from the core's left edge to its right
    counts = {True: 0, False: 0}
    for y in range(bottom, top + 1, kit_row):
        is_ground = (y - bottom) % double_row == 0
        found = rails.get(y, [])
        if not found:
            faults.append(f"no {RAIL_LAYER} rail on the {kinds[is_ground]} net {nets[is_ground]} at y {um(y)}")
            continue
        gaps = covered(found, left, right)
        if gaps:
            listed = ", ".join(f"{um(start)} to {um(end)}" for start, end in gaps)
            faults.append(f"{RAIL_LAYER} rail on {nets[is_ground]} at y {um(y)} leaves x {listed} of the core "
                          f"({um(left)} to {um(right)}) without a rail")
            continue
        counts[is_ground] += 1

    if faults:
        return faults, None
    return [], (f"{counts[True]} ground rails on {ground} and {counts[False]} power rails on {power} in {RAIL_LAYER}, "
                f"core bottom {um(bottom)} and top {um(top)}")


def check_def(path):
    """(faults, summary) for a DEF file, every fault naming the file."""
    try:
        text = Path(path).read_text(encoding="utf-8")
        floorplan = read_floorplan(text)
    except (OSError, UnicodeDecodeError) as problem:
        return [f"{path}: cannot be read ({problem})"], None
    except DefError as problem:
        return [f"{path}: {fault}" for fault in problem.args[0]], None
    faults, summary = check_floorplan(floorplan)
    return [f"{path}: {fault}" for fault in faults], summary


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m efslice.datapath.rails",
                                     description="Check that every kit-row boundary of a floorplan DEF carries a "
                                                 f"{RAIL_LAYER} rail, ground on the double-row boundaries and power "
                                                 "between them.")
    parser.add_argument("def_file", metavar="DEF")
    path = parser.parse_args(argv).def_file

    faults, summary = check_def(path)
    for fault in faults:
        print(f"rails: {fault}")
    if faults:
        return 1
    print(f"{path}: {summary}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
