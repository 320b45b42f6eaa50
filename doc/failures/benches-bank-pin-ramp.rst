Benches: frequency read while the bank settles
==============================================

Observed
--------

The first tune runs at tt read code 4 higher in frequency than code 3
(2463 against 2433 MHz at vtune 0.1 V), and the kicked runs of codes 4 to 7
held only about 300 mV instead of 500 mV.

Cause
-----

The harness raised b[2:0] in 1 ns at the start of every run, as it does en.
A set bit pulls its switch nodes to ground through 20 kohm against up to
0.7 pF of series capacitance, about 14 ns, so a 20 ns run started from an
operating point with every bit clear and read the bank half settled.

Fix
---

The bank pins are static inputs, so the harness now holds them at their level
from the operating point on. The same tune run then gives a frequency that
falls step by step with the code (2390.7 MHz at code 4 against 2435.6 MHz at
code 3, vtune 0.1 V, tt).
