wt_tune: tap noise above 4 nV/rtHz
==================================

Observed
--------

The first cut had taps of 0.125 uA into rppd with 20 pF bypass capacitors and
a complementary buffer of about 600 uA in five-transistor halves. At 1 MHz the
buffer output alone read 3.9 to 5.3 nV/rtHz, and the taps 4.1 to 5.5 nV/rtHz.

Cause
-----

The kit's pMOS channel noise is about 1.5 times 4kT/gm, against about 0.75 for
the nMOS, and its transconductance per current is lower, so a pMOS device costs
three to four times the current of an nMOS one for the same noise. Every pMOS
in the signal path counted twice as much as estimated: the pMOS input pair
below the crossover, the pMOS mirror of the nMOS half, and the pMOS tap current
sources, which set most of each tap's own noise. Two more sources had not been
counted at all. Noise of the small bias branches, multiplied by the tail
ratios, reached the output wherever the two sides of a pair were unbalanced,
and noise of the steering reference moved the share of current between the
pairs.

Fix
---

The tap sources were cut to 62.5 nA and the bypass capacitors raised to 30 pF
(45 pF on t1). The nMOS and pMOS tails were steered so that one pair runs at a
time, with 330 to 390 uA, and both tail gates and both tap gate lines were
given RC filters below 100 kHz. The worst tap now reads 3.28, 3.33 and
3.61 nV/rtHz at tt, ss_cold and ff_hot, each at vtune 0.3 V.

Runs
----

The first cuts were run as plain ngspice with the sign-off corner headers. The
fix was run with ``signoff sim signoff/wigtone.toml taps`` at the three corners
on 2026-12-24 at 11:30 UTC, schematic.
