* efslice critical-path table: input capacitance of inv_4's A, @CORNER@
.include "@HEADER@"
.include "@NETLIST@"
.option noinit method=gear reltol=1e-3 chgtol=1e-16

Vpwr vpwr 0 {vdd}

* charge over swing on A with the output open, as the drive bench takes it
Vcap cap_a 0 PULSE(0 {vdd} 100p 50p 50p 450p 40n)
@INSTANCE@

.control
set num_threads=1
* The step is held to 0.5 ps. With a 55 ps maximum step this one-cell deck takes few time points,
* and the charge of the falling edge came out 5.6 % low.
tran 0.5p 1.1n 0 0.5p
meas tran vpwr_level FIND v(vpwr) AT=0.5n
meas tran charge_rise INTEG i(vcap) FROM=0 TO=0.6n
meas tran charge_fall INTEG i(vcap) FROM=0.6n TO=1.1n
echo "supply = $&vpwr_level"
echo "q_rise = $&charge_rise"
echo "q_fall = $&charge_fall"
.endc
.end
