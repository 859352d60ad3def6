"""Decks for the command benches: the corner's header, the cells and the standard fixture."""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class SimulationError(RuntimeError):
    """ngspice failed or left no result."""


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set: run this bench through signoff")
    return value


def header(temp=None, vdd=None):
    """The corner's header, with its temperature and supply replaced where given."""
    text = Path(environment("SIGNOFF_HEADER")).read_text()
    if temp is not None:
        text, count = re.subn(r"(?m)^\.temp\s+\S+", f".temp {temp}", text)
        if count != 1:
            raise SimulationError("the header has no single .temp line")
    if vdd is not None:
        text, count = re.subn(r"(?m)^\.param\s+vdd\s*=\s*\S+", f".param vdd={vdd}", text)
        if count != 1:
            raise SimulationError("the header has no single .param vdd line")
    return text


SUPPLY = "VSUPPLY vdd 0 {vdd}"
LOGIC = "VLOGIC vddd 0 {vddd}"
ENABLE = "EEN en 0 vddd 0 1"

# Power-up: both supplies ramp from 0 in 5 us and every node starts at 0 V (uic)
RAMP_SUPPLY = "VSUPPLY vdd 0 dc {vdd} pwl(0 0 5u {vdd})"
RAMP_LOGIC = "VLOGIC vddd 0 dc {vddd} pwl(0 0 5u {vddd})"
RAMP_SUPPLY_SLOW = "VSUPPLY vdd 0 dc {vdd} pwl(0 0 20u {vdd})"


def circuit(code, source, supply=SUPPLY, logic=LOGIC, enable=ENABLE):
    """The IP in its fixture; supplies default to the header's parameters and EN to VDDD."""
    return "\n".join([
        f".include {environment('SIGNOFF_NETLIST')}",
        f".param code={int(code)}",
        supply,
        logic,
        enable,
        source,
        f".include {ROOT / 'bench' / 'fixture.inc'}",
    ])


def run(name, deck, outputs):
    """Run one deck in the corner's folder; return the paths of the files it must write."""
    folder = Path(environment("SIGNOFF_DIR"))
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(deck)
    paths = [folder / output for output in outputs]
    for path in paths:
        path.unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    try:
        check_run(name, result)
    except SimulationError:
        # A refused run's tables are removed, so that nothing reads them as results
        for path in paths:
            path.unlink(missing_ok=True)
        raise
    missing = [path.name for path in paths if not path.exists() or path.stat().st_size == 0]
    if missing:
        raise SimulationError(f"{name} wrote no {', '.join(missing)}")
    return paths


def check_run(name, result):
    """Refuse an ngspice run that failed, reported an error or fell back to its transient op."""
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited {result.returncode} on {name}; see {name}.log")
    for line in (result.stdout + result.stderr).splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE) and "no error" not in line.lower():
            raise SimulationError(f"ngspice reported on {name}: {line.strip()}")
        # ngspice's last resort for an operating point is a short transient, which can stop short
        # of the settled state and still report success.
        if "Transient op started" in line:
            raise SimulationError(f"the operating point of {name} needed ngspice's transient op")


# Which power-up node voltages become nodesets, tried in this order until an operating point converges
# without ngspice's transient op. The state has the deck's own code (see state_at_code), so every net
# goes first: from the analog nets alone the solver ran into NaN for about 100 s at some corners and
# samples before it gave up. The other two leave the logic, or all but the analog nets, to the solver.
ANALOG_NODE = re.compile(r"^(out|in|xdut\.(x|y|vref|i0|idac|ivref|enh|enhb)|xdut\.x(ptat|vref|core|buf|dac)\..*)$")
LOGIC_NODE = re.compile(r"^(trim\d|xdut\.(b\d|bb\d|d\d|db\d|ok|eno|enob)|xdut\.x(shift\w*|ctrl|ok)\.)")
SELECTIONS = (
    ("every net", lambda node: True),
    ("analog nets", ANALOG_NODE.match),
    ("all but the logic", lambda node: not LOGIC_NODE.match(node)),
)

