.subckt leaf a b
xn a b 0 0 sg13_hv_nmos w=10u l=1u ng=2
xr a b 0 rppd w=1u l=9u
.ends leaf

.subckt drawn a b
xc a b cap_cmim w=8.8u l=8.8u
xp a b 0 0 sg13_hv_pmos w=2u l=1u
.ends drawn

.subckt top a b
x1 a b leaf
x2 b a leaf
x3 a b drawn
xw a 0 cparasitic c=1f
.ends top
