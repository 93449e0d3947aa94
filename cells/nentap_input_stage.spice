.subckt nentap_input_stage inp inn vgn vbp vdd vss

* tail
* ten bias units (2u/2u at 1 uA each), 10 uA
xtail tail vbp vdd vdd sg13_hv_pmos w=20u l=2u ng=10

* pair, wells on vdd
* 30/1 for under 2.5 mV sigma, gm/id near 15 at 5 uA (pmos table, L = 1 um)
* the body effect raises vsg near 0.3 V at the bottom of the input range, which keeps the pair saturated down to 0.05 V
xm1 d1 inn tail vdd sg13_hv_pmos w=30u l=1u ng=6
xm2 vgn inp tail vdd sg13_hv_pmos w=30u l=1u ng=6

* mirror load
* 16 um2 for matching, gm/id near 6 at 5 uA keeps gm3/gm1 under 0.5
xm3 d1 d1 vss vss sg13_hv_nmos w=4u l=4u
xm4 vgn d1 vss vss sg13_hv_nmos w=4u l=4u
.ends
