import contextlib
import dataclasses
import io
import re
from pathlib import Path

import pytest

from efslice import spice
from efslice.datapath import path, slices
from efslice.datapath.path import PathError
from efslice.effort import Stage

CASES = Path(__file__).parent / "cases" / "path"
C_INV_4 = 8e-15
C_REGISTER = 1.6e-15

# typed from the slice description, slice 5 into pin C of eq_nand_1 and pin B of eq_nor
NINE = [
    ("sel_invert", "efslice__inv_4", "A"),
    ("slice5_select", "efslice__a22oi_2", "B2"),
    ("slice5_invert", "efslice__inv_4", "A"),
    ("slice5_nand", "efslice__nand3_2", "A"),
    ("slice5_xnor", "efslice__o21ai_2", "B1"),
    ("eq_nand_1", "efslice__nand3_2", "C"),
    ("eq_nor", "efslice__nor2_2", "B"),
    ("eq_nand_2", "efslice__a21oai_2", "C1"),
    ("eq_invert", "efslice__inv_4", "A"),
    ("eq_reg", "sky130_fd_sc_hd__dfxtp_1", "D"),
]


def cdl(short):
    return path.CELLS / short / f"efslice__{short}.cdl"


# walk
def test_walk_finds_every_path_into_a_register():
    found = path.walk(path.netlist())
    # per bit: into zero_reg through y_n, and into eq_reg through y to nand and xnor or to xnor alone
    assert len(found) == 24
    assert {pin.instance for pins in found for pin in pins[-1:]} == {"eq_reg", "zero_reg"}
    assert max(len(pins) for pins in found) == len(NINE)


def test_slowest_path_is_the_table_path():
    nets = path.netlist()
    found, _ = path.slowest(nets, path.walk(nets), path.read_efforts(), C_INV_4, C_REGISTER)
    assert [(pin.instance, pin.master, pin.pin) for pin in found] == NINE
    path.check_path(found)


def test_slowest_path_off_the_table_path_fails(monkeypatch):
    gates = slices.gates()

    def swapped():
        for gate in gates:
            if gate.name == "eq_nand_1":
                gate = dataclasses.replace(gate, pins={**gate.pins, "A": gate.pins["C"], "C": gate.pins["A"]})
            yield gate

    monkeypatch.setattr(slices, "gates", lambda: tuple(swapped()))
    nets = path.netlist()
    found, _ = path.slowest(nets, path.walk(nets), path.read_efforts(), C_INV_4, C_REGISTER)
    with pytest.raises(PathError, match="slice3_xnor B1 -> eq_nand_1 C -> eq_nor B"):
        path.check_path(found)


@pytest.mark.parametrize("order", [1, -1])
def test_slowest_of_two_paths_in_either_order(order):
    # two inv_4 stages into a register beat one, whichever the description lists first
    inv = "efslice__inv_4"
    ends = [("short_reg", slices.REGISTER, {"CLK": "clk", "D": "n1", "Q": "x"}),
            ("extra", inv, {"A": "n1", "Y": "n2"}),
            ("long_reg", slices.REGISTER, {"CLK": "clk", "D": "n2", "Q": "z"})]
    nets = path.netlist([("sel_invert", inv, {"A": "q", "Y": "n1"}), *ends[::order]])
    paths = path.walk(nets)
    assert len(paths) == 2
    found, sizing = path.slowest(nets, paths, path.read_efforts(CASES / "effort.md"), C_INV_4, C_REGISTER)
    assert [pin.instance for pin in found] == ["sel_invert", "extra", "long_reg"]
    other = path.size_path(nets, next(p for p in paths if p is not found), path.read_efforts(CASES / "effort.md"),
                           C_INV_4, C_REGISTER)
    assert sum(sizing.delays) > sum(other.delays)


# g, p and branching from a made-up effort page
def made_up_sizing(page=CASES / "effort.md"):
    # the made-up page has rows for slice 0's path into eq_reg, the first nine-stage path of the walk
    nets = path.netlist()
    found = next(pins for pins in path.walk(nets) if len(pins) == 10)
    assert [pin.instance for pin in found[1:3]] == ["slice0_select", "slice0_invert"]
    return path.size_path(nets, found, path.read_efforts(page), C_INV_4, C_REGISTER)


