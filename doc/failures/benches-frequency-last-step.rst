Benches: last time step inside the frequency window
===================================================

Observed
--------

The tune and model benches stopped with "the time step between 8e-09 and
2e-08 s is not uniform (9.68 to 10 ps)" on their first run (run of
2026-12-24 at 03:36 UTC, tt).

Cause
-----

ngspice cuts the last step short to land on the run's stop time, which was
also the end of the frequency window, and the trapezoidal correction needs one
fixed step over the window.

Fix
---

The frequency runs go five steps past the window, and their truncation-error
control is switched off (trtol 1000), so no step inside the window is cut.
