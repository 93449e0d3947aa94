six of the kit's flip-flops toggling at 10 MHz, with 2 ns and 0.2 ns clock edges
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* four toggle flip-flops, each with its inverter, and two more behind the fourth:
* a deck of minutes in which the controller's flip-flop stops within a clock edge, as the system deck did
vdd vddd 0 1.2
vclk clk 0 pulse(0 1.2 50n 2n 2n 48n 100n)
vrst rst 0 pwl(0 0 0.5u 0 0.502u 1.2)
vc1 c1 clk 0
vc2 c2 clk 0
vc3 c3 clk 0
vc4 c4 clk 0
xf1 q1 c1 d1 rst vddd 0 sg13g2_dfrbpq_1
xi1 d1 q1 vddd 0 sg13g2_inv_1
xf2 q2 c2 d2 rst vddd 0 sg13g2_dfrbpq_1
xi2 d2 q2 vddd 0 sg13g2_inv_1
xf3 q3 c3 d3 rst vddd 0 sg13g2_dfrbpq_1
xi3 d3 q3 vddd 0 sg13g2_inv_1
xf4 q4 c4 d4 rst vddd 0 sg13g2_dfrbpq_1
xi4 d4 q4 vddd 0 sg13g2_inv_1
xf5 q5 c4 q4 rst vddd 0 sg13g2_dfrbpq_1
xf6 q6 c3 q5 rst vddd 0 sg13g2_dfrbpq_1

.control
save q1 q6

* 2 ns clock edges at ngspice's default charge tolerance (10 fC)
tran 10n 200u 0 20n
let slow_edges_finished_us = 1e6*time[length(time)-1]
echo "slow_edges_finished_us = $&slow_edges_finished_us"
meas tran slow_edges_q6_last_rise when v(q6)=0.6 rise=last

* 0.2 ns clock edges
alter @vclk[pulse] = [ 0 1.2 50n 0.2n 0.2n 49.8n 100n ]
tran 10n 200u 0 20n
let fast_edges_finished_us = 1e6*time[length(time)-1]
echo "fast_edges_finished_us = $&fast_edges_finished_us"
meas tran fast_edges_q6_last_rise when v(q6)=0.6 rise=last

* 2 ns clock edges at a charge tolerance of 0.1 fC
alter @vclk[pulse] = [ 0 1.2 50n 2n 2n 48n 100n ]
option chgtol=1e-16
tran 10n 200u 0 20n
let chgtol_finished_us = 1e6*time[length(time)-1]
echo "chgtol_finished_us = $&chgtol_finished_us"
meas tran chgtol_q6_last_rise when v(q6)=0.6 rise=last
.endc
.end
