# p/n ratio bench

The sizer needs beta, the width ratio at which a pfet_01v8_hvt pulls up as hard as an
nfet_01v8 pulls down. We measure it on the reference inverter (nfet 0.42 um, pfet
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

The sizer treats a transistor as a resistor, so beta is the ratio of the equivalent
resistances of the two devices. We find it as the beta at which the inverter's rise and
fall 50 % delays are equal for a near-step input (5 ps edges) into a linear load of four
input capacitances of the same inverter. The input capacitance is charge over swing with
the output free to switch, and it is measured again at every beta. The search is a
fixed-count bisection over beta from 2 to 6 (both ends, then eight halvings), with a
linear interpolation over the last bracket.

The cross-check is the ratio of saturation currents per um at |VGS| = |VDS| = 1.80 V, for
an nfet of 0.42 um and a pfet of 1.26 um. The two methods must agree within a factor of
1.25 either way.

## Results

From `python -m efslice.pn_ratio --write --chain` on ngspice-45:

| Figure | Value |
|---|---|
| beta, equal delay into 4 C_in (8.4 fF) | 3.27 |
| Idsat per um, nfet / pfet | 441.4 / 134.8 uA/um |
| beta from saturation currents | 3.27 |
| equal-delay beta of an inverter chain at fanout of four | 11.1 |

The last row is why the bench does not use an inverter chain. There the DUT is driven by
an identical inverter and loads four more, each loaded by four. Equal delays then need
a beta of 11.1, 3.4 times the current ratio, so that set-up fails its own cross-check. The
hvt pfet carries almost no current until its input is well below mid-rail, and the fanout
gates take about 45 % more charge on a rising edge than on a falling one, so equal 50 %
delays in a chain measure those effects rather than a resistance ratio. With a fast edge
into a linear load both methods give 3.27. The chain case stays in the tests as a known
miss.
