Benches: frequency read low by the time step
============================================

Observed
--------

The same whole-circuit run at tt, code 4 and vtune 0.6 V gave 2317.2, 2324.8,
2328.7 and 2330.8 MHz with the largest time step at 10, 7, 5 and 3.5 ps.

Cause
-----

Gear integration lags the phase by an amount that grows with the square of the
step. A fit of f = f0 - k h^2 to these runs gives f0 = 2332.8 MHz, so the
reading is 0.34% low at 7 ps and 0.09% low at 3.5 ps, against a band margin
of about 2% and a model agreement of 1%.

Fix
---

The tune and model benches read frequency from runs with a largest step of
3.5 ps. The amplitude benches keep 7 ps (10 ps for the 16 us step bench),
where the amplitude reads 0.3% (0.9%) low.
