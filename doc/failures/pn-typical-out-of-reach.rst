Phase noise: out of reach in three attempts
===========================================

Observed
--------

The phase-noise model puts the design at -105.1 dBc/Hz at 1 MHz at tt, against
the specification's -112 dBc/Hz, while ss_cold (-116.1) and ff_hot (-112.7)
meet it (pn bench on the extracted core and bank, before the attempts below).
At tt the varactor's C-V transition lies inside the band, and its AM-to-FM
coefficient reaches 125 MHz/V at vtune 0.6 V, against 35 and 45 MHz/V at the
other corners. Two slow-node terms then dominate: the amplitude loop
(-108.6 dBc/Hz) and the tail reference branch (-108.4 dBc/Hz). The white
terms of the tank, pair and tail add up to about -115 dBc/Hz.

Attempts
--------

The attempts and their results are listed in the following table. Attempts 2
and 3 are pn bench runs at tt on the schematic of the changed blocks.

==  =====================================================  ==========  ==========  ==========
#   Change                                                 Loop        Tail ref.   Total
==  =====================================================  ==========  ==========  ==========
1   44 kohm and 4 pF on the tail mirror gate, bypassed     (-113)      (-101)      (-101)
    in the start window
2   reference branch at 0.4 mA (5.5:1), V-to-I 120 um at   -108.3      -112.9      -106.4
    0.49 kohm, pMOS turn-around 240 um / 1 um
3   as 2, with 40 pF on vg and twice the OTA's steady      -108.5      -112.9      -106.5
    current
==  =====================================================  ==========  ==========  ==========

Attempt 1 was worked by hand and with .noise of the reference branch, filter
and tail at all three corners, in the review of the change: the filter
resistor's own thermal noise at the tail gate gives a relative tail-current
noise of 2.1e-7 per rtHz at 1 MHz, five times the reference branch's. It was
not committed.

Attempt 2 lowered the reference branch's relative noise from 8.4e-8 to
4.9e-8 per rtHz and the 1/f^3 corner from 1256 to 561 kHz, and is kept.

Attempt 3 left the noise on vg at 13.8 nV/rtHz. The loop's input noise is
shared between the OTA (about 34 nV/rtHz) and the two 49 kohm Thevenin
resistances of the ratio network (about 28 nV/rtHz each), and the noise that
reaches vg from either scales with gm/C, which the attempt kept, since the
crossover sets it. It was reverted.

Cause
-----

The remaining terms are frequency modulation through the varactor's AM-to-FM
coefficient, which a 3-bit bank forces to be large: the varactor must span
about 7% at every code and corner. The loop term can only fall with a lower
crossover, which the step bench's settling rule (drift below 1% of the step
in the 500 ns before each step) does not allow, or with a quieter ratio
network at several times the detector's current. The tail reference term sits
near the thermal floor of a weak-inversion mirror at 0.4 mA.

Judged over the band
--------------------

The pn bench was then changed to judge each corner at the bank code that the
tune bench selects and at the largest AM-to-FM coefficient inside that code's
band, which a sweep of vtune finds. This moved the worst case. In the CI run of
2026-12-23 (extracted core and bank, model estimate) the corners give the
following figures.

=======  ====  ===============  =========  ==========  ==========  ==========
Corner   Code  Band (vtune, V)  AM-to-FM   Loop        Tail ref.   Total
=======  ====  ===============  =========  ==========  ==========  ==========
tt       6     0.682 to 0.870   91.1       -112.0      -116.1      -109.7
ss_cold  4     0.450 to 0.625   115.8      -111.0      -114.3      -108.6
ff_hot   7     0.786 to 0.989   109.1      -108.6      -114.4      -107.0
=======  ====  ===============  =========  ==========  ==========  ==========

The coefficient is in MHz/V and the terms in dBc/Hz at 1 MHz. At every
corner the selected band now lies on or next to the varactor's steep C-V
transition, so ss_cold and ff_hot, which met -112 dBc/Hz at code 4 and
vtune 0.6 V, miss it as well. The loop term is the largest at every corner.

Status
------

The row stays unmet in signoff/pending at all three corners, at -109.7
(tt), -108.6 (ss_cold) and -107.0 dBc/Hz (ff_hot) in the CI run of
2026-12-23. Meeting it needs a change of the architecture: a varactor
arrangement with less AM-to-FM conversion at the same tuning range, or a slow
loop with a lower crossover and a longer step bench.
