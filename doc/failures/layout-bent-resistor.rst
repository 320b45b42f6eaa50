layout: the bent delay resistor extracts long
=============================================

Observed
--------

A trial of xrd as an rppd with one bend and two segments of 50 um failed the
match, with W=0.5 L=101.18 in the layout against W=0.5 L=100 in the
schematic, outside the 1% tolerance.

Cause
-----

Magic adds the bend to the length, two widths and the poly space of 0.18 um
(1.18 um). The kit's model counts the bend as (2/kappa)(w + 6 nm) plus the
poly space, 0.73 um, so the two views disagree on what a bend is worth.

Fix
---

The segment length is set from the model's formula,
(l - (2/1.85)(w + 6 nm) - 0.18 um) / 2, which is 49.635 um for xrd. The
extracted device then has the schematic's resistance in the model, and
Magic's length of 100.45 um lies within 1% of the schematic's 100 um. Keeping
both ends of xrd next to the pulse logic is what the bend is for.

Runs
----

``signoff extract`` on a trial configuration outside the project with
segments of 50 um and of 49.41 um, then on wt_core with the computed length.
