# wigtone

Wigtone is a 2.4 GHz amplitude-regulated class-C LC oscillator on IHP SG13G2, the local oscillator of a low-power radio. A cross-coupled sg13_lv pair with a large tail capacitor drives a 2 nH centre-tapped coil in class C. A slow loop, made of a source-follower peak detector, a replica follower and a five-transistor OTA, sets the pair's gate bias and tail current so that the tank holds 500 mV differential peak. A CML buffer drives the gates of a passive mixer quad. The tank tunes through six inversion-mode pMOS varactor slices whose gates sit on taps 0.24 V apart about vtune, held by a small servo (`wt_tune`) and coupled to vtune by 20 pF each, so the tuning curve is nearly straight and the AM-to-FM coefficient inside the band stays below 35 MHz/V. The circuits are hand-written SPICE for ngspice, and the phase-noise model is Python.

```
                 vdd (centre tap)           b[2:0]       vtune
                       |                       |            |
     lp o----------+  coil  +----------o ln    |            |
                   |        |             +----+----+  +----+------+
                   +---+----+-------------+ wt_bank +--+wt_varactor|
                       |    |             +---------+  +-----------+
                 +-----+----+-----+    +-------------+
                 |    wt_core     |    |  wt_buffer  +---> lop, lon (mixer quad)
        vg ----->| pair, Cc, Rb,   |    +------+------+
        |        | tail mirror,    |           ^ ibuf
        |        | Ctail, V-to-I   |           |
        |        +-------+--------+    +------+------+
        |                ^ ipre        |   wt_bias   |<--- iref, en
        |                +-------------+             |
        |                              +--+-------+--+
        |                        idet     |       | iota
        |        +-------------+          |       |
        +--------+   wt_ota    |<---------+-------+
                 | start window|<-- vfb, vset --+
                 +-------------+                |
                                   +------------+--+
                  tank lp, ln ---->| wt_detector   |<--- vref, ct
                                   +---------------+
```

## 1 Results

The tables below are printed by `scripts/results.py` from the CI run of 2026-12-24, 21:45 UTC (`make check` on a clean clone with an empty HOME), which ended in SIGNOFF PASS for wigtone and wt_bank and in SIGNOFF OPEN for wt_core, whose own wiring goal stands in `signoff/pending`. Their figures and statuses are signoff's own, from its values file and report of that run. The core and the bank are simulated from their extracted layouts and the other blocks from their schematics, which signoff's values file labels "schematic", and the phase-noise rows come from the model. A cell holds the figure at its corner, or the least and the greatest with their count where a row has several. Every locked row is listed in the following table. Every judged row passes, phase_noise at -119.06, -118.84 and -115.86 dBc/Hz (tt, ss_cold, ff_hot) against -112. signoff prints the two stretch rows as notes without a verdict, and both are met in this run: phase_noise_typ at -119.06 dBc/Hz against -117, and flicker_corner at 292.8 kHz or less against 300 kHz. The same run took 225.6 CPU-minutes, above the CI budget of 200 (section 4).

