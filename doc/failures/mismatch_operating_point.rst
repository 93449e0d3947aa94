Mismatch samples without an operating point
===========================================

Symptom
-------

After the power-down devices and the ready cell were added, the sign-off run of revision 1a73ef1 found no operating point for mismatch samples 16 and 18 of 50 at tt in the quiescent and output-bias benches (``Transient op failed, timestep too small``), which voided rows quiescent_current_mismatch and output_bias_spread. Every node of the failing runs ended as NaN.

Cause
-----

The circuit has one state there, and ngspice's search from its own first guess is on a knife edge. With sample 16's deck run directly, removing any one of three unrelated devices (the ready latch, the bias's power-down pulls or its start-up switch) let it converge. Before the failure ngspice reports singular matrices at the inner nodes of the feedback string's poly resistors during gmin stepping. A first guess of the live bias alone moved the failure to sample 19.

Fix
---

The fixture gives ngspice a first guess (``.nodeset``) of the live bias lines, the pad at mid-supply and fb at a quarter of the supply. A nodeset only seeds the first iterations, so the solution is the circuit's own. With it every one of 50 samples converged at tt in the quiescent, output-bias and transfer benches (``signoff sim signoff/nentap.toml quiescent output_bias transfer --corner tt --samples 50``), and in the sign-off run of revision f39614c at every row that draws mismatch. The model bench drops the nodeset when it puts the Verilog-A model in place of the macro, where those nodes do not exist.
