"""Command bench `trim`: trim at 2.5 V and 27 C, then f0, gain and drift at the trimmed code.

Prints f0_error_pct at the row's supply and 27 C; gain, the Z-mirror input's VSD, the Z-mirror output
cascode's VSD less its VDsat and the least VCE of the loop and cascode NPNs at -40, 27 and 95 C; and
drift_pct. The nominal part also prints how far f0 at code 32 may move up or down before the ideal
code leaves 0 to 63, from f0 at codes 0 and 63.

The part powers up once, at code 32, 2.5 V and 27 C. The trimmed part's operating points start from
that state with the trimmed code's logic: the part as trimmed, and then taken to the row's supply
and to each temperature, to -40 C through a .dc sweep of the temperature. Where that finds no
operating point, the part powers up at that code, supply and temperature and its operating point
starts from there. At 95 C, and where a power-up's operating point fails too, the response is
measured without an operating point: seven small tones ride on a transient that starts from the
state of the .dc sweep to 95 C or of the power-up, and a bandpass fitted to their responses gives
f0 and the gain.
"""

import functools
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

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

# Z-mirror output cascode: VSD less its VDsat, read from the device found by its nets, since the
# extracted core renames its devices
CASCODE_NETS = {"gate": "mirror_gate", "channel": {"z", "z_cascode"}}
CASCODE_MARGIN = re.compile(r"^z_cascode_margin\s*=\s*(\S+)", re.MULTILINE)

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

# At 95 C a part whose operating point fails from the 27 C state is taken there by the .dc sweep of
# the temperature and measured by the tones from that state. Newton's method from the swept state
# failed as well (note "No operating point of the trimmed part at ss and 95 C"), and the sweep takes
# about 25 s where a power-up takes 90.
TONES_FROM_SWEEP = (95,)

# From a power-up state: Newton's method alone, then the tones. At ss and 95 C the stepping attempts
# ran 3 to 5 minutes each and failed in most of the samples that Newton's method failed in.
FROM_POWER_UP = ((spice.EVERY_NET, spice.DIRECT),)

# Tones: harmonics 17 to 23 of a twentieth of the target, 0.85 to 1.15 times it, 1 mV each with
# Schroeder's phases, over one period of the base after 8 us, in steps of a 4000th of it. The .ic lines
# hold every net at the starting state while the transient's own operating point solves the devices'
# inner nodes; with uic those start at 0 V, and the PTAT's NPNs stopped the transient at once. With
# 5 mV tones in phase and 5 us of settling the responses missed the fitted bandpass by 1e-3; as here,
# by 6e-5, and f0 came out within 0.001% of the .ac's where both run.
TONE_BASE_HZ = trim.TARGET_HZ / 20
TONE_HARMONICS = tuple(range(17, 24))
TONE_AMPLITUDE = 1e-3
TONE_SETTLE = 8e-6
TONE_POINTS = 4000

# The log line of a part measured by the tones, and its reader for the datasheet's plots
TONE_REPORT = "{name}: no operating point; f0 {f0:.6g} Hz from tones in a transient, misfit {misfit:.1e}"
TONE_REPORTED = re.compile(r"^(\S+): no operating point; f0 (\S+) Hz from tones in a transient", re.MULTILINE)

# The scales of a power-up's and a sweep's table, which a state may carry beside its nets
SCALES = ("time", "temp-sweep")


@functools.lru_cache(maxsize=None)
def cascode_device():
    """The path of the Z-mirror output cascode's MOS model instance in the IP, from the netlist of cccii."""
    text = Path(spice.environment("SIGNOFF_NETLIST")).read_text()
    match = re.search(r"(?ims)^\.subckt\s+cccii\b(.*?)^\.ends", text)
    if not match:
        raise spice.SimulationError("the netlist holds no subcircuit cccii")
    for line in match.group(1).splitlines():
        fields = line.lower().split()
        if len(fields) < 6 or not fields[0].startswith("x") or fields[5] != "sg13_hv_pmos":
            continue
        drain, gate, source = fields[1:4]
        if gate == CASCODE_NETS["gate"] and {drain, source} == CASCODE_NETS["channel"]:
            return f"n.{CORE}.{fields[0]}.nsg13_hv_pmos"
    raise spice.SimulationError("cccii holds no PMOS from z_cascode to Z with its gate on mirror_gate")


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
                      f"let z_cascode_margin = v({CORE}.z_cascode) - v(xdut.x) - @{cascode_device()}[vdss]",
                      "print z_cascode_margin",
                      *vce),
    ])


