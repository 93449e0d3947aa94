.subckt nentap_tgate a b on onb vdd vss
* 410 ohm for two gates in series at ss, 3.0 V, 125 C, node at 1.35 V
xn a on b vss sg13_hv_nmos w=40u l=0.6u ng=8
* kept narrow for leakage, 6.3 nA into three off gates at ff, 3.6 V, 125 C
xp a onb b vdd sg13_hv_pmos w=30u l=0.5u ng=6
.ends nentap_tgate
