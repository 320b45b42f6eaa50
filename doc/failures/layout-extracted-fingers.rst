Layout: extracted core six times slower to simulate
===================================================

Observed
--------

Magic's extraction of the drawn core holds 393 MOS instances, one a finger,
where the schematic holds 29. Transients with the extracted core and bank ran
about six times slower than with the schematic, which the run budget of the
sign-off cannot take.

Cause
-----

Every finger becomes a device of its own, with its own junction areas and its
own share of the model's evaluation at every time step.

Fix
---

layout/merge_fingers.py folds the fingers that share all four nets, the length
and the finger width back into one device with ng fingers, summing their
junction areas and perimeters, and keeps every parasitic capacitor as it is.
The folded core holds 20 MOS instances, and the model bench at tt ran in
3 minutes on the extracted core and bank, as on the schematic.
