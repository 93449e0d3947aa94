nentap system
.include cells/nentap_buffer.spice
.include cells/nentap_analog.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies: ramped together, then vddd stepped to 0 and back in force mode, and again in power-down
vsupply vdd 0 pwl(0 0 1u {vdd})
vlogic vddd 0 pwl(0 0 1u {vddd} 64.5u {vddd} 65.5u 0 70u 0 71u {vddd} 95u {vddd} 96u 0 100u 0 101u {vddd})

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
* measure on node 2, force on node 1, then vddd removed with rst_n held low across its return;
* power-down from 80 us, vddd removed and restored in it as before, and measure on node 1 from 120 us.
* chop from 140 us: measure on node 1, force on node 1 from 155 us with chop low from 157.2 to 157.8 us,
* measure again from 158.6 us, power-down from 167 to 169 us, and measure to the end
vclk clock 0 pulse(0 {vddd} 50n 2n 2n 48n 100n)
vrst reset 0 pwl(0 0 3.5u 0 3.502u {vddd} 64u {vddd} 64.002u 0 72u 0 72.002u {vddd}
+ 94u {vddd} 94.002u 0 102u 0 102.002u {vddd})
ven enable 0 pwl(0 0 1u {vddd} 80u {vddd} 80.002u 0 120u 0 120.002u {vddd}
+ 167u {vddd} 167.002u 0 169u 0 169.002u {vddd})
vmode mode 0 pwl(0 0 32u 0 32.002u {vddd} 48u {vddd} 48.002u 0 56u 0 56.002u {vddd} 110u {vddd} 110.002u 0
+ 155u 0 155.002u {vddd} 158.6u {vddd} 158.602u 0)
vsel0 sel0 0 pwl(0 0 8u 0 8.002u {vddd} 16u {vddd} 16.002u 0 24u 0 24.002u {vddd}
+ 48u {vddd} 48.002u 0 56u 0 56.002u {vddd})
vsel1 sel1 0 pwl(0 0 16u 0 16.002u {vddd} 32u {vddd} 32.002u 0 40u 0 40.002u {vddd}
+ 56u {vddd} 56.002u 0)
rclk clock clk 1k
rrst reset rst_n 1k
ren enable en_pin 1k
rmode mode mode_pin 1k
rsel0 sel0 sel0_pin 1k
rsel1 sel1 sel1_pin 1k
vchop chop 0 pwl(0 0 140u 0 140.002u {vddd} 157.2u {vddd} 157.202u 0 157.8u 0 157.802u {vddd})
rchop chop chop_pin 1k

* controller rtl through d_cosim
apins [clk rst_n en_pin mode_pin sel1_pin sel0_pin chop_pin] [d_clk d_rst_n d_en d_mode d_sel1 d_sel0 d_chop]
+ pin_bridge
.model pin_bridge adc_bridge in_low=0.5 in_high=0.6 rise_delay=100p fall_delay=100p
acontrol [d_clk d_rst_n d_en d_mode d_sel1 d_sel0 d_chop]
+ [d_mux3 d_mux2 d_mux1 d_mux0 d_force d_drive d_ground d_sleep d_chop1 d_chop2] control
.model control d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/nentap_control.vvp"]

* flops wake in any state while vddd is low: drive, force, sleep and two mux gates are flipped there
alogic [vddd] [d_present] logic_bridge
.model logic_bridge adc_bridge in_low=0.49 in_high=0.51 rise_delay=100p fall_delay=100p
aabsent d_present d_absent absent_inverter
.model absent_inverter d_inverter rise_delay=100p fall_delay=100p
awake_drive [d_drive d_absent] d_drive_out wake_xor
awake_force [d_force d_absent] d_force_out wake_xor
awake_mux1 [d_mux1 d_absent] d_mux1_out wake_xor
awake_mux2 [d_mux2 d_absent] d_mux2_out wake_xor
awake_sleep [d_sleep d_absent] d_sleep_out wake_xor
.model wake_xor d_xor rise_delay=100p fall_delay=100p

