# Drive bench

The sizer promises that every pull-down and pull-up path of a cell has the resistance of
inv_4 scaled to the cell's drive. This bench holds the cells to that promise on the real
device models, at every sign-off corner and on the extracted netlists.

For each cell, each input pin (arc) is driven in every side state that lets it toggle the
output, with the other inputs tied high or low. The bench takes the 50 % delay from input to
output for both output edges at two loads, 10 and 20 times inv_4's input capacitance, and the
slope of delay against load is the arc's effective resistance. The slope drops the parasitic
delay, which follows the cell's own output capacitance rather than its drive. For each arc and
edge the slowest side state counts, and

    ratio = slope(cell, arc, edge) / (slope(inv_4, edge) x drive(inv_4) / drive(cell))

so inv_4 itself has a ratio of exactly 1. The spec rows in `signoff/efslice.limits.toml` hold
the largest ratio of each edge at most 1.10 and the least at least 0.60, over every arc of
every cell at every corner.

Side states come from the cell's spec, so a new cell needs no change here. For example,
nand3_2's A has one side state (B and C high), a22oi_2's A1 has three (A2 high, B1 and B2 not
both high) and a21oai_2's C1 has five. The six cells of the first release have 33 such
combinations.

## Running it

Under sign-off the `[[bench]]` entry `drive` in `signoff/efslice.toml` runs
`.venv/bin/python -m efslice.drive` once per corner. It reads the model header, the extracted
netlist of the listed cells, the run folder and the supply from the `SIGNOFF_` variables.
Outside sign-off the same command takes a corner and any netlists that hold inv_4. The
schematic netlists are committed, and `signoff extract` writes the extracted ones
(`build/extracted/CELL.spice`) from the layouts that `make build` leaves in `build/gds`:

```
python -m efslice.drive --corner tt --netlist cells/*/efslice__*.cdl

make build
signoff extract signoff/efslice.toml
python -m efslice.drive --corner ss --netlist build/extracted/*.spice --folder build/drive/ss
```

The corner's process, supply and temperature are read from the limits file. The header is
then written from the process's section of `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`
with its include paths made absolute, as sign-off writes its own. We avoid a `.lib` line
because ngspice-45 takes about 9 s to read the models through it and under 0.5 s through the
includes. `--specs DIR` adds a folder of `NAME/spec.toml` for cells that are not in `cells/`.

Every top-level subcircuit of the netlists must be an efslice cell with a spec and the spec's
port order. Under sign-off the netlist must also hold exactly the cells of `[library] cells` in
`signoff/efslice.toml` (`--config` names another file). Sign-off hands the bench the netlists
of the cells in the bench's own `cell` list, so a library cell left off that list fails the
bench by name instead of going unmeasured. The bench stops with a message, and exits with 1, on a cell
without a spec, a netlist without inv_4 or with other cells than the library's, an ngspice
error, or any figure that is missing, garbled or out of place.

## Deck

`drive.sp` is a template that the runner fills in and runs in the run folder with one thread.
Every arc is its own instance with its own load, and one ramp drives all of them, so a single
session loads the models once and runs three transients.

| Setting | Value |
|---|---|
| Input ramp | straight, 50 ps from rail to rail, rising at 1.2 ns and falling at 11.2 ns |
| inv_4 input capacitance | charge over swing on A with the same ramp, output open, mean of both edges |
| Loads | 10 and 20 times that capacitance (96 and 192 fF on the extracted inv_4 at tt) |
| Transient | gear, reltol 1e-3, chgtol 1e-16, trtol 0.15, maximum step of the window / 20 |
| Window | 21.2 ns for the delays, 1.1 ns for the capacitance |
| Thresholds | half the measured supply |

Because all outputs fall at the first edge and rise at the second, the deck also reads each
output just before both edges and at the end. An output more than 1 % of the supply away from
its rail there fails the run, which catches a side state that does not sensitise the pin as
well as a window that is too short. Every cell in the library inverts, and the bench refuses
an arc whose output follows its input.

