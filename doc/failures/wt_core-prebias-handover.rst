wt_core: amplitude collapse and peak at the pre-bias hand-over
==============================================================

Observed
--------

In the CI run of 2026-12-23, 19:09 UTC (extracted core and bank), the startup
envelope reached about 720 mV at ff_hot and 615 mV at tt within 120 ns of
enable. At ss_cold it fell back to about 130 mV when the pre-bias pulse
ended, before the start window brought it up again. At
ff_hot a 720 mV peak puts the tank node at about 1.68 V, or 1.58 V across the
varactor oxide with its gate at 0.1 V, against the 1.65 V limit of the thin
oxide (IHP SG13G2 process specification, section 2.1).

The same harness on the schematic (runs of 2026-12-24, 03:35 UTC, 400 ns at
ff_hot and 800 ns at ss_cold) gave a first peak of 755 mV and 1.595 V of oxide
voltage at ff_hot, and at ss_cold a fall from 474 mV to 238 mV, 48% of the
493 mV reached at the end of the run.

Cause
-----

The pulse came straight from the NAND of en and the RC node, so its end
followed the slow ramp of the RC node. The pMOS switch xmip, whose gate sits
on the NAND output, lost its drive over about 15 ns, while xmrs, one inverter
later, kept the replica conducting. The replica then sank its nominal current
from vg with no pre-bias current behind it, and at ss_cold vg fell from 0.72
to 0.61 V.

The peak came from the replica's level. With xrrp as long as the V-to-I
resistor, the replica also carried the drop of xmrs and held vg about 50 mV
above the regulated vg at tt, and 80 mV above it at ff_hot (0.58 against
0.50 V). The envelope builds up within 20 ns, much faster than the start
window can move vg, so the first peak is the amplitude at the pre-bias vg.

Fix
---

Three inverters now square the NAND's edge, and xmip and xmrs open within
a gate delay of each other. xrrp was shortened from 3.5 to 2.7 um (about
110 ohm) so the replica holds vg on the regulated vg at tt (0.615 against
0.612 V). A step of about 8 mV down in vg is left at the pulse's end at
ss_cold, and a last inverter of six times the width reduced it only to 7 mV.
At ss_cold the pre-bias gives about 77% of the final amplitude and the start
window raises the rest, so dip_pct there reads the pre-bias level less that
step.

The startup bench now prints peak_mv, dip_pct and oxide_v, and the rows
startup_oxide and startup_dip hold them at every corner. The startup run of
2026-12-24, 03:39 UTC (schematic of every block) gave the following figures.

=========  =======  ========  =======  ========  =========
Corner     peak_mv  final_mv  dip_pct  oxide_v   settle_ns
=========  =======  ========  =======  ========  =========
tt         522.3    509.2     98.7     1.360     100.0
ss_cold    501.1    496.8     74.8     1.230     325.5
ff_hot     644.5    516.6     99.9     1.541     260.8
=========  =======  ========  =======  ========  =========

With the drawn core redrawn for the new devices, the same bench on the
extracted core and bank (runs of 2026-12-24 at 04:03 UTC for ff_hot and
ss_cold, 04:14 UTC for tt) gave the following figures.

=========  =======  ========  =======  ========  =========
Corner     peak_mv  final_mv  dip_pct  oxide_v   settle_ns
=========  =======  ========  =======  ========  =========
tt         521.6    509.2     94.7     1.359     100.5
ss_cold    500.4    496.6     71.4     1.231     348.2
ff_hot     622.7    516.5     99.9     1.530     241.3
=========  =======  ========  =======  ========  =========

Runs
----

``signoff sim signoff/wigtone.toml startup --corner tt,ss_cold,ff_hot
--schematic`` gave the table. The schematic figures before the fix came from
the startup harness with a fixed stop and the pulse and switch nodes saved,
at 30 ps steps.
