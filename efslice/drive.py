"""Drive bench: every arc's effective resistance against inv_4 scaled to the cell's drive."""
import argparse
import itertools
import math
import os
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from .files import read_toml
from .spec import NAME_PREFIX, SpecError, load_cell
from .spice import (SpiceError, delay_slope, fill_deck, logged_errors, model_library, ngspice_version, parse_figures,
                    pdk_root, run_ngspice)

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "drive" / "drive.sp"
LIMITS = ROOT / "signoff" / "efslice.limits.toml"
CONFIG = ROOT / "signoff" / "efslice.toml"
SPEC_FOLDERS = (ROOT / "cells",)
BUILD = ROOT / "build" / "drive"
REFERENCE = "inv_4"
EDGES = ("fall", "rise")
LOAD_MULTIPLES = (10, 20)
SETTLED = 0.01          # output within this fraction of the supply before each edge and at the end
SPICEINIT = ("set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck")     # as sign-off's own runs
SIGNOFF_VARIABLES = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD")
ARC_FIGURES = ("fall", "rise", "first", "second", "end")

# Ports other than the inputs and the output, as the deck ties them
SUPPLY_NETS = {"VGND": "0", "VNB": "0", "VPB": "vpwr", "VPWR": "vpwr"}


class DriveError(SpiceError):
    pass


# arcs
@dataclass(frozen=True)
class Arc:
    """One input pin of one cell, with the levels of the other inputs."""
    cell: str
    pin: str
    side: tuple

    @property
    def levels(self):
        return ", ".join(f"{pin} {'high' if level else 'low'}" for pin, level in self.side)

    @property
    def label(self):
        return f"{self.cell} {self.pin}" + (f" with {self.levels}" if self.levels else "")


def cell_arcs(spec):
    """Every pin in every side state that sensitises the output, in the spec's pin order."""
    arcs = []
    for pin in spec.inputs:
        others = [name for name in spec.inputs if name != pin]
        for levels in itertools.product([False, True], repeat=len(others)):
            vector = dict(zip(others, levels))
            low = spec.value({**vector, pin: False})
            high = spec.value({**vector, pin: True})
            if low == high:
                continue
            arc = Arc(spec.short, pin, tuple(zip(others, levels)))
            # a single-stage cell always inverts, and the deck's edges rely on it
            if not low:
                raise DriveError(f"{arc.label}: {spec.output} follows the pin, and the bench drives "
                                 f"inverting arcs only")
            arcs.append(arc)
    if not arcs:
        raise DriveError(f"{spec.name}: no input toggles {spec.output}")
    return arcs


# worst side state, ratio and extremes
def worst_side_states(arcs, slopes):
    """{(cell, pin, edge): (slope, arc)} with the largest slope over each arc's side states.

    `slopes` maps (arc, edge) to s/F and must hold exactly every arc of `arcs` at both edges."""
    expected = {(arc, edge) for arc in arcs for edge in EDGES}
    missing = [f"{arc.label} {edge}" for arc in arcs for edge in EDGES if (arc, edge) not in slopes]
    if missing:
        raise DriveError("no slope for " + "; ".join(missing))
    extra = [f"{arc.label} {edge}" for arc, edge in slopes if (arc, edge) not in expected]
    if extra:
        raise DriveError("slope for an arc that was not asked for: " + "; ".join(extra))

    worst = {}
    for arc in arcs:
        for edge in EDGES:
            slope = slopes[(arc, edge)]
            if not (math.isfinite(slope) and slope > 0):
                raise DriveError(f"{arc.label} {edge}: slope {slope!r} is not a positive number")
            key = (arc.cell, arc.pin, edge)
            if key not in worst or slope > worst[key][0]:
                worst[key] = (slope, arc)
    return worst


def drive_ratios(worst, drives, reference=REFERENCE):
    """{(cell, pin, edge): slope / (reference slope x reference drive / cell drive)}."""
    ratios = {}
    for edge in EDGES:
        keys = [key for key in worst if key[0] == reference and key[2] == edge]
        if len(keys) != 1:
            raise DriveError(f"{reference} must have exactly one arc with a {edge} slope, not {len(keys)}")
        reference_slope = worst[keys[0]][0]
        for key, (slope, arc) in worst.items():
            if key[2] == edge:
                ratios[key] = slope / (reference_slope * drives[reference] / drives[key[0]])
    return ratios


