.subckt nentap_string pad fb ground_on vss
* rf, sixteen 5 kohm units
xrf1 pad rf1 vss rppd w=1u l=19.2u
xrf2 rf1 rf2 vss rppd w=1u l=19.2u
xrf3 rf2 rf3 vss rppd w=1u l=19.2u
xrf4 rf3 rf4 vss rppd w=1u l=19.2u
xrf5 rf4 rf5 vss rppd w=1u l=19.2u
xrf6 rf5 rf6 vss rppd w=1u l=19.2u
xrf7 rf6 rf7 vss rppd w=1u l=19.2u
xrf8 rf7 rf8 vss rppd w=1u l=19.2u
xrf9 rf8 rf9 vss rppd w=1u l=19.2u
xrf10 rf9 rf10 vss rppd w=1u l=19.2u
xrf11 rf10 rf11 vss rppd w=1u l=19.2u
xrf12 rf11 rf12 vss rppd w=1u l=19.2u
xrf13 rf12 rf13 vss rppd w=1u l=19.2u
xrf14 rf13 rf14 vss rppd w=1u l=19.2u
xrf15 rf14 rf15 vss rppd w=1u l=19.2u
xrf16 rf15 fb vss rppd w=1u l=19.2u

* rg, sixteen units
xrg1 fb rg1 vss rppd w=1u l=19.2u
xrg2 rg1 rg2 vss rppd w=1u l=19.2u
xrg3 rg2 rg3 vss rppd w=1u l=19.2u
xrg4 rg3 rg4 vss rppd w=1u l=19.2u
xrg5 rg4 rg5 vss rppd w=1u l=19.2u
xrg6 rg5 rg6 vss rppd w=1u l=19.2u
xrg7 rg6 rg7 vss rppd w=1u l=19.2u
xrg8 rg7 rg8 vss rppd w=1u l=19.2u
xrg9 rg8 rg9 vss rppd w=1u l=19.2u
xrg10 rg9 rg10 vss rppd w=1u l=19.2u
xrg11 rg10 rg11 vss rppd w=1u l=19.2u
xrg12 rg11 rg12 vss rppd w=1u l=19.2u
xrg13 rg12 rg13 vss rppd w=1u l=19.2u
xrg14 rg13 rg14 vss rppd w=1u l=19.2u
xrg15 rg14 rg15 vss rppd w=1u l=19.2u
* shortened by the switch's 63 ohm at tt
xrg16 rg15 sw vss rppd w=1u l=18.96u

* ground leg switch
* 43 to 101 ohm over the corners, ratio within 0.02%
xswitch sw ground_on vss vss sg13_hv_nmos w=30u l=0.6u ng=6
.ends nentap_string
