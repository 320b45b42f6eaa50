Benches: taps bench operating point by transient fallback at ss_cold
====================================================================

Observed
--------

At ss_cold the first operating point of the taps bench failed dynamic gmin,
true gmin and source stepping and converged only by ngspice's transient
fallback, which signoff reports as a note (CI run of 2026-12-24 at 16:43
UTC, the nominal run and eight of the ten mismatch samples).

Cause
-----

The same deck without the varactor slices, or without the tuning port,
converges directly, so the tap nodes are the hard part: each sits on a
current of 0.1 to 0.3 uA into megohms of rppd and on the gates of a slice
pair. Node sets on the servo output and the six taps at their expected
levels did not help. No cause beyond that was found.

Fix
---

None in the bench. The fallback's point was checked against the DC sweep
that follows, which converges by gmin stepping: at vtune 0.6 V the six taps
and the servo output agree within 10 uV, so the fallback found the DC
solution and not a floating or unsettled node.

Runs
----

Plain ngspice on the deck and the netlist that signoff wrote for ss_cold,
with the taps printed after the first ``op``.