def test_branching_and_sizes_from_the_made_up_page():
    sizing = made_up_sizing()
    b = [stage.b for stage in sizing.path.stages]
    assert b[0] == 8
    # y_n: inv_4 A and nand3_2 A; y: nand3_2 A and o21ai_2 A1
    assert b[1] == pytest.approx((1.0 * 4 + 1.5 * 2) / (1.0 * 4), rel=1e-12)
    assert b[2] == pytest.approx((1.5 * 2 + 2.0 * 2) / (1.5 * 2), rel=1e-12)
    assert b[3:] == [1] * 6
    assert sizing.path.H == pytest.approx(C_REGISTER / C_INV_4, rel=1e-12)

    # sel_invert drives f x 4 / b of a22oi_2 B2, whose g is 2
    assert sizing.path.sizes[:2] == pytest.approx((4, sizing.path.f * 4 / 8 / 2), rel=1e-12)
    assert sizing.drives == (4, 2, 4, 2, 2, 2, 2, 2, 4)


def test_chosen_delays_by_hand():
    stages = (Stage("one", 1, 1, 3), Stage("two", 2, 2, 1))
    # h = (2 x 2) / (1 x 4) = 1, then 8 / (2 x 2) = 2
    assert path.chosen_delays(stages, (4, 2), 8) == pytest.approx((1 + 1 * 3 * 1, 2 + 2 * 1 * 2), rel=1e-12)


B2_ROW = "| a22oi_2 | B2 | A1 high, A2 low, B1 high | 2.00 | 2.00 | 2.00 | 4.00 | 4.00 | 4.00 | 0.00 |\n"


@pytest.mark.parametrize("old, new, message", [
    (B2_ROW, "", "no row for a22oi_2 B2 (slice0_select)"),
    (B2_ROW, B2_ROW * 2, "a second row for a22oi_2 B2"),
    ("| 1.75 | 2.00 | 2.00 | 1.50 |", "| 1.75 | 2.00 | 2.00 | 1,50 |", "g or p of nor2_2 A is not a number"),
    ("| B low | 1.67 |", "| B low |", "9 cells, not 10"),
    ("| Cell | Input |", "| Cell | Pin |", "0 table headers"),
], ids=["missing_row", "second_row", "garbled_value", "short_row", "no_header"])
def test_broken_effort_page_fails(tmp_path, old, new, message):
    text = (CASES / "effort.md").read_text(encoding="utf-8")
    assert text.count(old) == 1
    page = tmp_path / "effort.md"
    page.write_text(text.replace(old, new), encoding="utf-8")
    with pytest.raises(PathError, match=re.escape(message)):
        made_up_sizing(page)


# Liberty
def test_register_capacitance_of_the_kit():
    # read off the file: cell sky130_fd_sc_hd__dfxtp_1, pin D, capacitance : 0.0016780000 pF
    assert path.liberty_capacitance(Path(spice.pdk_root()) / path.LIBERTY) == pytest.approx(1.678e-15, rel=1e-9)


def test_register_capacitance_of_the_case():
    # dfxtp_2's D, CLK and fall_capacitance all lie elsewhere
    assert path.liberty_capacitance(CASES / "register.lib") == pytest.approx(1.678e-15, rel=1e-9)


@pytest.mark.parametrize("old, new, message", [
    ('cell ("sky130_fd_sc_hd__dfxtp_1")', 'cell ("sky130_fd_sc_hd__dfxtp_4")',
     "0 groups of cell sky130_fd_sc_hd__dfxtp_1"),
    ('pin ("D") {\n            capacitance : 0.0016780000', 'pin ("DE") {\n            capacitance : 0.0016780000',
     "has 0 groups of pin D"),
    ("capacitance : 0.0016780000;", "capacitance : 0.00167800x0;", "capacitance '0.00167800x0' is not a number"),
    ("capacitance : 0.0016780000;", "capacity : 0.0016780000;", "has 0 capacitance attributes"),
    ("        }\n    }\n}\n", "        }\n", "the group is not closed"),
    ('capacitive_load_unit(1.0000000000, "pf");', "", "0 capacitive_load_unit lines"),
    ('"pf"', '"pv"', "is not a capacitance unit"),
], ids=["no_cell", "no_pin", "garbled_value", "no_capacitance", "unclosed", "no_unit", "wrong_unit"])
def test_broken_liberty_fails(tmp_path, old, new, message):
    text = (CASES / "register.lib").read_text(encoding="utf-8")
    assert text.count(old) == 1
    liberty = tmp_path / "register.lib"
    liberty.write_text(text.replace(old, new), encoding="utf-8")
    with pytest.raises(PathError, match=re.escape(message)):
        path.liberty_capacitance(liberty)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(PathError, match="nokit.lib: cannot be read"):
        path.liberty_capacitance(tmp_path / "nokit.lib")


# inv_4's capacitance from a recorded session
OUTPUT = "supply = 1.8\nq_rise = -1.54577E-14\nq_fall = 1.54452E-14\n"


