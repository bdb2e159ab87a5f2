* efslice drive bench: 50 % delay against load for every arc and inv_4, @CORNER@
.include "@HEADER@"
.include "@NETLIST@"
* KLU ran this many instances about 17 % faster than the default solver.
.option klu noinit method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15

.param load=100f

Vpwr vpwr 0 {vdd}

* one ramp drives every arc, so all outputs fall at the first edge and rise at the second
Vramp ramp 0 PULSE(0 {vdd} 1.2n 50p 50p 9950p 40n)

* inv_4 input capacitance: charge over swing on A with the same ramp, output open. Its run
* ends before the arcs' ramp starts, so the arcs stay still and cost few time steps there.
Vcap cap_a 0 PULSE(0 {vdd} 100p 50p 50p 450p 40n)
@REFERENCE@

@ARCS@

.control
set num_threads=1

tran 1p 1.1n 0 55p
meas tran vpwr_level FIND v(vpwr) AT=0.5n
meas tran charge_rise INTEG i(vcap) FROM=0 TO=0.6n
meas tran charge_fall INTEG i(vcap) FROM=0.6n TO=1.1n
echo "supply = $&vpwr_level"
echo "q_rise = $&charge_rise"
echo "q_fall = $&charge_fall"
let cin = (charge_fall - charge_rise) / (2 * vpwr_level)
let half = vpwr_level / 2
let load_1 = @LOAD_1@ * cin
let load_2 = @LOAD_2@ * cin
set half = "$&half"
set load_1 = "$&load_1"
set load_2 = "$&load_2"
destroy all

* levels are read just before each edge and at the end
set t_first = 1.2n
set t_second = 11.2n
set t_end = 21.2n

set n = 0
foreach c $load_1 $load_2
  let nn = $n + 1
  set n = "$&nn"
  alterparam load = $c
  reset
  tran 1p 21.2n 0 1.06n
  let c_0 = @cload_0[capacitance]
  echo "load_$n = $&c_0"
@MEASURES@
  destroy all
end
.endc
.end
