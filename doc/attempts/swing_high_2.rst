swing_high, second attempt: the stage driven past the range
===========================================================

Tried
-----

The output core was drawn, extracted and put back into every bench. The swing deck was given a second case that drives the input to vdd/2 + 0.1 V, so that the loop asks for more than vdd and the stage alone sets the pad.

Command
-------

``signoff sim signoff/nentap.toml swing --corner tt,ff_cold,ff_hot -j 2 --out build/me/swing``, with the extracted output core and the other cells as schematics. The same figures came from the first run after the core was extracted.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Pad at 1.45 V in (V)
     - vdd less the pad (V)
     - Pad driven past the range (V)
     - vdd less the pad (V)
   * - tt, 3.3 V
     - 2.894
     - 0.406
     - 3.200
     - 0.100
   * - ff_cold, 3.6 V
     - 2.896
     - 0.704
     - 3.519
     - 0.081
   * - ff_hot, 3.6 V
     - 2.835
     - 0.765
     - 3.451
     - 0.149

Finding
-------

With the input at 1.45 V the pad sits within 6 mV of the 2.90 V that the loop asks for at 3.3 V. Driven past the range, the same stage reaches within 0.15 V of vdd at every corner. The stage is therefore never what limits the row. The deeper case is held by the project row swing_deep.
