swing_high, first attempt: the first cut
=========================================

Tried
-----

The first cut of the output stage was sized for the sourcing swing at its worst corner, Mp at 200/0.5 um and later 250/0.5 um in 50 fingers, with Rs near 25 ohm (design review R7 and R8). The swing deck drives the input 100 mV above its range (1.45 V) and sources 1 mA from the pad.

Command
-------

``signoff sim signoff/nentap.toml swing`` at the five corners, on the schematic of every cell.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - vdd less the pad (V)
   * - tt
     - 0.406
   * - ff_cold
     - 0.704
   * - ff_hot
     - 0.765
   * - ss_cold, ss_hot
     - met (3.0 V)

Finding
-------

The row is met at 3.0 V and missed by the same margin at tt and ff whatever the stage's size, because the miss grows with vdd. It pointed at the input range rather than the output stage.
