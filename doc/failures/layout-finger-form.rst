Layout: one-finger and folded devices load the tank differently
================================================================

Observed
--------

The load benches of the drawn core and bank gave different tank loads on
Magic's netlist, which holds one device a finger, and on the folded netlist,
which holds one device of ng fingers a transistor. With the core disabled at
tt, the differential load a side was 438.6 fF on Magic's netlist and 326.0 fF
on the folded one, and lp alone carried 67.3 fF more. The bank at code 0
carried 48.1 fF more a side, and nothing more at code 7 (``make forms`` on the
layout before the bus and switch repairs, extracted layout, both forms). The
configurations of the core and the bank judged Magic's netlist, while the
whole circuit simulated the folded one.

Cause
-----

The kit's PSP parameter sets give the outer fringe capacitance as
``cfrw = 2e-16 / ng`` for the sg13_lv nMOS and ``1e-16 / ng`` for the pMOS, in
farads for each micrometre of finger width. PSP takes the per-finger width and
multiplies the fringe by the finger count, so an nMOS of ng fingers gets
0.2 fF/um times its total width, divided by ng, from the gate to its drain and
as much to its source. Split into ng devices of one finger, the same
transistor gets ng times as much. On a pair half of 150 um and 50 fingers that
is 30 fF against 0.6 fF from the gate to the drain alone.

Only the folded form is the one that the kit's model describes. The sg13_lv
subcircuits take ng as the PCell's finger count, which is how the PCell draws
a transistor, as one instance. Their note says that junction areas given from
outside are taken as the whole device's, with no adjustment for ng, and that
the extractor must make that adjustment. The division by ng is correct only
for a device that carries its real finger count.

Fix
---

Every configuration now reads the folded netlist. The configurations of the
core and the bank name it as their own extraction, and signoff matches it
against the schematic and Magic's capacitance before any row reads it. Magic's
netlist is extracted apart for the fold, and ``-D netlist=`` selects it for a
comparison. The fold now fails, and leaves no netlist behind, on fingers that
would fold but differ in another parameter, on partial junction geometry and on
any transistor line that it cannot read.

``make forms`` runs both load benches on both netlists at every corner. The
differences on the repaired layout (``make forms`` of 2026-12-24, 03:34 UTC,
extracted layout, both forms) are listed in the following table, as Magic's
netlist minus the folded one, a side.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (fF)
     - tt
     - ss_cold
     - ff_hot
   * - core, differential
     - 112.5
     - 115.2
     - 109.3
   * - core, lp alone
     - 67.3
     - 69.0
     - 65.4
   * - bank at code 0, differential
     - 47.7
     - 49.3
     - 45.8
   * - bank at code 7, differential
     - 0.0
     - 0.0
     - 0.0
   * - core and bank at code 0
     - 160.1
     - 164.4
     - 155.1

On the tank of 4.25 pF a side at 2440 MHz, df/f = -dC/(2C) turns the last line
into a shift of -46.0, -47.2 and -44.5 MHz. The band margins of the CI run of
2026-12-23, 19:09 UTC (tune bench, extracted core and bank before the repairs)
are 70.1, 59.4 and 49.6 MHz, so the choice of form moves the band by less than
its margin at every corner, with 5.1 MHz to spare at ff_hot.

The tune bench on the repaired layout (2026-12-24, 03:31 to 03:37 UTC, extracted
core and bank on the folded netlist) gives band margins of 69.9, 60.0 and
49.6 MHz at tt, ss_cold and ff_hot, with codes 6, 4 and 7 selected. At ff_hot
the upper edge binds at code 7 (2348.6 to 2533.1 MHz), so the finger form
would leave 5.1 MHz there. These runs were made with the transient carried
20 ps past the 20 ns window, because the committed bench ends on a shortened
last step and then refuses the window as not uniform.

Runs
----

``make forms`` before and after the repairs, the last on 2026-12-24 at
03:34 UTC. ``signoff run signoff/wt_core.toml`` and ``signoff run
signoff/wt_bank.toml``, whole, on the folded netlist, on 2026-12-24 at 03:30
UTC. The tune bench at tt, ss_cold and ff_hot on the repaired layout.
