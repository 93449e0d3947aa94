.subckt nentap_vddd_detect vddd hold vbp sleep vdd vss
* releases hold at 0.78 to 0.86 V of vddd over the corners, above where the controller can hold its reset
* narrow and long, so that it matches the load's current there
xsense sense vddd vss vss sg13_hv_nmos w=0.3u l=3.5u
* lifts sense with a fast vdd ramp, before the bias has started, so hold is high from power-up
xcup vdd sense cap_cmim w=3u l=3u

* load, mirrored from the bias
* 210 to 390 nA over the corners, inside the 500 nA budget. The bias current rises with
* temperature as the sense threshold falls, which keeps the release within 0.08 V.
* 2 um long like the bias diodes and saturated, so sense carries little channel charge when vddd falls
xload sense vbp vdd vdd sg13_hv_pmos w=0.45u l=2u
* in power-down the load is off with the bias, so sense is held low and hold stays low whatever
* vddd does: the shifters keep their latched power-down through a loss and return of vddd
xsleep sense sleep vss vss sg13_hv_nmos w=0.3u l=0.6u

* schmitt trigger
* sense moves at the load's current, so the output needs hysteresis
* weak feedback keeps the hysteresis small and strong nmos inputs a low trip, because on a loss
* of vddd sense must rise that far at the load's current before hold comes up
xtn1 tail_n sense vss vss sg13_hv_nmos w=2u l=0.6u
xtn2 valid sense tail_n vss sg13_hv_nmos w=2u l=0.6u
xtn3 vdd valid tail_n vss sg13_hv_nmos w=0.3u l=8u
xtp1 tail_p sense vdd vdd sg13_hv_pmos w=0.3u l=2u
xtp2 valid sense tail_p vdd sg13_hv_pmos w=0.3u l=2u
xtp3 vss valid tail_p vdd sg13_hv_pmos w=0.3u l=8u

* hold driver
* shortest lengths for the full supply, the pmos wider because the rise of hold on a loss of vddd is the timed edge
xon hold valid vss vss sg13_hv_nmos w=1u l=0.6u
xop hold valid vdd vdd sg13_hv_pmos w=2u l=0.5u
.ends nentap_vddd_detect
