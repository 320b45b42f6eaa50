# ------------------------------------------------------------------------------
# frequency.py    Oscillation frequency from block simulations
# ------------------------------------------------------------------------------

"""The tank resonates where the susceptances of the coil and of every block cancel,

    f0 = 1 / (2 pi sqrt(Lp Cd)),   Cd = (sum of the blocks' capacitance per side) / 2

where Lp is the coil's differential parallel inductance at f0. A block whose
capacitance follows the swing is taken at its describing-function value, the
fundamental charge over the fundamental voltage,

    C = (2/pi) integral over 0..pi of C(t) sin^2 t dt,

with the tank nodes at vdd +/- a cos t. The class-C pulses of the pair then
lower the frequency by Groszkowski's shift,

    df/f0 = -1/(2 Q^2) sum over odd n >= 3 of n/(n^2 - 1) (In/I1)^2,

because the differential tank sees only the odd harmonics of the pair's
differential current. The pulses, the tail node and vg come from DC states of
the core at 16 phases of the cycle. The tail node is where the pulses carry the
tail current on average, and vg is where the fundamental of the differential
current gives the regulated amplitude,

    A = R I1 / 2,   I1 = first harmonic of (Id1 - Id2),

R being the tank's differential parallel resistance without the pair.
"""

import numpy

from . import raw, spice

AMPLITUDE = 0.5
PROBE = 2.44e9
TWO_PI = 2 * numpy.pi

ANGLES = numpy.linspace(0, numpy.pi, 9)
PHASES = numpy.arange(16) * TWO_PI / 16
VG_GRID = numpy.round(numpy.arange(0.40, 1.001, 0.05), 3)
TAIL_GRID = numpy.round(numpy.arange(0.05, 0.551, 0.05), 3)


# ------------------------------------------------------------------------------
# Equations
# ------------------------------------------------------------------------------

def describing(values):
    """Describing-function mean of values taken at ANGLES, weighted by sin^2 t."""
    values = _finite(values, ANGLES.shape, "the describing function")
    weights = numpy.sin(ANGLES) ** 2
    return float(numpy.trapezoid(weights * values, ANGLES) / numpy.trapezoid(weights, ANGLES))


def harmonics(current, orders=(1, 3, 5, 7)):
    """Peak amplitudes of the harmonics of one period sampled at PHASES."""
    current = _finite(current, PHASES.shape, "the harmonics")
    return {order: float(2 * abs(numpy.mean(current * numpy.exp(-1j * order * PHASES)))) for order in orders}


def groszkowski(parts, quality):
    """Relative frequency shift of odd current harmonics {n: In} into a tank of the given Q."""
    if parts.get(1, 0) <= 0 or quality <= 0:
        raise ValueError("the fundamental and the tank Q must be positive")
    total = sum(order / (order ** 2 - 1) * (value / parts[1]) ** 2 for order, value in parts.items() if order >= 3)
    return -total / (2 * quality ** 2)


def resonance(inductance, capacitance_per_side):
    return 1 / (TWO_PI * numpy.sqrt(inductance * capacitance_per_side / 2))


def crossing(x, y, target):
    """x where y first crosses target, by linear interpolation between grid points."""
    x, y = numpy.asarray(x, dtype=float), numpy.asarray(y, dtype=float) - target
    for index in range(len(x) - 1):
        if y[index] == 0:
            return float(x[index])
        if y[index] * y[index + 1] < 0:
            return float(x[index] - y[index] * (x[index + 1] - x[index]) / (y[index + 1] - y[index]))
    raise ValueError(f"the curve never reaches {target:g} on its grid")


def _finite(values, shape, what):
    values = numpy.asarray(values, dtype=float)
    if values.shape != shape or not numpy.all(numpy.isfinite(values)):
        raise ValueError(f"{what} needs {shape[0]} finite values")
    return values


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

# AC probes of half a volt on each tank node, in antiphase, over DC levels that
# the including deck drives
PROBES = """vplp  lp   lpdc  dc 0 ac 0.5
vpln  ln   lndc  dc 0 ac 0.5 180
"""

# per-side admittance: the current into lp over the 0.5 V of lp, and the same
# for ln, averaged
SIDE = "let y_side = (i(vpln) - i(vplp)) / 2 / 0.5"


def _deck(corner, body):
    return f".include {corner.header}\n.include {corner.netlist}\n{body}"


def _swing_levels(corner, swing):
    """Tank-node DC levels at each describing angle."""
    return [(corner.vdd + swing * numpy.cos(angle), corner.vdd - swing * numpy.cos(angle)) for angle in ANGLES]


