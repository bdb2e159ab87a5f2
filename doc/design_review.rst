Design review
=============

Before any design work, the plan went to reviewers who had only the
specification and the plan. Each row below is a fault they showed with a worked
case, the fix we took, and the test or run that now covers it. Rows whose cover
belongs to a stage that is not built yet name that stage, and the part stands in
``signoff/pending`` until it lands. The second table holds the cases of a later
reading of the plan, entered where the case held, and the third the rows of the
second-round review. The fourth holds faults found on the
first three cells, by simulating them beside the kit's, by reading their code,
by mutation draws over it, and by building the layout scripts at other values
of beta, and the fifth those found on the complex gates. The sixth holds the
faults that a routing probe of eight bit slices found, and those of a reading of
the drawer, the drive bench and the test harness that followed, and the seventh
those found while building the effort bench, and the eighth those found on the
datapath. The ninth holds the fourth-round findings on front-end DRC, slice
placement and the pin-access reader, with what the repair itself found, and the
tenth the cases found on the routed block. The eleventh holds the corrections
that a probe of the characteriser made to the plan, and the twelfth the cases
found while building it. Changes of method made during the work are listed at
the end.

.. list-table:: Findings of the first review
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - pdngen run with the efslice_dh rows present puts VDD on every other outer
       VGND rail (core bottom + 5.44 (2k+1) um), a VPWR to VGND short in every
       block.
     - high
     - ``flow/dp8/floorplan.tcl`` deletes the double rows before pdngen and
       creates them again after. The rail check
       (``python -m efslice.datapath.rails``) then fails unless every met1 rail
       at core bottom + 5.44 k um is the ground net and every one between them
       the power net, and make stops.
     - ``tests/test_rails.py::test_grid_built_with_double_rows_present_fails``
       on the OpenROAD grid that ``tests/cases/rails/grid.tcl`` builds with the
       rows present (VDD found at y 10.88 to 65.28 um), with its counterpart
       built with the rows removed passing. ``make dp8_floorplan`` runs the
       check on the real floorplan in CI, and the routed check's LVS in
       ``signoff run`` passes on the routed block.
   * - R2
     - The outer_rail_vpwr fault planted in the template is rejected by the
       template loader, so the fault build crashes, which is no catch.
     - high
     - The fault is planted in the rail-drawing code after the loader. The
       loader keeps its own rejection of a template whose rails are out of order.
     - ``[[fault]] outer_rail_vpwr`` in ``signoff/efslice.toml``: the patch
       labels the upper rail VPWR in ``DoubleRowCell.rails``, ``make gds``
       redraws every cell, and lvs fails on nand3_2, whose upper NMOS sources
       land on VPWR. ``tests/test_template.py`` rejects the rail orders VGND
       VGND VPWR, VPWR VPWR VGND, VPWR VGND VPWR, VGND VPWR and the fault's
       own VGND VPWR VPWR, naming ``rails.order``.
   * - R3
     - The sizer_best_path fault is invisible to the drive bench, because sizing
       the best path first still meets R on every path and only a21oai_2
       changes (12 units instead of 10.5).
     - high
     - A command fault on the sizer's own tests.
     - ``[[fault]] sizer_best_path`` in ``signoff/efslice.toml`` runs
       ``tests/test_sizing.py`` on the patched copy and expects the a21oai
       total of 10.5 to fail.
   * - R4
     - A drive window of 0.70 to 1.25 fails legitimate three-stacks at ff (0.71)
       and passes a stack sized one device short at tt (1.20).
     - medium
     - Window 0.60 to 1.10 at every corner.
     - The locked spec rows ``drive_*`` (the limits are in
       ``signoff/efslice.limits.toml``), judged at tt and ss on the drive
       bench (``benches/drive/``, ``[[bench]] drive`` in
       ``signoff/efslice.toml``). ``tests/test_drive.py`` keeps a ratio of
       1.1001 as the largest and 0.5999 as the least and prints them so.
   * - R5
     - tapcell leaves 13.3 um between taps in each double row and a slice is
       wider, so FIRM slices overlap taps (DPL-0005).
     - high
     - Each slice carries its own tap column at the same x in every slice, and
       slices are placed before tapcell.
     - ``tests/test_datapath_block.py``: every slice has its tap column, a kit
       tap R0 in the lower row and MX in the upper one at the same x, and no
       cell edge of the slice lies more than 14 um from it (11.04 um as built;
       14 um passes and one site past fails, on either side).
       ``tests/test_pitch.py``: the tap columns count as columns, so a slice
       whose taps moved one site fails, as does an upper tap on the lower row.
       ``make check`` runs the pitch checker on the placed DEF. Not built yet:
       the routed check with tapcell after the slices, pending row
       ``datapath:routed_block``.
   * - R6
     - One INV-NAND3-NOR2-INV path cannot be the whole 8-bit tree, and the tree
       has a branching of 2 or more.
     - medium
     - The H = 5 example is the effort module's test. The built tree is
       analysed on its real path with its branching.
     - ``tests/test_effort.py``: the H = 5 example against closed-form figures
       written in the test, a path with b = 2 at the NAND3 (B = 2), unequal g in
       both orders, and the failures of an empty path, a bad H, g, b or p.
       ``tests/test_datapath_path.py``: the block's slowest path (nine stages,
       B = 31.9 from sel_n into eight selectors, y_n into the slice and the
       zero tree, and y into both XNOR halves) is walked from the slice
       description and sized with the fitted g and p; b of sel_n is 8, the
       slower of two paths wins in either order, b at y_n agrees with
       capacitances measured in ngspice within 15 % (5.9 % apart), and
       ``doc/datapath.md`` holds the printed table. Not built yet: the
       comparison report's path table, pending row ``datapath:comparison``.
   * - R7
     - Fault builds that rebuild every view take 50 minutes, and a fault that
       fails LVS can never be characterised because ``signoff extract`` refuses
       it.
     - high
     - Each fault build remakes only what its check reads (GDS, placement, or
       nothing).
     - sizer_best_path has no build step. a21oai_swap redraws one GDS
       (``python -m efslice layout a21oai_2``) and outer_rail_vpwr every GDS
       (``make gds``), and neither build extracts or characterises. The faults
       check took 9 to 10 s for all three in the ``signoff run`` of the
       complex-gate stage. CI time per stage is given with each stage's run.
   * - R8
     - A p/n cross-check bound of a factor of 2 passes a doubled beta, which lies
       1.9 times away.
     - medium
     - The resistance-ratio beta and the saturation-current ratio must agree
       within a factor of 1.25 in both directions.
     - ``tests/test_pn_ratio.py`` (cases just past 1.25 each way, in both
       orders), and ``make pn_check`` in CI on a fresh measurement.
   * - R9
     - Characterisation was budgeted at 10 minutes on 2 cores but needs about
       13 (44 pin and side-state combinations, 49 points, two corners).
     - medium
     - 15 minutes, first with a fixed 5 ps maximum step and then, after C1,
       with sign-off's own settings, in one ngspice session per cell and
       corner that loads the models once.
     - The ``build`` stage of ``.ci/run`` on commit 5d2090b took 108 s on 8
       cores with 6,672 transients (3,234 per corner, and 204 more for the tt
       search), and the longest session, a22oi_2 at tt, took 103 s. The
       sessions together took 481 s, so two cores need about 4 minutes.

