wigtone datasheet
=================

1 Description
-------------

wigtone is a 2.4 GHz LC oscillator for the local oscillator of a low-power
radio on IHP SG13G2. A cross-coupled sg13_lv nMOS pair runs in class C from a
2 nH centre-tapped coil, with a large tail capacitor that turns the tail
current into narrow pulses. A three-bit capacitor bank and an inversion-mode
sg13_lv pMOS varactor tune the tank over 2400 to 2483.5 MHz. A slow loop holds the tank at
500 mV differential peak: a source-follower peak detector and its replica
compare the swing with vref through a ratio network, and a five-transistor
OTA sets the pair's gate bias vg, which also sets the tail current through a
V-to-I stage and a mirror. At enable a replica pre-charges vg and the OTA runs
at ten times its steady current for about 0.6 us. A CML buffer drives the
gates of a passive mixer quad.

2 Pins
------

The pins of the top level ``wigtone`` are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 14 12 60

   * - Pin
     - Direction
     - Function
   * - lp, ln
     - analog
     - tank nodes, to the coil ends
   * - ct
     - input
     - coil centre tap, the tank's DC level, read by the detector's replica
   * - lop, lon
     - output
     - LO to the mixer-quad gates
   * - en
     - input
     - enable, active high; low grounds vg and turns every mirror off
   * - b0, b1, b2
     - input
     - bank code, static
   * - vtune
     - input
     - varactor control, 0.1 to 1.1 V
   * - vref
     - input
     - amplitude reference, 250 mV from a source of at most 50 ohm
   * - iref
     - input
     - 20 uA reference current into the bias block
   * - vdd, vss
     - supply
     - 1.2 V nominal, 1.08 to 1.32 V

3 Electrical characteristics
----------------------------

Every figure below comes from the CI run of 2026-12-23, 19:09 UTC (``make check``
on a clean clone), with the core and the bank simulated from their extracted
layouts and the other blocks as schematics, unless a line names another run.
The phase-noise figures are estimates of the model in ``model/wigtone/pn.py``.
The figures are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 18 12 12 12

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - Differential peak amplitude (mV)
     - 450 to 550
     - 510.3
     - 495.8
     - 518.6
   * - Amplitude over 20 mismatch samples (mV)
     - 450 to 550
     - 498.4 to 520.5
     - 485.5 to 504.3
     - 505.3 to 531.6
   * - LO peak at the quad gates (mV)
     - at least 400
     - 542.1
     - 517.2
     - 544.0
   * - Supply power (mW)
     - at most 7 at tt
     - 5.02
     -
     -
   * - Settling from enable (ns)
     - at most 1000
     - 273
     - 507
     - 244
   * - Band margin of the selected code (MHz)
     - at least 0
     - 70.1 (code 6)
     - 59.4 (code 4)
     - 49.6 (code 7)
   * - Overshoot of a 10% vref step (%)
     - at most 15
     - 0.96
     - 1.23
     - 0.82
   * - Ripple (%)
     - at most 2
     - 0.18
     - 0.27
     - 0.18
   * - Phase noise at 1 MHz (dBc/Hz, model)
     - at most -112
     - -109.7
     - -108.6
     - -107.0
   * - Model frequency error (%)
     - at most 1
     - 0.14
     - 0.22
     - 0.14

4 Typical curves
----------------

The envelope of the tank from enable, at each corner (startup bench, CI run of 2026-12-23, 19:09 UTC,
extracted core and bank), is shown in the following figure.

.. image:: startup.png

The envelope around a 10% reference step up and the step back, each from its
own balance point (step bench, same run), is shown in the following figure.

.. image:: steps.png

The open-loop amplitude against vg at tt, up and back down in 20 mV steps
(core bench, same run), is shown in the following figure. The rising curves
jump where the tank starts from rest within a step's dwell.

.. image:: open_loop.png

The frequency range of each bank code over vtune 0.1 to 1.1 V (tune bench,
same run), with the band edges, is shown in the following figure.

.. image:: tuning.png

The phase-noise terms at 1 MHz offset (pn bench, model estimate, same run),
with the specification's limit, are shown in the following figure.

.. image:: phase_noise.png

The curves are drawn by ``doc/plots.py`` from the run's folder
(``make plots``).

5 Runs outside CI
-----------------

The runs that are make targets outside CI are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - Target
     - Run
     - Result
   * - ``make seeds``
     - startup at tt with the seed at 1, 10 and 100 nA
     - settle_ns 258.7, 273.0 and 282.8 ns, against a 10 ns agreement asked for: missed, see the design review (R6)
   * - ``make vref``
     - amp at ff_hot behind 1 mohm and 50 ohm
     - 518.18 and 518.59 mV, 0.41 mV apart, met
   * - ``make forms``
     - load benches of the core and the bank on Magic's netlist and on the folded one, at tt, ss_cold and ff_hot (2026-12-24, 03:59 UTC, extracted layout)
     - 160.1, 164.4 and 155.1 fF more a side at code 0 on Magic's netlist, a shift of 46.0, 47.2 and 44.5 MHz, below the band margin at every corner (failure note "Layout: one-finger and folded devices load the tank differently")
   * - ``make crossings``
     - block benches, amp and startup at five crossings
     - see section 6

6 Crossings
-----------

