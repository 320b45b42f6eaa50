Benches: startup run stopped by the bench time-out
==================================================

Observed
--------

The CI run of 2026-12-23 at 17:34 UTC (``make check`` on a clean clone) ended
in SIGNOFF FAIL: the startup bench gave no value at any corner, because signoff
stopped its ngspice runs after 30 minutes, and the rows startup and
startup_settled had nothing to judge. Every other row was met or listed.

Cause
-----

The startup run lasts 7.5 us at a 10 ps step, about 27 minutes of one core on
an idle machine. In a whole run the benches put more ngspice processes on the
8 cores than there are cores (the step bench runs two at each corner, the amp
bench its mismatch samples), the load stood near 11, and the run passed 30
minutes of wall time. The step bench, with 60 minutes, finished in 51.

Fix
---

The startup bench has ``minutes = 60`` in ``signoff/wigtone.toml``, as the
step and pn benches have.
