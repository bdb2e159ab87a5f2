import dataclasses
import math
import subprocess
import sys

import pytest

from efslice import effort, pn_ratio, spice
from efslice.effort import EffortError, Stage, lecture_effort, path_effort
from efslice.spec import load_cell

ROOT = effort.ROOT


def cell(short):
    return load_cell(ROOT / "cells" / short / "spec.toml")


def close(values, expected, rel=1e-9):
    assert len(values) == len(expected)
    for value, wanted in zip(values, expected):
        assert value == pytest.approx(wanted, rel=rel)


# INV-NAND3-NOR2-INV with H = 5 (Example 1: optimize delay)
def example(b=(1, 1, 1, 1)):
    gs = (1, 5 / 3, 5 / 3, 1)
    ps = (1, 3, 2, 1)
    return [Stage(name, g, p, branch) for name, g, p, branch in zip(("INV", "NAND3", "NOR2", "INV"), gs, ps, b)]


def test_lecture_example():
    F = 5 * 25 / 9
    f = F ** 0.25
    inputs = (1, f, f * f * 3 / 5, f ** 3 * 9 / 25)
    assert inputs[2] == pytest.approx(math.sqrt(5), rel=1e-12)

    path = path_effort(example(), 5)
    assert path.G == pytest.approx(25 / 9, rel=1e-9)
    assert path.B == 1 and path.H == 5
    assert path.F == pytest.approx(125 / 9, rel=1e-9)
    assert path.f == pytest.approx(f, rel=1e-9)
    close(path.inputs, inputs)
    close(path.sizes, (1, f * 3 / 5, inputs[2] * 3 / 5, inputs[3]))
    close(path.electrical, (f, f * 3 / 5, f * 3 / 5, f))
    assert path.P == 7 and path.D == pytest.approx(7 + 4 * f, rel=1e-9)

    # the specification's rounded figures, which truncate sqrt(5) = 2.236
    assert path.f == pytest.approx(1.93, abs=0.01)
    for value, printed in zip(path.inputs[1:], (1.93, 2.23, 2.59)):
        assert abs(value - printed) < 0.01

    # final check: the load over the last input is f
    assert path.load == 5
    assert 5 / path.inputs[-1] == pytest.approx(f, rel=1e-9)


def test_branching_of_two_at_the_nand3():
    # each y bit feeds both the zero tree and its comparison
    F = 2 * 5 * 25 / 9
    f = F ** 0.25
    inputs = (1, f, f * f * 3 / 5 / 2, f ** 3 * 9 / 25 / 2)

    path = path_effort(example(b=(1, 2, 1, 1)), 5)
    assert path.B == 2
    assert path.F == pytest.approx(250 / 9, rel=1e-9)
    assert path.f == pytest.approx(f, rel=1e-9)
    close(path.inputs, inputs)
    # on-path fanout, as the lecture's f = g h b has it
    close(path.electrical, (f, f * 3 / 5 / 2, f * 3 / 5, f))
    assert 5 / path.inputs[-1] == pytest.approx(f, rel=1e-9)
    assert path.D == pytest.approx(7 + 4 * f, rel=1e-9)


@pytest.mark.parametrize("gs, inputs, sizes", [
    ((1, 2), (1, math.sqrt(8)), (1, math.sqrt(2))),
    ((2, 1), (1, math.sqrt(2)), (0.5, math.sqrt(2))),
])
def test_unequal_g_in_both_orders(gs, inputs, sizes):
    path = path_effort([Stage("first", gs[0]), Stage("second", gs[1])], 4)
    assert path.F == pytest.approx(8, rel=1e-12)
    assert path.f == pytest.approx(math.sqrt(8), rel=1e-12)
    close(path.inputs, inputs)
    close(path.sizes, sizes)
    assert path.inputs[-1] * path.f / gs[1] == pytest.approx(4, rel=1e-12)


def test_input_capacitance_scales_the_path():
    path = path_effort(example(), 5, c_in=2.0)
    assert path.load == 10
    close(path.inputs, [2 * value for value in path_effort(example(), 5).inputs])


# bad paths
def stage(**changes):
    return dataclasses.replace(Stage("NAND3", 5 / 3, 3), **changes)


@pytest.mark.parametrize("stages, H, message", [
    ([], 5, "no stages"),
    ((), 5, "no stages"),
    ([stage()], 0, "H is 0, must be"),
    ([stage()], -5, "H is -5"),
    ([stage()], math.nan, "H is nan"),
    ([stage()], math.inf, "H is inf"),
    ([stage()], "5", "H is '5'"),
    ([stage()], None, "H is None"),
    ([stage()], True, "H is True"),
    ([stage(g="5/3")], 5, r"stage 1 \(NAND3\): g is '5/3'"),
    ([Stage("INV", 1), stage(g=0)], 5, r"stage 2 \(NAND3\): g is 0, must be"),
    ([stage(g=math.nan)], 5, "g is nan"),
    ([stage(g=-1.0)], 5, "g is -1.0"),
    ([stage(b=0.999)], 5, "b is 0.999, must be a finite number of at least 1"),
    ([stage(b=None)], 5, "b is None"),
    ([stage(p=-1e-9)], 5, "p is -1e-09, must be a finite number of at least 0"),
    ([stage(p="3")], 5, "p is '3'"),
    (["NAND3"], 5, "stage 1 is 'NAND3', not a Stage"),
])
def test_bad_path_fails(stages, H, message):
    with pytest.raises(EffortError, match=message):
        path_effort(stages, H)


