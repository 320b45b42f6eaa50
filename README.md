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

The tables below are printed by `scripts/results.py` from the CI run of 2026-12-24, 08:46 UTC (`make check` on a clean clone with an empty HOME, ended in SIGNOFF OPEN). Their figures and statuses are signoff's own, from its values file and report of that run. The core and the bank are simulated from their extracted layouts and the other blocks from their schematics, which signoff's values file labels "schematic", and the phase-noise rows come from the model. A cell holds the figure at its corner, or the least and the greatest with their count where a row has several. Every locked row is listed in the following table. In that run the row phase_noise failed. The staggered varactor that followed meets it at -118.36, -117.87 and -114.62 dBc/Hz (pn bench of the clean-clone CI run of 2026-12-24 at 14:33 UTC, model estimate), whose row amfm at ff_hot (36.34 MHz/V against 35) stands in `signoff/pending`; the tables below are not yet regenerated from that run. The stretch rows phase_noise_typ and flicker_corner are also missed, and signoff prints each as a note without judging it. Every other row passes.

| Row | Limit | tt | ss_cold | ff_hot | Status | Run | View |
|---|---|---|---|---|---|---|---|
| band | at least 0 MHz | 69.867 MHz | 60.043 MHz | 49.639 MHz | pass | CI run of 2026-12-24, 08:46 UTC | schematic |
| phase_noise | at most -112 dBc/Hz | -109.82 dBc/Hz | -108.9 dBc/Hz | -106.83 dBc/Hz | fail | CI run of 2026-12-24, 08:46 UTC | model |
| phase_noise_typ | at most -117 dBc/Hz | -109.82 dBc/Hz |  |  | not reported | CI run of 2026-12-24, 08:46 UTC | model |
| flicker_corner | at most 300 kHz | 504.4 kHz | 688.3 kHz | 447 kHz | not reported | CI run of 2026-12-24, 08:46 UTC | model |
| amplitude | at least 450, at most 550 mV | 508.628 mV | 495.745 mV | 515.797 mV | pass | CI run of 2026-12-24, 08:46 UTC | schematic |
| amplitude_mismatch | at least 450, at most 550 mV | 495.788 to 518.962 mV (20) | 484.939 to 505.513 mV (20) | 500.628 to 527.086 mV (20) | pass | CI run of 2026-12-24, 08:46 UTC | schematic |
| startup | at most 1000 ns | 100.539 ns | 348.249 ns | 241.335 ns | pass | CI run of 2026-12-24, 08:46 UTC | schematic |
| overshoot | at most 15 % | 0.6073 % | 0.7896 % | 0.4367 % | pass | CI run of 2026-12-24, 08:46 UTC | schematic |
| stability | at most 2 % | 0.0569 % | 0.0881 % | 0.0763 % | pass | CI run of 2026-12-24, 08:46 UTC | schematic |
| power | at most 7 mW | 4.9948 mW |  |  | pass | CI run of 2026-12-24, 08:46 UTC | schematic |
| function_tt | at least 400 mV | 544.407 mV |  |  | pass | CI run of 2026-12-24, 08:46 UTC | schematic |
| function | at least 400 mV | 544.407 mV | 518.578 mV | 545.226 mV | pass | CI run of 2026-12-24, 08:46 UTC | schematic |
| model_frequency | at most 1 % | 0.1233 % | 0.1169 % | 0.0978 % | pass | CI run of 2026-12-24, 08:46 UTC | schematic |

The project's own rows, which cover the findings of the design reviews, are listed in the following table. Every one passes.

