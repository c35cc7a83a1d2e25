# Split-length loop equations

from dataclasses import dataclass, fields

import numpy as np


@dataclass
class Parameters:
    """Small-signal parameters of the regulator at one corner and load, SI units."""

    # first stage: pair, split node, tail and mirror
    gmy: float          # pair current into the reference-side split node per volt at the feedback input
    gmd: float          # pair current that reaches the first-stage output through the mirror, per volt
    f_mirror: float     # mirror pole, Hz
    f_pair_zero: float  # right-half-plane zero of that path, Hz
    g_a: float          # source-side (triode) half, split node to tail
    g_b: float          # drain-side half, split node into the first-stage output
    g_t: float          # tail node to ground
    C_t: float          # tail node to ground
    C_Y: float          # split node to ground, Cc included
    Cc: float
    R1: float
    C1: float
    R1x: float          # part of the first-stage output's capacitance, C1x, sits behind R1x
    C1x: float

    # second stage and gate
    gm2: float
    Cm: float           # first-stage output to gate
    R2: float
    C2: float
    Rg: float
    Cg: float
    C_in: float         # amplifier input at the feedback pin

    # follower and clamp, drain on the cascode's source, source and body on VOUT
    gm: float
    gds: float
    Cgs: float
    Cgd: float          # gate to the follower's drain
    Cgb: float
    Csg: float          # source current per gate volt, capacitive part
    Csd: float
    Css: float

    # divider, output capacitor and what the bench adds
    R_top: float
    R_bot: float
    Cff: float
    Rff: float
    C_top: float
    C_tap: float
    C_out: float
    C_wire_gate: float = 0.0
    C_wire_out: float = 0.0
    C_wire_div: float = 0.0
    C_wire_amp: float = 0.0
    C_load: float = 0.0
    G_load: float = 0.0

    # reference input: the amplifier's side, fitted with the input held
    gmy_r: float = 0.0          # pair current into the split node per volt at the reference input
    gmd_r: float = 0.0          # pair current reaching the first-stage output outside the split node
    f_ref_zero: float = 1e15    # zero of that path, Hz, negative in the left half-plane
    f_ref_pole: float = 1e15
    C_r: float = 0.0            # reference input to ground, the amplifier's own
    C_ry: float = 0.0           # reference input to the split node
    C_ru: float = 0.0           # reference input to the feedback input, through the tail
    C_r1: float = 0.0           # reference input to the first-stage output

    # reference input: the soft start's follower and capacitor, and the bench's source resistor
    # The defaults hold the input still.
    R_ref: float = 1.0
    C_ref: float = 0.0
    C_wire_ref: float = 0.0
    G_rv: float = 0.0           # VIN onto the reference input, through the soft start
    C_rv: float = 0.0
    f_rv: float = 1e15          # corner of the soft start's ramp node, above which C_rv stops
    C_rvd: float = 0.0

    # cascode from VIN, gate on cgate, source and body on the follower's drain
    # The defaults tie the follower's drain to VIN, as without a cascode.
    gmc: float = 0.0
    gdsc: float = 1e6
    Cdg: float = 0.0            # drain row: current into the follower's drain per volt on each node
    Cds: float = 0.0
    Cdd: float = 0.0
    Cdv: float = 0.0
    Cdc: float = 0.0
    Ccv: float = 0.0            # cascode gate row: its gate-drain capacitance to VIN
    Ccd: float = 0.0
    Ccc: float = 0.0
    Cgv: float = 0.0            # gate and output straight to VIN, wiring in an extraction
    Csv: float = 0.0
    C_wire_drain: float = 0.0
    C_wire_cgate: float = 0.0

    # cascode bias: cgate behind R_cb to a level that follows the gate, C_cb to ground
    R_cb: float = 1.0
    C_cb: float = 0.0
    track: float = 0.0          # level per gate volt at low frequency
    f_track: float = 1e15
    G_cbv: float = 0.0          # the bias's own coupling from VIN to cgate
    C_cbv: float = 0.0
    C_cb_gate: float = 0.0      # the bias's load on the gate

    def replace(self, **changes):
        values = {field.name: getattr(self, field.name) for field in fields(self)}
        values.update(changes)
        return Parameters(**values)


