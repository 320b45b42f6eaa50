wt_ota: output stops short of the regulated vg
==============================================

Observed
--------

The five-transistor OTA cannot drive ``vg`` up to the regulated level at any
corner. With the inputs at the regulated common mode, its output rises no higher
than about 0.78 V, and its gain has collapsed well before that. The figures of
the OTA testbench are listed in the following table.

=========  ======  ===========  ==============  ===========  =================
Corner     vcm     vg, regul.   ota_vout_max_v  ota_gain_db  ota_sat_margin_mv
=========  ======  ===========  ==============  ===========  =================
tt         0.47 V  0.85 V       0.784           -14.7        -99
ss_cold    0.38 V  0.95 V       0.781           -18.0        -80
ff_hot     0.55 V  0.75 V       0.775           -12.2        -116
=========  ======  ===========  ==============  ===========  =================

A DC sweep of wt_core needs about 2.2 mA of tail current at 0.80 V (tt),
0.95 V (ss_cold) and 0.66 V (ff_hot). Transients of wt_core with the coil as the
only tank loss reach 500 mV at about 0.78 V, 0.92 V and 0.66 V, and the full
tank's lower resistance raises these.

Cause
-----

The output-side input device stays saturated only while ``vg`` lies below
vcm + Vsg - Vdsat. In weak inversion Vsg stays below the threshold (0.24 to
0.42 V over the corners), so the output tops out at 0.78 V at all three
corners, and 46 dB of gain holds only up to about 0.6 V. Three pair sizes were
tried:

* 40u/0.5u and 160u/1u in weak inversion: the output stops at 0.75 to 0.78 V.
* 1u/2u at a 5 uA tail, in strong inversion: the output reaches 0.9 V at tt,
  but the gain is only 27 dB and gm 14 uS, because Vdsat grows with Vsg.
* 0.6u/4u at a 5 uA tail: 22 dB, with the same limit.

Moving the common mode does not help at ss_cold. The tail needs its Vdsat of
about 115 mV plus the 50 mV window margin, and the output-side device about
80 mV, so the output can reach at most about 0.84 V there, against the 1.00 V
needed.

Fix
---

Not fixed inside the block. For 46 dB the output-side device needs about 0.2 V
across it and the tail about 0.19 V, so whatever the common mode, ``vg`` can be
at most about vdd - 0.4 V, which is 0.8 V at tt and 0.68 V at ss_cold. The
present cut keeps the weak-inversion pair, whose loop dynamics are right once
the output is in range (see the table below). The five-transistor OTA works
only if wt_core regulates with ``vg`` at or below these levels and the detector
common mode rises to within about 0.1 V of ``vg``.

An OTA whose output is pulled up by a pMOS mirror (a current-mirror OTA) needs
no change of common mode. A trial with the same pair and tail held the
regulated ``vg`` at all three corners, with a gain of 46 dB at 0.85 V (tt),
44 dB at 0.85 V and 27 dB at 0.95 V (ss_cold), and 47 dB at 0.75 V (ff_hot). It
still needs ``vg`` at ss_cold near 0.8 V for 46 dB.

With the operating point moved to ``vg`` = 0.6 V, inside the output range, the
OTA testbench printed the figures in the following table (plant 0.5 to 0.7 V/V,
noise in nV/rtHz at 1 MHz).

=======  ============  =======  =============  =========  =======  ========
Corner   slow fc       slow PM  fast fc        fast PM    gm       noise
=======  ============  =======  =============  =========  =======  ========
tt       83-117 kHz    88 deg   1.33-1.82 MHz  71-77 deg  20.9 uS  45.7 nV
ss_cold  94-131 kHz    88 deg   1.41-1.93 MHz  69-76 deg  25.9 uS  35.9 nV
ff_hot   80-113 kHz    88 deg   1.32-1.81 MHz  72-78 deg  18.2 uS  53.9 nV
=======  ============  =======  =============  =========  =======  ========

Runs
----

``signoff sim signoff/wigtone.toml ota --corner tt`` (and ``ss_cold``,
``ff_hot``) for the first table. The trials of other pair sizes, the
current-mirror OTA and the 0.6 V operating point ran in plain ngspice with the
same models and corners.
