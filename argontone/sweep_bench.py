"""Command bench `sweep`: f0 at all 64 codes, at the corner's supply and temperature.

The operating point of each code starts from the state the part powers up into at code 32.
Prints ratio_code0, ratio_code63, step_min_pct and step_max_pct.
"""

from pathlib import Path

import numpy as np

from . import measure, spice, trim
from .trim_bench import SOURCE, SWEEP


def main():
    state = spice.power_up_state("sweep", trim.MID_CODE, SOURCE)

    def deck(nodeset):
        lines = [
            "* argon_tone sweep bench",
            spice.header(),
            spice.circuit(trim.MID_CODE, SOURCE),
            nodeset,
            ".control",
        ]
        for code in trim.CODES:
            lines += [
                f"alterparam code={code}",
                "reset",
                SWEEP,
                "let h = v(out)/v(in)",
                f"wrdata sweep_{code}.txt h",
            ]
        return "\n".join(lines + [".endc", ".end", ""])

    paths = spice.run_from_state("sweep", state, deck, [f"sweep_{code}.txt" for code in trim.CODES])

    f0 = np.array([measure.bandpass(*measure.read_response(path))["f0"] for path in paths])
    steps = (f0[1:] / f0[:-1] - 1.0) * 100.0
    mid = f0[trim.MID_CODE]
    print(f"f0_code32_hz = {mid:.6g}")
    print(f"ratio_code0 = {f0[0] / mid:.5f}")
    print(f"ratio_code63 = {f0[-1] / mid:.5f}")
    print(f"step_min_pct = {steps.min():.4f}")
    print(f"step_max_pct = {steps.max():.4f}")
    (Path(spice.environment("SIGNOFF_DIR")) / "f0_by_code.txt").write_text(
        "".join(f"{code} {value:.6g}\n" for code, value in zip(trim.CODES, f0)))


if __name__ == "__main__":
    spice.command("sweep", main)
