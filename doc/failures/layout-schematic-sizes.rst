layout: bank drawing behind a resized schematic
===============================================

Observed
--------

After the fixed caps of wt_bank were resized in the schematic from 18.2 um
to 16.2 um, the drawn bank still held 18.2 um cells. Its load bench read
2335 fF a side at code 0 against 1770 fF on the schematic. The match was not
run on that layout; its fixed caps were 26% larger in area than the
schematic's, far outside the 1% that the match allows.

Cause
-----

The first cut of both drawing scripts typed the device sizes in.

Fix
---

Both scripts now read every size from the cell's schematic in ``ip/`` and
derive the cells, fingers and splits from it. Each script asserts the
relations that its floor plan needs (for instance, xmt as 22 units of half
of xmr, and equal widths of the bit caps), so a change that the floor plan
cannot take stops the build with the device's name. DRC and the match passed
again with the 16.2 um caps.

Runs
----

``signoff sim signoff/wt_bank.toml load --corner tt``, with and without
``--schematic``, then ``signoff run signoff/wt_bank.toml --only drc,lvs,pex``.
