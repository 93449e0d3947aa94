Servo phase margin at ff, -40 C
===============================

Symptom
-------

With a plain 1 pF capacitor from the gate to the drain of Mp_r, the Tian probe on the replica servo gave 40 degrees of phase margin at tt, 22 degrees at ff, 125 C and 10 degrees at ff, -40 C, with the loop crossing at 2 to 5.5 MHz.

Cause
-----

Mp_r carries only 1 uA, so the capacitor's feed-forward zero, gm(Mp_r)/C, sits in the right half-plane near 4 MHz. At the fast corners the servo current rises to 3 uA, and the crossing, set by gm of the nmos that drives the pmos diode, moved above that zero.

Fix
---

100 kohm of rppd in series with the capacitor moves the zero into the left half-plane, and the driving nmos was lengthened from 2 to 4 um to lower its gm. The servo bench then gave 87 to 103 degrees at all five corners with a stand-in bias.