| Row | Limit | tt | ss_cold | ff_hot | Status | Run | View |
|---|---|---|---|---|---|---|---|
| core_single_valued | at least 1  | 1 to 1  (4) | 1 to 1  (4) | 1 to 1  (4) | pass | CI run of 2026-12-24, 08:46 UTC | schematic |
| core_hysteresis | at most 20 mV | 3.15123 to 14.5698 mV (4) | 3.16601 to 5.73512 mV (4) | 2.52332 to 4.98648 mV (4) | pass | CI run of 2026-12-24, 08:46 UTC | schematic |
| core_plant_gain | at least 1.9, at most 3.8 V/V | 2.34749 to 3.05322 V/V (4) | 2.02821 to 2.89127 V/V (4) | 2.81689 to 3.44703 V/V (4) | pass | CI run of 2026-12-24, 08:46 UTC | schematic |
| detector_balance | at least 492, at most 508 mV | 500.386 mV | 495.37 mV | 504.669 mV | pass | CI run of 2026-12-24, 08:46 UTC | schematic |
| detector_settling | at most 50 ns | 11.6071 ns | 11.4083 ns | 11.8596 ns | pass | CI run of 2026-12-24, 08:46 UTC | schematic |
| ota_saturation | at least 0 mV | 127.23 mV | 32.1476 mV | 248.86 mV | pass | CI run of 2026-12-24, 08:46 UTC | schematic |
| ota_margin_steady | at least 62 deg | 80.1867 deg | 80.605 deg | 79.6944 deg | pass | CI run of 2026-12-24, 08:46 UTC | schematic |
| ota_margin_window | at least 62 deg | 68.5332 deg | 68.5787 deg | 68.1419 deg | pass | CI run of 2026-12-24, 08:46 UTC | schematic |
| buffer_tail | at least 50 mV | 94.8435 mV | 105.09 mV | 82.8864 mV | pass | CI run of 2026-12-24, 08:46 UTC | schematic |
| quad_conduction | at least 40, at most 60 % | 49.0448 % | 41.7725 % | 57.0981 % | pass | CI run of 2026-12-24, 08:46 UTC | schematic |
| prebias_current | at least 400 uA | 467.125 uA | 402.156 uA | 503.535 uA | pass | CI run of 2026-12-24, 08:46 UTC | schematic |
| startup_settled | at least -2, at most 2 % | -0.4868 % | 0.0458 % | -0.4348 % | pass | CI run of 2026-12-24, 08:46 UTC | schematic |
| startup_amplitude | at least 450, at most 550 mV | 509.232 mV | 496.603 mV | 516.49 mV | pass | CI run of 2026-12-24, 08:46 UTC | schematic |
| startup_function | at least 400 mV | 544.574 mV | 518.726 mV | 545.456 mV | pass | CI run of 2026-12-24, 08:46 UTC | schematic |
| startup_power | at most 7 mW | 4.9973 mW |  |  | pass | CI run of 2026-12-24, 08:46 UTC | schematic |
| step_held_balance | at least -5, at most 5 mV | -0.6862 mV | -0.831 mV | -0.7893 mV | pass | CI run of 2026-12-24, 08:46 UTC | schematic |
| model_centre | at least 2397.75, at most 2485.75 MHz | 2447.24 MHz |  |  | pass | CI run of 2026-12-24, 08:46 UTC | schematic |
| startup_oxide | at most 1.65 V | 1.3592 V | 1.2309 V | 1.5299 V | pass | CI run of 2026-12-24, 08:46 UTC | schematic |
| startup_dip | at least 50 % | 94.6802 % | 71.4318 % | 99.9032 % | pass | CI run of 2026-12-24, 08:46 UTC | schematic |
| step_drift_up | at most 1 % | 0.1292 % | 0.2255 % | 0.1566 % | pass | CI run of 2026-12-24, 08:46 UTC | schematic |
| step_drift_down | at most 1 % | 0.1242 % | 0.1772 % | 0.2261 % | pass | CI run of 2026-12-24, 08:46 UTC | schematic |
| step_drift_end | at most 1 % | 0.0993 % | 0.0834 % | 0.1205 % | pass | CI run of 2026-12-24, 08:46 UTC | schematic |
| step_windows | at least 5  | 5.5969  | 5.7165  | 5.5659  | pass | CI run of 2026-12-24, 08:46 UTC | schematic |

## 2 Commands

The main job builds every view from source and runs the whole circuit at the typical corner on its regulated balance point, printing its amplitude (`amp_mv`), frequency (`f_mhz`), LO swing at the mixer quad (`lo_mv`) and supply power (`power_mw`):

    make

