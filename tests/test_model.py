# VIEL model on known answers

import math
import os
import subprocess
import sys
from pathlib import Path

import control
import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT))

from model import bench, fit, loop, noise, offset, step  # noqa: E402
from model.spice import ModelError, compose_deck, figure, read_table, run_deck  # noqa: E402
from analytic import two_pole_margin  # noqa: E402


# parameter sets

def simple_loop(C_out=0.0, gds=10e-6, **changes):
    """A regulator whose loop has one pole at the gate (1 kHz) and, with C_out, one at the output.

    The first stage is a plain transconductance into R1, the split node carries no signal, and
    the pass device has no capacitance, so T(0) = beta gmd R1 gm2 R2 gm/(gm + gds + 1/(Rt + Rb)).
    """
    values = dict(
        gmy=0.0, gmd=100e-6, f_mirror=1e15, f_pair_zero=1e15, g_a=1e-4, g_b=1e-4, g_t=0.0,
        C_t=0.0, C_Y=0.0, Cc=0.0, R1=1e5, C1=0.0, R1x=1.0, C1x=0.0,
        gm2=100e-6, Cm=0.0, R2=1e6 / (2 * math.pi), C2=1e-9, Rg=0.0, Cg=0.0, C_in=0.0,
        gm=10e-3, gds=gds, Cgs=0.0, Cgd=0.0, Cgb=0.0, Csg=0.0, Csd=0.0, Css=0.0,
        R_top=1e6, R_bot=1e6, Cff=0.0, Rff=1.0, C_top=0.0, C_tap=0.0, C_out=C_out)
    values.update(changes)
    return loop.Parameters(**values)


def split_length(Cc=10e-12):
    """The thesis's split-length amplifier: the pair current enters the first-stage output,
    equal halves with a still tail (k = 1/2), gY = 4/3 mS, poles far from the zero."""
    return loop.Parameters(
        gmy=0.0, gmd=50e-6, f_mirror=1e15, f_pair_zero=1e15, g_a=1e-3, g_b=1e-3, g_t=0.0,
        C_t=0.0, C_Y=Cc, Cc=Cc, R1=1e9, C1=1e-15, R1x=1.0, C1x=0.0,
        gm2=1e-3, Cm=0.0, R2=1e9, C2=1e-15, Rg=0.0, Cg=0.0, C_in=0.0,
        gm=0.0, gds=1e-3, Cgs=0.0, Cgd=0.0, Cgb=0.0, Csg=0.0, Csd=0.0, Css=0.0,
        R_top=1e4, R_bot=1e4, Cff=0.0, Rff=1.0, C_top=0.0, C_tap=0.0, C_out=1e-12)


# loop

def test_single_pole_loop_rejection_and_margin():
    p = simple_loop()
    output = p.gm + p.gds + 1 / (p.R_top + p.R_bot)
    loop_dc = 0.5 * p.gmd * p.R1 * p.gm2 * p.R2 * p.gm / output
    frequency = np.logspace(2, 9, 351)
    crossover, phase_margin, gain_margin = loop.margins(frequency, loop.loop_gain(p, frequency))
    expected = 1e3 * math.sqrt(loop_dc ** 2 - 1)
    print(f"single pole: T(0) {loop_dc:.1f}, crossover {crossover:.4g} Hz (expected {expected:.4g}), "
          f"margin {phase_margin:.2f} deg, gain margin {gain_margin:.1f} dB")
    assert abs(loop.loop_gain(p, [1.0])[0]) == pytest.approx(loop_dc, rel=1e-3)
    assert crossover == pytest.approx(expected, rel=0.01)
    assert phase_margin == pytest.approx(180 - math.degrees(math.atan(expected / 1e3)), abs=0.2)

    # no lag of 180 degrees: the attenuation at the top of the sweep
    assert gain_margin == pytest.approx(20 * math.log10(1e9 / 1e3 / loop_dc), abs=0.1)

    # rejection: the follower's own gds/(gm + gds + G) reduced by |1 + T|
    for f in (1e3, 1e5, 1e7):
        T = loop_dc / (1 + 1j * f / 1e3)
        expected_db = -20 * math.log10(p.gds / output / abs(1 + T))
        found = loop.rejection_db(p, [f])[0]
        print(f"single pole: rejection at {f:.0e} Hz {found:.3f} dB (expected {expected_db:.3f} dB)")
        assert found == pytest.approx(expected_db, abs=0.01)


def test_rejection_follows_gds():
    # Twice the drain conductance must cost 6 dB wherever the loop is the same.
    base = loop.rejection_db(simple_loop(gds=10e-6), [1e6])[0]
    doubled = loop.rejection_db(simple_loop(gds=20e-6, gm=10e-3 - 10e-6), [1e6])[0]
    print(f"rejection with gds and twice gds: {base:.3f} and {doubled:.3f} dB")
    assert base - doubled == pytest.approx(20 * math.log10(2), abs=0.01)


