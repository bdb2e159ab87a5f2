import math
from pathlib import Path

import pytest

from efslice import characterise, liberty
from efslice.characterise import (EDGES, RUN_FIGURES, SLEWS, CharacteriseError, Point, Run, crossing_load,
                                  load_index, pin_capacitance, read_figures, run_figures, slowest,
                                  slowest_to_target, table_points, transient_commands)
from efslice.drive import Arc
from efslice.spec import load_cell
from efslice.spice import Session

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "characterise"
CELLS = ("inv_4", "nand3_2", "nor2_2", "o21ai_2", "a22oi_2", "a21oai_2")
VDD = 1.8


def spec(short):
    return load_cell(ROOT / "cells" / short / "spec.toml")


# side states and the plan
SIDE_STATES = {"inv_4": 1, "nand3_2": 3, "nor2_2": 2, "o21ai_2": 5, "a22oi_2": 12, "a21oai_2": 10}


@pytest.mark.parametrize("short", CELLS)
def test_side_state_counts(short):
    assert len(characterise.side_states(spec(short))) == SIDE_STATES[short]


def test_a21oai_side_states_by_pin():
    arcs = characterise.side_states(spec("a21oai_2"))
    assert {pin: sum(arc.pin == pin for arc in arcs) for pin in ("A1", "B1", "B2", "C1")} == \
        {"A1": 3, "B1": 1, "B2": 1, "C1": 5}


def test_3234_transients_per_corner():
    loads = load_index(2, 0.4)
    total = sum(len(table_points(characterise.side_states(spec(short)), loads)) for short in CELLS)
    assert total == 33 * 2 * 49 == 3234


# load index
def test_load_index_is_geometric_from_half_a_femtofarad_per_drive():
    loads = load_index(4, 0.8189)
    assert loads[0] == pytest.approx(0.002) and loads[-1] == 0.8189
    ratios = [b / a for a, b in zip(loads, loads[1:])]
    assert ratios == pytest.approx([ratios[0]] * 6, rel=1e-5)


def test_load_index_below_the_first_load_fails():
    with pytest.raises(CharacteriseError, match="not above the first load"):
        load_index(2, 0.001)


# max_capacitance search
def test_crossing_load_on_a_straight_line():
    # 0.5 ns at 0.1 pF and 1.0 ns at 0.2 pF reach 1.5 ns at 0.3 pF
    assert crossing_load((0.1, 0.5), (0.2, 1.0)) == pytest.approx(0.3)
    assert crossing_load((0.2, 1.0), (0.1, 0.5)) == pytest.approx(0.3)


@pytest.mark.parametrize("first, second, message", [
    ((0.1, 1.0), (0.2, 0.9), "does not grow"),
    ((0.1, 1.0), (0.1, 1.1), "no slope"),
    ((0.1, 1.0), (0.2, 1.0), "no slope"),
])
def test_crossing_load_needs_a_rising_line(first, second, message):
    with pytest.raises(CharacteriseError, match=message):
        crossing_load(first, second)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_search_takes_the_arc_that_reaches_the_target_first(order):
    lines = {"slow": [(0.1, 0.75), (0.2, 1.5)], "fast": [(0.1, 0.5), (0.2, 1.0)]}
    load, key = slowest_to_target({name: lines[name] for name in order})
    assert key == "slow" and load == pytest.approx(0.2)


def test_refinement_follows_a_bent_line():
    # slew = 5 load + 5 load^2 reaches 1.5 ns where load^2 + load - 0.3 = 0
    history = [(0.1, 0.55), (0.2, 1.2)]
    runs = []

    def measure(load):
        runs.append(load)
        return 5 * load + 5 * load ** 2

    load = characterise.refine(crossing_load(*history), history, measure)
    assert len(runs) == 2 and load == pytest.approx((math.sqrt(2.2) - 1) / 2, rel=1e-3)


