Crossings of the operating ranges
=================================

The locked corners pair each process corner with one end of every other range. Slow transistors (ss) run at 3.0 V with worst-case rppd, MIM and HBT models (wcs), fast transistors (ff) at 3.6 V with best-case ones (bcs), and the typical corner at 3.3 V and 27 C. The specification's ranges are independent, so a part can also be slow and cold at the high supply, fast and hot at the low supply, or have transistors and passives from opposite ends of their spread. The crossings run simulates the shortest bench of each block once at these combinations before the corners are closed. It is a make target outside CI, and its result is recorded here.

Running
-------

The run is started from the project's root::

    make crossings

The target calls ``tools/crossings.py``, which writes the configuration ``build/crossings/nentap_crossings.toml``. That file includes ``signoff/nentap.toml`` and adds only the crossing corners, so benches, cells, layouts and rows follow the project's configuration without change. Because included files add up, the configuration also holds the five locked corners, and every simulation therefore names its corner. ``signoff validate`` accepts the file, and it is checked again at the start of every run. Nothing is written into ``signoff/``, which CI runs whole.

Each bench is run at each of its corners by a separate ``signoff sim`` with ``--corner CORNER --samples 0 -j 1``, two at a time. One run per corner is used because a single run over a list of corners records no row value at any corner once one corner fails. With ``--samples 0`` every run is the nominal sample, and rows that need mismatch samples are printed as not judged. The option ``--schematic`` forces schematics where the configuration names a layout, ``--bench`` restricts the run to some benches, and ``--generate-only`` writes the configuration alone.

Every run's output and folder are kept under ``build/crossings/BENCH/CORNER``, and ``build/crossings/summary.md`` holds the table of figures with the misses marked. A run that exits with an error, a corner that prints no figure, a row that signoff reports as not measured, a value that is not a number, or an output line that cannot be read is a failure in the table and never a pass. The tool exits with a non-zero status when any row is missed or any run fails.

Corners
-------

vddd follows vdd in every crossing, 1.08 V with 3.0 V and 1.32 V with 3.6 V. The passives column sets the res, cap and hbt libraries together.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd (V)
     - vddd (V)
     - Temperature (C)
     - Passives
   * - ss_cold_3v6
     - ss
     - 3.6
     - 1.32
     - -40
     - wcs
   * - ff_hot_3v0
     - ff
     - 3.0
     - 1.08
     - 125
     - bcs
   * - ss_bcs_cold_3v0, ss_bcs_cold_3v6
     - ss
     - 3.0, 3.6
     - 1.08, 1.32
     - -40
     - bcs
   * - ss_bcs_hot_3v0, ss_bcs_hot_3v6
     - ss
     - 3.0, 3.6
     - 1.08, 1.32
     - 125
     - bcs
   * - ff_wcs_cold_3v0, ff_wcs_cold_3v6
     - ff
     - 3.0, 3.6
     - 1.08, 1.32
     - -40
     - wcs
   * - ff_wcs_hot_3v0, ff_wcs_hot_3v6
     - ff
     - 3.0, 3.6
     - 1.08, 1.32
     - 125
     - wcs
   * - sf_cold_3v0, sf_cold_3v6
     - sf
     - 3.0, 3.6
     - 1.08, 1.32
     - -40
     - typical
   * - sf_hot_3v0, sf_hot_3v6
     - sf
     - 3.0, 3.6
     - 1.08, 1.32
     - 125
     - typical
   * - fs_cold_3v0, fs_cold_3v6
     - fs
     - 3.0, 3.6
     - 1.08, 1.32
     - -40
     - typical
   * - fs_hot_3v0, fs_hot_3v6
     - fs
     - 3.0, 3.6
     - 1.08, 1.32
     - 125
     - typical

Benches and supplies
--------------------

Every bench runs at ss_cold_3v6 and ff_hot_3v0. At the passive crossings each bench runs at the supply where its rows bind, which may differ between the slow and the fast transistors. The detector runs at both, because its rows bind at opposite supplies. The sf and fs crossings are run for the benches of the input pair, its mirror and the output pair, and for the power-down bench. A preliminary pass of every bench except system at all eighteen corners confirmed the supplies below. Each bench's binding figure was worst at the chosen supply or within 2% of it there.

