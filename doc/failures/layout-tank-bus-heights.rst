Layout: tank buses of the core at two heights
=============================================

Observed
--------

The wiring of the drawn core gave lp 19.7 fF and ln 22.7 fF to vss (extracted
layout, before the repair). The lp bus ran at 8.5 to 11.5 um over the whole
pair and the ln bus at 15 to 18 um, so the drain risers of xm2 and the bottom
plate tab of xcc1 were longer than those of lp.

Cause
-----

The buses were drawn one above the other along their whole length. The gate
bars have the same fault: gp ran at 4.0 to 4.4 um and gn at 5.4 to 5.8 um,
which gave gn 20.3 fF and gp 17.9 fF to vss. Each gate reaches its tank node
through a 1 pF gate capacitor, so the two faults nearly cancelled at the tank.
With the load bench at tt on the folded netlist, lp carried 246.6 fF and ln
247.4 fF. Swapping only the buses left lp at 252.1 fF and ln at 249.1 fF, and
drawing the gate bars at each other's heights moved the excess from gn to gp
(gp 20.8 fF, gn 17.9 fF).

Fix
---

The tank buses and the gate bars both swap heights at the axis, so lp and gp
run low left of the axis and high right of it, and ln and gn the other way
round. Each net pair then sees mirror images of one wiring, apart from the
crossings. At the tank buses ln jogs on TopMetal1 and lp passes under it on
Metal5, and at the gate bars gn jogs on Metal2 and gp passes under it on
Metal1, so that each tank node carries one of the two underpasses.

The capacitances after the repair (extracted layout, ``make build`` of
2026-12-24 at 03:30 UTC, and the load bench at tt on the folded netlist) are
listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure (fF)
     - before
     - after
   * - lp to vss, wiring
     - 19.7
     - 22.3
   * - ln to vss, wiring
     - 22.7
     - 21.6
   * - gp to vss, wiring
     - 17.9
     - 19.6
   * - gn to vss, wiring
     - 20.3
     - 19.3
   * - lp to ln, wiring
     - 4.8
     - 7.4
   * - lp alone, load bench
     - 246.6
     - 251.3
   * - ln alone, load bench
     - 247.4
     - 250.5
   * - differential a side, load bench
     - 326.0
     - 332.8

The two crossings add 2.6 fF between lp and ln, which counts twice in the
differential load, and the drawn wiring grows from 757.5 to 762.1 fF against
its 720 fF budget, which stays pending.

Runs
----

``signoff run signoff/wt_core.toml`` before and after, the last on 2026-12-24
at 03:30 UTC, and ``make forms`` on 2026-12-24 at 03:34 UTC.
