Power-down bench at the skewed hot corners
==========================================

Symptom
-------

At sf (slow nmos, fast pmos), 125 C and 3.6 V, inside the specification's ranges, the power-down bench stopped with ``Timestep too small`` at 2.21 us, trouble with node xdetect.sense. On revision b71b2ae, ``signoff sim build/crossings/nentap_crossings.toml power_down --corner sf_hot_3v6`` runs the row's own supplies (3.0, 3.3 and 3.6 V) and meets both rows, but the same command with ``--at vdd=3.1,3.2,3.4,3.5,3.55`` stops at 3.4 V (2.20921 us, trouble with node xinput.tail) and at 3.5 V (2.20947 us, xstring.rg4). Corners of sf at 125 C and 3.6 V with the bcs or the wcs passives, which the crossings do not hold, stop at 3.3 V, at 2.00713 us (xdetect.sense) and 2.00735 us (ground_on).

Copies of that deck were run at 68 points: sf with typical passives at 125 C from 3.0 to 3.6 V in 25 mV steps, sf with bcs and with wcs passives at 125 C in 50 mV steps, sf at 3.6 V and 125 C with vddd from 1.08 to 1.28 V, fs at 125 C in 100 mV steps, and sf at 3.6 V and 85, 100, 110 and 118 C. 13 of them stopped and one ran for over 19 minutes without finishing. A second set of 29 copies at -40 C to 27 C gave no stop. Every stop fell at one of the two edges into power-down: about 2.007 us, where the controller's requests fall and three level shifters switch together, or about 2.209 us, where sleep rises from 0 V to vdd in 0.4 ns. The trouble node changed from copy to copy (sense, hold, sleep, ground_on, the input stage's tail and the string's nodes).

Cause
-----

The stops are failures of the Newton iteration. ngspice cuts the step to 1.25e-18 s without a converged point, and a limit of 100 iterations a step (itl4) in place of ngspice's 10 stops the first four failing copies at the same time and node.

The detector's pmos load is what brings them. The same 68 copies were run with one change each:

.. list-table::
   :header-rows: 1

   * - Change in every copy
     - Copies that stopped
   * - none
     - 14
   * - MIM capacitor 3.01 um wide in place of 3 um
     - 14
   * - detector replaced by 1 kohm from hold to vss
     - 1
   * - load removed
     - 0
   * - load replaced by an ideal 340 nA source from vdd
     - 0
   * - ideal 340 nA source, with an off pmos of the load's size whose drain is on sense
     - 3
   * - load's gate on a fixed 0.85 V below vdd in place of vbp
     - 10
   * - load's source on a fixed 1.5 V below vdd, its well on vdd
     - 4
   * - impact ionisation switched off in the kit's hv pmos model
     - 16
   * - gate current and GIDL switched off in the kit's hv pmos model
     - 6
   * - 30 fF on each level shifter's outputs
     - 16

The circuit's state is defined at both edges, since an ideal current source gives sense the same 55 to 65 mV and never stops, and the edges are not too fast, since a wire load on every shifter output changes nothing. The stops follow the kit's PSP 103 pmos carrying the load current onto sense. Why the iteration fails there was not traced further. A relative tolerance of 1e-3 in place of the project's 1e-4 ran the two copies it was tried on, and is not used.

Fix
---

None has landed, and the crossings run keeps the failing corners as failures (record of crossings, section Failures). The locked corners are not affected.

An nmos of 0.45/0.6 um with its gate on vdd, placed between the load's drain and sense, ran all of the 68 copies, and again with the 3.01 um capacitor. Every detect row stayed met at the five locked corners, with releases of 0.779 to 0.856 V and hold ahead of vddd at every corner. It was not kept for three reasons. The same device 0.3 um wide stopped 6 of the 68 copies, so its result depends on its size as a chance would. It stopped one of the 29 colder copies (sf, -40 C, 3.3 V, at 2.003 us), which is a supply of the planned crossing sf_cold_3v6. Sense then rises only to vdd less an nmos threshold while vddd is absent, so the Schmitt trigger's pmos half conducts and detect_idd_absent grows from under 0.1 nA to 44 to 156 nA. An rppd unit of 5 kohm in the same place stopped 4 of the 68, and a pmos with its gate on vss stopped 8.
