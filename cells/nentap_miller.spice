.subckt nentap_miller vgn x vss

* 2.6 kohm (10 squares), over four times 1/gm of the output pair at 50 uA (gm/ID near 17 for both)
xrc vgn mid vss rppd w=1u l=10u

* 7.35 pF, bottom plate on the low-impedance output
xcc mid x cap_cmim w=70u l=70u
.ends
