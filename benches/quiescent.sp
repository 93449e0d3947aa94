nentap quiescent
.param sel=0 force=0 sleep=0 node0={vdd/4} node1=0.3 node2=0.6 node3=0.9 chop=0 phase=1 clk_mhz=10
.include benches/fixture.inc

.control
save pad vsupply#branch
tran 50n 60u 0 1u
meas tran idd avg i(vsupply) from=40u to=60u
meas tran pad_v avg v(pad) from=40u to=60u
let idd_ua = -1e6*idd
echo "pad_v = $&pad_v"
echo "idd_ua = $&idd_ua"
.endc
.end
