import concurrent.futures
import math
import re
from pathlib import Path

import pytest

from efslice import drive, effort_bench, spice
from efslice.drive import Arc
from efslice.effort import LECTURE_BETA, lecture_effort
from efslice.effort_bench import EffortBenchError, Fit, Line
from efslice.spec import load_cell

CASES = Path(__file__).parent / "cases" / "effort"
CELLS = effort_bench.ROOT / "cells"

INV = Arc("inv_4", "A", ())
B1_LOW_HIGH = Arc("o21ai_2", "B1", (("A1", False), ("A2", True)))
B1_HIGH_LOW = Arc("o21ai_2", "B1", (("A1", True), ("A2", False)))


def spec(short):
    return load_cell(CELLS / short / "spec.toml")


def cdl(short):
    return CELLS / short / f"efslice__{short}.cdl"


# the fit
def test_exact_line_is_given_back():
    line = effort_bench.fit_line([(h, 0.5 + 2 * h) for h in (1, 2, 3, 4)])
    assert line.slope == pytest.approx(2.0, rel=1e-12)
    assert line.intercept == pytest.approx(0.5, rel=1e-12)
    assert line.residual == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_least_squares_by_hand(order):
    # mean h 2.5, mean d 2.75, sum of dh^2 5, sum of dh dd 5.5; residuals -0.1, 0.8, -1.3, 0.6
    line = effort_bench.fit_line([(1, 1.0), (2, 3.0), (3, 2.0), (4, 5.0)][::order])
    assert line.slope == pytest.approx(1.1, rel=1e-12)
    assert line.intercept == pytest.approx(0.0, abs=1e-12)
    assert line.residual == pytest.approx(1.3, rel=1e-12)


@pytest.mark.parametrize("points, message", [
    ([(4, 1.0)], r"needs delays at two fanouts or more, not \[4\]"),
    ([(1, 1.0), (2, 2.0), (2, 2.5)], "a fanout appears more than once"),
    ([(1, 0.0), (2, 1.0)], "delay 0.0 at fanout 1 is not positive"),
    ([(1, 1.0), (2, -1e-12)], "delay -1e-12 at fanout 2 is not positive"),
    ([(1, math.nan), (2, 1.0)], "delay nan is not a number"),
    ([(1, "1e-11"), (2, 1.0)], "delay '1e-11' is not a number"),
    ([("2", 1.0), (3, 1.5)], "fanout '2' is not a number"),
    ([(1, 3.0), (2, 2.0), (3, 1.0)], r"delay does not grow with fanout \(slope -1 s\)"),
    ([(1, 2.0), (2, 2.0)], r"delay does not grow with fanout \(slope 0 s\)"),
], ids=["one_fanout", "repeated_fanout", "zero_delay", "negative_delay", "nan", "string", "string_fanout",
        "falling", "flat"])
def test_bad_points_fail(points, message):
    with pytest.raises(EffortBenchError, match=message):
        effort_bench.fit_line(points)


# slowest side state
def at_screen(rise, fall):
    return {(4, "rise"): rise, (4, "fall"): fall}


@pytest.mark.parametrize("order", [1, -1])
def test_slowest_side_state_wins_in_either_order(order):
    # B1_HIGH_LOW has the slower rise, B1_LOW_HIGH the slower mean of both edges
    delays = {INV: at_screen(91e-12, 70e-12), B1_LOW_HIGH: at_screen(130e-12, 123e-12),
              B1_HIGH_LOW: at_screen(140e-12, 100e-12)}
    arcs = [INV, B1_LOW_HIGH, B1_HIGH_LOW][::order]
    worst = effort_bench.worst_side_states(arcs, delays)
    assert worst == {("inv_4", "A"): INV, ("o21ai_2", "B1"): B1_LOW_HIGH}


@pytest.mark.parametrize("figures", [{(4, "rise"): 1e-10}, {(3, "rise"): 1e-10, (3, "fall"): 1e-10}])
def test_side_state_without_both_edges_fails(figures):
    delays = {INV: at_screen(91e-12, 70e-12), B1_LOW_HIGH: figures}
    with pytest.raises(EffortBenchError, match="o21ai_2 B1 with A1 low, A2 high: no delay of both edges at fanout 4"):
        effort_bench.worst_side_states([INV, B1_LOW_HIGH], delays)


