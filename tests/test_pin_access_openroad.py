import json
from pathlib import Path

import pytest

from efslice.pin_access import PinAccessError, access_points, check_lef, read_lef
from efslice.pin_access_openroad import (LEAST, ORIENTATIONS, NoAccessPoint, OpenRoadError, count_message,
                                         count_table, counts, missing_access, read_result, routing_layers, run,
                                         shortfall, too_lenient)
from efslice.template import load_template

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "pin_access"
RUNS = ROOT / "build" / "pin_access"
TEMPLATE = load_template(ROOT / "template" / "double_row.toml")
BURIED = CASES / "buried_pin.lef"
STUB = CASES / "openroad_stub.sh"
LEFS = sorted(ROOT.glob("cells/*/efslice__*.lef"))
PINS = [(lef.parent.name, pin) for lef in LEFS for pin in read_lef(lef.read_text(), lef).signals()]
INV_4 = ROOT / "cells" / "inv_4" / "efslice__inv_4.lef"


@pytest.fixture(scope="module")
def session():
    return run(LEFS, RUNS / "cells")


@pytest.fixture(scope="module")
def ours():
    return dict(access_points(lef, TEMPLATE) for lef in LEFS)


# OpenROAD on the six cells

def test_session_has_every_cell_and_pin(session, ours):
    assert sorted(session) == sorted(ours)
    for macro, pins in ours.items():
        for orientation in ORIENTATIONS:
            assert sorted(session[macro][orientation]) == sorted(pins), f"{macro} {orientation}"


@pytest.mark.parametrize("cell, pin", PINS, ids=[f"{cell}-{pin}" for cell, pin in PINS])
def test_openroad_reaches_the_pin_twice(session, cell, pin):
    found = counts(session)[f"efslice__{cell}"][pin]
    assert not shortfall(found), f"{count_message(cell, pin, found)}; at least {LEAST} needed"


@pytest.mark.parametrize("lef", LEFS, ids=[lef.parent.name for lef in LEFS])
def test_our_check_is_not_more_lenient_than_openroad(session, lef):
    macro, points = access_points(lef, TEMPLATE)
    lenient = too_lenient({macro: points}, session)
    assert not lenient, "our check reaches, OpenROAD does not: " + ", ".join(
        f"{pin} in {orientation}" for _, pin, orientation in lenient)


def test_counts_side_by_side(session, ours, capsys):
    table = count_table(ours, session)
    RUNS.mkdir(parents=True, exist_ok=True)
    (RUNS / "counts.txt").write_text("# written by tests/test_pin_access_openroad.py\n" + table, encoding="utf-8")
    with capsys.disabled():
        print("\n\npin access points per pin: our lattice check, then OpenROAD pin_access in each orientation")
        print(table)
    assert len(table.splitlines()) == 1 + len(PINS)


# A pin under another net's met1

def test_buried_pin_fails_in_openroad_and_in_our_check():
    with pytest.raises(NoAccessPoint) as stopped:
        run([BURIED], RUNS / "buried")
    assert "DRT-0073" in str(stopped.value)
    assert ("efslice__buried", "A") in stopped.value.pins

    with pytest.raises(PinAccessError, match="efslice__buried: pin A has no access point"):
        check_lef(BURIED, TEMPLATE)
    _, points = access_points(BURIED, TEMPLATE)
    reached = [pin for _, pin in stopped.value.pins if points[pin]]
    assert not reached, f"our check reaches {reached}, where OpenROAD stops with DRT-0073"


# Counts and comparison

def per_orientation(*numbers):
    return dict(zip(ORIENTATIONS, numbers))


@pytest.mark.parametrize("numbers, short", [
    ((2, 2, 2, 2), []),
    ((3, 17, 2, 5), []),
    ((1, 2, 2, 2), ["R0"]),
    ((2, 2, 2, 1), ["R180"]),
    ((2, 0, 1, 2), ["MX", "MY"]),
])
def test_shortfall_below_two_points(numbers, short):
    assert shortfall(per_orientation(*numbers)) == short


def test_count_message():
    assert count_message("inv_4", "A", per_orientation(3, 3, 1, 3)) == (
        "inv_4 A: OpenROAD access points R0 3, MX 3, MY 1, R180 3")


def result_of(points):
    """One cell, efslice__case, with the same pins in every orientation."""
    return {"efslice__case": {orientation: dict(points) for orientation in ORIENTATIONS}}


@pytest.mark.parametrize("mine, theirs, lenient", [
    ([(690, 1190)], [], [("efslice__case", "A", orientation) for orientation in ORIENTATIONS]),
    ([], [[690, 1190]], []),
    ([], [], []),
    ([(690, 1190)], [[690, 1190]], []),
])
def test_too_lenient_in_both_orders(mine, theirs, lenient):
    assert too_lenient({"efslice__case": {"A": mine}}, result_of({"A": theirs})) == lenient


