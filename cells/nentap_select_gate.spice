.subckt nentap_select_gate node mux_out sense mux_on ground_on ground_off ready path_on path_off vdd vss

* sense gate, closed while the node is selected in measure mode
* logic at the shortest lengths for the full supply
xsense_nand_p1 sense_off mux_on vdd vdd sg13_hv_pmos w=1u l=0.5u
xsense_nand_p2 sense_off ground_on vdd vdd sg13_hv_pmos w=1u l=0.5u
xsense_nand_n1 sense_off mux_on sense_stack vss sg13_hv_nmos w=1u l=0.6u
xsense_nand_n2 sense_stack ground_on vss vss sg13_hv_nmos w=1u l=0.6u
xsense_inv_n sense_on sense_off vss vss sg13_hv_nmos w=1u l=0.6u
xsense_inv_p sense_on sense_off vdd vdd sg13_hv_pmos w=1u l=0.5u
* small for its channel, the sense net is a few fF
* full-size dummy, because the sense net has no path to return the channel
xsense node sense_on sense vss sg13_hv_nmos w=0.5u l=0.6u
xsense_dummy node sense_off node vss sg13_hv_nmos w=0.5u l=0.6u

* selection held some 60 ns after mux_on falls, so that the measure gate opens after the wide gates
* and returns their charge on mux_out to the node before mux_out floats
xlate_inv_n late_off mux_on vss vss sg13_hv_nmos w=1u l=0.6u
* weak, it sets the hold with the capacitor
xlate_inv_p late_off mux_on vdd vdd sg13_hv_pmos w=0.5u l=20u
* to vdd, so that late stays low while the supply ramps
xlate_cap vdd late_off cap_cmim w=6u l=6u
xlate_out_n late late_off vss vss sg13_hv_nmos w=1u l=0.6u
xlate_out_p late late_off vdd vdd sg13_hv_pmos w=1u l=0.5u

* measure gate, closed once mux_out has been precharged
xmeasure_nand_p1 measure_off late vdd vdd sg13_hv_pmos w=1u l=0.5u
xmeasure_nand_p2 measure_off ready vdd vdd sg13_hv_pmos w=1u l=0.5u
xmeasure_nand_n1 measure_off late measure_stack vss sg13_hv_nmos w=1u l=0.6u
xmeasure_nand_n2 measure_stack ready vss vss sg13_hv_nmos w=1u l=0.6u
xmeasure_inv_n measure_on measure_off vss vss sg13_hv_nmos w=1u l=0.6u
xmeasure_inv_p measure_on measure_off vdd vdd sg13_hv_pmos w=1u l=0.5u
* 1 um keeps the channel near 8 fC at 0.15 V, and the pair's input needs no current
xmeasure node measure_on mux_out vss sg13_hv_nmos w=1u l=0.6u
* full size, because mux_out is precharged and returns none of the channel on closing
xmeasure_dummy node measure_off node vss sg13_hv_nmos w=1u l=0.6u

* drive of the wide gate, closed in force mode only
* sized like the shifter's outputs, for the wide gate's 40 and 30 um
xpath_nand_p1 path_off mux_on vdd vdd sg13_hv_pmos w=4u l=0.5u
xpath_nand_p2 path_off ground_off vdd vdd sg13_hv_pmos w=4u l=0.5u
xpath_nand_n1 path_off mux_on path_stack vss sg13_hv_nmos w=4u l=0.6u
xpath_nand_n2 path_stack ground_off vss vss sg13_hv_nmos w=4u l=0.6u
* weak, so that the nmos opens over some 30 ns and its channel leaves through its own last
* conduction to the node, not onto mux_out, which it would pull below vss near the bottom of the range
xpath_inv_n path_on path_off vss vss sg13_hv_nmos w=0.5u l=20u
xpath_inv_p path_on path_off vdd vdd sg13_hv_pmos w=4u l=0.5u

* estimated wire loads, with the select cells placed together beside the precharge cell
xwire_sense sense vss cparasitic c=1f
.ends nentap_select_gate
