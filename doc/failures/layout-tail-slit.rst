layout: the tail plate needs metal slits
========================================

Observed
--------

DRC of wt_core failed with Slt.c.TM1 at (0, -16.1): TopMetal1 wider than
30 um without slits.

Cause
-----

The tail node was carried over the mirror rows by one TopMetal1 rectangle of
72 x 30.2 um, from the pair's tail stack down to the top plate of xct. Only
metal over MIM is exempt from the slit rule.

Fix
---

The tail now runs as three TopMetal1 straps, 10 um wide, from the pair's tail
stack to the top plate of xct. They cross a TopMetal1 bar over each mirror
row, which the tail stacks of the xmt units reach, so no part of the grid is
wider than 30 um.

Runs
----

``signoff run signoff/wt_core.toml --only drc,lvs,pex`` before and after.