.. list-table::
   :header-rows: 1
   :widths: 14 16 12 12 10 36

   * - Bench
     - Block
     - ss with bcs
     - ff with wcs
     - sf and fs
     - Reason for the supply
   * - shifter
     - level shifter
     - 3.0 V
     - 3.6 V
     -
     - Delay is longest at the low supply, static current largest at the high one.
   * - detect
     - vddd detector
     - 3.0 and 3.6 V
     - 3.0 and 3.6 V
     -
     - The release is highest at 3.6 V, while hold follows a loss of vddd most slowly at 3.0 V, where the load's current is least.
   * - force_path
     - transmission gate
     - 3.0 V
     - 3.6 V
     -
     - The gates' resistance is highest at the low supply, their leakage at the high one.
   * - string
     - feedback string
     - 3.0 V
     - 3.6 V
     -
     - The ground switch is weakest at 3.0 V against the low bcs resistors and strongest at 3.6 V against the high wcs ones, which bounds the ratio from both sides.
   * - protect
     - pad protection
     - 3.6 V
     - 3.6 V
     -
     - Clamp leakage grows with the supply, and Rs does not depend on it.
   * - startup
     - bias
     - 3.0 V
     - 3.6 V
     -
     - The 1 us ramp alone. A dead bias fails the bench's live-state check at either ramp, and only this ramp gives a start-up time above zero.
   * - transfer, offset, swing, servo
     - input stage and output
     - 3.0 V
     - 3.0 V
     - 3.0 V
     - Headroom of the tail, the pair and the output, and the currents of the shifter and the servo, are least at the low supply. Offset is the nominal sample, with no mismatch.
   * - loop
     - input stage and output
     - 3.0 V
     - 3.0 V
     - 3.0 V
     - 100 pF at the pad, with and without 10 kohm, the worst load at every locked corner. The shifter Ms has the least overdrive at the low supply.
   * - quiescent
     - input stage and output
     - 3.6 V
     - 3.6 V
     - 3.6 V
     - The string's current and the replica's drain-induced error grow with the supply.
   * - system
     - whole circuit
     - 3.0 V
     - 3.0 V
     -
     - The force path and the pad's headroom are tightest at the low supply. One run takes about 55 s at tt.
   * - power_down
     - power-down
     -
     -
     - 3.6 V
     - The bench is swept over seven supplies from 3.0 to 3.6 V at every corner, because it stopped between the row's own three supplies at sf, 125 C. The corner's supply sets only vddd.

The thd bench is left out. Its row fixes vdd at 3.0 V, so the locked ss and ff corners already run it at the low supply, and after system it is the longest bench. The settling row is a stretch row, force_leak fixes 125 C and both supplies in its own row (the transmission gate is shown by force_path), and the logic and output_bias benches have no analog corner or run only at typical.

Results
-------

The figures below come from ``python3 tools/crossings.py --schematic``, started on Fri Dec 25 13:20:43 UTC 2026 (``date``) in a clean copy of revision ac58175 after ``make all``. ``--schematic`` was given because that revision simulates the drawn output core from its extracted layout, and this record is of the schematic. An earlier run of the same circuit on revision d8f35d9 gave the same figures in every cell. Each cell holds a row's figure at one corner, the worse of the two loads for loop, and each column heading gives the row's limit. Figures marked (miss) are missed. Offset is the nominal sample and is not judged, because its row is a 3 sigma spread over 50 mismatch samples at typical. quiescent_current is judged at the crossings although its row is specified at 3.3 V, 27 C.

Level shifter
~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Corner
     - shifter_delay (at most 100 ns)
     - shifter_static (at most 10 nA)
     - shifter_vddd_static (at most 10 nA)
     - shifter_hold_out (at least -0.1, at most 0.1 V)
     - shifter_hold_outb (at least -0.1, at most 0.1 V)
   * - ss_cold_3v6
     - 7.383
     - 2.741e-05
     - 1.367e-06
     - 3.817e-12
     - 0
   * - ff_hot_3v0
     - 8.504
     - 0.5943
     - 0.2486
     - 4.66e-07
     - 0
   * - ss_bcs_cold_3v0
     - 8.438
     - 1.761e-05
     - 1.12e-06
     - 2.537e-12
     - 0
   * - ss_bcs_hot_3v0
     - 10.68
     - 0.0964
     - 0.02714
     - 9.828e-08
     - 0
   * - ff_wcs_cold_3v6
     - 5.684
     - 0.007938
     - 2.832e-06
     - 4.668e-09
     - 0
   * - ff_wcs_hot_3v6
     - 8.168
     - 0.7021
     - 0.2577
     - 4.858e-07
     - 0

