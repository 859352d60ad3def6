"""Command bench `step`: loop gain and step response of each feedback loop at the whole circuit's operating point.

Each loop is broken at one device terminal by Tian's probe: a 0 V source in series and a current
source into the loop's input side. Two .ac runs, one for each probe, give the loop gain and its
phase margin. A small step, simulated with time steps to suit the loop's speed, gives its overshoot.
"""

import re
import sys
from pathlib import Path

from . import measure, spice

CODE = 32
SOURCE = "VSOURCE source 0 dc 0"
SWEEP = "ac dec 20 10 10g"

# loop: (cell, instance, terminal position, net, prefix of the cell in the whole circuit, side that feeds the loop)
# The probe breaks the net at that terminal of that instance. "cut" means the terminal's side is the loop's
# input (a gate or a base), "net" that the net's side is (the conveyor's Z output drives X).
LOOPS = {
    "ptat": ("ptat", "XNfollower", 2, "drive", "xdut.xptat", "cut"),
    "vref_amplifier": ("vref", "XPfollower", 2, "gate", "xdut.xvref", "cut"),
    "vref_follower": ("vref", "XQshunt", 2, "shunt_base", "xdut.xvref", "cut"),
    "conveyor": ("argon_tone", "XCORE", 3, "x", "xdut", "net"),
}

# The conveyor's loop returns X's current through the Z mirror, so its gain is alpha at most and need
# not reach unity. Where it stays below unity at every frequency it has no crossover and cannot ring.
BELOW_UNITY = ("conveyor",)

# step: (source, amount, signal)
# A source named I... is a current into that node, one named Vprobe_... is the loop probe's series source.
STEPS = {
    "ptat": ("xdut.xptat.drive", 100e-9, "v(xdut.xptat.base)"),
    "vref_amplifier": ("xdut.xvref.core", 10e-9, "v(xdut.vref)"),
    "vref_follower": ("vprobe_vref_amplifier", 1e-3, "v(xdut.vref)"),
    "conveyor": ("xdut.x", 200e-9, "v(xdut.x)"),
}

# Each step is timed from its loop's crossover period: the largest time step is a fiftieth of it, so that
# gear integration neither damps nor hides the ringing, the edge a twentieth, and the window 20 periods.
# The PTAT loop and the follower cross at tens to hundreds of MHz, so theirs are sub-nanosecond steps.
# The conveyor's loop has no crossover, and its step follows X's own 100 ns time constant.
STEPS_PER_PERIOD = 50
PERIODS = 20
CONVEYOR_PERIOD = 100e-9


def break_net(text, cell, instance, position, net, cut):
    """The netlist with one terminal of one instance moved from `net` to a new net `cut`."""
    lines = text.splitlines()
    inside = None
    found = []
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1:
            inside = words[1].lower()
        elif keyword == ".ends":
            inside = None
        elif inside == cell.lower() and keyword == instance.lower():
            found.append(index)
    if len(found) != 1:
        raise spice.SimulationError(f"{len(found)} instances {instance} in cell {cell}, expected one")
    words = lines[found[0]].split()
    if len(words) <= position or words[position].lower() != net.lower():
        raise spice.SimulationError(f"{instance} in {cell} has no net {net} at terminal {position}")
    words[position] = cut
    lines[found[0]] = " ".join(words)
    return "\n".join(lines) + "\n"


def probe_nodes(loop):
    cell, _instance, _position, net, prefix, side = LOOPS[loop]
    node, cut = f"{prefix}.{net}", f"{prefix}.{net}_loop"
    return (cut, node) if side == "cut" else (node, cut)


def netlist(folder):
    """The cells and the top level with every loop broken, and the fixture that includes them."""
    cells = Path(spice.environment("SIGNOFF_NETLIST")).read_text()
    top = (spice.ROOT / "ip" / "argon_tone.spice").read_text()
    fixture = (spice.ROOT / "bench" / "fixture.inc").read_text()
    for cell, instance, position, net, _prefix, _side in LOOPS.values():
        if cell == "argon_tone":
            top = break_net(top, cell, instance, position, net, f"{net}_loop")
        else:
            cells = break_net(cells, cell, instance, position, net, f"{net}_loop")
    top_path = folder / "argon_tone_loops.spice"
    top_path.write_text(top)
    fixture, count = re.subn(r"(?mi)^\.include\s+ip/argon_tone\.spice\s*$", f".include {top_path}", fixture)
    if count != 1:
        raise spice.SimulationError("the fixture has no single include of the top level")
    cells_path = folder / "cells_loops.spice"
    cells_path.write_text(cells)
    fixture_path = folder / "fixture_loops.inc"
    fixture_path.write_text(fixture)
    return cells_path, fixture_path


def probes():
    lines = []
    for loop in LOOPS:
        plus, minus = probe_nodes(loop)
        lines.append(f"Vprobe_{loop} {plus} {minus} dc 0 ac 0 pwl(0 0 1 0)")
        lines.append(f"Iprobe_{loop} 0 {plus} dc 0 ac 0")
    for loop, (source, *_rest) in STEPS.items():
        if not source.startswith("vprobe_"):
            lines.append(f"Istep_{loop} 0 {source} dc 0 pwl(0 0 1 0)")
    return lines