# g and p in tau
def on_lines(rise, fall):
    """{(h, edge): s} on d = intercept + slope h, each edge given in ps as (intercept, slope)."""
    return {(h, edge): 1e-12 * (intercept + slope * h)
            for h in effort_bench.FANOUTS for edge, (intercept, slope) in (("rise", rise), ("fall", fall))}


def test_g_and_p_in_tau():
    # inv_4 mean 10 + 20 h ps, so tau is 20 ps; o21ai_2 B1 mean 30 + 25 h ps
    delays = {INV: on_lines((12, 24), (8, 16)), B1_LOW_HIGH: on_lines((34, 30), (26, 20))}
    tau, fits = effort_bench.effort_fits(delays)
    assert tau == pytest.approx(20e-12, rel=1e-9)
    inv, nand = fits[("inv_4", "A")], fits[("o21ai_2", "B1")]
    assert (inv.g, inv.p) == (pytest.approx(1.0, rel=1e-9), pytest.approx(0.5, rel=1e-9))
    assert (nand.g, nand.p) == (pytest.approx(1.25, rel=1e-9), pytest.approx(1.5, rel=1e-9))
    assert nand.arc == B1_LOW_HIGH and nand.residual == pytest.approx(0.0, abs=1e-9)
    assert nand.edges["rise"].slope == pytest.approx(30e-12, rel=1e-9)
    assert nand.edges["fall"].intercept == pytest.approx(26e-12, rel=1e-9)


def test_fits_need_inv_4():
    with pytest.raises(EffortBenchError, match="inv_4 must have exactly one input, which sets tau, not 0"):
        effort_bench.effort_fits({B1_LOW_HIGH: on_lines((34, 30), (26, 20))})


def test_fits_of_two_side_states_of_one_pin_fail():
    delays = {INV: on_lines((12, 24), (8, 16)), B1_LOW_HIGH: on_lines((34, 30), (26, 20)),
              B1_HIGH_LOW: on_lines((34, 30), (26, 20))}
    with pytest.raises(EffortBenchError, match="o21ai_2 B1 with A1 high, A2 low: o21ai_2 B1 has delays of two side"):
        effort_bench.effort_fits(delays)


def test_fits_need_every_fanout():
    figures = on_lines((12, 24), (8, 16))
    del figures[(5, "rise")], figures[(5, "fall")]
    with pytest.raises(EffortBenchError, match="inv_4 A: no delay rise at 5, fall at 5$"):
        effort_bench.effort_fits({INV: figures, B1_LOW_HIGH: on_lines((34, 30), (26, 20))})


# ngspice output
OUTPUT = (CASES / "inv_4_a.out").read_text(encoding="utf-8")
ARCS = drive.cell_arcs(spec("inv_4"))


def edited(name, value=None):
    """The recorded output with one figure line changed, or dropped when value is None."""
    pattern = re.compile(rf"^{name} = .*\n", re.MULTILINE)
    assert len(pattern.findall(OUTPUT)) == 1, name
    return pattern.sub("" if value is None else f"{name} = {value}\n", OUTPUT)


def test_delays_from_recorded_output():
    delays = effort_bench.delays_from_output(OUTPUT, ARCS, 1.8)
    assert list(delays) == [INV]
    assert set(delays[INV]) == {(h, edge) for h in range(1, 9) for edge in ("rise", "fall")}
    assert delays[INV][(4, "rise")] == 9.14141e-11 and delays[INV][(4, "fall")] == 7.00075e-11
    assert delays[INV][(8, "rise")] == 1.74102e-10 and delays[INV][(1, "fall")] == 2.62425e-11


