# Parameter fits from block responses

import numpy as np
from scipy.optimize import least_squares

from .loop import tail_node
from .spice import ModelError

# The tail fit uses the band where the loop crosses over and the rejection is held, since the
# split node shows poles above about 10 MHz that its equations leave out. The other fits reach
# 100 MHz, where the local loop at heavy load decides the gain margin.
BAND = (1e3, 3.2e6)
WIDE = (1e3, 1e8)


def in_band(frequency, band=BAND):
    frequency = np.asarray(frequency)
    return (frequency >= band[0] * 0.999) & (frequency <= band[1] * 1.001)


def relative(model, data):
    error = (model - data) / np.abs(data)
    return np.concatenate([error.real, error.imag])


def capacitance(frequency, admittance, band=(1e5, 1e7)):
    """Capacitance from the imaginary part of an admittance, least squares through the origin."""
    chosen = in_band(frequency, band)
    omega = 2 * np.pi * np.asarray(frequency)[chosen]
    susceptance = np.imag(admittance)[chosen]
    if len(omega) < 2:
        raise ModelError("too few points for a capacitance")
    return float(np.dot(omega, susceptance) / np.dot(omega, omega))


def checked(result, names, what):
    if not result.success or not np.all(np.isfinite(result.x)):
        raise ModelError(f"the {what} fit did not converge: {result.message}")
    return dict(zip(names, (float(value) for value in result.x)))


# pass device

def fit_pass(frequency, Y):
    """gm, gds and the capacitances of the pass device from its 3x3 admittance matrix.

    Y[:, i, j] is the current into terminal i (gate, drain, source) per volt on terminal j.
    """
    gate, drain, source = range(3)
    Cgs = -capacitance(frequency, Y[:, gate, source])
    Cgd = -capacitance(frequency, Y[:, gate, drain])
    Cgg = capacitance(frequency, Y[:, gate, gate])
    return {
        "gm": float(-Y[0, source, gate].real),
        "gds": float(-Y[0, source, drain].real),
        "Cgs": Cgs,
        "Cgd": Cgd,
        "Cgb": Cgg - Cgs - Cgd,
        "Csg": -capacitance(frequency, Y[:, source, gate]),
        "Csd": -capacitance(frequency, Y[:, source, drain]),
        "Css": capacitance(frequency, Y[:, source, source]),
    }


# divider

def fit_divider(frequency, Y):
    """Divider halves, feedforward branch and end capacitances from its 2x2 admittance matrix.

    Index 0 is the VOUT end, 1 the tap. The transfer admittance is the upper half,
    1/R_top + sCff/(1 + sRffCff).
    """
    top = -Y[:, 0, 1]
    R_top = 1 / top[0].real
    chosen = in_band(frequency, (1e4, 1e8))
    s = 2j * np.pi * np.asarray(frequency)[chosen]

    def branch(x):
        Cff, Rff = x[0] * 1e-12, x[1] * 1e3
        return 1 / R_top + s * Cff / (1 + s * Rff * Cff)

    start_C = capacitance(frequency, top, (1e3, 1e4)) * 1e12
    result = least_squares(lambda x: relative(branch(x), top[chosen]), [max(start_C, 0.1), 10.0],
                           bounds=([0, 0], [np.inf, np.inf]))
    values = checked(result, ["Cff", "Rff"], "feedforward")
    return {
        "R_top": float(R_top),
        "R_bot": float(1 / (Y[0, 1, 1] + Y[0, 1, 0]).real),
        "Cff": values["Cff"] * 1e-12,
        "Rff": values["Rff"] * 1e3,
        "C_top": capacitance(frequency, Y[:, 0, 0] + Y[:, 0, 1]),
        "C_tap": capacitance(frequency, Y[:, 1, 1] + Y[:, 1, 0]),
    }


# amplifier

