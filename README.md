# Nentap

Nentap is the analog test-pad buffer of a power-management chip on IHP SG13G2. It brings one of four internal nodes (0.15 to 1.35 V, 5 kohm source) to a bond pad with a gain of 2 and a rail-to-rail output. In force mode the buffer goes high-impedance and the pad drives the selected node through the same mux. The analog macro is built from sg13_hv devices on a 3.0 to 3.6 V supply over -40 to 125 C, and a small controller on the 1.2 V logic supply sequences every switch break-before-make.

```
 node0..3 --5k-- [tgate x4] --mux_out--+-------------(+)[input stage]--vgn--+--[output: Mn, Mp, shifter Ms,   ]--x--[Rs]--+-- pad
                                       |               (-)                  |  [translinear replica and servo ]             |
                                       +--[force tgate]-|-------------------|-----------------------------------------------+
                                                        fb                  +--[Rc Cc]-- x                                  |
                                                        +--[string: pad--Rf--fb--Rg--ground switch]------------[clamps]----+
 mode sel clk rst_n --[nentap_control, vddd]--[7 level shifters + vddd detector]--> mux_on[3:0] force_on drive_on ground_on
                                          [bias: beta multiplier with start-up] --> vbp, vbn
```

## Results

Every figure below is from the CI run of this revision (`signoff run signoff/nentap.toml` and `signoff run signoff/nentap_output.toml`, reports in build/signoff/NAME/report.json). The output core nentap_output is simulated from its extracted layout with wire capacitance, and every other block from its schematic. The worst column is the worst of the five locked corners (tt 3.3 V 27 C, ss 3.0 V -40 and 125 C, ff 3.6 V -40 and 125 C). The schematic column gives the same worst figure with nentap_output as a schematic too, from `signoff sim signoff/nentap.toml BENCH --schematic` over the same corners, with 50 samples for the mismatch rows.

| Row | Limit | Typical | Worst corner | Schematic, worst | Status |
|---|---|---|---|---|---|
| system_tt, system (failed checks of the whole circuit with its controller) | 0 | 0 | 0 at every corner | 0 | met |
| gain_error (endpoint slope, 10 kohm to mid-supply) | 0.3 % | 0.028 % | 0.073 % (ff_hot) | 0.073 % | met |
| thd (10 kHz, 0.3 to 2.7 V, 3.0 V) | -60 dBc | -96.6 dBc | -78.0 dBc (ff_hot) | -78.1 dBc | met |
| swing_low (sinking 1 mA) | 0.2 V | 0.102 V | 0.117 V (ss_hot) | 0.117 V | met |
| swing_high (vdd less the pad, sourcing 1 mA) | 0.25 V | 0.406 V | 0.765 V (ff_hot) | 0.765 V | unmet at 3.3 and 3.6 V, out of reach after three recorded attempts, pending |
| swing_high_3v0 (project row, the same case at 3.0 V) | 0.25 V | 0.132 V | 0.219 V (ff_hot) | 0.219 V | met |
| swing_deep (project row, input at vdd/2 + 0.1 V) | 0.25 V | 0.100 V | 0.149 V (ff_hot) | 0.149 V | met |
| phase_margin (10 to 100 pF, with and without 10 kohm) | 55 deg | 76.6 deg | 74.0 deg (ff_hot) | 74.1 deg | met |
| servo_stability (replica servo, in both configurations) | 45 deg | 95.7 deg | 92.0 deg (ss_hot) | 92.5 deg | met |
| offset (3 sigma about the mean, 50 samples) | 12 mV | -3.3 to 5.6 mV | typical only | -3.3 to 5.6 mV | met |
| force_leakage (125 C) | 200 nA | 18.9 nA | 46.0 nA (ff_cold at 125 C, 3.6 V) | 49.3 nA | met |
| quiescent_current (3.3 V, 27 C) | 150 uA | 95.4 uA | typical only | 95.4 uA | met |
| quiescent_current_mismatch (project row, every one of 50 samples) | 150 uA | 79.4 to 105.2 uA | typical only | 77.6 to 121.6 uA | met |
| gain_error_mismatch (project row, every one of 50 samples) | 0.3 % | 0.003 to 0.179 % | typical only | 0.001 to 0.226 % | met |
| output_bias_spread (stretch, Mn over 50 M20 currents, sigma over mean) | none | 0.110 | typical only | 0.131 | printed |
| startup (bias and output cell within 5 %) | 20 us | 2.08 us | 3.80 us (ss_cold) | 3.60 us | met |
| settling (stretch, 1 %, 2 V step, 50 pF) | 5 us | 1.83 us | 2.66 us (ss_cold) | 2.66 us | met |
| detect_fall (project row, hold after a 2 us loss of vddd) | 0 ns | 0 ns | 97 ns (ss_hot) | same block | unmet at 125 C, pending |
| model_bandwidth, flow rows | | | | | not built, pending |