| Row | Limit | tt | ss_cold | ff_hot | Status | Run | View |
|---|---|---|---|---|---|---|---|
| band | at least 0 MHz | 43.018 MHz | 47.65 MHz | 46.74 MHz | pass | CI run of 2026-12-24, 21:45 UTC | schematic |
| phase_noise | at most -112 dBc/Hz | -119.06 dBc/Hz | -118.84 dBc/Hz | -115.86 dBc/Hz | pass | CI run of 2026-12-24, 21:45 UTC | model |
| phase_noise_typ | at most -117 dBc/Hz | -119.06 dBc/Hz |  |  | not reported | CI run of 2026-12-24, 21:45 UTC | model |
| flicker_corner | at most 300 kHz | 143.9 kHz | 292.8 kHz | 245.9 kHz | not reported | CI run of 2026-12-24, 21:45 UTC | model |
| amplitude | at least 450, at most 550 mV | 503.304 mV | 494.542 mV | 514.852 mV | pass | CI run of 2026-12-24, 21:45 UTC | schematic |
| amplitude_mismatch | at least 450, at most 550 mV | 491.247 to 513.666 mV (20) | 483.84 to 503.444 mV (20) | 500.608 to 527.121 mV (20) | pass | CI run of 2026-12-24, 21:45 UTC | schematic |
| startup | at most 1000 ns | 123.729 ns | 271.834 ns | 187.718 ns | pass | CI run of 2026-12-24, 21:45 UTC | schematic |
| overshoot | at most 15 % | 1.0764 % | 1.1385 % | 0.9799 % | pass | CI run of 2026-12-24, 21:45 UTC | schematic |
| stability | at most 2 % | 0.1443 % | 0.1962 % | 0.1548 % | pass | CI run of 2026-12-24, 21:45 UTC | schematic |
| power | at most 7 mW | 5.1301 mW |  |  | pass | CI run of 2026-12-24, 21:45 UTC | schematic |
| function_tt | at least 400 mV | 546.584 mV |  |  | pass | CI run of 2026-12-24, 21:45 UTC | schematic |
| function | at least 400 mV | 546.584 mV | 523.676 mV | 549.534 mV | pass | CI run of 2026-12-24, 21:45 UTC | schematic |
| model_frequency | at most 1 % | 0.2284 % | 0.4867 % | 0.0503 % | pass | CI run of 2026-12-24, 21:45 UTC | schematic |

The project's own rows, which cover the findings of the design reviews, are listed in the following table. Every one passes.

