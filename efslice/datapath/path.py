"""Logical-effort sizing table of dp8's critical path, from the slice description and the fitted g and p."""
import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from efslice.drive import SPICEINIT, DriveError, corner_settings, input_capacitance, instance_line, run_folder
from efslice.effort import EffortError, Stage, path_effort
from efslice.spec import NAME_PREFIX, SpecError, load_cell
from efslice.spice import SpiceError, fill_deck, logged_errors, ngspice_version, pdk_root, run_ngspice

from . import slices
from .slices import BITS, COLUMNS, REGISTER, TIE

ROOT = Path(__file__).resolve().parents[2]
COMMAND = "python -m efslice.datapath.path"
CELLS = ROOT / "cells"
EFFORT_PAGE = ROOT / "doc" / "effort.md"
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
DECK = ROOT / "benches" / "path" / "inv_4_cin.sp"
BUILD = ROOT / "build" / "path"
CORNER = "tt"
REFERENCE = NAME_PREFIX + "inv_4"
START = "sel_invert"
KIT_OUTPUTS = {REGISTER: ("Q",), TIE: ("LO", "HI")}
CAPACITANCE_UNITS = {"pf": 1e-12, "ff": 1e-15}

# The path the table is meant for. The walk must find exactly this one, or the table would
# describe a path that the block no longer has.
EXPECTED = (
    ("sel_invert", "efslice__inv_4", "A"),
    ("slice5_select", "efslice__a22oi_2", "B2"),
    ("slice5_invert", "efslice__inv_4", "A"),
    ("slice5_nand", "efslice__nand3_2", "A"),
    ("slice5_xnor", "efslice__o21ai_2", "B1"),
    ("eq_nand_1", "efslice__nand3_2", "C"),
    ("eq_nor", "efslice__nor2_2", "B"),
    ("eq_nand_2", "efslice__a21oai_2", "C1"),
    ("eq_invert", "efslice__inv_4", "A"),
    ("eq_reg", REGISTER, "D"),
)


class PathError(ValueError):
    pass


# netlist from the slice description
@dataclass(frozen=True)
class Pin:
    instance: str
    master: str
    pin: str

    @property
    def short(self):
        return self.master.removeprefix(NAME_PREFIX)


@dataclass(frozen=True)
class Netlist:
    loads: dict         # {net: [input Pin]} in the description's order
    outputs: dict       # {instance: output net}
    inputs: dict        # {instance: [input Pin]}


def instances():
    """(name, master, {pin: net}) of every netlist instance, in the order the netlist writer uses."""
    found = [(name, REGISTER, {"CLK": "clk", "D": data, "Q": output}) for name, data, output in slices.registers()]
    for bit in range(BITS):
        for column in COLUMNS:
            if not column.physical:
                pins = {pin: net.format(i=bit) for pin, net in column.pins.items()}
                found.append((f"slice{bit}_{column.name}", column.master, pins))
    found += [(gate.name, gate.master, dict(gate.pins)) for gate in slices.gates()]
    return found


def output_pins(master, cells=CELLS):
    if master in KIT_OUTPUTS:
        return KIT_OUTPUTS[master]
    if not master.startswith(NAME_PREFIX):
        raise PathError(f"{master}: neither an {NAME_PREFIX} cell nor a kit cell that the walk knows")
    try:
        return (load_cell(Path(cells) / master.removeprefix(NAME_PREFIX) / "spec.toml").output,)
    except SpecError as error:
        raise PathError(str(error)) from None


def netlist(found=None):
    loads, outputs, inputs = {}, {}, {}
    for name, master, pins in found or instances():
        outputs_of = output_pins(master)
        driven = [net for pin, net in pins.items() if pin in outputs_of and net]
        if len(driven) != 1:
            raise PathError(f"{name} ({master}) drives {len(driven)} nets, not one")
        outputs[name] = driven[0]
        inputs[name] = []
        for pin, net in pins.items():
            if pin not in outputs_of:
                loads.setdefault(net, []).append(Pin(name, master, pin))
                inputs[name].append(Pin(name, master, pin))
    return Netlist(loads, outputs, inputs)