* controller output cells on vddd
aout [d_mux3 d_mux2_out d_mux1_out d_mux0 d_force_out d_drive_out d_ground d_sleep_out d_chop1 d_chop2]
+ [a_mux3 a_mux2 a_mux1 a_mux0 a_force a_drive a_ground a_sleep a_chop1 a_chop2] out_bridge
.model out_bridge dac_bridge out_low=0 out_high=1.2 out_undef=0.6 t_rise=200p t_fall=200p
xbuf0 mux_in0 a_mux0 vddd 0 sg13g2_buf_1
xbuf1 mux_in1 a_mux1 vddd 0 sg13g2_buf_1
xbuf2 mux_in2 a_mux2 vddd 0 sg13g2_buf_1
xbuf3 mux_in3 a_mux3 vddd 0 sg13g2_buf_1
xbuff force_in a_force vddd 0 sg13g2_buf_1
xbufd drive_in a_drive vddd 0 sg13g2_buf_1
xbufg ground_in a_ground vddd 0 sg13g2_buf_1
xbufs sleep_in a_sleep vddd 0 sg13g2_buf_1
xbufc1 chop_in1 a_chop1 vddd 0 sg13g2_buf_1
xbufc2 chop_in2 a_chop2 vddd 0 sg13g2_buf_1

* analog macro
xdut node0 node1 node2 node3 pad mux_in0 mux_in1 mux_in2 mux_in3
+ force_in drive_in ground_in sleep_in chop_in1 chop_in2 vddd vdd 0 nentap_analog

* pad: 50 pF, and the tester through 1 kohm in force mode
cpad pad 0 50p
vtester tester 0 pwl(0 2.0 40u 2.0 40.01u 0.2 48u 0.2 48.01u 2.0)
stester tester pad connect 0 tester_switch
vconnect connect 0 pwl(0 0 32.8u 0 32.81u 1 48u 1 48.01u 0 56.8u 0 56.81u 1 80u 1 80.01u 0
+ 155.8u 0 155.81u 1 158.6u 1 158.61u 0)
.model tester_switch sw vt=0.5 vh=0.1 ron=1k roff=1e12

.control
set num_threads=1
save pad node0 node1 node2 node3 source0 source1 source2 source3 vdd vddd xdut.mux_out
+ xdut.mux_on0 xdut.mux_on1 xdut.mux_on2 xdut.mux_on3 xdut.force_on xdut.drive_on xdut.ground_on
+ xdut.sleep xdut.vbn xdut.chop1 xdut.chop2 vsupply#branch
tran 10n 175.3u 0 20n

* switches, the shifters' mux outputs first in the order of their nodes
set switches = ( mux_on0 mux_on1 mux_on2 mux_on3 force_on drive_on ground_on )

let errors = 0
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
meas tran pad_w find v(pad) at=139.5u
meas tran node_w find v(node1) at=139.5u
let measure_node0_mv = 1000*(pad_a - 2*node_a)
let measure_node1_mv = 1000*(pad_b - 2*node_b)
let measure_node2_mv = 1000*(pad_c - 2*node_c)
let measure_node3_mv = 1000*(pad_d - 2*node_d)
let remeasure_node2_mv = 1000*(pad_e - 2*node_e)
let wake_node1_mv = 1000*(pad_w - 2*node_w)
echo "measure_node0_mv = $&measure_node0_mv"
echo "measure_node1_mv = $&measure_node1_mv"
echo "measure_node2_mv = $&measure_node2_mv"
echo "measure_node3_mv = $&measure_node3_mv"
echo "remeasure_node2_mv = $&remeasure_node2_mv"
echo "wake_node1_mv = $&wake_node1_mv"
let errors = errors + (abs(measure_node0_mv) gt 30) + (abs(measure_node1_mv) gt 30)
let errors = errors + (abs(measure_node2_mv) gt 30) + (abs(measure_node3_mv) gt 30)
let errors = errors + (abs(remeasure_node2_mv) gt 30) + (abs(wake_node1_mv) gt 30)

