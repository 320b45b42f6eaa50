# ------------------------------------------------------------------------------
# waveform.py    Envelope, frequency and step measures of tank waveforms
# ------------------------------------------------------------------------------

import numpy


class MeasureError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Cycles
# ------------------------------------------------------------------------------

def rising_crossings(time, signal, level=0.0):
    """Times at which the signal rises through level, by linear interpolation."""
    time, signal = _checked(time, signal)
    above = signal >= level
    index = numpy.nonzero(~above[:-1] & above[1:])[0]
    share = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + share * (time[index + 1] - time[index])


def cycle_peaks(time, signal):
    """Per cycle between rising zero crossings: (start, end, peak), peak = (max - min) / 2.

    Each extreme is refined by the sinusoid of the cycle's own period through
    its sample and the two neighbours, because a transient keeps only ten to
    forty points a cycle. A parabola there reads a peak that depends on where
    the samples fall, which shows as false ripple of 0.1 to 0.2% at 30 to 40 ps
    steps.
    """
    time, signal = _checked(time, signal)
    edges = rising_crossings(time, signal)
    if len(edges) < 2:
        raise MeasureError("fewer than two rising zero crossings, so no whole cycle")
    cycle = numpy.searchsorted(edges, time, side="right") - 1
    inside = (cycle >= 0) & (cycle < len(edges) - 1)
    index = numpy.nonzero(inside)[0]
    cycle = cycle[inside]
    counts = numpy.bincount(cycle, minlength=len(edges) - 1)
    if not (counts >= 3).any():
        raise MeasureError("no cycle holds three samples")

    omega = 2 * numpy.pi / numpy.diff(edges)
    highest = _refined(time, signal, _last_of_each(cycle, index, signal[index]), omega, 1)
    lowest = _refined(time, signal, _last_of_each(cycle, index, -signal[index]), omega, -1)
    used = numpy.nonzero(counts >= 3)[0]
    peaks = (highest[used] - lowest[used]) / 2
    return edges[used], edges[used + 1], peaks


def _last_of_each(cycle, index, value):
    """Sample index of the largest value in each cycle, for cycles 0 to cycle.max()."""
    order = numpy.lexsort((value, cycle))
    last = numpy.nonzero(numpy.diff(cycle[order], append=cycle[order][-1] + 1))[0]
    found = numpy.zeros(cycle.max() + 1, dtype=int)
    found[cycle[order][last]] = index[order][last]
    return found


def _refined(time, signal, index, omega, sign):
    """Extreme of c + a cos(w t) + b sin(w t) through each sample and its
    neighbours, w being the angular frequency of the sample's cycle; the
    sample itself where the fitted extreme lies outside the three samples."""
    omega = omega[:len(index)]
    index = numpy.clip(index, 1, len(signal) - 2)
    offsets = numpy.stack([time[index - 1], time[index], time[index + 1]], axis=1) - time[index][:, None]
    angles = omega[:, None] * offsets
    basis = numpy.stack([numpy.ones_like(angles), numpy.cos(angles), numpy.sin(angles)], axis=2)
    values = numpy.stack([signal[index - 1], signal[index], signal[index + 1]], axis=1)
    middle = signal[index]
    with numpy.errstate(divide="ignore", invalid="ignore"):
        usable = numpy.abs(numpy.linalg.det(basis)) > 1e-12
        solved = numpy.zeros((len(index), 3))
        if usable.any():
            solved[usable] = numpy.linalg.solve(basis[usable], values[usable][:, :, None])[:, :, 0]
        level, cosine, sine = solved.T
        vertex = numpy.arctan2(sign * sine, sign * cosine) / omega
        value = level + sign * numpy.hypot(cosine, sine)
    usable &= (vertex >= offsets[:, 0]) & (vertex <= offsets[:, 2]) & numpy.isfinite(value)
    return numpy.where(usable, value, middle)


# ------------------------------------------------------------------------------
# Window figures
# ------------------------------------------------------------------------------

