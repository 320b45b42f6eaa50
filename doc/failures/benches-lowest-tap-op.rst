Benches: no operating point for the lowest tap at ss_cold
==========================================================

Observed
--------

The startup bench stopped at ss_cold with "Transient op failed, timestep too
small" in its operating point of the whole circuit at vtune 0.1 V, which
gives the steady lowest tap for the row startup_oxide (CI run of the
staggered varactor, 2026-12-24).

Cause
-----

With en high and the loop free, the operating point holds the whole
oscillator and its amplitude loop, whose OTA drives vg with a high DC gain.
ngspice found it at tt and ff_hot but not at ss_cold, and the same deck with
vg held converged at once. Holding en low is no way out, because the tuning
port is off with the rest of the bias, and all six taps then sat at 0.90 V.

Fix
---

The operating point holds vg and the OTA output at the first guess of the
balance search. The taps do not depend on vg.

Runs
----

The failure was seen in ``signoff sim signoff/wigtone.toml startup --corner
ss_cold``. The deck with vg held gave the lowest tap at 8.8 mV in plain
ngspice, and the fix was checked with the same command.
