#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# results.py    README tables from one sign-off run
# ------------------------------------------------------------------------------

"""Usage: python3 scripts/results.py RUN_FOLDER CPU_CSV LABEL [--rst]

Prints the results tables and the run table of the README. The results tables
list every locked row, and then every row of the project's own, with its
limit, the figures at each corner from signoff's values.csv in RUN_FOLDER/spec,
and signoff's own status of the row from RUN_FOLDER/report.json. The run table sums, bench by bench, the CPU time
of the processes that scripts/cputime.py sampled during the run (CPU_CSV).
LABEL names the run. With --rst the tables are printed as reStructuredText
list-tables for the datasheet.
"""

import csv
import json
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "wigtone.limits.toml"
PROJECT = ROOT / "signoff" / "wigtone.toml"
MODEL_FIGURES = ("pn.",)


class ResultsError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Inputs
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


def read_statuses(path):
    """{row: (status, text)} of the spec check in signoff's report.json."""
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"{path} is missing")
    try:
        report = json.loads(path.read_text())
        items = report["checks"]["spec"]["items"]
        return {item["name"]: (item["status"], item.get("text", "")) for item in items}
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise ResultsError(f"{path} holds no spec items ({error})") from None


def read_processes(path):
    """[(folder, command, first, last, cpu seconds)] from scripts/cputime.py's file."""
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"{path} is missing")
    found = []
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"command", "folder", "first", "last", "cpu_s"} <= set(reader.fieldnames):
            raise ResultsError(f"{path} lacks the columns command, folder, first, last and cpu_s")
        for line in reader:
            try:
                found.append((line["folder"], line["command"], float(line["first"]), float(line["last"]),
                              float(line["cpu_s"])))
            except ValueError:
                raise ResultsError(f"{path}: a line holds no number ({line})") from None
    if not found:
        raise ResultsError(f"{path} lists no process")
    return found


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def corner_of(where, corners):
    """The corner that a values.csv place names (a corner, or a corner's sample or sweep point)."""
    for corner in sorted(corners, key=len, reverse=True):
        if where == corner or where.startswith(corner + "_") or where.startswith(corner + " "):
            return corner
    raise ResultsError(f"{where!r} names no corner of the limits")


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    return ", ".join(parts)


def span_text(entries):
    """One figure, or the least and greatest of several, with the unit."""
    values = sorted(entry[1] for entry in entries)
    unit = entries[0][2]
    if len(values) == 1:
        return f"{values[0]:g} {unit}"
    return f"{values[0]:g} to {values[-1]:g} {unit} ({len(values)})"


def results_table(values, statuses, label, source=LIMITS):
    """A line per row of source (the locked rows, or the project's own): its
    limit, its figures at each corner and signoff's status."""
    corners = [corner["name"] for corner in tomllib.loads(LIMITS.read_text())["corner"]]
    specs = tomllib.loads(Path(source).read_text()).get("spec", [])
    if not specs:
        raise ResultsError(f"{source} holds no rows")
    lines = ["| Row | Limit | " + " | ".join(corners) + " | Status | Run | View |",
             "|---|---|" + "---|" * len(corners) + "---|---|---|"]
    for spec in specs:
        found = values.get(spec["name"], [])
        cells = []
        for corner in corners:
            here = [entry for entry in found if corner_of(entry[0], corners) == corner]
            cells.append(span_text(here) if here else ("not run" if corner in spec.get("corners", corners) else ""))
        if spec["figure"].startswith(MODEL_FIGURES):
            view = "model"
        else:
            view = ", ".join(sorted({entry[3] for entry in found})) or "none"
        status = statuses.get(spec["name"], ("not reported", ""))[0]
        lines.append(f"| {spec['name']} | {limit_text(spec)} {spec.get('unit', '')} | " + " | ".join(cells)
                     + f" | {status} | {label} | {view} |")
    return "\n".join(lines)


def bench_of(folder):
    """The bench whose run folder holds a process, or None."""
    parts = Path(folder).parts
    if "spec" in parts:
        index = len(parts) - 1 - parts[::-1].index("spec")
        if index + 1 < len(parts):
            return parts[index + 1]
    return None


def run_table(processes, label):
    """CPU minutes, ngspice runs and wall minutes of each bench, and the rest by command."""
    cpu, runs, first, last = defaultdict(float), defaultdict(int), {}, {}
    for folder, command, start, stop, seconds in processes:
        bench = bench_of(folder)
        name = bench if bench else f"other: {command}"
        cpu[name] += seconds
        runs[name] += command == "ngspice"
        first[name] = min(first.get(name, start), start)
        last[name] = max(last.get(name, stop), stop)
    lines = ["| Bench | ngspice runs | CPU time (min) | Wall time (min) |", "|---|---|---|---|"]
    for name in sorted(cpu, key=lambda name: (name.startswith("other"), name)):
        lines.append(f"| {name} | {runs[name]} | {cpu[name] / 60:.1f} | {(last[name] - first[name]) / 60:.1f} |")
    lines.append(f"| all ({label}) | {sum(runs.values())} | {sum(cpu.values()) / 60:.1f} | "
                 f"{(max(last.values()) - min(first.values())) / 60:.1f} |")
    return "\n".join(lines)


def list_table(table):
    """The same table as a reStructuredText list-table, for the datasheet."""
    rows = [[cell.strip() for cell in line.strip().strip("|").split("|")]
            for line in table.splitlines() if not line.startswith("|---")]
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in rows:
        lines += [f"   * - {row[0]}"] + [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines)


def main(argv):
    rst = "--rst" in argv
    argv = [word for word in argv if word != "--rst"]
    if len(argv) != 4:
        print(__doc__.splitlines()[0], file=sys.stderr)
        return 2
    folder, processes, label = Path(argv[1]), Path(argv[2]), argv[3]
    shape = list_table if rst else str
    try:
        values, statuses = read_values(folder / "spec" / "values.csv"), read_statuses(folder / "report.json")
        print(shape(results_table(values, statuses, label)))
        print()
        print(shape(results_table(values, statuses, label, PROJECT)))
        print()
        print(run_table(read_processes(processes), label))
    except ResultsError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
