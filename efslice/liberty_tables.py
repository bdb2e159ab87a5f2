"""Cells, pins and lookup tables read from a Liberty file."""

import bisect
import re
from dataclasses import dataclass, field
from pathlib import Path

TIMING_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")
TEMPLATE_GROUPS = ("lu_table_template", "power_lut_template")
LIBRARY_NUMBERS = ("nom_voltage", "nom_temperature", "nom_process")
UNIT_ATTRIBUTES = ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit",
                   "pulling_resistance_unit")
PIN_NUMBERS = ("capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance")

# Whitespace, comments and backslash line continuations are skipped ahead of every token. The last
# alternative catches any character that starts no token, such as an unterminated string.
TOKEN = re.compile(r"""
    \s*(?:(?:\\[ \t]*\r?\n|/\*.*?\*/)\s*)*
    (?:
        "([^"\\\n]*(?:\\.[^"\\\n]*)*)"
      | ([{}();:,])
      | ((?:[^\s{}();:,"\\/]|/(?!\*))[^\s{}();:,"\\/]*(?:/(?!\*)[^\s{}();:,"\\/]*)*)
      | (.)
      | \Z
    )""", re.VERBOSE | re.DOTALL)
CONTINUATION = re.compile(r"\\\r?\n")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")

STRING, SYMBOL, WORD = 1, 2, 3


class LibertyError(ValueError):
    pass


@dataclass(frozen=True)
class Table:
    index_1: tuple
    index_2: tuple
    values: tuple
    template: str = ""
    where: str = field(default="", compare=False)


@dataclass(frozen=True)
class Template:
    name: str
    variables: tuple
    index_1: tuple
    index_2: tuple


@dataclass
class TimingArc:
    related_pin: str
    timing_sense: str
    timing_type: str
    tables: dict


@dataclass
class PowerArc:
    related_pin: str
    tables: dict
    when: str = None


@dataclass
class Pin:
    name: str
    direction: str
    function: str = None
    capacitance: float = None
    rise_capacitance: float = None
    fall_capacitance: float = None
    max_capacitance: float = None
    timing: list = field(default_factory=list)
    internal_power: list = field(default_factory=list)


@dataclass
class Cell:
    name: str
    area: float
    cell_leakage_power: float
    leakage: list
    pins: dict


@dataclass
class Library:
    name: str
    path: Path
    attributes: dict
    units: dict
    templates: dict
    cells: dict


# Tokens and groups

class Source:
    def __init__(self, path, text):
        self.path = path
        self.text = text
        self.newlines = None

    def line(self, offset):
        if self.newlines is None:
            self.newlines = [match.start() for match in re.finditer("\n", self.text)]
        return bisect.bisect_left(self.newlines, offset) + 1

    def error(self, offset, message):
        return LibertyError(f"{self.path}:{self.line(offset)}: {message}")


def tokenize(source):
    text = source.text
    kinds, texts, offsets = [], [], []
    position = 0
    match = TOKEN.match
    while True:
        found = match(text, position)
        string, symbol, word, stray = found.groups()
        if found.lastindex is None:
            break
        if stray is not None:
            start = found.start(4)
            if stray == '"':
                raise source.error(start, "unterminated string")
            if text.startswith("/*", start):
                raise source.error(start, "unterminated comment")
            raise source.error(start, f"unexpected character {stray!r}")
        if string is not None:
            kinds.append(STRING)
            texts.append(CONTINUATION.sub("", string) if "\\" in string else string)
            offsets.append(found.start(1) - 1)
        elif symbol is not None:
            kinds.append(SYMBOL)
            texts.append(symbol)
            offsets.append(found.start(2))
        else:
            kinds.append(WORD)
            texts.append(word)
            offsets.append(found.start(3))
        position = found.end()
    offsets.append(len(text))
    return kinds, texts, offsets


@dataclass
class Group:
    kind: str
    names: list
    offset: int
    simple: dict = field(default_factory=dict)
    complex: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)


