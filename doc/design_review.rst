Design review
=============

1 Review of the plan
--------------------

The plan was reviewed before design work by reviewers who were given only the
specification and the plan. Each finding below gives the failing case that was
worked through, its severity, the fix taken into the design, the bench or row
that covers it, and that run's result. A bench named here runs in the sign-off
at the typical, slow and fast corners unless the entry says otherwise, and its
result is from the CI run of 2026-12-23 (extracted core and bank, the other
blocks as schematics) unless the entry names another run. The findings are
listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 24 7 24 20 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - R1
     - A tail held on its triode knee forms an inner positive-feedback loop,
       and at code 0 on ff_hot the amplitude jumps to its ceiling.
     - high
     - vg sets the tail current through a degenerated V-to-I stage and a
       weak-inversion mirror, with the tail saturated.
     - core bench, vg stepped up and down in 20 mV steps at codes 0 and 7 and
       vtune 0.1 and 1.1 V: rows core_single_valued, core_hysteresis and
       core_plant_gain
     - Met at every corner, codes 0 and 7 and vtune 0.1 and 1.1 V (CI run of 2026-12-23, 19:09 UTC): single-valued everywhere, hysteresis 2.2 to 12.3 mV, plant gain 1.99 to 3.38 V/V, read on the falling staircase (failure note "Benches: open-loop gain read across the tank's start from rest").
   * - R2
     - With the loop crossing at 1 to 3 MHz, OTA and network noise reaches
       1 MHz offset through the varactor's AM-to-FM conversion.
     - high
     - A slow steady-state loop with a start window, and slow-node terms in
       the phase-noise model.
     - pn bench: pn_loop_dbc and pn_tailref_dbc beside pn_1mhz_dbc, with the
       AM-to-FM coefficient swept over the selected code's band
     - pn_loop_dbc -112.0, -111.0 and -108.6 dBc/Hz, pn_tailref_dbc -116.1, -114.3 and -114.4 dBc/Hz (tt, ss_cold, ff_hot); the phase-noise row is unmet and listed.
   * - R3
     - A common-mode resonance near 2f0 biases the single-ended detector.
     - high
     - Coil coupling of 0.7, and the bank's fixed capacitance placed across
       the tank, where it adds no common-mode capacitance.
     - amp bench: hd2_lp_mv beside amp_mv; tank bench: common-mode
       capacitance per side
     - hd2_lp_mv about 5 mV beside amp_mv (amp bench).
   * - R4
     - Detector body effect and DIBL read the peak low.
     - high
     - Followers of L = 2 um, a replica sized for the followers' density at
       their conduction peak, and a ratio network corrected once.
     - detector bench: row detector_balance, 500 +/- 8 mV
     - Met: 504.7, 495.4 and 500.4 mV.
   * - R5
     - The OTA output leaves saturation below the regulated vg at ss_cold.
     - high
     - Pair and V-to-I of L = 0.3 um, past the reverse short-channel peak, so
       vg regulates near 0.72 V at ss_cold, and the ratio network's common
       mode raised to 0.45 V there.
     - ota bench: row ota_saturation, and ota_gain_db at the regulated vg
     - Met: ota_sat_margin_mv 248.9, 32.1 and 127.2 mV.
   * - R6
     - A start-up seed given once decays before the pair has gain.
     - high
     - A seeded noise current stays across the tank for the whole run.
     - every whole-circuit bench; ``make seeds`` runs startup at tt with the
       seed at 0.1, 1 and 10 times its level, to agree within 10 ns
     - Missed, and listed: settle_ns is 258.7, 273.0 and 282.8 ns (``make
       seeds``). The tank reaches 50 mV at 111.9, 105.6 and 99.3 ns, about
       6 ns a decade of seed, as a noise-started oscillator must. The spread
       of settle_ns comes from the recovery after the first overshoot, which
       crosses the lower edge of the 10% band at a shallow slope, so a few
       mV move the crossing by tens of ns.
   * - R7
     - vg slews from ground for about 1 us at ss_cold.
     - high
     - A pre-bias replica charges vg for about 100 ns from enable, and the
       OTA runs at ten times its current in a start window.
     - startup bench: settle_ns and vg_90_ns; bias bench: row
       prebias_current
     - Met: settle_ns 273.0, 507.4 and 243.9 ns; prebias_current 467, 402 and 504 uA.
   * - R8
     - A CML buffer biased at mid-supply loses half its swing at ss_cold.
     - high
     - Input biased from a replica of its pair over an rppd drop.
     - buffer bench at 1.08 V at every corner: row buffer_tail; amp bench:
       rows function and function_tt
     - Met: buf_tail_margin_mv 83 to 151 mV; lo_mv 542.1, 517.2 and 544.0 mV.
   * - R9
     - The mixer-quad fixture was biased off.
     - medium
     - Gates at 0.75 V, channels at 0.3 V.
     - buffer bench: row quad_conduction
     - Met: 41.8 to 57.1% of the cycle.
   * - R10
     - A 1 kohm vref source moves the amplitude by up to 10 mV.
     - medium
     - vref source of 50 ohm, and a ratio network that draws under 3 uA
       from it.
     - ``make vref``: amp at ff_hot behind 1 mohm and 50 ohm, to differ by
       less than 1 mV
     - Met: 518.18 and 518.59 mV, 0.41 mV apart (``make vref``).
   * - R11
     - Steps taken before the loop settles, and too little phase margin.
     - medium
     - At least 62 degrees in both modes, and steps only after the amplitude
       drifts by less than 1% of the step over 500 ns.
     - ota bench: rows ota_margin_steady and ota_margin_window; step bench:
       rows step_drift_up and step_drift_down
     - ota_pm_slow_hi_deg 82.3 to 83.1 and ota_pm_fast_hi_deg 73.7 to 74.1 degrees, met (CI run of 2026-12-23); step_drift_up 0.08, 0.32 and 0.29% and step_drift_down 0.03, 0.20 and 0.31% (tt, ss_cold, ff_hot), met (CI run of 2026-12-23, 19:09 UTC), after 2 us of closed loop before each step.
   * - R12
     - CI time argued from the longest run.
     - medium
     - CI budgeted in runs and time steps.
     - the run table of the README
     - 86.3 minutes wall for make check on 8 cores and 641 CPU-minutes (CI run of 2026-12-23, 19:09 UTC, README run table); the step bench spans 48 minutes of it.
   * - R13
     - A varactor gate-bias resistor adds noise.
     - medium
     - Varactor gates tied to vtune, sources and drains on the tank.
     - tune bench: frequency at vtune 0.1 and 1.1 V at every code; the pn
       bench has no varactor-bias term
     - Every code tuned at both vtune ends at every corner; no varactor-bias term.
   * - R14
     - Tank table arithmetic.
     - low
     - Bank step of 150 fF a side at tt, cap_cmim spread of +/- 10%.
     - tune bench: row band
     - Met: band margin 70.1, 59.4 and 49.6 MHz.