The crossings move supply, temperature and the passives' corner away from the
pairing of the specification's corners. They are defined in
``crossings/corners.toml``, outside ``signoff/``, so CI does not run them, and
they are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 20 15 15 20 30

   * - Crossing
     - Devices
     - vdd (V)
     - Temperature (C)
     - Resistors, MIM and HBT
   * - cold_high
     - ss
     - 1.32
     - -40
     - wcs
   * - hot_low
     - ff
     - 1.08
     - 85
     - bcs
   * - slow_hot
     - ss
     - 1.08
     - 85
     - wcs
   * - ss_bcs
     - ss
     - 1.08
     - -40
     - bcs
   * - ff_wcs
     - ff
     - 1.32
     - 85
     - wcs

``make crossings`` runs the load benches of the drawn core and bank, the bias,
buffer, detector, OTA and tank benches, and the whole circuit's amp bench
(without mismatch samples) and startup bench, at each crossing. The core and
the bank are simulated from their extracted layouts and every other block from
its schematic. The startup figures are those of the core's pre-bias as it
stood at this run. The figures of the run of
2026-12-24 at 03:43 UTC, which took 22.9 minutes of wall time and
43.4 CPU-minutes on 8 cores with two runs at a time, are listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 26 14 12 12 12 12 12

   * - Row
     - Limit
     - cold_high
     - hot_low
     - slow_hot
     - ss_bcs
     - ff_wcs
   * - tank_load, core (fF, extracted)
     - at most 330
     - 314.97
     - 314.05
     - 319.98
     - 311.12
     - 318.19
   * - tank_load, bank code 0 (fF, extracted)
     - at most 1160
     - 1125.8
     - 957.88
     - 1131.0
     - 962.73
     - 1120.7
   * - detector_balance (mV)
     - 492 to 508
     - 494.06
     - 508.58, missed
     - 490.79, missed
     - 506.83
     - 489.01, missed
   * - detector_settling (ns)
     - at most 50
     - 10.43
     - 14.43
     - 14.17
     - 11.10
     - 34.10
   * - ota_saturation (mV)
     - at least 0
     - 450.88
     - -120.82, missed
     - -88.82, missed
     - 32.15
     - 248.86
   * - ota_margin_steady (deg)
     - at least 62
     - 80.17
     - 0 (loop gain below 1), missed
     - 89.83
     - 78.70
     - 81.42
   * - ota_margin_window (deg)
     - at least 62
     - 67.68
     - 80.51
     - 74.00
     - 64.40
     - 71.87
   * - buffer_tail at 1.08 V (mV)
     - at least 50
     - 105.09
     - 82.89
     - 59.28
     - 91.20
     - 100.90
   * - quad_conduction (%)
     - 40 to 60
     - 42.63
     - 57.05
     - 45.75
     - 41.11
     - 56.10
   * - prebias_current (uA)
     - at least 400
     - 469.08
     - 466.45
     - 408.43
     - 407.70
     - 502.23
   * - amplitude, held vg (mV)
     - 450 to 550
     - no value, search failed
     - no value, search failed
     - 488.93
     - 505.94
     - 500.67
   * - power, held vg (mW)
     - at most 7
     - no value
     - no value
     - 4.60
     - 3.87
     - 6.17
   * - function and function_tt, held vg (mV)
     - at least 400
     - no value
     - no value
     - 517.3
     - 456.9
     - 600.6
   * - startup (ns)
     - at most 1000
     - 355.8
     - 89.2
     - 534.0
     - 327.0
     - 138.8
   * - startup_settled (%)
     - -2 to 2
     - -0.44
     - -0.49
     - 0.45
     - -0.45
     - 0.12
   * - Final amplitude, closed loop (mV)
     - no row
     - 499.0
     - 525.8
     - 499.7
     - 508.7
     - 503.1
   * - LO peak, closed loop (mV)
     - no row
     - 596.9
     - 490.4
     - 520.2
     - 457.6
     - 601.5

The OTA bench sets its input common mode and its regulated ``vg`` from the
supply alone (0.45 and 0.72 V at 1.08 V, 0.63 and 0.49 V at 1.32 V), which
are the values of ss_cold and ff_hot. Its figures at the crossings are
therefore read at another corner's operating point. The misses at hot_low may
come from that error alone, while slow_hot also misses ota_saturation at its
own point (-59.0 mV, failure note "Benches: operating points keyed to the
supply"). For the same reason the amp bench's
balance search starts at ff_hot's ``vg`` at cold_high and at ss_cold's at
hot_low, and found no balance point there. The closed-loop startup runs settle
at 499 to 526 mV at every crossing. The detector's balance leaves its window
at three crossings (failure note "wt_detector: balance outside its window at
the crossings").

7 Known limits
--------------

Phase noise misses -112 dBc/Hz at every corner in the model estimate, by 2.3
to 5.0 dB, and stands in ``signoff/pending`` with its reason. The drawn core's
wiring misses the project's own 720 fF budget at 765.0 fF (signoff run of wt_core
on 2026-12-24 at 03:59 UTC, extracted layout), also listed. The
start-up time changes by 24 ns over a hundredfold change of the seed level
(``make seeds``), against the 10 ns that the design review asks for (R6). At
the crossings the detector's balance misses its window at three of five, and
the OTA misses ota_saturation at slow_hot (section 6).
