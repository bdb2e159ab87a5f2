"""p/n ratio bench: the measured beta of the reference inverter at tt."""
import argparse
import json
import math
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from .files import ROOT, read_toml, write_atomic
from .spice import (MODELS, SpiceError, delay_slope, fill_deck, model_library, ngspice_version,
                    parse_figures, pdk_root, run_ngspice)

BENCH = ROOT / "benches" / "pn_ratio"
BUILD = ROOT / "build" / "pn_ratio"
BETA_FILE = ROOT / "sizing" / "beta.toml"
PLACEHOLDER = "@PDK_ROOT@"
CORNER = "tt_025C_1v80"
UNIT_NFET_UM = 0.42
SLOPE_LOADS_F = (20e-15, 40e-15)
AGREEMENT = 1.25        # resistance-ratio beta against the saturation-current ratio, either way
FILE_TOLERANCE = 0.03   # committed beta against the fresh measurement, either way
WRITE_COMMAND = "python -m efslice.pn_ratio --write"
SLOPE_FIGURES = ("c_1", "c_2", "tphl_1", "tplh_1", "tphl_2", "tplh_2")
CHAIN_FIGURES = ("tphl", "tplh", "skew")


# The runner's failures and the bench's own share one type.
PnRatioError = SpiceError
_pdk_root = pdk_root


def interpolate_crossing(beta_a, gap_a, beta_b, gap_b):
    """Beta where the gap crosses zero between two points, in either order."""
    if beta_a == beta_b:
        raise PnRatioError(f"cannot interpolate: both points are at beta = {beta_a}")
    if gap_a * gap_b > 0 or gap_a == gap_b:
        raise PnRatioError(f"no sign change between beta {beta_a} (gap {gap_a:.4g}) "
                           f"and beta {beta_b} (gap {gap_b:.4g})")
    return beta_a + (beta_b - beta_a) * gap_a / (gap_a - gap_b)


def interpolate(beta_a, value_a, beta_b, value_b, beta):
    """Linear interpolation in beta, in either order."""
    if beta_a == beta_b:
        raise PnRatioError(f"cannot interpolate: both points are at beta = {beta_a}")
    return value_a + (value_b - value_a) * (beta - beta_a) / (beta_b - beta_a)


@dataclass(frozen=True)
class Bisection:
    beta: float
    bracket: tuple
    search: tuple
    steps: list


def bisection(text, step_figures, gap):
    """The crossing of a deck's fixed-count bisection: both search ends, then the halvings.

    `gap(k, step)` must be positive below the crossing and negative above it, as the deck assumed."""
    head = parse_figures(text, ["search_lo", "search_hi", "bisection_steps", "bracket_lo", "bracket_hi"])
    halvings = head["bisection_steps"]
    if halvings != int(halvings) or halvings < 1:
        raise PnRatioError(f"ngspice output: bisection_steps = {halvings} is not a positive whole number")
    count = int(halvings) + 2
    names = [f"step_{k}_{what}" for k in range(1, count + 1) for what in ("beta", "w_p", *step_figures)]
    figures = parse_figures(text, names)
    steps = [{what: figures[f"step_{k}_{what}"] for what in ("beta", "w_p", *step_figures)}
             for k in range(1, count + 1)]

    low, high = head["search_lo"], head["search_hi"]
    if not 0 < low < high:
        raise PnRatioError(f"ngspice output: bad search range [{low}, {high}]")
    if (steps[0]["beta"], steps[1]["beta"]) != (low, high):
        raise PnRatioError("ngspice output: the first two steps are not the search ends")
    for k, step in enumerate(steps, 1):
        check_pfet(f"step {k}", step["beta"], step["w_p"])
        step["gap"] = gap(k, step)
    if not (steps[0]["gap"] > 0 > steps[1]["gap"]):
        raise PnRatioError(f"no crossing in [{low}, {high}]: the gap is {steps[0]['gap']:.4g} "
                           f"at {low} and {steps[1]['gap']:.4g} at {high}")

    # the bracket must be the last step on each side of the crossing
    below = max((step for step in steps if step["gap"] > 0), key=lambda step: step["beta"])
    above = min((step for step in steps if step["gap"] <= 0), key=lambda step: step["beta"])
    if (below["beta"], above["beta"]) != (head["bracket_lo"], head["bracket_hi"]):
        raise PnRatioError(f"ngspice output: bracket [{head['bracket_lo']}, {head['bracket_hi']}] does not "
                           f"match the steps ({below['beta']}, {above['beta']})")
    beta = interpolate_crossing(below["beta"], below["gap"], above["beta"], above["gap"])
    return Bisection(beta, (below, above), (low, high), steps)


