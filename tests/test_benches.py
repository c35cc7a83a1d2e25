# VIEL bench measurements on known circuits

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from analytic import two_pole_margin

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "bench"
CASES = Path(__file__).resolve().parent / "cases"
FIGURE = re.compile(r"^\s*(\w+) = (\S+)\s*$")


# bench runner

class Run:
    def __init__(self, bench, case, returncode, log):
        self.bench = bench
        self.case = case
        self.returncode = returncode
        self.log = log
        self.figures = {}
        for line in log.splitlines():
            match = FIGURE.match(line)
            if match:
                try:
                    self.figures[match.group(1)] = float(match.group(2))
                except ValueError:
                    pass

    def __getitem__(self, name):
        assert name in self.figures, (
            f"{self.bench} printed no {name} on {self.case}:\n{self.log[-3000:]}")
        return self.figures[name]

    def assert_clean(self):
        assert self.returncode == 0, (
            f"ngspice exited {self.returncode} on {self.bench}:\n{self.log[-3000:]}")


def kit_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set, so the kit's device models cannot be found")
    library = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        pytest.fail(f"no kit model library at {library}")
    return library


def run_bench(folder, bench, case, vdd=1.8, replace=(), cell="viel", kit=False):
    deck = (BENCHES / f"{bench}.spice").read_text()

    # Change a default of the deck, as a sign-off row with its own value would
    for old, new in replace:
        assert old in deck, f"{bench}.spice has no line {old!r}"
        deck = deck.replace(old, new)

    # Keep the title first and put the sign-off header under it
    title, _, body = deck.partition("\n")
    header = [f".param vdd={vdd}", ".param vaux=3.3", ".temp 27"]
    if kit:
        header = [f".lib {kit_library()} tt", *header, f".include cir/{cell}.spice"]
    elif not re.search(r"^\.include cir/", deck, re.M):
        # a bench of blocks, whose cells sign-off supplies
        header = [*header, f".include cir/{cell}.spice"]
    (folder / "cir").mkdir()
    shutil.copy(CASES / f"{case}.spice", folder / "cir" / f"{cell}.spice")

    # Leave the other levels that the deck includes empty, since the case stands for the whole circuit
    for include in re.findall(r"^\.include (cir/\w+\.spice)$", deck, re.M):
        if not (folder / include).exists():
            (folder / include).write_text("* left empty by the test\n")
    (folder / "bench.spice").write_text("\n".join([title, *header, body]))

    result = subprocess.run(["ngspice", "-b", "bench.spice"], cwd=folder,
                            capture_output=True, text=True, timeout=120)
    run = Run(bench, case, result.returncode, result.stdout + result.stderr)
    shown = ", ".join(f"{name}={value:g}" for name, value in run.figures.items())
    print(f"{bench} on {case} (exit {run.returncode}): {shown}")
    return run


# analytic loop gain

def resonant_margins(gain, pole_first, pole_second, resonance, quality):
    """Falling unity crossings and their margins with a series resonance added."""
    square = np.polynomial.Polynomial
    poles = square([1, 1 / pole_first ** 2]) * square([1, 1 / pole_second ** 2])
    peak = square([1, -1 / resonance ** 2]) ** 2 + square([0, 1 / (quality * resonance) ** 2])
    roots = (poles * peak - gain ** 2).roots()

    def magnitude(f):
        lag = (1 + 1j * f / pole_first) * (1 + 1j * f / pole_second)
        return gain / abs(lag * (1 - (f / resonance) ** 2 + 1j * f / (quality * resonance)))

    crossings = []
    for root in sorted(r.real for r in roots if abs(r.imag) < 1e-6 * abs(r) and r.real > 0):
        f = math.sqrt(root)
        if magnitude(1.001 * f) < 1:
            lag = (math.atan(f / pole_first) + math.atan(f / pole_second)
                   + math.atan2(f / (quality * resonance), 1 - (f / resonance) ** 2))
            crossings.append((f, 180 - math.degrees(lag)))
    return crossings


