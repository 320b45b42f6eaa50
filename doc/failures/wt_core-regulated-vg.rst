wt_core: regulated vg above the OTA range at ss_cold
====================================================

Observed
--------

The first core had a pair and a V-to-I stage of L = 0.13 um and a tail mirror
of 330 um. Open-loop transients of the core with an ideal tank load of 262 ohm
differential reached 500 mV of differential peak at vg of about 1.00 V at
ss_cold, 0.80 V at tt and 0.66 V at ff_hot. The five-transistor OTA, whose
pMOS input pair sits at a common mode near 0.4 V there, cannot hold its output
above about 0.8 V at 1.08 V of supply (the OTA note on its output range).

Cause
-----

sg13_lv has a strong reverse short-channel effect. At ss_cold its threshold is
0.49 V at L = 0.13 um and 0.38 V at L = 0.3 um (operating-point runs of a
10 um device). vg carries the V-to-I threshold, so the short channel put about
0.1 V on top of what the tail current needs.

Fix
---

The pair and the V-to-I stage were lengthened to L = 0.3 um, the pair widened
to 150 um to keep the pulse overdrive low, the pMOS turn-around widened to
60 um so the V-to-I keeps its drain headroom at 1.08 V, and the tail mirror
widened to 990 um (11:1 from 90 um) so it stays saturated with the lower tail
node at ff_hot. The same open-loop runs then reach 500 mV at vg of about
0.78 V (ss_cold), 0.67 V (tt) and 0.56 V (ff_hot), with the tail node at 0.30,
0.29 and 0.235 V against a tail Vdsat of 0.165 V at ff_hot. In the whole
circuit the loop regulates at vg of 0.63 V at tt (tune bench, tune_vg_mv).