def check_pfet(where, beta, w_p):
    width = w_p * 1e6
    if not math.isclose(width, beta * UNIT_NFET_UM, rel_tol=1e-3):
        raise PnRatioError(f"{where}: the pfet is {width:.4g} um at beta {beta}, "
                           f"not {beta * UNIT_NFET_UM:.4g} um")


def slope_gap(k, step):
    """Rise slope less fall slope of one step, s/F; fills in both slopes."""
    loads = (step["c_1"], step["c_2"])
    for load, wanted in zip(loads, SLOPE_LOADS_F):
        if not math.isclose(load, wanted, rel_tol=1e-3):
            raise PnRatioError(f"step {k}: the load is {load:.4g} F, not {wanted:.4g} F")
    try:
        step["fall_slope"] = delay_slope((loads[0], step["tphl_1"]), (loads[1], step["tphl_2"]))
        step["rise_slope"] = delay_slope((loads[0], step["tplh_1"]), (loads[1], step["tplh_2"]))
    except PnRatioError as error:
        raise PnRatioError(f"step {k}: {error}") from None
    return step["rise_slope"] - step["fall_slope"]


def skew_gap(k, step):
    """tplh less tphl of one step of the chain deck, which prints it as skew too."""
    if not (step["tphl"] > 0 and step["tplh"] > 0):
        raise PnRatioError(f"step {k}: a delay is not positive (tphl {step['tphl']}, tplh {step['tplh']})")
    if not math.isclose(step["tplh"] - step["tphl"], step["skew"], rel_tol=1e-3, abs_tol=1e-15):
        raise PnRatioError(f"step {k}: skew is not tplh - tphl")
    return step["skew"]


# comparisons
def agreement_ratio(beta, beta_isat):
    if not (beta > 0 and beta_isat > 0):
        raise PnRatioError(f"betas must be positive: {beta}, {beta_isat}")
    return beta / beta_isat


def methods_agree(beta, beta_isat, limit=AGREEMENT):
    return 1.0 / limit <= agreement_ratio(beta, beta_isat) <= limit


def file_beta_agrees(file_beta, measured_beta, tolerance=FILE_TOLERANCE):
    if not measured_beta > 0:
        raise PnRatioError(f"measured beta must be positive: {measured_beta}")
    return abs(file_beta - measured_beta) <= tolerance * measured_beta


def check_results(beta, beta_isat, file_beta, label=BETA_FILE):
    """What --check holds, as a list of problems: the two methods agree and the committed beta matches."""
    problems = []
    if not methods_agree(beta, beta_isat):
        problems.append(f"the two methods disagree: resistance-ratio beta {beta:.3f} / saturation-current "
                        f"beta {beta_isat:.3f} = {agreement_ratio(beta, beta_isat):.3f}, "
                        f"outside [{1 / AGREEMENT:.3f}, {AGREEMENT}]")
    if file_beta is not None and not file_beta_agrees(file_beta, beta):
        off = 100.0 * (file_beta / beta - 1.0)
        problems.append(f"{label}: beta = {file_beta} is {off:+.1f} % from the measured beta {beta:.3f} "
                        f"(limit {100 * FILE_TOLERANCE:.0f} % either way); run `{WRITE_COMMAND}` if the change "
                        f"is meant")
    return problems