# tail node

def tail_node(g_a, g_b, Y_t, mirror=1.0):
    """Split-node conductance gY and the fraction k of its device current that reaches the output.

    Current entering the split node leaves through the drain-side half (g_b) into the first-stage
    output, or through the source-side half (g_a) into the tail. There it divides between the
    tail's own admittance Y_t and the feedback half (g_a and g_b in series), whose share the
    mirror subtracts at the output. With equal halves and a still tail k is 1/2.
    """
    g_f = g_a * g_b / (g_a + g_b)
    Y_ta = g_a * (g_f + Y_t) / (g_a + g_f + Y_t)
    gY = g_b + Y_ta
    direct = g_b / gY
    crossing = (Y_ta / gY) * g_f / (g_f + Y_t)
    return gY, direct - mirror * crossing


def mirror_response(p, s):
    return 1 / (1 + s / (2 * np.pi * p.f_mirror))


def split_node(p, s):
    """gY(s) and k(s) at complex frequencies s."""
    return tail_node(p.g_a, p.g_b, p.g_t + s * p.C_t, mirror_response(p, s))


def pair_to_output(p, s):
    """Pair current reaching the first-stage output outside the split node, per input volt.

    The mirror's path is slow and a faster path of opposite sign takes over above the zero.
    """
    return p.gmd * (1 - s / (2 * np.pi * p.f_pair_zero)) * mirror_response(p, s)


def reference_to_output(p, s):
    """Pair current reaching the first-stage output outside the split node, per reference volt."""
    return p.gmd_r * (1 - s / (2 * np.pi * p.f_ref_zero)) / (1 + s / (2 * np.pi * p.f_ref_pole))


def reference_source(p, s):
    """Admittance that holds the reference input: the soft start with the reference behind it."""
    return 1 / p.R_ref + s * (p.C_ref + p.C_wire_ref)


def cascode_bias(p, s):
    """Admittance of cgate into the bias and the bias's current into cgate per gate volt."""
    follow = p.track / (1 + s / (2 * np.pi * p.f_track))
    return 1 / p.R_cb + s * p.C_cb, follow / p.R_cb


def first_stage_output(p, s):
    """Admittance of the first-stage output: R1, C1 and the branch C1x behind R1x."""
    return 1 / p.R1 + s * p.C1 + s * p.C1x / (1 + s * p.R1x * p.C1x)


def gate_network(p, s):
    """Admittance of Cg in series with Rg."""
    return s * p.Cg / (1 + s * p.Rg * p.Cg)


def feedforward(p, s):
    """Upper divider half: R_top beside Cff in series with Rff."""
    return 1 / p.R_top + s * p.Cff / (1 + s * p.Rff * p.Cff)


# node equations

NODES = 8


