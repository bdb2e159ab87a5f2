import concurrent.futures
import itertools
import math
import re
import stat
from collections import Counter
from pathlib import Path

import pytest

from efslice import drive, spice
from efslice.drive import EDGES, Arc, DriveError
from efslice.spec import CellSpec, load_cell, parse_function

CASES = Path(__file__).parent / "cases" / "drive"
CELLS = drive.ROOT / "cells"
FIRST_CELLS = ("inv_4", "nand3_2", "nor2_2")


def spec(short):
    return load_cell(CELLS / short / "spec.toml")


def cdl(short):
    return CELLS / short / f"efslice__{short}.cdl"


def figure(text, name):
    for line in text.splitlines():
        if line.startswith(name + " = "):
            return float(line.split("=", 1)[1])
    raise AssertionError(name)


# arcs and side states
# Worked out from each function: a pin toggles Y exactly when the rest of the expression leaves Y
# depending on that pin alone.
HAND_COUNTS = {
    "inv_4": {"A": 1},
    # the other two NAND inputs high
    "nand3_2": {"A": 1, "B": 1, "C": 1},
    # the other NOR input low
    "nor2_2": {"A": 1, "B": 1},
    # A1 and A2: the other OR input low and B1 high; B1: A1 | A2 true, 3 of the 4 states
    "o21ai_2": {"A1": 1, "A2": 1, "B1": 3},
    # each pin: its partner high and the other pair not both high, 3 of 4
    "a22oi_2": {"A1": 3, "A2": 3, "B1": 3, "B2": 3},
    # A1: C1 high and B1 & B2 false (3 of 4); B1: C1 high, A1 low, B2 high; B2 likewise;
    # C1: A1 | B1 & B2 true, so A1 high (4 states) or A1 low with B1 and B2 high (1)
    "a21oai_2": {"A1": 3, "B1": 1, "B2": 1, "C1": 5},
}


@pytest.mark.parametrize("short", HAND_COUNTS)
def test_side_state_counts(short):
    assert Counter(arc.pin for arc in drive.cell_arcs(spec(short))) == HAND_COUNTS[short]


def test_six_cells_give_33_combinations():
    assert sum(sum(counts.values()) for counts in HAND_COUNTS.values()) == 33
    assert sum(len(drive.cell_arcs(spec(short))) for short in HAND_COUNTS) == 33


def test_a21oai_side_states():
    arcs = drive.cell_arcs(spec("a21oai_2"))
    states = {pin: {tuple(level for _, level in arc.side) for arc in arcs if arc.pin == pin}
              for pin in ("A1", "B1", "C1")}
    high, low = True, False
    assert states["A1"] == {(low, low, high), (low, high, high), (high, low, high)}      # B1 B2 C1
    assert states["B1"] == {(low, high, high)}                                           # A1 B2 C1
    assert states["C1"] == {(high, low, low), (high, low, high), (high, high, low),      # A1 B1 B2
                            (high, high, high), (low, high, high)}
    assert [name for name, _ in arcs[0].side] == ["B1", "B2", "C1"]


def bare_spec(function, inputs):
    return CellSpec(name="efslice__bare_1", short="bare_1", function=function, inputs=inputs, output="Y",
                    pull_down=None, pull_up=None, legs={}, drive=1, pmos="shared", logic=parse_function(function))


def test_a_following_arc_fails():
    with pytest.raises(DriveError, match="Y follows the pin"):
        drive.cell_arcs(bare_spec("A & B", ["A", "B"]))


def test_a_cell_that_never_toggles_fails():
    with pytest.raises(DriveError, match="no input toggles Y"):
        drive.cell_arcs(bare_spec("A | !A", ["A"]))


# worst side state, ratios and extremes
INV = Arc("inv_4", "A", ())
NAND_A = Arc("nand3_2", "A", (("B", True), ("C", True)))
NAND_B = Arc("nand3_2", "B", (("A", True), ("C", True)))
A1_STATES = [Arc("a22oi_2", "A1", (("A2", True), ("B1", b1), ("B2", b2)))
             for b1, b2 in ((False, False), (False, True), (True, False))]
