# ------------------------------------------------------------------------------
# bench.py    Figures of the whole-circuit transient benches
# ------------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy

from . import raw, waveform

WAVES = "wave.raw"

# varactor gate nodes, which the startup run writes for the thin-oxide figure
TAPS = [f"t{index}" for index in range(6)]


def load(folder):
    path = Path(folder) / WAVES
    if not path.is_file():
        raise waveform.MeasureError(f"{path} is missing, so the deck wrote no waveforms")
    vectors = raw.read(path)
    for name in ("time", "tank", "en"):
        if name not in vectors:
            raise waveform.MeasureError(f"{path} holds no vector '{name}'")
    return vectors


def enable_time(vectors):
    """The 50% point of en, taken from the pin itself."""
    en = vectors["en"]
    return waveform.crossing_time(vectors["time"], en, 0.5 * en.max())


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

def amp(vectors, window=100e-9):
    """Amplitude, frequency, LO swing and the second harmonic of lp over the
    last window of the run."""
    time, tank = vectors["time"], vectors["tank"]
    start, stop = time[-1] - window, time[-1]
    figures = {"amp_mv": 1e3 * waveform.mean_peak(time, tank, start, stop)}
    fundamental = waveform.frequency(time, tank, start, stop)
    figures["f_mhz"] = fundamental / 1e6
    if "lo" in vectors:
        figures["lo_mv"] = 1e3 * waveform.mean_peak(time, vectors["lo"], start, stop)
    if "lp" in vectors:
        figures["hd2_lp_mv"] = 1e3 * waveform.harmonic(time, vectors["lp"], fundamental, 2, start, stop)
    return figures


def written(vectors, names, run):
    """Fails unless the run wrote each named vector, with finite values only."""
    for name in names:
        if name not in vectors:
            raise waveform.MeasureError(f"the {run} run wrote no {name} vector")
        if not numpy.all(numpy.isfinite(vectors[name])):
            raise waveform.MeasureError(f"the {name} vector holds a value that is not finite")


def startup(vectors, floor=None):
    """Settling from the 50% point of en, against the mean of the last 200 ns.

    final_drift_pct is how far that mean lies from the one 2 us earlier, more
    than a time constant of the steady loop, so a run that ends before the slow
    loop has settled says so. peak_mv is the largest cycle peak after enable,
    dip_pct the lowest after the first maximum as a share of the final value,
    and oxide_v the largest voltage over the run from the higher tank node to
    the lowest varactor gate at the same moment, or to floor where that is
    lower (the lowest tap in steady state). power_mw is the supply power over
    the last 200 ns, where the run writes it (psup).
    """
    time, tank = vectors["time"], vectors["tank"]
    written(vectors, ["lp", "ln"] + TAPS, "startup")
    start = enable_time(vectors)
    settle, final = waveform.settle_time(time, tank, start, 200e-9)
    stop = time[-1]
    earlier = waveform.mean_peak(time, tank, stop - 2.2e-6, stop - 2e-6)
    starts, _, peaks = waveform.cycle_peaks(time, tank)
    peaks = peaks[starts >= start]
    lowest = numpy.min([vectors[name] for name in TAPS], axis=0)
    if floor is not None:
        if not numpy.isfinite(floor):
            raise waveform.MeasureError("the lowest tap level is not finite")
        lowest = numpy.minimum(lowest, floor)
    highest = numpy.maximum(vectors["lp"], vectors["ln"])
    figures = {"settle_ns": 1e9 * settle, "final_mv": 1e3 * final,
               "final_drift_pct": 100 * (final - earlier) / final,
               "peak_mv": 1e3 * peaks.max(),
               "dip_pct": 100 * waveform.first_dip(peaks, final) / final,
               "oxide_v": float(numpy.max(highest - lowest))}
    if "lo" in vectors:
        figures["lo_mv"] = 1e3 * waveform.mean_peak(time, vectors["lo"], stop - 100e-9, stop)
    if "psup" in vectors:
        figures["power_mw"] = 1e3 * waveform.time_mean(time, vectors["psup"], stop - 200e-9, stop)
    if "vg" in vectors:
        vg = vectors["vg"]
        settled = vg[time >= time[-1] - 200e-9].mean()
        figures["vg_90_ns"] = 1e9 * (waveform.crossing_time(time, vg, 0.9 * settled, start) - start)
    return figures


# a block may show this much negative supply power from leakage and rounding
REVERSE = 1e-6


