# ------------------------------------------------------------------------------
# phase_noise.py    Phase noise from the ISF and sampled noise
# ------------------------------------------------------------------------------

"""Combination of the ISF with noise PSDs, and the squegging bound.

With the ISF G(theta) in rad per coulomb and a white current PSD S(theta),
single-sided, that the noise analysis gives at each sampled phase,

    L(df) = mean over theta of G^2 S / (2 (2 pi df)^2).

A 1/f source is weighted by the DC value of its effective ISF,

    L(df) = (mean over theta of G sqrt(S(theta, df)))^2 / (2 (2 pi df)^2),

and a slow node that moves the frequency by k hertz per unit adds

    L(df) = k^2 S(df) / (2 df^2).

The class-C core squegs when its tail node is too slow to follow the amplitude
(Class-C harmonic CMOS VCOs, with a general result on phase noise, IEEE
Journal of Solid-State Circuits, December 2008). With the envelope A of the
differential tank (R, C) and the tail voltage v as the two slow states,

    2 R C dA/dt = R I1(A, v) - A,    Ct dv/dt = In(A, v),

where I1 is the in-phase fundamental of the pair's differential current and In
the net mean current into the tail node. The trace of the linearised system
turns positive, and the envelope oscillates, once

    Ct > 2 R C (-dIn/dv) / (R dI1/dA - 1),

which is the bound on the tail capacitance used for the margin.
"""

import re

import numpy

from . import spice

TWO_PI = 2 * numpy.pi


class NoiseError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Combination
# ------------------------------------------------------------------------------

def white(weighted, offset):
    """L(offset) from the ISF-weighted PSD, G^2 S in (rad/s)^2/Hz, at each sampled phase."""
    weighted = _values(weighted, "the weighted PSD")
    if numpy.any(weighted < 0):
        raise NoiseError("a weighted PSD is negative")
    return float(weighted.mean() / (2 * (TWO_PI * offset) ** 2))


def effective_dc(gamma, psd):
    """DC value of the effective ISF, mean of G sqrt(S), of one 1/f source."""
    gamma = _values(gamma, "the ISF")
    psd = _values(psd, "the 1/f PSD")
    if gamma.shape != psd.shape:
        raise NoiseError("the ISF and the PSD are sampled at different phases")
    if numpy.any(psd < 0):
        raise NoiseError("a PSD is negative")
    return float(numpy.mean(gamma * numpy.sqrt(psd)))


def flicker(gamma, psd, offset):
    """L(offset) of one 1/f source whose PSD at the offset is psd(theta)."""
    return effective_dc(gamma, psd) ** 2 / (2 * (TWO_PI * offset) ** 2)


def modulation(sensitivity, psd, offset):
    """L(offset) of a slow node: sensitivity in Hz per unit, psd in unit^2/Hz."""
    psd = float(psd)
    if not numpy.isfinite(psd) or psd < 0 or not numpy.isfinite(sensitivity):
        raise NoiseError("a slow-node PSD or sensitivity is not a finite positive number")
    return sensitivity ** 2 * psd / (2 * offset ** 2)


def dbc(value):
    if not numpy.isfinite(value) or value <= 0:
        raise NoiseError(f"phase noise {value!r} has no level in dBc/Hz")
    return float(10 * numpy.log10(value))


def figure_of_merit(level, frequency, offset, power):
    """FoM = -L(offset) + 20 log10(f0 / offset) - 10 log10(P / 1 mW), in dB,
    with L in dBc/Hz and P the supply power (W)."""
    values = numpy.array([level, frequency, offset, power], dtype=float)
    if not numpy.all(numpy.isfinite(values)) or numpy.any(values[1:] <= 0):
        raise NoiseError("a figure of merit needs a finite level and a positive frequency, offset and power")
    return float(-level + 20 * numpy.log10(frequency / offset) - 10 * numpy.log10(power / 1e-3))