def node_equations(p, s, closed=True):
    """Admittance matrix of the eight nodes and the input columns, at one complex frequency.

    Nodes are the split node, the first-stage output, the gate, VOUT, the tap, the follower's
    drain, the cascode's gate and the reference input. Inputs are VIN, a voltage in series with
    the amplifier's feedback input, and a current into VOUT. With closed=False the amplifier input
    is that series voltage alone, which breaks the loop where the loop bench injects.
    """
    gY, k = split_node(p, s)
    G2 = 1 / p.R2
    A = np.zeros((NODES, NODES), complex)
    B = np.zeros((NODES, 3), complex)
    y, o1, g, o, f, d, c, r = range(NODES)

    # amplifier input u: the tap voltage plus the series source, or the source alone
    def drive(row, coefficient):
        if closed:
            A[row, f] -= coefficient
        B[row, 1] += coefficient

    # split node: (gY + sC_Y) Vy - sCc V2 = gmy u + gmy_r Vr
    A[y, y] = gY + s * p.C_Y
    A[y, g] = -s * p.Cc
    A[y, r] = -p.gmy_r
    drive(y, p.gmy)

    # first-stage output: Y1 V1 - k gY Vy - sCm V2 = gmd (1 - s/zd) M(s) u + gmd_r (1 - s/zr)/(1 + s/pr) Vr
    A[o1, o1] = first_stage_output(p, s)
    A[o1, y] = -k * gY
    A[o1, g] = -s * p.Cm
    A[o1, r] = -reference_to_output(p, s)
    drive(o1, pair_to_output(p, s))

    # gate: second stage, Cc, gate network, the cascode bias's load and the follower's gate
    A[g, g] = (G2 + s * p.C2 + gate_network(p, s) + s * p.Cc
               + s * (p.Cgs + p.Cgd + p.Cgb + p.Cgv + p.C_cb_gate + p.C_wire_gate))
    A[g, y] = -s * p.Cc
    A[g, o1] = p.gm2 - s * p.Cm
    A[g, o] = -s * p.Cgs
    A[g, d] = -s * p.Cgd
    B[g, 0] = s * p.Cgv

    # output: follower, divider, output capacitor and load
    Y_ff = feedforward(p, s)
    A[o, g] = -(p.gm + s * p.Csg)
    A[o, o] = (p.gm + p.gds + s * p.Css + Y_ff + s * p.C_top + p.G_load
               + s * (p.C_out + p.C_wire_out + p.C_load))
    A[o, f] = -Y_ff
    A[o, d] = -(p.gds + s * p.Csd)
    B[o, 0] = s * p.Csv
    B[o, 2] = 1.0

    # tap: lower half, its own capacitance and the amplifier input's
    A[f, o] = -Y_ff
    A[f, f] = Y_ff + 1 / p.R_bot + s * (p.C_tap + p.C_wire_div)
    amplifier_input = s * (p.C_in + p.C_wire_amp)
    if closed:
        A[f, f] += amplifier_input
    else:
        B[f, 1] -= amplifier_input

    # follower's drain: the cascode's gmc and gdsc from VIN and cgate, the follower's own row
    A[d, g] = p.gm - s * p.Cdg
    A[d, o] = -(p.gm + p.gds + s * p.Cds)
    A[d, d] = p.gmc + p.gdsc + p.gds + s * (p.Cdd + p.C_wire_drain)
    A[d, c] = -(p.gmc + s * p.Cdc)
    B[d, 0] = p.gdsc + s * p.Cdv

    # cascode gate: R_cb and C_cb of the bias, whose level follows the gate, and the cascode's row
    bias, follow = cascode_bias(p, s)
    A[c, c] = bias + s * (p.Ccc + p.C_wire_cgate)
    A[c, d] = -s * p.Ccd
    A[c, g] = -follow
    B[c, 0] = s * p.Ccv + p.G_cbv + s * p.C_cbv

    # reference input: its source, the pair's capacitance and what the pair couples onto it
    A[r, r] = reference_source(p, s) + s * p.C_r
    A[r, y] = -s * p.C_ry
    A[r, o1] = -s * p.C_r1
    B[r, 0] = p.G_rv + s * p.C_rv / (1 + s / (2 * np.pi * p.f_rv)) + s * p.C_rvd
    drive(r, s * p.C_ru)
    return A, B


def solve(p, frequency, closed=True):
    """Node voltages per unit of each input: array [frequency, node, input]."""
    frequency = np.atleast_1d(np.asarray(frequency, float))
    result = np.empty((len(frequency), NODES, 3), complex)
    for n, f in enumerate(frequency):
        A, B = node_equations(p, 2j * np.pi * f, closed)
        result[n] = np.linalg.solve(A, B)
    return result


# predictions

def loop_gain(p, frequency):
    """Loop gain as the loop bench reads it, by voltage and current injection at the feedback input.

    Tv is -v(tap)/v(amplifier input) with a voltage in series. For Ti a current enters the closed
    loop at the feedback input and divides between the amplifier's input (forward) and the tap
    (return). The bench's combination T = (Tv - x)/(1 + (Tv + 2) x), with x = forward/return, then
    leaves out what the amplifier's input capacitance carries from the source back into the tap.
    """
    frequency = np.atleast_1d(np.asarray(frequency, float))
    Tv = -solve(p, frequency, closed=False)[:, 4, 1]
    x = np.empty(len(frequency), complex)
    for n, f in enumerate(frequency):
        s = 2j * np.pi * f
        A, _ = node_equations(p, s, closed=True)
        injected = np.zeros(NODES)
        injected[4] = 1.0
        tap = np.linalg.solve(A, injected)[4]
        forward = s * (p.C_in + p.C_wire_amp) * tap
        x[n] = forward / (1 - forward)
    return (Tv - x) / (1 + (Tv + 2) * x)


