"""Command bench `trim`: trim at 2.5 V and 27 C, then f0, gain and drift at the trimmed code.

Prints f0_error_pct at the row's supply and 27 C, gain and the Z-mirror input's VSD at -40, 27 and 95 C,
and drift_pct. A mismatch sample at another corner than tt prints f0_error_pct alone.
"""

import os
from concurrent.futures import ThreadPoolExecutor

from . import measure, spice, trim

TRIM_VDD = 2.5
TRIM_TEMP = 27
TEMPERATURES = (27, -40, 95)
TYPICAL = "tt"
SWEEP = "ac dec 200 100k 10meg"
SOURCE = "VSOURCE source 0 dc 0 ac 1"
MIRROR_INPUT = "xdut.xcore.mirror_input"


def response(name, code, vdd, temperature):
    """IN to OUT around the operating point that the part powers up into at the same conditions."""
    state = spice.power_up_state(name, code, SOURCE, temp=temperature, vdd=vdd)

    def deck(nodeset):
        return "\n".join([
            f"* argon_tone {name}",
            spice.header(temp=temperature, vdd=vdd),
            spice.circuit(code, SOURCE),
            nodeset,
            ".control",
            SWEEP,
            "let h = v(out)/v(in)",
            f"wrdata {name}.txt h",
            ".endc",
            ".end",
            "",
        ])

    path = spice.run_from_state(name, state, deck, [f"{name}.txt"])[0]
    figures = measure.bandpass(*measure.read_response(path))
    figures["z_input_vsd"] = z_mirror_vsd(name, state)
    return figures


def z_mirror_vsd(name, state):
    """Voltage across the Z-mirror input in the settled power-up state."""
    for node in ("vdd", MIRROR_INPUT):
        if node not in state:
            raise spice.SimulationError(f"the power-up state of {name} holds no {node}")
    return state["vdd"] - state[MIRROR_INPUT]


def measure_at(name, code, vdd, temperatures):
    """Responses at several temperatures, simulated side by side, one ngspice run each."""
    with ThreadPoolExecutor(max_workers=len(temperatures)) as pool:
        runs = {temperature: pool.submit(response, f"{name}_{temperature}", code, vdd, temperature)
                for temperature in temperatures}
        return {temperature: run.result() for temperature, run in runs.items()}


def main():
    vdd = float(spice.environment("SIGNOFF_VDD"))

    # Production trim
    mid = measure_at("trim_code32", trim.MID_CODE, TRIM_VDD, (TRIM_TEMP,))[TRIM_TEMP]
    code = trim.production_code(mid["f0"])
    print(f"f0_code32_hz = {mid['f0']:.6g}")
    print(f"trim_code = {code}")

    # A mismatch sample away from the typical corner serves only the repeats of f0_trimmed, so it
    # measures the trimmed part at 27 C alone.
    sample = os.environ.get("SIGNOFF_SEED", "") != ""
    room_only = sample and spice.environment("SIGNOFF_CORNER") != TYPICAL

    # Trimmed part over temperature
    figures = measure_at("trimmed", code, vdd, (TRIM_TEMP,) if room_only else TEMPERATURES)
    f0_room = figures[TRIM_TEMP]["f0"]
    print(f"f0_error_pct = {(f0_room / trim.TARGET_HZ - 1.0) * 100.0:.4f}")
    if room_only:
        return
    for temperature in TEMPERATURES:
        print(f"gain = {figures[temperature]['gain']:.5f}")
    for temperature in TEMPERATURES:
        print(f"z_input_vsd = {figures[temperature]['z_input_vsd']:.4f}")
    drift, _ = measure.largest_deviation_pct(
        {temperature: figures[temperature]["f0"] for temperature in TEMPERATURES}, f0_room)
    print(f"drift_pct = {drift:.4f}")


if __name__ == "__main__":
    spice.command("trim", main)
