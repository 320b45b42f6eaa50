# ------------------------------------------------------------------------------
# pn.py    Phase-noise estimate of the whole circuit
# ------------------------------------------------------------------------------

import concurrent.futures
import re
import sys
import time

import numpy

from . import frequency, isf, loop, phase_noise, raw, spice, tune, waveform

TWO_PI = 2 * numpy.pi

START_CODE = 4
START_VTUNE = 0.6
VREF = 0.25
OFFSETS = (1e5, 1e6)
# the offsets of the datasheet's curve, which hold OFFSETS
CURVE = (1e4, 1e5, 1e6, 1e7)

# Extra parallel conductance a side that the kit's RF model (rfmode=1) gives
# the six varactor slices beyond the quasi-static model, with each slice made
# of single-finger devices, whose gates are contacted finger by finger as a
# drawn varactor's would be: 1.116, 1.055 and 1.144 mS at tt, ss_cold and
# ff_hot, each slice at its lossiest tap (make rfmode, 2026-12-24 at 11:00
# UTC, schematic). The largest is taken at every corner. Transients keep
# rfmode=0, so the loss enters only here, as the thermal noise of a
# conductance on each tank node.
RF_LOSS = 1.144e-3
BOLTZMANN = 1.380649e-23

NOTE = ("note: the pn figures are a model estimate (ISF by charge injection, quasi-static .noise at "
        "sampled operating points, slow nodes as FM), since ngspice has no periodic noise analysis; "
        "the vtune source noise is the PLL's and is left out")

# ------------------------------------------------------------------------------
# Transient settings
# ------------------------------------------------------------------------------

# The step is held at its maximum with truncation control out of the way, so a
# run with an injected charge keeps the time grid of the reference run.
STEP = 8e-12

LEAD = 40e-9
SPACING = 20e-9
LAG = 6e-9
CHECK = 3

# injected node, return node and charge
INJECTED = {
    "tank": ("lp", "0", 5e-15),
    "tail": ("xdut.xcore.tail", "0", 10e-15),
    # a gate charge moves the pulses exponentially, so it stays small
    "gate": ("xdut.xcore.gp", "0", 2e-15),
}
# in blocks, so that no charge follows one of a node with a slower recovery
CHECKED = ["tank"] * 6 + ["tail"] * 5 + ["gate"] * 5

HELD = {"lp": "lp", "ln": "ln", "tail": "xdut.xcore.tail", "gp": "xdut.xcore.gp", "gn": "xdut.xcore.gn",
        "vg": "xdut.vg", "vc": "xdut.vc"}
# the OTA inputs as well, for the loop's regulated point
SAVED = dict(HELD, vfb="xdut.vfb", vset="xdut.vset")
WEIGHTED = ("lp", "ln", "tail", "gp", "gn")
# the core's nodes between the OTA output and vg, whose devices count in the loop term
LOOP_FILTER = {"vc", "nz1", "nz2", "nz3"}
SLOW = ("tail", "gp", "gn")

AMFM_STEP = 0.012
AMFM_STOP = 60e-9
AMFM_WINDOW = (30e-9, 60e-9)
# the pair runs read a frequency, which the trapezoidal rule maps back from
# this fixed step (tune.frequency_of)
AMFM_TIME_STEP = 10e-12
AMFM_TRIES = 3

# The coefficient falls by about 1.2% for each 1% of amplitude at tt and
# ff_hot, so a pair is kept only within 3% of the regulated amplitude.
NEAR = 0.03

SWEEP = (0.1, 0.3, 0.5, 0.7, 0.9, 1.1)
REFINE = 0.1
MILLIVOLT = 1e-3

SQUEG_AMPLITUDE = 0.04
SQUEG_TAIL = 0.01
SQUEG_STOP = 20e-9
SMALL_MARGIN = 2.0
MARGIN_CAP = 1000.0

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------


def kicked(corner, code, vtune, vg):
    """Whole circuit with en high from t = 0, vg held at its regulated value and a kick.

    vg is held by a source rather than set once, because the slow loop would
    otherwise move it by a few microvolts after each injected charge and add a
    phase ramp to the reading. The loop crosses far below the offset, and its
    own noise is the separate loop term.
    """
    parameters = dict(code=code, vtune=vtune, vreference=VREF, seed_level=0, en_start=corner.vdd,
                      enable_at="1", step_at=1, step_ratio=1)
    return (spice.whole_circuit(corner, parameters) + f"{spice.KICK}\nvhold xdut.vg 0 dc {vg:.6f}\n"
            f"vholdc xdut.vc 0 dc {vg:.6f}\n{spice.UNIFORM}")


def pins(corner, code, vtune):
    """Whole circuit on ideal pins with the mixer load, for the DC decks. The
    bench resistors are noiseless, because their noise is not the IP's.

    At ss_cold the operating point from zero starts on a singular matrix in
    the detector's dividers, so every node gets a shunt of 1 Tohm.
    """
    bits = [(code >> bit) & 1 for bit in range(3)]
    return f""".include {corner.header}
.options rshunt=1e12
.include {corner.netlist}
.include {spice.ROOT / 'ip' / 'wigtone.sp'}
.include {spice.BENCHES / 'coil.sp'}
.include {spice.BENCHES / 'mixer_quad.sp'}
vsup  vdd  0    {corner.vdd}
iiref vdd  iref 20u
riref vdd  iref 1meg noisy=0
vvref vref 0    {VREF}
ven   en   0    {corner.vdd}
vb0   b0   0    {bits[0] * corner.vdd}
vb1   b1   0    {bits[1] * corner.vdd}
vb2   b2   0    {bits[2] * corner.vdd}
vvt   vtn  0    {vtune}
vmb   vmb  0    0.75
vmc   vmc  0    0.3
xmix  lop  lon  vmb  vmc  mixer_quad
xdut  lp   ln   vdd  lop  lon  en   b0   b1   b2   vtn  vref iref vdd 0 wigtone
vin   nin  0    dc 0 ac 1
rin   nin  0    1k noisy=0
"""


