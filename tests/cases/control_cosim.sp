Nentap controller through d_cosim, reset then measure on node 2, force on node 1, and measure on node 2 chopped

.param vddd=1.2

vclk clk 0 pulse(0 {vddd} 50n 1n 1n 49n 100n)
vrst rst_n 0 pwl(0 0 330n 0 331n {vddd})
ven en 0 {vddd}
vmode mode 0 pwl(0 0 4020n 0 4021n {vddd} 6020n {vddd} 6021n 0)
vsel1 sel1 0 pwl(0 {vddd} 4020n {vddd} 4021n 0 6020n 0 6021n {vddd})
vsel0 sel0 0 pwl(0 0 4020n 0 4021n {vddd} 6020n {vddd} 6021n 0)
* chop raised in force mode, where it is ignored
vchop chop 0 pwl(0 0 5720n 0 5721n {vddd})

* pins into the digital domain
ain [clk rst_n en mode sel1 sel0 chop] [d_clk d_rst_n d_en d_mode d_sel1 d_sel0 d_chop] pin_bridge
.model pin_bridge adc_bridge in_low=0.59 in_high=0.61 rise_delay=10p fall_delay=10p

* input vector clk rst_n en mode sel[1] sel[0] chop, output vector mux_on[3:0] force_on drive_on
* ground_on sleep chop1 chop2. the .vvp path is opened from the folder ngspice starts in, the project's
* root here
acontrol [d_clk d_rst_n d_en d_mode d_sel1 d_sel0 d_chop]
+ [d_mux3 d_mux2 d_mux1 d_mux0 d_force d_drive d_ground d_sleep d_chop1 d_chop2] control
.model control d_cosim simulation="ivlng" sim_args=["build/cosim/nentap_control.vvp"]

* switch controls at the logic supply
aout [d_mux3 d_mux2 d_mux1 d_mux0 d_force d_drive d_ground d_sleep d_chop1 d_chop2]
+ [mux_on3 mux_on2 mux_on1 mux_on0 force_on drive_on ground_on sleep chop1 chop2] switch_bridge
.model switch_bridge dac_bridge out_low=0 out_high=1.2 out_undef=0.6 t_rise=1n t_fall=1n

.control
set num_threads=1
tran 1n 15u
meas tran drive_on_at when v(drive_on)=0.6 rise=1
meas tran mux2_on_at when v(mux_on2)=0.6 rise=1
meas tran mux2_off_at when v(mux_on2)=0.6 fall=1
meas tran drive_off_at when v(drive_on)=0.6 fall=1
meas tran ground_off_at when v(ground_on)=0.6 fall=1
meas tran force_on_at when v(force_on)=0.6 rise=1
meas tran mux1_on_at when v(mux_on1)=0.6 rise=1
meas tran mux3_end find v(mux_on3) at=5.9u
meas tran mux2_end find v(mux_on2) at=5.9u
meas tran mux1_end find v(mux_on1) at=5.9u
meas tran mux0_end find v(mux_on0) at=5.9u
meas tran force_end find v(force_on) at=5.9u
meas tran drive_end find v(drive_on) at=5.9u
meas tran ground_end find v(ground_on) at=5.9u
let drive_on_us = drive_on_at * 1e6
let mux2_on_us = mux2_on_at * 1e6
let drive_off_us = drive_off_at * 1e6
let ground_off_us = ground_off_at * 1e6
let force_on_us = force_on_at * 1e6
let mux1_on_us = mux1_on_at * 1e6
let gap_ns = (force_on_at - mux2_off_at) * 1e9

* chop: phase 1 at rest until node 2 is measured again, then 31 clocks a phase and one with both low
meas tran force_off_at when v(force_on)=0.6 fall=1
meas tran mux2_again_at when v(mux_on2)=0.6 rise=2
meas tran chop1_fall_at when v(chop1)=0.6 fall=1
meas tran chop2_rise_at when v(chop2)=0.6 rise=1
meas tran chop2_fall_at when v(chop2)=0.6 fall=1
* chop1 first rises out of the reset state
meas tran chop1_rise_at when v(chop1)=0.6 rise=2
let force_held_us = (force_off_at - force_on_at) * 1e6
let chop_start_ns = (chop1_fall_at - mux2_again_at) * 1e9
let both_low_ns = (chop2_rise_at - chop1_fall_at) * 1e9
let phase2_ns = (chop2_fall_at - chop2_rise_at) * 1e9
let both_low_again_ns = (chop1_rise_at - chop2_fall_at) * 1e9
let phases_overlap = vecmax((v(chop1) gt 0.6) * (v(chop2) gt 0.6))

* outputs at the end as a code, mux_on3 in the top bit
let final_code = (64 * mux3_end + 32 * mux2_end + 16 * mux1_end + 8 * mux0_end + 4 * force_end + 2 * drive_end + ground_end) / 1.2
print drive_on_us mux2_on_us drive_off_us ground_off_us force_on_us mux1_on_us gap_ns final_code
print force_held_us chop_start_ns both_low_ns phase2_ns both_low_again_ns phases_overlap
.endc

.end