def test_refinement_stops_on_the_target():
    # the straight line is exact, so the first refinement lands on 1.5 ns and a second would have no slope
    history = [(0.1, 0.5), (0.2, 1.0)]
    runs = []

    def measure(load):
        runs.append(load)
        return 5 * load

    assert characterise.refine(crossing_load(*history), history, measure) == pytest.approx(0.3)
    assert runs == [pytest.approx(0.3)]


# the slowest side state
def arcs_of_a_pin():
    return [Arc("test", "A", (("B", False),)), Arc("test", "A", (("B", True),))]


def runs_for(arcs, loads, delays):
    """Every point, with each arc's delay and a slew and energy that tell the arcs apart."""
    runs = {}
    for index, arc in enumerate(arcs):
        for point in table_points([arc], loads):
            runs[point] = Run(delay=delays[index], slew=10.0 + index, energy=20.0 + index, charge=0.0)
    return runs


def delay_and_slew_apart(arcs, loads):
    """The first arc is the slower in delay and the second in transition."""
    runs = {}
    for point in table_points(arcs, loads):
        first = point.arc == arcs[0]
        runs[point] = Run(delay=2.0 if first else 1.0, slew=10.0 if first else 11.0,
                          energy=20.0 if first else 21.0, charge=0.0)
    return runs


@pytest.mark.parametrize("reverse", [False, True])
def test_tables_hold_the_largest_delay_and_the_largest_transition(reverse):
    arcs = arcs_of_a_pin()[::-1] if reverse else arcs_of_a_pin()
    loads = load_index(1, 0.1)
    tables = slowest(delay_and_slew_apart(arcs, loads), arcs, loads)["A"]
    for edge in EDGES:
        assert tables.delay[edge] == [[2.0] * 7] * 7 and tables.slew[edge] == [[11.0] * 7] * 7
        assert tables.state[edge][3][3] == arcs[0] and tables.slew_state[edge][3][3] == arcs[1]
    # energy is kept for every side state
    assert tables.energy[arcs[0]]["rise"][0][0] == 20.0 and tables.energy[arcs[1]]["fall"][6][6] == 21.0


def test_slowest_side_state_point_by_point():
    arcs = arcs_of_a_pin()
    loads = load_index(1, 0.1)
    runs = delay_and_slew_apart(arcs, loads)
    late = Point(arcs[1], "rise", SLEWS[6], loads[6])
    runs[late] = Run(delay=3.0, slew=7.0, energy=0.0, charge=0.0)
    tables = slowest(runs, arcs, loads)["A"]
    assert tables.delay["rise"][6][6] == 3.0 and tables.state["rise"][6][6] == arcs[1]
    assert tables.slew["rise"][6][6] == 10.0 and tables.slew_state["rise"][6][6] == arcs[0]
    assert tables.delay["rise"][6][5] == 2.0 and tables.slew["rise"][6][5] == 11.0


def test_missing_run_fails():
    arcs = arcs_of_a_pin()
    loads = load_index(1, 0.1)
    runs = runs_for(arcs, loads, (1.0, 2.0))
    del runs[Point(arcs[1], "fall", SLEWS[2], loads[4])]
    with pytest.raises(CharacteriseError, match="no run for test A with B high, output fall, slew 0.0531329"):
        slowest(runs, arcs, loads)


# pin capacitance
@pytest.mark.parametrize("charges", [(0.018, 0.009), (0.009, 0.018)])
def test_pin_capacitance_takes_the_largest_side_state(charges):
    arcs = arcs_of_a_pin()
    loads = load_index(1, 0.1)
    runs = {}
    for arc, charge in zip(arcs, charges):
        for point in table_points([arc], loads):
            # the pin rises when the output falls
            sign = 1 if point.edge == "fall" else -1
            # only the first slew and load count, so every other point carries more charge
            first = point.slew == SLEWS[0] and point.load == loads[0]
            runs[point] = Run(delay=1.0, slew=1.0, energy=0.0,
                              charge=sign * charge * (0.9 if sign < 0 else 1) * (1 if first else 3))
    rise, fall = pin_capacitance(runs, arcs, VDD)["A"]
    assert rise == pytest.approx(0.018 / VDD) and fall == pytest.approx(0.9 * 0.018 / VDD)


