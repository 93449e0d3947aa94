# Nentap

Nentap is the analog test-pad buffer of a power-management chip on IHP SG13G2. It brings one of four internal nodes (0.15 to 1.35 V, 5 kohm source) to a bond pad with a gain of 2 and a rail-to-rail output. In force mode the buffer goes high-impedance and the pad drives the selected node through the same mux. In power-down every switch is open, the bias is off and the macro draws leakage alone. The analog macro is built from sg13_hv devices on a 3.0 to 3.6 V supply over -40 to 125 C, and a small controller on the 1.2 V logic supply sequences every switch break-before-make.

```
 node0..3 --5k-- [tgate x4] --mux_out--+-------------(+)[input stage]--vgn--+--[output: Mn, Mp, shifter Ms,   ]--x--[Rs]--+-- pad
                                       |               (-)                  |  [translinear replica and servo ]             |
                                       +--[force tgate]-|-------------------|-----------------------------------------------+
                                                        fb                  +--[Rc Cc]-- x                                  |
                                                        +--[string: pad--Rf--fb--Rg--ground switch]------------[clamps]----+
 en mode sel clk rst_n --[nentap_control, vddd]--[8 level shifters + vddd detector]--> mux_on[3:0] force_on drive_on ground_on sleep
                                             [bias: beta multiplier with start-up] --> vbp, vbn
                                             [ready: servo current sensed at the diode node] --> drive enable
```

## Results

The full table of every row, with its limit, typical and worst figure, corner and netlist, is in the datasheet (doc/datasheet.rst). The main rows are below, from `signoff run signoff/nentap.toml --release` and `signoff run signoff/nentap_output.toml` on revision f39614c, the runs that CI makes. The output core nentap_output is simulated from its extracted layout with wire capacitance, and every other block from its schematic. The worst column is the worst of the five locked corners (tt 3.3 V 27 C, ss 3.0 V -40 and 125 C, ff 3.6 V -40 and 125 C), or of the 50 fixed-seed mismatch samples at tt.

