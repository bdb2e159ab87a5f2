"""The characteriser on the extracted netlists, against a 1 ps reference, a second deck and hand arithmetic."""
from pathlib import Path

import pytest

from efslice import characterise, spice
from efslice.characterise import SLEWS, CellSession, Point
from efslice.drive import corner_settings, find_spec, run_folder

CASES = Path(__file__).resolve().parents[1] / "cases" / "characterise"
TYPICAL = "tt_025C_1v80"
EDGES = ("rise", "fall")

# thresholds as the specification gives them, written apart from the characteriser's own
HALF, LOW, HIGH = 0.5, 0.2, 0.8

REFERENCE_OPTIONS = "method=gear reltol=1e-5 chgtol=1e-16 trtol=0.15"
REFERENCE_STEP = 0.001              # ns
TABLE_RELATIVE, TABLE_ABSOLUTE = 0.05, 0.002     # share, ns
# Energy at large loads is a small difference of the charge drawn and the load's CV^2, so it is held
# tighter: integrating the sampled supply current after the run left inv_4's rise energy at its
# largest load 4.3 % (1.3 fJ) below the reference, which these bounds fail.
ENERGY_RELATIVE, ENERGY_ABSOLUTE = 0.02, 0.0002  # share, pJ
SECOND_METHOD = 0.10
TARGET_SLEW = 1.5                   # ns
NAND_START, NAND_STOP = 0.5, 12.0   # ns
NAND_FIGURES = ["supply", "stop", "stand_high", "stand_low", "drawn_rise", "drawn_rise_before", "drawn_fall",
                "drawn_fall_before", "pin_up", "pin_down", "delay_rise", "slew_rise", "delay_fall", "slew_fall",
                "delay_slow", "slew_slow", "end_rise", "end_fall"]

extracted = pytest.mark.extracted


# inputs
def netlist(short, folder=None):
    path = Path(folder or characterise.EXTRACTED) / f"efslice__{short}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run make build, then signoff extract signoff/efslice.toml", pytrace=False)
    return path


def show(capsys, line):
    with capsys.disabled():
        print(f"\n{line}", end="")


class Runs:
    """Characteriser results and second-deck figures, each made once per test session."""

    def __init__(self, folder):
        self.folder = folder
        self.found = {}

    def _once(self, key, make):
        if key not in self.found:
            self.found[key] = make()
        return self.found[key]

    def production(self, short):
        path = netlist(short)
        return self._once(("production", short), lambda: characterise.characterise_cell(
            find_spec(f"efslice__{short}"), path, TYPICAL, self.folder / "production" / short))

    def deck(self, name, values, figures):
        return self._once(("deck", name), lambda: run_deck(name, values, figures, self.folder / name))


@pytest.fixture(scope="session")
def runs(tmp_path_factory):
    return Runs(tmp_path_factory.mktemp("characterise"))


def run_deck(name, values, figures, folder):
    """Figures of one deck of tests/cases/characterise, filled in with the corner's model header."""
    _, process, vdd, temp = corner_settings(TYPICAL)
    folder, header = run_folder(folder, process, vdd, temp)
    deck = spice.fill_deck(CASES / f"{name}.sp", folder, {"HEADER": header, **values})
    text = spice.run_ngspice(deck)
    errors = spice.logged_errors(deck)
    assert not errors, f"{deck}: ngspice says {errors[0]}"
    return spice.parse_figures(text, figures)


# arithmetic
def worst_error(ours, reference, relative=TABLE_RELATIVE, absolute=TABLE_ABSOLUTE):
    """(share of the allowance, key) of the entry furthest off, each allowed `relative` of the reference or
    `absolute`, whichever is larger. Both maps must hold the same keys."""
    if set(ours) != set(reference):
        raise ValueError(f"the tables differ in {len(set(ours) ^ set(reference))} keys")
    if not ours:
        raise ValueError("no entries")
    shares = {key: abs(ours[key] - reference[key]) / max(relative * abs(reference[key]), absolute) for key in ours}
    key = max(shares, key=shares.get)
    return shares[key], key


def deck_energy(drawn, standing, span, load, vdd, edge):
    """Energy in pJ: the charge drawn (C) at vdd, less the standing current (A) over the span (s), and less
    the load's (F) CV^2 where the output rises."""
    energy = vdd * (drawn - standing * span)
    if edge == "rise":
        energy -= load * vdd ** 2
    return 1e12 * energy


