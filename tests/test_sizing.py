import dataclasses
import math
from pathlib import Path

import pytest

from efslice import sizing
from efslice.pn_ratio import load_beta
from efslice.sizing import (
    SizingError, conducting_paths, path_resistance, size_cell, size_network, sized_cell, worst_path)
from efslice.spec import load_cell, parse_network
from efslice.template import TemplateError, load_template

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = load_template(ROOT / "template" / "double_row.toml")
BETA = 2.0

A21OAI_DOWN = "series(parallel(A, series(B, C)), D)"
A21OAI_UP = "parallel(series(A, parallel(B, C)), D)"


def cell(short):
    return load_cell(ROOT / "cells" / short / "spec.toml")


def approx(widths):
    return {key: pytest.approx(value, abs=1e-6) for key, value in widths.items()}


# Paths

def test_paths_of_series_parallel():
    network = parse_network(A21OAI_DOWN)
    assert conducting_paths(network) == [["A", "D"], ["B", "C", "D"]]


def test_path_resistance_uses_r_over_width():
    assert path_resistance(["A", "B"], {"A": 2, "B": 4}, 2.0) == pytest.approx(1.5)


# Worst path

@pytest.mark.parametrize("text", ["parallel(series(A, B), C)", "parallel(C, series(A, B))"])
def test_worst_path_unequal_stacks(text):
    network = parse_network(text)
    assert worst_path(network, {"A": 1, "B": 1, "C": 1}, 1.0) == ["A", "B"]


@pytest.mark.parametrize("text", ["parallel(series(A, B, C), series(D, E))",
                                  "parallel(series(D, E), series(A, B, C))"])
def test_worst_path_is_deepest_at_unit_width(text):
    widths = dict.fromkeys("ABCDE", 1)
    assert worst_path(parse_network(text), widths, 1.0) == ["A", "B", "C"]
    assert worst_path(parse_network(text), widths, BETA) == ["A", "B", "C"]


@pytest.mark.parametrize("text", ["parallel(series(A, B, C), series(D, E))",
                                  "parallel(series(D, E), series(A, B, C))"])
def test_worst_path_by_resistance_not_device_count(text):
    # A-B-C is 1/3 + 1/3 + 1/3 = 1, D-E is 1/1.5 + 1/1.5 = 1.33
    widths = {"A": 3, "B": 3, "C": 3, "D": 1.5, "E": 1.5}
    assert worst_path(parse_network(text), widths, 1.0) == ["D", "E"]


@pytest.mark.parametrize("text", ["parallel(A, B)", "parallel(B, A)"])
def test_worst_path_single_devices_unequal_widths(text):
    assert worst_path(parse_network(text), {"A": 2, "B": 1}, BETA) == ["B"]


# Networks at beta = 2

def test_inv():
    assert size_network("A", 1.0) == approx({"A": 1})
    assert size_network("A", BETA) == approx({"A": BETA})


def test_nand3():
    assert size_network(parse_network("series(A, B, C)"), 1.0) == approx(dict.fromkeys("ABC", 3))
    assert size_network(parse_network("parallel(A, B, C)"), BETA) == approx(dict.fromkeys("ABC", 2))


def test_nor2():
    assert size_network(parse_network("parallel(A, B)"), 1.0) == approx(dict.fromkeys("AB", 1))
    assert size_network(parse_network("series(A, B)"), BETA) == approx(dict.fromkeys("AB", 4))


def test_a21oai_least_area_10_5():
    widths = size_network(parse_network(A21OAI_DOWN), 1.0)
    total = sum(widths.values())
    assert math.isclose(total, 10.5), f"a21oai pull-down total {total:g}, least area is 10.5"
    assert widths == approx({"A": 1.5, "B": 3, "C": 3, "D": 3})


def test_a21oai_pull_up():
    widths = size_network(parse_network(A21OAI_UP), BETA)
    assert widths == approx({"A": 4, "B": 4, "C": 4, "D": 2})


@pytest.mark.parametrize("text", ["parallel(series(A, B), C)", "parallel(C, series(A, B))"])
def test_unequal_stacks_sized_both_orders(text):
    assert size_network(parse_network(text), 1.0) == approx({"A": 2, "B": 2, "C": 1})


@pytest.mark.parametrize("text", ["series(parallel(series(A, B), C), D)",
                                  "series(D, parallel(C, series(A, B)))"])
def test_shared_device_sized_from_deeper_path(text):
    # A-B-D at 3 each leaves C with 1 - 1/3, so C = 1.5
    assert size_network(parse_network(text), 1.0) == approx({"A": 3, "B": 3, "C": 1.5, "D": 3})


