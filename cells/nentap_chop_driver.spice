.subckt nentap_chop_driver set reset phase1 phase2 vdd vss

* set-reset latch on the shifted requests
* the controller never raises both, and holds both low for one clk at each change, so the latch keeps
* the chopper in its phase through that clk instead of leaving the stage's nodes floating for it
xsetp1 qtop reset vdd vdd sg13_hv_pmos w=4u l=0.4u
xsetp2 q qb qtop vdd sg13_hv_pmos w=4u l=0.4u
xsetn1 q reset vss vss sg13_hv_nmos w=1u l=0.45u
xsetn2 q qb vss vss sg13_hv_nmos w=1u l=0.45u
xresp1 qbtop set vdd vdd sg13_hv_pmos w=4u l=0.4u
xresp2 qb q qbtop vdd sg13_hv_pmos w=4u l=0.4u
xresn1 qb set vss vss sg13_hv_nmos w=1u l=0.45u
xresn2 qb q vss vss sg13_hv_nmos w=1u l=0.45u

* non-overlapping phases
* each phase rises only after the other's delayed copy has fallen, a gap of a few ns in the vdd domain
xon1p1 top1 qb vdd vdd sg13_hv_pmos w=4u l=0.4u
xon1p2 phase1 late2 top1 vdd sg13_hv_pmos w=4u l=0.4u
xon1n1 phase1 qb vss vss sg13_hv_nmos w=1u l=0.45u
xon1n2 phase1 late2 vss vss sg13_hv_nmos w=1u l=0.45u
xon2p1 top2 q vdd vdd sg13_hv_pmos w=4u l=0.4u
xon2p2 phase2 late1 top2 vdd sg13_hv_pmos w=4u l=0.4u
xon2n1 phase2 q vss vss sg13_hv_nmos w=1u l=0.45u
xon2n2 phase2 late1 vss vss sg13_hv_nmos w=1u l=0.45u

* delays, long channels for a gap near 5 ns at every corner
xdel1n early1 phase1 vss vss sg13_hv_nmos w=1u l=2u
xdel1p early1 phase1 vdd vdd sg13_hv_pmos w=2u l=2u
xlate1n late1 early1 vss vss sg13_hv_nmos w=1u l=2u
xlate1p late1 early1 vdd vdd sg13_hv_pmos w=2u l=2u
xdel2n early2 phase2 vss vss sg13_hv_nmos w=1u l=2u
xdel2p early2 phase2 vdd vdd sg13_hv_pmos w=2u l=2u
xlate2n late2 early2 vss vss sg13_hv_nmos w=1u l=2u
xlate2p late2 early2 vdd vdd sg13_hv_pmos w=2u l=2u
.ends
