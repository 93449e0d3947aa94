nentap system, controller as the kit's cells
.include cells/nentap_buffer.spice
.include cells/nentap_analog.spice
.include cells/nentap.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies: ramped together, then vddd stepped to 0 and back in force mode
vsupply vdd 0 pwl(0 0 1u {vdd})
vlogic vddd 0 pwl(0 0 1u {vddd} 64.5u {vddd} 65.5u 0 70u 0 71u {vddd})

* observed nodes behind 5 kohm
vnode0 source0 0 0.3
vnode1 source1 0 0.6
vnode2 source2 0 0.9
vnode3 source3 0 1.2
rnode0 source0 node0 5k
rnode1 source1 node1 5k
rnode2 source2 node2 5k
rnode3 source3 node3 5k

* pins: reset at the default code, measure on each node, force on nodes 1 and 3,
* measure on node 2, force on node 1, then vddd removed with rst_n held low across its return,
* and last a power-down in force mode
vrst reset 0 pwl(0 0 3.5u 0 3.502u {vddd} 64u {vddd} 64.002u 0 72u 0 72.002u {vddd})
ven enable 0 pwl(0 0 3.5u 0 3.502u {vddd} 80u {vddd} 80.002u 0 88u 0 88.002u {vddd})
vmode mode 0 pwl(0 0 32u 0 32.002u {vddd} 48u {vddd} 48.002u 0 56u 0 56.002u {vddd})
vsel0 sel0 0 pwl(0 0 8u 0 8.002u {vddd} 16u {vddd} 16.002u 0 24u 0 24.002u {vddd}
+ 48u {vddd} 48.002u 0 56u 0 56.002u {vddd})
vsel1 sel1 0 pwl(0 0 16u 0 16.002u {vddd} 32u {vddd} 32.002u 0 40u 0 40.002u {vddd}
+ 56u {vddd} 56.002u 0)
rrst reset rst_n 1k
ren enable en_pin 1k
rmode mode mode_pin 1k
rsel0 sel0 sel0_pin 1k
rsel1 sel1 sel1_pin 1k
vchop chop 0 0
rchop chop chop_pin 1k

* the clock drives clk directly with 0.2 ns edges. with 2 ns edges ngspice stopped with a
* timestep too small within a clock edge, inside the kit's cells (see make kit-flops), and
* behind 1 kohm it stopped on clk itself
vclk clk 0 pulse(0 {vddd} 50n 0.2n 0.2n 49.8n 100n)

* pin wiring
crst rst_n 0 100f
cen en_pin 0 100f
cmode mode_pin 0 100f
csel0 sel0_pin 0 100f
csel1 sel1_pin 0 100f
cchop chop_pin 0 100f

* whole macro, the controller typed out from the routed netlist
xdut node0 node1 node2 node3 pad clk rst_n en_pin mode_pin sel0_pin sel1_pin chop_pin vddd vdd 0 nentap

* pad: 50 pF, and the tester through 1 kohm in force mode
cpad pad 0 50p
vtester tester 0 pwl(0 2.0 40u 2.0 40.01u 0.2 48u 0.2 48.01u 2.0)
stester tester pad connect 0 tester_switch
vconnect connect 0 pwl(0 0 32.8u 0 32.81u 1 48u 1 48.01u 0 56.8u 0 56.81u 1)
.model tester_switch sw vt=0.5 vh=0.1 ron=1k roff=1e12

.control
set num_threads=1
save pad node0 node1 node2 node3 vdd vddd rst_n vsupply#branch
+ xdut.xanalog.mux_on0 xdut.xanalog.mux_on1 xdut.xanalog.mux_on2 xdut.xanalog.mux_on3
+ xdut.xanalog.force_on xdut.xanalog.drive_on xdut.xanalog.ground_on xdut.xanalog.sleep
tran 10n 96u 0 20n

* a run that stopped early voids the figures
let finished_us = 1e6*time[length(time)-1]
echo "finished_us = $&finished_us"
let errors = (finished_us lt 95.99)
let half = vecmax(v(vdd))/2

* measure mode: pad within 30 mV of twice its node
meas tran pad_a find v(pad) at=7.5u
meas tran node_a find v(node0) at=7.5u
meas tran pad_b find v(pad) at=15.5u
meas tran node_b find v(node1) at=15.5u
meas tran pad_c find v(pad) at=23.5u
meas tran node_c find v(node2) at=23.5u
meas tran pad_d find v(pad) at=31.5u
meas tran node_d find v(node3) at=31.5u
meas tran pad_e find v(pad) at=55.5u
meas tran node_e find v(node2) at=55.5u
let measure_node0_mv = 1000*(pad_a - 2*node_a)
let measure_node1_mv = 1000*(pad_b - 2*node_b)
let measure_node2_mv = 1000*(pad_c - 2*node_c)
let measure_node3_mv = 1000*(pad_d - 2*node_d)
let remeasure_node2_mv = 1000*(pad_e - 2*node_e)
echo "measure_node0_mv = $&measure_node0_mv"
echo "measure_node1_mv = $&measure_node1_mv"
echo "measure_node2_mv = $&measure_node2_mv"
echo "measure_node3_mv = $&measure_node3_mv"
echo "remeasure_node2_mv = $&remeasure_node2_mv"
let errors = errors + (abs(measure_node0_mv) gt 30) + (abs(measure_node1_mv) gt 30)
let errors = errors + (abs(measure_node2_mv) gt 30) + (abs(measure_node3_mv) gt 30)
let errors = errors + (abs(remeasure_node2_mv) gt 30)

