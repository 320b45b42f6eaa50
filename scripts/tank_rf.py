#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# tank_rf.py    Varactor slice bench at tt, ss_cold and ff_hot
# ------------------------------------------------------------------------------

"""Usage: python3 scripts/tank_rf.py FOLDER

Runs benches/tank_rf.sp in plain ngspice at the corners tt, ss_cold and
ff_hot of the sign-off configuration, two at a time, with the corner header
that signoff writes for a deck, and writes FOLDER/result.txt. Each corner's
deck, with the single-finger copy of the slice written in, and its log stay
in FOLDER/CORNER.
"""

import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "tank_rf.sp"
VARACTOR = ROOT / "ip" / "wt_varactor.sp"
LIMITS = ROOT / "signoff" / "wigtone.limits.toml"
PROJECT = ROOT / "signoff" / "wigtone.toml"
CORNERS = ("tt", "ss_cold", "ff_hot")
FORMS = ("qs", "rf", "single")
COLUMNS = ["tap_v"] + [f"{quantity}_{form}{unit}" for form in FORMS
                       for quantity, unit in (("c", "_ff"), ("q", ""), ("g", "_us"), ("gn", "_us"), ("in", "_pa"))]

FAILURES = re.compile(r"(?im)^\s*((error|fatal)\b(?!\s*=).*|.*timestep too small.*|.*simulation\(s\) aborted.*|"
                      r".*could not find a valid modelname.*|.*unable to open.*|.*no such command.*)$")
ROW = re.compile(r"^(\d+)\s+(.*)$")
SCALAR = re.compile(r"^\s*([a-z]\w*)\s*=\s*([-+0-9.eE]+)\s*$")
GEOMETRY = re.compile(r"sg13_lv_pmos\s+(w=\S+\s+l=\S+\s+ng=\S+)")
SIZES = re.compile(r"w=([0-9.]+)u\s+l=(\S+)\s+ng=(\d+)")
MARKER = "* @single-finger instances@"


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Corners and decks
# ------------------------------------------------------------------------------

def corners():
    """The three corners of the locked specification, by name."""
    table = {entry["name"]: entry for entry in tomllib.loads(LIMITS.read_text())["corner"]}
    missing = [name for name in CORNERS if name not in table]
    if missing:
        raise BenchError(f"{LIMITS}: no corner {', '.join(missing)}")
    return [table[name] for name in CORNERS]


def header(corner):
    """The kit's libraries, temperature and supply, as in signoff's corner header."""
    models = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/models")
    process = corner["process"]
    sections = {"MOSlv": f"mos_{process}", "MOShv": f"mos_{process}", "RES": f"res_{corner.get('res', 'typ')}",
                "CAP": f"cap_{corner.get('cap', 'typ')}", "HBT": f"hbt_{corner.get('hbt', 'typ')}",
                "DIO": f"dio_{process if process in ('ss', 'ff') else 'tt'}"}
    options = tomllib.loads(PROJECT.read_text()).get("spice", {}).get("options", "")
    lines = [f".lib {models}/corner{part}.lib {section}" for part, section in sections.items()]
    lines += [f".include {models}/sg13g2_bondpad.lib", f".option seed=1 {options}",
              f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    return "\n".join(lines) + "\n"


def spiceinit():
    osdi = sorted(Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in osdi]
    return "\n".join(lines) + "\n"


def check_slice(deck):
    """The deck's slice must carry the devices of wt_varactor's slices."""
    product = set(GEOMETRY.findall(VARACTOR.read_text()))
    own = set(GEOMETRY.findall(deck))
    if len(product) != 1 or own != product:
        raise BenchError(f"{DECK.name} slice {sorted(own)} differs from {VARACTOR.name} {sorted(product)}")


def single_fingers(deck):
    """The deck with the slice's single-finger rfmode=1 copy in place of the marker."""
    if deck.count(MARKER + "\n") != 1:
        raise BenchError(f"{DECK.name}: needs exactly one line '{MARKER}'")
    sizes = SIZES.search(GEOMETRY.findall(deck)[0])
    if not sizes:
        raise BenchError(f"{DECK.name}: slice width not in um")
    width, length, fingers = float(sizes[1]), sizes[2], int(sizes[3])
    finger = f"{width / fingers:g}u"

    # A plain deck cannot loop over instances, so these lines go only into the
    # run copy under the output folder, one a finger and half, every gate on gs.
    lines = []
    for index in range(1, fingers + 1):
        for half, node in (("p", "slp"), ("n", "sln")):
            lines.append(f"{f'xs{index}{half}':6}{node:6}gs    {node:6}vdd   sg13_lv_pmos  "
                         f"w={finger}  l={length}  ng=1  rfmode=1")
    return deck.replace(MARKER + "\n", "\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run(folder, corner, deck):
    folder = Path(folder, corner["name"])
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    title, body = deck.split("\n", 1)
    (folder / "run.sp").write_text(f"{title}\n{header(corner)}{body}")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "SPICE_USERINIT_DIR": str(folder)}, timeout=600)
    text = done.stdout + done.stderr
    (folder / "run.log").write_text(text)
    failures = [line.strip() for line in FAILURES.findall(text)]
    if done.returncode != 0 or failures:
        raise BenchError(f"{folder / 'run.sp'}: {failures[0] if failures else f'exit code {done.returncode}'}")
    return parse(text)


