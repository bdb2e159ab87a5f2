"""Router access to every signal pin of a LEF: lattice points where an mcon and its met1 pad fit."""
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .layout.tech import RULES
from .pin_grid import PinGridError, lef_command, nanometres, parse_rect, tracks

EXEMPT_USES = {"POWER", "GROUND"}
HEADER = {"VERSION", "BUSBITCHARS", "DIVIDERCHAR"}
MACRO_STATEMENTS = {"CLASS", "FOREIGN", "SYMMETRY", "SITE"}
PIN_STATEMENTS = {"DIRECTION", "SHAPE", "ANTENNAGATEAREA", "ANTENNADIFFAREA"}
GEOMETRY = {"POLYGON", "PATH", "VIA", "WIDTH", "ITERATE"}
OPENERS = {"END", "PIN", "OBS", "MACRO"}


class PinAccessError(ValueError):
    pass


@dataclass
class Macro:
    name: str
    size: tuple
    pins: dict = field(default_factory=dict)       # name -> {layer: [boxes]}
    uses: dict = field(default_factory=dict)
    obstructions: dict = field(default_factory=dict)

    def signals(self):
        return [pin for pin in self.pins if self.uses.get(pin, "SIGNAL") not in EXEMPT_USES]


def simple(words):
    """A one-line statement: a keyword, its values and a closing ';' of its own."""
    return len(words) >= 3 and words[-1] == ";" and ";" not in words[:-1]


def refused(where, words, reason=""):
    return PinAccessError(f"{where}: cannot read '{' '.join(words)}'{reason}")


def lef_nanometres(words, where):
    try:
        return tuple(nanometres(word, where) for word in words)
    except PinGridError as error:
        raise PinAccessError(str(error)) from None


