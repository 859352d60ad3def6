"""Command bench `vce`: largest collector-emitter voltage of any npn13G2.

Operating points with EN high and low, and transients of the supply ramp, EN falling, EN rising with C2
discharged, VDDD removed with EN high and VDDD returning. One vce_max line for each event.
"""

import re
import sys
from pathlib import Path

import numpy as np

from . import measure, spice

SOURCE = "VSOURCE source 0 dc 0"
SETTLED_VDD = spice.SUPPLY
SETTLED_VDDD = spice.LOGIC
EN_HIGH = spice.ENABLE

# event: (supply, logic supply, EN, analysis)
EVENTS = {
    "en_high": (SETTLED_VDD, SETTLED_VDDD, EN_HIGH, "op"),
    "en_low": (SETTLED_VDD, SETTLED_VDDD, "VEN en 0 0", "op"),
    "ramp": ("VSUPPLY vdd 0 pwl(0 0 10u {vdd})", SETTLED_VDDD, EN_HIGH, "tran 20n 40u"),
    "en_fall": (SETTLED_VDD, SETTLED_VDDD, "VEN en 0 pwl(0 {vddd} 10u {vddd} 10.02u 0)", "tran 20n 30u"),
    "en_rise": (SETTLED_VDD, SETTLED_VDDD, "VEN en 0 pwl(0 0 5u 0 5.02u {vddd})", "tran 20n 30u"),
    "vddd_off": (SETTLED_VDD, "VLOGIC vddd 0 pwl(0 {vddd} 10u {vddd} 11u 0)", EN_HIGH, "tran 20n 40u"),
    "vddd_on": (SETTLED_VDD, "VLOGIC vddd 0 pwl(0 0 5u 0 6u {vddd})", EN_HIGH, "tran 20n 40u"),
}

TRANSISTOR = re.compile(r"^\s*\d+\s*:\s*(q\.\S*npn13g2\S*)\s+(\S+)\s+(\S+)\s+(\S+)", re.IGNORECASE)


def deck(supply, logic, enable, analysis, lines):
    return "\n".join([
        "* argon_tone vce bench",
        ".option method=gear reltol=1e-4",
        spice.header(),
        spice.circuit(32, SOURCE, supply, logic, enable),
        ".control",
        *lines(analysis),
        ".endc",
        ".end",
        "",
    ])


def transistors():
    """Every npn13G2 of the flattened circuit, with its collector and emitter nodes."""
    spice.run("vce_listing", deck(*EVENTS["en_high"][:3], "op", lambda analysis: ["listing e"]), [])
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
    def lines(analysis):
        body = ["set wr_singlescale"]
        if analysis != "op":
            body.append("save " + " ".join(sorted({f"v({node})" for pair in devices.values() for node in pair if node != "0"})))
        body.append(analysis)
        names = []
        for index, (collector, emitter) in enumerate(devices.values()):
            terms = [f"v({node})" if node != "0" else "0" for node in (collector, emitter)]
            body.append(f"let vce{index} = {terms[0]} - {terms[1]}")
            names.append(f"vce{index}")
        body.append(f"wrdata {output} " + " ".join(names))
        return body
    return lines


def largest(path, devices):
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise measure.MeasurementError(f"cannot read {path}: {error}") from error
    if table.shape[1] != len(devices) + 1 or not np.all(np.isfinite(table)):
        raise measure.MeasurementError(f"{path}: expected {len(devices) + 1} finite columns")
    values = table[:, 1:]
    column = int(np.argmax(values.max(axis=0)))
    return float(values[:, column].max()), list(devices)[column]


def main():
    devices = transistors()
    print(f"npn_count = {len(devices)}")
    for name, (supply, logic, enable, analysis) in EVENTS.items():
        output = f"vce_{name}.txt"
        path = spice.run(f"vce_{name}", deck(supply, logic, enable, analysis, event_lines(devices, output)), [output])[0]
        value, device = largest(path, devices)
        print(f"vce_max = {value:.4f}")
        print(f"{name}: {value:.4f} V at {device}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasurementError, spice.SimulationError, OSError) as error:
        print(f"vce: {error}", file=sys.stderr)
        sys.exit(1)