# walk
def walk(nets, start=START):
    """Every path from `start`'s input into a register's D, in the description's order."""
    if start not in nets.inputs:
        raise PathError(f"no instance {start} in the description")
    if len(nets.inputs[start]) != 1:
        raise PathError(f"{start} has {len(nets.inputs[start])} inputs, and the walk starts on a single one")

    found = []

    def extend(path):
        last = path[-1]
        if last.master == REGISTER:
            if last.pin == "D":
                found.append(path)
            return
        for load in nets.loads.get(nets.outputs[last.instance], []):
            if any(pin.instance == load.instance for pin in path):
                raise PathError(f"the walk meets {load.instance} twice, so the description has a loop")
            extend(path + [load])

    extend([nets.inputs[start][0]])
    if not found:
        raise PathError(f"no path from {start} reaches a register")
    return found


def check_path(path, expected=EXPECTED):
    found = tuple((pin.instance, pin.master, pin.pin) for pin in path)
    if found != tuple(expected):
        walked = " -> ".join(f"{name} {pin}" for name, _, pin in found)
        raise PathError(f"the walk gives {walked}, not the path of the table")


# g and p from the effort page
def read_efforts(path=EFFORT_PAGE):
    """{(cell, pin): (g, p)} from the fitted columns of the effort page's table."""
    try:
        lines = Path(path).read_text(encoding="utf-8").splitlines()
    except (OSError, UnicodeDecodeError) as problem:
        raise PathError(f"{path}: cannot be read ({problem})") from None

    heads = [index for index, line in enumerate(lines) if line.startswith("| Cell | Input |")]
    if len(heads) != 1:
        raise PathError(f"{path}: {len(heads)} table headers starting '| Cell | Input |', not one")
    head = heads[0]
    names = row_cells(lines[head])
    for name in ("Cell", "Input", "g, fitted", "p, fitted"):
        if name not in names:
            raise PathError(f"{path}: the table has no column '{name}'")
    if head + 1 >= len(lines) or row_cells(lines[head + 1]) != ["---"] * len(names):
        raise PathError(f"{path}: the table header is not followed by its rule line")

    efforts = {}
    for number, line in enumerate(lines[head + 2:], head + 3):
        if not line.startswith("|"):
            break
        values = row_cells(line)
        if len(values) != len(names):
            raise PathError(f"{path}:{number}: {len(values)} cells, not {len(names)}")
        row = dict(zip(names, values))
        key = (row["Cell"], row["Input"])
        if key in efforts:
            raise PathError(f"{path}:{number}: a second row for {key[0]} {key[1]}")
        try:
            g, p = float(row["g, fitted"]), float(row["p, fitted"])
        except ValueError:
            raise PathError(f"{path}:{number}: g or p of {key[0]} {key[1]} is not a number") from None
        if not (math.isfinite(g) and g > 0 and math.isfinite(p) and p >= 0):
            raise PathError(f"{path}:{number}: g {g!r} or p {p!r} of {key[0]} {key[1]} is out of range")
        efforts[key] = (g, p)
    if not efforts:
        raise PathError(f"{path}: the table has no rows")
    return efforts


def row_cells(line):
    text = line.strip()
    if not (text.startswith("|") and text.endswith("|")):
        return []
    return [value.strip() for value in text[1:-1].split("|")]


def effort_of(efforts, pin):
    try:
        return efforts[(pin.short, pin.pin)]
    except KeyError:
        raise PathError(f"the effort page has no row for {pin.short} {pin.pin} ({pin.instance})") from None


# Liberty
_CELL = r'\bcell\s*\(\s*"?{}"?\s*\)\s*\{{'
_TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|/\*.*?\*/|[{}]', re.DOTALL)
_GROUP = re.compile(r"(\w+)\s*\(([^)]*)\)")
_ATTRIBUTE = re.compile(r"(\w+)\s*:\s*(.*)", re.DOTALL)
_UNIT = re.compile(r'capacitive_load_unit\s*\(\s*([^,\s]+)\s*,\s*"?(\w+)"?\s*\)')


