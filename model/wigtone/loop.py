# ------------------------------------------------------------------------------
# loop.py    Balance point of the steady amplitude loop, and the closed-loop runs
# ------------------------------------------------------------------------------

"""The amp and step benches start on the steady loop's balance point.

The slow loop settles with a time constant of about a microsecond, so a run
from enable reaches its steady amplitude only after several of them. Here en
is high from the operating point, so the start window's timer has run out and
the OTA is at its steady current. The bench holds vg with a source, kicks the
tank near its regulated swing, and reads the OTA's input difference
e = vfb - vset once the detector has settled, about 40 ns after the kick. The
balance point is where e equals the OTA's own offset, the input difference at
which its output current into vg is zero:

    e(vg) = vfb(A(vg)) - vset,   balance: e = e0,   e0 from two operating points

e rises with vg (a larger amplitude raises vfb), so a falling e is a reversed
loop and stops the search. The held current itself would serve as well, but
the OTA's mirror node, loaded by the idle start-window halves, settles it over
several hundred ns, while e settles with the detector.

The startup and step benches run the loop closed. They end by count: startup
once its amplitude has drifted by less than 0.5% over 2 us, each step window
once it has lasted 5.2 of the step's own time constants, both read
from an envelope probe that draws no current from the tank.
"""

import concurrent.futures
import copy
import sys

import numpy

from . import bench, spice, waveform

REFERENCE = 0.25

# Regulated vg of the typical devices at the corners' supplies and the two
# reference levels, the search's first guess (trapezoidal held runs, code 4,
# vtune 0.6 V)
GUESS = {0.25: ((1.08, 0.7260), (1.20, 0.6133), (1.32, 0.4997)),
         0.275: ((1.08, 0.7480), (1.20, 0.6345), (1.32, 0.5195))}

HELD_STEP = 30e-12       # held runs, amplitude within 0.3 mV of a 2 ps run
LOOP_STEP = 30e-12       # step runs: within a tenth of every margin of a 10 ps run (tt)
PEAK_RATIO = (319.6 + 450.5) / 450.5   # wt_detector's pk over vfb, xrd1 and xrd2
OFFSET_PROBE = 1e-3      # V, input difference of the second offset point

# held runs: e is read in adjacent windows from LEAST on, and the run ends
# once two windows agree within SETTLED
WINDOW = 20e-9
LEAST = 60e-9
SETTLED = 50e-6
WINDOWS = 12

NOMINAL_SLOPE = 0.5      # de/dvg at tt, for the second trial
FIRST_STEP = 2e-3        # least move to the second trial, for a usable slope
LARGEST_MOVE = 60e-3     # a move is clipped to this
TOLERANCE = 2e-3         # a zero within this of the nearer trial ends the search
QUIET = 0.2              # below this amplitude (V) the kick did not start the tank
TRIES = 8


# The regulated vg follows the devices' thresholds more than the supply: at ss
# and 1.32 V the tank needed more than 0.68 V, against 0.50 V at ff and the
# same supply. A corner whose devices are known takes the guess of the
# specification's corner with those devices.
PAIRED_SUPPLY = {"ss": 1.08, "tt": 1.20, "ff": 1.32}


def guess(vdd, reference=REFERENCE, devices=None):
    """The first trial vg, linear in the supply and in the reference level."""
    vdd = PAIRED_SUPPLY.get(devices, vdd)
    levels = sorted(GUESS)
    values = []
    for level in levels:
        supplies, found = zip(*GUESS[level])
        values.append(float(numpy.interp(vdd, supplies, found)))
    share = (reference - levels[0]) / (levels[1] - levels[0])
    return values[0] + share * (values[1] - values[0])


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

