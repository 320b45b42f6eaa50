Design review
=============

1 Findings
----------

The plan was reviewed before design work by reviewers who were given only the
specification and the plan. Each finding below gives the failing case that was
worked through, its severity, the fix taken into the design, and the bench that
covers it. A bench named here is run by the sign-off at the typical, slow and
fast corners unless the entry says otherwise. The findings are listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A tail held on its triode knee forms an inner positive-feedback loop,
       and at code 0 on ff_hot the amplitude jumps to its ceiling.
     - high
     - vg sets the tail current through a degenerated V-to-I stage and a
       long-channel mirror, with the tail saturated.
     - core bench: vg stepped up and down in 20 mV steps at codes 0 and 7,
       vtune 0.1 and 1.1 V (core_monotonic, core_hysteresis_mv, core_gain_vv)
   * - R2
     - With the loop crossing at 1 to 3 MHz, OTA and network noise reaches
       1 MHz offset through the varactor's AM-to-FM conversion.
     - high
     - A slow steady-state loop (50 to 150 kHz) with a fast start window, and
       slow-node terms in the phase-noise model.
     - pn bench: pn_loop_dbc and pn_tailref_dbc beside pn_1mhz_dbc
   * - R3
     - Common-mode resonance near 2f0 biases the single-ended detector.
     - high
     - Coil coupling of 0.7, common-mode resonance kept above 1.25 times 2f0.
     - amp bench: hd2_lp_mv beside amp_mv; tank bench: common-mode
       capacitance per side
   * - R4
     - Detector body effect and DIBL read the peak low.
     - high
     - Followers of L at least 0.5 um, replica at the peak current density,
       ratio network corrected for the detector slope.
     - detector bench: det_balance_mv within 500 +/- 8 mV
   * - R5
     - The OTA output leaves saturation below the regulated vg at ss_cold.
     - high
     - Network divides by two, and the regulated vg is kept low by a pair and
       V-to-I of L = 0.3 um, past the reverse short-channel peak.
     - ota bench: ota_gain_db and ota_sat_margin_mv
   * - R6
     - A start-up seed given once decays before the pair has gain.
     - high
     - A seeded noise current stays across the tank for the whole run.
     - startup bench at 0.1, 1 and 10 times the seed level
   * - R7
     - vg slews from ground for about 1 us at ss_cold.
     - high
     - A pre-bias replica charges vg for about 100 ns from enable, and the OTA
       runs at twenty times its current in a start window.
     - startup bench: settle_ns and vg_90_ns
   * - R8
     - A CML buffer biased at mid-supply loses half its swing at ss_cold.
     - high
     - Input biased near 0.7 V from a replica and an rppd drop.
     - buffer bench: buf_tail_margin_mv and lo_mv
   * - R9
     - The mixer-quad fixture was biased off.
     - medium
     - Gates at 0.75 V, channels at 0.3 V.
     - buffer bench: quad gate bias and conduction share
   * - R10
     - A 1 kohm vref source moves the amplitude by up to 10 mV.
     - medium
     - vref source of at most 50 ohm.
     - amp bench with the vref source at 50 ohm
   * - R11
     - Steps taken before the loop settles, and too little phase margin.
     - medium
     - At least 62 degrees, and each step only after the amplitude drifts by
       less than 1% of the step over 500 ns.
     - step bench: drift_up_pct and drift_down_pct beside overshoot_pct
   * - R12
     - CI time argued from the longest run.
     - medium
     - CI budgeted in runs and time steps.
     - the run table of the datasheet
   * - R13
     - A varactor gate-bias resistor adds noise.
     - medium
     - Varactor gates tied to vtune, sources and drains on the tank.
     - tune bench: frequency at vtune 0.1 and 1.1 V; pn bench lists no
       varactor-bias term
   * - R14
     - Tank table arithmetic.
     - low
     - Bank step of 150 fF a side, cap_cmim spread of plus or minus 10%.
     - tune bench: band_margin_mhz
