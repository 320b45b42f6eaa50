wt_ota: input noise above 27 nV/rtHz
====================================

Observed
--------

With the steady-mode gm that puts the slow crossover inside 50 to 150 kHz, the
input noise at 1 MHz is 36 to 54 nV/rtHz, against the budget of 27 nV/rtHz, and
gm is 18 to 26 uS, against about 30 uS.

Cause
-----

The slow crossover is P gm / (2 pi C). With P up to 0.7 V/V and about 20 pF on
``vg``, 150 kHz caps gm at about 27 uS at typical, and lower at ss_cold, where
weak-inversion gm rises by a quarter. At that gm the pair alone gives about
40 nV/rtHz in the kit's PSP model, whose channel noise in weak inversion is
about 1.7 times 2qI, and the nMOS mirror adds most of the rest. The model's
1/f noise adds only about 6 nV/rtHz at 1 MHz. Reaching 27 nV/rtHz needs gm of
60 to 75 uS, which with the same crossover needs 60 to 70 pF on ``vg``.

What sets the loop line of the phase-noise budget is the product of the input
noise and the crossover, which scales as the square root of gm divided by the
``vg`` capacitance. The steady tail was therefore set for the crossover, and the
noise stays open.

Fix
---

Not fixed. Meeting both needs a ``vg`` capacitor in wt_core of about three
times the present one, or a budget restated as noise times crossover.

Runs
----

The OTA testbench with the operating point at ``vg`` = 0.6 V (plain ngspice,
same models and corners), whose noise figure is referred to the loop injection
source with noiseless source resistors.