def fit_pole_zero(frequency, response, band=WIDE):
    """g (1 - s/(2 pi fz))/(1 + s/(2 pi fp)) fitted to a response; returns g, fz and fp."""
    chosen = in_band(frequency, band)
    f = np.asarray(frequency)[chosen]
    scale = response[0].real

    def model(x):
        return scale * x[0] * (1 - 1j * f / (x[1] * 1e6)) / (1 + 1j * f / (x[2] * 1e6))

    best = None
    for start in ([1.0, 5.0, 20.0], [1.0, 20.0, 5.0], [1.0, 1e3, 5.0]):
        result = least_squares(lambda x: relative(model(x), response[chosen]), start,
                               bounds=([0, 1e-2, 1e-2], [10, 1e5, 1e5]))
        if best is None or result.cost < best.cost:
            best = result
    values = checked(best, ["g", "fz", "fp"], "pole and zero")
    return values["g"] * scale, values["fz"] * 1e6, values["fp"] * 1e6


def fit_shunt(frequency, admittance, band, start, resistor_max, name):
    """G + sC + sCx/(1 + sRxCx) fitted to an admittance; returns G, C, Rx and Cx.

    start and resistor_max are in units of the low-frequency G and C, and of kohm.
    """
    chosen = in_band(frequency, band)
    s = 2j * np.pi * np.asarray(frequency)[chosen]
    G_low = admittance[0].real
    C_low = capacitance(frequency, admittance, (1e3, 1e4)) * 1e12

    def model(x):
        G, C, Rx, Cx = x[0] * G_low, x[1] * 1e-12, x[2] * 1e3, x[3] * 1e-12
        return G + s * C + s * Cx / (1 + s * Rx * Cx)

    share_c, resistor, share_cx = start
    result = least_squares(lambda x: relative(model(x), admittance[chosen]),
                           [1.0, share_c * C_low, resistor, share_cx * C_low],
                           bounds=([0, 0, 0, 0], [100, 1e4, resistor_max, 1e4]))
    values = checked(result, ["G", "C", "Rx", "Cx"], name)
    return values["G"] * G_low, values["C"] * 1e-12, values["Rx"] * 1e3, values["Cx"] * 1e-12


def fit_branch(frequency, admittance, band=WIDE):
    """The first-stage output's admittance; returns R, C, Rx and Cx."""
    G, C, Rx, Cx = fit_shunt(frequency, admittance, band, (0.5, 10.0, 0.5), 1e5, "branch")
    return 1 / G, C, Rx, Cx


def fit_tail(frequency, split_admittance, split_to_output, tail_share, f_mirror, band=BAND):
    """Tail-node conductances and the split node's capacitance.

    split_admittance: current into the split node per volt there, first-stage output held.
    split_to_output: current reaching the held first-stage output per volt on the split node.
    tail_share: tail voltage per split-node voltage.
    """
    chosen = in_band(frequency, band)
    f = np.asarray(frequency)[chosen]
    s = 2j * np.pi * f
    mirror = 1 / (1 + 1j * f / f_mirror)
    scale = split_admittance[0].real

    def model(x):
        g_a, g_b, g_t = x[0] * scale, x[1] * scale, x[2] * scale
        C_t, C_Y = x[3] * 1e-12, x[4] * 1e-12
        Y_t = g_t + s * C_t
        gY, k = tail_node(g_a, g_b, Y_t, mirror)
        g_f = g_a * g_b / (g_a + g_b)
        return gY + s * C_Y, k * gY, g_a / (g_a + g_f + Y_t)

    def residual(x):
        admittance, output, share = model(x)
        return np.concatenate([relative(admittance, split_admittance[chosen]),
                               relative(output, split_to_output[chosen]),
                               relative(share, tail_share[chosen])])

    C_Y = capacitance(frequency, split_admittance, (1e5, 3e6)) * 1e12
    best = None
    for start in ([0.05, 1.0, 0.5, 0.1, C_Y], [0.3, 1.0, 0.05, 1.0, C_Y], [0.05, 1.0, 5.0, 0.1, C_Y]):
        result = least_squares(residual, start, bounds=([1e-6, 1e-6, 0, 0, 0], [100, 100, 1e3, 1e4, 1e4]))
        if best is None or result.cost < best.cost:
            best = result
    values = checked(best, ["g_a", "g_b", "g_t", "C_t", "C_Y"], "tail node")
    return {
        "g_a": values["g_a"] * scale,
        "g_b": values["g_b"] * scale,
        "g_t": values["g_t"] * scale,
        "C_t": values["C_t"] * 1e-12,
        "C_Y": values["C_Y"] * 1e-12,
        "tail_fit_rms": float(np.sqrt(2 * best.cost / len(best.fun))),
    }


