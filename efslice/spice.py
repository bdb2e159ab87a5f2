"""ngspice for the benches: fill a deck, run it with one thread in its own folder, read figures back."""
import math
import os
import re
import subprocess
from pathlib import Path

MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"
SPICEINIT = ("set num_threads=1",)

_PLACEHOLDER = re.compile(r"@([A-Z][A-Z0-9_]*)@")
_FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=(.*)$")


class SpiceError(Exception):
    pass


def pdk_root(given=None):
    return given or os.environ.get("PDK_ROOT") or "/opt/pdk"


def model_library(root):
    models = Path(root) / MODELS
    if not models.is_file():
        raise SpiceError(f"model library not found: {models} (set PDK_ROOT)")
    return models


# decks
def fill_deck(template, folder, values, init=SPICEINIT):
    """Copy a deck template into `folder` with each @NAME@ replaced from `values`, beside a .spiceinit."""
    template = Path(template)
    try:
        text = template.read_text(encoding="utf-8")
    except OSError as problem:
        raise SpiceError(f"{template}: cannot be read ({problem})") from None
    used = set(_PLACEHOLDER.findall(text))
    if used - set(values):
        raise SpiceError(f"{template}: nothing to fill in for " + ", ".join(sorted(used - set(values))))
    if set(values) - used:
        raise SpiceError(f"{template}: no placeholder for " + ", ".join(sorted(set(values) - used)))

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("".join(line + "\n" for line in init), encoding="utf-8")
    deck = folder / template.name
    deck.write_text(_PLACEHOLDER.sub(lambda match: str(values[match.group(1)]), text), encoding="utf-8")
    return deck


def run_ngspice(deck, ngspice="ngspice"):
    """`ngspice -b` in the deck's folder, one thread; stdout, or a failure naming the log."""
    deck = Path(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run([ngspice, "-b", deck.name], cwd=deck.parent, env=environment,
                              capture_output=True, text=True)
    except FileNotFoundError:
        raise SpiceError(f"ngspice not found ({ngspice!r} is not on PATH)") from None
    log = deck.with_suffix(".log")
    log.write_text(done.stdout + done.stderr, encoding="utf-8")
    if done.returncode != 0:
        tail = "\n".join(done.stderr.strip().splitlines()[-5:])
        raise SpiceError(f"ngspice exited with {done.returncode} (see {log}):\n{tail}")
    return done.stdout


def logged_errors(deck):
    """The `Error` lines of a run's log, which ngspice prints while carrying on with the next command."""
    log = Path(deck).with_suffix(".log")
    try:
        text = log.read_text(encoding="utf-8")
    except OSError as problem:
        raise SpiceError(f"{log}: cannot be read ({problem})") from None
    return [line.strip() for line in text.splitlines() if line.strip().lower().startswith("error")]


def ngspice_version(ngspice="ngspice"):
    try:
        done = subprocess.run([ngspice, "--version"], capture_output=True, text=True)
    except FileNotFoundError:
        raise SpiceError(f"ngspice not found ({ngspice!r} is not on PATH)") from None
    for line in done.stdout.splitlines():
        if "ngspice-" in line:
            return line.strip("* \t")
    raise SpiceError("ngspice --version printed no version line")


# figures
def parse_figures(text, names):
    """{name: value} for each `name = value` line that is asked for; a missing, repeated or non-numeric one fails."""
    names = list(names)
    wanted = set(names)
    found = {}
    for line in text.splitlines():
        match = _FIGURE.match(line)
        if not match or match.group(1) not in wanted:
            continue
        name, raw = match.group(1), match.group(2).strip()
        if name in found:
            raise SpiceError(f"ngspice output: {name} appears more than once")
        try:
            value = float(raw)
        except ValueError:
            raise SpiceError(f"ngspice output: {name} = {raw!r} is not a number") from None
        if not math.isfinite(value):
            raise SpiceError(f"ngspice output: {name} = {raw!r} is not a finite number")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SpiceError("ngspice output lacks " + ", ".join(missing))
    return found


def delay_slope(point_a, point_b):
    """Slope of 50 % delay against load, s/F, from two (load, delay) points in either order."""
    (load_a, delay_a), (load_b, delay_b) = point_a, point_b
    if load_a == load_b:
        raise SpiceError(f"both delays are at the same load, {load_a:.4g} F")
    slope = (delay_b - delay_a) / (load_b - load_a)
    if not slope > 0:
        raise SpiceError(f"delay does not grow with load: {delay_a:.4g} s at {load_a:.4g} F, "
                         f"{delay_b:.4g} s at {load_b:.4g} F")
    return slope


# sessions
class Session:
    """One ngspice in pipe mode: the deck's models load once, and commands are sent in batches.

    Each batch ends with an echo of a marker, and its output is everything printed before the marker.
    Every command and every line printed goes into the session's log."""

    def __init__(self, deck, ngspice="ngspice", log=None):
        import subprocess

        self.deck = Path(deck)
        self.log_path = Path(log) if log else self.deck.with_suffix(".log")
        self.count = 0
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        try:
            self.process = subprocess.Popen([ngspice, "-p", self.deck.name], cwd=self.deck.parent, env=environment,
                                            stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                            stderr=subprocess.STDOUT, text=True, bufsize=1)
        except FileNotFoundError:
            raise SpiceError(f"ngspice not found ({ngspice!r} is not on PATH)") from None
        self.log = open(self.log_path, "w", encoding="utf-8")
        self.opening = self.run([])

    def run(self, commands):
        """Output of the commands; a session that has ended fails, naming its log."""
        self.count += 1
        marker = f"@@batch_{self.count}"
        text = "".join(f"{line}\n" for line in commands) + f"echo {marker}\n"
        self.log.write(text)
        try:
            self.process.stdin.write(text)
            self.process.stdin.flush()
        except (BrokenPipeError, OSError):
            self._ended()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(lines))
                self._ended()
            if line.strip() == marker:
                break
            lines.append(line)
        output = "".join(lines)
        self.log.write(output)
        return output

    def _ended(self):
        self.log.flush()
        code = self.process.wait()
        raise SpiceError(f"ngspice ended with {code} in the middle of a batch (see {self.log_path})")

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except (BrokenPipeError, OSError):
                pass
            self.process.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()


def error_lines(text):
    """Lines of ngspice output that report an error."""
    return [line.strip() for line in text.splitlines() if line.strip().lower().startswith("error")]
