import subprocess
import sys
from pathlib import Path

import pytest

from efslice.pin_access import (PinAccessError, access_points, check_lef, clear, covered, least_accessed, main,
                                read_lef)
from efslice.template import load_template

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "pin_access"
TEMPLATE = load_template(ROOT / "template" / "double_row.toml")
BASE = CASES / "two_pads.lef"
BURIED = CASES / "buried_pin.lef"
BURIED_POLYGON = CASES / "buried_polygon.lef"
LEFS = sorted(ROOT.glob("cells/*/efslice__*.lef"))

# pin A's only lattice point
A_X, A_Y = 690, 1190


def rect(x0, y0, x1, y1):
    return "RECT " + " ".join(f"{value / 1000:.3f}" for value in (x0, y0, x1, y1)) + " ;"


def replaced(text, old, new):
    assert text.count(old) == 1, old
    return text.replace(old, new)


def with_obstructions(*boxes, text=None):
    lines = "\n".join(["    LAYER met1 ;"] + [f"      {rect(*box)}" for box in boxes])
    return replaced(text or BASE.read_text(), "  OBS\n", f"  OBS\n{lines}\n")


def counts(tmp_path, text):
    path = tmp_path / "case.lef"
    path.write_text(text)
    return {pin: len(points) for pin, points in access_points(path, TEMPLATE)[1].items()}


def test_base_case_counts(tmp_path):
    assert counts(tmp_path, BASE.read_text()) == {"A": 1, "B": 4}


def test_points_are_on_the_lattice(tmp_path):
    _, points = access_points(BASE, TEMPLATE)
    assert points["A"] == [(A_X, A_Y)]
    assert points["B"] == [(230, 1870), (690, 1870), (1150, 1870), (1610, 1870)]


# met1 spacing of 0.14 um from the pad, either orientation

@pytest.mark.parametrize("bottom, found", [(A_Y + 115 + 145, 1), (A_Y + 115 + 140, 1), (A_Y + 115 + 135, 0)])
def test_obstruction_above_the_pad(tmp_path, bottom, found):
    # the wide pad is 0.23 um high, so only it can fit under an obstruction this close
    text = with_obstructions((500, bottom, 880, bottom + 55))
    assert counts(tmp_path, text)["A"] == found


@pytest.mark.parametrize("gap, found", [(145, 1), (140, 1), (135, 0)])
def test_obstructions_beside_the_pad(tmp_path, gap, found):
    # the tall pad is 0.23 um wide, so only it can fit between these
    left, right = A_X - 115 - gap, A_X + 115 + gap
    text = with_obstructions((left - 100, 1000, left, 1400), (right, 1000, right + 100, 1400))
    assert counts(tmp_path, text)["A"] == found


def test_pad_that_fits_one_orientation_only(tmp_path):
    above = (500, A_Y + 115 + 140, 880, A_Y + 300)
    beside = ((A_X - 255 - 100, 1000, A_X - 255, 1400), (A_X + 255, 1000, A_X + 355, 1400))
    assert counts(tmp_path, with_obstructions(above))["A"] == 1
    assert counts(tmp_path, with_obstructions(*beside))["A"] == 1
    assert counts(tmp_path, with_obstructions(above, *beside))["A"] == 0


def test_spacing_is_measured_corner_to_corner():
    pad = (0, 0, 100, 100)
    assert clear(pad, [(199, 199, 300, 300)], 140)
    assert not clear(pad, [(198, 198, 300, 300)], 140)
    assert not clear(pad, [(50, 50, 300, 300)], 140)


def test_other_pins_metal_blocks_as_obstruction_does(tmp_path):
    metal = rect(500, A_Y + 115 + 135, 880, A_Y + 300)
    text = replaced(BASE.read_text(), "        RECT 0.145 1.785 1.695 1.955 ;\n",
                    f"        RECT 0.145 1.785 1.695 1.955 ;\n      LAYER met1 ;\n        {metal}\n")
    assert counts(tmp_path, text)["A"] == 0


