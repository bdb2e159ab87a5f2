"""Liberty tables from ngspice on the extracted netlists."""
import argparse
import itertools
import math
import os
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .drive import SPICEINIT, Arc, cell_arcs, corner_settings, find_spec, library_cells, run_folder
from .files import ROOT, write_atomic
from .spice import Session, SpiceError, error_lines, fill_deck, parse_figures

DECK = ROOT / "benches" / "characterise" / "cell.sp"
CONFIG = ROOT / "signoff" / "efslice.toml"
EXTRACTED = ROOT / "build" / "extracted"
BUILD = ROOT / "build" / "characterise"
LIBRARY_OUT = ROOT / "build" / "lib"
CORNERS = ("tt_025C_1v80", "ss_100C_1v60")
TYPICAL = "tt_025C_1v80"

# the kit's hd input transition index, ns
SLEWS = (0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5)
LOAD_COUNT = 7
FIRST_LOAD_PER_DRIVE = 0.0005       # pF
TARGET_SLEW = 1.5                   # ns, output slew at max_capacitance at tt
SEARCH_SLEW = 0.01                  # ns
SEARCH_LOADS_PER_DRIVE = (0.1, 0.2)  # pF
SEARCH_REFINEMENTS = 2
SEARCH_CLOSE = 1e-4                 # share of the target at which the refinement stops
SEARCH_OVER = 0.01                  # share by which an arc may pass the target at max_capacitance

DELAY_LEVEL = 0.5
SLEW_LOW, SLEW_HIGH = 0.2, 0.8
SETTLED = 0.01                      # share of the supply at the start and the end of a run
SETTLE_SLEWS = 5                    # least run past the ramp, in measured output slews
RAMP_START = 0.05                   # ns
STEPS_PER_WINDOW = 20
TRAN_OPTIONS = "method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"

EDGES = ("rise", "fall")            # of the output
RUN_FIGURES = ("supply", "delay", "slew", "meter_vpwr_start", "meter_vpwr_end", "meter_vpb_start", "meter_vpb_end",
               "i_vpwr", "i_vpb", "q_pin", "out_start", "out_end")
METER = 1e-12                       # C per volt of the deck's charge meters

# ports other than the inputs and the output, as the deck ties them
SUPPLY_NETS = {"VGND": "0", "VNB": "0", "VPB": "vpb", "VPWR": "vpwr"}


class CharacteriseError(SpiceError):
    pass


# plan
@dataclass(frozen=True)
class Point:
    """One transient: an arc in one side state, one output edge, one input slew and one load."""
    arc: Arc
    edge: str
    slew: float                     # ns
    load: float                     # pF

    @property
    def label(self):
        return f"{self.arc.label}, output {self.edge}, slew {self.slew:g} ns, load {self.load:g} pF"


def side_states(spec):
    """Every input pin in every side state that lets it move the output."""
    return cell_arcs(spec)


def load_index(drive, max_capacitance):
    """Geometric loads in pF from 0.5 fF per unit of drive up to max_capacitance, rounded as written."""
    first = FIRST_LOAD_PER_DRIVE * drive
    if not max_capacitance > first:
        raise CharacteriseError(f"max_capacitance {max_capacitance:g} pF is not above the first load {first:g} pF")
    ratio = max_capacitance / first
    loads = [first * ratio ** (k / (LOAD_COUNT - 1)) for k in range(LOAD_COUNT)]
    loads[-1] = max_capacitance
    return tuple(float(f"{load:.6g}") for load in loads)


def table_points(arcs, loads):
    return [Point(arc, edge, slew, load) for arc in arcs for edge in EDGES for slew in SLEWS for load in loads]


# one transient
def input_levels(point, vdd):
    """(start, end) of the moving pin; every arc inverts, so the pin moves against the output."""
    return (vdd, 0.0) if point.edge == "rise" else (0.0, vdd)


def ramp(slew):
    """Rail-to-rail time of a straight ramp whose 20 to 80 % time is `slew`."""
    return slew / (SLEW_HIGH - SLEW_LOW)


