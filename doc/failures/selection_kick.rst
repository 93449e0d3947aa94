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

Each node has a small measure gate (1/0.6 um nmos with a full-size dummy on the node side) for measure mode, and its wide gate closes in force mode only. Before a measure gate closes, a follower precharges mux_out from a sense net that a 0.5 um sense gate joins to the selected node. A ramp from a 0.5/10 um pmos into 1.2 pF in the vdd domain sets the precharge window, 0.32 to 0.95 us over the five corners, and the measure gate closes only after the precharge switch is open, 0.33 to 0.98 us after its mux_on rises (``signoff sim signoff/nentap.toml system --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 5 --out build/me/sys5``, from the deck's edge times). The follower draws a few uA only inside the window, and the window stays shut while ground_on is low, so the follower never drives mux_out in force mode. Every signal comes from the existing shifter outputs.

The measure gate is held for some 60 ns after mux_on falls, and the nmos of the wide and force gates open over some 30 ns through weak drivers. The charge that the wide gates leave on mux_out then returns to the selected node before mux_out floats, and mux_out stays above vss.

The remaining charge at a closing is mostly the sense net's (about 10 fF) against the node, largest when the sense net starts from vss after force mode or reset, and the follower's offset times mux_out's capacitance. mux_out now measures 259 to 279 fF over the corners and its range in the same AC analysis.

The ramp was first a 0.5/100 um pmos into 180 fF. With the replicas of four fingers, ngspice then found no operating point in 25 to 30 of the 50 mismatch samples of the quiescent bench at tt, and none at tt without mismatch. Nodesets on the bias lines and on the follower's output did not help, and a stack of five 20 um devices failed as well. A 10 um gate with the capacitor ten times larger converged in all 50 samples (``signoff sim signoff/nentap.toml quiescent --corner tt -j 8 --out build/me/q50``).

.. list-table::
   :header-rows: 1

   * - Case, charge into the node
     - tt
     - Worst corner
   * - Closing, first selection after reset
     - -4.7 fC, 90 mV peak
     - -6.6 fC (ff, 125 C)
   * - Closing, after another measured node
     - -4.0 to -5.9 fC
     - -6.7 fC (ff, 125 C)
   * - Closing, just after force mode
     - -12.6 fC
     - -12.9 fC (ss, 125 C)
   * - Opening, measure mode
     - -0.4 to 4.6 fC
     - 5.9 fC (ff, 125 C)
   * - Unselected node, any edge
     - 0.41 fC
     - 1.14 fC (ff, 125 C)

These are from the same five-corner run of the system deck. Unselected nodes stayed within 0.145 mV of their sources at every instant from 200 ns after each edge, at every corner.
