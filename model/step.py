# Load step through the loop

import numpy as np
from scipy.integrate import solve_ivp

from .loop import tail_node

# the load bench's current: 50 uA, a 1 us rise at 5 us, a 1 us fall at 25 us
STEP_TIMES = (0.0, 5e-6, 6e-6, 25e-6, 26e-6, 45e-6)


def load_current(time, low, high):
    return np.interp(time, STEP_TIMES, (low, low, high, high, low, low))


def load_step(p, gate_source, drain_current, standing, low=50e-6, high=10e-3):
    """Output deviation over both edges of the load step, in volts."""
    time, vout = step_response(p, gate_source, drain_current, standing, low, high)
    rise = (time >= STEP_TIMES[1]) & (time <= STEP_TIMES[3])
    fall = time >= STEP_TIMES[3]
    before_rise = np.interp(STEP_TIMES[1], time, vout)
    before_fall = np.interp(STEP_TIMES[3], time, vout)
    return max(np.max(np.abs(vout[rise] - before_rise)), np.max(np.abs(vout[fall] - before_fall)))


def step_response(p, gate_source, drain_current, standing, low=50e-6, high=10e-3):
    """Output voltage, as a change from its light-load value, through the load step.

    The amplifier, divider and capacitances follow the loop's node equations around the light-load
    point. The pass device carries its drain current from the block's sweep at the instantaneous
    gate-source voltage, since its gm grows two hundredfold over the step. The tail and mirror are
    taken at their low-frequency values. standing is the pass current less the external load.
    """
    gY, k = tail_node(p.g_a, p.g_b, p.g_t)
    table_vgs = np.asarray(gate_source, float)
    table_log_current = np.log(np.asarray(drain_current, float))
    if np.any(np.diff(table_log_current) <= 0):
        raise ValueError("the drain current must rise with the gate voltage")
    if standing + low < drain_current[0] or 1.2 * (standing + high) > drain_current[-1]:
        raise ValueError("the drain current sweep does not span the load step")
    vgs0 = np.interp(np.log(standing + low), table_log_current, table_vgs)
    current0 = np.exp(np.interp(vgs0, table_vgs, table_log_current))

    # states: split, out1, its branch, gate, gate network, vout, tap, feedforward midpoint, mirror
    y, o1, x1, g, m, o, t, ff, mr = range(9)
    C = np.zeros((9, 9))
    G = np.zeros((9, 9))
    C[y, y], C[y, g] = p.C_Y, -p.Cc
    G[y, y], G[y, t] = gY, -p.gmy
    C[o1, o1], C[o1, g] = p.C1, -p.Cm
    G[o1, o1], G[o1, y], G[o1, mr] = 1 / p.R1 + 1 / p.R1x, -k * gY, -p.gmd
    G[o1, x1] = -1 / p.R1x
    C[x1, x1] = p.C1x
    G[x1, x1], G[x1, o1] = 1 / p.R1x, -1 / p.R1x
    C[g, g] = p.C2 + p.Cc + p.Cgs + p.Cgd + p.Cgb + p.Cgv + p.C_cb_gate + p.C_wire_gate
    C[g, y], C[g, o1], C[g, o] = -p.Cc, -p.Cm, -p.Cgs
    G[g, g], G[g, m], G[g, o1] = 1 / p.R2 + 1 / p.Rg, -1 / p.Rg, p.gm2
    C[m, m] = p.Cg
    G[m, m], G[m, g] = 1 / p.Rg, -1 / p.Rg
    C[o, o] = p.Css + p.C_top + p.C_out + p.C_wire_out + p.C_load + p.Cff
    C[o, g], C[o, ff] = -p.Csg, -p.Cff
    G[o, o], G[o, t] = 1 / p.R_top + p.gds + p.G_load, -1 / p.R_top
    C[t, t] = p.C_tap + p.C_wire_div + p.C_in + p.C_wire_amp
    G[t, t], G[t, o], G[t, ff] = 1 / p.R_top + 1 / p.Rff + 1 / p.R_bot, -1 / p.R_top, -1 / p.Rff
    C[ff, ff], C[ff, o] = p.Cff, -p.Cff
    G[ff, ff], G[ff, t] = 1 / p.Rff, -1 / p.Rff
    C[mr, mr] = 1 / (2 * np.pi * p.f_mirror)
    G[mr, mr], G[mr, t] = 1, -1

    # The right-half-plane zero of the pair's mirror path is left out of the time steps.
    inverse = np.linalg.inv(C)

    def pass_current(vgs):
        return np.exp(np.interp(vgs, table_vgs, table_log_current))

    def derivative(time, v):
        current = np.zeros(9)
        current[o] = pass_current(vgs0 + v[g] - v[o]) - current0 - (load_current(time, low, high) - low)
        return inverse @ (current - G @ v)

    result = solve_ivp(derivative, (0, STEP_TIMES[-1]), np.zeros(9), method="BDF",
                       max_step=20e-9, rtol=1e-6, atol=1e-9)
    if not result.success:
        raise RuntimeError(f"load step did not finish: {result.message}")
    return result.t, result.y[o]

