# ------------------------------------------------------------------------------
# isf.py    Impulse sensitivity by charge injection in transients
# ------------------------------------------------------------------------------

"""The ISF of a node is read as the lasting phase shift that a small charge
injected into it leaves, against an unperturbed run of the same deck.

Each run injects PHASES charges in slots of a fixed spacing, the k-th at phase
2 pi k / PHASES after a rising zero crossing of the tank voltage. The charges
are Gaussian current pulses from a B-source, which sets no breakpoint, so a run
with the source keeps exactly the time grid of the reference run as long as
the step is held by the maximum step and not by the truncation error. The
phase shift then carries no timestep error from differing grids.

The response to each charge settles in a few tank envelopes, except for a slow
part (a gate charge that leaks through the bias resistor) that is fitted as
a + b exp(-t / tau) per charge over every window between charges at once. The
lasting shift of charge k is a_k. The earlier charges have moved the
oscillation by the time charge k goes in, so it lands at its planned phase plus
their shift, and the ISF is resampled onto the planned phases from where the
charges landed.
"""

import concurrent.futures
from pathlib import Path

import numpy

from . import spice, waveform

PHASES = 16
WIDTH = 3e-12
TWO_PI = 2 * numpy.pi


class InjectionError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Zero crossings and phase
# ------------------------------------------------------------------------------

def crossings(time, signal):
    """Rising zero crossings, each from the cubic through the four samples around it.

    A crossing whose cubic has no root between its two middle samples falls
    back to the straight line between them.
    """
    time = numpy.asarray(time, dtype=float)
    signal = numpy.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or len(time) < 4:
        raise InjectionError("time and signal must be equal 1-D arrays of four or more points")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(signal))):
        raise InjectionError("the waveform holds a value that is not finite")
    found = []
    for index in numpy.nonzero((signal[:-1] < 0) & (signal[1:] >= 0))[0]:
        step = time[index + 1] - time[index]
        line = time[index] - signal[index] * step / (signal[index + 1] - signal[index])
        if index < 1 or index + 2 >= len(time):
            found.append(line)
            continue
        around = slice(index - 1, index + 3)
        offset = time[around] - time[index]
        roots = numpy.roots(numpy.polyfit(offset / step, signal[around], 3))
        roots = roots[numpy.abs(roots.imag) < 1e-9].real
        roots = roots[(roots >= 0) & (roots <= 1)]
        found.append(time[index] + roots[0] * step if len(roots) == 1 else line)
    return numpy.array(found)


def plan(edges, start, spacing, count=PHASES):
    """Injection times: slot k begins at start + k spacing, and its charge goes in
    at phase k / count of the first whole cycle in the slot."""
    edges = numpy.asarray(edges, dtype=float)
    times = []
    for slot in range(count):
        cycle = numpy.searchsorted(edges, start + slot * spacing)
        if cycle + 1 >= len(edges):
            raise InjectionError(f"the reference run ends before slot {slot}")
        times.append(edges[cycle] + slot / count * (edges[cycle + 1] - edges[cycle]))
    return numpy.array(times)


def sample(time, vectors, edges, start, stop, count=PHASES):
    """Node voltages at count phases of the cycle, averaged over the cycles in [start, stop]."""
    edges = numpy.asarray(edges, dtype=float)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 4:
        raise InjectionError("fewer than three whole cycles to sample")
    share = numpy.arange(count) / count
    points = (edges[:-1, None] + share[None, :] * numpy.diff(edges)[:, None]).ravel()
    return {name: numpy.interp(points, time, values).reshape(-1, count).mean(axis=0)
            for name, values in vectors.items()}


def shift(reference, perturbed):
    """Phase advance of the perturbed run at each reference crossing, in rad."""
    reference = numpy.asarray(reference, dtype=float)
    perturbed = numpy.asarray(perturbed, dtype=float)
    if len(reference) != len(perturbed):
        raise InjectionError(f"the runs hold {len(reference)} and {len(perturbed)} crossings, "
                             "so a cycle slipped or the oscillation stopped")
    period = numpy.gradient(reference)
    return TWO_PI * (reference - perturbed) / period


# ------------------------------------------------------------------------------
# Injection source
# ------------------------------------------------------------------------------

def source(name, node, times, charge, back="0", width=WIDTH):
    """B-source that puts charge into node, out of back, as a Gaussian pulse at each time."""
    pulses = " + ".join(f"exp(-0.5*((time-{moment:.9e})/{width:.3e})^2)" for moment in times)
    peak = charge / (width * numpy.sqrt(TWO_PI))
    return f"{name} {back} {node} i = {peak:.9e} * ({pulses})\n"