def test_rejection_through_the_gate():
    # Loop cut: VIN reaches VOUT through gds and through Cgd onto a gate of conductance 1/R2.
    # The two paths add in phase near the gate's corner, so a swapped sign costs several dB.
    p = simple_loop(gm2=0.0, gm=200e-6, gds=100e-6, Cgd=1e-12, C2=0.0, R2=1e5)
    corner = 1 / (2 * math.pi * p.R2 * p.Cgd)
    output = p.gm + p.gds + 1 / (p.R_top + p.R_bot)
    for f in (0.1 * corner, corner, 10 * corner):
        s = 2j * math.pi * f
        gate = s * p.Cgd / (1 / p.R2 + s * p.Cgd)
        expected = -20 * math.log10(abs(p.gds + p.gm * gate) / output)
        found = loop.rejection_db(p, [f])[0]
        print(f"gate path at {f / corner:.1f} of its corner: {found:.3f} dB (expected {expected:.3f} dB)")
        assert found == pytest.approx(expected, abs=0.01)


def test_rejection_through_the_cascode():
    # Loop cut and gate still: VIN reaches the follower's drain through the cascode's gdsc against
    # its gmc, and VOUT through the follower's gds. Above the bias's corner the cascode's Cgd moves
    # its gate as well, which the cascode's gmc passes to the drain.
    cascode = dict(gmc=10e-3, gdsc=100e-6, Ccv=1.5e-12, R_cb=3e3, C_cb=150e-12)
    p = simple_loop(gm2=0.0, gm=10e-3, gds=200e-6, **cascode)
    G = 1 / (p.R_top + p.R_bot)
    for f in (1e3, 1e6, 1e8):
        s = 2j * math.pi * f
        cgate = s * p.Ccv / (1 / p.R_cb + s * (p.C_cb + p.Ccv))
        drain_row = p.gmc + p.gdsc + p.gds - (p.gm + p.gds) * p.gds / (p.gm + p.gds + G)
        drain = (p.gdsc + p.gmc * cgate) / drain_row
        expected = -20 * math.log10(abs(drain * p.gds / (p.gm + p.gds + G)))
        found = loop.rejection_db(p.replace(Ccc=p.Ccv), [f])[0]
        print(f"cascode at {f:.0e} Hz: {found:.3f} dB (expected {expected:.3f} dB)")
        assert found == pytest.approx(expected, abs=0.01)

    # without the cascode the drain sits on VIN
    bare = loop.rejection_db(simple_loop(gm2=0.0, gm=10e-3, gds=200e-6), [1e3])[0]
    print(f"drain on VIN: {bare:.3f} dB")
    assert bare == pytest.approx(-20 * math.log10(200e-6 / (10e-3 + 200e-6 + G)), abs=0.01)


def test_reference_input_is_the_other_input():
    # A symmetric pair (gmd_r = -gmd) makes the reference input the loop's non-inverting input:
    # VOUT follows it by 1/beta times T/(1 + T). VIN reaches it as G_rv into R_ref.
    p = simple_loop(gds=1e-12, gmd_r=-100e-6, f_ref_zero=1e15, f_ref_pole=1e15, R_ref=1e4, G_rv=1e-6)
    loop_dc = abs(loop.loop_gain(p, [1.0])[0])
    expected = p.G_rv * p.R_ref * 2 * loop_dc / (1 + loop_dc)
    found = abs(loop.solve(p, [1.0])[0, 3, 0])
    print(f"VIN through the reference input: {found:.6f} V/V (expected {expected:.6f}), T(0) {loop_dc:.1f}")
    assert found == pytest.approx(expected, rel=1e-4)


def test_loop_gain_reads_as_double_injection():
    # For an amplifier input that only loads the tap (C_in), the double-injection gain equals the
    # gain of the loop with C_in moved onto the tap, while the voltage injection alone does not.
    p = simple_loop(C_in=5e-12, Cff=10e-12, Rff=20e3, R_top=12e3, R_bot=12e3)
    moved = p.replace(C_in=0.0, C_tap=p.C_in)
    frequency = np.logspace(3, 9, 61)
    found = loop.loop_gain(p, frequency)
    expected = -loop.solve(moved, frequency, closed=False)[:, 4, 1]
    voltage = -loop.solve(p, frequency, closed=False)[:, 4, 1]
    worst = np.max(np.abs(found / expected - 1))
    print(f"double injection against the loaded loop: {worst:.2e} at worst; voltage injection alone "
          f"{np.max(np.abs(voltage / expected - 1)):.2f}")
    assert worst < 1e-9
    assert np.max(np.abs(voltage / expected - 1)) > 0.1


def test_compensation_branch_admittance():
    # With the second stage off, the gate sees Cc in series with the split node's 1/gY.
    p = split_length(10e-12).replace(gm2=0.0, R2=1e6, C2=1e-12)
    gY, _ = loop.tail_node(p.g_a, p.g_b, p.g_t)
    for f in (1e6, gY / (2 * math.pi * p.Cc), 1e9):
        s = 2j * math.pi * f
        A, _ = loop.node_equations(p, s, closed=False)
        found = A[2, 2] - A[2, :2] @ np.linalg.solve(A[:2, :2], A[:2, 2])
        expected = 1 / p.R2 + s * p.C2 + s * p.Cc * gY / (gY + s * p.Cc)
        print(f"gate admittance at {f / 1e6:.1f} MHz: {found:.4g} S (expected {expected:.4g} S)")
        assert found == pytest.approx(expected, rel=1e-9)