def balance(measure, first, tries=TRIES, tolerance=TOLERANCE):
    """vg at which the balance error is zero, and the figures there.

    measure(vg, attempt) returns (error, figures), where figures holds at least
    "amplitude" (V) and the error rises with vg. Returns (vg, figures, trials):
    the zero comes from the secant through two trials (the closest pair that
    brackets it, else the last two), and is accepted once it lies within
    tolerance of the nearer of them. Each figure is interpolated at vg between
    those two trials.
    """
    trials = []
    vg = first
    for attempt in range(tries):
        error, figures = measure(vg, attempt)
        trials.append((vg, error, figures))
        if figures["amplitude"] < QUIET:
            vg += LARGEST_MOVE
            continue
        live = [trial for trial in trials if trial[2]["amplitude"] >= QUIET]
        if len(live) < 2:
            move = -error / NOMINAL_SLOPE
            vg += numpy.sign(move) * numpy.clip(abs(move), FIRST_STEP, LARGEST_MOVE)
            continue
        pair = _pair(live)
        if pair is None:
            # the error has saturated on one side, so vg moves on by the largest step
            vg = live[-1][0] - numpy.sign(live[-1][1]) * LARGEST_MOVE
            continue
        earlier, latest = pair
        slope = (latest[1] - earlier[1]) / (latest[0] - earlier[0])
        if slope <= 0:
            raise waveform.MeasureError(f"the balance error falls as vg rises ({slope:.3g} V/V): "
                                        "the loop's sign is reversed")
        found = latest[0] - latest[1] / slope
        near = sorted((earlier, latest), key=lambda trial: abs(trial[0] - found))
        if abs(found - near[0][0]) <= tolerance:
            return float(found), _interpolated(near, found), trials
        vg = float(near[0][0] + numpy.clip(found - near[0][0], -LARGEST_MOVE, LARGEST_MOVE))
    raise waveform.MeasureError(f"no balance point within {1e3 * tolerance:.1f} mV of a trial after {tries} runs: "
                                + ", ".join(f"{1e3 * v:.1f} mV -> {1e3 * e:.3f} mV" for v, e, _ in trials))


def _pair(live):
    """The two trials for the secant: the closest pair on either side of the
    zero where the trials bracket it, else the last two, or None where those
    show the same error."""
    below = [trial for trial in live if trial[1] < 0]
    above = [trial for trial in live if trial[1] >= 0]
    if below and above:
        return max(below, key=lambda trial: trial[1]), min(above, key=lambda trial: trial[1])
    earlier, latest = live[-2], live[-1]
    if earlier[0] == latest[0] or earlier[1] == latest[1]:
        return None
    return earlier, latest


def _interpolated(pair, vg):
    """Figures at vg, on the line through the two trials."""
    first, second = pair
    share = (vg - first[0]) / (second[0] - first[0])
    return {name: first[2][name] + (second[2][name] - first[2][name]) * share for name in first[2]}


def settled_difference(time, difference, edges, window=WINDOW, tolerance=SETTLED):
    """Mean input difference over the last window of whole cycles, once it
    agrees with the window before within tolerance."""
    edges = numpy.asarray(edges, dtype=float)
    stop = edges[edges <= time[-1]][-1]
    cycles = max(3, int(round(window * len(edges) / (edges[-1] - edges[0]))))
    if len(edges) < 2 * cycles + 1:
        raise waveform.MeasureError("the held run holds too few cycles for two windows")
    last = numpy.nonzero(edges <= stop)[0][-1]
    middle, first = edges[last - cycles], edges[last - 2 * cycles]
    early = waveform.time_mean(time, difference, first, middle)
    late = waveform.time_mean(time, difference, middle, stop)
    if abs(late - early) > tolerance:
        raise waveform.MeasureError(f"the input difference still moves by {1e6 * (late - early):.0f} uV "
                                    f"between its last two windows")
    return late


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def held(vg, release=None):
    """Bench lines that hold vg, and the OTA output vc with it, through switches
    until release (s), or for the whole run. Holding both leaves the loop
    filter's resistor without current, so vc and vg start equal on release."""
    control = "dc 1" if release is None else f"pwl(0 1 {release:.4e} 1 {release + 1e-9:.4e} 0)"
    return (f"vhold vgh  0 {vg:.6f}\n"
            f"shold vgh  xdut.vg hctl 0 hold\n"
            f"sholdc vgh xdut.vc hctl 0 hold\n"
            f"vhctl hctl 0 {control}\n"
            ".model hold sw vt=0.5 vh=0.1 ron=1 roff=1e12\n")


# the stop rules read this; it only senses the tank nodes
PROBE = """benv  env  0    v = (v(lp) - v(ln))^2
renv  env  envf 1k
cenv  envf 0    20p
"""


def parameters(corner, **times):
    found = dict(code=4, vtune=0.6, vreference=REFERENCE, seed_level=0, en_start=corner.vdd,
                 enable_at=1, step_at=1, step_ratio=1)
    found.update(times)
    return found


def deck(corner, vg, vset, release=None, **times):
    """The whole circuit with en high, vg held, the detector started balanced
    and a kick across the tank, which starts it, so no seed is needed."""
    return (spice.whole_circuit(corner, parameters(corner, **times)) + spice.KICK + "\n"
            + held(vg, release) + f".ic v(xdut.vfb)={vset:.6f} v(xdut.xdet.pk)={PEAK_RATIO * vset:.6f}\n")