def block_power(vectors, meters, window):
    """Mean supply power (W) of each metered block over the whole tank cycles
    of the last window, and the rest of the total: the reference current, the
    detector's centre-tap input and the supply's own resistor.

    vectors holds time, tank, vdd, psup and the current of each ammeter of
    meters ({block: ammeter}), flowing from the supply into the block. Whole
    cycles keep the displacement current of the tank-side wells out of the
    means.
    """
    written(vectors, ["time", "tank", "vdd", "psup"] + list(meters.values()), "power")
    time = vectors["time"]
    edges = waveform.rising_crossings(time, vectors["tank"])
    edges = edges[edges >= time[-1] - window]
    if len(edges) < 3:
        raise waveform.MeasureError("the power window holds fewer than two tank cycles")
    start, stop = edges[0], edges[-1]
    found = {block: waveform.time_mean(time, vectors["vdd"] * vectors[meter], start, stop)
             for block, meter in meters.items()}
    total = waveform.time_mean(time, vectors["psup"], start, stop)
    for block, value in found.items():
        if value < -REVERSE:
            raise waveform.MeasureError(f"{block} gives {1e6 * -value:.1f} uW back to the supply, "
                                        "so its ammeter is reversed")
    rest = total - sum(found.values())
    if rest < -REVERSE:
        raise waveform.MeasureError(f"the blocks draw {1e6 * -rest:.1f} uW more than the supply gives")
    return dict(found, rest=rest, total=total)


def steps(rising, falling):
    """Figures of the 10% reference step up and of the step back, each from its own run."""
    up, down = _one_step(rising, 1), _one_step(falling, -1)
    return {
        "overshoot_pct": max(up["overshoot_pct"], down["overshoot_pct"]),
        "overshoot_up_pct": up["overshoot_pct"],
        "overshoot_down_pct": down["overshoot_pct"],
        "ripple_pct": max(up["ripple_pct"], down["ripple_pct"]),
        "drift_up_pct": up["drift_pct"],
        "drift_down_pct": down["drift_pct"],
        "drift_end_pct": max(up["tail_drift_pct"], down["tail_drift_pct"]),
        "tau_up_ns": 1e9 * up["tau"],
        "tau_down_ns": 1e9 * down["tau"],
        "windows_tau": min(up["window"] / up["tau"], down["window"] / down["tau"]),
        "amp_before_mv": 1e3 * up["initial"],
        "amp_high_mv": 1e3 * up["final"],
    }


def _one_step(vectors, direction):
    """Response of one run to its single reference step, which must go the given way."""
    time, tank = vectors["time"], vectors["tank"]
    if "vref" not in vectors:
        raise waveform.MeasureError("the step run wrote no vref vector")
    vref = direction * vectors["vref"]
    if vref[-1] - vref[0] < 0.05 * abs(vref[0]):
        raise waveform.MeasureError(f"vref does not step {'up' if direction > 0 else 'down'} by 10%")
    moment = waveform.crossing_time(time, vref, 0.5 * (vref[0] + vref[-1]))
    response = waveform.step_response(time, tank, moment, time[-1])
    if direction * (response["final"] - response["initial"]) < 0:
        raise waveform.MeasureError("the amplitude moves against the reference step")
    response["window"] = time[-1] - moment
    return response


def plateaus(time, level, least=20e-9, jump=2e-3):
    """(start, end) of the stretches where a stepped level holds still."""
    grid = numpy.arange(time[0], time[-1], 1e-9)
    sampled = numpy.interp(grid, time, level)
    moving = numpy.abs(numpy.diff(sampled)) > jump
    found, begin = [], grid[0]
    for index in numpy.nonzero(moving)[0]:
        if grid[index] - begin >= least:
            found.append((begin, grid[index]))
        begin = grid[index + 1]
    if grid[-1] - begin >= least:
        found.append((begin, grid[-1]))
    return found


GROWTH = 0.02