def test_two_pole_loop_margin():
    # Output pole at 1 MHz: C_out = (gm + gds + G)/(2 pi 1 MHz)
    output = 10e-3 + 10e-6 + 0.5e-6
    p = simple_loop(C_out=output / (2 * math.pi * 1e6))
    loop_dc = 0.5 * p.gmd * p.R1 * p.gm2 * p.R2 * p.gm / output
    expected_crossover, expected_margin = two_pole_margin(loop_dc, 1e3, 1e6)
    frequency = np.logspace(2, 9, 3501)
    crossover, phase_margin, gain_margin = loop.margins(frequency, loop.loop_gain(p, frequency))
    print(f"two poles: crossover {crossover:.4g} Hz (expected {expected_crossover:.4g}), "
          f"margin {phase_margin:.2f} deg (expected {expected_margin:.2f})")
    assert crossover == pytest.approx(expected_crossover, rel=0.005)
    assert phase_margin == pytest.approx(expected_margin, abs=0.3)


def test_three_pole_margins_against_control():
    # python-control's own margins of 1000/((1 + s/p1)(1 + s/p2)(1 + s/p3)) as the reference
    s = control.tf("s")
    two_pi = 2 * math.pi
    system = 1000 / ((1 + s / (two_pi * 1e3)) * (1 + s / (two_pi * 1e6)) * (1 + s / (two_pi * 3e6)))
    gain, phase, _, crossing = control.margin(system)
    frequency = np.logspace(2, 9, 3501)
    response = control.frequency_response(system, two_pi * frequency)
    sampled = np.squeeze(response.magnitude * np.exp(1j * response.phase))
    crossover, phase_margin, gain_margin = loop.margins(frequency, sampled)
    print(f"three poles: margin {phase_margin:.2f} deg (control {phase:.2f}), gain margin "
          f"{gain_margin:.2f} dB (control {20 * math.log10(gain):.2f}), crossover {crossover:.4g} Hz")
    assert phase_margin == pytest.approx(phase, abs=0.1)
    assert gain_margin == pytest.approx(20 * math.log10(gain), abs=0.05)
    assert crossover == pytest.approx(crossing / two_pi, rel=0.002)


def loop_with_crossings(first_margin, second_margin):
    """A sampled loop gain 1 MHz/f with a bump of 3 near 10 MHz: falling crossings near 1 MHz and
    above 10 MHz, with the given margins."""
    frequency = np.logspace(3, 9, 6001)
    magnitude = 1e6 / frequency + 3 * np.exp(-((np.log10(frequency) - 7) / 0.2) ** 2)
    phase = np.where(frequency < 3e6, first_margin - 180, second_margin - 180)
    return frequency, magnitude * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("first, second", [(60.0, 20.0), (20.0, 60.0)])
def test_margin_takes_worse_crossing(first, second):
    frequency, gain = loop_with_crossings(first, second)
    falling = np.nonzero((abs(gain[:-1]) >= 1) & (abs(gain[1:]) < 1))[0]
    _, phase_margin, _ = loop.margins(frequency, gain)
    print(f"crossings at {frequency[falling][0]:.3g} and {frequency[falling][-1]:.3g} Hz with "
          f"{first} and {second} deg: margin {phase_margin:.1f} deg")
    assert len(falling) == 2
    assert phase_margin == pytest.approx(min(first, second), abs=0.5)


def test_margin_with_positive_feedback():
    # A loop that starts at +180 degrees has no margin, however its phase then moves.
    frequency = np.logspace(2, 8, 601)
    gain = -100 / (1 + 1j * frequency / 1e3)
    _, phase_margin, gain_margin = loop.margins(frequency, gain)
    print(f"positive feedback: margin {phase_margin:.1f} deg, gain margin {gain_margin}")
    assert phase_margin < 0
    assert gain_margin is None


def test_no_crossing():
    frequency = np.logspace(2, 8, 601)
    print("loop gain below one everywhere: no crossover")
    assert loop.margins(frequency, 0.5 / (1 + 1j * frequency / 1e3)) == (None, None, None)


# split-length compensation

@pytest.mark.parametrize("g_a, fraction", [(1.0, 0.5), (1 / 3, 0.75)])
def test_tail_fraction(g_a, fraction):
    # Equal halves send half the Cc current to the output, a three times longer source half 3/4.
    gY, k = loop.tail_node(g_a * 1e-3, 1e-3, 0.0)
    print(f"source-side half at {g_a:.3f} of the drain side: k = {k:.4f}, gY = {gY * 1e3:.4f} mS")
    assert k == pytest.approx(fraction, rel=1e-9)
    assert gY == pytest.approx(1e-3 * (1 + g_a * (g_a / (1 + g_a)) / (g_a + g_a / (1 + g_a))), rel=1e-9)


def test_tail_held_still():
    # A tail held at AC ground sends the triode half's share nowhere but to ground.
    gY, k = loop.tail_node(1e-4, 1e-3, 1e3)
    print(f"tail held: k = {k:.5f}, gY = {gY * 1e3:.5f} mS")
    assert k == pytest.approx(1e-3 / 1.1e-3, rel=1e-5)
    assert gY == pytest.approx(1.1e-3, rel=1e-5)