def test_too_lenient_in_one_orientation():
    theirs = result_of({"A": [[690, 1190]]})
    theirs["efslice__case"]["MY"]["A"] = []
    assert too_lenient({"efslice__case": {"A": [(690, 1190)]}}, theirs) == [("efslice__case", "A", "MY")]


@pytest.mark.parametrize("ours, message", [
    ({"efslice__other": {"A": []}}, "efslice__other: no OpenROAD result"),
    ({"efslice__case": {"B": []}}, "efslice__case R0: OpenROAD has no pin B"),
])
def test_too_lenient_without_a_counterpart_fails(ours, message):
    with pytest.raises(OpenRoadError, match=message):
        too_lenient(ours, result_of({"A": []}))


def test_count_table():
    theirs = result_of({"A": [[690, 1190]] * 3, "Y": []})
    table = count_table({"efslice__case": {"A": [(690, 1190)], "Y": [], "Z": []}}, theirs).splitlines()
    assert table[0].split() == ["cell", "pin", "ours", *ORIENTATIONS]
    assert [line.split() for line in table[1:]] == [
        ["efslice__case", "A", "1", "3", "3", "3", "3"],
        ["efslice__case", "Y", "0", "0", "0", "0", "0"],
        ["efslice__case", "Z", "0", "-", "-", "-", "-"]]


# The platform

def test_routing_layers_from_the_platform_config():
    text = "export MIN_ROUTING_LAYER ?= met1\nexport MIN_CLK_ROUTING_LAYER ?= met3\nexport MAX_ROUTING_LAYER ?= met5\n"
    assert routing_layers(text, "config.mk") == "met1-met5"
    assert routing_layers("export MAX_ROUTING_LAYER = met4\nexport MIN_ROUTING_LAYER = li1\n", "c") == "li1-met4"


@pytest.mark.parametrize("text, message", [
    ("export MIN_ROUTING_LAYER ?= met1\n", "no MAX_ROUTING_LAYER"),
    ("export MAX_ROUTING_LAYER ?= met5\n", "no MIN_ROUTING_LAYER"),
    ("", "no MIN_ROUTING_LAYER or MAX_ROUTING_LAYER"),
    ("export MIN_ROUTING_LAYER ?= met1\nexport MIN_ROUTING_LAYER ?= li1\nexport MAX_ROUTING_LAYER ?= met5\n",
     "MIN_ROUTING_LAYER is set twice"),
])
def test_routing_layers_missing_or_repeated_fail(text, message):
    with pytest.raises(OpenRoadError, match=message):
        routing_layers(text, "config.mk")


def fake_flow(folder):
    platform = folder / "flow" / "platforms" / "sky130hd"
    (platform / "lef").mkdir(parents=True, exist_ok=True)
    (platform / "lef" / "sky130_fd_sc_hd.tlef").write_text("")
    (platform / "make_tracks.tcl").write_text("")
    (platform / "config.mk").write_text("export MIN_ROUTING_LAYER ?= met1\nexport MAX_ROUTING_LAYER ?= met5\n")
    return folder / "flow"


def test_missing_platform_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(OpenRoadError, match="FLOW_HOME is not set"):
        run([INV_4], tmp_path / "run", openroad=str(STUB))
    flow = fake_flow(tmp_path)
    (flow / "platforms" / "sky130hd" / "make_tracks.tcl").unlink()
    with pytest.raises(OpenRoadError, match="make_tracks.tcl: no such file"):
        run([INV_4], tmp_path / "run", openroad=str(STUB), flow_home=flow)


def test_openroad_missing_from_path_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(OpenRoadError, match="openroad not found"):
        run([INV_4], tmp_path / "run", flow_home=fake_flow(tmp_path))


def test_lef_with_two_macros_fails(tmp_path):
    lef = tmp_path / "two.lef"
    lef.write_text(INV_4.read_text() + "\nMACRO efslice__other\nEND efslice__other\n")
    with pytest.raises(OpenRoadError, match="2 MACROs"):
        run([lef], tmp_path / "run", openroad=str(STUB), flow_home=fake_flow(tmp_path))


# The log

def test_drt_0073_lines_are_read():
    text = (CASES / "drt_0073.out").read_text()
    assert missing_access(text, "drt_0073.out") == [("R0", "efslice__a21oai_2", "A1"),
                                                     ("R0", "efslice__nand3_2", "A")]
    assert missing_access("pin_access.py: orientation MX\n[INFO DRT-0166] Complete pin access.\n", "log") == []


def test_unreadable_drt_0073_line_fails():
    with pytest.raises(OpenRoadError, match="cannot read"):
        missing_access("[ERROR DRT-0073] No access point for efslice__nand3_2 A.\n", "log")


# The stub's runs

