.subckt nentap_level_shifter in out outb hold vddd vdd vss
* input inverter
* hv rather than lv, which leaked 15 nA from vddd at ff, 125 C
xinn inb in vss vss sg13_hv_nmos w=1u l=0.45u
xinp inb in vddd vddd sg13_hv_pmos w=2u l=0.4u

* latch
* pull-downs win against the loads with 1.08 V on their gates at ss, -40 C
xpullq qb in vss vss sg13_hv_nmos w=4u l=0.6u
xpullqb q inb vss vss sg13_hv_nmos w=4u l=0.6u
xloadq q qb vdd vdd sg13_hv_pmos w=0.5u l=1u
xloadqb qb q vdd vdd sg13_hv_pmos w=0.5u l=1u

* hold clears q whatever the input, and both outputs follow q alone
xhold q hold vss vss sg13_hv_nmos w=2u l=0.6u

* outputs
* 1 pF each in under 13 ns at every corner
xbn outb q vss vss sg13_hv_nmos w=2u l=0.6u
xbp outb q vdd vdd sg13_hv_pmos w=4u l=0.5u
xon out outb vss vss sg13_hv_nmos w=2u l=0.6u
xop out outb vdd vdd sg13_hv_pmos w=4u l=0.5u
.ends nentap_level_shifter