def corner(cubic, square, offsets):
    """Offset where the part of L driven by 1/f noise meets the part driven by
    white noise. Both are given at two offsets and follow a power law through
    them. Zero when there is no 1/f part."""
    cubic = _values(cubic, "the 1/f part")
    square = _values(square, "the white part")
    offsets = _values(offsets, "the offsets")
    if not cubic.shape == square.shape == offsets.shape == (2,) or offsets[0] == offsets[1]:
        raise NoiseError("the corner needs both parts at two different offsets")
    if numpy.any(square <= 0) or numpy.any(cubic < 0):
        raise NoiseError("the white part must be positive and the 1/f part not negative")
    if numpy.all(cubic == 0):
        return 0.0
    if numpy.any(cubic == 0):
        raise NoiseError("the 1/f part vanishes at one offset only")
    span = numpy.log(offsets[1] / offsets[0])
    steeper = numpy.log(cubic[1] / cubic[0]) / span - numpy.log(square[1] / square[0]) / span
    if steeper >= 0:
        raise NoiseError("the 1/f part does not fall faster than the white part")
    return float(offsets[1] * (square[1] / cubic[1]) ** (1 / steeper))


# ------------------------------------------------------------------------------
# Squegging
# ------------------------------------------------------------------------------

def squegging_bound(resistance, capacitance, gain_slope, tail_slope):
    """Largest tail capacitance before the envelope and tail node oscillate.

    gain_slope is dI1/dA and tail_slope dIn/dv at the operating point. An
    infinite bound means the trace stays negative at any tail capacitance.
    """
    if resistance <= 0 or capacitance <= 0:
        raise NoiseError("the tank resistance and capacitance must be positive")
    if tail_slope >= 0:
        raise NoiseError("the tail node does not pull back against its own voltage")
    growth = resistance * gain_slope - 1
    if growth <= 0:
        return numpy.inf
    return 2 * resistance * capacitance * (-tail_slope) / growth


# ------------------------------------------------------------------------------
# Noise analysis output
# ------------------------------------------------------------------------------

def read_noise(path):
    """{vector: array} of an ngspice binary noise-density plot.

    Noise vector names hold spaces, so the listing is split on tabs.
    """
    with open(path, "rb") as handle:
        data = handle.read()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise NoiseError(f"{path}: no binary section")
    header = data[:marker].decode("ascii", errors="replace")
    plot = _field(header, "Plotname", path)
    if "noise spectral density" not in plot.lower():
        raise NoiseError(f"{path}: plot '{plot}' is not a noise spectrum")
    count = int(_field(header, "No. Variables", path))
    points = int(_field(header, "No. Points", path))
    listing = re.split(r"^Variables:[ \t]*$", header, maxsplit=1, flags=re.M)
    rows = listing[1].strip("\n").split("\n") if len(listing) == 2 else []
    names = [row.split("\t")[2].lower() for row in rows if row.count("\t") >= 3]
    if len(names) != count or points < 1:
        raise NoiseError(f"{path}: {count} vectors announced, {len(names)} listed, {points} points")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) < points * count * 8:
        raise NoiseError(f"{path}: the data ends early")
    values = numpy.frombuffer(body, dtype="<f8", count=points * count).reshape(points, count)
    table = {}
    for index, name in enumerate(names):
        # a compact model may list two generators under one name; densities add in power
        table[name] = numpy.hypot(table[name], values[:, index]) if name in table else values[:, index].copy()
    return table


def contributions(table):
    """{device: (white PSD, 1/f PSD)} at each frequency point, in output units squared per Hz.

    ngspice lists each device's total and, for compact models, each of its
    generators as the total's name with a suffix. Generators are used where
    they exist, and a generator named flicker or 1/f is counted as 1/f.
    """
    densities = {name[len("onoise_"):]: values for name, values in table.items()
                 if name.startswith("onoise_") and name != "onoise_spectrum"}
    if not densities:
        raise NoiseError("the noise table lists no device")
    parts = {}
    for name in densities:
        for split in [match.start() for match in re.finditer("_", name)][::-1]:
            if name[:split] in densities:
                parts.setdefault(name[:split], []).append(name[split + 1:])
                break
        else:
            parts.setdefault(name, [])
    found = {}
    for device, generators in parts.items():
        if not generators:
            found[device] = (densities[device] ** 2, numpy.zeros_like(densities[device]))
            continue
        slow = [g for g in generators if "flicker" in g or "1/f" in g]
        fast = [g for g in generators if g not in slow]
        found[device] = (sum(densities[f"{device}_{g}"] ** 2 for g in fast) if fast else 0 * densities[device],
                         sum(densities[f"{device}_{g}"] ** 2 for g in slow) if slow else 0 * densities[device])
    for device, (fast, slow) in found.items():
        if not (numpy.all(numpy.isfinite(fast)) and numpy.all(numpy.isfinite(slow))):
            raise NoiseError(f"the noise of {device} is not finite")
    return found


