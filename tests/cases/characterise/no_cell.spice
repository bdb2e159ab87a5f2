* a netlist that holds no efslice__inv_4, so the deck's instance names an unknown subcircuit
.subckt other A Y
R1 A Y 1k
.ends other
