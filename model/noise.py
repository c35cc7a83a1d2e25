# Output noise through the loop

import numpy as np

from .loop import solve


def integrate_density(frequency, density):
    """RMS of a voltage density (V/rtHz) over its frequency span.

    The power density is taken as a power law between neighbouring points, which is exact for
    white and 1/f noise and is how ngspice integrates its own noise.
    """
    frequency = np.asarray(frequency, float)
    power = np.asarray(density, float) ** 2
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequencies must rise")
    if np.any(power < 0) or not np.all(np.isfinite(power)):
        raise ValueError("density must be finite")
    total = 0.0
    for f0, f1, p0, p1 in zip(frequency[:-1], frequency[1:], power[:-1], power[1:]):
        if p0 == 0 or p1 == 0:
            total += 0.5 * (p0 + p1) * (f1 - f0)
            continue
        exponent = np.log(p1 / p0) / np.log(f1 / f0)
        if abs(exponent + 1) < 1e-9:
            total += p0 * f0 * np.log(f1 / f0)
        else:
            total += p0 * f0 / (exponent + 1) * ((f1 / f0) ** (exponent + 1) - 1)
    return np.sqrt(total)


def output_density(p, frequency, amplifier, divider, follower):
    """Output noise density from the blocks' own densities, each through its closed-loop path.

    amplifier: density referred to the amplifier's feedback input. divider: density at the free
    divider tap. follower: density referred to the pass device's gate, which drives VOUT as the
    current (gm + sCsg) times that voltage.
    """
    frequency = np.asarray(frequency, float)
    response = solve(p, frequency)
    s = 2j * np.pi * frequency
    to_input = np.abs(response[:, 3, 1])
    to_gate = np.abs(response[:, 3, 2] * (p.gm + s * p.Csg))
    shares = {
        "amplifier": amplifier * to_input,
        "divider": divider * to_input,
        "follower": follower * to_gate,
    }
    total = np.sqrt(sum(share ** 2 for share in shares.values()))
    return total, shares
