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
    """Follower and cascode parameters from the pass cell's 5x5 admittance matrix.

    Y[:, i, j] is the current into terminal i per volt on terminal j, in the order gate, drain
    (the follower's, the cascode's source), source (VOUT), VIN and the cascode's gate.
    """
    gate, drain, source, vin, cgate = range(5)

    def coupling(i, j):
        return -capacitance(frequency, Y[:, i, j])

    Cgs, Cgd, Cgv = coupling(gate, source), coupling(gate, drain), coupling(gate, vin)
    return {
        "gm": float(-Y[0, source, gate].real),
        "gds": float(-Y[0, source, drain].real),
        "Cgs": Cgs,
        "Cgd": Cgd,
        "Cgv": Cgv,
        "Cgb": capacitance(frequency, Y[:, gate, gate]) - Cgs - Cgd - Cgv,
        "Csg": coupling(source, gate),
        "Csd": coupling(source, drain),
        "Csv": coupling(source, vin),
        "Css": capacitance(frequency, Y[:, source, source]),
        "gmc": float(-Y[0, drain, cgate].real),
        "gdsc": float(-Y[0, drain, vin].real),
        "Cdg": coupling(drain, gate),
        "Cds": coupling(drain, source),
        "Cdd": capacitance(frequency, Y[:, drain, drain]),
        "Cdv": coupling(drain, vin),
        "Cdc": coupling(drain, cgate),
        "Ccv": coupling(cgate, vin),
        "Ccd": coupling(cgate, drain),
        "Ccc": capacitance(frequency, Y[:, cgate, cgate]),
    }


def fit_cascode_bias(frequency, cgate, gate, vin):
    """R_cb, C_cb, the level's tracking of the gate and the couplings of the cascode bias.

    cgate, gate and vin are the columns of the bias's own runs, each a pair of currents into its
    cgate and gate terminals per volt on the driven terminal.
    """
    f = np.asarray(frequency)
    own = cgate[0]
    R_cb = 1 / own[0].real
    follow = -gate[0] * R_cb
    track, f_track = float(follow[0].real), 1e15
    if abs(track) > 1e-3:
        def model(x):
            return track / (1 + 1j * f / (x[0] * 1e6))

        result = least_squares(lambda x: relative(model(x), follow), [10.0], bounds=([1e-3], [1e9]))
        f_track = checked(result, ["f_track"], "cascode bias tracking")["f_track"] * 1e6
    return {
        "R_cb": float(R_cb),
        "C_cb": capacitance(f, own),
        "track": track,
        "f_track": f_track,
        "G_cbv": float(-vin[0][0].real),
        "C_cbv": -capacitance(f, vin[0]),
        "C_cb_gate": capacitance(f, gate[1]),
    }


def fit_reference_source(frequency, admittance, from_vin):
    """R_ref beside C_ref, what holds the reference input, and what VIN couples onto it.

    admittance is the current into the soft start's output per volt there, from_vin the same
    current per volt on VIN. VIN reaches the output through the gate of the soft start's follower,
    which follows VIN below the ramp node's corner f_rv, so the coupling is C_rv in series with
    that corner, beside a small direct C_rvd.
    """
    f = np.asarray(frequency)
    s = 2j * np.pi * f
    coupling = -from_vin
    source = {"R_ref": float(1 / admittance[0].real), "C_ref": capacitance(f, admittance)}
    if not np.any(np.abs(coupling) > 1e-18):
        return {**source, "G_rv": 0.0, "C_rv": 0.0, "f_rv": 1e15, "C_rvd": 0.0}
    C_low = capacitance(f, coupling, (f[0], 10 * f[0]))

    def model(x):
        return x[3] * 1e-9 + s * x[0] * 1e-12 / (1 + 1j * f / (x[1] * 1e6)) + s * x[2] * 1e-12

    # The corner starts where the coupling's real part meets its low-frequency capacitance.
    start = max(abs(coupling[-1].real) / (2 * np.pi * max(abs(C_low), 1e-18)) / 1e6, 1e-3)
    result = least_squares(lambda x: relative(model(x), coupling), [C_low * 1e12, start, 0.0, 0.0],
                           bounds=([-1e3, 1e-4, -1e3, -1e3], [1e3, 1e5, 1e3, 1e3]))
    values = checked(result, ["C_rv", "f_rv", "C_rvd", "G_rv"], "reference coupling")
    return {**source, "G_rv": values["G_rv"] * 1e-9, "C_rv": values["C_rv"] * 1e-12,
            "f_rv": values["f_rv"] * 1e6, "C_rvd": values["C_rvd"] * 1e-12}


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