def stub_run(tmp_path, monkeypatch, log=None, result=None, exit_code=0):
    monkeypatch.setenv("STUB_LOG", str(log) if log else "")
    monkeypatch.setenv("STUB_RESULT", str(result) if result else "")
    monkeypatch.setenv("STUB_EXIT", str(exit_code))
    return run([INV_4], tmp_path / "run", openroad=str(STUB), flow_home=fake_flow(tmp_path))


def inv_4_result(tmp_path, change=None):
    cells = {"efslice__inv_4": {orientation: {"A": [[1150, 4250], [1070, 4250]], "Y": [[920, 510]]}
                                for orientation in ORIENTATIONS}}
    if change:
        change(cells)
    path = tmp_path / "result.json"
    path.write_text(json.dumps({"cells": cells}))
    return path


def test_stub_result_is_read(tmp_path, monkeypatch):
    result = stub_run(tmp_path, monkeypatch, result=inv_4_result(tmp_path))
    assert result["efslice__inv_4"]["MY"] == {"A": [(1150, 4250), (1070, 4250)], "Y": [(920, 510)]}
    assert counts(result)["efslice__inv_4"]["A"] == per_orientation(2, 2, 2, 2)


def test_drt_0073_names_the_pins(tmp_path, monkeypatch):
    with pytest.raises(NoAccessPoint) as stopped:
        stub_run(tmp_path, monkeypatch, log=CASES / "drt_0073.out", exit_code=1)
    assert "efslice__a21oai_2/A1 in R0, efslice__nand3_2/A in R0" in str(stopped.value)
    assert stopped.value.pins == [("efslice__a21oai_2", "A1"), ("efslice__nand3_2", "A")]


def test_non_zero_exit_fails(tmp_path, monkeypatch):
    log = tmp_path / "stub.out"
    log.write_text("pin_access.py: 'pin_access' failed: something else\n")
    with pytest.raises(OpenRoadError, match="openroad exited with 1") as failed:
        stub_run(tmp_path, monkeypatch, log=log, result=inv_4_result(tmp_path), exit_code=1)
    assert "something else" in str(failed.value)


def test_missing_result_fails(tmp_path, monkeypatch):
    with pytest.raises(OpenRoadError, match="access_points.json: no such file"):
        stub_run(tmp_path, monkeypatch)


def test_result_of_an_earlier_run_is_not_read(tmp_path, monkeypatch):
    stub_run(tmp_path, monkeypatch, result=inv_4_result(tmp_path))
    with pytest.raises(OpenRoadError, match="no such file"):
        stub_run(tmp_path, monkeypatch)


def test_garbled_result_fails(tmp_path, monkeypatch):
    path = tmp_path / "garbled.json"
    path.write_text(inv_4_result(tmp_path).read_text()[:-20])
    with pytest.raises(OpenRoadError, match="not valid JSON"):
        stub_run(tmp_path, monkeypatch, result=path)


def without(*keys):
    def change(cells):
        target = cells
        for key in keys[:-1]:
            target = target[key]
        del target[keys[-1]]
    return change


def replace(value, *keys):
    def change(cells):
        target = cells
        for key in keys[:-1]:
            target = target[key]
        target[keys[-1]] = value
    return change


@pytest.mark.parametrize("change, message", [
    (without("efslice__inv_4"), "no entry for efslice__inv_4"),
    (without("efslice__inv_4", "MY"), "no entry for efslice__inv_4 in MY"),
    (replace({}, "efslice__inv_4", "R180"), "no entry for efslice__inv_4 in R180"),
    (without("efslice__inv_4", "MX", "Y"), "efslice__inv_4 has other pins in MX than in R0"),
    (replace({"A": []}, "efslice__inv_4", "R90"), "orientations other than"),
    (replace({"R0": {}}, "efslice__other"), "cells that were not asked for: efslice__other"),
    (replace([[1150.5, 4250]], "efslice__inv_4", "R0", "A"), "is not a point in whole nanometres"),
    (replace([[True, 4250]], "efslice__inv_4", "R0", "A"), "is not a point in whole nanometres"),
    (replace([[1150, 4250, 0]], "efslice__inv_4", "R0", "A"), "is not a point in whole nanometres"),
    (replace({"x": 1}, "efslice__inv_4", "R0", "A"), "expected a list of points"),
])
def test_incomplete_result_fails(tmp_path, monkeypatch, change, message):
    with pytest.raises(OpenRoadError, match=message):
        stub_run(tmp_path, monkeypatch, result=inv_4_result(tmp_path, change))


@pytest.mark.parametrize("text", ["[]", '{"cell": {}}', '{"cells": []}'])
def test_result_without_cells_fails(tmp_path, text):
    path = tmp_path / "result.json"
    path.write_text(text)
    with pytest.raises(OpenRoadError, match="no cells"):
        read_result(path, ["efslice__inv_4"])
