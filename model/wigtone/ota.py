# ------------------------------------------------------------------------------
# ota.py    Worse phase margin of the OTA bench's two plants
# ------------------------------------------------------------------------------

import math
import os
import re
import sys
from pathlib import Path

PAIRS = {
    "ota_pm_steady_deg": ("ota_pm_slow_lo_deg", "ota_pm_slow_hi_deg"),
    "ota_pm_window_deg": ("ota_pm_fast_lo_deg", "ota_pm_fast_hi_deg"),
}

PRINTED = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class MeasureError(Exception):
    pass


def printed(text):
    """Every "name = number" line of an ngspice log, the last one of a name winning."""
    figures = {}
    for line in text.splitlines():
        found = PRINTED.match(line)
        if not found:
            continue
        try:
            figures[found.group(1)] = float(found.group(2))
        except ValueError:
            continue
    return figures


def worst(figures):
    """The lower margin of each pair, so a row holds at both ends of the plant gain."""
    result = {}
    for name, (low, high) in PAIRS.items():
        for part in (low, high):
            if part not in figures:
                raise MeasureError(f"the OTA bench printed no {part}")
            if not math.isfinite(figures[part]):
                raise MeasureError(f"{part} is {figures[part]}")
        result[name] = min(figures[low], figures[high])
    return result


def main(argv):
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", "."))
    log = folder / "run.log"
    try:
        if not log.is_file():
            raise MeasureError(f"{log} is missing")
        figures = worst(printed(log.read_text(errors="replace")))
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