vddd detector
~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Corner
     - detect_threshold (at least 0.6, at most 0.95 V)
     - detect_fall (at most 0 ns)
     - detect_idd_valid (at most 500 nA)
     - detect_idd_absent (at most 500 nA)
     - detect_shifter_valid (at least -0.1, at most 0.1 V)
     - detect_shifter_absent (at least -0.1, at most 0.1 V)
     - detect_shifter_absent_outb (at least -0.1, at most 0.1 V)
   * - ss_cold_3v6
     - 0.9274
     - 0
     - 214.9
     - 7.811e-05
     - 0
     - 3.817e-12
     - 0
   * - ff_hot_3v0
     - 0.6431
     - 160.7 (miss)
     - 99.23
     - 0.0525
     - 0
     - 4.66e-07
     - 0
   * - ss_bcs_cold_3v0
     - 0.8808
     - 0
     - 141.9
     - 9.217e-05
     - 0
     - 2.537e-12
     - 0
   * - ss_bcs_hot_3v0
     - 0.7209
     - 72.8 (miss)
     - 84.82
     - 0.01309
     - 0
     - 9.828e-08
     - 0
   * - ff_wcs_cold_3v0
     - 0.7983
     - 0
     - 165.9
     - 0.0002287
     - 0
     - 1.349e-09
     - 0
   * - ff_wcs_hot_3v0
     - 0.6438
     - 179.4 (miss)
     - 99.23
     - 0.05249
     - 0
     - 4.66e-07
     - 0
   * - ss_bcs_cold_3v6
     - 0.9268
     - 0
     - 214.9
     - 7.896e-05
     - 0
     - 3.817e-12
     - 0
   * - ss_bcs_hot_3v6
     - 0.7759
     - 0
     - 128.1
     - 0.01526
     - 0
     - 9.756e-08
     - 0
   * - ff_wcs_cold_3v6
     - 0.8426
     - 0
     - 245.9
     - 0.0006096
     - 0
     - 4.668e-09
     - 0
   * - ff_wcs_hot_3v6
     - 0.6973
     - 66.7 (miss)
     - 147.3
     - 0.06479
     - 0
     - 4.858e-07
     - 0

Transmission gate
~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Corner
     - force_path (at most 800 ohm)
     - gate_leakage (at most 20 nA)
   * - ss_cold_3v6
     - 125.4
     - 9.011e-05
   * - ff_hot_3v0
     - 302.5
     - 6.031
   * - ss_bcs_cold_3v0
     - 234.9
     - 4.45e-05
   * - ss_bcs_hot_3v0
     - 410.2
     - 1.417
   * - ff_wcs_cold_3v6
     - 102.7
     - 0.1583
   * - ff_wcs_hot_3v6
     - 196.6
     - 6.272

Feedback string
~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Corner
     - string_ratio (at least -0.1, at most 0.1 %)
     - string_off (at most 10 nA)
   * - ss_cold_3v6
     - 0.009726
     - 7.327e-06
   * - ff_hot_3v0
     - -0.02035
     - 0.7081
   * - ss_bcs_cold_3v0
     - 0.0009833
     - 5.232e-06
   * - ss_bcs_hot_3v0
     - -0.0296
     - 0.08631
   * - ff_wcs_cold_3v6
     - 0.01395
     - 9.132e-06
   * - ff_wcs_hot_3v6
     - -0.004275
     - 0.8404

Pad protection
~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Corner
     - clamp_leakage (at most 60 nA)
     - series_resistance (at least 20, at most 27 ohm)
   * - ss_cold_3v6
     - 6.944e-05
     - 26.37
   * - ff_hot_3v0
     - 16.95
     - 22.27
   * - ss_bcs_cold_3v6
     - 6.944e-05
     - 22.25
   * - ss_bcs_hot_3v6
     - 3.447
     - 22.27
   * - ff_wcs_cold_3v6
     - 0.3519
     - 26.37
   * - ff_wcs_hot_3v6
     - 19.89
     - 26.51

