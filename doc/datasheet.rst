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

6 Known limits
--------------

Phase noise misses -112 dBc/Hz at every corner in the model estimate, by 2.3
to 5.0 dB, and stands in ``signoff/pending`` with its reason. The drawn core's
wiring misses the project's own 720 fF budget at 765.0 fF (signoff run of wt_core
on 2026-12-24 at 03:59 UTC, extracted layout), also listed. The
start-up time changes by 24 ns over a hundredfold change of the seed level
(``make seeds``), against the 10 ns that the design review asks for (R6).