def test_pin_charge_of_the_wrong_sign_fails():
    arc = Arc("test", "A", ())
    loads = load_index(1, 0.1)
    runs = {point: Run(delay=1.0, slew=1.0, energy=0.0, charge=0.01) for point in table_points([arc], loads)}
    with pytest.raises(CharacteriseError, match="wrong sign"):
        pin_capacitance(runs, [arc], VDD)


# figures from ngspice output
def output_text(**changes):
    # the meters read 1 V per pC
    values = {"supply": 1.8, "delay": 5e-11, "slew": 6e-11, "meter_vpwr_start": 0.5, "meter_vpwr_end": 0.48,
              "meter_vpb_start": 0.0, "meter_vpb_end": 0.0, "i_vpwr": -1e-6, "i_vpb": -1e-6, "q_pin": -1.7e-14,
              "out_start": 1.8, "out_end": 0.0}
    values.update(changes)
    return "".join(f"figure_{name} = {values[name]}\n" for name in RUN_FIGURES if values[name] is not None)


INVERTER = Arc("inv_4", "A", ())


def test_figures_of_one_run():
    point = Point(INVERTER, "fall", 0.01, 0.002)
    run = run_figures(output_text(), point, VDD, 1.0, "efslice__inv_4")
    assert run.delay == pytest.approx(0.05) and run.slew == pytest.approx(0.06)
    assert run.charge == pytest.approx(0.017)
    # 1.8 V x (20 fC drawn less 2 uA over the 0.949 ns from the ramp to the last reading)
    assert run.energy == pytest.approx(1.8 * (2e-14 - 2e-6 * 0.949e-9) * 1e12)


def test_rising_output_loses_the_load_energy():
    point = Point(INVERTER, "rise", 0.01, 0.002)
    run = run_figures(output_text(out_start=0.0, out_end=1.8, meter_vpwr_end=0.47, meter_vpb_end=-0.001),
                      point, VDD, 1.0, "efslice__inv_4")
    assert run.energy == pytest.approx((1.8 * (3.1e-14 - 2e-6 * 0.949e-9) - 0.002e-12 * 1.8 ** 2) * 1e12)


@pytest.mark.parametrize("changes, message", [
    ({"delay": None}, "lacks figure_delay"),
    ({"slew": "6e-11x"}, "figure_slew = '6e-11x' is not a number"),
    ({"out_end": 0.05}, "at 0.05 V at the end of the run"),
    ({"out_start": 1.7}, "at 1.7 V at the start of the ramp"),
    ({"supply": 1.6}, "the supply is 1.6 V"),
    ({"slew": -1e-12}, "output slew is"),
])
def test_bad_figures_fail_naming_the_point(changes, message):
    point = Point(INVERTER, "fall", 0.0230506, 0.00545)
    with pytest.raises(CharacteriseError, match=message) as failure:
        run_figures(output_text(**changes), point, VDD, 1.0, "efslice__inv_4")
    assert "efslice__inv_4: inv_4 A, output fall, slew 0.0230506 ns, load 0.00545 pF" in str(failure.value)


def test_an_ngspice_error_fails():
    text = "Error: measure  delay  TRIG(TRIG) : out of interval\n" + output_text()
    with pytest.raises(CharacteriseError, match="ngspice says Error: measure  delay"):
        read_figures(text, RUN_FIGURES, "here")


# the window, on an ideal inverter behind an RC of 100 ps
TAU = 0.1                                           # ns, 1 kohm and 100 fF
RC_SLEW = TAU * math.log(4)                         # 80 % to 20 % of an exponential
RC_LOW_CROSSING = characterise.RAMP_START + characterise.ramp(0.01) / 2 + TAU * math.log(5)


