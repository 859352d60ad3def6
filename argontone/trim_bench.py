"""Command bench `trim`: trim at 2.5 V and 27 C, then f0, gain and drift at the trimmed code.

Prints f0_error_pct at the row's supply and 27 C; gain, the Z-mirror input's VSD and the least VCE of
the loop and cascode NPNs at -40, 27 and 95 C; and drift_pct. The nominal part also prints how far f0
at code 32 may move up or down before the ideal code leaves 0 to 63, from f0 at codes 0 and 63.

The part powers up once, at code 32, 2.5 V and 27 C. The trimmed part's operating points start from
that state with the trimmed code's logic: the part as trimmed, and then taken to the row's supply
and to each temperature, to -40 C through a .dc sweep of the temperature. Where that finds no
operating point, the part powers up at that code, supply and temperature and its operating point
starts from there.
"""

import os
import re
import sys
from pathlib import Path

from . import measure, spice, trim

TRIM_VDD = 2.5
TRIM_TEMP = 27
TEMPERATURES = (27, -40, 95)
SWEEP = "ac dec 200 100k 10meg"
SOURCE = "VSOURCE source 0 dc 0 ac 1"
CORE = "xdut.xcore"
MIRROR_INPUT = f"{CORE}.mirror_input"
VSD = re.compile(r"^z_input_vsd\s*=\s*(\S+)", re.MULTILINE)

# Loop and cascode NPNs: collector and emitter nets. The pull-up pair shares its nets.
NPN_NETS = {
    "input": (f"{CORE}.input_collector", f"{CORE}.bottom"),
    "lower": (f"{CORE}.middle", f"{CORE}.bottom"),
    "upper": (f"{CORE}.level", f"{CORE}.middle"),
    "pullup": (f"{CORE}.pullup_collector", "xdut.x"),
    "cascode": (f"{CORE}.cascode_collector", f"{CORE}.pullup_collector"),
}
VCE = re.compile(r"^vce_(\w+)\s*=\s*(\S+)", re.MULTILINE)

# From the state at code 32, 2.5 V and 27 C: every net by Newton's method alone; where that fails, a
# power-up there. Stepping from that state at -40 C ran for minutes before it failed.
FROM_ELSEWHERE = ((spice.EVERY_NET, spice.DIRECT),)

# At -40 C that first try failed in all 38 trimmed parts of the whole run of d679796, after 5 to
# 212 s. There the state is first taken from 27 to -40 C by a .dc sweep of the temperature in 1 C
# steps, which takes about 10 s where a power-up takes 30 to 40.
SWEPT_TO = (-40,)
SWEEP_STEP = 1.0

# The .ac keeps its operating point as plot op1, where the VSD and VCE are read. An op of its own
# before the .ac was solved again by the .ac, which doubled the time of every attempt; at ss and
# 95 C each solve takes about 45 s of gmin stepping.
KEEP_OPERATING_POINT = ".option keepopinfo"


def ac_deck(name, code, vdd, temperature, nodeset):
    """IN to OUT, and the Z-mirror input's VSD and the NPNs' VCE at the same operating point."""
    vce = []
    for device, (collector, emitter) in NPN_NETS.items():
        vce += [f"let vce_{device} = v({collector}) - v({emitter})", f"print vce_{device}"]
    return "\n".join([
        f"* argon_tone {name}",
        spice.header(temp=temperature, vdd=vdd),
        spice.circuit(code, SOURCE),
        nodeset,
        KEEP_OPERATING_POINT,
        spice.control(SWEEP,
                      "let h = v(out)/v(in)",
                      f"wrdata {name}.txt h",
                      "setplot op1",
                      f"let z_input_vsd = v(vdd) - v({MIRROR_INPUT})",
                      "print z_input_vsd",
                      *vce),
    ])


def figures(name, path):
    result = measure.bandpass(*measure.read_response(path))
    log = (Path(spice.environment("SIGNOFF_DIR")) / f"{name}.log").read_text()
    match = VSD.search(log)
    if not match:
        raise spice.SimulationError(f"{name}.log holds no z_input_vsd")
    result["z_input_vsd"] = float(match.group(1))
    vce = {device: float(value) for device, value in VCE.findall(log)}
    missing = sorted(set(NPN_NETS) - set(vce))
    if missing:
        raise spice.SimulationError(f"{name}.log holds no VCE of {', '.join(missing)}")
    result["npn_vce_min"] = min(vce.values())
    return result


def swept_state(name, code, vdd, temperature, state):
    """Node voltages at a temperature, by a .dc sweep of the temperature from 27 C that starts from a state."""
    _solver, option, _fallback = spice.DIRECT
    nodeset = "\n".join([option] + spice.nodesets(state))
    step = SWEEP_STEP if temperature > TRIM_TEMP else -SWEEP_STEP
    deck = "\n".join([
        f"* argon_tone {name}, temperature sweep",
        spice.header(temp=TRIM_TEMP, vdd=vdd),
        spice.circuit(code, SOURCE),
        nodeset,
        spice.control("set wr_vecnames",
                      "set wr_singlescale",
                      f"dc temp {TRIM_TEMP} {temperature} {step:g}",
                      f"wrdata {name}_sweep.txt all"),
    ])
    return spice.last_state(spice.run(f"{name}_sweep", deck, [f"{name}_sweep.txt"])[0])


def response(name, code, vdd, temperature, state=None, state_code=None):
    """IN to OUT around the operating point reached from a given state, or from a power-up there."""
    def deck(nodeset):
        return ac_deck(name, code, vdd, temperature, nodeset)

    if state is not None:
        try:
            moved = spice.state_at_code(state, state_code, code)
            if temperature in SWEPT_TO:
                moved = swept_state(name, code, vdd, temperature, moved)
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

    # Trim span left at each end, nominal part only
    if os.environ.get("SIGNOFF_SEED", "") == "":
        ends = {end: response(f"span_code{end}", end, TRIM_VDD, TRIM_TEMP, state, trim.MID_CODE)["f0"]
                for end in (trim.CODES[0], trim.CODES[-1])}
        print(f"span_up_pct = {(trim.TARGET_HZ / ends[trim.CODES[0]] - 1.0) * 100.0:.4f}")
        print(f"span_down_pct = {(1.0 - trim.TARGET_HZ / ends[trim.CODES[-1]]) * 100.0:.4f}")

    # Trimmed part over temperature
    results = {temperature: response(f"trimmed_{temperature}", code, vdd, temperature, state, trim.MID_CODE)
               for temperature in TEMPERATURES}
    f0_room = results[TRIM_TEMP]["f0"]
    print(f"f0_error_pct = {(f0_room / trim.TARGET_HZ - 1.0) * 100.0:.4f}")
    for name, digits in (("gain", 5), ("z_input_vsd", 4), ("npn_vce_min", 4)):
        for temperature in TEMPERATURES:
            print(f"{name} = {results[temperature][name]:.{digits}f}")
    drift, _ = measure.largest_deviation_pct(
        {temperature: results[temperature]["f0"] for temperature in TEMPERATURES}, f0_room)
    print(f"drift_pct = {drift:.4f}")


if __name__ == "__main__":
    spice.command("trim", main)