| Row | Limit | tt | ss_cold | ff_hot | Status | Run | View |
|---|---|---|---|---|---|---|---|
| core_single_valued | at least 1  | 1 to 1  (4) | 1 to 1  (4) | 1 to 1  (4) | pass | CI run of 2026-12-24, 21:45 UTC | schematic |
| core_hysteresis | at most 20 mV | 2.72803 to 6.11121 mV (4) | 2.87403 to 4.46148 mV (4) | 2.10871 to 2.6503 mV (4) | pass | CI run of 2026-12-24, 21:45 UTC | schematic |
| core_plant_gain | at least 1.9, at most 3.8 V/V | 2.28516 to 2.99525 V/V (4) | 1.96864 to 2.79027 V/V (4) | 2.6904 to 3.06922 V/V (4) | pass | CI run of 2026-12-24, 21:45 UTC | schematic |
| amfm | at most 35 MHz/V | 15.64 MHz/V | 26.82 MHz/V | 30.03 MHz/V | pass | CI run of 2026-12-24, 21:45 UTC | model |
| tap_noise | at most 4 nV/rtHz | 2.94175 nV/rtHz | 2.42627 nV/rtHz | 3.52012 nV/rtHz | pass | CI run of 2026-12-24, 21:45 UTC | schematic |
| tap_bandwidth | at least 5 MHz | 1000 MHz | 1000 MHz | 1000 MHz | pass | CI run of 2026-12-24, 21:45 UTC | schematic |
| tap_offset | at most 15 % | 13.7799 % | 7.75958 % | 12.0997 % | pass | CI run of 2026-12-24, 21:45 UTC | schematic |
| tuning_current | at most 100 nA | 0.00888055 nA | 0.0154147 nA | 0.0530871 nA | pass | CI run of 2026-12-24, 21:45 UTC | schematic |
| tuning_current_mismatch | at most 100 nA | 0.00883473 to 0.0089723 nA (10) | 0.00658952 to 0.0155148 nA (10) | 0.0528569 to 0.0534074 nA (10) | pass | CI run of 2026-12-24, 21:45 UTC | schematic |
| tap_buffer_margin | at least 60 deg | 80.8987 deg | 81.3806 deg | 80.8672 deg | pass | CI run of 2026-12-24, 21:45 UTC | schematic |
| detector_balance | at least 492, at most 508 mV | 500.393 mV | 495.391 mV | 504.667 mV | pass | CI run of 2026-12-24, 21:45 UTC | schematic |
| detector_settling | at most 50 ns | 11.606 ns | 11.4074 ns | 11.858 ns | pass | CI run of 2026-12-24, 21:45 UTC | schematic |
| ota_saturation | at least 0 mV | 127.23 mV | 32.1475 mV | 248.86 mV | pass | CI run of 2026-12-24, 21:45 UTC | schematic |
| ota_margin_steady | at least 62 deg | 66.3431 deg | 63.2387 deg | 68.638 deg | pass | CI run of 2026-12-24, 21:45 UTC | schematic |
| ota_margin_window | at least 62 deg | 66.7758 deg | 66.198 deg | 67.6857 deg | pass | CI run of 2026-12-24, 21:45 UTC | schematic |
| buffer_tail | at least 50 mV | 94.8435 mV | 105.09 mV | 82.8864 mV | pass | CI run of 2026-12-24, 21:45 UTC | schematic |
| quad_conduction | at least 40, at most 60 % | 49.0448 % | 41.7725 % | 57.0981 % | pass | CI run of 2026-12-24, 21:45 UTC | schematic |
| prebias_current | at least 400 uA | 467.123 uA | 402.155 uA | 503.531 uA | pass | CI run of 2026-12-24, 21:45 UTC | schematic |
| startup_settled | at least -2, at most 2 % | -0.4123 % | 0.0211 % | -0.3934 % | pass | CI run of 2026-12-24, 21:45 UTC | schematic |
| startup_amplitude | at least 450, at most 550 mV | 507.255 mV | 490.613 mV | 515.641 mV | pass | CI run of 2026-12-24, 21:45 UTC | schematic |
| startup_function | at least 400 mV | 549.581 mV | 513.069 mV | 552.986 mV | pass | CI run of 2026-12-24, 21:45 UTC | schematic |
| startup_power | at most 7 mW | 5.2803 mW |  |  | pass | CI run of 2026-12-24, 21:45 UTC | schematic |
| step_held_balance | at least -5, at most 5 mV | -0.1427 mV | 0.2262 mV | -0.5351 mV | pass | CI run of 2026-12-24, 21:45 UTC | schematic |
| model_centre | at least 2397.75, at most 2485.75 MHz | 2421.96 MHz |  |  | pass | CI run of 2026-12-24, 21:45 UTC | schematic |
| startup_oxide | at most 1.65 V | 1.4479 V | 1.3182 V | 1.5879 V | pass | CI run of 2026-12-24, 21:45 UTC | schematic |
| startup_dip | at least 50 % | 93.8111 % | 80.7407 % | 99.8881 % | pass | CI run of 2026-12-24, 21:45 UTC | schematic |
| step_drift_up | at most 1 % | 0.0229 % | 0.3931 % | 0.117 % | pass | CI run of 2026-12-24, 21:45 UTC | schematic |
| step_drift_down | at most 1 % | 0.0302 % | 0.4878 % | 0.1515 % | pass | CI run of 2026-12-24, 21:45 UTC | schematic |
| step_drift_end | at most 1 % | 0.0562 % | 0.0495 % | 0.0855 % | pass | CI run of 2026-12-24, 21:45 UTC | schematic |
| step_windows | at least 5  | 5.4159  | 5.3193  | 5.3028  | pass | CI run of 2026-12-24, 21:45 UTC | schematic |

## 2 Commands

The main job builds every view from source and runs the whole circuit at the typical corner on its regulated balance point, printing its amplitude (`amp_mv`), frequency (`f_mhz`), LO swing at the mixer quad (`lo_mv`) and supply power (`power_mw`):

    make

The tests run the unit tests of the model and measures, then `signoff run` of every configuration in `signoff/`, whole. Continuous integration runs exactly this command:

    make check