def test_no_width_under_one():
    # Only r under 1 can ask for less than unit width, so we use r = 0.5 here.
    assert size_network(parse_network("parallel(A, B)"), 0.5) == approx({"A": 1, "B": 1})
    widths = size_network(parse_network(A21OAI_DOWN), 0.5)
    assert widths == approx({"A": 1, "B": 1.5, "C": 1.5, "D": 1.5})


def test_every_path_at_or_below_r():
    network = parse_network("series(parallel(A, series(B, C)), parallel(series(D, E), F))")
    widths = size_network(network, BETA)
    for path in conducting_paths(network):
        assert path_resistance(path, widths, BETA) <= 1 + 1e-6


@pytest.mark.parametrize("text", ["parallel(series(A1, A2), series(B1, B2))",
                                  "parallel(series(B1, B2), series(A1, A2))"])
def test_a22oi_second_path_has_two_free_devices(text):
    # after the first pair is sized, the other pair is still wholly free
    assert size_network(parse_network(text), 1.0) == approx(dict.fromkeys(["A1", "A2", "B1", "B2"], 2))


@pytest.mark.parametrize("text", ["series(parallel(A1, A2), parallel(B1, B2))",
                                  "series(parallel(B1, B2), parallel(A1, A2))"])
def test_a22oi_pull_up(text):
    assert size_network(parse_network(text), BETA) == approx(dict.fromkeys(["A1", "A2", "B1", "B2"], 4))


@pytest.mark.parametrize("text", ["series(parallel(A1, A2), parallel(series(B1, B2), C1))",
                                  "series(parallel(C1, series(B1, B2)), parallel(A2, A1))"])
def test_shared_device_takes_the_wider_demand(text):
    # with B1, B2 and one A at 3, the other A needs 3 through B1-B2 but only 2 beside a free C1
    assert size_network(parse_network(text), 1.0) == approx({"A1": 3, "A2": 3, "B1": 3, "B2": 3, "C1": 1.5})


@pytest.mark.parametrize("text", ["parallel(series(A, B), series(C, D, E))",
                                  "parallel(series(C, D, E), series(A, B))"])
def test_unequal_stacks_with_two_free_devices_after_the_first(text):
    assert size_network(parse_network(text), 1.0) == approx({"A": 2, "B": 2, "C": 3, "D": 3, "E": 3})


# Overrides held fixed

@pytest.mark.parametrize("text", ["series(A, B)", "series(B, A)"])
def test_override_leaves_the_rest_of_the_budget(text):
    # A = 4/3 takes 3/4 R, so B gets the remaining 1/4 R
    widths = size_network(parse_network(text), 1.0, {"A": 4 / 3})
    assert widths == approx({"A": 4 / 3, "B": 4})


def test_override_with_no_budget_left_names_the_path():
    with pytest.raises(SizingError, match="path A-B has no budget left for B"):
        size_network(parse_network("series(A, B)"), 1.0, {"A": 1})


def test_override_of_a_pull_up_device_scales_with_beta():
    widths = size_network(parse_network("series(A, B)"), BETA, {"A": 4 / 3 * BETA})
    assert widths == approx({"A": 4 / 3 * BETA, "B": 4 * BETA})


def test_override_just_past_the_budget():
    assert size_network(parse_network("series(A, B)"), 1.0, {"A": 1.001})["B"] == pytest.approx(1001)
    with pytest.raises(SizingError, match="path A-B has no budget left"):
        size_network(parse_network("series(A, B)"), 1.0, {"A": 0.999})


def test_override_on_a_shared_device():
    # C1 at 2 leaves 1/2 R on both paths: A1 = 2, and B1, B2 = 4
    widths = size_network(parse_network("series(parallel(A1, series(B1, B2)), C1)"), 1.0, {"C1": 2})
    assert widths == approx({"A1": 2, "B1": 4, "B2": 4, "C1": 2})


def test_override_of_a_device_not_in_the_network():
    with pytest.raises(SizingError, match="not in the network: D"):
        size_network(parse_network("series(A, B)"), 1.0, {"D": 2})


def nand3_2_with(widths):
    return size_cell(dataclasses.replace(cell("nand3_2"), widths={"pull_down": widths}), 3.4, TEMPLATE)


def test_nand3_2_override_a_2():
    sized = nand3_2_with({"A": 2})
    assert {port: sized.units[("n", port)] for port in "ABC"} == approx({"A": 2, "B": 4, "C": 4})


