import dataclasses
from pathlib import Path

import pytest

from efslice.cli import load_layout
from efslice.layout.cell import LayoutError
from efslice.layout.columns import Column, choose_pads, draw, line_edges, low_partners, pads_fit
from efslice.sizing import size_cell, sized_cell
from efslice.spec import load_cell
from efslice.template import load_template

ROOT = Path(__file__).resolve().parent.parent
TRACKS = {"A1": ("li1", 12), "A2": ("li1", 14), "B1": ("li1", 12)}


def o21ai_columns():
    """The o21ai_2 plan at the measured beta, as its script draws it."""
    module = load_layout("o21ai_2")
    captured = {}

    def keep(sized, columns, joins, tracks):
        captured.update(columns=list(columns), joins=joins, tracks=tracks)
        return None

    original = module.draw
    module.draw = keep
    try:
        module.build(sized_cell("o21ai_2"))
    finally:
        module.draw = original
    return captured["columns"], captured["joins"], captured["tracks"]


def test_o21ai_plan_draws():
    columns, joins, tracks = o21ai_columns()
    assert draw(sized_cell("o21ai_2"), columns, joins, tracks).columns == len(columns)


# Diffusion lines

def test_line_edges_reads_each_edge():
    columns = [Column("A", ("VGND", "k")), Column("B", ("k", "Y")), Column("C", None, ("Y", "VPWR"))]
    assert line_edges("cell", columns, "nmos") == {1: "VGND", 2: "k", 3: "Y"}
    assert line_edges("cell", columns, "pmos") == {3: "Y", 4: "VPWR"}


@pytest.mark.parametrize("first, second", [(("VGND", "k"), ("Y", "VGND")), (("Y", "k"), ("VGND", "Y"))])
def test_line_edges_refuses_neighbours_that_disagree(first, second):
    columns = [Column("A", first), Column("B", second)]
    with pytest.raises(LayoutError, match=r"cell: the NMOS line has \w+ and \w+ on edge 2"):
        line_edges("cell", columns, "nmos")


def test_line_edges_refuses_a_one_column_gap():
    columns = [Column("A", ("VGND", "Y")), Column("B", None, ("Y", "VPWR")), Column("C", ("Y", "VGND"))]
    with pytest.raises(LayoutError, match=r"one-column gap at column 2"):
        line_edges("cell", columns, "nmos")


def test_line_edges_takes_a_two_column_gap():
    columns = [Column("A", ("VGND", "Y")), Column("B"), Column("B"), Column("C", ("Y", "VGND"))]
    assert line_edges("cell", columns, "nmos") == {1: "VGND", 2: "Y", 4: "Y", 5: "VGND"}


# Plans that the sizer or the rows refuse

def test_a_gate_too_many_is_named():
    columns, joins, tracks = o21ai_columns()
    index = next(i for i, column in enumerate(columns) if column.gate == "A2" and column.nmos and column.pmos)
    columns[index] = Column("A1", columns[index].nmos, columns[index].pmos)
    with pytest.raises(LayoutError, match=r"efslice__o21ai_2: the plan draws 4 nfet fingers of A1, the sizer gives 3"):
        draw(sized_cell("o21ai_2"), columns, joins, tracks)


def test_an_inner_net_needs_a_join():
    columns, _, tracks = o21ai_columns()
    with pytest.raises(LayoutError, match=r"NMOS net k sits on edges .*; join it in met1 or li1"):
        draw(sized_cell("o21ai_2"), columns, {}, tracks)


def test_a_li1_join_across_the_output_is_refused():
    columns, _, tracks = o21ai_columns()
    with pytest.raises(LayoutError, match=r"the li1 join of k crosses the output at edge \d+"):
        draw(sized_cell("o21ai_2"), columns, {"k": "li1"}, tracks)


def test_an_input_without_a_track_is_named():
    columns, joins, tracks = o21ai_columns()
    with pytest.raises(LayoutError, match=r"input A2 has no channel track"):
        draw(sized_cell("o21ai_2"), columns, joins, {"A1": tracks["A1"], "B1": tracks["B1"]})


@pytest.mark.parametrize("track", [("li1", 11), ("met1", 14)])
def test_a_track_off_the_channel_is_refused(track):
    columns, joins, tracks = o21ai_columns()
    with pytest.raises(LayoutError, match=rf"input A2 cannot run on {track[0]} row {track[1]}"):
        draw(sized_cell("o21ai_2"), columns, joins, dict(tracks, A2=track))


def test_an_nmos_column_beside_the_pmos_joins_a_neighbour():
    columns = [Column("B", ("VGND", "k")), Column("B", ("k", "VGND"), ("Y", "VPWR")), Column("A", None, ("VPWR", "Y"))]
    assert low_partners("cell", columns) == {1: 2}
    assert low_partners("cell", columns[::-1]) == {3: 2}


