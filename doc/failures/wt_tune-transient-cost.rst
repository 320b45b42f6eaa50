wt_tune: first tuning port too costly in every transient
========================================================

Observed
--------

The first tuning port, a rail-to-rail buffer of 37 transistors with a
steered tail, cascoded input and one floating offset a tap, met every row of
the taps bench, but a 100 ns run of the whole circuit took 10.7 to 12.9 s of
CPU against 6.6 to 7.0 s before (held amp deck at tt, 2026-12-24), which would
have taken make check far beyond its CPU budget.

Cause
-----

Every whole-circuit transient evaluates each transistor and rppd of the port
at every step, although the port's nodes hardly move in those runs.

Fix
---

The tuning signal now reaches the taps through 20 pF from vtune to each tap,
so the DC servo that holds the offsets carries no signal at 1 MHz and its
noise is filtered. The servo is two five-transistor OTAs at 2 uA a side, and
the port has 19 transistors and 7 rppd and draws about 17 uA. The same 100 ns
run then takes 8.2 to 8.8 s. Its offsets, noise, input current and margin
are on the taps bench.