* force mode: the node moves at least 75% of the way from its source to the pad
meas tran pad_f find v(pad) at=39.5u
meas tran node_f find v(node1) at=39.5u
meas tran pad_g find v(pad) at=47.5u
meas tran node_g find v(node3) at=47.5u
meas tran pad_h find v(pad) at=63.5u
meas tran node_h find v(node1) at=63.5u
meas tran pad_i find v(pad) at=79.5u
meas tran node_i find v(node1) at=79.5u
meas tran pad_j find v(pad) at=95.5u
meas tran node_j find v(node1) at=95.5u
let force_node1_share = (node_f - 0.6)/(pad_f - 0.6)
let force_node3_share = (node_g - 1.2)/(pad_g - 1.2)
let reforce_node1_share = (node_h - 0.6)/(pad_h - 0.6)
let after_outage_share = (node_i - 0.6)/(pad_i - 0.6)
let after_wake_share = (node_j - 0.6)/(pad_j - 0.6)
echo "force_node1_share = $&force_node1_share"
echo "force_node3_share = $&force_node3_share"
echo "reforce_node1_share = $&reforce_node1_share"
echo "after_outage_share = $&after_outage_share"
echo "after_wake_share = $&after_wake_share"
let errors = errors + (force_node1_share lt 0.75) + (force_node3_share lt 0.75)
let errors = errors + (reforce_node1_share lt 0.75) + (after_outage_share lt 0.75)
let errors = errors + (after_wake_share lt 0.75)

* power-down: the bias off and the supply current within 1 uA, the pad held by the tester
meas tran asleep find v(xdut.xanalog.sleep) at=87.5u
meas tran powerdown_supply avg i(vsupply) from=86u to=88u
let powerdown_supply_ua = -1e6*powerdown_supply
echo "powerdown_supply_ua = $&powerdown_supply_ua"
let errors = errors + (asleep lt half) + (abs(powerdown_supply_ua) gt 1)

* unselected nodes within 1 mV of their sources at every check
let moved = abs(v(node0) - 0.3) * ((time gt 15u) * (time lt 16u) + (time gt 23u) * (time lt 24u))
let moved = max(moved, abs(v(node0) - 0.3) * ((time gt 31u) * (time lt 32u) + (time gt 39u) * (time lt 40u)))
let moved = max(moved, abs(v(node0) - 0.3) * ((time gt 47u) * (time lt 48u) + (time gt 55u) * (time lt 56u)))
let moved = max(moved, abs(v(node2) - 0.9) * ((time gt 39u) * (time lt 40u) + (time gt 47u) * (time lt 48u)))
let moved = max(moved, abs(v(node3) - 1.2) * ((time gt 39u) * (time lt 40u) + (time gt 63u) * (time lt 64u)))
let moved = max(moved, abs(v(node1) - 0.6) * ((time gt 47u) * (time lt 48u) + (time gt 55u) * (time lt 56u)))
let moved = max(moved, abs(v(node2) - 0.9) * ((time gt 63u) * (time lt 64u) + (time gt 79u) * (time lt 80u)))
let moved = max(moved, abs(v(node0) - 0.3) * ((time gt 87u) * (time lt 88u) + (time gt 95u) * (time lt 96u)))
let moved = max(moved, abs(v(node2) - 0.9) * ((time gt 87u) * (time lt 88u) + (time gt 95u) * (time lt 96u)))
let moved = max(moved, abs(v(node3) - 1.2) * ((time gt 87u) * (time lt 88u) + (time gt 95u) * (time lt 96u)))
let moved = max(moved, abs(v(node1) - 0.6) * (time gt 87u) * (time lt 88u))
let unselected_max_mv = 1000*vecmax(moved)
echo "unselected_max_mv = $&unselected_max_mv"
let errors = errors + (unselected_max_mv gt 1)

* no two mux gates together, never the force gate with the drive
let gates_on = (v(xdut.xanalog.mux_on0) gt half) + (v(xdut.xanalog.mux_on1) gt half)
let gates_on = gates_on + (v(xdut.xanalog.mux_on2) gt half) + (v(xdut.xanalog.mux_on3) gt half)
let mux_overlap = vecmax(gates_on) gt 1
let force_drive = vecmax((v(xdut.xanalog.force_on) gt half) * (v(xdut.xanalog.drive_on) gt half))
echo "mux_overlap = $&mux_overlap"
echo "force_drive_overlap = $&force_drive"
let errors = errors + mux_overlap + force_drive

* every switch open while vddd is absent
let closed = (v(xdut.xanalog.mux_on0) gt half) + (v(xdut.xanalog.mux_on1) gt half)
let closed = closed + (v(xdut.xanalog.mux_on2) gt half) + (v(xdut.xanalog.mux_on3) gt half)
let closed = closed + (v(xdut.xanalog.force_on) gt half)
let closed = closed + (v(xdut.xanalog.drive_on) gt half) + (v(xdut.xanalog.ground_on) gt half)
let closed_absent = vecmax(closed * (v(vddd) lt 0.5) * (time gt 2u))
echo "closed_while_absent = $&closed_absent"
let errors = errors + (closed_absent gt 0)

* every switch open while the bias is off. reset moves them all at once, so it is left out
let awake_logic = v(rst_n) gt vecmax(v(vddd))/2
let closed_asleep = vecmax(closed * (v(xdut.xanalog.sleep) gt half) * awake_logic * (time gt 2u))
echo "closed_while_asleep = $&closed_asleep"
let errors = errors + (closed_asleep gt 0)

echo "errors = $&errors"
.endc
.end
