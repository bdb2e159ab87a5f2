* efslice effort bench: 50 % delay against fanout of identical copies, @CELL@ at @CORNER@
.include "@HEADER@"
.include "@NETLIST@"
.option klu noinit method=gear reltol=1e-3 chgtol=1e-16 trtol=1

.param h=1
Vpwr vpwr 0 {vdd}
Vramp ramp 0 PULSE(0 {vdd} 200p 50p 50p 2450p 40n)

* Each arc is a chain of five copies of the cell, each h times the size of the one before, so
* every stage has a fanout of h and the copy under test sees the slew of its own kind. The
* copies scale with m, which the netlist's devices pass on.
@CHAINS@

.control
set num_threads=1

* levels are read just before each edge and at the end
set t_first = 0.2n
set t_second = 2.7n
set t_end = 5.1n

foreach fanout @FANOUTS@
  alterparam h = $fanout
  reset
  tran 1p 5.2n 0 0.26n
  meas tran vpwr_level FIND v(vpwr) AT=0.1n
  echo "supply_$fanout = $&vpwr_level"
  let half = vpwr_level / 2
  set half = "$&half"
@MEASURES@
  destroy all
end
.endc
.end