class Parser:
    def __init__(self, source, cells):
        self.source = source
        self.kinds, self.texts, self.offsets = tokenize(source)
        self.index = 0
        self.cells = cells

    def fail(self, message, index=None):
        index = self.index if index is None else index
        return self.source.error(self.offsets[min(index, len(self.offsets) - 1)], message)

    def at_end(self):
        return self.index >= len(self.texts)

    def peek(self):
        return None if self.at_end() else self.texts[self.index]

    def expect_symbol(self, symbol):
        if self.at_end():
            raise self.fail(f"expected '{symbol}', found the end of the file")
        if self.kinds[self.index] != SYMBOL or self.texts[self.index] != symbol:
            raise self.fail(f"expected '{symbol}', found {self.texts[self.index]!r}")
        self.index += 1

    def name(self, what="a name"):
        if self.at_end() or self.kinds[self.index] == SYMBOL:
            found = "the end of the file" if self.at_end() else repr(self.texts[self.index])
            raise self.fail(f"expected {what}, found {found}")
        self.index += 1
        return self.texts[self.index - 1]

    def arguments(self):
        """Comma-separated arguments between parentheses; the '(' is already taken."""
        arguments, parts = [], []
        while True:
            if self.at_end():
                raise self.fail("unclosed '('")
            kind, text = self.kinds[self.index], self.texts[self.index]
            self.index += 1
            if kind == SYMBOL and text == ")":
                if parts:
                    arguments.append("".join(parts))
                elif arguments:
                    raise self.fail("empty argument", self.index - 1)
                return arguments
            if kind == SYMBOL and text == ",":
                if not parts:
                    raise self.fail("empty argument", self.index - 1)
                arguments.append("".join(parts))
                parts = []
            elif kind == SYMBOL and text in "{}(;":
                raise self.fail(f"unexpected {text!r} in an argument list", self.index - 1)
            else:
                parts.append(text)

    def library(self):
        if self.at_end():
            raise LibertyError(f"{self.source.path}: empty file")
        start = self.index
        kind = self.name()
        if kind != "library":
            raise self.fail(f"expected a library group, found {kind!r}", start)
        self.expect_symbol("(")
        group = Group(kind, self.arguments(), self.offsets[start])
        self.expect_symbol("{")
        self.body(group, top=True)
        if not self.at_end():
            raise self.fail(f"text after the library group: {self.texts[self.index]!r}")
        return group

    def body(self, group, top=False):
        while True:
            if self.at_end():
                raise self.source.error(group.offset, f"group {group.kind} ({', '.join(group.names)}) "
                                                      "is not closed by the end of the file")
            if self.kinds[self.index] == SYMBOL and self.texts[self.index] == "}":
                self.index += 1
                return
            start = self.index
            name = self.name()
            following = self.peek()
            if following == ":":
                self.index += 1
                value = self.name(f"a value for {name}")
                self.expect_symbol(";")
                group.simple.setdefault(name, []).append((value, self.offsets[start]))
                continue
            if following != "(":
                raise self.fail(f"expected ':' or '(' after {name!r}")
            self.index += 1
            arguments = self.arguments()
            if self.peek() == ";":
                self.index += 1
                group.complex.setdefault(name, []).append((arguments, self.offsets[start]))
                continue
            self.expect_symbol("{")
            if top and name == "cell" and self.cells is not None and not set(arguments) & self.cells:
                self.skip(start)
                continue
            child = Group(name, arguments, self.offsets[start])
            self.body(child)
            group.groups.append(child)

    def skip(self, start):
        depth = 1
        kinds, texts = self.kinds, self.texts
        index = self.index
        while depth:
            if index >= len(texts):
                raise self.fail(f"group {texts[start]} ({', '.join(self.texts[start + 2:self.index - 2])}) "
                                "is not closed by the end of the file", start)
            if kinds[index] == SYMBOL:
                if texts[index] == "{":
                    depth += 1
                elif texts[index] == "}":
                    depth -= 1
            index += 1
        self.index = index


# Attributes

