#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# forms.py    Load benches on both extracted device forms
# ------------------------------------------------------------------------------

"""Usage: python3 scripts/forms.py FOLDER

FOLDER holds the load bench runs of `make forms`: wt_core_fingers and
wt_bank_fingers on Magic's netlist of one device a finger, wt_core_folded and
wt_bank_folded on the folded one.
"""

import math
import re
import sys
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ff_hot")
FIGURES = {
    "wt_core": ("c_side_ff", "c_lp_ff", "c_ln_ff"),
    "wt_bank": ("c_code0_side_ff", "c_code7_side_ff", "c_lp_ff", "c_ln_ff"),
}

# differential capacitance a side at code 0, which sets the band's low edge
CODE0 = {"wt_core": "c_side_ff", "wt_bank": "c_code0_side_ff"}

# tank budget at the band centre (architecture, section 5)
TANK_FF = 4250.0
CENTRE_MHZ = 2440.0

PRINTED = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class FormsError(RuntimeError):
    pass


def figures(log):
    """{name: value} of the "name = number" lines of one run's log."""
    try:
        text = Path(log).read_text()
    except OSError as error:
        raise FormsError(f"{log}: {error.strerror}") from error
    found = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise FormsError(f"{log}: {match[1]} is not a number ({match[2]})")
        found[match[1]] = value
    return found


def load(folder, cell, form, corner):
    log = Path(folder) / f"{cell}_{form}" / "spec" / "load" / corner / "run.log"
    found = figures(log)
    values = {}
    for name in FIGURES[cell]:
        if name not in found:
            raise FormsError(f"{log} prints no {name}")
        values[name] = found[name]
    return values


def shift_mhz(extra_ff):
    """Frequency moved by extra capacitance on each side of the tank."""
    return -CENTRE_MHZ * extra_ff / (2 * TANK_FF)


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def compare(folder):
    """Rows (cell, figure, corner, fingers, folded, difference) and, per corner,
    the code-0 difference of core and bank together with its frequency shift."""
    rows, code0 = [], {}
    for corner in CORNERS:
        code0[corner] = 0.0
        for cell in FIGURES:
            fingers = load(folder, cell, "fingers", corner)
            folded = load(folder, cell, "folded", corner)
            for name in FIGURES[cell]:
                rows.append((cell, name, corner, fingers[name], folded[name], fingers[name] - folded[name]))
            code0[corner] += fingers[CODE0[cell]] - folded[CODE0[cell]]
    return rows, {corner: (extra, shift_mhz(extra)) for corner, extra in code0.items()}


def main(argv):
    if len(argv) != 1:
        print(__doc__.strip().split("\n")[0], file=sys.stderr)
        return 2
    try:
        rows, code0 = compare(argv[0])
    except FormsError as error:
        print(f"forms: error: {error}", file=sys.stderr)
        return 1

    print(f"{'cell':<9}{'figure':<17}{'corner':<9}{'fingers':>9}{'folded':>9}{'fingers - folded':>18}")
    for cell, name, corner, fingers, folded, difference in rows:
        print(f"{cell:<9}{name:<17}{corner:<9}{fingers:>9.1f}{folded:>9.1f}{difference:>18.1f}")
    print()
    print(f"core and bank at code 0, per side, on a {TANK_FF:.0f} fF tank at {CENTRE_MHZ:.0f} MHz")
    print(f"{'corner':<9}{'fingers - folded (fF)':>23}{'frequency shift (MHz)':>23}")
    for corner, (extra, shift) in code0.items():
        print(f"{corner:<9}{extra:>23.1f}{shift:>23.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
