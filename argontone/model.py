"""Parameters of the Verilog-A model from the block runs at one corner and temperature.

Every small-signal figure is taken near the frequency where the filter peaks at that I0, so that the
model meets the conveyor's X=Z node there. Across I0 the figures follow laws in
re = VT/(2 I0): Rx = rho re + rs, Lx = lx_0 + lx_1 re + lx_2 re^2 through the three I0, and a
straight line in re for the others.
"""

import math

import numpy as np

MID_CODE = 32
FIT_CODES = (0, 32, 63)
DAC_CODES = (0, 1, 2, 4, 8, 16, 32, 63)
BITS = 6
REFERENCE_HZ = 1.154e6

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# Conveyor figures that follow a straight line in re, with the Verilog-A parameter names
LINES = ("alpha", "tau_alpha", "beta", "tau_beta", "gz", "cz", "gy", "cy", "cyx")
CONVEYOR_RESPONSES = ("node", "input", "y_input", "y_node", "x", "z", "zz")


class FitError(ValueError):
    """The block figures cannot give the model's parameters."""


def thermal_voltage(temp):
    return BOLTZMANN * (temp + 273.15) / CHARGE


def finite(name, value, positive=True):
    if value is None or not np.all(np.isfinite(value)) or (positive and not np.all(np.asarray(value) > 0)):
        raise FitError(f"{name} is {value!r}, not a {'positive' if positive else 'finite'} number")
    return value


def at(frequency, response, where):
    """A complex response at one frequency, linear in log f between points."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response)
    if frequency.ndim != 1 or frequency.size < 2 or response.shape != frequency.shape:
        raise FitError("a response needs one value at each of two or more frequencies")
    finite("a frequency", frequency)
    finite("a response", response, positive=False)
    if np.any(np.diff(frequency) <= 0):
        raise FitError("frequencies must rise")
    if not frequency[0] <= where <= frequency[-1]:
        raise FitError(f"{where:.4g} Hz lies outside the sweep")
    x = np.log(frequency)
    return complex(np.interp(math.log(where), x, response.real) + 1j * np.interp(math.log(where), x, response.imag))


def one_pole(value, frequency):
    """Gain and time constant of g/(1 + s tau) through one complex value."""
    inverse = 1.0 / value
    gain = 1.0 / inverse.real
    return gain, inverse.imag * gain / (2 * math.pi * frequency)


def dac_law(currents):
    """Fixed part and bit weights from I0 at code 0 and at each single bit; error of the law at code 63."""
    for code in DAC_CODES:
        finite(f"I0 at code {code}", currents.get(code))
    fixed = currents[0]
    weights = [currents[1 << bit] - fixed for bit in range(BITS)]
    for bit, weight in enumerate(weights):
        finite(f"the weight of bit {bit}", weight)
    law = fixed + sum(weights)
    return {"i_fixed": fixed, **{f"i_bit{bit}": weight for bit, weight in enumerate(weights)},
            "dac_law_error_pct": (law / currents[63] - 1.0) * 100.0}


def dac_current(law, code):
    return law["i_fixed"] + sum(law[f"i_bit{bit}"] for bit in range(BITS) if (code >> bit) & 1)


# The band of f0 over every code, corner and temperature
BAND_HZ = (0.5e6, 2.5e6)


def magnitude_pole(frequency, response):
    """Gain and pole of the one pole whose |H| fits the buffer's over the band, by least squares in f^2.

    OUT is the buffer's output, so only its magnitude moves the peak of |H|. A low-Q peak is flat,
    and a pole fitted to the phase at one frequency left the magnitude's slope, and f0, 0.2% off.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response)
    finite("the buffer's response", response, positive=False)
    band = (frequency >= BAND_HZ[0]) & (frequency <= BAND_HZ[1])
    if band.sum() < 5 or response.shape != frequency.shape:
        raise FitError("the buffer's sweep holds fewer than five points in the band of f0")
    inverse_square = 1.0 / np.abs(response[band]) ** 2
    offset, slope = np.linalg.lstsq(np.vstack([np.ones(band.sum()), frequency[band] ** 2]).T,
                                    inverse_square, rcond=None)[0]
    finite("the buffer's 1/|H|^2 at 0 Hz", offset)
    finite("the buffer's 1/|H|^2 slope in f^2", slope)
    return 1.0 / math.sqrt(offset), math.sqrt(offset / slope)


def passives(frequency, responses):
    """R1 at the sweep's low end, C1 and C2 from their susceptance at the reference frequency, and the buffer."""
    omega = 2 * math.pi * REFERENCE_HZ
    r1 = 1.0 / finite("R1's conductance", complex(responses["r1"][0]).real)
    c1 = finite("C1", at(frequency, responses["c1"], REFERENCE_HZ).imag / omega)
    c2 = finite("C2", at(frequency, responses["c2"], REFERENCE_HZ).imag / omega)
    gain, pole = magnitude_pole(frequency, responses["buffer"])
    c_buffer = at(frequency, responses["buffer_input"], REFERENCE_HZ).imag / omega
    finite("the buffer's input capacitance", c_buffer, positive=False)
    vref = at(frequency, responses["vref_output"], REFERENCE_HZ)
    finite("VREF's output resistance", vref.real)
    return {"r1": r1, "c1": c1, "c2": c2, "gain": gain, "pole": pole, "c_buffer": c_buffer,
            "r_vref": vref.real, "l_vref": vref.imag / omega}