def split_length_zero(p):
    """Zero of the amplifier's gain A = -gm1 (1 + s/z)/(s k Cc), where |A s k Cc / gm1| reaches sqrt(2)."""
    estimates = loop.pole_zero(p)
    frequency = np.logspace(3, 10, 7001)
    gate = loop.solve(p, frequency, closed=False)[:, 2, 1]
    normalised = gate * 2j * np.pi * frequency * estimates["k"] * p.Cc / estimates["gm1"]
    mid = (frequency > 10 * estimates["dominant_pole"]) & (frequency < estimates["gate_pole"] / 10)
    above = np.nonzero(mid & (np.abs(normalised) >= math.sqrt(2)))[0]
    assert normalised[mid][0] == pytest.approx(-1.0, abs=0.02), "the mid-band gain is not -gm1/(s k Cc)"
    assert len(above), "no zero below the gate pole"
    zero = frequency[above[0]]
    assert np.degrees(np.angle(-normalised[above[0]])) == pytest.approx(45, abs=2), "the zero is not in the left half-plane"
    return zero, estimates


def test_split_length_zero_moves_with_cc():
    zero, estimates = split_length_zero(split_length(10e-12))
    zero_double, _ = split_length_zero(split_length(20e-12))
    expected = estimates["gY"] / (2 * math.pi * 10e-12)
    print(f"split-length zero {zero / 1e6:.3f} MHz at Cc = 10 pF (gY/Cc {expected / 1e6:.3f} MHz), "
          f"{zero_double / 1e6:.3f} MHz at 20 pF; k = {estimates['k']:.3f}")
    assert estimates["k"] == pytest.approx(0.5)
    assert zero == pytest.approx(expected, rel=0.02)
    assert zero / zero_double == pytest.approx(2.0, rel=0.02)


def test_pair_current_into_split_node():
    # Pair current entering the split node reaches the output with k, so A = -k gmy/(s k Cc)
    # = -gmy/(s Cc), and the share gmd that enters directly sets the zero at gY gm1/(gmd Cc).
    p = split_length(10e-12).replace(gmy=100e-6, gmd=50e-6)
    zero, estimates = split_length_zero(p)
    expected = estimates["gY"] * estimates["gm1"] / (2 * math.pi * p.gmd * p.Cc)
    print(f"gm1 {estimates['gm1'] * 1e6:.1f} uS with gmy 100 uS: zero {zero / 1e6:.3f} MHz "
          f"(gY gm1/(gmd Cc) {expected / 1e6:.3f} MHz)")
    assert estimates["gm1"] == pytest.approx(100e-6)
    assert zero == pytest.approx(expected, rel=0.02)


def test_divider_feedback():
    # Feedback factor: the upper half (R_top beside Cff in series with Rff) over the lower half.
    p = simple_loop(Cff=10e-12, Rff=20e3, R_top=12e3, R_bot=12e3, gm=1.0)
    for f in (1e5, 1e6, 1e7):
        s = 2j * math.pi * f
        upper = 1 / p.R_top + s * p.Cff / (1 + s * p.Rff * p.Cff)
        expected = upper / (upper + 1 / p.R_bot)
        nodes = loop.solve(p, [f], closed=False)[0, :, 2]
        print(f"feedback at {f:.0e} Hz: {nodes[4] / nodes[3]:.4f} (expected {expected:.4f})")
        assert nodes[4] / nodes[3] == pytest.approx(expected, rel=1e-9)


def test_split_length_bandwidth_is_twice_gm1_over_cc():
    # With equal halves the gain-bandwidth is gm1/(k Cc) = 2 gm1/Cc, read from the equations.
    p = split_length(10e-12)
    frequency = np.logspace(5, 6, 11)
    gate = loop.solve(p, frequency, closed=False)[:, 2, 1]
    bandwidth = np.abs(gate) * frequency
    expected = 2 * p.gmd / (2 * math.pi * p.Cc)
    print(f"gain-bandwidth {np.median(bandwidth) / 1e6:.4f} MHz (2 gm1/Cc {expected / 1e6:.4f} MHz)")
    assert np.median(bandwidth) == pytest.approx(expected, rel=0.01)


# fits

def test_fit_recovers_tail():
    planted = {"g_a": 20e-6, "g_b": 420e-6, "g_t": 280e-6, "C_t": 2e-12, "C_Y": 16.7e-12}
    f_mirror = 20e6
    frequency = np.logspace(3, 8, 51)
    s = 2j * np.pi * frequency
    Y_t = planted["g_t"] + s * planted["C_t"]
    gY, k = loop.tail_node(planted["g_a"], planted["g_b"], Y_t, 1 / (1 + 1j * frequency / f_mirror))
    g_f = planted["g_a"] * planted["g_b"] / (planted["g_a"] + planted["g_b"])
    share = planted["g_a"] / (planted["g_a"] + g_f + Y_t)
    found = fit.fit_tail(frequency, gY + s * planted["C_Y"], k * gY, share, f_mirror)
    for name, value in planted.items():
        print(f"tail fit: {name} {found[name]:.4g} (planted {value:.4g})")
        assert found[name] == pytest.approx(value, rel=0.01)