def coil(corner, frequency):
    """Differential parallel inductance and conductance of the coil at frequency."""
    body = f"""vsup  ct   0    {corner.vdd}
vdcp  lpdc 0    {corner.vdd}
vdcn  lndc 0    {corner.vdd}
{PROBES}xcoil lp   ln   ct   coil
.include {spice.BENCHES / 'coil.sp'}
"""
    control = f"""ac lin 1 {frequency} {frequency}
let y = -i(vplp)
let coil_re = real(y)
let coil_im = imag(y)
print coil_re coil_im"""
    text, _ = spice.run(corner.folder, "model_coil", "wigtone model: coil", f".include {corner.header}\n{body}", control)
    conductance, susceptance = spice.measured(text, "coil_re"), spice.measured(text, "coil_im")
    if susceptance >= 0:
        raise spice.SimulationError("the coil does not look inductive at the probe frequency")
    return -1 / (TWO_PI * frequency * susceptance), conductance


def swept_side(corner, name, instances, swing, frequency=PROBE):
    """Describing-function capacitance and mean conductance per side of a block on the tank."""
    body = f"""vsup  vdd  0    {corner.vdd}
vdcp  lpdc 0    {corner.vdd}
vdcn  lndc 0    {corner.vdd}
{PROBES}{instances}
"""
    lines = []
    for index, (high, low) in enumerate(_swing_levels(corner, swing)):
        lines += [f"alter vdcp dc = {high:.6f}", f"alter vdcn dc = {low:.6f}", f"ac lin 1 {frequency} {frequency}",
                  SIDE, f"let s{index}_re = real(y_side)", f"let s{index}_im = imag(y_side)", f"print s{index}_re s{index}_im"]
    text, _ = spice.run(corner.folder, f"model_{name}", f"wigtone model: {name}", _deck(corner, body), "\n".join(lines))
    parts = [_side(text, f"s{index}") for index in range(len(ANGLES))]
    capacitance = describing([part[1] for part in parts]) / (TWO_PI * frequency)
    conductance = describing([part[0] for part in parts])
    return capacitance, conductance


def _side(text, name):
    return spice.measured(text, f"{name}_re"), spice.measured(text, f"{name}_im")


def loads(corner, frequency=PROBE):
    """Capacitance and conductance per side of the detector and the LO buffer, small-signal at rest."""
    instances = f"""viref vdd  iref0 0
iiref iref0 iref 20u
ven   en   0    {corner.vdd}
vref  vref 0    0.25
xdet  lp   ln   vdd  vref vfb  vset idet vdd  0  wt_detector
xbuf  lp   ln   lop  lon  ibuf vdd  0             wt_buffer
xbias iref en   ipre idet iota ibuf itune vdd 0   wt_bias
rtune vdd  itune 50k
rpre  ipre 0    1meg
rota  iota vdd  100k
cfb   vfb  0    0.1p
cset  vset 0    0.1p
clop  lop  0    0.3p
clon  lon  0    0.3p
"""
    return swept_side(corner, "loads", instances, 0.0, frequency)


# ------------------------------------------------------------------------------
# Core
# ------------------------------------------------------------------------------

def _core_fixture(corner):
    """The core held at one phase of the cycle: tank nodes, gates and tail at DC
    levels set by the phase source, each gate and the tail through an inductor
    that is open at the LO."""
    return f"""vsup  vdd  0    {corner.vdd}
ven   en   0    {corner.vdd}
vpre  ipre 0    {corner.vdd}
vvg   vg   0    0.6
vamp  amp  0    {AMPLITUDE / 2}
vgate gamp 0    0.2
vph   phase 0   0
blp   lpdc 0    v = {corner.vdd} + v(amp) * cos(v(phase))
bln   lndc 0    v = {corner.vdd} - v(amp) * cos(v(phase))
{PROBES}bgp   gpdc 0    v = v(vg) - v(gamp) * cos(v(phase))
bgn   gndc 0    v = v(vg) + v(gamp) * cos(v(phase))
lgp   gpdc xcore.gp   1
lgn   gndc xcore.gn   1
vtl   tldc 0    0.25
ltl   tldc xcore.tail 1
xcore lp   ln   vg   vg   0    vdd  ipre en   vdd  0   wt_core
"""


def gate_ratio(corner, vg):
    """Share of the tank swing that reaches the opposite gate through Cc, at rest."""
    body = _core_fixture(corner).replace("lgp   gpdc xcore.gp   1\nlgn   gndc xcore.gn   1\n", "")
    control = f"""alter vvg dc = {vg}
alter vph dc = {numpy.pi / 2}
ac lin 1 {PROBE} {PROBE}
let ratio = abs(v(xcore.gp) / v(ln))
print ratio"""
    text, _ = spice.run(corner.folder, "model_gate", "wigtone model: gate swing", _deck(corner, body), control)
    ratio = spice.measured(text, "ratio")
    if not 0 < ratio < 1:
        raise spice.SimulationError(f"gate swing ratio {ratio:g} is not between 0 and 1")
    return ratio