.. list-table:: Cases of the second reading
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1
     - The sizer reads ``sizing/beta.toml``, which nothing compared with the
       beta just measured. A stale or halved value there halves every PMOS,
       inv_4 included, so LVS, Liberty and the drive ratios all still agree
       while rise delays double.
     - high
     - CI measures beta again and fails when the committed value lies more
       than 3 % from it, either way.
     - ``make pn_check`` in CI, and ``tests/test_pn_ratio.py`` with a halved
       and a doubled file value.
   * - S2
     - Liberty for ff, sf and fs is committed, but CI rebuilds only tt and ss,
       so those three files can describe a cell that has since changed.
     - medium
     - When the characteriser lands, each make-corners Liberty file carries a
       digest of the extracted netlist and the characteriser settings, and CI
       fails when the digest differs from the current build.
     - Not built yet: pending row ``library:corners:make_corners`` holds the
       rule.
   * - S3
     - A register or tree cell placed just outside the slices can be 20 um or
       more from any tap, because step 5 drops the kit taps that the slices
       cover and only slice cells are checked against the 14 um limit.
     - high
     - A tap column along each slice-block edge that faces other cells, and a
       check after detailed placement that fails when any part of any cell is
       more than 14 um from a tap in its row.
     - The slice columns ``left_tap`` and ``right_tap`` in
       ``efslice/datapath/slices.py``. The tap check
       (``python -m efslice.datapath.taps``) on ``build/dp8/3_place.def`` and
       again on the routed DEF with its fill, where make stops on a fault, and
       ``tests/test_taps.py``: a cell edge at 14.00 um passes and at 14.01 um
       fails, the nearest tap on either side in both orders, the middle of a
       gap just under and over 14 um, the upper row of a double cell with no
       tap, a row with no tap, and a missing or garbled input.