Bias start-up
~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Corner
     - startup (at most 20 us)
   * - ss_cold_3v6
     - 3.187
   * - ff_hot_3v0
     - 0.7931
   * - ss_bcs_cold_3v0
     - 2.33
   * - ss_bcs_hot_3v0
     - 1.078
   * - ff_wcs_cold_3v6
     - 2.94
   * - ff_wcs_hot_3v6
     - 1.655

Input stage and output
~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Corner
     - gain_error (at most 0.3 %)
   * - ss_cold_3v6
     - 0.01689
   * - ff_hot_3v0
     - 0.07665
   * - ss_bcs_cold_3v0
     - 0.01636
   * - ss_bcs_hot_3v0
     - 0.05374
   * - ff_wcs_cold_3v0
     - 0.01593
   * - ff_wcs_hot_3v0
     - 0.07783
   * - sf_cold_3v0
     - 0.01486
   * - sf_hot_3v0
     - 0.05291
   * - fs_cold_3v0
     - 0.01664
   * - fs_hot_3v0
     - 0.07322

.. list-table::
   :header-rows: 1

   * - Corner
     - offset (at least -12, at most 12 mV)
   * - ss_cold_3v6
     - 0.7441
   * - ff_hot_3v0
     - 1.753
   * - ss_bcs_cold_3v0
     - 0.8211
   * - ss_bcs_hot_3v0
     - 1.528
   * - ff_wcs_cold_3v0
     - 0.788
   * - ff_wcs_hot_3v0
     - 1.454
   * - sf_cold_3v0
     - 0.7837
   * - sf_hot_3v0
     - 1.427
   * - fs_cold_3v0
     - 0.8125
   * - fs_hot_3v0
     - 1.514

.. list-table::
   :header-rows: 1

   * - Corner
     - swing_high_3v0 (at most 0.25 V)
     - swing_deep (at most 0.25 V)
     - swing_low (at most 0.2 V)
     - swing_high (at most 0.25 V)
   * - ss_cold_3v6
     - 0.1101
     - 0.08484
     - 0.101
     - 0.7034 (miss)
   * - ff_hot_3v0
     - 0.2188
     - 0.148
     - 0.109
     - 0.2188
   * - ss_bcs_cold_3v0
     - 0.1077
     - 0.07908
     - 0.1006
     - 0.1077
   * - ss_bcs_hot_3v0
     - 0.1814
     - 0.1307
     - 0.1134
     - 0.1814
   * - ff_wcs_cold_3v0
     - 0.1144
     - 0.08706
     - 0.1009
     - 0.1144
   * - ff_wcs_hot_3v0
     - 0.2364
     - 0.1665
     - 0.112
     - 0.2364
   * - sf_cold_3v0
     - 0.1075
     - 0.07791
     - 0.1008
     - 0.1075
   * - sf_hot_3v0
     - 0.1857
     - 0.1331
     - 0.1205
     - 0.1857
   * - fs_cold_3v0
     - 0.1139
     - 0.08712
     - 0.1007
     - 0.1139
   * - fs_hot_3v0
     - 0.2224
     - 0.1578
     - 0.1077
     - 0.2224

.. list-table::
   :header-rows: 1

   * - Corner
     - phase_margin (at least 55 deg)
   * - ss_cold_3v6
     - 79.03
   * - ff_hot_3v0
     - 73.85
   * - ss_bcs_cold_3v0
     - 74.95
   * - ss_bcs_hot_3v0
     - 73.45
   * - ff_wcs_cold_3v0
     - 78.8
   * - ff_wcs_hot_3v0
     - 77.37
   * - sf_cold_3v0
     - 77.09
   * - sf_hot_3v0
     - 75.61
   * - fs_cold_3v0
     - 77.23
   * - fs_hot_3v0
     - 75.84

.. list-table::
   :header-rows: 1

   * - Corner
     - servo_stability (at least 45 deg)
   * - ss_cold_3v6
     - 102.5
   * - ff_hot_3v0
     - 92.5
   * - ss_bcs_cold_3v0
     - 91.2
   * - ss_bcs_hot_3v0
     - 90.13
   * - ff_wcs_cold_3v0
     - 99.55
   * - ff_wcs_hot_3v0
     - 95.39
   * - sf_cold_3v0
     - 95.81
   * - sf_hot_3v0
     - 93.18
   * - fs_cold_3v0
     - 94.29
   * - fs_hot_3v0
     - 92.16

