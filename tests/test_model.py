import copy
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from argontone import measure, model, model_run

TEMP = 27.0
FREQUENCY = np.logspace(4, math.log10(3e6), 241)

# Known parameters, near those of the circuit at tt
DAC = {"i_fixed": 1.2e-6, **{f"i_bit{bit}": 33e-9 * 2 ** bit for bit in range(model.BITS)}}
PASSIVES = {"r1": 6.4e3, "c1": 31e-12, "c2": 29e-12, "gain": 0.95, "pole": 21e6, "c_buffer": 45e-15,
            "r_vref": 52.0, "l_vref": 2e-6}
WIRES = {"y": 60e-15, "x": 70e-15}
LAW = {"rho": 1.03, "rs": 40.0, "lx_0": -9e-7, "lx_1": 2e-10, "lx_2": 2.5e-13,
       "alpha_0": 0.994, "alpha_1": 4e-7, "tau_alpha_0": 5e-9, "tau_alpha_1": 9e-13,
       "beta_0": 0.993, "beta_1": -4e-7, "tau_beta_0": 1.5e-10, "tau_beta_1": 1e-12,
       "gz_0": 5e-7, "gz_1": -2e-11, "cz_0": 1.8e-13, "cz_1": -2e-18,
       "gy_0": 3e-8, "gy_1": -2e-12, "cy_0": 1e-13, "cy_1": -2e-18, "cyx_0": 4e-14, "cyx_1": 2e-18}


def i0_at(code):
    return model.dac_current(DAC, code)


def conveyor_responses(i0):
    """The six responses of the conveyor's copies for the known law at one I0."""
    s = 2j * math.pi * FREQUENCY
    re = model.thermal_voltage(TEMP) / (2 * i0)
    value = {name: LAW[f"{name}_0"] + LAW[f"{name}_1"] * re for name in model.LINES}
    zx = LAW["rho"] * re + LAW["rs"] + s * (LAW["lx_0"] + LAW["lx_1"] * re + LAW["lx_2"] * re ** 2)
    alpha = value["alpha"] / (1 + s * value["tau_alpha"])
    beta = value["beta"] / (1 + s * value["tau_beta"])
    zz = value["gz"] + s * value["cz"]
    return {"i0": i0, "x": 1 / zx, "z": alpha / zx, "zz": zz, "node": (1 + alpha) / zx + zz,
            "input": -(1 + alpha) * beta / zx, "y_input": value["gy"] + s * value["cy"], "y_node": -s * value["cyx"]}


def blocks():
    s = 2j * math.pi * FREQUENCY
    return {
        "temp": TEMP,
        "dac": {code: i0_at(code) for code in model.DAC_CODES},
        "frequency": FREQUENCY,
        "levels": {code: conveyor_responses(i0_at(code)) for code in model.FIT_CODES},
        "passives": {"r1": np.full(FREQUENCY.shape, 1 / PASSIVES["r1"], dtype=complex),
                     "c1": s * PASSIVES["c1"], "c2": s * PASSIVES["c2"],
                     "buffer": PASSIVES["gain"] / (1 + s / (2 * math.pi * PASSIVES["pole"])),
                     "buffer_input": s * PASSIVES["c_buffer"],
                     "vref_output": PASSIVES["r_vref"] + s * PASSIVES["l_vref"]},
        "wires": dict(WIRES),
    }


def test_known_parameters_come_back():
    fitted = model.fit(blocks())
    wires = {f"c_wire_{node}": value for node, value in WIRES.items()}
    # Lx passes exactly through three levels, so its terms carry the sweep's interpolation error most.
    for name, value in {**DAC, **PASSIVES, **LAW, **wires}.items():
        tolerance = 1e-2 if name.startswith("lx_") else 1e-3
        assert fitted[name] == pytest.approx(value, rel=tolerance, abs=1e-21), name


def test_dac_law_error_is_zero_for_a_binary_dac():
    assert model.fit(blocks())["dac_law_error_pct"] == pytest.approx(0.0, abs=1e-9)


def test_dac_law_error_sees_a_short_bit():
    data = blocks()
    data["dac"][63] *= 1.01
    assert model.fit(data)["dac_law_error_pct"] == pytest.approx(100 / 1.01 - 100, rel=1e-6)


def test_levels_are_taken_near_their_own_f0():
    levels = model.fit(blocks())["levels"]
    f0 = [level["f0_estimate"] for level in levels]
    assert 0.7e6 < f0[0] < f0[1] < f0[2] < 2.0e6
    assert f0[2] / f0[0] == pytest.approx(math.sqrt(i0_at(63) / i0_at(0)), rel=0.05)


def test_doubled_rx_is_seen():
    data = blocks()
    for level in data["levels"].values():
        for name in ("x", "z", "node", "input"):
            level[name] = level[name] / 2
        level["node"] = level["node"] + level["zz"] / 2
    assert model.fit(data)["rho"] == pytest.approx(2 * LAW["rho"], rel=0.01)


@pytest.mark.parametrize("path", [("dac", 16), ("levels", 63), ("passives", "c2"), ("passives", "vref_output"),
                                  ("levels", 0, "zz"), ("levels", 32, "y_node"), ("wires", "x"), ("temp",)])
def test_missing_block_figure_fails(path):
    data = blocks()
    target = data
    for key in path[:-1]:
        target = target[key]
    del target[path[-1]]
    with pytest.raises(model.FitError):
        model.fit(data)