def core(vectors, target=0.5, window=15e-9):
    """Open-loop amplitude against vg, from a staircase up and back down.

    The gain at the target and the vg that gives it come from the falling
    curve; hysteresis is read where the rising curve lies within 30% of the
    target, on the rising steps that have settled: a step whose mean peak over
    the last third of the window differs from the first third's by more than
    GROWTH is still growing from rest and reads the dwell, not a state of the
    tank.

    The amplitude of each step is the mean peak of the whole cycles in its last
    15 ns. Where the tank does not oscillate and no whole cycle is found, it is
    the rms of that window times sqrt(2).
    """
    time, tank = vectors["time"], vectors["tank"]
    if "vg" not in vectors:
        raise waveform.MeasureError("the core bench wrote no vg vector")
    steps = plateaus(time, vectors["vg"])
    if len(steps) < 10:
        raise waveform.MeasureError(f"only {len(steps)} vg steps were found")
    starts, ends, peaks = waveform.cycle_peaks(time, tank)
    levels, amplitudes, growths = [], [], []
    for begin, end in steps:
        keep = (time >= end - window) & (time <= end)
        whole = (starts >= end - window) & (ends <= end)
        levels.append(vectors["vg"][keep].mean())
        if whole.sum() >= 3:
            found = peaks[whole]
            third = max(1, len(found) // 3)
            amplitudes.append(found.mean())
            growths.append((found[-third:].mean() - found[:third].mean()) / found.mean())
        else:
            amplitudes.append(numpy.sqrt(2 * numpy.mean(tank[keep] ** 2)))
            growths.append(0.0)
    levels, amplitudes, growths = numpy.array(levels), numpy.array(amplitudes), numpy.array(growths)

    # Where en rises in the run, the pre-bias pulse pulls vg away from the
    # first level, so the staircase starts at its lowest level before the top,
    # and a level held across the pulse counts once, at its later part.
    first = int(numpy.argmin(levels[:int(numpy.argmax(levels)) + 1]))
    levels, amplitudes, growths = levels[first:], amplitudes[first:], growths[first:]
    keep = numpy.append(numpy.abs(numpy.diff(levels)) > 0.25 * numpy.median(numpy.abs(numpy.diff(levels))), True)
    levels, amplitudes, growths = levels[keep], amplitudes[keep], growths[keep]

    top = int(numpy.argmax(levels))
    up_levels, up, up_growths = levels[:top + 1], amplitudes[:top + 1], growths[:top + 1]
    down_levels, down = levels[top:][::-1], amplitudes[top:][::-1]
    if numpy.any(numpy.diff(up_levels) <= 0) or numpy.any(numpy.diff(down_levels) <= 0):
        raise waveform.MeasureError("vg does not climb and then fall step by step")
    if not up.min() < target < up.max():
        raise waveform.MeasureError(f"the rising curve never crosses {target:g} V")
    if not down.min() < target < down.max():
        raise waveform.MeasureError(f"the falling curve never crosses {target:g} V")

    # The gain is read on the falling curve. Each of its steps starts from an
    # oscillating tank and settles within the dwell, while a rising step can
    # start the tank from rest: where that start lies near the target, the
    # dwell ends with the tank still growing, and two rising steps straddle
    # the target with one of them short (ff_hot code 7: 3, 257 and 520 mV).
    crossing = int(numpy.nonzero(down > target)[0][0])
    gain = (down[crossing] - down[crossing - 1]) / (down_levels[crossing] - down_levels[crossing - 1])
    vg_target = numpy.interp(target, down[crossing - 1:crossing + 1], down_levels[crossing - 1:crossing + 1])
    band = (down > 0.4) & (down < 0.6)

    # Class C starts hard: on the way up the tank jumps from rest to about
    # 300 mV, and on the way down it fades out below that. The hysteresis that
    # matters to the loop is the one around the regulated amplitude.
    near = (up > 0.7 * target) & (up < 1.3 * target)
    regulated = near & (numpy.abs(up_growths) <= GROWTH)
    if not regulated.any():
        raise waveform.MeasureError("no settled rising step lies within 30% of the regulated amplitude")
    slopes = numpy.diff(down) / numpy.diff(down_levels)
    slopes = slopes[band[1:] & band[:-1]]
    oscillating = up > 0.05
    rising = numpy.all(numpy.diff(up[oscillating]) > 0)
    falling = numpy.all(numpy.diff(down[down > 0.05]) > 0)
    figures = {
        "core_gain_vv": float(gain),
        "core_vg500_mv": float(1e3 * vg_target),
        "core_hysteresis_mv": float(1e3 * numpy.max(numpy.abs(numpy.interp(up_levels, down_levels, down) - up)[regulated])),
        "core_monotonic": float(rising and falling),
        "core_growing_steps": float(numpy.count_nonzero(near & ~regulated)),
    }
    if len(slopes) >= 2:
        figures["core_slope_spread"] = float(slopes.max() / slopes.min())
    return figures


BENCHES = {"core": core}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m wigtone.bench {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = BENCHES[argv[0]](load(folder))
    except (waveform.MeasureError, raw.RawError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
