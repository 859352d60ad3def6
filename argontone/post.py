"""Figures from the runs of the deck benches, read from $SIGNOFF_DIR.

    python3 -m argontone.post tone     gain of the whole-circuit transient
"""

import sys
from pathlib import Path

from . import distortion, measure, spice

TONE_HZ = 1.154e6


def tone(folder):
    table = measure.read_table(folder / "tone.txt", 3, least_rows=2)
    time, source, output = table[:, 0], table[:, 1], table[:, 2]
    amplitude_in = distortion.harmonics(time, source, TONE_HZ, periods=4, count=1)[0]
    amplitude_out = distortion.harmonics(time, output, TONE_HZ, periods=4, count=1)[0]
    if amplitude_in <= 0:
        raise measure.MeasurementError("no tone at IN")
    print(f"gain = {amplitude_out / amplitude_in:.5f}")
    print(f"thd_out_pct = {distortion.thd_pct(time, output, TONE_HZ):.4f}")


def main(argv):
    commands = {"tone": tone}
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