The swing_high row cannot be met at 3.3 or 3.6 V. With the input 100 mV above its range the loop asks for 2.90 V at the pad, which is 0.40 V below vdd at 3.3 V and 0.70 V below it at 3.6 V, and a gain high enough to reach vdd less 0.25 V would miss gain_error by a factor of 17 at least (design review, R1). The row is run at every corner and stays printed as unmet. The stage itself is shown by the swing_deep row, and the specified case at 3.0 V by swing_high_3v0.

The drawn core has its own configuration, whose CI run gives zero DRC errors in the kit's deck, an LVS match and 7,669 um2 (nentap_output.area_um2). The project's rule script gives 4.18 um for LU.b (20 um) and 0.405 um as the least Metal1 space beside a wide line. The block rows of signoff/nentap.toml (level shifter, detector, gates, string, pad protection) are all met at every corner except detect_fall.

## Pins

| Pin | Type | Range | Function |
|---|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V | analog supply and ground |
| vddd | supply | 1.08 to 1.32 V | logic and level-shifter input supply |
| node0 to node3 | analog in | 0.15 to 1.35 V, 5 kohm source | nodes to observe or force |
| pad | analog in/out | 0 V to vdd | bond pad |
| mode | logic in | vddd | 0 measure, 1 force |
| sel[1:0] | logic in | vddd | selected node |
| clk | logic in | 1 to 50 MHz | controller clock |
| rst_n | logic in | vddd | asynchronous reset, active low: every switch open, drive off |

rst_n must be held low from before vddd rises until vddd is valid, at power-up and after any loss of vddd, because the controller's flops wake in any state. While vddd is below 0.70 to 0.88 V (over the corners) the vddd detector holds every switch open and the drive off. On a fast loss of vddd, hold comes up to 97 ns after vddd passes 0.5 V at 125 C (project row detect_fall, pending). Gates that see the full supply are at least 0.6 um (nmos) and 0.5 um (pmos) long. At 3.6 V they exceed the 3.3 V gate rating of the kit's hv devices.

## Operation

