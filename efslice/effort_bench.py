"""Effort bench: g and p of every cell and input, fitted from 50 % delay against fanout."""
import argparse
import concurrent.futures
import math
import os
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from .drive import (REFERENCE, SPICEINIT, Arc, cell_arcs, corner_settings, instance_line, netlist_cells, read_text,
                    run_folder)
from .effort import LECTURE_BETA, EffortError, lecture_effort
from .sizing import SizingError, measured_beta
from .spice import SpiceError, fill_deck, logged_errors, ngspice_version, parse_figures, run_ngspice

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "effort" / "effort.sp"
BUILD = ROOT / "build" / "effort"
CORNER = "tt"
FANOUTS = tuple(range(1, 9))
SCREEN = 4              # fanout at which the slowest side state of each pin is chosen
EDGES = ("rise", "fall")
SETTLED = 0.01          # output within this fraction of the supply before each edge and at the end
CHAIN_FIGURES = ("rise", "fall", "first", "second", "end")


class EffortBenchError(SpiceError):
    pass


# fit and worst side state
@dataclass(frozen=True)
class Line:
    """d = intercept + slope h, by least squares, with the largest distance of a point from it."""
    intercept: float
    slope: float
    residual: float


def fit_line(points):
    """Least-squares line through (h, delay) points; at least two fanouts, every delay positive."""
    points = list(points)
    for fanout, delay in points:
        for name, value in (("fanout", fanout), ("delay", delay)):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise EffortBenchError(f"{name} {value!r} is not a number")
        if not delay > 0:
            raise EffortBenchError(f"delay {delay!r} at fanout {fanout} is not positive")
    fanouts = {fanout for fanout, _ in points}
    if len(fanouts) < 2:
        raise EffortBenchError(f"a line needs delays at two fanouts or more, not {sorted(fanouts)}")
    if len(fanouts) != len(points):
        raise EffortBenchError("a fanout appears more than once")

    count = len(points)
    mean_h = sum(fanout for fanout, _ in points) / count
    mean_d = sum(delay for _, delay in points) / count
    spread = sum((fanout - mean_h) ** 2 for fanout, _ in points)
    slope = sum((fanout - mean_h) * (delay - mean_d) for fanout, delay in points) / spread
    intercept = mean_d - slope * mean_h
    if not slope > 0:
        raise EffortBenchError(f"delay does not grow with fanout (slope {slope:.4g} s)")
    residual = max(abs(delay - intercept - slope * fanout) for fanout, delay in points)
    return Line(intercept, slope, residual)


def worst_side_states(arcs, delays, fanout=SCREEN):
    """{(cell, pin): arc} whose mean of both edges is the slowest of each pin's side states.

    `delays` maps each arc to {(h, edge): s} and must hold both edges at `fanout`."""
    worst = {}
    for arc in arcs:
        try:
            mean = sum(delays[arc][(fanout, edge)] for edge in EDGES) / len(EDGES)
        except KeyError:
            raise EffortBenchError(f"{arc.label}: no delay of both edges at fanout {fanout}") from None
        key = (arc.cell, arc.pin)
        if key not in worst or mean > worst[key][0]:
            worst[key] = (mean, arc)
    return {key: arc for key, (_, arc) in worst.items()}


@dataclass(frozen=True)
class Fit:
    arc: Arc
    line: Line          # mean of both edges, s
    edges: dict         # {edge: Line}
    g: float
    p: float
    residual: float     # largest distance of a point from the line, in tau


def effort_fits(delays, fanouts=FANOUTS):
    """(tau, {(cell, pin): Fit}) from the delays of one arc per pin, in units of the reference inverter's tau.

    `delays` maps each arc to {(h, edge): s} at every fanout and both edges."""
    lines = {}
    for arc, figures in delays.items():
        key = (arc.cell, arc.pin)
        if key in lines:
            raise EffortBenchError(f"{arc.label}: {arc.cell} {arc.pin} has delays of two side states")
        missing = [f"{edge} at {fanout}" for fanout in fanouts for edge in EDGES if (fanout, edge) not in figures]
        if missing:
            raise EffortBenchError(f"{arc.label}: no delay " + ", ".join(missing))
        mean = fit_line([(fanout, sum(figures[(fanout, edge)] for edge in EDGES) / len(EDGES))
                         for fanout in fanouts])
        edges = {edge: fit_line([(fanout, figures[(fanout, edge)]) for fanout in fanouts]) for edge in EDGES}
        lines[key] = (arc, mean, edges)

    references = [key for key in lines if key[0] == REFERENCE]
    if len(references) != 1:
        raise EffortBenchError(f"{REFERENCE} must have exactly one input, which sets tau, not {len(references)}")
    tau = lines[references[0]][1].slope
    return tau, {key: Fit(arc, mean, edges, mean.slope / tau, mean.intercept / tau, mean.residual / tau)
                 for key, (arc, mean, edges) in lines.items()}


