nentap force_leak
.param sel=0 force=1 sleep=0 node0=0.75 node1=0.3 node2=0.6 node3=0.9 chop=0 phase=1 clk_mhz=10
.options reltol=1e-7 abstol=1e-15
.include benches/fixture.inc

* tester holding the pad at a share of vdd
vshare share 0 0
bpad held 0 v = v(share)*v(vdd)
vpad held pad 0

.control
dc vshare 0 1 0.05
let leak = i(vpad) - i(vnode0)
let leak_na = 1e9*abs(leak)
meas dc pad_leak_na max leak_na
let node_ua = 1e6*i(vnode0)
meas dc node_current_ua max node_ua
echo "node_current_ua = $&node_current_ua"
echo "pad_leak_na = $&pad_leak_na"
.endc
.end