def test_nand3_2_override_a_1_fails():
    with pytest.raises(SizingError, match="efslice__nand3_2: pull_down: path A-B-C has no budget left for B, C"):
        nand3_2_with({"A": 1})


def test_nand3_2_all_fixed_above_r_fails():
    with pytest.raises(SizingError, match=r"efslice__nand3_2: pull_down: path A-B-C is at 1.034 R, above R"):
        nand3_2_with({"A": 2.9, "B": 2.9, "C": 2.9})


# Cells at beta = 3.4

def test_nand3_2_cell():
    sized = size_cell(cell("nand3_2"), 3.4, TEMPLATE)
    assert sized.units[("n", "A")] == pytest.approx(3)
    assert sized.units[("p", "A")] == pytest.approx(3.4)
    assert sized.widths_um[("n", "B")] == pytest.approx(2.52)
    assert sized.widths_um[("p", "B")] == pytest.approx(2.856)
    assert sized.legs == {"n": 4, "p": 2}
    assert sized.fingers("n", "C") == (1, 0.63)
    assert sized.fingers("p", "C") == (1, 1.43)


def test_inv_4_cell():
    sized = size_cell(cell("inv_4"), 3.4, TEMPLATE)
    assert sized.widths_um == approx({("n", "A"): 1.68, ("p", "A"): 5.712})
    assert sized.fingers("n", "A") == (3, 0.56)
    assert sized.fingers("p", "A") == (3, 1.90)


def test_nor2_2_cell():
    sized = size_cell(cell("nor2_2"), 3.4, TEMPLATE)
    assert sized.units == approx({("n", "A"): 1, ("n", "B"): 1, ("p", "A"): 6.8, ("p", "B"): 6.8})
    assert sized.legs == {"n": 1, "p": 3}
    assert sized.fingers("n", "A") == (2, 0.42)
    assert sized.fingers("p", "B") == (1, 1.90)


def test_a21oai_2_cell_least_area():
    # D = B = C = 3 and A = 1.5 in the pull-down, D = beta and A = B = C = 2 beta in the pull-up, then
    # drive 2 in widths
    sized = size_cell(cell("a21oai_2"), 3.4, TEMPLATE)
    assert sized.units == approx({("n", "A1"): 1.5, ("n", "B1"): 3, ("n", "B2"): 3, ("n", "C1"): 3,
                                  ("p", "A1"): 6.8, ("p", "B1"): 6.8, ("p", "B2"): 6.8, ("p", "C1"): 3.4})
    assert sized.widths_um[("n", "A1")] == pytest.approx(1.26)
    assert sized.widths_um[("p", "C1")] == pytest.approx(3.8)  # two fingers at A1's 1.90 um
    assert sized.legs == {"n": 2, "p": 1}
    assert sized.fingers("n", "A1") == (1, 0.63)
    assert sized.fingers("n", "B2") == (2, 0.63)


def test_a22oi_2_cell():
    sized = size_cell(cell("a22oi_2"), 3.4, TEMPLATE)
    assert sized.units == approx({("n", port): 2 for port in ("A1", "A2", "B1", "B2")}
                                 | {("p", port): 6.8 for port in ("A1", "A2", "B1", "B2")})
    assert sized.legs == {"n": 3, "p": 1}
    assert sized.fingers("n", "B2") == (1, 0.56)


def test_o21ai_2_cell():
    sized = size_cell(cell("o21ai_2"), 3.4, TEMPLATE)
    assert sized.units == approx({("n", "A1"): 2, ("n", "A2"): 2, ("n", "B1"): 2,
                                  ("p", "A1"): 6.8, ("p", "A2"): 6.8, ("p", "B1"): 3.4})
    assert sized.fingers("p", "A2") == (3, 1.9)
    assert sized.fingers("p", "B1") == (2, 1.9)


# Fingers on a shared diffusion edge

def test_o21ai_2_b1_alone_is_narrower():
    sized = size_cell(dataclasses.replace(cell("o21ai_2"), equal_fingers={}), 3.4, TEMPLATE)
    assert sized.fingers("p", "B1") == (2, 1.43)
    assert sized.widths_um[("p", "B1")] == pytest.approx(2.856)


@pytest.mark.parametrize("pair", [("B1", "A2"), ("A2", "B1")])
def test_equal_fingers_raise_the_narrower_in_either_order(pair):
    spec = dataclasses.replace(cell("o21ai_2"), equal_fingers={"pull_up": [pair]})
    sized = size_cell(spec, 3.4, TEMPLATE)
    assert sized.fingers("p", "B1") == (2, 1.9)
    assert sized.fingers("p", "A2") == (3, 1.9)
    assert sized.widths_um[("p", "B1")] == pytest.approx(3.8)
    assert sized.widths_um[("p", "A2")] == pytest.approx(5.712)
    assert sized.units[("p", "B1")] == pytest.approx(3.4)


