Output bias spread, one replica pair at a time
==============================================

The ratio of Mn's quiescent current to 50 M20 unit currents spread by 14.3 % sigma over mean over 50 mismatch samples with the first version's extracted core, where each replica was a single small finger (the design review of the built first version, D1). The runs below split that spread among the replica pairs, so that the number of fingers of each replica could be chosen from them.

Method
------

Each run simulates a scratch copy of every cell under build/split, made from the first version's schematics. In the copy, every MOS, rppd and MIM instance carries the kit's own per-device mismatch switch ``mm_ok=0`` except the devices of one pair, so only that pair draws mismatch. The "rest" run switches off every device of nentap_output and keeps the mismatch of the other cells. Each run is the output bias bench at tt with 50 fixed-seed samples, on the schematic of every cell:

``signoff sim build/split/RUN/split.toml output_bias --corner tt --schematic --samples 50 -j 3 --out build/split/RUN/run``

The configuration build/split/RUN/split.toml holds the tt corner, the output bias bench and its sigma over mean row, with the cells taken from build/split/RUN/cells.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Run (RUN)
     - Devices with mismatch
     - Sigma over mean
   * - all
     - every device of every cell
     - 12.45 %
   * - mn
     - M20 (xm20) and Mn (xmn)
     - 5.77 %
   * - mp
     - Mp_r (xmpr) and Mp (xmp)
     - 3.02 %
   * - ms
     - Ms_r (xmsr) and Ms (xms)
     - 2.48 %
   * - is
     - xisr and xis
     - 10.34 %
   * - feeds
     - the replica feeds xi20 and xsink
     - 2.78 %
   * - rest
     - every cell but nentap_output
     - 2.80 %

The six parts add in quadrature to 13.1 %, against 12.45 % with every device drawn, so the pairs act nearly independently. The schematic run reads lower than the extracted 14.3 %, which is within the error of a 50-sample estimate of sigma (about 10 %).

Finding
-------

The current error between xisr and xis holds most of the spread, as the plan expected. Ms works at a gm/ID of 1.4, so a current error of 1 % between xisr and xis moves vsg(Ms) by about 7 mV, and Mn's current moves by 0.9 % a millivolt of the loop. The single-finger xisr (2/2 um) carried a current error near 1.6 %. M20 comes next, since one finger of 2.28/0.6 um has about 6 mV of threshold mismatch. In Ms_r the width error of the kit's model (3 nm on a 1 um finger) is larger than the threshold term, because of the low gm/ID. The rest of the macro gives 2.8 %. It was not split further. The likely part is the bias's pair of output diodes, which sets vbp against vbn and so the feeds of M20 against those of Mp_r, and no change of the replicas reaches it.

Choice
------

M20 and Mp_r got four fingers each, and every finger has its own bias unit (xi20 and xsink). Ms_r and xisr got two units each against two of Ms and xis, so their ratio is 1:1 and not 1:7. The xis unit grew from 2/2 um to 7/7 um at the same W/L and so at the same gm/ID (5.6 at tt). Its vdsat is then 0.35 V at ff, 125 C, 3.6 V, against the 0.50 V of vsg(Mp) that xis has there, so a lower gm/ID would have taken xis out of saturation at that corner, and only the area was raised. The Ms unit grew from 1/16 to 1.5/24 um at the same W/L. More fingers of M20 would each cost 1.55 uA at ff, 125 C, 3.6 V, where the quiescent current stands at 144.8 uA against its 150 uA limit.

.. list-table::
   :header-rows: 1

   * - Design
     - Command
     - Sigma over mean
   * - schematic of the new replicas
     - ``signoff sim build/split/v1/split.toml output_bias --corner tt --schematic --samples 50 -j 3 --out build/split/v1/run``
     - 4.97 %
   * - extracted core of the new replicas
     - ``signoff sim signoff/nentap.toml output_bias --corner tt --samples 50 -j 3 --out build/replicas/output_bias``
     - 4.76 %

The first line used a scratch copy of the new cell that differs from the committed one only in giving xis, xisr and xmd one finger each where the layout draws two. The second is the committed cell and layout, which the row output_bias_spread judges.