def test_power_rail_blocks_points_beside_it(tmp_path):
    # a pad at y 0.17 lies on the VGND rail, and one at y 0.51 keeps 0.155 um from it
    low = replaced(BASE.read_text(), "        RECT 0.605 1.105 0.775 1.275 ;",
                   "        RECT 0.605 0.085 0.775 0.425 ;")
    high = replaced(BASE.read_text(), "        RECT 0.605 1.105 0.775 1.275 ;",
                    "        RECT 0.605 0.085 0.775 0.595 ;")
    assert counts(tmp_path, low)["A"] == 0
    assert counts(tmp_path, high)["A"] == 1


def test_own_metal_holds_a_point(tmp_path):
    own = rect(600, 1100, 780, 1280)
    text = replaced(BASE.read_text(), "        RECT 0.605 1.105 0.775 1.275 ;",
                    f"        RECT 0.605 1.105 0.775 1.275 ;\n      LAYER met1 ;\n        {own}")
    text = with_obstructions((500, A_Y + 115 + 100, 880, A_Y + 300), text=text)
    assert counts(tmp_path, text)["A"] == 1


# the mcon inside the pin's li1

@pytest.mark.parametrize("shape, found", [
    (rect(605, 1105, 775, 1275), 1),
    (rect(605, 1105, 775, 1270), 0),
    (rect(610, 1105, 775, 1275), 0),
    (rect(605, 1105, 690, 1275) + "\n        " + rect(690, 1105, 775, 1275), 1),
    (rect(605, 1105, 690, 1275) + "\n        " + rect(695, 1105, 775, 1275), 0),
])
def test_mcon_inside_the_li1(tmp_path, shape, found):
    text = replaced(BASE.read_text(), "RECT 0.605 1.105 0.775 1.275 ;", shape)
    assert counts(tmp_path, text)["A"] == found


def test_covered_by_a_union():
    square = (0, 0, 10, 10)
    assert covered(square, [(0, 0, 5, 10), (5, 0, 10, 10)])
    assert not covered(square, [(0, 0, 5, 10), (5, 0, 10, 9)])
    assert not covered(square, [])


# least-accessed pin

@pytest.mark.parametrize("found, least", [
    ({"A": 1, "B": 4}, "A"), ({"B": 4, "A": 1}, "A"), ({"A": 4, "B": 1}, "B"), ({"B": 1, "A": 4}, "B"),
    ({"B": 2, "A": 2}, "A"),
])
def test_least_accessed(found, least):
    assert least_accessed(found) == least


def test_least_accessed_of_nothing_fails():
    with pytest.raises(PinAccessError):
        least_accessed({})


# failures

def test_buried_pins_are_named():
    with pytest.raises(PinAccessError) as error:
        check_lef(BURIED, TEMPLATE)
    message = str(error.value)
    assert "efslice__buried: pin A has no access point" in message
    assert "efslice__buried: pin C has no access point" in message
    assert "pin B " not in message and "pin Y " not in message


def test_one_buried_pin_fails_the_cell(tmp_path):
    path = tmp_path / "case.lef"
    path.write_text(with_obstructions((500, A_Y + 115 + 135, 880, A_Y + 300)))
    with pytest.raises(PinAccessError, match="efslice__case: pin A has no access point"):
        check_lef(path, TEMPLATE)