def loop_response(frequency, gain, poles, resonance=None):
    """Loop gain of buffered real poles, with an optional second-order resonance in series."""
    response = gain / np.prod([1 + 1j * frequency / pole for pole in poles], axis=0)
    if resonance:
        centre, quality = resonance
        ratio = frequency / centre
        response = response / (1 - ratio ** 2 + 1j * ratio / quality)
    return response


def gain_margin(response, top=1e9):
    """Gain margin in dB at the first 180 degrees of lag above the first unity crossing."""
    frequency = np.logspace(2, math.log10(top), 200001)
    loop = response(frequency)
    lag = -np.degrees(np.unwrap(np.angle(loop)))
    above = frequency > frequency[np.argmax(abs(loop) < 1)]
    index = np.argmax(above & (lag >= 180))
    assert index > 0, "the lag never reaches 180 degrees"
    return -20 * math.log10(abs(loop[index]))


# loop

@pytest.mark.parametrize("case, pole_second", [("loop_pm52", 1e6), ("loop_pm76", 3.9e6)])
def test_loop_two_poles(tmp_path, case, pole_second):
    crossover, margin = two_pole_margin(1000, 1e3, pole_second)
    run = run_bench(tmp_path, "loop", case, cell="viel_core")
    run.assert_clean()
    assert run["pm_deg"] == pytest.approx(margin, abs=1)
    assert run["fc_hz"] == pytest.approx(crossover, rel=0.01)

    # Read the gain at the first point, 100 Hz
    low = 1000 / abs((1 + 1j * 100 / 1e3) * (1 + 1j * 100 / pole_second))
    assert run["dc_gain_db"] == pytest.approx(20 * math.log10(low), abs=0.01)


def margins(response):
    """Crossover, phase margin, gain margin and smallest return difference, 100 Hz to 1 GHz."""
    frequency = np.logspace(2, 9, 200001)
    loop = response(frequency)
    crossing = np.argmax(abs(loop) < 1)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    lag = np.argmax((frequency > frequency[crossing]) & (phase <= -180))
    return (frequency[crossing], 180 + phase[crossing], -20 * math.log10(abs(loop[lag])),
            frequency[lag], abs(1 + loop).min())


def test_loop_loaded_input(tmp_path):
    # The tap's 10 kohm meets the amplifier's 1 pF at 16 MHz, so the loop gain is loaded there
    def loaded(f):
        return loop_response(f, 1000, [1e3, 1e6]) / (1 + 2j * math.pi * f * 10e3 * 1e-12)

    def voltage_only(f):
        return loop_response(f, 1000, [1e3, 1e6]) + 2j * math.pi * f * 10e3 * 1e-12

    crossover, margin, gain, lag_180, smallest = margins(loaded)
    run = run_bench(tmp_path, "loop", "loop_loaded_input", cell="viel_core")
    run.assert_clean()
    assert run["fc_hz"] == pytest.approx(crossover, rel=0.01)
    assert run["pm_deg"] == pytest.approx(margin, abs=0.5)
    assert run["gm_db"] == pytest.approx(gain, abs=0.2)
    assert run["f180_hz"] == pytest.approx(lag_180, rel=0.02)
    assert run["return_min"] == pytest.approx(smallest, rel=0.01)

    # The voltage injection alone reads the gain margin 11 dB low here
    assert gain - margins(voltage_only)[2] > 10


@pytest.mark.parametrize("case, pole_second", [("loop_pm52", 1e6), ("loop_pm76", 3.9e6)])
def test_loop_return_difference(tmp_path, case, pole_second):
    smallest = margins(lambda f: loop_response(f, 1000, [1e3, pole_second]))[4]
    run = run_bench(tmp_path, "loop", case, cell="viel_core")
    run.assert_clean()
    assert run["return_min"] == pytest.approx(smallest, rel=0.01)