# the deck
_DEVICE = re.compile(r"^\s*X\S*\s.*\ssky130_fd_pr__\S+(\s+\S+=\S+)*\s*$", re.IGNORECASE)
_MULTIPLIER = re.compile(r"\sm\s*=", re.IGNORECASE)


def with_multipliers(text):
    """The netlist with m=1 on every kit device that has none.

    ngspice hands an instance's m on only to subcircuits that some line calls with an m of its
    own, and the kit's devices are subcircuits. Without this, m on a cell scales its wiring
    capacitance and leaves its transistors as they are."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    written = []
    for line in lines:
        words = line.split()
        if words and words[0][:1].upper() == "X" and any(word.lower().startswith("sky130_fd_pr__") for word in words):
            if not _MULTIPLIER.search(line):
                if not _DEVICE.match(line):
                    raise EffortBenchError(f"a kit device line the bench cannot give m=1: {line.strip()}")
                line += " m=1"
        written.append(line)
    return "\n".join(written) + "\n"


# copies before the one under test, and after it
STAGES = (("shape_0", -2), ("shape_1", -1), ("dut", 0), ("load_1", 1), ("load_2", 2))


def chain_lines(spec, arcs):
    lines = []
    for index, arc in enumerate(arcs):
        lines.append(f"* arc {index}: {arc.label}")
        levels = dict(arc.side)
        nets = ["ramp", *(f"{name}_{index}" for name, _ in STAGES)]
        for (name, power), source, output in zip(STAGES, nets, nets[1:]):
            line = instance_line(spec, f"X{name}_{index}", arc.pin, source, levels, output)
            size = {-2: "{1/(h*h)}", -1: "{1/h}", 0: "1", 1: "{h}", 2: "{h*h}"}[power]
            lines.append(f"{line} m={size}")
    return "\n".join(lines)


def measure_lines(arcs):
    lines = []
    for index, _ in enumerate(arcs):
        source, output = f"v(shape_1_{index})", f"v(dut_{index})"
        lines += [
            f"  meas tran fall_{index} TRIG {source} VAL=$half RISE=1 TARG {output} VAL=$half FALL=1",
            f"  meas tran rise_{index} TRIG {source} VAL=$half FALL=1 TARG {output} VAL=$half RISE=1",
            f"  meas tran first_{index} FIND {output} AT=$t_first",
            f"  meas tran second_{index} FIND {output} AT=$t_second",
            f"  meas tran end_{index} FIND {output} AT=$t_end",
        ]
        lines += [f'  echo "arc_{index}_h{{$fanout}}_{what} = $&{what}_{index}"' for what in CHAIN_FIGURES]
    return "\n".join(lines)


def write_deck(spec, arcs, folder, header, netlist, corner, fanouts=FANOUTS):
    values = {"CELL": spec.short, "CORNER": corner, "HEADER": header, "NETLIST": netlist,
              "CHAINS": chain_lines(spec, arcs), "MEASURES": measure_lines(arcs),
              "FANOUTS": " ".join(str(fanout) for fanout in fanouts)}
    return fill_deck(DECK, folder, values, init=SPICEINIT)


# ngspice output
def delays_from_output(text, arcs, vdd, fanouts=FANOUTS):
    """{arc: {(h, edge): s}} from one cell's session, with the supply and levels of every run checked."""
    try:
        supplies = parse_figures(text, [f"supply_{fanout}" for fanout in fanouts])
    except SpiceError as error:
        raise EffortBenchError(str(error)) from None
    for name, supply in supplies.items():
        if not math.isclose(supply, vdd, rel_tol=1e-3):
            raise EffortBenchError(f"{name}: the deck ran at {supply} V, not at the corner's {vdd} V")

    delays = {}
    for index, arc in enumerate(arcs):
        names = [f"arc_{index}_h{fanout}_{what}" for fanout in fanouts for what in CHAIN_FIGURES]
        try:
            figures = parse_figures(text, names)
        except SpiceError as error:
            raise EffortBenchError(f"{arc.label}: {error}") from None

        # the output falls at the first edge and rises at the second
        delays[arc] = {}
        for fanout in fanouts:
            for when, target in (("first", vdd), ("second", 0.0), ("end", vdd)):
                level = figures[f"arc_{index}_h{fanout}_{when}"]
                if abs(level - target) > SETTLED * vdd:
                    moment = "at the end" if when == "end" else f"before the {when} edge"
                    raise EffortBenchError(f"{arc.label}: at fanout {fanout} the output is at {level:.4g} V "
                                           f"{moment}, not within {100 * SETTLED:g} % of {target:g} V")
            for edge in EDGES:
                delay = figures[f"arc_{index}_h{fanout}_{edge}"]
                if not delay > 0:
                    raise EffortBenchError(f"{arc.label}: {edge} delay {delay} s at fanout {fanout} is not positive")
                delays[arc][(fanout, edge)] = delay
    return delays


