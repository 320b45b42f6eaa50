wt_detector: balance outside its window at the crossings
========================================================

Observed
--------

In the crossings run of 2026-12-24 (``make crossings``, schematic), the balance
amplitude of the detector bench left the 492 to 508 mV of the row
detector_balance at three of the five crossings. The balance at every corner
run is listed in the following table.

==========  =======  ========  ======  ======  ==============
Corner      Devices  Passives  vdd     temp    det_balance_mv
==========  =======  ========  ======  ======  ==============
ss_cold     ss       wcs       1.08 V  -40 C   495.4
ss_bcs      ss       bcs       1.08 V  -40 C   506.8
cold_high   ss       wcs       1.32 V  -40 C   494.1
slow_hot    ss       wcs       1.08 V  85 C    490.8
ff_hot      ff       bcs       1.32 V  85 C    504.7
hot_low     ff       bcs       1.08 V  85 C    508.6
ff_wcs      ff       wcs       1.32 V  85 C    489.0
==========  =======  ========  ======  ======  ==============

The tt, ss_cold and ff_hot values come from a detector run of the same day on
the same design.

Cause
-----

The balance follows the resistor corner most. It rises by 11.5 mV (ss) and
15.7 mV (ff) from wcs to bcs passives, by about 6 mV from ss to ff devices,
and falls by 4.6 mV from -40 to 85 C and by 1 to 4 mV from 1.08 to 1.32 V. At
the specification's corners the slow devices meet wcs passives and the fast
ones bcs passives at the opposite temperature and supply, and the terms
partly cancel. The crossings undo that. The detector current moves by 4 to 5%
with the resistor corner, which accounts for about 5 mV at the 1.1 mV per
percent found earlier (failure note "wt_detector: balance amplitude spread
over corners"). The rest was not traced.

Fix
---

Not fixed. The rows met at the specification's corners are unchanged, and the
crossings are recorded in the datasheet, section 6.