DRIVES = {"inv_4": 4, "nand3_2": 2, "a22oi_2": 2}


def slopes_of(values):
    """{(arc, edge): slope} from {arc: (fall, rise)}."""
    return {(arc, edge): value for arc, pair in values.items() for edge, value in zip(EDGES, pair)}


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("pairs", list(itertools.permutations([(2.0, 2.4), (2.2, 2.0), (2.1, 2.1)])))
def test_worst_side_state_is_the_largest_slope(pairs, reverse):
    values = {INV: (1.0, 1.0), **dict(zip(A1_STATES, pairs))}
    arcs = [INV, *A1_STATES]
    worst = drive.worst_side_states(arcs[::-1] if reverse else arcs, slopes_of(values))
    slowest_fall = A1_STATES[pairs.index((2.2, 2.0))]
    slowest_rise = A1_STATES[pairs.index((2.0, 2.4))]
    assert worst[("a22oi_2", "A1", "fall")] == (2.2, slowest_fall)
    assert worst[("a22oi_2", "A1", "rise")] == (2.4, slowest_rise)
    assert len(worst) == 4


def test_ratio_is_against_inv_4_scaled_to_the_drive():
    # inv_4 scaled to drive 2 has slopes 2.0 (fall) and 2.4 (rise)
    worst = drive.worst_side_states([INV, NAND_A], slopes_of({INV: (1.0, 1.2), NAND_A: (1.6, 2.4)}))
    ratios = drive.drive_ratios(worst, DRIVES)
    assert ratios[("nand3_2", "A", "fall")] == pytest.approx(0.8)
    assert ratios[("nand3_2", "A", "rise")] == pytest.approx(1.0)
    assert ratios[("inv_4", "A", "fall")] == 1.0 and ratios[("inv_4", "A", "rise")] == 1.0


def test_ratios_need_inv_4():
    worst = drive.worst_side_states([NAND_A], slopes_of({NAND_A: (1.6, 2.4)}))
    with pytest.raises(DriveError, match="inv_4 must have exactly one arc with a fall slope, not 0"):
        drive.drive_ratios(worst, DRIVES)


@pytest.mark.parametrize("first, second", [(0.7, 1.05), (1.05, 0.7)])
def test_extremes_in_either_order(first, second):
    ratios = {("nand3_2", "A", "fall"): first, ("nand3_2", "B", "fall"): second,
              ("nand3_2", "A", "rise"): second, ("nand3_2", "B", "rise"): first}
    found = drive.extremes(ratios)
    assert found["fall_ratio_max"][0] == found["rise_ratio_max"][0] == 1.05
    assert found["fall_ratio_min"][0] == found["rise_ratio_min"][0] == 0.7
    assert found["fall_ratio_max"][1] == ("nand3_2", "A" if first > second else "B", "fall")
    assert found["rise_ratio_min"][1] == ("nand3_2", "A" if second < first else "B", "rise")


def test_extremes_need_both_edges():
    with pytest.raises(DriveError, match="no rise ratio"):
        drive.extremes({("nand3_2", "A", "fall"): 1.0})


def test_missing_side_state_fails():
    values = {INV: (1.0, 1.0), A1_STATES[0]: (2.0, 2.0), A1_STATES[2]: (2.0, 2.0)}
    with pytest.raises(DriveError, match="no slope for a22oi_2 A1 with A2 high, B1 low, B2 high fall; "
                                         "a22oi_2 A1 with A2 high, B1 low, B2 high rise"):
        drive.worst_side_states([INV, *A1_STATES], slopes_of(values))


def test_missing_edge_fails():
    slopes = slopes_of({INV: (1.0, 1.0), NAND_A: (1.6, 2.4)})
    del slopes[(NAND_A, "rise")]
    with pytest.raises(DriveError, match="no slope for nand3_2 A with B high, C high rise$"):
        drive.worst_side_states([INV, NAND_A], slopes)


