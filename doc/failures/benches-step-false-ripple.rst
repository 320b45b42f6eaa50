Benches: false ripple of the step runs at 40 ps
===============================================

Observed
--------

The step bench at tt with a 40 ps largest step gave ripple_pct 0.46% and
overshoot_pct 2.59% (run of 2026-12-24 at 03:29 UTC), although the envelope
fell monotonically after the step down. At 20 ps the same bench gave 0.08% and
0.55% (run of 2026-12-24 at 03:41 UTC).

Cause
-----

At 40 ps, about ten points a cycle, each cycle's peak scatters by about
0.3 mV rms from the trapezoidal rule's error. Ripple is the peak-to-peak of
about 1200 cycles, and overshoot the single lowest cycle after the step, so
both read the scatter's extremes.

Fix
---

The step runs take a 20 ps largest step.

At 20 ps the scatter still reads as a small overshoot: the CI run of
2026-12-24 at 05:43 UTC gave overshoot_pct 0.61% and ripple_pct 0.057% at tt,
where the same step runs at 2 ps (started at 07:13 UTC) gave 0.019% and
0.012%. The difference is within a tenth of each row's margin (design review,
section 5).
