# ------------------------------------------------------------------------------
# loop.py    Balance point of the steady amplitude loop, and the runs from it
# ------------------------------------------------------------------------------

"""The amp and step benches start on the steady loop's balance point.

The slow loop settles with a time constant of about a microsecond, so a run
from enable that reads the amplitude at 1 us reads it before the loop has left
the start window's operating point. Here en is high from the operating point,
so the start window's timer has run out and the OTA is at its steady current.
The bench holds vg with a source and reads the current that the source takes
from vg: at the balance point it is zero, because the OTA then puts no current
into the vg capacitor. A line fitted to the held runs finds the point.

    i_hold(vg) = i_ota(vfb(A(vg)) - vset) + i_leak(vg),   balance: i_hold = 0

i_hold falls as vg rises (a larger amplitude raises vfb and the OTA pulls vg
down), so a rising current is a reversed loop and stops the search.

The tank starts from no swing, so the detector's peak node and the ratio
network start far from their swing's levels and the OTA off balance, and its
mirror node (0.55 um nMOS at 1.7 uA, with the idle window halves' gates on it)
then settles over several hundred ns. The peak node and vfb therefore start
at the levels that a balanced loop gives them (vfb at vset), which leaves the
held current near its final value after 50 ns. It is read in three equal
windows, and averaged, or extrapolated as one exponential where it still moves.
"""

import concurrent.futures
import copy
import sys

import numpy

from . import bench, spice, tune, waveform

# Regulated vg of the typical devices at the three supplies of the corners, the
# search's first guess
GUESS = ((1.08, 0.729), (1.20, 0.6155), (1.32, 0.5014))

HOLD_STOP = 200e-9       # each held run
HOLD_WINDOW = 50e-9      # three windows of this length end the run
PEAK_RATIO = (319.6 + 450.5) / 450.5   # wt_detector's pk over vfb, xrd1 and xrd2
NOISE = 20e-9            # A, window means scatter by up to this with the tank noise and mismatch
FAR = 150e-9             # A, a held current beyond this lies over 5 mV of vg from the balance
RELEASE = 200e-9         # the step run lets vg go here
NOMINAL_SLOPE = -20e-6   # A/V, held current against vg at tt, for the second trial
FIRST_STEP = 2e-3        # least move to the second trial, for a usable slope
LARGEST_MOVE = 60e-3     # a move is clipped to this
TOLERANCE = 0.5e-3       # vg to 0.5 mV, the figures then come from the two nearest runs
QUIET = 0.2              # below this amplitude (V) the kick did not start the tank
TRIES = 6


def guess(vdd):
    """The first trial vg, linear in the supply between the corners' values."""
    supplies, values = zip(*GUESS)
    return float(numpy.interp(vdd, supplies, values))


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

def balance(measure, first, tries=TRIES, tolerance=TOLERANCE):
    """vg at which the held current is zero, and the figures there.

    measure(vg, attempt) returns (held current, figures), where figures holds
    at least "amplitude" (V). Returns (vg, figures, trials): each figure is
    interpolated at vg between the two trials nearest it, and trials lists
    (vg, current, figures). The zero comes from a straight line fitted to the
    last three trials, because the held current scatters by some nA and a
    secant through two close trials can take the wrong sign from that.
    """
    trials = []
    vg = first
    for attempt in range(tries):
        current, figures = measure(vg, attempt)
        trials.append((vg, current, figures))
        if figures["amplitude"] < QUIET:
            vg += LARGEST_MOVE / 2
            continue
        live = [trial for trial in trials if trial[2]["amplitude"] >= QUIET]
        if len(live) < 2:
            move = -current / NOMINAL_SLOPE
            vg += numpy.sign(move) * numpy.clip(abs(move), FIRST_STEP, LARGEST_MOVE)
            continue
        recent = live[-3:]
        levels = numpy.array([trial[0] for trial in recent])
        currents = numpy.array([trial[1] for trial in recent])
        if numpy.ptp(levels) == 0 or numpy.ptp(currents) == 0:
            raise waveform.MeasureError("the held current does not change with vg")
        slope, offset = numpy.polyfit(levels, currents, 1)
        if slope >= 0:
            raise waveform.MeasureError(f"the held current rises with vg ({slope:.3g} A/V): the loop's sign is reversed")
        found = -offset / slope
        near = sorted(live, key=lambda trial: abs(trial[0] - found))
        if abs(found - near[0][0]) <= tolerance:
            return float(found), _interpolated(near, found), trials
        vg = float(near[0][0] + numpy.clip(found - near[0][0], -LARGEST_MOVE, LARGEST_MOVE))
    raise waveform.MeasureError(f"no balance point within {1e3 * tolerance:.1f} mV of vg after {tries} runs: "
                                + ", ".join(f"{1e3 * v:.1f} mV -> {1e9 * i:.1f} nA" for v, i, _ in trials))


