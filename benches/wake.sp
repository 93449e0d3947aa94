nentap wake from power-down
.param clk_mhz=1 node0=0.15
* en rises a gap's worth of clocks after reset, and the run ends long enough after it to settle and
* average the last microsecond
.param t_en={4u + 8u/clk_mhz} t_stop={t_en + 6.4u + 20u/clk_mhz}
.csparam t_en={t_en}
.csparam t_stop={t_stop}
.include cells/nentap_buffer.spice
.include cells/nentap_analog.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies ramped with rst_n low, so the macro starts in power-down
vsupply vdd 0 pwl(0 0 1u {vdd})
vlogic vddd 0 pwl(0 0 1u {vddd})
vclk clock 0 pulse(0 {vddd} 50n 1n 1n {0.5u/clk_mhz - 1n} {1u/clk_mhz})
vrst reset 0 pwl(0 0 3.5u 0 3.502u {vddd})
ven enable 0 pwl(0 0 {t_en} 0 {t_en + 2n} {vddd})
vlow low 0 0
rclk clock clk 1k
rrst reset rst_n 1k
ren enable en_pin 1k

* controller rtl through d_cosim, measure mode on node 0
apins [clk rst_n en_pin low low low low] [d_clk d_rst_n d_en d_mode d_sel1 d_sel0 d_chop] pin_bridge
.model pin_bridge adc_bridge in_low=0.5 in_high=0.6 rise_delay=100p fall_delay=100p
acontrol [d_clk d_rst_n d_en d_mode d_sel1 d_sel0 d_chop]
+ [d_mux3 d_mux2 d_mux1 d_mux0 d_force d_drive d_ground d_sleep d_chop1 d_chop2] control
.model control d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/nentap_control.vvp"]
aout [d_mux3 d_mux2 d_mux1 d_mux0 d_force d_drive d_ground d_sleep d_chop1 d_chop2]
+ [a_mux3 a_mux2 a_mux1 a_mux0 a_force a_drive a_ground a_sleep a_chop1 a_chop2] out_bridge
.model out_bridge dac_bridge out_low=0 out_high=1.2 out_undef=0.6 t_rise=200p t_fall=200p

* controller output cells on vddd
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

* node 0 behind 5 kohm, the others at mid-range
vnode0 source0 0 {node0}
vnode1 source1 0 0.75
vnode2 source2 0 0.75
vnode3 source3 0 0.75
rnode0 source0 node0 5k
rnode1 source1 node1 5k
rnode2 source2 node2 5k
rnode3 source3 node3 5k

xdut node0 node1 node2 node3 pad mux_in0 mux_in1 mux_in2 mux_in3
+ force_in drive_in ground_in sleep_in chop_in1 chop_in2 vddd vdd 0 nentap_analog

* 50 pF at the pad, held by the tester at the far rail until en rises
cpad pad 0 50p
vfar far 0 {vdd*(node0 < 0.75)}
sfar far pad hold 0 tester_switch
vhold hold 0 pwl(0 1 {t_en} 1 {t_en + 10n} 0)
.model tester_switch sw vt=0.5 vh=0.1 ron=1k roff=1e12

.control
set num_threads=1
save pad vdd source0 en_pin xdut.sleep xdut.drive_on xdut.xbuffer.drive_en
let final_start = t_stop - 1u
set t_stop = $&t_stop
set t_en = $&t_en
set final_start = $&final_start
tran 5n $t_stop 0 100n

* from en at half of vddd to the pad within 1% of its final value
let logic_half = vecmax(v(en_pin))/2
let half = vecmax(v(vdd))/2
meas tran en_edge when v(en_pin)=$&logic_half rise=1
meas tran pad_final avg v(pad) from=$final_start to=$t_stop
let pad_error = abs(v(pad) - pad_final)
let allowed = 0.01*pad_final
meas tran pad_within when pad_error=$&allowed cross=last from=$t_en
meas tran sleep_fall when v(xdut.sleep)=$&half fall=1 from=$t_en
meas tran drive_rise when v(xdut.drive_on)=$&half rise=1 from=$t_en
meas tran ready_rise when v(xdut.xbuffer.drive_en)=$&half rise=1 from=$t_en
let wake_us = 1e6*(pad_within - en_edge)
let floor_us = 1e6*(drive_rise - en_edge)
let ready_us = 1e6*(ready_rise - en_edge)
let pad_error_mv = 1000*(pad_final - 2*mean(v(source0)))
echo "pad_error_mv = $&pad_error_mv"
echo "pad_final_v = $&pad_final"
echo "floor_us = $&floor_us"
echo "ready_us = $&ready_us"
echo "wake_us = $&wake_us"
.endc
.end