def instance(device):
    """Hierarchical instance path of a noise device name, without its type letter."""
    return device.split(".", 1)[1] if "." in device else device


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

def _values(values, what):
    values = numpy.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) == 0 or not numpy.all(numpy.isfinite(values)):
        raise NoiseError(f"{what} must be a non-empty row of finite numbers")
    return values


def _field(header, name, path):
    match = re.search(rf"^{re.escape(name)}:\s*(.*)$", header, re.M)
    if not match:
        raise NoiseError(f"{path}: no '{name}' line")
    return match[1].strip()


# ------------------------------------------------------------------------------
# Sampled operating points
# ------------------------------------------------------------------------------

def sampled(folder, body, held, state, weights, frequency, slow, offsets, extra=None):
    """.noise of a circuit held at each sampled phase, with the held nodes' currents as outputs.

    held is {name: node}, each held by an ideal source at state[name][phase].
    The white output sums each held current weighted by weights[name][phase]
    and is read at frequency; the slow output sums the currents of the nodes
    named in slow and is read at offsets. body must hold a source vin with an
    AC value, the noise input that ngspice asks for. extra(phase) gives more
    control lines to run at each phase. Returns the white and slow
    contributions of each phase and the log.
    """
    weighted = [name for name in held if name in weights]
    lines = []
    for name, node in held.items():
        lines.append(f"vh{name} {node} 0 dc 0")
    lines += _chain("white", "hw", weighted, {name: 0 for name in weighted})
    lines += _chain("slow", "hs", slow, {name: 1 for name in slow})

    # A one-point noise analysis leaves its density plot current, so each
    # frequency gets its own analysis and is written straight away.
    control = []
    count = len(next(iter(state.values())))
    for phase in range(count):
        control += [f"alter vh{name} dc = {state[name][phase]:.9f}" for name in held]
        control += [f"alter @hw{name}[gain] = {weights[name][phase]:.9e}" for name in weighted]
        control += [f"noise v(white) vin lin 1 {frequency:.6e} {frequency:.6e} 1", f"write noise_white_{phase}.raw"]
        for index, offset in enumerate(offsets):
            control += [f"noise v(slow) vin lin 1 {offset:.6e} {offset:.6e} 1", f"write noise_slow_{phase}_{index}.raw"]
        control += extra(phase) if extra else []
    text, _ = spice.run(folder, "noise_sampled", "sampled operating points", body + "\n".join(lines) + "\n",
                        "set filetype=binary\n" + "\n".join(control))

    white, slow = [], []
    for phase in range(count):
        found = contributions(read_noise(folder / f"noise_white_{phase}.raw"))
        white.append({device: float(parts[0][0]) for device, parts in found.items()})
        tables = [contributions(read_noise(folder / f"noise_slow_{phase}_{index}.raw")) for index in range(len(offsets))]
        if any(set(table) != set(tables[0]) for table in tables):
            raise NoiseError(f"phase {phase}: the slow noise tables list different devices")
        slow.append({device: (numpy.array([table[device][0][0] for table in tables]),
                              numpy.array([table[device][1][0] for table in tables])) for device in tables[0]})
    return white, slow, text


def _chain(output, prefix, names, gains):
    """Series CCVSs from output to ground, one a held current."""
    if not names:
        return [f"r{output} {output} 0 1 noisy=0"]
    lines = []
    for index, name in enumerate(names):
        top = output if index == 0 else f"{output}{index}"
        bottom = f"{output}{index + 1}" if index < len(names) - 1 else "0"
        lines.append(f"{prefix}{name} {top} {bottom} vh{name} {gains[name]}")
    return lines
