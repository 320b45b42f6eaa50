pn: ISF readings that grew with the charge
==========================================

Observed
--------

At tt, the check run at three times the charge gave ISF samples up to 12.6%
(of the rms) away from the first runs, mostly on the gate and tail nodes. With that fixed, the gate samples still read 6 to 7% high at
three times the charge.

Cause
-----

The ISF runs first set ``vg`` once with ``.ic``, as the tune bench does. Each
charge then moved the amplitude for a few nanoseconds, the detector and the
slow OTA answered with a few microvolts on ``vg``, and the frequency offset
that this gives added a phase ramp that was read as part of the later
charges. The remaining gate error is the pair's own nonlinearity: 15 fC on the
gate network is 11 mV of gate bias for about 10 ns, and the pulse current
follows the gate voltage nearly exponentially.

Fix
---

``vg`` is held at its regulated value by a source in the ISF and AM-to-FM
runs. The loop crosses below 150 kHz, far under the 1 MHz offset, and its
noise is the separate loop term. The gate charge is 2 fC. The check run
injects the nodes in blocks (tank, then tail, then gate), so that no charge
follows one of a node whose slow recovery is fitted with another time
constant.

Runs
----

The pn command at tt, on the core, bank, varactor, OTA and buffer with
stand-ins for the detector and bias (not yet written then), read again
offline from its raw files with the revised fit.