def offset(corner, vg, **times):
    """vset at the operating point, which the tank's swing does not move, and
    the OTA's input difference at which its output current is zero, from two
    operating points with vfb forced to vset and to vset + OFFSET_PROBE."""
    body = (spice.whole_circuit(corner, parameters(corner, **times)) + held(vg)
            + "efb   nfb  0    xdut.vset 0 1\nvofs  nfb  xdut.vfb dc 0\n")
    control = ("op\nlet vset_v = v(xdut.vset)\nlet level_a = i(vhold)\nprint vset_v level_a\n"
               f"alter vofs dc = {-OFFSET_PROBE:.6e}\nop\nlet level_b = i(vhold)\nprint level_b")
    text, _ = spice.run(corner.folder, "offset", "wigtone: vset and the OTA offset at the operating point",
                        body, control)
    first, second = spice.measured(text, "level_a"), spice.measured(text, "level_b")
    if first == second:
        raise spice.SimulationError("the OTA current does not move with its input")
    return spice.measured(text, "vset_v"), -first * OFFSET_PROBE / (second - first)


def until_settled(least, window, count, rule):
    """Control lines that stop the transient at least, then every window, until
    rule (control lines that set 'done' to 1) holds or count windows have
    passed. 'now' holds the time of the last stop."""
    return (f"let now = {least:.6e}\nlet done = 0\nlet count = 0\n"
            "stop when time > $&now\n"
            "TRAN\n"
            f"while count < {count}\n"
            f"{rule}\n"
            "  if done > 0\n    break\n  end\n"
            f"  let now = now + {window:.6e}\n"
            "  let count = count + 1\n"
            "  delete all\n"
            "  stop when time > $&now\n"
            "  resume\n"
            "end\n")


# ------------------------------------------------------------------------------
# Held runs
# ------------------------------------------------------------------------------

# The stop rule reads the input difference through a 1 ns probe filter: at
# ff_hot vfb carries about 10 mV of ripple at twice the tank frequency, and
# window edges that cut a cycle moved the raw mean by some 30 uV, enough to
# stop a run that was still drifting.
HELD_PROBE = """bdiff diff 0    v = v(xdut.vfb) - v(xdut.vset)
rdiff diff difff 1k
cdiff difff 0   1p
"""

HELD_RULE = f"""  let difference = v(difff)
  let early_from = now - {2 * WINDOW:.6e}
  let late_from = now - {WINDOW:.6e}
  meas tran early avg difference from=$&early_from to=$&late_from
  meas tran late avg difference from=$&late_from to=$&now
  if abs(late - early) < {SETTLED / 2:.6e}
    let done = 1
  end"""


def held_transient():
    """Control lines of a held run's transient, which ends once the filtered
    input difference has settled (HELD_RULE)."""
    stop = LEAST + WINDOWS * WINDOW
    tran = f"tran 2p {stop:.4e} 0 {spice.largest_step(HELD_STEP):.3e}"
    return until_settled(LEAST, WINDOW, WINDOWS, HELD_RULE).replace("TRAN", tran)


def hold_run(corner, vg, vset, attempt, name="hold", **times):
    """Input difference at vg once settled, and the amp figures there."""
    control = ("save lp ln xmix.gp xmix.gn vsup vsup#branch xdut.vfb xdut.vset difff\n"
               + held_transient()
               + "let tank = v(lp) - v(ln)\nlet lo = v(xmix.gp) - v(xmix.gn)\nlet psup = -v(vsup) * i(vsup)\n"
               "let error = v(xdut.vfb) - v(xdut.vset)\nset filetype=binary\nwrite WAVES tank lo psup error v(lp)")
    _, waves = spice.run(corner.folder, f"{name}{attempt}", f"wigtone {name}: vg held at {vg:.4f} V",
                         deck(corner, vg, vset, **times) + HELD_PROBE, control)
    time = waves["time"]
    try:
        edges = waveform.rising_crossings(time, waves["tank"])
        figures = bench.amp(waves, WINDOW)
    except waveform.MeasureError:
        return 0.0, {"amplitude": 0.0}
    difference = settled_difference(time, waves["error"], edges)
    figures["power_mw"] = 1e3 * waveform.time_mean(time, waves["psup"], time[-1] - WINDOW, time[-1])
    figures["amplitude"] = figures["amp_mv"] / 1e3

    # the trapezoidal rule reads the frequency low, and the window's step maps
    # it back to within about 3 MHz of a 2 ps run (tt)
    steps = numpy.diff(time[time >= time[-1] - WINDOW])
    figures["f_mhz"] = waveform.trapezoidal(1e6 * figures["f_mhz"], float(numpy.median(steps))) / 1e6
    return difference, figures