def core_states(corner, gate):
    """Pair and tail currents over one cycle at every vg and tail level of the grids."""
    lines = [f"alter vgate dc = {gate * AMPLITUDE / 2:.6f}"]
    for vg_index, vg in enumerate(VG_GRID):
        for tail_index, tail in enumerate(TAIL_GRID):
            lines += [f"alter vvg dc = {vg}", f"alter vtl dc = {tail}",
                      f"dc vph 0 {PHASES[-1] + 1e-6:.6f} {PHASES[1]:.6f}",
                      "let id1 = -i(vplp)", "let id2 = -i(vpln)", "let hold = i(ltl)", "settype notype id1 id2 hold",
                      f"write model_state_{vg_index}_{tail_index}.raw id1 id2 hold"]
    spice.run(corner.folder, "model_states", "wigtone model: core states", _deck(corner, _core_fixture(corner)),
              "set filetype=binary\n" + "\n".join(lines))
    states = {}
    for vg_index, vg in enumerate(VG_GRID):
        for tail_index, tail in enumerate(TAIL_GRID):
            vectors = raw.read(corner.folder / f"model_state_{vg_index}_{tail_index}.raw")
            if any(len(vectors.get(name, [])) != len(PHASES) for name in ("id1", "id2", "hold")):
                raise spice.SimulationError(f"core state at vg {vg} and tail {tail} lacks a phase")
            states[vg, tail] = vectors
    return states


def operating_point(states, resistance):
    """vg, tail node and differential current harmonics at the regulated amplitude.

    At each vg the tail node is where the holding inductor carries no mean
    current. The amplitude at that point is R I1 / 2.
    """
    found = []
    for vg in VG_GRID:
        residual = [numpy.mean(states[vg, tail]["hold"]) for tail in TAIL_GRID]
        try:
            tail = crossing(TAIL_GRID, residual, 0.0)
        except ValueError:
            continue
        below = max(t for t in TAIL_GRID if t <= tail)
        above = min(t for t in TAIL_GRID if t >= tail)
        share = 0.0 if above == below else (tail - below) / (above - below)
        current = {key: (1 - share) * states[vg, below][key] + share * states[vg, above][key] for key in ("id1", "id2")}
        parts = harmonics(current["id1"] - current["id2"])
        found.append((vg, tail, parts, float(numpy.mean(current["id1"] + current["id2"]))))
    if len(found) < 2:
        raise ValueError("the tail node balances at fewer than two vg levels")

    amplitudes = [resistance * parts[1] / 2 for _, _, parts, _ in found]
    vg = crossing([entry[0] for entry in found], amplitudes, AMPLITUDE)
    low = max((entry for entry in found if entry[0] <= vg), key=lambda entry: entry[0])
    high = min((entry for entry in found if entry[0] >= vg), key=lambda entry: entry[0])
    share = 0.0 if high[0] == low[0] else (vg - low[0]) / (high[0] - low[0])
    tail = (1 - share) * low[1] + share * high[1]
    parts = {order: (1 - share) * low[2][order] + share * high[2][order] for order in low[2]}
    current = (1 - share) * low[3] + share * high[3]
    return vg, tail, parts, current


def core_side(corner, vg, tail, gate, frequency=PROBE):
    """Describing-function capacitance per side of the core at its operating point."""
    lines = [f"alter vvg dc = {vg:.6f}", f"alter vtl dc = {tail:.6f}", f"alter vgate dc = {gate * AMPLITUDE / 2:.6f}"]
    for index, angle in enumerate(ANGLES):
        lines += [f"alter vph dc = {angle:.6f}", f"ac lin 1 {frequency} {frequency}", SIDE,
                  f"let s{index}_re = real(y_side)", f"let s{index}_im = imag(y_side)", f"print s{index}_re s{index}_im"]
    text, _ = spice.run(corner.folder, "model_core", "wigtone model: core", _deck(corner, _core_fixture(corner)),
                        "\n".join(lines))
    parts = [_side(text, f"s{index}") for index in range(len(ANGLES))]
    return describing([part[1] for part in parts]) / (TWO_PI * frequency)


# ------------------------------------------------------------------------------
# Whole tank
# ------------------------------------------------------------------------------