def discharge_time(load, currents, swing):
    """Seconds for `load` (F) to move through `swing` (V) on a current sampled at five evenly spaced output
    voltages from the start of the swing to its end, by Simpson's rule on t = C * integral dV / I(V)."""
    if len(currents) != 5:
        raise ValueError(f"{len(currents)} current samples, not 5")
    if not all(current > 0 for current in currents):
        raise ValueError(f"a current is not positive: {currents}")
    weights = (1, 4, 2, 4, 1)
    return load * swing / 4 / 3 * sum(weight / current for weight, current in zip(weights, currents))


def table_entries(result, pin, figure):
    """{(figure, Point): value} of one pin's table, from the side state that gave each entry."""
    tables = result.tables[pin]
    states = tables.slew_state if figure == "slew" else tables.state
    entries = {}
    for edge in EDGES:
        values = getattr(tables, figure)[edge]
        for i, slew in enumerate(SLEWS):
            for j, load in enumerate(result.loads):
                entries[(figure, Point(states[edge][i][j], edge, slew, load))] = values[i][j]
    return entries


# inv_4's tables against a 1 ps reference
@extracted
def test_inv_4_tables_against_a_1_ps_reference(runs, capsys):
    result = runs.production("inv_4")
    ours = {**table_entries(result, "A", "delay"), **table_entries(result, "A", "slew")}
    slews = {point: value for (figure, point), value in ours.items() if figure == "slew"}

    # The reference runs six of our output slews past the ramp instead of ten expected ones, which
    # saves two thirds of the 1 ps steps; the characteriser still refuses a run under five of its own.
    reference, reference_energy = {}, {}
    with CellSession(result.spec, netlist("inv_4"), TYPICAL, runs.folder / "reference",
                     options=REFERENCE_OPTIONS, max_step=REFERENCE_STEP) as session:
        for point, slew in slews.items():
            run = session.simulate(point, 0.6 * slew)
            reference[("delay", point)] = run.delay
            reference[("slew", point)] = run.slew
            reference_energy[point] = run.energy
    runs.found[("reference energy", "inv_4")] = reference_energy

    share, (figure, point) = worst_error(ours, reference)
    key = (figure, point)
    line = (f"inv_4 at tt, worst of {len(ours)} entries against the 1 ps reference: {figure} at {point.label}, "
            f"ours {ours[key]:.5g} ns, reference {reference[key]:.5g} ns, "
            f"{1000 * abs(ours[key] - reference[key]):.3g} ps off, {100 * share:.3g} % of the allowance")
    show(capsys, line)
    assert share <= 1, line


@extracted
def test_inv_4_energy_against_a_1_ps_reference(runs, capsys):
    result = runs.production("inv_4")
    if ("reference energy", "inv_4") not in runs.found:
        pytest.fail("the 1 ps reference of inv_4 did not run", pytrace=False)
    reference = runs.found[("reference energy", "inv_4")]
    arc = only_arc(result, "A")
    energy = result.tables["A"].energy[arc]
    ours = {point: energy[point.edge][SLEWS.index(point.slew)][result.loads.index(point.load)] for point in reference}
    share, point = worst_error(ours, reference, ENERGY_RELATIVE, ENERGY_ABSOLUTE)
    line = (f"inv_4 at tt, worst of {len(ours)} energies against the 1 ps reference: {point.label}, "
            f"ours {1000 * ours[point]:.4g} fJ, reference {1000 * reference[point]:.4g} fJ, "
            f"{100 * share:.3g} % of the allowance")
    show(capsys, line)
    assert share <= 1, line


# nand3_2 A against a second deck
def nand3_2_deck(runs):
    """The second deck at nand3_2's largest load, the fourth input slew, and the first slew and load."""
    result = runs.production("nand3_2")
    _, _, vdd, _ = corner_settings(TYPICAL)
    ramp = 1 / (HIGH - LOW)
    values = {"NETLIST": netlist("nand3_2").resolve(), "LOAD": f"{result.loads[-1] * 1e-12:.9g}",
              "FIRST_LOAD": f"{result.loads[0] * 1e-12:.9g}", "RAMP": f"{SLEWS[3] * ramp}n", "FIRST_RAMP": f"{SLEWS[0] * ramp}n",
              "LAST_RAMP": f"{SLEWS[-1] * ramp}n", "START": f"{NAND_START}n", "STOP": f"{NAND_STOP}n",
              "HALF": HALF * vdd, "LOW": LOW * vdd, "HIGH": HIGH * vdd}
    figures = runs.deck("nand3_2_a", values, NAND_FIGURES)
    assert figures["supply"] == pytest.approx(vdd, rel=1e-3)
    assert abs(figures["end_rise"] - vdd) < 0.01 * vdd and abs(figures["end_fall"]) < 0.01 * vdd, \
        f"the second deck's outputs have not settled at {NAND_STOP} ns: {figures['end_rise']}, {figures['end_fall']} V"
    return result, figures, vdd


