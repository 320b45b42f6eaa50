Benches: open-loop gain read across the tank's start from rest
==============================================================

Observed
--------

The core bench gave an open-loop gain of 13.2 V/V at ff_hot, code 7, vtune
0.1 V, against 2.3 to 3.6 V/V at the other combinations and the row's 1.9 to
3.8 V/V. The rising staircase read 3.0 mV at vg 510 mV, 256.5 mV at 530 mV and
519.9 mV at 550 mV, and the gain came from the last two steps. The falling
staircase read 467.8 mV at 530 mV and 522.5 mV at 550 mV, 2.7 V/V (schematic
bench ``signoff sim signoff/wigtone.toml core --corner ff_hot``, extracted core
and bank).

Cause
-----

At that combination the tank starts from rest only at vg 510 to 530 mV, where
the small-signal gain barely exceeds the loss, so the tank grows slowly from
the seed current and was still growing at the end of the 30 ns dwell. The step
that straddles 500 mV was the one in which the tank started, and its reading
was short of the steady curve. The steady curve, which the falling staircase
follows because each of its steps starts from an oscillating tank, holds no
such step.

Fix
---

The gain at 500 mV, and the vg that gives 500 mV, are read on the falling
curve. Hysteresis is still read on the rising curve within 30% of 500 mV,
where a short rising step would show as a difference from the falling one.
The same ff_hot run then gives 2.73 V/V at code 7, vtune 0.1 V, and 2.81 to
3.38 V/V at the other three combinations. A test case starts a synthetic tank
from rest across the target and checks that the gain stays at its known
value.