# ------------------------------------------------------------------------------
# Lasting shift of each charge
# ------------------------------------------------------------------------------

def settle(times, at, advance, spacing, lag, taus=None, fixed=None):
    """Lasting phase shift of each charge, the slow time constant and the rms misfit.

    times are the injection times, at and advance the phase advance at each
    reference crossing. Samples from lag after each charge up to the next one
    are fitted at once, with one time constant from the scan taus for every
    charge, or with the time constant of each charge given in fixed.
    """
    times = numpy.asarray(times, dtype=float)
    at = numpy.asarray(at, dtype=float)
    advance = numpy.asarray(advance, dtype=float)
    if taus is None:
        taus = numpy.geomspace(0.5e-9, spacing / 2, 24)
    slot = numpy.searchsorted(times, at, side="right") - 1
    ends = numpy.append(times[1:], times[-1] + spacing)
    use = (slot >= 0) & (at >= times[numpy.maximum(slot, 0)] + lag) & (at < ends[numpy.maximum(slot, 0)])
    if numpy.bincount(slot[use], minlength=len(times)).min() < 4:
        raise InjectionError("a slot holds fewer than four settled cycles; lengthen the spacing")
    at, advance = at[use], advance[use]
    before = times[None, :] <= at[:, None]
    elapsed = numpy.clip(at[:, None] - times[None, :], 0, None)

    candidates = [numpy.asarray(fixed, dtype=float)] if fixed is not None else \
        [numpy.full(len(times), tau) for tau in taus]
    best = None
    for constants in candidates:
        decay = numpy.where(before, numpy.exp(-elapsed / constants[None, :]), 0.0)
        design = numpy.hstack([before.astype(float), decay])
        solution, *_ = numpy.linalg.lstsq(design, advance, rcond=None)
        misfit = float(numpy.sqrt(numpy.mean((design @ solution - advance) ** 2)))
        if best is None or misfit < best[2]:
            best = (solution[:len(times)], float(constants[0]), misfit)
    return best


def areas(times, spacing, reference, perturbed):
    """Area under the amplitude change that each charge leaves, in V s.

    reference and perturbed are the (start, end, peak) of each cycle of the
    two runs (waveform.cycle_peaks), matched cycle by cycle. The area of a
    charge runs over the cycles that end after it and start before the next
    one. Multiplied by 2 pi times the AM-to-FM coefficient, it is the phase
    that the amplitude change adds while it recovers.
    """
    times = numpy.asarray(times, dtype=float)
    starts, ends, base = (numpy.asarray(part, dtype=float) for part in reference)
    moved = numpy.asarray(perturbed[2], dtype=float)
    if len(moved) != len(base):
        raise InjectionError(f"the runs hold {len(base)} and {len(moved)} whole cycles")
    limits = numpy.append(times[1:], times[-1] + spacing)
    found = []
    for start, stop in zip(times, limits):
        inside = (ends > start) & (starts < stop)
        if inside.sum() < 4:
            raise InjectionError("a slot holds fewer than four cycles for its amplitude change")
        found.append(float(numpy.sum((moved[inside] - base[inside]) * (ends[inside] - starts[inside]))))
    return numpy.array(found)


def landed(times, at, advance, width=WIDTH):
    """Phase, in rad from its slot's planned phase, at which each charge lands in
    the perturbed run: the earlier charges have moved the oscillation by the
    advance read just before it."""
    times = numpy.asarray(times, dtype=float)
    before = numpy.searchsorted(at, times - 4 * width) - 1
    if numpy.any(before < 0):
        raise InjectionError("a charge comes before the first crossing")
    return numpy.asarray(advance, dtype=float)[before]


