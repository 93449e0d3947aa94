Systematic offset that the chopper leaves
=========================================

Symptom
-------

The first landed cut of the chopped stage kept the first version's pair (30/1 um) and mirror (4/4 um) and wired each pair device to its own mirror device, with one switch set choosing which branch is the mirror's diode and which drives vgn. In the chop deck at tt without mismatch, clk 10 MHz, mux_out less fb over whole chop periods was 0.82 mV in both phases and the endpoint intercept was -0.87 mV, so the chopper removed nothing of the unchopped offset of 0.98 mV (``signoff sim signoff/nentap.toml chop --corner tt --samples 0`` on the working tree of revision e8f6dd4).

Cause
-----

The mirror swap in step makes the stage in one phase the mirror image of the stage in the other, so every systematic error is the same in both phases and only mismatch changes sign. The diode branch sat at the mirror's vgs (0.92 V at tt) and the other branch at vgn (0.64 to 0.72 V). The pair's and the mirror's drain conductance turned that difference into a current in the same direction in both phases. The stage alone, with the inputs equal, balances at vgn = 0.919 V and gives 3.8 mV of input offset per volt of vgn below that, a first-stage gain near 260. With 10 kohm to mid-supply vgn moves a further 60 to 90 mV across the pad range (review C5), which is 0.3 mV at that gain.

Fix
---

The mirror is cascoded by two 40/1 um nmos on vbn, so its devices see the same drain voltage in both branches, and its devices are 40/2 um in moderate inversion, so that its diode sits near the level of vgn at quiescence. A mirror of five units of the output stage's replica M20 (2.28/0.6 um) put the diode at vgn's level as closely, but in weak inversion and on 6.8 um2 it spread the unchopped offset to 17 mV at 3 sigma at ff, -40 C, past the specification's 12 mV; 40/2 um gives 4.8 mV at tt and 4.7 mV at ff, -40 C (``signoff sim signoff/nentap.toml offset --corner tt`` and ``--corner ff_cold``, 50 samples). The pair is 60/2 um, which halves its drain conductance. The stage alone now gives about 1.1 mV of offset per volt of vgn, and the chopped intercept without mismatch is 0.07 to 0.14 mV over the five corners at clk 1 and 10 MHz (row offset_chop_corners). The unchopped offset without mismatch fell from 0.71 to 1.77 mV to 0.013 to 0.029 mV over the corners (offset deck).
