Design review
=============

1 Review of the plan
--------------------

The plan was reviewed before design work by reviewers who were given only the
specification and the plan. Each finding below gives the failing case that was
worked through, its severity, the fix taken into the design, the bench or row
that covers it, and that run's result. A bench named here runs in the sign-off
at the typical, slow and fast corners unless the entry says otherwise, and its
result is from the CI run of 2026-12-24 at 08:46 UTC (extracted core and
bank, the other blocks as schematics) unless the entry names another run. The findings are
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
     - Met at every corner, codes 0 and 7 and vtune 0.1 and 1.1 V (CI run of 2026-12-24, 08:46 UTC): single-valued everywhere, hysteresis 2.5 to 14.6 mV, plant gain 2.03 to 3.45 V/V, read on the falling staircase (failure note "Benches: open-loop gain read across the tank's start from rest").
   * - R2
     - With the loop crossing at 1 to 3 MHz, OTA and network noise reaches
       1 MHz offset through the varactor's AM-to-FM conversion.
     - high
     - A slow steady-state loop with a start window, and slow-node terms in
       the phase-noise model.
     - pn bench: pn_loop_dbc and pn_tailref_dbc beside pn_1mhz_dbc, with the
       AM-to-FM coefficient swept over the selected code's band
     - pn_loop_dbc -130.20, -138.42 and -122.21 dBc/Hz, pn_tailref_dbc -126.49, -123.18 and -121.11 dBc/Hz (tt, ss_cold, ff_hot), and the phase-noise row is met (CI run of 2026-12-24 at 21:45 UTC, with the staggered varactor of section 6).
   * - R3
     - A common-mode resonance near 2f0 biases the single-ended detector.
     - high
     - Coil coupling of 0.7, and the bank's fixed capacitance placed across
       the tank, where it adds no common-mode capacitance.
     - amp bench: hd2_lp_mv beside amp_mv; tank bench: common-mode
       capacitance per side
     - hd2_lp_mv 4.8, 6.5 and 4.8 mV beside amp_mv (amp bench).
   * - R4
     - Detector body effect and DIBL read the peak low.
     - high
     - Followers of L = 2 um, a replica sized for the followers' density at
       their conduction peak, and a ratio network corrected once.
     - detector bench: row detector_balance, 500 +/- 8 mV
     - Met: 500.4, 495.4 and 504.7 mV (tt, ss_cold, ff_hot).
   * - R5
     - The OTA output leaves saturation below the regulated vg at ss_cold.
     - high
     - Pair and V-to-I of L = 0.3 um, past the reverse short-channel peak, so
       vg regulates near 0.72 V at ss_cold, and the ratio network's common
       mode raised to 0.45 V there.
     - ota bench: row ota_saturation, and ota_gain_db at the regulated vg
     - Met: ota_saturation 127.2, 32.1 and 248.9 mV (tt, ss_cold, ff_hot).
   * - R6
     - A start-up seed given once decays before the pair has gain.
     - high
     - A seeded noise current stays across the tank for the whole run.
     - every whole-circuit bench; ``make seeds`` runs startup at tt with the
       seed at 0.1, 1 and 10 times its level, to agree within 10 ns
     - Missed, and listed in ``signoff/pending``: settle_ns is 108.2, 100.5
       and 92.9 ns with the seed at 1, 10 and 100 nA (``make seeds``,
       2026-12-24 at 04:24 UTC), 15.3 ns apart, about 7.7 ns a decade of
       seed, as a tank started by noise grows from the seed's level.
   * - R7
     - vg slews from ground for about 1 us at ss_cold.
     - high
     - A pre-bias replica charges vg for about 100 ns from enable, and the
       OTA runs at ten times its current in a start window.
     - startup bench: settle_ns and vg_90_ns; bias bench: row
       prebias_current
     - Met: settle_ns 100.5, 348.2 and 241.3 ns; prebias_current 467, 402 and 504 uA (tt, ss_cold, ff_hot).
   * - R8
     - A CML buffer biased at mid-supply loses half its swing at ss_cold.
     - high
     - Input biased from a replica of its pair over an rppd drop.
     - buffer bench at 1.08 V at every corner: row buffer_tail; amp bench:
       rows function and function_tt
     - Met: buffer_tail 82.9 to 105.1 mV at 1.08 V; lo_mv 544.4, 518.6 and 545.2 mV (tt, ss_cold, ff_hot).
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
     - Met: 518.18 and 518.59 mV, 0.41 mV apart (``make vref`` of 2026-12-23, on the design before the pre-bias and layout changes of 2026-12-24; not run again).
   * - R11
     - Steps taken before the loop settles, and too little phase margin.
     - medium
     - At least 62 degrees in both modes, and steps only after the amplitude
       drifts by less than 1% of the step over 500 ns.
     - ota bench: rows ota_margin_steady and ota_margin_window; step bench:
       rows step_drift_up and step_drift_down
     - Met: ota_margin_steady 63.2 to 68.6 and ota_margin_window 66.2 to 67.7 degrees, the worse of the plant's two ends (1.9 and 3.8 V/V); step_drift_up 0.02, 0.39 and 0.12% and step_drift_down 0.03, 0.49 and 0.15% (tt, ss_cold, ff_hot), after 0.8 us of closed loop before each step (CI run of 2026-12-24 at 21:45 UTC, two-pole loop of section 6).
   * - R12
     - CI time argued from the longest run.
     - medium
     - CI budgeted in runs and time steps.
     - the run table of the README
     - Met in the CI run of 2026-12-24 at 08:46 UTC: 29.4 minutes wall for make check on 8 cores and 176.1 CPU-minutes, within 200. Missed with the staggered varactor: 225.6 CPU-minutes in the CI run of 21:45 UTC (README run table), listed in signoff/pending; the step bench takes 64.8 CPU-minutes of it. The CI run of 2026-12-24 at 05:43 UTC, with the same figures, took 147.4 CPU-minutes.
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
     - Met: band margin 69.9, 60.0 and 49.6 MHz (tt, ss_cold, ff_hot).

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
     - pn_tailref_dbc -116.2, -114.5 and -114.6 dBc/Hz.
   * - A2
     - Even a noiseless filter leaves the budget without margin, with an
       AM-to-FM coefficient of 114 MHz/V.
     - high
     - Not fixed on this plan, whose phase-noise row stayed unmet after
       three recorded attempts; fixed by the amendment of section 6, whose
       staggered varactor brings the coefficient to 15.6 to 30.0 MHz/V.
     - pn bench at every corner
     - Met with the amendment: -119.06, -118.84 and -115.86 dBc/Hz (CI run of 2026-12-24 at 21:45 UTC).
   * - A3
     - The filter pole leaves the slow loop 51 to 56 degrees of phase margin
       at ss_cold.
     - medium
     - Gone with the filter, and the OTA's steady current was cut to 3.3 uA.
     - ota bench: rows ota_margin_steady and ota_margin_window
     - Met: 79.7 to 80.6 degrees steady, 68.1 to 68.6 in the window, the worse of the plant's two ends.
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
     - Met: 484.9 to 527.1 mV over 60 samples.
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
     - Met: settle_ns at most 348.2 ns.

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
     - amplitude 508.6, 495.7 and 515.8 mV at the balance point; startup_settled met at every corner; the closed loop ends at 509.2, 496.6 and 516.5 mV (startup_amplitude).
   * - C2
     - pn is judged at code 4 and vtune 0.6 V, where the AM-to-FM conversion
       can vanish, while at ff_hot the band lies near the varactor's steep
       transition.
     - medium
     - Held. The bench now selects the code as tune does, sweeps vtune over that code's band and judges the largest AM-to-FM coefficient in it.
     - pn bench: pn_code, pn_vtune_low_v, pn_vtune_high_v, amfm_vtune_v and
       amfm_mhz_per_v
     - pn at codes 4, 3 and 4, worst coefficients 15.64, 26.82 and 30.03 MHz/V inside the bands, and -112 dBc/Hz met at all three corners (CI run of 2026-12-24 at 21:45 UTC); before the staggered varactor, codes 6, 4 and 7 at 90.1, 110.3 and 110.3 MHz/V missed it.
   * - C3
     - Each step is watched for 5 us, under five time constants of the slow
       loop, so the final value can be read near the overshoot's peak.
     - medium
     - Held in part. With about 80 degrees of steady margin the response
       has no peak to mistake, but 5 us is only four time constants at the
       slowest crossover (125 kHz). The up and down steps now run side by
       side, each from its own balance point, and each ends once it has
       lasted 5.2 of its own time constants (5.5 before the CPU-time changes
       of section 5).
     - step bench: rows step_windows (five of the step's own time
       constants) and step_drift_end
     - Met at every corner: the step's time constant is 1105, 1080 and 1083 ns (tt, ss_cold, ff_hot), step_windows 5.42, 5.32 and 5.30, step_drift_end at most 0.086%, overshoot 1.08, 1.14 and 0.98% (CI run of 2026-12-24 at 21:45 UTC, with the two-pole loop of section 6; 937, 961 and 987 ns on the loop before it).