def test_loop_worse_of_two_crossings(tmp_path):
    crossings = resonant_margins(1000, 1e3, 10e6, 4e6, 5)
    assert len(crossings) == 2
    run = run_bench(tmp_path, "loop", "loop_two_crossings", cell="viel_core")
    run.assert_clean()
    assert run["pm_deg"] == pytest.approx(min(m for _, m in crossings), abs=1)
    assert run["fc_hz"] == pytest.approx(crossings[0][0], rel=0.01)

    # The lag passes 180 degrees on the resonance, where the gain is above one
    margin = gain_margin(lambda f: loop_response(f, 1000, [1e3, 10e6], (4e6, 5)))
    assert margin < 0
    assert run["gm_db"] == pytest.approx(margin, abs=0.3)


def test_loop_gain_margin(tmp_path):
    margin = gain_margin(lambda f: loop_response(f, 1000, [1e3, 2e6, 8e6]))
    run = run_bench(tmp_path, "loop", "loop_three_poles", cell="viel_core")
    run.assert_clean()
    assert 15 < margin < 25
    assert run["gm_db"] == pytest.approx(margin, abs=0.2)


@pytest.mark.parametrize("case, pole_second", [("loop_pm52", 1e6), ("loop_pm76", 3.9e6)])
def test_loop_gain_margin_without_lag(tmp_path, case, pole_second):
    # Two poles never reach 180 degrees, so the bench reads the top of the sweep
    top = -20 * math.log10(abs(loop_response(1e9, 1000, [1e3, pole_second])))
    run = run_bench(tmp_path, "loop", case, cell="viel_core")
    run.assert_clean()
    assert run["f180_hz"] == -1
    assert run["gm_db"] == pytest.approx(top, abs=0.1)


def test_loop_second_crossing_without_lag(tmp_path):
    run = run_bench(tmp_path, "loop", "loop_bell", cell="viel_core")
    assert run["f180_hz"] == -1
    assert run["gm_db"] == -999


def test_loop_gain_below_one(tmp_path):
    run = run_bench(tmp_path, "loop", "loop_low_gain", cell="viel_core")
    assert run["pm_deg"] == -999
    assert run["gm_db"] == -999
    assert run["fc_hz"] == -1
    assert run["dc_gain_db"] == pytest.approx(20 * math.log10(0.5 / math.sqrt(1.01)), abs=0.01)


def test_loop_positive_feedback(tmp_path):
    run = run_bench(tmp_path, "loop", "loop_inverted", cell="viel_core")
    run.assert_clean()
    assert run["pm_deg"] < 0
    assert run["gm_db"] == -999


def test_loop_open_tap(tmp_path):
    run = run_bench(tmp_path, "loop", "loop_open_tap", cell="viel_core")
    assert run.returncode != 0
    assert run["pm_deg"] == -999
    assert run["gm_db"] == -999
    assert "dc_gain_db" not in run.figures


# psrr

def test_psrr_low_pass(tmp_path):
    # Corner of the low-pass, set in the case for 30 dB at 1 MHz
    corner = 1e6 / math.sqrt(10 ** 3 - 1)
    run = run_bench(tmp_path, "psrr", "psrr_rc")
    run.assert_clean()
    for name, frequency in [("psrr_1m_db", 1e6), ("psrr_10m_db", 10e6), ("psrr_worst_db", 1e3)]:
        expected = 10 * math.log10(1 + (frequency / corner) ** 2)
        assert run[name] == pytest.approx(expected, abs=0.2), name


def test_psrr_divider(tmp_path):
    run = run_bench(tmp_path, "psrr", "psrr_flat")
    run.assert_clean()
    for name in ("psrr_1m_db", "psrr_10m_db", "psrr_worst_db"):
        assert run[name] == pytest.approx(40, abs=0.2), name


