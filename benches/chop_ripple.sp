nentap chop-mode ripple
.param sel=0 force=0 sleep=0 node0=1.2 node1=0.3 node2=0.6 node3=0.9 chop=1 phase=1 clk_mhz=1
.include benches/fixture.inc

* the pad's ripple at a 1.2 V node, over one whole chop period after 6 us
.param period={64u/clk_mhz}
.csparam period={period}
rload pad mid 10k
vmid mid 0 {vdd/2}
cload pad 0 50p

.control
save pad
let tstop = 6u + period
let tmax = period/64
tran 10n $&tstop 0 $&tmax
let start = 6u
meas tran pad_max max v(pad) from=$&start to=$&tstop
meas tran pad_min min v(pad) from=$&start to=$&tstop
let ripple_mv = 1000*(pad_max - pad_min)
echo "ripple_mv = $&ripple_mv"
.endc
.end
