wt_tune: negative offsets short at ff_hot
=========================================

Observed
--------

With 62.5 nA in every tap, the offset of t1 at vtune 0.6 V read 17% below its
nominal at ff_hot, against 10% expected from the rppd corner.

Cause
-----

The varactor slices leak gate current into their taps. At ff_hot a slice sends
14 nA into a gate at 0.24 V and 29 nA into one at 0 V, a fifth to a half of the
tap current, and the current into a negative tap opposes its sink. A second
leak of the same kind appeared in the first RC filters of the tail gates, where
MOS capacitors drew enough gate current through 1 Mohm at ff_hot to raise the
supply current from 0.5 to 1.4 mA.

Fix
---

The sinks of t1 and t2 carry 375 and 188 nA, so that the gate current stays
below 4% of them at vtune 0.6 V, and the filters use MIM capacitors. The worst
offset error of the taps inside the rails now reads 0.40, 4.58 and 8.29% at tt,
ss_cold and ff_hot. The positive taps keep 62.5 nA, because they sit where the
gate current is small.

Runs
----

The varactor alone with a swept gate, plain ngspice, ff_hot, 2026-12-24 at
11:30 UTC, schematic. The fix was run with ``signoff sim signoff/wigtone.toml
taps`` at the three corners on 2026-12-24 at 11:30 UTC, schematic.
