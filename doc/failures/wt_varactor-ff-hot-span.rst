wt_varactor: tuning span too small at ff_hot
=============================================

Observed
--------

The first cut of the tank had varactors of w = 300 um, l = 0.2 um (ng = 30) a
side, about 2.0 pF of fixed cap_cmim a side and a bank step of 174 fF. At
ff_hot the varactor moved only 404 fF a side between vtune = 0.1 and 1.1 V,
which is a frequency span of 6.4% at code 0 and 4.8% at code 7. The best code
(6) missed the low band edge by 1.7 MHz. At ss_cold the best code held the
band with 10 MHz to spare at the high edge, well short of the 1% that the
architecture (section 5) keeps for spare.

Cause
-----

The tank nodes sit at vdd, so at ff_hot (1.32 V, low threshold) the C-V
transition of the varactor lies near vtune = 1.0 V and has only half crossed
at 1.1 V. Averaged over the 250 mV swing of each node, the capacitance at
vtune = 1.1 V is also higher than at the rest point (by 115 fF a side in the
final design at code 0). The varactor had been sized from its full swing at
tt.

Fix
---

The varactors were widened to w = 450 um with 2.5 um fingers (ng = 180), which
gives about 600 fF of swing-averaged span a side at ff_hot. The bank step was
cut to 150 fF at tt (LSB capacitors of 177 fF) and the fixed capacitance was
set to 0.99 pF across the tank, so the best codes of the tank bench at the
three corners (2, 4 and 5) sit near the middle of the code range. On the whole
circuit, with the extracted core and bank and the wire loads, the tune bench
selects codes 6 (tt), 4 (ss_cold) and 7 (ff_hot), which hold the band with
70.1, 59.4 and 49.6 MHz to spare (CI run of 2026-12-23).

Runs
----

The failure was seen in plain ngspice runs of the tank bench with the ff_hot
and ss_cold corner headers of the sign-off configuration. The fix was checked
with ``signoff sim signoff/wigtone.toml tank --corner tt``, ``--corner
ss_cold`` and ``--corner ff_hot``. Both use the 540 fF a side of other tank
loads that the bench assumes at every corner.
