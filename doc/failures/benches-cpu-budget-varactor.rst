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

The step bench moved to 30 ps, the detector bench to 10 ps, the ISF runs to
a 40 ns lead, and the step runs close the loop 0.8 us before the step and end
after 5.2 of the step's own time constants. The ISF runs at 10 ps and the
held runs at 40 ps were tried and given up, because they moved
flicker_corner at ss_cold (292.3 to 306.3 kHz) and the transistor frequency
behind model_frequency (2.3 MHz at tt) by more than a tenth of the margin.
Three other changes were given up for the same reason. The CI run of
2026-12-24 at 21:45 UTC still took 225.6 CPU-minutes, as the same benches
take 10 to 25% more or less CPU time from one run to the next, so the
budget stays listed in ``signoff/pending``. Meeting it needs fewer
whole-circuit microseconds, for example the two step runs in one, and was
not done here.

Runs
----

``signoff sim signoff/wigtone.toml BENCH --corner CORNER`` for the detector,
amp, step and pn benches, 2026-12-24 between 19:05 and 20:56 UTC; the
figures are listed in the design review, section 5, and the CPU time of the
CI run that followed is in the README's run table.
