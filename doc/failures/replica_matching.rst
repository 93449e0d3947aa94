Output current over mismatch
============================

Symptom
-------

With the first version's extracted core, Mn's quiescent current over 50 M20 unit currents spread by 14.3 % sigma over mean over 50 mismatch samples at tt, about 29 to 72 uA at 3 sigma against 50 uA. The drawn layout also held dummies that the schematic lacked (the design review of the built first version, D3), among them a pmos with its gate on vgp inside the vdd well beside xis, which added a MOS capacitor from vgp to vdd.

Cause
-----

Every replica was one small finger. Runs that drew mismatch on one replica pair at a time (Output bias spread, one replica pair at a time) gave 10.3 % for xisr against xis, 5.8 % for M20 against Mn, 3.0 % for Mp_r, 2.5 % for Ms_r, 2.8 % for the replica feeds and 2.8 % for the rest of the macro. A current error between xisr and xis reaches Mn through Ms, whose gm/ID is near 1.4. The dummies had been given the potential of a neighbouring diffusion, not of their own well or bulk.

Fix
---

M20 and Mp_r are four fingers each, in two pairs a quarter in from each end of the Mn and Mp arrays, and each finger has its own bias unit. Ms_r and xisr are two units each against two units of Ms and xis, and the xis unit grew to 7/7 um at the same W/L. The Ms unit grew to 1.5/24 um at the same W/L, and the two units of Ms now carry less current than the seven units before, which pays for the new feeds: 144.8 uA at ff, 125 C, 3.6 V against 145.2 uA before. The servo diode is one xis unit against two of xisr, and xmx was lengthened to 8 um so that the servo crosses below the pole of the larger diode node. Every dummy has its gate and both diffusions on its own well or bulk net, and no dummy shares a diffusion with a device of another net, so LVS drops every dummy as shorted and the extracted netlist holds no other device that the schematic lacks.

The figures below are from the extracted core, with the other cells as schematics. The earlier column is the sign-off run of revision c741834 that the datasheet records.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
     - Command
   * - Mn over 50 M20 units, sigma over mean, tt, 50 samples
     - 14.3 %
     - 4.76 %
     - ``signoff sim signoff/nentap.toml output_bias --corner tt --samples 50 -j 3 --out build/replicas/output_bias``
   * - Supply current, highest corner and supply (ff, 125 C, 3.6 V)
     - 145.2 uA
     - 144.8 uA
     - ``signoff sim signoff/nentap.toml quiescent -j 3 --out build/replicas/quiescent``
   * - Supply current, worst of 50 samples at ff, 125 C, 3.6 V
     - not run
     - 158.0 uA
     - the same run
   * - Supply current, worst of 50 samples at tt
     - 116.9 uA
     - 108.8 uA
     - the same run
   * - Loop phase margin, worst corner (ff, 125 C, 100 pF, no load)
     - 74.0 deg
     - 71.8 deg
     - ``signoff sim signoff/nentap.toml loop -j 3 --out build/replicas/loop``
   * - Loop phase margin, ss, -40 C, 100 pF, worst of 50 samples
     - not run
     - 75.0 deg
     - the same run
   * - Servo phase margin, worst corner
     - 92.0 deg
     - 75.8 deg (ss, 125 C)
     - ``signoff run signoff/nentap_output.toml --out build/replicas/output``

The loop margin falls by about 2 degrees because Ms carries less current, and the servo's margin falls because its diode node is larger. Both stay far above their limits.