def extremes(ratios):
    """{figure: (ratio, (cell, pin, edge))} for the largest and least ratio of each output edge."""
    result = {}
    for edge in EDGES:
        keys = [key for key in ratios if key[2] == edge]
        if not keys:
            raise DriveError(f"no {edge} ratio")
        for bound, pick in (("max", max), ("min", min)):
            key = pick(keys, key=lambda item: ratios[item])
            result[f"{edge}_ratio_{bound}"] = (ratios[key], key)
    return result


# netlists and specs
_SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)(.*)$", re.IGNORECASE)
_ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)


def read_subckts(text, label="netlist"):
    """{name: (ports, instantiated names)} of every .subckt in a SPICE or CDL text."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    subckts = {}
    current = None
    for line in lines:
        match = _SUBCKT.match(line)
        if match:
            if current is not None:
                raise DriveError(f"{label}: .subckt {match.group(1)} inside .subckt {current}")
            current = match.group(1)
            if current in subckts:
                raise DriveError(f"{label}: .subckt {current} appears more than once")
            ports = [word for word in match.group(2).split() if "=" not in word]
            subckts[current] = (ports, set())
        elif _ENDS.match(line):
            if current is None:
                raise DriveError(f"{label}: .ends without .subckt")
            current = None
        elif current is not None and line.strip()[:1].upper() == "X":
            words = [word for word in line.split() if "=" not in word]
            if len(words) > 1:
                subckts[current][1].add(words[-1])
    if current is not None:
        raise DriveError(f"{label}: .subckt {current} has no .ends")
    return subckts


def netlist_cells(texts, spec_folders=SPEC_FOLDERS):
    """The spec of every top-level .subckt of the netlists, in their order, with inv_4 among them."""
    subckts = {}
    for label, text in texts:
        for name, entry in read_subckts(text, label).items():
            if name in subckts:
                raise DriveError(f"{label}: .subckt {name} is also in an earlier netlist")
            subckts[name] = entry
    used = set().union(*(inner for _, inner in subckts.values())) if subckts else set()
    tops = [name for name in subckts if name not in used]
    if not tops:
        raise DriveError("the netlists hold no .subckt")

    specs = []
    for name in tops:
        spec = find_spec(name, spec_folders)
        if subckts[name][0] != spec.ports:
            raise DriveError(f"{name}: the netlist's ports are {' '.join(subckts[name][0])}, "
                             f"the spec's are {' '.join(spec.ports)}")
        specs.append(spec)
    if REFERENCE not in [spec.short for spec in specs]:
        raise DriveError(f"the netlists have no {NAME_PREFIX}{REFERENCE}, which every ratio is taken against")
    return specs


def library_cells(config=CONFIG):
    """The cells of the configuration's [library], as sign-off names them."""
    library = read_toml(config, DriveError).get("library", {})
    cells = library.get("cells") if isinstance(library, dict) else None
    if not (isinstance(cells, list) and cells and all(isinstance(name, str) and name for name in cells)):
        raise DriveError(f"{config}: [library] cells is not a list of cell names")
    return cells


def check_library(specs, library, config=CONFIG):
    """Sign-off builds the netlist from the bench's own cell list, so we hold it to the library's."""
    measured = [spec.name for spec in specs]
    missing = [name for name in library if name not in measured]
    if missing:
        raise DriveError(f"the netlist has no {', '.join(missing)}, a library cell of {config}, "
                         f"so the bench would not measure it")
    extra = [name for name in measured if name not in library]
    if extra:
        raise DriveError(f"the netlist has {', '.join(extra)}, which is not a library cell of {config}")


def find_spec(name, spec_folders=SPEC_FOLDERS):
    if not name.startswith(NAME_PREFIX):
        raise DriveError(f"{name} is in the netlist but is not an {NAME_PREFIX} cell, so it has no spec")
    short = name[len(NAME_PREFIX):]
    for folder in spec_folders:
        path = Path(folder) / short / "spec.toml"
        if path.is_file():
            try:
                return load_cell(path)
            except SpecError as error:
                raise DriveError(str(error)) from None
    searched = ", ".join(str(folder) for folder in spec_folders)
    raise DriveError(f"{name} is in the netlist but has no spec ({short}/spec.toml under {searched})")


