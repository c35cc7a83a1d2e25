# VIEL model bench

import re
import sys
import time
from pathlib import Path

import numpy as np

from . import fit, loop, noise, offset, step
from .spice import (DECKS, ModelError, compose_deck, environment, figure, read_table, run_deck,
                    spice_number)

# bench conditions of the rejection, loop and noise decks: 10 pF of wiring, a current-source load
BENCH_LOAD_CAPACITANCE = 10e-12
VOUT_TARGET = 1.2
FAILED = (-999.0, 999.0)
STEP_LOADS = (50e-6, 10e-3)


def log(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


def subcircuits(text):
    """Ports and element lines of each subcircuit in a netlist, by name."""
    found = {}
    for match in re.finditer(r"^\.subckt\s+(\S+)([^\n]*)\n(.*?)^\.ends", text, re.M | re.S | re.I):
        ports = [word for word in match.group(2).split() if "=" not in word]
        found[match.group(1).lower()] = (ports, match.group(3).splitlines())
    return found


def ground_capacitance(lines):
    """Capacitance of each net to vss from a cell's capacitor lines."""
    found = {}
    for line in lines:
        words = line.split()
        if len(words) >= 4 and words[0].lower().startswith("c") and "vss" in words[1:3]:
            net = words[2] if words[1] == "vss" else words[1]
            found[net] = found.get(net, 0.0) + spice_number(words[3])
    return found


def wire_capacitances(netlist, core):
    """Wiring capacitance to vss between the blocks, by net of viel_core.

    The core's extraction holds the wiring inside the blocks as well, so each block's own
    capacitance on its ports, from its own extraction, is taken off. A core simulated from
    its schematic has no wiring.
    """
    cells = subcircuits(Path(netlist).read_text())
    if "viel_core" not in cells:
        raise ModelError(f"{netlist} has no viel_core")
    total = ground_capacitance(cells["viel_core"][1])
    for line in subcircuits(Path(core).read_text())["viel_core"][1]:
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        block = words[-1].lower()
        if block not in cells:
            raise ModelError(f"{netlist} has no {block}")
        ports, lines = cells[block]
        own = ground_capacitance(lines)
        for port, net in zip(ports, words[1:-1]):
            if net in total:
                total[net] -= own.get(port, 0.0)
    return {net: max(value, 0.0) for net, value in total.items()}


def matrix(columns):
    """Stack per-drive current columns into Y[:, i, j], current into terminal i per volt on j."""
    size = len(columns)
    Y = np.empty((len(columns[0][0]), size, size), complex)
    for j, currents in enumerate(columns):
        for i in range(size):
            Y[:, i, j] = -currents[i]
    return Y


# block simulations

def read_passives(folder):
    text = (folder / "passives.log").read_text()
    blocks = {"divider_current": figure(text, "divider_current_a", "passives deck"),
              "divider_ratio": figure(text, "divider_ratio", "passives deck")}
    frequency, top = read_table(folder / "divider_drive_top.txt", 2)
    _, tap = read_table(folder / "divider_drive_tap.txt", 2)
    blocks["divider_frequency"] = frequency
    blocks["divider"] = matrix([top, tap])
    blocks["outcap_frequency"], (current,) = read_table(folder / "outcap_drive.txt", 1)
    blocks["outcap"] = -current
    blocks["noise_frequency"], (blocks["divider_noise"],) = read_table(folder / "divider_noise.txt", 1)
    return blocks


def read_pass(folder, noise_frequency):
    text = (folder / "pass.log").read_text()
    blocks = {name: figure(text, name, "pass deck") for name in ("gate_v", "drain_v", "cgate_v")}
    columns = []
    for drive in ("gate", "drain", "source", "vin", "cgate"):
        frequency, currents = read_table(folder / f"pass_drive_{drive}.txt", 5)
        columns.append(currents)
    blocks["pass_frequency"] = frequency
    blocks["pass"] = matrix(columns)
    frequency, (density,) = read_table(folder / "pass_noise.txt", 1)
    blocks["pass_noise"] = np.exp(np.interp(np.log(noise_frequency), np.log(frequency), np.log(density)))
    try:
        sweep = np.loadtxt(folder / "pass_sweep.txt", skiprows=1, ndmin=2)
    except ValueError as error:
        raise ModelError(f"pass_sweep.txt: {error}") from error
    if sweep.shape[1] != 2 or len(sweep) < 10 or np.any(sweep[:, 1] <= 0):
        raise ModelError("pass_sweep.txt: unreadable drain current sweep")
    blocks["sweep_vgs"] = sweep[:, 0] - VOUT_TARGET
    blocks["sweep_current"] = sweep[:, 1]
    return blocks


def read_amp(folder, noise_frequency):
    runs = {}
    frequency, (v1, gate_current, vy, reference_current) = read_table(folder / "amp_out1_free.txt", 4)
    runs["out1_free"] = {"v1": v1, "gate_current": gate_current, "vy": vy,
                         "reference_current": reference_current}
    _, (v1, vy, gate_current, input_current, vinn) = read_table(folder / "amp_input_free.txt", 5)
    runs["input_free"] = {"v1": v1 / vinn, "vy": vy / vinn, "gate_current": gate_current / vinn,
                          "input_current": input_current / vinn}
    _, (v1, vy, gate_current) = read_table(folder / "amp_gate_free.txt", 3)
    runs["gate_free"] = {"v1": v1, "vy": vy, "gate_current": gate_current}
    for drive, names in (("input", ("short", "vy", "gate_current", "reference_current")),
                         ("gate", ("short", "vy", "gate_current", "reference_current")),
                         ("split", ("short", "vy", "gate_current", "vt", "reference_current")),
                         ("reference", ("short", "vy", "gate_current", "reference_current"))):
        _, values = read_table(folder / f"amp_{drive}_short.txt", len(names))
        runs[f"{drive}_short"] = dict(zip(names, values))
    blocks = {"amp_frequency": frequency, "amp_runs": runs}
    _, (diode,) = read_table(folder / "amp_diode.txt", 1)
    blocks["gm_mirror"] = float(1 / diode[0].real)
    frequency, (density,) = read_table(folder / "amp_noise.txt", 1)
    if not np.allclose(frequency, noise_frequency, rtol=1e-6):
        raise ModelError("the amplifier and divider noise grids differ")
    blocks["amp_noise"] = density
    return blocks


def read_cbias(folder):
    text = (folder / "cbias.log").read_text()
    blocks = {"cgate_bias_v": figure(text, "cgate_v", "cascode bias deck")}
    columns = {}
    for drive in ("cgate", "gate", "vin"):
        frequency, (cgate_current, gate_current) = read_table(folder / f"cbias_drive_{drive}.txt", 2)
        columns[drive] = (-cgate_current, -gate_current)
    blocks["cbias_frequency"] = frequency
    blocks["cbias"] = columns
    blocks["reference_frequency"], (current,) = read_table(folder / "reference_drive.txt", 1)
    blocks["reference"] = -current
    _, (current,) = read_table(folder / "reference_drive_vin.txt", 1)
    blocks["reference_vin"] = -current
    return blocks


def simulate_pass(folder, header, netlist, pass_current, name="pass"):
    deck = compose_deck((DECKS / "pass.spice").read_text(), header, netlist,
                        [("vout_op", f"{VOUT_TARGET}"), ("pass_current", f"{pass_current:.6e}")])
    run_deck(folder / name, "pass", deck)


def simulate_blocks(folder, header, netlist, load):
    # divider and output capacitor first: the divider's current adds to the pass current
    deck = compose_deck((DECKS / "passives.spice").read_text(), header, netlist,
                        [("vout_op", f"{VOUT_TARGET}")])
    run_deck(folder, "passives", deck)
    blocks = read_passives(folder)

    # pass device at the load's current
    simulate_pass(folder, header, netlist, load + blocks["divider_current"])
    blocks.update(read_pass(folder / "pass", blocks["noise_frequency"]))

    # cascode bias and the reference input's source, the gate where the pass device needs it
    deck = compose_deck((DECKS / "cbias.spice").read_text(), header, netlist,
                        [("gate_op", f"{blocks['gate_v']:.6f}")])
    run_deck(folder, "cbias", deck)
    blocks.update(read_cbias(folder))

    # error amplifier with its bias, its gate held there too
    deck = compose_deck((DECKS / "amp.spice").read_text(), header, netlist,
                        [("gate_op", f"{blocks['gate_v']:.6f}")])
    run_deck(folder, "amp", deck)
    blocks.update(read_amp(folder, blocks["noise_frequency"]))
    return blocks


def fit_parameters(blocks, wires):
    amplifier, tail_rms = fit.fit_amplifier(blocks["amp_frequency"], blocks["amp_runs"])
    follower = fit.fit_pass(blocks["pass_frequency"], blocks["pass"])
    divider = fit.fit_divider(blocks["divider_frequency"], blocks["divider"])
    C_out = fit.capacitance(blocks["outcap_frequency"], blocks["outcap"])
    columns = blocks["cbias"]
    bias = fit.fit_cascode_bias(blocks["cbias_frequency"], columns["cgate"], columns["gate"], columns["vin"])
    reference = fit.fit_reference_source(blocks["reference_frequency"], blocks["reference"],
                                         blocks["reference_vin"])
    parameters = loop.Parameters(
        **amplifier, **follower, **divider, **bias, **reference, C_out=C_out,
        C_wire_gate=wires.get("gate", 0.0), C_wire_out=wires.get("vout", 0.0),
        C_wire_div=wires.get("fb_div", 0.0), C_wire_amp=wires.get("fb_amp", 0.0),
        C_wire_ref=wires.get("refss", 0.0), C_wire_drain=wires.get("drain", 0.0),
        C_wire_cgate=wires.get("cgate", 0.0), C_load=BENCH_LOAD_CAPACITANCE)
    return parameters, tail_rms


def amplifier_fit_error(p, blocks):
    """Relative error of the fitted amplifier against its own runs at 1 MHz, gate held or driven."""
    frequency = blocks["amp_frequency"]
    i = int(np.argmin(np.abs(frequency - 1e6)))
    s = 2j * np.pi * frequency[i]
    held = p.replace(gm=0.0, gds=0.0, Cgs=0.0, Cgd=0.0, Cgb=0.0, Cgv=0.0, C_cb_gate=0.0)
    A, B = loop.node_equations(held, s, closed=False)
    runs = blocks["amp_runs"]

    # gate held: short the gate row, read what the amplifier sinks per input volt
    first = A[:2, :2]
    nodes = np.linalg.solve(first, B[:2, 1])
    transfer = A[2, 0] * nodes[0] + A[2, 1] * nodes[1] - B[2, 1]
    measured = -runs["input_free"]["gate_current"][i]
    input_error = abs(transfer / measured - 1)

    # gate driven: what the amplifier sinks per gate volt
    nodes = np.linalg.solve(first, -A[:2, 2])
    admittance = A[2, 2] - s * held.C_wire_gate + A[2, 0] * nodes[0] + A[2, 1] * nodes[1]
    measured = -runs["gate_free"]["gate_current"][i]
    gate_error = abs(admittance / measured - 1)
    return 100 * input_error, 100 * gate_error


# the regulator on transistors

def transistor_deck(name, header, netlist, root, load):
    text = (root / "bench" / f"{name}.spice").read_text()
    if ".include cir/viel_core.spice" not in text:
        raise ModelError(f"bench/{name}.spice no longer includes cir/viel_core.spice")
    for level in ("viel_core", "viel"):
        text = text.replace(f".include cir/{level}.spice", f".include {root / 'cir' / level}.spice")
    # Set the row's load after the deck, in place of its default.
    text = "\n".join(line for line in text.splitlines()
                     if not re.match(r"^\.param\s+iload\s*=", line, re.I))
    return compose_deck(text, header, netlist, [("iload", f"{load:.6e}")])


def transistor_figure(text, name, deck):
    value = figure(text, name, f"the {deck} deck")
    if value in FAILED:
        raise ModelError(f"the {deck} deck printed its failing value for {name}")
    return value


def simulate_regulator(folder, header, netlist, root, load):
    found = {}
    text = run_deck(folder, "psrr", transistor_deck("psrr", header, netlist, root, load))
    found["psrr_1m_db"] = transistor_figure(text, "psrr_1m_db", "psrr")
    found["psrr_10m_db"] = transistor_figure(text, "psrr_10m_db", "psrr")
    text = run_deck(folder, "loop", transistor_deck("loop", header, netlist, root, load), may_fail=("f180",))
    found["pm_deg"] = transistor_figure(text, "pm_deg", "loop")
    found["gm_db"] = transistor_figure(text, "gm_db", "loop")
    found["fc_hz"] = transistor_figure(text, "fc_hz", "loop")
    text = run_deck(folder, "noise", transistor_deck("noise", header, netlist, root, load))
    found["noise_uvrms"] = transistor_figure(text, "noise_uvrms", "noise")
    return found


# predictions

def predict(p, light, blocks, light_blocks, netlist, header):
    found = {}
    rejection = loop.rejection_db(p, [1e6, 10e6])
    found["psrr_1m_db"], found["psrr_10m_db"] = rejection

    # margins on the loop bench's grid, 50 points a decade from 100 Hz to 1 GHz
    frequency = np.logspace(2, 9, 351)
    crossover, phase_margin, gain_margin = loop.margins(frequency, loop.loop_gain(p, frequency))
    if crossover is None or gain_margin is None:
        raise ModelError("the model's loop gain has no usable crossing")
    found["fc_hz"], found["pm_deg"], found["gm_db"] = crossover, phase_margin, gain_margin

    # output noise on the noise deck's grid
    total, shares = noise.output_density(p, blocks["noise_frequency"], blocks["amp_noise"],
                                         blocks["divider_noise"], blocks["pass_noise"])
    found["noise_uvrms"] = noise.integrate_density(blocks["noise_frequency"], total) * 1e6
    for name, share in shares.items():
        found[f"noise_{name}_uvrms"] = noise.integrate_density(blocks["noise_frequency"], share) * 1e6

    # DC error from the pair's and mirror's threshold mismatch, kit coefficients
    estimates = loop.pole_zero(p)
    feedback = p.R_bot / (p.R_top + p.R_bot)
    loop_dc = abs(loop.loop_gain(p, [1.0])[0])
    models_global = next((line.split()[1] for line in Path(header).read_text().splitlines()
                          if line.startswith(".include") and line.endswith("models_global.spice")), None)
    if models_global is None:
        raise ModelError("the header includes no models_global.spice")
    error, input_sigma = offset.amplifier_offset(netlist, models_global, blocks["gm_mirror"],
                                                 estimates["gm1"], feedback, loop_dc)
    found["offset_3sigma_mv"] = error * 1e3
    found["input_sigma_mv"] = input_sigma * 1e3

    # load step from 50 uA to 10 mA, small-signal parts at 50 uA
    found["load_step_mv"] = step.load_step(light, light_blocks["sweep_vgs"], light_blocks["sweep_current"],
                                           blocks["divider_current"], *STEP_LOADS) * 1e3
    found.update({"k": estimates["k"], "gbw_mhz": estimates["gbw"] / 1e6,
                  "zero_mhz": estimates["zero"] / 1e6, "output_pole_mhz": estimates["output_pole"] / 1e6})
    return found


def main():
    started = time.monotonic()
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    folder = Path(environment("SIGNOFF_DIR")) / "model"
    load = spice_number(environment("SIGNOFF_ILOAD"))
    root = Path.cwd()
    if not (root / "bench" / "psrr.spice").is_file():
        raise ModelError("run the model bench from the project's root")

    log(f"blocks at {environment('SIGNOFF_CORNER')}, load {load * 1e3:g} mA")
    wires = wire_capacitances(netlist, root / "cir" / "viel_core.spice")
    log("wiring between blocks: " + ", ".join(f"{net} {wires.get(net, 0.0) * 1e15:.0f} fF"
                                              for net in ("gate", "vout", "fb_div", "fb_amp", "refss",
                                                          "drain", "cgate")))
    blocks = simulate_blocks(folder, header, netlist, load)
    parameters, tail_rms = fit_parameters(blocks, wires)
    input_error, gate_error = amplifier_fit_error(parameters, blocks)

    # pass device again at the load step's light end, unless the row is there already
    light, light_blocks = parameters, blocks
    if abs(load / STEP_LOADS[0] - 1) > 1e-6:
        simulate_pass(folder, header, netlist, STEP_LOADS[0] + blocks["divider_current"], "pass_light")
        light_blocks = read_pass(folder / "pass_light", blocks["noise_frequency"])
        light = parameters.replace(**fit.fit_pass(light_blocks["pass_frequency"], light_blocks["pass"]))

    log("predictions")
    model = predict(parameters, light, blocks, light_blocks, netlist, header)

    # rejection curve for the datasheet
    curve = np.logspace(3, 8, 251)
    np.savetxt(folder / "rejection_model.txt", np.column_stack([curve, loop.rejection_db(parameters, curve)]))

    log("regulator on transistors")
    transistors = simulate_regulator(folder, header, netlist, root, load)

    # figures: the model's, each beside the transistors' where a deck gives one
    print(f"psrr_1m_error_db = {abs(model['psrr_1m_db'] - transistors['psrr_1m_db']):.4f}")
    # signed, the model's gain margin less the loop bench's
    print(f"gm_error_db = {model['gm_db'] - transistors['gm_db']:.4f}")
    print(f"noise_uvrms = {model['noise_uvrms']:.3f}")
    for name in ("psrr_1m_db", "psrr_10m_db", "pm_deg", "gm_db", "fc_hz", "noise_uvrms"):
        print(f"{name}_model = {model[name]:.6g}")
        print(f"{name}_transistors = {transistors[name]:.6g}")
    for name in ("load_step_mv", "offset_3sigma_mv", "input_sigma_mv", "noise_amplifier_uvrms",
                 "noise_divider_uvrms", "noise_follower_uvrms", "k", "gbw_mhz", "zero_mhz",
                 "output_pole_mhz"):
        print(f"{name}_model = {model[name]:.6g}")
    print(f"amp_fit_input_error_pct = {input_error:.3f}")
    print(f"amp_fit_gate_error_pct = {gate_error:.3f}")
    print(f"tail_fit_rms = {tail_rms:.4g}")
    print(f"cgate_pass_v = {blocks['cgate_v']:.4f}")
    print(f"cgate_bias_v = {blocks['cgate_bias_v']:.4f}")
    for name in ("gmy", "gmd", "f_mirror", "f_pair_zero", "g_a", "g_b", "g_t", "C_Y", "Cc", "R1", "C1", "gm2",
                 "Cm", "R2", "C2", "Rg", "Cg", "C_in", "gmy_r", "gmd_r", "f_ref_zero", "f_ref_pole", "C_r",
                 "C_ry", "C_ru", "C_r1", "R_ref", "C_ref", "gm", "gds", "Cgs", "Cgd", "gmc", "gdsc",
                 "Cdd", "Ccv", "Ccd", "R_cb", "C_cb", "track", "f_track", "C_cb_gate", "R_top", "R_bot", "Cff",
                 "Rff", "C_out"):
        print(f"param_{name} = {getattr(parameters, name):.6g}")
    print(f"model_seconds = {time.monotonic() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (ModelError, OSError, ValueError, ArithmeticError, RuntimeError, np.linalg.LinAlgError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
