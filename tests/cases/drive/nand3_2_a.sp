* efslice test case: nand3_2 A into one load, and inv_4's input charge, a second deck beside the drive bench
.lib "@PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice" tt
.temp 25
.include "@NAND3_2@"
.include "@INV_4@"

* Written apart from the bench: its own sources and instances, one load per run, delays from
* crossing times and the charge from an integrated current.
.param supply=1.8 cl=@LOAD@

Vdd vdd 0 {supply}
Va a 0 PWL(0 0 1n 0 1.05n {supply} 6n {supply} 6.05n 0)
Xnand a vdd vdd 0 0 vdd vdd y efslice__nand3_2
Cl y 0 {cl}

Vgate gate 0 PWL(0 0 100p 0 150p {supply} 500p {supply} 550p 0)
Xinv gate 0 0 vdd vdd open efslice__inv_4

.control
set num_threads=1
tran 0.5p 11n 0 2p
meas tran a_up WHEN v(a)=0.9 RISE=1
meas tran y_down WHEN v(y)=0.9 FALL=1
meas tran a_down WHEN v(a)=0.9 FALL=1
meas tran y_up WHEN v(y)=0.9 RISE=1
let output_fall = y_down - a_up
let output_rise = y_up - a_down
echo "output_fall = $&output_fall"
echo "output_rise = $&output_rise"

let charge = integ(i(vgate))
meas tran charge_high FIND charge AT=500p
meas tran charge_back FIND charge AT=1n
let gate_rise = -charge_high / 1.8
let gate_fall = (charge_back - charge_high) / 1.8
echo "gate_rise = $&gate_rise"
echo "gate_fall = $&gate_fall"
.endc
.end
