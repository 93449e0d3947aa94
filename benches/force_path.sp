force path resistance and gate leakage in force mode
* switch drive, force gate and mux gate 0 on
xforce in_on force_on force_onb hold vddd vdd 0 nentap_level_shifter
xmux0 in_on mux_on0 mux_onb0 hold vddd vdd 0 nentap_level_shifter
xmux1 in_off mux_on1 mux_onb1 hold vddd vdd 0 nentap_level_shifter
xmux2 in_off mux_on2 mux_onb2 hold vddd vdd 0 nentap_level_shifter
xmux3 in_off mux_on3 mux_onb3 hold vddd vdd 0 nentap_level_shifter
ron drive_on in_on 1k
roff drive_off in_off 1k
rhold drive_hold hold 1k
von drive_on 0 {vddd}
voff drive_off 0 0
vhold drive_hold 0 0

* resistance copy, node held, current into the pad
xrf pad mux_out force_on force_onb vdd 0 nentap_tgate
xr0 node0 mux_out mux_on0 mux_onb0 vdd 0 nentap_tgate
xr1 node1 mux_out mux_on1 mux_onb1 vdd 0 nentap_tgate
xr2 node2 mux_out mux_on2 mux_onb2 vdd 0 nentap_tgate
xr3 node3 mux_out mux_on3 mux_onb3 vdd 0 nentap_tgate
xrwire mux_out 0 cparasitic c=200f
ipad 0 pad 100u
vnode0 node0 0 0.75
vnode1 node1 0 0.15
vnode2 node2 0 0.75
vnode3 node3 0 1.35

* leakage copy, selected node follows the pad
xlf lpad lmux_out force_on force_onb vdd 0 nentap_tgate
xl0 lnode0 lmux_out mux_on0 mux_onb0 vdd 0 nentap_tgate
xl1 lnode1 lmux_out mux_on1 mux_onb1 vdd 0 nentap_tgate
xl2 lnode2 lmux_out mux_on2 mux_onb2 vdd 0 nentap_tgate
xl3 lnode3 lmux_out mux_on3 mux_onb3 vdd 0 nentap_tgate
xlwire lmux_out 0 cparasitic c=200f
vlpad lpad 0 0
elnode0 lnode0 0 lpad 0 1
vlnode1 lnode1 0 0.15
vlnode2 lnode2 0 0.75
vlnode3 lnode3 0 1.35

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

.control
op
let vdd_value = v(vdd)
set vdd_text = $&vdd_value

* pad to node 0 through two gates
dc vnode0 0.15 1.35 0.05
let force_r = (v(pad) - v(node0))/100u
let force_ohm = vecmax(force_r)
echo "force_ohm = $&force_ohm"

* pad current other than the selected node's, pad from 0 to vdd
dc vlpad 0 $vdd_text 0.05
let leak = -(i(vlpad) + i(elnode0))
let gate_leak_na = vecmax(abs(leak))*1e9
echo "gate_leak_na = $&gate_leak_na"
.endc
.end
