* efslice characterisation: @CELL@ at @CORNER@
.include "@HEADER@"
.include "@NETLIST@"
.option noinit @OPTIONS@

Vpwr vpwr 0 {vdd}
Vpb vpb 0 {vdd}

* Charge meters, 1 V per pC drawn through each supply. The simulator integrates the supply
* current itself, which leaves the energy at large loads far closer to a 1 ps run than
* integrating the sampled current afterwards (for inv_4 at its largest load, 0.3 % against 4.3 %).
Fvpwr 0 meter_vpwr Vpwr 1
Cvpwr meter_vpwr 0 1p
Rvpwr meter_vpwr 0 1e9
Fvpb 0 meter_vpb Vpb 1
Cvpb meter_vpb 0 1p
Rvpb meter_vpb 0 1e9

* every input is a pulse source that the session alters before each run
@SOURCES@

@INSTANCE@
Cload @OUTPUT@ 0 1f
.end
