"""Signal pins of a LEF against the router's li1 tracks."""
import argparse
import sys
from decimal import Decimal, InvalidOperation
from pathlib import Path

from .layout.tech import RULES
from .template import DEFAULT_PATH, TemplateError, load_template, lookup, number

LAYER = "li1"
CONTACT = RULES["contact"]
STRAP_LENGTH = 2 * CONTACT
EXEMPT_USES = {"POWER", "GROUND"}
TRACK_KEYS = ["pins.x_origin_um", "pins.x_pitch_um", "pins.y_origin_um", "pins.y_pitch_um"]
GEOMETRY = {"POLYGON", "PATH", "VIA", "WIDTH", "ITERATE"}


class PinGridError(ValueError):
    pass


def nanometres(text, where):
    # Decimal keeps the value exact, so a sub-nanometre value is refused rather than rounded.
    try:
        value = Decimal(text) * 1000
        if value.is_finite() and value == value.to_integral_value():
            return int(value)
    except InvalidOperation:
        pass
    raise PinGridError(f"{where}: {text} is not a whole number of nanometres")


def tracks(template):
    if lookup(template, "pins.layer") != LAYER:
        raise PinGridError(f"template: pins.layer must be {LAYER}, the layer this check reads")
    grid = tuple(nanometres(repr(number(template, key, "template")), f"template: {key}")
                 for key in TRACK_KEYS)
    if grid[1] <= 0 or grid[3] <= 0:
        raise PinGridError("template: the pin pitches must be positive")
    return grid


def parse_rect(words, where):
    if len(words) != 6 or words[5] != ";":
        raise PinGridError(f"{where}: cannot read '{' '.join(words)}'")
    x0, y0, x1, y1 = (nanometres(word, where) for word in words[1:5])
    if x1 <= x0 or y1 <= y0:
        raise PinGridError(f"{where}: RECT has no area")
    return x0, y0, x1, y1


def read_macro(text, source):
    macro, pin, opened, layer = None, None, 0, None
    boxes, uses = {}, {}
    for line_number, line in enumerate(text.splitlines(), 1):
        words = line.split("#", 1)[0].split() or [""]
        keyword, where = words[0], f"{source}:{line_number}"

        if keyword == "RECT":
            box = parse_rect(words, where)
            if pin is not None and layer == LAYER:
                boxes[pin].append(box)
        elif pin is not None:
            if keyword in GEOMETRY:
                raise PinGridError(f"{where}: cannot read '{' '.join(words)}' (this check reads RECT shapes only)")
            elif keyword == "USE" and len(words) > 1:
                uses[pin] = words[1]
            elif keyword == "LAYER" and len(words) > 1:
                layer = words[1]
            elif keyword == "END" and len(words) == 1:
                layer = None
            elif keyword == "END" and words[1] == pin:
                pin = None
            elif keyword in ("END", "PIN", "MACRO", "OBS"):
                raise PinGridError(f"{source}:{opened}: PIN {pin} has no END {pin}")
        elif keyword == "MACRO" and len(words) == 2 and macro is None:
            macro = words[1]
        elif keyword == "PIN" and len(words) == 2 and words[1] not in boxes:
            pin, opened, layer = words[1], line_number, None
            boxes[pin] = []
        elif keyword in ("MACRO", "PIN"):
            raise PinGridError(f"{where}: cannot read '{line.strip()}' "
                               "(one MACRO per file, one PIN per name)")

    if pin is not None:
        raise PinGridError(f"{source}:{opened}: PIN {pin} has no END {pin}")
    if macro is None:
        raise PinGridError(f"{source}: no MACRO")

    # LEF takes a pin without USE as a signal pin
    signals = {name: shapes for name, shapes in boxes.items()
               if uses.get(name, "SIGNAL") not in EXEMPT_USES}
    return macro, signals


def read_pins(text, source):
    return read_macro(text, source)[1]


def on_track(doubled_centre, origin, pitch):
    return (doubled_centre - 2 * origin) % (2 * pitch) == 0


def holds_crossing(low, high, origin, pitch):
    # first track whose contact starts at low or above, in doubled nanometres
    lowest = 2 * low + CONTACT
    track = 2 * origin + -(-(lowest - 2 * origin) // (2 * pitch)) * 2 * pitch
    return track + CONTACT <= 2 * high


def is_strap(low, high, origin, pitch):
    return high - low >= STRAP_LENGTH and holds_crossing(low, high, origin, pitch)


def access_shapes(boxes, grid):
    x_origin, x_pitch, y_origin, y_pitch = grid
    shapes = []
    for x0, y0, x1, y1 in boxes:
        x_centred = on_track(x0 + x1, x_origin, x_pitch)
        y_centred = on_track(y0 + y1, y_origin, y_pitch)

        # A shape under two contacts long is a pad whatever its aspect, so a near-square pad
        # off one track cannot pass as a strap along it.
        vertical = x_centred and is_strap(y0, y1, y_origin, y_pitch)
        horizontal = y_centred and is_strap(x0, x1, x_origin, x_pitch)
        if vertical or horizontal or (x_centred and y_centred):
            shapes.append((x0, y0, x1, y1))
    return shapes


def off_grid(text, grid, source):
    macro, pins = read_macro(text, source)
    if not pins:
        return [f"{macro}: no signal pin"]

    messages = []
    for name, boxes in pins.items():
        if not boxes:
            messages.append(f"{macro}: pin {name} has no {LAYER} shape")
        elif not access_shapes(boxes, grid):
            centres = [f"{(x0 + x1) / 2000:.4f} {(y0 + y1) / 2000:.4f}" for x0, y0, x1, y1 in boxes]
            centres = "; ".join(centres[:3] + (["..."] if len(centres) > 3 else []))
            messages.append(f"{macro}: pin {name} has no {LAYER} shape centred on a track "
                            f"(centres: {centres})")
    return messages


def check_lef(path, template):
    try:
        text = Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as problem:
        raise PinGridError(f"{path}: cannot be read ({problem})") from None

    messages = off_grid(text, tracks(template), path)
    if messages:
        raise PinGridError("\n".join(f"{path}: {message}" for message in messages))
    macro, pins = read_macro(text, path)
    return macro, len(pins)


def lef_command(argv, prog, description, report, errors):
    """Run `report(lef, template)` on every LEF given, printing its line or the error; 1 if any failed."""
    parser = argparse.ArgumentParser(prog=prog, description=description)
    parser.add_argument("lefs", nargs="+", metavar="LEF")
    parser.add_argument("--template", default=DEFAULT_PATH)
    arguments = parser.parse_args(argv)

    failed = False
    for lef in arguments.lefs:
        try:
            print(report(lef, load_template(arguments.template)))
        except (*errors, TemplateError) as problem:
            print(problem, file=sys.stderr)
            failed = True
    return 1 if failed else 0


def report(lef, template):
    macro, count = check_lef(lef, template)
    return f"{macro}: {count} pin{'s' if count != 1 else ''} on the {LAYER} tracks"


def main(argv=None):
    return lef_command(argv, "python -m efslice.pin_grid",
                       "Check that every signal pin has an li1 shape centred on a track.", report, (PinGridError,))


if __name__ == "__main__":
    sys.exit(main())
