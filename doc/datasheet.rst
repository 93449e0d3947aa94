Nentap analog test-pad buffer
=============================

Nentap brings one of four internal nodes of a power-management chip to a bond pad. In measure mode it buffers the selected node (0.15 to 1.35 V, 5 kohm source) with a gain of 2 and a rail-to-rail output stage. In force mode the buffer goes high-impedance and the pad drives the selected node through the same multiplexer, so that a tester can force it. In power-down every switch is open, the bias is off and the macro draws leakage alone. The analog macro is built from sg13_hv devices of IHP SG13G2 on a 3.0 to 3.6 V supply over -40 to 125 C. A small controller of sg13g2 standard cells on the 1.2 V logic supply decodes the pins and sequences every switch break-before-make.

Block diagram
-------------

::

   node0..3 --5k-- [tgate x4] --mux_out--+-------------(+)[input stage]--vgn--+--[output: Mn, Mp, shifter Ms,   ]--x--[Rs]--+-- pad
                                         |               (-)                  |  [translinear replica and servo ]             |
                                         +--[force tgate]-|-------------------|-----------------------------------------------+
                                                          fb                  +--[Rc Cc]-- x                                  |
                                                          +--[string: pad--Rf--fb--Rg--ground switch]------------[clamps]----+
   en mode sel clk rst_n --[nentap_control, vddd]--[8 level shifters + vddd detector]--> mux_on[3:0] force_on drive_on ground_on sleep
                                               [bias: beta multiplier with start-up] --> vbp, vbn
                                               [ready: servo current sensed at the diode node] --> drive enable

The top cell nentap contains the analog macro nentap_analog and the controller nentap_control, placed and routed from the kit's standard cells.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 15 15 25 45

   * - Pin
     - Type
     - Range
     - Function
   * - vdd, vss
     - supply
     - 3.0 to 3.6 V
     - analog supply and ground
   * - vddd
     - supply
     - 1.08 to 1.32 V
     - controller and level-shifter input supply
   * - node0 to node3
     - analog in
     - 0.15 to 1.35 V, 5 kohm source
     - nodes to observe or force
   * - pad
     - analog in/out
     - 0 V to vdd
     - bond pad
   * - en
     - logic in
     - vddd
     - 0 for power-down, 1 for measure or force as mode and sel say
   * - mode
     - logic in
     - vddd
     - 0 for measure, 1 for force
   * - sel0, sel1
     - logic in
     - vddd
     - selected node
   * - clk
     - logic in
     - 1 to 50 MHz
     - controller clock
   * - rst_n
     - logic in
     - vddd
     - asynchronous reset, active low, which opens every switch, turns the drive off and puts the macro in power-down
   * - chop
     - logic in
     - vddd
     - 1 for a chopped first stage in measure mode, ignored in force mode and power-down

Operation
---------

Measure mode
~~~~~~~~~~~~

The selected transmission gate joins its node to mux_out, the non-inverting input of a p-input pair. The feedback string is taken from the pad side of the series resistor Rs, so Rs and the load sit inside the loop, and the gain is 1 + Rf/(Rg + Rswitch) = 2. The first stage drives a class-AB output. Mn takes the first-stage output vgn directly and Mp takes it through the source follower Ms. A translinear replica servo sets the follower's current, so the output pair carries close to 50 times the 1 uA reference at any supply and the follower's voltage absorbs the supply change. A Miller capacitor Cc of 7.35 pF with its nulling resistor Rc compensates the loop for 10 to 100 pF at the pad, with or without a 10 kohm load.

Force mode
~~~~~~~~~~

With drive_on low, Mp's gate is pulled to vdd, Mn's gate to vss and the follower's drain path is opened, so the output stage is off. The string's ground switch opens so that the string carries no current. The force gate joins the pad to mux_out and, through the selected gate, to the node. The pad sees the force gate, one mux gate and the node's own 5 kohm, and leaks into the three unselected gates and the clamps.

Power-down
~~~~~~~~~~

With en low the controller raises sleep, which its own level shifter carries to the vdd domain, once every switch is open and the drive is off. sleep pulls vbp to vdd and vbn to vss, holds the beta multiplier's core at its off rails and opens its start-up branch, so the tail, the replica feeds and the sinks stop. With the sinks off the servo alone would drive Mp_r off at full current, and Ms_r, xisr and xmd would carry 6 to 11 uA (design review V3). sleep therefore also opens Ms_r's drain through a switch equal to Ms's own, pulls vgpr to vdd, which turns Mp_r and xisr off, and pulls dr to vss, so that xmx turns off, the servo's diode node rises to vdd and xis, xisr and xmd carry nothing. The output pair is held off by its pulls, so the pad is high-impedance, and the supply current is leakage alone.