# the deck
def instance_line(spec, name, pin, pin_net, levels, output_net):
    nets = []
    for port in spec.ports:
        if port == pin:
            nets.append(pin_net)
        elif port in levels:
            nets.append("vpwr" if levels[port] else "0")
        elif port == spec.output:
            nets.append(output_net)
        else:
            nets.append(SUPPLY_NETS[port])
    return f"{name} {' '.join(nets)} {spec.name}"


def arc_lines(specs, arcs):
    lines = []
    for index, arc in enumerate(arcs):
        lines += [f"* arc {index}: {arc.label}",
                  instance_line(specs[arc.cell], f"Xarc_{index}", arc.pin, "ramp", dict(arc.side), f"y_{index}"),
                  f"Cload_{index} y_{index} 0 {{load}}"]
    return "\n".join(lines)


def measure_lines(arcs):
    lines = []
    for index, _ in enumerate(arcs):
        y = f"v(y_{index})"
        lines += [
            f"  meas tran fall_{index} TRIG v(ramp) VAL=$half RISE=1 TARG {y} VAL=$half FALL=1",
            f"  meas tran rise_{index} TRIG v(ramp) VAL=$half FALL=1 TARG {y} VAL=$half RISE=1",
            f"  meas tran first_{index} FIND {y} AT=$t_first",
            f"  meas tran second_{index} FIND {y} AT=$t_second",
            f"  meas tran end_{index} FIND {y} AT=$t_end",
        ]
        lines += [f'  echo "arc_{index}_{what}_$n = $&{what}_{index}"' for what in ARC_FIGURES]
    return "\n".join(lines)


def write_deck(specs, arcs, folder, header, netlist, corner):
    by_name = {spec.short: spec for spec in specs}
    reference = by_name[REFERENCE]
    values = {"CORNER": corner, "HEADER": header, "NETLIST": netlist,
              "REFERENCE": instance_line(reference, "Xcap", reference.inputs[0], "cap_a", {}, "cap_y"),
              "ARCS": arc_lines(by_name, arcs), "MEASURES": measure_lines(arcs),
              "LOAD_1": LOAD_MULTIPLES[0], "LOAD_2": LOAD_MULTIPLES[1]}
    return fill_deck(DECK, folder, values, init=SPICEINIT)


# ngspice output
@dataclass(frozen=True)
class Session:
    supply: float
    cin: float
    cin_rise: float
    cin_fall: float
    loads: tuple
    slopes: dict


def input_capacitance(text, vdd):
    """(supply, mean, rising, falling) input capacitance of inv_4 from a deck's supply and charge lines."""
    try:
        head = parse_figures(text, ["supply", "q_rise", "q_fall"])
    except SpiceError as error:
        raise DriveError(str(error)) from None
    supply = head["supply"]
    if not math.isclose(supply, vdd, rel_tol=1e-3):
        raise DriveError(f"the deck ran at {supply} V, not at the corner's {vdd} V")
    rise, fall = -head["q_rise"] / supply, head["q_fall"] / supply
    if not (rise > 0 and fall > 0):
        raise DriveError(f"{REFERENCE} input charge has the wrong sign (rise {head['q_rise']}, "
                         f"fall {head['q_fall']} C)")
    return supply, (rise + fall) / 2, rise, fall