def read_lef(text, source):
    """The one MACRO of a LEF, with the li1 and met1 rectangles of each pin and of OBS.

    Every line is read or refused. A shape that we skipped (a POLYGON, say) could bury a pin
    unseen, so it fails the file instead."""
    macro, size, origin, obs_read = None, None, None, False
    pins, uses, obstructions = {}, {}, {}
    scope, block, layer = "file", None, None
    opened = {}
    for line_number, line in enumerate(text.splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        keyword, where = words[0], f"{source}:{line_number}"

        # shapes
        if keyword == "RECT":
            if scope not in ("port", "obs"):
                raise PinAccessError(f"{where}: RECT outside a PIN's PORT or OBS")
            try:
                box = parse_rect(words, where)
            except PinGridError as error:
                raise PinAccessError(str(error)) from None
            if layer is None:
                raise PinAccessError(f"{where}: RECT with no LAYER")
            target = obstructions if scope == "obs" else pins[block]
            target.setdefault(layer, []).append(box)
        elif keyword in GEOMETRY and scope in ("port", "obs"):
            raise refused(where, words, " (this check reads RECT shapes only)")
        elif keyword == "LAYER" and scope in ("port", "obs"):
            if len(words) != 3 or words[2] != ";":
                raise refused(where, words)
            layer = words[1]

        # blocks left open
        elif scope == "obs" and words != ["END"]:
            if keyword in OPENERS:
                raise PinAccessError(f"{source}:{opened['obs']}: OBS has no END")
            raise refused(where, words)
        elif scope == "port" and words != ["END"]:
            if keyword in OPENERS:
                raise PinAccessError(f"{source}:{opened['port']}: PORT of PIN {block} has no END")
            raise refused(where, words)
        elif scope == "pin" and keyword in OPENERS and words != ["END", block]:
            raise PinAccessError(f"{source}:{opened['pin']}: PIN {block} has no END {block}")

        # ends of blocks
        elif scope == "obs":
            scope, layer = "macro", None
        elif scope == "port":
            scope, layer = "pin", None
        elif scope == "pin" and keyword == "END":
            scope, block = "macro", None

        # the pin's own statements
        elif scope == "pin":
            if words == ["PORT"]:
                scope, opened["port"], layer = "port", line_number, None
            elif keyword == "USE" and len(words) == 3 and words[2] == ";":
                uses[block] = words[1]
            elif not (keyword in PIN_STATEMENTS and simple(words)):
                raise refused(where, words)

        # the macro's own statements
        elif scope == "macro":
            if keyword == "SIZE":
                if len(words) != 5 or words[2] != "BY" or words[4] != ";" or size is not None:
                    raise refused(where, words, " (one SIZE, written 'SIZE width BY height ;')")
                size = lef_nanometres(words[1:4:2], where)
            elif keyword == "ORIGIN":
                if len(words) != 4 or words[3] != ";" or origin is not None:
                    raise refused(where, words)
                # The shapes are taken as drawn from the cell's corner, so another origin
                # would move them off the lattice unseen.
                origin = lef_nanometres(words[1:3], where)
                if origin != (0, 0):
                    raise refused(where, words, " (only ORIGIN 0 0 is read)")
            elif keyword == "PIN" and len(words) == 2 and words[1] not in pins:
                scope, block, opened["pin"] = "pin", words[1], line_number
                pins[block] = {}
            elif words == ["OBS"] and not obs_read:
                scope, opened["obs"], layer, obs_read = "obs", line_number, None, True
            elif words == ["END", macro]:
                scope = "done"
            elif keyword in ("PIN", "OBS", "MACRO"):
                raise refused(where, words, " (one MACRO per file, one PIN per name, one OBS)")
            elif keyword == "END":
                raise refused(where, words, f" (MACRO {macro} is open)")
            elif not (keyword in MACRO_STATEMENTS and simple(words)):
                raise refused(where, words)

        # outside the macro
        elif scope == "file" and keyword == "MACRO" and len(words) == 2:
            scope, macro, opened["macro"] = "macro", words[1], line_number
        elif scope == "file" and keyword in HEADER and simple(words):
            pass
        elif scope in ("file", "done") and words == ["END", "LIBRARY"]:
            scope = "library"
        else:
            raise refused(where, words, " outside a MACRO")

    if scope in ("pin", "port"):
        raise PinAccessError(f"{source}:{opened['pin']}: PIN {block} has no END {block}")
    if scope == "obs":
        raise PinAccessError(f"{source}:{opened['obs']}: OBS has no END")
    if macro is None:
        raise PinAccessError(f"{source}: no MACRO")
    if scope == "macro":
        raise PinAccessError(f"{source}:{opened['macro']}: MACRO {macro} has no END {macro}")
    if size is None or min(size) <= 0:
        raise PinAccessError(f"{source}: {macro} has no SIZE")
    return Macro(macro, size, pins, uses, obstructions)


def covered(square, boxes):
    """True when the union of `boxes` covers `square`, exactly, on integer coordinates."""
    x0, y0, x1, y1 = square
    xs = sorted({x0, x1} | {x for box in boxes for x in (box[0], box[2]) if x0 < x < x1})
    ys = sorted({y0, y1} | {y for box in boxes for y in (box[1], box[3]) if y0 < y < y1})
    for left, right in zip(xs, xs[1:]):
        for bottom, top in zip(ys, ys[1:]):
            if not any(b[0] <= left and right <= b[2] and b[1] <= bottom and top <= b[3] for b in boxes):
                return False
    return True


def clear(box, others, space):
    """True when `box` keeps `space` from every one of `others`, measured corner to corner."""
    for other in others:
        dx = max(0, other[0] - box[2], box[0] - other[2])
        dy = max(0, other[1] - box[3], box[1] - other[3])
        if dx * dx + dy * dy < space * space:
            return False
    return True


def via_shapes():
    """The mcon square and both orientations of its met1 pad, centred on the origin."""
    half = RULES["contact"] // 2
    side = half + RULES["mcon_met1_enclosure"]
    end = half + RULES["mcon_met1_enclosure_end"]
    return (-half, -half, half, half), [(-end, -side, end, side), (-side, -end, side, end)]


def shifted(box, x, y):
    return box[0] + x, box[1] + y, box[2] + x, box[3] + y


def lattice(size, grid):
    x_origin, x_pitch, y_origin, y_pitch = grid
    width, height = size
    return [(x, y) for x in range(x_origin, width, x_pitch) for y in range(y_origin, height, y_pitch)]


def pin_points(macro, pin, grid):
    """Lattice points where `pin` can be reached: an mcon inside its li1 with a pad clear of other nets'
    met1, or a point on its own met1."""
    cut, pads = via_shapes()
    li1 = macro.pins[pin].get("li1", [])
    own = macro.pins[pin].get("met1", [])
    others = list(macro.obstructions.get("met1", []))
    for name, layers in macro.pins.items():
        if name != pin:
            others += layers.get("met1", [])
    space = RULES["met1_space"]

    points = []
    for x, y in lattice(macro.size, grid):
        if any(b[0] <= x <= b[2] and b[1] <= y <= b[3] for b in own):
            points.append((x, y))
        elif covered(shifted(cut, x, y), li1) and any(clear(shifted(pad, x, y), others, space) for pad in pads):
            points.append((x, y))
    return points


def macro_points(macro, grid):
    signals = macro.signals()
    if not signals:
        raise PinAccessError(f"{macro.name}: no signal pin")
    return {pin: pin_points(macro, pin, grid) for pin in signals}


def least_accessed(counts):
    """The pin with the fewest access points; of equal counts, the first by name."""
    if not counts:
        raise PinAccessError("no pins to compare")
    return min(sorted(counts), key=lambda pin: counts[pin])


def read_path(path):
    try:
        return Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as problem:
        raise PinAccessError(f"{path}: cannot be read ({problem})") from None


def access_points(path, template):
    try:
        grid = tracks(template)
    except PinGridError as error:
        raise PinAccessError(str(error)) from None
    macro = read_lef(read_path(path), path)
    return macro.name, macro_points(macro, grid)


def check_lef(path, template):
    """Every signal pin's access points; fails naming the cell and each pin that has none."""
    name, points = access_points(path, template)
    buried = [pin for pin, found in points.items() if not found]
    if buried:
        raise PinAccessError("\n".join(f"{path}: {name}: pin {pin} has no access point" for pin in buried))
    return name, points


def report(lef, template):
    name, points = check_lef(lef, template)
    counts = {pin: len(found) for pin, found in points.items()}
    listed = ", ".join(f"{pin} {count}" for pin, count in counts.items())
    return f"{name}: access points {listed}; least {least_accessed(counts)}"


def main(argv=None):
    return lef_command(argv, "python -m efslice.pin_access",
                       "Count the router's access points on every signal pin of each LEF.", report, (PinAccessError,))


if __name__ == "__main__":
    sys.exit(main())