| Row | Limit | Typical | Worst | Status |
|---|---|---|---|---|
| system_tt, system (failed checks of the whole circuit with its controller) | 0 | 0 | 0 at every corner | met |
| gain_error (endpoint slope, 10 kohm to mid-supply) | 0.3 % | 0.028 % | 0.071 % (ff_hot) | met |
| thd (10 kHz, 0.3 to 2.7 V, 3.0 V) | -60 dBc | -96.3 dBc | -78.4 dBc (ff_hot) | met |
| swing_low (sinking 1 mA) | 0.2 V | 0.102 V | 0.117 V (ss_hot) | met |
| swing_high (vdd less the pad, sourcing 1 mA) | 0.25 V | 0.406 V | 0.761 V (ff_hot) | unmet at 3.3 and 3.6 V, out of reach after three recorded attempts, pending |
| swing_high_3v0 (project row, the same case at 3.0 V) | 0.25 V | 0.131 V | 0.217 V (ff_hot) | met |
| swing_deep (project row, input at vdd/2 + 0.1 V) | 0.25 V | 0.100 V | 0.147 V (ff_hot) | met |
| phase_margin (10 to 100 pF, with and without 10 kohm) | 55 deg | 74.9 deg | 71.8 deg (ff_hot) | met |
| phase_margin_mismatch (project row, 100 pF, every one of 50 samples at ss_cold) | 55 deg | | 75.0 deg (sample 48) | met |
| servo_stability (replica servo, in both configurations) | 45 deg | 80.9 deg | 75.7 deg (ss_hot) | met |
| offset (3 sigma about the mean, 50 samples) | 12 mV | -4.0 to 7.2 mV | typical only | met |
| force_leakage (125 C) | 200 nA | 18.9 nA | 46.0 nA (ff_cold at 125 C, 3.6 V) | met |
| quiescent_current (3.3 V, 27 C) | 150 uA | 95.8 uA | typical only | met |
| quiescent_current_corners (project row, every corner at 3.0, 3.3 and 3.6 V) | 150 uA | 89.4 to 102.9 uA | 145.2 uA (ff_hot, 3.6 V) | met |
| quiescent_current_mismatch (project row, every one of 50 samples) | 150 uA | 80.8 to 106.5 uA | typical only | met |
| quiescent_current_mismatch_ff_hot (stretch, worst of 50 samples at ff_hot, 3.6 V) | 150 uA | | 157.9 uA (sample 13) | printed, the macro's maximum supply current |
| gain_error_mismatch (project row, every one of 50 samples) | 0.3 % | 0.0001 to 0.260 % | typical only | met |
| output_bias_spread (project row, Mn over 50 M20 currents, sigma over mean) | 0.07 | 0.050 | typical only | met |
| startup (bias and output cell within 5 %) | 20 us | 0.66 us | 0.96 us (ss_hot) | met |
| startup_mismatch (project row, every one of 50 samples at ss_cold) | 20 us | | 1.61 us (sample 48) | met |
| selection_charge (project row, charge into a node at its own gate's edges) | 50 fC | 698 fC | 773 fC (ff_hot) | unmet after three recorded attempts, pending |
| crosstalk_charge (project row, charge into an unselected node) | 5 fC | -8.9 fC | -24.6 fC (ff_hot) | unmet after three recorded attempts, pending |
| settling (stretch, 1 %, 2 V step, 50 pF) | 5 us | 1.83 us | 2.66 us (ss_cold) | met |
| detect_fall (project row, hold after a 2 us loss of vddd) | 0 ns | 0 ns | 0 ns at every corner | met |
| model_bandwidth (Verilog-A model against the transistors, 10 kohm and 50 pF) | 15 % | 1.91 % | 3.67 % (ss_hot) | met |
| off_supply_current (project row, power-down, pad open, vddd valid, absent and restored, every corner at 3.0, 3.3 and 3.6 V) | 1 uA | 0.35 to 0.41 nA | 45.6 nA (ff_hot, 3.6 V) | met |
| off_held (project row, power-down held through a loss of vddd) | 1 | 1 | 1 at every corner | met |
| off_pad_leakage (project row, power-down, pad from 0 V to vdd, 125 C) | 200 nA | | 42.8 nA (ff_hot, 3.6 V) | met |
| wake_time (project row, en to the pad within 1 %, clk at 1 and 50 MHz) | 20 us | 2.4 to 16.2 us | 17.5 us (ss_cold, 1 MHz) | met |
| logic_bench (RTL and synthesised netlist) | 0 | 0 | | met |
| flow_setup_slack, flow_hold_slack (routed controller, 50 MHz, 5 % derate) | 0 ns | 8.87 ns, 0.122 ns | worst of the slow and fast corners | met |
| flow_violations (detailed routing) | 0 | 0 | | met |

Chop mode (project rows, from `signoff run signoff/nentap.toml` on revision 71da343, the run that CI makes; chop mode is specified for clk from 1 to 10 MHz, fch = clk/64):

| Row | Limit | Typical | Worst | Status |
|---|---|---|---|---|
| offset_chop (residual offset, intercept of the endpoint line, 3 sigma about the mean of 50 samples, clk 10 MHz) | 0.5 mV | -0.011 to 0.091 mV | typical only | met |
| offset_chop_corners (the same without mismatch, clk 1 and 10 MHz) | 0.2 mV | 0.040 mV | 0.085 mV (ss_hot, 10 MHz) | met |
| gain_error_chop (clk 1 and 10 MHz) | 0.3 % | 0.0075 % | 0.027 % (ss_hot) | met |
| quiescent_current_chop (every corner at 3.0, 3.3 and 3.6 V, clk 10 MHz) | 150 uA | 89.7 to 103.3 uA | 145.5 uA (ff_hot, 3.6 V) | met |
| thd_chop (clk 1 MHz, 3.0 V) | -60 dBc | -88.2 dBc | -84.8 dBc (ff_cold) | met |
| phase_margin_chop (each chopper phase held) | 55 deg | 72.0 to 86.5 deg | 68.4 deg (ff_hot) | met |
| settling_chop (stretch, clk 10 MHz) | 5 us | 1.83 us | 2.65 us (ss_cold) | met |
| ripple_chop, ripple_chop_slow (stretch, worst of 50 samples, 10 kohm and 50 pF) | printed | | 16.0 mV (10 MHz), 15.8 mV (1 MHz) | printed |
| op_newton_gmin, op_chop_phases (the fixture's operating point against gmin stepping alone, and from either chopper phase) | 1 mV | 0.012 mV | 0.079 mV (ss_hot) | met |

The error at 1.2 V in chop mode (the pad, halved, less the node) spreads from -3.08 to 1.89 mV over the 50 samples, set by the feedback string's ratio mismatch. The noise from 0.1 to 10 Hz is 72 uV peak to peak with chop off and an estimated 5.6 uV in chop mode, where the feedback string's and the bias's flicker noise, outside the chopper, set it.

The selection rows stay open. Precharged measure gates met both in simulation (-12.9 fC and 1.14 fC over the five corners) but left ngspice without an operating point in benches that held before, so the macro keeps the first version's mux (design review D2).

The swing_high row cannot be met at 3.3 or 3.6 V. With the input 100 mV above its range the loop asks for 2.90 V at the pad, which is 0.40 V below vdd at 3.3 V and 0.70 V below it at 3.6 V, and a gain high enough to reach vdd less 0.25 V would miss gain_error by a factor of 17 at least (design review, R1). The row is run at every corner and stays printed as unmet. The stage itself is shown by the swing_deep row, and the specified case at 3.0 V by swing_high_3v0.

The drawn core has its own configuration, whose CI run gives zero DRC errors in the kit's deck, an LVS match and 7,528 um2 (nentap_output.area_um2). The project's rule script gives 4.18 um for LU.b (20 um) and 0.405 um as the least Metal1 space beside a wide line. The block rows of signoff/nentap.toml (level shifter, detector, gates, string, pad protection) are all met at every corner.

## Pins

| Pin | Type | Range | Function |
|---|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V | analog supply and ground |
| vddd | supply | 1.08 to 1.32 V | logic and level-shifter input supply |
| node0 to node3 | analog in | 0.15 to 1.35 V, 5 kohm source | nodes to observe or force |
| pad | analog in/out | 0 V to vdd | bond pad |
| en | logic in | vddd | 0 power-down, 1 measure or force as mode and sel say |
| mode | logic in | vddd | 0 measure, 1 force |
| sel[1:0] | logic in | vddd | selected node |
| clk | logic in | 1 to 50 MHz | controller clock |
| rst_n | logic in | vddd | asynchronous reset, active low: every switch open, drive off, power-down |
| chop | logic in | vddd | 1 chops the first stage in measure mode, ignored in force mode and power-down |

rst_n must be held low from before vddd rises until vddd is valid, at power-up and after any loss of vddd, because the controller's flops wake in any state. While vddd is below 0.78 to 0.86 V (over the corners) the vddd detector holds every switch open and the drive off. On a 2 us fall of vddd, hold comes up at least 214 ns before vddd passes 0.5 V (project row detect_fall). The detector's load is a small pmos on the bias line vbp, so hold relies on the bias running while vddd is absent. hold forces the power-down request low, so a loss of vddd while the macro is awake leaves the bias running. In power-down the detector has no load, a switch holds its sense node low, and the level shifters keep power-down latched through a loss and return of vddd, which rst_n low across the return then matches. Gates that see the full supply are at least 0.6 um (nmos) and 0.5 um (pmos) long. At 3.6 V they exceed the 3.3 V gate rating of the kit's hv devices.

## Operation

In measure mode the selected transmission gate joins its node to mux_out, the non-inverting input of the p-input pair. The string feeds back from the pad side of Rs, so Rs and the load sit inside the loop, and the gain is 1 + Rf/(Rg + Rswitch) = 2. The output stage is a class-AB common-source pair. Mn takes the first-stage output vgn and Mp takes it through the source follower Ms, whose current is set by a translinear replica servo. The servo holds Mn at close to 50 times the current of its unit replica M20 whatever the supply, so the shifter's voltage absorbs the supply change. At typical process and 27 C, Mn carries 47.3, 49.0 and 50.8 uA at 3.0, 3.3 and 3.6 V, which is 0.953, 0.959 and 0.964 times 50 M20 currents (`signoff sim signoff/nentap.toml output_bias --corner tt --samples 0 --at vdd=3.0,3.3,3.6` on revision c741834, extracted core, with single-finger replicas). The change with supply is that of the 1 uA reference itself. The ratio sits below 1 because Mp also supplies the feedback string, so at quiescence its fingers carry 1.19 uA against Mp_r's 0.95 uA and need 16 mV more gate drive, which the loop takes from Mn (0.631 V against M20's 0.648 V, operating point of the quiescent bench at tt). Every device of the core that sets the current is saturated there, and the switch xsw is in its linear region. Over 50 mismatch samples at typical the ratio spreads by 4.76 % sigma over mean (row output_bias_spread, `signoff run signoff/nentap.toml --release` on revision 750169c), against 14.3 % when each replica was a single finger, because the loop holds Mn only as well as M20, Ms_r, Mp_r and xisr match their arrays. Each replica is now four fingers (M20, Mp_r) or two units (Ms_r, xisr) interdigitated with its array.

In force mode drive_on is low, so Mp's gate is pulled to vdd, Mn's gate to vss and the shifter's drain path is opened. The string's ground switch opens and the force gate joins the pad to mux_out and, through the selected gate, to the node.

The controller synchronises {en, chop, mode, sel} as one word and accepts a request after two equal samples. On a new request it opens every gate (and turns the drive off when leaving measure mode), waits 8 clocks, restarted by any change, sets the ground switch, turns on the drive or the force gate, and closes the selected gate. At 10 MHz the new configuration is applied 1.4 us after the pin change.

chop is not part of the configuration, so a change of chop alone opens no gate and runs no gap. It counts only as chop and en and not mode. In an applied measure configuration with chop accepted, the controller divides clk by 64 into the chopper phases chop1 and chop2, each high for 31 clocks with one clock of both low at each change (156 kHz at 10 MHz). Otherwise the phases rest in phase 1, with chop1 high and chop2 low, which is the unchopped connection. That holds in reset, power-down, force mode and every gap. A gap that starts during phase 2 drops chop2 in the clock that opens the gates, and chop1 rises one clock later.

With en low the macro is in power-down, as it is after reset. The controller opens every gate and turns the drive off first, and raises sleep after the gap. sleep pulls the bias lines to their rails and holds the beta multiplier off, opens Ms_r's drain, pulls vgpr to vdd and dr to vss, so that the servo, the replica and the shifter carry nothing, and the pad is high-impedance. When en rises the bias starts first. The output stage turns on only once the controller's gap has passed and a ready signal, raised when a sense of the servo's current at its diode node beats a quarter of a bias unit, is high, because with no current in Ms the drive would pull the pad toward vdd.

## Verilog-A model

model/nentap_buffer.va stands in for nentap_analog with the same pins. It holds the input pair's transconductance with its tail-current limit, the Miller capacitor with its nulling resistor, the output stage's transconductance, pole and output resistance, its rail limits and class-AB split, Rs, the string with its ground switch, the input offset with the chopper held in either phase and its residual in chop mode, the gates as resistances with their leakage, and the supply current. Chop mode is modelled as that residual offset, without the ripple. The model bench (`benches/model.py`) takes every parameter from simulations of the blocks at the corner being run, compiles the model with OpenVAF, and compares the closed-loop -3 dB bandwidth of the model and of the transistors with 10 kohm and 50 pF at the pad, with chop off and with the chopper held in phase 2. It also holds power-down, with sleep_in high: the supply current falls to a fitted leakage, the pad carries a fitted conductance, and after a wake the drive waits a fitted t_ready. The datasheet lists the parameters and the agreement at each corner, and the long records run through the model.

## Controller

The controller is placed and routed by the stock OpenROAD flow for ihp-sg13g2 with a 20 ns clock (`make flow`, flow/). The flow bench runs it from scratch and times the routed netlist at the slow and fast Liberty corners with a 5 % derate. The logic bench runs the testbench on the RTL and on the synthesised netlist with the kit's cell models. cells/nentap.spice joins nentap_analog and the routed controller as the kit's cell SPICE. The system deck on that top cell (`make system-cells`) runs the whole sequence once at typical and passes every check. Its clock has 0.2 ns edges, because with 2 ns edges ngspice stops inside the kit's flip-flops (`make kit-flops`).

## Drawn output core

The output stage, its level shifter and the translinear replica loop (the whole of nentap_output) are drawn by layout/nentap_output.py, a gdstk script that `make layout` runs. The transistors and ties are drawn directly on the kit's layers. The rppd bars and the MIM capacitor are the kit's PCells, generated through $PYTHON_EXE. The core is 233 by 32 um, 7,528 um2 by the LVS figure nentap_output.area_um2, and every bench of the whole circuit simulates its netlist as Magic extracts it, with wire capacitance.

![nentap_output layout](doc/figures/nentap_output_layout.png)

The picture is drawn by `make picture`. From the bottom up it shows the substrate tie, the Mn array with the small nmos, the wiring channel, the vdd well with the Mp and xis arrays and the small pmos, and the Ms row in its own wells. The ten rz bars and the compensation capacitor sit on the right.

| Array | Fingers, left to right | Finger W/L (um) | Well |
|---|---|---|---|
| Mn | dummy, 12 Mn, 2 M20, 26 Mn, 2 M20, 12 Mn, dummy | 2.28/0.6 | substrate |
| Mp | dummy, 12 Mp, 2 Mp_r, 26 Mp, 2 Mp_r, 12 Mp, dummy | 5/0.5 | vdd |
| replica sinks | dummy, 4 units of the bias's nmos diode, dummy | 1/2 | substrate |
| current sources | 2 xmd, dummy, 2 xis, 4 xisr, 2 xis, dummy | 3.5/7 | vdd |
| replica feeds | dummy, 4 units of the bias's pmos diode, dummy | 2/2 | vdd |
| Ms | dummy, Ms in one well; dummy, 2 Ms_r, dummy in a second; Ms, dummy in a third | 1.5/24 | vgp, vgpr and vgp, each tied to its source on Metal1 |

The translinear loop holds the output current only as well as the replicas match their arrays. M20 and Mp_r are four fingers each, drawn as two drain-sharing pairs a quarter in from either end of the Mn and Mp arrays, so that their centre is the array's, and each finger has its own bias unit. xisr is two units between the two units of xis, and Ms_r two units in a well between the two wells of Ms, so that each of these pairs is 1:1. Every dummy has its gate and both diffusions on its own well or bulk net and shares no diffusion with a device of another net, so LVS drops each one as shorted and the extracted netlist holds no device that the schematic lacks. rz is ten straight 19 um bars in series, in the schematic as in the layout.

The power-down switches are drawn with the small devices. xswr, Ms_r's drain switch, sits 4 um to the right of xsw and the same way round, so that Ms_r sees the same drain as Ms. xoff_dr sits after xmx in the substrate, xoff_vgpr in the vdd well after the pull-up, and sleepb runs on a ninth track of the channel.

The output current runs on Metal2 tracks of 0.9 um (Mn) and 1.35 um (Mp) joined by a Metal3 strap of 1.8 um, with six vias at each join. The supplies leave the arrays on Metal2 tracks of 0.9 um (vss) and 1.45 um (vdd) and Metal3 straps of 2 um, with eight and twelve vias. That carries at least 1.8 mA within the kit's 2 mA/um on Metal2 and Metal3 and 0.4 mA a via (process specification, section 2.15). A 2 V step into 50 pF draws about 65 uA at the 1.3 V/us slew rate, so the load's 1 mA sets the widths. Every port is labelled on metal in the top cell, diode among them, and the inner nets dr, g20, vgp, vgpr, sd, sdr and cz are labelled for probes.

The kit's DRC deck finds no error and LVS matches (`signoff run signoff/nentap_output.toml`). The project measures two more rules with its own script, `make rules`. The worst distance from an N+ area outside a well to a substrate tie is 4.18 um against 20 um (LU.b), and the smallest space beside a wide line is 0.405 um on Metal1 and 0.250 um on Metal2, with no violation on any layer.

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off command, installed on the machine; only a last line `SIGNOFF PASS` is a sign-off, and `SIGNOFF OPEN` means that every failure is on signoff/pending |
| ngspice 45 with the Icarus d_cosim shim | every bench, and the controller inside the system deck |
| Icarus Verilog | the controller's testbench on the RTL and on the synthesised netlist, and its d_cosim model |
| Python 3 with venv | the project's packages (requirements.txt: numpy, gdstk, pytest, matplotlib), which the Makefile installs into build/venv and puts first on PATH, so that the benches that signoff runs use them too |
| numpy, gdstk, pytest, matplotlib | gm/ID tables, THD and output bias measurement, servo probe, model bench, the layout script and its rule checks, tests, and the datasheet's curves (`make plots`) |
| OpenVAF | compiles the Verilog-A model in the model bench |
| OpenROAD-flow-scripts with Yosys, OpenROAD and OpenSTA, ihp-sg13g2 platform | the controller's synthesis, placement and routing, and its timing at the slow and fast corners |
| KLayout, with the kit's PCells through $PYTHON_EXE | rppd and cmim devices of the drawn core, its picture, and the kit's DRC deck run by signoff |
| Magic and Netgen | extraction and LVS of the drawn core, run by signoff |
| IHP SG13G2 kit under PDK_ROOT | models of the hv devices, rppd, cmim and the sg13g2 standard cells (SPICE and Verilog), PCells and rule decks |

## Running

Build everything and run the whole circuit, and every bench, at the typical corner, printing their figures. Every bench runs. The command names the missed rows that signoff/pending lists (swing_high at 3.3 V, selection_charge and crosstalk_charge) and exits 0 when there are no others. Any other miss, or a bench that stops without judging its rows, gives a non-zero exit and is named:

    make typical

Draw the output core into build/gds/nentap_output.gds, measure rules LU.b and the wide-metal spacing on it, and redraw its picture:

    make layout rules picture

Run each block's shortest bench at the crossings of the specification's ranges, outside CI (see the record of crossings in doc/crossings.rst):

    make crossings

Run the controller through the stock flow, and type the top cell cells/nentap.spice out of its routed netlist (the file is generated, and committed with its generator tools/top_cell.py):

    make top-cell

Run the long records through the Verilog-A model at typical (linearity over 1,000 input points, THD from 1 to 100 kHz, settling against load capacitance), the whole circuit with the controller as the kit's cell SPICE once at typical, and six of the kit's flip-flops alone with slow and fast clock edges. Their results are written to build/records/ and recorded in the datasheet:

    make linearity thd-sweep settling-load
    make system-cells kit-flops

Draw the datasheet's curves into doc/figures:

    make plots

Run the tests:

    make test

`bash .ci/run` installs what it needs, builds from source (build/venv included) and runs the controller's flow, whose typed top cell signoff compares with cells/nentap.spice, runs `signoff run` on every configuration in signoff/, prints the pending list and runs the tests.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit per block; nentap_buffer and nentap_analog are the parents, and nentap.spice, the top cell, is generated |
| model/ | the Verilog-A model of nentap_analog |
| flow/ | the controller's settings, constraints and timing script for the stock flow, and the flow bench |
| layout/ | the drawing script of the output core, its rule checks (LU.b, wide-metal spacing) and its picture |
| rtl/, tb/ | the controller in SystemVerilog and its self-checking testbench |
| benches/ | ngspice decks, one per row of the specification, the servo probe and the model bench |
| nentap_measure/ | THD, output bias and chopped-noise measurements, the model's parameter extraction, netlist and ngspice helpers |
| tools/ | gm/ID table generator (tables are built into build/gmid by make), the crossings run, the model's long records, the top cell writer, the datasheet's table, curves and area estimate |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review table, record of crossings, notes on design failures, figures |
| tests/ | tests of the measurement code and the controller in d_cosim; planted faults in tests/faults |
