# wigtone

Wigtone is a 2.4 GHz amplitude-regulated class-C LC oscillator on IHP SG13G2, the local oscillator of a low-power radio. A cross-coupled sg13_lv pair with a large tail capacitor drives a 2 nH centre-tapped coil in class C. A slow loop, made of a source-follower peak detector, a replica follower and a five-transistor OTA, sets the pair's gate bias and tail current so that the tank holds 500 mV differential peak. A CML buffer drives the gates of a passive mixer quad. The circuits are hand-written SPICE for ngspice, and the phase-noise model is Python.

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

## 1 Commands

The main job builds every view from source and runs the whole circuit at the typical corner on its regulated balance point, printing its amplitude (`amp_mv`), frequency (`f_mhz`), LO swing at the mixer quad (`lo_mv`) and supply power (`power_mw`):

    make

The tests run the unit tests of the model and measures, then `signoff run` of every configuration in `signoff/`, whole. Continuous integration runs exactly this command:

    make check

Both commands install the packages they use (`scripts/setup`). The machine must provide ngspice, KLayout, Magic, netgen, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`.

## 2 Sign-off

`signoff` is the sign-off command that this project needs. It judges the benches in `signoff/wigtone.toml` against the locked rows of the specification at the typical, slow and fast corners, and the drawn core and bank in `signoff/wt_core.toml` and `signoff/wt_bank.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which lists every row, cell and planted fault that is not met or not built yet, with its reason. `make check` prints that list after the verdicts.

## 3 Results

RESULTS

## 4 Layout of the project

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
