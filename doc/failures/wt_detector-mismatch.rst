wt_detector: mismatch over the budget
=====================================

Observed
--------

Eight mismatch samples of the detector bench at tt gave a balance amplitude
from 494.9 to 513.6 mV, with a standard deviation of 6.6 mV differential. The
architecture, section 5, allows 8 mV single-ended at 3 sigma for the followers,
the OTA pair and the ratio network together, which is 5.3 mV differential at
1 sigma, before any share for the OTA.

Cause
-----

The replica (4 um by 2 um) dominated the threshold mismatch against the two
followers. The rppd dividers (0.5 um wide) add an estimated 0.3 mV of ratio
error on each of ``vfb`` and ``vset`` at 1 sigma. The detector gain is only
0.17 V of ``vfb - vset`` for each volt of differential peak, so either term
moves the balance by several mV.

Fix
---

The replica was widened to 8 um at twice the current, which keeps its density,
and the dividers were made 1 um wide at the same resistance. The wider
resistors carry more end capacitance on ``vfb`` and ``vset``, which left a slow
tail of 10% of each amplitude step until the bottom capacitors were reduced from
14.1 um to 10.8 um square, checked by an AC sweep of the divider with the OTA
input pair as load.

The same eight seeds then gave 497.0 to 509.4 mV, a standard deviation of
4.4 mV differential, or 6.6 mV single-ended at 3 sigma. About 4.5 mV
single-ended at 3 sigma is left for the OTA pair, that is, an input offset of
about 0.5 mV at 1 sigma.

Runs
----

The first samples were run with
``signoff sim signoff/wigtone.toml detector --corner tt --samples 8``. The fixed
block was run as plain ngspice with the kit's mismatch libraries at tt and the
same seeds 1 to 8.