class Reader:
    def __init__(self, source):
        self.source = source

    def fail(self, group, message):
        return self.source.error(group.offset, message)

    def attribute(self, group, name, required=False):
        entries = group.simple.get(name, [])
        if len(entries) > 1:
            raise self.source.error(entries[1][1], f"{name} given twice in {group.kind}")
        if not entries:
            if required:
                raise self.fail(group, f"{group.kind} ({', '.join(group.names)}) has no {name}")
            return None
        return entries[0][0]

    def number(self, group, name, required=False):
        text = self.attribute(group, name, required)
        if text is None:
            return None
        return self.to_number(text, group.simple[name][0][1], name)

    def to_number(self, text, offset, what):
        if not NUMBER.fullmatch(text.strip()):
            raise self.source.error(offset, f"{what}: {text!r} is not a number")
        return float(text)

    def numbers(self, text, offset, what):
        items = [item.strip() for item in text.split(",")]
        return tuple(self.to_number(item, offset, what) for item in items)

    def complex_one(self, group, name):
        entries = group.complex.get(name, [])
        if len(entries) > 1:
            raise self.source.error(entries[1][1], f"{name} given twice in {group.kind}")
        return entries[0] if entries else None

    def index(self, group, name, where=None):
        entry = self.complex_one(group, name)
        if entry is None:
            return None
        arguments, offset = entry
        if len(arguments) != 1:
            raise self.source.error(offset, f"{name} takes one quoted list")
        what = f"{where} {name}" if where else name
        values = self.numbers(arguments[0], offset, what)
        if any(later <= earlier for earlier, later in zip(values, values[1:])):
            raise self.source.error(offset, f"{what} does not increase: {arguments[0]}")
        return values

    def template(self, group):
        if len(group.names) != 1:
            raise self.fail(group, f"{group.kind} takes one name")
        variables = tuple(self.attribute(group, f"variable_{n}") for n in (1, 2, 3))
        return Template(group.names[0], tuple(name for name in variables if name is not None),
                        self.index(group, "index_1") or (), self.index(group, "index_2") or ())

    def table(self, group, templates, where):
        template_name = group.names[0] if group.names else ""
        template = templates.get(template_name)
        index_1 = self.index(group, "index_1", where)
        index_2 = self.index(group, "index_2", where)
        if template is None and template_name != "scalar" and (index_1 is None or index_2 is None):
            raise self.fail(group, f"{where}: template {template_name!r} is not in the library")
        if index_1 is None:
            index_1 = template.index_1 if template else ()
        if index_2 is None:
            index_2 = template.index_2 if template else ()
        entry = self.complex_one(group, "values")
        if entry is None:
            raise self.fail(group, f"{where}: no values")
        rows, offset = entry
        values = tuple(self.numbers(row, offset, f"{where} values") for row in rows)

        # One row per index_1 entry, each as long as index_2; a one-axis table is one row
        if index_2:
            shape = (len(index_1), len(index_2))
        elif index_1:
            shape = (1, len(index_1))
        else:
            shape = (1, 1)
        if len(values) != shape[0]:
            raise self.source.error(offset, f"{where}: {len(values)} rows of values for {shape[0]} index_1 entries")
        for number, row in enumerate(values, 1):
            if len(row) != shape[1]:
                raise self.source.error(offset, f"{where}: row {number} has {len(row)} values for {shape[1]} index_2 entries")
        return Table(index_1, index_2, values, template_name,
                     f"{self.source.path}:{self.source.line(group.offset)} {where}")

    def cell(self, group, templates):
        name = group.names[0]
        leakage = []
        for child in group.groups:
            if child.kind == "leakage_power":
                leakage.append((self.attribute(child, "when"), self.number(child, "value", required=True)))
        pins = {}
        for child in group.groups:
            if child.kind == "pin":
                for pin_name in child.names:
                    if pin_name in pins:
                        raise self.fail(child, f"cell {name}: pin {pin_name} given twice")
                    pins[pin_name] = self.pin(child, pin_name, name, templates)
        return Cell(name, self.number(group, "area"), self.number(group, "cell_leakage_power"), leakage, pins)

    def pin(self, group, name, cell, templates):
        pin = Pin(name, self.attribute(group, "direction"), self.attribute(group, "function"),
                  **{key: self.number(group, key) for key in PIN_NUMBERS})
        for child in group.groups:
            if child.kind == "timing":
                related = self.attribute(child, "related_pin", required=True)
                where = f"cell {cell} pin {name} timing related to {related}"
                tables = {table.kind: self.table(table, templates, f"{where} {table.kind}")
                          for table in child.groups if table.kind in TIMING_TABLES}
                self.once(child, tables, where)
                pin.timing.append(TimingArc(related, self.attribute(child, "timing_sense"),
                                            self.attribute(child, "timing_type"), tables))
            elif child.kind == "internal_power":
                related = self.attribute(child, "related_pin")
                where = f"cell {cell} pin {name} internal_power related to {related}"
                tables = {table.kind: self.table(table, templates, f"{where} {table.kind}")
                          for table in child.groups if table.kind in POWER_TABLES}
                self.once(child, tables, where)
                pin.internal_power.append(PowerArc(related, tables, self.attribute(child, "when")))
        return pin

    def once(self, group, tables, where):
        kinds = [table.kind for table in group.groups if table.kind in tables]
        if len(kinds) != len(tables):
            raise self.fail(group, f"{where}: a table given twice")


