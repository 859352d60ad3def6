"""Command bench `thd`: THD at f0 for a 50 mVpp input at the trimmed code.

The part is trimmed as in production (2.5 V, 27 C); the tone then runs at the corner's supply and
temperature, at the pilot frequency that the trim centres f0 on, from power-up.
"""

from . import distortion, spice, trim
from .trim_bench import production_trim

SOURCE = f"VSOURCE source 0 dc 0 sin(0 25m {trim.TARGET_HZ})"
PERIODS = 4


def main():
    _state, _f0_mid, code = production_trim()
    print(f"trim_code = {code}")

    deck = "\n".join([
        "* argon_tone thd bench",
        spice.header(),
        spice.circuit(code, SOURCE, spice.RAMP_SUPPLY, spice.RAMP_LOGIC),
        spice.CHARGE_TOLERANCE,
        spice.control("set wr_singlescale", "save v(out)", "tran 1n 40u 30u 2n uic", "wrdata thd.txt v(out)"),
    ])
    path = spice.run("thd", deck, ["thd.txt"])[0]
    time, value = distortion.read_waveform(path)
    print(f"thd_pct = {distortion.thd_pct(time, value, trim.TARGET_HZ, PERIODS):.4f}")


if __name__ == "__main__":
    spice.command("thd", main)
