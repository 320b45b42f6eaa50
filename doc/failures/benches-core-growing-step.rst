Benches: core hysteresis read on a step still growing from rest
===============================================================

Observed
--------

The core bench read 31.3 mV of hysteresis at ff_hot, code 7, vtune 1.1 V,
against the 20 mV of the row core_hysteresis (CI run of the staggered
varactor, 2026-12-24). The rising step at vg 470 mV read 377 mV and the
falling step at the same vg 409 mV. The varactor taps also sat near 1.05 V
through the whole run instead of at their offsets of 0.5 to 1.7 V.

Cause
-----

The rising step that starts the tank from rest still grew across its 15 ns
window, from 293 to 408 mV, so its mean peak read the dwell and not a state
of the tank. Its level happened to lie within 30% of the regulated amplitude.
The taps were off at the operating point because en rose 1 ns into the run,
and the tuning port takes up to 0.2 ms to build its offsets after enable.

Fix
---

A rising step whose mean peak over the last third of the window differs from
that of the first third by more than 2% is left out of the hysteresis, and
the bench prints how many were left out (core_growing_steps). A settled
rising curve that lies below or above the falling one is still read in full,
as the unit tests show. en is high from the operating point, so the taps
start at their offsets. With both, the same corner reads 2.1 mV.

Runs
----

The failure was seen in ``signoff sim signoff/wigtone.toml core --corner
ff_hot``, and the rising and falling steps were read from the deck's
waveforms with the taps saved. The fix was checked with the same command.
A run with ideal tap sources read 3.1 mV with the new rule and 110 mV
without it, so the growing step, not the tuning port, made the figure.