def test_psrr_resonance_above_10mhz(tmp_path):
    # The worst rejection lies at 40 MHz, beyond the 10 MHz row, on the bench's own grid
    def transfer(f):
        ratio = f / 40e6
        band = (1j * ratio / 5) / (1 - ratio ** 2 + 1j * ratio / 5)
        return 0.01 + 0.19 * band

    grid = 10 ** (3 + np.arange(251) / 50)
    worst = min(-20 * np.log10(abs(transfer(grid))))
    run = run_bench(tmp_path, "psrr", "psrr_notch")
    run.assert_clean()
    assert 13.9 < worst < 14.3
    assert run["psrr_worst_db"] == pytest.approx(worst, abs=0.05)
    assert run["psrr_10m_db"] == pytest.approx(-20 * math.log10(abs(transfer(10e6))), abs=0.05)
    assert run["psrr_10m_db"] > worst + 5


# noise

def test_noise_divider(tmp_path):
    # 10 kohm from the noiseless reference resistor, 10 kohm to ground, 10 pF on the output
    boltzmann, kelvin = 1.380649e-23, 300.15
    density = math.sqrt(4 * boltzmann * kelvin * 10e3 * 5 / 9)
    pole = 1 / (2 * math.pi * (20e3 * 10e3 / 30e3) * 10e-12)
    total = density * math.sqrt(pole * (math.atan(10e6 / pole) - math.atan(10 / pole)))
    run = run_bench(tmp_path, "noise", "noise_divider")
    run.assert_clean()
    assert run["vout_v"] == pytest.approx(1.2, abs=1e-6)
    assert run["density_100_nv"] == pytest.approx(density * 1e9, rel=1e-3)
    assert run["density_100k_nv"] == pytest.approx(density * 1e9 / math.sqrt(1 + (1e5 / pole) ** 2), rel=1e-3)
    assert run["noise_uvrms"] == pytest.approx(total * 1e6, rel=0.01)


def test_noise_open_output(tmp_path):
    run = run_bench(tmp_path, "noise", "dc_open_output")
    for name in ("noise_uvrms", "density_100_nv", "density_100k_nv"):
        assert run[name] == 999, name


# load step

@pytest.mark.parametrize("case, dip_rise, dip_fall", [
    ("load_rise", 30, 10),
    ("load_fall", 12, 45),
])
def test_load_step_edges(tmp_path, case, dip_rise, dip_fall):
    # Add the 1 ohm drop of the 9.95 mA step, which peaks with the dip at the ramp end
    rise, fall = dip_rise + 9.95, dip_fall + 9.95
    run = run_bench(tmp_path, "load_step", case)
    run.assert_clean()
    assert run["dev_rise_mv"] == pytest.approx(rise, abs=0.5)
    assert run["dev_fall_mv"] == pytest.approx(fall, abs=0.5)
    assert run["dev_mv"] == pytest.approx(max(rise, fall), abs=0.5)


# line step

@pytest.mark.parametrize("case, vdd, step_rise, step_fall, low, high", [
    ("line_rise", 1.8, 20, 6, 1.7, 1.9),
    ("line_fall", 1.8, 8, 25, 1.7, 1.9),
    ("line_rise", 1.98, 20, 6, 1.78, 1.98),
])
def test_line_step_edges(tmp_path, case, vdd, step_rise, step_fall, low, high):
    # Add the 10 mV static move of 50 mV/V over the 200 mV step
    run = run_bench(tmp_path, "line_step", case, vdd=vdd)
    run.assert_clean()
    assert run["dev_mv"] == pytest.approx(max(step_rise, step_fall) + 10, abs=0.5)
    assert run["vin_low_v"] == pytest.approx(low, abs=1e-4)
    assert run["vin_high_v"] == pytest.approx(high, abs=1e-4)


# both step benches

