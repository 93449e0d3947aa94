* nentap_output as an extractor writes it: devices renumbered, Mn in three parts, two
* of them and M20 with drain and source exchanged, part of x behind wire resistance
.subckt nentap_output vgn x drive_on drive_onb vbp vbn vdd vss
X0 x vgp vdd vdd sg13_hv_pmos w=250u l=0.5u ng=50 pre_layout=0
X1 vss vgn x__a_3_7n2 vss sg13_hv_nmos w=57u l=0.6u ng=25
+ pre_layout=0
X2 x vgn vss vss sg13_hv_nmos w=28.5u l=0.6u ng=12 pre_layout=0
X3 a_12_40# vgn vgp vgp sg13_hv_pmos w=7u l=16u ng=7 pre_layout=0
X4 a_12_40# drive_on vss vss sg13_hv_nmos w=2u l=0.6u pre_layout=0
X5 vgp diode vdd vdd sg13_hv_pmos w=14u l=2u ng=7 pre_layout=0
X6 g20 vbp vdd vdd sg13_hv_pmos w=2u l=2u pre_layout=0
X7 vss g20 g20 vss sg13_hv_nmos w=2.28u l=0.6u pre_layout=0
X8 vss g20 vgpr vgpr sg13_hv_pmos w=1u l=16u pre_layout=0
X9 vgpr diode vdd vdd sg13_hv_pmos w=2u l=2u pre_layout=0
X10 dr vgpr vdd vdd sg13_hv_pmos w=5u l=0.5u pre_layout=0
X11 dr vbn vss vss sg13_hv_nmos w=1u l=2u pre_layout=0
X12 diode dr vss vss sg13_hv_nmos w=1u l=4u pre_layout=0
X13 diode diode vdd vdd sg13_hv_pmos w=2u l=2u pre_layout=0
X14 vgp drive_on vdd vdd sg13_hv_pmos w=2u l=0.5u pre_layout=0
X15 vgn drive_onb vss vss sg13_hv_nmos w=2u l=0.6u pre_layout=0
X16 vgpr a_20_9# cap_cmim w=26u l=26u
X17 a_20_9# dr vss rppd w=0.5u l=190u
X18 vss vgn x vss sg13_hv_nmos w=28.5u l=0.6u ng=13 pre_layout=0
Rw0 x x__a_3_7n2 0.8
Cw0 x vss 12.5f
Cw1 vgn vss 3.1f
.ends nentap_output
