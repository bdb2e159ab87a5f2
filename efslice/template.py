"""Loader for the double-row cell template."""

import math
from pathlib import Path

from .files import ROOT, read_toml

DEFAULT_PATH = ROOT / "template" / "double_row.toml"

RAIL_ORDER = ["VGND", "VPWR", "VGND"]

# Fixed outline and grid
FIXED_VALUES = [
    ("grid_um", 0.005),
    ("outline.height_um", 5.44),
    ("outline.row_height_um", 2.72),
    ("outline.site_width_um", 0.46),
    ("outline.site_height_um", 5.44),
]

# We keep nfets at 0.42 um or wider because the combined models have no
# nfet_01v8 at 0.36 or 0.39 um with L = 0.15 um.
NFET_FLOOR_UM = 0.42

REQUIRED_KEYS = [
    "name",
    "kit",
    "grid_um",
    "outline.height_um",
    "outline.row_height_um",
    "outline.site",
    "outline.site_width_um",
    "outline.site_height_um",
    "outline.site_class",
    "outline.site_symmetry",
    "rails.order",
    "rails.layer",
    "rails.width_um",
    "rails.y_um",
    "nwell.y_bottom_um",
    "nwell.y_top_um",
    "nwell.side_overhang_um",
    "devices.nfet",
    "devices.pfet",
    "devices.length_um",
    "devices.nfet_min_width_um",
    "devices.pfet_min_width_um",
    "devices.nfet_finger_max_um",
    "devices.pfet_finger_max_um",
    "devices.pfet_shared_finger_max_um",
    "row.nfet_y_um",
    "row.nsdm_bottom_um",
    "row.nsdm_top_um",
    "row.psdm_bottom_um",
    "row.hvtp_bottom_um",
    "row.well_pin_um",
    "markers.standardc",
    "markers.boundary",
    "pins.layer",
    "pins.x_origin_um",
    "pins.x_pitch_um",
    "pins.y_origin_um",
    "pins.y_pitch_um",
    "edges.diff_inset_um",
    "edges.li1_cross_inset_um",
    "taps.cell",
]


class TemplateError(ValueError):
    pass


def lookup(template, key, path="template"):
    """Return template[a][b] for key "a.b", or raise TemplateError naming the key."""
    value = template
    for part in key.split("."):
        if not isinstance(value, dict) or part not in value:
            raise TemplateError(f"{path}: missing key {key}")
        value = value[part]
    return value


def load_template(path=DEFAULT_PATH):
    path = Path(path)
    template = read_toml(path, TemplateError)

    for key in REQUIRED_KEYS:
        lookup(template, key, path)

    order = lookup(template, "rails.order", path)
    if order != RAIL_ORDER:
        raise TemplateError(
            f"{path}: rails.order is {order}, must be {RAIL_ORDER} "
            "(ground on both outer rails)")

    for key, expected in FIXED_VALUES:
        value = number(template, key, path)
        if not math.isclose(value, expected, abs_tol=1e-9):
            raise TemplateError(f"{path}: {key} is {value}, must be {expected}")

    floor = number(template, "devices.nfet_min_width_um", path)
    if floor < NFET_FLOOR_UM - 1e-9:
        raise TemplateError(
            f"{path}: devices.nfet_min_width_um is {floor}, must be at least "
            f"{NFET_FLOOR_UM} (the combined models have no narrower nfet_01v8)")

    for key in ["devices.pfet_min_width_um", "devices.length_um",
                "devices.nfet_finger_max_um", "devices.pfet_finger_max_um",
                "devices.pfet_shared_finger_max_um"]:
        if number(template, key, path) <= 0:
            raise TemplateError(f"{path}: {key} must be positive")

    for key in ["row.nfet_y_um", "row.nsdm_bottom_um", "row.nsdm_top_um",
                "row.psdm_bottom_um", "row.hvtp_bottom_um", "row.well_pin_um"]:
        number(template, key, path)

    return template


def number(template, key, path):
    value = lookup(template, key, path)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise TemplateError(f"{path}: {key} is {value!r}, not a number")
    return float(value)
