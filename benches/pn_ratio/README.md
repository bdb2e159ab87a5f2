# p/n ratio bench

The sizer needs beta, the width ratio at which a pfet_01v8_hvt has the same effective
resistance as an nfet_01v8. We measure it on the reference inverter (nfet 0.42 um, pfet
beta x 0.42 um, L = 0.15 um) at tt_025C_1v80 with the combined models, and hold the
committed `sizing/beta.toml` to the measurement in CI.

```
python -m efslice.pn_ratio            # measure and print
python -m efslice.pn_ratio --write    # write sizing/beta.toml when the two methods agree
python -m efslice.pn_ratio --check    # CI: fail unless they agree and the file lies within 3 %
python -m efslice.pn_ratio --chain    # also print the inverter-chain figure below
```

`pn_ratio.sp` is a template. The runner copies it to `build/pn_ratio/` with the kit
path filled in and runs ngspice there with one thread. Every figure is printed as
`name = value`.

## Method

The sizer treats a transistor as a resistor, so beta is the ratio of the effective
resistances of the two devices at equal width. We take each resistance as the slope of
the inverter's 50 % delay against a linear load between 20 and 40 fF, with the same 50 ps
input ramp for both edges. The slope drops the parasitic delay and most of the input-slew
term, which leaves the resistance that the sizer models and that the drive bench will
measure on the cells. The deck bisects beta over 2 to 6 (both ends, then eight halvings)
on the rise slope less the fall slope, and the runner interpolates the crossing over the
last bracket. At the crossing the pfet of beta x 0.42 um has the slope of the 0.42 um
nfet, so beta is the resistance ratio per um.

The cross-check is the ratio of saturation currents per um at |VGS| = |VDS| = 1.80 V, for
an nfet of 0.42 um and a pfet of 1.26 um. The two methods must agree within a factor of
1.25 either way, so a doubled or halved beta cannot pass.

The slope itself is compared with a hand calculation in the tests: an effective
resistance of about (3/4) VDD / Idsat gives ln 2 x 0.75 x 1.8 V / 185 uA = 5.05 ps/fF for
the 0.42 um nfet, against 5.14 ps/fF measured. The real-slew delays below are simulated
again by a second deck written apart from the bench (`tests/cases/pn_ratio/real_slews.sp`),
which must agree within 3 % on each edge.

## Results

From `python -m efslice.pn_ratio --write --chain` on ngspice-45 at tt_025C_1v80, the run
recorded in `sizing/beta.toml`:

| Figure | Value |
|---|---|
| beta, resistance ratio (slopes between 20 and 40 fF) | 3.38 |
| delay slope of the reference inverter at that beta | 5.14 ps/fF |
| Idsat per um, nfet / pfet | 441.4 / 134.8 uA/um |
| beta from saturation currents | 3.27 |
| resistance ratio / current ratio | 1.032 |
| beta-sized inverter, 100 ps ramps into four copies of itself: fall / rise delay | 66.0 / 82.6 ps |
| equal-delay beta of an inverter chain at fanout of four | 11.1 |

A cell sized at the resistance ratio has equal rise and fall resistance, but at real
slews its output still rises about 25 % slower than it falls (82.6 against 66.0 ps above,
from the same deck at the measured beta). The datasheets will state that skew per cell,
and the drive bench measures it for every arc.

The last row is why the bench does not equalise delays in an inverter chain. There
the inverter under test is driven by an identical inverter and loads four more, each
loaded by four, and equal 50 % delays need a beta of 11.1, 3.4 times the current ratio,
so that set-up fails its own cross-check. The chain case stays in the tests as a known
miss. Equal delay for a near-step input into a linear load was also tried, and gave the
saturation-current ratio by construction (agreement 1.000 at 3.27), so it could not
cross-check that ratio.