@pytest.mark.parametrize("bench", ["load_step", "line_step"])
def test_step_open_output(tmp_path, bench):
    run = run_bench(tmp_path, bench, "dc_open_output")
    assert run["dev_mv"] >= 999


@pytest.mark.parametrize("bench", ["load_step", "line_step"])
def test_step_stopped_early(tmp_path, bench):
    run = run_bench(tmp_path, bench, "runaway_late")
    assert run.returncode != 0
    assert run["dev_mv"] == 999


# start-up

def lagged_start():
    """Settling time in us and peak lag in V of a 2 us lag behind a 10 us ramp to 1.2 V."""
    lag, ramp = 2.0, 10.0
    error = 1.2 * lag / ramp * (1 - math.exp(-ramp / lag))
    return lag * math.log(error / (0.02 * 1.2)), error


@pytest.mark.parametrize("aux_first", [1, 0])
def test_startup_settling(tmp_path, aux_first):
    settle, error = lagged_start()
    order = [(".param aux_first=1", f".param aux_first={aux_first}")]
    run = run_bench(tmp_path, "startup", "startup_settle", replace=order)
    run.assert_clean()

    # The bench reports the last sample outside the band, at most 20 ns early
    assert run["settle_us"] == pytest.approx(settle, abs=0.05)
    assert run["vgs_max_v"] == pytest.approx(0.7 + error, abs=2e-3)
    assert run["vout_final_v"] == pytest.approx(1.2, abs=1e-4)
    assert run["vout_peak_v"] == pytest.approx(1.2, abs=1e-4)

    # the gate leads the lagging output by 0.7 V or more, and the output never passes VIN
    assert run["gate_vout_min_v"] == pytest.approx(0.7, abs=2e-3)
    assert run["vout_vin_max_v"] == pytest.approx(0.0, abs=2e-3)

    # The cascode's gate at 0.6 VAUX meets VIN at 0 V with VAUX first (1.98 V) and VIN at 1.8 V
    # before VAUX rises with VIN first; the follower's widest is its 0.94 V gate-source.
    assert run["thin_v_max"] == pytest.approx(1.98 if aux_first else 1.8, abs=2e-3)


@pytest.mark.parametrize("case, final", [("startup_follow_vin", 1.8), ("startup_dead", 0.0)])
def test_startup_wrong_level(tmp_path, case, final):
    run = run_bench(tmp_path, "startup", case)
    run.assert_clean()
    assert run["settle_us"] == 999
    assert run["vgs_max_v"] == 999
    assert run["vout_peak_v"] == 999
    assert run["thin_v_max"] == 999
    assert run["vout_final_v"] == pytest.approx(final, abs=1e-3)


def test_startup_without_gate(tmp_path):
    settle, _ = lagged_start()
    run = run_bench(tmp_path, "startup", "startup_no_core")
    assert "xdut.xcore.gate is not available" in run.log
    assert run["vgs_max_v"] == 999
    assert run["thin_v_max"] == 999
    assert run["settle_us"] == pytest.approx(settle, abs=0.05)


def test_startup_stopped_early(tmp_path):
    run = run_bench(tmp_path, "startup", "startup_runaway")
    assert run.returncode != 0
    assert run["settle_us"] == 999
    assert run["vgs_max_v"] == 999


# power-down

