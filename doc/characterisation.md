# Characterisation

Every cell is characterised on the netlist that `signoff extract` writes from
its GDS, with the kit's combined models, which is the netlist that sign-off
simulates again. `efslice characterise` (`efslice/characterise.py`) runs one
ngspice session per cell and corner in pipe mode: the deck
(`benches/characterise/cell.sp`) holds the cell, one pulse source per input,
the two supplies VPWR and VPB and the load, and the session then alters the
sources and the load before each transient and reads the figures back. The
models load once per session (under a second with the header that the drive
bench also uses), and the sessions run side by side, one thread each, on every
core. Each prints a line when it starts and when it ends.

| Corner | Process | VDD | Temperature |
|---|---|---|---|
| tt_025C_1v80 | tt | 1.80 V | 25 C |
| ss_100C_1v60 | ss | 1.60 V | 100 C |

## Arcs and tables

Every input pin is run in every side state that lets it move the output, for
both output edges. The six cells have 33 such combinations (inv_4 1, nand3_2 3,
nor2_2 2, o21ai_2 5, a22oi_2 12, a21oai_2 10), so a corner takes 3,234
transients for its tables. Each table is 7 x 7: the input slew index is the
kit's hd grid (0.01 to 1.5 ns), and the load index is geometric from 0.5 fF per
unit of drive up to `max_capacitance`. At every point the delay table holds the
largest delay over the side states and the transition table the largest
transition, which can come from another side state (a21oai_2's C1 rising at a
10 ps input into 1 fF is slowest with A1, B1 and B2 high, but its edge is
slowest with A1 low). Energy
differs more between side states than delay does (a21oai_2's C1 draws 46 to
85 fJ per rise and fall at the first point at tt), so every side state gets its
own `internal_power` group, with a `when` that names the other inputs.

`max_capacitance` is found at tt before the tables are run. Every arc and edge
is run at a 10 ps input into two loads (0.1 and 0.2 pF per unit of drive), a
straight line through the two output slews gives the load at 1.5 ns, the arc
with the least such load is taken, and up to two secant steps on that arc
refine it. The result is rounded to four digits, and every arc is run again at
that load: the search fails when any of them passes 1.5 ns by more than 1 %.
The load found is the last of the index at both corners, so the ss session of a
cell waits for the tt session's search.

## One transient

The input is a straight ramp that lasts the slew divided by 0.6 from rail to
rail, since the slew thresholds are 20 and 80 % with `slew_derate_from_library`
1.0. Delay is measured from 50 % of the input to 50 % of the output. The
transient settings are sign-off's own: gear integration, reltol 1e-3, chgtol
1e-16, trtol 0.15 and a maximum step of the simulated window divided by 20.

The window runs to ten expected output slews past the ramp. A run whose stop
time is less than five measured output slews past the ramp fails, naming the
cell, arc and point, because a short run gives right timing and wrong energy.
A run also fails when the output is not within 1 % of its rail at the start of
the ramp or at the end, or when any figure is missing or garbled in ngspice's
output. Times and capacitances go to ngspice in plain seconds and farads,
because ngspice drops a scale suffix that follows an exponent (`1e-09p` is read
as 1 nF).

| Figure | Measured as |
|---|---|
| Delay | 50 % input to 50 % output |
| Transition | 20 to 80 % of the output |
| Energy | charge drawn from VPWR and VPB from the start of the ramp to the end, times VDD, less the final state's standing current over the same span, less the load's C VDD^2 on output-rising edges only; the charge comes from a meter in the deck (a current-controlled source into 1 pF), which the simulator integrates with the circuit |
| Pin capacitance | charge into the pin over the whole run, divided by VDD, at the first slew and load; the largest over side states for each input edge, and `capacitance` the mean of rise and fall |
| Leakage | `op` in every input state, at ngspice's default gmin (1e-12 S), which sits across every junction and carries more current than the devices leak, so these figures overstate the cells' own leakage and are not comparable with the kit's Liberty, with the output checked at its rail; `cell_leakage_power` is the mean |

