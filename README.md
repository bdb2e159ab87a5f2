# efslice

efslice is a small library of double-height complex-gate cells for SKY130 and
an 8-bit pitch-matched datapath built from them, placed and routed by
OpenROAD. A cell is two
sky130_fd_sc_hd rows stacked with the upper one flipped, so both outer rails
carry VGND and one n-well is shared across the middle VPWR rail. Cells sit on
their own site, `efslice_dh` (0.46 x 5.44 um), and abut the kit's cells and taps.

Every cell starts from a short spec in `cells/NAME/spec.toml`. The sizer turns
the spec into transistor widths using the p/n ratio (beta) that our own bench
measures, the CDL writer gives the schematic, and a laygo2 script per cell
draws the layout. The LEF is written from the drawn shapes.

## Set-up and use

Two commands do all the work on a fresh machine:

| Command | What it does |
|---|---|
| `make` | creates `.venv`, then builds every cell's GDS (in `build/gds/`), CDL, LEF and Verilog, copies the views into `cells/NAME/`, writes dp8's netlist and placement script into `flow/dp8/`, runs dp8's flow to a routed GDS in `build/dp8/`, characterises every cell at tt and ss into `lib/`, writes the Verilog delays from the new tt Liberty, and writes the effort page `doc/effort.md` from the extracted cells |
| `make check` | the tests, a fresh beta measurement against `sizing/beta.toml`, the views, extracted netlists and Liberty rebuilt into `build/`, our poly.7 check on every cell's GDS, the characteriser's own checks on the extracted netlists, dp8 proved, placed, routed and streamed with its own checks, the effort bench on the cells' extraction, then `signoff run signoff/efslice.toml` |

`make cell CELL=nand3_2` rebuilds one cell while working on it, and `make gds`
redraws every cell's GDS alone. `make characterise` runs the characteriser on
the netlists that `make extract` (`signoff extract`) left in `build/extracted/`. `make datapath` writes dp8's netlist and
placement script into `build/dp8/`, proves the netlist equal to `rtl/dp8.v`,
and runs the pitch-matched flow with OpenROAD into `build/dp8/5_route.odb` and
KLayout into `build/dp8/5_route.gds` (see `doc/datapath.md`). `make effort` runs the effort bench into
`build/effort/`. A layout fault's build runs `make gds`, or
`.venv/bin/python -m efslice layout CELL` for a fault in one cell (a21oai_swap).
The slice_widened fault runs `make dp8_place pitch` on its copy, which rewrites
the placement script, makes the floorplan, places the slices again and runs the
pitch checker.
`.ci/run` installs what CI needs and runs `make check`.

efslice supports Python 3.11 only. `make` and `.ci/run` stop with a message
that names the Python they found when it is another version.

The machine must have the sign-off command `signoff`, with the tools it calls
(Magic, Netgen, KLayout, ngspice), Yosys, Icarus Verilog, OpenROAD with the
OpenROAD-flow-scripts sky130hd platform under `$FLOW_HOME` (default
`/opt/orfs/flow`), and the SKY130 kit under `$PDK_ROOT`
(default `/opt/pdk`). Only a last line of `SIGNOFF PASS` from `signoff run` means
that the library is signed off. `SIGNOFF OPEN` means that everything that failed
is listed in `signoff/pending`, which is the one list of what is not met or not
built yet.

## Cells

| Cell | Function | Sites | Area (um2) | sky130_fd_sc_hd cell | Kit area (um2) |
|---|---|---|---|---|---|
| efslice__inv_4 | Y = !A | 5 | 12.51 | inv_4 | 6.256 |
| efslice__nand3_2 | Y = !(A & B & C) | 8 | 20.02 | nand3_2 | 10.010 |
| efslice__nor2_2 | Y = !(A \| B) | 8 | 20.02 | nor2_2 | 6.256 |
| efslice__a22oi_2 | Y = !(A1 & A2 \| B1 & B2) | 14 | 35.03 | a22oi_2 | 12.512 |
| efslice__o21ai_2 | Y = !((A1 \| A2) & B1) | 11 | 27.53 | o21ai_2 | 8.758 |
| efslice__a21oai_2 | Y = !((A1 \| B1 & B2) & C1) | 18 | 45.04 | o211ai_2 (no exact match) | 12.512 |