@pytest.mark.parametrize("aux_first, above", [
    # VIN first: the 2 us lag trails a 0.12 V/us fall of the target while VIN reaches 0 V
    (0, 2 * 0.12 * (1 - math.exp(-10 / 2))),
    # VAUX first: the output has decayed before VIN falls
    (1, 0.0),
])
def test_power_down_orders(tmp_path, aux_first, above):
    run = run_bench(tmp_path, "power_down", "startup_settle",
                    replace=[(".param aux_first=1", f".param aux_first={aux_first}")])
    run.assert_clean()
    assert run["vgs_max_v"] == pytest.approx(0.7, abs=5e-3)
    assert run["vout_min_v"] == pytest.approx(0.0, abs=5e-3)
    assert run["vout_vin_max_v"] == pytest.approx(above, abs=5e-3)

    # Whichever rail falls first, the target falls at 0.12 V/us and the lag trails it by up to
    # 0.24 (1 - e^-5) V, which the 0.7 V lead of the gate loses.
    assert run["gate_vout_min_v"] == pytest.approx(0.7 - 2 * 0.12 * (1 - math.exp(-10 / 2)), abs=5e-3)

    # the cascode's gate at 0.6 VAUX against VIN: 1.8 V once VAUX is down, 1.98 V once VIN is
    assert run["thin_v_max"] == pytest.approx(1.8 if aux_first else 1.98, abs=5e-3)


def test_power_down_never_up(tmp_path):
    run = run_bench(tmp_path, "power_down", "startup_dead")
    assert run["vgs_max_v"] == 999
    assert run["vout_min_v"] == -999
    assert run["thin_v_max"] == 999


def test_power_down_stopped_early(tmp_path):
    run = run_bench(tmp_path, "power_down", "power_down_runaway")
    assert run.returncode != 0
    assert run["vgs_max_v"] == 999
    assert run["vout_min_v"] == -999


# enable

def test_enable_known_lag(tmp_path):
    run = run_bench(tmp_path, "enable", "enable_lag")
    run.assert_clean()

    # EN crosses 0.9 V 50 ns into each 100 ns edge; the 2 us lag settles within 2 % in 2 ln 50 us
    # and falls below 0.1 V in 2 ln 12 us
    assert run["i_off_ua"] == pytest.approx(0.9, abs=2e-3)
    assert run["settle_us"] == pytest.approx(2 * math.log(50) + 0.05, abs=0.03)
    assert run["discharge_us"] == pytest.approx(2 * math.log(12) + 0.05, abs=0.03)
    assert run["vout_peak_v"] == pytest.approx(1.2, abs=1e-3)
    assert run["gate_vout_min_v"] == pytest.approx(-0.1, abs=1e-3)

    # the gate 0.1 V below VSS against the follower's drain at 1.5 V is the widest
    assert run["thin_v_max"] == pytest.approx(1.6, abs=2e-3)


def test_enable_dead_output(tmp_path):
    run = run_bench(tmp_path, "enable", "enable_dead")
    run.assert_clean()
    assert run["i_off_ua"] == pytest.approx(0.9, abs=2e-3)
    assert run["settle_us"] == 999
    assert run["discharge_us"] == 999
    assert run["vout_peak_v"] == 999
    assert run["gate_vout_min_v"] == -999
    assert run["thin_v_max"] == 999


def test_enable_stopped_early(tmp_path):
    run = run_bench(tmp_path, "enable", "runaway_late")
    assert run.returncode != 0
    assert run["i_off_ua"] == 999
    assert run["settle_us"] == 999


# VIN-present detector

def test_vinok_hysteresis(tmp_path):
    run = run_bench(tmp_path, "vinok", "vinok_hysteresis")
    run.assert_clean()

    # run_b is sampled every 50 ns on a 10 mV/us ramp at most
    assert run["rise_v"] == pytest.approx(1.40, abs=2e-3)
    assert run["fall_v"] == pytest.approx(1.10, abs=2e-3)


def test_vinok_never_on(tmp_path):
    run = run_bench(tmp_path, "vinok", "vinok_never")
    run.assert_clean()
    assert run["rise_v"] == 999
    assert run["fall_v"] == -999


# brown-out

@pytest.mark.parametrize("case, restarted", [("brownout_sag", 0), ("brownout_restart", 1)])
def test_brownout(tmp_path, case, restarted):
    run = run_bench(tmp_path, "brownout", case)
    run.assert_clean()

    # 50 mV a volt below 1.5 V: 10 mV at the 1.3 V floor
    assert run["dev_mv"] == pytest.approx(10, abs=0.05)
    assert run["restarted"] == restarted