On leaving power-down the bias starts first. The drive must not turn on before the bias and the servo carry their current, because with no current in Ms, vgp sits at vgn + |Vt| and Mp pulls the pad toward vdd. In the cell nentap_ready a pmos at the servo's diode node, 4/7 of an xis unit, mirrors the servo's current against a quarter of a bias unit. When the mirror wins, a latch raises ready, which stays high until the next power-down, and the output stage is enabled only while both the controller's drive_on and ready are high. The controller's gap of 8 clocks is therefore only a floor (design review V4).

Controller sequence
~~~~~~~~~~~~~~~~~~~

The controller synchronises {en, chop, mode, sel} as one word through two flip-flops and accepts a request after two equal samples, so a change of several pins across a clock edge never forms a code that was not asked for. When the accepted request differs from the applied configuration the controller steps through the following sequence. A new request inside the gap restarts it.

.. list-table::
   :header-rows: 1
   :widths: 20 50 15 15

   * - Clock after acceptance
     - Action
     - At 10 MHz
     - At 50 MHz
   * - 1
     - every mux gate and the force gate open, and the drive turns off when the new mode is force
     - 0.1 us
     - 20 ns
   * - 9
     - ground switch set for the new mode, 8 clocks after the gates opened
     - 0.9 us
     - 180 ns
   * - 10
     - drive (measure) or force gate (force) turned on, and the selected mux gate closed
     - 1.0 us
     - 200 ns

A request is accepted on the fourth clock edge after a pin change, so the new configuration is applied 14 clocks after it (1.4 us at 10 MHz, 280 ns at 50 MHz). Reset loads an idle code that matches no request and puts the macro in power-down, so the configuration on the pins is applied after every reset. With en low, mode and sel are ignored.

chop enters the request only as chop and en and not mode, so a change of chop alone is not a new configuration. It opens no gate and runs no gap, and in force mode and power-down it is ignored. In an applied measure configuration with chop accepted, a divider of clk by 64 drives the chopper phases, chop1 (unchopped connection) and chop2 (inputs crossed), through their own level shifters. Each phase is high for 31 clocks, and both are low for one clock at each change, so the phases never overlap. The chop frequency is 156 kHz at 10 MHz. The first phase 1 ends 31 clocks after the selected gate closed, or after chop was accepted. The phases rest with chop1 high and chop2 low in reset, in power-down, in force mode, through every gap and while chop is low or not yet accepted. When chopping stops during phase 2, chop2 falls at once and chop1 rises one clock later. A gap that starts during phase 2 therefore drops chop2 in the clock that opens the gates. An asynchronous reset during phase 2 moves both phases in the same instant, as it moves every other output.

Power-down is entered and left in the same sequence, break-before-make in both directions:

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Clock after acceptance
     - Entering power-down (en falls)
     - Leaving power-down (en rises)
   * - 1
     - every gate opens and the drive turns off
     - sleep falls, so the bias starts
   * - 9
     - the ground switch opens and sleep rises, so the bias stops
     - the ground switch is set for the mode
   * - 10
     - nothing more
     - drive_on or the force gate, and the selected mux gate, as in the sequence above

In measure mode the output stage turns on at the later of clock 10 and the bias's ready signal (see Power-down).

Selecting a node
~~~~~~~~~~~~~~~~

Every edge of a mux gate gives its node the gate's channel charge, and closing a gate shares mux_out's stale charge with the node. mux_out is 254 to 273 fF over the input range at tt, from an AC analysis of nentap_analog in measure mode with every gate open (1 A AC into mux_out, C = Im(1/V)/(2 pi f) at 10 kHz), run outside the committed benches. After reset mux_out sits near 2.0 V, and after force mode at the pad's last level. The charge that a node receives at each edge is below, from the system deck of the sign-off run of revision f39614c (``signoff run signoff/nentap.toml --release``). The deck integrates (v(node) - source)/5 kohm from 20 ns before each edge to 300 ns after it, with no capacitance on the node, so a node with a capacitance C of its own moves by about Q/C (0.70 V for 698 fC on 1 pF). These figures exceed the project rows selection_charge (50 fC) and crosstalk_charge (5 fC), which stay on the pending list.

.. list-table::
   :header-rows: 1

   * - Edge
     - Charge into the node, tt
     - Worst over the corners
   * - Closing, first selection after reset
     - 698 fC (1.42 V peak with no capacitance)
     - 773 fC (ff, 125 C)
   * - Closing, first selection after power-down
     - 171 fC
     - 300 fC (ff, 125 C)
   * - Closing, after another measured node
     - -13 to -74 fC
     - -82 fC (ss, -40 C) and 90 fC (ff, 125 C)
   * - Closing, just after force mode
     - 147 fC
     - 199 fC (ff, -40 C)
   * - Opening, measure mode
     - -39 to -66 fC
     - -104 fC (ff, 125 C)
   * - Unselected node, any edge
     - -8.9 fC
     - -24.6 fC (ff, 125 C)

Unselected nodes stay within 0.07 mV of their sources at every instant from 200 ns after each edge, at every corner.

