import re
from pathlib import Path

import pytest

from efslice.template import REQUIRED_KEYS, TemplateError, load_template

ROOT = Path(__file__).resolve().parent.parent
GOOD = ROOT / "template" / "double_row.toml"
CASES = ROOT / "tests" / "cases" / "template"


def garbled(tmp_path, key, value):
    """Copy of the good template with one key's value replaced."""
    return rewrite(tmp_path, key, f"{key.split('.')[-1]} = {value}")


def without(tmp_path, key):
    return rewrite(tmp_path, key, None)


def rewrite(tmp_path, key, replacement):
    *tables, name = key.split(".")
    section = ".".join(tables)
    current = ""
    lines = []
    hits = 0
    for line in GOOD.read_text().splitlines():
        header = re.match(r"\[(.+)\]\s*$", line)
        if header:
            current = header.group(1)
        elif current == section and re.match(rf"{re.escape(name)}\s*=", line):
            hits += 1
            if replacement is None:
                continue
            line = replacement
        lines.append(line)
    assert hits == 1, f"{key} not found once in {GOOD}"
    path = tmp_path / "double_row.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def rejects(path, *fragments):
    with pytest.raises(TemplateError) as caught:
        load_template(path)
    message = str(caught.value)
    assert str(path) in message
    for fragment in fragments:
        assert fragment in message
    return message


# Good template

def test_good_template_loads():
    template = load_template(GOOD)
    assert template["rails"]["order"] == ["VGND", "VPWR", "VGND"]
    assert template["outline"]["height_um"] == 5.44
    assert template["devices"]["nfet_min_width_um"] == 0.42


def test_default_path_is_the_committed_template(monkeypatch):
    monkeypatch.chdir(ROOT)
    assert load_template() == load_template(GOOD)


# Rails

@pytest.mark.parametrize("order", [
    '["VGND", "VGND", "VPWR"]',
    '["VPWR", "VPWR", "VGND"]',
    '["VPWR", "VGND", "VPWR"]',
    '["VGND", "VPWR"]',
    '["VGND", "VPWR", "VPWR"]',
])
def test_rail_order_rejected(tmp_path, order):
    rejects(garbled(tmp_path, "rails.order", order), "rails.order")


# Heights, site and grid

@pytest.mark.parametrize("key, value", [
    ("outline.height_um", 5.45),
    ("outline.height_um", 5.43),
    ("outline.row_height_um", 2.73),
    ("outline.row_height_um", 2.71),
    ("outline.site_width_um", 0.47),
    ("outline.site_width_um", 0.45),
    ("outline.site_height_um", 5.45),
    ("outline.site_height_um", 5.43),
    ("grid_um", 0.01),
])
def test_outline_value_rejected(tmp_path, key, value):
    rejects(garbled(tmp_path, key, value), key, str(value))


def test_height_as_text_rejected(tmp_path):
    rejects(garbled(tmp_path, "outline.height_um", '"5.44"'), "outline.height_um", "not a number")


# Width floor

@pytest.mark.parametrize("floor", [0.41, 0.36])
def test_nfet_floor_under_042_rejected(tmp_path, floor):
    rejects(garbled(tmp_path, "devices.nfet_min_width_um", floor), "devices.nfet_min_width_um")


def test_nfet_floor_above_042_accepted(tmp_path):
    template = load_template(garbled(tmp_path, "devices.nfet_min_width_um", 0.43))
    assert template["devices"]["nfet_min_width_um"] == 0.43


@pytest.mark.parametrize("key", ["row.nfet_y_um", "row.psdm_bottom_um", "row.well_pin_um"])
def test_row_height_as_text_rejected(tmp_path, key):
    rejects(garbled(tmp_path, key, '"0.235"'), key, "not a number")


def test_zero_finger_ceiling_rejected(tmp_path):
    rejects(garbled(tmp_path, "devices.pfet_shared_finger_max_um", 0), "pfet_shared_finger_max_um")


# Missing or broken file

@pytest.mark.parametrize("key", REQUIRED_KEYS)
def test_missing_key_rejected(tmp_path, key):
    rejects(without(tmp_path, key), f"missing key {key}")


def test_missing_file_rejected(tmp_path):
    rejects(tmp_path / "nothing.toml", "no such file")


def test_toml_syntax_error_rejected():
    rejects(CASES / "syntax_error.toml", "not valid TOML")
