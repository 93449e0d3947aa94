Power-down without an operating point
=====================================

Symptom
-------

The first pad-leakage deck swept the tester's voltage in a DC analysis with the macro held in power-down. At tt it found no operating point at 3.0 and 3.3 V (``Transient op failed, timestep too small``) and gave one at 3.6 V whose supply current, 6.5 nA, did not agree with the power-down bench. The same analysis with the force-leakage deck's tolerances (``reltol=1e-7 abstol=1e-15``) failed at every supply. A transient that started in measure mode and then let the pad float failed as well, at the moment sleep rose (``trouble with node "xdut.xstring.rf5"``).

Cause
-----

In power-down the circuit has nets with no path to a rail but leakage: mux_out behind five open gates, the input pair's tail and mirror, the string and the pad with its ground leg open, Ms_r's drain, the servo's diode node and the start-up branch between two open devices. ngspice's first guess for them is arbitrary, and gmin stepping cannot settle nets whose conductance to anything is in the femtosiemens. A pad that floats with only the string and its clamps takes the string's small inner nodes with it, and the solver's step collapses there.

Fix
---

Every power-down deck starts from a state that ngspice solves in every other bench, and reaches power-down as the macro does, in a transient: the controller's requests fall at 2 us and sleep rises 200 ns later. The pad-leakage deck starts in force mode with the tester already holding the pad at 0 V, so the pad and the string are never left floating, and steps the tester across the supply through a piecewise-linear source with 100 ns edges (a stepped behavioural source stopped ngspice at its first jump). The power-down bench keeps the pad open, as its row asks, but loads it with the board's 50 pF and 1 Gohm. With the pad's own 100 fF alone, ngspice stopped at tt, 3.3 V, 2.2 us after entry (``trouble with node "xstring.rf7"``), and the planted fault's copy stopped at another supply on node vbp, which voided the fault's catch. The 1 Gohm adds at most 3.6 nA to a limit of 1 uA. The supply current is read over windows 80 us or more after power-down, when the floating nets have settled. Both decks now run at every corner and supply.