def test_slope_of_an_arc_not_asked_for_fails():
    with pytest.raises(DriveError, match="not asked for: nand3_2 B"):
        drive.worst_side_states([INV, NAND_A], slopes_of({INV: (1.0, 1.0), NAND_A: (1, 1), NAND_B: (1, 1)}))


@pytest.mark.parametrize("slope", [0.0, -1.0, math.nan, math.inf])
def test_slope_must_be_positive(slope):
    with pytest.raises(DriveError, match="is not a positive number"):
        drive.worst_side_states([INV, NAND_A], slopes_of({INV: (1.0, 1.0), NAND_A: (1.0, slope)}))


# the printed figures
def result_of(values):
    specs = [spec("inv_4"), spec("nand3_2")]
    arcs = [arc for cell in specs for arc in drive.cell_arcs(cell)]
    session = drive.Session(1.8, 8.6e-15, 8.6e-15, 8.6e-15, (86e-15, 172e-15), slopes_of(values))
    return drive.Result("tt_025C_1v80", specs, arcs, session, *drive.evaluate(specs, arcs, session))


def test_values_just_past_the_limits_are_kept_and_printed():
    # nand3_2 (drive 2) against inv_4 (drive 4): ratio = slope / (2 x inv_4's slope)
    nand_c = Arc("nand3_2", "C", (("A", True), ("B", True)))
    values = {INV: (1.0, 1.0), NAND_A: (2.2002, 1.6), NAND_B: (1.6, 1.1998), nand_c: (1.6, 1.6)}
    text = drive.report(result_of(values), "ngspice-45", 1.0)
    lines = text.splitlines()
    assert "fall_ratio_max = 1.1001" in lines and "rise_ratio_min = 0.5999" in lines
    figures = spice.parse_figures(text, ["fall_ratio_max", "rise_ratio_min", "fall_ratio_min", "rise_ratio_max"])
    assert figures["fall_ratio_max"] == 1.1001 > 1.10
    assert figures["rise_ratio_min"] == 0.5999 < 0.60
    assert figures["fall_ratio_min"] == 0.8 and figures["rise_ratio_max"] == 1.0
    assert "# fall_ratio_max is nand3_2 A with B high, C high" in lines
    assert "# rise_ratio_min is nand3_2 B with A high, C high" in lines
    assert "nand3_2_A_fall_ratio = 1.1001" in lines and "nand3_2_B_rise_ratio = 0.5999" in lines


@pytest.mark.parametrize("past", [1e-4, 1e-9, 1e-12])
def test_no_value_past_a_limit_is_printed_onto_it(past):
    nand_c = Arc("nand3_2", "C", (("A", True), ("B", True)))
    values = {INV: (1.0, 1.0), NAND_A: (2 * (1.10 + past), 1.6), NAND_B: (1.6, 2 * (0.60 - past)), nand_c: (1.6, 1.6)}
    figures = spice.parse_figures(drive.report(result_of(values), "ngspice-45", 1.0),
                                  ["fall_ratio_max", "rise_ratio_min"])
    assert figures["fall_ratio_max"] > 1.10 and figures["rise_ratio_min"] < 0.60


def test_every_printed_line_is_a_figure_or_plain_text():
    nand_c = Arc("nand3_2", "C", (("A", True), ("B", True)))
    values = {INV: (1.0, 1.1), NAND_A: (1.5, 2.3), NAND_B: (1.6, 2.2), nand_c: (1.55, 2.25)}
    text = drive.report(result_of(values), "ngspice-45", 1.0)
    names = []
    for line in text.splitlines():
        if "=" in line:
            name, value = line.split(" = ")
            assert re.fullmatch(r"[a-z0-9_]+_[A-Z0-9]*_?[a-z_]+|[a-z0-9_]+", name), line
            float(value)
            names.append(name)
    assert len(names) == len(set(names)) == 5 + 2 * 4 * 2 + 4
    assert {"inv_4_cin_ff", "load_1_ff", "load_2_ff", "nand3_2_C_rise_ratio", "nand3_2_C_rise_slope_ps_per_ff"} \
        <= set(names)