def step_source(loop):
    source = STEPS[loop][0]
    return source if source.startswith("vprobe_") else f"istep_{loop}"


def loop_analyses():
    lines = ["set wr_singlescale"]
    lines.append("save " + " ".join(f"v({probe_nodes(loop)[0]}) i(vprobe_{loop})" for loop in LOOPS))
    for loop in LOOPS:
        plus = probe_nodes(loop)[0]
        for probe, other, run in ((f"vprobe_{loop}", f"iprobe_{loop}", "voltage"),
                                  (f"iprobe_{loop}", f"vprobe_{loop}", "current")):
            lines += [f"alter {probe} acmag = 1", f"alter {other} acmag = 0", SWEEP,
                      f"wrdata loop_{loop}_{run}.txt v({plus}) i(vprobe_{loop})"]
        lines.append(f"alter iprobe_{loop} acmag = 0")
    return lines


def step_timing(period):
    """Start, end, edge and largest time step of a step for a loop of this crossover period."""
    largest = period / STEPS_PER_PERIOD
    start = period / 2
    return start, start + PERIODS * period, period / 20, largest


def step_analyses(periods):
    lines = ["set wr_singlescale", "save " + " ".join(sorted({signal for *_rest, signal in STEPS.values()}))]
    for loop, (_source, amount, signal) in STEPS.items():
        source = step_source(loop)
        start, end, rise, largest = step_timing(periods[loop])
        lines += [f"alter @{source}[pwl] = [ 0 0 {start:.6g} 0 {start + rise:.6g} {amount:g} ]",
                  f"tran {largest:.6g} {end:.6g} 0 {largest:.6g}",
                  f"wrdata step_{loop}.txt {signal}",
                  f"alter @{source}[pwl] = [ 0 0 1 0 ]"]
    return lines


def deck(cells, fixture, nodeset, analyses):
    return "\n".join([
        "* argon_tone step: loop gains and steps",
        spice.header(),
        f".include {cells}",
        f".param code={CODE}",
        spice.SUPPLY,
        spice.LOGIC,
        spice.ENABLE,
        SOURCE,
        f".include {fixture}",
        *probes(),
        nodeset,
        spice.control(*analyses),
    ])


def loop_gain(folder, loop):
    voltage = measure.read_table(folder / f"loop_{loop}_voltage.txt", 5, least_rows=5)
    current = measure.read_table(folder / f"loop_{loop}_current.txt", 5, least_rows=5)
    if voltage.shape != current.shape or (voltage[:, 0] != current[:, 0]).any():
        raise measure.MeasurementError(f"the two runs of loop {loop} have different sweeps")
    frequency = voltage[:, 0]
    gain = measure.tian_loop_gain(voltage[:, 1] + 1j * voltage[:, 2], voltage[:, 3] + 1j * voltage[:, 4],
                                  current[:, 1] + 1j * current[:, 2], current[:, 3] + 1j * current[:, 4])
    return frequency, gain


def main():
    folder = Path(spice.environment("SIGNOFF_DIR"))
    state = spice.power_up_state("step", CODE, SOURCE)
    cells, fixture = netlist(folder)

    # The cut side of each probe starts where its net was
    for loop, (_cell, _instance, _position, net, prefix, _side) in LOOPS.items():
        if f"{prefix}.{net}" not in state:
            raise spice.SimulationError(f"the power-up state has no net {prefix}.{net}")
        state[f"{prefix}.{net}_loop"] = state[f"{prefix}.{net}"]

    # Loop gains
    outputs = [f"loop_{loop}_{run}.txt" for loop in LOOPS for run in ("voltage", "current")]
    spice.run_from_state("step_loops", state, lambda nodeset: deck(cells, fixture, nodeset, loop_analyses()),
                         outputs)
    periods = {}
    for loop in LOOPS:
        frequency, gain = loop_gain(folder, loop)
        if loop in BELOW_UNITY:
            peak = float(abs(gain).max())
            print(f"{loop}_loop_gain_peak = {peak:.5f}")
            if peak < 1:
                print(f"{loop}: loop gain below unity at every frequency, no crossover", file=sys.stderr)
                periods[loop] = CONVEYOR_PERIOD
                continue
        margin, unity = measure.phase_margin(frequency, gain)
        periods[loop] = 1 / unity
        print(f"phase_margin_deg = {margin:.2f}")
        print(f"unity_gain_mhz = {unity / 1e6:.5g}")
        print(f"{loop}: phase margin {margin:.2f} deg at {unity / 1e6:.5g} MHz", file=sys.stderr)

    # Steps at each loop's speed
    outputs = [f"step_{loop}.txt" for loop in STEPS]
    spice.run_from_state("step_steps", state, lambda nodeset: deck(cells, fixture, nodeset, step_analyses(periods)),
                         outputs)
    for loop in STEPS:
        table = measure.read_table(folder / f"step_{loop}.txt", 2, least_rows=10)
        overshoot = measure.overshoot_pct(table[:, 0], table[:, 1], step_timing(periods[loop])[0])
        print(f"overshoot_pct = {overshoot:.3f}")
        print(f"{loop}: overshoot {overshoot:.3f} %", file=sys.stderr)


if __name__ == "__main__":
    spice.command("step", main)
