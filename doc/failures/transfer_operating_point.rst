Transfer deck without an operating point
========================================

Symptom
-------

On the revision that first simulated the extracted output core (28bcf61), the transfer deck swept upwards in 0.6 V steps from 0.15 V found no operating point for mismatch sample 33 of 50 at tt. ngspice gave up after dynamic and true gmin stepping, source stepping and its transient operating point, and did so again alone with ``itl1=2000 gminsteps=200 srcsteps=200``. The deck was then changed to sweep downwards.

Cause
-----

The circuit has one state there, and the failure is ngspice's search from its own first guess. The same sample, with the deck's netlist run directly in ngspice, reached the same state by two independent paths:

.. list-table::
   :header-rows: 1

   * - Path to node0 at 0.15 V
     - Pad (V)
     - vdd current (uA)
   * - DC sweep from 1.35 V down in 0.6 V steps
     - 0.29547
     - 51.999
   * - Transient from a 10 us ramp of vdd and vddd, read at 100 us
     - 0.29547
     - 51.999
   * - Operating point at 0.15 V from scratch
     - no solution
     - no solution

On the present revision the same upward sweep, now in 10 mV steps, converged in every one of 510 runs: 50 samples at each of the five corners with the extracted core, 50 at tt and at ss_cold with the schematic core, and 20 at each of eight crossings of the ranges (ss and ff with best- and worst-case passives, sf and fs, at both temperature ends and both supplies). These came from a scratch configuration holding only a copy of the transfer deck swept upwards, run with ``signoff sim ... --samples 50`` (20 at the crossings).

Fix
---

The transfer deck keeps its downward sweep, so that each point starts from a solved neighbour. Row startup_mismatch shows that the bias and the servo reach their live state from a supply ramp in every one of 50 samples at ss, 3.0 V, -40 C, where the currents are smallest. The worst settling was 1.64 us after a 1 us ramp, in sample 28 (``signoff sim signoff/nentap.toml startup --corner ss_cold --samples 50 -j 3 --out build/me/startup50``, with the replicas of four fingers).

The startup deck met the same weakness once the replicas had four fingers. Its operating point, which finds the live state apart from the ramp, no longer converged at tt without mismatch. ngspice then fell back to its transient operating point, which took the supply ramp's 0 V at time zero in place of its dc value, and the deck stopped with "the operating point did not find the live state", as it must. The nodeset now holds vbp and vbn as well as the core's two gates, and the operating point converges at all five corners (``signoff sim signoff/nentap.toml startup --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 3 --out build/me/startup_nom``, worst 0.96 us at ss, 125 C).