@pytest.mark.parametrize("old, new, message", [
    ("RECT 0.605 1.105 0.775 1.275 ;", "RECT 0.605 1.105 0.775 ;", "cannot read"),
    ("RECT 0.605 1.105 0.775 1.275 ;", "RECT 0.605 1.105 0.775 x.275 ;", "not a whole number"),
    ("RECT 0.605 1.105 0.775 1.275 ;", "RECT 0.605 1.105 0.7755 1.275 ;", "not a whole number"),
    ("RECT 0.605 1.105 0.775 1.275 ;", "RECT 0.775 1.105 0.605 1.275 ;", "no area"),
    ("  END A\n", "", "PIN A has no END"),
    ("      LAYER li1 ;\n        RECT 0.605", "        RECT 0.605", "RECT with no LAYER"),
    ("MACRO efslice__case\n", "", "case.lef:5: cannot read 'CLASS CORE ;' outside a MACRO"),
    ("  SIZE 2.300 BY 5.440 ;\n", "", "has no SIZE"),
    ("  SIZE 2.300 BY 5.440 ;", "  SIZE 2.300 5.440 ;", "cannot read"),
    ("  SIZE 2.300 BY 5.440 ;", "  SIZE 0.000 BY 5.440 ;", "has no SIZE"),
    ("  SIZE 2.300 BY 5.440 ;", "  SIZE 2.300 BY 0.000 ;", "has no SIZE"),
    ("  PIN B\n", "  PIN A\n", "one PIN per name"),
    ("      RECT 1.985 4.000 2.155 4.500 ;\n  END\n", "      RECT 1.985 4.000 2.155 4.500 ;\n", "OBS has no END"),
])
def test_garbled_lef_fails(tmp_path, old, new, message):
    path = tmp_path / "case.lef"
    path.write_text(replaced(BASE.read_text(), old, new))
    with pytest.raises(PinAccessError, match=message):
        check_lef(path, TEMPLATE)


def line_of(text, statement):
    lines = [number for number, line in enumerate(text.splitlines(), 1) if line.strip() == statement]
    assert len(lines) == 1, statement
    return lines[0]


def refused(tmp_path, text, statement):
    """The error of a LEF that must fail, which must name the one line that is `statement`."""
    path = tmp_path / "case.lef"
    path.write_text(text)
    with pytest.raises(PinAccessError) as error:
        check_lef(path, TEMPLATE)
    message = str(error.value)
    assert message.startswith(f"{path}:{line_of(text, statement)}: "), message
    return message


# a shape that this reader does not read fails the file, since it could bury a pin unseen

def test_buried_pin_drawn_as_a_polygon_fails(tmp_path):
    text = BURIED_POLYGON.read_text()
    polygon = "POLYGON 0.545 4.135 3.135 4.135 3.135 4.365 0.545 4.365 ;"
    message = refused(tmp_path, text, polygon)
    assert message.endswith(f":115: cannot read '{polygon}' (this check reads RECT shapes only)")

    # skipped, the polygon would have let both buried pins pass
    path = tmp_path / "skipped.lef"
    path.write_text("".join(line for line in text.splitlines(True) if "POLYGON" not in line))
    assert check_lef(path, TEMPLATE)[0] == "efslice__buried"


@pytest.mark.parametrize("old, new", [
    ("        RECT 0.605 1.105 0.775 1.275 ;",
     "        RECT 0.605 1.105 0.775 1.275 ;\n      LAYER met1 ;\n        POLYGON 0.6 1.1 0.78 1.1 0.78 1.28 ;"),
    ("        RECT 0.605 1.105 0.775 1.275 ;", "        RECT 0.605 1.105 0.775 1.275 ;\n        PATH 0.69 1.19 0.69 1.5 ;"),
    ("        RECT 0.605 1.105 0.775 1.275 ;", "        RECT 0.605 1.105 0.775 1.275 ;\n        VIA 0.69 1.19 L1M1_PR ;"),
    ("        RECT 0.605 1.105 0.775 1.275 ;", "        RECT 0.605 1.105 0.775 1.275 ;\n        WIDTH 0.14 ;"),
    ("      RECT 1.985 4.000 2.155 4.500 ;", "      RECT 1.985 4.000 2.155 4.500 ;\n    LAYER met1 ;\n"
     "      POLYGON 0.5 1.4 0.9 1.4 0.9 1.6 ;"),
    ("      RECT 1.985 4.000 2.155 4.500 ;", "      RECT 1.985 4.000 2.155 4.500 ;\n      PATH 0.5 1.5 0.9 1.5 ;"),
    ("      RECT 1.985 4.000 2.155 4.500 ;", "      RECT 1.985 4.000 2.155 4.500 ;\n      VIA 0.69 1.5 M1M2_PR ;"),
])
def test_unread_geometry_fails_naming_the_line(tmp_path, old, new):
    text = replaced(BASE.read_text(), old, new)
    statement = new.splitlines()[-1].strip()
    message = refused(tmp_path, text, statement)
    assert f"cannot read '{statement}' (this check reads RECT shapes only)" in message