@pytest.mark.parametrize("garble", ["nan_response", "negative_current", "falling_frequency", "short_response", "text"])
def test_garbled_block_figure_fails(garble):
    data = blocks()
    if garble == "nan_response":
        data["levels"][32]["node"][100] = complex("nan")
    elif garble == "negative_current":
        data["dac"][0] = -1e-6
    elif garble == "falling_frequency":
        data["frequency"] = data["frequency"][::-1].copy()
    elif garble == "short_response":
        data["passives"]["c1"] = data["passives"]["c1"][:10]
    else:
        data["levels"][0]["i0"] = "2u"
    with pytest.raises((model.FitError, TypeError)):
        model.fit(data)


def test_response_outside_the_sweep_fails():
    data = blocks()
    data["frequency"] = data["frequency"] / 10
    with pytest.raises(model.FitError):
        model.fit(data)


# The Verilog-A model, compiled here, against the bandpass of its own equations with ideal tracking


def analytic_f0(parameters, code):
    """Peak of the architecture's H(s) with alpha = 1, and the closed-form f0."""
    re = model.thermal_voltage(TEMP) / (2 * model.dac_current(parameters, code))
    rx = parameters["rho"] * re + parameters["rs"]
    r1, c1, c2 = parameters["r1"], parameters["c1"], parameters["c2"]
    s = 2j * math.pi * FREQUENCY
    h = 2 * s * r1 * c1 / (s * s * rx * r1 * c1 * c2 + s * (2 * r1 * c1 + rx * c2) + 2)
    return measure.peak(FREQUENCY, h)[0], math.sqrt(2 / (rx * r1 * c1 * c2)) / (2 * math.pi)


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    if shutil.which("openvaf") is None:
        pytest.fail("openvaf is not installed")
    output = tmp_path_factory.mktemp("model") / "argon_tone.osdi"
    source = Path(__file__).resolve().parent.parent / "model" / "argon_tone.va"
    subprocess.run(["openvaf", str(source), "-o", str(output)], check=True, capture_output=True)
    return output


def ideal(rx_scale=1.0):
    parameters = {**DAC, **PASSIVES, **{name: 0.0 for name in LAW}, "temp": TEMP, "c_wire_y": 0.0, "c_wire_x": 0.0}
    parameters.update({"rho": rx_scale, "alpha_0": 1.0, "beta_0": 1.0, "gain": 1.0, "pole": 1e12, "c_buffer": 0.0,
                       "r_vref": 0.0, "l_vref": 0.0})
    return parameters


def test_model_meets_its_equations(osdi, tmp_path):
    parameters = ideal()
    results = model_run.f0_by_code(tmp_path, "ideal", parameters, [0, 32, 63], osdi=osdi)
    for code in (0, 32, 63):
        peak, formula = analytic_f0(parameters, code)
        assert results[code]["f0"] == pytest.approx(peak, rel=2e-3)
        assert results[code]["f0"] == pytest.approx(formula, rel=0.03)
    assert results[32]["gain"] == pytest.approx(2 * PASSIVES["r1"] * PASSIVES["c1"] /
                                                (2 * PASSIVES["r1"] * PASSIVES["c1"] + PASSIVES["c2"] *
                                                 model.thermal_voltage(TEMP) / (2 * i0_at(32))), rel=0.01)


def test_model_follows_rx(osdi, tmp_path):
    low = model_run.f0_by_code(tmp_path, "low", ideal(1.0), [32], osdi=osdi)[32]["f0"]
    high = model_run.f0_by_code(tmp_path, "high", ideal(4.0), [32], osdi=osdi)[32]["f0"]
    assert low / high == pytest.approx(2.0, rel=0.05)


def test_alpha_lag_moves_f0(osdi, tmp_path):
    parameters = ideal()
    plain = model_run.f0_by_code(tmp_path, "plain", parameters, [32], osdi=osdi)[32]["f0"]
    lagging = copy.deepcopy(parameters)
    lagging["tau_alpha_0"] = 10e-9
    moved = model_run.f0_by_code(tmp_path, "lagging", lagging, [32], osdi=osdi)[32]["f0"]
    assert moved != pytest.approx(plain, rel=1e-3)


def test_vref_output_adds_to_r1(osdi, tmp_path):
    plain = model_run.f0_by_code(tmp_path, "plain", ideal(), [32], osdi=osdi)[32]["f0"]
    parameters = ideal()
    parameters["r_vref"] = parameters["r1"]
    doubled = model_run.f0_by_code(tmp_path, "doubled", parameters, [32], osdi=osdi)[32]["f0"]
    twice = ideal()
    twice["r1"] = 2 * twice["r1"]
    expected = analytic_f0(twice, 32)[0]
    assert doubled == pytest.approx(expected, rel=2e-3)
    assert doubled < plain / 1.3


def test_model_run_without_its_library_fails(tmp_path):
    with pytest.raises(model_run.ModelError):
        model_run.f0_by_code(tmp_path, "none", ideal(), [32], osdi=tmp_path / "missing.osdi")


def test_parameter_unknown_to_the_compiled_model_fails(osdi, tmp_path, monkeypatch):
    parameters = ideal()
    parameters["lambda"] = 1e-13
    monkeypatch.setattr(model, "MODEL_PARAMETERS", model.MODEL_PARAMETERS + ("lambda",))
    with pytest.raises(model_run.ModelError):
        model_run.f0_by_code(tmp_path, "unknown", parameters, [32], osdi=osdi)
