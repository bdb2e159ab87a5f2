* efslice p/n ratio: reference inverter into a linear FO4 load, tt 25 C 1.80 V
.lib "@PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice" tt
.temp 25
.option noinit

.param supply=1.8 wn=0.42 lg=0.15 ldif=0.26
.param beta=3.4 load=10f wp_isat=1.26

.subckt inv a y vdd
Xn y a 0 0 sky130_fd_pr__nfet_01v8 w={wn} l={lg}
+ ad={wn*ldif} as={wn*ldif} pd={2*(wn+ldif)} ps={2*(wn+ldif)}
Xp y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w={beta*wn} l={lg}
+ ad={beta*wn*ldif} as={beta*wn*ldif} pd={2*(beta*wn+ldif)} ps={2*(beta*wn+ldif)}
.ends inv

Vdd vdd 0 {supply}

* input capacitance: charge over swing, output free to switch
Vgate gate 0 PULSE(0 {supply} 100p 100p 100p 900p 2n)
Xgate gate gate_out vdd inv

* device under test: a near-step input, as the equivalent-resistance model assumes
Vstep step 0 PULSE(0 {supply} 100p 5p 5p 995p 2n)
Xdut step out vdd inv
Cload out 0 {load}

* saturation currents at |VGS| = |VDS| = VDD
Vgn gn 0 {supply}
Vdn dn 0 {supply}
Xisn dn gn 0 0 sky130_fd_pr__nfet_01v8 w={wn} l={lg}
Vsp sp 0 {supply}
Vgp gp 0 0
Vdp dp 0 0
Xisp dp gp sp sp sky130_fd_pr__pfet_01v8_hvt w={wp_isat} l={lg}

.control
set num_threads=1

op
let idsat_n = abs(i(vdn))
let idsat_p = abs(i(vdp))
let w_n_isat = @m.xisn.msky130_fd_pr__nfet_01v8[w]
let w_p_isat = @m.xisp.msky130_fd_pr__pfet_01v8_hvt[w]
echo "idsat_n = $&idsat_n"
echo "idsat_p = $&idsat_p"
echo "w_n_isat = $&w_n_isat"
echo "w_p_isat = $&w_p_isat"

* bisection on skew = tplh - tphl, positive below the equal-delay beta
set lo = 2.0
set hi = 6.0
set steps = 8
echo "search_lo = $lo"
echo "search_hi = $hi"
echo "bisection_steps = $steps"

set k = 0
set total = 10
repeat $total
  let kk = $k + 1
  set k = "$&kk"
  if $k <= 2
    if $k = 1
      set b = $lo
    else
      set b = $hi
    end
  else
    let mid = ($lo + $hi) / 2
    set b = "$&mid"
  end

  alterparam beta = $b
  reset
  tran 0.5p 2n 0 1p
  meas tran qrise integ i(vgate) from=100p to=1000p
  meas tran qfall integ i(vgate) from=1100p to=2000p
  meas tran swing find v(gate) at=900p
  let c_in = (abs(qrise) + abs(qfall)) / (2 * swing)
  let c_load = 4 * c_in
  set c_in_value = "$&c_in"
  set c_load_value = "$&c_load"
  alterparam load = $c_load_value
  reset
  tran 0.5p 2n 0 1p
  meas tran tphl TRIG v(step) VAL=0.9 RISE=1 TARG v(out) VAL=0.9 FALL=1
  meas tran tplh TRIG v(step) VAL=0.9 FALL=1 TARG v(out) VAL=0.9 RISE=1
  let skew = tplh - tphl
  let wdut = @m.xdut.xp.msky130_fd_pr__pfet_01v8_hvt[w]
  echo "step_{$k}_beta = $b"
  echo "step_{$k}_w_p = $&wdut"
  let c_dut = @cload[capacitance]
  echo "step_{$k}_c_in = $c_in_value"
  echo "step_{$k}_c_load = $&c_dut"
  echo "step_{$k}_tphl = $&tphl"
  echo "step_{$k}_tplh = $&tplh"
  echo "step_{$k}_skew = $&skew"

  if $k > 2
    if skew > 0
      set lo = "$b"
    else
      set hi = "$b"
    end
  end
  destroy all
end

echo "bracket_lo = $lo"
echo "bracket_hi = $hi"
.endc
.end
