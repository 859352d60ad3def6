"""Decks for the command benches: the corner's header, the cells and the standard fixture."""

import os
import re
import subprocess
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
    """The corner's header, with its temperature and supply replaced where asked."""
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


def circuit(code, source, supply=SUPPLY, logic=LOGIC, enable=ENABLE):
    """The IP in its fixture; supplies default to the header's parameters and EN to VDDD."""
    return "\n".join([
        f".include {environment('SIGNOFF_NETLIST')}",
        f".include {ROOT / 'ip' / 'argon_tone.spice'}",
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
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited {result.returncode} on {name}; see {name}.log")
    for line in (result.stdout + result.stderr).splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE) and "no error" not in line.lower():
            raise SimulationError(f"ngspice reported on {name}: {line.strip()}")
    missing = [path.name for path in paths if not path.exists() or path.stat().st_size == 0]
    if missing:
        raise SimulationError(f"{name} wrote no {', '.join(missing)}")
    return paths
