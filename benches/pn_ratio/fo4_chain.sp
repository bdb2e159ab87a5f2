* efslice p/n ratio: equal-delay beta of an inverter chain at fanout of four, tt 25 C 1.80 V
.lib "@PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice" tt
.temp 25
.option noinit

.param supply=1.8 wn=0.42 lg=0.15 ldif=0.26
.param beta=3.4

.subckt inv a y vdd
Xn y a 0 0 sky130_fd_pr__nfet_01v8 w={wn} l={lg}
+ ad={wn*ldif} as={wn*ldif} pd={2*(wn+ldif)} ps={2*(wn+ldif)}
Xp y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w={beta*wn} l={lg}
+ ad={beta*wn*ldif} as={beta*wn*ldif} pd={2*(beta*wn+ldif)} ps={2*(beta*wn+ldif)}
.ends inv

* an inverter loaded by four more
.subckt inv_fo4 a vdd
X0 a y vdd inv
X1 y o1 vdd inv
X2 y o2 vdd inv
X3 y o3 vdd inv
X4 y o4 vdd inv
.ends inv_fo4

Vdd vdd 0 {supply}

* Instances are written out one by one because m= on a subcircuit line
* did not load the net as explicit copies do.
Vin in 0 PULSE(0 {supply} 20p 50p 50p 1200p 2.6n)
Xsh in n1 vdd inv
Xsh1 n1 s1 vdd inv
Xsh2 n1 s2 vdd inv
Xsh3 n1 s3 vdd inv
Xdrv n1 n2 vdd inv
Xdrv1 n2 vdd inv_fo4
Xdrv2 n2 vdd inv_fo4
Xdrv3 n2 vdd inv_fo4
* device under test
Xdut n2 out vdd inv
Xld1 out vdd inv_fo4
Xld2 out vdd inv_fo4
Xld3 out vdd inv_fo4
Xld4 out vdd inv_fo4

.control
set num_threads=1

* bisection on skew = tplh - tphl, positive below the equal-delay beta
set lo = 2.0
set hi = 16.0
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
  tran 1p 2.6n 0 5p
  meas tran tphl TRIG v(n2) VAL=0.9 RISE=1 TARG v(out) VAL=0.9 FALL=1
  meas tran tplh TRIG v(n2) VAL=0.9 FALL=1 TARG v(out) VAL=0.9 RISE=1
  let skew = tplh - tphl
  let wdut = @m.xdut.xp.msky130_fd_pr__pfet_01v8_hvt[w]
  echo "step_{$k}_beta = $b"
  echo "step_{$k}_w_p = $&wdut"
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