def regulated(corner, code, vtune, name):
    """vg, amplitude and supply power (W) at the steady loop's balance point for this code and vtune."""
    vg, _, figures = loop.find(corner, name, code=code, vtune=vtune)
    return vg, figures["amplitude"], 1e-3 * figures["power_mw"]


# ------------------------------------------------------------------------------
# ISF
# ------------------------------------------------------------------------------


def measure_isf(corner, code, vtune, vg):
    return isf.measure(corner.folder, kicked(corner, code, vtune, vg), "v(lp) - v(ln)", SAVED, INJECTED, LEAD,
                       SPACING, LAG, spice.largest_step(STEP), CHECK, CHECKED)


def node_isf(gamma):
    """ISF of every held node. ln and gn follow from lp and gp by the circuit's
    symmetry, and vg is a slow node whose noise is the loop term."""
    half = isf.PHASES // 2
    return {"lp": gamma["tank"], "ln": numpy.roll(gamma["tank"], -half), "tail": gamma["tail"],
            "gp": gamma["gate"], "gn": numpy.roll(gamma["gate"], -half), "vg": numpy.zeros(isf.PHASES),
            "vc": numpy.zeros(isf.PHASES)}


# ------------------------------------------------------------------------------
# Bank code
# ------------------------------------------------------------------------------


def select_code(ranges):
    """The code that the tune bench picks from each code's (low, high) frequency, and its band margin."""
    if not ranges:
        raise waveform.MeasureError("no bank code was measured")
    for code, (low, high) in ranges.items():
        if not high > low:
            raise waveform.MeasureError(f"code {code}: frequency does not rise with vtune")
    found = tune.margins(ranges)
    chosen = tune.best(found)
    return chosen, found[chosen]


def bank_code(corner, vg):
    """Code and band margin by the tune bench's own runs, from the same start vg."""
    ranges = {code: tuple(tune.near_regulation(corner, code, vtune, vg)[0] for vtune in tune.VTUNE)
              for code in tune.CODES}
    return select_code(ranges)


# ------------------------------------------------------------------------------
# AM-to-FM pairs
# ------------------------------------------------------------------------------


def pair_figures(down, up, target):
    """AM-to-FM coefficient, frequency at the target amplitude, dA/dvg and mean
    amplitude of one pair of runs, each given as (frequency, amplitude).

    The frequency is carried to the target amplitude along the pair's own
    coefficient, since a 3% amplitude miss at 125 MHz/V moves it by 2 MHz.
    """
    values = numpy.array([*down, *up, target], dtype=float)
    if not numpy.all(numpy.isfinite(values)) or numpy.any(values <= 0):
        raise waveform.MeasureError("a pair run gave no positive frequency and amplitude")
    (f_low, a_low), (f_high, a_high) = down, up
    if a_high - a_low < 1e-3:
        raise waveform.MeasureError("the amplitude does not rise with vg")
    coefficient = (f_high - f_low) / (a_high - a_low)
    amplitude = (a_high + a_low) / 2
    tuned = (f_high + f_low) / 2 + coefficient * (target - amplitude)
    return {"coefficient": coefficient, "frequency": tuned,
            "plant": (a_high - a_low) / (2 * AMFM_STEP), "amplitude": amplitude}


def aimed(vg, amplitude, plant, target):
    """vg that brings the amplitude to the target along the slope dA/dvg."""
    if not plant > 0:
        raise waveform.MeasureError("the amplitude does not rise with vg")
    return vg + (target - amplitude) / plant


def amfm_pair(corner, code, vtune, vg, target, attempt=0):
    """Figures of one pair of runs with vg held AMFM_STEP either side of vg.

    The step moves the amplitude by about 5%, as vref moved by 5% would
    through the loop.
    """
    step = spice.largest_step(AMFM_TIME_STEP)

    def run(sign, side):
        name = f"amfm_c{code}_vt{round(1e3 * vtune):04d}_{attempt}_{side}"
        control = (f"save lp ln\ntran 2p {AMFM_STOP + 5 * step:.6e} 0 {step:.3e}\nlet tank = v(lp) - v(ln)\n"
                   "set filetype=binary\nwrite WAVES tank")
        _, waves = spice.run(corner.folder, name, f"wigtone pn: {name}",
                             kicked(corner, code, vtune, vg + sign * AMFM_STEP), control)
        if "tank" not in waves:
            raise waveform.MeasureError(f"{name} wrote no tank voltage")
        return (tune.frequency_of(waves["time"], waves["tank"], *AMFM_WINDOW),
                waveform.mean_peak(waves["time"], waves["tank"], *AMFM_WINDOW))

    # the two runs side by side, each in its own ngspice process
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        futures = [pool.submit(run, -1, "down"), pool.submit(run, 1, "up")]
        found = [future.result() for future in futures]
    try:
        return pair_figures(*found, target)
    except waveform.MeasureError as error:
        raise waveform.MeasureError(f"code {code}, vtune {vtune:.3f} V: {error}") from None


def amfm_point(corner, code, vtune, vg, target):
    """Pair figures within NEAR of the target amplitude, and the vg aimed at it.

    A pair that lands further off is repeated with vg moved along its own
    slope, up to AMFM_TRIES pairs in all.
    """
    for attempt in range(AMFM_TRIES):
        figures = amfm_pair(corner, code, vtune, vg, target, attempt)
        vg = aimed(vg, figures["amplitude"], figures["plant"], target)
        if abs(figures["amplitude"] - target) <= NEAR * target:
            return dict(figures, vg=vg)
    raise waveform.MeasureError(f"code {code}, vtune {vtune:.3f} V: {1e3 * figures['amplitude']:.0f} mV after "
                                f"{AMFM_TRIES} pairs, not within {100 * NEAR:.0f}% of {1e3 * target:.0f} mV")


# ------------------------------------------------------------------------------
# Band
# ------------------------------------------------------------------------------


