Benches: seed source breakpoints
================================

Observed
--------

The core bench at a 40 ps largest step took 83 000 to 133 000 time points
for 1.55 us, where 39 000 were expected (runs of 2026-12-24 at tt).

Cause
-----

The seed noise current was a trrandom source with a new value every 200 ps.
ngspice sets a breakpoint at each change and takes about ten short steps
after it, so the seed, not the tank, set the step count.

Fix
---

The seed is a sum of 29 sinusoids between 1.8 and 3.2 GHz with phases from a
fixed seed (benches/seed.sp, written by scripts/seed.py), which has no
breakpoints. Its rms current is the level that the benches set. It stays in
every run where the tank starts from rest, and is left out of the runs that
start from a kick or a held balance.