def parse(text):
    """({column: [values by tap]}, {scalar: value}) from the printed tables."""
    columns, scalars, names = {}, {}, []
    for line in text.splitlines():
        if line.startswith("Index"):
            names = [name if name not in columns else None for name in line.split()[1:]]
            continue
        match = ROW.match(line)
        if match and names:
            for name, value in zip(names, match[2].split()):
                if name:
                    columns.setdefault(name, []).append(float(value))
            continue
        match = SCALAR.match(line)
        if match:
            scalars[match[1]] = float(match[2])
    for name in COLUMNS:
        if name not in columns:
            raise BenchError(f"the log holds no column {name}")
    for name in ("worst_tap_v", "g_extra_var_us", "worst_single_tap_v", "rf_extra_single_us", "rp_single_ohm"):
        if name not in scalars:
            raise BenchError(f"the log holds no figure {name}")
    return columns, scalars


# ------------------------------------------------------------------------------
# Result
# ------------------------------------------------------------------------------

def report(results):
    lines = ["Varactor slice at 2.44 GHz, per side, swing-averaged (250 mV peak a node)",
             "qs: rfmode=0, rf: rfmode=1, both one instance of 45 fingers a half;",
             "single: rfmode=1 as 45 single-finger instances a half", ""]
    head = (f"{'corner':8} {'tap_V':>5} {'C_qs_fF':>8} {'C_rf_fF':>8} {'C_single_fF':>11} {'Q_qs':>7} {'Q_rf':>6} "
            f"{'Q_single':>8} {'G_qs_uS':>8} {'G_rf_uS':>8} {'G_single_uS':>11}")
    lines += [head, "-" * len(head)]
    for name, (columns, _) in results.items():
        for index, tap in enumerate(columns["tap_v"]):
            value = {key: column[index] for key, column in columns.items()}
            lines.append(f"{name:8} {tap:5.1f} {value['c_qs_ff']:8.1f} {value['c_rf_ff']:8.1f} "
                         f"{value['c_single_ff']:11.1f} {value['q_qs']:7.0f} {value['q_rf']:6.2f} "
                         f"{value['q_single']:8.2f} {value['g_qs_us']:8.2f} {value['g_rf_us']:8.1f} "
                         f"{value['g_single_us']:11.1f}")

    lines += ["", "Noise per side at the rest point, Gn from the differential noise current in", ""]
    head = (f"{'corner':8} {'tap_V':>5} {'Gn_qs_uS':>8} {'Gn_rf_uS':>8} {'Gn_single_uS':>12} "
            f"{'in_qs_pA':>8} {'in_rf_pA':>8} {'in_single_pA':>12}")
    lines += [head, "-" * len(head)]
    for name, (columns, _) in results.items():
        for index, tap in enumerate(columns["tap_v"]):
            value = {key: column[index] for key, column in columns.items()}
            lines.append(f"{name:8} {tap:5.1f} {value['gn_qs_us']:8.1f} {value['gn_rf_us']:8.1f} "
                         f"{value['gn_single_us']:12.1f} {value['in_qs_pa']:8.3f} {value['in_rf_pa']:8.3f} "
                         f"{value['in_single_pa']:12.3f}")

    lines += ["", "Extra loss of rfmode=1 per side, six slices each at the worst (least) tap, coil 2 nH at Q 10", ""]
    head = (f"{'corner':8} {'ratio_max':>9} {'worst_tap_V':>11} {'G_slice_uS':>10} {'G_var_uS':>8} "
            f"{'G_var_least_uS':>14} {'Rp_coil_ohm':>11} {'Rp_tank_ohm':>11} {'Rp_least_ohm':>12} "
            f"{'Rp_drop_pct':>11} {'coil_loss_pct':>13}")
    lines += [head, "-" * len(head)]
    for name, (_, scalars) in results.items():
        lines.append(f"{name:8} {scalars['loss_ratio_max']:9.0f} {scalars['worst_tap_v']:11.1f} "
                     f"{scalars['g_extra_slice_us']:10.1f} {scalars['g_extra_var_us']:8.0f} "
                     f"{scalars['g_least_var_us']:14.0f} {scalars['rp_coil_ohm']:11.1f} "
                     f"{scalars['rp_tank_ohm']:11.1f} {scalars['rp_least_ohm']:12.1f} "
                     f"{scalars['rp_drop_pct']:11.1f} {scalars['coil_loss_pct']:13.1f}")

    lines += ["", "Extra conductance per side of the six slices over rfmode=0, 45-finger and single-finger",
              "forms, each slice at its form's worst tap (uS, tap in V, Rp with the coil in ohm)", ""]
    for name, (_, scalars) in results.items():
        lines.append(f"{name:8} g_extra_var_us = {scalars['g_extra_var_us']:5.0f} at {scalars['worst_tap_v']:.1f}   "
                     f"rf_extra_single_us = {scalars['rf_extra_single_us']:5.0f} at "
                     f"{scalars['worst_single_tap_v']:.1f}   rp_tank_ohm = {scalars['rp_tank_ohm']:5.1f}   "
                     f"rp_single_ohm = {scalars['rp_single_ohm']:5.1f}")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 2:
        sys.exit(__doc__)
    folder = Path(argv[1]).resolve()
    deck = DECK.read_text()
    try:
        check_slice(deck)
        deck = single_fingers(deck)
        with ThreadPoolExecutor(max_workers=2) as pool:
            runs = {corner["name"]: pool.submit(run, folder, corner, deck) for corner in corners()}
            results = {name: future.result() for name, future in runs.items()}
    except (BenchError, subprocess.TimeoutExpired, OSError) as error:
        sys.exit(f"error: {error}")
    text = report(results)
    (folder / "result.txt").write_text(text)
    print(text, end="")


if __name__ == "__main__":
    main(sys.argv)
