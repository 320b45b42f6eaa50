pn: loop noise read with the OTA at a rail
==========================================

Observed
--------

The loop-noise deck first held ``vg`` at its regulated value with a servo,
an integrator on ``vg`` that fed a current into ``vfb`` and acts at DC only.
The operating point converged, but the OTA's gain from ``vfb`` to ``vg`` was
0.1 at 100 kHz instead of above 1, and its sign was that of a feedthrough.
``vfb`` sat at 4.8 V.

Cause
-----

With its capacitor open at DC, the servo is only one more equation for the
OTA input, and Newton found a second solution far outside the OTA's input
range, with the input pair fully steered. The OTA was then at a rail, as at a
plain DC point of the oscillator.

Fix
---

``vfb``, ``vset`` and ``vg`` are held at their mean values from the
oscillating ISF reference run through 100 H inductors, which fix the DC point
and are open at the offsets. The OTA then works at its regulated point, with
an integrating gain of 1.45 at 100 kHz. The detector's gain is read in a
second deck with ``vg`` held by a source, because the held tank nodes also
reach ``vg`` through the gate network, which an amplitude change does not.

Runs
----

The loop-noise decks of the pn command at tt, first with a stand-in for the
detector and bias (not yet written then), and then with the blocks.
