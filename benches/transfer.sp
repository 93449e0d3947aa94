nentap transfer
.param sel=0 force=0 sleep=0 node0=0.75 node1=0.3 node2=0.6 node3=0.9 chop=0 phase=1 clk_mhz=10
.include benches/fixture.inc

* test load
rload pad mid 10k
vmid mid 0 {vdd/2}

.control
save pad

* swept downwards, because ngspice finds no operating point at 0.15 V for some mismatch samples
dc vnode0 1.35 0.15 -0.01
wrdata transfer.txt v(pad)
meas dc pad_low_v find v(pad) at=0.15
meas dc pad_high_v find v(pad) at=1.35
let slope = (pad_high_v - pad_low_v)/1.2
let gain_error_pct = abs(slope/2 - 1)*100
echo "pad_low_v = $&pad_low_v"
echo "pad_high_v = $&pad_high_v"
echo "gain_error_pct = $&gain_error_pct"
.endc
.end