2 Review of the amended plan
----------------------------

Design work changed the plan: longer pair and V-to-I devices, a wider tail,
a rebuilt OTA and ratio network, and a tail-gate noise filter with a switch
driven from the OTA's start window. The changes were written up as an
amendment and reviewed in the same way, by a reviewer given only the
specification, the plan and the amendment. The findings are listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 5 26 7 26 18 18

   * - Finding
     - Failing case
     - Severity
     - Outcome
     - Covered by
     - Result
   * - A1
     - The 44 kohm tail-gate filter resistor's own noise gives a relative
       tail-current noise of 2.1e-7 per rtHz at 1 MHz, five times the
       reference branch's, about -101 dBc/Hz.
     - high
     - The filter, its switch and the window port were removed before they
       were committed, and the reference branch was reworked instead.
     - pn bench: pn_tailref_dbc
     - pn_tailref_dbc -116.1, -114.3 and -114.4 dBc/Hz.
   * - A2
     - Even a noiseless filter leaves the budget without margin, with an
       AM-to-FM coefficient of 114 MHz/V.
     - high
     - Not fixed. The phase-noise row at tt stays unmet after three
       recorded attempts.
     - pn bench at every corner
     - Unmet: -109.7, -108.6 and -107.0 dBc/Hz, listed.
   * - A3
     - The filter pole leaves the slow loop 51 to 56 degrees of phase margin
       at ss_cold.
     - medium
     - Gone with the filter, and the OTA's steady current was cut to 3.3 uA.
     - ota bench: rows ota_margin_steady and ota_margin_window
     - Met: 82.3 to 83.1 degrees steady, 73.7 to 74.1 in the window.
   * - A4
     - The filter switch is barely on at ss_cold.
     - medium
     - Gone with the filter.
     - none needed
     - none
   * - A5
     - The OTA output has 34 mV of saturation margin at the regulated vg at
       ss_cold, and none at vg + 50 mV.
     - medium
     - Ratio network at 0.585 instead of a half, which raises the OTA's
       input common mode by 65 mV at ss_cold.
     - ota bench: row ota_saturation
     - Met: 32.1 mV at ss_cold.
   * - A6
     - Mismatch of the followers, replica, OTA and network reaches 9 to
       12 mV single-ended at 3 sigma, against the 8 mV line.
     - medium
     - Judged on the whole circuit by the mismatch row.
     - amp bench: row amplitude_mismatch, 20 samples at each corner
     - Met: 485.5 to 531.6 mV over 60 samples.
   * - A7
     - The ratio network's compensation assumed 0.2 pF of OTA input, while
       the window mode shows 0.36 pF.
     - low
     - Compensation sized for 0.3 pF.
     - detector bench: row detector_settling
     - Met: 11.4 to 11.9 ns.
   * - A8
     - The start-window crossover is 0.7 to 1.4 MHz, not 1 to 3 MHz.
     - low
     - Accepted, and the startup bench shows the settling.
     - startup bench: row startup
     - Met: settle_ns at most 507.4 ns.

