import copy
import subprocess
import sys
from pathlib import Path

import pytest

from efslice.pin_grid import PinGridError, access_shapes, check_lef, main, off_grid, read_pins, tracks
from efslice.template import TemplateError, load_template

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "pin_grid"
TEMPLATE = load_template(ROOT / "template" / "double_row.toml")
GRID = tracks(TEMPLATE)
LEFS = sorted(ROOT.glob("cells/*/*.lef"))

BASE = CASES / "pad_on_track.lef"
BASE_RECT = "RECT 0.605 1.105 0.775 1.275 ;"


def rect(x0, y0, x1, y1):
    return "RECT " + " ".join(f"{value / 1000:.3f}" for value in (x0, y0, x1, y1)) + " ;"


def centred(x, y, width, height):
    return rect(x - width // 2, y - height // 2, x + width // 2, y + height // 2)


def replaced(text, old, new):
    assert text.count(old) == 1, old
    return text.replace(old, new)


def with_shapes(*rects):
    """The base case with pin A's pad swapped for the given shapes."""
    return replaced(BASE.read_text(), BASE_RECT, "\n        ".join(rects))


def with_pin(text, name, *rects):
    block = [f"  PIN {name}", "    USE SIGNAL ;", "    PORT", "      LAYER li1 ;"]
    block += [f"        {line}" for line in rects] + ["    END", f"  END {name}", "  PIN VGND"]
    return replaced(text, "  PIN VGND", "\n".join(block))


def failures(text):
    return off_grid(text, GRID, "case.lef")


def written(tmp_path, text):
    path = tmp_path / "case.lef"
    path.write_text(text)
    return path


# Tracks

def test_tracks_from_the_template():
    assert GRID == (230, 460, 170, 340)


@pytest.mark.parametrize("key, value, error, message", [
    ("layer", "met1", PinGridError, "pins.layer"),
    ("x_pitch_um", 0.0, PinGridError, "pitches must be positive"),
    ("y_pitch_um", -0.34, PinGridError, "pitches must be positive"),
    ("x_origin_um", 0.2305, PinGridError, "pins.x_origin_um: 0.2305 is not a whole number"),
    ("y_origin_um", "0.17", TemplateError, "pins.y_origin_um"),
    ("y_pitch_um", None, TemplateError, "missing key pins.y_pitch_um"),
])
def test_bad_template_tracks_fail(key, value, error, message):
    template = copy.deepcopy(TEMPLATE)
    if value is None:
        del template["pins"][key]
    else:
        template["pins"][key] = value
    with pytest.raises(error, match=message):
        tracks(template)


# Committed cells

def test_every_cell_has_its_lef():
    folders = sorted(path for path in (ROOT / "cells").iterdir() if (path / "spec.toml").is_file())
    assert folders
    assert [lef.parent for lef in LEFS] == folders


@pytest.mark.parametrize("lef", LEFS, ids=[lef.parent.name for lef in LEFS])
def test_committed_cell_passes(lef):
    macro, count = check_lef(lef, TEMPLATE)
    assert macro == f"efslice__{lef.parent.name}"
    assert count >= 2


# Pads

def test_pad_on_a_track_crossing_passes():
    assert check_lef(BASE, TEMPLATE) == ("efslice__case", 1)


@pytest.mark.parametrize("dx, dy", [(5, 0), (-5, 0), (0, 5), (0, -5)])
def test_pad_moved_off_the_crossing_fails(tmp_path, dx, dy):
    path = written(tmp_path, with_shapes(centred(690 + dx, 1190 + dy, 170, 170)))
    with pytest.raises(PinGridError, match="efslice__case: pin A has no li1 shape centred on a track"):
        check_lef(path, TEMPLATE)


# Vertical and horizontal shapes

def test_vertical_shape_on_an_x_track_passes():
    assert failures(with_shapes(centred(690, 1000, 170, 500))) == []


@pytest.mark.parametrize("dx", [5, -5])
def test_vertical_shape_moved_across_fails(dx):
    assert len(failures(with_shapes(centred(690 + dx, 1000, 170, 500)))) == 1


@pytest.mark.parametrize("dy", [5, -5, 235])
def test_vertical_shape_moved_along_its_length_passes_by_the_rule(dy):
    assert failures(with_shapes(centred(690, 1000 + dy, 170, 500))) == []


def test_horizontal_shape_on_a_y_track_passes():
    assert failures(with_shapes(centred(1000, 1190, 500, 170))) == []


@pytest.mark.parametrize("dy", [5, -5])
def test_horizontal_shape_moved_across_fails(dy):
    assert len(failures(with_shapes(centred(1000, 1190 + dy, 500, 170)))) == 1


@pytest.mark.parametrize("dx", [5, -5, 235])
def test_horizontal_shape_moved_along_its_length_passes_by_the_rule(dx):
    assert failures(with_shapes(centred(1000 + dx, 1190, 500, 170))) == []


def test_centre_half_a_nanometre_off_fails():
    messages = failures(with_shapes(rect(605, 1000, 776, 1500)))
    assert messages == ["efslice__case: pin A has no li1 shape centred on a track (centres: 0.6905 1.2500)"]


def test_y_strap_on_a_site_edge_fails():
    with pytest.raises(PinGridError) as caught:
        check_lef(CASES / "y_strap.lef", TEMPLATE)
    assert str(caught.value) == (f"{CASES / 'y_strap.lef'}: efslice__case: pin Y has no li1 shape "
                                 "centred on a track (centres: 0.9200 1.5350)")


# Straps and pads

def test_near_square_pad_off_its_y_track_fails():
    path = CASES / "pad_half_nm_off.lef"
    with pytest.raises(PinGridError) as caught:
        check_lef(path, TEMPLATE)
    assert str(caught.value) == (f"{path}: efslice__case: pin A has no li1 shape "
                                 "centred on a track (centres: 0.6900 1.1905)")


def test_pad_one_nanometre_taller_on_the_crossing_passes():
    assert failures(with_shapes(rect(605, 1104, 775, 1276))) == []


def test_short_shape_between_y_tracks_fails():
    path = CASES / "short_vertical.lef"
    with pytest.raises(PinGridError) as caught:
        check_lef(path, TEMPLATE)
    assert str(caught.value) == (f"{path}: efslice__case: pin A has no li1 shape "
                                 "centred on a track (centres: 0.6900 1.0200)")


# Shapes holding a contact at x 0.690, y 1.190 with their other end off the track. A strap
# must be two contacts (0.34 um) long, and anything shorter is a pad.
@pytest.mark.parametrize("box, passes", [
    ((605, 1105, 775, 1445), True),
    ((605, 1105, 775, 1444), False),
    ((605, 935, 775, 1275), True),
    ((605, 936, 775, 1275), False),
    ((605, 1105, 945, 1275), True),
    ((605, 1105, 944, 1275), False),
    ((435, 1105, 775, 1275), True),
    ((436, 1105, 775, 1275), False),
], ids=["up_340", "up_339", "down_340", "down_339", "right_340", "right_339", "left_340", "left_339"])
def test_strap_length_limit(box, passes):
    assert (failures(with_shapes(rect(*box))) == []) is passes


# 0.5 um straps whose ends reach a contact on a crossing by 0 or miss it by 1 nm
@pytest.mark.parametrize("box, passes", [
    ((605, 765, 775, 1265), True),
    ((605, 766, 775, 1266), False),
    ((605, 775, 775, 1275), True),
    ((605, 774, 775, 1274), False),
    ((605, 1105, 1105, 1275), True),
    ((606, 1105, 1106, 1275), False),
    ((735, 1105, 1235, 1275), True),
    ((734, 1105, 1234, 1275), False),
], ids=["vertical_low_end", "vertical_low_end_short", "vertical_high_end", "vertical_high_end_short",
        "horizontal_left_end", "horizontal_left_end_short", "horizontal_right_end",
        "horizontal_right_end_short"])
def test_strap_must_hold_a_crossing(box, passes):
    assert (failures(with_shapes(rect(*box))) == []) is passes


# Several shapes and pins

@pytest.mark.parametrize("order", [1, -1], ids=["off_first", "on_first"])
def test_one_shape_on_a_track_is_enough_in_either_order(order):
    off, on = centred(695, 1190, 170, 170), centred(690, 1190, 170, 170)
    text = with_shapes(*[off, on][::order])
    assert failures(text) == []
    assert access_shapes(read_pins(text, "case.lef")["A"], GRID) == [(605, 1105, 775, 1275)]


def test_every_failing_pin_is_listed(tmp_path):
    text = with_pin(with_shapes(centred(695, 1190, 170, 170)), "B", centred(1150, 1195, 500, 170))
    text = with_pin(text, "C", centred(1150, 1530, 500, 170))
    with pytest.raises(PinGridError) as caught:
        check_lef(written(tmp_path, text), TEMPLATE)
    lines = str(caught.value).splitlines()
    assert [line.split(": ")[2].split()[1] for line in lines] == ["A", "B"]
    assert "(centres: 1.1500 1.1950)" in lines[1]


def test_long_shape_list_is_cut_short():
    shapes = [centred(695, 1000 + 400 * index, 170, 170) for index in range(5)]
    message = failures(with_shapes(*shapes))[0]
    assert message.endswith("(centres: 0.6950 1.0000; 0.6950 1.4000; 0.6950 1.8000; ...)")


# Missing pins and shapes

def test_signal_pin_without_a_shape_fails():
    path = CASES / "no_pin_shape.lef"
    assert failures(path.read_text()) == ["efslice__case: pin B has no li1 shape"]
    with pytest.raises(PinGridError, match="pin B has no li1 shape"):
        check_lef(path, TEMPLATE)


def test_signal_pin_on_met1_only_fails():
    text = replaced(BASE.read_text(), "      LAYER li1 ;\n        " + BASE_RECT,
                    "      LAYER met1 ;\n        " + BASE_RECT)
    assert failures(text) == ["efslice__case: pin A has no li1 shape"]


def test_lef_without_a_signal_pin_fails():
    path = CASES / "no_signal_pin.lef"
    with pytest.raises(PinGridError, match="efslice__case: no signal pin"):
        check_lef(path, TEMPLATE)


def test_missing_file_fails(tmp_path):
    path = tmp_path / "absent.lef"
    with pytest.raises(PinGridError, match=f"{path}: cannot be read"):
        check_lef(path, TEMPLATE)


# Power pins

def test_power_pins_off_the_tracks_are_ignored():
    assert list(read_pins(BASE.read_text(), "case.lef")) == ["A"]


@pytest.mark.parametrize("pin, use", [("VGND", "GROUND"), ("VPWR", "POWER")])
def test_power_pin_read_as_a_signal_fails(pin, use):
    text = BASE.read_text()
    start = text.index(f"  PIN {pin}")
    text = text[:start] + replaced(text[start:], f"USE {use} ;", "USE SIGNAL ;")
    assert len(failures(text)) == 1
    assert f"pin {pin} has no li1 shape" in failures(text)[0]


def test_pin_without_use_is_a_signal_pin():
    text = replaced((CASES / "y_strap.lef").read_text(), "    USE SIGNAL ;\n", "")
    assert list(read_pins(text, "case.lef")) == ["Y"]


# Garbled input

def line_of(text, fragment):
    return next(number for number, line in enumerate(text.splitlines(), 1) if fragment in line)


def test_garbled_rect_case_fails_naming_the_line():
    path = CASES / "garbled_rect.lef"
    number = line_of(path.read_text(), "RECT 0.605 1.105 0.775 ;")
    with pytest.raises(PinGridError, match=rf"{path}:{number}: cannot read 'RECT 0.605 1.105 0.775 ;'"):
        check_lef(path, TEMPLATE)


@pytest.mark.parametrize("old, new, message", [
    (BASE_RECT, "RECT 0.605 1.105 0.775 wide ;", "wide is not a whole number"),
    (BASE_RECT, "RECT 0.605 1.105 0.775 1.275", "cannot read"),
    (BASE_RECT, "RECT 0.605 1.105 0.775 1.275 1.300 ;", "cannot read"),
    (BASE_RECT, "RECT 0.605 1.105 0.775 1.2755 ;", "1.2755 is not a whole number"),
    (BASE_RECT, "RECT 0.605 1.105 0.775 nan ;", "nan is not a whole number"),
    (BASE_RECT, "RECT 0.775 1.105 0.605 1.275 ;", "RECT has no area"),
    (BASE_RECT, "RECT 0.605 1.105 0.605 1.275 ;", "RECT has no area"),
    ("RECT 0.000 2.480 1.380 2.960 ;", "RECT 0.000 2.480 1.380 ;", "cannot read"),
])
def test_garbled_rect_fails_naming_the_line(old, new, message):
    text = replaced(BASE.read_text(), old, new)
    with pytest.raises(PinGridError, match=f"case.lef:{line_of(text, new)}: .*{message}"):
        failures(text)


@pytest.mark.parametrize("old, new, message", [
    ("  END A\n", "", "case.lef:10: PIN A has no END A"),
    ("  END A\n", "  END B\n", "case.lef:10: PIN A has no END A"),
    ("  END VPWR\n", "", "case.lef:31: PIN VPWR has no END VPWR"),
    ("MACRO efslice__case\n", "", "case.lef: no MACRO"),
    ("END efslice__case\n", "END efslice__case\nMACRO efslice__other\n",
     "case.lef:41: cannot read 'MACRO efslice__other'"),
    ("  PIN VPWR\n", "  PIN A\n", "case.lef:31: cannot read 'PIN A'"),
    ("  PIN VPWR\n", "  PIN\n", "case.lef:31: cannot read 'PIN'"),
])
def test_broken_structure_fails(old, new, message):
    with pytest.raises(PinGridError, match=message):
        failures(replaced(BASE.read_text(), old, new))


@pytest.mark.parametrize("shape", ["POLYGON 0.605 1.105 0.775 1.105 0.775 1.275 0.605 1.275 ;",
                                   "PATH 0.690 1.105 0.690 1.275 ;", "VIA 0.690 1.190 L1M1_PR ;"])
def test_shape_that_is_not_read_fails_naming_the_line(shape):
    text = with_shapes(BASE_RECT, shape)
    with pytest.raises(PinGridError, match=rf"^case.lef:{line_of(text, shape)}: cannot read '{shape}' "
                                           rf"\(this check reads RECT shapes only\)$"):
        failures(text)


def test_pin_closed_after_the_next_pin_fails():
    text = replaced(replaced(BASE.read_text(), "  END A\n", ""), "  END VGND\n", "  END VGND\n  END A\n")
    with pytest.raises(PinGridError, match="case.lef:10: PIN A has no END A"):
        failures(text)


def test_file_cut_inside_a_pin_fails():
    text = BASE.read_text()
    with pytest.raises(PinGridError, match="case.lef:31: PIN VPWR has no END VPWR"):
        failures(text[:text.index("  END VPWR")])


# Command

def test_command_prints_one_line_per_lef(capsys):
    assert main([str(lef) for lef in LEFS] + ["--template", str(ROOT / "template" / "double_row.toml")]) == 0
    expected = {"efslice__inv_4": 2, "efslice__nand3_2": 4, "efslice__nor2_2": 3,
                "efslice__a22oi_2": 5, "efslice__o21ai_2": 4, "efslice__a21oai_2": 5}
    assert capsys.readouterr().out.splitlines() == [f"{lef.stem}: {expected[lef.stem]} pins on the li1 tracks"
                                                    for lef in LEFS]


def test_command_fails_on_any_bad_lef(tmp_path, capsys):
    template = str(ROOT / "template" / "double_row.toml")
    lefs = [str(BASE), str(CASES / "y_strap.lef"), str(tmp_path / "absent.lef")]
    assert main(lefs + ["--template", template]) == 1
    output = capsys.readouterr()
    assert output.out.splitlines() == ["efslice__case: 1 pin on the li1 tracks"]
    assert "pin Y has no li1 shape" in output.err and "absent.lef: cannot be read" in output.err


def test_command_fails_without_its_template(tmp_path, capsys):
    assert main([str(BASE), "--template", str(tmp_path / "absent.toml")]) == 1
    assert "absent.toml: no such file" in capsys.readouterr().err


def test_module_exits_one_on_a_failure():
    done = subprocess.run([sys.executable, "-m", "efslice.pin_grid", str(CASES / "y_strap.lef")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1, done.stdout + done.stderr
    assert "pin Y has no li1 shape centred on a track" in done.stderr
