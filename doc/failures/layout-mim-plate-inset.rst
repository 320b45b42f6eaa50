layout: gate caps left with open top plates
===========================================

Observed
--------

The first extraction of wt_core failed the match with two nets too many.
Each gate cap's top plate formed a net of its own, and ``gp`` and ``gn`` each
lacked one cap_cmim top plate, so Cc was not connected to the pair gates.

Cause
-----

The TopMetal1 tab that carries each top plate to its gate landing was drawn
from 0.04 um inside the MIM edge, where the plate of a 10 um cell ends. The
kit's cmim PCell sizes its TopMetal1 plate from the Vmim cuts that fit, so the
plate's inset from the MIM edge depends on the cap's size, as the following
table lists. For the 26 um gate caps the tab stopped 0.36 um short of the
plate.

==========  ===============================
MIM side    TopMetal1 inset from MIM edge
==========  ===============================
10 um       -0.04 um
11.7 um     0.18 um
26 um       0.40 um
43 um       0.08 um
52 um       0.17 um
57.5 um     0.40 um
==========  ===============================

Fix
---

Caps are now placed through one helper that reads the plate back from the
PCell it placed, and every strap to a top plate starts 1 um inside that plate.
The match then passed, and DRC stayed clean.

Runs
----

``signoff extract signoff/wt_core.toml wt_core`` before and after the change,
then ``signoff run signoff/wt_core.toml --only drc,lvs,pex``.