* force mode: the node moves at least 75% of the way from its source to the pad
meas tran pad_f find v(pad) at=39.5u
meas tran node_f find v(node1) at=39.5u
meas tran pad_g find v(pad) at=47.5u
meas tran node_g find v(node3) at=47.5u
meas tran pad_h find v(pad) at=63.5u
meas tran node_h find v(node1) at=63.5u
meas tran pad_i find v(pad) at=79.5u
meas tran node_i find v(node1) at=79.5u
let force_node1_share = (node_f - 0.6)/(pad_f - 0.6)
let force_node3_share = (node_g - 1.2)/(pad_g - 1.2)
let reforce_node1_share = (node_h - 0.6)/(pad_h - 0.6)
let after_outage_share = (node_i - 0.6)/(pad_i - 0.6)
echo "force_node1_share = $&force_node1_share"
echo "force_node3_share = $&force_node3_share"
echo "reforce_node1_share = $&reforce_node1_share"
echo "after_outage_share = $&after_outage_share"
let errors = errors + (force_node1_share lt 0.75) + (force_node3_share lt 0.75)
let errors = errors + (reforce_node1_share lt 0.75) + (after_outage_share lt 0.75)

* charge at every switch edge, from 20 ns before it to 300 ns after it. Only the gates' own edges
* in measure mode count as selection charge, and a node counts as unselected at an edge whose
* window its gate spends open.
let current0 = (v(node0) - v(source0))/5k
let current1 = (v(node1) - v(source1))/5k
let current2 = (v(node2) - v(source2))/5k
let current3 = (v(node3) - v(source3))/5k
let selection_charge_fc = 0
let crosstalk_charge_fc = 0
let quiet = time ge 2u
let selected = (v(xdut.mux_on0) gt half) + (v(xdut.mux_on1) gt half)
let selected = selected + (v(xdut.mux_on2) gt half) + (v(xdut.mux_on3) gt half)
let owner = 0
foreach switch $switches
  let state = v(xdut.$switch) gt half
  let points = length(state)
  let crossings = floor(mean(state[1,points-1] ne state[0,points-2])*(points-1) + 0.5)
  let count = 1
  while count le crossings
    meas tran edge when v(xdut.$switch)=$&half cross=$&count
    let rising = (count - 2*floor(count/2)) eq 1
    if rising
      set direction = rise
    else
      set direction = fall
    end
    let start = edge - 20n
    let stop = edge + 300n
    let quiet = quiet*((time lt start) + (time ge edge + 200n))
    let number = floor((count + 1)/2)
    set label = {$switch}_{$direction}{$&number}
    echo "edge_{$label}_us = $&edge"
    foreach node 0 1 2 3
      meas tran open_before find v(xdut.mux_on$node) at=$&start
      meas tran open_after find v(xdut.mux_on$node) at=$&stop
      meas tran measuring find v(xdut.ground_on) at=$&edge
      if owner eq $node
        meas tran charge integ current$node from=$&start to=$&stop
        meas tran stale find v(xdut.mux_out) at=$&start
        let excursion = abs(v(node$node) - v(source$node))*(time ge start)*(time le stop)
        let peak_mv = 1000*vecmax(excursion)
        let charge_fc = 1e15*charge
        if measuring gt half
          echo "selection_{$label}_fc = $&charge_fc"
          echo "selection_{$label}_peak_mv = $&peak_mv"
          echo "selection_{$label}_mux_out_v = $&stale"
          let worse = abs(charge_fc) gt abs(selection_charge_fc)
          let selection_charge_fc = worse*charge_fc + (1 - worse)*selection_charge_fc
        end
      end
      if (owner ne $node) & (open_before lt half) & (open_after lt half)
        meas tran charge integ current$node from=$&start to=$&stop
        let charge_fc = 1e15*charge
        echo "crosstalk_{$label}_node{$node}_fc = $&charge_fc"
        let worse = abs(charge_fc) gt abs(crosstalk_charge_fc)
        let crosstalk_charge_fc = worse*charge_fc + (1 - worse)*crosstalk_charge_fc
      end
    end

    * pad from the opening of a gate until the next one closes
    if (owner lt 4) & (rising eq 0)
      meas tran reclosed when selected=0.5 rise=1 td=$&edge
      meas tran pad_start find v(pad) at=$&start
      let pad_moved = abs(v(pad) - pad_start)*(time ge start)*(time le reclosed)
      let pad_gap_mv = 1000*vecmax(pad_moved)
      echo "pad_gap_{$label}_mv = $&pad_gap_mv"
    end
    let count = count + 1
  end
  let owner = owner + 1
