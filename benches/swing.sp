nentap swing
.param sel=0 force=0 node0=0.75 node1=0.3 node2=0.6 node3=0.9
.include benches/fixture.inc

* tester load, pushing into the pad while sinking
iload 0 pad dc 0

.control
* sinking 1 mA, input 100 mV below its range
alter iload dc = 1m
alter vnode0 dc = 0.05
op
let low_v = v(pad)
echo "low_v = $&low_v"

* sourcing 1 mA, input 100 mV above its range
alter iload dc = -1m
alter vnode0 dc = 1.45
op
let high_margin_v = v(vdd) - v(pad)
echo "high_margin_v = $&high_margin_v"

* sourcing 1 mA with the input at vdd/2 + 0.1 V, which asks for more than vdd at every supply
let deep = v(vdd)/2 + 0.1
alter vnode0 dc = $&deep
op
let deep_margin_v = v(vdd) - v(pad)
echo "deep_margin_v = $&deep_margin_v"
.endc
.end