def mean_peak(time, signal, start, stop):
    """Mean differential peak of the whole cycles inside [start, stop]."""
    starts, ends, peaks = cycle_peaks(time, signal)
    inside = (starts >= start) & (ends <= stop)
    if inside.sum() < 3:
        raise MeasureError(f"fewer than three whole cycles between {start:g} and {stop:g} s")
    return float(peaks[inside].mean())


def frequency(time, signal, start, stop):
    edges = rising_crossings(time, signal)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 3:
        raise MeasureError(f"fewer than three rising crossings between {start:g} and {stop:g} s")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def uniform_step(time, start, stop, tolerance=1e-3):
    """The time step inside [start, stop], which must be one fixed step."""
    time = numpy.asarray(time, dtype=float)
    inside = time[(time >= start) & (time <= stop)]
    if len(inside) < 3:
        raise MeasureError(f"fewer than three samples between {start:g} and {stop:g} s")
    steps = numpy.diff(inside)
    step = float(numpy.median(steps))
    if step <= 0 or numpy.max(numpy.abs(steps - step)) > tolerance * step:
        raise MeasureError(f"the time step between {start:g} and {stop:g} s is not uniform "
                           f"({1e12 * steps.min():.3g} to {1e12 * steps.max():.3g} ps)")
    return step


def trapezoidal(frequency, step):
    """Frequency of an LC tank whose trapezoidal integration at a fixed step
    reads the given frequency. The rule maps s to (2/h) tanh(s h/2), so a
    resonance at w is read at (2/h) atan(w h/2), low by (w h)^2/12."""
    phase = numpy.pi * frequency * step
    if not 0 < phase < numpy.pi / 2:
        raise MeasureError(f"a frequency of {frequency:g} Hz at a {step:g} s step has no trapezoidal original")
    return float(numpy.tan(phase) / (numpy.pi * step))


def harmonic(time, signal, fundamental, order, start, stop):
    """Peak amplitude of one harmonic over the whole cycles inside the window."""
    time, signal = _checked(time, signal)
    cycles = int((stop - start) * fundamental)
    if cycles < 2:
        raise MeasureError("the window holds fewer than two cycles")
    stop = start + cycles / fundamental
    keep = (time >= start) & (time <= stop)
    # four samples a period of the harmonic, which a trapezoidal sum over
    # whole cycles of a fixed step still integrates closely
    if keep.sum() < 4 * order * cycles:
        raise MeasureError("too few samples for the harmonic")
    t, v = time[keep], signal[keep] - signal[keep].mean()
    phase = numpy.exp(-2j * numpy.pi * order * fundamental * t)
    return float(2 * abs(numpy.trapezoid(v * phase, t)) / (t[-1] - t[0]))


def time_mean(time, signal, start, stop):
    """Mean over [start, stop] weighted by time, since a transient's steps are uneven."""
    time, signal = _checked(time, signal)
    slack = 1e-9 * (time[-1] - time[0])
    if start < time[0] - slack or stop > time[-1] + slack or stop <= start:
        raise MeasureError(f"the window {start:g} to {stop:g} s is not inside the run")
    start, stop = max(start, time[0]), min(stop, time[-1])
    grid = numpy.union1d(time[(time > start) & (time < stop)], [start, stop])
    return float(numpy.trapezoid(numpy.interp(grid, time, signal), grid) / (stop - start))


def crossing_time(time, signal, level, after=0.0):
    """First time after 'after' at which the signal rises through level."""
    edges = rising_crossings(time, signal, level)
    edges = edges[edges >= after]
    if not len(edges):
        raise MeasureError(f"the signal never rises through {level:g} after {after:g} s")
    return float(edges[0])


# ------------------------------------------------------------------------------
# Envelope figures
# ------------------------------------------------------------------------------

def settle_time(time, signal, start, final_window, band=0.10):
    """Time from start until the envelope last lies outside final +/- band.

    The final value is the mean peak over the last final_window seconds. A
    cycle counts as outside when its peak is, and it ends the count at its end.
    """
    starts, ends, peaks = cycle_peaks(time, signal)
    stop = time[-1]
    final = mean_peak(time, signal, stop - final_window, stop)
    outside = numpy.abs(peaks - final) > band * final
    if not outside.any():
        raise MeasureError("the envelope never lies outside the band, so the start is missing")
    if outside[-1]:
        raise MeasureError("the envelope is still outside the band at the end of the run")
    return float(ends[numpy.nonzero(outside)[0][-1]] - start), final


