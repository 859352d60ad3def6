"""Block runs behind the model: PTAT with VREF and the DAC, the DAC law, the conveyor, the passives and the buffer."""

import math
import re
from pathlib import Path

from . import measure, model, spice

# DAC output held at 0.6 VDD, near the I0 mirror's diode one VSG below VDD
DAC_OUTPUT = 0.6

FIGURE = re.compile(r"^([\w()]+)\s+=\s+(\S+)\s*$", re.MULTILINE)

# The conveyor is swept past the highest f0 that a code reaches at any corner and temperature.
CORE_SWEEP = "ac dec 100 10k 3meg"

# R1 and the four plates of C1 and C2, as in the top level
R1 = "rppd w=2u l=50u b=0"
PLATE = "cap_cmim w=70.7u l=70.7u"
PLATES = "ABCD"


def printed(name, names):
    """The figures that a run printed, each exactly once."""
    log = (Path(spice.environment("SIGNOFF_DIR")) / f"{name}.log").read_text()
    found = {}
    for key, value in FIGURE.findall(log):
        found.setdefault(key, []).append(value)
    values = {}
    for key in names:
        if len(found.get(key, [])) != 1:
            raise spice.SimulationError(f"{name}.log prints {key} {len(found.get(key, []))} times, not once")
        try:
            values[key] = float(found[key][0])
        except ValueError as error:
            raise spice.SimulationError(f"{name}.log: {key} = {found[key][0]} is not a number") from error
        if not math.isfinite(values[key]):
            raise spice.SimulationError(f"{name}.log: {key} is not finite")
    return values


def bits(code):
    """Bit sources of the DAC at one code: each bit and its complement at VDD levels."""
    lines = []
    for bit in range(spice.BITS):
        on = (code >> bit) & 1
        lines.append(f"Eb{bit} b{bit} 0 vdd 0 {on}")
        lines.append(f"Ebb{bit} bb{bit} 0 vdd 0 {1 - on}")
    return lines


DAC_PINS = " ".join([f"b{bit}" for bit in range(spice.BITS)] + [f"bb{bit}" for bit in range(spice.BITS)])


def bias_circuit(supply):
    return [
        f".include {spice.environment('SIGNOFF_NETLIST')}",
        supply,
        "Eenable enh 0 vdd 0 1",
        "Venable_bar enhb 0 0",
        *bits(model.MID_CODE),
        "Xptat idac_out ivref enh enhb vdd 0 ptat",
        "Vreference idac_out idac 0",
        "Xvref ivref vref enh enhb vdd 0 vref",
        f"Xdac idac i0 {DAC_PINS} enh enhb vdd 0 dac",
        f"Eoutput i0_level 0 vdd 0 {DAC_OUTPUT}",
        "Vi0 i0_level i0 0",
        "Iprobe 0 vref dc 0 ac 1",
    ]


def settled(path):
    """Node voltages at the last time point of a wrdata table."""
    with path.open() as table:
        names = table.readline().split()
        last = None
        for last in table:
            pass
    values = [] if last is None else last.split()
    if not names or len(values) != len(names):
        raise spice.SimulationError(f"{path.name} holds no complete time point")
    return {node: float(value) for node, value in zip(names, values) if node != "time" and "#" not in node}


def bias(temp):
    """PTAT current into the DAC reference, VREF, its output impedance and I0 at code 32.

    The self-biased blocks settle in a transient, 60 us after a 10 us supply ramp, and the
    operating point of the .ac starts from there.
    """
    name = f"model_bias_{temp:g}"
    power_up = "\n".join([
        f"* model bench: ptat, vref and dac at {temp:g} C, power-up",
        spice.header(temp=temp),
        *bias_circuit("Vsupply vdd 0 pwl(0 0 10u {vdd})"),
        spice.CHARGE_TOLERANCE,
        spice.control("set wr_vecnames", "set wr_singlescale", "tran 20n 60u 59.9u 20n uic",
                      f"wrdata {name}_settled.txt all"),
    ])
    state = settled(spice.run(f"{name}_power_up", power_up, [f"{name}_settled.txt"])[0])
    deck = "\n".join([
        f"* model bench: ptat, vref and dac at {temp:g} C",
        spice.header(temp=temp),
        *bias_circuit("Vsupply vdd 0 {vdd}"),
        *spice.nodesets(state),
        spice.control("op",
                      "let iref = i(vreference)",
                      "let i0 = i(vi0)",
                      "let vref_v = v(vref)",
                      "print iref i0 vref_v",
                      CORE_SWEEP,
                      "let vref_output = v(vref)",
                      "set wr_singlescale",
                      f"wrdata {name}.txt vref_output"),
    ])
    path = spice.run(name, deck, [f"{name}.txt"])[0]
    frequency, impedance = measure.read_response(path)
    return {**printed(name, ("iref", "i0", "vref_v")), "frequency": frequency, "vref_output": impedance}