Both commands install the packages they use (`scripts/setup`). The machine must provide ngspice, KLayout, Magic, netgen, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`.

`make plots` draws the datasheet's curves (`doc/*.png`) from the last whole sign-off run in `build/signoff/wigtone`, and installs matplotlib where it is missing.

`make results RUN="label"` prints the tables of section 1 and 4 from the last `make check` (`scripts/results.py`, add `--rst` for the datasheet's form).

`make forms` runs the load benches of the drawn core and bank on Magic's netlist of one device a finger and on the folded netlist of one device of ng fingers, which every configuration signs off, and prints their difference at each corner.

`make power` runs the whole circuit at its balance point at tt, ss_cold and ff_hot with an ammeter in each block's supply pin and prints the power of each block. The datasheet, section 8, holds its figures.

`make crossings` runs each block's shortest bench and the whole circuit's amp and startup benches at the five crossings of `crossings/corners.toml`, which CI does not run. It goes on past a failed run and fails at the end. The datasheet, section 6, holds its figures.

## 3 Sign-off

`signoff` is the sign-off command that this project needs. It judges the benches in `signoff/wigtone.toml` against the locked rows of the specification at the typical, slow and fast corners, and the drawn core and bank in `signoff/wt_core.toml` and `signoff/wt_bank.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which lists every row, cell and planted fault that is not met or not built yet, with its reason. `make check` prints that list after the verdicts.

## 4 CI time

The same CI run took 36.2 minutes of wall time for `make check` on 8 cores, and its processes 225.6 CPU-minutes in all, above the 200 CPU-minutes that a two-core machine allows in CI's 120 minutes. The miss stands in `signoff/pending`. `scripts/cputime.py` sampled the CPU time of every process under `make` every 0.2 s, and each bench's time is the sum over the processes that ran in its run folders, ngspice and Python alike. Its wall time is the span from its first process to its last, which on a loaded machine also holds time spent waiting for a core. Outside the benches, the processes are grouped by command. Beside it ran `make power` for its first 4 minutes (about 3 CPU-minutes, not counted here) and a few seconds of git commands. The whole of `.ci/run`, set-up included, took 228.5 CPU-minutes and 36.7 minutes of wall time by `/usr/bin/time`. The two clean-clone runs before it on the same day took 218.8 CPU-minutes (18:20 UTC, before the settings listed in the design review, section 5) and 212.1 (20:59 UTC, with two coarser steps that were then given up), and the same bench with unchanged settings took 10 to 25% more or less CPU time from one run to the next. The run table is the following.

| Bench | ngspice runs | CPU time (min) | Wall time (min) |
|---|---|---|---|
| amp | 192 | 22.0 | 7.2 |
| bias | 6 | 0.1 | 3.1 |
| buffer | 6 | 1.4 | 0.8 |
| core | 12 | 21.4 | 7.1 |
| detector | 6 | 16.1 | 11.2 |
| load | 6 | 0.0 | 0.2 |
| model | 111 | 1.6 | 11.4 |
| ota | 3 | 1.9 | 1.4 |
| pn | 239 | 59.9 | 18.6 |
| startup | 6 | 21.3 | 13.0 |
| step | 24 | 70.4 | 21.9 |
| taps | 33 | 0.7 | 0.7 |
| tune | 78 | 7.1 | 2.5 |
| other: bash | 0 | 0.0 | 28.1 |
| other: klayout.bin | 0 | 0.7 | 0.4 |
| other: magicdnull | 0 | 0.1 | 36.2 |
| other: make | 0 | 0.0 | 0.1 |
| other: netgenexec | 0 | 0.0 | 35.8 |
| other: python3 | 0 | 0.8 | 36.2 |
| other: sh | 0 | 0.0 | 0.1 |
| all (CI run of 2026-12-24, 21:45 UTC) | 722 | 225.6 | 36.2 |

## 5 Layout of the project

The following table lists the folders.

| Folder | Contents |
|---|---|
| ip/ | one SPICE subcircuit per block, and the top level `wigtone.sp` |
| benches/ | ngspice testbenches, the coil model and the mixer-quad load |
| layout/ | KLayout scripts that draw the core and the bank |
| model/wigtone/ | frequency and phase-noise model, bench measures, balance-point search |
| signoff/ | sign-off configurations, locked limits and the pending list |
| scripts/ | set-up, and the result tables of this file |
| tests/ | unit tests, planted faults, and their own inputs in `tests/cases/` |
| doc/ | datasheet, design review and notes on design failures |