def only_arc(result, pin):
    arcs = [arc for arc in characterise.side_states(result.spec) if arc.pin == pin]
    assert len(arcs) == 1, f"{result.spec.name} {pin} has {len(arcs)} side states; these checks expect one"
    return arcs[0]


@extracted
def test_nand3_2_energy_against_a_second_deck(runs, capsys):
    result, figures, vdd = nand3_2_deck(runs)
    arc = only_arc(result, "A")
    load = 1e-12 * result.loads[-1]
    span = figures["stop"] - 1e-9 * NAND_START

    # the output rises into the state A=0, B=C=1 and falls into A=B=C=1
    theirs = {
        "rise": deck_energy(figures["drawn_rise"] - figures["drawn_rise_before"], figures["stand_low"], span,
                            load, vdd, "rise"),
        "fall": deck_energy(figures["drawn_fall"] - figures["drawn_fall_before"], figures["stand_high"], span,
                            load, vdd, "fall"),
    }
    ours = {edge: result.tables["A"].energy[arc][edge][3][-1] for edge in EDGES}
    for edge in EDGES:
        show(capsys, f"nand3_2 A output {edge} energy at {SLEWS[3]:g} ns and {result.loads[-1]:g} pF: "
                     f"ours {ours[edge]:.5g} pJ, second deck {theirs[edge]:.5g} pJ")

    # At 10 %, a factor of 2, a negative energy, rise and fall swapped (more than 20 % apart, as the
    # first assertion holds), and CV^2 taken off the falling edge or half of it off each edge, all fail.
    # The standing-current term is below 0.1 % of either figure here, so an error in it is not seen.
    assert theirs["rise"] > 1.2 * theirs["fall"] > 0
    for edge in EDGES:
        assert ours[edge] == pytest.approx(theirs[edge], rel=SECOND_METHOD), \
            f"output {edge} energy: ours {ours[edge]:.5g} pJ, second deck {theirs[edge]:.5g} pJ"


@extracted
def test_nand3_2_leakage_against_a_second_deck(runs, capsys):
    result, figures, vdd = nand3_2_deck(runs)
    ours = {tuple(state.values()): value for state, value in result.leakage}
    high, low = 1e9 * vdd * figures["stand_high"], 1e9 * vdd * figures["stand_low"]
    show(capsys, f"nand3_2 leakage at A=B=C=1: ours {ours[(True, True, True)]:.5g} nW, second deck {high:.5g} nW; "
                 f"at A=0, B=C=1: ours {ours[(False, True, True)]:.5g} nW, second deck {low:.5g} nW")

    # At 10 %, a factor of 2, a sign, and A read in the opposite sense (the two states differ only in
    # A and lie more than 20 % apart, as the first assertion holds) all fail.
    assert high > 1.2 * low > 0
    assert ours[(True, True, True)] == pytest.approx(high, rel=SECOND_METHOD), \
        f"leakage at A=B=C=1: ours {ours[(True, True, True)]:.5g} nW, second deck {high:.5g} nW"
    assert ours[(False, True, True)] == pytest.approx(low, rel=SECOND_METHOD), \
        f"leakage at A=0, B=C=1: ours {ours[(False, True, True)]:.5g} nW, second deck {low:.5g} nW"


@extracted
def test_nand3_2_pin_capacitance_against_a_second_deck(runs, capsys):
    result, figures, vdd = nand3_2_deck(runs)
    rise, fall = result.capacitance["A"]
    theirs_rise, theirs_fall = 1e12 * figures["pin_up"] / vdd, -1e12 * figures["pin_down"] / vdd
    show(capsys, f"nand3_2 A capacitance at {SLEWS[0]:g} ns and {result.loads[0]:g} pF: rise ours {rise:.5g} pF, "
                 f"second deck {theirs_rise:.5g} pF; fall ours {fall:.5g} pF, second deck {theirs_fall:.5g} pF")

    # At 10 %, a factor of 2 and a charge of the wrong sign fail (the characteriser itself refuses a
    # wrong sign). Rise and fall come out within 1 % of each other, so a swap between them is not seen.
    assert theirs_rise > 0 and theirs_fall > 0
    assert rise == pytest.approx(theirs_rise, rel=SECOND_METHOD), \
        f"A rise_capacitance: ours {rise:.5g} pF, second deck {theirs_rise:.5g} pF"
    assert fall == pytest.approx(theirs_fall, rel=SECOND_METHOD), \
        f"A fall_capacitance: ours {fall:.5g} pF, second deck {theirs_fall:.5g} pF"


