* efslice test case: o21ai_2 B1 and inv_4, input charge and delay against a linear load, a second method beside the effort bench
.lib "@PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice" tt
.temp 25
.include "@O21AI_2@"
.include "@INV_4@"

* Written apart from the bench: no fanout of copies and no m. Each cell drives two linear loads,
* and its input charge is taken with the output open. B1 switches with A1 low and A2 high.
.param supply=1.8 small=100f large=200f

Vdd vdd 0 {supply}
Va a 0 PWL(0 0 1n 0 1.05n {supply} 6n {supply} 6.05n 0)

Xcell_s 0 vdd a 0 0 vdd vdd cell_s efslice__o21ai_2
Ccell_s cell_s 0 {small}
Xcell_l 0 vdd a 0 0 vdd vdd cell_l efslice__o21ai_2
Ccell_l cell_l 0 {large}
Xinv_s a 0 0 vdd vdd inv_s efslice__inv_4
Cinv_s inv_s 0 {small}
Xinv_l a 0 0 vdd vdd inv_l efslice__inv_4
Cinv_l inv_l 0 {large}

Vqc qc 0 PWL(0 0 100p 0 150p {supply} 500p {supply} 550p 0)
Xqc 0 vdd qc 0 0 vdd vdd open_c efslice__o21ai_2
Vqi qi 0 PWL(0 0 100p 0 150p {supply} 500p {supply} 550p 0)
Xqi qi 0 0 vdd vdd open_i efslice__inv_4

.control
set num_threads=1
tran 0.5p 11n 0 2p
meas tran a_up WHEN v(a)=0.9 RISE=1
meas tran a_down WHEN v(a)=0.9 FALL=1
foreach out cell_s cell_l inv_s inv_l
  meas tran down WHEN v($out)=0.9 FALL=1
  meas tran up WHEN v($out)=0.9 RISE=1
  let fall = down - a_up
  let rise = up - a_down
  echo "{$out}_fall = $&fall"
  echo "{$out}_rise = $&rise"
end
foreach source vqc vqi
  let charge = integ(i($source))
  meas tran charge_high FIND charge AT=500p
  meas tran charge_back FIND charge AT=1n
  let gate = (charge_back - 2 * charge_high) / (2 * 1.8)
  echo "{$source}_cin = $&gate"
end
.endc
.end
