.subckt nentap_vddd_detect vddd hold vdd vss
* releases hold at 0.70 to 0.88 V of vddd over the corners, above where the controller can hold its reset
xsense sense vddd vss vss sg13_hv_nmos w=0.3u l=5u
* lifts sense with a fast vdd ramp, which the weak load cannot follow, so hold is high from power-up
* kept small, because sense must also rise at the load current when vddd falls
xcup vdd sense cap_cmim w=3u l=3u

* load, 200 um long in total
* 250 nA at ff, 3.6 V, -40 C, 85 nA at ss, 125 C
xload1 sense vss load1 vdd sg13_hv_pmos w=0.3u l=40u
xload2 load1 vss load2 vdd sg13_hv_pmos w=0.3u l=40u
xload3 load2 vss load3 vdd sg13_hv_pmos w=0.3u l=40u
xload4 load3 vss load4 vdd sg13_hv_pmos w=0.3u l=40u
xload5 load4 vss vdd vdd sg13_hv_pmos w=0.3u l=40u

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
xon hold valid vss vss sg13_hv_nmos w=1u l=0.6u
xop hold valid vdd vdd sg13_hv_pmos w=2u l=0.5u
.ends nentap_vddd_detect
