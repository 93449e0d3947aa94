Chopped stage floating in the non-overlap clock
===============================================

Symptom
-------

With the cascoded mirror, the chop deck at tt without mismatch gave a pad ripple of 92 mV peak to peak and an intercept of -2.0 mV at clk 10 MHz (``signoff sim signoff/nentap.toml chop --corner tt --samples 0`` on the working tree of revision e8f6dd4). At each phase change the pad dipped by 50 mV and recovered over about 1 us.

Cause
-----

The controller holds both phase requests low for one clk at each change, so that the two sets never conduct together. The shifted requests drove the switches directly, so for that clk every switch of the stage was open. The mirror's gate lost about 65 mV to the charge of the switch that opened, the cascodes sank less than the pair delivered, and both branches rose to 3.0 V within 50 ns. The tail followed, and through the pair's gate capacitance the floating gates rose to 1.6 V. When the next phase closed, the gate at fb pulled the string, and the loop recovered slowly. At clk 1 MHz the clk with both phases open lasts 1 us.

Fix
---

The shifted requests set and reset a latch in the vdd domain (nentap_chop_driver), which keeps the chopper in its last phase while both requests are low, and two NOR gates with delayed copies of each other make the phases from the latch with a gap of a few ns. The controller's clk with both requests low only keeps the set and reset inputs apart. The ripple at tt without mismatch fell to 1.36 mV and the intercept to 0.099 mV.
