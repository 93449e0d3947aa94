vddd detector at power-up
=========================

Symptom
-------

In the system deck, with vdd and vddd ramped together over 1 us and the controller's flops flipped while vddd was under 0.5 V, two mux gates and the force gate with the drive were closed together from 0.50 to 0.58 us. After the detector's release was raised, the same gates stayed closed from 0.5 to 2.2 us with vddd still at 0 V.

Cause
-----

The detector first released hold at 0.57 V of vddd (0.41 to 0.67 V over the corners), where the controller's output buffers are still undefined, so the shifter latches took their state. Once the release was raised, a second fault showed: the detector's pmos load carries about 150 nA, which cannot lift the sense node while vdd ramps in 1 us, so hold stayed low with vddd absent until the sense node caught up.

Fix
---

The sense nmos was made weaker (0.3/4 um in place of 2/0.6 um), which moves the release to 0.68 to 0.86 V. A 0.2 pF MIM capacitor from vdd to the sense node lifts it with a fast vdd ramp, so hold is high from the first microsecond. The capacitor also removed a time-step failure at the Schmitt trigger in the detect bench. The system deck then gave no error at typical with both supplies ramped together.