# Nets of one trim bit: its pin, the control logic's and level shifter's nets, and the DAC units it switches
BIT_NODE = re.compile(r"^(trim|xdut\.(?:b|bb|d|db)|xdut\.xctrl\.x(?:b|bb)|xdut\.xshift|xdut\.xdac\.(?:tail|xbit))(\d)(.*)$")
UNIT = re.compile(r"^_\d+")
BITS = 6


def state_at_code(state, from_code, to_code):
    """A state powered up at one code, with each bit's nets taken from a bit that stood as the new one does.

    A DAC unit takes the value of the first unit of that bit. A net with no such bit is left out.
    """
    example = {(from_code >> bit) & 1: bit for bit in range(BITS)}
    moved = {}
    for node, value in state.items():
        match = BIT_NODE.match(node)
        if not match:
            moved[node] = value
            continue
        prefix, bit, rest = match.groups()
        source = example.get((to_code >> int(bit)) & 1)
        if source is None:
            continue
        first_unit = UNIT.sub("_01", rest)
        for candidate in (f"{prefix}{source}{rest}", f"{prefix}{source}{first_unit}"):
            if candidate in state:
                moved[node] = state[candidate]
                break
    return moved


# Many nets hold a few fF at under a volt, less charge than ngspice's default chgtol of 10 fC, so
# the truncation error of their charge went unchecked and Newton's method failed at the enable edges
# ("timestep too small"). 0.1 fC takes them into account; the step limit is then 10 ns.
CHARGE_TOLERANCE = ".option chgtol=1e-16"


# Self-heating off in every npn13G2, as in the schematic (the note "npn13G2 thermal node gave NaN in
# the operating point"). The extracted core writes each npn13G2 with nx alone, so the kit's default
# selft=1 would hold there: each deck sets that default to 0 and parses again before its first analysis.
SELF_HEATING_OFF = ("alterparam npn13G2 selft=0", "reset")


def control(*commands):
    """The deck's control section and its end, self-heating off before the first command."""
    return "\n".join([".control", *SELF_HEATING_OFF, *commands, ".endc", ".end", ""])


def run_again_if_stopped(name, deck, second_deck, outputs, how):
    """Run a transient deck; if ngspice stops with a timestep too small, run the second deck once, keeping the first log."""
    try:
        return run(name, deck, outputs)
    except SimulationError:
        log = Path(environment("SIGNOFF_DIR")) / f"{name}.log"
        if "Timestep too small" not in log.read_text():
            raise
        log.rename(log.with_name(f"{name}_first.log"))
        print(f"{name}: timestep too small, run again {how}", file=sys.stderr)
        return run(name, second_deck, outputs)


def power_up_state(name, code, source, temp=None, vdd=None):
    """Node voltages at the end of a power-up: 25 us after a 5 us ramp, or 20 us after a 20 us one.

    The whole circuit's operating point is found from the state it powers up into, so that a
    self-biased block cannot be solved into a state that the part never reaches.
    """
    def deck(supply, stop):
        return "\n".join([
            f"* argon_tone power-up for {name}",
            header(temp=temp, vdd=vdd),
            circuit(code, source, supply, RAMP_LOGIC),
            CHARGE_TOLERANCE,
            control("set wr_vecnames",
                    "set wr_singlescale",
                    f"tran 5n {stop} {stop - 0.1e-6:.6g} 10n uic",
                    f"wrdata {name}_settled.txt all"),
        ])

    # At -40 C VDDD_OK trips about 4 us after VDDD has settled, so with the 5 us ramp the whole part
    # enables at once at full VDD, and there ngspice stopped with a timestep too small (ff and ss,
    # 2.3 V). A power-up that stops so is run again with VDD ramping over 20 us, so that the part
    # enables while VDD is still rising; it then settles for 20 us as well.
    path = run_again_if_stopped(f"{name}_power_up", deck(RAMP_SUPPLY, 30e-6), deck(RAMP_SUPPLY_SLOW, 40e-6),
                                [f"{name}_settled.txt"], "with a 20 us VDD ramp")[0]
    return last_state(path)


