selection_charge and crosstalk_charge, attempt 1: precharged measure gates with mirrored feeds
==============================================================================================

Tried
-----

Each node got a small measure gate (1/0.6 um nmos with a full-size dummy) for measure mode, and its wide transmission gate closed in force mode only. Before a measure gate closed, a p-input follower drove mux_out to the node's voltage from a sense net that a 0.5/0.6 um sense gate joined to the node. A ramp in the vdd domain timed the precharge window, and the ramp and the follower's tail were fed by mirrors of vbp. The follower's nets were pulled low outside the window. No controller signal or level shifter was added. The design is in revisions f5eba52 to a562b68.

Commands
--------

``signoff sim signoff/nentap.toml system --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --out build/sel/final3`` and ``signoff sim signoff/nentap.toml quiescent --corner tt --out build/sel/quiescent`` (and ``build/sel/quiescent_final``), with the first version's output core.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Result
   * - selection_charge, worst of five corners
     - -15.1 fC (ss, 125 C)
   * - crosstalk_charge, worst of five corners
     - 1.09 fC (ff, 125 C)
   * - system errors
     - 0 at every corner
   * - quiescent bench, 50 mismatch samples at tt
     - no operating point in 11 and then 19 samples

Finding
-------

The precharge meets both rows with a wide margin. The mirrored feeds and the pull-downs on idle nets left ngspice's operating point without a solution in many mismatch samples, so rows quiescent_current_mismatch, offset and gain_error_mismatch could not be judged.