def fourier(theta, values, count=PHASES):
    """Coefficients of the periodic curve of count terms (DC, harmonics up to
    count / 2) through count samples at the phases theta."""
    theta = numpy.asarray(theta, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if theta.shape != values.shape or len(theta) != count:
        raise InjectionError(f"the curve needs {count} samples")
    basis = _basis(theta, count)
    if numpy.linalg.cond(basis) > 1e3:
        raise InjectionError("the charges landed too unevenly over the cycle to resample")
    return numpy.linalg.solve(basis, values)


def evaluate(coefficients, theta):
    return _basis(numpy.asarray(theta, dtype=float), len(coefficients)) @ coefficients


def _basis(theta, count):
    columns = [numpy.ones_like(theta)]
    for order in range(1, count // 2 + 1):
        columns.append(numpy.cos(order * theta))
        if len(columns) < count:
            columns.append(numpy.sin(order * theta))
    return numpy.stack(columns[:count], axis=-1)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def measure(folder, body, probe, saved, injected, lead, spacing, lag, step, check=3, checked=None):
    """ISF of each injected node at PHASES phases from one reference run and one run a node.

    probe is the ngspice expression of the tank voltage, saved the {name:
    node} whose voltages are sampled at the phases, and injected the {name:
    (node, return node, charge)}. A last run puts check times the charge into
    the nodes named in checked, one a slot. The linearity of a node is the
    largest gap between its ISF from the two charges, as a share of its rms.
    """
    stop = lead + PHASES * spacing + 1e-9
    # the pulse spans a few steps, so the charge that the integration delivers
    # does not depend on where the pulse falls on the grid
    width = max(WIDTH, step)
    nodes = list(dict.fromkeys(saved.values()))
    control = (f"save {' '.join(nodes)}\ntran 2p {stop:.6e} 0 {step:.3e}\nlet tank = {probe}\n"
               f"set filetype=binary\nwrite WAVES tank {' '.join(f'v({node})' for node in nodes)}")

    def run(name, sources=""):
        # each run in its own folder, so the node runs can go side by side
        place = Path(folder) / name
        place.mkdir(exist_ok=True)
        _, waves = spice.run(place, name, f"ISF run {name}", body + sources, control)
        missing = [node for node in ["time", "tank"] + nodes if node not in waves]
        if missing:
            raise InjectionError(f"{name}: the run wrote no vector {missing[0]}")
        return waves

    reference = run("isf_reference")
    grid = reference["time"]
    edges = crossings(grid, reference["tank"])
    cycles = waveform.cycle_peaks(grid, reference["tank"])
    times = plan(edges, lead, spacing)

    uniform = numpy.arange(PHASES) * TWO_PI / PHASES

    def settled(name, sources, fixed=None):
        """Lasting shift of each charge and the phase it landed at."""
        waves = run(name, sources)
        if len(waves["time"]) != len(grid) or numpy.any(waves["time"] != grid):
            raise InjectionError(f"{name}: the time grid left the reference grid, so the phase shift "
                                 "would carry timestep error")
        advance = shift(edges, crossings(waves["time"], waves["tank"]))
        steps, tau, misfit = settle(times, edges, advance, spacing, lag, fixed=fixed)
        area = areas(times, spacing, cycles, waveform.cycle_peaks(waves["time"], waves["tank"]))
        return steps, uniform + landed(times, edges, advance, width), tau, misfit, area

    found = {
        "state": sample(grid, {name: reference[node] for name, node in saved.items()}, edges, lead, stop),
        "amplitude": waveform.mean_peak(grid, reference["tank"], lead, stop),
        "frequency": waveform.frequency(grid, reference["tank"], lead, stop),
        "gamma": {}, "misfit": {}, "tau": {}, "area": {},
    }
    curves = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(injected)) as pool:
        runs = {name: pool.submit(settled, f"isf_{name}", source("binj", node, times, charge, back, width))
                for name, (node, back, charge) in injected.items()}
        results = {name: run.result() for name, run in runs.items()}
    for name, (node, back, charge) in injected.items():
        steps, phases, tau, misfit, area = results[name]
        curves[name] = fourier(phases, steps / charge)
        found["gamma"][name] = evaluate(curves[name], uniform)
        found["area"][name] = evaluate(fourier(phases, area / charge), uniform)
        found["misfit"][name] = misfit / charge
        found["tau"][name] = tau

    checked = checked or [list(injected)[slot * len(injected) // PHASES] for slot in range(PHASES)]
    sources = ""
    for name, (node, back, charge) in injected.items():
        slots = [slot for slot, owner in enumerate(checked) if owner == name]
        if slots:
            sources += source(f"bcheck{name}", node, times[slots], check * charge, back, width)
    # each charge keeps the slow time constant of its own node
    steps, phases, _, _, _ = settled("isf_check", sources, [found["tau"][name] for name in checked])
    found["linearity"] = {}
    for slot, name in enumerate(checked):
        gamma = found["gamma"][name]
        expected = evaluate(curves[name], phases[slot:slot + 1])[0]
        deviation = abs(steps[slot] / (check * injected[name][2]) - expected) / numpy.sqrt(numpy.mean(gamma ** 2))
        found["linearity"][name] = max(found["linearity"].get(name, 0.0), float(deviation))
    return found