.. list-table::
   :header-rows: 1

   * - Corner
     - quiescent_current (at most 150 uA)
   * - ss_cold_3v6
     - 81.38
   * - ff_hot_3v0
     - 126.7
   * - ss_bcs_cold_3v6
     - 101.7
   * - ss_bcs_hot_3v6
     - 138.9
   * - ff_wcs_cold_3v6
     - 93.22
   * - ff_wcs_hot_3v6
     - 115.1
   * - sf_cold_3v6
     - 97.6
   * - sf_hot_3v6
     - 126.5
   * - fs_cold_3v6
     - 93.87
   * - fs_hot_3v6
     - 122.7

Whole circuit
~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Corner
     - system_tt (at most 0)
     - system (at most 0)
   * - ss_cold_3v6
     - 0
     - 0
   * - ff_hot_3v0
     - 0
     - 0
   * - ss_bcs_cold_3v0
     - 0
     - 0
   * - ss_bcs_hot_3v0
     - 0
     - 0
   * - ff_wcs_cold_3v0
     - 0
     - 0
   * - ff_wcs_hot_3v0
     - 0
     - 0

Power-down
~~~~~~~~~~

These figures come from ``python3 tools/crossings.py --bench power_down``, started on Sat Dec 26 17:43:29 UTC 2026 (``date -u``) in the work tree of revision 1227ae1 after ``make all``, with the output core taken from its extracted layout as the configuration gives it. Each cell is the worst of the seven supplies.

.. list-table::
   :header-rows: 1

   * - Corner
     - off_supply_current (at most 1 uA)
     - off_held (at least 1, at most 1)
   * - ss_cold_3v6
     - 0.0002359
     - 1
   * - ff_hot_3v0
     - 0.04559
     - 1
   * - sf_cold_3v6
     - 0.0003036
     - 1
   * - sf_hot_3v6
     - failed
     - failed
   * - fs_cold_3v6
     - 0.000237
     - 1
   * - fs_hot_3v6
     - failed
     - failed

Misses
------

detect_fall at ff_wcs_hot_3v0 (179.4 ns), ff_hot_3v0 (160.7 ns), ss_bcs_hot_3v0 (72.8 ns) and ff_wcs_hot_3v6 (66.7 ns) is a real defect of the vddd detector. The row is already on the pending list for the locked hot corners, where the same revision gives 97.1 ns at ss_hot and 53.9 ns at ff_hot (``signoff sim build/crossings/nentap_crossings.toml detect --corner ss_hot --schematic --samples 0``, and the same at ff_hot). On a loss of vddd the sense node must rise from near ground to the Schmitt trigger's upper trip, driven only by the long pmos load. At 125 C and 3.0 V that load carries its least current (99 nA at ff, row detect_idd_valid) while the release, the vddd at which hold falls on the rising ramp, is lowest (0.643 V at ff), so only about 0.14 V of falling vddd (0.26 us on the bench's 2 us fall) separates the release from 0.5 V. Worst-case capacitors add 13 to 19 ns. The low supply is what makes the crossings at 3.0 V worse than ff_hot, where at 3.6 V the load carries 147 nA and the release is 0.697 V.

The detector was changed after this run (its third attempt, in the note on the detector at power-up), and only its detect bench was run again at the 18 crossings, on the circuit of revision 8d78156 (``signoff sim build/crossings/nentap_crossings.toml detect --corner CORNER``). Every detect row was met there. The release spans 0.722 to 0.892 V, hold comes up at least 103 ns before vddd passes 0.5 V (ff_wcs_hot_3v6), and the detector draws at most 390 nA (ss_bcs_hot_3v6). The other benches of this record were not run again.

A copy of the detector with three load devices of 0.3/40 um in place of five (5/3 of the current), a sense nmos of 0.5/4.75 um in place of 0.3/5 um (about the same release), and a power-up capacitor of 1.5 by 1.5 um in place of 3 by 3 um was simulated with the detect bench at the five locked corners and the ten detect crossings. Every detect row was met there, with releases from 0.648 V (ff_hot_3v0) to 0.947 V (ss_cold_3v6) and a supply current of at most 409 nA (ff, -40 C, 3.6 V). The system deck gave no error with it at tt, ss_cold, ss_hot, ff_cold, ff_hot and ff_wcs_hot_3v0. The margin to the 0.95 V limit is only 3 mV at ss_cold_3v6 and mismatch was not run, so this sizing is not robust. The release spreads over 0.30 V between ss, -40 C, 3.6 V and ff, 125 C, 3.0 V against a window of 0.35 V, and a lasting fix needs a load whose current follows neither vdd nor temperature as the pmos load does.