4 Review of the built design
----------------------------

The first whole design, as it landed with its CI run of 2026-12-23 at
19:09 UTC, was read as netlists, benches and waveforms. Each finding gives its
failing case, its severity, the fix, the test or run that covers it and that
run's result. Results without a run named come from the CI run of 2026-12-24 at 08:46 UTC
(``make check`` on a clean clone, extracted core and bank, the other blocks
as schematics). The findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 24 7 24 20 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - B1
     - The rows that read the regulated amplitude hold vg with an ideal
       switch and source at the OTA's zero current, and no row compares that
       point with the closed loop.
     - high
     - The held search only starts runs near balance. Rows judge the closed
       loop: the startup run's final amplitude and LO swing, and the step
       bench's held balance against its closed loop before the step. The OTA
       bench runs its plant at both ends of core_plant_gain, and its
       operating point starts from node sets. The mismatch samples still run
       held, each at its own balance point.
     - startup bench: rows startup_amplitude and startup_function; step
       bench: row step_held_balance; ota bench: rows ota_margin_steady and
       ota_margin_window at 1.9 and 3.8 V/V
     - Met at every corner: startup_amplitude 509.2, 496.6 and 516.5 mV,
       startup_function 544.6, 518.7 and 545.5 mV, step_held_balance -0.69,
       -0.83 and -0.79 mV (tt, ss_cold, ff_hot); ota_margin_steady 79.7 to
       80.6 and ota_margin_window 68.1 to 68.6 degrees at the worse plant
       end. The OTA bench's operating points converge without the transient
       fallback at all three corners, at tt and ff_hot through source
       stepping (failure note "Benches: OTA operating point by transient
       fallback").
   * - B2
     - Magic's netlist of one device a finger and the folded netlist differ
       by about 113 fF a side on the core, because the kit divides the outer
       fringe capacitance by ng, and the two were judged by different
       configurations.
     - high
     - Every configuration judges the folded netlist, the form the kit's
       model is written for, and the fold fails on a differing parameter, a
       partial geometry or a transistor line it cannot read (failure note
       "Layout: one-finger and folded devices load the tank differently").
     - ``make forms``; tests of layout/merge_fingers.py
     - The one-finger form adds 160.1, 164.4 and 155.1 fF a side at code 0
       (tt, ss_cold, ff_hot), a shift of 46.0, 47.2 and 44.5 MHz, below the
       band margins of 69.9, 60.0 and 49.6 MHz. ``make forms`` of 2026-12-24 at
       03:59 UTC, extracted layout.
   * - B3
     - The tail-reference term is converted through the AM-to-FM coefficient,
       the tail mirror's own noise through the tail ISF.
     - high
     - Every slow current into the tail node goes through the tail ISF, and
       the pn bench prints the phase part of each ISF term beside the whole.
     - unit tests (one current into the tail gives the same term as a
       mirror device and as the reference branch); pn bench
     - Met. pn bench at tt (2026-12-24, 13:00 UTC, extracted core and bank):
       the reference term is -119.9 dBc/Hz at ff_hot (2026-12-24, 11:40 UTC)
       and nearly all of it is its amplitude part.
   * - B4
     - The project judged signoff's results with its own script and tests.
     - medium
     - scripts/results.py copies signoff's own status of each row into the
       README's and the datasheet's tables and decides nothing.
     - the README's and the datasheet's tables
     - Every results table of the README and the datasheet is printed from
       signoff's report.json and values.csv of the CI run.
   * - B5
     - The crossings were never run, the seed-level agreement of R6 was
       missed but not listed, and the detector-follower fault moved the
       model's frequency without failing a model row.
     - medium
     - ``make crossings`` with its table in the datasheet, the misses listed
       in signoff/pending, and a second fault entry on the same patch that
       fails the row model_centre, the model frequency at code 4 and vtune
       0.6 V within one bank step of the band centre at tt.
     - ``make crossings``; the fault entries in CI
     - ``make crossings`` of 2026-12-24 at 04:21 UTC (datasheet, section
       6): the detector's balance misses its window at three of five
       crossings and the OTA bench misses at two, all listed in
       ``signoff/pending``; the whole circuit's amplitude, held and closed
       loop, and every startup row are met at all five. The seed-level
       agreement is listed. The fault fails model_centre at tt (2368.9 MHz
       against 2397.75 to 2485.75 MHz in a run of 2026-12-24 at 04:36 UTC;
       2447.2 MHz without it), and both fault entries passed in CI.
   * - B6
     - CI took 641 to 727 CPU-minutes, about 320 minutes on two cores.
     - high
     - Trapezoidal integration at 30 ps (held runs, startup, step),
       40 ps (core) and a fixed 10 ps with the frequency mapped back (tune,
       model, AM-to-FM pairs); runs that end by count; first guesses per
       supply, reference level and devices; the pn bench's own search; ISF
       and step runs side by side. Section 5 compares every bench with a
       2 ps run, and the step bench at 30 ps with a 10 ps run.
     - the README's run table
     - Met before the staggered varactor: 176.1 CPU-minutes and 29.4
       minutes of wall time for make check on 8 cores in the CI run of
       2026-12-24 at 08:46 UTC, against 641 before. Missed with it: 225.6
       CPU-minutes in the CI run of 21:45 UTC (README run table), listed in
       signoff/pending (section 5); the CI runs of
       2026-12-24 at 05:43 and 04:37 UTC took 147.4 and 180.1 CPU-minutes. Every bench agrees
       with its 2 ps run within a tenth of the margin except core_hysteresis,
       whose difference and cause are recorded in section 5.
   * - B7
     - The startup envelope overshot to about 720 mV at ff_hot and fell back
       to about 130 mV at ss_cold when the pre-bias pulse ended.
     - high
     - The pulse edge is squared by three inverters, so the pre-bias switch
       and the replica open together, and the replica resistor was shortened
       so the pre-bias holds vg at the regulated vg at tt (failure note
       "wt_core: amplitude collapse and peak at the pre-bias hand-over").
     - startup bench: rows startup_oxide (at most 1.65 V with the varactor
       gate at 0.1 V) and startup_dip (at least 50%)
     - Met at every corner: startup_oxide 1.359, 1.231 and 1.530 V,
       startup_dip 94.7, 71.4 and 99.9% (tt, ss_cold, ff_hot), against
       1.595 V and 48% before the fix (schematic runs of 2026-12-24); the
       peak at ff_hot is 622.7 mV. At the five crossings the highest oxide
       voltage is 1.481 V (ff_wcs) and the lowest dip 81.9% (ss_bcs).

5 Integration change
--------------------

The whole-circuit transients moved from gear at 3.5 to 10 ps to the
trapezoidal rule at larger steps (finding B6, failure note "Benches: gear
damping and the trapezoidal step limit"). Each bench was run once at tt at
its working step and once with every step at 2 ps (``signoff sim ... --at
maxstep=2p``, or the bench's command with the same setting where signoff's
time-out would stop a 2 ps run), on the same design. A figure passes where
the two differ by less than a tenth of the working figure's margin to its
limit. The comparisons, made before the staggered varactor, are listed in
the following table. The step bench has since moved to 30 ps, compared with
10 ps further below.

.. list-table::
   :header-rows: 1
   :widths: 12 20 14 14 14 26

   * - Bench
     - Figure
     - Working step
     - 2 ps
     - Tenth of margin
     - Outcome
   * - amp
     - amp_mv (mV)
     - 508.60 (30 ps)
     - 509.31
     - 4.1
     - agrees
   * - amp
     - lo_mv (mV)
     - 544.2
     - 541.38
     - 14.4
     - agrees
   * - amp
     - power_mw (mW)
     - 4.98
     - 4.986
     - 0.20
     - agrees
   * - tune
     - band_margin_mhz (MHz)
     - 69.867 (10 ps, mapped)
     - 69.927
     - 7.0
     - agrees
   * - model
     - freq_error_pct (%)
     - 0.1233 (10 ps, mapped)
     - 0.1200
     - 0.088
     - agrees
   * - core
     - core_plant_gain, least (V/V)
     - 2.3475 (40 ps)
     - 2.3542
     - 0.045
     - agrees
   * - core
     - core_hysteresis, largest (mV)
     - 14.56 (40 ps)
     - 8.92
     - 0.54
     - differs, see below
   * - startup
     - settle_ns (ns)
     - 100.54 (30 ps)
     - 97.64
     - 90
     - agrees
   * - startup
     - final_mv, startup_amplitude (mV)
     - 509.23
     - 509.94
     - 4.1
     - agrees
   * - startup
     - final_drift_pct, startup_settled (%)
     - -0.4868
     - -0.4851
     - 0.15
     - agrees
   * - startup
     - lo_mv, startup_function (mV)
     - 544.57
     - 541.72
     - 14.5
     - agrees
   * - startup
     - oxide_v, startup_oxide (V)
     - 1.3592
     - 1.3598
     - 0.029
     - agrees
   * - startup
     - dip_pct, startup_dip (%)
     - 94.68
     - 94.09
     - 4.5
     - agrees
   * - startup
     - power_mw, startup_power (mW)
     - 4.9973
     - 4.9985
     - 0.20
     - agrees
   * - pn
     - pn_1mhz_dbc, phase_noise (dBc/Hz)
     - -109.82 (8 to 30 ps)
     - -109.81
     - 0.22 (unmet row)
     - agrees
   * - pn
     - corner_1f3_khz, flicker_corner (kHz)
     - 504.4
     - 500.5
     - 20 (unmet row)
     - agrees
   * - pn
     - AM-to-FM coefficient (MHz/V)
     - 90.10
     - 90.12
     - no row
     - agrees within 0.03%
   * - pn
     - band margin of its own search (MHz)
     - 69.883
     - 69.943
     - 7.0
     - agrees
   * - step
     - overshoot_pct, overshoot (%)
     - 0.6073 (20 ps)
     - 0.0190
     - 1.44
     - agrees; the 20 ps figure is mostly the step's own ripple
   * - step
     - ripple_pct, stability (%)
     - 0.0569
     - 0.0120
     - 0.194
     - agrees
   * - step
     - held_error_mv, step_held_balance (mV)
     - -0.686
     - -0.301
     - 0.43
     - agrees
   * - step
     - drift_up_pct, step_drift_up (%)
     - 0.1292
     - 0.0965
     - 0.087
     - agrees
   * - step
     - drift_down_pct, step_drift_down (%)
     - 0.1242
     - 0.1035
     - 0.088
     - agrees
   * - step
     - drift_end_pct, step_drift_end (%)
     - 0.0993
     - 0.1101
     - 0.090
     - agrees
   * - step
     - windows_tau, step_windows
     - 5.597
     - 5.602
     - 0.060
     - agrees

The amp runs are of 2026-12-24 before 03:31 UTC, on the layout before the
tank-bus redraw; the tune, model and core runs are of 03:38 to 04:30 UTC. The
startup, pn and step runs at 2 ps are of the design of the CI run of
2026-12-24 at 05:43 UTC, whose tt figures stand in the working column; they
were started beside that run. The machine restarted while the step bench's two
step runs were under way, after its balance search at 2 ps had ended, so the
two runs were started again at 07:13 UTC from the decks that the search had
written, and their figures were read with the bench's own measure
(``bench.steps``). Its held amplitude is interpolated between the search's two
held runs from their printed amplitudes, which are rounded to 0.1 mV. The step
runs took 80 CPU-minutes each, the startup run 47 and the pn bench 43.

At 20 ps the step runs read an overshoot of 0.61% where the 2 ps runs read
0.02%: nearly all of it is the scatter of each cycle's peak that the
trapezoidal rule leaves at 20 ps, whose extreme the overshoot reads (failure
note "Benches: false ripple of the step runs at 40 ps"). Both lie far below the 15% limit, and the
difference is within a tenth of the margin.

The core bench's hysteresis is read on the rising staircase, where the tank
starts from rest within a step's dwell and is still growing when the step
ends. Its largest value moved between codes with the step: 4.1, 2.7, 8.9 and
3.9 mV at 2 ps, 6.5, 2.8, 7.3 and 11.0 mV at 20 ps and 3.9, 3.2, 4.7 and
14.6 mV at 40 ps (codes 0 and 7 at vtune 0.1 and 1.1 V, design of
2026-12-24 before the staggered varactor). It does not converge with the
step, because the start from rest follows the seed's phase against the tank.
With the staggered varactor a rising step at ff_hot still grew by 39% across
its window and read 31.3 mV, so a rising step whose mean peak over the last
third of its window differs from the first third by more than 2% is now left
out of the hysteresis and counted in core_growing_steps (failure note
"Benches: core hysteresis read on a step still growing from rest"). The bench
keeps 40 ps. This rule was not compared with a 2 ps run.

The step bench moved from 20 ps to 30 ps to bring CI within 200
CPU-minutes. Its figures at tt were compared with runs at 10 ps and 20 ps of
the same design (``signoff sim signoff/wigtone.toml step --corner tt --at
maxstep=...``, 2026-12-24, schematic blocks with the extracted core and
bank). A 2 ps run of this design was not made. The comparisons are listed in
the following table.

.. list-table::
   :header-rows: 1
   :widths: 26 14 14 14 14 18

   * - Figure
     - 30 ps
     - 20 ps
     - 10 ps
     - Tenth of margin
     - Outcome, 30 against 10 ps
   * - overshoot_pct, overshoot (%)
     - 1.0979
     - 0.4614
     - 0.0968
     - 1.39
     - agrees
   * - ripple_pct, stability (%)
     - 0.1270
     - 0.0675
     - 0.0202
     - 0.187
     - agrees
   * - held_error_mv, step_held_balance (mV)
     - -0.1316
     - -0.3699
     - -0.5005
     - 0.487
     - agrees
   * - drift_up_pct, step_drift_up (%)
     - 0.0744
     - 0.1470
     - 0.1545
     - 0.093
     - agrees
   * - drift_down_pct, step_drift_down (%)
     - 0.1139
     - 0.1567
     - 0.1666
     - 0.089
     - agrees
   * - drift_end_pct, step_drift_end (%)
     - 0.0447
     - 0.0356
     - 0.0199
     - 0.096
     - agrees
   * - windows_tau, step_windows
     - 5.6428
     - 5.6402
     - 5.6432
     - 0.064
     - agrees

As at 20 ps, most of the overshoot and ripple at 30 ps is the scatter of each
cycle's peak that the trapezoidal rule leaves, which falls with the step.

The clean-clone CI run of 2026-12-24 at 18:20 UTC took 218.8 CPU-minutes
(make check), above the 200 that a two-core machine allows, and the run of
21:45 UTC with the changes below took 225.6, so the budget is still missed
(failure note "Benches: make check above 200 CPU-minutes with the tuning
port"). Three settings
were changed after it: the detector bench integrates at 10 ps in place of
6 ps, the ISF runs start their injections after a lead of 40 ns in place of
60 ns, and the step runs close the loop 0.8 us before the step in place of
1.2 us and end after 5.2 of the step's own time constants in place of 5.5.
Each was first run alone at one corner (``signoff sim``, 2026-12-24 between
19:05 and 20:56 UTC). The figures of the CI run of 2026-12-24 at 21:45 UTC
are compared with those of the 18:20 run in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 28

   * - Figure (corner)
     - 18:20 UTC
     - 21:45 UTC
     - Tenth of margin
     - Outcome
   * - det_balance_mv, detector_balance (tt, mV)
     - 500.387
     - 500.393
     - 0.76
     - agrees
   * - det_settle_ns, detector_settling (tt, ns)
     - 11.608
     - 11.606
     - 3.8
     - agrees
   * - pn_1mhz_dbc, phase_noise (tt, dBc/Hz)
     - -119.06
     - -119.06
     - 0.71
     - agrees
   * - pn_1mhz_dbc, phase_noise (ss_cold, dBc/Hz)
     - -118.28
     - -118.84
     - 0.63
     - agrees; the loop term fell to -138.42 dBc/Hz (-127.07 in a pn run at ss_cold with the ISF at 10 ps and the same lead), and its cause was not traced
   * - pn_1mhz_dbc, phase_noise (ff_hot, dBc/Hz)
     - -115.85
     - -115.86
     - 0.39
     - agrees
   * - corner_1f3_khz, flicker_corner (ss_cold, kHz)
     - 292.3
     - 292.8
     - 0.77
     - agrees
   * - overshoot_pct, overshoot (tt, %)
     - 1.0979
     - 1.0764
     - 1.39
     - agrees
   * - ripple_pct, stability (tt, %)
     - 0.1270
     - 0.1443
     - 0.187
     - agrees
   * - held_error_mv, step_held_balance (tt, mV)
     - -0.1316
     - -0.1427
     - 0.487
     - agrees
   * - drift_up_pct, step_drift_up (ss_cold, %)
     - 0.2616
     - 0.3931
     - 0.074
     - larger by design, read 0.4 us earlier; 0.61% below the row
   * - drift_down_pct, step_drift_down (ss_cold, %)
     - 0.2480
     - 0.4878
     - 0.075
     - larger by design; 0.51% below the row
   * - drift_up_pct, step_drift_up (ff_hot, %)
     - 0.3974
     - 0.1170
     - 0.060
     - smaller
   * - windows_tau, step_windows (tt, ss_cold, ff_hot)
     - 5.64, 5.54, 5.77
     - 5.42, 5.32, 5.30
     - 0.064, 0.054, 0.077
     - lower by design, 0.30 or more above the row

The step drifts are read 0.8 us after the loop closes in place of 1.2 us, so
they are larger by design, and ss_cold keeps the least margin to the 1% row.
Five more changes were tried and not taken, because each moved a figure by
more than a tenth of its margin: the ISF runs at 10 ps moved flicker_corner at
ss_cold from 292.3 to 306.3 kHz through the tail ISF's mean (-0.0571 to
-0.0593 rad/pC), the held runs at 40 ps raised the transistor frequency by
2.3 MHz at tt, which moves model_frequency by about 0.1% against a tenth of
0.05% at ss_cold, AM-to-FM pair runs at 20 ps read the coefficient 0.4 to
0.5 MHz/V lower at every vtune (29.58 against 30.03 MHz/V at ff_hot), the core
bench at 50 ps read the plant gain 0.14 to 0.16 V/V lower at tt, and detector
levels of 100 ns in place of 200 ns moved the balance by 1.25 mV. The first
two ran in the clean-clone CI run of 2026-12-24 at 20:59 UTC, which took
212.1 CPU-minutes. ngspice's KLU solver in place of Sparse 1.3 gave the same
figures without a gain in speed, because device evaluation takes nearly all
of a time point's 2.5 to 3 ms.

Every locked figure of the CI run of 2026-12-23 at 19:09 UTC (gear) is
compared with the CI run of 2026-12-24 at 08:46 UTC (trapezoidal) in the
following table. Between the two runs the pre-bias changed (B7), the core's
tank buses and the bank's switches were redrawn (B2), and the balance search
moved from the held current to the OTA's input difference.

.. list-table::
   :header-rows: 1
   :widths: 18 24 24 12 22

   * - Row
     - 2026-12-23 (tt, ss_cold, ff_hot)
     - 2026-12-24 (tt, ss_cold, ff_hot)
     - Tenth of margin
     - Outcome
   * - band (MHz)
     - 70.095, 59.434, 49.557
     - 69.867, 60.043, 49.639
     - 7.0, 6.0, 5.0
     - agrees
   * - phase_noise (dBc/Hz)
     - -109.71, -108.61, -106.97
     - -109.82, -108.90, -106.83
     - 0.22, 0.31, 0.52
     - agrees
   * - flicker_corner (kHz, stretch)
     - 512.6, 669.2, 473.1
     - 504.4, 688.3, 447.0
     - 20, 39, 15
     - ff_hot differs by 26.1 kHz (5.5%); the ISF and AM-to-FM runs moved
       to the trapezoidal rule, and the shift was not traced further
   * - amplitude (mV)
     - 510.27, 495.80, 518.59
     - 508.63, 495.74, 515.80
     - 4.1, 4.6, 3.4
     - agrees
   * - amplitude_mismatch (mV, 20 samples a corner)
     - 498.4 to 520.5, 485.5 to 504.3, 505.3 to 531.6
     - 495.8 to 519.0, 484.9 to 505.5, 500.6 to 527.1
     - 3.1, 3.5, 2.3
     - ff_hot's highest sample is 4.5 mV lower, with the nominal ff_hot
       amplitude 2.8 mV lower; at tt the integration alone moves the
       amplitude by 0.7 mV (table above), and the rest at ff_hot was not
       traced
   * - startup (ns)
     - 273.0, 507.4, 243.9
     - 100.5, 348.2, 241.3
     - 90, 65, 76
     - tt and ss_cold faster, from the pre-bias fix (B7)
   * - overshoot (%)
     - 0.96, 1.23, 0.82
     - 0.61, 0.79, 0.44
     - 1.4, 1.4, 1.4
     - agrees
   * - stability (%)
     - 0.176, 0.270, 0.183
     - 0.057, 0.088, 0.076
     - 0.19, 0.19, 0.19
     - agrees; every corner reads lower, by the false ripple that gear's
       damping added (0.13% at 7 ps in the held-run comparison)
   * - power (mW)
     - 5.019
     - 4.995
     - 0.20
     - agrees
   * - function_tt and function (mV)
     - 542.1, 517.2, 544.0
     - 544.4, 518.6, 545.2
     - 14.4, 11.9, 14.5
     - agrees
   * - model_frequency (%)
     - 0.143, 0.218, 0.139
     - 0.123, 0.117, 0.098
     - 0.088, 0.088, 0.090
     - ss_cold 0.10% lower: gear at 3.5 ps read the transistor frequency
       0.09% low (failure note "Benches: frequency read low by the time
       step"), and the mapped trapezoidal run does not


6 Review of the phase-noise amendment
-------------------------------------

The amended plan for phase noise and the tuning port was reviewed before it
was built. The findings are listed in the following table. Figures come from
the clean-clone CI run of 2026-12-24 at 21:45 UTC (extracted core and bank,
other blocks as schematics, phase noise from the model), except where a row
names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 24 7 24 20 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - P1
     - Source-follower offsets add the follower's threshold to the
       varactor's and do not stagger over corners; k stays at 36 to 62
       MHz/V.
     - high
     - Six slices of sg13_lv pMOS, 1.5 times the former area, with gates on
       taps at -0.60, -0.36, -0.12, +0.12, +0.36 and +0.60 V from vtune.
       Each offset is an I x R drop in rppd from an itune-derived current,
       held about a servo whose only input is vtune; vtune reaches the taps
       through 20 pF each (failure note "wt_tune: first tuning port too
       costly in every transient").
     - pn bench: row amfm (at most 35 MHz/V); taps bench: rows tap_noise,
       tap_bandwidth, tap_offset, tuning_current (with mismatch) and
       tap_buffer_margin; tune bench: row band
     - amfm 15.64, 26.82 and 30.03 MHz/V (tt, ss_cold, ff_hot), after the
       bank's fixed capacitors grew so that the band at ff_hot clears the
       top slices' knee (failure note "wt_varactor: AM-to-FM coefficient
       above 35 MHz/V at ff_hot"); phase_noise -119.06, -118.84 and -115.86
       dBc/Hz; taps bench: tap noise 2.43 to 3.52 nV/rtHz, offsets within
       13.8%, vtune current 0.053 nA or less (0.053 nA with mismatch), servo
       margin 80.9 degrees or more; band margin 43.0 MHz or more. At the
       crossings (``make crossings``, 2026-12-24 at 17:23 UTC) the offsets
       miss at three of five, listed in ``signoff/pending``.
   * - P2
     - rfmode=1 in the transients would make CI take hours.
     - medium
     - Transients keep rfmode=0. ``make rfmode`` compares one slice in both
       models with .ac and .noise. rfmode=1 shows a loss that the
       quasi-static model lacks, set by per-instance gate, bulk and well
       resistances: 5.3 to 5.6 mS a side for the six slices as 45-finger
       devices and 1.06 to 1.14 mS as single-finger devices, whose gates
       are contacted finger by finger. The larger single-finger figure,
       1.144 mS a side, enters the model as a tank term.
     - ``make rfmode`` (2026-12-24, 11:00 UTC, schematic); pn bench term
       rfloss
     - The rfloss term is -131.5 dBc/Hz at ff_hot. The transistor benches
       do not see the loss, so the regulated operating point is that of
       the quasi-static tank.
   * - P3
     - Followers at 80 uA a tap are too noisy at 85 C, and the power goal
       of 4.5 mW is out of reach.
     - medium
     - No followers. The port draws about 17 uA.
     - amp bench row power; taps bench
     - power 5.13 mW at tt, 0.13 mW above the 5.0 mW goal and within the
       7 mW row; taps bench supply 16.5 to 18.4 uA.
   * - P4
     - With the loop capacitance split evenly the second pole's resistor
       gives back most of its gain.
     - medium
     - 4 pF at the OTA output, 16 pF on vg and 46 kohm, bypassed by a
       transmission gate during the start window. The pole sits near 1.1
       MHz, not 400 kHz, because the steady crossover is 240 to 300 kHz at
       the high plant end (failure note "wt_core: second loop pole short of
       its margin"), so the loop term falls by about 2 dB from the pole
       alone.
     - ota bench rows ota_margin_steady and ota_margin_window, row
       ota_saturation (output 50 mV above vg); step bench
     - ota_margin_steady 63.2 to 68.6 degrees, ota_saturation 32.1 mV at
       ss_cold; step bench: overshoot 0.98 to 1.14%, ripple 0.144 to
       0.196%; loop term -122.2 dBc/Hz at ff_hot.