def window(point, expected_slew):
    """Stop time in ns, on a whole ps: the ramp, then ten expected output slews."""
    return math.ceil(1000 * (RAMP_START + ramp(point.slew) + 10 * expected_slew + 0.1)) / 1000


def settled_at(stop):
    """Where the final state is read: one ps before the stop, which ngspice may miss by a rounding error."""
    return stop - 0.001


def seconds(ns):
    """A time for ngspice in plain seconds: a scale suffix after an exponent is silently dropped."""
    return f"{ns * 1e-9:.9g}"


def source_line(pin, start, end, delay, rise):
    return f"alter @v{pin.lower()}[pulse] = [ {start:g} {end:g} {seconds(delay)} {seconds(rise)} {seconds(rise)} 1 2 ]"


def transient_commands(spec, point, vdd, stop, max_step=None):
    """ngspice commands that run one point and echo its figures; the maximum step is window / 20 unless given."""
    pin = point.arc.pin
    out = spec.output.lower()
    start, end = input_levels(point, vdd)
    sides = dict(point.arc.side)
    commands = [source_line(pin, start, end, RAMP_START, ramp(point.slew))]
    for other in spec.inputs:
        if other != pin:
            level = vdd if sides[other] else 0.0
            commands.append(source_line(other, level, level, 0, 0.001))
    output_sense = "FALL" if point.edge == "fall" else "RISE"
    input_sense = "RISE" if point.edge == "fall" else "FALL"
    first, second = (SLEW_LOW, SLEW_HIGH) if point.edge == "rise" else (SLEW_HIGH, SLEW_LOW)
    final = settled_at(stop)
    commands += [
        f"alter cload = {point.load * 1e-12:.9g}",
        f"tran 1e-12 {seconds(stop)} 0 {seconds(max_step or stop / STEPS_PER_WINDOW)}",
        f"meas tran supply FIND v(vpwr) AT={seconds(RAMP_START)}",
        f"meas tran delay TRIG v({pin.lower()}) VAL={DELAY_LEVEL * vdd:g} {input_sense}=1 "
        f"TARG v({out}) VAL={DELAY_LEVEL * vdd:g} {output_sense}=1",
        f"meas tran slew TRIG v({out}) VAL={first * vdd:g} {output_sense}=1 "
        f"TARG v({out}) VAL={second * vdd:g} {output_sense}=1",
        f"meas tran meter_vpwr_start FIND v(meter_vpwr) AT={seconds(RAMP_START)}",
        f"meas tran meter_vpwr_end FIND v(meter_vpwr) AT={seconds(final)}",
        f"meas tran meter_vpb_start FIND v(meter_vpb) AT={seconds(RAMP_START)}",
        f"meas tran meter_vpb_end FIND v(meter_vpb) AT={seconds(final)}",
        f"meas tran i_vpwr FIND i(vpwr) AT={seconds(final)}",
        f"meas tran i_vpb FIND i(vpb) AT={seconds(final)}",
        f"meas tran q_pin INTEG i(v{pin.lower()}) FROM=0 TO={seconds(final)}",
        f"meas tran out_start FIND v({out}) AT={seconds(RAMP_START)}",
        f"meas tran out_end FIND v({out}) AT={seconds(final)}",
    ]
    commands += [f'echo "figure_{name} = $&{name}"' for name in RUN_FIGURES]
    commands.append("destroy all")
    return commands


@dataclass(frozen=True)
class Run:
    """Figures of one point, in ns, pF, pJ and V."""
    delay: float
    slew: float
    energy: float
    charge: float                   # into the moving pin, pC; positive when it rises


def read_figures(text, names, where):
    """{name: value} of the echoed figure_NAME lines; an ngspice error, a missing or a garbled figure fails."""
    errors = error_lines(text)
    if errors:
        raise CharacteriseError(f"{where}: ngspice says {errors[0]}")
    try:
        raw = parse_figures(text, [f"figure_{name}" for name in names])
    except SpiceError as error:
        raise CharacteriseError(f"{where}: {error}") from None
    return {name: raw[f"figure_{name}"] for name in names}