def load_beta(path=None):
    """The committed beta, for the sizer."""
    path = Path(BETA_FILE if path is None else path)
    data = read_toml(path, PnRatioError)
    if "beta" not in data:
        raise PnRatioError(f"{path}: no key 'beta'")
    value = data["beta"]
    if isinstance(value, bool) or not isinstance(value, (int, float)) \
            or not (math.isfinite(value) and value > 0):
        raise PnRatioError(f"{path}: key 'beta' is {value!r}, not a positive number")
    return float(value)


# measurement
@dataclass(frozen=True)
class Measurement:
    beta: float
    beta_isat: float
    idsat_n_per_um: float
    idsat_p_per_um: float
    w_p_isat_um: float
    slope_ps_per_ff: float
    real_tphl_ps: float
    real_tplh_ps: float
    bisection: Bisection

    @property
    def agreement(self):
        return agreement_ratio(self.beta, self.beta_isat)

    @property
    def real_skew(self):
        return self.real_tplh_ps / self.real_tphl_ps - 1.0


def measurement_from_output(text):
    search = bisection(text, SLOPE_FIGURES, slope_gap)
    below, above = search.bracket
    slope = interpolate(below["beta"], below["fall_slope"], above["beta"], above["fall_slope"], search.beta)

    currents = parse_figures(text, ["idsat_n", "idsat_p", "w_n_isat", "w_p_isat"])
    w_n, w_p = currents["w_n_isat"] * 1e6, currents["w_p_isat"] * 1e6
    if not (w_n > 0 and w_p > 0 and currents["idsat_n"] > 0 and currents["idsat_p"] > 0):
        raise PnRatioError(f"saturation currents and widths must be positive: {currents}")
    per_um_n, per_um_p = currents["idsat_n"] / w_n, currents["idsat_p"] / w_p

    real = parse_figures(text, ["real_beta", "real_w_p", "real_tphl", "real_tplh"])
    if not math.isclose(real["real_beta"], search.beta, rel_tol=1e-3):
        raise PnRatioError(f"the real-slew run is at beta {real['real_beta']}, not at the crossing "
                           f"{search.beta:.4f}")
    check_pfet("real-slew run", real["real_beta"], real["real_w_p"])
    if not (real["real_tphl"] > 0 and real["real_tplh"] > 0):
        raise PnRatioError(f"real-slew run: a delay is not positive ({real['real_tphl']}, {real['real_tplh']})")

    return Measurement(search.beta, per_um_n / per_um_p, per_um_n, per_um_p, w_p, slope * 1e-3,
                       real["real_tphl"] * 1e12, real["real_tplh"] * 1e12, search)


def prepare_deck(name, folder, pdk_root):
    """Copy a committed deck into the run folder with the model path filled in."""
    template = BENCH / name
    if template.read_text(encoding="utf-8").count(PLACEHOLDER) != 1:
        raise PnRatioError(f"{template}: expected {PLACEHOLDER} exactly once")
    model_library(pdk_root)
    return fill_deck(template, Path(folder), {"PDK_ROOT": pdk_root})


@dataclass(frozen=True)
class BenchRun:
    measurement: Measurement
    version: str
    seconds: float

    @property
    def run(self):
        search = self.measurement.bisection
        low, high = (1e15 * load for load in SLOPE_LOADS_F)
        return (f"{WRITE_COMMAND}; {self.version}; $PDK_ROOT/{MODELS} tt; slopes of 50 % delay between "
                f"{low:g} and {high:g} fF with 50 ps ramps, {len(search.steps) - 2}-step bisection of beta in "
                f"[{search.search[0]:g}, {search.search[1]:g}]; Idsat at nfet 0.42 um, "
                f"pfet {self.measurement.w_p_isat_um:g} um; real slews with 100 ps ramps into four copies")


def measure(pdk_root=None, folder=BUILD, ngspice="ngspice"):
    start = time.monotonic()
    version = ngspice_version(ngspice)
    deck = prepare_deck("pn_ratio.sp", Path(folder), _pdk_root(pdk_root))
    return BenchRun(measurement_from_output(run_ngspice(deck, ngspice)), version, time.monotonic() - start)


def measure_chain(pdk_root=None, folder=BUILD, ngspice="ngspice"):
    """Equal-delay beta of the inverter chain at fanout of four, printed beside beta as a figure."""
    deck = prepare_deck("fo4_chain.sp", Path(folder), _pdk_root(pdk_root))
    return chain_from_output(run_ngspice(deck, ngspice))