end
echo "selection_charge_fc = $&selection_charge_fc"
echo "crosstalk_charge_fc = $&crosstalk_charge_fc"

* unselected nodes within 1 mV of their sources from 200 ns after each edge until 20 ns before the next.
* chop edges are not among the switch edges, so with chop high from 140 us every instant counts but
* those next to a gate's own edge
let chop_time = time ge 140u
let unselected_max_mv = 0
foreach node 0 1 2 3
  let strayed = abs(v(node$node) - v(source$node))*quiet*(v(xdut.mux_on$node) lt half)
  let strayed_mv = 1000*vecmax(strayed*(1 - chop_time))
  let chop_strayed_mv = 1000*vecmax(strayed*chop_time)
  echo "unselected_node{$node}_mv = $&strayed_mv"
  echo "chop_unselected_node{$node}_mv = $&chop_strayed_mv"
  let errors = errors + (strayed_mv gt 1) + (chop_strayed_mv gt 1)
  let unselected_max_mv = max(unselected_max_mv, max(strayed_mv, chop_strayed_mv))
  let chop_strayed_us = 1e6*vecmax(time*(1000*strayed*chop_time ge chop_strayed_mv))
  echo "chop_unselected_node{$node}_us = $&chop_strayed_us"
end
echo "unselected_max_mv = $&unselected_max_mv"

* chop phases: never both high, running in each measure stretch with chop high, and at rest in force
* mode and power-down
let phase1 = v(xdut.chop1) gt half
let phase2 = v(xdut.chop2) gt half
let chop_overlap = vecmax(phase1*phase2)
echo "chop_overlap = $&chop_overlap"
let errors = errors + chop_overlap
let points = length(phase2)
let phase2_rises = (phase2[1,points-1] gt phase2[0,points-2])
let later = time[1,points-1]
let chop_periods_measure = floor(mean(phase2_rises*(later gt 140u)*(later lt 155u))*(points-1) + 0.5)
let chop_periods_force = floor(mean(phase2_rises*(later gt 155u)*(later lt 159u))*(points-1) + 0.5)
let chop_periods_remeasure = floor(mean(phase2_rises*(later gt 159u)*(later lt 167.2u))*(points-1) + 0.5)
let chop_periods_asleep = floor(mean(phase2_rises*(later gt 167.2u)*(later lt 170.3u))*(points-1) + 0.5)
let chop_periods_wake = floor(mean(phase2_rises*(later gt 170.3u))*(points-1) + 0.5)
echo "chop_periods_measure = $&chop_periods_measure"
echo "chop_periods_force = $&chop_periods_force"
echo "chop_periods_remeasure = $&chop_periods_remeasure"
echo "chop_periods_asleep = $&chop_periods_asleep"
echo "chop_periods_wake = $&chop_periods_wake"
let errors = errors + (chop_periods_measure lt 2) + (chop_periods_force ne 0) + (chop_periods_remeasure lt 1)
let errors = errors + (chop_periods_asleep ne 0) + (chop_periods_wake lt 1)

* the pins are timed so that no chop edge falls inside a gate edge's window, where it would be masked
let phase_edges = (phase1[1,points-1] ne phase1[0,points-2]) + (phase2[1,points-1] ne phase2[0,points-2])
let chop_edges_masked = floor(mean(phase_edges*(1 - quiet[1,points-1])*(later ge 140u))*(points-1) + 0.5)
echo "chop_edges_masked = $&chop_edges_masked"
let errors = errors + (chop_edges_masked gt 0)