def run_figures(text, point, vdd, stop, cell):
    """A Run from one transient's output; a missing figure, an unsettled output or a short run fails."""
    where = f"{cell}: {point.label}"
    figure = read_figures(text, RUN_FIGURES, where)

    if not math.isclose(figure["supply"], vdd, rel_tol=1e-3):
        raise CharacteriseError(f"{where}: the supply is {figure['supply']:g} V, not {vdd:g} V")
    start, end = (0.0, vdd) if point.edge == "rise" else (vdd, 0.0)
    for name, level in (("out_start", start), ("out_end", end)):
        if abs(figure[name] - level) > SETTLED * vdd:
            moment = "at the start of the ramp" if name == "out_start" else "at the end of the run"
            raise CharacteriseError(f"{where}: the output is at {figure[name]:.4g} V {moment}, "
                                    f"not within {100 * SETTLED:g} % of {level:g} V")

    slew = figure["slew"] * 1e9
    if not slew > 0:
        raise CharacteriseError(f"{where}: the output slew is {slew:g} ns")
    tail = stop - RAMP_START - ramp(point.slew)
    if tail < SETTLE_SLEWS * slew:
        raise CharacteriseError(f"{where}: the run stops {tail:.4g} ns after the ramp, less than "
                                f"{SETTLE_SLEWS} output slews of {slew:.4g} ns")

    # energy drawn from VPWR and VPB, less the final state's standing current, and less the
    # load's CV^2 where the supply charges it
    span = (settled_at(stop) - RAMP_START) * 1e-9
    charge = METER * sum(figure[f"meter_{supply}_end"] - figure[f"meter_{supply}_start"] for supply in ("vpwr", "vpb"))
    drawn = -vdd * charge
    standing = -vdd * (figure["i_vpwr"] + figure["i_vpb"]) * span
    energy = drawn - standing
    if point.edge == "rise":
        energy -= point.load * 1e-12 * vdd ** 2
    return Run(delay=figure["delay"] * 1e9, slew=slew, energy=energy * 1e12, charge=-figure["q_pin"] * 1e12)


# max_capacitance
def crossing_load(first, second, target=TARGET_SLEW):
    """The load at which a straight line through two (load, slew) points reaches `target`."""
    (load_a, slew_a), (load_b, slew_b) = first, second
    if load_a == load_b or slew_a == slew_b:
        raise CharacteriseError(f"two search points give no slope: ({load_a:g} pF, {slew_a:g} ns) and "
                                f"({load_b:g} pF, {slew_b:g} ns)")
    slope = (slew_b - slew_a) / (load_b - load_a)
    if not slope > 0:
        raise CharacteriseError(f"output slew does not grow with load: {slew_a:g} ns at {load_a:g} pF, "
                                f"{slew_b:g} ns at {load_b:g} pF")
    load = load_a + (target - slew_a) / slope
    if not load > 0:
        raise CharacteriseError(f"the output slew reaches {target:g} ns at no positive load "
                                f"({slew_a:g} ns at {load_a:g} pF)")
    return load


def slowest_to_target(searches):
    """(load, key) of the search whose line reaches the target slew at the least load.

    `searches` maps a key, such as (arc, edge), to two (load, slew) points."""
    if not searches:
        raise CharacteriseError("no search points")
    found = [(crossing_load(*points), key) for key, points in searches.items()]
    return min(found, key=lambda item: item[0])


def refine(load, history, measure, count=SEARCH_REFINEMENTS):
    """Secant steps toward the target slew from the (load, slew) points in `history`, which grows by
    each run; a run that lands on the target ends the search, since a further step has no slope."""
    for _ in range(count):
        slew = measure(load)
        history.append((load, slew))
        if abs(slew - TARGET_SLEW) <= SEARCH_CLOSE * TARGET_SLEW:
            break
        load = crossing_load(history[-2], history[-1])
    return load