@pytest.fixture(scope="module")
def rc_session(tmp_path_factory):
    inverter = spec("inv_4")
    folder = tmp_path_factory.mktemp("rc")
    deck = characterise.write_deck(inverter, CASES / "header.spice", CASES / "rc_inverter.spice", folder, "rc")
    with Session(deck) as session:
        yield inverter, session


def rc_run(rc_session, stop):
    inverter, session = rc_session
    point = Point(INVERTER, "fall", 0.01, 1e-9)
    return point, session.run(transient_commands(inverter, point, VDD, stop))


def test_crossing_just_inside_the_window_is_measured(rc_session):
    _, text = rc_run(rc_session, round(RC_LOW_CROSSING + 0.005, 3))
    figures = read_figures(text, RUN_FIGURES, "rc")
    assert figures["slew"] * 1e9 == pytest.approx(RC_SLEW, rel=0.02)


def test_crossing_just_outside_the_window_fails(rc_session):
    point, text = rc_run(rc_session, round(RC_LOW_CROSSING - 0.005, 3))
    with pytest.raises(CharacteriseError, match="slew"):
        run_figures(text, point, VDD, round(RC_LOW_CROSSING - 0.005, 3), "rc")


@pytest.mark.parametrize("slews, passes", [(5.1, True), (4.9, False)])
def test_a_run_shorter_than_five_output_slews_fails(rc_session, slews, passes):
    stop = round(characterise.RAMP_START + characterise.ramp(0.01) + slews * RC_SLEW, 3)
    point, text = rc_run(rc_session, stop)
    if passes:
        assert run_figures(text, point, VDD, stop, "rc").slew == pytest.approx(RC_SLEW, rel=0.02)
    else:
        with pytest.raises(CharacteriseError, match="less than 5 output slews"):
            run_figures(text, point, VDD, stop, "rc")


# leakage
@pytest.mark.parametrize("text, message", [
    ("figure_leakage = 1e-11\nfigure_out_level = 0.9\n", "output is at 0.9 V, not 1.8 V"),
    ("figure_leakage = -1e-11\nfigure_out_level = 1.8\n", "supplies deliver -1e-11 A"),
    ("figure_out_level = 1.8\n", "lacks figure_leakage"),
])
def test_bad_leakage_fails(text, message):
    with pytest.raises(CharacteriseError, match=message):
        characterise.leakage_figure(text, spec("inv_4"), {"A": False}, VDD)


def test_leakage_in_nanowatts():
    text = "figure_leakage = 5.6e-12\nfigure_out_level = 1.8\n"
    assert characterise.leakage_figure(text, spec("inv_4"), {"A": False}, VDD) == pytest.approx(5.6e-12 * 1.8e9)


# the scheduler
def test_other_corners_wait_for_the_typical_load_index(monkeypatch, tmp_path):
    events = []

    def fake(cell, netlist, corner, folder, loads=None, ngspice="ngspice", root=None, on_loads=None):
        if corner == characterise.TYPICAL:
            assert loads is None
            events.append("typical loads")
            on_loads((1.0, 2.0))
        else:
            events.append(f"{corner} starts")
            assert loads == (1.0, 2.0)
        return characterise.CellResult(cell, corner, 1.8, 25, loads or (1.0, 2.0), 2.0, {}, {}, [], 1, 0.0)

    monkeypatch.setattr(characterise, "characterise_cell", fake)
    inverter = spec("inv_4")
    results = characterise.Scheduler([inverter], {inverter.name: "x"}, ["ss_100C_1v60", "tt_025C_1v80"], tmp_path,
                                     jobs=2, report=lambda line: None).run()
    assert set(results) == {(inverter.name, "ss_100C_1v60"), (inverter.name, "tt_025C_1v80")}
    assert events == ["typical loads", "ss_100C_1v60 starts"]