3 Second review of the plan
---------------------------

A second reading of the plan and the specification, without simulation, gave
three cases about the benches. Each was run on the design as it stood. The
cases are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 26 7 26 18 18

   * - Case
     - Failing case
     - Severity
     - Outcome
     - Covered by
     - Result
   * - C1
     - The amp bench reads at 1 us and the startup bench at 2 us, while the
       steady loop, with a time constant near 1 us, is still moving the
       amplitude from where the start window left it.
     - medium
     - Held. The old amp bench read 519.8 mV at tt, where the steady loop
       balances at 506.2 mV. amp now finds the steady loop's balance point
       by holding vg, and startup runs for 7.5 us.
     - amp bench (balance point); startup bench: row startup_settled, over
       2 us; step bench: row step_drift_up, which shows that the closed loop
       holds the balance point
     - amplitude 510.3, 495.8 and 518.6 mV at the balance point; startup_settled met at every corner.
   * - C2
     - pn is judged at code 4 and vtune 0.6 V, where the AM-to-FM conversion
       can vanish, while at ff_hot the band lies near the varactor's steep
       transition.
     - medium
     - Held. The bench now selects the code as tune does, sweeps vtune over that code's band and judges the largest AM-to-FM coefficient in it.
     - pn bench: pn_code, pn_vtune_low_v, pn_vtune_high_v, amfm_vtune_v and
       amfm_mhz_per_v
     - pn at codes 6, 4 and 7, worst coefficients 91.1, 115.8 and 109.1 MHz/V inside the bands; all three corners now miss -112 dBc/Hz.
   * - C3
     - Each step is watched for 5 us, under five time constants of the slow
       loop, so the final value can be read near the overshoot's peak.
     - medium
     - Held in part. With 83 to 86 degrees of margin the response has no
       peak to mistake, but 5 us is only four time constants at the slowest
       crossover (125 kHz). The up and down steps now run side by side,
       each from its own balance point, watched for 7 us.
     - step bench: rows step_windows (five of the step's own time
       constants) and step_drift_end
     - Met at every corner (CI run of 2026-12-23, 19:09 UTC): the step's time constant is 940, 947 and 992 ns (tt, ss_cold, ff_hot), step_windows 7.4, 7.4 and 7.0, step_drift_end at most 0.04%, overshoot 0.96, 1.23 and 0.82%.