def rejection_db(p, frequency):
    """Input-rail rejection, -20 log10 |vout/vin|."""
    return -20 * np.log10(np.abs(solve(p, frequency)[:, 3, 0]))


def output_impedance(p, frequency):
    return solve(p, frequency)[:, 3, 2]


def margins(frequency, loop):
    """Phase and gain margin of a sampled loop gain, read as the loop bench reads them.

    The phase margin is taken at the worse of the first and last falling unity crossings, with
    the lag wrapped into (-360, 0]. The gain margin is read at the first frequency above the
    first crossing where the lag reaches 180 degrees, or at the top of the sweep without one.
    """
    frequency = np.asarray(frequency, float)
    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    falling = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if len(falling) == 0:
        return None, None, None

    # crossings, interpolated on log frequency and log magnitude
    def crossing(i):
        x0, x1 = np.log(frequency[i]), np.log(frequency[i + 1])
        m0, m1 = np.log(magnitude[i]), np.log(magnitude[i + 1])
        t = m0 / (m0 - m1)
        return np.exp(x0 + t * (x1 - x0)), phase[i] + t * (phase[i + 1] - phase[i])

    first, first_phase = crossing(falling[0])
    _, last_phase = crossing(falling[-1])
    lags = [value - 360 * np.ceil(value / 360) for value in (first_phase, last_phase)]
    phase_margin = 180 + min(lags)

    # gain margin above the first crossing
    lag = 360 * np.ceil(first_phase / 360) - phase
    above = np.nonzero((frequency > first) & (lag >= 180))[0]
    if phase_margin <= 0:
        gain_margin = None
    elif len(above):
        i = above[0]
        t = (180 - lag[i - 1]) / (lag[i] - lag[i - 1])
        log_magnitude = np.log(magnitude[i - 1]) + t * (np.log(magnitude[i]) - np.log(magnitude[i - 1]))
        gain_margin = -20 * log_magnitude / np.log(10)
    elif len(falling) == 1:
        gain_margin = -20 * np.log10(magnitude[-1])
    else:
        gain_margin = None
    return first, phase_margin, gain_margin


# pole and zero estimates

def pole_zero(p):
    """Closed-form estimates of the split-length loop, in Hz, at low frequency.

    These are the forms of section 7.3.5 of "Development of an Area Optimized, EMC Robust Power
    Management for Automotive Impedance Monitoring" with the tail fraction k: the dominant pole
    1/(k gm2 R1 R2 Cc), the gate pole k gm2 Cc/(C1 (C2 + Cc)) and the gain-bandwidth gm1/(k Cc),
    with gm1 = gmd + k gmy. The left-half-plane zero is gY/Cc when the whole pair current enters the
    first-stage output directly (gmy = 0). The share gmy that enters at the split node feeds the
    gate through Cc as well and lifts the zero to gY gm1/(gmd Cc).
    """
    gY, k = tail_node(p.g_a, p.g_b, p.g_t)
    gm1 = p.gmd + k * p.gmy
    C2_total = p.C2 + p.Cg + p.Cgd + p.Cgb + p.Cgs * p.gds / (p.gm + p.gds)
    two_pi = 2 * np.pi
    return {
        "k": k,
        "gY": gY,
        "gm1": gm1,
        "dominant_pole": 1 / (two_pi * k * p.gm2 * p.R1 * p.R2 * p.Cc),
        "zero": gY * gm1 / (two_pi * p.gmd * p.Cc),
        "gate_pole": k * p.gm2 * p.Cc / (two_pi * (p.C1 + p.C1x) * (C2_total + p.Cc)),
        "gbw": gm1 / (two_pi * k * p.Cc),
        "output_pole": (p.gm + p.gds + p.G_load) / (two_pi * (p.C_out + p.Css + p.C_load + p.C_wire_out)),
    }
