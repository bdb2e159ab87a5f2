* efslice test case: real-slew delays of the reference inverter, a second deck
.lib "@PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice" tt
.temp 25
.option noinit

* The devices are written out one by one, and delays are taken from crossing times,
* so that this deck shares no subcircuit or measurement line with the bench.
.param vdd=1.8 beta=@BETA@ wn=0.42 wp={beta*0.42}

Vsupply supply 0 {vdd}
Vinput input 0 PWL(0 0 200p 0 300p {vdd} 2200p {vdd} 2300p 0)

XN0 y input 0 0 sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.26} as={wn*0.26} pd={2*wn+0.52} ps={2*wn+0.52}
XP0 y input supply supply sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={wp*0.26} as={wp*0.26} pd={2*wp+0.52} ps={2*wp+0.52}
XN1 z1 y 0 0 sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.26} as={wn*0.26} pd={2*wn+0.52} ps={2*wn+0.52}
XP1 z1 y supply supply sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={wp*0.26} as={wp*0.26} pd={2*wp+0.52} ps={2*wp+0.52}
XN2 z2 y 0 0 sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.26} as={wn*0.26} pd={2*wn+0.52} ps={2*wn+0.52}
XP2 z2 y supply supply sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={wp*0.26} as={wp*0.26} pd={2*wp+0.52} ps={2*wp+0.52}
XN3 z3 y 0 0 sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.26} as={wn*0.26} pd={2*wn+0.52} ps={2*wn+0.52}
XP3 z3 y supply supply sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={wp*0.26} as={wp*0.26} pd={2*wp+0.52} ps={2*wp+0.52}
XN4 z4 y 0 0 sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.26} as={wn*0.26} pd={2*wn+0.52} ps={2*wn+0.52}
XP4 z4 y supply supply sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={wp*0.26} as={wp*0.26} pd={2*wp+0.52} ps={2*wp+0.52}

.control
set num_threads=1
tran 0.25p 4n 0 0.5p
meas tran input_up WHEN v(input)=0.9 RISE=1
meas tran output_down WHEN v(y)=0.9 FALL=1
meas tran input_down WHEN v(input)=0.9 FALL=1
meas tran output_up WHEN v(y)=0.9 RISE=1
let output_fall = output_down - input_up
let output_rise = output_up - input_down
echo "output_fall = $&output_fall"
echo "output_rise = $&output_rise"
.endc
.end
