nentap chop mode
.param sel=0 force=0 sleep=0 node0=0.15 node1=0.3 node2=0.6 node3=0.9 chop=1 phase=1 clk_mhz=10
.include benches/fixture.inc

* the node's source stepped from 0.15 to 1.2 and 1.35 V in 1 us ramps, each level held for 6 us and
* then one whole chop period over which the pad is averaged; a 10 ns step stalled ngspice at ss, -40 C
.param settle=6u window={64u/clk_mhz} span={settle + window}
.csparam settle={settle}
.csparam span={span}
.csparam window={window}
vlevel level 0 pwl(0 0.15 {span} 0.15 {span + 1u} 1.2 {2*span} 1.2 {2*span + 1u} 1.35)
rlevel level node0 5k

* test load
rload pad mid 10k
vmid mid 0 {vdd/2}
cload pad 0 50p

.control
alter rnode0 r = 1e12
save pad xdut.mux_out xdut.fb
let tstop = 3*span
let tmax = window/64
tran 10n $&tstop 0 $&tmax
let amplifier = v(xdut.mux_out) - v(xdut.fb)

let start = settle
let stop = span
meas tran pad_low avg v(pad) from=$&start to=$&stop
meas tran low_max max v(pad) from=$&start to=$&stop
meas tran low_min min v(pad) from=$&start to=$&stop
let start = span + settle
let stop = 2*span
meas tran pad_mid avg v(pad) from=$&start to=$&stop
meas tran mid_max max v(pad) from=$&start to=$&stop
meas tran mid_min min v(pad) from=$&start to=$&stop
meas tran amplifier_mid avg amplifier from=$&start to=$&stop
let start = 2*span + settle
let stop = 3*span
meas tran pad_high avg v(pad) from=$&start to=$&stop
meas tran high_max max v(pad) from=$&start to=$&stop
meas tran high_min min v(pad) from=$&start to=$&stop

* endpoint line through the pad, its intercept referred to the input
let slope = (pad_high - pad_low)/1.2
let offset_mv = 1000*(pad_low/slope - 0.15)
let gain_error_pct = abs(slope/2 - 1)*100
let error_1v2_mv = 1000*(pad_mid/2 - 1.2)
let amplifier_mv = 1000*amplifier_mid
let ripple_mv = 1000*max(max(low_max - low_min, mid_max - mid_min), high_max - high_min)
echo "pad_low_v = $&pad_low"
echo "pad_high_v = $&pad_high"
echo "offset_mv = $&offset_mv"
echo "gain_error_pct = $&gain_error_pct"
echo "error_1v2_mv = $&error_1v2_mv"
echo "amplifier_mv = $&amplifier_mv"
echo "ripple_mv = $&ripple_mv"
.endc
.end