def chain_from_output(text):
    return bisection(text, CHAIN_FIGURES, skew_gap)


# the generated file
def render_beta_toml(measurement, run):
    m = measurement
    return (f"# Generated by `{WRITE_COMMAND}`; do not edit.\n"
            f"beta = {m.beta:.2f}\n"
            f"beta_isat = {m.beta_isat:.2f}\n"
            f"agreement = {m.agreement:.3f}\n"
            f"slope_ps_per_ff = {m.slope_ps_per_ff:.3f}\n"
            f"real_tphl_ps = {m.real_tphl_ps:.1f}\n"
            f"real_tplh_ps = {m.real_tplh_ps:.1f}\n"
            f"corner = {json.dumps(CORNER)}\n"
            f"run = {json.dumps(run)}\n")


def report(bench):
    m = bench.measurement
    below, above = m.bisection.bracket
    return "\n".join([
        f"p/n ratio bench, {CORNER} ({bench.version})",
        f"beta = {m.beta:.3f}",
        f"beta_bracket = {below['beta']:g} {above['beta']:g}",
        f"slope_ps_per_ff = {m.slope_ps_per_ff:.3f}",
        f"beta_isat = {m.beta_isat:.3f}",
        f"idsat_n_ua_per_um = {1e6 * m.idsat_n_per_um:.1f}",
        f"idsat_p_ua_per_um = {1e6 * m.idsat_p_per_um:.1f}",
        f"agreement = {m.agreement:.3f}",
        f"real_tphl_ps = {m.real_tphl_ps:.1f}",
        f"real_tplh_ps = {m.real_tplh_ps:.1f}",
        f"real_skew_pct = {100 * m.real_skew:.1f}",
        f"seconds = {bench.seconds:.1f}",
    ])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m efslice.pn_ratio",
                                     description="Measure beta of the reference inverter at tt.")
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--write", action="store_true", help="write sizing/beta.toml when the methods agree")
    mode.add_argument("--check", action="store_true", help="fail unless the methods agree and the file holds")
    parser.add_argument("--chain", action="store_true", help="also measure the inverter chain at fanout of four")
    parser.add_argument("--beta-file", default=str(BETA_FILE))
    parser.add_argument("--build-dir", default=str(BUILD))
    parser.add_argument("--pdk-root", default=None)
    parser.add_argument("--ngspice", default="ngspice")
    arguments = parser.parse_args(argv)

    beta_file = Path(arguments.beta_file)
    problems = []
    file_beta = None
    if arguments.check:
        try:
            file_beta = load_beta(beta_file)
        except PnRatioError as error:
            problems.append(str(error))

    try:
        bench = measure(arguments.pdk_root, Path(arguments.build_dir), arguments.ngspice)
    except PnRatioError as error:
        for problem in [*problems, f"measurement failed: {error}"]:
            print(f"pn_ratio: FAIL: {problem}", file=sys.stderr)
        return 1
    print(report(bench))
    m = bench.measurement
    problems += check_results(m.beta, m.beta_isat, file_beta, str(beta_file))

    if arguments.chain:
        try:
            chain = measure_chain(arguments.pdk_root, Path(arguments.build_dir), arguments.ngspice)
        except PnRatioError as error:
            problems.append(f"chain measurement failed: {error}")
        else:
            print(f"beta_fo4_chain = {chain.beta:.3f}")
            print(f"agreement_fo4_chain = {agreement_ratio(chain.beta, m.beta_isat):.3f}")

    if arguments.write:
        if methods_agree(m.beta, m.beta_isat):
            write_atomic(beta_file, render_beta_toml(m, bench.run))
            print(f"wrote {beta_file}")
        else:
            problems.append(f"{beta_file} not written")

    for problem in problems:
        print(f"pn_ratio: FAIL: {problem}", file=sys.stderr)
    if arguments.check and not problems:
        print(f"pn_ratio: {beta_file} beta = {file_beta} holds against the measurement")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