def band_edges(vtunes, frequencies):
    """vtune at the low and high band edge, by linear interpolation of the frequency over vtune."""
    vtunes, frequencies = _curve(vtunes, frequencies)
    if numpy.any(numpy.diff(frequencies) <= 0):
        raise waveform.MeasureError("the frequency does not rise with vtune")
    for edge in tune.BAND:
        if not frequencies[0] <= edge <= frequencies[-1]:
            raise waveform.MeasureError(
                f"the sweep from {vtunes[0]:.3f} to {vtunes[-1]:.3f} V spans {frequencies[0] / 1e6:.1f} to "
                f"{frequencies[-1] / 1e6:.1f} MHz and does not cross {edge / 1e6:g} MHz")
    return tuple(float(numpy.interp(edge, frequencies, vtunes)) for edge in tune.BAND)


def in_band(vtunes, values, low, high):
    """The points strictly between low and high with both edges added, and
    the values there, interpolated linearly at the edges."""
    vtunes, values = _curve(vtunes, values)
    if not vtunes[0] <= low < high <= vtunes[-1]:
        raise waveform.MeasureError(f"the band edges {low:.3f} and {high:.3f} V are out of order or "
                                    "outside the sweep")
    inside = (vtunes > low) & (vtunes < high)
    points = numpy.concatenate(([low], vtunes[inside], [high]))
    return points, numpy.interp(points, vtunes, values)


def largest(vtunes, values):
    """vtune and value of the entry of largest magnitude, sign kept."""
    vtunes, values = _curve(vtunes, values)
    index = int(numpy.argmax(numpy.abs(values)))
    return float(vtunes[index]), float(values[index])


def worst(points):
    """Band edges, and the vtune and value of the AM-to-FM coefficient of
    largest magnitude between them, from {vtune: pair figures}."""
    vtunes = sorted(points)
    low, high = band_edges(vtunes, [points[vtune]["frequency"] for vtune in vtunes])
    vtune, value = largest(*in_band(vtunes, [points[vtune]["coefficient"] for vtune in vtunes], low, high))
    return low, high, vtune, value


def refinement(measured, centre, span=tune.VTUNE):
    """The points REFINE either side of centre, to the millivolt, that lie in span and are not measured yet."""
    found = []
    for vtune in (centre - REFINE, centre + REFINE):
        vtune = round(vtune, 3)
        inside = span[0] - MILLIVOLT / 2 <= vtune <= span[1] + MILLIVOLT / 2
        if inside and all(abs(vtune - done) >= MILLIVOLT / 2 for done in measured):
            found.append(vtune)
    return found


def kvco(tuned):
    """Steepest secant of the frequency over vtune, and each secant, from {vtune: frequency}."""
    vtunes = sorted(tuned)
    if len(vtunes) < 2:
        raise waveform.MeasureError("Kvco needs two or more points")
    slopes = [(tuned[high] - tuned[low]) / (high - low) for low, high in zip(vtunes[:-1], vtunes[1:])]
    if min(slopes) <= 0:
        raise waveform.MeasureError("the frequency does not rise with vtune")
    return max(slopes), slopes


