wt_ota: vg kicked as the start window closes
============================================

Observed
--------

With the ratio network mended, the amplitude settled near 497 mV in the start
window at tt and then fell by 25 mV within 30 ns of the window's end, before
the slow loop brought it back over several microseconds (startup bench
waveforms, schematic).

Cause
-----

Two things moved vg as the window closed. The timer's inverter gave a slow
edge, so the fast tail current and the fast mirror halves switched off tens of
ns apart and the output current was unbalanced meanwhile. And the fast output
half was switched at its source: as its switch opened, the wide device charged
its own source node from vg, about 150 fC into 20 pF, or 8 mV.

Fix
---

Two more inverter stages square the window edge, and the fast mirror halves
are switched at their drains. The mirror devices are sized so that the balanced
output sits at the regulated vg in both modes (0.62 and 0.60 V at tt, open-loop
DC sweep), which leaves little offset at a finite gain. What remains at the
window's end is a rise of about 12 mV in amplitude at tt, which the slow loop
takes back over a few microseconds (startup bench waveforms, schematic and
extracted).
