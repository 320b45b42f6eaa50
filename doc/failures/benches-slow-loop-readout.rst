Benches: amplitude read before the steady loop settled
======================================================

Observed
--------

The amp bench read the amplitude 0.9 to 1.0 us after enable and the startup
bench took its final value at 1.8 to 2.0 us. The start window closes about
0.6 us after enable, and the window's end leaves a move of about 12 mV at tt
that the steady loop takes back with a time constant of up to 1.35 us, so both
benches read part of the way along that move. The step bench watched each step
for 5 us, under four time constants at the slowest steady crossover.

Cause
-----

The steady loop crosses at 125 to 240 kHz (OTA bench), a time constant of 0.7
to 1.35 us, while the benches were sized for the start window's crossover.

Fix
---

The amp bench finds the steady loop's balance point instead of waiting for it.
en is high from the operating point, so the OTA runs at its steady current, vg
is held by a source, and a secant moves vg until the current that the source
takes settles at zero. The first held runs read the current at 150 ns and found
it still falling from 870 nA (tt, extracted core): the tank starts from no
swing, so the OTA starts off balance and its mirror node settles over several
hundred ns. Starting vfb alone at vset did not help: the detector's peak node
still started at its no-swing level, vfb jumped to 0.57 V as the swing arrived
and took 300 ns to come back, and the held current settled at +30 nA where an
extrapolation from 300 ns had read zero (1.5 mV of vg, tt, 10 ps step). The
held runs now start both vfb and the peak node at the levels of a balanced
loop (vfb at vset, the peak node at vset over the network's ratio), and the
held current then lies within 2 nA of its final value after 50 ns. Each held
run lasts 200 ns and extrapolates the current from three 50 ns windows.

The startup bench runs for 7.5 us, five steady time constants after the window,
and its drift guard compares the final amplitude with the one 2 us earlier. The
step up and the step back run side by side, each from its own balance point,
and each step is watched for 7 us. The step's own 63% time constant is printed,
and the row step_windows holds each window to five of them.

The first step runs found the balance point at a 7 ps step and then ran the
closed loop at 10 ps. The amplitude then drifted by 7% and 18% of the step over
the 500 ns before each step (tt, schematic of the other blocks). At 10 ps the
swing at a given vg is 1.9% smaller than at 7 ps (496.8 against 506.2 mV at vg
= 615.5 mV), so the loop's balance moves to vg = 620.0 mV, where it settles at
509.4 mV. The step bench now searches at the step of its own run.

With the peak node started balanced, the first whole CI run still stopped 38
of the 63 amp runs: the three window means of a settled held current scatter
by up to 15 nA (seeded tank noise and mismatch), and the extrapolation took
that scatter for a slope and refused it. Window means within 20 nA of each
other are now averaged, and the zero comes from a line fitted to the last three
held runs rather than from a secant through two close ones.

In the second whole CI run the step bench held the balance point for 800 ns of
closed loop before each step, and the amplitude still drifted by 1.28% of the
step before the step down at tt (the row allows 1%). At ff_hot the same deck
gave 1.32% up and 1.14% down: vg fell by 0.44 mV over the 800 ns, an
exponential with the loop's time constant of about 1 us from a balance point
known to about 0.7 mV of vg, the held current's scatter divided by its slope
(16.6 nA/mV). The closed loop now runs for 2 us before the step, and the drift
is 0.08 and 0.03% at tt, 0.32 and 0.20% at ss_cold and 0.29 and 0.31% at
ff_hot, up and down (``signoff sim signoff/wigtone.toml step`` at each corner,
extracted core and bank).