def test_a_failed_progress_line_releases_the_other_corners(monkeypatch, tmp_path):
    def report(line):
        if "tt_025C_1v80 started" in line:
            raise CharacteriseError("the progress line could not be written")

    monkeypatch.setattr(characterise, "characterise_cell", lambda *arguments, **options: None)
    inverter = spec("inv_4")
    scheduler = characterise.Scheduler([inverter], {inverter.name: "x"}, ["tt_025C_1v80", "ss_100C_1v60"], tmp_path,
                                       jobs=1, report=report)
    with pytest.raises(CharacteriseError, match="no load index, because its tt_025C_1v80 run failed"):
        scheduler.run()


def test_a_failed_typical_run_fails_the_other_corners(monkeypatch, tmp_path):
    def fake(cell, netlist, corner, folder, loads=None, ngspice="ngspice", root=None, on_loads=None):
        raise CharacteriseError(f"{corner} broke")

    monkeypatch.setattr(characterise, "characterise_cell", fake)
    inverter = spec("inv_4")
    scheduler = characterise.Scheduler([inverter], {inverter.name: "x"}, ["tt_025C_1v80", "ss_100C_1v60"], tmp_path,
                                       jobs=2, report=lambda line: None)
    with pytest.raises(CharacteriseError, match="tt_025C_1v80 broke") as failure:
        scheduler.run()
    assert "no load index, because its tt_025C_1v80 run failed" in str(failure.value)


# the Liberty text
def library_for(short, corner="tt_025C_1v80", vdd=1.8, temp=25):
    cell = spec(short)
    arcs = characterise.side_states(cell)
    loads = load_index(cell.drive, 0.4)
    runs = {}
    for point in table_points(arcs, loads):
        i, j = SLEWS.index(point.slew), loads.index(point.load)
        # each entry tells its place in the table and its edge
        bias = 0.5 if point.edge == "rise" else 0.0
        runs[point] = Run(delay=10 * i + j + bias, slew=100 + 10 * i + j + bias, energy=1000 + 10 * i + j + bias,
                          charge=0.01 if point.edge == "fall" else -0.008)
    leakage = [(state, 1.0 + index) for index, state in enumerate(characterise.input_states(cell))]
    result = characterise.CellResult(cell, corner, vdd, temp, loads, loads[-1], slowest(runs, arcs, loads),
                                     pin_capacitance(runs, arcs, vdd), leakage, len(runs), 0.0)
    return liberty.library_text(f"efslice__{corner}", corner, vdd, temp, [result], {cell.name: 12.5}, "test"), loads


def block(text, start, opener=None):
    """The lines of the group that opens at the first line containing `start`, or at the last line
    containing `opener` before it."""
    lines = text.splitlines()
    first = next(index for index, line in enumerate(lines) if start in line)
    if opener:
        first = max(index for index in range(first + 1) if opener in lines[index])
    depth, found = 0, []
    for line in lines[first:]:
        found.append(line)
        depth += line.count("{") - line.count("}")
        if depth == 0:
            return found
    raise AssertionError(f"{start} does not close")


def table_values(lines):
    rows = [line.strip().rstrip("\\").strip().rstrip(",") for line in lines if line.strip().startswith('"')]
    return [[float(value) for value in row.strip('"').split(",")] for row in rows]


def test_header_carries_the_corner():
    text, _ = library_for("inv_4", "ss_100C_1v60", 1.6, 100)
    for line in ("nom_voltage : 1.6;", "nom_temperature : 100;", "default_operating_conditions : ss_100C_1v60;",
                 "voltage_map (VPWR, 1.6);", "voltage_map (VPB, 1.6);", "voltage_map (VGND, 0);",
                 "voltage_map (VNB, 0);", "slew_lower_threshold_pct_rise : 20;", "input_threshold_pct_fall : 50;",
                 'time_unit : "1ns";', "capacitive_load_unit (1, pf);", 'leakage_power_unit : "1nW";'):
        assert line in text
    conditions = "\n".join(block(text, "operating_conditions (ss_100C_1v60)"))
    assert "voltage : 1.6;" in conditions and "temperature : 100;" in conditions


