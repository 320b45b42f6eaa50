wt_core: tail-gate filter adds more noise than it removes
=========================================================

Observed
--------

The phase-noise model put the design at -106.7 dBc/Hz at tt, code 4 and
vtune 0.6 V, against the specification's -112 dBc/Hz. Its largest terms were
the tail reference branch (-108.4 dBc/Hz) and the amplitude loop
(-113.8 dBc/Hz), both frequency modulation through an AM-to-FM coefficient of
114 MHz/V (pn bench, pn_tailref_dbc, pn_loop_dbc and amfm_mhz_per_v).

An RC filter was tried between the reference diode and the tail mirror gate:
44 kohm of rppd against the tail gate and 4 pF, a pole near 400 kHz, shorted by
a switch during the OTA's start window. The review of that change worked the
resistor's own noise: at 1 MHz the tail current's relative noise rose from
4.9e-8 to 2.1e-7 per rtHz (.noise of the reference branch, filter and tail at
all three corners), which alone gives about -101 dBc/Hz.

Cause
-----

The resistor's thermal noise reaches the tail gate attenuated only by the
filter, and the weak-inversion tail turns it into current with a gm/I of
17 per volt. Keeping that noise below the reference branch's at a pole of
400 kHz needs about 0.7 nF on the gate. The real pole was also near 510 kHz,
because the tail gate holds 2.2 pF, not 5 pF, and it left the slow loop
56 degrees of phase margin at ss_cold.

Fix
---

The filter, its switch and the start-window port to the core were taken out
again before the change was committed, and the core returned to the drawn
layout. The slow-node terms are worked on at their source instead.