def test_equal_fingers_keep_both_when_already_equal():
    # At beta 4.5 the sizer's B1 fingers are A2's width already, and at 2.5 B1 is one finger of it.
    for beta, count in ((4.5, 2), (2.5, 1)):
        plain = size_cell(dataclasses.replace(cell("o21ai_2"), equal_fingers={}), beta, TEMPLATE)
        paired = size_cell(cell("o21ai_2"), beta, TEMPLATE)
        assert paired.fingers("p", "B1") == plain.fingers("p", "B1") == (count, plain.fingers("p", "A2")[1])
        assert paired.widths_um == plain.widths_um


def test_equal_fingers_never_narrow_a_device():
    plain = size_cell(dataclasses.replace(cell("a21oai_2"), equal_fingers={}), 3.38, TEMPLATE)
    paired = size_cell(cell("a21oai_2"), 3.38, TEMPLATE)
    for key, width in plain.widths_um.items():
        assert paired.widths_um[key] >= width - 1e-9
    assert paired.fingers("p", "C1") == (2, 1.89)
    assert plain.fingers("p", "C1") == (2, 1.42)


def test_equal_fingers_follow_a_chain():
    # B1 meets C1, which meets A1, so all three end at A1's width whatever the order of the pairs.
    for pairs in ([("B1", "C1"), ("C1", "A1")], [("C1", "A1"), ("B1", "C1")]):
        spec = dataclasses.replace(cell("a21oai_2"), equal_fingers={"pull_down": pairs},
                                   widths={"pull_down": {"A1": 4}})
        sized = size_cell(spec, 3.38, TEMPLATE)
        widths = {port: sized.fingers("n", port)[1] for port in ("A1", "B1", "C1")}
        assert len(set(widths.values())) == 1, widths


def test_row_pmos_uses_row_ceiling():
    spec = dataclasses.replace(cell("nand3_2"), pmos="row")
    assert size_cell(spec, 3.4, TEMPLATE).fingers("p", "A") == (2, 0.71)


def test_override_in_reference_device_widths():
    spec = dataclasses.replace(cell("nor2_2"), widths={"pull_down": {"A": 2}, "pull_up": {"B": 3}})
    sized = size_cell(spec, 3.4, TEMPLATE)
    assert sized.units[("n", "A")] == 2
    assert sized.units[("p", "B")] == pytest.approx(10.2)


# Finger ceiling and floor, just at and just past

def one_device(width_um, kind="n", pmos="shared", beta=BETA, template=TEMPLATE):
    # The drive sets the device under test. For a pfet, an override holds the nfet at 0.84 um
    # or more, which keeps it off its own floor.
    if kind == "n":
        spec = dataclasses.replace(cell("inv_4"), drive=width_um / 0.42, pmos=pmos)
    else:
        drive = width_um / (0.42 * beta)
        spec = dataclasses.replace(cell("inv_4"), drive=drive, pmos=pmos,
                                   widths={"pull_down": {"A": max(1.0, 2 / drive)}})
    return size_cell(spec, beta, template).fingers(kind, "A")


def test_nfet_ceiling():
    assert one_device(0.65) == (1, 0.65)
    assert one_device(1.30) == (2, 0.65)
    assert one_device(1.31) == (3, 0.44)


def test_pfet_ceilings():
    assert one_device(2.47, "p") == (1, 2.47)
    assert one_device(2.48, "p") == (2, 1.24)
    assert one_device(1.00, "p", "row") == (1, 1.00)
    assert one_device(1.01, "p", "row") == (2, 0.51)


def test_nfet_floor():
    assert one_device(0.42) == (1, 0.42)
    with pytest.raises(SizingError, match=r"efslice__inv_4: pull_down device A has 0.41 um fingers"):
        one_device(0.41)


def test_pfet_floor():
    assert one_device(0.42, "p") == (1, 0.42)
    with pytest.raises(SizingError, match=r"efslice__inv_4: pull_up device A has 0.41 um"):
        one_device(0.41, "p")


def test_floor_is_read_for_each_kind():
    template = {**TEMPLATE, "devices": {**TEMPLATE["devices"], "pfet_min_width_um": 0.84}}
    assert one_device(0.5, template=template) == (1, 0.5)
    with pytest.raises(SizingError, match=r"pull_up device A has 0.50 um fingers, under the 0.84 um floor"):
        one_device(0.5, "p", template=template)


