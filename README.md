# wigtone

Wigtone is a 2.4 GHz amplitude-regulated class-C LC oscillator on IHP SG13G2, the local oscillator of a low-power radio. A cross-coupled sg13_lv pair with a large tail capacitor drives a 2 nH centre-tapped coil in class C. A slow loop, made of a source-follower peak detector, a replica follower and a five-transistor OTA, sets the pair's gate bias and tail current so that the tank holds 500 mV differential peak. A CML buffer drives the gates of a passive mixer quad. The circuits are hand-written SPICE for ngspice, and the phase-noise model is Python.

## Commands

The main job builds every view from source and runs the sign-off of every configuration in `signoff/`:

    make

The tests run the unit tests of the model and measures, then the main job. Continuous integration runs exactly this command:

    make check

Both commands install the packages they use (`scripts/setup`). The machine must provide ngspice, KLayout, Magic, netgen, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`.

## Sign-off

`signoff` is the sign-off command that this project needs. It judges the benches in `signoff/wigtone.toml` against the locked rows of the specification at the typical, slow and fast corners. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which lists every row, cell and planted fault that is not met or not built yet, with its reason. `make` prints that list after the verdicts.

## Layout of the project

The following table lists the folders.

| Folder | Contents |
|---|---|
| ip/ | one SPICE subcircuit per block, and the top level `wigtone.sp` |
| benches/ | ngspice testbenches, the coil model and the mixer-quad load |
| model/wigtone/ | frequency and phase-noise model, bench measures |
| signoff/ | sign-off configuration, locked limits and the pending list |
| tests/ | unit tests, with their own inputs in `tests/cases/` |
| doc/ | datasheet, design review and notes on design failures |
