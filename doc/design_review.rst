Design review
=============

The plan was reviewed twice, before the first cut and during it. Each row gives a failing case found in the plan, its severity when found, the fix now in the circuit or the reason for none, and the bench or run that covers it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - With the input 100 mV above its range the loop asks for 2.90 V at the pad, which is 0.40 V below vdd at 3.3 V and 0.70 V at 3.6 V, so swing_high cannot be met there by any output stage.
     - high
     - No limit is eased. The row is run at every corner and listed as pending with its figures, and three recorded attempts show it out of reach:

       1. The first cut gave 0.406 V at tt, 0.704 V at ff, -40 C and 0.765 V at ff, 125 C, met at both ss corners.
       2. With the output core extracted from its layout, the pad was measured against twice the overdriven input (``signoff sim signoff/nentap.toml swing --corner tt,ff_cold,ff_hot``). At 3.3 V the pad sits at 2.894 V against the 2.90 V that the loop asks for, so the margin is 0.406 V. In the deeper case of the same run the stage drives the pad to 3.200 V, 0.100 V below vdd. At 3.6 V the pad reaches 2.896 V (-40 C) and 2.835 V (125 C) while the deeper case reaches 3.519 and 3.451 V. The stage is therefore never what limits the row.
       3. Analysis of the gain. With the input at 1.45 V the row asks for 3.05 V at 3.3 V and 3.35 V at 3.6 V, which needs a closed-loop gain of 2.103 and 2.310 at the top of the range. That is a gain error of 5.2% and 15.5%, against the 0.3% of row gain_error, so no circuit meets both rows.

       The best figure is 0.406 V at tt. The row stays printed as unmet. Each attempt has its own record ("swing_high, first attempt: the first cut", "second attempt: the stage driven past the range" and "third attempt: analysis of the gain"). The swing deck also prints the stage driven past its range (input at vdd/2 + 0.1 V), which is bound by a project row.
     - swing deck, every corner, rows swing_high, swing_high_3v0 and swing_deep
   * - R2
     - The translinear servo had no compensation, with two parasitic poles and 50 to 60 dB of loop gain.
     - high
     - A 1 pF MIM capacitor across Mp_r, in series with 100 kohm of rppd. The resistor was added when the servo showed 10 degrees of phase margin at ff, -40 C (see the note on the servo zero).
     - servo bench (row servo_stability), startup deck (output cell current after both ramps)
   * - R3
     - The controller never starts after reset when the pins already hold the reset code.
     - high
     - The sequencer acts whenever the accepted request differs from the applied configuration, and reset loads an idle code that matches no request.
     - logic bench releases reset under all eight pin codes; system deck starts from reset at the default code
   * - R4
     - The shifter Ms with its well on vdd has almost no overdrive at ss, 3.0 V, -40 C, so the Mp gate pole falls near the loop crossing.
     - high
     - Ms and Ms_r have their bodies on their sources. Their long gates (16 um) set the shifter current from 2 to 19 uA over the corners.
     - loop bench with 100 pF at every corner; servo bench
   * - R5
     - Separate synchronisers for mode and sel can form a code nobody selected for one clock.
     - medium
     - {mode, sel} is synchronised as one word, a request is accepted after two equal samples, the gap restarts on any change, and the gate closed is the one held at the end of the gap. RTL simulation has no metastability, so the skew case shows the acceptance rule, not the synchroniser's resolution.
     - logic bench, pin edges skewed across a clock edge
   * - R6
     - Without vddd the cross-coupled shifters keep their last state, so a forced node stays joined to the pad.
     - medium
     - A detector on vdd holds every shifter output off while vddd is low. Its release was later raised and a small capacitor from vdd lifts its sense node during a fast power-up. On a 2 us fall of vddd, hold came up 352 ns after vddd passed 0.5 V at 125 C in the first cut (first recorded attempt). In the second attempt the Schmitt trigger's feedback was weakened and its input trip lowered, and the sense device lengthened from 4 to 5 um. The release was then 0.70 to 0.88 V, and hold came up 97 ns (ss, 125 C) and 54 ns (ff, 125 C) late. In the third attempt the long pmos load was replaced by a 0.45/2 um pmos mirrored from the bias line vbp, which carries 210 to 390 nA and little channel charge, and the sense device was shortened to 3.5 um. The release is now 0.78 to 0.86 V, and hold comes up 214 to 412 ns before vddd passes 0.5 V (``signoff sim signoff/nentap.toml detect`` at all five corners), so row detect_fall is met. It is also met at the eighteen corners of the crossings configuration (see the note on the detector at power-up).
     - system deck (vddd stepped to 0 and back, power-up with both supplies together); detect bench (rows detect_threshold, detect_fall and the detector's supply current); startup bench (the bias that feeds the detector's load)
   * - R7
     - Output drive binds at ss, 125 C, where Mp's largest vsg is about 1.18 V.
     - medium
     - Mn is 114/0.6 um, 50 fingers, sized for 1 mA at ss, 3.0 V, 125 C. Mp, first 200/0.5 um, was widened to 250/0.5 um when the second review's case S2 showed the sourcing swing binding at ff, 125 C, 3.0 V.
     - swing deck at every corner, and at 3.0 V for every process and temperature corner
   * - R8
     - A 50 ohm Rs leaves no margin in either swing budget.
     - medium
     - Rs is 24 ohm at typical and 26.5 ohm at worst-case resistors.
     - protect bench (row series_resistance); swing deck
   * - R9
     - The offset budget gave 12.7 mV at 3 sigma, with too little margin for a 50-sample estimate.
     - medium
     - Pair of 30/1 um, mirror of 4/4 um (16 um2) at a gm/ID near 7.
     - offset bench, 50 samples at typical
   * - R10
     - 3.6 V across an hv gate exceeds the 3.3 V rating, which holds only for lengths of at least 0.6 um (nmos) and 0.5 um (pmos).
     - medium
     - Every gate that sees the full supply has those lengths. The shifter's input inverter (0.45 and 0.4 um) sees only vddd. The datasheet must state the stress.
     - cell netlists read at each landing; datasheet not written yet
   * - R11
     - The system deck on the kit's cell SPICE at five corners costs 40 to 60 CPU minutes.
     - medium
     - The controller runs as RTL through d_cosim at every corner, with a 10 MHz clock. The cell-SPICE variant runs once at typical as ``make system-cells``, outside CI, in about an hour of CPU time.
     - CI time of each landing; record of ``make system-cells``
   * - R12
     - A force path at its 1.25 kohm budget meets an 80% check exactly.
     - low
     - Two gates in series measure 103 to 410 ohm. The system deck's threshold is 75%.
     - force_path bench (row force_path); system deck

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - S1
     - The startup row passes a bias that never starts, because the time is counted to its own final value, which is the dead one.
     - high
     - The startup deck first finds the live state with a nodeset and fails unless the settled bias current and output cell current both lie within 10% of their live values. A copy of the bias without its start-up branch was run at ss, -40 C and failed on both ramps.
     - startup deck, every corner, both ramps
   * - S2
     - With swing_high wholly pending, nothing gates the 1 mA sourcing swing at 3.0 V, where it can be met, and ff, 125 C, 3.0 V is never run.
     - medium
     - Project row swing_high_3v0 binds the specified case at 3.0 V at every process and temperature corner, ff, 125 C included. Project row swing_deep binds the stage, with the input at vdd/2 + 0.1 V, at 0.25 V. The case held: ff, 125 C, 3.0 V gave a margin of 0.255 V with Mp at 200/0.5 um, and Mp was widened (see the note on the sourcing swing).
     - swing deck, rows swing_high_3v0 and swing_deep
   * - S3
     - After vddd returns the controller's flops wake in any state, and the deck could not see it because the RTL keeps its state.
     - medium
     - rst_n must be low from before vddd rises until vddd is valid. The system deck flips drive, force and two mux gates while vddd is under 0.5 V and holds rst_n low across the return. It asserts rst_n before vddd falls, so the detector's own response to a loss of vddd is timed by the detect bench instead.
     - system deck, every corner

