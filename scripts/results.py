#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# results.py    README tables from one sign-off run
# ------------------------------------------------------------------------------

"""Usage: python3 scripts/results.py RUN_FOLDER LABEL

Prints the results table (every locked row, with its limit, its worst figure
and where it was met) and the run table (CPU and wall time of each bench) of
the signoff run in RUN_FOLDER, for the README. LABEL names the run.

A run's time is taken from its folder: from the first file written to the
last. Each run is one single-threaded ngspice process on its own core, so that
is its CPU time too, except for the step bench, whose two runs share a folder
pair and are counted apart.
"""

import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "wigtone.limits.toml"


class ResultsError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Run times
# ------------------------------------------------------------------------------

def span(folder):
    """(first, last) modification time of the files under folder."""
    times = [path.stat().st_mtime for path in Path(folder).rglob("*") if path.is_file()]
    if not times:
        raise ResultsError(f"{folder} holds no files")
    return min(times), max(times)


def run_folders(bench_folder):
    """The folders of one bench's runs: one per corner and sample, split where
    a command bench ran parts side by side in subfolders of its own."""
    folders = []
    for run in sorted(path for path in Path(bench_folder).iterdir() if path.is_dir()):
        parts = [path for path in run.iterdir() if path.is_dir()]
        folders += parts if parts else [run]
    if not folders:
        raise ResultsError(f"{bench_folder} holds no runs")
    return folders


def bench_times(spec_folder):
    """{bench: (CPU seconds, wall seconds, runs)} of the benches under spec_folder."""
    found = {}
    for bench in sorted(path for path in Path(spec_folder).iterdir() if path.is_dir()):
        spans = [span(folder) for folder in run_folders(bench)]
        cpu = sum(last - first for first, last in spans)
        wall = max(last for _, last in spans) - min(first for first, _ in spans)
        found[bench.name] = (cpu, wall, len(spans))
    if not found:
        raise ResultsError(f"{spec_folder} holds no bench folders")
    return found


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def read_values(path):
    """{row: [(where, value, unit, netlist)]} from signoff's values.csv."""
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"{path} is missing")
    rows = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit", "netlist"} <= set(reader.fieldnames):
            raise ResultsError(f"{path} lacks the columns row, where, value, unit and netlist")
        for line in reader:
            try:
                value = float(line["value"])
            except ValueError:
                raise ResultsError(f"{path}: row {line['row']} has no number ({line['value']!r})") from None
            rows.setdefault(line["row"], []).append((line["where"], value, line["unit"], line["netlist"]))
    return rows


def worst(spec, values):
    """The figure of a row that lies nearest its limit or furthest past it."""
    low, high = spec.get("min"), spec.get("max")

    def slack(entry):
        value = entry[1]
        room = [value - low] if low is not None else []
        room += [high - value] if high is not None else []
        return min(room)

    return min(values, key=slack)


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    return ", ".join(parts)


def met(spec, value):
    return ("min" not in spec or value >= spec["min"]) and ("max" not in spec or value <= spec["max"])


def corner_of(where, corners):
    """The corner that a values.csv place names (a corner, or a corner's sample)."""
    for corner in sorted(corners, key=len, reverse=True):
        if where == corner or where.startswith(corner + "_") or where.startswith(corner + " "):
            return corner
    raise ResultsError(f"{where!r} names no corner of the limits")


def results_table(values, label):
    """A line per locked row: its limit, its worst figure at each corner, and whether it holds."""
    limits = tomllib.loads(LIMITS.read_text())
    corners = [corner["name"] for corner in limits["corner"]]
    lines = ["| Row | Limit | " + " | ".join(corners) + " | Met | Run | View |",
             "|---|---|" + "---|" * len(corners) + "---|---|---|"]
    for spec in limits["spec"]:
        found = values.get(spec["name"], [])
        cells, views, holds = [], set(), bool(found)
        for corner in corners:
            here = [entry for entry in found if corner_of(entry[0], corners) == corner]
            if not here:
                cells.append("not run" if corner in spec.get("corners", corners) else "")
                holds = holds and corner not in spec.get("corners", corners)
                continue
            entry = worst(spec, here)
            views.add(entry[3])
            holds = holds and met(spec, entry[1])
            cells.append(f"{entry[1]:g} {entry[2]}")
        view = "model" if spec["figure"].startswith("pn.") else ", ".join(sorted(views))
        verdict = "yes" if holds else ("no, stretch" if spec.get("stretch") else "no")
        lines.append(f"| {spec['name']} | {limit_text(spec)} {spec.get('unit', '')} | " + " | ".join(cells)
                     + f" | {verdict} | {label} | {view} |")
    return "\n".join(lines)


def run_table(times, label):
    lines = ["| Bench | Runs | CPU time (min) | Wall time (min) |", "|---|---|---|---|"]
    for bench, (cpu, wall, runs) in times.items():
        lines.append(f"| {bench} | {runs} | {cpu / 60:.1f} | {wall / 60:.1f} |")
    total = sum(cpu for cpu, _, _ in times.values())
    lines.append(f"| all ({label}) | {sum(runs for _, _, runs in times.values())} | {total / 60:.1f} | |")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 3:
        print(__doc__.splitlines()[0], file=sys.stderr)
        return 2
    folder, label = Path(argv[1]), argv[2]
    try:
        print(results_table(read_values(folder / "spec" / "values.csv"), label))
        print()
        print(run_table(bench_times(folder / "spec"), label))
    except ResultsError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
