Bias current and start-up current
=================================

Symptom
-------

The first sizing of the beta multiplier drew 20 uA, twice the budget, and its start-up pull-up drew about 460 nA once the core ran.

Cause
-----

The rppd resistor was too short for the chosen mirror ratio, and the pull-up device was sized for speed rather than for its standing current.

Fix
---

A longer rppd (w = 1 um, l = 21.5 um with 5 bends), a 200 um long pull-up gated by the core's nmos node, and a stronger sense device. The bias now draws 9.6 uA at typical, and the start-up branch 60 to 220 nA once the core runs.
