* efslice p/n ratio: effective resistances of the reference inverter, tt 25 C 1.80 V
.lib "@PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice" tt
.temp 25
.option noinit

.param supply=1.8 wn=0.42 lg=0.15 ldif=0.26
.param beta=3.4 load=20f wp_isat=1.26

.subckt inv a y vdd
Xn y a 0 0 sky130_fd_pr__nfet_01v8 w={wn} l={lg}
+ ad={wn*ldif} as={wn*ldif} pd={2*(wn+ldif)} ps={2*(wn+ldif)}
Xp y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w={beta*wn} l={lg}
+ ad={beta*wn*ldif} as={beta*wn*ldif} pd={2*(beta*wn+ldif)} ps={2*(beta*wn+ldif)}
.ends inv

Vdd vdd 0 {supply}

* device under test: 50 ps ramps into a linear load
Vramp ramp 0 PULSE(0 {supply} 100p 50p 50p 1950p 4n)
Xdut ramp out vdd inv
Cload out 0 {load}

* the same inverter at real slews: 100 ps ramps into four copies of itself
Vreal real 0 PULSE(0 {supply} 100p 100p 100p 1900p 4n)
Xgated real gated vdd inv
Xfan1 gated fan1 vdd inv
Xfan2 gated fan2 vdd inv
Xfan3 gated fan3 vdd inv
Xfan4 gated fan4 vdd inv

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

* bisection on the gap, rise slope less fall slope, which is positive below beta
set lo = 2.0
set hi = 6.0
set steps = 8
set load_1 = 20f
set load_2 = 40f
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
  echo "step_{$k}_beta = $b"

  set n = 0
  foreach c $load_1 $load_2
    let nn = $n + 1
    set n = "$&nn"
    alterparam load = $c
    reset
    tran 0.5p 4n 0 1p
    meas tran tphl TRIG v(ramp) VAL=0.9 RISE=1 TARG v(out) VAL=0.9 FALL=1
    meas tran tplh TRIG v(ramp) VAL=0.9 FALL=1 TARG v(out) VAL=0.9 RISE=1
    let c_dut = @cload[capacitance]
    echo "step_{$k}_c_{$n} = $&c_dut"
    echo "step_{$k}_tphl_{$n} = $&tphl"
    echo "step_{$k}_tplh_{$n} = $&tplh"
    if $n = 1
      let w_dut = @m.xdut.xp.msky130_fd_pr__pfet_01v8_hvt[w]
      echo "step_{$k}_w_p = $&w_dut"
      set fall_1 = "$&tphl"
      set rise_1 = "$&tplh"
    else
      let gap = (tplh - $rise_1) - (tphl - $fall_1)
      if $k = 1
        set gap_lo = "$&gap"
      end
      if $k = 2
        set gap_hi = "$&gap"
      end
      if $k > 2
        if gap > 0
          set lo = "$b"
          set gap_lo = "$&gap"
        else
          set hi = "$b"
          set gap_hi = "$&gap"
        end
      end
    end
    destroy all
  end
end

echo "bracket_lo = $lo"
echo "bracket_hi = $hi"

* real slews at the crossing of the last bracket
let crossing = $lo + ($hi - $lo) * $gap_lo / ($gap_lo - $gap_hi)
set b = "$&crossing"
alterparam beta = $b
reset
tran 0.5p 4n 0 1p
meas tran tphl_real TRIG v(real) VAL=0.9 RISE=1 TARG v(gated) VAL=0.9 FALL=1
meas tran tplh_real TRIG v(real) VAL=0.9 FALL=1 TARG v(gated) VAL=0.9 RISE=1
let w_real = @m.xgated.xp.msky130_fd_pr__pfet_01v8_hvt[w]
echo "real_beta = $b"
echo "real_w_p = $&w_real"
echo "real_tphl = $&tphl_real"
echo "real_tplh = $&tplh_real"
.endc
.end
