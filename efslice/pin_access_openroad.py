"""OpenROAD's own pin access for our LEFs: flow/pin_access run in a folder of its own, and its points read back."""
import json
import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "pin_access" / "pin_access.py"
SITE_LEF = ROOT / "lef" / "efslice_site.lef"
PLATFORM = "sky130hd"
PLATFORM_FILES = ("lef/sky130_fd_sc_hd.tlef", "make_tracks.tcl", "config.mk")
ORIENTATIONS = ("R0", "MX", "MY", "R180")
LEAST = 2
RESULT = "access_points.json"
LOG = "openroad.log"

_NO_ACCESS = re.compile(r"\[ERROR DRT-0073\] No access point for (\S+)/(\S+) \((\S+)\)\.?\s*$")
_ORIENTATION = re.compile(r"^pin_access\.py: orientation (\S+)\s*$")
_ROUTING_LAYER = re.compile(r"^\s*export\s+(MIN|MAX)_ROUTING_LAYER\s*\??=\s*(\S+)\s*$")
_MACRO = re.compile(r"^\s*MACRO\s+(\S+)", re.MULTILINE)


class OpenRoadError(Exception):
    pass


class NoAccessPoint(OpenRoadError):
    """DRT-0073: pin_access stopped on pins it could not reach; `pins` holds (macro, pin) pairs."""

    def __init__(self, message, pins):
        super().__init__(message)
        self.pins = pins


# platform
def platform_folder(flow_home=None):
    flow_home = flow_home or os.environ.get("FLOW_HOME")
    if not flow_home:
        raise OpenRoadError(f"FLOW_HOME is not set, so the {PLATFORM} platform cannot be found")
    folder = Path(flow_home) / "platforms" / PLATFORM
    for name in PLATFORM_FILES:
        if not (folder / name).is_file():
            raise OpenRoadError(f"{folder / name}: no such file")
    return folder


def routing_layers(text, source):
    """BOTTOM-TOP from the platform's MIN_ROUTING_LAYER and MAX_ROUTING_LAYER."""
    layers = {}
    for line in text.splitlines():
        match = _ROUTING_LAYER.match(line)
        if match:
            if match.group(1) in layers:
                raise OpenRoadError(f"{source}: {match.group(1)}_ROUTING_LAYER is set twice")
            layers[match.group(1)] = match.group(2)
    missing = [f"{end}_ROUTING_LAYER" for end in ("MIN", "MAX") if end not in layers]
    if missing:
        raise OpenRoadError(f"{source}: no " + " or ".join(missing))
    return f"{layers['MIN']}-{layers['MAX']}"


def macro_name(path):
    try:
        text = Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as problem:
        raise OpenRoadError(f"{path}: cannot be read ({problem})") from None
    names = _MACRO.findall(text)
    if len(names) != 1:
        raise OpenRoadError(f"{path}: {len(names)} MACROs, the pin-access run takes one per LEF")
    return names[0]


# log
def missing_access(text, source):
    """(orientation, macro, pin) for every DRT-0073 line, in log order."""
    found, orientation = [], None
    for line in text.splitlines():
        match = _ORIENTATION.match(line)
        if match:
            orientation = match.group(1)
        elif "ERROR DRT-0073" in line:
            match = _NO_ACCESS.search(line)
            if not match:
                raise OpenRoadError(f"{source}: cannot read '{line.strip()}'")
            found.append((orientation, match.group(3), match.group(2)))
    return found


# result
def _points(value, where):
    if not isinstance(value, list):
        raise OpenRoadError(f"{where}: expected a list of points")
    points = []
    for point in value:
        if (not isinstance(point, list) or len(point) != 2
                or not all(isinstance(number, int) and not isinstance(number, bool) for number in point)):
            raise OpenRoadError(f"{where}: {point!r} is not a point in whole nanometres")
        points.append(tuple(point))
    return points


