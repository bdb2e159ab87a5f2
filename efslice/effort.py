"""Logical effort of a gate path, and the lecture's g and p of our cells from their sized networks."""
import itertools
import math
import numbers
import sys
from dataclasses import dataclass
from pathlib import Path

from .sizing import KINDS, SizingError, measured_beta, place, unit_widths
from .spec import SpecError, load_cell

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"
LECTURE_BETA = 2.0
TOLERANCE = 1e-9


class EffortError(ValueError):
    pass


@dataclass(frozen=True)
class Stage:
    name: str
    g: float
    p: float = 0.0
    b: float = 1.0


@dataclass(frozen=True)
class PathEffort:
    stages: tuple
    G: float
    B: float
    H: float
    F: float
    f: float
    P: float
    D: float
    inputs: tuple
    sizes: tuple
    electrical: tuple
    load: float


def finite(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool) and math.isfinite(value)


# path
def check_stage(index, stage):
    if not isinstance(stage, Stage):
        raise EffortError(f"stage {index} is {stage!r}, not a Stage")
    label = f"stage {index} ({stage.name})"
    if not (finite(stage.g) and stage.g > 0):
        raise EffortError(f"{label}: g is {stage.g!r}, must be a finite number above zero")
    if not (finite(stage.b) and stage.b >= 1):
        raise EffortError(f"{label}: b is {stage.b!r}, must be a finite number of at least 1")
    if not (finite(stage.p) and stage.p >= 0):
        raise EffortError(f"{label}: p is {stage.p!r}, must be a finite number of at least 0")


def path_effort(stages, H, c_in=1.0):
    """Least-delay stage effort and stage sizes of a path into the load H x c_in."""
    stages = tuple(stages)
    if not stages:
        raise EffortError("no stages")
    for index, stage in enumerate(stages, 1):
        check_stage(index, stage)
    if not (finite(H) and H > 0):
        raise EffortError(f"H is {H!r}, must be a finite number above zero")
    if not (finite(c_in) and c_in > 0):
        raise EffortError(f"c_in is {c_in!r}, must be a finite number above zero")

    N = len(stages)
    G = math.prod(stage.g for stage in stages)
    B = math.prod(stage.b for stage in stages)
    F = G * B * H
    if not (math.isfinite(F) and F > 0):
        raise EffortError(f"path effort F = G B H is {F!r} (G = {G!r}, B = {B!r}, H = {H!r})")
    f = F ** (1 / N)
    P = sum(stage.p for stage in stages)

    # Each stage drives the next one's input, b times over when it branches.
    inputs = [c_in]
    for stage in stages[:-1]:
        inputs.append(inputs[-1] * f / (stage.g * stage.b))
    load = H * c_in
    reached = inputs[-1] * f / (stages[-1].g * stages[-1].b)
    if not math.isclose(reached, load, rel_tol=TOLERANCE):
        raise EffortError(f"the last stage drives {reached!r}, not the load H x c_in = {load!r}")

    return PathEffort(
        stages=stages, G=G, B=B, H=H, F=F, f=f, P=P, D=P + N * f, inputs=tuple(inputs),
        sizes=tuple(value / stage.g for value, stage in zip(inputs, stages)),
        electrical=tuple(f / (stage.g * stage.b) for stage in stages), load=load)


# lecture g and p of a cell
def lecture_effort(spec, beta=LECTURE_BETA):
    """({pin: g}, p) with both networks sized to the reference inverter, n unit resistance 1, p beta."""
    try:
        units = unit_widths(spec, beta)
    except SizingError as error:
        raise EffortError(str(error)) from None
    scale = 1 + beta
    g = {pin: (units[("n", pin)] + units[("p", pin)]) / scale for pin in spec.inputs}

    # Only the devices whose drain is the output load it, since series order runs from the output.
    at_output = 0.0
    for kind, network in KINDS.items():
        nodes = itertools.count(1)
        switches = []
        place(getattr(spec, network), spec.output, "rail", lambda: f"{kind}_{next(nodes)}", switches)
        at_output += sum(units[(kind, pin)] for pin, drain, _ in switches if drain == spec.output)
    return g, at_output / scale


# report
def report(path):
    lines = [f"{name} = {getattr(path, name):.6g}" for name in ("G", "B", "H", "F", "f", "P", "D")]
    for index, (stage, value, size, fanout) in enumerate(
            zip(path.stages, path.inputs, path.sizes, path.electrical), 1):
        prefix = f"stage_{index}"
        lines += [f"# {prefix} is {stage.name}",
                  f"{prefix}_g = {stage.g:.6g}",
                  f"{prefix}_p = {stage.p:.6g}",
                  f"{prefix}_b = {stage.b:.6g}",
                  f"{prefix}_h = {fanout:.6g}",
                  f"{prefix}_input = {value:.6g}",
                  f"{prefix}_size = {size:.6g}"]
    lines.append(f"load = {path.load:.6g}")
    return "\n".join(lines) + "\n"


def cell_report(specs, betas):
    """g of each pin and p of each cell, for each {label: beta}."""
    lines = []
    for label, beta in betas.items():
        lines += [f"# lecture g and p at beta = {beta:.6g}", f"{label} = {beta:.6g}"]
        for spec in specs:
            g, p = lecture_effort(spec, beta)
            lines += [f"{spec.short}_{pin}_g_{label} = {value:.6g}" for pin, value in g.items()]
            lines.append(f"{spec.short}_p_{label} = {p:.6g}")
    return "\n".join(lines) + "\n"


EXAMPLE = (Stage("INV", 1, 1), Stage("NAND3", 5 / 3, 3), Stage("NOR2", 5 / 3, 2), Stage("INV", 1, 1))
EXAMPLE_H = 5


def main():
    try:
        specs = [load_cell(path) for path in sorted(CELLS.glob("*/spec.toml"))]
        if not specs:
            raise EffortError(f"no cell specs in {CELLS}")
        text = cell_report(specs, {"lecture_beta": LECTURE_BETA, "measured_beta": measured_beta()})
    except (EffortError, SizingError, SpecError) as error:
        print(f"effort: {error}", file=sys.stderr)
        return 1
    print("# INV-NAND3-NOR2-INV with H = 5, lecture g and p")
    print(report(path_effort(EXAMPLE, EXAMPLE_H)), end="")
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