def test_brownout_dead_output(tmp_path):
    run = run_bench(tmp_path, "brownout", "startup_dead")
    assert run["dev_mv"] == 999
    assert run["restarted"] == 1


# EN toggling

def test_en_toggle(tmp_path):
    run = run_bench(tmp_path, "en_toggle", "en_toggle_lag")
    run.assert_clean()
    assert run["vgs_max_v"] == pytest.approx(0.6, abs=2e-3)
    assert run["vout_min_v"] == pytest.approx(-0.05, abs=1e-3)


def test_en_toggle_stopped_early(tmp_path):
    run = run_bench(tmp_path, "en_toggle", "runaway_late")
    assert run.returncode != 0
    assert run["vgs_max_v"] == 999
    assert run["vout_min_v"] == -999


# dc

@pytest.mark.parametrize("case, low, high", [
    ("dc_falling", 1.2 - 2 * 10e-3, 1.2 - 2 * 50e-6),
    ("dc_rising", 1.19 + 2 * 50e-6, 1.19 + 2 * 10e-3),
    ("dc_peak", 1.2 - 1e-3 * 5 ** 2, 1.2),
    ("dc_slow", 1.2 - 2 * 10e-3, 1.2 - 2 * 50e-6),
])
def test_dc_load_regulation(tmp_path, case, low, high):
    run = run_bench(tmp_path, "dc", case)
    run.assert_clean()
    assert run["vout_min_v"] == pytest.approx(low, abs=1e-5)
    assert run["vout_max_v"] == pytest.approx(high, abs=1e-5)


def test_dc_headroom(tmp_path):
    run = run_bench(tmp_path, "dc", "dc_headroom")
    run.assert_clean()
    assert run["cascode_vds_min_v"] == pytest.approx(1.8 - 1.5, abs=1e-5)
    assert run["follower_vds_min_v"] == pytest.approx(1.5 - (1.2 - 2 * 50e-6), abs=1e-5)
    assert run["cgate_lift_min_v"] == pytest.approx(0.18, abs=1e-5)
    assert run["cgate_lift_max_v"] == pytest.approx(0.18, abs=1e-5)


def test_dc_headroom_without_cascode(tmp_path):
    run = run_bench(tmp_path, "dc", "dc_falling")
    assert run["cascode_vds_min_v"] == -1
    assert run["follower_vds_min_v"] == -1


def test_dc_without_bias_line(tmp_path):
    run = run_bench(tmp_path, "dc", "dc_falling")
    assert "xdut.xcore.ibn" in run.log
    assert run["bias_vsg_v"] == -1


@pytest.mark.parametrize("case, vsg", [("dc_bias_line", 0.9), ("dc_dead_bias", 0.0)])
def test_dc_bias_line(tmp_path, case, vsg):
    run = run_bench(tmp_path, "dc", case)
    run.assert_clean()
    assert run["bias_vsg_v"] == pytest.approx(vsg, abs=1e-3)


def test_dc_open_output(tmp_path):
    run = run_bench(tmp_path, "dc", "dc_open_output")
    for name in ("vout_min_v", "vout_max_v"):
        assert not 1.0 < run[name] < 1.4, name


# clamp

def test_clamp_operating_current(tmp_path):
    run = run_bench(tmp_path, "clamp", "clamp_square", cell="viel_clamp")
    run.assert_clean()
    # the case's diode at 27 C: saturation current and n times kT/q
    saturation = 4.1589e-13
    slope = 1.9331 * 1.380649e-23 * 300.15 / 1.602176634e-19
    assert run["vgs_op_v"] == pytest.approx(0.7, abs=1e-4)
    assert run["i_op_ua"] == pytest.approx(saturation * (math.exp(0.7 / slope) - 1) * 1e6, rel=2e-3)
    assert run["vgs_pullup_v"] == pytest.approx(slope * math.log(60e-6 / saturation + 1), abs=1e-4)