@pytest.mark.parametrize("columns", [
    [Column("C", ("VGND", "k")), Column("B", ("k", "VGND"), ("Y", "VPWR"))],
    [Column("B", ("k", "VGND"), ("Y", "VPWR")), Column("C", ("VGND", "k"))],
])
def test_an_nmos_column_beside_the_pmos_needs_a_partner(columns):
    with pytest.raises(LayoutError, match=r"cell: NMOS-only column \d \(C\) sits beside the PMOS"):
        low_partners("cell", columns)


def test_tracks_that_cannot_hold_the_contacts_are_refused():
    columns, joins, _ = o21ai_columns()
    crowded = {"A1": ("li1", 12), "A2": ("li1", 13), "B1": ("li1", 12)}
    with pytest.raises(LayoutError, match=r"no placement of the gate contacts fits the channel tracks"):
        draw(sized_cell("o21ai_2"), columns, joins, crowded)


# Gate contact rules, each pair given in both orders

def both_orders(pads):
    return pads_fit(pads, TRACKS) and pads_fit(pads[::-1], TRACKS)


def test_neighbours_two_rows_apart_fit():
    assert both_orders([("A1", 12, 3), ("A2", 14, 4)])


@pytest.mark.parametrize("rows", [(12, 13), (13, 14), (12, 12)])
def test_neighbours_closer_than_two_rows_do_not_fit(rows):
    tracks = {"A1": ("li1", rows[0]), "A2": ("li1", rows[1])}
    pads = [("A1", rows[0], 3), ("A2", rows[1], 4)]
    assert not pads_fit(pads, tracks) and not pads_fit(pads[::-1], tracks)


def test_one_row_needs_a_column_between_contacts():
    assert both_orders([("A1", 12, 3), ("B1", 12, 5)])
    assert not pads_fit([("A1", 12, 3), ("B1", 12, 4)], TRACKS)
    assert not pads_fit([("B1", 12, 4), ("A1", 12, 3)], TRACKS)


def test_a_strap_keeps_a_column_from_other_contacts():
    # A1 runs from column 2 to 6 on row 12; B1 at column 8 clears it, at column 7 it does not
    assert both_orders([("A1", 12, 2), ("A1", 12, 6), ("B1", 12, 8)])
    assert not both_orders([("A1", 12, 2), ("A1", 12, 6), ("B1", 12, 7)])
    assert not both_orders([("A1", 12, 2), ("A1", 12, 6), ("B1", 12, 4)])


def test_one_gate_may_sit_on_neighbouring_columns():
    assert both_orders([("A1", 12, 3), ("A1", 12, 4)])


def test_choose_pads_moves_a_contact_inside_its_run():
    # B1's first column sits beside A1's contact one row away, so B1 takes its second
    columns = [Column("A1"), Column("B1"), Column("B1")]
    tracks = {"A1": ("li1", 12), "B1": ("li1", 13)}
    pads = choose_pads("cell", columns, tracks, set())
    assert [(gate, pad) for gate, _, pad in pads] == [("A1", 1), ("B1", 3)]


def test_choose_pads_skips_a_column_that_stops_short():
    columns = [Column("B1"), Column("B1"), Column("A1")]
    pads = choose_pads("cell", columns, {"A1": ("li1", 12), "B1": ("li1", 14)}, {2})
    assert [(gate, members, pad) for gate, members, pad in pads] == [("B1", [1], 1), ("A1", [3], 3)]


def test_met1_straps_on_neighbouring_rows_may_not_overlap():
    # 0.23 um wires on rows 0.34 um apart leave 0.11 um, under the 0.14 um met1 spacing
    tracks = {"A1": ("met1", 12), "C1": ("met1", 13)}
    overlapping = [("A1", 12, 2), ("A1", 12, 8), ("C1", 13, 4), ("C1", 13, 10)]
    apart = [("A1", 12, 2), ("A1", 12, 5), ("C1", 13, 7), ("C1", 13, 10)]
    assert not pads_fit(overlapping, tracks) and not pads_fit(overlapping[::-1], tracks)
    assert pads_fit(apart, tracks) and pads_fit(apart[::-1], tracks)


def test_met1_straps_on_rows_two_apart_may_overlap():
    tracks = {"A1": ("met1", 12), "C1": ("met1", 14)}
    assert both_orders_with([("A1", 12, 2), ("A1", 12, 8), ("C1", 14, 4), ("C1", 14, 10)], tracks)


def both_orders_with(pads, tracks):
    return pads_fit(pads, tracks) and pads_fit(pads[::-1], tracks)


def a21oai_plan():
    module = load_layout("a21oai_2")
    sized = sized_cell("a21oai_2")
    captured = {}

    def keep(sized, columns, joins, tracks):
        captured.update(columns=list(columns), joins=joins, tracks=tracks)

    original = module.draw
    module.draw = keep
    try:
        module.build(sized)
    finally:
        module.draw = original
    return sized, captured["columns"], captured["joins"], captured["tracks"]