def last_state(path):
    """Node voltages at the last point of a `wrdata ... all` table, without the devices' inner nodes."""
    with path.open() as table:
        names = table.readline().split()
        last = None
        for last in table:
            pass
    if last is None:
        raise SimulationError(f"{path.name} holds no point")
    values = last.split()
    if len(values) != len(names):
        raise SimulationError(f"{path.name}: {len(names)} names but {len(values)} values")
    state = {node: float(value) for node, value in zip(names[1:], values[1:]) if "#" not in node}
    if "xdut.x" not in state:
        raise SimulationError(f"{path.name} holds no voltage of the IP's nodes")
    return state


# Every net is tried first by Newton's method alone from the nodesets, with KLU, at the
# configuration's reltol of 1e-4; a failure there takes seconds. Then with gmin and source stepping:
# the analog nets with the sparse solver at ngspice's default reltol of 1e-3, with KLU at 1e-4, and
# every net at 1e-3. The kit's npn13G2 card gives Newton's method a basin of a few mV above about 92 C
# at hbt_wcs (note "No operating point of the trimmed part at ss and 95 C"), and there each of these
# converged where the others failed, in some runs and not in others. At 85 C the two reltols gave f0
# and gain to six digits.
#
# ngspice's last resort, a transient op, is refused by run(). Each attempt gives it 2 ns, so that a
# failed attempt ends sooner; optran's first three figures stand for noopiter, gminsteps, srcsteps.
SHORT_TRANSIENT_OP = "optran 1 0 0 1n 2n 0"
SHORT_TRANSIENT_OP_STEPPING = "optran 1 1 1 1n 2n 0"
DIRECT = ("Newton alone, KLU", ".option klu gminsteps=0 srcsteps=0", SHORT_TRANSIENT_OP)
STEPPING = ("stepping, sparse, reltol 1e-3", ".option reltol=1e-3", SHORT_TRANSIENT_OP_STEPPING)
KLU_STEPPING = ("stepping, KLU", ".option klu", SHORT_TRANSIENT_OP_STEPPING)
EVERY_NET, ANALOG_NETS, ALL_BUT_LOGIC = SELECTIONS
ATTEMPTS = ((EVERY_NET, DIRECT), (ANALOG_NETS, STEPPING), (ANALOG_NETS, KLU_STEPPING), (EVERY_NET, STEPPING))


def nodesets(state):
    """One .nodeset line for each node voltage of a state."""
    return [f".nodeset v({node})={value:.9g}" for node, value in state.items()]


def run_from_state(name, state, deck_for, outputs, attempts=ATTEMPTS):
    """Run a deck whose operating point starts from a power-up state, trying each nodeset selection."""
    failures = []
    for (label, chosen), (solver, option, fallback) in attempts:
        label = f"{label}, {solver}"
        nodeset = "\n".join([option] + nodesets({node: value for node, value in state.items() if chosen(node)}))
        deck = deck_for(nodeset)
        if deck.count("\n.control\n") != 1:
            raise SimulationError(f"the deck of {name} has no single control section")
        deck = deck.replace("\n.control\n", f"\n.control\n{fallback}\n", 1)
        started = time.monotonic()
        try:
            paths = run(name, deck, outputs)
        except SimulationError as error:
            failures.append(f"{label}: {error}")
            print(f"{name}: no operating point from {label} in {time.monotonic() - started:.0f} s: {error}",
                  file=sys.stderr)
            continue
        if failures:
            print(f"{name}: operating point from {label}", file=sys.stderr)
        return paths
    raise SimulationError(f"no operating point for {name}; " + "; ".join(failures))


def command(name, main):
    """Run a command bench; a failed simulation or measurement exits non-zero with its reason."""
    try:
        main()
    except (ValueError, RuntimeError, OSError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