Our cells are sized so that every pull-down and pull-up path matches the
reference inverter times the drive, with the measured beta. The kit's cells are
not, so ours are larger at the same name. Kit areas are from its tt Liberty, and
ours are the `area_um2` figures of `signoff run signoff/efslice.toml`.

## Sizing

The sizer holds every pull-down and pull-up path of a cell at the resistance of
the reference inverter (nfet 0.42 um, pfet beta x 0.42 um), times the drive.
beta comes from our p/n bench (`benches/pn_ratio/`) and is committed in
`sizing/beta.toml`. It is the ratio of the pfet's and the nfet's effective
resistances, each taken as the slope of 50 % delay between loads of 20 and
40 fF, and comes out at 3.38 at tt. The saturation-current ratio, 3.27, is the
cross-check (ratio 1.032). CI measures beta again and fails when the committed
value lies more than 3 % away or the two methods disagree by more than a factor
of 1.25 either way.

At real slews an inverter sized this way rises about 25 % slower than it falls:
82.6 against 66.0 ps for 100 ps input ramps into four copies of itself, from the
run recorded in `sizing/beta.toml`.

A spec may fix a device's width in `[widths.pull_down]` or `[widths.pull_up]`,
in widths of the reference device of the same kind. The sizer keeps such a
device fixed and sizes the free devices of each path into what is left of R.
It stops, naming the path, when the fixed devices leave no budget or a path
still lies above R (nand3_2 with A = 1 fails, A = 2 gives B = C = 4).

Fingers that share a diffusion edge must be equally wide (see poly.7 below), so a
spec can pair two devices in `[equal_fingers]`. The sizer then raises the narrower
fingers of the pair to the width of the wider ones, and each device keeps its finger
count. o21ai_2 pairs the pfets of B1 and A2, and a21oai_2 those of C1 and A1, so at the
measured beta B1 and C1 are drawn as two 1.89 um fingers where the sizer asks for two of
1.42 um. A fixed width override would not do, because the finger counts change with beta.
At 2.5 and 4.5 the sizer's own widths are already equal, while a fixed B1 of 1.3334
reference widths would give 2 x 1.40 um beside 2.10 um at 2.5 and 3 x 1.68 um beside
1.89 um at 4.5.

The drive bench (`benches/drive/`) checks the sized cells on the extracted
netlists. It measures every arc's effective resistance in its slowest side state
against inv_4 scaled to the cell's drive, and sign-off runs it at tt and ss
as the `drive_*` spec rows.

## Logical effort

