wigtone datasheet
=================

1 Description
-------------

wigtone is a 2.4 GHz LC oscillator for the local oscillator of a low-power
radio on IHP SG13G2. A cross-coupled sg13_lv nMOS pair runs in class C from a
2 nH centre-tapped coil, with a large tail capacitor that turns the tail
current into narrow pulses. A three-bit capacitor bank and six inversion-mode
sg13_lv pMOS varactor slices tune the tank over 2400 to 2483.5 MHz. The slices'
gates sit on taps 0.24 V apart about vtune, set by I x R drops in rppd about a
servo whose only input is vtune, and vtune reaches each tap through 20 pF, so
the tuning curve is nearly straight and little amplitude noise turns into
frequency noise. A slow loop holds the tank at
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
     - enable, active high; low grounds vg and turns every mirror off. Raise
       en only once vdd is within 1.08 to 1.32 V and after en has been low
       for at least 1 us, about seven time constants of the pre-bias timer.
       With en tied to the supply, or low for a shorter time, the pre-bias
       does not fire and start-up takes longer than 1 us.
   * - b0, b1, b2
     - input
     - bank code, static
   * - vtune
     - input
     - varactor control, 0.1 to 1.1 V; loads the source with the servo's two
       gates and, through 20 pF each, the six slices' gates, and draws no DC
       current beyond gate leakage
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

Every figure below comes from the CI run of 2026-12-24, 21:45 UTC (``make
check`` on a clean clone), with the core and the bank simulated from their
extracted layouts and the other blocks as schematics, although signoff's
values file labels these benches "schematic". The phase-noise figures are
estimates of the model in ``model/wigtone/pn.py``. The tables are printed by
``scripts/results.py --rst`` from signoff's own values and statuses of that
run. Each cell holds the figure at its corner, or the least and the greatest
with their count where a row has several, such as the 20 mismatch samples. The
specification's rows are listed in the following table. Every judged row
passes, and the two stretch rows, which signoff prints as notes, are met.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Status
     - Run
     - View
   * - band
     - at least 0 MHz
     - 43.018 MHz
     - 47.65 MHz
     - 46.74 MHz
     - pass
     - CI run of 2026-12-24, 21:45 UTC
     - schematic
   * - phase_noise
     - at most -112 dBc/Hz
     - -119.06 dBc/Hz
     - -118.84 dBc/Hz
     - -115.86 dBc/Hz
     - pass
     - CI run of 2026-12-24, 21:45 UTC
     - model
   * - phase_noise_typ
     - at most -117 dBc/Hz
     - -119.06 dBc/Hz
     - 
     - 
     - not reported
     - CI run of 2026-12-24, 21:45 UTC
     - model
   * - flicker_corner
     - at most 300 kHz
     - 143.9 kHz
     - 292.8 kHz
     - 245.9 kHz
     - not reported
     - CI run of 2026-12-24, 21:45 UTC
     - model
   * - amplitude
     - at least 450, at most 550 mV
     - 503.304 mV
     - 494.542 mV
     - 514.852 mV
     - pass
     - CI run of 2026-12-24, 21:45 UTC
     - schematic
   * - amplitude_mismatch
     - at least 450, at most 550 mV
     - 491.247 to 513.666 mV (20)
     - 483.84 to 503.444 mV (20)
     - 500.608 to 527.121 mV (20)
     - pass
     - CI run of 2026-12-24, 21:45 UTC
     - schematic
   * - startup
     - at most 1000 ns
     - 123.729 ns
     - 271.834 ns
     - 187.718 ns
     - pass
     - CI run of 2026-12-24, 21:45 UTC
     - schematic
   * - overshoot
     - at most 15 %
     - 1.0764 %
     - 1.1385 %
     - 0.9799 %
     - pass
     - CI run of 2026-12-24, 21:45 UTC
     - schematic
   * - stability
     - at most 2 %
     - 0.1443 %
     - 0.1962 %
     - 0.1548 %
     - pass
     - CI run of 2026-12-24, 21:45 UTC
     - schematic
   * - power
     - at most 7 mW
     - 5.1301 mW
     - 
     - 
     - pass
     - CI run of 2026-12-24, 21:45 UTC
     - schematic
   * - function_tt
     - at least 400 mV
     - 546.584 mV
     - 
     - 
     - pass
     - CI run of 2026-12-24, 21:45 UTC
     - schematic
   * - function
     - at least 400 mV
     - 546.584 mV
     - 523.676 mV
     - 549.534 mV
     - pass
     - CI run of 2026-12-24, 21:45 UTC
     - schematic
   * - model_frequency
     - at most 1 %
     - 0.2284 %
     - 0.4867 %
     - 0.0503 %
     - pass
     - CI run of 2026-12-24, 21:45 UTC
     - schematic

