* efslice test case: inv_4 at m=1 and at m=2, the current of its on nfet and of its on pfet
.include "@HEADER@"
.include "@NETLIST@"

* Each output is held half way, so the device that is on carries a fixed current.
Vpwr vpwr 0 {vdd}
Vhalf half 0 {vdd/2}

Vn_1 n_1 half 0
Xn_1 vpwr 0 0 vpwr vpwr n_1 efslice__inv_4 m=1
Vn_2 n_2 half 0
Xn_2 vpwr 0 0 vpwr vpwr n_2 efslice__inv_4 m=2
Vp_1 p_1 half 0
Xp_1 0 0 0 vpwr vpwr p_1 efslice__inv_4 m=1
Vp_2 p_2 half 0
Xp_2 0 0 0 vpwr vpwr p_2 efslice__inv_4 m=2

.control
op
let nfet_1 = -i(vn_1)
let nfet_2 = -i(vn_2)
let pfet_1 = i(vp_1)
let pfet_2 = i(vp_2)
echo "nfet_1 = $&nfet_1"
echo "nfet_2 = $&nfet_2"
echo "pfet_1 = $&pfet_1"
echo "pfet_2 = $&pfet_2"
.endc
.end
