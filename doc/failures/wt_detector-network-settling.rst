wt_detector: ratio network too slow for the start-mode loop
===========================================================

Observed
--------

In the first whole-circuit transients at tt the amplitude overshot to 650 mV
in the start window and was still 60 mV high at 1 us, and vfb sat 22 mV below
half of pk while the loop was still moving (startup bench waveforms with vfb,
vset and pk saved).

Cause
-----

The ratio network's 400 kohm halves were compensated for 0.1 pF of OTA input,
but the OTA's 160 um input pair loads vfb and vset with 0.32 pF in its steady
mode and 0.7 pF in its start window. The mismatch left a step response whose
slow part decayed with 200 kohm against about 2 pF, some 400 ns, a pole inside
the start-mode loop.

Fix
---

The halves were cut to 100 kohm (200 kohm in all), the OTA input pair to
60 um / 1 um, and the compensation resized for 0.3 pF of OTA input, so a
mismatch in either mode settles in about 40 ns. The divider ratio was raised to
0.585 so that the OTA's input common mode sits 65 mV higher at ss_cold, and the
vref weight was set again on the whole circuit. The startup bench then settles
in 262 ns at tt, 501 ns at ss_cold and 237 ns at ff_hot, on the extracted core
and bank.
