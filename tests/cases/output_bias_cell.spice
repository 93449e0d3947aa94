* nentap_output with Mn in three parts, two of them and M20 with drain and source
* exchanged, 50 uA fed into x and 1 uA into the replica diode
.subckt nentap_output vgn x drive_on drive_onb vbp vbn vdd vss
X1 vss vgn x__a_3_7n2 vss sg13_hv_nmos w=57u l=0.6u ng=25
X2 x vgn vss vss sg13_hv_nmos w=28.5u l=0.6u ng=12
X3 vss vgn x vss sg13_hv_nmos w=28.5u l=0.6u ng=13
X4 vss g20 g20 vss sg13_hv_nmos w=2.28u l=0.6u
X5 x vdd vdd vdd sg13_hv_pmos w=250u l=0.5u ng=50
X6 vgn drive_onb vss vss sg13_hv_nmos w=2u l=0.6u
Ex vgn_copy vss vgn vss 1
Ix vdd x 50u
I20 vdd g20 1u
Rw0 x x__a_3_7n2 0.8
.ends nentap_output