def liberty_capacitance(path, cell=REGISTER, pin="D"):
    """Capacitance of one input pin of one cell of a Liberty file, in F."""
    try:
        text = Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as problem:
        raise PathError(f"{path}: cannot be read ({problem})") from None

    units = _UNIT.findall(text)
    if len(units) != 1:
        raise PathError(f"{path}: {len(units)} capacitive_load_unit lines, not one")
    scale, unit = units[0]
    try:
        scale = float(scale)
    except ValueError:
        raise PathError(f"{path}: capacitive_load_unit {scale!r} is not a number") from None
    if unit.lower() not in CAPACITANCE_UNITS or not (math.isfinite(scale) and scale > 0):
        raise PathError(f"{path}: capacitive_load_unit ({units[0][0]}, {unit}) is not a capacitance unit")

    starts = list(re.finditer(_CELL.format(re.escape(cell)), text))
    if len(starts) != 1:
        raise PathError(f"{path}: {len(starts)} groups of cell {cell}, not one")
    opened = starts[0].end()
    body = text[opened:group_end(text, opened, f"{path}: cell {cell}")]

    pins = [inner for kind, name, inner in split_group(body, f"{path}: cell {cell}")[1]
            if kind == "pin" and name == pin]
    if len(pins) != 1:
        raise PathError(f"{path}: cell {cell} has {len(pins)} groups of pin {pin}, not one")
    attributes = split_group(pins[0], f"{path}: {cell} pin {pin}")[0]
    values = [value for name, value in attributes if name == "capacitance"]
    if len(values) != 1:
        raise PathError(f"{path}: {cell} pin {pin} has {len(values)} capacitance attributes, not one")
    try:
        capacitance = float(values[0])
    except ValueError:
        raise PathError(f"{path}: {cell} pin {pin} capacitance {values[0]!r} is not a number") from None
    if not (math.isfinite(capacitance) and capacitance > 0):
        raise PathError(f"{path}: {cell} pin {pin} capacitance {values[0]!r} is not above zero")
    return capacitance * scale * CAPACITANCE_UNITS[unit.lower()]


def group_end(text, opened, label):
    """Index of the brace that closes the group whose body starts at `opened`."""
    depth = 1
    for match in _TOKEN.finditer(text, opened):
        token = match.group()
        if token == "{":
            depth += 1
        elif token == "}":
            depth -= 1
            if depth == 0:
                return match.start()
    raise PathError(f"{label}: the group is not closed")


def split_group(body, label):
    """([(name, value)] simple attributes, [(kind, name, body)] groups) at the top level of a group's body."""
    statements, groups = [], []
    depth, last, opened = 0, 0, None
    for match in _TOKEN.finditer(body):
        token = match.group()
        if token == "{":
            if depth == 0:
                pieces = body[last:match.start()].split(";")
                statements += pieces[:-1]
                header = _GROUP.fullmatch(pieces[-1].strip())
                if not header:
                    raise PathError(f"{label}: a group without a header ({pieces[-1].strip()[:40]!r})")
                opened = (header.group(1), header.group(2).strip().strip('"'), match.end())
            depth += 1
        elif token == "}":
            depth -= 1
            if depth < 0:
                raise PathError(f"{label}: a closing brace without its group")
            if depth == 0:
                kind, name, start = opened
                groups.append((kind, name, body[start:match.start()]))
                last = match.end()
    if depth:
        raise PathError(f"{label}: a group is not closed")
    pieces = body[last:].split(";")
    if pieces[-1].strip():
        raise PathError(f"{label}: a statement without its ';' ({pieces[-1].strip()[:40]!r})")
    statements += pieces[:-1]

    attributes = []
    for statement in statements:
        match = _ATTRIBUTE.fullmatch(statement.strip())
        if match:
            attributes.append((match.group(1), match.group(2).strip().strip('"')))
    return attributes, groups