def test_fit_recovers_gate_and_branches():
    frequency = np.logspace(3, 8, 51)
    s = 2j * np.pi * frequency
    gate = 1 / 700e3 + s * 0.2e-12 + s * 13e-12 / (1 + s * 830 * 13e-12)
    found = fit.fit_gate(frequency, gate)
    print(f"gate fit: {found}")
    for name, value in {"R2": 700e3, "C2": 0.2e-12, "Rg": 830, "Cg": 13e-12}.items():
        assert found[name] == pytest.approx(value, rel=0.01)

    direct = 41e-6 * (1 - 1j * frequency / 4.5e6) / (1 + 1j * frequency / 22e6)
    gain, zero, pole = fit.fit_pole_zero(frequency, direct)
    print(f"pole and zero fit: {gain:.4g} S, zero {zero:.4g} Hz, pole {pole:.4g} Hz")
    assert (gain, zero, pole) == pytest.approx((41e-6, 4.5e6, 22e6), rel=0.01)

    output = 1 / 1.5e6 + s * 0.45e-12 + s * 0.4e-12 / (1 + s * 60e3 * 0.4e-12)
    found = fit.fit_branch(frequency, output)
    print(f"branch fit: {found}")
    assert found == pytest.approx((1.5e6, 0.45e-12, 60e3, 0.4e-12), rel=0.01)


def amplifier_runs(p, frequency):
    """The amplifier block's runs as the deck writes them, made from the model's own equations."""
    s = 2j * np.pi * frequency
    gY, k = loop.split_node(p, s)
    split = gY + s * p.C_Y
    Y_t = p.g_t + s * p.C_t
    g_f = p.g_a * p.g_b / (p.g_a + p.g_b)
    gate_row = 1 / p.R2 + s * p.C2 + loop.gate_network(p, s) + s * p.Cc
    out1 = loop.first_stage_output(p, s)
    vy_input = p.gmy / split
    vy_split = 1 / split
    vy_gate = s * p.Cc / split
    vy_reference = p.gmy_r / split
    v1 = 1 / out1

    # the held reference source takes what the split node and the first-stage output couple onto it
    def reference_current(vy, direct=0.0):
        return s * p.C_ry * vy + direct

    return {
        "out1_free": {"v1": v1, "gate_current": -(p.gm2 - s * p.Cm) * v1, "vy": np.zeros_like(v1),
                      "reference_current": s * p.C_r1 * v1},
        "input_free": {"input_current": -s * p.C_in},
        "input_short": {"short": k * gY * vy_input + loop.pair_to_output(p, s), "vy": vy_input,
                        "gate_current": -s * p.Cc * vy_input,
                        "reference_current": reference_current(vy_input, s * p.C_ru)},
        "gate_short": {"short": k * gY * vy_gate + s * p.Cm, "vy": vy_gate,
                       "gate_current": -(gate_row - s * p.Cc * vy_gate),
                       "reference_current": reference_current(vy_gate)},
        "split_short": {"short": k * gY * vy_split, "vy": vy_split, "gate_current": s * p.Cc * vy_split,
                        "vt": vy_split * p.g_a / (p.g_a + g_f + Y_t),
                        "reference_current": reference_current(vy_split)},
        "reference_short": {"short": k * gY * vy_reference + loop.reference_to_output(p, s),
                            "vy": vy_reference, "gate_current": -s * p.Cc * vy_reference,
                            "reference_current": reference_current(vy_reference, -s * p.C_r)},
    }


def test_fit_recovers_amplifier():
    planted = loop.Parameters(
        gmy=123e-6, gmd=41e-6, f_mirror=22e6, f_pair_zero=4.5e6, g_a=20e-6, g_b=420e-6, g_t=280e-6,
        C_t=1e-12, C_Y=16.8e-12, Cc=16.5e-12, R1=1.5e6, C1=0.45e-12, R1x=60e3, C1x=0.4e-12,
        gm2=215e-6, Cm=0.47e-12, R2=730e3, C2=0.2e-12, Rg=830, Cg=13e-12, C_in=0.3e-12,
        gm=0.0, gds=0.0, Cgs=0.0, Cgd=0.0, Cgb=0.0, Csg=0.0, Csd=0.0, Css=0.0,
        R_top=1.0, R_bot=1.0, Cff=0.0, Rff=1.0, C_top=0.0, C_tap=0.0, C_out=0.0,
        gmy_r=304e-6, gmd_r=-449e-6, f_ref_zero=-35e6, f_ref_pole=27e6, C_r=0.35e-12, C_ry=0.13e-12,
        C_ru=0.21e-12, C_r1=16e-15)
    frequency = np.logspace(3, 8, 51)
    found, rms = fit.fit_amplifier(frequency, amplifier_runs(planted, frequency))
    print(f"amplifier fit, tail residual {rms:.2g}")
    for name, value in found.items():
        print(f"  {name} {value:.4g} (planted {getattr(planted, name):.4g})")
        assert value == pytest.approx(getattr(planted, name), rel=0.02), name


def pass_matrix(frequency, p):
    """The pass cell's 5x5 admittance matrix (gate, drain, source, VIN, cascode gate) of a parameter set."""
    s = 2j * np.pi * np.asarray(frequency)
    Y = np.zeros((len(s), 5, 5), complex)
    gate_total = s * (p.Cgs + p.Cgd + p.Cgb + p.Cgv)
    Y[:, 0] = np.stack([gate_total, -s * p.Cgd, -s * p.Cgs, -s * p.Cgv, 0 * s], axis=1)
    Y[:, 1] = np.stack([p.gm - s * p.Cdg, p.gmc + p.gdsc + p.gds + s * p.Cdd, -(p.gm + p.gds + s * p.Cds),
                        -(p.gdsc + s * p.Cdv), -(p.gmc + s * p.Cdc)], axis=1)
    Y[:, 2] = np.stack([-(p.gm + s * p.Csg), -(p.gds + s * p.Csd), p.gm + p.gds + s * p.Css, -s * p.Csv,
                        0 * s], axis=1)
    Y[:, 4] = np.stack([0 * s, -s * p.Ccd, 0 * s, -s * p.Ccv, s * p.Ccc], axis=1)
    return Y


