pn: timestep error in the injected phase shift
==============================================

Observed
--------

The first ISF runs put each charge in with a PWL current pulse of 4 ps base
and read the phase shift against a reference run without the source. A run
with the same source at zero charge already differed from the reference by
0.15 to 0.19 mrad at every injection time, always in the same direction. A
5 fC charge into ``lp`` moves the phase by only 2 to 3 mrad, so the error was
6 to 9% of the reading.

Cause
-----

Each corner of the PWL source is a breakpoint. ngspice cuts the step at a
breakpoint and grows it again over the following steps, so the perturbed run
integrated a few cycles on a finer grid than the reference. The Gear
integration error of the oscillator phase depends on the step, so the two runs
drifted apart by the difference of their integration errors.

Fix
---

The charge is now a Gaussian current pulse from a B-source, which sets no
breakpoint, and truncation control is set out of the way (``trtol=1000``) so
that the step stays at its maximum of 4 ps. The perturbed runs then keep the
reference run's time grid point for point, which the bench checks on every
run, and fails on. A run with the source at zero charge is now identical to
the reference to the last digit.

Runs
----

Plain ngspice runs of the core, bank and varactor with the coil, the mixer
load and stand-ins for the detector and bias (not yet written then), at tt,
code 4 and vtune 0.6 V, with the phase read from the zero crossings of the
differential tank voltage over 300 ns.