def wire_loads(wires):
    """The top level's estimated wire loads on Y and on X."""
    return {f"c_wire_{node}": finite(f"the wire load on {node.upper()}", wires[node], positive=False)
            for node in ("y", "x")}


def conveyor_at(frequency, level, where):
    """The conveyor's figures at one frequency, from its copies at one I0.

    alpha is Z over X with Z held. The Z port's admittance comes from the copy with X held. The X
    port's impedance is what the X=Z node leaves for it: Zx = (1 + alpha) / (Ynode - Yz). beta follows
    from the node's current per volt at Y, which is -(1 + alpha) beta / Zx. Y's own admittance is
    taken with the node held, and cyx is Y's current per unit dV/dt of the node with Y held. Both
    ends of the node's coupling to Y are then in the node's figures, and cyx adds Y's end.
    """
    omega = 2 * math.pi * where
    value = {name: at(frequency, level[name], where) for name in CONVEYOR_RESPONSES}
    if value["x"] == 0:
        raise FitError("the X copy carries no current")
    alpha_value = value["z"] / value["x"]
    rest = value["node"] - value["zz"]
    if rest == 0:
        raise FitError("the X=Z node's admittance is all Z port")
    zx = (1 + alpha_value) / rest
    beta_value = -value["input"] * zx / (1 + alpha_value)
    cyx = -value["y_node"].imag / omega
    alpha, tau_alpha = one_pole(alpha_value, where)
    beta, tau_beta = one_pole(beta_value, where)
    return {"rx": zx.real, "lx": zx.imag / omega, "alpha": alpha, "tau_alpha": tau_alpha, "beta": beta,
            "tau_beta": tau_beta, "gz": value["zz"].real, "cz": value["zz"].imag / omega,
            "gy": value["y_input"].real, "cy": value["y_input"].imag / omega, "cyx": cyx}


def peak_estimate(figures, r1, c1, c2):
    """f0 of the bandpass with this Rx and alpha."""
    return math.sqrt((1 + figures["alpha"]) / (figures["rx"] * r1 * c1 * c2)) / (2 * math.pi)


def line(x, y):
    """Least-squares straight line: offset and slope."""
    slope, offset = np.polyfit(np.asarray(x, dtype=float), np.asarray(y, dtype=float), 1)
    return float(offset), float(slope)


def conveyor(temp, frequency, levels, passive):
    """The laws in re of every conveyor figure, each level taken at its own f0."""
    vt = thermal_voltage(temp)
    re, figures = [], []
    for code in FIT_CODES:
        level = levels.get(code)
        if level is None:
            raise FitError(f"no conveyor run at the I0 of code {code}")
        i0 = finite(f"I0 of code {code}", level.get("i0"))
        where = REFERENCE_HZ
        for _ in range(4):
            figure = conveyor_at(frequency, level, where)
            finite(f"Rx at code {code}", figure["rx"])
            where = peak_estimate(figure, passive["r1"], passive["c1"], passive["c2"])
        figure = conveyor_at(frequency, level, where)
        figure["f0_estimate"] = where
        re.append(vt / (2 * i0))
        figures.append(figure)
    re = np.array(re)
    rs, rho = line(re, [figure["rx"] for figure in figures])
    lx = np.array([figure["lx"] for figure in figures])
    # Lx changes sign between the I0 where the node's capacitance and the loop's lag each lead.
    lx_2, lx_1, lx_0 = np.polyfit(re, lx, 2)
    law = {"rho": rho, "rs": rs, "lx_0": float(lx_0), "lx_1": float(lx_1), "lx_2": float(lx_2)}
    for name in LINES:
        law[f"{name}_0"], law[f"{name}_1"] = line(re, [figure[name] for figure in figures])
    finite("rho", law["rho"])
    return law, figures


def fit(blocks):
    """Every model parameter at one temperature from that temperature's block runs."""
    try:
        temp = float(blocks["temp"])
        law = dac_law(blocks["dac"])
        passive = passives(blocks["frequency"], blocks["passives"])
        passive.update(wire_loads(blocks["wires"]))
        conveyor_law, levels = conveyor(temp, blocks["frequency"], blocks["levels"], passive)
    except (KeyError, TypeError, IndexError) as error:
        raise FitError(f"a block figure is missing: {error!r}") from error
    return {"temp": temp, **law, **passive, **conveyor_law, "levels": levels}


# Verilog-A parameters, in the module's order
MODEL_PARAMETERS = ("c1", "c2", "r1", "r_vref", "l_vref", "c_wire_y", "c_wire_x", "i_fixed", *[f"i_bit{bit}" for bit in range(BITS)], "rho", "rs", "lx_0", "lx_1", "lx_2",
                    *[f"{name}_{k}" for name in LINES for k in (0, 1)], "c_buffer", "gain", "pole")


def model_card(name, parameters, code):
    """A .model line of argon_tone_model at one code."""
    values = " ".join(f"{key}={parameters[key]:.9g}" for key in MODEL_PARAMETERS)
    return f".model {name} argon_tone_model code={int(code)} {values}"


def law_at(parameters, code):
    """Rx and the other conveyor figures that the model takes at one code, for reports."""
    re = thermal_voltage(parameters["temp"]) / (2 * dac_current(parameters, code))
    values = {"re": re, "rx": parameters["rho"] * re + parameters["rs"],
              "lx": parameters["lx_0"] + parameters["lx_1"] * re + parameters["lx_2"] * re ** 2}
    for name in LINES:
        values[name] = parameters[f"{name}_0"] + parameters[f"{name}_1"] * re
    return values
