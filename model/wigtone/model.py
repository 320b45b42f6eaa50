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
