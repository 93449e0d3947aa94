.subckt nentap_output vgn x drive_on drive_onb vbp vbn vdd vss

* output pair
* 50 unit fingers each; 1 mA within 125 mV (Mn) at ss, 3.0 V, 125 C, and within 200 mV (Mp) at ff, 3.0 V, 125 C, where its gate drive is smallest
xmn x vgn vss vss sg13_hv_nmos w=114u l=0.6u ng=50
xmp x vgp vdd vdd sg13_hv_pmos w=250u l=0.5u ng=50

* the fingers beside the replicas' drains, gates off; dummies at the array ends are shorted
xdn g20 vss vss vss sg13_hv_nmos w=2.28u l=0.6u
xdp dr vdd vdd vdd sg13_hv_pmos w=5u l=0.5u

* level shifter, own well tied to its source
* seven replica units; vsg near 1.9 V at tt, so a long gate keeps the current near 10 uA
xms sd vgn vgp vgp sg13_hv_pmos w=7u l=16u ng=7
xsw sd drive_on vss vss sg13_hv_nmos w=2u l=0.6u
xis vgp diode vdd vdd sg13_hv_pmos w=14u l=2u ng=7

* translinear replica
* one finger of Mn fed 1 uA from the bias
xi20 g20 vbp vdd vdd sg13_hv_pmos w=2u l=2u
xm20 g20 g20 vss vss sg13_hv_nmos w=2.28u l=0.6u
xmsr vss g20 vgpr vgpr sg13_hv_pmos w=1u l=16u
xisr vgpr diode vdd vdd sg13_hv_pmos w=2u l=2u
xdis vgpr vdd vdd vdd sg13_hv_pmos w=2u l=2u

* one finger of Mp against a 1 uA sink
xmpr dr vgpr vdd vdd sg13_hv_pmos w=5u l=0.5u
xsink dr vbn vss vss sg13_hv_nmos w=1u l=2u

* servo
xmx diode dr vss vss sg13_hv_nmos w=1u l=4u
xmd diode diode vdd vdd sg13_hv_pmos w=2u l=2u
* makes dr the dominant pole, sized at ss, -40 C where the servo current is smallest
* 100 kohm moves the zero of the small Mp_r into the left half-plane
xcs vgpr cz cap_cmim w=26u l=26u
* ten straight bars, because a bent bar extracts longer than it simulates
xrz1 cz rz1 vss rppd w=0.5u l=19u
xrz2 rz1 rz2 vss rppd w=0.5u l=19u
xrz3 rz2 rz3 vss rppd w=0.5u l=19u
xrz4 rz3 rz4 vss rppd w=0.5u l=19u
xrz5 rz4 rz5 vss rppd w=0.5u l=19u
xrz6 rz5 rz6 vss rppd w=0.5u l=19u
xrz7 rz6 rz7 vss rppd w=0.5u l=19u
xrz8 rz7 rz8 vss rppd w=0.5u l=19u
xrz9 rz8 rz9 vss rppd w=0.5u l=19u
xrz10 rz9 dr vss rppd w=0.5u l=19u

* high-impedance pulls
xpu vgp drive_on vdd vdd sg13_hv_pmos w=2u l=0.5u
xpd vgn drive_onb vss vss sg13_hv_nmos w=2u l=0.6u
.ends