Review of the built first version
---------------------------------

The built circuit, its benches, layout script and model were read as at a design review, with the sign-off run's figures beside them.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - D1
     - The translinear loop did not hold the output current over mismatch. Mn over 50 M20 spread by 14.3% sigma over mean (50 samples, extracted), because each replica was one small finger, and phase margin ran without mismatch, so a low-current die at ss with 100 pF was never checked.
     - high
     - Runs that drew mismatch on one replica pair at a time put 10.3% on xisr against xis and 5.8% on M20 against Mn (record "Output bias spread, one replica pair at a time"). M20 and Mp_r are four fingers each with a bias unit a finger, and Ms_r and xisr are two units each against two of Ms and xis. The spread is 4.76% (``signoff sim signoff/nentap.toml output_bias --corner tt --samples 50``), and the worst phase margin over 50 samples at ss, -40 C with 100 pF is 75.0 deg.
     - output-bias bench, row output_bias_spread; loop bench, row phase_margin_mismatch
   * - D2
     - The system deck watched unselected nodes only in 1 us windows at the end of each phase, so charge kicked into a node at the switch edges passed with errors = 0.
     - medium
     - The deck watches every node over the whole run, prints the charge into each node at every switch edge, integrated from 20 ns before to 300 ns after it, and counts as errors any unselected node more than 1 mV from its source 200 ns after the last edge. It gave 699 fC at the first selection after reset, 147 fC just after force mode and up to 24.6 fC into an unselected node. Precharged measure gates met both new rows (-12.9 fC and 1.14 fC over the five corners) but left ngspice without an operating point in benches that held before, so they did not land (records "selection_charge and crosstalk_charge, attempts 1 to 3", note "Charge kicked into the nodes by the mux"). Rows selection_charge and crosstalk_charge stay on the pending list.
     - system deck, rows selection_charge, crosstalk_charge and system
   * - D3
     - The layout drew dummies that the schematic lacked, among them a pmos that added a MOS capacitor of about 16 um2 from vgpr to vss.
     - medium
     - Every dummy has its gate and both diffusions on its own well or bulk net and shares no diffusion with a device of another net, so LVS drops each one as shorted and the extracted netlist holds no other device that the schematic lacks (``signoff run signoff/nentap_output.toml``, SIGNOFF PASS).
     - LVS of the drawn core; servo bench on the extracted core