CASCODE = dict(gm=2.5e-3, gds=38e-6, Cgs=6.3e-12, Cgd=0.92e-12, Cgb=0.1e-12, Cgv=0.02e-12, Csg=4.8e-12,
               Csd=1.45e-12, Csv=0.01e-12, Css=6.7e-12, gmc=2.6e-3, gdsc=46e-6, Cdg=2.3e-12, Cds=-0.5e-12,
               Cdd=9.3e-12, Cdv=1.2e-12, Cdc=6.3e-12, Ccv=1.1e-12, Ccd=8.3e-12, Ccc=9.4e-12)


def test_fit_recovers_pass_and_divider():
    frequency = np.logspace(3, 8, 51)
    s = 2j * np.pi * frequency
    found = fit.fit_pass(frequency, pass_matrix(frequency, simple_loop(**CASCODE)))
    print(f"pass fit: {found}")
    for name, value in CASCODE.items():
        assert found[name] == pytest.approx(value, rel=1e-3, abs=1e-18), name

    top = 1 / 12.6e3 + s * 9.8e-12 / (1 + s * 21e3 * 9.8e-12)
    D = np.zeros((len(frequency), 2, 2), complex)
    D[:, 0, 0] = top + s * 0.05e-12
    D[:, 0, 1] = D[:, 1, 0] = -top
    D[:, 1, 1] = top + 1 / 12.6e3 + s * 0.08e-12
    found = fit.fit_divider(frequency, D)
    print(f"divider fit: {found}")
    for name, value in dict(R_top=12.6e3, R_bot=12.6e3, Cff=9.8e-12, Rff=21e3, C_top=0.05e-12,
                            C_tap=0.08e-12).items():
        assert found[name] == pytest.approx(value, rel=0.01)


def test_fit_recovers_cascode_bias_and_reference():
    frequency = np.logspace(3, 8, 51)
    s = 2j * np.pi * frequency
    R_cb, C_cb, track, f_track, G_cbv, C_cbv, C_cb_gate = 3e3, 150e-12, 0.9, 2e6, 1e-7, 0.2e-12, 0.5e-12
    follow = track / R_cb / (1 + 1j * frequency / f_track)
    cgate = (1 / R_cb + s * C_cb, 0 * s)
    gate = (-follow, s * C_cb_gate)
    vin = (-(G_cbv + s * C_cbv), 0 * s)
    found = fit.fit_cascode_bias(frequency, cgate, gate, vin)
    print(f"cascode bias fit: {found}")
    planted = dict(R_cb=R_cb, C_cb=C_cb, track=track, f_track=f_track, G_cbv=G_cbv, C_cbv=C_cbv,
                   C_cb_gate=C_cb_gate)
    for name, value in planted.items():
        assert found[name] == pytest.approx(value, rel=1e-3), name

    # a level held at its cap does not follow the gate
    found = fit.fit_cascode_bias(frequency, cgate, (0 * s, 0 * s), vin)
    assert found["track"] == 0

    R_ref, C_ref, G_rv, C_rv, f_rv, C_rvd = 10.3e3, 9.86e-12, 1e-12, 60e-15, 0.29e6, 0.3e-15
    source = 1 / R_ref + s * C_ref
    coupling = G_rv + s * C_rv / (1 + 1j * frequency / f_rv) + s * C_rvd
    found = fit.fit_reference_source(frequency, source, -coupling)
    print(f"reference fit: {found}")
    planted = dict(R_ref=R_ref, C_ref=C_ref, G_rv=G_rv, C_rv=C_rv, f_rv=f_rv, C_rvd=C_rvd)
    for name, value in planted.items():
        assert found[name] == pytest.approx(value, rel=0.01), name


# noise

def test_flat_density():
    frequency = np.logspace(1, 7, 121)
    total = noise.integrate_density(frequency, np.full_like(frequency, 20e-9))
    expected = 20e-9 * math.sqrt(1e7 - 10)
    print(f"flat 20 nV/rtHz over 10 Hz to 10 MHz: {total * 1e6:.4f} uV (expected {expected * 1e6:.4f})")
    assert total == pytest.approx(expected, rel=1e-9)


def test_flicker_density():
    frequency = np.logspace(1, 7, 121)
    density = 1e-6 / np.sqrt(frequency)
    total = noise.integrate_density(frequency, density)
    expected = 1e-6 * math.sqrt(math.log(1e6))
    print(f"1/f density, 1 uV/rtHz at 1 Hz: {total * 1e6:.4f} uV (expected {expected * 1e6:.4f})")
    assert total == pytest.approx(expected, rel=1e-9)


def test_density_needs_rising_frequencies():
    print("falling frequencies are refused")
    with pytest.raises(ValueError):
        noise.integrate_density([10, 1], [1e-9, 1e-9])