# the bench
@dataclass(frozen=True)
class Result:
    corner: str
    specs: list
    screen: dict        # {arc: {(h, edge): s}} at the screening fanout, every side state
    delays: dict        # {arc: {(h, edge): s}} at every fanout, the slowest side state of each pin
    tau: float
    fits: dict


def run_session(name, spec, arcs, fanouts, header, netlist, folder, corner, vdd, ngspice):
    """One ngspice session in a folder of its own."""
    deck = write_deck(spec, arcs, Path(folder) / name, header, netlist, corner, fanouts)
    text = run_ngspice(deck, ngspice)
    errors = logged_errors(deck)
    if errors:
        raise EffortBenchError(f"{name}: ngspice reported {len(errors)} errors (see "
                               f"{deck.with_suffix('.log')}), the first: {errors[0]}")
    try:
        return delays_from_output(text, arcs, vdd, fanouts)
    except SpiceError as error:
        raise EffortBenchError(f"{name}: {error}") from None


def run_bench(specs, header, netlist, folder, corner, vdd, jobs=1, ngspice="ngspice"):
    """Every side state at fanout 4, then each pin's slowest at every fanout, one session per pin in each."""
    def run_all(sessions):
        with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
            runs = pool.map(lambda session: run_session(*session, header, netlist, folder, corner, vdd, ngspice),
                            sessions)
            return {arc: figures for run in runs for arc, figures in run.items()}

    pins = [(spec, pin, [arc for arc in cell_arcs(spec) if arc.pin == pin]) for spec in specs for pin in spec.inputs]
    screen = run_all([(f"{spec.short}_{pin}_fo{SCREEN}", spec, arcs, (SCREEN,)) for spec, pin, arcs in pins])
    worst = worst_side_states(list(screen), screen)
    by_name = {spec.short: spec for spec in specs}
    delays = run_all([(f"{cell}_{pin}", by_name[cell], [arc], FANOUTS) for (cell, pin), arc in worst.items()])
    tau, fits = effort_fits(delays)
    return Result(corner, specs, screen, delays, tau, fits)


def report(result, version, seconds):
    lines = [f"effort bench at {result.corner} on {version}: {len(result.screen)} pin and side-state combinations "
             f"in {len(result.specs)} cells at fanout {SCREEN}, the slowest of each pin at fanouts {FANOUTS[0]} to "
             f"{FANOUTS[-1]}, {seconds:.1f} s",
             f"tau_ps = {1e12 * result.tau:.5g}"]
    for spec in result.specs:
        for pin in spec.inputs:
            fit = result.fits[(spec.short, pin)]
            stem = f"{spec.short}_{pin}"
            lines += [f"{stem}_g = {fit.g:.5g}", f"{stem}_p = {fit.p:.5g}", f"{stem}_residual = {fit.residual:.5g}"]
            lines += [f"{stem}_{edge}_slope_ps = {1e12 * fit.edges[edge].slope:.5g}" for edge in EDGES]
            lines.append(f"# {stem} is {fit.arc.label}")
    for arc, figures in result.screen.items():
        delays = ", ".join(f"{edge} {1e12 * figures[(SCREEN, edge)]:.4g}" for edge in EDGES)
        lines.append(f"# {arc.label}: {delays} ps at fanout {SCREEN}")
    return "\n".join(lines)


