wt_buffer: mixer quad bias read before it settled
=================================================

Observed
--------

With a 12 ns transient and a 2 ns window, the buffer testbench read 39.5% of
the LO cycle with the quad gates above threshold at ss_cold, below the 40 to
60% window, and a quad bias Vgs of 438 mV.

Cause
-----

The quad's 0.5 pF coupling caps and 20 kohm bias resistors settle with a 10 ns
time constant once the buffer starts switching, and a 2 ns window holds 4.9 LO
periods, so averages of the gate voltage beat with the window.

Fix
---

The transient runs for 60 ns and every figure is read over the last ten LO
periods. The share at ss_cold is 41.8% and the bias Vgs 450 mV at every corner.

Runs
----

The buffer testbench in plain ngspice at ss_cold with 12 ns, 40 ns, 60 ns and
150 ns transients, and ``signoff sim signoff/wigtone.toml buffer --corner
ss_cold``.