@pytest.mark.parametrize("c_in", [0, -1.0, math.nan, "1"])
def test_bad_input_capacitance_fails(c_in):
    with pytest.raises(EffortError, match="c_in is"):
        path_effort([stage()], 5, c_in=c_in)


def test_overflowing_path_effort_fails():
    with pytest.raises(EffortError, match="path effort F"):
        path_effort([stage(g=1e200), stage(g=1e200)], 5)


def test_values_at_the_limits_pass():
    assert path_effort([stage(b=1)], 5).B == 1
    assert path_effort([stage(p=0)], 5).P == 0
    assert path_effort([stage()], 1e-9).H == 1e-9
    assert path_effort([stage(g=1e-9)], 5).f == pytest.approx(5e-9)


# lecture g and p (Logical effort g for logic gates, Intrinsic delay p)
@pytest.mark.parametrize("short, n, g", [
    ("inv_4", 1, lambda n: 1),
    ("nand3_2", 3, lambda n: (n + 2) / 3),
    ("nor2_2", 2, lambda n: (2 * n + 1) / 3),
])
def test_lecture_table_at_beta_2(short, n, g):
    gs, p = lecture_effort(cell(short))
    assert gs == {pin: pytest.approx(g(n), rel=1e-6) for pin in cell(short).inputs}
    assert p == pytest.approx(n, rel=1e-6)


def test_a21oai_2_at_beta_2():
    # n: A1 1.5 and B1 3 reach Y, then B2 3 and C1 3; p (dual): A1 4 and C1 2 reach Y, then B1 and B2 4
    gs, p = lecture_effort(cell("a21oai_2"), 2.0)
    assert gs == {"A1": pytest.approx(5.5 / 3), "B1": pytest.approx(7 / 3),
                  "B2": pytest.approx(7 / 3), "C1": pytest.approx(5 / 3)}
    assert p == pytest.approx((1.5 + 3 + 4 + 2) / 3)


def test_nor2_2_at_measured_beta():
    # n 1 each, p 2 beta each, and only pin A's pfet reaches Y
    beta = 3.38
    gs, p = lecture_effort(cell("nor2_2"), beta)
    assert gs == {"A": pytest.approx((1 + 2 * beta) / (1 + beta), rel=1e-6),
                  "B": pytest.approx((1 + 2 * beta) / (1 + beta), rel=1e-6)}
    assert gs["A"] == pytest.approx(1.7717, abs=1e-4)
    assert p == pytest.approx((1 + 1 + 2 * beta) / (1 + beta), rel=1e-6)


def test_width_override_reaches_g_and_p():
    # A held at 2 leaves B and C at 4 in the pull-down (as in the sizer's own test)
    spec = dataclasses.replace(cell("nand3_2"), widths={"pull_down": {"A": 2}})
    gs, p = lecture_effort(spec, 2.0)
    assert gs == {"A": pytest.approx(4 / 3), "B": pytest.approx(2), "C": pytest.approx(2)}
    assert p == pytest.approx((2 + 3 * 2) / 3)


@pytest.mark.parametrize("beta", [0, -2.0, None, "2"])
def test_lecture_effort_bad_beta_fails(beta):
    with pytest.raises(EffortError, match="efslice__nand3_2: beta is"):
        lecture_effort(cell("nand3_2"), beta)


# printed figures
def figures_of(text):
    names = [line.split(" = ")[0] for line in text.splitlines() if not line.startswith("#")]
    assert all(" = " in line for line in text.splitlines() if not line.startswith("#"))
    return spice.parse_figures(text, names)


def test_report_parses():
    path = path_effort(example(b=(1, 2, 1, 1)), 5)
    text = effort.report(path)
    figures = figures_of(text)
    for name in ("G", "B", "H", "F", "f", "P", "D", "load"):
        assert figures[name] == pytest.approx(getattr(path, name), rel=1e-5)
    assert figures["stage_2_b"] == 2 and figures["stage_3_input"] == pytest.approx(path.inputs[2], rel=1e-5)
    assert figures["stage_3_size"] == pytest.approx(path.sizes[2], rel=1e-5)
    assert "# stage_4 is INV" in text.splitlines()


def test_cell_report_parses():
    text = effort.cell_report([cell("nand3_2")], {"lecture_beta": 2.0, "measured_beta": 3.38})
    figures = figures_of(text)
    assert figures["nand3_2_B_g_lecture_beta"] == pytest.approx(5 / 3, rel=1e-5)
    assert figures["nand3_2_p_measured_beta"] == pytest.approx(3, rel=1e-5)
    assert figures["measured_beta"] == 3.38


def test_main(monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    assert effort.main() == 0
    figures = figures_of(capsys.readouterr().out)
    assert figures["f"] == pytest.approx(1.93049, abs=1e-5)
    assert figures["stage_3_input"] == pytest.approx(math.sqrt(5), abs=1e-5)
    assert len([name for name in figures if name.endswith("_p_lecture_beta")]) == 6


def test_main_without_measured_beta_fails(monkeypatch, tmp_path, capsys):
    missing = tmp_path / "sizing" / "beta.toml"
    monkeypatch.setattr(pn_ratio, "BETA_FILE", missing)
    assert effort.main() == 1
    assert capsys.readouterr().err == f"effort: cannot read the measured beta: {missing}: no such file\n"


def test_main_from_another_folder(tmp_path):
    done = subprocess.run([sys.executable, "-m", "efslice.effort"], cwd=tmp_path,
                          capture_output=True, text=True, check=False)
    assert done.returncode == 0, done.stderr
    beta = pn_ratio.load_beta(ROOT / "sizing" / "beta.toml")
    assert figures_of(done.stdout)["measured_beta"] == pytest.approx(beta)
