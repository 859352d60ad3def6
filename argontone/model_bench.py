"""Command bench `model`: the Verilog-A model from this corner's block runs, against the whole circuit.

The blocks run at -40, 27 and 95 C and at the corner's own temperature, each with the corner's
process and supply. The whole circuit powers up once at code 32 and its .ac at codes 0, 32 and 63
starts from that state. Prints f0_error_pct, |f0 model / f0 circuit - 1| in percent, at each of the
three codes, the f0 of both, and the fitted figures at the corner's temperature. Writes the model's
f0 at all 64 codes and each temperature to maps.csv and the fitted parameters to fit.json.
"""

import json
from pathlib import Path

from . import measure, model, model_blocks, model_run, spice, sweep_bench, trim
from .trim_bench import SOURCE

MAP_TEMPERATURES = (-40.0, 27.0, 95.0)
COMPARED_CODES = model.FIT_CODES


def circuit_f0():
    """f0 of the whole circuit at each compared code, from one power-up at code 32."""
    state = spice.power_up_state("model_circuit", model.MID_CODE, SOURCE)
    f0 = {}
    for code in COMPARED_CODES:
        path = spice.run_from_state(f"model_circuit_{code}", spice.state_at_code(state, model.MID_CODE, code),
                                    lambda nodeset, code=code: sweep_bench.deck(code, nodeset, "model_circuit"),
                                    [f"model_circuit_{code}.txt"])[0]
        f0[code] = measure.bandpass(*measure.read_response(path))["f0"]
    return f0


def report(parameters):
    """The fitted figures at the corner's temperature, in the units of their names."""
    law = model.law_at(parameters, model.MID_CODE)
    blocks = parameters["blocks"]
    figures = {
        "iref_ua": blocks["iref"] * 1e6,
        "i0_code32_ua": model.dac_current(parameters, model.MID_CODE) * 1e6,
        "i0_code0_ua": parameters["i_fixed"] * 1e6,
        "ilsb_na": parameters["i_bit0"] * 1e9,
        "dac_law_error_pct": abs(parameters["dac_law_error_pct"]),
        "vref_v": blocks["vref_v"],
        "r1_kohm": parameters["r1"] / 1e3,
        "c1_pf": parameters["c1"] * 1e12,
        "c2_pf": parameters["c2"] * 1e12,
        "rx_scale": parameters["rho"],
        "rx_code32_kohm": law["rx"] / 1e3,
        "lx_code32_uh": law["lx"] * 1e6,
        "alpha_code32": law["alpha"],
        "alpha_lag_ns": law["tau_alpha"] * 1e9,
        "beta_code32": law["beta"],
        "beta_lag_ns": law["tau_beta"] * 1e9,
        "rz_code32_mohm": 1e-6 / law["gz"],
        "buffer_gain": parameters["gain"],
        "buffer_pole_mhz": parameters["pole"] / 1e6,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if name == "dac_law_error_pct" else f"{name} = {value:.6g}")


def main():
    folder = Path(spice.environment("SIGNOFF_DIR"))
    corner_temp = float(spice.environment("SIGNOFF_TEMP"))
    temperatures = sorted(set(MAP_TEMPERATURES) | {corner_temp})

    # Block runs and the fit at each temperature
    fits = {}
    for temp in temperatures:
        blocks = model_blocks.run(temp)
        fits[temp] = model.fit(blocks)
        fits[temp]["blocks"] = {"iref": blocks["bias"]["iref"], "i0_code32_bias": blocks["bias"]["i0"],
                                "vref_v": blocks["bias"]["vref_v"], **blocks["operating"]}

    # Model at every code and temperature
    maps = {temp: model_run.f0_by_code(folder, f"model_{temp:g}", fits[temp], list(trim.CODES))
            for temp in temperatures}

    # Whole circuit
    circuit = circuit_f0()

    report(fits[corner_temp])
    for code in COMPARED_CODES:
        print(f"f0_circuit_mhz = {circuit[code] / 1e6:.6f}")
        print(f"f0_model_mhz = {maps[corner_temp][code]['f0'] / 1e6:.6f}")
    for code in COMPARED_CODES:
        error = abs(maps[corner_temp][code]["f0"] / circuit[code] - 1.0) * 100.0
        print(f"f0_error_pct = {error:.4f}")

    # Records for the maps
    with (folder / "maps.csv").open("w") as table:
        table.write("temp_c,code,f0_hz,gain\n")
        for temp in temperatures:
            for code in trim.CODES:
                table.write(f"{temp:g},{code},{maps[temp][code]['f0']:.7g},{maps[temp][code]['gain']:.6g}\n")
    record = {f"{temp:g}": {key: value for key, value in fit.items()} for temp, fit in fits.items()}
    record["circuit_f0_hz"] = {str(code): value for code, value in circuit.items()}
    record["corner_temp_c"] = corner_temp
    (folder / "fit.json").write_text(json.dumps(record, indent=1) + "\n")


if __name__ == "__main__":
    spice.command("model", main)