def test_noise_through_loop():
    # Input noise reaches VOUT over the feedback factor, times T/(1 + T).
    p = simple_loop()
    loop_dc = abs(loop.loop_gain(p, [1.0])[0])
    frequency = np.array([1.0, 100.0])
    density = np.full(2, 10e-9)
    total, shares = noise.output_density(p, frequency, density, np.zeros(2), np.zeros(2))
    expected = 2 * 10e-9 * loop_dc / (1 + loop_dc)
    print(f"10 nV/rtHz at the input, T(0) {loop_dc:.1f}: {total[0] * 1e9:.3f} nV/rtHz at VOUT "
          f"(expected {expected * 1e9:.3f})")
    assert total[0] == pytest.approx(expected, rel=1e-4)
    assert shares["divider"][0] == 0

    # pass device noise is held down by the whole loop gain
    total, _ = noise.output_density(p, frequency, np.zeros(2), np.zeros(2), density)
    follower = p.gm / (p.gm + p.gds + 1 / (p.R_top + p.R_bot))
    expected = 10e-9 * follower / (1 + loop_dc)
    print(f"10 nV/rtHz at the pass gate: {total[0] * 1e9:.4f} nV/rtHz at VOUT (expected {expected * 1e9:.4f})")
    assert total[0] == pytest.approx(expected, rel=1e-4)


# offset

def test_offset_from_coefficients():
    error, sigma = offset.amplifier_offset(CASES / "model_erramp.spice", CASES / "model_coefficients.spice",
                                           gm_mirror=50e-6, gm1=100e-6, feedback=0.5, loop_dc=1e9)
    pair = [20e-3 / math.sqrt(72), 20e-3 / math.sqrt(144)]
    mirror = [10e-3 / math.sqrt(160), 10e-3 / math.sqrt(64)]
    expected = math.sqrt(sum(x * x for x in pair) + 0.25 * sum(x * x for x in mirror))
    print(f"input sigma {sigma * 1e3:.4f} mV (expected {expected * 1e3:.4f}), 3 sigma at VOUT {error * 1e3:.3f} mV")
    assert sigma == pytest.approx(expected, rel=1e-6)
    assert error == pytest.approx(3 * expected / 0.5, rel=1e-6)


def test_offset_with_low_loop_gain():
    error, _ = offset.output_error([1e-3], [], 0.0, 1.0, 0.5, loop_dc=1.0)
    print(f"1 mV at the input with a loop gain of one: {error * 1e3:.3f} mV at VOUT")
    assert error == pytest.approx(3e-3, rel=1e-9)


def test_offset_needs_known_devices(tmp_path):
    netlist = tmp_path / "nokit.spice"
    netlist.write_text((CASES / "model_erramp.spice").read_text().replace("sky130_fd_pr__", "nokit_"))
    print("an amplifier of nokit devices has no pair to sum")
    with pytest.raises(ModelError):
        offset.amplifier_offset(netlist, CASES / "model_coefficients.spice", 50e-6, 100e-6, 0.5, 1e9)


# load step

def test_load_step_open_and_closed():
    # With the loop cut (gm2 = 0) the gate stays put, and an exponential pass device settles
    # nUt ln(I_high/I_low) lower. With the loop closed the output returns before the fall.
    vgs = np.linspace(0.2, 0.8, 61)
    current = 1e-9 * np.exp(vgs / 0.035)
    p = simple_loop(C_out=200e-12, gm2=0.0, C2=1e-9, R2=1e6, Rg=1e3, Cg=1e-12, C1=1e-12, R1x=1e3,
                    C1x=1e-12, C_Y=1e-12, C_tap=1e-12, Cff=1e-12, Rff=1e3, f_mirror=1e9)
    opened = step.load_step(p, vgs, current, standing=1e-6, low=10e-6, high=100e-6)
    expected = 0.035 * math.log(101e-6 / 11e-6)
    time, vout = step.step_response(p.replace(gm2=100e-6), vgs, current, standing=1e-6, low=10e-6,
                                    high=100e-6)
    closed = step.load_step(p.replace(gm2=100e-6), vgs, current, standing=1e-6, low=10e-6, high=100e-6)
    before_fall = np.interp(25e-6, time, vout)
    print(f"load step: {opened * 1e3:.2f} mV with the loop cut (expected {expected * 1e3:.2f}), "
          f"{closed * 1e3:.2f} mV closed, {before_fall * 1e3:.3f} mV left before the fall")
    assert opened == pytest.approx(expected, rel=0.02)
    assert closed < opened
    assert abs(before_fall) < 0.05 * expected


def test_load_step_outside_sweep_fails():
    vgs = np.linspace(0.2, 0.8, 61)
    current = 1e-6 * np.exp(vgs / 0.035)
    print("a load step beyond the drain current sweep is refused")
    with pytest.raises(ValueError):
        step.load_step(simple_loop(C_out=1e-12), vgs, current, standing=1e-6, low=10e-6, high=100e-6)


# simulator output

def test_missing_output_fails(tmp_path):
    print("a missing wrdata file fails")
    with pytest.raises(ModelError):
        read_table(tmp_path / "absent.txt", 1)


@pytest.mark.parametrize("case, columns", [("model_table_garbled", 1), ("model_table_one_vector", 2),
                                           ("model_table_falling", 1)])
def test_garbled_output_fails(case, columns):
    print(f"{case} with {columns} vectors expected fails")
    with pytest.raises(ModelError):
        read_table(CASES / f"{case}.txt", columns)


