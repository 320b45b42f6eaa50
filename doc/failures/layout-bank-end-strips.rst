Layout: bank switches with both end strips on one node
======================================================

Observed
--------

The load bench of the drawn bank at tt, code 0, gave 1011.5 fF on lp and
1016.7 fF on ln (folded netlist, before the repair).

Cause
-----

Each switch was drawn as one PCell with an even finger count (8, 16 and 32),
so both end strips were sources, on the node c of the ln side. An end strip
has a larger diffusion than a shared inner one, and the folded xs0 had 13.65
um2 of source against 11.4 um2 of drain. The nodes a and c sit behind the
series capacitors, so the difference reaches the tank nodes.

Fix
---

Each switch is drawn as two halves of half the fingers, the right half
mirrored, so its sources take the strap of node a. Each node then gets the end
strips of one half, and the folded xs0 has 13.65 um2 on both ends. The halves
are parallel devices with source and drain swapped, which LVS and the fold both
merge, so the schematic still lists one switch a bit. With the load bench at tt
on the folded netlist lp carries 1017.9 fF and ln 1017.7 fF. The extra end
strips add 4.8 fF a side at code 0, and the drawn wiring grows from 255.1 to
258.7 fF against its 270 fF budget.

The wiring of the tank buses is not changed by the redraw. The extraction gives
lp 23.9 fF and ln 23.7 fF to vss both before and after it (extracted layout,
``make build`` of 2026-12-24 at 03:30 UTC).

Runs
----

``signoff run signoff/wt_bank.toml`` before and after, the last on 2026-12-24
at 03:31 UTC, and ``make forms`` on 2026-12-24 at 03:34 UTC.