def test_clamp_without_operating_point(tmp_path):
    run = run_bench(tmp_path, "clamp", "clamp_weak_pass", cell="viel_clamp")
    assert run["i_op_ua"] == 999
    assert run["vgs_op_v"] == 999


# function

def test_function_offset(tmp_path):
    run = run_bench(tmp_path, "function", "function_offset")
    run.assert_clean()
    assert run["vout_err_pct"] == pytest.approx(0.5, abs=0.01)


def test_function_load_regulation(tmp_path):
    # Output behind 1.2 ohm with 9.95 mA plus 24k in the settled load-up window
    vout = (1.2 - 1.2 * 9.95e-3) / (1 + 1.2 / 24e3)
    run = run_bench(tmp_path, "function", "function_load")
    run.assert_clean()
    assert run["vout_err_pct"] == pytest.approx(100 * (1.2 - vout) / 1.2, abs=0.01)


def test_function_windows(tmp_path):
    run = run_bench(tmp_path, "function", "function_windows")
    run.assert_clean()
    assert run["vout_err_pct"] == pytest.approx(1.0, abs=0.01)


def test_function_dead(tmp_path):
    # Output on 1 ohm to ground, pulled below it by the 9.95 mA step
    parallel = 1 / (1 + 1 / 24e3)
    run = run_bench(tmp_path, "function", "function_dead")
    run.assert_clean()
    assert run["vout_err_pct"] == pytest.approx(100 * (1.2 + 9.95e-3 * parallel) / 1.2, abs=0.01)


def test_function_stopped_early(tmp_path):
    run = run_bench(tmp_path, "function", "startup_runaway")
    assert run.returncode != 0
    assert run["vout_err_pct"] == 999


# quiescent current

def test_iq_sources(tmp_path):
    run = run_bench(tmp_path, "iq", "iq_sources")
    run.assert_clean()
    assert run["iq_ua"] == pytest.approx(42, abs=0.01)
    assert run["ripple_mv"] == pytest.approx(0, abs=0.01)
    assert run["vout_v"] == pytest.approx(1.2, abs=1e-4)


def test_iq_resistors_and_ripple(tmp_path):
    # Rail resistors behind the bench's 0.5 ohm and 1 ohm source resistors
    current = 1e6 * (1.8 / (60e3 + 0.5) + 3.3 / (330e3 + 1))
    run = run_bench(tmp_path, "iq", "iq_ripple")
    run.assert_clean()
    assert run["iq_ua"] == pytest.approx(current, abs=0.01)
    assert run["ripple_mv"] == pytest.approx(2.0, abs=0.02)


def test_iq_dead(tmp_path):
    run = run_bench(tmp_path, "iq", "iq_dead")
    run.assert_clean()
    assert run["iq_ua"] == 999
    assert run["ripple_mv"] == 999


def test_iq_stopped_early(tmp_path):
    run = run_bench(tmp_path, "iq", "startup_runaway")
    assert run.returncode != 0
    assert run["iq_ua"] == 999


# bias operating point, with the kit's mirror devices

def test_bias_op_sources(tmp_path):
    run = run_bench(tmp_path, "bias_op", "bias_sources", cell="viel_bias", kit=True)
    assert run["ib_ua"] == pytest.approx(5, abs=0.01)
    assert run["iaux_ua"] == pytest.approx(8, abs=0.01)


# broken netlists

@pytest.mark.parametrize("bench, case", [
    ("psrr", "loop_pm52"),
    ("loop", "psrr_rc"),
    ("dc", "garbled"),
    ("noise", "garbled"),
])
def test_broken_netlist(tmp_path, bench, case):
    run = run_bench(tmp_path, bench, case)
    assert run.returncode != 0
    assert run.figures == {}
