# ------------------------------------------------------------------------------
# model.py    Model frequency against one transistor transient
# ------------------------------------------------------------------------------

import sys

from . import frequency, loop, spice, tune, waveform

CODE = 4
VTUNE = 0.6


def main():
    corner = spice.Corner()
    predicted = frequency.predict(corner, CODE, VTUNE)
    for name, value in predicted.items():
        print(f"{name} = {value:.6g}")

    # tuning curve and Kvco of every code, model only
    curves = frequency.tuning_curves(corner, predicted)
    for code in sorted({code for code, _ in curves}):
        vtunes = sorted(vtune for found, vtune in curves if found == code)
        for vtune in vtunes:
            print(f"curve_c{code}_vt{round(1e3 * vtune):04d}_mhz = {curves[code, vtune] / 1e6:.3f}")
        for low, high in zip(vtunes[:-1], vtunes[1:]):
            slope = (curves[code, high] - curves[code, low]) / (high - low)
            print(f"kvco_c{code}_vt{round(500 * (low + high)):04d}_mhz_per_v = {slope / 1e6:.1f}")

    vg = loop.guess(corner.vdd, devices=corner.devices())
    measured, amplitude = tune.near_regulation(corner, CODE, VTUNE, vg)
    print(f"f_transistor_mhz = {measured / 1e6:.6g}")
    print(f"vg_transistor_mv = {1e3 * vg:.6g}")
    print(f"amp_transistor_mv = {1e3 * amplitude:.6g}")
    print(f"freq_error_pct = {100 * abs(predicted['f_model_mhz'] * 1e6 - measured) / measured:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, waveform.MeasureError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