The project's own rows, from the findings of the design reviews, are listed
in the following table.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Status
     - Run
     - View
   * - core_single_valued
     - at least 1
     - 1 to 1  (4)
     - 1 to 1  (4)
     - 1 to 1  (4)
     - pass
     - CI run of 2026-12-24, 21:45 UTC
     - schematic
   * - core_hysteresis
     - at most 20 mV
     - 2.72803 to 6.11121 mV (4)
     - 2.87403 to 4.46148 mV (4)
     - 2.10871 to 2.6503 mV (4)
     - pass
     - CI run of 2026-12-24, 21:45 UTC
     - schematic
   * - core_plant_gain
     - at least 1.9, at most 3.8 V/V
     - 2.28516 to 2.99525 V/V (4)
     - 1.96864 to 2.79027 V/V (4)
     - 2.6904 to 3.06922 V/V (4)
     - pass
     - CI run of 2026-12-24, 21:45 UTC
     - schematic
   * - amfm
     - at most 35 MHz/V
     - 15.64 MHz/V
     - 26.82 MHz/V
     - 30.03 MHz/V
     - pass
     - CI run of 2026-12-24, 21:45 UTC
     - model
   * - tap_noise
     - at most 4 nV/rtHz
     - 2.94175 nV/rtHz
     - 2.42627 nV/rtHz
     - 3.52012 nV/rtHz
     - pass
     - CI run of 2026-12-24, 21:45 UTC
     - schematic
   * - tap_bandwidth
     - at least 5 MHz
     - 1000 MHz
     - 1000 MHz
     - 1000 MHz
     - pass
     - CI run of 2026-12-24, 21:45 UTC
     - schematic
   * - tap_offset
     - at most 15 %
     - 13.7799 %
     - 7.75958 %
     - 12.0997 %
     - pass
     - CI run of 2026-12-24, 21:45 UTC
     - schematic
   * - tuning_current
     - at most 100 nA
     - 0.00888055 nA
     - 0.0154147 nA
     - 0.0530871 nA
     - pass
     - CI run of 2026-12-24, 21:45 UTC
     - schematic
   * - tuning_current_mismatch
     - at most 100 nA
     - 0.00883473 to 0.0089723 nA (10)
     - 0.00658952 to 0.0155148 nA (10)
     - 0.0528569 to 0.0534074 nA (10)
     - pass
     - CI run of 2026-12-24, 21:45 UTC
     - schematic
   * - tap_buffer_margin
     - at least 60 deg
     - 80.8987 deg
     - 81.3806 deg
     - 80.8672 deg
     - pass
     - CI run of 2026-12-24, 21:45 UTC
     - schematic
   * - detector_balance
     - at least 492, at most 508 mV
     - 500.393 mV
     - 495.391 mV
     - 504.667 mV
     - pass
     - CI run of 2026-12-24, 21:45 UTC
     - schematic
   * - detector_settling
     - at most 50 ns
     - 11.606 ns
     - 11.4074 ns
     - 11.858 ns
     - pass
     - CI run of 2026-12-24, 21:45 UTC
     - schematic
   * - ota_saturation
     - at least 0 mV
     - 127.23 mV
     - 32.1475 mV
     - 248.86 mV
     - pass
     - CI run of 2026-12-24, 21:45 UTC
     - schematic
   * - ota_margin_steady
     - at least 62 deg
     - 66.3431 deg
     - 63.2387 deg
     - 68.638 deg
     - pass
     - CI run of 2026-12-24, 21:45 UTC
     - schematic
   * - ota_margin_window
     - at least 62 deg
     - 66.7758 deg
     - 66.198 deg
     - 67.6857 deg
     - pass
     - CI run of 2026-12-24, 21:45 UTC
     - schematic
   * - buffer_tail
     - at least 50 mV
     - 94.8435 mV
     - 105.09 mV
     - 82.8864 mV
     - pass
     - CI run of 2026-12-24, 21:45 UTC
     - schematic
   * - quad_conduction
     - at least 40, at most 60 %
     - 49.0448 %
     - 41.7725 %
     - 57.0981 %
     - pass
     - CI run of 2026-12-24, 21:45 UTC
     - schematic
   * - prebias_current
     - at least 400 uA
     - 467.123 uA
     - 402.155 uA
     - 503.531 uA
     - pass
     - CI run of 2026-12-24, 21:45 UTC
     - schematic
   * - startup_settled
     - at least -2, at most 2 %
     - -0.4123 %
     - 0.0211 %
     - -0.3934 %
     - pass
     - CI run of 2026-12-24, 21:45 UTC
     - schematic
   * - startup_amplitude
     - at least 450, at most 550 mV
     - 507.255 mV
     - 490.613 mV
     - 515.641 mV
     - pass
     - CI run of 2026-12-24, 21:45 UTC
     - schematic
   * - startup_function
     - at least 400 mV
     - 549.581 mV
     - 513.069 mV
     - 552.986 mV
     - pass
     - CI run of 2026-12-24, 21:45 UTC
     - schematic
   * - startup_power
     - at most 7 mW
     - 5.2803 mW
     - 
     - 
     - pass
     - CI run of 2026-12-24, 21:45 UTC
     - schematic
   * - step_held_balance
     - at least -5, at most 5 mV
     - -0.1427 mV
     - 0.2262 mV
     - -0.5351 mV
     - pass
     - CI run of 2026-12-24, 21:45 UTC
     - schematic
   * - model_centre
     - at least 2397.75, at most 2485.75 MHz
     - 2421.96 MHz
     - 
     - 
     - pass
     - CI run of 2026-12-24, 21:45 UTC
     - schematic
   * - startup_oxide
     - at most 1.65 V
     - 1.4479 V
     - 1.3182 V
     - 1.5879 V
     - pass
     - CI run of 2026-12-24, 21:45 UTC
     - schematic
   * - startup_dip
     - at least 50 %
     - 93.8111 %
     - 80.7407 %
     - 99.8881 %
     - pass
     - CI run of 2026-12-24, 21:45 UTC
     - schematic
   * - step_drift_up
     - at most 1 %
     - 0.0229 %
     - 0.3931 %
     - 0.117 %
     - pass
     - CI run of 2026-12-24, 21:45 UTC
     - schematic
   * - step_drift_down
     - at most 1 %
     - 0.0302 %
     - 0.4878 %
     - 0.1515 %
     - pass
     - CI run of 2026-12-24, 21:45 UTC
     - schematic
   * - step_drift_end
     - at most 1 %
     - 0.0562 %
     - 0.0495 %
     - 0.0855 %
     - pass
     - CI run of 2026-12-24, 21:45 UTC
     - schematic
   * - step_windows
     - at least 5
     - 5.4159
     - 5.3193
     - 5.3028
     - pass
     - CI run of 2026-12-24, 21:45 UTC
     - schematic