def test_tables_run_slew_by_row_and_load_by_column():
    text, loads = library_for("nand3_2")
    timing = block(text, 'related_pin : "B"', "timing ()")
    cell_rise = block("\n".join(timing), "cell_rise")
    assert table_values(cell_rise) == [[10 * i + j + 0.5 for j in range(7)] for i in range(7)]
    assert f'index_2 ("{", ".join(f"{load:.6g}" for load in loads)}");' in "\n".join(cell_rise)
    fall_transition = block("\n".join(timing), "fall_transition")
    assert table_values(fall_transition) == [[100 + 10 * i + j for j in range(7)] for i in range(7)]


def test_energy_has_a_group_for_every_side_state():
    text, _ = library_for("a21oai_2")
    whens = [line.strip() for line in text.splitlines() if line.strip().startswith("when :")]
    power_whens = whens[16:]                        # after the 16 leakage states
    assert len(power_whens) == 10
    assert 'when : "!A1&B2&C1";' in power_whens and 'when : "A1&B1&B2";' in power_whens


def test_energy_group_holds_its_pin_and_edges():
    text, _ = library_for("a21oai_2")
    group = "\n".join(block(text, 'when : "!A1&B2&C1";', "internal_power ()"))
    assert 'related_pin : "B1";' in group
    assert table_values(block(group, "rise_power")) == [[1000 + 10 * i + j + 0.5 for j in range(7)] for i in range(7)]
    assert table_values(block(group, "fall_power")) == [[1000 + 10 * i + j for j in range(7)] for i in range(7)]


def test_pins_and_leakage():
    text, _ = library_for("inv_4")
    pin = "\n".join(block(text, "pin (A)"))
    assert "rise_capacitance : 0.00555556;" in pin and "fall_capacitance : 0.00444444;" in pin
    assert "capacitance : 0.005;" in pin
    assert "cell_leakage_power : 1.5;" in text
    assert 'when : "!A";' in text and "max_capacitance : 0.4;" in text and 'function : "!A";' in text


# the committed files
@pytest.mark.parametrize("corner", characterise.CORNERS)
def test_committed_liberty_reads_back(corner):
    from efslice.liberty_tables import read_library, timing_table

    path = ROOT / "lib" / f"efslice__{corner}.lib"
    assert path.read_text(encoding="utf-8").splitlines()[0] == \
        "/* Generated by efslice characterise; do not edit */"
    library = read_library(path)
    assert sorted(library.cells) == sorted(f"efslice__{short}" for short in CELLS)
    for short in CELLS:
        cell = spec(short)
        output = library.cells[cell.name].pins[cell.output]
        for pin in cell.inputs:
            for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                table = timing_table(library, cell.name, cell.output, pin, kind)
                assert table.index_1 == SLEWS and len(table.values) == 7
                assert table.index_2[0] == pytest.approx(0.0005 * cell.drive)
                assert table.index_2[-1] == output.max_capacitance
        assert len(library.cells[cell.name].leakage) == 2 ** len(cell.inputs)


# the commands of one run
def command(commands, start):
    found = [line for line in commands if line.startswith(start)]
    assert len(found) == 1, f"{start}: {found}"
    return found[0]


