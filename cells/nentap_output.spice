.subckt nentap_output vgn x drive_on drive_onb sleep sleepb diode vbp vbn vdd vss

* output pair
* 50 unit fingers each; 1 mA within 125 mV (Mn) at ss, 3.0 V, 125 C, and within 200 mV (Mp) at ff, 3.0 V, 125 C, where its gate drive is smallest
xmn x vgn vss vss sg13_hv_nmos w=114u l=0.6u ng=50
xmp x vgp vdd vdd sg13_hv_pmos w=250u l=0.5u ng=50

* level shifter, in wells tied to the sources
* two units of 1.5/24 um, a 1/16 um unit with 2.25 times its area, so the current stays and the width error
* falls; 1.2 uA in all at ss, 3.0 V, -40 C still leaves the vgp pole far above the loop's crossing
xms1 sd vgn vgp vgp sg13_hv_pmos w=1.5u l=24u
xms2 sd vgn vgp vgp sg13_hv_pmos w=1.5u l=24u
xsw sd drive_on vss vss sg13_hv_nmos w=2u l=0.6u
* current matching against xisr: 49 um2 a unit at gm/id 5.6, and vdsat 0.35 V against 0.50 V of vsg(Mp) at ff, 125 C
xis1 vgp diode vdd vdd sg13_hv_pmos w=7u l=7u ng=2
xis2 vgp diode vdd vdd sg13_hv_pmos w=7u l=7u ng=2

* translinear replica
* four fingers of Mn, each fed 1 uA by a unit of the bias's pmos diode
xi20_1 g20 vbp vdd vdd sg13_hv_pmos w=2u l=2u
xi20_2 g20 vbp vdd vdd sg13_hv_pmos w=2u l=2u
xi20_3 g20 vbp vdd vdd sg13_hv_pmos w=2u l=2u
xi20_4 g20 vbp vdd vdd sg13_hv_pmos w=2u l=2u
xm20_1 g20 g20 vss vss sg13_hv_nmos w=2.28u l=0.6u
xm20_2 g20 g20 vss vss sg13_hv_nmos w=2.28u l=0.6u
xm20_3 g20 g20 vss vss sg13_hv_nmos w=2.28u l=0.6u
xm20_4 g20 g20 vss vss sg13_hv_nmos w=2.28u l=0.6u
* two units of Ms fed by two units of xis, so the pair's ratio is 1:1
xmsr1 sdr g20 vgpr vgpr sg13_hv_pmos w=1.5u l=24u
xmsr2 sdr g20 vgpr vgpr sg13_hv_pmos w=1.5u l=24u
* the same switch as xsw, so that Ms_r sees Ms's drain; it opens in power-down, where vgpr is pulled to vdd
xswr sdr sleepb vss vss sg13_hv_nmos w=2u l=0.6u
xisr1 vgpr diode vdd vdd sg13_hv_pmos w=7u l=7u ng=2
xisr2 vgpr diode vdd vdd sg13_hv_pmos w=7u l=7u ng=2

* four fingers of Mp, each against a 1 uA sink unit of the bias's nmos diode
xmpr1 dr vgpr vdd vdd sg13_hv_pmos w=5u l=0.5u
xmpr2 dr vgpr vdd vdd sg13_hv_pmos w=5u l=0.5u
xmpr3 dr vgpr vdd vdd sg13_hv_pmos w=5u l=0.5u
xmpr4 dr vgpr vdd vdd sg13_hv_pmos w=5u l=0.5u
xsink1 dr vbn vss vss sg13_hv_nmos w=1u l=2u
xsink2 dr vbn vss vss sg13_hv_nmos w=1u l=2u
xsink3 dr vbn vss vss sg13_hv_nmos w=1u l=2u
xsink4 dr vbn vss vss sg13_hv_nmos w=1u l=2u

* servo
* long, so that its gm keeps the crossing below the pole of the large diode node
xmx diode dr vss vss sg13_hv_nmos w=1u l=8u
* one unit of xis, half the current of xisr
xmd diode diode vdd vdd sg13_hv_pmos w=7u l=7u ng=2
* makes dr the dominant pole, sized at ss, -40 C where the servo current is smallest
* 100 kohm moves the zero of Mp_r into the left half-plane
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

* power-down: with the sinks off the servo would drive Mp_r off at full current, so vgpr goes to vdd
* (Mp_r and xisr off, Ms_r's drain open) and dr to vss (xmx off, so the diode node rises and xis, xisr
* and xmd carry nothing); switches only, shortest lengths
xoff_vgpr vgpr sleepb vdd vdd sg13_hv_pmos w=1u l=0.5u
xoff_dr dr sleep vss vss sg13_hv_nmos w=1u l=0.6u
.ends