def test_a21oai_with_two_met1_inputs_on_neighbouring_rows_is_refused():
    sized, columns, joins, tracks = a21oai_plan()
    crowded = dict(tracks, A1=("met1", 12), C1=("met1", 13))
    with pytest.raises(LayoutError, match=r"no placement of the gate contacts fits the channel tracks"):
        draw(sized, columns, joins, crowded)


def test_a21oai_plan_draws_with_a_strap_under_the_gate_row():
    sized, columns, joins, tracks = a21oai_plan()
    assert tracks["A1"] == ("li1", 12, 11)
    assert draw(sized, columns, joins, tracks).columns == len(columns)


@pytest.mark.parametrize("track", [("li1", 13, 11), ("li1", 12, 10), ("met1", 12, 11)])
def test_a_strap_off_its_contact_row_is_only_taken_under_row_12(track):
    sized, columns, joins, tracks = a21oai_plan()
    with pytest.raises(LayoutError, match=rf"input A1 cannot join its {track[0]} contacts on row {track[1]} "
                                          rf"with a strap on row {track[2]}"):
        draw(sized, columns, joins, dict(tracks, A1=track))


def test_tall_pmos_contacts_under_the_strap_are_refused():
    sized, columns, joins, tracks = a21oai_plan()
    for port in ("A1", "B1", "B2", "C1"):
        count, _ = sized.finger_split[("p", port)]
        sized.finger_split[("p", port)] = (count, 2.3)
    with pytest.raises(LayoutError, match=r"the li1 of the PMOS contact on edge \d+ comes \d+ nm too close "
                                          r"to the strap of A1 on row 11"):
        draw(sized, columns, joins, tracks)


def test_an_empty_column_is_named():
    columns, joins, tracks = o21ai_columns()
    columns.insert(3, Column(columns[3].gate))
    with pytest.raises(LayoutError, match=rf"column 4 \({columns[3].gate}\) has neither NMOS nor PMOS"):
        draw(sized_cell("o21ai_2"), columns, joins, tracks)


def test_a_cut_search_says_so(monkeypatch):
    columns, joins, _ = o21ai_columns()
    crowded = {"A1": ("li1", 12), "A2": ("li1", 13), "B1": ("li1", 12)}
    monkeypatch.setattr("efslice.layout.columns.PAD_CHOICES_MAX", 1)
    with pytest.raises(LayoutError, match=r"stopped after 1 choices with none fitting .*the rest were not tried"):
        draw(sized_cell("o21ai_2"), columns, joins, crowded)


def test_a_whole_search_says_how_many_it_tried():
    columns, joins, _ = o21ai_columns()
    crowded = {"A1": ("li1", 12), "A2": ("li1", 13), "B1": ("li1", 12)}
    with pytest.raises(LayoutError, match=r"no placement of the gate contacts fits the channel tracks \(all \d+ tried\)"):
        draw(sized_cell("o21ai_2"), columns, joins, crowded)


# Width steps on a shared diffusion edge

def unpaired(short, beta=3.38):
    spec = dataclasses.replace(load_cell(ROOT / "cells" / short / "spec.toml"), equal_fingers={})
    return size_cell(spec, beta, load_template())


def test_o21ai_without_equal_fingers_is_refused():
    columns, joins, tracks = o21ai_columns()
    with pytest.raises(LayoutError, match=r"efslice__o21ai_2: pfet B1 \(1.42 um\) in column 3 and pfet A2 "
                                          r"\(1.89 um\) in column 4 share diffusion edge 4 with different widths"):
        draw(unpaired("o21ai_2"), columns, joins, tracks)


def test_a21oai_without_equal_fingers_is_refused():
    # the wider finger on the left this time
    with pytest.raises(LayoutError, match=r"efslice__a21oai_2: pfet A1 \(1.89 um\) in column 2 and pfet C1 "
                                          r"\(1.42 um\) in column 3 share diffusion edge 3 with different widths"):
        load_layout("a21oai_2").build(unpaired("a21oai_2"))


@pytest.mark.parametrize("width", [1.88, 1.90])
def test_a_step_of_ten_nm_is_refused(width):
    columns, joins, tracks = o21ai_columns()
    sized = sized_cell("o21ai_2")
    sized.finger_split[("p", "B1")] = (2, width)
    with pytest.raises(LayoutError, match=rf"pfet B1 \({width:.2f} um\) in column 3 and pfet A2 \(1.89 um\)"):
        draw(sized, columns, joins, tracks)


def test_a_step_on_the_nmos_line_is_refused():
    columns, joins, tracks = o21ai_columns()
    sized = sized_cell("o21ai_2")
    sized.finger_split[("n", "A1")] = (3, 0.55)
    with pytest.raises(LayoutError, match=r"nfet A2 \(0.56 um\) in column \d+ and nfet A1 \(0.55 um\) in column \d+ "
                                          r"share diffusion edge"):
        draw(sized, columns, joins, tracks)
