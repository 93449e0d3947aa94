.subckt nentap_pad_protect x pad vdd vss
* 24 ohm at tt, 26.5 ohm at wcs, 125 C, 0.25 mA per um of width at 5 mA
xrs x pad vss rppd w=20u l=1.6u

* clamps
* 20 nA for the pair at ff, 3.6 V, 125 C, pad from 0 V to vdd
xclampn pad vss vss vss sg13_hv_nmos w=200u l=0.6u ng=40
xclampp pad vdd vdd vdd sg13_hv_pmos w=200u l=0.5u ng=40
.ends nentap_pad_protect