@pytest.mark.parametrize("text, message", [
    (lambda: edited("arc_0_h3_fall"), "inv_4 A: ngspice output lacks arc_0_h3_fall$"),
    (lambda: edited("supply_5"), "ngspice output lacks supply_5$"),
    (lambda: edited("arc_0_h2_rise", "5.0e-1l"), "inv_4 A: .*arc_0_h2_rise = '5.0e-1l' is not a number"),
    (lambda: edited("supply_2", "1.8V"), "supply_2 = '1.8V' is not a number"),
    (lambda: OUTPUT + "arc_0_h7_end = 1.8\n", "inv_4 A: .*arc_0_h7_end appears more than once"),
    (lambda: OUTPUT + "supply_7 = 1.8\n", "supply_7 appears more than once"),
    (lambda: edited("supply_6", "1.8019"), "supply_6: the deck ran at 1.8019 V, not at the corner's 1.8 V"),
    (lambda: edited("supply_6", "1.7981"), "supply_6: the deck ran at 1.7981 V, not at the corner's 1.8 V"),
    # 1.01 % of 1.8 V is 18.18 mV
    (lambda: edited("arc_0_h2_first", "1.78182"),
     "inv_4 A: at fanout 2 the output is at 1.782 V before the first edge, not within 1 % of 1.8 V"),
    (lambda: edited("arc_0_h5_second", "0.01818"),
     "inv_4 A: at fanout 5 the output is at 0.01818 V before the second edge, not within 1 % of 0 V"),
    (lambda: edited("arc_0_h8_end", "1.78182"), "inv_4 A: at fanout 8 the output is at 1.782 V at the end"),
    (lambda: edited("arc_0_h8_fall", "0"), "inv_4 A: fall delay 0.0 s at fanout 8 is not positive"),
    (lambda: edited("arc_0_h1_rise", "-2.9e-11"), "inv_4 A: rise delay -2.9e-11 s at fanout 1 is not positive"),
    (lambda: "", "lacks supply_1"),
], ids=["missing_delay", "missing_supply", "garbled_delay", "garbled_supply", "repeated_level", "repeated_supply",
        "supply_high", "supply_low", "level_first", "level_second", "level_end", "zero_delay", "negative_delay",
        "empty"])
def test_broken_output_fails(text, message):
    with pytest.raises(EffortBenchError, match=message):
        effort_bench.delays_from_output(text(), ARCS, 1.8)


@pytest.mark.parametrize("name, value", [
    ("supply_6", "1.8017"), ("supply_6", "1.7983"),
    # 0.99 % of 1.8 V is 17.82 mV
    ("arc_0_h2_first", "1.78218"), ("arc_0_h5_second", "0.01782"), ("arc_0_h8_end", "1.78218")])
def test_output_just_inside_the_limits_passes(name, value):
    assert len(effort_bench.delays_from_output(edited(name, value), ARCS, 1.8)[INV]) == 16


# m on the kit's devices
EXTRACTED = "X0 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.5103 pd=4.32 as=0.2646 ps=2.17 w=1.89 l=0.15"
SCHEMATIC = "XMN_A_0_0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.56 l=0.15"


@pytest.mark.parametrize("line", [EXTRACTED, SCHEMATIC])
def test_device_lines_get_m(line):
    assert effort_bench.with_multipliers(line + "\n") == line + " m=1\n"


@pytest.mark.parametrize("line", [
    SCHEMATIC + " m=2", SCHEMATIC.replace(" w=", " M=3 w="), EXTRACTED.replace(" ad=", " m = 2 ad="),
    "C0 Y VGND 0.52f", ".SUBCKT efslice__inv_4 A VGND VNB VPB VPWR Y", "* " + SCHEMATIC,
    "*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O", "Xcell A 0 0 vpwr vpwr y efslice__inv_4", ".ENDS efslice__inv_4"])
def test_other_lines_stay(line):
    assert effort_bench.with_multipliers(line + "\n") == line + "\n"


def test_continued_device_line_is_joined_first():
    text = "X1 Y A VGND VNB sky130_fd_pr__nfet_01v8\n+ w=0.56\n+ l=0.15\nC1 Y 0 1f\n"
    joined = "X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.56 l=0.15 m=1\nC1 Y 0 1f\n"
    assert effort_bench.with_multipliers(text) == joined


