"""p/n ratio bench: the measured beta of the reference inverter at tt."""
import argparse
import json
import math
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from .files import read_toml, write_atomic

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "pn_ratio"
BUILD = ROOT / "build" / "pn_ratio"
BETA_FILE = "sizing/beta.toml"
MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"
PLACEHOLDER = "@PDK_ROOT@"
CORNER = "tt_025C_1v80"
UNIT_NFET_UM = 0.42
AGREEMENT = 1.25        # equal-delay beta against the saturation-current ratio, either way
FILE_TOLERANCE = 0.03   # committed beta against the fresh measurement, either way
WRITE_COMMAND = "python -m efslice.pn_ratio --write"
STEP_FIGURES = ("beta", "w_p", "tphl", "tplh", "skew")


class PnRatioError(Exception):
    pass


# ngspice output
_FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=(.*)$")


def parse_figures(text, names):
    """{name: value} for each `name = value` line that is asked for; a missing, repeated or non-numeric one fails."""
    wanted = list(names)
    found = {}
    for line in text.splitlines():
        match = _FIGURE.match(line)
        if not match or match.group(1) not in wanted:
            continue
        name, raw = match.group(1), match.group(2).strip()
        if name in found:
            raise PnRatioError(f"ngspice output: {name} appears more than once")
        try:
            value = float(raw)
        except ValueError:
            raise PnRatioError(f"ngspice output: {name} = {raw!r} is not a number") from None
        if not math.isfinite(value):
            raise PnRatioError(f"ngspice output: {name} = {raw!r} is not a finite number")
        found[name] = value
    missing = [name for name in wanted if name not in found]
    if missing:
        raise PnRatioError("ngspice output lacks " + ", ".join(missing))
    return found


def interpolate_crossing(beta_a, skew_a, beta_b, skew_b):
    """Beta where tplh - tphl crosses zero between two points, in either order."""
    if beta_a == beta_b:
        raise PnRatioError(f"cannot interpolate: both points are at beta = {beta_a}")
    if skew_a * skew_b > 0 or skew_a == skew_b:
        raise PnRatioError(f"no sign change between beta {beta_a} (skew {skew_a:.4g} s) "
                           f"and beta {beta_b} (skew {skew_b:.4g} s)")
    return beta_a + (beta_b - beta_a) * skew_a / (skew_a - skew_b)


@dataclass(frozen=True)
class Bisection:
    beta: float
    bracket: tuple
    search: tuple
    steps: list


def bisection(text, extra=()):
    """The equal-delay beta from a deck's bisection: both search ends, then the halvings."""
    head = parse_figures(text, ["search_lo", "search_hi", "bisection_steps", "bracket_lo", "bracket_hi"])
    halvings = head["bisection_steps"]
    if halvings != int(halvings) or halvings < 1:
        raise PnRatioError(f"ngspice output: bisection_steps = {halvings} is not a positive whole number")
    count = int(halvings) + 2
    names = [f"step_{k}_{what}" for k in range(1, count + 1) for what in (*STEP_FIGURES, *extra)]
    figures = parse_figures(text, names)
    steps = [{what: figures[f"step_{k}_{what}"] for what in (*STEP_FIGURES, *extra)}
             for k in range(1, count + 1)]

    low, high = head["search_lo"], head["search_hi"]
    if not 0 < low < high:
        raise PnRatioError(f"ngspice output: bad search range [{low}, {high}]")
    if (steps[0]["beta"], steps[1]["beta"]) != (low, high):
        raise PnRatioError("ngspice output: the first two steps are not the search ends")
    for k, step in enumerate(steps, 1):
        width = step["w_p"] * 1e6
        if not math.isclose(width, step["beta"] * UNIT_NFET_UM, rel_tol=1e-3):
            raise PnRatioError(f"step {k}: the pfet is {width:.4g} um at beta {step['beta']}, "
                               f"not {step['beta'] * UNIT_NFET_UM:.4g} um")
        if not (step["tphl"] > 0 and step["tplh"] > 0):
            raise PnRatioError(f"step {k}: a delay is not positive (tphl {step['tphl']}, tplh {step['tplh']})")
        if not math.isclose(step["tplh"] - step["tphl"], step["skew"], rel_tol=1e-3, abs_tol=1e-15):
            raise PnRatioError(f"step {k}: skew is not tplh - tphl")
    if not (steps[0]["skew"] > 0 > steps[1]["skew"]):
        raise PnRatioError(f"no equal-delay beta in [{low}, {high}]: the skew is {steps[0]['skew']:.4g} s "
                           f"at {low} and {steps[1]['skew']:.4g} s at {high}")

    # the bracket must be the last step on each side of the crossing
    rising = [step for step in steps if step["skew"] > 0]
    falling = [step for step in steps if step["skew"] <= 0]
    below = max(rising, key=lambda step: step["beta"])
    above = min(falling, key=lambda step: step["beta"])
    if (below["beta"], above["beta"]) != (head["bracket_lo"], head["bracket_hi"]):
        raise PnRatioError(f"ngspice output: bracket [{head['bracket_lo']}, {head['bracket_hi']}] does not "
                           f"match the steps ({below['beta']}, {above['beta']})")
    beta = interpolate_crossing(below["beta"], below["skew"], above["beta"], above["skew"])
    return Bisection(beta, (below["beta"], above["beta"]), (low, high), steps)