def _curve(vtunes, values):
    vtunes = numpy.asarray(vtunes, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if vtunes.ndim != 1 or vtunes.shape != values.shape or len(vtunes) < 2:
        raise waveform.MeasureError("vtune and values must be equal rows of two or more points")
    if not (numpy.all(numpy.isfinite(vtunes)) and numpy.all(numpy.isfinite(values))):
        raise waveform.MeasureError("a vtune or value is not finite")
    if numpy.any(numpy.diff(vtunes) <= 0):
        raise waveform.MeasureError("vtune does not rise from point to point")
    return vtunes, values


# ------------------------------------------------------------------------------
# Sweep
# ------------------------------------------------------------------------------


def start_vg(aimed_vgs, vtune):
    """vg to start a point from, on the line through the aimed vg of the two
    measured points that bracket vtune, or of the two nearest beyond them."""
    if not aimed_vgs:
        raise waveform.MeasureError("no measured point to start from")
    vtunes = sorted(aimed_vgs)
    if len(vtunes) == 1:
        return aimed_vgs[vtunes[0]]
    index = min(max(int(numpy.searchsorted(vtunes, vtune)), 1), len(vtunes) - 1)
    low, high = vtunes[index - 1], vtunes[index]
    return aimed_vgs[low] + (aimed_vgs[high] - aimed_vgs[low]) * (vtune - low) / (high - low)


def amfm_sweep(corner, code, vg, target):
    """Pair figures at each vtune of SWEEP, then at REFINE either side of the
    largest coefficient inside the band.

    Each point starts from the vg that its neighbours aimed at the target, so
    that the pairs follow the regulated amplitude along the sweep and are
    seldom repeated.
    """
    points = {}

    def measure(vtune):
        start = start_vg({done: figures["vg"] for done, figures in points.items()}, vtune) if points else vg
        figures = amfm_point(corner, code, vtune, start, target)
        points[vtune] = figures
        label = f"vt{round(1e3 * vtune):04d}"
        print(f"amfm_{label}_mhz_per_v = {figures['coefficient'] / 1e6:.2f}")
        print(f"f_{label}_mhz = {figures['frequency'] / 1e6:.3f}")
        print(f"amp_{label}_mv = {1e3 * figures['amplitude']:.1f}")

    for vtune in SWEEP:
        measure(vtune)

    _, _, centre, _ = worst(points)
    for vtune in refinement(points, centre):
        measure(vtune)
    return points


# ------------------------------------------------------------------------------
# Core devices
# ------------------------------------------------------------------------------


def core_devices(netlist_text):
    """{instance: (kind, first, second)} of the core's devices, with the two nodes
    that each one's noise current joins (drain and source of a MOS)."""
    text = re.sub(r"\n\+", " ", netlist_text.lower())
    block = re.search(r"^\.subckt\s+wt_core\b(.*?)^\.ends", text, re.M | re.S)
    if not block:
        raise spice.SimulationError("the netlist holds no wt_core")
    found = {}
    for line in block[1].split("\n")[1:]:
        words = [word for word in line.split("*")[0].split() if "=" not in word]
        if len(words) < 3 or words[0].startswith("."):
            continue
        if "mos" in words[-1] and len(words) >= 6:
            found[words[0]] = ("mos", words[1], words[3])
        else:
            found[words[0]] = ("passive", words[1], words[2])
    if not found:
        raise spice.SimulationError("wt_core lists no device")
    return found


def group(device, core):
    """The term a noise device belongs to: tank, pair, tail, gate, loop or reference.

    Every device outside the core loads the tank. In the core, the pair joins
    a tank node to the tail, the tail devices and capacitor sit on the tail
    node, the gate network (bias resistors and coupling capacitors, whose
    models hold a series resistance) on the gates, the loop filter on the OTA
    output vc, and the rest is the reference branch, whose noise reaches the
    tail through the mirror.
    """
    path = phase_noise.instance(device)
    if not path.startswith("xdut.xcore."):
        return "tank"
    kind, *nodes = core.get(path.split(".")[2], ("", "", ""))
    nodes = set(nodes)
    if nodes & LOOP_FILTER:
        return "loop"
    if kind == "mos" and nodes & {"lp", "ln"} and "tail" in nodes:
        return "pair"
    if "tail" in nodes:
        return "tail"
    if nodes & {"gp", "gn"}:
        return "gate"
    return "reference"


# ------------------------------------------------------------------------------
# Sampled noise
# ------------------------------------------------------------------------------


def sampled_noise(corner, code, vtune, state, gammas, phases, frequency_hz):
    """White noise weighted by the whole ISF and by its phase part alone, slow
    noise at the sampled phases, the tail node's capacitance and the tail
    mirror's current.

    The coil is coupled to the held tank nodes through DC blocks, so it carries
    no current at the held DC levels and only its noise reaches them. The
    phase-part output is a second chain of the held currents, run at each
    phase after the whole-ISF one.
    """
    body = pins(corner, code, vtune) + "xcoil cl   cn   vdd  coil\ncbp   lp   cl   1\ncbn   ln   cn   1\n"
    body += "\n".join(phase_noise._chain("phased", "hq", list(WEIGHTED), {name: 0 for name in WEIGHTED})) + "\n"

    def extra(phase):
        return [f"alter @hq{name}[gain] = {phases[name][phase]:.9e}" for name in WEIGHTED] + [
                f"noise v(phased) vin lin 1 {frequency_hz:.6e} {frequency_hz:.6e} 1", f"write noise_phased_{phase}.raw",
                "alter @vhtail[acmag] = 1", "ac lin 1 100meg 100meg",
                f"let ct_{phase} = -imag(i(vhtail)) / (2 * pi * 100e6)", f"print ct_{phase}",
                "alter @vhtail[acmag] = 0", "op", f"let mirror_{phase} = -i(vhlp) - i(vhln) - i(vhtail)",
                f"print mirror_{phase}"]

    weights = {name: gammas[name] for name in WEIGHTED}
    white, slow, text = phase_noise.sampled(corner.folder, body, HELD, state, weights, frequency_hz, SLOW,
                                            OFFSETS, extra)
    capacitance = numpy.array([spice.measured(text, f"ct_{phase}") for phase in range(isf.PHASES)])
    mirror = numpy.array([spice.measured(text, f"mirror_{phase}") for phase in range(isf.PHASES)])
    if numpy.any(capacitance <= 0) or numpy.mean(mirror) <= 0:
        raise phase_noise.NoiseError("the tail node shows no capacitance or the mirror no current")
    phased = []
    for phase in range(isf.PHASES):
        found = phase_noise.contributions(phase_noise.read_noise(corner.folder / f"noise_phased_{phase}.raw"))
        phased.append({device: float(parts[0][0]) for device, parts in found.items()})
    return white, phased, slow, float(capacitance.mean()), float(mirror.mean())


def rf_tank_term(gammas, temperature, offset):
    """White phase noise at offset of RF_LOSS on each tank node, through the tank ISF."""
    current = 4 * BOLTZMANN * (temperature + 273.15) * RF_LOSS
    return phase_noise.white(gammas["lp"] ** 2 * current + gammas["ln"] ** 2 * current, offset)


def power_law(values, offsets, offset):
    """The value at offset on the power law through values at the two offsets."""
    values = numpy.asarray(values, dtype=float)
    if numpy.any(values < 0) or len(values) != 2:
        raise phase_noise.NoiseError("a power law needs two values that are not negative")
    if numpy.any(values == 0):
        return 0.0
    slope = numpy.log(values[1] / values[0]) / numpy.log(offsets[1] / offsets[0])
    return float(values[1] * (offset / offsets[1]) ** slope)


def phase_parts(gammas, areas, conversion):
    """The phase part of each node's ISF: the whole ISF less the phase that
    the amplitude change adds through the AM-to-FM coefficient while it
    recovers, 2 pi k times the area of the amplitude change per charge."""
    half = isf.PHASES // 2
    amplitude = {"lp": areas["tank"], "ln": numpy.roll(areas["tank"], -half), "tail": areas["tail"],
                 "gp": areas["gate"], "gn": numpy.roll(areas["gate"], -half)}
    return {name: gammas[name] - TWO_PI * conversion * amplitude[name] if name in amplitude else gammas[name]
            for name in gammas}


# ------------------------------------------------------------------------------
# Varactor bias network
# ------------------------------------------------------------------------------

TAPS = 6
TAP_STEP = 0.01


def tap_sensitivities(slopes, frequency_hz, inductance):
    """df/dV of each tap, in Hz/V, from the slope dC/dV of each slice's
    capacitance a side: the tank's differential capacitance is C = 1 / (w^2 L),
    a slice moves it by half its per-side change, and df/dC = -f / (2 C)."""
    slopes = numpy.asarray(slopes, dtype=float)
    if slopes.ndim != 1 or not len(slopes) or not numpy.all(numpy.isfinite(slopes)):
        raise phase_noise.NoiseError("the slice slopes must be a row of finite numbers")
    if not (frequency_hz > 0 and inductance > 0):
        raise phase_noise.NoiseError("the frequency and the inductance must be positive")
    differential = 1 / ((TWO_PI * frequency_hz) ** 2 * inductance)
    return -frequency_hz / (2 * differential) * slopes / 2


def bias_network(corner, code, vtune, amplitude, frequency_hz, offsets=OFFSETS):
    """Phase noise of the varactor bias network at offsets, and the tap
    levels, sensitivities and noise.

    The taps' noise is summed through each tap's df/dV in one output, so the
    noise that the taps share (the servo's) adds in amplitude and each tap's
    own in power. The tank nodes sit at their mean level, vdd, and the slices'
    slopes are the describing-function average over the regulated swing.
    """
    body = pins(corner, code, vtune) + f"vhlp  lp   0    {corner.vdd}\nvhln  ln   0    {corner.vdd}\n"
    control = "op\n" + "\n".join(f"let tap_{index} = v(xdut.t{index})\nprint tap_{index}" for index in range(TAPS))
    text, _ = spice.run(corner.folder, "pn_taps", "wigtone pn: varactor tap levels", body, control)
    levels = [spice.measured(text, f"tap_{index}") for index in range(TAPS)]

    slopes = []
    for index in range(TAPS):
        sides = []
        for sign in (-1, 1):
            moved = [level + (sign * TAP_STEP if tap == index else 0) for tap, level in enumerate(levels)]
            sources = "".join(f"vt{tap} t{tap} 0 {level:.6f}\n" for tap, level in enumerate(moved))
            instances = sources + "xvar lp ln t0 t1 t2 t3 t4 t5 vdd wt_varactor"
            sides.append(frequency.swept_side(corner, f"tap{index}_{'up' if sign > 0 else 'down'}", instances,
                                              amplitude / 2)[0])
        slopes.append((sides[1] - sides[0]) / (2 * TAP_STEP))
    inductance, _ = frequency.coil(corner, frequency_hz)
    gains = tap_sensitivities(slopes, frequency_hz, inductance)

    chain = "".join(f"esum{index} sum{index} {'sum' + str(index + 1) if index < TAPS - 1 else '0'} xdut.t{index} 0 "
                    f"{gains[index]:.6e}\n" for index in range(TAPS))
    lines = []
    for index, offset in enumerate(offsets):
        lines += [f"noise v(sum0) vin lin 1 {offset:.6e} {offset:.6e} 1", f"let sum_{index} = onoise_spectrum",
                  f"print sum_{index}"]
    for index in range(TAPS):
        lines += [f"noise v(xdut.t{index}) vin lin 1 {OFFSETS[-1]:.6e} {OFFSETS[-1]:.6e} 1",
                  f"let tapnoise_{index} = onoise_spectrum", f"print tapnoise_{index}"]
    text, _ = spice.run(corner.folder, "pn_network", "wigtone pn: varactor bias network noise", body + chain,
                        "\n".join(lines))
    density = numpy.array([spice.measured(text, f"sum_{index}") for index in range(len(offsets))])
    taps = [spice.measured(text, f"tapnoise_{index}") for index in range(TAPS)]
    if numpy.any(density <= 0) or min(taps) <= 0:
        raise phase_noise.NoiseError("the bias network shows no noise")
    term = numpy.array([phase_noise.modulation(1.0, value ** 2, offset) for value, offset in zip(density, offsets)])
    return term, {"levels": levels, "gains": gains, "taps": taps}


def rppd_check(corner):
    """Thermal noise of one rppd in .noise against 4kT/R."""
    body = f""".include {corner.header}
vin   nin  0    dc 0 ac 1
rin   nin  0    1k noisy=0
vr1   r1   0    0.3
vr2   r2   0    0
xr    r1   r2   0    rppd w=0.5u l=15u
hout  out  0    vr2  1
"""
    control = "op\nlet rppd_ohm = 0.3 / abs(i(vr1))\nprint rppd_ohm\nnoise v(out) vin lin 1 1e9 1e9 1\nwrite pn_rppd.raw"
    text, _ = spice.run(corner.folder, "pn_rppd", "wigtone pn: rppd thermal noise", body, control)
    found = phase_noise.contributions(phase_noise.read_noise(corner.folder / "pn_rppd.raw"))
    resistor = [parts[0][0] for device, parts in found.items() if phase_noise.instance(device).startswith("xr.")]
    if len(resistor) != 1:
        raise phase_noise.NoiseError("the rppd is missing from its noise table")
    return resistor[0] / (4 * BOLTZMANN * (corner.temp + 273.15) / spice.measured(text, "rppd_ohm"))


# ------------------------------------------------------------------------------
# Loop noise
# ------------------------------------------------------------------------------


def loop_noise(corner, code, vtune, state, amplitude, core, offsets=OFFSETS):
    """Open-loop noise at vg from the loop's blocks, and the loop's forward gain
    from the differential amplitude to vg, at offsets.

    The tank nodes sit at the regulated single-ended peak, where the detector's
    followers charge their hold node. The OTA inputs and vg are held at their
    means in the oscillating run through inductors that are open at the
    offsets, so the OTA works at its regulated point and not at a rail. The
    forward gain is the detector's, from the tank nodes to the OTA input with
    vg held, times the OTA's, from a current into vfb, because a step of the
    held tank nodes also reaches vg through the gate network, which an
    amplitude change does not.
    """
    peak = corner.vdd + amplitude / 2
    levels = {name: float(numpy.mean(state[name])) for name in ("vg", "vfb", "vset")}
    body = pins(corner, code, vtune) + f"vhlp  lp   0    dc {peak:.6f} ac 0.5\nvhln  ln   0    dc {peak:.6f} ac 0.5\n"
    body += "iprobe 0   xdut.vfb dc 0 ac 1u\n"
    for name in ("vfb", "vset"):
        body += f"lforce{name} xdut.{name} force{name} 100\nvforce{name} force{name} 0 {levels[name]:.6f}\n"
    hold = f"lforcevg xdut.vg forcevg 100\nvforcevg forcevg 0 {levels['vg']:.6f}\n"

    control = ["alter @iprobe[acmag] = 0"]
    for index, offset in enumerate(offsets):
        control += [f"ac lin 1 {offset:.6e} {offset:.6e}",
                    f"let detector_re_{index} = real(v(xdut.vfb) - v(xdut.vset))",
                    f"let detector_im_{index} = imag(v(xdut.vfb) - v(xdut.vset))",
                    f"print detector_re_{index} detector_im_{index}"]
    control += ["alter @vhlp[acmag] = 0", "alter @vhln[acmag] = 0", "alter @iprobe[acmag] = 1u"]
    for index, offset in enumerate(offsets):
        point = f"lin 1 {offset:.6e} {offset:.6e}"
        control += [f"noise v(xdut.vg) vin {point} 1", f"write pn_loop_{index}.raw", f"ac {point}",
                    f"let amplifier_re_{index} = real(v(xdut.vg) / (v(xdut.vfb) - v(xdut.vset)))",
                    f"let amplifier_im_{index} = imag(v(xdut.vg) / (v(xdut.vfb) - v(xdut.vset)))",
                    f"print amplifier_re_{index} amplifier_im_{index}"]
    # the detector gain needs vg at AC ground, so it runs with vg held
    text, _ = spice.run(corner.folder, "pn_loop", "wigtone pn: loop noise at the regulated point", body + hold,
                        "\n".join(control))
    gains, _ = spice.run(corner.folder, "pn_detector", "wigtone pn: detector gain with vg held",
                         body + f"vhold xdut.vg 0 dc {levels['vg']:.6f}\n", "\n".join(control[:1 + 4 * len(offsets)]))

    white, flick, forward = [], [], []
    for index in range(len(offsets)):
        found = phase_noise.contributions(phase_noise.read_noise(corner.folder / f"pn_loop_{index}.raw"))
        loop = [parts for device, parts in found.items() if group(device, core) in ("tank", "loop")
                and phase_noise.instance(device).startswith("xdut.")]
        if not loop:
            raise phase_noise.NoiseError("no device of the loop shows in the vg noise")
        white.append(sum(parts[0][0] for parts in loop))
        flick.append(sum(parts[1][0] for parts in loop))
        detector = spice.measured(gains, f"detector_re_{index}") + 1j * spice.measured(gains, f"detector_im_{index}")
        amplifier = spice.measured(text, f"amplifier_re_{index}") + 1j * spice.measured(text, f"amplifier_im_{index}")
        if detector.real <= 0:
            raise spice.SimulationError("the detector output does not rise with the amplitude")
        forward.append(detector * amplifier)
    return numpy.array(white), numpy.array(flick), numpy.array(forward)


# ------------------------------------------------------------------------------
# Squegging
# ------------------------------------------------------------------------------


def squegging(corner, vg, amplitude, tail, frequency_hz):
    """Tank resistance, dI1/dA and dIn/dv of the core driven at its tank nodes
    with its tail node held, at the operating point and one step off in each."""
    cases = [(amplitude, tail), ((1 + SQUEG_AMPLITUDE) * amplitude, tail), (amplitude, tail + SQUEG_TAIL)]
    body = f".include {corner.header}\n.include {corner.netlist}\nvsup  vdd  0    {corner.vdd}\n"
    for index, (swing, level) in enumerate(cases):
        body += f"""vp{index}   lp{index}  0    dc {corner.vdd} sin({corner.vdd} {swing / 2:.6f} {frequency_hz:.6e})
vn{index}   ln{index}  0    dc {corner.vdd} sin({corner.vdd} {-swing / 2:.6f} {frequency_hz:.6e})
vg{index}   vg{index}  0    {vg:.6f}
vt{index}   xs{index}.tail 0 {level:.6f}
xs{index}   lp{index}  ln{index}  vg{index}  vg{index}  0  vdd  vdd  vdd  vdd  0  wt_core
"""
    currents = " ".join(f"i(vp{index}) i(vn{index}) i(vt{index})" for index in range(len(cases)))
    control = f"tran 2p {SQUEG_STOP:.6e} 0 {STEP:.3e}\nset filetype=binary\nwrite WAVES {currents}"
    _, waves = spice.run(corner.folder, "pn_squeg", "wigtone pn: driven core", body + spice.UNIFORM, control)

    # the last ten whole cycles
    keep = waves["time"] >= SQUEG_STOP - 10 / frequency_hz
    moment = waves["time"][keep]
    span = moment[-1] - moment[0]
    fundamental, net = [], []
    for index in range(len(cases)):
        names = [f"i(vp{index})", f"i(vn{index})", f"i(vt{index})"]
        missing = [name for name in names if name not in waves]
        if missing:
            raise waveform.MeasureError(f"the driven core run wrote no vector {missing[0]}")
        # a source's current flows into its positive node, so this is the
        # current that the core drives into the tank
        drive = (waves[names[0]][keep] - waves[names[1]][keep]) / 2
        fundamental.append(2 * numpy.trapezoid(drive * numpy.sin(2 * numpy.pi * frequency_hz * moment), moment) / span)
        net.append(numpy.trapezoid(waves[names[2]][keep], moment) / span)
    if fundamental[0] <= 0:
        raise waveform.MeasureError("the driven pair shows no negative resistance")
    return {
        "resistance": amplitude / fundamental[0],
        "gain_slope": (fundamental[1] - fundamental[0]) / (SQUEG_AMPLITUDE * amplitude),
        "tail_slope": (net[2] - net[0]) / SQUEG_TAIL,
    }


# ------------------------------------------------------------------------------
# Combination
# ------------------------------------------------------------------------------


def isf_terms(white, slow, gammas, core):
    """White ISF terms by group at the last offset, and the slow ISF terms of
    the pair, tail, gate and reference branch at each offset.

    Every slow current into the tail node goes through the tail ISF, the
    reference branch's included, whose noise reaches the tail through the
    mirror. Each slow term is (white part, 1/f part) at each offset, the white
    part being the baseband noise at the offset that the mirror's pole keeps
    from the sampled carrier term.
    """
    offsets = numpy.array(OFFSETS)
    white_by = {name: numpy.zeros(isf.PHASES) for name in ("tank", "pair", "tail", "gate")}
    for phase, found in enumerate(white):
        for device, value in found.items():
            kind = group(device, core)
            if kind in white_by:
                white_by[kind][phase] += value
    terms = {name: phase_noise.white(values, offsets[-1]) for name, values in white_by.items()}

    per_device = {}
    for phase, found in enumerate(slow):
        for device, parts in found.items():
            per_device.setdefault(device, []).append(parts)
    flicker = {name: numpy.zeros(len(offsets)) for name in ("pair", "tail", "gate")}
    reference = [numpy.zeros(len(offsets)), numpy.zeros(len(offsets))]
    zero = numpy.zeros(isf.PHASES)
    for device, parts in per_device.items():
        if len(parts) != isf.PHASES:
            raise phase_noise.NoiseError(f"{device} is missing at some sampled phases")
        kind = group(device, core)
        fast = numpy.array([part[0] for part in parts])
        flick = numpy.array([part[1] for part in parts])
        if kind == "reference":
            for index, offset in enumerate(offsets):
                reference[0][index] += phase_noise.flicker(gammas["tail"], fast[:, index], offset)
                reference[1][index] += phase_noise.flicker(gammas["tail"], flick[:, index], offset)
        elif kind in flicker:
            _, first, second = core[phase_noise.instance(device).split(".")[2]]
            gamma = gammas.get(second, zero) - gammas.get(first, zero)
            flicker[kind] += [phase_noise.flicker(gamma, flick[:, index], offset)
                              for index, offset in enumerate(offsets)]
    return terms, flicker, reference


def main():
    started = time.time()
    corner = spice.Corner()
    print(NOTE)
    offsets = numpy.array(OFFSETS)

    # bank code, as the tune bench picks it
    vg, regulated_amplitude, power = regulated(corner, START_CODE, START_VTUNE, "pn_start")
    print(f"pn_start_regulated_mv = {1e3 * regulated_amplitude:.2f}")
    code, margin = bank_code(corner, vg)
    print(f"pn_code = {code}")
    print(f"pn_band_margin_mhz = {margin / 1e6:.3f}")

    # AM-to-FM and Kvco over the band
    points = amfm_sweep(corner, code, vg, regulated_amplitude)
    low, high, vtune, conversion = worst(points)
    vtune = round(vtune, 3)
    print(f"pn_vtune_low_v = {low:.3f}")
    print(f"pn_vtune_high_v = {high:.3f}")
    print(f"amfm_vtune_v = {vtune:.3f}")
    print(f"amfm_mhz_per_v = {conversion / 1e6:.2f}")
    print(f"amfm_abs_mhz_per_v = {abs(conversion) / 1e6:.2f}")
    measured = sorted(points)
    band_vtunes, band_frequencies = in_band(measured, [points[done]["frequency"] for done in measured], low, high)
    steepest, _ = kvco(dict(zip(band_vtunes, band_frequencies)))
    print(f"kvco_mhz_per_v = {steepest / 1e6:.1f}")
    print(f"kvco_mean_mhz_per_v = {(tune.BAND[1] - tune.BAND[0]) / (high - low) / 1e6:.1f}")
    plant = float(numpy.interp(vtune, measured, [points[done]["plant"] for done in measured]))
    print(f"plant_gain_vv = {plant:.3f}")

    # regulated point at the worst vtune
    if (code, vtune) != (START_CODE, START_VTUNE):
        vg, regulated_amplitude, power = regulated(corner, code, vtune, "pn_worst")
    print(f"pn_vg_mv = {1e3 * vg:.2f}")
    print(f"pn_regulated_mv = {1e3 * regulated_amplitude:.2f}")

    # ISF
    found = measure_isf(corner, code, vtune, vg)
    amplitude, frequency_hz = found["amplitude"], found["frequency"]
    tail_level = float(numpy.mean(found["state"]["tail"]))
    gammas = node_isf(found["gamma"])
    print(f"pn_amp_mv = {1e3 * amplitude:.2f}")
    print(f"pn_f_mhz = {frequency_hz / 1e6:.3f}")
    print(f"pn_tail_mv = {1e3 * tail_level:.2f}")
    for name, values in found["gamma"].items():
        rms = numpy.sqrt(numpy.mean(values ** 2))
        print(f"isf_{name}_rms_rad_per_pc = {1e-12 * rms:.4f}")
        print(f"isf_{name}_dc_rad_per_pc = {1e-12 * numpy.mean(values):.4f}")
        print(f"isf_{name}_misfit_pct = {100 * found['misfit'][name] / rms:.3f}")
        print(f"isf_{name}_tau_ns = {1e9 * found['tau'][name]:.2f}")
    for name, value in found["linearity"].items():
        print(f"isf_{name}_linearity_pct = {100 * value:.2f}")

    # device and tank noise
    ratio = rppd_check(corner)
    print(f"rppd_noise_ratio = {ratio:.3f}")
    if not 0.9 < ratio < 1.1:
        raise phase_noise.NoiseError(f"rppd gives {ratio:.3f} of 4kT/R in .noise, so no noise figure is trusted")
    core = core_devices(corner.netlist.read_text())
    phases = phase_parts(gammas, found["area"], conversion)
    white, phased, slow, tail_capacitance, tail_current = sampled_noise(corner, code, vtune, found["state"], gammas,
                                                                        phases, frequency_hz)
    terms, flicker, reference = isf_terms(white, slow, gammas, core)
    phase_terms, phase_flicker, phase_reference = isf_terms(phased, slow, phases, core)
    print(f"pn_tail_ma = {1e3 * tail_current:.3f}")

    # slow nodes, at the offsets of the curve as well
    loop_white, loop_flicker, forward = loop_noise(corner, code, vtune, found["state"], amplitude, core, CURVE)
    loop_gain = -forward * plant
    shaping = plant ** 2 / numpy.abs(1 + loop_gain) ** 2
    at = {offset: CURVE.index(offset) for offset in OFFSETS}
    print(f"loop_gain_1mhz = {abs(loop_gain[at[1e6]]):.4f}")
    print(f"loop_vg_nv_rthz = {1e9 * numpy.sqrt(loop_white[at[1e6]] + loop_flicker[at[1e6]]):.2f}")

    def fm(psd):
        return numpy.array([phase_noise.modulation(conversion, value, offset) for value, offset in zip(psd, CURVE)])

    loop = fm(shaping * (loop_white + loop_flicker))
    network, taps = bias_network(corner, code, vtune, amplitude, frequency_hz, CURVE)
    for index in range(TAPS):
        print(f"tap{index}_v = {taps['levels'][index]:.4f}")
        print(f"tap{index}_mhz_per_v = {taps['gains'][index] / 1e6:.2f}")
        print(f"tap{index}_nv_rthz = {1e9 * taps['taps'][index]:.3f}")
    print(f"kvco_slices_mhz_per_v = {sum(taps['gains']) / 1e6:.1f}")

    # the varactor loss that only the kit's RF model shows, as white current
    # noise on each tank node through the tank ISF
    rf_loss = rf_tank_term(gammas, corner.temp, offsets[-1])
    phase_rf_loss = rf_tank_term(phases, corner.temp, offsets[-1])

    white_total = sum(terms.values())
    isf_flicker = sum(flicker.values())
    tailref = reference[0] + reference[1]
    total = white_total + rf_loss + isf_flicker[-1] + tailref[-1] + loop[at[1e6]] + network[at[1e6]]
    parts = {
        "tank": (terms["tank"], phase_terms["tank"]),
        "pair": (terms["pair"] + flicker["pair"][-1], phase_terms["pair"] + phase_flicker["pair"][-1]),
        "tail": (terms["tail"] + flicker["tail"][-1], phase_terms["tail"] + phase_flicker["tail"][-1]),
        "gate": (terms["gate"] + flicker["gate"][-1], phase_terms["gate"] + phase_flicker["gate"][-1]),
        "tailref": (tailref[-1], phase_reference[0][-1] + phase_reference[1][-1]),
        "rfloss": (rf_loss, phase_rf_loss),
    }
    for name, (whole, phase) in parts.items():
        print(f"pn_{name}_dbc = {phase_noise.dbc(whole):.2f}")
        print(f"pn_{name}_phase_dbc = {phase_noise.dbc(phase):.2f}")
        if whole > phase:
            print(f"pn_{name}_amplitude_dbc = {phase_noise.dbc(whole - phase):.2f}")
    print(f"pn_isf_flicker_dbc = {phase_noise.dbc(isf_flicker[-1]):.2f}")
    print(f"pn_loop_dbc = {phase_noise.dbc(loop[at[1e6]]):.2f}")
    print(f"pn_network_dbc = {phase_noise.dbc(network[at[1e6]]):.2f}")
    phase_total = sum(phase for _, phase in parts.values())
    print(f"pn_phase_1mhz_dbc = {phase_noise.dbc(phase_total):.2f}")
    print(f"pn_1mhz_dbc = {phase_noise.dbc(total):.2f}")
    print(f"pn_power_mw = {1e3 * power:.3f}")
    print(f"fom_db = {phase_noise.figure_of_merit(phase_noise.dbc(total), frequency_hz, 1e6, power):.2f}")

    # 1/f^3 corner, between the parts driven by 1/f noise and by white noise.
    # The loop term is left out, because the loop shapes it near its crossover.
    cubic = isf_flicker + reference[1]
    square = (white_total + rf_loss) * (offsets[-1] / offsets) ** 2 + reference[0]
    print(f"corner_1f3_khz = {phase_noise.corner(cubic, square, offsets) / 1e3:.1f}")

    # Curve from 10 kHz to 10 MHz. The loop and network terms are computed at
    # each offset; the ISF terms follow the power law of each part between
    # the two sampled offsets, the white parts as 1/f^2.
    for offset in CURVE:
        label = f"{offset / 1e3:g}k"
        whites = (white_total + rf_loss) * (offsets[-1] / offset) ** 2
        slow = sum(power_law(part, offsets, offset) for part in (isf_flicker, reference[0], reference[1]))
        figures = {"white": whites, "slow": slow, "loop": loop[CURVE.index(offset)],
                   "network": network[CURVE.index(offset)]}
        for name, value in figures.items():
            print(f"curve_{label}_{name}_dbc = {phase_noise.dbc(value):.2f}")
        print(f"curve_{label}_dbc = {phase_noise.dbc(sum(figures.values())):.2f}")

    # squegging
    shape = squegging(corner, vg, amplitude, tail_level, frequency_hz)
    inductance, _ = frequency.coil(corner, frequency_hz)
    tank_capacitance = 1 / ((2 * numpy.pi * frequency_hz) ** 2 * inductance)
    bound = phase_noise.squegging_bound(shape["resistance"], tank_capacitance, shape["gain_slope"],
                                        shape["tail_slope"])
    margin = bound / tail_capacitance
    print(f"tank_r_ohm = {shape['resistance']:.1f}")
    print(f"tail_cap_pf = {1e12 * tail_capacitance:.3f}")
    if numpy.isfinite(bound):
        print(f"tail_cap_bound_pf = {1e12 * bound:.3f}")
    else:
        print("note: the pair's fundamental grows less than the tank loss with the amplitude, so no tail "
              f"capacitance squegs; the margin is printed as {MARGIN_CAP:g}")
    print(f"squeg_margin = {min(margin, MARGIN_CAP):.2f}")
    if margin < SMALL_MARGIN:
        print(f"warning: the squegging margin {margin:.2f} is below {SMALL_MARGIN:g}, so the tail capacitor "
              "is close to the bound where the envelope oscillates")
    print(f"pn_wall_s = {time.time() - started:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, waveform.MeasureError, isf.InjectionError, phase_noise.NoiseError,
            raw.RawError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
