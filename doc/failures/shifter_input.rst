Level shifter input inverter
============================

Symptom
-------

With sg13_lv devices in the input inverter, the shifter drew 15 nA from vddd at ff, 125 C in a static state.

Cause
-----

The thin-oxide devices leak far more than the thick-oxide ones at the hot fast corner.

Fix
---

The inverter uses hv devices (1/0.45 um nmos, 2/0.4 um pmos). They see only vddd, so the 0.6 and 0.5 um minimum lengths for full-supply gates do not apply. The shifter delay stays under 13 ns at every corner.
