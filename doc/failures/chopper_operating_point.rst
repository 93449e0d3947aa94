Chopper switches without an operating point
===========================================

The chopped first stage has not landed. This note records the first cut (revision 1c1ca15), which is kept apart from the macro until every bench converges with it.

Symptom
-------

With the chopper's switch sets in the input stage and the chop phases made in the vdd domain, ngspice found no operating point in benches that had converged before: the offset, swing and quiescent decks and an operating-point probe of the fixture at ss, -40 C and ff, -40 C, in either frozen phase (``Transient op failed, timestep too small``, every node voltage ``nan``). Which case failed moved with every change to the circuit or to the solver: a cross-coupled latch for the phases, a gated interlock, feed-forward drivers, ``l=0.45u`` or ``l=0.6u`` switches, CMOS switches, wider first guesses (``.nodeset``), ``rshunt`` from 1e9 to 1e15, ``gmin`` from 1e-15 to 1e-9, KLU in place of Sparse, and ngspice's transient operating point with 10 to 100 ns steps all left one to six of 25 cases failing. With ideal phase sources in place of the vdd-domain drivers most cases converged, but not all.

Cause
-----

In the release run of the first version almost every operating point was already ngspice's fall-back, a 10 us transient with 100 ns steps, started after Newton's method, gmin stepping and source stepping had failed. That fall-back starts from the failed steps' last state. With the switches added it ends in ``nan`` at the cold corners, where an open switch or an idle latch leaks too little to hold its net. A transient from zero with ``uic`` reached the right state in every case tried, which points at the starting state and not at the circuit.

Fix tried
---------

The first cut's configuration finds every operating point by powering the circuit up: ``optran 0 0 0 10n 20u 5u`` skips Newton's method, gmin and source stepping, ramps the supplies over 5 us and runs 20 us with steps of 10 ns at most. With it the probe, the offset, swing, quiescent, transfer, THD and settling decks converged at all five corners in both frozen phases, and the figures agree with Newton's where that converged (0.0037 mV of offset at tt, 71.696 uA at ss, -40 C, 3.3 V). Two decks need Newton's method and set the default back in their own control block: the start-up deck, whose live state comes from its first guesses, and the model bench's blocks, whose parameters need operating points that have stopped moving.

Still failing
-------------

With the fix above the first cut still misses in two places, so it has not landed.

- The model bench's power-down decks (operating point taken in power-down itself) fail at tt: the 10 us hold that follows Newton's operating point stops (``Transient solution failed``), and with the supply ramped the pad current falls as the pad rises, so no leakage conductance fits. They should reach power-down by a transient from measure mode, as the power-down and pad-leakage benches do.
- The system deck counts three errors at tt: the unselected nodes stray 1.05 to 1.08 mV (limit 1 mV) at the chop edges, through the open gates' capacitance, with 2 um input switches. With 1 um switches the chop bench's unselected node strays 0.40 mV at ss, -40 C and 0.86 mV at ff, -40 C, 8 MHz. The system deck was not run again with them.
