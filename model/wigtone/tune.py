# ------------------------------------------------------------------------------
# tune.py    Tuning range of every bank code, on transistors
# ------------------------------------------------------------------------------

import sys

from . import loop, spice, waveform

BAND = (2400e6, 2483.5e6)
CODES = range(8)
VTUNE = (0.1, 1.1)

# Each short run starts from the kick near the regulated amplitude, so it
# needs no seed. vg then holds the amplitude that the code's tank gives, so a
# run that lands more than 10% off the regulated amplitude is repeated with vg
# moved towards it.
#
# The frequency runs step at a fixed 10 ps, and the trapezoidal rule's low
# reading is mapped back from that step: the result lies within 0.06 MHz of a
# 0.5 ps run (tt, code 4, vtune 0.6 V).
FREQUENCY_STEP = 10e-12
WINDOW = (8e-9, 20e-9)
TARGET = 0.5
OPEN_LOOP_GAIN = 2.3
TRIES = 4


def kicked_frequency(corner, code, vtune, vg, attempt=0):
    """Frequency and amplitude of a 20 ns run with en high, vg near its regulated value and a kick."""
    parameters = dict(code=code, vtune=vtune, vreference=0.25, seed_level=0, en_start=corner.vdd,
                      enable_at="1", step_at=1, step_ratio=1)
    body = spice.whole_circuit(corner, parameters) + f"{spice.KICK}\n.ic v(xdut.vg)={vg:.6f} v(xdut.vc)={vg:.6f}\n{spice.UNIFORM}"
    step = spice.largest_step(FREQUENCY_STEP)
    # the run's last step is cut short to land on its end, so the run goes
    # five steps past the window
    control = (f"save lp ln\ntran 1p {WINDOW[1] + 5 * step:.4e} 0 {step:.3e}\n"
               "let tank = v(lp) - v(ln)\nset filetype=binary\nwrite WAVES tank")
    name = f"code{code}_vt{int(round(vtune * 10)):02d}_{attempt}"
    _, waves = spice.run(corner.folder, name, f"wigtone tune: code {code}, vtune {vtune}", body, control)
    return frequency_of(waves["time"], waves["tank"], *WINDOW), waveform.mean_peak(waves["time"], waves["tank"], *WINDOW)


def frequency_of(time, tank, start, stop):
    """Tank frequency over the window of a fixed-step trapezoidal run."""
    return waveform.trapezoidal(waveform.frequency(time, tank, start, stop), waveform.uniform_step(time, start, stop))


def near_regulation(corner, code, vtune, vg):
    """Frequency and amplitude of the first kicked run within 10% of the regulated amplitude.

    The second try moves vg by the miss over the typical open-loop gain, and
    later tries by the slope that the last two runs measured.
    """
    tried = []
    for attempt in range(TRIES):
        frequency, peak = kicked_frequency(corner, code, vtune, vg, attempt)
        if abs(peak - TARGET) <= 0.1 * TARGET:
            return frequency, peak
        tried.append((vg, peak))
        slope = OPEN_LOOP_GAIN
        if len(tried) >= 2 and tried[-1][0] != tried[-2][0]:
            measured = (tried[-1][1] - tried[-2][1]) / (tried[-1][0] - tried[-2][0])
            slope = measured if measured > 0 else OPEN_LOOP_GAIN
        vg += (TARGET - peak) / slope
    raise waveform.MeasureError(f"code {code}, vtune {vtune}: {1e3 * peak:.0f} mV after {TRIES} runs, "
                                f"not within 10% of {1e3 * TARGET:.0f} mV")


def margins(frequencies):
    """Band margin of each code: how far its range reaches past both band edges."""
    return {code: min(BAND[0] - low, high - BAND[1]) for code, (low, high) in frequencies.items()}


def best(found):
    return max(found, key=found.get)


def main():
    corner = spice.Corner()
    vg = loop.guess(corner.vdd, devices=corner.devices())

    frequencies = {}
    for code in CODES:
        ends = []
        for vtune in VTUNE:
            frequency, peak = near_regulation(corner, code, vtune, vg)
            print(f"f_code{code}_vt{int(round(vtune * 10)):02d}_mhz = {frequency / 1e6:.3f}")
            print(f"amp_code{code}_vt{int(round(vtune * 10)):02d}_mv = {1e3 * peak:.1f}")
            ends.append(frequency)
        if ends[1] <= ends[0]:
            raise waveform.MeasureError(f"code {code}: frequency does not rise with vtune")
        frequencies[code] = tuple(ends)

    found = margins(frequencies)
    chosen = best(found)
    print(f"best_code = {chosen}")
    print(f"band_margin_mhz = {found[chosen] / 1e6:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, waveform.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
