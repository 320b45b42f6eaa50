Benches: make check above 200 CPU-minutes with the tuning port
==============================================================

Observed
--------

The clean-clone CI runs of the staggered varactor took 223.5 and 218.8
CPU-minutes for make check (2026-12-24 at 16:43 and 18:20 UTC), against the
200 CPU-minutes that a two-core machine allows in CI's 120 minutes. The step
bench took 93.1 and 72.1 of them, the pn bench 49.3 and 57.9.

Cause
-----

The six varactor slices and the tuning port added devices to every
whole-circuit run, and the new loop's time constant of about 1.1 us
lengthened each step run. A whole-circuit time point costs about 2.5 to
3 ms, nearly all of it in device evaluation, so ngspice's KLU solver gave no
gain. The same runs also took 10 to 25% more CPU time in the second CI run
than in the first.

Fix
---

Five settings were changed, each checked against the earlier run at the same
corner and within a tenth of the margin of every row it feeds: the step
bench at 30 ps, the detector bench at 10 ps, the ISF runs at 10 ps from a
40 ns lead, the held runs at 40 ps, and the step runs closed 0.8 us before
the step and ended after 5.2 of the step's own time constants. The ISF step
moved the stretch row flicker_corner at ss_cold from 292.3 to 306.3 kHz,
through the tail ISF's mean, which is more than a tenth of that row's thin
margin. Three other changes moved a figure by more than a tenth and were not
taken.

Runs
----

``signoff sim signoff/wigtone.toml BENCH --corner CORNER`` for the detector,
amp, step and pn benches, 2026-12-24 between 19:05 and 20:56 UTC; the
figures are listed in the design review, section 5, and the CPU time of the
CI run that followed is in the README's run table.
