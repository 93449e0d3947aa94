.subckt nentap_input_stage inp inn vgn chop1 chop2 vbp vdd vss

* tail
* ten bias units (2u/2u at 1 uA each), 10 uA
xtail tail vbp vdd vdd sg13_hv_pmos w=20u l=2u ng=10

* input chopper
* chop1 gives the unchopped order, chop2 crosses the inputs. 1 um at the shortest length keeps the
* channel charge near 3 fC, which the open mux gates carry to the unselected nodes at each edge
xin1 gate1 chop1 inn vss sg13_hv_nmos w=1u l=0.45u
xip2 gate2 chop1 inp vss sg13_hv_nmos w=1u l=0.45u
xip1 gate1 chop2 inp vss sg13_hv_nmos w=1u l=0.45u
xin2 gate2 chop2 inn vss sg13_hv_nmos w=1u l=0.45u

* pair, wells on vdd
* 30/1 for under 2.5 mV sigma, gm/id near 15 at 5 uA (pmos table, L = 1 um)
* the body effect raises vsg near 0.3 V at the bottom of the input range, which keeps the pair saturated down to 0.05 V
xm1 branch1 gate1 tail vdd sg13_hv_pmos w=30u l=1u ng=6
xm2 branch2 gate2 tail vdd sg13_hv_pmos w=30u l=1u ng=6

* mirror load, each device wired to its own pair device
* 16 um2 for matching, gm/id near 6 at 5 uA keeps gm3/gm1 under 0.5
xm3 branch1 mirror vss vss sg13_hv_nmos w=4u l=4u
xm4 branch2 mirror vss vss sg13_hv_nmos w=4u l=4u

* output chopper and mirror swap in one set
* the branch that carries the inn device is the mirror's diode and the other drives vgn, so both
* the pair's and the mirror's mismatch change sign with the phase. no dc current flows through
* these switches, so their resistance adds no offset
xdiode1 branch1 chop1 mirror vss sg13_hv_nmos w=1u l=0.45u
xdrive2 branch2 chop1 vgn vss sg13_hv_nmos w=1u l=0.45u
xdiode2 branch2 chop2 mirror vss sg13_hv_nmos w=1u l=0.45u
xdrive1 branch1 chop2 vgn vss sg13_hv_nmos w=1u l=0.45u
.ends
