# dp8, the pitch-matched datapath

dp8 selects one of two 8-bit operands and compares the result with a third. It computes
y = sel ? a : b and registers two flags, eq (y equals c) and zero (y is 0). Every input and both
flags are registered on clk by the kit's sky130_fd_sc_hd__dfxtp_1, so a vector applied before one
rising edge shows on eq and zero after the next. The RTL is `rtl/dp8.v`, and `tests/dp8_tb.v` is its
self-checking testbench.

| Port | Width | Direction | Meaning |
|---|---|---|---|
| clk | 1 | input | register clock |
| a, b | 8 | input | selector operands |
| sel | 1 | input | 1 selects a |
| c | 8 | input | compared with y |
| eq | 1 | output | y == c, registered |
| zero | 1 | output | y == 0, registered |

## Bit slices

Each bit is one slice, exactly one double row (5.44 um) high, and slice i sits in the double row
above slice i - 1. The cells of a slice stand in fixed columns, so a column has the same x in every
slice and the vertical nets (sel_q, sel_n) run straight down the block. A column is as wide as
its cell's LEF SIZE, so a wider cell moves every column to its right. With the current cells a slice
is 41 sites (18.86 um) wide.

| Column | Cell | Sites | x in the slice (sites) | Function |
|---|---|---|---|---|
| left_tap | sky130_fd_sc_hd__tapvpwrvgnd_1, twice | 1 | 0 | taps for the cells left of the block |
| select | efslice__a22oi_2 | 14 | 1 | y_n = !(a & sel \| b & sel_n) |
| tap | sky130_fd_sc_hd__tapvpwrvgnd_1, twice | 1 | 15 | well and substrate taps of both kit rows |
| invert | efslice__inv_4 | 5 | 16 | y = !y_n |
| nand | efslice__nand3_2 | 8 | 21 | t = !(y & c), with B and C both on c |
| xnor | efslice__o21ai_2 | 11 | 29 | e = !((y \| c) & t), which is y XNOR c |
| right_tap | sky130_fd_sc_hd__tapvpwrvgnd_1, twice | 1 | 40 | taps for the cells right of the block |

The slice is wider than the 13.3 um that tapcell leaves between taps, so every slice carries its own
tap column: a kit tap in the lower row (R0) and one in the upper row (MX) at the same x. tapcell
places its own taps only around the block and does not know that the slices' taps serve the cells
beside it, so both outer columns are tap columns as well. No cell edge of the slice lies more than
6.44 um from its nearest tap column, inside the kit's 14 um. The taps are physical instances only,
so they stay out of the netlist and its equivalence proof.

The Sites column above is what the cells' LEFs give today. The description names only each
column's cell and pins, and the generator reads the widths from `cells/NAME/efslice__NAME.lef` and,
for the tap, from the kit's cell LEF in the sky130hd platform
(`$FLOW_HOME/platforms/sky130hd/lef/sky130_fd_sc_hd_merged.lef`, which the placement script reads
too). It stops, naming the file, when a LEF is missing or cannot be read, or when a SIZE is not a
whole number of 0.46 um sites or not one double row (one kit row for the tap) high. It also stops, naming the column and its cell, when
any cell edge lies more than 14 um from its nearest tap column, and when a slice would leave the core
or come closer than one tap width to its left or right edge, where tapcell puts its end caps.

## The eq and zero trees

zero is the AND of the eight y_n, and eq the AND of the eight e. Both trees have the NAND3-NOR2
shape of the lecture's INV-NAND3-NOR2-INV example (ECE4740 Digital VLSI Design, Lecture 12: CMOS
logic sizing). Two nand3_2 cover bits 0 to 5, a nor2_2 joins them, a third three-input NAND takes
that result with bits 6 and 7, and an inv_4 drives the flag's register. In the eq tree that third
NAND is an a21oai_2 with A1 held low by a sky130_fd_sc_hd__conb_1, which leaves !(B1 & B2 & C1).
We use it there so that the block places every row cell of the library, which the routed check
requires. sel_n comes from one more inv_4 on sel_q.

