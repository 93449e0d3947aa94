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

Third attempt
-------------

The chain of five 0.3/40 um pmos devices was replaced by one pmos of 0.45/2 um whose gate is on the bias line vbp. The detector therefore has a vbp pin, fed from nentap_bias in the analog block and in the detect bench. The new load stays saturated while sense is low, so sense no longer moves the charge of a long channel when vddd falls, and it carries 210 to 390 nA, about three times the chain's current at 125 C. Its current does not follow vdd. It rises with temperature as the bias current does, which offsets the fall of the sense nmos threshold, so the release stays within 0.08 V over the corners. The sense device was shortened from 5 to 3.5 um to match the larger current. The capacitor and the Schmitt trigger are unchanged. The load carries nothing until the bias has started, so the capacitor alone still lifts sense during a fast power-up.

The figures below come from ``signoff sim signoff/nentap.toml detect --corner C`` at each corner, and with ``--at vdd=3.6`` at ss_cold and ``--at vdd=3.0`` at ff_hot. Hold is timed against the moment vddd passes 0.5 V, from the printed hold_back less vddd_gone, and a negative time means that hold rose first. Row detect_fall reads 0 ns wherever hold leads. The earlier columns are those of the second attempt, run in the same way.

.. list-table::
   :header-rows: 1

   * - Corner
     - Release, earlier (V)
     - Release (V)
     - Hold, earlier (ns)
     - Hold (ns)
     - vdd current, vddd valid (nA)
     - vdd current, vddd absent (nA)
   * - tt
     - 0.811
     - 0.820
     - -183
     - -300
     - 277
     - 0.0002
   * - ss_cold
     - 0.881
     - 0.857
     - -369
     - -412
     - 211
     - 0.0001
   * - ss_hot
     - 0.722
     - 0.821
     - 97
     - -330
     - 276
     - 0.013
   * - ff_cold
     - 0.842
     - 0.796
     - -279
     - -254
     - 308
     - 0.0006
   * - ff_hot
     - 0.696
     - 0.780
     - 54
     - -214
     - 389
     - 0.066
   * - ss_cold, 3.6 V
     - 0.925
     - 0.864
     - -493
     - -416
     - 227
     - 0.0001
   * - ff_hot, 3.0 V
     - 0.647
     - 0.771
     - 177
     - -212
     - 371
     - 0.053

The shifter rows of the detect bench are met at every corner, with out at most 0.5 uV while vddd is absent. At the eighteen corners of the crossings configuration (``signoff sim build/crossings/nentap_crossings.toml detect --corner C``) every detect row is met. The release spans 0.722 V (ff, wcs, 125 C, 3.0 V) to 0.892 V (ss, bcs, -40 C, 3.6 V), hold leads by 103 ns at the least (ff, wcs, 125 C, 3.6 V), and the current reaches 390 nA (ss, bcs, 125 C, 3.6 V). A load of 0.4/2 um with a 0.3/3 um sense device also met every row, but hold led by only 42 ns at ff, wcs, 125 C, 3.6 V, so the larger load was kept.

The system deck gave no error at tt, ss_cold, ss_hot, ff_cold and ff_hot (``signoff sim signoff/nentap.toml system --corner C``), with no switch closed while vddd was absent and no overlap. While vddd is absent, sense is held high by the bias, and a bias that had not started would leave only the capacitor's charge, which leaks away. The startup bench shows the bias settled 2.08 us (tt) and 3.80 us (ss_cold) after a 1 us ramp (``signoff sim signoff/nentap.toml startup --corner C``). Mismatch was not run on the detector. Row detect_fall is now met at every corner.
