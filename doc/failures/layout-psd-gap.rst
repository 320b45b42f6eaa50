layout: pSD gaps between the turn-around units
==============================================

Observed
--------

DRC of wt_core failed with three pSD.b errors (pSD space at least 0.31 um)
between the four pMOS units of xmpd and xmpm, at (-64.12, -30.5),
(-57.94, -30.5) and (-51.76, -30.5).

Cause
-----

The units stand 0.6 um apart, and each PCell draws its own pSD 0.18 um past
its Activ, which leaves gaps of 0.24 um.

Fix
---

One pSD rectangle now covers the four units and the gaps between them.

Runs
----

``signoff run signoff/wt_core.toml --only drc,lvs,pex`` before and after.