In chop mode the input chopper's switches turn on and off at every chop edge, and their channel charge reaches mux_out and, through the open gates' capacitance, the unselected nodes (design review C4). The system deck measures node 1 in chop mode from 140 us with clk at 10 MHz (fch 156 kHz) for two whole chop periods, then enters force mode and power-down from chop mode and returns to it, and drops chop for 0.6 us while node 1 is forced. The chop edges are not among the masked switch edges, so from 140 us each unselected node is judged against 1 mV at every instant outside the windows of the gates' own edges, and the pins are timed so that no chop edge falls in such a window. The figures below are from the system deck of ``signoff run signoff/nentap.toml`` on revision 71da343, the run that CI makes. The excursion is the worst of the unselected nodes, and the charge is that of node 0 over one whole chop period.

.. list-table::
   :header-rows: 1

   * - Corner
     - Excursion where a phase rises
     - Excursion where a phase falls
     - Charge per chop period
   * - tt
     - 0.178 mV
     - 0.001 mV
     - 0.014 fC
   * - ss, -40 C
     - 0.130 mV
     - 0.001 mV
     - -0.0001 fC
   * - ss, 125 C
     - 0.108 mV
     - 0.001 mV
     - 1.02 fC
   * - ff, -40 C
     - 0.249 mV
     - 0.002 mV
     - 0.183 fC
   * - ff, 125 C
     - 0.193 mV
     - 0.004 mV
     - 3.79 fC

The excursion is largest where a phase rises and its switches take their channel charge from mux_out; where a phase falls the nodes move by under 5 uV. The charge per period equals the gates' leakage over the same time to within 0.001 fC at every corner but ss, -40 C, so the chopper adds no charge of its own over a period. The system deck counts no error at any corner. The forced node does not move while chop is dropped and raised again, and no switch and no chop phase moves.

Power-up and loss of vddd
~~~~~~~~~~~~~~~~~~~~~~~~~

rst_n must be held low from before vddd rises until vddd is valid, at power-up and after any loss of vddd, because the controller's flip-flops wake in any state. A detector on vdd holds every level shifter's output low, which opens every switch, turns the drive off and holds sleep low, while vddd is below its release voltage of 0.78 to 0.86 V over the corners. On a 2 us fall of vddd, hold comes up 214 to 412 ns before vddd passes 0.5 V (row detect_fall, ``signoff sim signoff/nentap.toml detect`` at the five corners). At power-up a small capacitor from vdd lifts the detector's sense node, so hold is high before the bias has started.

The detector's load is a pmos on the bias line vbp, so it works only while the bias runs. Because hold forces sleep low, a loss of vddd while the macro is awake leaves the bias running and the detector loaded. In power-down the bias is off and the detector has no load. A switch on sleep then holds its sense node low, so hold stays low whatever vddd does, and the level shifters keep their latched state, with sleep high and every switch open, through a loss and return of vddd. rst_n held low across the return resets the controller to power-down, which is the state that the shifters hold (design review V5). The supply current stays at leakage throughout, as the power-down bench and the system deck show. From power-up until vddd is valid and the controller has been reset, hold keeps the bias running, which draws its own and the servo's current but drives nothing.

Chop mode
~~~~~~~~~

With chop high in measure mode the first stage is chopped, which takes its offset and flicker noise from DC to the chop frequency fch = clk/64. An input chopper exchanges mux_out and fb at the pair's gates, and one switch set at the branch nodes exchanges which branch is the mirror's diode and which drives vgn, so that both the pair's and the mirror's mismatch change sign with the phase. The Miller capacitor stays on vgn, which is never switched. The controller makes the two phase requests, each high for 31 clocks with one clock of both low between them, and two level shifters carry them to the vdd domain, where a latch holds the phase and two gates make non-overlapping phases with a gap of a few ns. A change of chop alone is not a new configuration: in measure mode it starts or stops the divider without opening a gate or running the gap, and in force mode and power-down chop is ignored and the chopper rests in its first phase, which is the unchopped stage.

Chop mode is specified for clk from 1 to 10 MHz, which puts fch from 15.6 to 156 kHz. Above 10 MHz the residual offset grows with fch.

The residual offset is the input-referred intercept of the endpoint line through the pad, with the node's source at 0.15 and 1.35 V, 10 kohm to mid-supply and 50 pF, each end averaged over one whole chop period. This is the definition that the gain error uses with the offset removed, so the feedback string's ratio mismatch appears in the gain error and in the error at 1.2 V but not in the offset.

.. list-table::
   :header-rows: 1

   * - Figure
     - Chop off
     - Chop on
   * - Offset, 3 sigma about the mean of 50 samples at tt
     - -4.43 to 4.69 mV (row offset, mux_out less fb at 0.75 V)
     - -0.011 to 0.091 mV (row offset_chop)
   * - Residual offset without mismatch, worst corner and clk
     -
     - 0.085 mV (ss, 125 C, clk 10 MHz; row offset_chop_corners)
   * - The pad, halved, less the node at 1.2 V, 50 samples at tt
     -
     - -3.08 to 1.89 mV, set by the feedback string's ratio mismatch (row error_1v2_chop)
   * - Ripple at the pad, peak to peak, worst of 50 samples at tt, clk 1 and 10 MHz
     -
     - 15.8 mV at clk 1 MHz, 16.0 mV at clk 10 MHz (rows ripple_chop_slow and ripple_chop)
   * - Supply current, worst corner and supply
     - 145.2 uA (ff, 125 C, 3.6 V; row quiescent_current_corners)
     - 145.5 uA (ff, 125 C, 3.6 V, clk 10 MHz; row quiescent_current_chop)