@pytest.mark.parametrize("line", [SCHEMATIC.replace(" w=", " w = "), "X2 Y A sky130_fd_pr__nfet_01v8 VGND VNB w=0.56"])
def test_device_line_out_of_form_fails(line):
    with pytest.raises(EffortBenchError, match="cannot give m=1"):
        effort_bench.with_multipliers(line + "\n")


def test_every_device_of_a_cell_gets_m():
    text = effort_bench.with_multipliers(cdl("o21ai_2").read_text(encoding="utf-8"))
    devices = [line for line in text.splitlines() if "sky130_fd_pr__" in line and not line.startswith("*")]
    assert len(devices) == 17 and all(line.endswith(" l=0.15 m=1") for line in devices)


def currents(folder, netlist_text):
    (folder / "header.spice").write_text(drive.header_text("tt", 1.8, 25, spice.pdk_root()), encoding="utf-8")
    (folder / "cells.spice").write_text(netlist_text, encoding="utf-8")
    values = {"HEADER": folder / "header.spice", "NETLIST": folder / "cells.spice"}
    deck = spice.fill_deck(CASES / "multiplier.sp", folder, values, init=drive.SPICEINIT)
    text = spice.run_ngspice(deck)
    assert spice.logged_errors(deck) == []
    return spice.parse_figures(text, ["nfet_1", "nfet_2", "pfet_1", "pfet_2"])


def test_m_scales_the_devices_only_with_multipliers(tmp_path):
    text = cdl("inv_4").read_text(encoding="utf-8")
    (tmp_path / "with").mkdir()
    (tmp_path / "without").mkdir()
    scaled = currents(tmp_path / "with", effort_bench.with_multipliers(text))
    plain = currents(tmp_path / "without", text)
    for device in ("nfet", "pfet"):
        assert scaled[f"{device}_1"] > 1e-4 and plain[f"{device}_1"] == scaled[f"{device}_1"]
        assert scaled[f"{device}_2"] / scaled[f"{device}_1"] == pytest.approx(2.0, rel=1e-3), device
        # Should this start to fail, ngspice hands m on to the kit's devices by itself.
        assert plain[f"{device}_2"] / plain[f"{device}_1"] == pytest.approx(1.0, rel=1e-3), \
            f"without m=1 on its devices an m=2 {device} of inv_4 no longer draws the current of m=1"


# the deck
def test_chain_of_five_copies():
    lines = effort_bench.chain_lines(spec("o21ai_2"), [B1_HIGH_LOW, B1_LOW_HIGH]).splitlines()
    # ports A1 A2 B1 VGND VNB VPB VPWR Y
    assert lines[6:] == [
        "* arc 1: o21ai_2 B1 with A1 low, A2 high",
        "Xshape_0_1 0 vpwr ramp 0 0 vpwr vpwr shape_0_1 efslice__o21ai_2 m={1/(h*h)}",
        "Xshape_1_1 0 vpwr shape_0_1 0 0 vpwr vpwr shape_1_1 efslice__o21ai_2 m={1/h}",
        "Xdut_1 0 vpwr shape_1_1 0 0 vpwr vpwr dut_1 efslice__o21ai_2 m=1",
        "Xload_1_1 0 vpwr dut_1 0 0 vpwr vpwr load_1_1 efslice__o21ai_2 m={h}",
        "Xload_2_1 0 vpwr load_1_1 0 0 vpwr vpwr load_2_1 efslice__o21ai_2 m={h*h}"]
    assert lines[0] == "* arc 0: o21ai_2 B1 with A1 high, A2 low"
    assert lines[1] == "Xshape_0_0 vpwr 0 ramp 0 0 vpwr vpwr shape_0_0 efslice__o21ai_2 m={1/(h*h)}"


def test_chain_of_inv_4():
    assert effort_bench.chain_lines(spec("inv_4"), [INV]).splitlines() == [
        "* arc 0: inv_4 A",
        "Xshape_0_0 ramp 0 0 vpwr vpwr shape_0_0 efslice__inv_4 m={1/(h*h)}",
        "Xshape_1_0 shape_0_0 0 0 vpwr vpwr shape_1_0 efslice__inv_4 m={1/h}",
        "Xdut_0 shape_1_0 0 0 vpwr vpwr dut_0 efslice__inv_4 m=1",
        "Xload_1_0 dut_0 0 0 vpwr vpwr load_1_0 efslice__inv_4 m={h}",
        "Xload_2_0 load_1_0 0 0 vpwr vpwr load_2_0 efslice__inv_4 m={h*h}"]