swing_high at ss_cold_3v6 (0.703 V) is not a defect. With the input 100 mV above its range the loop asks for 2.90 V at the pad, 0.70 V below a 3.6 V supply, so no output stage can meet the row there. It is on the pending list for this reason. At every 3.0 V crossing the same row reads the figure of swing_high_3v0 and is met.

Close to a limit, though met, are detect_threshold at ss_cold_3v6 (0.927 V against 0.95 V), series_resistance at ff_wcs_hot_3v6 (26.51 ohm against 27 ohm) and swing_high_3v0 at ff_wcs_hot_3v0 (0.236 V against 0.25 V, above the 0.219 V of ff_hot because worst-case rppd raises Rs). quiescent_current reaches 138.9 uA at ss_bcs_hot_3v6, where the best-case rppd draws more bias and string current.

Failures
--------

No run failed in this record, apart from the power-down bench below.

The power-down bench stops at sf_hot_3v6 and fs_hot_3v6 in the run of revision 1227ae1. At sf_hot_3v6 ngspice stopped with ``Timestep too small`` at 3.4 V (2.20921 us, trouble with node xinput.tail) and 3.5 V (2.20947 us, xstring.rg4), and at fs_hot_3v6 at 3.2 V (2.00801 us, ground_on) and 3.4 V (2.00767 us, hold). The other supplies of both corners ran and met both rows. Both stops fall at an edge into power-down, when the requests fall or when sleep rises, and they come from the vddd detector's pmos load on its sense node. They are open, and the note on the power-down bench at the skewed hot corners gives the evidence and the attempt at a fix. At the row's own supplies (3.0, 3.3 and 3.6 V) the bench runs at every crossing of the plan, so the stops show only in the sweep of seven supplies.

The same tool run on the previous schematic of the detector (``python3 tools/crossings.py`` on Fri Dec 25 12:19:47 UTC 2026, clean copy of revision 0d89953, whose configuration had no layout) failed at two corners with ``Timestep too small``. The detect bench stopped at ss_bcs_cold_3v6 as sense crossed the trip (trouble at xdut.sense, 141.7 us), and the system deck stopped at ss_bcs_cold_3v0 during the power-up ramp (trouble at node0, 0.97 us). Both are artefacts of the benches' time stepping and not defects. The decks from those runs converged with the typical MIM library, with reltol 1e-3, with the trapezoidal method, or with a maximum step (50 ns for detect, 5 ns for system), and then gave a release of 0.869 V with one clean transition of hold, and no error in the system deck. Both corners converge with the present detector, probably because its weaker feedback makes the trip less abrupt. A maximum step in ``tran`` of those two decks would guard against a recurrence. That run also gave detect_fall of 488.1 ns (ff_hot_3v0), 512.6 ns (ff_wcs_hot_3v0) and 225.5 ns (ss_bcs_hot_3v6) with the earlier detector.

Extracted output core
---------------------

Run without ``--schematic``, the tool takes the output core's extracted layout from the included configuration, as it will for every later run of ``make crossings``. ``python3 tools/crossings.py --out build/crossings_extracted`` (started Fri Dec 25 13:20:43 UTC 2026 beside the schematic run, same copy of revision ac58175) gave the same misses and no failure. Figures that moved with the layout's capacitance are start-up (0.573 to 3.311 us), phase margin (73.24 to 78.96 deg) and servo phase margin (89.80 to 100.9 deg). DC figures (transfer, swing, quiescent) agree with the schematic within 0.1%.

Time
----

.. list-table::
   :header-rows: 1

   * - Run
     - Simulations
     - Wall
     - CPU
   * - schematic, revision ac58175
     - 106
     - 4 min 33 s
     - 567 s
   * - extracted output core, revision ac58175
     - 106
     - 8 min 12 s
     - 988 s
   * - power-down bench alone, revision 1227ae1
     - 6, of seven supplies each
     - 2 min 11 s
     - 253 s

The two runs were made side by side. The system deck takes most of either run. Two simulations of each run go at a time, each on one core.