# ngspice output
OUTPUT = (CASES / "ngspice_ok.out").read_text(encoding="utf-8")
ARCS = [arc for short in FIRST_CELLS for arc in drive.cell_arcs(spec(short))]


def test_session_from_recorded_output():
    session = drive.session_from_output(OUTPUT, ARCS, 1.8)
    load_1, load_2 = figure(OUTPUT, "load_1"), figure(OUTPUT, "load_2")
    assert session.loads == (load_1, load_2)
    assert session.cin == pytest.approx((figure(OUTPUT, "q_fall") - figure(OUTPUT, "q_rise")) / 3.6, rel=1e-9)
    assert load_1 == pytest.approx(10 * session.cin, rel=1e-4)
    assert [arc.label for arc in ARCS][1] == "nand3_2 A with B high, C high"
    for edge in EDGES:
        by_hand = (figure(OUTPUT, f"arc_1_{edge}_2") - figure(OUTPUT, f"arc_1_{edge}_1")) / (load_2 - load_1)
        assert session.slopes[(ARCS[1], edge)] == pytest.approx(by_hand, rel=1e-9)
    assert len(session.slopes) == 12


def edited(name, value=None):
    """The recorded output with one figure line changed, or dropped when value is None."""
    pattern = re.compile(rf"^{name} = .*\n", re.MULTILINE)
    assert len(pattern.findall(OUTPUT)) == 1, name
    return pattern.sub("" if value is None else f"{name} = {value}\n", OUTPUT)


@pytest.mark.parametrize("text, message", [
    (lambda: edited("arc_1_fall_2"), "nand3_2 A with B high, C high: ngspice output lacks arc_1_fall_2"),
    (lambda: edited("arc_3_rise_1", "2.7e-1o"), "nand3_2 C with A high, B high: .*'2.7e-1o' is not a number"),
    (lambda: edited("arc_4_end_2", ""), "nor2_2 A with B low: .*'' is not a number"),
    (lambda: OUTPUT + "arc_5_rise_2 = 4.9E-10\n", "nor2_2 B with A low: .*arc_5_rise_2 appears more than once"),
    (lambda: edited("load_2"), "lacks load_2"),
    (lambda: edited("supply", "1.6"), "the deck ran at 1.6 V, not at the corner's 1.8 V"),
    (lambda: edited("load_2", "1.5E-13"), "a load is 1.5e-13 F, not 20 x"),
    (lambda: edited("q_rise", "1.54575E-14"), "input charge has the wrong sign"),
    (lambda: edited("arc_0_first_2", "1.7"), "inv_4 A: at load 2 the output is at 1.7 V before the first edge"),
    (lambda: edited("arc_2_second_1", "0.02"), "nand3_2 B .*at load 1 the output is at 0.02 V before the second"),
    (lambda: edited("arc_5_end_1", "1.78"), "nor2_2 B with A low: at load 1 the output is at 1.78 V at the end"),
    (lambda: edited("arc_2_fall_2", "1.9E-10"), "nand3_2 B with A high, C high fall: delay does not grow"),
    (lambda: edited("arc_5_rise_1", "-2.6E-10"), "nor2_2 B with A low rise: a delay is not positive"),
    (lambda: "", "lacks supply"),
])
def test_broken_output_fails(text, message):
    with pytest.raises(DriveError, match=message):
        drive.session_from_output(text(), ARCS, 1.8)


def test_output_in_tolerance_of_the_rails_passes():
    # 1 % of 1.8 V is 18 mV
    text = edited("arc_4_second_1", "0.0179")
    assert drive.session_from_output(text, ARCS, 1.8)


# netlists and specs
def texts(*shorts):
    return [(str(cdl(short)), cdl(short).read_text(encoding="utf-8")) for short in shorts]


