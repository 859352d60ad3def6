"""Figures from the runs of the deck benches, read from $SIGNOFF_DIR.

    python3 -m argontone.post response f0, gain and bandwidth at code 32
    python3 -m argontone.post tone     gain of the whole-circuit transient
    python3 -m argontone.post sweep    trim range and steps over the 64 codes
"""

import sys
from pathlib import Path

import numpy as np

from . import distortion, measure, spice, trim

TONE_HZ = 1.154e6


def response(folder):
    figures = measure.bandpass(*measure.read_response(folder / "response.txt"))
    print(f"f0_mhz = {figures['f0'] / 1e6:.5f}")
    print(f"gain_f0 = {figures['gain']:.5f}")
    print(f"bandwidth_mhz = {figures['bandwidth'] / 1e6:.5f}")
    print(f"q = {figures['q']:.4f}")


def tone(folder):
    try:
        table = np.loadtxt(folder / "tone.txt", ndmin=2)
    except (OSError, ValueError) as error:
        raise measure.MeasurementError(f"cannot read tone.txt: {error}") from error
    if table.shape[1] != 3:
        raise measure.MeasurementError(f"tone.txt: expected time, in and out, got shape {table.shape}")
    time, source, output = table[:, 0], table[:, 1], table[:, 2]
    amplitude_in = distortion.harmonics(time, source, TONE_HZ, periods=4, count=1)[0]
    amplitude_out = distortion.harmonics(time, output, TONE_HZ, periods=4, count=1)[0]
    if amplitude_in <= 0:
        raise measure.MeasurementError("no tone at IN")
    print(f"gain = {amplitude_out / amplitude_in:.5f}")
    print(f"thd_out_pct = {distortion.thd_pct(time, output, TONE_HZ):.4f}")


def sweep(folder):
    f0 = []
    for code in trim.CODES:
        figures = measure.bandpass(*measure.read_response(folder / f"sweep_{code}.txt"))
        f0.append(figures["f0"])
    f0 = np.array(f0)
    steps = (f0[1:] / f0[:-1] - 1.0) * 100.0
    mid = f0[trim.MID_CODE]
    print(f"f0_code32_hz = {mid:.6g}")
    print(f"ratio_code0 = {f0[0] / mid:.5f}")
    print(f"ratio_code63 = {f0[-1] / mid:.5f}")
    print(f"step_min_pct = {steps.min():.4f}")
    print(f"step_max_pct = {steps.max():.4f}")


def main(argv):
    commands = {"response": response, "tone": tone, "sweep": sweep}
    if len(argv) != 2 or argv[1] not in commands:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        commands[argv[1]](Path(spice.environment("SIGNOFF_DIR")))
    except (measure.MeasurementError, spice.SimulationError) as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
