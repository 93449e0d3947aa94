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

Every figure below is from the schematic, one `signoff sim signoff/nentap.toml BENCH --corner C` run for each bench and corner, with the circuit of this revision. The worst column is the worst of the five locked corners (tt 3.3 V 27 C, ss 3.0 V -40 and 125 C, ff 3.6 V -40 and 125 C). The sign-off of a landing is the CI run of `signoff run`, whose report is in build/signoff/nentap/report.json.

| Row | Limit | Typical | Worst corner | Status |
|---|---|---|---|---|
| system_tt, system (failed checks of the whole circuit with its controller) | 0 | 0 | 0 at every corner | met |
| gain_error (endpoint slope, 10 kohm to mid-supply) | 0.3 % | 0.028 % | 0.073 % (ff_hot) | met |
| thd (10 kHz, 0.3 to 2.7 V, 3.0 V) | -60 dBc | -96.4 dBc | -78.1 dBc (ff_hot) | met |
| swing_low (sinking 1 mA) | 0.2 V | 0.102 V | 0.117 V (ss_hot) | met |
| swing_high (vdd less the pad, sourcing 1 mA) | 0.25 V | 0.406 V | 0.765 V (ff_hot) | unmet at 3.3 and 3.6 V, pending |
| swing_high_3v0 (project row, the same case at 3.0 V) | 0.25 V | 0.132 V | 0.219 V (ff_hot) | met |
| swing_deep (project row, input at vdd/2 + 0.1 V) | 0.25 V | 0.100 V | 0.149 V (ff_hot) | met |
| phase_margin (10 to 100 pF, with and without 10 kohm) | 55 deg | 76.7 deg | 74.1 deg (ff_hot) | met |
| servo_stability (replica servo) | 45 deg | 96.4 deg | 92.3 deg (ss_hot) | met |
| offset (3 sigma about the mean, 50 samples) | 12 mV | -3.3 to 5.6 mV (sigma 1.49 mV) | typical only | met |
| force_leakage (125 C) | 200 nA | 19.7 nA | 49.3 nA (ff) | met |
| quiescent_current (3.3 V, 27 C) | 150 uA | 95.4 uA | typical only | met |
| startup (bias and output cell within 5 %) | 20 us | 1.95 us | 3.60 us (ss_cold) | met |
| settling (1 %, 2 V step, 50 pF, stretch) | 5 us | 1.83 us | 2.66 us (ss_cold) | met |
| model_bandwidth, flow rows | | | | not built, pending |

The swing_high row cannot be met at 3.3 or 3.6 V. With the input 100 mV above its range the loop asks for 2.90 V at the pad, which is 0.40 V below vdd at 3.3 V and 0.70 V below it at 3.6 V. The row is run at every corner and stays on the pending list. The stage itself is shown by the swing_deep row, and the specified case at 3.0 V by swing_high_3v0.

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

In measure mode the selected transmission gate joins its node to mux_out, the non-inverting input of the p-input pair. The string feeds back from the pad side of Rs, so Rs and the load sit inside the loop, and the gain is 1 + Rf/(Rg + Rswitch) = 2. The output stage is a class-AB common-source pair. Mn takes the first-stage output vgn and Mp takes it through the source follower Ms, whose current is set by a translinear replica servo, so the quiescent output current is 50 times a 1 uA reference at every supply.

In force mode drive_on is low, so Mp's gate is pulled to vdd, Mn's gate to vss and the shifter's drain path is opened. The string's ground switch opens and the force gate joins the pad to mux_out and, through the selected gate, to the node.

The controller synchronises {mode, sel} as one word and accepts a request after two equal samples. On a new request it opens every gate (and turns the drive off when leaving measure mode), waits 8 clocks, restarted by any change, sets the ground switch, turns on the drive or the force gate, and closes the selected gate. At 10 MHz the new configuration is applied 1.4 us after the pin change.

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off command, installed on the machine; only a last line `SIGNOFF PASS` is a sign-off, and `SIGNOFF OPEN` means that every failure is on signoff/pending |
| ngspice 45 with the Icarus d_cosim shim | every bench, and the controller inside the system deck |
| Icarus Verilog | the controller's testbench and its d_cosim model |
| Python 3 with numpy and pytest | gm/ID tables, THD measurement, servo probe, tests |
| IHP SG13G2 kit under PDK_ROOT | models of the hv devices, rppd, cmim and the sg13g2 standard cells |

## Running

Build everything and run the whole circuit, and every bench, at the typical corner, printing their figures:

    make typical

Run the tests:

    make test

`bash .ci/run` installs what it needs, builds from source, runs `signoff run` on every configuration in signoff/, prints the pending list and runs the tests.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit per block; nentap_buffer and nentap_analog are the parents |
| rtl/, tb/ | the controller in SystemVerilog and its self-checking testbench |
| benches/ | ngspice decks, one per row of the specification, and the servo probe |
| nentap_measure/ | THD measurement |
| tools/ | gm/ID table generator (tables are built into build/gmid by make) |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review table and notes on design failures |
| tests/ | tests of the measurement code and the controller in d_cosim; planted faults in tests/faults |