* chop mode on node 1: the pad over two whole chop periods from mid phase 1, and the net charge into each
* unselected node in each period
meas tran chop_start when v(xdut.chop1)=$&half fall=1 td=140u
let period_start = chop_start - 1.6u
let period_stop = chop_start + 11.2u
meas tran chop_pad avg v(pad) from=$&period_start to=$&period_stop
meas tran chop_node avg v(node1) from=$&period_start to=$&period_stop
meas tran chop_pad_high max v(pad) from=$&period_start to=$&period_stop
meas tran chop_pad_low min v(pad) from=$&period_start to=$&period_stop
let chop_measure_node1_mv = 1000*(chop_pad - 2*chop_node)
let chop_ripple_mv = 1000*(chop_pad_high - chop_pad_low)
echo "chop_measure_node1_mv = $&chop_measure_node1_mv"
echo "chop_ripple_mv = $&chop_ripple_mv"
let errors = errors + (abs(chop_measure_node1_mv) gt 30)
let chop_charge_fc = 0
foreach period 1 2
  let from = period_start + ($period - 1)*6.4u
  let to = from + 6.4u
  foreach node 0 2 3
    meas tran charge integ current$node from=$&from to=$&to
    let charge_fc = 1e15*charge
    echo "chop_charge_node{$node}_period{$period}_fc = $&charge_fc"
    let worse = abs(charge_fc) gt abs(chop_charge_fc)
    let chop_charge_fc = worse*charge_fc + (1 - worse)*chop_charge_fc
  end
end
echo "chop_charge_fc = $&chop_charge_fc"

* the same length of time unchopped on node 1 just before chop rises, for the leakage alone
foreach node 0 2 3
  meas tran charge integ current$node from=133.6u to=140u
  let charge_fc = 1e15*charge
  echo "unchopped_charge_node{$node}_fc = $&charge_fc"
end

* the unselected nodes' worst excursion at each chop edge of the first period, up to the next edge
meas tran phase2_rise when v(xdut.chop2)=$&half rise=1 td=140u
meas tran phase2_fall when v(xdut.chop2)=$&half fall=1 td=140u
meas tran phase1_rise when v(xdut.chop1)=$&half rise=1 td=$&chop_start
let phase1_fall = chop_start
foreach edge phase1_fall phase2_rise phase2_fall phase1_rise
  let kick = (time ge $edge - 20n)*(time le $edge + 90n)
  let kick_mv = 0
  foreach node 0 2 3
    let kick_mv = max(kick_mv, 1000*vecmax(abs(v(node$node) - v(source$node))*kick))
  end
  let edge_us = 1e6*$edge
  echo "chop_{$edge}_us = $&edge_us"
  echo "chop_kick_{$edge}_mv = $&kick_mv"
end

* force mode entered from chop mode: chop low and high again moves no switch, no chop phase and not
* the forced node
meas tran pad_k find v(pad) at=157u
meas tran node_k find v(node1) at=157u
let chop_force_node1_share = (node_k - 0.6)/(pad_k - 0.6)
echo "chop_force_node1_share = $&chop_force_node1_share"
let errors = errors + (chop_force_node1_share lt 0.75)
let toggled = (time ge 157u)*(time le 158.5u)
let forced_moved_mv = 1000*vecmax(abs(v(node1) - node_k)*toggled)
echo "force_chop_node1_mv = $&forced_moved_mv"
let force_chop_moves = 0
set watched = ( $switches sleep chop1 chop2 )
foreach switch $watched
  meas tran held find v(xdut.$switch) at=157u
  let force_chop_moves = force_chop_moves + vecmax(((v(xdut.$switch) gt half) ne (held gt half))*toggled)
end
echo "force_chop_moves = $&force_chop_moves"
let errors = errors + (forced_moved_mv gt 1) + (force_chop_moves gt 0)

