Chopper switches without an operating point
===========================================

The chopped first stage has not landed. This note records its first cut (revision b65fcdc), which is kept apart from the macro until every bench converges with it.

Symptom
-------

With the chopper's switch sets in the input stage and the chop phases made in the vdd domain, ngspice found no operating point in benches that had converged before: the offset, swing and quiescent decks and an operating-point probe of the fixture at ss, -40 C and ff, -40 C, in either frozen phase (``Transient op failed, timestep too small``, every node voltage ``nan``). Which case failed moved with every change to the circuit or to the solver: a cross-coupled latch for the phases, a gated interlock, feed-forward drivers, ``l=0.45u`` or ``l=0.6u`` switches, CMOS switches, wider first guesses (``.nodeset``), ``rshunt`` from 1e9 to 1e15, ``gmin`` from 1e-15 to 1e-9, KLU in place of Sparse, and ngspice's transient operating point with 10 to 100 ns steps all left one to six of 25 cases failing. With ideal phase sources in place of the vdd-domain drivers most cases converged, but not all.

Cause
-----

In the release run of the first version almost every operating point was already ngspice's fall-back, a 10 us transient with 100 ns steps, started after Newton's method, gmin stepping and source stepping had failed. That fall-back starts from the failed steps' last state. With the switches added it ends in ``nan`` at the cold corners, where an open switch or an idle latch leaks too little to hold its net. A transient from zero with ``uic`` reached the right state in two of the three cases tried, and the third did once the phase drivers' nodes were given initial values (``.ic``), which points at the starting state more than at the circuit.

Fix tried
---------

The first cut's configuration finds every operating point by powering the circuit up: ``optran 0 0 0 10n 20u 5u`` skips Newton's method, gmin and source stepping, ramps the supplies over 5 us and runs 20 us with steps of 10 ns at most. With it the probe and the offset, swing, quiescent, transfer, THD and settling decks converged at all five corners in both frozen phases, and the figures agree with Newton's where that converged (0.0037 mV of offset at tt, 71.696 uA at ss, -40 C, 3.3 V). Two decks need Newton's method and set the default back in their own control block: the start-up deck, whose live state comes from its first guesses, and the model bench's blocks, whose parameters need operating points that have stopped moving.

Still failing
-------------

With the fix above the first cut still misses in these places, so it has not landed.

- The model bench's power-down decks took their operating point in power-down itself, and at tt the 10 us hold after it stopped (``Transient solution failed``). They now enter power-down as the controller does, from measure mode with the pad on 50 pF and 1 Gohm, or from force mode with the pad held, and read their means from 40 to 60 us. The supply deck then gives 0.67 nA at tt. The pad deck runs, but at tt the pad current is a few tens of pA and still follows the string's slow charge 40 us after entry, so it falls as the pad rises and no leakage conductance fits.
- With 2 um input switches the system deck counted three errors at tt: the unselected nodes strayed 1.05 to 1.08 mV (limit 1 mV), kicked through the open gates at each chop edge. With 1 um switches it counts none at tt (0.547 mV at most); the other corners were not run.
- With mismatch (50 samples at tt, clk 8 MHz) the amplifier's residual, mux_out less fb over whole chop periods, lies between -0.018 and 0.059 mV (3 sigma about the mean -0.035 to 0.079 mV), but the pad over whole periods, halved, less the node spreads from -1.18 to 1.05 mV (3 sigma 1.68 mV), because the feedback string's mismatch, which chopping does not touch, sets the gain. The ripple reaches 13.4 mV peak to peak in the worst sample.

Fix
---

The landed stage removes the floating nodes rather than working round them. The shifted phase requests set and reset a latch in the vdd domain that keeps the chopper in its last phase through the controller's clock with both requests low, so no switch node of the stage floats between phases, and in power-down the mirror's gate is held at vss. Every deck that places the macro takes first guesses for every latch and switch drive and for the loop's main nodes, in the state that its pins ask for, and reaches its operating point by Newton's method with gmin and source stepping from the same guesses as its continuation. The transient fallback is off, so a guess that leads nowhere stops the run with an error, and every run.log states the way. The operating-point deck checks the way on the quiescent state at every corner against gmin stepping alone, without Newton's first try, and in chop mode from either starting phase (rows op_newton_gmin and op_chop_phases). The way costs no more CPU than the gmin stepping of the first version, against about 22 s a run for the powered-up transient.