In measure mode the selected transmission gate joins its node to mux_out, the non-inverting input of the p-input pair. The string feeds back from the pad side of Rs, so Rs and the load sit inside the loop, and the gain is 1 + Rf/(Rg + Rswitch) = 2. The output stage is a class-AB common-source pair. Mn takes the first-stage output vgn and Mp takes it through the source follower Ms, whose current is set by a translinear replica servo. The servo holds Mn at close to 50 times the current of its unit replica M20 whatever the supply, so the shifter's voltage absorbs the supply change. At typical process and 27 C, Mn carries 47.3, 49.0 and 50.8 uA at 3.0, 3.3 and 3.6 V, which is 0.953, 0.959 and 0.964 times 50 M20 currents (`signoff sim signoff/nentap.toml output_bias --corner tt --samples 0 --at vdd=3.0,3.3,3.6`, extracted core). The change with supply is that of the 1 uA reference itself. The ratio sits below 1 because Mp also supplies the feedback string, so at quiescence its fingers carry 1.19 uA against Mp_r's 0.95 uA and need 16 mV more gate drive, which the loop takes from Mn (0.631 V against M20's 0.648 V, operating point of the quiescent bench at tt). Every device of the core that sets the current is saturated there, and the switch xsw is in its linear region. Over 50 mismatch samples at typical the ratio spreads from 0.72 to 1.22 (sigma over mean 0.110), because the loop holds Mn only as well as M20, Ms_r and Mp_r match their arrays.

In force mode drive_on is low, so Mp's gate is pulled to vdd, Mn's gate to vss and the shifter's drain path is opened. The string's ground switch opens and the force gate joins the pad to mux_out and, through the selected gate, to the node.

The controller synchronises {mode, sel} as one word and accepts a request after two equal samples. On a new request it opens every gate (and turns the drive off when leaving measure mode), waits 8 clocks, restarted by any change, sets the ground switch, turns on the drive or the force gate, and closes the selected gate. At 10 MHz the new configuration is applied 1.4 us after the pin change.

## Drawn output core

The output stage, its level shifter and the translinear replica loop (the whole of nentap_output) are drawn by layout/nentap_output.py, a gdstk script that `make layout` runs. The transistors and ties are drawn directly on the kit's layers. The rppd bars and the MIM capacitor are the kit's PCells, generated through $PYTHON_EXE. The core is 240 by 32 um, 7,669 um2 by the LVS figure nentap_output.area_um2, and every bench of the whole circuit simulates its netlist as Magic extracts it, with wire capacitance.

![nentap_output layout](doc/figures/nentap_output_layout.png)

The picture is drawn by `make picture`. From the bottom up it shows the substrate tie, the Mn array with the small nmos, the wiring channel, the vdd well with the Mp and xis arrays and the small pmos, and the Ms row in its own wells. The ten rz bars and the compensation capacitor sit on the right.

| Array | Fingers, left to right | Finger W/L (um) | Well |
|---|---|---|---|
| Mn | dummy, 24 Mn, M20, dummy, 26 Mn, dummy | 2.28/0.6 | substrate |
| Mp | dummy, 24 Mp, Mp_r, dummy, 26 Mp, dummy | 5/0.5 | vdd |
| xis | dummy, 4 xis, xisr, dummy, 3 xis, dummy | 2/2 | vdd |
| Ms | dummy, 4 Ms, dummy, then dummy, Ms_r, dummy, then dummy, 3 Ms, dummy | 1/16 | vgp, vgpr and vgp, each tied to its source on Metal1 |

The replicas M20, Mp_r and xisr are single fingers of their arrays, at the same pitch and orientation and near the centre, because the translinear loop holds the output current only as well as they match. The finger beside each replica's drain is a dummy with its gate off, which the schematic carries as xdn, xdp and xdis. The dummies at the ends of the arrays are shorted and LVS drops them. Ms_r has a well of its own between the two groups of Ms, which is as close to a common centroid as seven units and one replica allow. rz is ten straight 19 um bars in series, in the schematic as in the layout.

The output current runs on Metal2 tracks of 0.9 um (Mn) and 1.35 um (Mp) joined by a Metal3 strap of 1.8 um, with six vias at each join. The supplies leave the arrays on Metal2 tracks of 0.9 um (vss) and 1.45 um (vdd) and Metal3 straps of 2 um, with eight and twelve vias. That carries at least 1.8 mA within the kit's 2 mA/um on Metal2 and Metal3 and 0.4 mA a via (process specification, section 2.15). A 2 V step into 50 pF draws about 65 uA at the 1.3 V/us slew rate, so the load's 1 mA sets the widths. Every port is labelled on metal in the top cell, and the inner nets dr, g20, vgp, vgpr, diode, sd and cz are labelled for probes.

The kit's DRC deck finds no error and LVS matches (`signoff run signoff/nentap_output.toml`). The project measures two more rules with its own script, `make rules`. The worst distance from an N+ area outside a well to a substrate tie is 4.18 um against 20 um (LU.b), and the smallest space beside a wide line is 0.405 um on Metal1 and 0.250 um on Metal2, with no violation on any layer.

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off command, installed on the machine; only a last line `SIGNOFF PASS` is a sign-off, and `SIGNOFF OPEN` means that every failure is on signoff/pending |
| ngspice 45 with the Icarus d_cosim shim | every bench, and the controller inside the system deck |
| Icarus Verilog | the controller's testbench and its d_cosim model |
| Python 3 with numpy, gdstk and pytest | gm/ID tables, THD and output bias measurement, servo probe, the layout script and its rule checks, tests |
| KLayout, with the kit's PCells through $PYTHON_EXE | rppd and cmim devices of the drawn core, its picture, and the kit's DRC deck run by signoff |
| Magic and Netgen | extraction and LVS of the drawn core, run by signoff |
| IHP SG13G2 kit under PDK_ROOT | models of the hv devices, rppd, cmim and the sg13g2 standard cells, PCells and rule decks |

## Running

Build everything and run the whole circuit, and every bench, at the typical corner, printing their figures. Every bench runs, and the command ends with a non-zero exit that names the benches with a miss (the swing bench misses swing_high at 3.3 V, a pending row):

    make typical

Draw the output core into build/gds/nentap_output.gds, measure rules LU.b and the wide-metal spacing on it, and redraw its picture:

    make layout rules picture

Run each block's shortest bench at the crossings of the specification's ranges, outside CI (see the record of crossings in doc/crossings.rst):

    make crossings

Run the tests:

    make test

`bash .ci/run` installs what it needs, builds from source, runs `signoff run` on every configuration in signoff/, prints the pending list and runs the tests.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit per block; nentap_buffer and nentap_analog are the parents |
| layout/ | the drawing script of the output core, its rule checks (LU.b, wide-metal spacing) and its picture |
| rtl/, tb/ | the controller in SystemVerilog and its self-checking testbench |
| benches/ | ngspice decks, one per row of the specification, and the servo probe |
| nentap_measure/ | THD and output bias measurements, netlist and ngspice helpers |
| tools/ | gm/ID table generator (tables are built into build/gmid by make) and the crossings run |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review table, record of crossings, notes on design failures, figures |
| tests/ | tests of the measurement code and the controller in d_cosim; planted faults in tests/faults |
