.subckt nentap_input_stage inp inn vgn chop1 chop2 sleep vbp vbn vdd vss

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
* 60/2 at gm/id near 14, twice the area of 30/1 for the unchopped offset
* the body effect raises vsg near 0.3 V at the bottom of the input range, which keeps the pair saturated down to 0.05 V
xm1 drain1 gate1 tail vdd sg13_hv_pmos w=60u l=2u ng=6
xm2 drain2 gate2 tail vdd sg13_hv_pmos w=60u l=2u ng=6

* pair cascodes with their gates on vss, so that the pair's drains sit near 1 V whatever vgn does; their
* well is the tail, a low-impedance node that follows the input, which lifts the drains with the input
* and keeps the pair 0.2 V from triode at 0.15 V. 40/1 for a vsg that leaves 0.3 V across them
xp1 branch1 vss drain1 tail sg13_hv_pmos w=40u l=1u ng=4
xp2 branch2 vss drain2 tail sg13_hv_pmos w=40u l=1u ng=4

* mirror cascodes on vbn, so that the mirror's drains sit at one level in both phases. the chopper leaves
* in the offset whatever turns a difference between the branch nodes into current
* wide and short, so that vgs stays well under vbn and the mirror keeps about 0.1 V of drain
xc1 branch1 vbn source1 vss sg13_hv_nmos w=40u l=1u ng=4
xc2 branch2 vbn source2 vss sg13_hv_nmos w=40u l=1u ng=4

* mirror load, each device wired to its own pair device
* 40/2 in moderate inversion puts the diode near vgn's quiescent level (0.64 V at tt), so the pair's two
* drains sit close in both phases; 80 um2 a device holds the unchopped offset under 5 mV at 3 sigma
xm3 source1 mirror vss vss sg13_hv_nmos w=40u l=2u ng=4
xm4 source2 mirror vss vss sg13_hv_nmos w=40u l=2u ng=4

* output chopper and mirror swap in one set
* the branch that carries the inn device is the mirror's diode and the other drives vgn, so both
* the pair's and the mirror's mismatch change sign with the phase. no dc current flows through
* these switches, so their resistance adds no offset
xdiode1 branch1 chop1 mirror vss sg13_hv_nmos w=1u l=0.45u
xdrive2 branch2 chop1 vgn vss sg13_hv_nmos w=1u l=0.45u
xdiode2 branch2 chop2 mirror vss sg13_hv_nmos w=1u l=0.45u
xdrive1 branch1 chop2 vgn vss sg13_hv_nmos w=1u l=0.45u

* power-down: with vbn at vss the cascodes are off and the mirror's gate and the diode branch would be
* held by leakage alone, so they go to vss; a switch only, shortest length that takes 3.6 V
xoff_mirror mirror sleep vss vss sg13_hv_nmos w=0.5u l=0.6u
.ends
