wt_ota: start-window mode without headroom and phase margin
===========================================================

Observed
--------

A single nMOS mirror sized for the steady current (0.6 uA a side) needs more
than 1 V of Vgs at the window current (15 uA a side), so the diode-side input
device left saturation at ss_cold and the start-window loop had no usable gain.
Wide mirror halves switched in through pass devices on their gates restored the
gain, but the pass resistance and the gate capacitance added a pole, and the
window-mode phase margin fell to 57 degrees at ss_cold with a plant of 0.7 V/V.

Cause
-----

The mirror must be long for output resistance in steady mode and wide for
headroom in the window. A switch in series with the mirror gate puts its on
resistance in the signal path of the mirror node.

Fix
---

The wide halves (4u/1u) share the mirror gate permanently and are switched at
their sources by 2u/0.13u nMOS devices driven by the window signal, which sit
outside the signal path. The window-mode phase margin at ss_cold with 0.7 V/V
rose to 70 degrees, with the crossover at 1.94 MHz.

Runs
----

The loop-gain estimate of the OTA testbench with the operating point at
``vg`` = 0.65 V, in plain ngspice at ss_cold, before and after the change.