def test_commands_of_a_falling_output_at_the_slow_corner():
    nand = spec("nand3_2")
    arc = Arc("nand3_2", "B", (("A", True), ("C", True)))
    point = Point(arc, "fall", 0.122474, 0.05)
    commands = transient_commands(nand, point, 1.6, 2.5)
    # the ramp lasts the 20 to 80 % slew over 0.6 and starts at 50 ps; the other inputs sit at 1.6 V
    assert command(commands, "alter @vb[") == "alter @vb[pulse] = [ 0 1.6 5e-11 2.04123333e-10 2.04123333e-10 1 2 ]"
    assert command(commands, "alter @va[") == "alter @va[pulse] = [ 1.6 1.6 0 1e-12 1e-12 1 2 ]"
    assert command(commands, "alter cload") == "alter cload = 5e-14"
    assert command(commands, "tran ") == "tran 1e-12 2.5e-09 0 1.25e-10"
    assert command(commands, "meas tran delay") == "meas tran delay TRIG v(b) VAL=0.8 RISE=1 TARG v(y) VAL=0.8 FALL=1"
    assert command(commands, "meas tran slew") == "meas tran slew TRIG v(y) VAL=1.28 FALL=1 TARG v(y) VAL=0.32 FALL=1"
    assert command(commands, "meas tran meter_vpwr_start") == "meas tran meter_vpwr_start FIND v(meter_vpwr) AT=5e-11"
    assert command(commands, "meas tran meter_vpb_end") == "meas tran meter_vpb_end FIND v(meter_vpb) AT=2.499e-09"
    assert command(commands, "meas tran q_pin") == "meas tran q_pin INTEG i(vb) FROM=0 TO=2.499e-09"


def test_commands_of_a_rising_output():
    commands = transient_commands(spec("inv_4"), Point(INVERTER, "rise", 0.01, 0.002), 1.8, 1.0, max_step=0.001)
    assert command(commands, "alter @va[") == "alter @va[pulse] = [ 1.8 0 5e-11 1.66666667e-11 1.66666667e-11 1 2 ]"
    assert command(commands, "tran ") == "tran 1e-12 1e-09 0 1e-12"
    assert command(commands, "meas tran delay") == "meas tran delay TRIG v(a) VAL=0.9 FALL=1 TARG v(y) VAL=0.9 RISE=1"
    assert command(commands, "meas tran slew") == "meas tran slew TRIG v(y) VAL=0.36 RISE=1 TARG v(y) VAL=1.44 RISE=1"


def test_the_deck_carries_the_transient_settings(tmp_path):
    deck = characterise.write_deck(spec("a21oai_2"), CASES / "header.spice", CASES / "rc_inverter.spice",
                                   tmp_path, "tt_025C_1v80").read_text()
    assert ".option noinit method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15" in deck.splitlines()
    assert "Xcell a1 b1 b2 c1 0 0 vpb vpwr y efslice__a21oai_2" in deck.splitlines()
    assert "Fvpb 0 meter_vpb Vpb 1" in deck.splitlines() and "Cvpb meter_vpb 0 1p" in deck.splitlines()


def test_leakage_of_a_state_with_a_low_output():
    nand = spec("nand3_2")
    state = {"A": True, "B": True, "C": True}
    assert "alter @vc[pulse] = [ 1.8 1.8 0 1e-12 1e-12 1 2 ]" in characterise.leakage_commands(nand, state, 1.8)
    text = "figure_leakage = 2e-11\nfigure_out_level = 0.001\n"
    assert characterise.leakage_figure(text, nand, state, 1.8) == pytest.approx(0.036)
    with pytest.raises(CharacteriseError, match="output is at 1.8 V, not 0 V"):
        characterise.leakage_figure("figure_leakage = 2e-11\nfigure_out_level = 1.8\n", nand, state, 1.8)


# the search, on made-up slews
class FakeSearch(characterise.CellSession):
    """A session whose runs give each arc and edge's output slew as a function of the load."""

    def __init__(self, cell, lines):
        self.spec = cell
        self.lines = lines
        self.asked = []

    def simulate(self, point, expected_slew):
        self.asked.append(point)
        return Run(delay=1.0, slew=self.lines[(point.arc, point.edge)](point.load), energy=0.0, charge=0.0)