def table(result, version, beta, process, vdd, temp):
    """The committed page: fitted g and p of every input beside the lecture's."""
    reference = next(fit for (cell, _), fit in result.fits.items() if cell == REFERENCE)
    rows = []
    for spec in result.specs:
        lecture = {label: lecture_effort(spec, value) for label, value in (("2", LECTURE_BETA), ("beta", beta))}
        for pin in spec.inputs:
            fit = result.fits[(spec.short, pin)]
            rows.append(f"| {spec.short} | {pin} | {fit.arc.levels or 'none'} | {lecture['2'][0][pin]:.2f} | "
                        f"{lecture['beta'][0][pin]:.2f} | {fit.g:.2f} | {lecture['2'][1]:.2f} | "
                        f"{lecture['beta'][1]:.2f} | {fit.p:.2f} | {fit.residual:.2f} |")
    return "\n".join([
        "<!-- Generated by `python -m efslice.effort_bench --table` (make effort); do not edit. -->",
        "# Logical effort of the cells",
        "",
        "Each input's logical effort g and parasitic delay p are fitted to d = p + g h by least squares. Here d is "
        "the mean of the rising and falling 50 % delays and h is the fanout, 1 to 8 identical copies of the cell. "
        f"Both are in units of tau, the slope of the same fit on {REFERENCE}, so {REFERENCE} has g = 1 by "
        f"definition. In this run tau is {1e12 * result.tau:.2f} ps and the p of {REFERENCE} is {reference.p:.2f}. "
        f"Each input is fitted in its slowest side state at a fanout of {SCREEN}, and the residual is the largest "
        "distance of a measured delay from its line, in tau.",
        "",
        "The lecture's columns follow ECE4740 Digital VLSI Design, Lecture 12: CMOS logic sizing (\"Logical effort "
        "g for logic gates\" and \"Intrinsic delay p\"), worked on each cell's own networks. Each network is "
        "sized to the reference inverter, g is the input's gate width over the inverter's, and p counts only the "
        f"devices on the output node. The lecture takes a p/n ratio of {LECTURE_BETA:g}, and our measured beta is "
        f"{beta:g}. These values are reported beside the fitted ones and are never pass marks.",
        "",
        f"| Cell | Input | Side state | g, lecture | g, lecture at {beta:g} | g, fitted | p, lecture | "
        f"p, lecture at {beta:g} | p, fitted | Residual |",
        "|---|---|---|---|---|---|---|---|---|---|",
        *rows,
        "",
        f"The run was {version} with the {process} models of sky130A at {temp:g} C and {vdd:.2f} V, on the netlists "
        "that `signoff extract signoff/efslice.toml` writes. `make check` rebuilds this page in its effort stage, "
        "and sign-off's rebuilt check holds the committed copy equal to the rebuilt one.",
        ""])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m efslice.effort_bench",
                                     description="g and p of every cell and input from 50 % delay against fanout.")
    parser.add_argument("--netlist", nargs="+", required=True, help="netlists of the cells, inv_4 among them")
    parser.add_argument("--corner", default=CORNER, help="corner of the limits file (default tt)")
    parser.add_argument("--folder", help="run folder (default build/effort/CORNER)")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)),
                        help="ngspice sessions at a time (default: the cores this process may use)")
    parser.add_argument("--specs", action="append", default=[],
                        help="another folder of NAME/spec.toml, searched before cells/")
    parser.add_argument("--table", help="write the page of fitted and lecture g and p here")
    parser.add_argument("--pdk-root", default=None)
    parser.add_argument("--ngspice", default="ngspice")
    arguments = parser.parse_args(argv)

    start = time.monotonic()
    try:
        if arguments.jobs < 1:
            raise EffortBenchError(f"--jobs {arguments.jobs}: at least one session must run")
        corner, process, vdd, temp = corner_settings(arguments.corner)
        folder, header = run_folder(arguments.folder or BUILD / corner, process, vdd, temp, arguments.pdk_root)
        texts = [(str(path), read_text(path)) for path in arguments.netlist]
        specs = netlist_cells(texts, [*map(Path, arguments.specs), ROOT / "cells"])
        netlist = folder / "cells.spice"
        netlist.write_text("".join(f"* {label}\n{with_multipliers(text)}\n" for label, text in texts),
                           encoding="utf-8")
        version = ngspice_version(arguments.ngspice).split()[0]
        result = run_bench(specs, str(header), str(netlist), folder, corner, vdd, arguments.jobs, arguments.ngspice)
        if arguments.table:
            page = table(result, version, measured_beta(), process, vdd, temp)
            Path(arguments.table).parent.mkdir(parents=True, exist_ok=True)
            Path(arguments.table).write_text(page, encoding="utf-8")
    except (SpiceError, EffortError, SizingError) as error:
        print(f"effort: FAIL: {error}", file=sys.stderr)
        return 1
    print(report(result, version, time.monotonic() - start))
    return 0


if __name__ == "__main__":
    sys.exit(main())
