"""Command bench `vce`: largest collector-emitter voltage of any npn13G2.

Transients from 0 V on every node through a 10 us supply ramp to a settled state with EN high and with
EN low, and then EN falling, EN rising with C2 discharged, VDDD removed with EN high and VDDD returning.
The EN and VDDD events run again at -40 C. One vce_max line for each run, and the same figure under
the event's own name.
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
RUN = "tran 5n 80u 0 5n uic"

# Every event starts from 0 V on every node with a 10 us VDD ramp; the event itself is at 40 us.
# event: (logic supply, EN control from 0 to 1)
EVENTS = {
    "en_high": (LOGIC_ON, "1"),
    "en_low": (LOGIC_ON, "0"),
    "en_fall": (LOGIC_ON, "pwl(0 1 40u 1 40.02u 0)"),
    "en_rise": (LOGIC_ON, "pwl(0 0 40u 0 40.02u 1)"),
    "vddd_off": ("VLOGIC vddd 0 pwl(0 {vddd} 40u {vddd} 41u 0)", "1"),
    "vddd_on": ("VLOGIC vddd 0 pwl(0 0 40u 0 41u {vddd})", "1"),
}

# The EN and VDDD events again at -40 C, where VBE is largest, whatever the corner's own temperature
COLD = -40
COLD_EVENTS = ("en_fall", "en_rise", "vddd_off", "vddd_on")

TRANSISTOR = re.compile(r"^\s*\d+\s*:\s*(q\.\S*npn13g2\S*)\s+(\S+)\s+(\S+)\s+(\S+)", re.IGNORECASE)


def deck(logic, enable, lines, temp=None):
    return "\n".join([
        "* argon_tone vce bench",
        spice.header(temp=temp),
        spice.circuit(32, SOURCE, RAMP, logic, EN_FOLLOWS.format(level=enable)),
        ".control",
        *lines,
        ".endc",
        ".end",
        "",
    ])


def transistors():
    """Every npn13G2 of the flattened circuit, with its collector and emitter nodes."""
    spice.run("vce_listing", deck(*EVENTS["en_high"], ["listing e", "quit 0"]), [])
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


def event_lines(devices, output):
    nodes = sorted({node for pair in devices.values() for node in pair if node != "0"})
    body = ["set wr_singlescale", "save " + " ".join(f"v({node})" for node in nodes), RUN]
    names = []
    for index, (collector, emitter) in enumerate(devices.values()):
        terms = [f"v({node})" if node != "0" else "0" for node in (collector, emitter)]
        body.append(f"let vce{index} = {terms[0]} - {terms[1]}")
        names.append(f"vce{index}")
    body.append(f"wrdata {output} " + " ".join(names))
    return body


def largest(path, devices):
    table = measure.read_table(path, len(devices) + 1)
    values = table[:, 1:]
    column = int(np.argmax(values.max(axis=0)))
    return float(values[:, column].max()), list(devices)[column]


def main():
    devices = transistors()
    print(f"npn_count = {len(devices)}")
    cases = [(name, name, None) for name in EVENTS]
    # A corner already at -40 C has run these events there.
    if float(spice.environment("SIGNOFF_TEMP")) != COLD:
        cases += [(f"{name}_cold", name, COLD) for name in COLD_EVENTS]
    with ThreadPoolExecutor(max_workers=3) as pool:
        runs = {case: pool.submit(spice.run, f"vce_{case}", deck(*EVENTS[event], event_lines(devices, f"vce_{case}.txt"),
                                                                 temp), [f"vce_{case}.txt"])
                for case, event, temp in cases}
        paths = {case: run.result()[0] for case, run in runs.items()}
    for case, event, _temp in cases:
        value, device = largest(paths[case], devices)
        print(f"vce_max = {value:.4f}")
        print(f"vce_{event} = {value:.4f}")
        print(f"{case}: {value:.4f} V at {device}", file=sys.stderr)


if __name__ == "__main__":
    spice.command("vce", main)