def test_legs_push_fingers_under_floor():
    spec = dataclasses.replace(cell("nand3_2"), drive=1)
    with pytest.raises(SizingError, match="efslice__nand3_2: pull_down device A"):
        size_cell(spec, 3.4, TEMPLATE)


# Transistors

def test_nand3_2_series_nets():
    rows = size_cell(cell("nand3_2"), 3.4, TEMPLATE).transistors()
    down = [(t.drain, t.gate, t.source) for t in rows if t.kind == "n" and t.leg == 2]
    assert down == [("Y", "A", "n2_1"), ("n2_1", "B", "n2_2"), ("n2_2", "C", "VGND")]
    assert len(rows) == 4 * 3 + 3 * 2
    assert {t.bulk for t in rows if t.kind == "n"} == {"VNB"}
    assert {t.bulk for t in rows if t.kind == "p"} == {"VPB"}
    assert {t.model for t in rows} == {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"}
    assert {t.l_um for t in rows} == {0.15}
    assert len({t.name for t in rows}) == len(rows)


def test_fingers_share_nets():
    rows = size_cell(cell("inv_4"), 3.4, TEMPLATE).transistors()
    fingers = [t for t in rows if t.kind == "p"]
    assert [(t.drain, t.source, t.leg, t.finger, t.w_um) for t in fingers] == [
        ("Y", "VPWR", 0, 0, 1.90), ("Y", "VPWR", 0, 1, 1.90), ("Y", "VPWR", 0, 2, 1.90)]


def test_nand3_2_pull_up_legs():
    rows = size_cell(cell("nand3_2"), 3.4, TEMPLATE).transistors()
    fingers = [t for t in rows if t.kind == "p" and t.gate == "A"]
    assert [(t.drain, t.source, t.leg, t.finger, t.w_um) for t in fingers] == [
        ("Y", "VPWR", 0, 0, 1.43), ("Y", "VPWR", 1, 0, 1.43)]


def test_nor2_2_pull_up_legs():
    rows = size_cell(cell("nor2_2"), 3.4, TEMPLATE).transistors()
    up = [(t.drain, t.gate, t.source) for t in rows if t.kind == "p"]
    assert up == [("Y", "A", "p0_1"), ("p0_1", "B", "VPWR"),
                  ("Y", "A", "p1_1"), ("p1_1", "B", "VPWR"),
                  ("Y", "A", "p2_1"), ("p2_1", "B", "VPWR")]


def test_a21oai_nets():
    spec = load_cell(ROOT / "tests" / "cases" / "spec" / "a21oai_2" / "spec.toml")
    sized = size_cell(spec, BETA, TEMPLATE)
    assert sum(sized.units[("n", port)] for port in spec.inputs) == pytest.approx(10.5)
    down = [(t.drain, t.gate, t.source) for t in sized.transistors() if t.kind == "n" and t.leg == 0]
    assert sorted(set(down)) == sorted([
        ("Y", "A1", "n0_1"), ("Y", "B1", "n0_2"), ("n0_2", "B2", "n0_1"), ("n0_1", "C1", "VGND")])
    up = {(t.drain, t.gate, t.source) for t in sized.transistors() if t.kind == "p" and t.leg == 1}
    assert up == {("Y", "A1", "p1_1"), ("p1_1", "B1", "VPWR"), ("p1_1", "B2", "VPWR"),
                  ("Y", "C1", "VPWR")}


# Bad input

@pytest.mark.parametrize("beta", [0, -3.4, None, "3.4"])
def test_bad_beta(beta):
    with pytest.raises(SizingError, match="beta"):
        size_cell(cell("nand3_2"), beta, TEMPLATE)


def test_template_without_ceiling():
    template = {**TEMPLATE, "devices": {k: v for k, v in TEMPLATE["devices"].items()
                                        if k != "nfet_finger_max_um"}}
    with pytest.raises(TemplateError, match="devices.nfet_finger_max_um"):
        size_cell(cell("nand3_2"), 3.4, template)


# Committed cell with the measured beta

def test_sized_cell_reads_measured_beta(monkeypatch):
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(sizing, "load_beta", lambda: 3.4)
    sized = sized_cell("nor2_2")
    assert sized.beta == 3.4
    assert sized.fingers("p", "A") == (1, 1.90)


def test_sized_cell_without_beta_file(monkeypatch, tmp_path):
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(sizing, "load_beta", lambda: load_beta(tmp_path / "beta.toml"))
    with pytest.raises(SizingError, match="cannot read the measured beta"):
        sized_cell("nor2_2")