def dac_law(temp, iref):
    """I0 at each code of the law's fit, the DAC alone from the PTAT's current."""
    name = f"model_dac_{temp:g}"
    commands = []
    for code in model.DAC_CODES:
        for bit in range(spice.BITS):
            on = (code >> bit) & 1
            commands += [f"alter eb{bit} gain = {on}", f"alter ebb{bit} gain = {1 - on}"]
        commands += ["op", f"let i0_code{code} = i(vi0)", f"print i0_code{code}", "destroy all"]
    deck = "\n".join([
        f"* model bench: dac law at {temp:g} C",
        spice.header(temp=temp),
        f".include {spice.environment('SIGNOFF_NETLIST')}",
        "Vsupply vdd 0 {vdd}",
        "Venable enh 0 {vdd}",
        "Venable_bar enhb 0 0",
        f"Ireference vdd idac {iref:.9g}",
        *bits(0),
        f"Xdac idac i0 {DAC_PINS} enh enhb vdd 0 dac",
        f"Eoutput i0_level 0 vdd 0 {DAC_OUTPUT}",
        "Vi0 i0_level i0 0",
        spice.control(*commands),
    ])
    spice.run(name, deck, [])
    values = printed(name, [f"i0_code{code}" for code in model.DAC_CODES])
    return {code: values[f"i0_code{code}"] for code in model.DAC_CODES}


def free_copy(level, i0):
    """The conveyor at one I0 with X and Z tied and Y through R1 from VREF, as in the filter."""
    return [f"Isink_op{level} iin_op{level} 0 {i0:.9g}",
            f"XRy_op{level} vref y_op{level} 0 {R1}",
            f"Xop{level} y_op{level} x_op{level} x_op{level} iin_op{level} enh enhb vdd 0 cccii"]


def driven_copies(level, i0, y, x):
    """Four copies of the conveyor held at the free copy's operating point, each driven at one port.

    The sources start at that operating point: from 1 V, or from VREF, the copies with X=Z held
    found no operating point at ff and -40 C without ngspice's transient op.
    """
    n = level
    core = "enh enhb vdd 0 cccii"
    return [
        f"* I0 of code {n}",
        f"Isink_node{n} iin_node{n} 0 {i0:.9g}",
        f"Vy_node{n} y_node{n} 0 dc {y:.10g}",
        f"Vnode{n} x_node{n} 0 dc {x:.10g} ac 1",
        f"Xnode{n} y_node{n} x_node{n} x_node{n} iin_node{n} {core}",
        f"Isink_input{n} iin_input{n} 0 {i0:.9g}",
        f"Vy_input{n} y_input{n} 0 dc {y:.10g} ac 1",
        f"Vnode_input{n} x_input{n} 0 dc {x:.10g}",
        f"Xinput{n} y_input{n} x_input{n} x_input{n} iin_input{n} {core}",
        f"Isink_x{n} iin_x{n} 0 {i0:.9g}",
        f"Vy_x{n} y_x{n} 0 dc {y:.10g}",
        f"Vx_x{n} x_x{n} 0 dc {x:.10g} ac 1",
        f"Vz_x{n} z_x{n} 0 dc {x:.10g}",
        f"Xx{n} y_x{n} x_x{n} z_x{n} iin_x{n} {core}",
        f"Isink_z{n} iin_z{n} 0 {i0:.9g}",
        f"Vy_z{n} y_z{n} 0 dc {y:.10g}",
        f"Vx_z{n} x_z{n} 0 dc {x:.10g}",
        f"Vz_z{n} z_z{n} 0 dc {x:.10g} ac 1",
        f"Xz{n} y_z{n} x_z{n} z_z{n} iin_z{n} {core}",
    ]


def supplies(temp, vref):
    return [spice.header(temp=temp),
            f".include {spice.environment('SIGNOFF_NETLIST')}",
            "Vsupply vdd 0 {vdd}",
            "Venable enh 0 {vdd}",
            "Venable_bar enhb 0 0",
            f"Vreference vref 0 {vref:.9g}"]


def conveyor_operating_point(temp, i0_by_level, vref):
    """Y and X=Z of the free conveyor at each I0."""
    name = f"model_core_op_{temp:g}"
    lines = [line for level, i0 in i0_by_level.items() for line in free_copy(level, i0)]
    commands = ["op"] + [f"print v(y_op{level}) v(x_op{level})" for level in i0_by_level]
    deck = "\n".join([f"* model bench: conveyor operating point at {temp:g} C", *supplies(temp, vref), *lines,
                      spice.control(*commands)])
    spice.run(name, deck, [])
    values = printed(name, [f"v({kind}_op{level})" for level in i0_by_level for kind in ("y", "x")])
    return {level: (values[f"v(y_op{level})"], values[f"v(x_op{level})"]) for level in i0_by_level}


# Complex responses written by the conveyor deck, in this order, for each I0
CONVEYOR_VECTORS = ("node", "input", "y_input", "y_node", "x", "z", "zz")