`python -m efslice.effort` computes a path's efforts G, B, H and F, the stage
effort f and each stage's input capacitance and size, from g, p and b given per
stage, so that the lecture's values and our measured ones can both be used. For
the INV-NAND3-NOR2-INV path of ECE4740 Digital VLSI Design, Lecture 12 ("Example
1: optimize delay") with H = 5 and the lecture's g it gives F = 13.89 (125/9),
f = 1.930 and stage inputs 1, 1.930, 2.236 and 2.590. `tests/test_effort.py`
recomputes these in closed form.

The effort bench (`benches/effort/`) fits g and p of every input of every cell
from ngspice on the extracted netlists, and `doc/effort.md` sets them beside the
lecture's. The lecture's values are worked on our own networks at its p/n ratio
of 2 and at our measured beta. They are reported and never used as pass marks.

## Liberty

`efslice characterise` writes `build/lib/CORNER/efslice__CORNER.lib` for
tt_025C_1v80 and ss_100C_1v60 from ngspice on the netlists that `signoff
extract` writes, with the kit's combined models. Each cell and corner is one
ngspice session in pipe mode, so the models load once, and the sessions run side
by side on every core. Tables are 7 x 7, on the kit's hd slew index and a
geometric load index from 0.5 fF per unit of drive up to `max_capacitance`, the
load at which the cell's slowest arc gives a 1.5 ns output slew at tt with a
10 ps input. Every input is run in every side state that lets it move the
output, and the delay and transition tables hold the slowest at each point. Energy is given for every side
state, each in its own `internal_power` group with a `when`. `make build`
writes these files, and only `make` copies them to `lib/`, where sign-off's
rebuilt check compares them with the next build. `doc/characterisation.md`
describes the method and its checks.

The Verilog models get their `specify` delays from the committed tt Liberty, at
0.05 ns input slew on the fourth load of each table, so `make` rewrites them
after it copies the Liberty.

## Datapath

dp8 (`rtl/dp8.v`) selects y from a or b and registers two flags, y == c and
y == 0. Its pitch-matched version is eight bit slices of our cells, each one
double row high with three kit tap columns, and an eq and a zero tree built on
the NAND3-NOR2 path. `efslice/datapath/slices.py` describes it, and
`make datapath` writes the netlist and placement script from that description,
proves the netlist equal to the RTL with Yosys, and runs our OpenROAD flow
(`flow/dp8/`, one config and a short script per step) from the floorplan to a
routed block, which KLayout streams to GDS with every cell taken from its own
GDS. Four checks of ours stop the flow:

| Check | Runs on | Fails when |
|---|---|---|
| `python -m efslice.datapath.rails` | the floorplan with its power grid | a met1 rail at core bottom + 5.44 k um is not the ground net, one between them is not the power net, or met1 of another net (a via's too) touches a rail |
| `python -m efslice.datapath.pitch` | the placed slices, and again after detailed placement | a slice cell is off its double row or the site grid, a column's cells differ in x, or a kit cell's orientation does not suit its kit row |
| `python -m efslice.datapath.taps` | the detailed placement, and again with the fill | any part of any cell lies more than 14 um from a tap in its own kit row |
| `python -m efslice.datapath.stream` | the routed DEF | a placed master is in no GDS |

The rail check exists because pdngen, run with our double rows present, puts
VDD on every other outer rail, which our cells use as ground. The flow deletes
the double rows while pdngen runs and creates them again after. Sign-off's
routed check then runs DRC and LVS on the routed GDS and holds it to every row
cell as now drawn. `python -m efslice.datapath.path` prints the sizing table of
the slowest path. `doc/datapath.md` explains the slices, the trees, the flow,
the table and the block's figures.

## Known misses

Tests that fail today stay in the suite and are listed in
`tests/known_misses.toml` with their reason and the text that their failed
assertion must hold (`says`). pytest reports them as misses, and fails when a
listed case starts to pass so that the list stays true. Only a failed assertion
whose message holds that text counts as the miss. A listed case that fails for
another reason, or crashes (for example on a missing model library), fails the
run, and so does an entry whose test file, function or parameter is gone.

## Layout conventions

Each cell's script (`cells/NAME/layout.py`) takes its columns, legs and finger
widths from the sizer, places fingers and contacts on laygo2's placement grid
by index, and draws li1 and met1 wires on its routing grids. A new beta redraws
the cell. A finger under the width floor, over the finger ceiling, or more
fingers per leg than the script's plan can hold stops the build with an error
that names the cell, the device and the limit.

| Item | Value |
|---|---|
| Poly columns | on the li1 tracks x = 0.23 + 0.46 i, one site in from each edge |
| Diffusion contacts and drain straps | on the site edges between columns |
| NMOS fingers | 0.65 um at most, lower row from y = 0.235 um, upper row mirrored |
| PMOS fingers | one diffusion across the middle rail, centred on it, 2.47 um at most |
| Gate contacts | inv_4, nand3_2 and nor2_2: in the bands between NMOS and PMOS; the complex gates: above the PMOS, on li1 tracks 12 to 14 |
| Pins | li1, each with at least one shape centred on a track |

The complex gates (a22oi_2, o21ai_2 and a21oai_2) draw every NMOS finger in the
lower row and leave the upper NMOS row empty. Each band between NMOS and PMOS
holds one gate-contact row at most once the PMOS fingers are 1.89 um wide, and
these cells have NMOS inner nodes on three or more devices that must be joined
across the output. The empty row gives the gates a channel of three contact
rows instead. Their scripts state a plan of columns (each column's gate and the
nets beside its NMOS and PMOS fingers), and the shared drawer
(`efslice/layout/columns.py`) draws it:

| Track row | Holds |
|---|---|
| 1 | NMOS contacts |
| 2 | NMOS inner nets joined in met1 |
| 3 | NMOS inner nets joined in li1, which may not cross the output |
| 4 | output strap, met by NMOS and PMOS output contacts |
| 10 | PMOS inner nets, met1 |
| 11 | li1 strap of one input whose contacts sit on row 12, reached by a stub from each contact |
| 12 to 14 | gate contacts, one row for each input, joined in li1 on their own row or on row 11 |

An NMOS-only column next to the PMOS end stops below the PMOS and shares the
poly of a neighbour with the same gate. Gate contacts of different inputs on
neighbouring columns sit two rows apart, so their poly pads keep 0.21 um.
An input may still be joined in met1 on row 12 or 13, but met1 wires on
neighbouring rows stand only 0.11 um apart, so the drawer refuses two that
overlap. None of the current plans uses met1 in the channel, because a met1 strap
covers the other inputs' li1 on its row (see Pin access below).

A pin's access shape is a strap centred on a track (vertical on an x track,
horizontal on a y track) or a pad centred on both. A strap is at least 0.34 um
long and holds a 0.17 um contact centred on a track crossing, and a shorter
shape counts as a pad. Sign-off does not judge this, so `efslice build` checks
the LEF of every cell it writes (`python -m efslice.pin_grid LEF...` runs the
same check alone).

## poly.7 on P diffusion

Two fingers that share a diffusion edge sit 0.31 um apart (gate edge to gate edge), which
cannot hold the 0.25 um source/drain length that poly.7 wants beside each gate where the
diffusion steps in width. So the column drawer (`efslice/layout/columns.py`) refuses a plan
with fingers of different widths on one shared edge, naming the cell, both devices and the
columns.

Sign-off's DRC does not judge poly.7 on our PMOS. Magic's sky130A tech file applies it to
pfet, scpfet and ppu but not to pfethvt, and sign-off's KLayout deck has no poly.7. The
pending row `library:drc:poly_7` stays open for that, and our own check stands in for
P diffusion: `make poly7` (a stage of `make check`) runs `python -m efslice.poly7` on every
cell's GDS. For every gate in P diffusion, of any threshold type, it asks that P diffusion
cover the 0.25 um strip beside each source/drain edge along the gate's whole width. NMOS
stays with sign-off, whose Magic deck applies poly.7 to nfet.

As a second method, the kit's full KLayout deck (`sky130A.lydrc`) was run once on a copy
with its front-end section switched on (`FEOL = true`), on each built cell:

| Cell | Ours, first drawn | Kit deck, first drawn | Ours, now | Kit deck, now |
|---|---|---|---|---|
| inv_4 | 0 | 0 | 0 | 0 |
| nand3_2 | 0 | 0 | 0 | 0 |
| nor2_2 | 0 | 0 | 0 | 0 |
| a22oi_2 | 0 | 0 | 0 | 0 |
| o21ai_2 | 2 | 2 | 0 | 0 |
| a21oai_2 | 4 | 4 | 0 | 0 |

Both methods placed the first-drawn violations at the same spots, where a 1.89 um finger met a
1.42 um one. The kit deck reported no other rule on any cell. The redraw kept both cells at
their sites (o21ai_2 11, a21oai_2 18). Their least rising drive ratio fell to 0.75 (B1 and C1,
whose pfets are now a third wider), inside the specification's 0.60 to 1.10:

| Cell | Corner | Fall, first drawn | Fall, now | Rise, first drawn | Rise, now |
|---|---|---|---|---|---|
| o21ai_2 | tt | 0.845 to 0.847 | 0.845 to 0.847 | 1.003 to 1.028 | 0.750 to 1.027 |
| o21ai_2 | ss | 0.921 to 0.923 | 0.920 to 0.923 | 1.013 to 1.080 | 0.750 to 1.079 |
| a21oai_2 | tt | 0.773 to 0.852 | 0.773 to 0.852 | 1.006 to 1.029 | 0.753 to 1.028 |
| a21oai_2 | ss | 0.867 to 0.893 | 0.866 to 0.893 | 1.017 to 1.081 | 0.754 to 1.080 |

The ratios are from `python -m efslice.drive --corner tt|ss` on the extracted netlists that
`signoff extract signoff/efslice.toml` wrote before and after the redraw.

## Pin access

A pin on a track can still be out of the router's reach. In this platform li1
is the router's vertical layer and met1 its horizontal one, so OpenROAD's
detailed router lands an mcon with its met1 pad at points whose x lies on a li1
track (0.23 + 0.46 i) and whose y lies on a met1 track (0.17 + 0.34 j). That
lattice stays fixed to the cell in every flip, because a site is one li1 pitch
wide and the cell is 16 met1 pitches high. Another net's met1 over a pin blocks
it, and the router then stops with DRT-0073. So no met1 of one net lies over
another net's pin, and the LEF writes a signal net's met1, with any li1 that the
met1 joins, into that net's PIN. Only the met1 of nets without a pin (NMOS and
PMOS inner nets) goes under OBS.