def check_search(cell, load, slews):
    """Fail when any arc's output slew at max_capacitance lies more than SEARCH_OVER above the target.

    `slews` maps (arc, edge) to the output slew in ns at `load`, with the search's input slew."""
    if not slews:
        raise CharacteriseError(f"{cell}: no arc was run at max_capacitance {load:g} pF")
    (arc, edge), slew = max(slews.items(), key=lambda item: item[1])
    if slew > TARGET_SLEW * (1 + SEARCH_OVER):
        raise CharacteriseError(f"{cell}: at max_capacitance {load:g} pF, {arc.label} output {edge} has a "
                                f"{slew:.4g} ns slew, over {TARGET_SLEW:g} ns by more than {100 * SEARCH_OVER:g} %")
    return slew


def round_capacitance(load):
    return float(f"{load:.4g}")


# tables
@dataclass
class ArcTables:
    """One pin's tables, each [slew][load], by output edge: the largest delay and the largest transition
    over its side states, with the side state each came from, and the energy of every side state."""
    pin: str
    delay: dict = field(default_factory=dict)
    slew: dict = field(default_factory=dict)
    state: dict = field(default_factory=dict)
    slew_state: dict = field(default_factory=dict)
    energy: dict = field(default_factory=dict)


def grid(runs, arc, edge, loads, figure):
    rows = []
    for slew in SLEWS:
        row = []
        for load in loads:
            point = Point(arc, edge, slew, load)
            if point not in runs:
                raise CharacteriseError(f"no run for {point.label}")
            row.append(getattr(runs[point], figure))
        rows.append(row)
    return rows


def slowest(runs, arcs, loads):
    """{pin: ArcTables}; at each point the delay and the transition are each the largest over the side states.

    `runs` maps a Point to its Run, and must hold every point of every arc."""
    tables = {}
    for pin in dict.fromkeys(arc.pin for arc in arcs):
        mine = [arc for arc in arcs if arc.pin == pin]
        entry = ArcTables(pin)
        for edge in EDGES:
            for figure, states in (("delay", entry.state), ("slew", entry.slew_state)):
                values = {arc: grid(runs, arc, edge, loads, figure) for arc in mine}
                worst = [[max(mine, key=lambda arc: values[arc][i][j]) for j in range(len(loads))]
                         for i in range(len(SLEWS))]
                states[edge] = worst
                getattr(entry, figure)[edge] = [[values[arc][i][j] for j, arc in enumerate(row)]
                                                for i, row in enumerate(worst)]
        entry.energy = {arc: {edge: grid(runs, arc, edge, loads, "energy") for edge in EDGES} for arc in mine}
        tables[pin] = entry
    return tables


def pin_capacitance(runs, arcs, vdd):
    """{pin: (rise, fall)} in pF: the largest charge over swing of the pin's own edges at the first point."""
    found = {}
    for arc in arcs:
        for edge in EDGES:
            points = [point for point in runs if point.arc == arc and point.edge == edge and point.slew == SLEWS[0]]
            if not points:
                raise CharacteriseError(f"{arc.label}: no run at the first slew for output {edge}")
            point = min(points, key=lambda point: point.load)
            charge = runs[point].charge
            # the pin rises when the output falls
            pin_edge = "fall" if edge == "rise" else "rise"
            if (charge > 0) != (pin_edge == "rise"):
                raise CharacteriseError(f"{point.label}: the pin's charge {charge:g} pC has the wrong sign")
            key = (arc.pin, pin_edge)
            found[key] = max(found.get(key, 0.0), abs(charge) / vdd)
    pins = dict.fromkeys(arc.pin for arc in arcs)
    return {pin: (found[(pin, "rise")], found[(pin, "fall")]) for pin in pins}


# leakage
def input_states(spec):
    return [dict(zip(spec.inputs, bits)) for bits in itertools.product((False, True), repeat=len(spec.inputs))]


