System deck on the kit's cell SPICE
===================================

Symptom
-------

``make system-cells`` runs the system deck once at typical with the top cell nentap, so that the controller is the routed netlist as the kit's cell SPICE in place of the RTL through d_cosim. The run started at 15:21 on Dec 25 with the deck and top cell of revision 75944f1 and the detector before its third attempt. It took 38 min 48 s of wall time and 2,325 s of CPU time on one thread, and ngspice stopped at 32.55 us with ``Timestep too small``, trouble with node node0 (log in build/records/system_cells/spec/system_cells/tt/run.log, summary in build/records/system_cells.txt). Up to there the deck had passed reset, the start at the default code and measure mode on all four nodes, with the pad within -2.15, -2.07, -2.01 and -1.96 mV of twice its node against 30 mV, no mux overlap, no overlap of the force gate and the drive, and no switch closed while vddd was absent. The force-mode checks and the loss of vddd were never reached, so the run counts as failed and gives no errors figure for the whole sequence.

Cause
-----

Not found. The stop falls on the clock edge one period after the controller opened every gate for the first change to force mode. The same sequence passes at all five corners with the controller through d_cosim, whose outputs reach the same sg13g2_buf_1 cells. Copies of the deck with other solver settings, run outside the project, stopped no later. With KLU or maxord 1 they stopped near 4.3 to 4.7 us, with a shunt of 10 Gohm or 1 Tohm on every node near 16.3 us, with the trapezoidal method or trtol 1 near 8.3 us (trouble at the controller's nets mux_in0 and _022_), and with itl4 at 100 at the same 32.55 us.

Fix
---

None yet. The deck, the top cell and the make target are committed, and the item stays on the pending list with this record. A next attempt should run the controller's cells alone with the same pin stimulus to see whether the stop comes from the cells or from their coupling into the level shifters, and then try a smaller maximum step around the clock edges, which none of these copies did.
