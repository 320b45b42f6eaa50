wt_buffer: LO swing below 400 mV
================================

Observed
--------

The first cut, with 0.57 kohm loads and a 14 um pair, gave 381 mV (tt),
386 mV (ss_cold) and 363 mV (ff_hot) of differential peak at the mixer quad
gates, against at least 400 mV.

Cause
-----

The loads were sized for a pole well above the LO, which left the product of
tail current and load too small. The tail current cannot grow within the
0.8 mA budget.

Fix
---

The loads went up to about 0.95 kohm, which still puts the output pole near
3 GHz with the quad, and the pair went down to 10 um to remove drain
capacitance, with the bias replica scaled to match. The buffer testbench then
printed 517 mV (tt), 514 mV (ss_cold), 502 mV (ff_hot), and 497 mV and 471 mV
at 1.08 V on tt and ff_hot.

Runs
----

``signoff sim signoff/wigtone.toml buffer --corner tt`` (and ``ss_cold``,
``ff_hot``, and ``--at vdd=1.08`` on tt and ff_hot).
