.subckt nentap_precharge sense mux_out mux_on0 mux_on1 mux_on2 mux_on3 ground_on ground_off force_on ready
+ force_gate_on force_gate_off vbp vdd vss

* any gate selected
* logic at the shortest lengths for the full supply, the series pmos twice as wide
xany_p1 any_p1 mux_on0 vdd vdd sg13_hv_pmos w=2u l=0.5u
xany_p2 any_p2 mux_on1 any_p1 vdd sg13_hv_pmos w=2u l=0.5u
xany_p3 any_p3 mux_on2 any_p2 vdd sg13_hv_pmos w=2u l=0.5u
xany_p4 any_off mux_on3 any_p3 vdd sg13_hv_pmos w=2u l=0.5u
xany_n0 any_off mux_on0 vss vss sg13_hv_nmos w=1u l=0.6u
xany_n1 any_off mux_on1 vss vss sg13_hv_nmos w=1u l=0.6u
xany_n2 any_off mux_on2 vss vss sg13_hv_nmos w=1u l=0.6u
xany_n3 any_off mux_on3 vss vss sg13_hv_nmos w=1u l=0.6u
xany_inv_n any any_off vss vss sg13_hv_nmos w=1u l=0.6u
xany_inv_p any any_off vdd vdd sg13_hv_pmos w=1u l=0.5u

* delay ramp, reset at once when the gate opens
* the long pmos is switched at its gate rather than mirrored from vbp, because idle mirrors and series
* switches left the operating point without a solution in mismatch samples. A 100 um gate did the same
* in half the samples, so the gate is 10 um and the capacitor ten times larger.
xramp_source ramp any_off vdd vdd sg13_hv_pmos w=0.5u l=10u
xramp_reset ramp any_off vss vss sg13_hv_nmos w=1u l=0.6u
xramp_cap ramp vss cap_cmim w=35u l=35u
* long, to limit the crossover current while the ramp passes the threshold
xramp_inv_n ramp_off ramp vss vss sg13_hv_nmos w=0.5u l=2u
xramp_inv_p ramp_off ramp vdd vdd sg13_hv_pmos w=0.5u l=2u

* precharge window, opened only once ready is low and so every measure gate is open
xwindow_p1 precharge_off any vdd vdd sg13_hv_pmos w=1u l=0.5u
xwindow_p2 precharge_off ground_on vdd vdd sg13_hv_pmos w=1u l=0.5u
xwindow_p3 precharge_off ramp_off vdd vdd sg13_hv_pmos w=1u l=0.5u
xwindow_p4 precharge_off ready vdd vdd sg13_hv_pmos w=1u l=0.5u
xwindow_n1 precharge_off any window_n1 vss sg13_hv_nmos w=2u l=0.6u
xwindow_n2 window_n1 ground_on window_n2 vss sg13_hv_nmos w=2u l=0.6u
xwindow_n3 window_n2 ramp_off window_n3 vss sg13_hv_nmos w=2u l=0.6u
xwindow_n4 window_n3 ready_slow vss vss sg13_hv_nmos w=2u l=0.6u
xwindow_inv_n precharge precharge_off vss vss sg13_hv_nmos w=1u l=0.6u
xwindow_inv_p precharge precharge_off vdd vdd sg13_hv_pmos w=1u l=0.5u

* ready once the ramp has passed and the precharge switch is open
xready_p1 ready_p1 ramp_off vdd vdd sg13_hv_pmos w=2u l=0.5u
xready_p2 ready_early precharge ready_p1 vdd sg13_hv_pmos w=2u l=0.5u
xready_n1 ready_early ramp_off vss vss sg13_hv_nmos w=1u l=0.6u
xready_n2 ready_early precharge vss vss sg13_hv_nmos w=1u l=0.6u
* slow stage, so that the switch is open before a measure gate closes, and ready falls some 60 ns after mux_on
xready_slow_n ready_slow ready_early vss vss sg13_hv_nmos w=0.5u l=4u
xready_slow_p ready_slow ready_early vdd vdd sg13_hv_pmos w=0.5u l=12u
* to vdd, so that ready stays low while the supply ramps
xready_slow_cap vdd ready_slow cap_cmim w=6u l=6u
xready_inv_n ready ready_slow vss vss sg13_hv_nmos w=1u l=0.6u
xready_inv_p ready ready_slow vdd vdd sg13_hv_pmos w=2u l=0.5u

* follower, powered only in the precharge window
* eight times the ramp's width over length, a few uA, slews mux_out across the supply well inside the window
xtail tail precharge_off vdd vdd sg13_hv_pmos w=1u l=25u
* small, because the sense net's charge reaches the node
xinput_plus diode sense tail vdd sg13_hv_pmos w=2u l=1u
xinput_minus follow follow tail vdd sg13_hv_pmos w=2u l=1u
* wide for a low saturation voltage with the output at 0.15 V
xmirror_diode diode diode vss vss sg13_hv_nmos w=8u l=1u ng=2
xmirror_out follow diode vss vss sg13_hv_nmos w=8u l=1u ng=2

* precharge switch, with a half dummy on the mux_out side
* small for its channel, 5 ns into mux_out is ample
xswitch follow precharge mux_out vss sg13_hv_nmos w=1u l=0.6u
xswitch_dummy mux_out precharge_off mux_out vss sg13_hv_nmos w=0.5u l=0.6u

* drive of the force gate
* the nmos opens slowly like the wide gates'
xforce_off_n force_gate_off force_on vss vss sg13_hv_nmos w=2u l=0.6u
xforce_off_p force_gate_off force_on vdd vdd sg13_hv_pmos w=4u l=0.5u
xforce_on_n force_gate_on force_gate_off vss vss sg13_hv_nmos w=0.5u l=20u
xforce_on_p force_gate_on force_gate_off vdd vdd sg13_hv_pmos w=4u l=0.5u

* sense net from vss after reset and in force mode
xsense_clear sense ground_off vss vss sg13_hv_nmos w=0.5u l=0.6u

* estimated wire loads
xwire_sense sense vss cparasitic c=3f
xwire_ramp ramp vss cparasitic c=3f
xwire_follow follow vss cparasitic c=3f
.ends nentap_precharge