def straight(slope):
    return lambda load: slope * load


def nand_arcs():
    return characterise.side_states(spec("nand3_2"))


@pytest.mark.parametrize("slow", [0, 2])
def test_search_refines_the_slowest_arc(slow):
    arcs = nand_arcs()
    lines = {(arc, edge): straight(3.0) for arc in arcs for edge in EDGES}
    lines[(arcs[slow], "rise")] = straight(3.7)
    session = FakeSearch(spec("nand3_2"), lines)
    load, found = session.search(arcs)
    # 1.5 ns / 3.7 ns per pF, to four digits
    assert load == 0.4054 and found["arc"] == (arcs[slow], "rise")
    assert {point.slew for point in session.asked} == {0.01}
    assert {point.load for point in session.asked[:12]} == {0.2, 0.4}


def test_search_fails_when_another_arc_passes_the_target():
    arcs = nand_arcs()
    lines = {(arc, edge): straight(3.0) for arc in arcs for edge in EDGES}
    lines[(arcs[0], "rise")] = straight(3.7)
    # on the straight line of 3 ns per pF up to the second search load, so it seems to reach 1.5 ns
    # only at 0.5 pF, and then steeply up to 1.76 ns at the 0.4054 pF found on the first arc
    lines[(arcs[1], "fall")] = lambda load: 3.0 * load + 100 * max(0.0, load - 0.4)
    with pytest.raises(CharacteriseError, match="over 1.5 ns by more than 1 %"):
        FakeSearch(spec("nand3_2"), lines).search(arcs)


@pytest.mark.parametrize("slews, passes", [((1.5149, 1.49), True), ((1.49, 1.5151), False)])
def test_search_check_allows_one_percent(slews, passes):
    arcs = nand_arcs()
    found = {(arcs[0], "rise"): slews[0], (arcs[1], "fall"): slews[1]}
    if passes:
        assert characterise.check_search("efslice__nand3_2", 0.4, found) == max(slews)
    else:
        with pytest.raises(CharacteriseError, match="nand3_2 B with A high, C high output fall has a 1.515 ns slew"):
            characterise.check_search("efslice__nand3_2", 0.4, found)


def test_a_deck_that_does_not_load_fails_naming_it(tmp_path, monkeypatch):
    inverter = spec("inv_4")

    def folder(path, process, vdd, temp, root=None):
        path.mkdir(parents=True, exist_ok=True)
        return path, CASES / "header.spice"

    monkeypatch.setattr(characterise, "run_folder", folder)
    session = characterise.CellSession(inverter, CASES / "no_cell.spice", "tt", tmp_path)
    with pytest.raises(CharacteriseError, match=r"cell.sp: ngspice cannot load the deck \(.*efslice__inv_4"):
        with session:
            pass


def test_search_refines_a_bent_arc_past_its_straight_line():
    arcs = nand_arcs()
    lines = {(arc, edge): straight(3.0) for arc in arcs for edge in EDGES}
    # 5 load + 5 load^2 reaches 1.5 ns where load^2 + load - 0.3 = 0, at 0.2416 pF, while the
    # straight line through the search loads (0.2 and 0.4 pF) says 0.2375 pF
    lines[(arcs[1], "fall")] = lambda load: 5 * load + 5 * load ** 2
    load, found = FakeSearch(spec("nand3_2"), lines).search(arcs)
    assert found["arc"] == (arcs[1], "fall") and load == pytest.approx((math.sqrt(2.2) - 1) / 2, abs=2e-4)


def test_window_leaves_ten_expected_slews_after_the_ramp():
    point = Point(INVERTER, "rise", 0.122474, 0.01)
    stop = characterise.window(point, 0.2)
    assert stop >= characterise.RAMP_START + characterise.ramp(0.122474) + 10 * 0.2
    assert stop == round(stop, 3) and stop < characterise.RAMP_START + characterise.ramp(0.122474) + 2.2