@extracted
def test_nand3_2_delay_and_slew_against_a_second_deck(runs, capsys):
    result, figures, vdd = nand3_2_deck(runs)
    tables = result.tables["A"]
    compared = [
        ("delay", "rise", 3, -1, figures["delay_rise"]), ("slew", "rise", 3, -1, figures["slew_rise"]),
        ("delay", "fall", 3, -1, figures["delay_fall"]), ("slew", "fall", 3, -1, figures["slew_fall"]),
        ("delay", "fall", -1, 0, figures["delay_slow"]), ("slew", "fall", -1, 0, figures["slew_slow"]),
    ]
    # At 10 % (or 2 ps on the short delay at the slowest input), a factor of 2, swapped edges (rise
    # and fall lie over 20 % apart at the fourth slew) and slew thresholds of 10 and 90 % fail. At the
    # slowest input the delay follows the input ramp, and a ramp of the slew over 0.8 instead of 0.6
    # moved it from 22 to 43 ps in a run of this deck, so that fails too.
    failures = []
    for figure, edge, i, j, theirs in compared:
        ours = getattr(tables, figure)[edge][i][j]
        theirs *= 1e9
        line = (f"nand3_2 A output {edge} {figure} at {SLEWS[i]:g} ns and {result.loads[j]:g} pF: "
                f"ours {ours:.5g} ns, second deck {theirs:.5g} ns")
        show(capsys, line)
        if abs(ours - theirs) > max(SECOND_METHOD * abs(theirs), 0.002):
            failures.append(line)
    assert figures["delay_rise"] > 1.2 * figures["delay_fall"] and figures["slew_rise"] > 1.2 * figures["slew_fall"]
    assert not failures, "; ".join(failures)


# the search's own load
@extracted
@pytest.mark.parametrize("short", ["inv_4", "nand3_2"])
def test_output_slew_at_max_capacitance(runs, capsys, short):
    result = runs.production(short)
    arc, edge = result.search["arc"]
    for pin in result.spec.inputs:
        only_arc(result, pin)
    slews = {(pin, side): result.tables[pin].slew[side][0][-1] for pin in result.spec.inputs for side in EDGES}
    chosen = slews[(arc.pin, edge)]
    show(capsys, f"{short} at max_capacitance {result.max_capacitance:g} pF and {SLEWS[0]:g} ns: "
                 + ", ".join(f"{pin} {side} {slew:.4g} ns" for (pin, side), slew in slews.items())
                 + f"; the search chose {arc.label} output {edge}")

    # Every pin has one side state in these two cells, so the tables hold each arc's own run. The
    # load is rounded to four digits, so no arc may pass the target by more than 1 %.
    assert chosen == pytest.approx(TARGET_SLEW, rel=0.05), f"{arc.label} output {edge}: {chosen:g} ns"
    over = {key: slew for key, slew in slews.items() if slew > 1.01 * TARGET_SLEW}
    assert not over, f"output slews past {TARGET_SLEW} ns at max_capacitance: {over}"


