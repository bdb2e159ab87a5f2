* efslice test case: nand3_2 A at tt, energy, delay, slew, pin charge and leakage beside the characteriser
.include "@HEADER@"
.include "@NETLIST@"
.option reltol=1e-5 chgtol=1e-16

* Each instance has its own supply source, so its current is read on its own. The side inputs
* B and C hang on one more source, which keeps their coupling charge out of every supply.
.param load=@LOAD@ first_load=@FIRST_LOAD@ start=@START@
.param ramp=@RAMP@ first_ramp=@FIRST_RAMP@ last_ramp=@LAST_RAMP@
Vside side 0 {vdd}

* output rise at the energy point: A falls
Vsupply_rise supply_rise 0 {vdd}
Va_rise a_rise 0 PWL(0 {vdd} {start} {vdd} {start + ramp} 0)
Xrise a_rise side side 0 0 supply_rise supply_rise y_rise efslice__nand3_2
Cload_rise y_rise 0 {load}

* output fall at the energy point: A rises
Vsupply_fall supply_fall 0 {vdd}
Va_fall a_fall 0 PWL(0 0 {start} 0 {start + ramp} {vdd})
Xfall a_fall side side 0 0 supply_fall supply_fall y_fall efslice__nand3_2
Cload_fall y_fall 0 {load}

* pin charge at the first slew and load, A rising and A falling
Vsupply_pin supply_pin 0 {vdd}
Va_up a_up 0 PWL(0 0 {start} 0 {start + first_ramp} {vdd})
Xup a_up side side 0 0 supply_pin supply_pin y_up efslice__nand3_2
Cload_up y_up 0 {first_load}
Va_down a_down 0 PWL(0 {vdd} {start} {vdd} {start + first_ramp} 0)
Xdown a_down side side 0 0 supply_pin supply_pin y_down efslice__nand3_2
Cload_down y_down 0 {first_load}

* delay and slew at the slowest input and the first load, where the input ramp sets the delay
Vsupply_slow supply_slow 0 {vdd}
Va_slow a_slow 0 PWL(0 0 {start} 0 {start + last_ramp} {vdd})
Xslow a_slow side side 0 0 supply_slow supply_slow y_slow efslice__nand3_2
Cload_slow y_slow 0 {first_load}

.control
set num_threads=1

* standing currents: before the edges Xrise sits in A=B=C=1 and Xfall in A=0, B=C=1
op
let stand_high = -i(vsupply_rise)
let stand_low = -i(vsupply_fall)
let supply = v(supply_rise)
echo "supply = $&supply"
echo "stand_high = $&stand_high"
echo "stand_low = $&stand_low"
destroy all

tran 1p @STOP@ 0 1p
let charge_rise = integ(-i(vsupply_rise))
let charge_fall = integ(-i(vsupply_fall))
let charge_up = integ(-i(va_up))
let charge_down = integ(-i(va_down))
* FIND AT the stop time can miss it by a rounding error, so each run ends at its last point
let last = length(time) - 1
let stop = time[last]
let drawn_rise = charge_rise[last]
let drawn_fall = charge_fall[last]
let pin_up = charge_up[last]
let pin_down = charge_down[last]
let end_rise = v(y_rise)[last]
let end_fall = v(y_fall)[last]
meas tran drawn_rise_start FIND charge_rise AT=@START@
meas tran drawn_fall_start FIND charge_fall AT=@START@
echo "stop = $&stop"
echo "drawn_rise = $&drawn_rise"
echo "drawn_rise_before = $&drawn_rise_start"
echo "drawn_fall = $&drawn_fall"
echo "drawn_fall_before = $&drawn_fall_start"
echo "pin_up = $&pin_up"
echo "pin_down = $&pin_down"
echo "end_rise = $&end_rise"
echo "end_fall = $&end_fall"

* crossings, in s
meas tran a_rise_half WHEN v(a_rise)=@HALF@ FALL=1
meas tran y_rise_half WHEN v(y_rise)=@HALF@ RISE=1
meas tran y_rise_low WHEN v(y_rise)=@LOW@ RISE=1
meas tran y_rise_high WHEN v(y_rise)=@HIGH@ RISE=1
meas tran a_fall_half WHEN v(a_fall)=@HALF@ RISE=1
meas tran y_fall_half WHEN v(y_fall)=@HALF@ FALL=1
meas tran y_fall_high WHEN v(y_fall)=@HIGH@ FALL=1
meas tran y_fall_low WHEN v(y_fall)=@LOW@ FALL=1
meas tran a_slow_half WHEN v(a_slow)=@HALF@ RISE=1
meas tran y_slow_half WHEN v(y_slow)=@HALF@ FALL=1
meas tran y_slow_high WHEN v(y_slow)=@HIGH@ FALL=1
meas tran y_slow_low WHEN v(y_slow)=@LOW@ FALL=1
let delay_rise = y_rise_half - a_rise_half
let slew_rise = y_rise_high - y_rise_low
let delay_fall = y_fall_half - a_fall_half
let slew_fall = y_fall_low - y_fall_high
let delay_slow = y_slow_half - a_slow_half
let slew_slow = y_slow_low - y_slow_high
echo "delay_rise = $&delay_rise"
echo "slew_rise = $&slew_rise"
echo "delay_fall = $&delay_fall"
echo "slew_fall = $&slew_fall"
echo "delay_slow = $&delay_slow"
echo "slew_slow = $&slew_slow"
.endc
.end
