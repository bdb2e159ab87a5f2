# Effort bench

The bench measures the logical effort g and the parasitic delay p of every input of every
cell, so that the textbook values can be set beside ones from the real device models. It
fits

    d = p + g h

to the 50 % delay d of a cell driving h identical copies of itself, for h = 1 to 8, with
d the mean of the rising and falling delays. Both g and p are in units of tau, the slope of
the same fit on inv_4, so inv_4 has g = 1 by definition. The results are in
`doc/effort.md`, which the bench writes.

## Chain

Each measurement is a chain of five copies of the cell, all driven on the same input in the
same side state:

| Stage | Size (m) | Role |
|---|---|---|
| 1 | 1/h^2 | shapes the ramp |
| 2 | 1/h | drives the copy under test with a slew of its own kind |
| 3 | 1 | copy under test |
| 4 | h | its load, h copies |
| 5 | h^2 | load of the load, so stage 4 switches as in a real path |

Every stage has a fanout of h, so the input edge of the copy under test is what it would see
in a path of such gates. Copies in parallel with a common input and output behave exactly
like one instance with m = h, which is how the deck draws them. The delay is taken from the
input of stage 3 to its output at half the supply.

ngspice passes an instance's m on only to subcircuits that some line of the netlist calls
with an m of its own. The kit's transistors are subcircuits, so with m on a cell alone the
wiring capacitance scaled and the transistors did not (an inv_4 with m = 2 into 40 fF gave
the delay of one inv_4 into 40 fF). The bench therefore writes its copy of the netlists with
`m=1` on every kit device, and a test holds both networks of inv_4 to twice the current at
m = 2.

## Side states and fit

An input with several side states (a21oai_2's C1 has five) is first run in every one of them
at h = 4, and the side state with the largest mean of both edges is fitted at all eight
fanouts. The least-squares line gives g and p, and the largest distance of a point from the
line is reported as the residual. On the current cells no residual exceeds 0.04 tau, so the
delay is close to linear in h over this range.

## Running it

`make effort` extracts the cells with `signoff extract signoff/efslice.toml` and runs

```
python -m efslice.effort_bench --netlist build/extracted/efslice__*.spice --table build/effort/effort.md
```

Each input of each cell is one ngspice session with one thread, in its own folder under
`build/effort/tt_025C_1v80/`, and `--jobs` sessions run at a time (default: the number of
cores). The corner comes from the limits file (default tt), and the model header is written
from the corner's section of the combined library as the drive bench writes it. The bench
prints g, p, the residual and both edges' slopes of every input, and the delays of every
side state at h = 4 as comment lines. It stops with a message, and exits with 1, on a cell
without a spec, a netlist without inv_4, an ngspice error, a supply other than the corner's,
an output more than 1 % of the supply from its rail before an edge or at the end, or any
figure that is missing or garbled.

`make` writes the page to `doc/effort.md` as well. `make check` runs the bench on the fresh
extraction, and sign-off's rebuilt check holds the committed page equal to the rebuilt one.

## Settings

| Setting | Value |
|---|---|
| Input ramp | 50 ps from rail to rail into stage 1, rising at 0.2 ns and falling at 2.7 ns |
| Window | 5.2 ns for each fanout |
| Transient | gear, reltol 1e-3, chgtol 1e-16, trtol 1, maximum step of the window / 20 |

trtol is 1 where the drive bench and sign-off use 0.15, because the bench was 1.5 times
slower at 0.15 (188 against 122 s of processor time for the six cells). On the extracted
cells at the closing of the effort stage, the two settings gave the same side states, tau
within 0.11 % (19.74 and 19.76 ps), every g within 0.003 and every p within 0.007.

The whole bench took 21 s on eight cores in that run, with 122 s of processor time.

## Second method

`tests/test_effort_bench.py` computes g of o21ai_2's B1 a second way, from a deck written
apart from the bench (`tests/cases/effort/o21ai_2_b1_drive.sp`). The deck measures the input
capacitance of B1 and of inv_4 as charge over swing with the output open, and the effective
resistance of each cell as the slope of delay between linear loads of 100 and 200 fF. g is
then the input capacitance against that of an inverter of equal drive,

    g = (C_B1 / C_inv_4) x (R_o21ai_2 / R_inv_4)

and it must agree with the bench's fit within 10 %. Both run on the schematic netlists at
tt. B1 was chosen because o21ai_2's A inputs lie about 50 % higher, so a swapped input fails
as well as a factor of 2. In the test run at the closing of the effort stage the deck gave
1.172 and the bench 1.148, 2 % apart, with A1 and A2 fitted at 1.72.
