# ------------------------------------------------------------------------------
# spice.py    Decks and ngspice runs of the command benches
# ------------------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

from . import raw

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches"

# ngspice goes on after these, so the log is searched for them. A singular
# matrix at the operating point is only a warning, because gmin stepping then
# finds the point; an analysis that still fails says so in one of these.
FAILURES = re.compile(r"(?im)^\s*(error\b.*|.*timestep too small.*|.*simulation\(s\) aborted.*|"
                      r".*could not find a valid modelname.*|.*unable to open.*)$")


# vref holds still unless a bench steps it, behind 50 ohm
HARNESS = {"step_at": 1, "step_ratio": 1, "vref_ohms": 50}


class SimulationError(RuntimeError):
    pass


class Corner:
    """The corner that signoff hands to a command bench, through its environment."""

    def __init__(self, environment=os.environ):
        try:
            self.header = Path(environment["SIGNOFF_HEADER"])
            self.netlist = Path(environment["SIGNOFF_NETLIST"])
            self.folder = Path(environment["SIGNOFF_DIR"])
            self.name = environment["SIGNOFF_CORNER"]
            self.vdd = float(environment["SIGNOFF_VDD"])
            self.temp = float(environment["SIGNOFF_TEMP"])
        except KeyError as missing:
            raise SimulationError(f"{missing} is not set; run this through signoff") from None


def whole_circuit(corner, parameters, environment=os.environ):
    """The cells, the top level and the bench harness, with the given .params.

    A parameter that signoff sets for the run (signoff sim --at name=value)
    overrides the bench's own.
    """
    harness = (BENCHES / "harness.sp").read_text()
    harness = re.sub(r"(?im)^\.include\s+(\S+)", lambda match: f".include {BENCHES / match[1]}", harness)
    lines = [f".include {corner.header}", f".include {corner.netlist}", f".include {ROOT / 'ip' / 'wigtone.sp'}"]
    parameters = {**HARNESS, **parameters}
    parameters.update({name: environment[f"SIGNOFF_{name.upper()}"] for name in parameters
                       if f"SIGNOFF_{name.upper()}" in environment})
    lines += [f".param {name}={value}" for name, value in parameters.items()]
    return "\n".join(lines) + "\n" + harness


def run(folder, name, title, body, control):
    """Write and run one deck in folder; return its log text and its waveforms, if any."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    waves = folder / f"{name}.raw"
    waves.unlink(missing_ok=True)
    control = control.replace("WAVES", waves.name)
    deck.write_text(f"{title}\n{body}\n.control\nset num_threads=1\n{control}\n.endc\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    log.write_text(text)
    failures = [line.strip() for line in FAILURES.findall(text)]
    if done.returncode != 0 or failures:
        reason = failures[0] if failures else f"exit code {done.returncode}"
        raise SimulationError(f"{deck}: {reason}")
    return text, raw.read(waves) if waves.exists() else {}


def measured(text, name):
    """The value of one 'name = number' line of a log."""
    found = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text)
    if not found:
        raise SimulationError(f"the log holds no value of {name}")
    return float(found[-1])
