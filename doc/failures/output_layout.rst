Metal1 spacing in the drawn output core
=======================================

Symptom
-------

The first layout of nentap_output matched its schematic but failed the kit's DRC deck once, on M1.b (Metal1 space or notch of 0.18 um), below the replica M20. After that was mended, the project's own wide-metal script found two Metal1 gaps of 0.205 um beside lines wider than 0.3 um, near the gate contacts of the replica feed xi20 and of the servo nmos xmx.

Cause
-----

Each gate brought up to Metal3 gets a via stack with a Metal1 pad of 0.39 um. Below M20 that pad stood out of the narrower gate pad and left a notch of 0.15 um to M20's drain strip. At xi20 and xmx the stack sat a fixed distance from the gate's centre, so on the long gates (2 and 4 um) it landed under the source strip, 0.205 um away. The kit's M1.e asks for 0.22 um only where the lines run side by side for more than 1 um, which these did not, but the specification gives 0.22 um beside any Metal1 line wider than 0.3 um.

Fix
---

The pad below M20 is filled out to the drain strip, so no notch is left. Every gate's via stack now sits 0.8 um outside the gate's near edge, whatever its length, which leaves at least 0.405 um of Metal1 space beside a wide line.