def fit_gate(frequency, admittance, band=WIDE):
    """G2 + sC2 + sCg/(1 + sRgCg) fitted to the gate's admittance; returns R2, C2, Rg, Cg."""
    G2, C2, Rg, Cg = fit_shunt(frequency, admittance, band, (0.1, 1.0, 0.9), 1e3, "gate")
    return {"R2": 1 / G2, "C2": C2, "Rg": Rg, "Cg": Cg}


def fit_amplifier(frequency, runs):
    """Every amplifier parameter from its held and shorted runs.

    runs holds complex responses per unit drive:
      out1_free: 'v1' and 'gate_current' for a current into the first-stage output, gate held
      input_short, gate_short, split_short: 'short' (current into the shorted first-stage output),
        'vy' (split node) and 'gate_current' for the feedback input, the gate and a current into
        the split node; split_short also 'vt' (tail)
      input_free: 'input_current' into the feedback input
    Gate currents are those the held gate's source delivers, so the amplifier sinks their negative.
    """
    f = np.asarray(frequency)
    s = 2j * np.pi * f

    # first-stage output from a test current, gate held
    out1 = 1 / runs["out1_free"]["v1"]
    chosen = in_band(f)
    R1, C1, R1x, C1x = fit_branch(f, out1)
    transfer = -runs["out1_free"]["gate_current"] / runs["out1_free"]["v1"]
    gm2 = transfer[0].real
    Cm = -capacitance(f, transfer, (1e5, 3e6))

    # split node and tail, first-stage output shorted
    split = runs["split_short"]
    split_admittance = 1 / split["vy"]
    split_to_output = split["short"] * split_admittance
    pair = runs["input_short"]
    direct = pair["short"] - split_to_output * pair["vy"]
    gmd, f_pair_zero, f_mirror = fit_pole_zero(f, direct)
    tail = fit_tail(f, split_admittance, split_to_output, split["vt"] / split["vy"], f_mirror)
    gmy = float((pair["vy"] * split_admittance)[0].real)

    # compensation capacitor: split-node voltage per gate volt over split-node impedance
    coupling = runs["gate_short"]["vy"] * split_admittance / s
    Cc = float(np.median(coupling[chosen].real))

    # gate: what the amplifier sinks with its first-stage output shorted, less the Cc branch
    gate = -runs["gate_short"]["gate_current"] - s * Cc * (1 - runs["gate_short"]["vy"])
    gate_values = fit_gate(f, gate)

    # input capacitance at the feedback pin
    C_in = capacitance(f, -runs["input_free"]["input_current"], (1e5, 3e6))

    values = {"gmy": gmy, "gmd": gmd, "f_mirror": f_mirror, "f_pair_zero": f_pair_zero, "Cc": Cc,
              "R1": R1, "C1": C1, "R1x": R1x, "C1x": C1x, "gm2": gm2, "Cm": Cm, "C_in": C_in}
    values.update({key: tail[key] for key in ("g_a", "g_b", "g_t", "C_t", "C_Y")})
    values.update(gate_values)
    return values, tail["tail_fit_rms"]