Two pieces of met1 moved for this, and no cell changed its width:

| Cell | Before | After |
|---|---|---|
| nand3_2 | C's two contacts joined in met1 along track 12 (x 0.545 to 3.135), over A's contact | the met1 drops at each C contact to track 10 and crosses over the PMOS |
| a21oai_2 | A1's three contacts joined in met1 along track 12 (x 0.545 to 6.815), over B2's strap | A1 joined in li1 on track 11, under the gate row, with a stub down from each contact |

`efslice build` also runs our pin-access check on every LEF it writes
(`python -m efslice.pin_access LEF...` alone). It counts, on that lattice, the
points where an mcon lies inside the pin's li1 and its met1 pad (the kit's L1M1
via, 0.29 x 0.23 um in either orientation) keeps 0.14 um from every other net's
met1, rails included. A point on the pin's own met1 counts too. A signal pin with
no such point fails the build, naming the cell and the pin. The check reads RECT shapes
only, so a LEF with any statement that it does not read (a POLYGON, PATH or VIA,
an ORIGIN other than 0 0, or an unknown line) fails, naming the line.

OpenROAD's own `pin_access` is the second method. `tests/test_pin_access_openroad.py`
places every cell in a small block in R0, MX, MY and R180, with the platform's
technology LEF and tracks, and reads the access points back per pin
(`flow/pin_access/pin_access.py` under `openroad -python`, run by
`efslice/pin_access_openroad.py` in `build/pin_access/`). Every pin must get at
least two of OpenROAD's points in every orientation, and the test fails where our
check finds a point and OpenROAD none. OpenROAD also tries points off the
tracks, so it finds more than our lattice on some pins. `make check` therefore
needs `openroad` and the flow scripts under `$FLOW_HOME` (default
`/opt/orfs/flow`), and the test writes both counts to
`build/pin_access/counts.txt` and prints them. The counts of the current cells,
the same in every orientation (pytest on this commit):