| Instance | Cell | Function |
|---|---|---|
| sel_invert | efslice__inv_4 | sel_n = !sel_q |
| zero_nand_0, zero_nand_1 | efslice__nand3_2 | NAND of y_n over bits 0-2 and 3-5 |
| zero_nor | efslice__nor2_2 | zero_six, bits 0-5 all zero |
| zero_nand_2 | efslice__nand3_2 | !(zero_six & y_n[6] & y_n[7]) |
| zero_invert | efslice__inv_4 | zero_d, into zero_reg |
| eq_nand_0, eq_nand_1 | efslice__nand3_2 | NAND of e over bits 0-2 and 3-5 |
| eq_nor | efslice__nor2_2 | eq_six, bits 0-5 all equal |
| eq_nand_2 | efslice__a21oai_2 | !(e[6] & e[7] & eq_six), A1 tied low |
| eq_invert | efslice__inv_4 | eq_d, into eq_reg |
| tie | sky130_fd_sc_hd__conb_1 | tie_low |

The tree, the registers and the tie are ordinary cells, which global placement puts around the slices.

## Drives against logical effort

We sized the tree with the logical-effort module (`efslice/effort.py`) on dp8's slowest
register-to-register path, with the g and p that the effort bench fitted on the extracted cells. The
path branches three times, so B is well above 2: sel_n drives all eight selectors, y_n drives the
slice's inverter and the zero tree, and y drives both halves of the XNOR. The first release has one
drive of each function, so the table compares the drive we have with the ideal size of every
stage. After the first stage every ideal size lies between 0.2 and 0.5, because one register's D
pin is a light load (H = 0.2), so the tree cells are four to nine times larger than the path needs.
Most of the difference in delay sits in sel_invert, which drives eight a22oi_2 B2 pins. The section
below is printed by the command it names, and `tests/test_datapath_path.py` holds this page equal to
its output.

### Sizing of the critical path

This section is printed by `python -m efslice.datapath.path`.

The table follows the slowest path of dp8 from register to register, 9 stages from sel_q through sel_n, one slice and the eq tree into eq_reg. The pins and nets are walked from sel_invert in the slice description (`efslice/datapath/slices.py`), which gives 24 paths into a register, and the table takes the one whose stages, p + g b h with the chosen drives, add up to the most. g and p are the fitted values of `doc/effort.md`, with p in tau.

Each pin's capacitance is estimated as g x drive x C_unit, where drive is the cell's drive strength in its name (inv_4 is 4, the _2 cells 2) and C_unit is a quarter of inv_4's A capacitance. The branching b of a stage is the capacitance of every pin on its output net over that of the pin on the path, and H is the register's D capacitance over inv_4's A capacitance.

| Capacitance | Value | Source |
|---|---|---|
| inv_4 A | 8.58 fF | charge over swing with the output open, ngspice-45, tt models of sky130A at 25 C and 1.80 V, on cells/inv_4/efslice__inv_4.cdl |
| C_unit | 2.15 fF | a quarter of inv_4 A |
| sky130_fd_sc_hd__dfxtp_1 D | 1.678 fF | capacitance of pin D in the kit's tt Liberty, `sky130_fd_sc_hd__tt_025C_1v80.lib` |

Note that inv_4's capacitance is taken on the schematic netlist, which has none of the wiring of the extracted netlists behind `doc/effort.md`.

| Stage | Cell and pin | g | p | b | Ideal size | Chosen size | Chosen / ideal |
|---|---|---|---|---|---|---|---|
| sel_invert | inv_4 A | 1.00 | 0.78 | 8.00 | 4.00 | 4 | 1.00 |
| slice5_select | a22oi_2 B2 | 1.76 | 4.42 | 1.72 | 0.46 | 2 | 4.38 |
| slice5_invert | inv_4 A | 1.00 | 0.78 | 2.32 | 0.43 | 4 | 9.39 |
| slice5_nand | nand3_2 A | 1.38 | 1.82 | 1.00 | 0.21 | 2 | 9.35 |
| slice5_xnor | o21ai_2 B1 | 1.20 | 3.02 | 1.00 | 0.29 | 2 | 6.98 |
| eq_nand_1 | nand3_2 C | 1.44 | 2.88 | 1.00 | 0.32 | 2 | 6.26 |
| eq_nor | nor2_2 B | 1.70 | 2.57 | 1.00 | 0.30 | 2 | 6.63 |
| eq_nand_2 | a21oai_2 C1 | 1.60 | 3.75 | 1.00 | 0.30 | 2 | 6.60 |
| eq_invert | inv_4 A | 1.00 | 0.78 | 1.00 | 0.49 | 4 | 8.22 |