def fit_signed_zero(frequency, response, band=WIDE):
    """As fit_pole_zero, with the zero in either half-plane; a negative fz lies in the left one.

    The zero is fitted as its inverse, so that a path with no zero reaches 0 without a bound.
    """
    chosen = in_band(frequency, band)
    f = np.asarray(frequency)[chosen]
    scale = response[0].real

    def model(x):
        return scale * x[0] * (1 - 1j * f * x[1] / 1e6) / (1 + 1j * f * x[2] / 1e6)

    best = None
    for start in ([1.0, 0.05, 0.05], [1.0, -0.05, 0.05], [1.0, 0.0, 0.01]):
        result = least_squares(lambda x: relative(model(x), response[chosen]), start,
                               bounds=([0, -100, 0], [10, 100, 100]))
        if best is None or result.cost < best.cost:
            best = result
    values = checked(best, ["g", "inverse_zero", "inverse_pole"], "reference path")
    zero = 1e6 / values["inverse_zero"] if values["inverse_zero"] else 1e15
    pole = 1e6 / values["inverse_pole"] if values["inverse_pole"] else 1e15
    return values["g"] * scale, zero, pole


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
      out1_free: 'v1', 'vy' and 'gate_current' for a current into the first-stage output, gate held
      input_short, gate_short, split_short, reference_short: 'short' (current into the shorted
        first-stage output), 'vy' (split node) and 'gate_current' for the feedback input, the gate,
        a current into the split node and the reference input; split_short also 'vt' (tail)
      input_free: 'input_current' into the feedback input
    out1_free and the shorted runs also hold 'reference_current'. Gate and reference currents are
    those the held sources deliver, so the amplifier sinks their negative.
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

    # reference input: its drive of the split node and the first-stage output
    reference = runs["reference_short"]
    gmy_r = float((reference["vy"] * split_admittance)[0].real)
    gmd_r, f_ref_zero, f_ref_pole = fit_signed_zero(f, reference["short"] - split_to_output * reference["vy"])

    # reference input: what the split node, the feedback input and the first-stage output couple onto it
    C_ry = capacitance(f, split["reference_current"] / split["vy"])
    C_ru = capacitance(f, pair["reference_current"] - s * C_ry * pair["vy"])
    C_r = capacitance(f, -reference["reference_current"] + s * C_ry * reference["vy"])
    out1_run = runs["out1_free"]
    C_r1 = capacitance(f, (out1_run["reference_current"] - s * C_ry * out1_run["vy"]) / out1_run["v1"])

    values = {"gmy": gmy, "gmd": gmd, "f_mirror": f_mirror, "f_pair_zero": f_pair_zero, "Cc": Cc,
              "R1": R1, "C1": C1, "R1x": R1x, "C1x": C1x, "gm2": gm2, "Cm": Cm, "C_in": C_in,
              "gmy_r": gmy_r, "gmd_r": gmd_r, "f_ref_zero": f_ref_zero, "f_ref_pole": f_ref_pole,
              "C_r": C_r, "C_ry": C_ry, "C_ru": C_ru, "C_r1": C_r1}
    values.update({key: tail[key] for key in ("g_a", "g_b", "g_t", "C_t", "C_Y")})
    values.update(gate_values)
    return values, tail["tail_fit_rms"]
