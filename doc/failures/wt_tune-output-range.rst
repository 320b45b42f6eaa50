wt_tune: buffer output short of vtune near the top at ss_cold
=============================================================

Observed
--------

At ss_cold (1.08 V) the buffer output is 15 mV below vtune at 0.9 V, 32 mV
below at 1.0 V and 99 mV below at 1.1 V. At tt it is 18 mV below at 1.0 V and
53 mV below at 1.1 V. The tap t0 at vtune 1.1 V reads 0.36 V at ss_cold against
0.44 V from the rppd corner alone, so the tuning curve flattens above vtune
1.0 V at that corner.

Cause
-----

The output half of the nMOS mirror is in strong inversion for low noise, with a
saturation voltage of about a quarter volt at ss_cold. Above an output of about
vdd - 0.1 V it works in triode, and the input pair must unbalance to keep the
output current, which the loop sees as an offset. vtune 1.1 V is also above
the supply at this corner, and no output can reach it.

Fix
---

Not fixed. A mirror twice as wide, with a lower saturation voltage, gained
about 10 mV at vtune 1.05 V and raised the worst tap noise at tt by
0.7 nV/rtHz. A class-AB output stage, or a
supply above 1.1 V at the slow corner, would be needed to follow to the top.

Runs
----

``signoff sim signoff/wigtone.toml taps`` at the three corners on 2026-12-24 at
11:30 UTC, schematic.
