Benches: held current settling over hundreds of ns
==================================================

Observed
--------

With vg held and the tank kicked near its regulated swing, the OTA's output
current into the holding source still drifted after 200 ns, so a balance
search on that current needed long runs (runs of 2026-12-24 at tt).

Cause
-----

The idle halves of the start window load the OTA's mirror node, whose pole
sets a slow tail on the output current. The OTA's input difference,
vfb - vset, follows the detector instead and settles within about 30 ns of
the kick.

Fix
---

The held search reads the input difference and finds where it equals the
OTA's own offset, taken from two operating points with vfb forced to vset
and to vset + 1 mV. Each held run ends once two adjacent 20 ns windows agree
within 50 uV. The step bench's row step_held_balance checks the balance
against the closed loop.
