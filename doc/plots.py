#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plots.py    Datasheet curves from one sign-off run
# ------------------------------------------------------------------------------

"""Usage: python3 doc/plots.py RUN_FOLDER

Writes the datasheet's PNG curves into doc/ from the waveforms and logs that
`signoff run signoff/wigtone.toml` left in RUN_FOLDER/spec.
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

from wigtone import bench, raw, waveform  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
BAND = (2400, 2483.5)
SIZE = (6.0, 3.4)
DPI = 90
FLOOR = -140             # dBc/Hz, bottom of the phase-noise bars


def envelope(path):
    """Times (us) and differential peaks (mV) of every cycle of a run's tank."""
    vectors = raw.read(path)
    starts, ends, peaks = waveform.cycle_peaks(vectors["time"], vectors["tank"])
    return 1e6 * (starts + ends) / 2, 1e3 * peaks, vectors


def logged(path):
    """{name: value} of the 'name = number' lines of a log."""
    found = re.findall(r"(?m)^\s*([a-z0-9_]+)\s*=\s*([-+0-9.eE]+)\s*$", Path(path).read_text())
    return {name: float(value) for name, value in found}


def save(figure, name):
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / name, dpi=DPI)
    plt.close(figure)
    print(f"wrote doc/{name}")


# ------------------------------------------------------------------------------
# Curves
# ------------------------------------------------------------------------------

def startup(spec):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        time, peaks, _ = envelope(spec / "startup" / corner / "startup.raw")
        axes.plot(time, peaks, linewidth=0.8, label=corner)
    axes.set_xlabel("time from start of run (us)")
    axes.set_ylabel("tank peak (mV, differential)")
    axes.set_xlim(0, 3)
    axes.legend()
    axes.grid(alpha=0.3)
    save(figure, "startup.png")


def steps(spec):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        for direction, style in (("up", "-"), ("down", "--")):
            time, peaks, vectors = envelope(spec / "step" / corner / direction / "step.raw")
            vref = vectors["vref"]
            moment = 1e6 * vectors["time"][numpy.argmax(numpy.abs(vref - vref[0]) > 0.05 * vref[0])]
            axes.plot(time - moment, peaks, style, linewidth=0.8, label=f"{corner} {direction}")
    axes.set_xlabel("time from the reference step (us)")
    axes.set_ylabel("tank peak (mV, differential)")
    axes.set_xlim(-0.5, 7)
    axes.set_ylim(450, 600)
    axes.legend(ncol=3, fontsize=7)
    axes.grid(alpha=0.3)
    save(figure, "steps.png")


def tuning(spec):
    figure, axes = plt.subplots(figsize=SIZE)
    offsets = {"tt": 0.0, "ss_cold": -0.25, "ff_hot": 0.25}
    for corner in CORNERS:
        figures = logged(spec / "tune" / corner / "command.log")
        for code in range(8):
            low, high = figures[f"f_code{code}_vt01_mhz"], figures[f"f_code{code}_vt11_mhz"]
            axes.plot([low, high], [code + offsets[corner]] * 2, linewidth=3,
                      color=f"C{CORNERS.index(corner)}", label=corner if code == 0 else None)
    for edge in BAND:
        axes.axvline(edge, color="k", linewidth=0.8)
    axes.set_xlabel("frequency over vtune 0.1 to 1.1 V (MHz)")
    axes.set_ylabel("bank code")
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    save(figure, "tuning.png")


def open_loop(spec):
    figure, axes = plt.subplots(figsize=SIZE)
    for folder in sorted((spec / "core").iterdir()):
        if not folder.name.startswith("tt"):
            continue
        vectors = raw.read(folder / "wave.raw")
        levels, amplitudes = [], []
        for start, end in bench.plateaus(vectors["time"], vectors["vg"]):
            if end - start < 20e-9:
                continue
            try:
                amplitude = waveform.mean_peak(vectors["time"], vectors["tank"], end - 15e-9, end)
            except waveform.MeasureError:
                amplitude = 0.0
            levels.append(numpy.interp(end, vectors["time"], vectors["vg"]))
            amplitudes.append(1e3 * amplitude)
        axes.plot(levels, amplitudes, ".-", linewidth=0.8, label=folder.name.replace("_", " "))
    axes.set_xlabel("vg (V)")
    axes.set_ylabel("tank peak (mV, differential)")
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    save(figure, "open_loop.png")


def phase_noise(spec):
    terms = ("pn_tank_dbc", "pn_pair_dbc", "pn_tail_dbc", "pn_gate_dbc", "pn_isf_flicker_dbc", "pn_loop_dbc",
             "pn_tailref_dbc", "pn_1mhz_dbc")
    figure, axes = plt.subplots(figsize=SIZE)
    width = 0.27
    for index, corner in enumerate(CORNERS):
        figures = logged(spec / "pn" / corner / "command.log")
        axes.bar(numpy.arange(len(terms)) + (index - 1) * width, [figures[term] - FLOOR for term in terms], width,
                 bottom=FLOOR, label=corner)
    axes.axhline(-112, color="k", linewidth=0.8)
    axes.set_xticks(numpy.arange(len(terms)))
    axes.set_xticklabels([term[3:-4].replace("1mhz", "total") for term in terms], rotation=30, fontsize=8)
    axes.set_ylabel("dBc/Hz at 1 MHz")
    axes.set_ylim(FLOOR, -100)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3, axis="y")
    save(figure, "phase_noise.png")


def main(argv):
    if len(argv) != 2:
        print(__doc__.splitlines()[0], file=sys.stderr)
        return 2
    spec = Path(argv[1]) / "spec"
    if not spec.is_dir():
        print(f"error: {spec} is missing", file=sys.stderr)
        return 1
    for curve in (startup, steps, tuning, open_loop, phase_noise):
        curve(spec)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
