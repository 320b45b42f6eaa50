Benches: OTA bench operating point by transient fallback
========================================================

Observed
--------

At ss_cold the log of the OTA bench showed dynamic gmin, true gmin and source
stepping failing in turn, followed by "Transient op started". ngspice then
takes the end of a pseudo-transient as the operating point, which can leave
the timer and the loops of the bench at a point that is not the DC solution.
With node sets on the four loops alone, the first ``op`` converged, but the
open-loop DC sweep that follows still fell back to a transient operating point.

Cause
-----

The bench solves four closed loops, the open-loop copy and the two start-window
copies in one matrix. Each closed loop alone needs gmin stepping at tt, and the
four together defeat it. The DC sweep starts with the input 60 mV below the
common mode, where the open-loop copy sits at the top of its output range
(0.88 V at ss_cold), far from where Newton starts.

Fix
---

``benches/ota.sp`` sets node sets on ``vg``, ``vfb`` and ``vset`` of every loop
at the corner's balanced point, and on the open-loop output at vdd - 0.2 V. At
ss_cold every analysis then converges without stepping. At tt and ff_hot the
gmin steps still fail and source stepping completes, with no transient
fallback at any corner run.

Node sets on every OTA's inner nodes (tail, mirror, bias and timer), chosen
from the supply as the bench's common mode is, let Newton converge directly at
all three corners, but at cold_high (ss devices at 1.32 V) they received
ff_hot's values and the operating point failed outright. They were not kept.
