Benches: operating points keyed to the supply
=============================================

Observed
--------

In the crossings run of 2026-12-24 at 03:43 UTC (``make crossings``), the OTA
bench missed ota_saturation at hot_low (-120.8 mV) and slow_hot (-88.8 mV) and
ota_margin_steady at hot_low, where the steady loop's gain stays below unity
and the bench prints 0. Its output range at hot_low tops out at 0.714 V, below
the 0.72 V that the bench asks for. The amp bench found no balance point at two
crossings, as listed in the following table.

=========  ==========  ===================================================
Crossing   First vg    Result
=========  ==========  ===================================================
cold_high  499.7 mV    six trials up to 679.7 mV, error -0.7 to -68.4 mV
hot_low    726.0 mV    OTA offset read as -17.1 mV, held run not settled
=========  ==========  ===================================================

The closed-loop startup runs at the same crossings settled at 499.0 mV
(cold_high) and 525.8 mV (hot_low).

Cause
-----

Both benches take their operating point from the supply alone. The OTA bench
sets its input common mode and regulated ``vg`` to 0.45 and 0.72 V at 1.08 V
and to 0.63 and 0.49 V at 1.32 V, the values of ss_cold and ff_hot, and the amp
bench's balance search starts from the ``vg`` found at those corners
(``model/wigtone/loop.py``, GUESS). At the specification's corners the supply
identifies the process, but at a crossing it does not. Fast devices at 1.08 V
regulate below 0.72 V, and slow cold devices at 1.32 V above the last trial of
679.7 mV, beyond six trials of at most 60 mV each.

The slow_hot miss is the OTA's own. The OTA deck of that crossing was rerun in
plain ngspice (2026-12-24, 04:12 UTC, schematic) with the detector's common
mode there (452 mV) and the held ``vg`` of the amp run there (692.9 mV). The
saturation margin was -59.0 mV, with 29.2 dB of gain at ``vg`` and an output
range up to 0.797 V, so the output-side input device leaves saturation short
of 50 mV above ``vg``, as in the failure note "wt_ota: output stops short of
the regulated vg". The steady and start-window margins there were 85.8 and
73.5 degrees.

Fix
---

The amp bench's search now takes its first guess from the corner's devices
where the corner header names them, and a run whose kick dies moves on by the
largest step. In the crossings run of 2026-12-24 at 04:21 UTC it found the
balance point at every crossing in two or three runs, at 731.6 mV (cold_high)
and 508.4 mV (hot_low) among them.

The OTA bench still sets its operating point from the supply, so its figures
at hot_low are not judged at that crossing's own point, and both OTA misses
stay listed in ``signoff/pending``. The OTA's headroom at slow and hot devices
on the low supply is a design issue of wt_ota and is left open.
