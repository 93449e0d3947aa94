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

The sense nmos was made weaker (0.3/4 um in place of 2/0.6 um), which moves the release to 0.65 to 0.83 V. A small MIM capacitor from vdd to the sense node lifts it with a fast vdd ramp, so hold is high from the first microsecond. The system deck then gave no error at typical with both supplies ramped together.

The capacitor was first 0.2 pF. A sample of the system deck's waveform showed that hold then rose 3 us after vddd had fallen through 0.5 V, because sense must rise at the load's 85 to 250 nA when vddd falls. The deck had not counted it, since it asserts rst_n before vddd falls. The detect bench now times hold after a 2 us fall of vddd (row detect_fall). With 0.2 pF it read 2.8 to 5.3 us late. With the capacitor cut to 3 by 3 um it reads 1 ns at tt, 0 at ss, -40 C and ff, -40 C, and 352 ns (ss, 125 C) and 320 ns (ff, 125 C) late at the hot corners, where the load is weakest and the release lowest. That row stays on the pending list. A capacitive kick from vddd and a mirrored load were also simulated at tt. Neither brought hold in before vddd reached 0.5 V, and the kick delayed the release at power-up.

A second attempt on the row followed. The Schmitt trigger's feedback devices were cut to 0.3/8 um, which makes the hysteresis small, and its input pair was made strong (2/0.6 um nmos against 0.3/2 um pmos), which lowers the trip that sense must reach. The sense device went from 0.3/4 to 0.3/5 um to lift the release. A longer sense device (8 um) met the row at every corner but moved the release to 0.98 V at ss, -40 C, beyond the row's 0.95 V. With 5 um the release is 0.70 to 0.88 V and hold comes up 97 ns (ss, 125 C) and 54 ns (ff, 125 C) after vddd passes 0.5 V. The system deck passed at all five corners with this detector. Most of the remaining delay is the charge of the load's own channel, 60 um2 of gate area along the 200 um chain, which sense must lift at 85 nA.