def leakage_commands(spec, state, vdd):
    commands = [source_line(pin, vdd if level else 0.0, vdd if level else 0.0, 0, 0.001)
                for pin, level in state.items()]
    commands += ["op", "let leakage = -(i(vpwr) + i(vpb))", "let out_level = v(" + spec.output.lower() + ")",
                 'echo "figure_leakage = $&leakage"', 'echo "figure_out_level = $&out_level"', "destroy all"]
    return commands


def leakage_figure(text, spec, state, vdd):
    """Leakage in nW of one input state; the output must sit at its rail."""
    where = f"{spec.name}: leakage at " + " ".join(f"{pin}={int(level)}" for pin, level in state.items())
    figure = read_figures(text, ("leakage", "out_level"), where)
    level = vdd if spec.value(state) else 0.0
    if abs(figure["out_level"] - level) > SETTLED * vdd:
        raise CharacteriseError(f"{where}: the output is at {figure['out_level']:.4g} V, not {level:g} V")
    current = figure["leakage"]
    if not current > 0:
        raise CharacteriseError(f"{where}: the supplies deliver {current:g} A")
    return current * vdd * 1e9


def when(state):
    return "&".join(pin if level else f"!{pin}" for pin, level in state.items())


# a cell at a corner
@dataclass
class CellResult:
    spec: object
    corner: str
    vdd: float
    temp: float
    loads: tuple
    max_capacitance: float
    tables: dict
    capacitance: dict
    leakage: list                    # (state, nW)
    transients: int
    seconds: float
    search: dict = field(default_factory=dict)


class CellSession:
    """One cell at one corner in one ngspice session."""

    def __init__(self, spec, netlist, corner, folder, ngspice="ngspice", root=None, options=TRAN_OPTIONS,
                 max_step=None):
        self.spec = spec
        self.corner, process, self.vdd, self.temp = corner_settings(corner)
        self.folder, header = run_folder(folder, process, self.vdd, self.temp, root)
        self.deck = write_deck(spec, header, netlist, self.folder, self.corner, options)
        self.ngspice = ngspice
        self.max_step = max_step
        self.transients = 0

    def __enter__(self):
        self.session = Session(self.deck, self.ngspice)
        errors = error_lines(self.session.opening + self.session.run(["set num_threads=1"]))
        if errors:
            self.session.close()
            raise CharacteriseError(f"{self.deck}: ngspice cannot load the deck ({errors[0]}; see "
                                    f"{self.session.log_path})")
        return self

    def __exit__(self, *exception):
        self.session.close()

    def simulate(self, point, expected_slew):
        stop = window(point, expected_slew)
        text = self.session.run(transient_commands(self.spec, point, self.vdd, stop, self.max_step))
        self.transients += 1
        return run_figures(text, point, self.vdd, stop, self.spec.name)

    def search(self, arcs):
        """max_capacitance: the least load at which an arc's output slew reaches the target at a 10 ps input."""
        loads = [factor * self.spec.drive for factor in SEARCH_LOADS_PER_DRIVE]
        searches = {}
        for arc in arcs:
            for edge in EDGES:
                points = [Point(arc, edge, SEARCH_SLEW, load) for load in loads]
                searches[(arc, edge)] = [(point.load, self.simulate(point, 2 * TARGET_SLEW).slew) for point in points]
        load, key = slowest_to_target(searches)
        history = list(searches[key])
        load = round_capacitance(refine(
            load, history, lambda load: self.simulate(Point(key[0], key[1], SEARCH_SLEW, load), 2 * TARGET_SLEW).slew))

        # every arc again at the load found, since the straight lines only chose which arc to refine
        final = {(arc, edge): self.simulate(Point(arc, edge, SEARCH_SLEW, load), 2 * TARGET_SLEW).slew
                 for arc in arcs for edge in EDGES}
        check_search(self.spec.name, load, final)
        return load, {"arc": key, "points": history, "final": final}

    def tables(self, arcs, loads):
        runs = {}
        scale = 2.5 * TARGET_SLEW / loads[-1]
        for point in table_points(arcs, loads):
            expected = scale * point.load + 0.5 * point.slew + 0.05
            runs[point] = self.simulate(point, expected)
        return runs

    def leakage(self):
        found = []
        for state in input_states(self.spec):
            text = self.session.run(leakage_commands(self.spec, state, self.vdd))
            found.append((state, leakage_figure(text, self.spec, state, self.vdd)))
        return found


