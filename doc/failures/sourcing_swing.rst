Sourcing swing at ff, 125 C, 3.0 V
==================================

Symptom
-------

With Mp at 200/0.5 um, the swing deck run at ff, 125 C with vdd at 3.0 V left 0.255 V between vdd and the pad while sourcing 1 mA, against 0.25 V. The three other process and temperature corners at 3.0 V passed, and the locked corners never run ff at 3.0 V.

Cause
-----

Mp's largest gate drive is vgs(Mn) + vsg(Mp) at quiescence less the lowest vgn, which does not depend on vdd. Both thresholds are lowest at ff, 125 C, so Mp has the least drive beyond its own threshold there, not at ss.

Fix
---

Mp and its replica Mp_r were widened by a quarter (250/0.5 um in 50 fingers, and 5/0.5 um), which keeps the quiescent current. The margin at ff, 125 C, 3.0 V became 0.219 V, and 0.190 V at ss, 125 C, 3.0 V. Phase margin stayed above 74 degrees and the supply current at typical rose from 94.7 to 95.4 uA.