## The Liberty files

`make build` writes `build/lib/CORNER/efslice__CORNER.lib`, and only `make`
copies them to `lib/`, so that sign-off's rebuilt check compares the committed
files with a fresh build and never a file with itself. Two runs of the same
build gave byte-identical files. The header carries the corner's
`nom_voltage`, `nom_temperature` and default `operating_conditions`, a
`voltage_map` with VPWR and VPB at VDD and VGND and VNB at 0, the thresholds,
and units of 1 ns, 1 pF and 1 nW (energy in pJ). Cell area comes from the
committed LEF's SIZE.

The Verilog models take their `specify` delays from the committed tt Liberty,
interpolated at 0.05 ns input slew on the fourth load of each table, which lies
inside both corners' tables. `tests/test_verilog.py` holds every committed
delay to that value and fails on the neighbouring loads and on rise and fall
swapped.

## Run time

One run of `.ci/run` on commit 5d2090b (8 cores) gave these sessions. At tt
the count includes the search for `max_capacitance`.

| Cell | tt transients | tt wall time | ss transients | ss wall time |
|---|---|---|---|---|
| inv_4 | 105 | 3.7 s | 98 | 3.2 s |
| nand3_2 | 313 | 18.2 s | 294 | 17.3 s |
| nor2_2 | 209 | 7.7 s | 196 | 8.2 s |
| a22oi_2 | 1,249 | 103.2 s | 1,176 | 93.0 s |
| o21ai_2 | 521 | 31.3 s | 490 | 28.8 s |
| a21oai_2 | 1,041 | 87.5 s | 980 | 78.8 s |

## Checks

Sign-off's arcs check simulates one grid point of every arc and edge again, the
pin capacitances, three leakage states and the energy at the first point. In
the same run every delay and slew it judged lay within its ngspice range of
side states, or within 0.3 % of it, except a21oai_2's C1 rising at tt, where
the table holds 275.4 ps and sign-off's side states gave 233 to 267.6 ps. The
table's figure is the state with A1, B1 and B2 high, which sign-off's run did
not include; a 1 ps run of that state gives 275.5 ps. The energies lay within
2.3 % of sign-off's.

Our own checks run on the extracted netlists in the `characterise_check`
stage (`tests/extracted/`), with these results in the same run.

| Check | Ours | Second method |
|---|---|---|
| inv_4 at tt, all 196 delays and slews against a 1 ps run at reltol 1e-5 (limit 5 % or 2 ps) | worst: rise slew at 0.65 ns and 0.110 pF, 280.4 ps | 278.3 ps |
| inv_4 at tt, all 98 energies against the same run (limit 2 % or 0.2 fJ) | worst: fall at 1.5 ns and 0.819 pF, -5.399 fJ | -5.461 fJ |
| nand3_2 A, rise energy at 0.122 ns and 0.397 pF, second deck (limit 10 %) | 26.27 fJ | 26.32 fJ |
| nand3_2 A, fall energy at the same point | 6.040 fJ | 6.038 fJ |
| nand3_2 leakage with A, B and C high | 0.034482 nW | 0.034482 nW |
| nand3_2 A rise capacitance | 7.944 fF | 7.947 fF |
| inv_4 output slew at `max_capacitance` (0.819 pF), 10 ps input (limit 5 %) | 1.5 ns | target 1.5 ns |
| inv_4 fall delay at 0.819 pF against the discharge integral of its DC currents (limit 10 %) | 1.068 ns | 1.050 ns |

The second deck (`tests/cases/characterise/nand3_2_a.sp`) is a plain batch
deck with its own sources, PWL ramps and `integ()` over the whole run, so a
factor of 2, a swapped edge or a wrong sign in the characteriser cannot pass it.