# every other line that the reader does not take

@pytest.mark.parametrize("old, new", [
    ("  SIZE 2.300 BY 5.440 ;", "  SIZE 2.300 BY 5.440"),
    ("  SIZE 2.300 BY 5.440 ;", "  SIZE 2.300 BY 5.440;"),
    ("  SIZE 2.300 BY 5.440 ;", "  SIZE 2.300 BY 5.440 :"),
    ("  SIZE 2.300 BY 5.440 ;", "  SIZE 2.300 BY 5.440 ; ;"),
    ("  SIZE 2.300 BY 5.440 ;", "  SIZE 2.300 XY 5.440 ;"),
    ("  SIZE 2.300 BY 5.440 ;", "  SIZE 2.300 BY 5.440 ;\n  SIZE 2.760 BY 5.440 ;"),
    ("  ORIGIN 0.000 0.000 ;", "  ORIGIN 0.460 0.000 ;"),
    ("  ORIGIN 0.000 0.000 ;", "  ORIGIN 0.000 0.000"),
    ("  CLASS CORE ;", "  CLASS CORE"),
    ("  CLASS CORE ;", "  CLASS CORE ;\n  PROPERTY drawn 1 ;"),
    ("    DIRECTION INPUT ;\n    USE SIGNAL ;\n    PORT\n      LAYER li1 ;\n        RECT 0.605",
     "    DIRECTION INPUT ;\n    USE SIGNAL\n    PORT\n      LAYER li1 ;\n        RECT 0.605"),
    ("    DIRECTION INPUT ;\n    USE SIGNAL ;\n    PORT\n      LAYER li1 ;\n        RECT 0.605",
     "    DIRECTION INPUT ;\n    USE POWER;\n    PORT\n      LAYER li1 ;\n        RECT 0.605"),
    ("    DIRECTION INPUT ;\n    USE SIGNAL ;\n    PORT\n      LAYER li1 ;\n        RECT 0.605",
     "    DIRECTION INPUT ;\n    MUSTJOIN B ;\n    USE SIGNAL ;\n    PORT\n      LAYER li1 ;\n        RECT 0.605"),
    ("      LAYER li1 ;\n        RECT 0.605", "      LAYER li1 ;\n        CLASS BUMP ;\n        RECT 0.605"),
    ("      LAYER met1 ;\n        RECT 0.000 -0.240", "      LAYER met1 SPACING 0.14 ;\n        RECT 0.000 -0.240"),
    ("  OBS\n    LAYER li1 ;", "  OBS\n    LAYER li1 ;\n    DESIGNRULEWIDTH 0.2 ;"),
    ("END efslice__case\n", "END efslice__case\n  PIN C\n"),
    ("END LIBRARY", "END LIBRARY\nMACRO efslice__other"),
    ('BUSBITCHARS "[]" ;', "BUSBITCHARS"),
    ('BUSBITCHARS "[]" ;', 'BUSBITCHARS "[]" ;\nUNITS'),
])
def test_unread_line_fails_naming_it(tmp_path, old, new):
    text = replaced(BASE.read_text(), old, new)
    statement = [line for line in new.splitlines() if line not in old.splitlines()][-1].strip()
    message = refused(tmp_path, text, statement)
    assert f"cannot read '{' '.join(statement.split())}'" in message


