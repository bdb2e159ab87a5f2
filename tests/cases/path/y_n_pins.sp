* efslice test case: input charge of inv_4 A and nand3_2 A, the two pins on y_n, a second method beside the path table
.lib "@PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice" tt
.temp 25
.include "@INV_4@"
.include "@NAND3_2@"

* Written apart from the path table: each pin is swung rail to rail and back with its output
* open, and its capacitance is the mean charge over the swing. nand3_2's B and C are high, so
* A switches the output as it does on the path.
.param supply=1.8

Vdd vdd 0 {supply}
Vinv inv_a 0 PWL(0 0 100p 0 150p {supply} 500p {supply} 550p 0)
Xinv inv_a 0 0 vdd vdd inv_y efslice__inv_4
Vnand nand_a 0 PWL(0 0 100p 0 150p {supply} 500p {supply} 550p 0)
Xnand nand_a vdd vdd 0 0 vdd vdd nand_y efslice__nand3_2

.control
set num_threads=1
tran 0.5p 1n 0 2p
foreach source vinv vnand
  let charge = integ(i($source))
  meas tran charge_high FIND charge AT=500p
  meas tran charge_back FIND charge AT=1n
  let gate = (charge_back - 2 * charge_high) / (2 * 1.8)
  echo "{$source}_cin = $&gate"
end
.endc
.end
