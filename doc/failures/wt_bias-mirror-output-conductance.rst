wt_bias: output currents spread over corners
============================================

Observed
--------

The first mirrors ran the nMOS side at 2.5 uA/um with L = 1 um and took every
pMOS output, ``ipre`` at 1:20 with L = 0.5 um among them, from one pMOS diode
with a 15 kohm level shift. With the outputs held at fixed voltages (``ipre`` at
0.92 V, ``ibuf`` at 0.5 V, ``iota`` at 0.7 V) the currents spread far more than
the reference, as listed in the following table.

================  =========  =========  =========
Figure            ss_cold    tt         ff_hot
================  =========  =========  =========
ipre_ua           407        503        624
ibuf_ua           58         67         81
iota_ua           4.82       5.30       5.68
================  =========  =========  =========

Cause
-----

In weak inversion the kit's nMOS keeps a large output conductance even at
L = 4 um (its current rose by 8 to 9% between 0.4 and 0.8 V of drain voltage at
tt and ff_hot), and the output drains sit up to 0.5 V above the diode. The
level shift left the pMOS diode close to triode at ff_hot, which raised every
pMOS output further. The spread of ``ipre`` cannot be taken out by scaling it
down, because at ss_cold only 0.16 V is left across the output at a node of
0.92 V.

Fix
---

The nMOS mirrors run in strong inversion (W/L of 1/4 at 5 uA a unit), ``ibuf``
and ``idet`` have their own pMOS diode with L = 1 um, and ``ipre`` has a diode
of its own at 23:1 so that it delivers 0.40 mA at 0.94 V at ss_cold. ``ipre``
still reads 0.47 mA at tt and 0.50 mA at ff_hot, where the node is lower. A
longer output device would narrow this, but it would slow the gate ``pb2``,
which must slew from vdd within the pre-bias pulse.

Runs
----

The first cut was run as a plain ngspice operating point with the sign-off
corner headers. The fix was run with ``signoff sim signoff/wigtone.toml bias`` at
the three corners.
