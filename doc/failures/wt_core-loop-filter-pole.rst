wt_core: second loop pole short of its margin
=============================================

Observed
--------

With the loop capacitance split as 5 pF at the OTA output, 15 pF on vg and
110 kohm between them, the OTA bench gave a steady phase margin of 50.4
degrees at the high end of the plant gain at tt, against the row's 62 (ota
bench, 2026-12-24 at 10:40 UTC, schematic). With 4 pF, 16 pF and about 75
kohm it gave 55.6 degrees at ss_cold.

Cause
-----

The steady loop crosses at 240 to 300 kHz at a plant gain of 3.8 V/V (ota
bench, three corners), not near 140 kHz. A pole 2.75 times above that
crossover must sit near 0.8 MHz, and the 110 kohm pole lay at about 390 kHz.

Fix
---

The resistor is 46 kohm (four segments of 0.5 by 22 um), with 4 pF at the OTA
output and 16 pF on vg, which puts the pole near 1.1 MHz. The steady margin is
then 63.2, 66.3 and 68.6 degrees at the high plant end (ss_cold, tt, ff_hot,
ota bench, 2026-12-24 at 10:45 UTC, schematic). At 1 MHz the pole takes about 3
dB off the OTA and detector noise, not the 6 dB of a pole near 400 kHz,
because a lower steady crossover would lengthen every step and startup run.
