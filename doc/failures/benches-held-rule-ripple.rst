Benches: held run stopped while its input difference still drifted
===================================================================

Observed
--------

The step bench stopped at ff_hot with "the input difference still moves by
55 uV between its last two windows" on the second held run of the step-down
search (CI run of the staggered varactor, 2026-12-24).

Cause
-----

The run's stop rule compared the raw mean of vfb - vset over two 20 ns
windows. At ff_hot vfb carries about 10 mV of ripple at twice the tank
frequency, and a window edge that cuts a cycle moves the raw mean by some
30 uV. The rule read 24.5 uV between the windows and stopped the run at
60 ns, while the whole-cycle means that the search reads fell by about 8 uV
every 5 ns.

Fix
---

The stop rule reads the difference through a 1 ns RC probe in the bench,
which takes the ripple down about 30 times and lags the drift by 1 ns. The
search still checks the last two whole-cycle windows itself.

Runs
----

The failure was seen in ``signoff sim signoff/wigtone.toml step --corner
ff_hot`` and read from the held run's waveforms. The fix was checked with the
same command.