The tests run the unit tests of the model and measures, then `signoff run` of every configuration in `signoff/`, whole. Continuous integration runs exactly this command:

    make check

Both commands install the packages they use (`scripts/setup`). The machine must provide ngspice, KLayout, Magic, netgen, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`.

`make plots` draws the datasheet's curves (`doc/*.png`) from the last whole sign-off run in `build/signoff/wigtone`, and installs matplotlib where it is missing.

`make results RUN="label"` prints the tables of section 1 and 4 from the last `make check` (`scripts/results.py`, add `--rst` for the datasheet's form).

`make forms` runs the load benches of the drawn core and bank on Magic's netlist of one device a finger and on the folded netlist of one device of ng fingers, which every configuration signs off, and prints their difference at each corner.

`make crossings` runs each block's shortest bench and the whole circuit's amp and startup benches at the five crossings of `crossings/corners.toml`, which CI does not run. It goes on past a failed run and fails at the end. The datasheet, section 6, holds its figures.

## 3 Sign-off

`signoff` is the sign-off command that this project needs. It judges the benches in `signoff/wigtone.toml` against the locked rows of the specification at the typical, slow and fast corners, and the drawn core and bank in `signoff/wt_core.toml` and `signoff/wt_bank.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which lists every row, cell and planted fault that is not met or not built yet, with its reason. `make check` prints that list after the verdicts.

## 4 CI time

The same CI run took 29.4 minutes of wall time for `make check` on 8 cores, and its processes 176.1 CPU-minutes in all, within the 200 CPU-minutes that a two-core machine allows in CI's 120 minutes. `scripts/cputime.py` sampled the CPU time of every process under `make` every 0.2 s, and each bench's time is the sum over the processes that ran in its run folders, ngspice and Python alike. Its wall time is the span from its first process to its last, which on a loaded machine also holds time spent waiting for a core. Outside the benches, the processes are grouped by command. Apart from a few seconds of git commands and file searches, nothing else ran on the machine. The whole of `.ci/run`, set-up included, took 178.4 CPU-minutes and 29.8 minutes of wall time by `/usr/bin/time`. The CI run of 2026-12-24, 05:43 UTC, on the same circuits, benches and limits (only documents changed since), gave the same figures in every table of section 1 and took 147.4 CPU-minutes and 25.6 minutes, with three reference runs at a 2 ps step beside it at the lowest priority; the machine was restarted between the two runs, and every bench took 10 to 30% more CPU time in the later run, so the CPU time of the same runs moves by that much with the machine. The run of 04:37 UTC, on the same design without the startup_power row, took 180.1 CPU-minutes. The run table is the following.

| Bench | ngspice runs | CPU time (min) | Wall time (min) |
|---|---|---|---|
| amp | 189 | 15.2 | 5.3 |
| bias | 6 | 0.1 | 5.0 |
| buffer | 6 | 1.3 | 1.4 |
| core | 12 | 12.8 | 4.3 |
| detector | 6 | 16.7 | 13.2 |
| load | 6 | 0.0 | 0.1 |
| model | 34 | 0.8 | 11.6 |
| ota | 3 | 1.5 | 1.6 |
| pn | 204 | 41.9 | 12.8 |
| startup | 3 | 13.6 | 8.4 |
| step | 24 | 64.8 | 18.4 |
| tune | 92 | 6.2 | 2.4 |
| other: bash | 0 | 0.0 | 17.5 |
| other: dirname | 0 | 0.0 | 0.0 |
| other: klayout.bin | 0 | 0.5 | 0.3 |
| other: magicdnull | 0 | 0.1 | 29.4 |
| other: make | 0 | 0.0 | 0.1 |
| other: netgenexec | 0 | 0.0 | 29.2 |
| other: python3 | 0 | 0.7 | 29.4 |
| other: sh | 0 | 0.0 | 0.1 |
| all (CI run of 2026-12-24, 08:46 UTC) | 585 | 176.1 | 29.4 |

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