# inv_4's input capacitance in ngspice
def inv_4_capacitance(folder, root=None, ngspice="ngspice", corner=CORNER):
    """(C in F, what ran) of inv_4's A on its committed CDL, as charge over swing with the output open."""
    name, process, vdd, temp = corner_settings(corner)
    folder, header = run_folder(folder, process, vdd, temp, root)
    spec = load_cell(CELLS / "inv_4" / "spec.toml")
    netlist_file = CELLS / "inv_4" / f"{spec.name}.cdl"
    values = {"CORNER": name, "HEADER": header, "NETLIST": netlist_file,
              "INSTANCE": instance_line(spec, "Xcap", spec.inputs[0], "cap_a", {}, "cap_y")}
    deck = fill_deck(DECK, folder, values, init=SPICEINIT)
    text = run_ngspice(deck, ngspice)
    errors = logged_errors(deck)
    if errors:
        raise PathError(f"ngspice reported {len(errors)} errors (see {deck.with_suffix('.log')}), "
                        f"the first: {errors[0]}")
    version = ngspice_version(ngspice).split()[0]
    where = (f"{version}, {process} models of sky130A at {temp:g} C and {vdd:.2f} V, on "
             f"{netlist_file.relative_to(ROOT)}")
    return capacitance_from_output(text, vdd), where


def capacitance_from_output(text, vdd):
    try:
        return input_capacitance(text, vdd)[1]
    except DriveError as error:
        raise PathError(str(error)) from None


# table
def drive(master):
    match = re.fullmatch(r".*_(\d+)", master)
    if not match or int(match.group(1)) < 1:
        raise PathError(f"{master}: no drive strength at the end of its name")
    return int(match.group(1))


@dataclass(frozen=True)
class Sizing:
    path: object        # PathEffort
    pins: tuple         # the on-path input pin of each stage
    drives: tuple       # chosen size of each stage
    delays: tuple       # p + g b h of each stage with the chosen sizes, tau


def pin_capacitance(pin, efforts, c_unit, c_register):
    """Estimated capacitance of an input pin in units of C_unit, g x drive for our cells."""
    if pin.master == REGISTER and pin.pin == "D":
        return c_register / c_unit
    if not pin.master.startswith(NAME_PREFIX):
        raise PathError(f"{pin.instance}: no capacitance for {pin.master} {pin.pin}")
    return effort_of(efforts, pin)[0] * drive(pin.master)


def branching(nets, pin, following, capacitance):
    """Capacitance of every input on the stage's output net over that of the pin on the path."""
    net = nets.outputs[pin.instance]
    return math.fsum(capacitance(load) for load in nets.loads[net]) / capacitance(following)


def chosen_delays(stages, drives, load):
    """p + g b h of each stage, h from the chosen sizes, with the load in the same unit as g x drive."""
    inputs = [stage.g * size for stage, size in zip(stages, drives)]
    outputs = [*inputs[1:], load]
    return tuple(stage.p + stage.g * stage.b * out / into for stage, into, out in zip(stages, inputs, outputs))


def size_path(nets, path, efforts, c_inv_4, c_register):
    """Ideal and chosen sizes of every stage of `path`, whose last pin is the register's D."""
    if path[0].master != REFERENCE:
        raise PathError(f"the path starts on {path[0].master}, and H is taken at the input of {REFERENCE}")
    c_unit = c_inv_4 / drive(REFERENCE)

    def capacitance(pin):
        return pin_capacitance(pin, efforts, c_unit, c_register)

    pins = tuple(path[:-1])
    stages = []
    for pin, following in zip(path, path[1:]):
        g, p = effort_of(efforts, pin)
        b = branching(nets, pin, following, capacitance)
        stages.append(Stage(f"{pin.instance} ({pin.short} {pin.pin})", g, p, b))
    found = path_effort(stages, c_register / c_inv_4, drive(REFERENCE))
    drives = tuple(drive(pin.master) for pin in pins)
    return Sizing(found, pins, drives, chosen_delays(found.stages, drives, found.load))


def slowest(nets, paths, efforts, c_inv_4, c_register):
    """The path whose stages take longest with the chosen drives, the first of equals, and its sizing."""
    worst = None
    for found in paths:
        sizing = size_path(nets, found, efforts, c_inv_4, c_register)
        if worst is None or sum(sizing.delays) > sum(worst[1].delays):
            worst = (found, sizing)
    return worst