def find(corner, name="hold", **times):
    """Balance point at this corner and sample, the figures there, and vset; prints the search."""
    reference = float(times.get("vreference", REFERENCE))
    first = guess(corner.vdd, reference, corner.devices())
    vset, zero = offset(corner, first, **times)
    print(f"{name}_ota_offset_uv = {1e6 * zero:.1f}")

    def measure(vg, attempt):
        difference, figures = hold_run(corner, vg, vset, attempt, name, **times)
        return difference - zero, figures

    vg, figures, trials = balance(measure, first)
    for number, (v, error, found) in enumerate(trials):
        print(f"# {name} {number}: vg {1e3 * v:.2f} mV, balance error {1e6 * error:.1f} uV, "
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


# Before the step the closed loop runs for STEP_SETTLE from its balance point,
# and the amplitude must drift by less than 1% of the step over the last
# 500 ns of it (rows step_drift_up and step_drift_down).
RELEASE = 60e-9
STEP_SETTLE = 0.8e-6
STEP_WINDOWS = 5.2       # own time constants after the step
STEP_CHECK = 250e-9
STEP_LONGEST = 12e-6
STEPS = {"up": (REFERENCE, 1.1), "down": (1.1 * REFERENCE, 1 / 1.1)}

STEP_RULE = """  let amplitude = sqrt(2 * abs(v(envf)))
  meas tran before avg amplitude from=$&before_from to=$&moment
  let late_from = now - 100n
  meas tran after avg amplitude from=$&late_from to=$&now
  let level = before + (1 - exp(-1)) * (after - before)
  meas tran reached when amplitude=$&level cross=1 from=$&moment
  if now - moment > {windows} * (reached - moment)
    let done = 1
  end"""


def step_run(corner, direction):
    """One reference step on the closed loop, from its own balance point.

    vg is held at the balance point until the detector has settled, then let
    go, and the step follows after STEP_SETTLE of closed loop. The run ends once
    the time since the step covers STEP_WINDOWS of the time in which the
    envelope probe covered 63% of the change so far.
    """
    corner = copy.copy(corner)
    corner.folder = corner.folder / direction
    corner.folder.mkdir(exist_ok=True)
    reference, ratio = STEPS[direction]
    vg, vset, figures = find(corner, direction, vreference=reference)
    moment = RELEASE + STEP_SETTLE
    step = spice.largest_step(LOOP_STEP)
    rule = STEP_RULE.format(windows=STEP_WINDOWS)
    control = (f"save lp ln vref xdut.vg envf\nlet moment = {moment:.6e}\nlet before_from = {moment - 500e-9:.6e}\n"
               + until_settled(moment + 2e-6, STEP_CHECK, round((STEP_LONGEST - moment - 2e-6) / STEP_CHECK), rule)
               .replace("TRAN", f"tran 2p {STEP_LONGEST:.4e} 0 {step:.3e}")
               + "let tank = v(lp) - v(ln)\nlet vg = v(xdut.vg)\nset filetype=binary\nwrite WAVES tank vg v(vref)")
    _, waves = spice.run(corner.folder, "step", f"wigtone step {direction}: loop closed on its balance point",
                         deck(corner, vg, vset, RELEASE, vreference=reference, step_at=f"{moment:.4e}",
                              step_ratio=ratio) + PROBE, control)
    return waves, figures["amplitude"]


def step(corner):
    """Overshoot, ripple and drift of a 10% reference step up and of the step back.

    The two steps run side by side, each in its own folder and ngspice process,
    so the bench takes the wall time of one.
    """
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        runs = {direction: pool.submit(step_run, corner, direction) for direction in STEPS}
        found = {direction: run.result() for direction, run in runs.items()}
    figures = bench.steps(found["up"][0], found["down"][0])
    figures["held_error_mv"] = 1e3 * (found["up"][1] - figures["amp_before_mv"] / 1e3)
    return figures


# ------------------------------------------------------------------------------
# Startup
# ------------------------------------------------------------------------------

STARTUP_STEP = 30e-12
STARTUP_LEAST = 2.4e-6
STARTUP_CHECK = 250e-9
STARTUP_LONGEST = 7.5e-6
STARTUP_DRIFT = 0.005

STARTUP_RULE = f"""  let amplitude = sqrt(2 * abs(v(envf)))
  let late_from = now - 200n
  let early_from = now - 2.2u
  let early_to = now - 2u
  meas tran late avg amplitude from=$&late_from to=$&now
  meas tran early avg amplitude from=$&early_from to=$&early_to
  if abs(late - early) < {STARTUP_DRIFT} * late
    let done = 1
  end"""


def startup(corner):
    """Settling from enable, with the seed across the tank, until the amplitude
    has drifted by less than STARTUP_DRIFT over 2 us."""
    step = spice.largest_step(STARTUP_STEP)
    times = dict(code=4, vtune=0.6, vreference=REFERENCE, seed_level="10n", en_start=0, enable_at="20n",
                 step_at=1, step_ratio=1)
    count = round((STARTUP_LONGEST - STARTUP_LEAST) / STARTUP_CHECK)
    taps = " ".join(f"xdut.{name}" for name in bench.TAPS)
    control = (f"save lp ln en xdut.vg xmix.gp xmix.gn envf vsup vsup#branch {taps}\n"
               + until_settled(STARTUP_LEAST, STARTUP_CHECK, count, STARTUP_RULE)
               .replace("TRAN", f"tran 2p {STARTUP_LONGEST:.4e} 0 {step:.3e}")
               + "let tank = v(lp) - v(ln)\nlet lo = v(xmix.gp) - v(xmix.gn)\nlet vg = v(xdut.vg)\n"
               "let psup = -v(vsup) * i(vsup)\n"
               + "".join(f"let {name} = v(xdut.{name})\n" for name in bench.TAPS)
               + f"set filetype=binary\nwrite WAVES tank lo v(en) vg v(lp) v(ln) psup {' '.join(bench.TAPS)}")
    _, waves = spice.run(corner.folder, "startup", "wigtone startup: amplitude settling from enable",
                         spice.whole_circuit(corner, times) + PROBE, control)
    return bench.startup(waves, lowest_tap(corner))


def lowest_tap(corner):
    """The lowest varactor tap in steady state at vtune 0.1 V, the bottom of the
    tuning range. The taps take up to a millisecond to reach their offsets
    after enable, far beyond the startup run, so the run's own taps would
    understate the thin-oxide voltage. vg is held at the first guess of the
    balance search: the taps do not depend on it, and the free loop gave
    ngspice no operating point at ss_cold."""
    control = "op\n" + "".join(f"let {name}_v = v(xdut.{name})\nprint {name}_v\n" for name in bench.TAPS)
    vg = guess(corner.vdd, REFERENCE, corner.devices())
    text, _ = spice.run(corner.folder, "taps_low", "wigtone startup: varactor taps at vtune 0.1 V",
                        spice.whole_circuit(corner, parameters(corner, vtune=0.1)) + held(vg), control)
    return min(spice.measured(text, f"{name}_v") for name in bench.TAPS)


# ------------------------------------------------------------------------------
# Power by block
# ------------------------------------------------------------------------------

def power(corner):
    """Supply power of each block at the balance point, from one held run with
    an ammeter in each block's vdd pin and in the coil's centre tap, which
    carries the pair's current."""
    vg, vset, figures = find(corner)
    body, meters = spice.metered(deck(corner, vg, vset) + HELD_PROBE, (spice.ROOT / "ip" / "wigtone.sp").read_text())
    currents = " ".join(f"{meter}#branch" for meter in meters.values())
    control = (f"save lp ln vdd vsup vsup#branch difff {currents}\n"
               + held_transient()
               + "let psup = -v(vsup) * i(vsup)\nlet tank = v(lp) - v(ln)\n"
               + "".join(f"let i_{block} = i({meter})\nsettype notype i_{block}\n" for block, meter in meters.items())
               + f"set filetype=binary\nwrite WAVES tank v(vdd) psup {' '.join(f'i_{block}' for block in meters)}")
    _, waves = spice.run(corner.folder, "power", f"wigtone power: vg held at {vg:.4f} V", body, control)
    found = bench.block_power(waves, {block: f"i_{block}" for block in meters}, WINDOW)
    result = {"amp_mv": figures["amp_mv"]}
    result.update({f"power_{block}_uw": 1e6 * value for block, value in found.items() if block != "total"})
    result["power_mw"] = 1e3 * found["total"]
    return result


BENCHES = {"amp": amp, "step": step, "startup": startup, "power": power}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m wigtone.loop {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    figures = BENCHES[argv[1]](spice.Corner())
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (spice.SimulationError, waveform.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