def _interpolated(near, vg):
    """Figures at vg, on the line through the nearest trial and the nearest one at another vg."""
    first = near[0]
    others = [trial for trial in near[1:] if trial[0] != first[0]]
    if not others:
        return dict(first[2])
    second = others[0]
    share = (vg - first[0]) / (second[0] - first[0])
    return {name: first[2][name] + (second[2][name] - first[2][name]) * share for name in first[2]}


def settled(first, second, third):
    """Final value of the held current from its means over three equal,
    adjacent windows.

    Where both changes lie within the current's noise, the mean of the last two
    windows is taken. Far from the balance point the last window is taken, since
    there the current only steers the next trial. Otherwise the change must
    shrink as one exponential does, and is extrapolated.
    """
    early, late = second - first, third - second
    if abs(early) <= NOISE and abs(late) <= NOISE:
        return (second + third) / 2
    if min(first, second, third) > FAR or max(first, second, third) < -FAR:
        return third
    ratio = late / early if early else numpy.inf
    if not 0 < ratio < 0.9:
        raise waveform.MeasureError(f"the held current does not settle as one exponential "
                                    f"({1e9 * first:.1f}, {1e9 * second:.1f}, {1e9 * third:.1f} nA)")
    return third + late * ratio / (1 - ratio)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def held(vg, release=None):
    """Bench lines that hold vg through a switch until release (s), or for the whole run."""
    control = "dc 1" if release is None else f"pwl(0 1 {release:.4e} 1 {release + 1e-9:.4e} 0)"
    return (f"vhold vgh  0 {vg:.6f}\n"
            f"shold vgh  xdut.vg hctl 0 hold\n"
            f"vhctl hctl 0 {control}\n"
            ".model hold sw vt=0.5 vh=0.1 ron=1 roff=1e12\n")


def parameters(corner):
    return dict(code=4, vtune=0.6, vreference=0.25, seed_level="10n", en_start=corner.vdd,
                enable_at=1, step_at=1, step_ratio=1)


def deck(corner, vg, vset, release=None, **times):
    """The whole circuit with en high, vg held, the detector started balanced and a kick across the tank."""
    return (spice.whole_circuit(corner, {**parameters(corner), **times}) + tune.KICK + "\n"
            + held(vg, release) + f".ic v(xdut.vfb)={vset:.6f} v(xdut.xdet.pk)={PEAK_RATIO * vset:.6f}\n")


def operating_vset(corner, **times):
    """vset at the operating point, which the tank's swing does not move."""
    body = spice.whole_circuit(corner, {**parameters(corner), **times}) + held(guess(corner.vdd))
    text, _ = spice.run(corner.folder, "vset", "wigtone: vset at the operating point", body,
                        "op\nprint v(xdut.vset)")
    return spice.measured(text, "v(xdut.vset)")


def hold_run(corner, vg, vset, attempt, name="hold", maxstep="7p", **times):
    """Settled held current (A, into the source) at vg, and the amp figures there."""
    control = (f"save lp ln xmix.gp xmix.gn vsup vsup#branch vhold#branch\ntran 2p {HOLD_STOP:.4e} 0 {maxstep}\n"
               "let tank = v(lp) - v(ln)\nlet lo = v(xmix.gp) - v(xmix.gn)\nlet psup = -v(vsup) * i(vsup)\n"
               "let held = i(vhold)\nset filetype=binary\nwrite WAVES tank lo psup held v(lp)")
    _, waves = spice.run(corner.folder, f"{name}{attempt}", f"wigtone {name}: vg held at {vg:.4f} V",
                         deck(corner, vg, vset, **times), control)
    time = waves["time"]
    edges = [HOLD_STOP - count * HOLD_WINDOW for count in (3, 2, 1, 0)]
    means = [waveform.time_mean(time, waves["i(held)"], edges[index], edges[index + 1]) for index in range(3)]
    try:
        figures = bench.amp(waves)
    except waveform.MeasureError:
        return means[-1], {"amplitude": 0.0}
    figures["power_mw"] = 1e3 * waveform.time_mean(time, waves["psup"], time[-1] - 100e-9, time[-1])
    figures["amplitude"] = figures["amp_mv"] / 1e3
    return settled(*means), figures