# comparisons
def agreement_ratio(beta_delay, beta_isat):
    if not (beta_delay > 0 and beta_isat > 0):
        raise PnRatioError(f"betas must be positive: {beta_delay}, {beta_isat}")
    return beta_delay / beta_isat


def methods_agree(beta_delay, beta_isat, limit=AGREEMENT):
    return 1.0 / limit <= agreement_ratio(beta_delay, beta_isat) <= limit


def file_beta_agrees(file_beta, measured_beta, tolerance=FILE_TOLERANCE):
    if not measured_beta > 0:
        raise PnRatioError(f"measured beta must be positive: {measured_beta}")
    return abs(file_beta - measured_beta) <= tolerance * measured_beta


def check_results(beta_delay, beta_isat, file_beta, label=BETA_FILE):
    """What --check holds, as a list of problems: the two methods agree and the committed beta matches."""
    problems = []
    if not methods_agree(beta_delay, beta_isat):
        problems.append(f"the two methods disagree: equal-delay beta {beta_delay:.3f} / saturation-current "
                        f"beta {beta_isat:.3f} = {agreement_ratio(beta_delay, beta_isat):.3f}, "
                        f"outside [{1 / AGREEMENT:.3f}, {AGREEMENT}]")
    if file_beta is not None and not file_beta_agrees(file_beta, beta_delay):
        off = 100.0 * (file_beta / beta_delay - 1.0)
        problems.append(f"{label}: beta = {file_beta} is {off:+.1f} % from the measured beta {beta_delay:.3f} "
                        f"(limit {100 * FILE_TOLERANCE:.0f} % either way); run `{WRITE_COMMAND}` if the change "
                        f"is meant")
    return problems


def load_beta(path=BETA_FILE):
    """The committed beta, for the sizer."""
    path = Path(path)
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
    load_ff: float
    bisection: Bisection

    @property
    def agreement(self):
        return agreement_ratio(self.beta, self.beta_isat)


def measurement_from_output(text):
    search = bisection(text, extra=("c_in", "c_load"))
    for k, step in enumerate(search.steps, 1):
        if not math.isclose(step["c_load"], 4 * step["c_in"], rel_tol=1e-3) or step["c_in"] <= 0:
            raise PnRatioError(f"step {k}: the load {step['c_load']:.4g} F is not four input "
                               f"capacitances ({step['c_in']:.4g} F)")
    currents = parse_figures(text, ["idsat_n", "idsat_p", "w_n_isat", "w_p_isat"])
    w_n, w_p = currents["w_n_isat"] * 1e6, currents["w_p_isat"] * 1e6
    if not (w_n > 0 and w_p > 0 and currents["idsat_n"] > 0 and currents["idsat_p"] > 0):
        raise PnRatioError(f"saturation currents and widths must be positive: {currents}")
    per_um_n, per_um_p = currents["idsat_n"] / w_n, currents["idsat_p"] / w_p
    nearest = min(search.steps, key=lambda step: abs(step["beta"] - search.beta))
    return Measurement(search.beta, per_um_n / per_um_p, per_um_n, per_um_p, w_p,
                       nearest["c_load"] * 1e15, search)


def prepare_deck(name, folder, pdk_root):
    """Copy a committed deck into the run folder with the model path filled in."""
    template = BENCH / name
    text = template.read_text(encoding="utf-8")
    if text.count(PLACEHOLDER) != 1:
        raise PnRatioError(f"{template}: expected {PLACEHOLDER} exactly once")
    models = Path(pdk_root) / MODELS
    if not models.is_file():
        raise PnRatioError(f"model library not found: {models} (set PDK_ROOT)")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n", encoding="utf-8")
    deck = folder / name
    deck.write_text(text.replace(PLACEHOLDER, str(pdk_root)), encoding="utf-8")
    return deck


