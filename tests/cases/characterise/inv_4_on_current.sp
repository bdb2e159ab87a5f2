* efslice test case: inv_4 output current against output voltage at tt, for the hand delay estimate
.include "@HEADER@"
.include "@NETLIST@"

Vdd vdd 0 {vdd}
Vhigh high 0 {vdd}

* pull-down: A high, the output held by a source; pull-up: A low
Xdown high 0 0 vdd vdd out_down efslice__inv_4
Vout_down out_down 0 {vdd}
Xup 0 0 0 vdd vdd out_up efslice__inv_4
Vout_up out_up 0 0

.control
set num_threads=1
* from the output's start to its 50 % level, in four steps
dc vout_down @DOWN_SWEEP@
let sink = -i(vout_down)
let down_0 = sink[0]
echo "down_0 = $&down_0"
let down_1 = sink[1]
echo "down_1 = $&down_1"
let down_2 = sink[2]
echo "down_2 = $&down_2"
let down_3 = sink[3]
echo "down_3 = $&down_3"
let down_4 = sink[4]
echo "down_4 = $&down_4"
destroy all
dc vout_up @UP_SWEEP@
let source = i(vout_up)
let up_0 = source[0]
echo "up_0 = $&up_0"
let up_1 = source[1]
echo "up_1 = $&up_1"
let up_2 = source[2]
echo "up_2 = $&up_2"
let up_3 = source[3]
echo "up_3 = $&up_3"
let up_4 = source[4]
echo "up_4 = $&up_4"
.endc
.end