Review of the second version
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - V2
     - Ms and xis are arrays of 7, so a current error between xisr and xis reaches Mn through Ms's low gm/ID, and replica fingers cost feed current where the quiescent current has little room.
     - high
     - xisr and Ms_r are two units each against two units of xis and Ms (ratio 1:1), xis is 7/7 um a unit for current matching, and the two Ms units draw less than the seven before, which pays for the eight feed units. The quiescent current is 65.6 to 144.8 uA over every corner and supply without mismatch, and the worst of 50 samples at ff, 125 C, 3.6 V is 158.0 uA (``signoff sim signoff/nentap.toml quiescent``).
     - output-bias bench; quiescent bench at every corner and supply (row quiescent_current_corners), and 50 samples at ff, 125 C, 3.6 V (stretch row quiescent_current_mismatch_ff_hot)
   * - V3
     - In power-down with only vbn and vbp pulled, Mp_r's sink is gone, the servo drives Mp_r off at full current, and Ms_r, xisr and xmd carry about 6 to 11 uA against a budget of 1 uA.
     - high
     - sleep also opens Ms_r's drain through xswr, a switch equal to Ms's own xsw, pulls vgpr to vdd and pulls dr to vss, so that Mp_r, xisr, xmx, xmd and xis all turn off. The power-down supply current, read branch by branch from a transient 80 us after entry, is at most 45.6 nA, at ff, 125 C, 3.6 V (output core 20.1 nA, clamps 14.5 nA, shifters 4.9 nA, gates 3.5 nA, the rest under 1 nA each). The planted fault that leaves Ms_r's drain on the substrate tie gives 5.5 to 12.9 uA and is caught by off_supply_current. Figures from ``signoff run signoff/nentap.toml --release`` on revision f39614c.
     - power-down bench at every corner and supply, rows off_supply_current and off_held; fault replica_drain_left_on_vss
   * - V4
     - Leaving power-down on a clock count alone lets the drive turn on before the bias and the servo carry their current at 50 MHz, where 8 clocks are 160 ns, so Mp pulls the pad toward vdd.
     - high
     - The drive is enabled in the vdd domain by nentap_ready, which raises ready once a sense of the servo's current at its diode node beats a quarter of a bias unit, and the controller's gap is only a floor under it. At 50 MHz the output stage turns on 0.31 to 1.06 us after en rises, against the gap's 0.21 to 0.27 us, and the pad is within 1 % of its final value 1.78 to 5.08 us after en. At 1 MHz the gap of 13.05 us sets the turn-on, and the wake is 14.4 to 17.5 us (ss, -40 C), under the 20 us of row wake_time.
     - wake bench at every corner, at 1 and 50 MHz and at both ends of the node range (row wake_time); system deck
   * - V5
     - A vddd detector with a load of its own and an active-high sleep request would raise hold on a loss of vddd in power-down, force sleep low and restart the bias, 25 uA or more for as long as vddd is absent.
     - high
     - The detector keeps its load on the bias, and the request is carried as sleep, active high, so hold forces it low and a loss of vddd while the macro is awake leaves the bias running and the detector loaded. In power-down a switch on sleep holds the detector's sense node low, so hold stays low, and the level shifters keep sleep high and every switch open through the loss and return of vddd, which rst_n low across the return matches, since reset puts the controller in power-down. With vddd removed for 20 us in power-down the supply current stays at 45.3 nA at ff, 125 C, 3.6 V, sleep stays high and vbn stays at vss at every corner, and the system deck counts the supply current in power-down against 1 uA with vddd valid, absent and restored (7.0, 2.5 and 1.0 nA at tt, at most 58.2 nA at ff, 125 C) with no error.
     - power-down bench (rows off_supply_current and off_held); system deck