def write_deck(spec, header, netlist, folder, corner, options=TRAN_OPTIONS):
    sources = [f"V{pin.lower()} {pin.lower()} 0 pulse(0 0 0 1p 1p 1 2)" for pin in spec.inputs]
    nets = [pin.lower() if pin in spec.inputs else spec.output.lower() if pin == spec.output
            else SUPPLY_NETS[pin] for pin in spec.ports]
    values = {"CELL": spec.name, "CORNER": corner, "HEADER": header, "NETLIST": Path(netlist).resolve(),
              "OPTIONS": options, "SOURCES": "\n".join(sources),
              "INSTANCE": f"Xcell {' '.join(nets)} {spec.name}", "OUTPUT": spec.output.lower()}
    return fill_deck(DECK, folder, values, init=SPICEINIT)


def characterise_cell(spec, netlist, corner, folder, loads=None, ngspice="ngspice", root=None, on_loads=None):
    """A CellResult; at the typical corner the load index comes from the search, elsewhere it is given."""
    start = time.monotonic()
    arcs = side_states(spec)
    with CellSession(spec, netlist, corner, folder, ngspice, root) as session:
        search = {}
        if loads is None:
            max_capacitance, search = session.search(arcs)
            loads = load_index(spec.drive, max_capacitance)
        if on_loads:
            on_loads(loads)
        runs = session.tables(arcs, loads)
        leakage = session.leakage()
        transients = session.transients
    return CellResult(spec=spec, corner=session.corner, vdd=session.vdd, temp=session.temp, loads=loads,
                      max_capacitance=loads[-1], tables=slowest(runs, arcs, loads),
                      capacitance=pin_capacitance(runs, arcs, session.vdd), leakage=leakage,
                      transients=transients, seconds=time.monotonic() - start, search=search)


# the library
def cell_area(spec):
    """Width x height in um2 from the committed LEF's SIZE."""
    path = ROOT / "cells" / spec.short / f"{spec.name}.lef"
    try:
        text = path.read_text(encoding="utf-8")
    except OSError as problem:
        raise CharacteriseError(f"{path}: cannot be read ({problem})") from None
    sizes = [line.split() for line in text.splitlines() if line.split()[:1] == ["SIZE"]]
    if len(sizes) != 1 or len(sizes[0]) < 4 or sizes[0][2] != "BY":
        raise CharacteriseError(f"{path}: no single SIZE line")
    try:
        return float(sizes[0][1]) * float(sizes[0][3])
    except ValueError:
        raise CharacteriseError(f"{path}: SIZE {' '.join(sizes[0][1:4])} is not a size") from None


def library_name(corner):
    return f"efslice__{corner}"


def library_path(folder, corner):
    return Path(folder) / corner / f"{library_name(corner)}.lib"


