layout: the loop cap exceeds the largest MIM device
===================================================

Observed
--------

A trial cell with xcg drawn as one cmim of 115 x 115 um failed DRC with
MIM.g, the kit's limit of 5625 um2 of MIM per device, which the sign-off runs
with the extra rules. The same cell drawn as four cells of 57.5 x 57.5 um
passed DRC, and its match against a schematic with one 115 x 115 um device
passed as well.

Cause
-----

xcg has 13225 um2 of MIM, more than twice the limit.

Fix
---

xcg is drawn as four cells of 57.5 x 57.5 um in a square, on one Metal5
bottom plate (``vss``) and one TopMetal1 top plate (``vg``). The match merges
parallel caps by area, so the schematic's single device still matches. The
four cells have twice the perimeter of one, which adds about 18 fF (0.1%)
through the model's sidewall term. Splitting xcg the same way in the
schematic, four instances of w=57.5u l=57.5u, would make both views agree
device for device.

Runs
----

``signoff run --only drc,lvs`` on a trial configuration outside the project,
with one cell of 115 um and then four cells of 57.5 um.