def figures(name, path):
    result = measure.bandpass(*measure.read_response(path))
    log = (Path(spice.environment("SIGNOFF_DIR")) / f"{name}.log").read_text()
    match = VSD.search(log)
    if not match:
        raise spice.SimulationError(f"{name}.log holds no z_input_vsd")
    result["z_input_vsd"] = float(match.group(1))
    match = CASCODE_MARGIN.search(log)
    if not match:
        raise spice.SimulationError(f"{name}.log holds no z_cascode_margin")
    result["z_cascode_margin"] = float(match.group(1))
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
        at_code = spice.state_at_code(state, state_code, code)
        try:
            moved = at_code
            if temperature in SWEPT_TO:
                moved = swept_state(name, code, vdd, temperature, moved)
            path = spice.run_from_state(name, moved, deck, [f"{name}.txt"], FROM_ELSEWHERE)[0]
            return figures(name, path)
        except spice.SimulationError:
            pass
        if temperature in TONES_FROM_SWEEP:
            try:
                swept = swept_state(name, code, vdd, temperature, at_code)
            except spice.SimulationError:
                swept = None
            if swept is not None:
                return tone_figures(name, code, vdd, temperature, swept)
        print(f"{name}: powering up at code {code}, {vdd} V and {temperature} C", file=sys.stderr)
    state = spice.power_up_state(name, code, SOURCE, temp=temperature, vdd=vdd)
    try:
        path = spice.run_from_state(name, state, deck, [f"{name}.txt"], FROM_POWER_UP)[0]
        return figures(name, path)
    except spice.SimulationError:
        return tone_figures(name, code, vdd, temperature, state)


def tone_source():
    """The input as a sum of the tones, with Schroeder's phases for a low crest factor."""
    count = len(TONE_HARMONICS)
    terms = [f"sin({2 * math.pi * harmonic * TONE_BASE_HZ:.12g}*time{-math.pi * index * (index + 1) / count:+.9f})"
             for index, harmonic in enumerate(TONE_HARMONICS)]
    return f"BSOURCE source 0 v={TONE_AMPLITUDE:g}*({' + '.join(terms)})"


def tone_deck(name, code, vdd, temperature, state):
    """Tones on a transient that starts from a state held by .ic, with the nodes the figures read."""
    period = 1.0 / TONE_BASE_HZ
    step = period / TONE_POINTS
    nodes = ["v(vdd)", f"v({MIRROR_INPUT})", f"v({CORE}.z_cascode)", "v(xdut.x)", f"@{cascode_device()}[vdss]"]
    for collector, emitter in NPN_NETS.values():
        nodes += [f"v({collector})", f"v({emitter})"]
    nodes = list(dict.fromkeys(nodes))
    held = [f".ic v({node})={value:.9g}" for node, value in state.items() if node not in SCALES]
    deck = "\n".join([
        f"* argon_tone {name}, tones",
        spice.header(temp=temperature, vdd=vdd),
        spice.circuit(code, tone_source()),
        spice.CHARGE_TOLERANCE,
        *held,
        spice.control("set wr_singlescale",
                      f"save v(in) v(out) {' '.join(nodes)}",
                      f"tran {step:.9g} {TONE_SETTLE + period:.9g} {TONE_SETTLE:.9g} {step:.9g}",
                      f"wrdata {name}_nodes.txt {' '.join(nodes)}",
                      "linearize v(in) v(out)",
                      f"wrdata {name}_tones.txt v(in) v(out)"),
    ])
    return deck, nodes


def tone_figures(name, code, vdd, temperature, state):
    """f0 and gain from the tones' responses, and the DC figures as means over the record."""
    deck, nodes = tone_deck(name, code, vdd, temperature, state)
    tones, levels = spice.run(f"{name}_tones", deck, [f"{name}_tones.txt", f"{name}_nodes.txt"])
    table = measure.read_table(tones, 3, least_rows=TONE_POINTS)[:TONE_POINTS]
    time, source, output = table[:, 0], table[:, 1], table[:, 2]
    response = (measure.tone_phasors(time, output, TONE_BASE_HZ, TONE_HARMONICS)
                / measure.tone_phasors(time, source, TONE_BASE_HZ, TONE_HARMONICS))
    frequency = np.array(TONE_HARMONICS) * TONE_BASE_HZ
    result = measure.bandpass_from_tones(frequency, response, np.logspace(5, 7, 401))
    mean = dict(zip(nodes, measure.read_table(levels, len(nodes) + 1, least_rows=10)[:, 1:].mean(axis=0)))
    result["z_input_vsd"] = mean["v(vdd)"] - mean[f"v({MIRROR_INPUT})"]
    result["z_cascode_margin"] = (mean[f"v({CORE}.z_cascode)"] - mean["v(xdut.x)"]
                                  - mean[f"@{cascode_device()}[vdss]"])
    result["npn_vce_min"] = min(mean[f"v({collector})"] - mean[f"v({emitter})"]
                                for collector, emitter in NPN_NETS.values())
    print(TONE_REPORT.format(name=name, f0=result["f0"], misfit=result["misfit"]), file=sys.stderr)
    return result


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
    for name, digits in (("gain", 5), ("z_input_vsd", 4), ("z_cascode_margin", 4), ("npn_vce_min", 4)):
        for temperature in TEMPERATURES:
            print(f"{name} = {results[temperature][name]:.{digits}f}")
    drift, _ = measure.largest_deviation_pct(
        {temperature: results[temperature]["f0"] for temperature in TEMPERATURES}, f0_room)
    print(f"drift_pct = {drift:.4f}")


if __name__ == "__main__":
    spice.command("trim", main)
