"""The Verilog-A model in ngspice: f0 at a set of codes, one deck for each temperature."""

import subprocess
from pathlib import Path

from . import measure, model
from .trim_bench import SWEEP

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "argon_tone.osdi"


class ModelError(RuntimeError):
    """The model did not build or did not run."""


def deck(name, parameters, codes, osdi):
    """One model instance for each code, in the bench's source and load."""
    lines = [f"* argon_tone model at {parameters['temp']:g} C", f".temp {parameters['temp']:g}",
             "Vsource source 0 dc 0 ac 1"]
    for code in codes:
        lines += [model.model_card(f"filter{code}", parameters, code),
                  f"Rsource{code} source in{code} 100",
                  f"Nfilter{code} in{code} out{code} 0 filter{code}",
                  f"Cload{code} out{code} 0 2p",
                  f"Rload{code} out{code} 0 100k"]
    vectors = " ".join(f"h{code}" for code in codes)
    lines += [".control", f"pre_osdi {osdi}", SWEEP,
              *[f"let h{code} = v(out{code})/v(in{code})" for code in codes],
              "set wr_singlescale", f"wrdata {name}.txt {vectors}", ".endc", ".end", ""]
    return "\n".join(lines)


def f0_by_code(folder, name, parameters, codes, osdi=OSDI):
    """f0 and gain at f0 of the model at each code, at the parameters' temperature."""
    if not Path(osdi).exists():
        raise ModelError(f"{osdi} is missing: run make model")
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(deck(name, parameters, codes, osdi))
    output = folder / f"{name}.txt"
    output.unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ModelError(f"ngspice exited {result.returncode} on {name}; see {name}.log")
    # ngspice drops a parameter that the compiled model does not know with a warning alone.
    for text in (result.stdout + result.stderr).splitlines():
        lower = text.lower()
        if ("error" in lower and "no error" not in lower) or "unrecognized parameter" in lower:
            raise ModelError(f"ngspice reported on {name}: {text.strip()}")
    table = measure.read_table(output, 1 + 2 * len(codes), least_rows=10)
    results = {}
    for k, code in enumerate(codes):
        response = table[:, 1 + 2 * k] + 1j * table[:, 2 + 2 * k]
        f0, gain = measure.peak(table[:, 0], response)
        results[code] = {"f0": f0, "gain": gain}
    return results
