selection_charge and crosstalk_charge, attempt 2: gate-switched feeds
=====================================================================

Tried
-----

The circuit of the first attempt, with the ramp's and the follower's current sources made long pmos devices switched at their gates (a 0.5/100 um pmos into 180 fF for the ramp, 1/25 um for the follower's tail), and without the mirrors, series switches and idle pull-downs (revision 3857127).

Commands
--------

``signoff sim signoff/nentap.toml system --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --out build/sel/final4`` and ``signoff sim signoff/nentap.toml quiescent --corner tt --out build/sel/quiescent_merged`` with the first version's output core. After the merge with the four-finger replicas: ``signoff sim signoff/nentap.toml quiescent --corner tt -j 8 --out build/me/q50``.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Result
   * - selection_charge, worst of five corners
     - -12.9 fC (ss, 125 C)
   * - crosstalk_charge, worst of five corners
     - 1.15 fC (ff, 125 C)
   * - quiescent bench, 50 samples at tt, first version's output core
     - no operating point in 5 samples
   * - the same with the four-finger replicas
     - no operating point at tt without mismatch, and in 25 to 30 of 50 samples

Finding
-------

The rows stay met. The operating point stays fragile, and the replica change made it worse. Nodesets on the bias lines and on the follower's output did not help, and a stack of five 20 um devices in place of the 100 um ramp source failed as well.
