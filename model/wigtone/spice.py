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

# Whole-circuit transients integrate by the trapezoidal rule. Gear's numerical
# damping reads the tank 3% low at 10 ps and puts 0.13% of false ripple on its
# envelope, while the trapezoidal rule holds the amplitude within 0.2% at 40 ps
# and reads a frequency that the time step alone maps back
# (waveform.trapezoidal). The kit's reltol of 1e-4, which gear needed, would
# hold the trapezoidal step near 17 ps by its truncation error, so these runs
# take ngspice's default of 1e-3 and step at their largest step.
METHOD = ".options method=trap reltol=1e-3\n"

# A kick of 1 pC puts about 0.5 V differential on the 2.1 pF tank, so a run
# starts near the regulated amplitude.
KICK = "ikick lp ln pulse(0 10m 1n 10p 10p 80p 1)"

# The frequency runs need one fixed step for the trapezoidal correction, so
# the truncation-error control, which trims a step now and then, is switched
# off in them.
UNIFORM = ".options trtol=1000\n"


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

    def devices(self):
        """The corner's MOS devices (tt, ss or ff), None where its header names none."""
        try:
            return devices_of(self.header.read_text())
        except OSError as error:
            raise SimulationError(f"the corner header {self.header} cannot be read: {error}") from None


def devices_of(header):
    """tt, ss or ff from the low-voltage MOS library line of a corner header, or None."""
    found = re.search(r"cornerMOSlv\.lib\s+mos_(tt|ss|ff)\b", header)
    return found[1] if found else None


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
    return "\n".join(lines) + "\n" + METHOD + harness


def metered(deck, top, instance="xdut", supply_pin="vdd"):
    """deck with the top level instanced flat and an ammeter in each block's
    supply pin and in the coil's centre tap.

    The instance line of the top level gives way to the body of its subcircuit
    (top, the text of wigtone.sp), with inner nodes and instances named as
    ngspice names them under the instance, so that xdut.vg and xdut.xdet.pk
    still reach them. Returns the deck and the {block: ammeter}; each
    ammeter's current flows from the supply into its block.
    """
    line = re.search(rf"(?im)^{instance}[ \t]+(.+?)[ \t]+(\S+)[ \t]*$", deck)
    if not line:
        raise SimulationError(f"the deck has no {instance} line")
    actual, cell = line[1].split(), line[2]
    header = re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\s+(.+)$", top)
    end = re.search(rf"(?im)^\.ends\b", top)
    if not header or not end or end.start() < header.end():
        raise SimulationError(f"the top level holds no subcircuit {cell}")
    pins = header[1].split()
    if supply_pin not in pins:
        raise SimulationError(f"{cell} has no pin {supply_pin}")
    if len(pins) != len(actual):
        raise SimulationError(f"{instance} has {len(actual)} nodes and {cell} {len(pins)} pins")
    supply = actual[pins.index(supply_pin)]

    def node(name):
        if name in pins:
            return actual[pins.index(name)]
        return name if name == "0" else f"{instance}.{name}"

    lines, meters = [], {}
    for text in top[header.end():end.start()].splitlines():
        words = text.split()
        if not words or words[0].startswith("*"):
            continue
        name = words[0].lower()
        if name.startswith("x") and not any("=" in word for word in words):
            block = name[1:]
            nodes = [f"{instance}.{supply_pin}_{block}" if word == supply_pin else node(word)
                     for word in words[1:-1]]
            if supply_pin in words[1:-1]:
                meters[block] = f"vm_{block}"
                lines.append(f"vm_{block} {supply} {instance}.{supply_pin}_{block} 0")
            lines.append(" ".join([f"{instance}.{name}", *nodes, words[-1]]))
        elif name[0] in "cr" and len(words) == 4:
            lines.append(" ".join([f"{name}_{instance}", node(words[1]), node(words[2]), words[3]]))
        else:
            raise SimulationError(f"the top level's line {text.strip()!r} cannot be instanced flat")

    deck = deck[:line.start()] + "\n".join(lines) + deck[line.end():]
    coil = re.search(r"(?im)^(xcoil\s+\S+\s+\S+\s+)(\S+)(\s+coil\s*)$", deck)
    if not coil:
        raise SimulationError("the deck has no coil with its centre tap")
    meters["coil"] = "vm_coil"
    return deck[:coil.start()] + f"vm_coil {coil[2]} ct_coil 0\n{coil[1]}ct_coil{coil[3]}" + deck[coil.end():], meters


def largest_step(default, environment=os.environ):
    """A bench's largest time step (s), or the run's own (signoff sim --at
    maxstep=2p), for the comparison against a fine-step run."""
    text = environment.get("SIGNOFF_MAXSTEP", default)
    match = re.fullmatch(r"\s*([0-9.]+(?:e[-+]?[0-9]+)?)\s*([fpnu]?)s?\s*", str(text), re.I)
    if not match:
        raise SimulationError(f"maxstep {text!r} is not a time")
    value = float(match[1]) * {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}[match[2].lower()]
    if not 0 < value < 1e-9:
        raise SimulationError(f"maxstep {text!r} lies outside 0 to 1 ns")
    return value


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