# inv_4's delay at its largest load against hand arithmetic
@extracted
def test_inv_4_delay_against_the_discharge_integral(runs, capsys):
    result = runs.production("inv_4")
    _, _, vdd, _ = corner_settings(TYPICAL)
    values = {"NETLIST": netlist("inv_4").resolve(),
              "DOWN_SWEEP": f"{vdd:g} {vdd / 2:g} {-vdd / 8:g}", "UP_SWEEP": f"0 {vdd / 2:g} {vdd / 8:g}"}
    names = [f"{side}_{k}" for side in ("down", "up") for k in range(5)]
    currents = runs.deck("inv_4_on_current", values, names)

    # With a 10 ps input the gate is fully on before the output has moved, and at 0.8 pF the load
    # dwarfs the cell's own capacitance, so the output moves as C dV/dt = I(V), with I the on-current
    # at the output voltage V. The 50 % delay is then C times the integral of dV / I(V) over the half
    # swing, taken by Simpson's rule on five DC points of the extracted netlist, with I(k) read k
    # eighths of VDD from the output's starting rail:
    #   t = C x (VDD/8) / 3 x (1/I(0) + 4/I(1) + 2/I(2) + 4/I(3) + 1/I(4)).
    # 0.69 R C with R = VDD / (2 I_on) comes out about a third lower, because such a resistor would
    # start the discharge at twice the on-current.
    load = 1e-12 * result.loads[-1]
    failures = []
    for edge, side in (("fall", "down"), ("rise", "up")):
        samples = [currents[f"{side}_{k}"] for k in range(5)]
        hand = 1e9 * discharge_time(load, samples, vdd / 2)
        ours = result.tables["A"].delay[edge][0][-1]
        line = (f"inv_4 output {edge} at {SLEWS[0]:g} ns and {result.loads[-1]:g} pF: ours {ours:.4g} ns, "
                f"hand {hand:.4g} ns from {', '.join(f'{1e3 * current:.4g}' for current in samples)} mA")
        show(capsys, line)
        # 10 % catches a factor of 2, and a delay read at the output's 40 or 60 % point
        if abs(ours - hand) > SECOND_METHOD * hand:
            failures.append(line)
    assert not failures, "; ".join(failures)


# the arithmetic above, without ngspice
def test_a_missing_netlist_fails_naming_it(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="efslice__inv_4.spice is missing: run make build"):
        netlist("inv_4", tmp_path)


def test_a_present_netlist_is_returned(tmp_path):
    path = tmp_path / "efslice__inv_4.spice"
    path.write_text("* netlist\n", encoding="utf-8")
    assert netlist("inv_4", tmp_path) == path


@pytest.mark.parametrize("ours, reference, limit", [
    (1.0499, 1.0, False), (1.0501, 1.0, True), (0.9501, 1.0, False), (0.9499, 1.0, True),
    (0.0119, 0.01, False), (0.0121, 0.01, True), (0.0081, 0.01, False), (0.0079, 0.01, True)])
def test_worst_error_limits(ours, reference, limit):
    share, _ = worst_error({"a": ours}, {"a": reference})
    assert (share > 1) == limit


@pytest.mark.parametrize("order", [["small", "large"], ["large", "small"]])
def test_worst_error_picks_the_largest_share_in_either_order(order):
    ours = {"small": 1.01, "large": 1.04}
    reference = {"small": 1.0, "large": 1.0}
    share, key = worst_error({key: ours[key] for key in order}, {key: reference[key] for key in reversed(order)})
    assert key == "large" and share == pytest.approx(0.8)


@pytest.mark.parametrize("ours, reference", [({"a": 1.0}, {}), ({}, {"a": 1.0}), ({}, {}),
                                             ({"a": 1.0}, {"b": 1.0})])
def test_worst_error_needs_the_same_entries(ours, reference):
    with pytest.raises(ValueError):
        worst_error(ours, reference)


def test_deck_energy_takes_cv2_off_the_rising_edge_only():
    drawn, standing, span, load, vdd = 1e-12, 1e-6, 1e-9, 0.5e-12, 1.8
    fall = deck_energy(drawn, standing, span, load, vdd, "fall")
    assert fall == pytest.approx(1.8 * (1e-12 - 1e-15) * 1e12)
    assert deck_energy(drawn, standing, span, load, vdd, "rise") == pytest.approx(fall - 0.5 * 1.8 ** 2)


def test_discharge_time_of_a_constant_current():
    assert discharge_time(1e-12, [1e-3] * 5, 0.9) == pytest.approx(0.9e-9)


def test_discharge_time_weights_the_low_currents():
    # 1/I linear from 1 to 2 per mA over 0.9 V on 1 pF averages 1.5 per mA
    currents = [1e-3 / (1 + k / 4) for k in range(5)]
    assert discharge_time(1e-12, currents, 0.9) == pytest.approx(1.35e-9)


@pytest.mark.parametrize("currents", [[1e-3] * 4, [1e-3, 1e-3, 0.0, 1e-3, 1e-3], [1e-3, -1e-3, 1e-3, 1e-3, 1e-3]])
def test_discharge_time_refuses_garbled_currents(currents):
    with pytest.raises(ValueError):
        discharge_time(1e-12, currents, 0.9)
