# ------------------------------------------------------------------------------
# bench.py    Figures of the whole-circuit transient benches
# ------------------------------------------------------------------------------

import os
import sys
from pathlib import Path

from . import raw, waveform

WAVES = "wave.raw"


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

def amp(vectors):
    time, tank = vectors["time"], vectors["tank"]
    stop = time[-1]
    figures = {"amp_mv": 1e3 * waveform.mean_peak(time, tank, stop - 100e-9, stop)}
    fundamental = waveform.frequency(time, tank, stop - 100e-9, stop)
    figures["f_mhz"] = fundamental / 1e6
    if "lo" in vectors:
        figures["lo_mv"] = 1e3 * waveform.mean_peak(time, vectors["lo"], stop - 100e-9, stop)
    if "lp" in vectors:
        figures["hd2_lp_mv"] = 1e3 * waveform.harmonic(time, vectors["lp"], fundamental, 2, stop - 100e-9, stop)
    return figures


def startup(vectors):
    time, tank = vectors["time"], vectors["tank"]
    start = enable_time(vectors)
    settle, final = waveform.settle_time(time, tank, start, 200e-9)
    figures = {"settle_ns": 1e9 * settle, "final_mv": 1e3 * final}
    if "vg" in vectors:
        vg = vectors["vg"]
        settled = vg[time >= time[-1] - 200e-9].mean()
        figures["vg_90_ns"] = 1e9 * (waveform.crossing_time(time, vg, 0.9 * settled, start) - start)
    return figures


def step(vectors):
    time, tank = vectors["time"], vectors["tank"]
    if "vref" not in vectors:
        raise waveform.MeasureError("the step bench wrote no vref vector")
    vref = vectors["vref"]
    middle = 0.5 * (vref.min() + vref.max())
    up = waveform.crossing_time(time, vref, middle)
    down = waveform.crossing_time(time, -vref, -middle, up)
    rising = waveform.step_response(time, tank, up, down)
    falling = waveform.step_response(time, tank, down, time[-1])
    return {
        "overshoot_pct": max(rising["overshoot_pct"], falling["overshoot_pct"]),
        "overshoot_up_pct": rising["overshoot_pct"],
        "overshoot_down_pct": falling["overshoot_pct"],
        "ripple_pct": max(rising["ripple_pct"], falling["ripple_pct"]),
        "drift_up_pct": rising["drift_pct"],
        "drift_down_pct": falling["drift_pct"],
        "amp_before_mv": 1e3 * rising["initial"],
        "amp_high_mv": 1e3 * rising["final"],
    }


BENCHES = {"amp": amp, "startup": startup, "step": step}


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
