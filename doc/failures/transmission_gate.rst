Transmission gate resistance
============================

Symptom
-------

The first gate, with an nmos of 20 um and a pmos of 40 um, measured 372 ohm at ss, 125 C, so the force path of two gates in series came to about 745 ohm against the 800 ohm budget, and the pmos's off leakage at ff, 125 C used most of the gates' share of the pad leakage.

Cause
-----

Over the node range (0.15 to 1.35 V) the nmos carries most of the conduction, and the pmos adds resistance little but leakage much.

Fix
---

The nmos was widened to 40/0.6 um (8 fingers) and the pmos narrowed to 30/0.5 um. Two gates in series now measure 103 to 410 ohm, and a gate's off leakage is 6.3 nA at ff, 125 C.
