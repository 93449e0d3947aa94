Charge kicked into the nodes by the mux
=======================================

Symptom
-------

The system deck integrates (v(node) - source)/5 kohm from 20 ns before each switch edge to 300 ns after it, with no capacitance on the nodes. With the first mux, four transmission gates of 40/0.6 um nmos and 30/0.5 um pmos closed straight from the level shifters, a node received the following at tt (``signoff sim signoff/nentap.toml system --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 3 --out build/sel/before_all`` on revision c1e55e9):

.. list-table::
   :header-rows: 1

   * - Case
     - tt
     - Worst corner (ff, 125 C)
   * - Closing, first selection after reset
     - 699 fC, 1.42 V peak
     - 772 fC, 1.55 V peak
   * - Closing, after another measured node
     - -13 to -74 fC
     - -62 to 90 fC
   * - Closing, just after force mode
     - 147 fC
     - 183 fC
   * - Opening, measure mode
     - -39 to -66 fC
     - -47 to -104 fC
   * - Unselected node, any edge
     - -8.9 fC
     - -24.6 fC

Cause
-----

Three charges reach the node when its gate switches.

- mux_out keeps the level of the last node it saw, or the pad's after force mode, or about 2.0 V after power-up. It measures about 255 fF at tt (an AC analysis of the whole macro with every gate open, outside the benches), so closing a gate shares C (V_old - V_new) with the node.
- The wide gate's channel forms from the node side. With mux_out already at the node's level the node supplies all of it. A gate alone took 126 fC at 1.35 V and 268 fC at 0.15 V at tt in a single-gate run outside the benches, because at the bottom of the range the pmos is off and the nmos has its largest overdrive. The two terms partly cancelled in the first mux, which hid their size between measured nodes.
- Opening a wide gate leaves about half of its channel on mux_out, which then falls 0.4 to 0.7 V. Near the bottom of the range mux_out goes below vss, the unselected gates' nmos conduct, and the unselected nodes give up charge. The same happens at the end of force mode with the pad near 0.2 V.

Fix
---

Not landed. Three designs were simulated, each recorded ("selection_charge and crosstalk_charge, attempts 1 to 3"). Each node got a small measure gate (1/0.6 um nmos with a full-size dummy on the node side) for measure mode, and its wide gate closed in force mode only. Before a measure gate closed, a follower precharged mux_out from a sense net that a 0.5 um sense gate joined to the selected node, inside a window timed by a ramp in the vdd domain from the existing shifter outputs. The measure gate was held some 60 ns after mux_on fell, and the nmos of the wide and force gates opened over some 30 ns, so that the charge that the wide gates left on mux_out returned to the node and mux_out stayed above vss.

That design met both rows at the five corners. In its last form (revision 2cab8de) the worst charge into a selected node was -12.9 fC (ss, 125 C) and into an unselected node 1.14 fC (ff, 125 C), with the measure gate closing 0.33 to 0.98 us after mux_on rose (``signoff sim signoff/nentap.toml system --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 5 --out build/me/sys5``). Its cells held several nodes only through long devices at zero drain voltage, and the follower's nets floated while it was off. ngspice then found no operating point in many mismatch samples of the quiescent bench, and in the final form at ss, -40 C in the swing, thd and force_path benches, so rows that held before could not be judged. The macro keeps the first version's mux, and the two rows stay on the pending list with the figures above as the best reached.