## Output

| Figure | Meaning |
|---|---|
| fall_ratio_max, rise_ratio_max | largest ratio of each output edge, judged by sign-off |
| fall_ratio_min, rise_ratio_min | least ratio of each output edge, judged by sign-off |
| CELL_PIN_EDGE_ratio | ratio of one arc in its slowest side state, for the datasheets |
| CELL_PIN_EDGE_slope_ps_per_ff | that arc's slope |
| inv_4_cin_ff, load_1_ff, load_2_ff | the measured capacitance and the loads |

Ratios are printed with every digit of the double, so a value just past a limit is never
rounded onto it. Comment lines give each side state's slopes and the arc behind each largest
and least ratio.

## Accuracy

We ran six cells on their schematic netlists at tt once as committed and once at a 1 ps
maximum step. The run was made before a22oi_2, o21ai_2 and a21oai_2 were drawn, with stand-in
specs of the same functions and drive whose legs differed from the cells' own. The worst
slope and the worst ratio differed by 0.05 %. As committed, one such session took 26 to 38 s
in five runs on this machine, with or without the other corner beside it. A second deck written apart from the
bench, `tests/cases/drive/nand3_2_a.sp`, drives nand3_2's A into one load per run and reads
delays from crossing times and the charge from an integrated current. The tests run it at the
bench's two loads and require both slopes and inv_4's capacitance within 3 % of the bench's.
That arc's rise slope is about 30 % above its fall slope, so a swapped edge cannot pass.

## Results

From `signoff run signoff/efslice.toml` on the extracted netlists of the six cells (signoff
1.6c, ngspice-45), at the closing of the complex-gate stage:

| Arc | Fall, tt | Rise, tt | Fall, ss | Rise, ss |
|---|---|---|---|---|
| inv_4 A | 1 | 1 | 1 | 1 |
| nand3_2 A | 0.769 | 1.000 | 0.862 | 1.012 |
| nand3_2 B | 0.769 | 1.000 | 0.862 | 1.013 |
| nand3_2 C | 0.769 | 1.001 | 0.862 | 1.015 |
| nor2_2 A | 1.000 | 1.024 | 1.084 | 1.080 |
| nor2_2 B | 1.002 | 1.024 | 1.087 | 1.080 |
| a22oi_2 A1 | 0.846 | 1.025 | 0.921 | 1.081 |
| a22oi_2 A2 | 0.846 | 1.025 | 0.921 | 1.082 |
| a22oi_2 B1 | 0.851 | 1.025 | 0.927 | 1.081 |
| a22oi_2 B2 | 0.851 | 1.025 | 0.927 | 1.081 |
| o21ai_2 A1 | 0.845 | 1.025 | 0.921 | 1.080 |
| o21ai_2 A2 | 0.847 | 1.024 | 0.924 | 1.080 |
| o21ai_2 B1 | 0.847 | 1.000 | 0.924 | 1.013 |
| a21oai_2 A1 | 0.852 | 1.025 | 0.893 | 1.081 |
| a21oai_2 B1 | 0.773 | 1.025 | 0.867 | 1.080 |
| a21oai_2 B2 | 0.773 | 1.025 | 0.867 | 1.081 |
| a21oai_2 C1 | 0.850 | 1.003 | 0.892 | 1.017 |

inv_4's input capacitance was 9.62 fF at tt and 9.42 fF at ss, and its slopes were 1.28 ps/fF
for both edges at tt and 1.97 (fall) and 1.72 ps/fF (rise) at ss. Stacks of three NMOS
(nand3_2, and B1-B2-C1 in a21oai_2) conduct better than the linear model says, so their fall
ratios sit lowest. nor2_2's pull-down comes closest to the upper limit, at 1.087 at ss, and
every rise ratio at ss lies between 1.0 and 1.082.
