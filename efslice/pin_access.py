"""Router access to every signal pin of a LEF: lattice points where an mcon and its met1 pad fit."""
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .layout.tech import RULES
from .pin_grid import PinGridError, lef_command, nanometres, parse_rect, tracks

EXEMPT_USES = {"POWER", "GROUND"}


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


def read_lef(text, source):
    """The one MACRO of a LEF, with the li1 and met1 rectangles of each pin and of OBS."""
    macro, size, block, layer = None, None, None, None
    pins, uses, obstructions = {}, {}, {}
    opened = 0
    for line_number, line in enumerate(text.splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        keyword, where = words[0], f"{source}:{line_number}"

        if keyword == "RECT":
            try:
                box = parse_rect(words, where)
            except PinGridError as error:
                raise PinAccessError(str(error)) from None
            if block is None:
                raise PinAccessError(f"{where}: RECT outside a PIN or OBS")
            if layer is None:
                raise PinAccessError(f"{where}: RECT with no LAYER")
            target = obstructions if block == "OBS" else pins[block]
            target.setdefault(layer, []).append(box)
        elif keyword == "LAYER" and block is not None:
            if len(words) != 3 or words[2] != ";":
                raise PinAccessError(f"{where}: cannot read '{line.strip()}'")
            layer = words[1]
        elif block == "OBS":
            if keyword == "END" and len(words) == 1:
                block, layer = None, None
            elif keyword in ("PIN", "MACRO", "OBS"):
                raise PinAccessError(f"{source}:{opened}: OBS has no END")
        elif block is not None:
            if keyword == "USE" and len(words) > 1:
                uses[block] = words[1]
            elif keyword in ("PORT", "END") and len(words) == 1:
                layer = None
            elif keyword == "END" and words[1] == block:
                block, layer = None, None
            elif keyword in ("END", "PIN", "MACRO", "OBS"):
                raise PinAccessError(f"{source}:{opened}: PIN {block} has no END {block}")
        elif keyword == "MACRO" and len(words) == 2 and macro is None:
            macro = words[1]
        elif keyword == "SIZE" and macro is not None:
            if len(words) != 5 or words[2] != "BY" or words[4] != ";":
                raise PinAccessError(f"{where}: cannot read '{line.strip()}'")
            try:
                size = (nanometres(words[1], where), nanometres(words[3], where))
            except PinGridError as error:
                raise PinAccessError(str(error)) from None
        elif keyword == "PIN" and macro is not None and len(words) == 2 and words[1] not in pins:
            block, opened, layer = words[1], line_number, None
            pins[block] = {}
        elif keyword == "OBS" and macro is not None and len(words) == 1:
            block, opened, layer = "OBS", line_number, None
        elif keyword in ("MACRO", "PIN", "OBS"):
            raise PinAccessError(f"{where}: cannot read '{line.strip()}' "
                                 "(one MACRO per file, one PIN per name)")

    if block is not None:
        name = "OBS" if block == "OBS" else f"PIN {block}"
        raise PinAccessError(f"{source}:{opened}: {name} has no END")
    if macro is None:
        raise PinAccessError(f"{source}: no MACRO")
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