def test_committed_deck_is_a_template():
    text = effort_bench.DECK.read_text(encoding="utf-8")
    assert text.startswith("* efslice effort bench")
    assert re.findall(r"^\.include .*$", text, re.MULTILINE) == ['.include "@HEADER@"', '.include "@NETLIST@"']
    assert "set num_threads=1" in text


def test_filled_deck(tmp_path):
    deck = effort_bench.write_deck(spec("o21ai_2"), [B1_HIGH_LOW, B1_LOW_HIGH], tmp_path, "/h.spice", "/n.spice",
                                   "tt_025C_1v80")
    text = deck.read_text(encoding="utf-8")
    lines = text.splitlines()
    assert re.findall(r"@[A-Z][A-Z0-9_]*@", text) == []
    assert lines[0] == "* efslice effort bench: 50 % delay against fanout of identical copies, o21ai_2 at tt_025C_1v80"
    assert lines[1:3] == ['.include "/h.spice"', '.include "/n.spice"']
    assert "foreach fanout 1 2 3 4 5 6 7 8" in lines
    assert "Xdut_1 0 vpwr shape_1_1 0 0 vpwr vpwr dut_1 efslice__o21ai_2 m=1" in lines
    assert "  meas tran rise_1 TRIG v(shape_1_1) VAL=$half FALL=1 TARG v(dut_1) VAL=$half RISE=1" in lines
    assert '  echo "arc_1_h{$fanout}_end = $&end_1"' in lines
    assert (tmp_path / ".spiceinit").read_text(encoding="utf-8").splitlines() == list(drive.SPICEINIT)


# the command
@pytest.mark.parametrize("arguments, message", [
    (["--netlist", str(cdl("inv_4")), "MISSING"], "MISSING: cannot be read"),
    (["--netlist", str(cdl("o21ai_2"))], "the netlists have no efslice__inv_4"),
    (["--netlist", str(cdl("inv_4")), "--jobs", "0"], "--jobs 0: at least one session must run"),
    (["--netlist", str(cdl("inv_4")), "--corner", "nokit"], "no single corner 'nokit'"),
], ids=["missing_netlist", "no_inv_4", "no_jobs", "unknown_corner"])
def test_command_fails_clearly(tmp_path, capsys, arguments, message):
    arguments = [str(tmp_path / "missing.cdl") if word == "MISSING" else word for word in arguments]
    message = message.replace("MISSING", str(tmp_path / "missing.cdl"))
    assert effort_bench.main([*arguments, "--folder", str(tmp_path / "run")]) == 1
    out, err = capsys.readouterr()
    assert out == "" and err.startswith("effort: FAIL: ") and message in err


# the page
def made_up_result():
    specs = [spec("inv_4"), spec("o21ai_2")]
    figures = {("inv_4", "A"): (INV, 1.0, 0.577),
               ("o21ai_2", "A1"): (Arc("o21ai_2", "A1", (("A2", False), ("B1", True))), 1.7195, 1.4303),
               ("o21ai_2", "A2"): (Arc("o21ai_2", "A2", (("A1", False), ("B1", True))), 1.7225, 2.3838),
               ("o21ai_2", "B1"): (B1_LOW_HIGH, 1.148, 2.591)}
    tau = 17.629e-12
    fits = {key: Fit(arc, Line(p * tau, g * tau, 0.0143 * tau), {}, g, p, 0.0143)
            for key, (arc, g, p) in figures.items()}
    return effort_bench.Result("tt_025C_1v80", specs, {}, {}, tau, fits)