def test_capacitance_from_recorded_output():
    assert path.capacitance_from_output(OUTPUT, 1.8) == pytest.approx((1.54577 + 1.54452) * 1e-14 / 2 / 1.8, rel=1e-12)


@pytest.mark.parametrize("old, new, message", [
    ("q_fall = 1.54452E-14\n", "", "ngspice output lacks q_fall"),
    ("q_fall = 1.54452E-14", "q_fall = 1.54452E-14x", "q_fall = '1.54452E-14x' is not a number"),
    ("supply = 1.8", "supply = 1.6", "the deck ran at 1.6 V, not at the corner's 1.8 V"),
    ("q_rise = -1.54577E-14", "q_rise = 1.54577E-14", "input charge has the wrong sign"),
], ids=["missing", "garbled", "supply", "sign"])
def test_broken_output_fails(old, new, message):
    with pytest.raises(PathError, match=re.escape(message)):
        path.capacitance_from_output(OUTPUT.replace(old, new), 1.8)


# the command, and a second deck on the schematic at tt
@pytest.fixture(scope="module")
def printed(tmp_path_factory):
    output = io.StringIO()
    with contextlib.redirect_stdout(output):
        code = path.main(["--folder", str(tmp_path_factory.mktemp("path"))])
    assert code == 0
    return output.getvalue()


@pytest.fixture(scope="module")
def second_deck(tmp_path_factory):
    folder = tmp_path_factory.mktemp("y_n_pins")
    values = {"@PDK_ROOT@": spice.pdk_root(), "@INV_4@": str(cdl("inv_4")), "@NAND3_2@": str(cdl("nand3_2"))}
    text = (CASES / "y_n_pins.sp").read_text(encoding="utf-8")
    for placeholder, value in values.items():
        assert text.count(placeholder) == 1, placeholder
        text = text.replace(placeholder, value)
    (folder / ".spiceinit").write_text("set num_threads=1\n", encoding="utf-8")
    deck = folder / "y_n_pins.sp"
    deck.write_text(text, encoding="utf-8")
    return spice.parse_figures(spice.run_ngspice(deck), ["vinv_cin", "vnand_cin"])


def test_command_prints_the_section(printed):
    lines = printed.splitlines()
    assert lines[0] == "## Sizing of the critical path"
    assert f"`{path.COMMAND}`" in lines[2]
    rule = lines.index("|---|---|---|---|---|---|---|---|")
    assert lines[rule - 1] == "| Stage | Cell and pin | g | p | b | Ideal size | Chosen size | Chosen / ideal |"
    rows = [[cell.strip() for cell in line.split("|")[1:-1]] for line in lines[rule + 1:rule + 10]]
    assert lines[rule + 10] == ""
    assert [row[:2] for row in rows] == [[name, f"{master.removeprefix('efslice__')} {pin}"]
                                        for name, master, pin in NINE[:-1]]
    assert rows[0][4:] == ["8.00", "4.00", "4", "1.00"]
    assert "| sky130_fd_sc_hd__dfxtp_1 D | 1.678 fF |" in printed
    assert re.search(r"D is \d+\.\d tau, so the fixed drives cost -?\d+\.\d tau\.$", printed)


def test_inv_4_capacitance_against_the_second_deck(printed, second_deck):
    value = re.search(r"^\| inv_4 A \| (\d+\.\d\d) fF \|", printed, re.MULTILINE)
    assert value and float(value.group(1)) * 1e-15 == pytest.approx(second_deck["vinv_cin"], rel=0.01)


def test_branching_at_y_n_against_measured_capacitance(second_deck):
    nets = path.netlist()
    found = next(pins for pins in path.walk(nets) if pins[1].instance == "slice0_select")
    estimated = path.size_path(nets, found, path.read_efforts(), C_INV_4, C_REGISTER).path.stages[1].b
    measured = (second_deck["vinv_cin"] + second_deck["vnand_cin"]) / second_deck["vinv_cin"]
    assert estimated == pytest.approx(measured, rel=0.15), \
        f"b at y_n estimated {estimated:.3f} against {measured:.3f} from measured capacitance"

    # nand3_2 A taken at twice or half its size lies well away, and so does b doubled
    off_path = measured - 1
    for wrong in (1 + 2 * off_path, 1 + off_path / 2, 2 * measured):
        assert wrong != pytest.approx(estimated, rel=0.15)


def test_design_page_holds_the_printed_section(printed):
    page = (path.ROOT / "doc" / "datapath.md").read_text(encoding="utf-8")
    assert printed.replace("## Sizing", "### Sizing", 1) in page, \
        "doc/datapath.md differs from the output of python -m efslice.datapath.path"
