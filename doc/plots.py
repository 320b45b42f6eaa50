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
    terms = ("pn_tank_dbc", "pn_pair_dbc", "pn_tail_dbc", "pn_gate_dbc", "pn_isf_flicker_dbc", "pn_tailref_dbc",
             "pn_loop_dbc", "pn_network_dbc", "pn_rfloss_dbc", "pn_1mhz_dbc")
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


def swept(found, prefix, suffix):
    """(vtune, value) of every 'PREFIX_vtNNNN_SUFFIX' figure of a log, by vtune."""
    pattern = re.compile(rf"{prefix}_vt(\d{{4}})_{suffix}")
    return sorted((int(match[1]) / 1e3, value) for name, value in found.items()
                  if (match := pattern.fullmatch(name)))


def offsets(spec):
    """Phase noise against offset at each corner, total and terms."""
    figure, axes = plt.subplots(figsize=SIZE)
    points = (10, 100, 1000, 10000)
    for index, corner in enumerate(CORNERS):
        figures = logged(spec / "pn" / corner / "command.log")
        color = f"C{index}"
        axes.semilogx(points, [figures[f"curve_{point:g}k_dbc"] for point in points], "-o", color=color,
                      markersize=3, label=f"{corner} total")
        for term, style in (("white", ":"), ("slow", "-."), ("loop", "--")):
            axes.semilogx(points, [figures[f"curve_{point:g}k_{term}_dbc"] for point in points], style,
                          color=color, linewidth=0.7, label=f"{corner} {term}" if index == 0 else None)
    axes.axhline(-112, color="k", linewidth=0.8)
    axes.set_xlabel("offset (kHz)")
    axes.set_ylabel("phase noise (dBc/Hz, model)")
    axes.legend(fontsize=6, ncol=2)
    axes.grid(alpha=0.3, which="both")
    save(figure, "pn_offset.png")


def kvco(spec):
    """Model Kvco of each code over vtune, and the transistor tuning curve's
    secants at the code that the pn bench selects."""
    figure, panels = plt.subplots(1, 3, figsize=(9.0, 3.4), sharey=True)
    for axes, corner in zip(panels, CORNERS):
        model = logged(spec / "model" / corner / "command.log")
        for code in range(8):
            names = sorted(name for name in model if name.startswith(f"kvco_c{code}_vt"))
            axes.plot([int(name.split("_vt")[1][:4]) / 1e3 for name in names], [model[name] for name in names],
                      linewidth=0.7, color=f"C{code}", label=f"code {code}")
        found = logged(spec / "pn" / corner / "command.log")
        tuned = swept(found, "f", "mhz")
        middles = [(low[0] + high[0]) / 2 for low, high in zip(tuned[:-1], tuned[1:])]
        slopes = [(high[1] - low[1]) / (high[0] - low[0]) for low, high in zip(tuned[:-1], tuned[1:])]
        axes.plot(middles, slopes, "ko", markersize=3, label=f"code {int(found['pn_code'])}, transistors")
        axes.set_title(corner, fontsize=9)
        axes.set_xlabel("vtune (V)")
        axes.grid(alpha=0.3)
    panels[0].set_ylabel("Kvco (MHz/V)")
    panels[-1].legend(fontsize=6)
    save(figure, "kvco.png")


def amfm(spec):
    """AM-to-FM coefficient over vtune at the selected code, band edges marked."""
    figure, axes = plt.subplots(figsize=SIZE)
    for index, corner in enumerate(CORNERS):
        found = logged(spec / "pn" / corner / "command.log")
        points = swept(found, "amfm", "mhz_per_v")
        axes.plot(*zip(*points), "-o", markersize=3, color=f"C{index}", label=f"{corner}, code {int(found['pn_code'])}")
        for edge in ("pn_vtune_low_v", "pn_vtune_high_v"):
            axes.axvline(found[edge], color=f"C{index}", linewidth=0.6, linestyle=":")
    for limit in (-35, 35):
        axes.axhline(limit, color="k", linewidth=0.8)
    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("AM-to-FM coefficient (MHz/V)")
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    save(figure, "amfm.png")


def main(argv):
    if len(argv) != 2:
        print(__doc__.splitlines()[0], file=sys.stderr)
        return 2
    spec = Path(argv[1]) / "spec"
    if not spec.is_dir():
        print(f"error: {spec} is missing", file=sys.stderr)
        return 1
    for curve in (startup, steps, tuning, open_loop, phase_noise, offsets, kvco, amfm):
        curve(spec)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