def find(corner, name="hold", maxstep="7p", **times):
    """Balance point at this corner and sample, the figures there, and vset; prints the search.

    The search must use the largest step of the run that starts from it. At
    10 ps the swing at a given vg is 1.9% smaller than at 7 ps, which moves the
    balance at tt from vg = 616.95 to 620.14 mV (CI run of 2026-12-23).
    """
    vset = operating_vset(corner, **times)
    vg, figures, trials = balance(lambda vg, attempt: hold_run(corner, vg, vset, attempt, name, maxstep, **times),
                                  guess(corner.vdd))
    for number, (v, i, found) in enumerate(trials):
        print(f"# {name} {number}: vg {1e3 * v:.2f} mV, settled current {1e9 * i:.2f} nA, "
              f"amplitude {1e3 * found['amplitude']:.1f} mV")
    print(f"{name}_vg_mv = {1e3 * vg:.2f}")
    print(f"{name}_runs = {len(trials)}")
    return vg, vset, figures


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

def amp(corner):
    """Amplitude, LO swing and power at the balance point, from the two held runs on either side."""
    _, _, figures = find(corner)
    del figures["amplitude"]
    return figures


# Each step is watched for 7 us: the slowest steady crossover of the OTA bench
# is 125 kHz (ff_hot, plant 0.4 V/V), and the lowest plant that the row
# core_plant_gain allows (1.9 V/V, 0.38 V/V at vfb) takes it to about 118 kHz,
# a time constant of 1.35 us, so 7 us is five of them and a little more. The
# step's own time constant is printed (tau_up_ns, tau_down_ns), and the windows
# in its units (windows_tau). Before the step the closed loop runs for 2 us,
# about two of its time constants: the balance point is known to about 1 mV of
# vg, from the held current's scatter, and after 800 ns the amplitude still
# moved by 0.64 mV over the 500 ns before the step down (tt, CI run of
# 2026-12-23), 1.28% of the step.
STEP_SETTLE = 2.0e-6
STEP_WINDOW = 7e-6
REFERENCE = 0.25
STEPS = {"up": (REFERENCE, 1.1), "down": (1.1 * REFERENCE, 1 / 1.1)}


def step_run(corner, direction):
    """One reference step on the closed loop, from its own balance point.

    vg is held at the balance point until the OTA has settled, then let go, and
    the step follows after STEP_SETTLE of closed loop.
    """
    corner = copy.copy(corner)
    corner.folder = corner.folder / direction
    corner.folder.mkdir(exist_ok=True)
    reference, ratio = STEPS[direction]
    vg, vset, _ = find(corner, direction, "10p", vreference=reference)
    moment = RELEASE + STEP_SETTLE
    control = (f"save lp ln vref xdut.vg\ntran 2p {moment + STEP_WINDOW:.4e} 0 10p\n"
               "let tank = v(lp) - v(ln)\nlet vg = v(xdut.vg)\nset filetype=binary\nwrite WAVES tank vg v(vref)")
    _, waves = spice.run(corner.folder, "step", f"wigtone step {direction}: loop closed on its balance point",
                         deck(corner, vg, vset, RELEASE, vreference=reference, step_at=f"{moment:.4e}",
                              step_ratio=ratio), control)
    return waves


def step(corner):
    """Overshoot, ripple and drift of a 10% reference step up and of the step back.

    The two steps run side by side, each in its own folder and ngspice process,
    so the bench takes the wall time of one.
    """
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        runs = {direction: pool.submit(step_run, corner, direction) for direction in STEPS}
        waves = {direction: run.result() for direction, run in runs.items()}
    return bench.steps(waves["up"], waves["down"])


def main(argv):
    if len(argv) != 2 or argv[1] not in ("amp", "step"):
        print("usage: python3 -m wigtone.loop amp|step", file=sys.stderr)
        return 2
    corner = spice.Corner()
    figures = amp(corner) if argv[1] == "amp" else step(corner)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (spice.SimulationError, waveform.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