def test_table_reads_complex_and_real():
    frequency, (current,) = read_table(CASES / "model_table_one_vector.txt", 1)
    print(f"one complex vector: {current[0]}")
    assert frequency[0] == 1e3
    assert current[0] == pytest.approx(-1.2793e-06j)


def test_missing_figure_fails():
    print("a log without the figure, or with nan, fails")
    with pytest.raises(ModelError):
        figure("gate_v = 1.5\n", "gate_current_a")
    with pytest.raises(ModelError):
        figure("gate_v = nan\n", "gate_v")
    assert figure("gate_v = 1.5\n", "gate_v") == 1.5


@pytest.mark.parametrize("case", ["model_deck_error", "model_deck_broken"])
def test_failed_deck_fails(tmp_path, case):
    print(f"{case}: ngspice's failure reaches the model")
    with pytest.raises(ModelError):
        run_deck(tmp_path, case, (CASES / f"{case}.spice").read_text())


def test_compose_keeps_title_and_overrides():
    text = compose_deck("title line\nr1 a 0 1k\n.end\n", "/h.spice", "/n.spice", [("iload", "1e-3")])
    print(text.replace("\n", " | "))
    assert text.splitlines() == ["title line", ".include /h.spice", ".include /n.spice", "r1 a 0 1k",
                                 ".param iload=1e-3", ".end"]


def test_transistor_deck_takes_row_load():
    text = bench.transistor_deck("psrr", "/h.spice", "/n.spice", ROOT, 10e-3)
    lines = text.splitlines()
    print(f"psrr deck: {[line for line in lines if 'iload' in line and line.startswith('.param')]}")
    assert [line for line in lines if line.startswith(".param iload")] == [".param iload=1.000000e-02"]
    assert f".include {ROOT / 'cir' / 'viel.spice'}" in lines


BIAS_LINES = ("ibn", "pgate", "ngate")
# the noise runs have a VAUX of their own, vaux_n
ENABLED = {"en_a": ("vaux", "vaux_n"), "en_ab": ("0",), "run_b": ("0",)}


@pytest.mark.parametrize("deck", sorted(path.name for path in (ROOT / "model" / "decks").glob("*.spice")))
def test_deck_instances_match_cells(deck):
    # read the ports of every cell
    cells = {}
    for path in sorted((ROOT / "cir").glob("*.spice")):
        cells.update(bench.subcircuits(path.read_text()))

    # connect each instance of a cell by its port names
    instances = []
    for line in (ROOT / "model" / "decks" / deck).read_text().splitlines():
        words = line.split()
        if len(words) < 2 or not words[0].lower().startswith("x") or words[-1].lower() not in cells:
            continue
        ports = cells[words[-1].lower()][0]
        print(f"{deck}: {words[0]} {words[-1]}, {len(words) - 2} nets for {len(ports)} ports")
        assert len(words) - 2 == len(ports), f"{words[0]} does not match {words[-1]}({' '.join(ports)})"
        instances.append((words[0], words[-1].lower(), dict(zip(ports, words[1:-1]))))
    assert instances, f"{deck} instantiates no cell of cir/"

    # check that bias lines come from a bias generator and that every cell is enabled
    lines = {port: {nets[port] for _, cell, nets in instances if cell == "viel_bias"} for port in BIAS_LINES}
    for name, cell, nets in instances:
        for port, net in nets.items():
            if port in BIAS_LINES and cell != "viel_bias":
                assert net in lines[port], f"{name}: {port} on {net}, no bias generator drives it"
            if port in ENABLED:
                assert net in ENABLED[port], f"{name}: {port} on {net}, not enabled"


def test_wire_between_blocks(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join([
        ".subckt viel_erramp vaux vss ibn inp inn out", "C0 out vss 2p", "C1 inn vss 0.5p",
        "C2 out inn 9p", ".ends viel_erramp",
        ".subckt viel_pass vin gate vout vss", "C0 vss gate 1p", "C1 vout vss 3p", ".ends viel_pass",
        ".subckt viel_core vin vaux vref vout vss fb_div fb_amp", "C0 gate vss 3.2p", "C1 vss vout 3.5p",
        "C2 fb_amp vss 0.6p", "C3 gate vout 7p", ".ends viel_core", ""]))
    core = tmp_path / "core.spice"
    core.write_text(".subckt viel_core vin vaux vref vout vss fb_div fb_amp\n"
                    "xamp vaux vss ibn vref fb_amp gate viel_erramp\n"
                    "xpass vin gate vout vss viel_pass\n.ends viel_core\n")
    wires = bench.wire_capacitances(netlist, core)
    print(f"wiring between blocks: {wires}")
    assert wires["gate"] == pytest.approx(0.2e-12)
    assert wires["vout"] == pytest.approx(0.5e-12)
    assert wires["fb_amp"] == pytest.approx(0.1e-12)


def test_wire_without_core(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt viel_pass vin gate vout vss\nC0 vss gate 1p\n.ends viel_pass\n")
    with pytest.raises(ModelError):
        bench.wire_capacitances(netlist, ROOT / "cir" / "viel_core.spice")


def test_bench_without_corner_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "model.bench"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    print(f"model bench without its corner: exit {result.returncode}, {result.stderr.strip()}")
    assert result.returncode != 0
    assert "SIGNOFF_HEADER is not set" in result.stderr