@pytest.mark.parametrize("old, new, message", [
    ("    PORT\n      LAYER li1 ;\n        RECT 0.605", "      LAYER li1 ;\n        RECT 0.605",
     "13: cannot read 'LAYER li1 ;'"),
    ("    END\n  END A\n", "  END A\n", "13: PORT of PIN A has no END"),
    ("  OBS\n", "  OBS\n  OBS\n", "44: OBS has no END"),
    ("  END\nEND efslice__case\n", "  END\n  OBS\n  END\nEND efslice__case\n",
     "48: cannot read 'OBS' (one MACRO per file, one PIN per name, one OBS)"),
    ("  END A\n", "  END A\n    RECT 0.605 1.105 0.775 1.275 ;\n", "18: RECT outside a PIN's PORT or OBS"),
    ("END efslice__case\n", "END efslice__other\n", "48: cannot read 'END efslice__other' (MACRO efslice__case is open)"),
])
def test_misplaced_line_fails(tmp_path, old, new, message):
    path = tmp_path / "case.lef"
    path.write_text(replaced(BASE.read_text(), old, new))
    with pytest.raises(PinAccessError) as error:
        check_lef(path, TEMPLATE)
    assert str(error.value) == f"{path}:{message}"


def test_macro_with_no_end_fails(tmp_path):
    path = tmp_path / "case.lef"
    path.write_text(replaced(BASE.read_text(), "END efslice__case\n\nEND LIBRARY\n", ""))
    with pytest.raises(PinAccessError, match=f"{path}:5: MACRO efslice__case has no END efslice__case"):
        check_lef(path, TEMPLATE)


def test_statements_that_are_read_pass(tmp_path):
    text = replaced(BASE.read_text(), "    DIRECTION INPUT ;\n    USE SIGNAL ;\n    PORT\n      LAYER li1 ;\n"
                    "        RECT 0.605",
                    "    DIRECTION INPUT ;  # first input\n    ANTENNAGATEAREA 0.126 LAYER li1 ;\n    USE SIGNAL ;\n"
                    "    PORT\n      LAYER li1 ;\n        RECT 0.605")
    text = replaced(text, "END LIBRARY\n", "END LIBRARY\n\n")
    assert counts(tmp_path, text) == {"A": 1, "B": 4}


def test_lef_with_no_macro_fails(tmp_path):
    path = tmp_path / "case.lef"
    path.write_text('VERSION 5.7 ;\nBUSBITCHARS "[]" ;\nEND LIBRARY\n')
    with pytest.raises(PinAccessError, match="no MACRO"):
        check_lef(path, TEMPLATE)


def test_missing_lef_fails(tmp_path):
    with pytest.raises(PinAccessError, match="cannot be read"):
        check_lef(tmp_path / "none.lef", TEMPLATE)


def test_lef_with_no_signal_pin_fails(tmp_path):
    text = BASE.read_text()
    text = replaced(text, "    USE SIGNAL ;\n    PORT\n      LAYER li1 ;\n        RECT 0.605",
                    "    USE POWER ;\n    PORT\n      LAYER li1 ;\n        RECT 0.605")
    text = replaced(text, "    USE SIGNAL ;\n    PORT\n      LAYER li1 ;\n        RECT 0.145",
                    "    USE GROUND ;\n    PORT\n      LAYER li1 ;\n        RECT 0.145")
    path = tmp_path / "case.lef"
    path.write_text(text)
    with pytest.raises(PinAccessError, match="no signal pin"):
        check_lef(path, TEMPLATE)


# the command line

def test_command_passes_and_fails(capsys):
    assert main([str(BASE)]) == 0
    assert "efslice__case: access points A 1, B 4; least A" in capsys.readouterr().out
    assert main([str(BASE), str(BURIED)]) == 1
    assert "efslice__buried: pin A has no access point" in capsys.readouterr().err


def test_command_from_another_folder(tmp_path):
    # the default template is the repository's
    done = subprocess.run([sys.executable, "-m", "efslice.pin_access", str(BASE)], cwd=tmp_path,
                          capture_output=True, text=True, check=False)
    assert done.returncode == 0, done.stderr
    assert done.stdout == "efslice__case: access points A 1, B 4; least A\n"


# committed cells

@pytest.mark.parametrize("lef", LEFS, ids=[lef.parent.name for lef in LEFS])
def test_every_built_pin_is_reachable(lef):
    name, points = check_lef(lef, TEMPLATE)
    assert name == f"efslice__{lef.parent.name}"
    assert read_lef(lef.read_text(), lef).signals() == list(points)