def first_dip(peaks, final, rise=0.25):
    """Lowest cycle peak after the envelope's first maximum.

    The maximum is sought from the first cycle at rise times the final value
    on, so the seed's noise before the start cannot pose as one.
    """
    peaks = numpy.asarray(peaks, dtype=float)
    if not final > 0 or not numpy.all(numpy.isfinite(peaks)):
        raise MeasureError("the envelope or its final value is not usable")
    above = numpy.nonzero(peaks >= rise * final)[0]
    if not len(above):
        raise MeasureError(f"the envelope never reaches {rise:g} of its final value")
    rest = peaks[above[0]:]
    falling = numpy.nonzero(numpy.diff(rest) < 0)[0]
    first = falling[0] if len(falling) else len(rest) - 1
    return float(rest[first:].min())


def step_response(time, signal, step, end, before=500e-9, final_window=200e-9):
    """Overshoot, ripple and drift of the envelope around one step at 'step'.

    initial is the mean peak over the 'before' window ahead of the step, final
    the mean over final_window before 'end'. Overshoot is (peak - final) /
    (final - initial) in percent, where peak is the extreme after the step in
    the step's own direction. Ripple is the peak-to-peak envelope over the
    'before' window as a share of its mean, and drift the change of the
    envelope across that window as a share of the step, both in percent.
    tail_drift is the same change over the 'before' window that ends at 'end',
    so a window too short for the loop shows. tau is the time from the step
    until the envelope, averaged over nine cycles, first covers 63.2% of the
    change: the loop's time constant where the response is first order.
    """
    starts, ends, peaks = cycle_peaks(time, signal)
    ahead = (starts >= step - before) & (ends <= step)
    after = (starts >= step) & (ends <= end)
    if ahead.sum() < 10 or after.sum() < 10:
        raise MeasureError("too few cycles before or after the step")
    initial = peaks[ahead].mean()
    final = mean_peak(time, signal, end - final_window, end)
    change = final - initial
    if abs(change) < 1e-3 * initial:
        raise MeasureError("the envelope did not move with the step")
    extreme = peaks[after].max() if change > 0 else peaks[after].min()
    tail = (starts >= end - before) & (ends <= end)
    if tail.sum() < 10:
        raise MeasureError("too few cycles at the end of the step's window")
    covered = numpy.convolve((peaks[after] - initial) / change, numpy.ones(9) / 9, mode="valid")
    reached = numpy.nonzero(covered >= 1 - numpy.exp(-1))[0]
    if not len(reached):
        raise MeasureError("the envelope never covers 63% of the step")
    return {
        "overshoot_pct": float(100 * (extreme - final) / change),
        "ripple_pct": float(100 * numpy.ptp(peaks[ahead]) / initial),
        "drift_pct": float(100 * abs(_drift(peaks[ahead])) / abs(change)),
        "tail_drift_pct": float(100 * abs(_drift(peaks[tail])) / abs(change)),
        "tau": float(ends[after][reached[0] + 8] - step),
        "initial": float(initial),
        "final": float(final),
    }


def _drift(peaks):
    """Mean of the last tenth of the peaks less the mean of the first tenth."""
    tenth = max(3, len(peaks) // 10)
    return peaks[-tenth:].mean() - peaks[:tenth].mean()


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

def _checked(time, signal):
    time = numpy.asarray(time, dtype=float)
    signal = numpy.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or len(time) < 3:
        raise MeasureError("time and signal must be equal 1-D arrays of three or more points")
    if not numpy.all(numpy.isfinite(time)) or not numpy.all(numpy.isfinite(signal)):
        raise MeasureError("the waveform holds a value that is not finite")
    if numpy.any(numpy.diff(time) <= 0):
        raise MeasureError("time does not rise")
    return time, signal
