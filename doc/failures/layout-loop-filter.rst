Layout: core drawing behind the split loop filter
=================================================

Observed
--------

After the loop capacitor of wt_core was split into a loop filter in the
schematic, the unchanged drawing failed the match. The port vc had no label on
a drawn shape of the top cell, and neither had win nor winb. The schematic had
gained xcc, the four rppd segments xrz1 to xrz4 and the bypass pair xmzn and
xmzp, and xcg had shrunk from 115 um to 103 um a side. The drawn xcg already
followed the new size, as four cells of 51.5 um, because the script reads
every size from the schematic.

Cause
-----

The drawing held xcg as the only device on vg below the channel, with no
place for the new devices or ports.

Fix
---

xcc is placed as one cell of 51.5 um right of the lower half of xcg, and the
delay cap moves 9 um to the left to stand over it with the same right edge.
The bottom plates of xcg, xcc and xcd are joined on Metal5, which replaces the
Metal5 bridge that fed the delay cap. The bypass pair and the resistor fill
the pocket between the upper half of xcg and the delay cap. The pair sits
under the channel, the pMOS in a well of its own tied to vdd by Metal5, and
its drains face each other, so vc joins them in Metal1. The four segments of
22 um stand straight below it at a pitch of 2 um and are joined in turn at
the bottom and the top, so both ends of the chain lie at the top beside the
pair. vg rises on Metal3 to the channel's vg line, and vc drops on Metal3 to a
TopVia1 landing on the xcc plate. The ports vc, win and winb are labelled in
the pocket. The right vg riser of xcg moves from x = 20 um to 14 um so that it
stays on the smaller plate. DRC and the match then passed, and the cell shrank
from 38850 to 34860 um2.

The drawn wiring grows from 765.0 to 800.2 fF against its 720 fF budget. The
increase is listed in the following table (extracted layout, signoff run of
wt_core on 2026-12-24 at 11:04 UTC, against the committed layout).

.. list-table::
   :header-rows: 1
   :widths: 70 30

   * - Wiring added
     - fF
   * - vc to vss, mostly the fringe of the xcc plate over its own bottom plate
     - 14.5
   * - the four segments and their joints
     - 12.8
   * - vc to vg
     - 5.1
   * - vc to nd, between the plates of xcc and xcd
     - 2.7
   * - vdd, the well tie and its Metal5 drop
     - 1.7
   * - win, winb, and vc to vdd
     - 1.4
   * - vg and nd, on the smaller xcg plate and the moved delay cap
     - -3.0
   * - total
     - 35.2

Magic extracts the body of every rppd as a floating net of its own, so the
2.5 to 2.8 fF from each segment's body to the substrate counts as wiring.

The tank nodes are not touched. The load bench of the core gives the same
figures as before on the folded netlist, 251.3, 253.2 and 249.0 fF on the
worse node and 332.8, 335.9 and 329.2 fF differential a side at tt, ss_cold
and ff_hot.

Runs
----

``signoff extract signoff/wt_core.toml wt_core`` on the unchanged drawing
against the new schematic, then ``signoff run signoff/wt_core.toml`` on the
redrawn core, the last on 2026-12-24 at 11:04 UTC.