The path has G = 11.4, B = 31.9 and H = 0.195, so F = G B H = 71.2 and the stage effort f = F^(1/9) = 1.61. Sizes are in drive strengths, the unit of the cell names, and sel_invert's ideal size equals its chosen one because H is taken at its input.

With the ideal sizes the path delay D = P + N f is 35.3 tau, of which P is 20.8 tau. With the chosen drives, where each stage's delay is p + g b h with h from the chosen sizes, D is 41.0 tau, so the fixed drives cost 5.8 tau.

## Netlist, proof and placement

`efslice/datapath/slices.py` describes the block, and `python -m efslice.datapath.block` writes
from it the structural netlist (`flow/dp8/netlist.v`) and our OpenROAD placement script
(`flow/dp8/place.tcl`). `make` keeps both committed copies up to date, and sign-off's rebuilt check
holds them equal to the ones that `make check` writes into `build/dp8/`.

Before anything is placed, Yosys proves the netlist equal to `rtl/dp8.v`
(`python -m efslice.datapath.proof`). Our cells come in through their Verilog models and the kit's
registers and tie through the kit's tt Liberty. The registers of both sides carry the same names, so
`equiv_make` pairs them and `equiv_induct` needs no initial state. A netlist with A1 and B1 of one
bit's a22oi_2 swapped exchanges a and b in that bit and fails the proof, which
`tests/test_datapath_block.py` keeps.

## The flow

`make datapath` runs the pitch-matched flow on OpenROAD in the steps below. The settings are in
`flow/dp8/config.mk`, in the style of an OpenROAD-flow-scripts design config, and each step is a
short script of ours that reads the previous step's database from `build/dp8/`. The flow sources the
sky130hd platform's `make_tracks.tcl`, `pdn.tcl`, `setRC.tcl` and `fastroute.tcl` where they lie.
A check of ours follows three of the steps, and make stops at the first one that fails.

| Step | Script | Writes | Then |
|---|---|---|---|
| floorplan | `flow/dp8/floorplan.tcl` | `1_floorplan.odb`, `1_floorplan.def` | rail check |
| slices | `flow/dp8/place.tcl`, generated | `2_slices.odb`, `placed.def` | pitch checker |
| placement | `flow/dp8/global_place.tcl` | `3_place.odb`, `3_place.def` | pitch checker, tap check |
| routing | `flow/dp8/route.tcl` | `5_route.odb`, `5_route.def` | |
| stream | `python -m efslice.datapath.stream` | `5_route.gds` | sign-off's routed check |

The floorplan runs initialize_floorplan on unithd with efslice_dh as an additional site, then stops
unless the first kit row is R0 and every double row starts on an even kit row. OpenROAD adds the
efslice_dh rows whenever the netlist uses that site, and pdngen takes each of them for one row with
ground below and power above. With the double rows present it would put VDD on the met1 rails at
core bottom + 5.44 (2k + 1) um, which our cells use as ground, and nothing in OpenROAD reports that
short. So the script saves and deletes the double rows, runs pdngen with the platform's grid and
creates the rows again. The rail check (`python -m efslice.datapath.rails`) then reads the DEF and
fails unless every met1 rail at core bottom + 5.44 k um is on the ground net and every one in
between on the power net, taking both nets from the DEF's USE GROUND and USE POWER (VSS and VDD, as
the platform's global_connect names them). Each rail must span the core, and no met1 of another net,
including the met1 of a via from the DEF's VIAS section, may touch it.

The generated placement script creates the slices' taps and places every slice instance FIRM by its
lower-left corner (place_inst -origin puts an MX instance one kit row too high).

The placement step runs tapcell over the rest of the core with the kit tap as its end cap too. The
platform's tapcell staggers its taps between rows, so without end caps the first and last 27 um of
every other row have no tap in that row. Global placement then places the tree, the registers and
the tie at the density that the config states (PLACE_DENSITY 0.5), the pins go on met2 and met3, and
detailed placement and check_placement follow. The pitch checker runs again on the result, which
now holds every kit cell, and the tap check (`python -m efslice.datapath.taps`) fails when any part
of any cell lies more than 14 um from a tap in its own kit row, counting both rows of a double cell.

