* nentap_output, in the form that Magic extracts it: devices renumbered, sources and drains
* in either order, a dummy beside the replica's drain, rz in bars and coupling capacitors
.subckt nentap_output vgn x drive_on drive_onb vbp vbn vdd vss
X24 diode dr vss vss sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=4u pre_layout=0
X71 dr vgpr vdd vdd sg13_hv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.5u pre_layout=0
X92 vdd vdd dr vdd sg13_hv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.5u pre_layout=0
X122 net_166_21 dr vss rppd l=19u w=0.5u b=0
X149 dr vbn vss vss sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X150 vss dr
+ diode vss sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=4u pre_layout=0
Cw10 diode dr 3.12215e-15
Cw22 dr g20 6.6899e-16
.ends