def read_library(path, cells=None):
    """The library in a Liberty file; with `cells`, only those cells are read."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise LibertyError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as problem:
        raise LibertyError(f"{path}: cannot be read ({problem})") from None

    source = Source(path, text)
    wanted = None if cells is None else set(cells)
    top = Parser(source, wanted).library()
    reader = Reader(source)

    templates = {}
    for group in top.groups:
        if group.kind in TEMPLATE_GROUPS:
            template = reader.template(group)
            templates[template.name] = template
    attributes = {name: reader.number(top, name) for name in LIBRARY_NUMBERS}
    units = {name: reader.attribute(top, name) for name in UNIT_ATTRIBUTES}
    load_unit = reader.complex_one(top, "capacitive_load_unit")
    if load_unit is not None:
        arguments, offset = load_unit
        if len(arguments) != 2:
            raise source.error(offset, "capacitive_load_unit takes a number and a unit")
        units["capacitive_load_unit"] = (reader.to_number(arguments[0], offset, "capacitive_load_unit"),
                                         arguments[1])

    found = {}
    for group in top.groups:
        if group.kind != "cell":
            continue
        if len(group.names) != 1:
            raise reader.fail(group, "a cell takes one name")
        if group.names[0] in found:
            raise reader.fail(group, f"cell {group.names[0]} given twice")
        found[group.names[0]] = reader.cell(group, templates)
    if cells is not None:
        missing = [name for name in cells if name not in found]
        if missing:
            raise LibertyError(f"{path}: no cell {', '.join(missing)}")
    return Library(top.names[0] if top.names else "", path, attributes, units, templates, found)


# Lookups

def find_cell(library, cell):
    if cell not in library.cells:
        raise LibertyError(f"{library.path}: no cell {cell}")
    return library.cells[cell]


def find_pin(library, cell, pin):
    pins = find_cell(library, cell).pins
    if pin not in pins:
        raise LibertyError(f"{library.path}: cell {cell} has no pin {pin}")
    return pins[pin]


def timing_table(library, cell, pin, related_pin, kind):
    """One of the four timing tables of the arc from related_pin to pin."""
    arcs = [arc for arc in find_pin(library, cell, pin).timing if arc.related_pin == related_pin]
    return pick_table(library, arcs, f"cell {cell} pin {pin}", "timing", related_pin, kind)


def power_table(library, cell, pin, related_pin, kind, when=None):
    """rise_power or fall_power of the internal_power group of pin related to related_pin, and with
    that when where a pin has one group for each side state."""
    arcs = [arc for arc in find_pin(library, cell, pin).internal_power if arc.related_pin == related_pin]
    group = "internal_power"
    if when is not None:
        arcs = [arc for arc in arcs if arc.when == when]
        group = f"internal_power (when {when})"
    return pick_table(library, arcs, f"cell {cell} pin {pin}", group, related_pin, kind)


def pick_table(library, arcs, where, group, related_pin, kind):
    if not arcs:
        raise LibertyError(f"{library.path}: {where} has no {group} group related to {related_pin}")
    if len(arcs) > 1:
        raise LibertyError(f"{library.path}: {where} has {len(arcs)} {group} groups related to {related_pin}")
    if kind not in arcs[0].tables:
        raise LibertyError(f"{library.path}: {where} {group} related to {related_pin} has no {kind}")
    return arcs[0].tables[kind]


def bracket(index, point, axis, table):
    """Lower node and weight of the upper node for point on one axis; outside the index fails."""
    if not index or not index[0] <= point <= index[-1]:
        span = f"{index[0]:g} to {index[-1]:g}" if index else "an empty index"
        raise LibertyError(f"{table.where}: {axis} {point:g} is outside {span}")
    if len(index) == 1:
        return 0, 0.0
    lower = min(bisect.bisect_right(index, point) - 1, len(index) - 2)
    return lower, (point - index[lower]) / (index[lower + 1] - index[lower])


def interpolate(table, slew, load):
    """Bilinear interpolation at an input transition and an output load, both inside the index."""
    if not table.index_2:
        raise LibertyError(f"{table.where}: not a two-axis table")
    row, across = bracket(table.index_1, slew, "input transition", table)
    column, down = bracket(table.index_2, load, "output load", table)

    # Weighted sums rather than differences, so that a point on a node gives that node exactly
    def along(values):
        if down == 0.0:
            return values[column]
        return (1.0 - down) * values[column] + down * values[column + 1]

    if across == 0.0:
        return along(table.values[row])
    return (1.0 - across) * along(table.values[row]) + across * along(table.values[row + 1])
