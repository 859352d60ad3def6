"""Command bench `vce`: largest collector-emitter voltage of any npn13G2.

Two transients walk the part through its events, each event 20 us or more after the last so that it
starts from a settled state. Both start from 0 V on every node with a 10 us VDD ramp.
- enable: EN low through the ramp, EN rising at 30 us with C2 discharged, EN falling at 50 us.
- logic supply: EN high through the ramp, VDDD removed at 30 us, VDDD returning at 50 us.
Both run at the corner's temperature and again at -40 C, where VBE is largest. Each event's window
gives one vce_max line and the same figure under the event's own name.
"""

import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import measure, spice

SOURCE = "VSOURCE source 0 dc 0"
RAMP = "VSUPPLY vdd 0 pwl(0 0 10u {vdd})"
LOGIC_ON = "VLOGIC vddd 0 {vddd}"
EN_FOLLOWS = "VENABLE enable 0 {level}\nBEN en 0 v=v(vddd)*v(enable)"
FIRST, SECOND, END = 30e-6, 50e-6, 75e-6

# With the default chgtol ngspice stopped with a timestep too small just after EN fell at fast_hot
# and -40 C, and 5.6 us after VDDD returned at slow_cold (see spice.CHARGE_TOLERANCE). With it, EN
# falling at tt and -40 C still stopped so; a run that stops is run again with trtol=3 as well,
# which got through there. Its first log is kept.
OPTIONS = spice.CHARGE_TOLERANCE
RETRY_OPTIONS = f"{spice.CHARGE_TOLERANCE} trtol=3"
# The step is left to ngspice's error control up to 20 ns. Against a 5 ns limit, in the whole runs
# of d679796 and of this landing, no peak moved by more than 0.6 mV, and the bench took under half
# the time.
RUN = f"tran 5n {END:.6g} 0 20n uic"

# run: (logic supply, EN control, events as (name, start, end, starts with C2 discharged))
RUNS = {
    "enable": (LOGIC_ON, "pwl(0 0 30u 0 30.02u 1 50u 1 50.02u 0)",
               (("en_low", 0.0, FIRST, True), ("en_rise", FIRST, SECOND, True), ("en_fall", SECOND, END, False))),
    "logic_supply": ("VLOGIC vddd 0 pwl(0 {vddd} 30u {vddd} 31u 0 50u 0 51u {vddd})", "1",
                     (("en_high", 0.0, FIRST, True), ("vddd_off", FIRST, SECOND, False),
                      ("vddd_on", SECOND, END, True))),
}

# C2 counts as discharged at an event's start with X under this
DISCHARGED = 0.01
COLD = -40

TRANSISTOR = re.compile(r"^\s*\d+\s*:\s*(q\.\S*npn13g2\S*)\s+(\S+)\s+(\S+)\s+(\S+)", re.IGNORECASE)


def deck(logic, enable, lines, temp=None, options=OPTIONS):
    return "\n".join([
        "* argon_tone vce bench",
        spice.header(temp=temp),
        spice.circuit(32, SOURCE, RAMP, logic, EN_FOLLOWS.format(level=enable)),
        options,
        spice.control(*lines),
    ])


def transistors():
    """Every npn13G2 of the flattened circuit, with its collector and emitter nodes."""
    logic, enable, _events = RUNS["logic_supply"]
    spice.run("vce_listing", deck(logic, enable, ["listing e", "quit 0"]), [])
    log = (Path(spice.environment("SIGNOFF_DIR")) / "vce_listing.log").read_text()
    found = {}
    for line in log.splitlines():
        match = TRANSISTOR.match(line)
        if match:
            name, collector, _base, emitter = match.groups()
            found[name] = (collector, emitter)
    if not found:
        raise spice.SimulationError("the listing holds no npn13G2")
    return found


def run_lines(devices, output):
    nodes = sorted({node for pair in devices.values() for node in pair if node != "0"} | {"xdut.x"})
    body = ["set wr_singlescale", "save " + " ".join(f"v({node})" for node in nodes), RUN]
    names = []
    for index, (collector, emitter) in enumerate(devices.values()):
        terms = [f"v({node})" if node != "0" else "0" for node in (collector, emitter)]
        body.append(f"let vce{index} = {terms[0]} - {terms[1]}")
        names.append(f"vce{index}")
    body.append(f"wrdata {output} v(xdut.x) " + " ".join(names))
    return body


def simulate(case, run, temp, devices):
    logic, enable, _events = RUNS[run]
    name, lines = f"vce_{case}", run_lines(devices, f"vce_{case}.txt")
    return spice.run_again_if_stopped(name, deck(logic, enable, lines, temp),
                                      deck(logic, enable, lines, temp, RETRY_OPTIONS), [f"{name}.txt"],
                                      "with trtol=3")[0]


def main():
    devices = transistors()
    print(f"npn_count = {len(devices)}")
    cases = [(run, run, None) for run in RUNS]
    # A corner already at -40 C has run the events there.
    if float(spice.environment("SIGNOFF_TEMP")) != COLD:
        cases += [(f"{run}_cold", run, COLD) for run in RUNS]
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = {case: pool.submit(simulate, case, run, temp, devices) for case, run, temp in cases}
        paths = {case: future.result() for case, future in runs.items()}
    for case, run, _temp in cases:
        table = measure.read_table(paths[case], len(devices) + 2, least_rows=100)
        time, x, values = table[:, 0], table[:, 1], table[:, 2:]
        if time[-1] < END * (1 - 1e-6):
            raise spice.SimulationError(f"vce_{case} stopped at {time[-1]:.4g} s")
        for event, start, end, discharged in RUNS[run][2]:
            x_start = float(np.interp(start, time, x))
            if discharged and x_start > DISCHARGED:
                raise spice.SimulationError(f"X is at {x_start:.3f} V at the start of {event} in vce_{case}")
            window = (time >= start) & (time < end)
            largest = values[window].max(axis=0)
            column = int(np.argmax(largest))
            print(f"vce_max = {largest[column]:.4f}")
            print(f"vce_{event} = {largest[column]:.4f}")
            print(f"{case} {event}: {largest[column]:.4f} V at {list(devices)[column]}", file=sys.stderr)


if __name__ == "__main__":
    spice.command("vce", main)