Review of chop mode
-------------------

The chopped first stage was reviewed before its first cut (V1) and again after it (C1 to C7). Figures without a named run are from ``signoff run signoff/nentap.toml`` on revision 71da343, the run that CI makes, at the five corners or over 50 fixed-seed samples at tt where a row asks for them.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - V1
     - The output chopper and the mirror swap move nodes between the mirror's diode (about 0.88 V) and vgn (0.63 V), so each edge dumps charge of one sign into vgn, near 0.5 mV input-referred at fch 1 MHz.
     - high
     - One switch set at the branch nodes chooses which branch is the mirror's diode and which drives vgn, so that both the pair's and the mirror's mismatch change sign. The mirror is 40/2 um in moderate inversion, so its diode sits near vgn's quiescent level (0.63 V against 0.64 V at tt), and fch is clk/64, at most 156 kHz over the specified chop clk of 1 to 10 MHz. The residual offset without mismatch differs by at most 0.024 mV between clk 1 and 10 MHz at any corner (ss, 125 C), which bounds the charge term (row offset_chop_corners).
     - chop deck at every corner at clk 1 and 10 MHz (offset_chop_corners), 50 samples at tt (offset_chop)
   * - C1
     - The residual offset defined as the pad over whole chop periods, halved, less the node counts the feedback string's ratio mismatch, a gain error, as offset.
     - high
     - The residual offset is the input-referred intercept of the endpoint line through the pad, node at 0.15 and 1.35 V, 10 kohm to mid-supply and 50 pF, each end averaged over one whole chop period. At tt over 50 samples it lies within -0.011 to 0.091 mV at 3 sigma, against the amplifier's own residual (mux_out less fb) of -0.002 to 0.081 mV and an error at 1.2 V (the pad, halved, less the node) of -3.08 to 1.89 mV, which the string's mismatch sets.
     - chop deck, rows offset_chop, offset_chop_amplifier, error_1v2_chop, gain_error_chop
   * - C2
     - Newton's method found no operating point of the macro from ngspice's own guess, and with the first cut's switches gmin and source stepping failed at the cold corners.
     - high
     - Every deck that places the macro reaches its operating point from first guesses for every latch and switch drive and the loop's main nodes, in the state that its pins ask for, by Newton's method with gmin and source stepping as its continuation. The transient fallback is off, so a failed solution stops the run. The chopper's phases come from a latch that holds the phase while both requests are low, so no switch node floats, and in power-down the mirror's gate is held at vss. On the quiescent deck the solution lies within 0.08 mV of gmin stepping alone, without Newton's first try, at every corner, and in chop mode the averages over the last whole period from either starting phase agree within 0.00001 mV (rows op_newton_gmin and op_chop_phases). The way costs no more than the gmin stepping that the first version used; a powered-up transient took about 22 s of CPU a run on the quiescent deck.
     - op_check deck at every corner; every run.log states the way
   * - C3
     - The phase drivers switch continuously in chop mode, where the supply current at ff, 125 C, 3.6 V had 4.8 uA of margin.
     - high
     - fch is at most 156 kHz, so the phase drivers' and switches' charge costs well under 1 uA: at ff, 125 C, 3.6 V the supply current is 145.5 uA in chop mode at clk 10 MHz against 145.2 uA with chop off (rows quiescent_current_chop and quiescent_current_corners).
     - chop_supply deck at every corner at 3.0, 3.3 and 3.6 V
   * - C4
     - Masking chop edges in the system deck would hide the input chopper's kicks into the unselected nodes.
     - high
     - Chop edges are not masked: in chop mode every unselected node is held within 1 mV of its source at every instant, and the charge per chop period into each unselected node is printed. The phases change in the vdd domain with a gap of a few ns, and the worst excursion is 0.249 mV at ff, -40 C, where a phase rises; the system deck counts no error at any corner.
     - system deck at every corner
   * - C5
     - A mirror diode at vgn's quiescent level matches vgn only in the middle of the range; with 10 kohm to mid-supply vgn moves 60 to 90 mV at the ends.
     - high
     - Whatever turns a difference between the two branch nodes into current stays in the residual offset, because the stage in one phase is the mirror image of the other (failure note "Systematic offset that the chopper leaves"). The mirror is cascoded on vbn and the pair by pmos with their gates on vss, so neither sees the branch nodes, and in a probe of the stage alone, run outside the committed benches, it gives about 0.4 mV of offset per volt of vgn, against 3.8 mV/V for the first cut. The residual offset without mismatch is 0.011 to 0.085 mV over the corners at both ends of the chop clk range, with the 10 kohm load.
     - chop deck at every corner, both ends of the range, 10 kohm (offset_chop_corners)
   * - C6
     - A fixed divide by 8 puts fch at 6.25 MHz at clk 50 MHz, and the residual terms scale with fch.
     - high
     - The divider is 64 and chop mode is specified for clk from 1 to 10 MHz (fch 15.6 to 156 kHz). The offset, gain, ripple and current rows in chop mode are run at both ends.
     - chop, chop_ripple and chop_supply decks
   * - C7
     - With chop in the synchronised word a change of chop alone would open every gate for the gap, and in force mode would let a forced node fall back for about 10 us at clk 1 MHz.
     - medium
     - chop enters the word only as chop and en and not mode; in measure mode a change of chop starts or stops the divider without a gap, and in force mode and power-down the chopper rests in its first phase.
     - logic bench; system deck toggles chop in force mode and in measure mode
