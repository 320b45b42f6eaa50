wt_varactor: AM-to-FM coefficient above 35 MHz/V at ff_hot
==========================================================

Observed
--------

With six staggered slices and 0.61 pF of fixed capacitance across the tank,
the pn bench read k = 36.34 MHz/V at ff_hot against the 35 MHz/V of the row
amfm, at the band's low edge (vtune 0.42 V). tt and ss_cold read 20.15 and
29.07 MHz/V (clean-clone CI run of 2026-12-24 at 14:33 UTC).

Cause
-----

At ff_hot the band sat low in vtune, where the two top slices are in their
C-V transition and no slice lies above them, so the composite curve bends
there. k at ff_hot fell from 42.3 MHz/V at vtune 0.32 V to 30.5 MHz/V at
0.52 V. Neither the slice spacing nor the area changes where the band sits
on that curve.

Fix
---

The fixed capacitors of the bank grew from 14.2 to 14.6 um square, 0.64 pF
across the tank, which lowers code 4's range at ff_hot by 16 to 22 MHz and
moves the band's low edge there to vtune 0.52 V, where k is 30.03 MHz/V.
ss_cold now selects code 3, with k at most 26.82 MHz/V and 48.4 MHz of band
margin. Phase noise at ff_hot improved from -114.62 to -115.85 dBc/Hz.

Runs
----

The miss was read in the CI run above. The fix was checked with ``signoff sim
signoff/wigtone.toml pn --corner ff_hot`` and ``--corner ss_cold`` and with the
tune bench at ff_hot (band margin 46.7 MHz), on the extracted bank. The
figures of every corner are in the CI run that the README's tables name.