def conveyor_vectors(level):
    n = level
    return [f"let node{n} = -i(vnode{n})",
            f"let input{n} = -i(vnode_input{n})",
            f"let y_input{n} = -i(vy_input{n})",
            f"let y_node{n} = -i(vy_node{n})",
            f"let x{n} = -i(vx_x{n})",
            f"let z{n} = -i(vz_x{n})",
            f"let zz{n} = -i(vz_z{n})"]


PASSIVE_VECTORS = ("r1", "c1", "c2", "buffer", "buffer_input")
PASSIVE_RESPONSES = PASSIVE_VECTORS + ("vref_output",)


def conveyor_and_passives(temp, i0_by_level, vref, operating):
    """Conveyor at each I0, R1, C1, C2 and the buffer with its pin load, in one ac run."""
    name = f"model_core_{temp:g}"
    y, x = operating[model.MID_CODE]
    lines = []
    for level, i0 in i0_by_level.items():
        lines += driven_copies(level, i0, *operating[level])
    lines += [
        "* R1 between two sources at Y's level",
        f"Vr1_top r1_top 0 dc {y:.10g} ac 1",
        f"Vr1_bottom r1_bottom 0 dc {y:.10g}",
        f"XR1 r1_top r1_bottom 0 {R1}",
        "* C1, bottom plates on IN",
        "Vc1_in c1_in 0 dc 0 ac 1",
        f"Vc1_y c1_y 0 dc {y:.10g}",
        *[f"XC1{plate} c1_y c1_in {PLATE}" for plate in PLATES],
        "* C2 at X",
        f"Vc2 c2_x 0 dc {x:.10g} ac 1",
        *[f"XC2{plate} c2_x 0 {PLATE}" for plate in PLATES],
        "* buffer with the pin load",
        f"Vbuffer_in buffer_in 0 dc {x:.10g} ac 1",
        "Xbuffer buffer_in buffer_out vref enh enhb vdd 0 buffer",
        "Cload buffer_out 0 2p",
        "Rload buffer_out 0 100k",
    ]
    commands = [CORE_SWEEP]
    vectors = []
    for level in i0_by_level:
        commands += conveyor_vectors(level)
        vectors += [f"{vector}{level}" for vector in CONVEYOR_VECTORS]
    commands += ["let r1 = -i(vr1_top)", "let c1 = i(vc1_y)", "let c2 = -i(vc2)",
                 "let buffer = v(buffer_out)", "let buffer_input = -i(vbuffer_in)",
                 "set wr_singlescale", f"wrdata {name}.txt {' '.join(vectors)} {' '.join(PASSIVE_VECTORS)}"]
    vectors += list(PASSIVE_VECTORS)
    deck = "\n".join([f"* model bench: conveyor, passives and buffer at {temp:g} C", *supplies(temp, vref), *lines,
                      spice.control(*commands)])
    path = spice.run(name, deck, [f"{name}.txt"])[0]
    table = measure.read_table(path, 1 + 2 * len(vectors), least_rows=10)
    frequency = table[:, 0]
    responses = {vector: table[:, 1 + 2 * k] + 1j * table[:, 2 + 2 * k] for k, vector in enumerate(vectors)}
    return frequency, responses


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9}
WIRE_LOAD = re.compile(r"^C\w*\s+(y|x)\s+VSS\s+([0-9.]+)([fpn])\s*$", re.MULTILINE | re.IGNORECASE)


def wire_loads():
    """The estimated wire loads on Y and X in the top level's netlist, which no block run holds."""
    text = (spice.ROOT / "ip" / "argon_tone.spice").read_text()
    loads = {}
    for node, value, scale in WIRE_LOAD.findall(text):
        loads[node.lower()] = loads.get(node.lower(), 0.0) + float(value) * SCALE[scale.lower()]
    for node in ("y", "x"):
        if node not in loads:
            raise spice.SimulationError(f"ip/argon_tone.spice holds no wire load on {node}")
    return loads


def run(temp):
    """Every block figure that the fit takes at one temperature."""
    reference = bias(temp)
    currents = dac_law(temp, reference["iref"])
    i0_by_level = {level: currents[level] for level in model.FIT_CODES}
    operating = conveyor_operating_point(temp, i0_by_level, reference["vref_v"])
    frequency, responses = conveyor_and_passives(temp, i0_by_level, reference["vref_v"], operating)
    if reference["frequency"].shape != frequency.shape or not (reference["frequency"] == frequency).all():
        raise spice.SimulationError("the bias and conveyor runs swept different frequencies")
    responses["vref_output"] = reference.pop("vref_output")
    del reference["frequency"]
    return {
        "temp": temp,
        "bias": reference,
        "dac": currents,
        "frequency": frequency,
        "levels": {level: {"i0": i0_by_level[level],
                           **{vector: responses[f"{vector}{level}"] for vector in CONVEYOR_VECTORS}}
                   for level in model.FIT_CODES},
        "passives": {vector: responses[vector] for vector in PASSIVE_RESPONSES},
        "operating": {f"{kind}_op{level}": value for level, pair in operating.items()
                      for kind, value in zip(("y", "x"), pair)},
        "wires": wire_loads(),
    }