4 Typical curves
----------------

The envelope of the tank from enable, at each corner (startup bench, CI run of 2026-12-24, 21:45 UTC,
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
     - settle_ns 108.2, 100.5 and 92.9 ns (2026-12-24, 04:24 UTC, extracted core and bank), 15.3 ns apart against a 10 ns agreement asked for: missed, see the design review (R6)
   * - ``make vref``
     - amp at ff_hot behind 1 mohm and 50 ohm
     - 518.18 and 518.59 mV, 0.41 mV apart, met
   * - ``make forms``
     - load benches of the core and the bank on Magic's netlist and on the folded one, at tt, ss_cold and ff_hot (2026-12-24, 03:59 UTC, extracted layout)
     - 160.1, 164.4 and 155.1 fF more a side at code 0 on Magic's netlist, a shift of 46.0, 47.2 and 44.5 MHz, below the band margin at every corner (failure note "Layout: one-finger and folded devices load the tank differently")
   * - ``make crossings``
     - block benches, amp and startup at five crossings
     - see section 6
   * - ``make power``
     - held run at the balance point with an ammeter in each block's supply pin, at tt, ss_cold and ff_hot
     - see section 8

   * - ``make rfmode``
     - one varactor slice in the kit's RF model (rfmode=1) against the quasi-static one, .ac and .noise at 2.44 GHz, at tt, ss_cold and ff_hot (2026-12-24, 11:00 UTC, schematic)
     - rfmode=1 adds 5.3 to 5.6 mS a side for the six slices as 45-finger devices and 1.06 to 1.14 mS as single-finger devices; the model's tank term takes 1.144 mS a side (design review, P2)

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
buffer, detector, OTA, tank and taps benches, and the whole circuit's amp bench
(without mismatch samples) and startup bench, at each crossing. The core and
the bank are simulated from their extracted layouts and every other block from
its schematic. The figures of the run of 2026-12-24 at 17:23 UTC, which took
34 minutes of wall time on 8 cores with two runs at a time, beside two step
bench runs, are listed in the following table. Its CPU time was not sampled.
Each figure is the worst of the bench's runs at that crossing.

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
     - 249.7
     - 252.5
     - 254.9
     - 249
     - 253.4
   * - tank_load, bank code 0 (fF, extracted)
     - at most 1160
     - 936.2
     - 800
     - 941.7
     - 805.1
     - 930.8
   * - detector_balance (mV)
     - 492 to 508
     - 494.1
     - 508.6
     - 490.8
     - 506.8
     - 489
   * - detector_settling (ns)
     - at most 50
     - 10.43
     - 14.43
     - 14.17
     - 11.1
     - 34.09
   * - ota_saturation (mV)
     - at least 0
     - 450.9
     - -120.8
     - -88.82
     - 32.15
     - 248.9
   * - ota_margin_steady (deg)
     - at least 62
     - 62.1
     - 0
     - 80.83
     - 64.15
     - 68.06
   * - ota_margin_window (deg)
     - at least 62
     - 66.56
     - 80.06
     - 72.62
     - 62.09
     - 71.39
   * - buffer_tail at 1.08 V (mV)
     - at least 50
     - 105.1
     - 82.89
     - 59.28
     - 91.2
     - 100.9
   * - quad_conduction (%)
     - 40 to 60
     - 42.63
     - 57.05
     - 45.75
     - 41.11
     - 56.1
   * - prebias_current (uA)
     - at least 400
     - 469.1
     - 466.4
     - 408.4
     - 407.7
     - 502.2
   * - tap_noise (nV/rtHz)
     - at most 4
     - 2.44
     - 3.489
     - 2.706
     - 3.019
     - 2.828
   * - tap_bandwidth (MHz)
     - at least 5
     - 1000
     - 1000
     - 1000
     - 1000
     - 1000
   * - tap_offset (%)
     - at most 15
     - 8.304
     - 14.68
     - 25.4
     - 24.46
     - 34.12
   * - tuning_current, with 10 mismatch samples (nA)
     - at most 100
     - 0.009883
     - 0.08431
     - 0.009469
     - 0.01555
     - 0.05353
   * - tap_buffer_margin (deg)
     - at least 60
     - 80.49
     - 81.31
     - 83.15
     - 80.01
     - 82.33
   * - amplitude, held vg (mV)
     - 450 to 550
     - 494.6
     - 519
     - 484.8
     - 504.8
     - 499.1
   * - power, held vg (mW)
     - at most 7
     - 5.547
     - 4.806
     - 4.787
     - 4.105
     - 6.292
   * - function and function_tt, held vg (mV)
     - at least 400
     - 597.9
     - 494.2
     - 520.7
     - 461.8
     - 602.3
   * - startup (ns)
     - at most 1000
     - 84.05
     - 127.6
     - 377.3
     - 102
     - 143.3
   * - startup_settled (%)
     - -2 to 2
     - -0.5
     - -0.4647
     - 0.4293
     - -0.5856
     - -0.3871
   * - startup_amplitude, closed loop (mV)
     - 450 to 550
     - 486.4
     - 522.5
     - 490.7
     - 500.7
     - 498
   * - startup_function, closed loop (mV)
     - at least 400
     - 581.9
     - 496.2
     - 523
     - 452.7
     - 606.3
   * - startup_oxide (V)
     - at most 1.65
     - 1.576
     - 1.351
     - 1.317
     - 1.326
     - 1.554
   * - startup_dip (%)
     - at least 50
     - 99.27
     - 99.85
     - 96.94
     - 88.8
     - 98.82

The detector's balance leaves its window at three crossings, because it
follows the resistor corner, which the specification's corners pair against
the devices (failure note "wt_detector: balance outside its window at the
crossings"). The whole circuit's amplitude stays in range there, held and
closed-loop. The OTA bench sets its input common mode and its regulated ``vg``
from the supply alone (0.45 and 0.72 V at 1.08 V, 0.63 and 0.49 V at 1.32 V),
the values of ss_cold and ff_hot, so its figures at hot_low are read at
another corner's operating point. At slow_hot the OTA also misses
ota_saturation at its own point (-59.0 mV, failure note "Benches: operating
points keyed to the supply"). The tap offsets are I x R drops in rppd of a
current mirrored from iref, so they follow the resistor corner and its
temperature: wcs resistors at 85 C (slow_hot, ff_wcs) lengthen them by 25 and
34%, and bcs resistors at -40 C (ss_bcs) shorten them by 24%, against the 15%
of the row tap_offset. Every miss stands in ``signoff/pending``.

7 Tuning port
-------------

The tuning port's figures from the taps bench (CI run of 2026-12-24 at 21:45
UTC, schematic, slices as load, vtune through 1 kohm) are listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - worst tap noise at 1 MHz (nV/rtHz)
     - 2.94
     - 2.43
     - 3.52
   * - largest DC current into vtune, 0.1 to 1.1 V (nA)
     - 0.009
     - 0.015
     - 0.053
   * - servo phase margin (degrees)
     - 80.9
     - 81.4
     - 80.9
   * - largest supply current over vtune (uA)
     - 17.5
     - 16.5
     - 18.4
   * - servo error at vtune 1.1 V (mV)
     - -63.8
     - -157.5
     - -33.8

vtune reaches each tap through its 20 pF, so the bandwidth from vtune to
every tap reaches the bench's 1 GHz sweep limit, with a step of a few percent
where the servo takes over at low frequency. After enable the offsets build
up with the time constant of each tap's resistor and capacitor, up to about
0.2 ms, so the frequency settles over that time. Above vtune 1.0 V at ss_cold
the servo cannot follow, because vtune then lies near the supply, and the
tuning curve flattens there.

The figures that a PLL is designed around come from the pn bench of the same
CI run (transistors, extracted core and bank) and are listed in the following
table. Kvco is the steepest slope between the bench's vtune points inside the
band, and its mean is the band's 83.5 MHz over the vtune span that holds it.
The AM-to-FM coefficient is the largest inside the band.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - selected bank code
     - 4
     - 3
     - 4
   * - vtune holding 2400 to 2483.5 MHz (V)
     - 0.525 to 0.890
     - 0.326 to 0.684
     - 0.520 to 0.906
   * - Kvco, steepest in the band (MHz/V)
     - 232.0
     - 237.5
     - 244.4
   * - Kvco, mean over the band (MHz/V)
     - 228.7
     - 233.4
     - 216.7
   * - AM-to-FM coefficient, largest in the band (MHz/V)
     - 15.64
     - 26.82
     - 30.03

Kvco against vtune for every code (model bench) and the AM-to-FM coefficient
over the selected band (pn bench) are drawn by ``make plots`` into
``kvco.png`` and ``amfm.png``, and the phase noise against offset from 10 kHz
to 10 MHz into ``pn_offset.png`` (model estimate; the white and 1/f ISF terms
are carried from 100 kHz and 1 MHz on their own power laws, the loop and
tuning-port terms are computed at each offset).

.. image:: kvco.png

.. image:: amfm.png

.. image:: pn_offset.png


8 Power
-------

The supply power of each block at the balance point of code 4 and vtune
0.6 V, read through an ammeter in each block's vdd pin and in the coil's
centre tap over whole tank cycles (``make power``, 2026-12-24 at 21:46 UTC,
schematic blocks with the extracted core and bank), is listed in the
following table. A current that one block mirrors to another counts at the
pin where it leaves the supply.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Block (uW)
     - tt
     - ss_cold
     - ff_hot
   * - core, pair current through the coil's centre tap
     - 2873.4
     - 2439.4
     - 3423.1
   * - core, vdd pin (V-to-I turn-around and tail mirror reference)
     - 1118.6
     - 993.7
     - 1280.9
   * - LO buffer
     - 938.6
     - 724.4
     - 1148.3
   * - bias
     - 104.4
     - 89.9
     - 118.8
   * - detector
     - 34.7
     - 28.1
     - 42.2
   * - tuning port
     - 21.0
     - 17.0
     - 24.2
   * - OTA
     - 10.4
     - 9.0
     - 11.9
   * - bank and varactor wells
     - 0.05
     - 0.06
     - 0.06
   * - reference input, detector centre tap and supply resistor
     - 28.7
     - 25.7
     - 31.9
   * - total
     - 5130.0
     - 4327.4
     - 6081.4

The figure of merit at 1 MHz offset, FoM = -L + 20 log10(f0 / 1 MHz) -
10 log10(P / 1 mW), on the whole supply power at the pn bench's own balance
point (pn bench, CI run of 2026-12-24 at 21:45 UTC, model estimate of L), is
179.5 dB at tt (-119.06 dBc/Hz at 2.44 GHz on 5.19 mW), 180.3 dB at ss_cold
and 175.6 dB at ff_hot.

9 Known limits
--------------

The whole of ``make check`` took 225.6 CPU-minutes in the CI run of
2026-12-24 at 21:45 UTC, above the 200 CPU-minutes that a two-core machine
allows in CI's 120 minutes, and stands in ``signoff/pending`` (README,
section 4). The drawn core's wiring misses the project's own 720 fF budget
at 800.2 fF (extracted layout), also listed, while the tank load it feeds
meets its row. The start-up time changes by 15.3 ns over a hundredfold
change of the seed level (``make seeds`` of 2026-12-24 at 04:24 UTC, on the
design before the staggered varactor, not run again), against the 10 ns that
the design review asks for (R6). At the crossings (section 6) the detector's
balance misses its window at three of five, the OTA misses ota_saturation at
slow_hot and, read at another corner's operating point, at hot_low, and the
tap offsets miss 15% at ff_wcs, slow_hot and ss_bcs, because they follow the
resistor corner and temperature. The operating points of the taps and OTA
benches at ss_cold converge only through ngspice's transient fallback, which
signoff notes in every run. The phase-noise figures are model estimates from
transistor ISF and noise runs, and flicker_corner at ss_cold (292.8 kHz
against the 300 kHz stretch row) moved to 306.3 kHz when the ISF runs were
tried at 10 ps (design review, section 5).