def session_from_output(text, arcs, vdd):
    """Input capacitance, loads and the slope of every arc and edge from one session's output."""
    supply, cin, cin_rise, cin_fall = input_capacitance(text, vdd)
    try:
        head = parse_figures(text, ["load_1", "load_2"])
    except SpiceError as error:
        raise DriveError(str(error)) from None
    loads = (head["load_1"], head["load_2"])
    for load, multiple in zip(loads, LOAD_MULTIPLES):
        if not math.isclose(load, multiple * cin, rel_tol=1e-3):
            raise DriveError(f"a load is {load:.4g} F, not {multiple} x {cin:.4g} F")

    slopes = {}
    for index, arc in enumerate(arcs):
        names = [f"arc_{index}_{what}_{n}" for n in (1, 2) for what in ARC_FIGURES]
        try:
            figures = parse_figures(text, names)
        except SpiceError as error:
            raise DriveError(f"{arc.label}: {error}") from None
        # the output falls at the first edge and rises at the second
        for n in (1, 2):
            for when, target in (("first", supply), ("second", 0.0), ("end", supply)):
                level = figures[f"arc_{index}_{when}_{n}"]
                if abs(level - target) > SETTLED * supply:
                    moment = "at the end" if when == "end" else f"before the {when} edge"
                    raise DriveError(f"{arc.label}: at load {n} the output is at {level:.4g} V {moment}, "
                                     f"not within {100 * SETTLED:g} % of {target:g} V")
        for edge in EDGES:
            points = [(load, figures[f"arc_{index}_{edge}_{n}"]) for n, load in zip((1, 2), loads)]
            if not all(delay > 0 for _, delay in points):
                raise DriveError(f"{arc.label} {edge}: a delay is not positive ({points[0][1]}, {points[1][1]} s)")
            try:
                slopes[(arc, edge)] = delay_slope(*points)
            except SpiceError as error:
                raise DriveError(f"{arc.label} {edge}: {error}") from None
    return Session(supply, cin, cin_rise, cin_fall, loads, slopes)


# corners and headers
def corner_settings(name, limits=LIMITS):
    """(name, process, vdd, temp) of a corner of the limits file, by name or by process."""
    corners = read_toml(limits, DriveError).get("corner", [])
    matches = [corner for corner in corners if name in (corner.get("name"), corner.get("process"))]
    if len(matches) != 1:
        known = ", ".join(str(corner.get("name")) for corner in corners)
        raise DriveError(f"{limits}: no single corner {name!r} (corners: {known})")
    corner = matches[0]
    return corner["name"], corner["process"], float(corner["vdd"]), float(corner["temp"])


def header_text(process, vdd, temp, root):
    """Models of one process, temperature and supply, as sign-off's header gives them."""
    library = model_library(root)
    lines = [f"* drive bench header, {process} {temp:g} C {vdd:g} V"]
    lines += section_lines(library, process)
    lines += [f".temp {temp:g}", f".param vdd={vdd:g}"]
    return "\n".join(lines) + "\n"


def section_lines(library, process):
    """The lines of the library's section for `process`, with absolute include paths.

    We write these out instead of a .lib line, because ngspice takes about 7 s longer per session
    to read the same models through .lib."""
    lines = []
    inside = False
    for line in library.read_text(encoding="utf-8").splitlines():
        words = line.split()
        if words[:2] == [".lib", process]:
            inside = True
        elif words[:2] == [".endl", process] and inside:
            return lines
        elif inside and words and not words[0].startswith("*"):
            if words[0].lower() == ".include":
                path = words[1].strip("\"'")
                lines.append(f'.include "{library.parent / path}"')
            else:
                lines.append(line)
    raise DriveError(f"{library}: no complete section .lib {process}")


# the bench
@dataclass(frozen=True)
class Result:
    corner: str
    specs: list
    arcs: list
    session: Session
    worst: dict
    ratios: dict

    @property
    def extremes(self):
        return extremes(self.ratios)


def evaluate(specs, arcs, session):
    worst = worst_side_states(arcs, session.slopes)
    ratios = drive_ratios(worst, {spec.short: spec.drive for spec in specs})
    return worst, ratios


def run_bench(specs, header, netlist, folder, corner, vdd, ngspice="ngspice"):
    arcs = [arc for spec in specs for arc in cell_arcs(spec)]
    deck = write_deck(specs, arcs, folder, header, netlist, corner)
    text = run_ngspice(deck, ngspice)
    errors = logged_errors(deck)
    if errors:
        raise DriveError(f"ngspice reported {len(errors)} errors (see {deck.with_suffix('.log')}), the first: "
                         f"{errors[0]}")
    session = session_from_output(text, arcs, vdd)
    return Result(corner, specs, arcs, session, *evaluate(specs, arcs, session))


