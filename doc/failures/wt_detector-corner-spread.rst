wt_detector: balance amplitude spread over corners
==================================================

Observed
--------

The first detector drew the follower current through the ratio network alone
and fed the replica from a resistor to vss and a mirror of ``idet``. A resistor
from ``vset`` to vss carried the slope correction. Its balance amplitude, the
differential peak at which ``vfb`` equals ``vset``, moved far outside the
500 plus or minus 8 mV of the design review, finding R4, as listed in the
following table.

=========  ==============
Corner     det_balance_mv
=========  ==============
tt         522
ss_cold    562
ff_hot     467
=========  ==============

Cause
-----

Three effects added up.

* The resistor from ``vset`` to vss gave the replica a weight of 0.484 against
  0.5 on the peak node, so a share of ``vdd`` entered the balance.
* The followers' slope against amplitude is about 0.68, not the 0.93 that the
  architecture, section 1, assumes. Body effect alone gives 0.88 in a DC sweep.
  The rest comes from the conduction at the peaks, which is wide because the
  followers sit in moderate inversion. Every offset between the peak node and
  the replica is therefore enlarged by 1/0.68 in the amplitude.
* The follower and replica currents came mostly from resistors at different
  node voltages, so their density ratio followed ``vdd`` and the rppd corner.

With equal weights and the replica mirror sized to null the ``vdd`` term, the
balance came to 497 to 499 mV at the three corners, but it then moved by
1.1 mV for each percent of ``idet``, and ``idet`` from wt_bias moves by about 9%
between ss_cold and ff_hot.

Fix
---

Both sinks are now mirrors of ``idet`` and carry most of the current, so the
density ratio no longer depends on ``vdd``, the rppd corner or the value of
``idet``. In a check at tt, plus or minus 10% of ``idet`` moved the balance by
0.9 mV. The dividers are 400 kohm with capacitors across both halves, which
keeps their current near 1 uA without slowing the response. The slope
correction is a Thevenin source of 0.7375 ``vref`` behind the ``vref`` half of
the ``vset`` divider, so both weights stay exactly one half. The replica density was trimmed for an
equal balance at the three corners and the ``vref`` weight for 500 mV at tt.

Runs
----

The first cut was run as plain ngspice transients with the sign-off corner
headers, driving three detectors at 450, 500 and 550 mV for 80 ns each. The
fixed block was run with ``signoff sim signoff/wigtone.toml detector`` at tt,
ss_cold and ff_hot.