def read_result(path, macros):
    """{macro: {orientation: {pin: [(x_nm, y_nm), ...]}}} in each cell's own frame, for exactly `macros`."""
    path = Path(path)
    try:
        data = json.loads(path.read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise OpenRoadError(f"{path}: no such file (OpenROAD wrote no result)") from None
    except (OSError, UnicodeDecodeError) as problem:
        raise OpenRoadError(f"{path}: cannot be read ({problem})") from None
    except json.JSONDecodeError as problem:
        raise OpenRoadError(f"{path}: not valid JSON ({problem})") from None

    cells = data.get("cells") if isinstance(data, dict) else None
    if not isinstance(cells, dict):
        raise OpenRoadError(f"{path}: no cells")
    extra = sorted(set(cells) - set(macros))
    if extra:
        raise OpenRoadError(f"{path}: cells that were not asked for: {', '.join(extra)}")

    result = {}
    for macro in macros:
        if not isinstance(cells.get(macro), dict):
            raise OpenRoadError(f"{path}: no entry for {macro}")
        result[macro] = {}
        for orientation in ORIENTATIONS:
            pins = cells[macro].get(orientation)
            if not isinstance(pins, dict) or not pins:
                raise OpenRoadError(f"{path}: no entry for {macro} in {orientation}")
            if set(pins) != set(next(iter(result[macro].values()), pins)):
                raise OpenRoadError(f"{path}: {macro} has other pins in {orientation} than in R0")
            result[macro][orientation] = {pin: _points(points, f"{path}: {macro} {orientation} {pin}")
                                          for pin, points in pins.items()}
        if set(cells[macro]) - set(ORIENTATIONS):
            raise OpenRoadError(f"{path}: {macro} has orientations other than {', '.join(ORIENTATIONS)}")
    return result


def counts(result):
    """{macro: {pin: {orientation: number of access points}}}."""
    return {macro: {pin: {orientation: len(orientations[orientation][pin]) for orientation in ORIENTATIONS}
                    for pin in orientations["R0"]}
            for macro, orientations in result.items()}


def count_message(cell, pin, found):
    return f"{cell} {pin}: OpenROAD access points " + ", ".join(
        f"{orientation} {found[orientation]}" for orientation in ORIENTATIONS)


def shortfall(found, least=LEAST):
    """The orientations in which a pin has fewer than `least` access points."""
    return [orientation for orientation in ORIENTATIONS if found[orientation] < least]


def too_lenient(ours, theirs):
    """(macro, pin, orientation) where our check finds a point and OpenROAD none.
    `ours` is {macro: {pin: points}}, `theirs` as from read_result."""
    found = []
    for macro, pins in ours.items():
        if macro not in theirs:
            raise OpenRoadError(f"{macro}: no OpenROAD result to compare")
        for pin, points in pins.items():
            for orientation in ORIENTATIONS:
                if pin not in theirs[macro][orientation]:
                    raise OpenRoadError(f"{macro} {orientation}: OpenROAD has no pin {pin}")
                if points and not theirs[macro][orientation][pin]:
                    found.append((macro, pin, orientation))
    return found


def count_table(ours, theirs):
    """Both counts per pin, ours beside OpenROAD's in each orientation."""
    lines = [f"{'cell':<22}{'pin':<5}{'ours':>5}" + "".join(f"{name:>6}" for name in ORIENTATIONS)]
    for macro in sorted(ours):
        for pin in sorted(ours[macro]):
            found = [len(theirs[macro][name][pin]) if pin in theirs.get(macro, {}).get(name, {}) else "-"
                     for name in ORIENTATIONS]
            lines.append(f"{macro:<22}{pin:<5}{len(ours[macro][pin]):>5}"
                         + "".join(f"{number:>6}" for number in found))
    return "\n".join(lines) + "\n"


# run
def run(lefs, folder, openroad="openroad", flow_home=None):
    """Every cell of `lefs` in the four orientations through OpenROAD's pin_access, with one thread."""
    executable = shutil.which(openroad)
    if executable is None:
        raise OpenRoadError(f"openroad not found ({openroad!r} is not on PATH)")
    platform = platform_folder(flow_home)
    config = platform / "config.mk"
    layers = routing_layers(config.read_text(encoding="utf-8"), config)
    lefs = [Path(lef).resolve() for lef in lefs]
    macros = [macro_name(lef) for lef in lefs]
    if len(set(macros)) != len(macros):
        raise OpenRoadError("the LEFs repeat a macro: " + ", ".join(macros))

    # A result or log left by an earlier run must not be read as this one's.
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in (RESULT, LOG):
        (folder / name).unlink(missing_ok=True)

    command = [executable, "-no_init", "-no_splash", "-threads", "1", "-exit", "-python", str(SCRIPT),
               "--tech-lef", str(platform / PLATFORM_FILES[0]), "--site-lef", str(SITE_LEF),
               "--tracks", str(platform / "make_tracks.tcl"), "--layers", layers,
               "--output", RESULT, *map(str, lefs)]
    log = folder / LOG
    with open(log, "w", encoding="utf-8") as stream:
        done = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, stdout=stream,
                              stderr=subprocess.STDOUT, env=dict(os.environ, OMP_NUM_THREADS="1"))
    text = log.read_text(encoding="utf-8", errors="replace")

    missing = missing_access(text, log)
    if missing:
        named = ", ".join(f"{macro}/{pin} in {orientation}" for orientation, macro, pin in missing)
        raise NoAccessPoint(f"DRT-0073: OpenROAD found no access point for {named} (see {log})",
                            [(macro, pin) for _, macro, pin in missing])
    if done.returncode != 0:
        tail = "\n".join(text.strip().splitlines()[-5:])
        raise OpenRoadError(f"openroad exited with {done.returncode} (see {log}):\n{tail}")
    return read_result(folder / RESULT, macros)