def section(sizing, count, c_inv_4, inv_4_source, c_register, liberty_source):
    path = sizing.path
    stages = len(path.stages)
    lines = [
        "## Sizing of the critical path",
        "",
        f"This section is printed by `{COMMAND}`.",
        "",
        f"The table follows the slowest path of dp8 from register to register, {stages} stages from sel_q "
        f"through sel_n, one slice and the eq tree into eq_reg. The pins and nets are walked from {START} in the "
        f"slice description (`efslice/datapath/slices.py`), which gives {count} paths into a register, and the "
        "table takes the one whose stages, p + g b h with the chosen drives, add up to the most. g and p are "
        "the fitted values of `doc/effort.md`, with p in tau.",
        "",
        "Each pin's capacitance is estimated as g x drive x C_unit, where drive is the cell's drive strength in "
        "its name (inv_4 is 4, the _2 cells 2) and C_unit is a quarter of inv_4's A capacitance. The branching b "
        "of a stage is the capacitance of every pin on its output net over that of the pin on the path, and "
        "H is the register's D capacitance over inv_4's A capacitance.",
        "",
        "| Capacitance | Value | Source |",
        "|---|---|---|",
        f"| inv_4 A | {1e15 * c_inv_4:.2f} fF | charge over swing with the output open, {inv_4_source} |",
        f"| C_unit | {1e15 * c_inv_4 / drive(REFERENCE):.2f} fF | a quarter of inv_4 A |",
        f"| {REGISTER} D | {1e15 * c_register:.3f} fF | {liberty_source} |",
        "",
        "Note that inv_4's capacitance is taken on the schematic netlist, which has none of the wiring of the "
        "extracted netlists behind `doc/effort.md`.",
        "",
        "| Stage | Cell and pin | g | p | b | Ideal size | Chosen size | Chosen / ideal |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for pin, stage, ideal, chosen in zip(sizing.pins, path.stages, path.sizes, sizing.drives):
        lines.append(f"| {pin.instance} | {pin.short} {pin.pin} | {stage.g:.2f} | {stage.p:.2f} | {stage.b:.2f} | "
                     f"{ideal:.2f} | {chosen} | {chosen / ideal:.2f} |")
    chosen = sum(sizing.delays)
    lines += [
        "",
        f"The path has G = {path.G:.3g}, B = {path.B:.3g} and H = {path.H:.3g}, so F = G B H = {path.F:.3g} and "
        f"the stage effort f = F^(1/{stages}) = {path.f:.3g}. Sizes are in drive strengths, the unit of the cell "
        f"names, and {START}'s ideal size equals its chosen one because H is taken at its input.",
        "",
        f"With the ideal sizes the path delay D = P + N f is {path.D:.1f} tau, of which P is {path.P:.1f} tau. "
        "With the chosen drives, where each stage's delay is p + g b h with h from the chosen sizes, D is "
        f"{chosen:.1f} tau, so the fixed drives cost {chosen - path.D:.1f} tau.",
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Print the sizing table of dp8's critical path.")
    parser.add_argument("--effort", default=str(EFFORT_PAGE), help="effort page with fitted g and p "
                                                                   "(default doc/effort.md)")
    parser.add_argument("--liberty", help=f"Liberty with the register's D capacitance (default $PDK_ROOT/{LIBERTY})")
    parser.add_argument("--folder", default=str(BUILD), help="run folder (default build/path)")
    parser.add_argument("--pdk-root", default=None)
    parser.add_argument("--ngspice", default="ngspice")
    arguments = parser.parse_args(argv)

    try:
        nets = netlist()
        paths = walk(nets)
        efforts = read_efforts(arguments.effort)
        if arguments.liberty:
            liberty, liberty_source = Path(arguments.liberty), f"capacitance of pin D in {arguments.liberty}"
        else:
            liberty = Path(pdk_root(arguments.pdk_root)) / LIBERTY
            liberty_source = f"capacitance of pin D in the kit's tt Liberty, `{Path(LIBERTY).name}`"
        c_register = liberty_capacitance(liberty)
        c_inv_4, inv_4_source = inv_4_capacitance(arguments.folder, arguments.pdk_root, arguments.ngspice)
        path, sizing = slowest(nets, paths, efforts, c_inv_4, c_register)
        check_path(path)
    except (PathError, SpiceError, EffortError, SpecError) as error:
        print(f"path: FAIL: {error}", file=sys.stderr)
        return 1
    print(section(sizing, len(paths), c_inv_4, inv_4_source, c_register, liberty_source), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