| Cell | Pin: ours / OpenROAD |
|---|---|
| inv_4 | A 1 / 3, Y 2 / 17 |
| nand3_2 | A 1 / 3, B 2 / 4, C 10 / 12, Y 7 / 7 |
| nor2_2 | A 5 / 5, B 4 / 4, Y 4 / 4 |
| a22oi_2 | A1 4 / 4, A2 5 / 5, B1 5 / 5, B2 4 / 4, Y 12 / 12 |
| o21ai_2 | A1 5 / 5, A2 4 / 4, B1 1 / 3, Y 7 / 7 |
| a21oai_2 | A1 5 / 5, B1 8 / 8, B2 5 / 5, C1 14 / 14, Y 13 / 13 |

The scripts were built and signed off at beta 2.5 and 4.5 as well as at the
measured 3.38 (scratch copies with `sizing/beta.toml` edited, the views rebuilt,
`signoff run signoff/efslice.toml`; drc, lvs, pex, lef, abutment and logic
passed at each):

| Cell | Sites at 2.5 | Sites at 3.38 | Sites at 4.5 |
|---|---|---|---|
| efslice__inv_4 | 5 | 5 | 6 |
| efslice__nand3_2 | 8 | 8 | 8 |
| efslice__nor2_2 | 8 | 8 | 14 |
| efslice__a22oi_2 | 14 | 14 | 18 |
| efslice__o21ai_2 | 11 | 11 | 13 |
| efslice__a21oai_2 | not drawn | 18 | 18 |

a21oai_2's plan draws three or four PMOS fingers of A1, B1 and B2 and two of C1,
which the sizer gives for beta from about 2.95 to 5.8. At 2.5 its script stops,
naming the counts that differ. That build is listed in `tests/known_misses.toml`,
and the scratch run at 2.5 signed off the other five cells.

## Packages

laygo2 provides the grids, templates and the design database. Its GDS export
goes through gdspy, which PyPI serves only as a source package that needs a C++ build, so we export the laygo2
design with gdstk and our own layer map (`efslice/layout/sky130.layermap`). The
export draws instances in R0, MX, MY and R180 and stops on any other
orientation, naming it. The layout scripts and the database stay laygo2's.