def wire_loads():
    """Estimated wire capacitance on each tank node, read from the top level."""
    found = {}
    for line in (spice.ROOT / "ip" / "wigtone.sp").read_text().split("\n"):
        words = line.split()
        if len(words) == 4 and words[0].lower().startswith("c") and words[1] in ("lp", "ln"):
            found[words[1]] = _value(words[3])
    if set(found) != {"lp", "ln"}:
        raise ValueError("the top level holds no wire load on lp and ln")
    return (found["lp"] + found["ln"]) / 2


def _value(word):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    word = word.lower()
    return float(word[:-1]) * scale[word[-1]] if word[-1] in scale else float(word)


def bank_code(corner, code):
    """The bank with its pins set to code."""
    bits = [(code >> bit) & 1 for bit in range(3)]
    return "".join(f"vb{bit} b{bit} 0 {bits[bit] * corner.vdd}\n" for bit in range(3)) + "xbank lp ln b0 b1 b2 vdd 0 wt_bank"


def tuning_port(corner, vtune):
    """The varactor on the taps of the tuning port, with the port's own bias
    mirror from a 20 uA iref and the other mirror outputs loaded."""
    return f"""vvt   vtune 0    {vtune}
iiref vdd   iref 20u
ven   en    0    {corner.vdd}
xbtn  iref  en   bpre bdet bota bbuf itune vdd 0 wt_bias
rbpre bpre  0    1meg
rbdet bdet  0    100k
rbota vdd   bota 100k
rbbuf bbuf  0    10k
xtune vtune itune t0 t1 t2 t3 t4 t5 vdd 0 wt_tune
xvar  lp    ln   t0 t1 t2 t3 t4 t5 vdd wt_varactor"""


def tuning_curves(corner, predicted, codes=range(8), vtunes=numpy.round(numpy.arange(0.1, 1.101, 0.1), 3)):
    """Model frequency at each code and vtune, with the core, loads, wiring,
    coil and harmonic shift of one predict() held, and only the bank's and
    the varactor's describing-function capacitance swept."""
    swing = AMPLITUDE / 2
    fixed = 1e-15 * (predicted["c_core_ff"] + predicted["c_loads_ff"] + predicted["c_wire_ff"])
    inductance = 1e-9 * predicted["l_coil_nh"]
    shift = predicted["harmonic_shift_pct"] / 100
    banks = {}
    for code in codes:
        banks[code] = swept_side(corner, f"curve_bank{code}", bank_code(corner, code), swing)[0]
    varactors = {vtune: swept_side(corner, f"curve_vt{round(1e3 * vtune):04d}", tuning_port(corner, vtune), swing)[0]
                 for vtune in vtunes}
    return {(code, vtune): resonance(inductance, fixed + banks[code] + varactors[vtune]) * (1 + shift)
            for code in codes for vtune in vtunes}


def predict(corner, code, vtune):
    """The model's frequency and the figures it rests on, at one code and vtune."""
    bank = bank_code(corner, code)
    varactor = tuning_port(corner, vtune)
    swing = AMPLITUDE / 2

    c_bank, g_bank = swept_side(corner, "bank", bank, swing)
    c_var, g_var = swept_side(corner, "varactor", varactor, swing)
    c_loads, g_loads = loads(corner)
    c_wire = wire_loads()
    inductance, g_coil = coil(corner, PROBE)

    # parallel resistance of the tank without the pair, differential
    resistance = 1 / (g_coil + (g_bank + g_var + g_loads) / 2)
    gate = gate_ratio(corner, 0.65)
    states = core_states(corner, gate)
    vg, tail, parts, current = operating_point(states, resistance)
    c_core = core_side(corner, vg, tail, gate)

    total = c_bank + c_var + c_loads + c_wire + c_core
    linear = resonance(inductance, total)
    inductance, g_coil = coil(corner, linear)
    linear = resonance(inductance, total)
    quality = resistance * TWO_PI * linear * total / 2
    shift = groszkowski({order: value for order, value in parts.items() if order % 2}, quality)
    return {
        "f_model_mhz": linear * (1 + shift) / 1e6,
        "f_linear_mhz": linear / 1e6,
        "harmonic_shift_pct": 100 * shift,
        "tank_q": quality,
        "tank_r_ohm": resistance,
        "vg_model_mv": 1e3 * vg,
        "tail_model_mv": 1e3 * tail,
        "pair_current_ma": 1e3 * current,
        "c_bank_ff": 1e15 * c_bank,
        "c_varactor_ff": 1e15 * c_var,
        "c_core_ff": 1e15 * c_core,
        "c_loads_ff": 1e15 * c_loads,
        "c_wire_ff": 1e15 * c_wire,
        "l_coil_nh": 1e9 * inductance,
    }
