"""Command bench `noise`: output noise of the whole circuit at code 32, an estimate from .noise.

First a lone rppd resistor of R1's size is run through .noise and compared with 4kTR, so that a
resistor model without thermal noise fails the bench instead of giving a low figure. The whole
circuit's operating point then comes from its power-up, as in the other benches, and .noise at OUT
is integrated over the -3 dB band of an .ac run at the same point.
"""

import math
import re

import numpy as np

from . import measure, spice, trim

SOURCE = "VSOURCE source 0 dc 0 ac 1"
SWEEP = "dec 100 10k 100meg"
BOLTZMANN = 1.380649e-23
RESISTANCE = re.compile(r"^resistance\s*=\s*(\S+)", re.MULTILINE)

# KLU breaks .noise, so these operating points use the default sparse solver alone.
ATTEMPTS = tuple((selection, solver) for solver in (("Newton alone, sparse", ".option gminsteps=0 srcsteps=0",
                                                     spice.SHORT_TRANSIENT_OP),
                                                    ("sparse", "", spice.SHORT_TRANSIENT_OP_STEPPING))
                 for selection in (spice.EVERY_NET, spice.ANALOG_NETS, spice.ALL_BUT_LOGIC))


def resistor_ratio(temperature):
    """Noise density across a lone rppd fed by a current source, against sqrt(4kTR)."""
    name = "rppd_noise"
    deck = "\n".join([
        "* rppd noise",
        spice.header(temp=temperature),
        "ITEST 0 r dc 1u ac 1",
        "XR1 r 0 0 rppd w=2u l=50u b=0",
        spice.control("op",
                      "let resistance = v(r) / 1e-6",
                      "print resistance",
                      "noise v(r) ITEST lin 3 100k 1meg",
                      "setplot noise1",
                      "wrdata rppd_noise.txt onoise_spectrum"),
    ])
    path = spice.run(name, deck, ["rppd_noise.txt"])[0]
    table = measure.read_table(path, 2, least_rows=3)
    match = RESISTANCE.search((path.parent / f"{name}.log").read_text())
    if not match or not float(match.group(1)) > 0:
        raise spice.SimulationError(f"{name}.log holds no resistance")
    expected = math.sqrt(4 * BOLTZMANN * (temperature + 273.15) * float(match.group(1)))
    return float(table[:, 1].mean()) / expected


def main():
    temperature = float(spice.environment("SIGNOFF_TEMP"))

    # Poly resistors make noise
    ratio = resistor_ratio(temperature)
    print(f"rppd_noise_ratio = {ratio:.4f}")
    if not 0.8 < ratio < 1.25:
        raise spice.SimulationError(f"rppd noise is {ratio:.3g} times 4kTR, so the resistors' noise is not modelled")

    # Whole circuit at code 32
    name = "noise"
    state = spice.power_up_state(name, trim.MID_CODE, SOURCE)

    def deck(nodeset):
        return "\n".join([
            "* argon_tone output noise",
            spice.header(),
            spice.circuit(trim.MID_CODE, SOURCE),
            nodeset,
            spice.control("op",
                          f"ac {SWEEP}",
                          "let h = v(out)/v(in)",
                          f"wrdata {name}_response.txt h",
                          f"noise v(out) VSOURCE {SWEEP}",
                          "setplot noise1",
                          f"wrdata {name}_density.txt onoise_spectrum"),
        ])

    response_path, density_path = spice.run_from_state(
        name, state, deck, [f"{name}_response.txt", f"{name}_density.txt"], ATTEMPTS)
    figures = measure.bandpass(*measure.read_response(response_path))
    table = measure.read_table(density_path, 2, least_rows=5)
    frequency, density = table[:, 0], table[:, 1]
    band = measure.band_noise(frequency, density, figures["f_lower"], figures["f_upper"])
    at_f0 = float(np.interp(math.log(figures["f0"]), np.log(frequency), density))
    print(f"noise_f0_nv = {at_f0 * 1e9:.3f}")
    print(f"noise_band_uv = {band * 1e6:.3f}")
    print(f"noise_total_uv = {measure.band_noise(frequency, density, frequency[0], frequency[-1]) * 1e6:.3f}")
    print(f"band_lower_mhz = {figures['f_lower'] / 1e6:.4f}")
    print(f"band_upper_mhz = {figures['f_upper'] / 1e6:.4f}")


if __name__ == "__main__":
    spice.command("noise", main)
