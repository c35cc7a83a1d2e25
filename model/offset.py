# DC error from offset

import re
from pathlib import Path

import numpy as np

from .spice import ModelError


def kit_coefficients(models_global):
    """Threshold mismatch coefficients (V um) of the kit, by device name."""
    path = Path(models_global)
    if not path.is_file():
        raise ModelError(f"no kit parameter file {path}")
    found = {}
    for match in re.finditer(r"sw_mm_vth0_(\w+)\s*=\s*([-+0-9.eE]+)", path.read_text()):
        found[match.group(1)] = float(match.group(2))
    return found


def subcircuit_devices(netlist, cell):
    """Devices of one subcircuit: (nodes, model, parameters) for each X line."""
    text = Path(netlist).read_text()
    match = re.search(rf"^\.subckt\s+{cell}\b.*?^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise ModelError(f"{Path(netlist).name} has no subcircuit {cell}")
    devices = []
    for line in match.group(0).splitlines()[1:]:
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        positional = [word for word in words[1:] if "=" not in word]
        parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        devices.append((positional[:-1], positional[-1], parameters))
    return devices


def area(devices, model, gate, drain=None):
    """Summed W L m (um2) of the devices of one model with the given gate (and drain) net."""
    total = 0.0
    for nodes, name, parameters in devices:
        if name != model or len(nodes) != 4 or nodes[1] != gate:
            continue
        if drain is not None and nodes[0] != drain and nodes[2] != drain:
            continue
        total += (float(parameters["w"]) * float(parameters["l"])
                  * float(parameters.get("m", parameters.get("mult", 1))))
    if total == 0:
        raise ModelError(f"no {model} with gate {gate} in the amplifier")
    return total


def output_error(pair_sigma, mirror_sigma, gm_mirror, gm1, feedback, loop_dc):
    """3-sigma output error from the pair's and mirror's threshold mismatch.

    pair_sigma and mirror_sigma hold the threshold sigma of each side. The mirror's threshold
    error is a current gm_mirror dV at the first-stage output and reaches the input divided by gm1.
    The loop holds the input offset at the tap, so VOUT moves by it over the feedback factor.
    """
    input_sigma = np.sqrt(sum(sigma ** 2 for sigma in pair_sigma)
                          + (gm_mirror / gm1) ** 2 * sum(sigma ** 2 for sigma in mirror_sigma))
    return 3 * input_sigma / feedback * loop_dc / (1 + loop_dc), input_sigma


def amplifier_offset(netlist, models_global, gm_mirror, gm1, feedback, loop_dc):
    """3-sigma output error and input sigma of the amplifier in a netlist, from the kit's coefficients."""
    coefficients = kit_coefficients(models_global)
    pfet, nfet = "sky130_fd_pr__pfet_g5v0d10v5", "sky130_fd_pr__nfet_g5v0d10v5"
    for name in (pfet, nfet):
        if name not in coefficients:
            raise ModelError(f"the kit gives no threshold mismatch for {name}")
    devices = subcircuit_devices(netlist, "viel_erramp")
    pair = [coefficients[pfet] / np.sqrt(area(devices, pfet, gate)) for gate in ("inp", "inn")]
    mirror = [coefficients[nfet] / np.sqrt(area(devices, nfet, "diode", drain))
              for drain in ("diode", "out1")]
    return output_error(pair, mirror, gm_mirror, gm1, feedback, loop_dc)
