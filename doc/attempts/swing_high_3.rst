swing_high, third attempt: analysis of the gain
===============================================

Tried
-----

The gain needed to meet the row was worked out from the row and the specification's gain of 2, using the figures of the second attempt.

Command
-------

The figures of ``signoff sim signoff/nentap.toml swing --corner tt,ff_cold,ff_hot -j 2 --out build/me/swing`` and of row gain_error, worked by hand as below.

Figures
-------

Meeting the row needs the pad at vdd less 0.25 V with the input at 1.45 V:

.. list-table::
   :header-rows: 1

   * - vdd (V)
     - Pad needed (V)
     - Closed-loop gain needed
     - Gain error (%)
   * - 3.0
     - 2.75
     - 1.897 (met by the gain of 2, which asks for 2.90 V)
     - none
   * - 3.3
     - 3.05
     - 2.103
     - 5.2
   * - 3.6
     - 3.35
     - 2.310
     - 15.5

Finding
-------

Row gain_error holds the gain within 0.3 % of 2. At 3.3 and 3.6 V the row would need a gain error 17 and 52 times that limit, so no circuit meets both rows. The best figure is 0.406 V at tt. The row stays printed as unmet, and met at 3.0 V (row swing_high_3v0).