def run_ngspice(deck, ngspice="ngspice"):
    """`ngspice -b` in the deck's folder, one thread; stdout, or a failure naming the log."""
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run([ngspice, "-b", deck.name], cwd=deck.parent, env=environment,
                              capture_output=True, text=True)
    except FileNotFoundError:
        raise PnRatioError(f"ngspice not found ({ngspice!r} is not on PATH)") from None
    log = deck.with_suffix(".log")
    log.write_text(done.stdout + done.stderr, encoding="utf-8")
    if done.returncode != 0:
        tail = "\n".join(done.stderr.strip().splitlines()[-5:])
        raise PnRatioError(f"ngspice exited with {done.returncode} (see {log}):\n{tail}")
    return done.stdout


def ngspice_version(ngspice="ngspice"):
    try:
        done = subprocess.run([ngspice, "--version"], capture_output=True, text=True)
    except FileNotFoundError:
        raise PnRatioError(f"ngspice not found ({ngspice!r} is not on PATH)") from None
    for line in done.stdout.splitlines():
        if "ngspice-" in line:
            return line.strip("* \t")
    raise PnRatioError("ngspice --version printed no version line")


@dataclass(frozen=True)
class BenchRun:
    measurement: Measurement
    version: str
    seconds: float

    @property
    def run(self):
        search = self.measurement.bisection
        return (f"{WRITE_COMMAND}; {self.version}; $PDK_ROOT/{MODELS} tt; equal 50 % delay for a 5 ps input "
                f"edge into 4 C_in, {len(search.steps) - 2}-step bisection of beta in "
                f"[{search.search[0]:g}, {search.search[1]:g}]; Idsat at nfet 0.42 um, "
                f"pfet {self.measurement.w_p_isat_um:g} um")


def _pdk_root(pdk_root):
    return pdk_root or os.environ.get("PDK_ROOT") or "/opt/pdk"


def measure(pdk_root=None, folder=BUILD, ngspice="ngspice"):
    start = time.monotonic()
    version = ngspice_version(ngspice)
    deck = prepare_deck("pn_ratio.sp", Path(folder), _pdk_root(pdk_root))
    return BenchRun(measurement_from_output(run_ngspice(deck, ngspice)), version, time.monotonic() - start)


def measure_chain(pdk_root=None, folder=BUILD, ngspice="ngspice"):
    """Equal-delay beta of the inverter chain at fanout of four, printed beside beta as a figure."""
    deck = prepare_deck("fo4_chain.sp", Path(folder), _pdk_root(pdk_root))
    return bisection(run_ngspice(deck, ngspice))


# the generated file
def render_beta_toml(measurement, run):
    return (f"# Generated by `{WRITE_COMMAND}`; do not edit.\n"
            f"beta = {measurement.beta:.2f}\n"
            f"beta_isat = {measurement.beta_isat:.2f}\n"
            f"agreement = {measurement.agreement:.3f}\n"
            f"load_ff = {measurement.load_ff:.2f}\n"
            f"corner = {json.dumps(CORNER)}\n"
            f"run = {json.dumps(run)}\n")


def report(bench):
    m = bench.measurement
    low, high = m.bisection.bracket
    return "\n".join([
        f"p/n ratio bench, {CORNER} ({bench.version})",
        f"beta = {m.beta:.3f}",
        f"beta_bracket = {low:g} {high:g}",
        f"load_ff = {m.load_ff:.2f}",
        f"beta_isat = {m.beta_isat:.3f}",
        f"idsat_n_ua_per_um = {1e6 * m.idsat_n_per_um:.1f}",
        f"idsat_p_ua_per_um = {1e6 * m.idsat_p_per_um:.1f}",
        f"agreement = {m.agreement:.3f}",
        f"seconds = {bench.seconds:.1f}",
    ])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m efslice.pn_ratio",
                                     description="Measure beta of the reference inverter at tt.")
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--write", action="store_true", help="write sizing/beta.toml when the methods agree")
    mode.add_argument("--check", action="store_true", help="fail unless the methods agree and the file holds")
    parser.add_argument("--chain", action="store_true", help="also measure the inverter chain at fanout of four")
    parser.add_argument("--beta-file", default=str(ROOT / BETA_FILE))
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