The routing step fills every gap with the kit's fill_1, fill_2, fill_4 and fill_8. Without them one-
and two-site gaps leave n-well notches and wells with no tap. Global and detailed routing follow on
met1 to met5. The stream step reads the routed DEF with KLayout, with the technology LEF, the kit's
and our cell LEFs and our own layer map (`flow/dp8/layers.map`), and takes every placed cell from
its own GDS (the kit's from the platform, ours from `build/gds/`). It stops when a placed master is
in no GDS, because KLayout would otherwise put the LEF outline in its place.

| Floorplan figure | Value |
|---|---|
| Die | 74.52 x 76.16 um |
| Core | 65.32 x 65.28 um (142 sites by 24 kit rows), lower-left corner at (4.60, 5.44) um |
| Slice block | 18.86 x 43.52 um, lower-left corner at (13.80, 16.32) um, 20 sites and two double rows into the core |

## The routed block

The figures below are from one `make datapath` run on commit 2d619e6 (OpenROAD 26Q2, KLayout
0.30.12, two routing threads, 8 cores). The area by kind is summed by `flow/dp8/route.tcl` from the
masters' sizes, and OpenROAD's own report_design_area agrees with its total without fill
(1693 um2, 40 % of the core).

| Kind | Cells | Area |
|---|---|---|
| ours (efslice__) | 43 | 983.44 um2 |
| kit registers (dfxtp_1) | 27 | 540.52 um2 |
| taps (tapvpwrvgnd_1), 48 in the slices and 84 from tapcell | 132 | 165.16 um2 |
| tie (conb_1) | 1 | 3.75 um2 |
| fill (fill_1 to fill_8) | 367 | 2571.22 um2 |
| core | | 4264.09 um2 |

Before fill the cells use 40 % of the core's rows. Detailed routing ends with a wire length of
1436 um (met1 638 um, met2 754 um, met3 42 um, nothing on met4 and met5), and its violations after
each pass were 24, 5, 9 and 0. The worst distance from any cell to a tap of its own kit row is
13.57 um, after detailed placement and again with the fill.

| Step of `make datapath` | Wall time |
|---|---|
| netlist, placement script and proof | 0.8 s |
| floorplan, rail check and slices | 1.1 s |
| placement, pitch and tap checks | 0.9 s |
| fill, routing and tap check | 7.9 s |
| GDS | 0.8 s |

Sign-off's routed check takes the routed ODB and GDS, runs Magic's and KLayout's DRC and LVS on the
block, and checks that every row cell in it is the cell as now drawn. In `.ci/run` on a clean clone
of commit 2d619e6 it passed in 19 s, with no DRC violation in either deck, 1323 devices matched by
LVS and 570 instances.

## Pitch checker

`python -m efslice.datapath.pitch build/dp8/placed.def` reads the placed DEF and, for the height of
each kit cell, the kit's cell LEF (FLOW_HOME's, or the file given with `--kit-lef`). It takes slice and
column from each instance name (slice3_nand is the nand column of slice 3) and compares the slices
with each other, never with the description. It fails when a cell is off its slice's double row,
when its x is not a whole number of sites from the core origin, or when the cells of one column
differ in x. `make check` runs it on every build, and the slice_widened fault (one slice one site
wider from its second column on) must be caught by its message.

The checker also holds every placed single-height kit cell (the slice taps now, and the registers,
fill and tie once the routed flow places them) to the rails of its kit row. The kit rows alternate
from the first row, which must be R0 (N in the DEF), and are counted from the core origin.

| Kit row | Rails | Orientations that fit |
|---|---|---|
| even (0, 2, ...) | VGND below, VPWR above | N, FN |
| odd (1, 3, ...) | VGND above, VPWR below | FS, S |

A kit cell flipped the other way puts its VPWR strip on a ground rail. check_placement does not
notice this, and neither does the column check when every slice has the same mistake (lower tap MX,
upper tap R0 in all eight slices), so the checker names each such instance. It also fails on a placed
kit cell that is not on a kit row, on a master that is neither ours (efslice__) nor in the kit LEF,
and on a first row that is not N. Our double cells and the kit's few double-height cells are not held
to this rule. The double cells sit on even kit rows, which check_placement and the slice pitch check
already require.