* measure again after force mode and after power-down, each in phase 2 of its first chop period
meas tran remeasure_phase2 when v(xdut.chop2)=$&half rise=1 td=159u
meas tran wake_phase2 when v(xdut.chop2)=$&half rise=1 td=170.3u
let remeasure_at = remeasure_phase2 + 1.5u
let wake_at = wake_phase2 + 1.5u
meas tran pad_l find v(pad) at=$&remeasure_at
meas tran node_l find v(node1) at=$&remeasure_at
meas tran pad_m find v(pad) at=$&wake_at
meas tran node_m find v(node1) at=$&wake_at
let chop_remeasure_node1_mv = 1000*(pad_l - 2*node_l)
let chop_wake_node1_mv = 1000*(pad_m - 2*node_m)
echo "chop_remeasure_node1_mv = $&chop_remeasure_node1_mv"
echo "chop_wake_node1_mv = $&chop_wake_node1_mv"
let errors = errors + (abs(chop_remeasure_node1_mv) gt 30) + (abs(chop_wake_node1_mv) gt 30)

* no two mux gates together, never the force gate with the drive
let gates_on = (v(xdut.mux_on0) gt half) + (v(xdut.mux_on1) gt half) + (v(xdut.mux_on2) gt half) + (v(xdut.mux_on3) gt half)
let mux_overlap = vecmax(gates_on) gt 1
let force_drive = vecmax((v(xdut.force_on) gt half) * (v(xdut.drive_on) gt half))
echo "mux_overlap = $&mux_overlap"
echo "force_drive_overlap = $&force_drive"
let errors = errors + mux_overlap + force_drive

* every switch open while vddd is absent
let closed = (v(xdut.mux_on0) gt half) + (v(xdut.mux_on1) gt half) + (v(xdut.mux_on2) gt half)
let closed = closed + (v(xdut.mux_on3) gt half) + (v(xdut.force_on) gt half)
let closed = closed + (v(xdut.drive_on) gt half) + (v(xdut.ground_on) gt half)
let closed_absent = vecmax(closed * (v(vddd) lt 0.5) * (time gt 2u))
echo "closed_while_absent = $&closed_absent"
let errors = errors + (closed_absent gt 0)

* power-down: the bias off and sleep high from the gap after en falls until en rises, through the loss
* and return of vddd, every switch open, and the supply current under 1 uA with vddd valid, absent
* and back
meas tran asleep_low min v(xdut.sleep) from=82u to=120u
meas tran asleep_vbn max v(xdut.vbn) from=82u to=120u
let asleep = (asleep_low gt half) * (asleep_vbn lt 0.1)
echo "asleep_through_outage = $&asleep"
let errors = errors + (asleep eq 0)
let closed_asleep = vecmax(closed * (time gt 82u) * (time lt 120u))
* the power-down entered from chop mode, sleep high and every switch open
meas tran chop_asleep_low min v(xdut.sleep) from=168.5u to=169.3u
let chop_asleep = chop_asleep_low gt half
echo "chop_asleep = $&chop_asleep"
let errors = errors + (chop_asleep eq 0)
let closed_asleep = max(closed_asleep, vecmax(closed * (time gt 168.5u) * (time lt 169.3u)))
echo "closed_while_asleep = $&closed_asleep"
let errors = errors + (closed_asleep gt 0)
meas tran off_valid avg i(vsupply) from=85u to=95u
meas tran off_absent avg i(vsupply) from=97u to=100u
meas tran off_returned avg i(vsupply) from=110u to=120u
let off_valid_na = -1e9*off_valid
let off_absent_na = -1e9*off_absent
let off_returned_na = -1e9*off_returned
echo "off_valid_na = $&off_valid_na"
echo "off_absent_na = $&off_absent_na"
echo "off_returned_na = $&off_returned_na"
let errors = errors + (off_valid_na gt 1000) + (off_absent_na gt 1000) + (off_returned_na gt 1000)

echo "errors = $&errors"
.endc
.end
