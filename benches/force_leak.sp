nentap force_leak
.param sel=0 force=1 sleep=0 node0=0.75 node1=0.3 node2=0.6 node3=0.9 chop=0 phase=1 clk_mhz=10
.include benches/fixture.inc

* tester holding the pad at a share of vdd
vshare share 0 0
bpad held 0 v = v(share)*v(vdd)
vpad held pad 0

* node 0's source follows the pad through its 5 kohm, so that no current passes the force path and the
* pad's current is the leakage alone, read at ngspice's usual tolerances; with the source at a fixed
* level the leakage was a few nA left between two currents of about 0.5 mA
bnode level 0 v = v(share)*v(vdd)
vtrack level tracked 0
rtrack tracked node0 5k

.control
alter rnode0 r = 1e12

* steps of 1% of vdd, small enough for the sweep to follow the input stage into cut-off at every corner
dc vshare 0 1 0.01
let leak = i(vpad) - i(vtrack)
let leak_na = 1e9*abs(leak)
meas dc pad_leak_na max leak_na
let node_ua = 1e6*abs(i(vtrack))
meas dc node_current_ua max node_ua
echo "node_current_ua = $&node_current_ua"
echo "pad_leak_na = $&pad_leak_na"
.endc
.end