def test_page():
    page = effort_bench.table(made_up_result(), "ngspice-45", 3.38, "tt", 1.8, 25.0)
    lines = page.splitlines()
    assert lines[0].startswith("<!-- Generated by `python -m efslice.effort_bench") and "do not edit" in lines[0]
    assert "In this run tau is 17.63 ps and the p of inv_4 is 0.58." in page
    rule = lines.index("|---|---|---|---|---|---|---|---|---|---|")
    assert lines[rule - 1].startswith("| Cell | Input | Side state | g, lecture | g, lecture at 3.38 | g, fitted |")
    rows = [[cell.strip() for cell in line.split("|")[1:-1]] for line in lines[rule + 1:rule + 5]]
    assert lines[rule + 5] == ""
    assert [row[:3] for row in rows] == [["inv_4", "A", "none"], ["o21ai_2", "A1", "A2 low, B1 high"],
                                         ["o21ai_2", "A2", "A1 low, B1 high"], ["o21ai_2", "B1", "A1 low, A2 high"]]
    assert [(row[5], row[8], row[9]) for row in rows] == [("1.00", "0.58", "0.01"), ("1.72", "1.43", "0.01"),
                                                        ("1.72", "2.38", "0.01"), ("1.15", "2.59", "0.01")]
    for row in rows:
        assert all(re.fullmatch(r"\d+\.\d\d", figure) for figure in row[3:]), row
        cell = spec(row[0])
        (g_2, p_2), (g_beta, p_beta) = lecture_effort(cell, LECTURE_BETA), lecture_effort(cell, 3.38)
        assert row[3:5] == [f"{g_2[row[1]]:.2f}", f"{g_beta[row[1]]:.2f}"]
        assert row[6:8] == [f"{p_2:.2f}", f"{p_beta:.2f}"]
    assert rows[3][3] != rows[3][4]


# against a second deck, on the schematic at tt
def second_deck(folder):
    values = {"@PDK_ROOT@": spice.pdk_root(), "@O21AI_2@": str(cdl("o21ai_2")), "@INV_4@": str(cdl("inv_4"))}
    text = (CASES / "o21ai_2_b1_drive.sp").read_text(encoding="utf-8")
    for placeholder, value in values.items():
        assert text.count(placeholder) == 1, placeholder
        text = text.replace(placeholder, value)
    folder.mkdir()
    (folder / ".spiceinit").write_text("set num_threads=1\n", encoding="utf-8")
    deck = folder / "o21ai_2_b1_drive.sp"
    deck.write_text(text, encoding="utf-8")
    names = [f"{out}_{edge}" for out in ("cell_s", "cell_l", "inv_s", "inv_l") for edge in ("fall", "rise")]
    return spice.parse_figures(spice.run_ngspice(deck), [*names, "vqc_cin", "vqi_cin"])


def test_g_against_a_second_deck(tmp_path, capsys):
    arguments = ["--folder", str(tmp_path / "bench"), "--netlist", str(cdl("inv_4")), str(cdl("o21ai_2"))]
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        bench = pool.submit(effort_bench.main, arguments)
        hand = pool.submit(second_deck, tmp_path / "hand")
        assert bench.result() == 0
        figures = hand.result()
    out = capsys.readouterr().out
    fitted = spice.parse_figures(out, ["o21ai_2_A1_g", "o21ai_2_A2_g", "o21ai_2_B1_g"])
    assert "# o21ai_2_B1 is o21ai_2 B1 with A1 low, A2 high" in out.splitlines()

    # resistance: delay difference over the 100 fF between the loads, mean of both edges
    def resistance(out):
        return sum(figures[f"{out}_l_{edge}"] - figures[f"{out}_s_{edge}"] for edge in ("fall", "rise")) / 2 / 100e-15

    # g at equal drive: input capacitance ratio times resistance ratio
    g = figures["vqc_cin"] / figures["vqi_cin"] * resistance("cell") / resistance("inv")
    assert g == pytest.approx(fitted["o21ai_2_B1_g"], rel=0.10)

    # the other inputs lie well away, and so do half and double, so a swapped input or a factor of 2 could not pass
    for pin in ("A1", "A2"):
        assert abs(fitted[f"o21ai_2_{pin}_g"] / g - 1) > 0.10, pin
    for wrong in (g / 2, 2 * g):
        assert wrong != pytest.approx(fitted["o21ai_2_B1_g"], rel=0.10)
