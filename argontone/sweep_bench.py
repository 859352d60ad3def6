"""Command bench `sweep`: f0 at all 64 codes, at the corner's supply and temperature.

The part powers up once at code 32. Each code's operating point starts from that state with the
code's own logic, one ngspice run each, so that a code whose operating point fails is tried again alone.
Prints ratio_code0, ratio_code63, step_min_pct and step_max_pct.
"""

from pathlib import Path

import numpy as np

from . import measure, spice, trim
from .trim_bench import SOURCE, SWEEP


def deck(code, nodeset, name="sweep"):
    """IN to OUT of the whole circuit at one code, written to NAME_CODE.txt."""
    return "\n".join([
        f"* argon_tone {name}, code {code}",
        spice.header(),
        spice.circuit(code, SOURCE),
        nodeset,
        spice.control(SWEEP, "let h = v(out)/v(in)", f"wrdata {name}_{code}.txt h"),
    ])


def main():
    state = spice.power_up_state("sweep", trim.MID_CODE, SOURCE)
    f0 = []
    for code in trim.CODES:
        path = spice.run_from_state(f"sweep_{code}", spice.state_at_code(state, trim.MID_CODE, code),
                                    lambda nodeset, code=code: deck(code, nodeset), [f"sweep_{code}.txt"])[0]
        f0.append(measure.bandpass(*measure.read_response(path))["f0"])
    f0 = np.array(f0)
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