.. list-table:: Second-round review of the plan
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - T1
     - The own-row 14 um tap check fails on every real block, because the
       platform's tapcell staggers its taps and leaves the first and last
       27 um or so of every odd row without a tap in that row.
     - high
     - tapcell runs with the kit tap as its end cap too, and the slice block
       stays at least one tap width clear of the core's left and right edges,
       which the slice generator checks.
     - ``tests/test_taps.py::test_tapcell_without_end_caps_fails`` (worst
       23.46 um at b_reg_0 on kit row 1) and
       ``::test_tapcell_with_end_caps_passes`` (worst 13.57 um), on cases that
       ``tests/cases/taps/tapcell_run.tcl`` writes from the flow's own slice
       placement. ``tests/test_datapath_block.py::test_a_slice_out_of_the_core_fails``
       for the clearance.
   * - T2
     - A pin-grid test that needs every pin shape on a track fails all three
       built cells, because drain straps that are part of Y sit on site edges
       (inv_4's Y straps at x = 0.92 and 1.84) and cannot be drawn on the track
       grid.
     - high
     - Straps are drawn on a second li1 grid on the site edges. Every pin needs
       at least one access shape centred on a track: a vertical shape on an x
       track, a horizontal one on a y track, a pad on both. A shape counts as
       vertical or horizontal only when it is at least 0.34 um long and holds a
       contact centred on a track crossing (F16).
     - ``tests/test_pin_grid.py``: every committed LEF passes; a pad moved
       5 nm either way in x or in y fails, a vertical shape moved in x and a
       horizontal one moved in y fail, a Y strap alone on a site edge fails, a
       pin with no shape fails. ``efslice build`` runs the check on every LEF
       it writes.
   * - T3
     - Holding overrides fixed while sizing the first path uniformly to its
       depth fails a legal skew: a NAND2 that favours A with A = 4/3 gets
       B = 2 and 1.25 R, where B = 4 meets R.
     - medium
     - Each path gets a budget of R less its fixed devices, the free devices of
       the first path get (free count) / budget like every later path, and the
       sizer fails naming the path when a budget is zero or less.
     - ``tests/test_sizing.py``: A = 4/3 gives B = 4 with the inputs in both
       orders, A = 1 fails naming A-B, A = 1.001 and 0.999 either side of the
       limit.
   * - T4
     - The slice_widened fault and the pitch checker, landed with the
       datapath, have no placed DEF to read, because the floorplan and FIRM
       placement were planned for the routed-block stage.
     - medium
     - The datapath stage carries flow steps 1, 2 and 4 (libraries and
       netlist, initialize_floorplan with the R0 check, the slices FIRM by
       their lower-left corner) and writes ``build/dp8/placed.def``.
     - ``[[fault]] slice_widened`` in ``signoff/efslice.toml``: its command,
       ``make dp8_place pitch``, writes the placement script from the patched
       description, places the slices with OpenROAD and fails on the pitch
       checker's own message in every sign-off run in CI.
   * - P1
     - The routed block fails sign-off without fill cells: one- and two-site
       gaps leave n-well notches (nwell.2a) and wells with no tap, so LVS finds
       floating PMOS bodies.
     - high
     - ``flow/dp8/route.tcl`` runs filler_placement with the kit's fill_1,
       fill_2, fill_4 and fill_8 before routing.
     - The routed check in ``signoff run``: DRC (Magic and KLayout) and LVS
       pass on ``build/dp8/5_route.gds``.
   * - P2
     - A rail check that looks for VGND stops a correct grid, because the
       platform's ``pdn.tcl`` names the ground net VSS.
     - medium
     - The rail check takes the ground and power nets from the DEF's
       ``USE GROUND`` and ``USE POWER``, which is how OpenROAD writes the nets
       that global_connect marks, and needs exactly one of each.
     - ``tests/test_rails.py``: ``test_good_grid_passes`` (VSS),
       ``test_ground_net_is_found_by_its_use`` (the same grid with the net
       renamed GND), ``test_no_ground_net_fails`` and
       ``test_two_ground_nets_fail``.
   * - P3
     - initialize_floorplan adds efslice_dh rows whenever the netlist uses that
       site, with or without ``-additional_sites``, so a flow that skips the
       deletion shorts the grid while OpenROAD and both DRC decks stay silent.
     - high
     - ``flow/dp8/floorplan.tcl`` always deletes and re-creates the double
       rows around pdngen, and the rail check runs on every floorplan.
     - The same test as R1, and ``make dp8_floorplan`` on every build.
   * - P4
     - place_inst ``-origin`` on an MX instance lands it one kit row too high.
     - low
     - The generated placement script places every slice instance by its
       lower-left corner (``-location``).
     - The pitch checker on ``build/dp8/placed.def`` in every build, and
       ``tests/test_datapath_block.py::test_place_script_places_every_slice_instance_by_lower_left_corner``.
   * - P5
     - Global placement at density 0.6 diverged (GPL-0305) on the 36-cell
       probe block.
     - low
     - ``flow/dp8/config.mk`` states PLACE_DENSITY 0.5. On dp8 every density
       from 0.3 to 0.9 converged (one run of the placement step each).
     - The placement step of ``make datapath`` in CI, which stops on a
       divergence.

.. list-table:: Cases found on the first three cells
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - F1
     - A listed known miss was marked xfail with no ``raises``, so any
       exception counted as the expected failure. With ``PDK_ROOT`` on a
       folder that does not exist, the chain case reported "1 xfailed".
     - high
     - Listed misses are marked ``xfail`` on an AssertionError whose message
       holds the entry's ``says`` text (F12), so only the stated failure counts
       as the miss and a crash fails the run.
     - ``tests/test_known_misses.py`` runs the listed chain case in a
       subprocess with ``PDK_ROOT`` on a missing folder and expects a failure
       that names the missing model library.
   * - F2
     - The p/n bench found beta as equal delay for a 5 ps step into a linear
       load. Up to the 50 % point each device then sees its full gate drive, so
       that beta equals the saturation-current ratio by construction
       (agreement 1.000), and the cross-check could only catch a deck error.
     - high
     - beta is the ratio of the effective resistances, each the slope of 50 %
       delay between 20 and 40 fF with the same 50 ps ramp for both edges. The
       saturation-current ratio stays as the second method, with the 1.25
       bound both ways and the 3 % check of ``sizing/beta.toml``.
     - ``make pn_check`` in CI (3.38 against 3.27, ratio 1.032), and
       ``tests/test_pn_ratio.py``: slopes in both orders, a swapped edge and
       missing or garbled lines fail, the slope against a hand calculation,
       the real-slew delays against a second deck.
   * - F3
     - Overrides were written over the sizer's result and nothing checked the
       paths again: nand3_2 with ``widths.pull_down.A = 2`` left the path
       A-B-C at 1.17 R and passed.
     - high
     - Overrides are held fixed while the sizer works (T3), and every path is
       checked against R afterwards.
     - ``tests/test_sizing.py``: nand3_2 with A = 2 gives B = C = 4, A = 1
       fails naming A-B-C, and A = B = C = 2.9 fails at 1.034 R.
   * - F4
     - Sixty one-line mutants of the sizer, spec loader, p/n bench and view
       writers were run against the tests, and thirteen survived. Those that
       change behaviour: the sizer's later-path width divided instead of
       multiplied by the free count; an output named VPWR, a width override
       of zero and a widths table with an unknown key accepted; the p/n
       bench's reported load taken from the step with the least beta.
     - medium
     - A case for each, below. The bench no longer reports a load; its slope
       is interpolated between the bracket ends.
     - ``tests/test_sizing.py`` (a22oi pull-down and pull-up, and unequal
       stacks with two free devices after the first path, both orders);
       ``tests/test_spec.py`` (cases output_power_port, widths_zero,
       widths_negative, widths_unknown_network); ``tests/test_pn_ratio.py``
       (slope from the bracket ends with a step-1 slope far from the rest).
   * - F5
     - A second draw after these repairs, 75 one-line mutants of the sizer,
       spec loader and p/n bench (25 each, seed 7), left 13 survivors. Ten
       change behaviour: the sizer's next path picked by device names instead
       of width; the nfet and pfet floors swapped; same-sign gaps accepted by
       the crossing interpolation; zero bisection steps, a load 0.25 % off, a
       zero chain delay, a chain skew 0.2 % off tplh - tphl and a zero pfet
       width accepted by the bench; a zero-skew step placed below the
       crossing; the check message's percentage inverted.
     - medium
     - A case for each. The other three do not change behaviour for any input
       the code can get: ``budget <= TOLERANCE`` against ``<`` (1 - taken is
       never exactly 1e-9 in binary), the 3 % file limit made exclusive (a
       measured beta exactly 3 % off), and ``BenchRun`` made mutable (nothing
       assigns to it).
     - ``tests/test_sizing.py`` (a shared device that takes the wider demand,
       both orders; floors read for each kind), ``tests/test_pn_ratio.py``
       (new broken-output cases, chain cases, the crossing with same-sign gaps,
       the check message's percentage both ways).
   * - F6
     - The stale-entry check of the known-miss list counted a test file as run
       whenever any of its tests ran, so ``pytest FILE::TEST`` on any other
       test of that file stopped with "lists tests that do not exist".
     - low
     - A listed entry is stale when its test file is gone, or when its
       collected module has no such function or parameter, whatever subset of
       the tests runs (F14).
     - ``tests/test_known_misses.py`` on a throw-away suite: a listed assertion
       is a miss, a listed crash fails, a listed case that passes fails, a
       stale entry and a stale parameter stop the run, another test runs by
       node id.
   * - F7
     - The layout scripts hard-coded sites, columns and legs behind ``assert``.
       Built at beta 2.9, inv_4 and nand3_2 stopped on their assertions, and
       at 4.5 inv_4 and nor2_2 did, so a new measured beta would break the
       library instead of redrawing it. ``python -O`` removes the assertions.
     - medium
     - The scripts take columns, legs and finger widths from the sizer, place
       on laygo2's placement grid by index and route on its routing grids. A
       width that cannot be drawn raises an error naming the cell, the device
       and the limit. nand3_2's pull-up is specified as two legs, so each poly
       column gates one PMOS finger at every beta up to the finger ceiling.
       nor2_2 draws a leg as two chains with its inner node joined when the
       sizer gives two fingers a device.
     - ``tests/test_layout.py``: every cell built at beta 2.5, 3.38 and 4.5
       with its column count worked out from the sizer, and its LEF through
       the pin-grid check; fingers of 0.41 and 0.36 um fail and 0.42 builds;
       a finger over the ceiling, nand3_2 at beta 6 and nor2_2 at beta 9 fail
       naming the device. ``signoff run`` on scratch copies built at 2.5 and
       4.5 (drc, lvs, pex, lef, abutment and logic passed).
   * - F8
     - ``tests/test_layout.py`` asserted each cell's outline and pin label
       set, which sign-off's lef and lvs checks already judge.
     - low
     - The assertions were removed.
     - ``signoff run signoff/efslice.toml`` in CI (lef, lvs).
   * - F9
     - Nothing judged whether a cell's pins can be reached from the li1
       tracks. Sign-off does not, and a pin drawn off the tracks would reach
       the router unnoticed.
     - medium
     - Our own pin-grid check over every built cell (T2).
     - As T2.
   * - F10
     - The GDS export drew instances in R0 and MX only. An instance in MY or
       R180 would have been written as R0 without a word.
     - low
     - The export draws R0, MX, MY and R180 and stops on any other
       orientation, naming it.
     - ``tests/test_layout.py``: one finger in each of the four orientations
       at known coordinates; R90, R270 and MXY fail naming the orientation.

.. list-table:: Cases found on the complex gates
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - F11
     - a21oai_2 is drawn from one column plan. At first it held only the finger
       counts of the measured beta, and the script stopped at beta 2.5 (two
       PMOS fingers of A1, B1 and B2, one of C1) and 4.5 (four, and two of C1),
       naming the first count that differed. A new measured beta would not have
       redrawn this cell.
     - medium
     - The plan now takes three or four PMOS fingers of A1, B1 and B2 with two
       of C1 (beta from about 2.95 to 5.8). At four the B1 and B2 fingers take two
       more columns and the fourth A1 sits over the NMOS line's second A1. Below
       2.95 there is no plan yet.
       A throw-away search of single PMOS lines over the two-leg NMOS line,
       under the channel's routing rules, found none of 14 to 17 columns at
       2.5. A plan of 14 columns with the PMOS in two pieces was drawn, but
       its gate contacts fitted none of the channel's track choices.
     - ``tests/test_layout.py`` builds a21oai_2 at 3.38 and 4.5; the build at
       2.5 is the listed miss
       ``test_cell_builds_across_the_beta_band[a21oai_2-2.5]``. Scratch
       sign-off runs at 2.5 (five cells) and 4.5 (six cells): drc, lvs, pex,
       lef, original, abutment and logic passed.

.. list-table:: Cases found by the routing probe and the reading that followed
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - A1
     - Eight bit slices of the six cells, placed between kit registers,
       stopped in detailed routing with DRT-0073 on nand3_2's A and
       a21oai_2's A1. nand3_2's A and a21oai_2's B2 lay under another input's
       met1 gate strap (C's and A1's), and the LEF wrote every signal net's
       met1 under OBS, so C and A1 were blocked by their own straps too.
       Sign-off and the pin-grid check passed both cells.
     - high
     - The LEF writes a signal net's met1, with the li1 that it joins, into
       that net's PIN. nand3_2's C strap drops at each contact to track 10
       and crosses over the PMOS; a21oai_2's A1 is joined in li1 on track 11
       under the gate row, with a stub from each contact. Our own pin-access
       check counts, from the LEF, the lattice points where an mcon and its
       met1 pad reach each pin, and ``efslice build`` fails on a pin with
       none. No cell changed its width.
     - ``tests/test_pin_access.py``: every committed LEF, the buried-pin case
       ``tests/cases/pin_access/buried_pin.lef`` (nand3_2 as built before)
       failing on A and C, an obstruction 5 nm clear and 5 nm close, a pad
       that fits one orientation only, an mcon 5 nm outside the li1, spacing
       measured corner to corner, the least-accessed pin with unequal counts
       in both orders, garbled and missing LEFs. ``tests/test_layout.py``
       runs the check on every cell built at beta 2.5, 3.38 and 4.5.
       ``tests/test_pin_access_openroad.py`` runs OpenROAD's ``pin_access`` on
       every cell in R0, MX, MY and R180: every pin gets at least two of
       OpenROAD's access points (three or more on every pin now), our check
       gives no pin a point where OpenROAD has none, and the buried-pin case
       stops with DRT-0073 in its own session and fails our check.
   * - A2
     - The first definition of an access point took x and y from the met1
       track lattice, but li1 is the router's vertical layer here. By that
       definition inv_4's A could never reach two points, and the met1 x grid
       is not fixed to the cell (a mirrored nand3_2 falls off it).
     - high
     - Access points lie on x of the li1 tracks and y of the met1 tracks,
       which stay fixed to the cell in every flip. The two-per-pin rule is
       judged on OpenROAD's own access points, which include points off the
       tracks.
     - ``tests/test_pin_access.py`` (points read back on that lattice), and
       the OpenROAD comparison in A1.
   * - F12
     - The a21oai_2 listed miss took any failure: the beta-band test turned
       every ``LayoutError`` into a failed assertion, and a broken plan added
       for the counts (2, 1) stopped inside the drawer while pytest still
       printed 1 xfailed with the old reason. The test also counted 16 columns
       for a21oai_2 whatever its plan.
     - high
     - Each entry of ``tests/known_misses.toml`` gives the text that its failed
       assertion must hold (``says``), and any other failure, or an entry
       without that text, fails the run. a21oai_2's columns are counted from
       its plan table.
     - ``tests/test_known_misses.py`` on a throw-away suite: a listed
       assertion with the stated text is a miss, another message fails, a
       crash fails, a pass fails, an entry with no text stops the run. The
       (2, 1) plan was tried once in a copy and failed the run.
   * - F13
     - ``GATE_MET1_ROWS`` held tracks 12 and 13, and the contact check
       compared only identical tracks, so the drawer accepted a21oai_2 with A1
       in met1 on track 12 and C1 on track 13, two wires 0.11 um apart where
       they overlap (met1 spacing is 0.14 um).
     - medium
     - Met1 straps on neighbouring tracks may not overlap in x.
     - ``tests/test_columns.py``: overlapping and apart straps in both
       orders, straps two tracks apart, and a21oai_2 with A1 and C1 in met1
       on tracks 12 and 13 refused.
   * - F14
     - ``pytest "tests/test_layout.py::test_cell_builds_across_the_beta_band[a21oai_2-3.38]"``
       stopped with "known_misses.toml lists tests that do not exist", and an
       entry whose whole test file was gone was skipped without a word.
     - low
     - Stale entries are judged from every case that each collected module
       holds, so a run by node id of any parameter works, and an entry whose
       file does not exist stops every run.
     - ``tests/test_known_misses.py``: another parameter run by node id, the
       listed parameter run by node id (a miss), a keyword run, a stale
       parameter run by node id, an entry naming a missing file while another
       file runs.
   * - F15
     - The drive bench's cell list in ``signoff/efslice.toml`` was a copy of
       ``[library] cells``. A cell added to the library but not to the bench
       would never be measured, and the drive rows would still pass. The
       Makefile's ``CELLS`` is a third copy.
     - medium
     - Under sign-off the bench reads ``[library] cells`` and fails, naming
       the cell, when the netlist lacks a library cell or holds one outside
       it. A test holds the Makefile's list to the library.
     - ``tests/test_drive.py`` (a missing cell and an extra one, an unreadable
       library), ``tests/test_library_lists.py``.
   * - F16
     - The pin-grid check passed a 0.170 x 0.171 um pad 0.5 nm off its y
       track, because a taller shape counted as vertical, and a 0.17 x 0.22 um
       shape on an x track that crossed no y track.
     - low
     - A strap must be at least 0.34 um long and hold a contact centred on a
       track crossing; a shorter shape is a pad and needs both centres on
       tracks.
     - ``tests/test_pin_grid.py``: both shapes as cases, the length limit at
       0.340 and 0.339 um in four directions, a strap end 1 nm short of a
       crossing.
   * - F17
     - A column plan with an empty column (no NMOS and no PMOS) stopped with
       ``KeyError: 4``, which the command line did not catch.
     - low
     - The drawer refuses such a column with a ``LayoutError`` naming it.
     - ``tests/test_columns.py::test_an_empty_column_is_named``.
   * - F18
     - The gate-contact search stopped after 200,000 choices and then said
       that no placement fits, which it had not shown.
     - low
     - A cut search says where it stopped and that the rest were not tried;
       a whole search says how many it tried.
     - ``tests/test_columns.py``: the search cut after one choice, and a whole
       search with no fit.
   * - F19
     - Three documents said what was not true: the drive bench's README ran
       ``--netlist build/extracted/*.spice`` with nothing that writes it, the
       README said every layout fault builds with ``make gds`` (a21oai_swap
       builds one cell), and the header of
       ``tests/cases/drive/ngspice_ok.out`` named a command that no longer
       writes that file.
     - low
     - The bench README runs ``signoff extract`` first; the README names both
       fault builds; the header gives the three-cell command that writes the
       file now.
     - The bench README's command run at ss (passed, largest fall ratio
       1.0869); the header's command run at tt and its output compared.

.. list-table:: Cases found on the effort bench
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - E1
     - ngspice passes an instance's m on only to subcircuits that some line
       calls with an m of its own, and the kit's transistors are subcircuits.
       An inv_4 with m = 2 into 40 fF gave 77.0 ps, the delay of one inv_4 into
       40 fF, where two in parallel gave 49.3 ps. A chain drawn with m would
       read a fanout of h as one copy, and g would come out about h times too
       small.
     - high
     - The bench writes its copy of the netlists with ``m=1`` on every kit
       device, after which m scales the transistors as well as the wiring.
     - ``tests/test_effort_bench.py``: ``test_m_scales_the_devices_only_with_multipliers``
       (twice the nfet and pfet current at m = 2, and the same current
       without the rewrite), ``test_every_device_of_a_cell_gets_m``, and
       ``test_device_line_out_of_form_fails`` (a kit device line that the
       rewrite cannot read stops the bench).
   * - E2
     - A missing, garbled or repeated supply line of an effort session raised
       the runner's plain error where every other line raised the bench's own.
     - low
     - The supply lines are read inside the bench's error, as the drive bench
       reads its first lines.
     - ``tests/test_effort_bench.py``: ``test_broken_output_fails``.
   * - E3
     - The lecture's "sizes" are stage input capacitances (1.93, 2.23, 2.59),
       while its sizing recipe calls s_i = C_in / g the size. A module that
       printed one under the other's name would be read wrongly.
     - low
     - ``efslice/effort.py`` gives both, as ``inputs`` and ``sizes``, and the
       README names the printed figures stage inputs.
     - ``tests/test_effort.py``: the H = 5 example checks both.

.. list-table:: Cases found on the datapath
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - G1
     - The pitch checker as first written let any column sit one kit row above
       its slice's double row as long as every slice agreed, so an inv_4 one
       kit row up in all eight slices, straddling two double rows, passed.
     - medium
     - Only a column named ``*_upper`` (the upper kit row's tap) sits one kit
       row up. Every other slice cell must sit on its double row.
     - ``tests/test_pitch.py``: ``test_a_column_one_kit_row_up_in_every_slice``
       and ``test_every_upper_tap_on_the_lower_row``.
   * - G2
     - The routed check needs every row cell in the block, but dp8 has no
       natural place for a21oai_2. A throw-away search of every two-gate
       structure of the six cells (each input pin needed, no constants) that
       gives the bit's XNOR from a, b, sel, sel_n, c and y_n found none with
       a21oai_2, and neither did a21oai_2 after one helper gate, for the XNOR
       or for the selector.
     - low
     - eq's third-level NAND is an a21oai_2 with A1 held low by the kit's
       conb_1, which leaves !(B1 & B2 & C1). zero's is a nand3_2.
     - ``tests/test_datapath_block.py``: the block uses every row cell of the
       library, and the netlist is proved equal to ``rtl/dp8.v``.
   * - G3
     - ``place_inst -location`` keeps an x that is off the site grid without
       snapping it (a probe at x = 12.000 um), and check_placement runs only
       in the routed flow.
     - low
     - The description gives every x in whole sites from the core origin, and
       the pitch checker fails a cell off the site grid.
     - ``make check`` runs the pitch checker on the placed DEF;
       ``tests/test_pitch.py`` holds cells 5 nm and 1 dbu off the grid.

.. list-table:: Fourth round: front-end DRC, slice placement and the pin-access reader
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - B1
     - o21ai_2 (twice) and a21oai_2 (four times) break poly.7 where a 1.89 um
       pfet finger shares a diffusion edge with a 1.42 um one, so the
       diffusion steps within the 0.31 um between two gate edges. Sign-off
       passes both cells, because Magic's sky130A tech file applies poly.7 to
       pfet, scpfet and ppu but not to pfethvt, and sign-off's KLayout deck
       has no poly.7.
     - high
     - Fingers on a shared edge are equally wide. The spec pairs o21ai_2's B1
       with A2 and a21oai_2's C1 with A1 in ``[equal_fingers]``, and the sizer
       raises the narrower fingers to the wider ones (1.42 to 1.89 um), so the
       CDL follows. Sites are unchanged (11 and 18) and the least rising drive
       ratio is 0.75 at tt and ss. The drawer refuses a width step on a shared
       edge, naming the cell, both devices and the columns. Pending row
       ``library:drc:poly_7`` ('tool:') stays open while sign-off cannot judge
       poly.7 on pfet_01v8_hvt.
     - Our check, ``make poly7`` in CI on every cell (``tests/test_poly7.py``:
       0.25 um passes and 0.245 um fails on each side, a 1.89 um beside
       1.42 um step fails with and without hvtp, the same step on N diffusion
       is not judged, a missing, garbled or gate-less GDS fails). The kit's
       full deck with ``FEOL = true``, run once on every built cell as the
       second method: 2 and 4 before, 0 on all six after, as ours.
       ``tests/test_columns.py``: both cells without their pairs are refused,
       wider finger on either side, a 10 nm step either way, a step on the
       NMOS line. ``tests/test_layout.py``: every cell at beta 2.5, 3.38 and
       4.5 passes our check.
   * - B2
     - Column widths were typed into the slice description. With inv_4's LEF
       one site wider, ``make dp8_place pitch`` passed while check_placement
       found nand3_2 over inv_4 in all eight slices.
     - medium
     - Each column is as wide as its cell's LEF SIZE (the tap's from the
       kit's LEF in the platform). The generator stops on a LEF that is
       missing or garbled, a SIZE off the site grid, a cell more than 14 um
       from the slice's tap column, and a slice past the core.
     - ``tests/test_datapath_place.py::test_a_wider_inv_4_moves_the_later_columns_and_passes``,
       ``tests/test_datapath_block.py::test_a_cell_pushed_past_14_um_from_the_tap_fails_the_generator``
       and ``::test_a_slice_out_of_the_core_fails``, ``tests/test_macro_size.py``.
   * - B3
     - With the lower tap MX and the upper R0 in every slice, the pitch checker
       and check_placement both passed, and every tap put its VPWR strip on a
       ground rail.
     - medium
     - The pitch checker holds every single-height kit cell to its kit row,
       counted from the first row (R0): N or FN where VGND is below, FS or S
       where it is above.
     - ``tests/test_pitch.py``: ``test_swapped_taps_fail_in_every_slice``
       (names each tap), ``test_tap_n_on_an_odd_kit_row_fails``,
       ``test_committed_placement_passes``, ``test_first_row_must_be_r0``.
   * - B4
     - The pin-access reader read only RECT, so a pin buried under an OBS met1
       POLYGON passed ``check_lef`` where the same area as a RECT was refused.
     - low
     - The reader refuses every line that it does not read (POLYGON, PATH,
       VIA, WIDTH, ITERATE, and any unknown statement in the MACRO or outside
       it), naming the file, the line and the statement. The pin-grid reader
       refuses POLYGON, PATH and VIA inside a PIN in the same way.
     - ``tests/test_pin_access.py::test_buried_pin_drawn_as_a_polygon_fails``
       (the buried pin as a POLYGON fails at its line, and passes with that
       line dropped), ``::test_unread_geometry_fails_naming_the_line``;
       ``tests/test_pin_grid.py::test_shape_that_is_not_read_fails_naming_the_line``.
   * - B6
     - check_placement in the placement script stops a good placement
       (DPL-0006 on the tree and registers, which are not placed yet), and it
       cannot be limited to the slice instances.
     - high
     - The placement script does not run check_placement. The generator checks
       its own columns (B2), and check_placement runs in the routed flow after
       detailed placement.
     - ``make datapath`` in CI (placement script and pitch checker). Not built
       yet: the routed flow's check_placement, pending row
       ``datapath:routed_block``.
   * - B7
     - The stand-in poly.7 check as first planned judged NMOS too, which
       sign-off's Magic deck already checks.
     - medium
     - Our check judges P diffusion only. The kit's deck counts both kinds as
       the second method.
     - ``tests/test_poly7.py::test_width_step_on_n_diffusion_is_not_judged``;
       the kit deck run of B1.
   * - H1
     - A fixed override of B1 (o21ai_2) or C1 (a21oai_2) at 1.3334 reference
       widths gives equal fingers only near the measured beta. At 2.5 it gives
       2 x 1.40 um beside 2.10 um, and at 4.5 3 x 1.68 um beside 1.89 um,
       where the sizer's own widths are equal at both, so the drawer would
       stop both cells at those values of beta.
     - medium
     - ``[equal_fingers]`` pairs devices instead of fixing a width. Each keeps
       its finger count and takes the wider finger of the pair.
     - ``tests/test_sizing.py``: the pair given in both orders, equal widths
       left alone at 2.5 and 4.5, no device narrowed, a chain of pairs in both
       orders. ``tests/test_spec.py``: six garbled ``equal_fingers`` tables.
       ``tests/test_layout.py``: the beta band.
   * - H2
     - A mutation draw (seed 20261223) found that no test held the COMPONENTS
       reader of the pitch checker to a closing bracket. The reader itself
       refuses ``( 15640 27200 ] N``.
     - low
     - A case with the closing bracket wrong, and three more garbled
       placements.
     - ``tests/test_pitch.py::test_closing_bracket_wrong`` and
       ``::test_garbled_component_lines``.
   * - H3
     - The same draw found the pin-access LEF reader taking a SIZE line with
       ``BY`` right and the closing ``;`` missing. While that reader was
       mended, an ORIGIN other than 0 0 was found to be skipped (shapes then
       land off the access lattice) and ``USE POWER;`` written without its
       space was read as a signal pin.
     - low
     - The reader takes SIZE, ORIGIN, USE and the other MACRO statements only
       in their exact form, and refuses a second SIZE or a zero one.
     - ``tests/test_pin_access.py::test_unread_line_fails_naming_it`` (SIZE
       without ``;``, with ``5.440;``, with a wrong last word, with ``XY``,
       twice; ORIGIN; USE; statements without their ``;``).
   * - H4
     - ``efslice lef CELL --gds MISSING`` stopped with "Error opening input
       file", without the file's name.
     - low
     - The LEF writer opens the GDS first and names the path when it is
       missing, a folder or not GDS. ``efslice build`` reads it the same way.
     - ``tests/test_lef.py::test_command_with_missing_gds_names_it`` and
       ``::test_missing_gds_fails``.
   * - H5
     - ``python -m efslice.effort`` run outside the repository root failed on
       ``sizing/beta.toml``, and the template, the cell specs and the proof's
       inputs were read from the working folder in the same way.
     - medium
     - Default paths of the repository's own files are taken from the folder
       above the package. Paths given on the command line and the ``build/``
       folders stay relative to the working folder. A missing beta file is
       named.
     - ``tests/test_effort.py::test_main_from_another_folder`` and
       ``::test_main_without_measured_beta_fails``,
       ``tests/test_netlist.py::test_cli_from_another_folder``,
       ``tests/test_lef.py::test_layout_and_lef_from_another_folder``.

.. list-table:: Cases found on the routed block
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - K1
     - A via of the power net placed on a ground rail passes the rail check,
       because the check reads vias in the special wiring by name and position
       but not their met1 enclosures in the DEF's VIAS section.
     - low
     - The rail check reads the VIAS section and judges the met1 of every
       placed via (a VIARULE cut array with its enclosure, ORIGIN and OFFSET,
       or met1 RECTs, turned by the via's orientation) against the rails of
       the other nets. A via name that VIAS does not define fails.
     - ``tests/test_rails.py``: ``test_via_of_wrong_net_on_a_rail_fails``,
       ``test_rule_via_met1_extent`` against a calculation in the test,
       ``test_rule_via_at_a_rail_of_another_net`` one dbu clear and touching,
       ``test_via_not_in_vias_fails`` and
       ``test_garbled_via_definition_fails``. Only the N and FS orientations
       of a via have a case.
   * - K2
     - KLayout's DEF reader puts a macro's LEF outline in place of any cell
       that none of its GDS files holds, so a missing cell GDS would give a
       routed GDS with abstract cells and no error until sign-off.
     - medium
     - ``python -m efslice.datapath.stream`` fails, naming the masters, when
       any placed master is in no GDS, and when fewer instances than
       components come from their GDS.
     - ``tests/test_stream.py::test_a_master_that_no_gds_holds_fails_naming_it``
       and ``::test_every_cell_comes_from_its_gds``.

.. list-table:: Corrections from a probe of the characteriser
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1
     - A fixed 5 ps maximum step was 0.5 ps off in delay and 0.8 ps in slew
       against a 1 ps run at all 49 points of a table, and 2.7 times slower
       than sign-off's own settings.
     - medium
     - Gear integration, reltol 1e-3, chgtol 1e-16, trtol 0.15 and a maximum
       step of the window divided by 20, as sign-off runs.
     - ``tests/extracted/test_characterise_extracted.py::test_inv_4_tables_against_a_1_ps_reference``
       (every delay and slew of inv_4 at tt within 5 % or 2 ps of a 1 ps run
       at reltol 1e-5) in the ``characterise_check`` stage, and
       ``tests/test_characterise.py::test_the_deck_carries_the_transient_settings``.
   * - C2
     - A transient stopped soon after the output settles gives right timing
       and wrong energy (one entry 40 times off in the probe).
     - medium
     - Every run lasts ten expected output slews past the ramp, and one that
       stops less than five measured slews past it fails, naming the cell,
       arc and point. Energy is drawn from VPWR and VPB, less the final
       state's standing current and the load's CV^2 on output-rising edges.
     - ``tests/test_characterise.py::test_a_run_shorter_than_five_output_slews_fails``
       (5.1 and 4.9 slews on an RC inverter), and the energy of nand3_2 A
       against a second deck, ``::test_nand3_2_energy_against_a_second_deck``
       in the ``characterise_check`` stage.
   * - C3
     - Verilog models without ``specify`` fail sign-off's liberty check, and so
       does a delay outside either corner's tables.
     - medium
     - Delays from the committed tt tables at 0.05 ns and the fourth load,
       inside both corners' ranges.
     - Sign-off's liberty check in CI, and
       ``tests/test_verilog.py::test_committed_models_take_their_delays_from_the_committed_liberty``,
       which fails on the neighbouring loads and on rise and fall swapped.

.. list-table:: Cases found on the characteriser
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - L1
     - ngspice drops a scale suffix that follows an exponent, so
       ``alter cload = 1e-09p`` gave a 1 nF load and an output that never
       moved. A load under 0.1 fF, written in pF in Python's short format,
       prints that way.
     - medium
     - Every time and capacitance goes to ngspice in plain seconds and farads.
     - ``tests/test_characterise.py``: the window cases run at a load of
       1e-9 pF, and ``::test_commands_of_a_falling_output_at_the_slow_corner``
       holds the command text.
   * - L2
     - With one energy table per pin, each edge taken from the side state with
       the largest delay, a21oai_2's C1 at tt summed a rise and a fall of two
       different states to 74.4 fJ, where sign-off's single-state run gave
       56.66 fJ (1.31, close to the 1.35 bound).
     - medium
     - Every side state has its own ``internal_power`` group with a ``when``.
       Sign-off's energy items now lie within 2.3 % of the Liberty.
     - Sign-off's arcs check, and
       ``tests/test_characterise.py::test_energy_group_holds_its_pin_and_edges``.
   * - L3
     - The transition of the side state with the largest delay can be much
       faster than another state's. a21oai_2's C1 rising at a 10 ps input into
       1 fF wrote 44.5 ps, where A1 low with B1 and B2 high gives 67.1 ps.
     - medium
     - The transition table takes the largest transition over the side
       states at each point, apart from the delay.
     - ``tests/test_characterise.py::test_tables_hold_the_largest_delay_and_the_largest_transition``,
       in both orders.
   * - L4
     - Energy from the sampled supply current integrated after the run was
       4.3 % (1.3 fJ) below a 1 ps run for inv_4's rising output at its
       largest load, because it is a small difference of the charge drawn and
       the load's CV^2.
     - low
     - A charge meter in the deck (a current-controlled source into 1 pF),
       which the simulator integrates with the circuit. The same point is
       now 0.3 % from the 1 ps run.
     - ``tests/extracted/test_characterise_extracted.py::test_inv_4_energy_against_a_1_ps_reference``
       (every energy of inv_4 at tt within 2 % or 0.2 fJ).
   * - L5
     - When the first secant step of the max_capacitance search landed on
       1.5 ns exactly (nand3_2), the second had two equal points and failed
       with "no slope".
     - low
     - The refinement stops once a run lies within 0.01 % of the target.
     - ``tests/test_characterise.py::test_refinement_stops_on_the_target`` and
       ``::test_refinement_follows_a_bent_line``.
   * - L6
     - The search chooses its arc from straight lines through two loads and
       never ran the load it found, so an arc that bends up past the search
       loads could pass 1.5 ns there unseen.
     - low
     - Every arc and edge runs again at the load found, and the search fails
       when any passes 1.5 ns by more than 1 %.
     - ``tests/test_characterise.py::test_search_fails_when_another_arc_passes_the_target``
       and ``::test_search_check_allows_one_percent`` (1.5149 and 1.5151 ns,
       in both orders).
   * - L7
     - The deck tied the cell's VPB to the VPWR net, so the VPB part of the
       energy was never measured on its own, and leaving it out could not
       show.
     - low
     - VPB has its own source and meter.
     - ``tests/test_characterise.py::test_the_deck_carries_the_transient_settings``
       and ``::test_rising_output_loses_the_load_energy``.
   * - L8
     - An ss session waited for ever when its tt session failed before the
       search, for example on its progress line.
     - low
     - The tt session releases its other corners whatever happens to it.
     - ``tests/test_characterise.py::test_a_failed_progress_line_releases_the_other_corners``
       and ``::test_a_failed_typical_run_fails_the_other_corners``.
   * - L9
     - A deck that ngspice cannot load was reported as an error at the first
       point.
     - low
     - The session fails at once, naming the deck and ngspice's first error.
     - ``tests/test_characterise.py::test_a_deck_that_does_not_load_fails_naming_it``.
   * - L10
     - A session whose ngspice stops answering waits for ever, since a batch
       has no bound of its own.
     - low
     - None. Work is bounded by counts and never by seconds, and CI's own
       limit stops such a run.
     - None.

Design changes
--------------

Changes of method made during the work, with the run that decided them.

.. list-table::
   :header-rows: 1
   :widths: 4 40 56

   * - #
     - Change
     - Run
   * - D1
     - The p/n bench as first planned (an inverter driven by an identical
       inverter and loaded by four more, each loaded by four) gave equal rise
       and fall delay at beta = 11.1 against a saturation-current ratio of
       3.27, and failed its own 1.25 cross-check. beta became the equal-delay
       point for a 5 ps edge into a linear load of four input capacitances
       (3.27), and the chain stayed in the tests as a listed known miss.
     - ``python -m efslice.pn_ratio --write --chain`` at the first landing
       (ngspice-45, tt). The chain figure is measured again by the listed miss
       in every pytest run.
   * - D2
     - The 5 ps equal-delay beta equals the saturation-current ratio by
       construction (F2), so beta became the resistance ratio from delay
       slopes between 20 and 40 fF: 3.38, 3.2 % above the current ratio. Every
       view was rebuilt at 3.38; no cell changed its number of sites.
     - ``python -m efslice.pn_ratio --write --chain`` (ngspice-45, tt), the
       run recorded in ``sizing/beta.toml``, then ``make views`` and
       ``signoff run signoff/efslice.toml``.
   * - D3
     - nand3_2 was redrawn for the whole beta band. At beta 4.5 its PMOS reaches
       y = 3.665 um, and with licon kept 0.19 um from diffusion the band below
       the upper NMOS holds one gate-contact row instead of two. A and C now
       share that row, the two C contacts are joined in met1 over A, and the
       upper NMOS drain comes down in li1 on the edge next to its own. For
       that edge to be a PMOS drain, the drains moved to the odd edges, the
       outer ones included (four drains where there were three). The pull-up
       is specified as two legs of one finger, where it was one leg of two.
     - Worked from the kit's rule values, then ``signoff run
       signoff/efslice.toml`` at 3.38 and on scratch copies at 2.5 and 4.5.
       The first of these runs failed m1.2 on the lower jumper, whose mcon
       then moved one track up.
   * - D4
     - a22oi_2, o21ai_2 and a21oai_2 draw every NMOS finger in the lower row
       and contact their gates in the channel that the empty upper NMOS row
       leaves (li1 tracks 12 to 14). With 1.89 um PMOS fingers each band
       between NMOS and PMOS holds one gate-contact row and one li1 row, and
       o21ai_2's NMOS node k (on all nine NMOS fingers) must be joined across
       the output, so the plans worked out with NMOS in both rows left
       columns whose gate no contact row could reach. The output strap stays in the lower band, NMOS
       inner nets go to met1 (track 2) or li1 (track 3), and PMOS inner nets
       to met1 (track 10). The shared drawer ``efslice/layout/columns.py``
       draws any plan of columns in this style, and each script states its
       plan. a21oai_2 is the widest (16 columns, NMOS-limited at 14 fingers).
     - Cases worked from the kit's rule values on o21ai_2, column orders
       from a throw-away search, then ``signoff run signoff/efslice.toml`` at
       3.38 (drc, lvs, pex, lef, original, abutment and logic passed for all
       six cells at the first run) and on scratch copies at 2.5 and 4.5.
   * - D5
     - The effort bench draws each measurement as a chain of five copies of
       the cell scaled with m (1/h^2, 1/h, 1, h, h^2), instead of h copies in
       parallel, runs every side state at h = 4 and fits only each input's
       slowest at h = 1 to 8, and uses trtol 1. All side states at all eight
       fanouts in one session per input took 371 s of processor time (83 s on
       eight cores), which would not fit the benches' three minutes on two
       cores. The bench as built takes 122 s.
     - ``python -m efslice.effort_bench`` on the extracted cells, once with
       every side state at every fanout and once as built, and the bench as
       built with trtol 0.15 (same side states, tau within 0.11 %, every g
       within 0.003 and every p within 0.007 of the trtol 1 run).
