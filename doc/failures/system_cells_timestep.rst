System deck on the kit's cell SPICE
===================================

Symptom
-------

``make system-cells`` runs the system deck once at typical with the top cell nentap, so that the controller is the routed netlist as the kit's cell SPICE in place of the RTL through d_cosim. Its first run, with the deck and top cell of revision 75944f1 and the detector before its third attempt, took 38 min 48 s of wall time and 2,325 s of CPU time, and ngspice stopped at 32.55 us with ``Timestep too small``, trouble with node node0. Up to there it had passed reset and measure mode on all four nodes (pad within -2.15 to -1.96 mV of twice its node). The force-mode checks and the loss of vddd were never reached. Copies of the deck with KLU, maxord 1, a shunt of 10 Gohm or 1 Tohm on every node, the trapezoidal method, trtol 1 or itl4 100 stopped no later.

Cause
-----

The stop comes from the kit's cells under slow clock edges, and not from Nentap's netlist. The clock then had 2 ns edges.

- A scratch copy of the deck with nentap_analog replaced by 10 fF on each controller output stopped at the same 32.55 us.
- Six of the kit's flip-flops alone (benches/kit_flops.sp, ``make kit-flops``) stop at 75.85 us with 2 ns clock edges. The trouble node is net12, the stack node of the master latch's clocked feedback inverter inside sg13g2_dfrbpq_1.
- Every stop recorded in the scratch copies fell within about the first nanosecond of a 2 ns clock edge, while the clock was partway through its swing. This holds for the system deck, the controller alone, the flip-flops alone and a clock tree of kit buffers.
- With 0.2 ns clock edges, the same six flip-flops run the full 200 us, and the last of them still toggles at 199.95 us.
- Smaller steps did not help. A copy of the flip-flop deck with a maximum step of 1 ns stopped at 1.25 us instead of 75.85 us.
- A charge tolerance of 0.1 fC (chgtol) in place of ngspice's 10 fC does not help. With it the six flip-flops stop at 16.75 us (``make kit-flops``), and a copy of the system deck with it and 2 ns edges had not finished after 120 minutes, when the sign-off command's time-out ended it.
- 1 fF from every node to ground (cshunt) in the 1 ns step copy moved the stop only to 2.25 us.
- A copy of the kit's PSP 103 model compiled here with OpenVAF stopped the same way (at 0.95 us in the 1 ns step copy), so the stop is not particular to the kit's compiled model file.

ngspice cuts the step down to 1e-20 s before it gives up, so the Newton iteration failed at each step it tried down to there. Why it fails with PSP 103 on a slowly switching cell was not traced further.

Fix
---

The system deck on the cell SPICE drives clk with 0.2 ns edges, within the range of slews that the routed controller's own buffers give (0.03 to 0.28 ns in the flow's final timing report). The other pins keep their 2 ns ramps behind 1 kohm. The deck also voids its figures when the transient stops early, because ngspice goes on to the measurements after a failed run. The system deck through d_cosim, which CI runs, keeps 2 ns clock edges, because its controller is RTL behind bridges.

With 0.2 ns edges ``make system-cells`` runs the deck to 80 us, in 1 h 5 min of wall time and 3,893 s of CPU time, and every check passes (figures in the datasheet's section on the controller). A copy of the deck that differed only in its comments gave the same figures in 1 h 7 min.