class Scheduler:
    """Cells and corners side by side; a cell's other corners wait for the load index of its typical run."""

    def __init__(self, specs, netlists, corners, folder, jobs, ngspice="ngspice", root=None, report=print):
        self.specs, self.netlists, self.corners = specs, netlists, corners
        self.folder, self.jobs, self.ngspice, self.root = Path(folder), jobs, ngspice, root
        self.report = report
        self.lock = threading.Lock()
        self.loads = {spec.name: None for spec in specs}
        self.ready = {spec.name: threading.Event() for spec in specs}

    def _loads_found(self, spec, loads):
        self.loads[spec.name] = loads
        self.ready[spec.name].set()

    def _one(self, spec, corner):
        name = f"{spec.name} {corner}"
        if corner == TYPICAL:
            try:
                return self._session(spec, corner, name, None)
            finally:
                self.ready[spec.name].set()
        self.ready[spec.name].wait()
        loads = self.loads[spec.name]
        if loads is None:
            raise CharacteriseError(f"{name}: no load index, because its {TYPICAL} run failed")
        return self._session(spec, corner, name, loads)

    def _session(self, spec, corner, name, loads):
        with self.lock:
            self.report(f"characterise: {name} started")
        start = time.monotonic()
        result = characterise_cell(spec, self.netlists[spec.name], corner, self.folder / corner / spec.short,
                                   loads, self.ngspice, self.root,
                                   on_loads=(lambda found: self._loads_found(spec, found))
                                   if corner == TYPICAL else None)
        with self.lock:
            self.report(f"characterise: {name} done, {result.transients} transients in "
                        f"{time.monotonic() - start:.1f} s")
        return result

    def run(self):
        # the typical corner first, and within a corner the cells with the most arcs first, so that
        # the long sessions do not end up last on a few cores
        by_work = sorted(self.specs, key=lambda spec: -len(side_states(spec)))
        order = [(spec, corner) for corner in sorted(self.corners, key=lambda corner: corner != TYPICAL)
                 for spec in by_work]
        if any(corner != TYPICAL for _, corner in order) and TYPICAL not in self.corners:
            raise CharacteriseError(f"every corner takes its load index from {TYPICAL}, which is not asked for")
        with ThreadPoolExecutor(max_workers=self.jobs) as pool:
            futures = [pool.submit(self._one, spec, corner) for spec, corner in order]
            results, failures = {}, []
            for (spec, corner), future in zip(order, futures):
                try:
                    results[(spec.name, corner)] = future.result()
                except SpiceError as error:
                    failures.append(str(error))
        if failures:
            raise CharacteriseError("\n".join(failures))
        return results


def write_libraries(results, specs, corners, folder, command):
    # the writer takes its thresholds and indices from this module, so it comes in here
    from .liberty import library_text

    written = []
    for corner in corners:
        cell_results = [results[(spec.name, corner)] for spec in specs]
        first = cell_results[0]
        text = library_text(library_name(corner), first.corner, first.vdd, first.temp, cell_results,
                            {spec.name: cell_area(spec) for spec in specs}, command)
        path = library_path(folder, corner)
        write_atomic(path, text)
        written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="efslice characterise",
                                     description="Liberty at each corner from ngspice on the extracted netlists")
    parser.add_argument("cells", nargs="*", help="full cell names (default: the library of signoff/efslice.toml)")
    parser.add_argument("--corner", action="append", help=f"corner name (default: {', '.join(CORNERS)})")
    parser.add_argument("--netlists", default=str(EXTRACTED), help="folder of NAME.spice from signoff extract")
    parser.add_argument("--out", default=str(LIBRARY_OUT), help="writes OUT/CORNER/efslice__CORNER.lib")
    parser.add_argument("--folder", default=str(BUILD), help="run folders")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--pdk-root", default=None)
    parser.add_argument("--ngspice", default="ngspice")
    arguments = parser.parse_args(argv)

    corners = arguments.corner or list(CORNERS)
    start = time.monotonic()
    try:
        names = arguments.cells or library_cells(CONFIG)
        for kind, given in (("cell", names), ("corner", corners)):
            twice = sorted({name for name in given if given.count(name) > 1})
            if twice:
                raise CharacteriseError(f"{kind} given twice: {', '.join(twice)}")
        specs = [find_spec(name) for name in names]
        netlists = {}
        for spec in specs:
            path = Path(arguments.netlists) / f"{spec.name}.spice"
            if not path.is_file():
                raise CharacteriseError(f"{path}: no extracted netlist (run signoff extract)")
            netlists[spec.name] = path
        results = Scheduler(specs, netlists, corners, arguments.folder, max(1, arguments.jobs),
                            arguments.ngspice, arguments.pdk_root).run()
        paths = write_libraries(results, specs, corners, arguments.out, "efslice characterise")
    except SpiceError as error:
        print(f"characterise: FAIL: {error}", file=sys.stderr)
        return 1
    total = sum(result.transients for result in results.values())
    for path in paths:
        print(f"characterise: wrote {path}")
    print(f"characterise: {total} transients in {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