def report(result, version, seconds):
    """Figures as `name = value` lines, and the arcs behind them as comments."""
    session = result.session
    cells = len(result.specs)
    lines = [f"drive bench at {result.corner} on {version}: {len(result.arcs)} pin and side-state combinations "
             f"in {cells} cells, {seconds:.1f} s",
             f"{REFERENCE}_cin_ff = {1e15 * session.cin:.5g}",
             f"{REFERENCE}_cin_rise_ff = {1e15 * session.cin_rise:.5g}",
             f"{REFERENCE}_cin_fall_ff = {1e15 * session.cin_fall:.5g}",
             f"load_1_ff = {1e15 * session.loads[0]:.5g}",
             f"load_2_ff = {1e15 * session.loads[1]:.5g}"]

    for spec in result.specs:
        for pin in spec.inputs:
            for edge in EDGES:
                slope, arc = result.worst[(spec.short, pin, edge)]
                lines.append(f"{spec.short}_{pin}_{edge}_slope_ps_per_ff = {1e-3 * slope:.5g}")
                lines.append(f"{spec.short}_{pin}_{edge}_ratio = {result.ratios[(spec.short, pin, edge)]!r}")
    for arc in result.arcs:
        slopes = ", ".join(f"{edge} {1e-3 * session.slopes[(arc, edge)]:.5g}" for edge in EDGES)
        lines.append(f"# {arc.label}: {slopes} ps/fF")

    found = result.extremes
    lines += [f"{figure} = {ratio!r}" for figure, (ratio, _) in found.items()]
    lines += [f"# {figure} is {result.worst[key][1].label}" for figure, (_, key) in found.items()]
    return "\n".join(lines)


def _signoff_inputs():
    missing = [name for name in SIGNOFF_VARIABLES if not os.environ.get(name)]
    if missing:
        raise DriveError("give --corner and --netlist, or run under signoff (" + ", ".join(missing) + " unset)")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise DriveError(f"SIGNOFF_VDD = {os.environ['SIGNOFF_VDD']!r} is not a number") from None
    return (os.environ["SIGNOFF_CORNER"], vdd, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
            Path(os.environ["SIGNOFF_DIR"]))


def _standalone_inputs(arguments):
    if not arguments.corner:
        raise DriveError("--netlist needs --corner")
    corner, process, vdd, temp = corner_settings(arguments.corner)
    folder, header = run_folder(arguments.folder or BUILD / corner, process, vdd, temp, arguments.pdk_root)
    return corner, vdd, str(header), arguments.netlist, folder


def run_folder(folder, process, vdd, temp, root=None):
    """The run folder, made, and the model header written into it."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(header_text(process, vdd, temp, pdk_root(root)), encoding="utf-8")
    return folder, header


def read_text(path):
    try:
        return Path(path).read_text(encoding="utf-8")
    except OSError as problem:
        raise DriveError(f"{path}: cannot be read ({problem})") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m efslice.drive",
                                     description="Effective resistance of every arc against inv_4. Under "
                                                 "signoff it reads the SIGNOFF_ variables.")
    parser.add_argument("--corner", help="tt or ss, or a corner name of the limits file")
    parser.add_argument("--netlist", nargs="+", help="CDL or extracted netlists of the cells, inv_4 among them")
    parser.add_argument("--folder", help="run folder (default build/drive/CORNER)")
    parser.add_argument("--config", default=str(CONFIG),
                        help="sign-off configuration whose [library] cells the netlist must hold under signoff "
                             "(default signoff/efslice.toml)")
    parser.add_argument("--specs", action="append", default=[],
                        help="another folder of NAME/spec.toml, searched before cells/")
    parser.add_argument("--pdk-root", default=None)
    parser.add_argument("--ngspice", default="ngspice")
    arguments = parser.parse_args(argv)

    start = time.monotonic()
    try:
        if arguments.netlist:
            corner, vdd, header, files, folder = _standalone_inputs(arguments)
        else:
            corner, vdd, header, netlist, folder = _signoff_inputs()
            files = [netlist]
        texts = [(str(path), read_text(path)) for path in files]
        specs = netlist_cells(texts, [*arguments.specs, *SPEC_FOLDERS])
        if arguments.netlist:
            netlist = folder / "cells.spice"
            netlist.write_text("".join(f"* {label}\n{text}\n" for label, text in texts), encoding="utf-8")
        else:
            check_library(specs, library_cells(arguments.config), arguments.config)
        version = ngspice_version(arguments.ngspice).split()[0]
        result = run_bench(specs, header, netlist, folder, corner, vdd, arguments.ngspice)
    except SpiceError as error:
        print(f"drive: FAIL: {error}", file=sys.stderr)
        return 1
    print(report(result, version, time.monotonic() - start))
    return 0


if __name__ == "__main__":
    sys.exit(main())
