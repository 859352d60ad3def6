"""Command bench `trim`: trim at 2.5 V and 27 C, then f0, gain and drift at the trimmed code.

Prints f0_error_pct at the row's supply and 27 C, gain and the Z-mirror input's VSD at -40, 27 and 95 C,
and drift_pct. A mismatch sample at another corner than tt prints f0_error_pct alone.

The part powers up once, at code 32, 2.5 V and 27 C. The trimmed part's operating points start from
that state with the trimmed code's logic: the part as trimmed, and then taken to the row's supply
and to each temperature. Where that finds no operating point, the part powers up at that code,
supply and temperature and its operating point starts from there.
"""

import os
import re
import sys
from pathlib import Path

from . import measure, spice, trim

TRIM_VDD = 2.5
TRIM_TEMP = 27
TEMPERATURES = (27, -40, 95)
TYPICAL = "tt"
SWEEP = "ac dec 200 100k 10meg"
SOURCE = "VSOURCE source 0 dc 0 ac 1"
MIRROR_INPUT = "xdut.xcore.mirror_input"
VSD = re.compile(r"^z_input_vsd\s*=\s*(\S+)", re.MULTILINE)

# From the state at code 32, 2.5 V and 27 C: every net by Newton's method alone and then with
# ngspice's stepping, which reached -40 C in 10 to 40 s; where both fail, a power-up there
FROM_ELSEWHERE = ((spice.EVERY_NET, spice.DIRECT), (spice.EVERY_NET, spice.SOLVERS[0]))


def ac_deck(name, code, vdd, temperature, nodeset):
    """IN to OUT, and the Z-mirror input's VSD at the same operating point."""
    return "\n".join([
        f"* argon_tone {name}",
        spice.header(temp=temperature, vdd=vdd),
        spice.circuit(code, SOURCE),
        nodeset,
        spice.control("op",
                      f"let z_input_vsd = v(vdd) - v({MIRROR_INPUT})",
                      "print z_input_vsd",
                      SWEEP,
                      "let h = v(out)/v(in)",
                      f"wrdata {name}.txt h"),
    ])


def figures(name, path):
    result = measure.bandpass(*measure.read_response(path))
    log = (Path(spice.environment("SIGNOFF_DIR")) / f"{name}.log").read_text()
    match = VSD.search(log)
    if not match:
        raise spice.SimulationError(f"{name}.log holds no z_input_vsd")
    result["z_input_vsd"] = float(match.group(1))
    return result


def response(name, code, vdd, temperature, state=None, state_code=None):
    """IN to OUT around the operating point reached from a given state, or from a power-up there."""
    def deck(nodeset):
        return ac_deck(name, code, vdd, temperature, nodeset)

    if state is not None:
        try:
            moved = spice.state_at_code(state, state_code, code)
            path = spice.run_from_state(name, moved, deck, [f"{name}.txt"], FROM_ELSEWHERE)[0]
            return figures(name, path)
        except spice.SimulationError:
            print(f"{name}: powering up at code {code}, {vdd} V and {temperature} C", file=sys.stderr)
    state = spice.power_up_state(name, code, SOURCE, temp=temperature, vdd=vdd)
    path = spice.run_from_state(name, state, deck, [f"{name}.txt"])[0]
    return figures(name, path)


def production_trim():
    """Power-up state and f0 at code 32, 2.5 V and 27 C, and the code that trims f0 to its target."""
    name = "trim_code32"
    state = spice.power_up_state(name, trim.MID_CODE, SOURCE, temp=TRIM_TEMP, vdd=TRIM_VDD)
    path = spice.run_from_state(
        name, state, lambda nodeset: ac_deck(name, trim.MID_CODE, TRIM_VDD, TRIM_TEMP, nodeset), [f"{name}.txt"])[0]
    f0_mid = figures(name, path)["f0"]
    return state, f0_mid, trim.production_code(f0_mid)


def main():
    vdd = float(spice.environment("SIGNOFF_VDD"))

    # Production trim
    state, f0_mid, code = production_trim()
    print(f"f0_code32_hz = {f0_mid:.6g}")
    print(f"trim_code = {code}")

    # A mismatch sample away from the typical corner serves only the repeats of f0_trimmed, so it
    # measures the trimmed part at 27 C alone.
    sample = os.environ.get("SIGNOFF_SEED", "") != ""
    room_only = sample and spice.environment("SIGNOFF_CORNER") != TYPICAL

    # Trimmed part over temperature
    temperatures = (TRIM_TEMP,) if room_only else TEMPERATURES
    results = {temperature: response(f"trimmed_{temperature}", code, vdd, temperature, state, trim.MID_CODE)
               for temperature in temperatures}
    f0_room = results[TRIM_TEMP]["f0"]
    print(f"f0_error_pct = {(f0_room / trim.TARGET_HZ - 1.0) * 100.0:.4f}")
    if room_only:
        return
    for temperature in TEMPERATURES:
        print(f"gain = {results[temperature]['gain']:.5f}")
    for temperature in TEMPERATURES:
        print(f"z_input_vsd = {results[temperature]['z_input_vsd']:.4f}")
    drift, _ = measure.largest_deviation_pct(
        {temperature: results[temperature]["f0"] for temperature in TEMPERATURES}, f0_room)
    print(f"drift_pct = {drift:.4f}")


if __name__ == "__main__":
    spice.command("trim", main)