A tester averages the pad over a whole number of chop periods, 64 clocks each, for example 64 us at clk 1 MHz. Below the loop's bandwidth the ripple is a square wave at fch of twice the stage's own offset at the pad, so an average over a part of a period reads up to half the ripple away from the mean.

ngspice's devices are silent in transient, so the noise in chop mode is an estimate. The noise bench runs .noise with the chopper held, takes the input stage's own share of the input-referred density, fits it as S_white + K/f from 10 Hz to 100 kHz, and replaces it by its flat value S_white + K/fch, while every other part (the node's 5 kohm, the feedback string, the bias and the output stage) keeps its own spectrum. At tt the input-referred density at 1 Hz is 5.08 uV/rtHz with chop off and an estimated 0.39 uV/rtHz in chop mode, and the noise from 0.1 to 10 Hz is 72 uV peak to peak with chop off against an estimated 5.6 uV in chop mode at either end of the clk range (5.5 to 5.7 uV over the corners). With chop on the flicker noise of the feedback string and the bias, which the chopper does not reach, sets the estimate. The floor at 100 kHz is 43 nV/rtHz at tt, 35 to 55 nV/rtHz over the corners, with the node's 5 kohm included.

The Verilog-A model holds chop mode as a residual offset (see Verilog-A model). Figures in this section are from ``signoff run signoff/nentap.toml`` on revision 71da343, the run that CI makes, at the five corners or over 50 fixed-seed samples at tt as the rows name.

Electrical characteristics
--------------------------

The table holds every row of the specification and every project row. Unless a row says otherwise, the conditions are the five corners of the specification: typical (tt, 3.3 V, 27 C), slow (ss, 3.0 V, wcs passives, -40 and 125 C) and fast (ff, 3.6 V, bcs passives, -40 and 125 C), with vddd at 1.2, 1.08 and 1.32 V. The typical column is the tt corner. The worst column is the figure nearest its limit over the corners, or over the 50 fixed-seed mismatch samples drawn at tt, with the corner or sample named. The netlist column tells whether the figure comes from the schematic, from the whole circuit with the output core extracted from its layout (the other blocks as schematics), from the Verilog-A model, or from the controller's flow.

Every figure below is from ``signoff run signoff/nentap.toml`` and ``signoff run signoff/nentap_output.toml`` on revision 71da343, the runs that CI makes. The table is generated from that run's spec/values.csv and spec/table.md by ``tools/datasheet_table.py``, and the status of each unmet row is its reason in signoff/pending.

.. include:: datasheet_table.rst

Quiescent current
~~~~~~~~~~~~~~~~~

The quiescent bench's supply current in measure mode, with the feedback string and the output at mid-supply, at each process and temperature corner and each supply, without mismatch (row quiescent_current_corners of the sign-off run of revision f39614c, ``signoff run signoff/nentap.toml --release``, extracted core). The specification's limit of 150 uA holds at 3.3 V and 27 C, and the project holds the same limit at every corner and supply. The current rises with the supply, because the shifter's current follows the supply by design and the string carries half of it. It comes within 4.8 uA of 150 uA at ff, 125 C, 3.6 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - 3.0 V (uA)
     - 3.3 V (uA)
     - 3.6 V (uA)
   * - tt, 27 C
     - 89.4
     - 95.8
     - 102.9
   * - ss, -40 C
     - 65.7
     - 71.7
     - 78.6
   * - ss, 125 C
     - 97.6
     - 102.8
     - 108.6
   * - ff, -40 C
     - 90.6
     - 98.5
     - 107.4
   * - ff, 125 C
     - 131.2
     - 137.9
     - 145.2

The macro's maximum supply current is 158 uA: the worst of 50 fixed-seed mismatch samples at ff, 125 C, 3.6 V in the same run (stretch row quiescent_current_mismatch_ff_hot, samples from 128.2 to 157.9 uA, 10 of them above 150 uA). Over 50 samples at typical the current is 80.8 to 106.5 uA. The ready cell adds the quarter-unit sink of its servo sense, 0.14 to 0.37 uA over the corners (operating point of the quiescent deck at each corner's own supply, schematic, ``signoff sim signoff/nentap.toml quiescent --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --schematic --samples 0`` on revision 7efd13e, with the deck's transient replaced by an operating point).

Power-down current
~~~~~~~~~~~~~~~~~~

The power-down bench enters power-down from measure mode, as the controller does, with the pad open but for 50 pF and 1 Gohm of board, and reads each block's vdd current on a meter of its own from 80 to 100 us after entry. It then removes vddd for 20 us and restores it, and takes the worst of the three windows as row off_supply_current (at most 1 uA). Figures are from the sign-off run of revision f39614c (``signoff run signoff/nentap.toml --release``, extracted core). At the typical and cold corners the whole is under 0.6 nA and is set by nets still settling 80 us after entry rather than by leakage.

.. list-table::
   :header-rows: 1

   * - Branch
     - ff, 125 C, 3.6 V (nA)
     - ss, 125 C, 3.0 V (nA)
     - tt, 27 C, 3.3 V (nA)
   * - output core (nentap_output)
     - 20.1
     - 3.69
     - 0.177
   * - pad clamps
     - 14.5
     - 2.48
     - 0.009
   * - level shifters, eight
     - 4.91
     - 0.653
     - 0.008
   * - transmission gates, five
     - 3.47
     - 1.36
     - 0.021
   * - ready cell
     - 0.856
     - 0.274
     - 0.113
   * - input stage
     - 0.735
     - 0.546
     - 0.004
   * - bias
     - 0.672
     - 0.167
     - 0.034
   * - vddd detector
     - 0.309
     - 0.046
     - 0.001
   * - whole macro, vddd valid
     - 45.6
     - 9.21
     - 0.366
   * - whole macro, vddd absent
     - 45.3
     - 9.03
     - 0.298
   * - whole macro, vddd restored
     - 44.7
     - 8.89
     - 0.188

In every case sleep stayed high and vbn at vss through the loss and return of vddd (row off_held). With the pad held by a tester anywhere from 0 V to vdd in power-down, the pad current is at most 42.8 nA at ff, 125 C, 3.6 V and 7.9 nA at ss, 125 C, 3.6 V (row off_pad_leakage, at most 200 nA), most of it Mp's off current from vdd with the pad at 0 V.

Wake from power-down
~~~~~~~~~~~~~~~~~~~~

The wake bench runs the controller's RTL through d_cosim. It ramps the supplies with rst_n low, so that the macro starts in power-down, raises en a gap's worth of clocks after reset, and holds the pad at the far rail with 50 pF on it until then. The wake time runs from en rising to the pad within 1 % of its final value (row wake_time, at most 20 us). The turn-on is the later of the controller's drive_on and the bias's ready. Figures are from the sign-off run of revision f39614c, node at 0.15 V (pad from vdd to 0.3 V, the longer case).

.. list-table::
   :header-rows: 1

   * - Corner
     - 1 MHz, turn-on (us)
     - 1 MHz, wake (us)
     - 50 MHz, drive_on (us)
     - 50 MHz, turn-on (us)
     - 50 MHz, wake (us)
   * - tt
     - 13.05
     - 16.22
     - 0.272
     - 0.539
     - 3.87
   * - ss, -40 C
     - 13.05
     - 17.48
     - 0.213
     - 0.409
     - 5.08
   * - ss, 125 C
     - 13.05
     - 16.32
     - 0.233
     - 1.061
     - 4.35
   * - ff, -40 C
     - 13.05
     - 15.87
     - 0.252
     - 0.306
     - 3.37
   * - ff, 125 C
     - 13.05
     - 15.18
     - 0.252
     - 0.422
     - 2.69

At 1 MHz the controller's count sets the turn-on, and at 50 MHz the bias's ready does, 0.1 to 0.8 us after drive_on. The wake is longest at ss, -40 C and 1 MHz, 17.5 us, 2.5 us inside the limit. A tester that waits 20 us after raising en, at any clock from 1 to 50 MHz, finds the pad settled.

Output current over mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The translinear servo holds Mn's quiescent current at close to 50 times the current of its replica M20, so the output current spreads only as the replicas mismatch their arrays. Runs that drew mismatch on one replica pair at a time put most of the first version's spread on xisr against xis and on M20 against Mn (record "Output bias spread, one replica pair at a time"). M20 and Mp_r are now four fingers each with a bias unit a finger, and xisr and Ms_r are two units each against two units of xis and Ms. Over 50 samples at tt, Mn over 50 M20 currents spreads by 5.04 % sigma over mean (row output_bias_spread, at most 7 %, sign-off run of revision f39614c), against 14.3 % in the first version. The power-down devices and the ready cell draw mismatch of their own, so these 50 samples are not those of the previous revision, where the spread was 4.76 %. The loop's phase margin with 100 pF at ss, -40 C, where the output current is smallest, is at least 75.0 deg over 50 samples (row phase_margin_mismatch), and the bias and servo start within 1.61 us of the end of a supply ramp in every one of 50 samples there (row startup_mismatch).

Gate stress at 3.6 V
~~~~~~~~~~~~~~~~~~~~

The kit's thick gate oxide is rated for a 3.3 V supply (SG13G2 Process Specification, section 1). Every gate that sees the full supply has a length of at least 0.6 um (nmos) or 0.5 um (pmos), the lengths at which the kit rates its hv devices. Above 3.3 V these gates are stressed beyond that rating: the transmission gates, the level shifters' outputs and latches, the output stage's Mn and Mp and their pulls in force mode, the clamps, the vddd detector and the string's ground switch all see up to 3.6 V from gate to source or drain at the top of the supply range. The specification asks for 3.6 V operation, and no simulation flags the stress, so it stands as a reliability limit of the macro at the high supply.

Verilog-A model
---------------

The model in model/nentap_buffer.va stands in for nentap_analog, with the same pins. It is continuous-time Verilog-A compiled by OpenVAF and contains:

- the mux gates, the force gate and the string's ground switch as conductances between their on resistance and their leakage, switched by the request pins against half of vddd;
- the feedback string Rf and Rg;
- the input pair as a transconductance gm1 limited by its tail current itail (so the slew rate is itail/Cc), the first stage's output resistance ro1 and the input offset;
- the chopper, read from chop_in1 and chop_in2 against half of vddd. Their difference passes a first-order low-pass of t_chop (200 us, three chop periods at clk 1 MHz), whose output p is +1 with the chopper held in phase 1, -1 held in phase 2 and near 0 while it chops. The input offset is p^2 ((1 + p)/2 vos + (1 - p)/2 vos_phase2) + (1 - p^2) vos_chop, which is vos held in phase 1, vos_phase2 held in phase 2 and the residual vos_chop while the chopper runs;
- the Miller capacitor Cc in series with its nulling resistor Rz;
- the output stage as a transconductance gm2 behind one pole fp2, with its output resistance ro2, soft current limits near each rail, and a class-AB split in which the product of the two device currents is held at iq squared;
- the series resistor Rs, the node capacitances, and the supply current of the bias, tail and replica branches;
- power-down, with sleep_in above half of vddd: the tail stops, the drive is off, the supply current is the leakage isupply_off, and the pad carries a conductance gpad_off to vdd besides its capacitance and the leakage of the open gates and the string. After a wake the drive waits for an inner ready state, one pole of t_ready/ln 2 written with ddt() alone, to cross its midpoint, and power-down clears it at once.

Every parameter is taken at each corner from simulations of the blocks in the model bench (``signoff sim signoff/nentap.toml model``), which then simulates the closed loop on the transistors and on the model with 10 kohm and 50 pF at the pad and compares their -3 dB bandwidths, with chop off and again with the chopper held in phase 2. No parameter is typed in, and t_chop, like the smoothing width of the switches, is a constant of the model. vos and vos_phase2 are the offsets of the input stage's transfer with the chopper held in each phase. vos_chop is mux_out less fb of the transistors' closed loop in chop mode at clk 10 MHz (fch 156 kHz), averaged over two whole chop periods after one period of settling. isupply_off is the transistors' vdd current in power-down with the pad open, from a 10 us transient, gpad_off the slope of their pad current between a quarter and three quarters of vdd, and t_ready the time from sleep_in falling to the output stage's enable rising, with the drive already requested. A single conductance has the slope of the transistors' pad current in power-down but under-reads its level, by 16 to 18 nA at ff, 125 C, 3.6 V, because that current is mostly Mp's off current from vdd and nearly constant. The vddd detector and the level shifters' delays are not modelled, and gm2 does not grow with the output current as the transistors' class-AB stage does, so the model's distortion is lower than the transistors'.

Chop mode is modelled as a residual offset alone. The ripple at the pad is not modelled, because a model that switches at the chop edges needs transition(), timer() or cross(), which OpenVAF compiles but simulates wrongly, so the model stays continuous-time and sees the phase pins only through their average.

The bench finds every operating point of the whole macro by Newton's method from the fixture's first guesses, with no stepping. In power-down several nodes (the pair's tail and drains, mux_out, an open pad) are held by leakage alone, so the power-down decks allow 5,000 Newton iterations in place of 100. The wake deck starts in power-down and raises the measure-mode requests itself 0.5 us before sleep_in falls.

The agreement and the main parameters at each corner are from the model bench of ``signoff run signoff/nentap.toml`` on revision 71da343, schematic blocks and the extracted output core (rows model_bandwidth and model_bandwidth_phase2, at most 15 %). The supply currents are those of the model bench's own closed loop with 10 kohm to mid-supply, so they differ from the quiescent bench's figure. With the chopper held in phase 2 both bandwidths, and so the difference, equal those of phase 1 to four digits at every corner, and vos_phase2 equals vos, because without mismatch phase 2 is phase 1 with the pair's halves and the mirror's devices exchanged. Without mismatch the held-phase offset is under 0.02 mV and the residual in chop mode under 0.02 mV at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors, -3 dB (kHz)
     - Model, -3 dB (kHz)
     - Difference (%)
     - gm1 (uS)
     - itail (uA)
     - Cc (pF)
     - Rz (kohm)
     - gm2 (uS)
     - fp2 (MHz)
     - Offset, held phase (mV)
     - Offset, chop mode (mV)
     - Supply, transistors (uA)
     - Supply, model (uA)
   * - tt
     - 864.9
     - 824.0
     - 4.72
     - 70.4
     - 10.18
     - 7.36
     - 2.64
     - 2014
     - 6.2
     - -0.003
     - 0.003
     - 87.9
     - 87.9
   * - ss_cold
     - 706.1
     - 665.0
     - 5.82
     - 64.7
     - 7.22
     - 8.09
     - 2.87
     - 1874
     - 6.2
     - -0.002
     - 0.011
     - 65.7
     - 66.1
   * - ss_hot
     - 662.3
     - 620.4
     - 6.33
     - 60.2
     - 11.11
     - 8.10
     - 2.95
     - 1609
     - 5.6
     - -0.016
     - -0.015
     - 97.6
     - 97.5
   * - ff_cold
     - 1,173.1
     - 1,124.9
     - 4.11
     - 83.9
     - 10.38
     - 6.62
     - 2.36
     - 2605
     - 7.9
     - 0.009
     - 0.018
     - 92.4
     - 92.4
   * - ff_hot
     - 1,119.3
     - 1,063.9
     - 4.95
     - 77.5
     - 15.46
     - 6.63
     - 2.42
     - 2142
     - 6.1
     - -0.008
     - -0.007
     - 129.2
     - 129.3

The power-down parameters at each corner, from the same runs:

.. list-table::
   :header-rows: 1

   * - Corner
     - isupply_off (nA)
     - gpad_off (pS)
     - t_ready (us)
   * - tt
     - 0.031
     - 4.7
     - 0.67
   * - ss_cold
     - 0.0004
     - 0.11
     - 1.25
   * - ss_hot
     - 4.63
     - 1,268
     - 1.32
   * - ff_cold
     - 0.210
     - 35.3
     - 0.32
   * - ff_hot
     - 26.9
     - 5,259
     - 0.41

The model's fp2 at tt is 6.2 MHz, against 14.0 MHz in the model bench of revision c741834, before the replicas were redrawn. The cause of the change was not traced. The bandwidth agrees within 4.7 % at tt and 6.3 % at every corner in the run of revision 71da343.

Long records
~~~~~~~~~~~~

The records below would take too long on the transistors, so they are run through the model with the parameters of the model bench at tt. Each is a make target that runs that bench first and writes its figures under build/records/.

All three ran on revision 58fe5d2 (``make linearity thd-sweep settling-load``, 33 s of wall time together with the model bench) and none of their points failed.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Record (make target)
     - Conditions
     - Result
   * - linearity
     - 1,000 input points from 0.15 to 1.35 V, 10 kohm to mid-supply, 3.3 V
     - endpoint gain error -0.049 %, largest deviation from the endpoint line 0.24 uV (at 1.034 V)
   * - thd-sweep
     - 0.3 to 2.7 V at the pad, 10 kohm to mid-supply with 50 pF, 3.0 V
     - -135.9, -134.9, -127.9, -108.9, -90.2, -65.9 and -46.7 dBc at 1, 2, 5, 10, 20, 50 and 100 kHz
   * - settling-load
     - 2 V step, settling to 1 %, 3.3 V
     - 1.88, 1.87, 1.85, 1.80 and 1.70 us with 10, 22, 50, 100 and 220 pF

The model's gain is 0.049 % low, which is its 66 dB of loop gain alone, against 0.028 % low for the transistors at tt. Its distortion rises with frequency where the pair's tail current limits the slew of vgn. Below about 20 kHz it lies far under the transistors' -96.6 dBc at 10 kHz, because the model holds gm2 constant where the transistors' class-AB stage does not, so the THD record bounds the slew-rate limit and not the low-frequency distortion. The settling record agrees with the transistors' 1.83 us at 50 pF (settling bench, tt).

Controller
----------

The controller is rtl/nentap_control.sv, synthesised, placed and routed by the stock OpenROAD flow for the ihp-sg13g2 platform (``make flow``, settings in flow/config.mk and constraints in flow/constraint.sdc) with a 20 ns clock, the fastest of the pin table. The flow repairs the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners together. The flow bench (``signoff sim signoff/nentap.toml flow``) runs it from scratch and times the routed netlist with OpenSTA at each corner alone, with the routed parasitics and a derate of 0.95 early and 1.05 late.

The pins en, chop, mode, sel and rst_n change with no relation to clk. Their paths to the first flip-flops, and every output path, are bounded to half a period (10 ns) with no hold check, so that the bits of one code reach the synchroniser together and every switch request has settled before the next step of the gap.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (flow bench in ``signoff run`` on revision f39614c)
     - Slow, 1.08 V, 125 C
     - Fast, 1.32 V, -40 C
     - Row
   * - worst setup slack, 20 ns clock, 5 % derate
     - 8.87 ns
     - 9.53 ns
     - flow_setup_slack, met
   * - worst hold slack, 5 % derate
     - 0.289 ns
     - 0.122 ns
     - flow_hold_slack, met

The detailed router leaves no violation (row flow_violations, met). The routed controller has 141 cells, 38 of them flip-flops, in 2,812 um2 of cells on a core of 4,380 um2. The flow bench took 72 s of wall time and 62 s of CPU time in that run, on a machine shared with the other benches.

The logic bench (``make -s logic``) runs the self-checking testbench on the RTL and on the synthesised netlist with the kit's cell models in Icarus. Its reset test fails on any unknown output in both. It also toggles chop in measure mode, force mode, power-down, the gap and reset, and fails when a gate moves or a gap runs because of it, when the phases overlap or leave out the clock of both low, when a phase is not exactly 31 clocks, or when the phases leave their rest state outside an applied measure configuration with chop. The top cell nentap (cells/nentap.spice) joins nentap_analog and the routed controller as the kit's cell SPICE. It is typed out by ``make top-cell`` from the routed netlist, which leaves out the fill cells.

``make system-cells`` runs the system deck once at typical on the top cell, with the controller as transistors. Its last record, on revision 89d2b0b, simulated the output core from its schematic (``make system-cells SYSTEM_CELLS_VIEW=--schematic``), because the core was being redrawn for power-down at the time. The whole sequence passes with no error. In measure mode the pad is within -2.15 to -1.95 mV of twice its node, and again -2.01 mV on the second visit of node 2. In force mode node 1 moves 94.6 % of the way to the pad, before and after the loss and return of vddd and after a power-down, and node 3 moves 97.9 %. In power-down the supply current is 9.7 nA. The unselected nodes stay within 0.03 uV of their sources, no two mux gates and never the force gate with the drive are on together, and no switch is closed while vddd is absent or the bias is off. The 96 us run took 1 h 36 min of wall time and 5,753 s of CPU time on one thread, on a machine shared with other runs.

The clock has 0.2 ns edges in this deck. With 2 ns edges ngspice 45 stops with ``Timestep too small`` inside the kit's flip-flops, in the first run of this deck at 32.55 us. ``make kit-flops`` shows the same with six of the kit's flip-flops alone: they stop at 75.85 us with 2 ns clock edges and run the full 200 us with 0.2 ns edges (see the note on the system deck on the kit's cell SPICE). A chip team that simulates the macro with its controller as the kit's cell SPICE in ngspice should drive clk with edges of that order.

Area
----

The drawn output core nentap_output measures 233 by 32 um, 7,528.5 um2 by the LVS figure nentap_output.area_um2 of ``signoff run signoff/nentap_output.toml`` on revision f39614c, with the replicas of four fingers and the power-down switches. The rest of the macro is not drawn yet, so its area is an estimate. ``python3 tools/area_estimate.py --drawn-area 7528.5 cells/*.spice``, run on revision 58fe5d2, sums the footprint of every device of each block (gate area with one contacted diffusion strip a finger, resistor bars with their heads, MIM capacitors with their enclosure), and scales the footprint of every device other than a MIM capacitor by the drawn core's own ratio of area to footprint (5.56). MIM capacitors keep their own footprint, because they cannot be packed closer. The controller's figure is the core area of its routed layout from the flow.

.. list-table::
   :header-rows: 1
   :widths: 30 10 20 20 20

   * - Block
     - Instances
     - Devices other than MIM (um2 each)
     - MIM (um2 each)
     - Area (um2)
   * - nentap_output (drawn)
     - 1
     - 1,222
     - 740
     - 7,528
   * - nentap_miller
     - 1
     - 11
     - 5,069
     - 5,131
   * - nentap_string
     - 1
     - 696
     - 0
     - 3,866
   * - nentap_pad_protect
     - 1
     - 641
     - 0
     - 3,562
   * - nentap_tgate
     - 5
     - 111
     - 0
     - 3,084
   * - nentap_level_shifter
     - 8
     - 61
     - 0
     - 2,732
   * - nentap_bias
     - 1
     - 265
     - 0
     - 1,472
   * - nentap_input_stage
     - 1
     - 229
     - 0
     - 1,274
   * - nentap_ready
     - 1
     - 88
     - 0
     - 488
   * - nentap_vddd_detect
     - 1
     - 29
     - 18
     - 178
   * - nentap_analog, estimated
     -
     -
     -
     - 29,314
   * - nentap_control, core of its routed layout (141 cells, 64 % utilisation)
     - 1
     -
     -
     - 4,380
   * - nentap, estimated
     -
     -
     -
     - 33,694

The estimate leaves out the wiring between the blocks and any guard rings around them.

Curves
------

The curves are drawn by ``make plots`` from runs of ``signoff sim signoff/nentap.toml BENCH --corner tt --samples 0``, with the output core extracted from its layout.

.. image:: figures/transfer.png

.. image:: figures/loop.png

.. image:: figures/step.png

.. image:: figures/thd_spectrum.png

.. image:: figures/nentap_output_layout.png