def test_cells_of_the_netlists_in_order():
    specs = drive.netlist_cells(texts("nor2_2", "inv_4", "nand3_2"))
    assert [cell.short for cell in specs] == ["nor2_2", "inv_4", "nand3_2"]


def test_netlist_without_inv_4_fails():
    with pytest.raises(DriveError, match="no efslice__inv_4, which every ratio is taken against"):
        drive.netlist_cells(texts("nand3_2", "nor2_2"))


def test_cell_without_spec_fails():
    extra = ("extra.spice", ".subckt efslice__nand9_1 A B VGND VNB VPB VPWR Y\n.ends\n")
    with pytest.raises(DriveError, match="efslice__nand9_1 is in the netlist but has no spec"):
        drive.netlist_cells([*texts("inv_4"), extra])


def test_other_top_cell_fails():
    extra = ("extra.spice", ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n.ends\n")
    with pytest.raises(DriveError, match="sky130_fd_sc_hd__inv_1 is in the netlist but is not an efslice__ cell"):
        drive.netlist_cells([*texts("inv_4"), extra])


def test_subckt_used_inside_a_cell_is_not_a_cell():
    label, text = texts("inv_4")[0]
    text = text.replace(".ENDS", "Xinner A Y inner_helper\n.ENDS") + ".subckt inner_helper a\n+ y\n.ends\n"
    assert [cell.short for cell in drive.netlist_cells([(label, text)])] == ["inv_4"]
    assert drive.read_subckts(text)["inner_helper"] == (["a", "y"], set())


def test_ports_out_of_order_fail():
    label, text = texts("inv_4")[0]
    text = text.replace(".SUBCKT efslice__inv_4 A VGND VNB VPB VPWR Y", ".SUBCKT efslice__inv_4 A VNB VGND VPB VPWR Y")
    with pytest.raises(DriveError, match="ports are A VNB VGND VPB VPWR Y, the spec's are A VGND VNB VPB VPWR Y"):
        drive.netlist_cells([(label, text)])


@pytest.mark.parametrize("text, message", [
    (".subckt a x\n.ends\n.subckt a x\n.ends\n", "appears more than once"),
    (".subckt a x\n", "has no .ends"),
    (".ends\n", ".ends without .subckt"),
    (".subckt a x\n.subckt b y\n.ends\n.ends\n", "inside .subckt a"),
])
def test_garbled_netlist_fails(text, message):
    with pytest.raises(DriveError, match=message):
        drive.read_subckts(text)


def test_same_cell_in_two_netlists_fails():
    with pytest.raises(DriveError, match="also in an earlier netlist"):
        drive.netlist_cells(texts("inv_4", "inv_4"))


def test_new_cells_come_from_their_specs(tmp_path):
    # ports are enough to write a cell's instances
    a21oai = ("a21oai.spice", ".subckt efslice__a21oai_2 A1 B1 B2 C1 VGND VNB VPB VPWR Y\n.ends\n")
    specs = drive.netlist_cells([*texts("inv_4"), a21oai], [CELLS])
    arcs = [arc for cell in specs for arc in drive.cell_arcs(cell)]
    deck = drive.write_deck(specs, arcs, tmp_path, "/h.spice", "/n.spice", "tt_025C_1v80").read_text()
    assert len(re.findall(r"^Xarc_\d+ ", deck, re.MULTILINE)) == 11
    index = [arc.label for arc in arcs].index("a21oai_2 C1 with A1 high, B1 low, B2 low")
    assert f"Xarc_{index} vpwr 0 0 ramp 0 0 vpwr vpwr y_{index} efslice__a21oai_2" in deck.splitlines()
    assert "Xcap cap_a 0 0 vpwr vpwr cap_y efslice__inv_4" in deck.splitlines()
    assert f'  echo "arc_{index}_fall_$n = $&fall_{index}"' in deck.splitlines()
    assert "@" not in re.sub(r"@cload_0\[capacitance\]", "", deck)


# the deck and the header
def test_committed_deck_is_a_template():
    text = drive.DECK.read_text(encoding="utf-8")
    assert text.startswith("* efslice drive bench")
    assert re.findall(r"^\.include .*$", text, re.MULTILINE) == ['.include "@HEADER@"', '.include "@NETLIST@"']
    assert "set num_threads=1" in text


def test_header_from_the_model_section(tmp_path):
    text = drive.header_text("ss", 1.6, 100.0, spice.pdk_root())
    includes = re.findall(r'^\.include "(.*)"$', text, re.MULTILINE)
    assert len(includes) == 13 and all(Path(path).is_file() for path in includes)
    assert any(path.endswith("continuous/parameters_fet_ss.spice") for path in includes)
    assert text.splitlines()[-2:] == [".temp 100", ".param vdd=1.6"]
    assert ".lib" not in text


def test_header_without_the_section_fails(tmp_path):
    library = tmp_path / spice.MODELS
    library.parent.mkdir(parents=True)
    library.write_text(".lib tt\n.include a.spice\n.endl tt\n.lib ss\n.include b.spice\n", encoding="utf-8")
    assert drive.header_text("tt", 1.8, 25.0, tmp_path).count(".include") == 1
    with pytest.raises(DriveError, match="no complete section .lib ss"):
        drive.header_text("ss", 1.6, 100.0, tmp_path)
    with pytest.raises(spice.SpiceError, match="model library not found"):
        drive.header_text("tt", 1.8, 25.0, tmp_path / "nokit")


@pytest.mark.parametrize("name, settings", [
    ("tt", ("tt_025C_1v80", "tt", 1.8, 25.0)), ("ss_100C_1v60", ("ss_100C_1v60", "ss", 1.6, 100.0))])
def test_corners_from_the_limits_file(name, settings):
    assert drive.corner_settings(name) == settings


def test_unknown_corner_fails():
    with pytest.raises(DriveError, match="no single corner 'ff'"):
        drive.corner_settings("ff")


# the command, with ngspice replaced by a script that prints the recorded output
def fake_ngspice(tmp_path, stderr=""):
    script = tmp_path / "fake-ngspice"
    script.write_text("#!/bin/sh\n"
                      'if [ "$1" = --version ]; then echo "** ngspice-45 : Circuit level simulation program"; exit 0; fi\n'
                      f"cat '{CASES / 'ngspice_ok.out'}'\n"
                      f"printf '{stderr}' >&2\n", encoding="utf-8")
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    return str(script)


def library_config(tmp_path, shorts=FIRST_CELLS, text=None):
    """A sign-off configuration whose [library] holds the given cells."""
    config = tmp_path / "library.toml"
    names = ", ".join(f'"efslice__{short}"' for short in shorts)
    config.write_text(f"[library]\ncells = [{names}]\n" if text is None else text, encoding="utf-8")
    return str(config)


def signoff_environment(monkeypatch, tmp_path, vdd="1.8", shorts=FIRST_CELLS):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(cdl(short).read_text(encoding="utf-8") for short in shorts), encoding="utf-8")
    header = tmp_path / "header.spice"
    header.write_text("* header\n", encoding="utf-8")
    for name, value in [("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist), ("SIGNOFF_DIR", tmp_path / "run"),
                        ("SIGNOFF_CORNER", "tt_025C_1v80"), ("SIGNOFF_VDD", vdd)]:
        monkeypatch.setenv(name, str(value))


def test_command_under_signoff(monkeypatch, tmp_path, capsys):
    signoff_environment(monkeypatch, tmp_path)
    assert drive.main(["--ngspice", fake_ngspice(tmp_path), "--config", library_config(tmp_path)]) == 0
    out = capsys.readouterr().out
    figures = spice.parse_figures(out, ["fall_ratio_max", "rise_ratio_max", "fall_ratio_min", "rise_ratio_min"])
    assert figures["rise_ratio_min"] == 1.0 and 0.6 < figures["fall_ratio_min"] < figures["fall_ratio_max"]
    deck = (tmp_path / "run" / "drive.sp").read_text(encoding="utf-8")
    assert f'.include "{tmp_path / "header.spice"}"' in deck and f'.include "{tmp_path / "cells.spice"}"' in deck
    assert (tmp_path / "run" / ".spiceinit").read_text().startswith("set num_threads=1\n")


def test_command_fails_at_another_supply(monkeypatch, tmp_path, capsys):
    signoff_environment(monkeypatch, tmp_path, vdd="1.6")
    assert drive.main(["--ngspice", fake_ngspice(tmp_path), "--config", library_config(tmp_path)]) == 1
    assert "not at the corner's 1.6 V" in capsys.readouterr().err


def test_command_fails_on_an_ngspice_error(monkeypatch, tmp_path, capsys):
    signoff_environment(monkeypatch, tmp_path)
    ngspice = fake_ngspice(tmp_path, "Error: measure fall_3 failed\\n")
    assert drive.main(["--ngspice", ngspice, "--config", library_config(tmp_path)]) == 1
    assert "ngspice reported 1 errors" in capsys.readouterr().err


def test_command_fails_when_ngspice_fails(monkeypatch, tmp_path, capsys):
    signoff_environment(monkeypatch, tmp_path)
    script = tmp_path / "failing-ngspice"
    script.write_text('#!/bin/sh\n[ "$1" = --version ] && echo "** ngspice-45" && exit 0\nexit 1\n')
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    assert drive.main(["--ngspice", str(script), "--config", library_config(tmp_path)]) == 1
    assert "exited with 1" in capsys.readouterr().err


# the library's cells under signoff
LIBRARY = ["efslice__inv_4", "efslice__nand3_2", "efslice__nor2_2", "efslice__a22oi_2", "efslice__o21ai_2",
           "efslice__a21oai_2"]


def test_library_cells_from_the_signoff_configuration():
    assert drive.library_cells() == LIBRARY


@pytest.mark.parametrize("library, message", [
    (["efslice__inv_4", "efslice__nand3_2", "efslice__nor2_2", "efslice__a21oai_2"],
     "the netlist has no efslice__a21oai_2, a library cell of"),
    (["efslice__inv_4", "efslice__nor2_2"], "the netlist has efslice__nand3_2, which is not a library cell"),
], ids=["library_cell_not_in_the_netlist", "netlist_cell_not_in_the_library"])
def test_netlist_and_library_must_hold_the_same_cells(library, message):
    specs = [spec(short) for short in FIRST_CELLS]
    with pytest.raises(DriveError, match=message):
        drive.check_library(specs, library)
    drive.check_library(specs, [f"efslice__{short}" for short in reversed(FIRST_CELLS)])


def test_command_under_signoff_fails_naming_the_unmeasured_library_cells(monkeypatch, tmp_path, capsys):
    signoff_environment(monkeypatch, tmp_path)
    assert drive.main(["--ngspice", fake_ngspice(tmp_path)]) == 1
    assert ("the netlist has no efslice__a22oi_2, efslice__o21ai_2, efslice__a21oai_2, a library cell of "
            f"{drive.CONFIG}") in capsys.readouterr().err


def test_command_under_signoff_fails_on_a_cell_outside_the_library(monkeypatch, tmp_path, capsys):
    signoff_environment(monkeypatch, tmp_path)
    config = library_config(tmp_path, ("inv_4", "nor2_2"))
    assert drive.main(["--ngspice", fake_ngspice(tmp_path), "--config", config]) == 1
    assert "the netlist has efslice__nand3_2, which is not a library cell" in capsys.readouterr().err


@pytest.mark.parametrize("text, message", [
    (None, "no such file"),
    ("[library\n", "not valid TOML"),
    ("[other]\ncells = []\n", "\\[library\\] cells is not a list of cell names"),
    ("[library]\ncells = []\n", "\\[library\\] cells is not a list of cell names"),
    ("[library]\ncells = \"efslice__inv_4\"\n", "\\[library\\] cells is not a list of cell names"),
    ("[library]\ncells = [\"efslice__inv_4\", 4]\n", "\\[library\\] cells is not a list of cell names"),
    ("library = 1\n", "\\[library\\] cells is not a list of cell names"),
])
def test_unreadable_library_fails(tmp_path, text, message):
    config = tmp_path / "absent.toml" if text is None else library_config(tmp_path, text=text)
    with pytest.raises(DriveError, match=message):
        drive.library_cells(config)


@pytest.mark.parametrize("arguments, message", [
    ([], "give --corner and --netlist, or run under signoff"),
    (["--netlist", str(cdl("inv_4"))], "--netlist needs --corner"),
    (["--corner", "ff", "--netlist", str(cdl("inv_4"))], "no single corner 'ff'"),
    (["--corner", "tt", "--netlist", str(cdl("nand3_2"))], "no efslice__inv_4"),
    (["--corner", "tt", "--netlist", str(cdl("inv_4")), "missing.cdl"], "missing.cdl: cannot be read"),
])
def test_command_fails_clearly(monkeypatch, tmp_path, capsys, arguments, message):
    for name in drive.SIGNOFF_VARIABLES:
        monkeypatch.delenv(name, raising=False)
    assert drive.main([*arguments, "--folder", str(tmp_path)] if arguments else []) == 1
    assert message in capsys.readouterr().err


# against a second deck, on the schematic at tt
def hand_run(folder, load_ff):
    values = {"@PDK_ROOT@": spice.pdk_root(), "@LOAD@": f"{load_ff}f",
              "@NAND3_2@": str(cdl("nand3_2")), "@INV_4@": str(cdl("inv_4"))}
    text = (CASES / "nand3_2_a.sp").read_text(encoding="utf-8")
    for placeholder, value in values.items():
        assert text.count(placeholder) == 1, placeholder
        text = text.replace(placeholder, value)
    folder.mkdir()
    (folder / ".spiceinit").write_text("set num_threads=1\n", encoding="utf-8")
    deck = folder / "nand3_2_a.sp"
    deck.write_text(text, encoding="utf-8")
    return spice.parse_figures(spice.run_ngspice(deck), ["output_fall", "output_rise", "gate_rise", "gate_fall"])


def test_slope_and_capacitance_against_a_second_deck(tmp_path, capsys):
    arguments = ["--corner", "tt", "--folder", str(tmp_path / "bench"), "--netlist", *map(str, map(cdl, FIRST_CELLS))]
    assert drive.main(arguments) == 0
    bench = spice.parse_figures(capsys.readouterr().out, [
        "load_1_ff", "load_2_ff", "inv_4_cin_ff", "nand3_2_A_fall_slope_ps_per_ff", "nand3_2_A_rise_slope_ps_per_ff"])
    loads = bench["load_1_ff"], bench["load_2_ff"]
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        runs = list(pool.map(hand_run, [tmp_path / "hand_1", tmp_path / "hand_2"], loads))

    # second-deck slope: delay difference over load difference, in ps/fF
    for edge, name in (("fall", "output_fall"), ("rise", "output_rise")):
        hand = 1e12 * (runs[1][name] - runs[0][name]) / (loads[1] - loads[0])
        assert hand == pytest.approx(bench[f"nand3_2_A_{edge}_slope_ps_per_ff"], rel=0.03), edge

    # the two edges lie well apart, so a swapped edge could not pass
    fall, rise = bench["nand3_2_A_fall_slope_ps_per_ff"], bench["nand3_2_A_rise_slope_ps_per_ff"]
    assert rise / fall > 1.2

    cin_ff = 1e15 * (runs[0]["gate_rise"] + runs[0]["gate_fall"]) / 2
    assert cin_ff == pytest.approx(bench["inv_4_cin_ff"], rel=0.03)
