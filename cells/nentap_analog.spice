.subckt nentap_analog node0 node1 node2 node3 pad mux_in0 mux_in1 mux_in2 mux_in3
+ force_in drive_in ground_in sleep_in chop_in1 chop_in2 vddd vdd vss

* supply detector and level shifters
xdetect vddd hold vbp sleep vdd vss nentap_vddd_detect
xshift0 mux_in0 mux_on0 mux_off0 hold vddd vdd vss nentap_level_shifter
xshift1 mux_in1 mux_on1 mux_off1 hold vddd vdd vss nentap_level_shifter
xshift2 mux_in2 mux_on2 mux_off2 hold vddd vdd vss nentap_level_shifter
xshift3 mux_in3 mux_on3 mux_off3 hold vddd vdd vss nentap_level_shifter
xshiftf force_in force_on force_off hold vddd vdd vss nentap_level_shifter
xshiftd drive_in drive_on drive_off hold vddd vdd vss nentap_level_shifter
xshiftg ground_in ground_on ground_off hold vddd vdd vss nentap_level_shifter
* chopper requests and phases; with vddd lost both requests fall and the latch keeps its phase
xshiftc1 chop_in1 chop1 chop1b hold vddd vdd vss nentap_level_shifter
xshiftc2 chop_in2 chop2 chop2b hold vddd vdd vss nentap_level_shifter
xchop chop1 chop2 phase1 phase2 vdd vss nentap_chop_driver
* hold forces sleep low, so a loss of vddd leaves the bias running while it runs; in power-down the
* detector has no load and holds hold low, and the latch keeps sleep high until vddd returns
xshifts sleep_in sleep sleepb hold vddd vdd vss nentap_level_shifter

* bias
xbias vbp vbn sleep sleepb vdd vss nentap_bias

* mux and force gate
xmux0 node0 mux_out mux_on0 mux_off0 vdd vss nentap_tgate
xmux1 node1 mux_out mux_on1 mux_off1 vdd vss nentap_tgate
xmux2 node2 mux_out mux_on2 mux_off2 vdd vss nentap_tgate
xmux3 node3 mux_out mux_on3 mux_off3 vdd vss nentap_tgate
xforce pad mux_out force_on force_off vdd vss nentap_tgate

* amplifier, string and pad
xbuffer mux_out fb x drive_on sleep sleepb phase1 phase2 vbp vbn vdd vss nentap_buffer
xstring pad fb ground_on vss nentap_string
xprotect x pad vdd vss nentap_pad_protect

* estimated wire loads
xwm mux_out vss cparasitic c=80f
xwf fb vss cparasitic c=30f
xwp pad vss cparasitic c=100f
.ends
