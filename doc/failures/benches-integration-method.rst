Benches: gear damping and the trapezoidal step limit
====================================================

Observed
--------

The CI run of 2026-12-23 at 19:09 UTC took 641 CPU-minutes, most of it in the
whole-circuit transients at 7 to 10 ps. A held run at tt (vg 615.5 mV, code 4,
vtune 0.6 V, 200 ns, runs of 2026-12-24) read the amplitude as follows.

.. list-table::
   :header-rows: 1

   * - Method and largest step
     - Amplitude
     - False ripple
   * - gear, 2 ps (reference)
     - 512.27 mV
     - below 0.01%
   * - gear, 7 ps
     - 506.1 mV
     - 0.13%
   * - trapezoidal, reltol 1e-3, 20 ps
     - 512.16 mV
     - 0.04%
   * - trapezoidal, reltol 1e-3, 30 ps
     - 511.99 mV
     - 0.05%
   * - trapezoidal, reltol 1e-3, 40 ps
     - 511.76 mV
     - 0.10%

A first trapezoidal run with the kit's reltol of 1e-4 took no step longer than
about 16.6 ps, whatever its largest step.

Cause
-----

Gear's numerical damping takes energy out of the tank at every step, so the
loop balances at a lower amplitude and each cycle's peak scatters. The
trapezoidal rule keeps the tank's energy but reads the frequency low by
(w h)^2/12, and its truncation-error control, at a relative tolerance of
1e-4, cuts every step to near 17 ps on this tank.

Fix
---

Every whole-circuit transient runs trapezoidal with reltol 1e-3 (ngspice's
default), held runs at 30 ps, the startup run at 30 ps and the step runs at
20 ps. The frequency runs step at a fixed 10 ps with the truncation control
off, and the reading is mapped back through f = tan(pi f' h)/(pi h). The
comparison of each bench against its 2 ps run is in the design review.
