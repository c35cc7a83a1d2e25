# ngspice runs for the model

import os
import re
import subprocess
from pathlib import Path

import numpy as np

DECKS = Path(__file__).resolve().parent / "decks"
FIGURE = re.compile(r"^\s*(\w+) = (\S+)\s*$")


class ModelError(RuntimeError):
    pass


def compose_deck(body, header, netlist, params=(), title=None):
    """Deck text: title, the corner's header and cells, the body, then the given .param lines."""
    lines = body.splitlines()
    if not lines:
        raise ModelError("empty deck")
    first, rest = lines[0], lines[1:]
    while rest and rest[-1].strip().lower() in ("", ".end"):
        rest.pop()
    overrides = [f".param {name}={value}" for name, value in params]
    return "\n".join([title or first, f".include {header}", f".include {netlist}",
                      *rest, *overrides, ".end", ""])


def run_deck(folder, name, text, may_fail=()):
    """Run one deck in batch mode and return its log; any failure raises.

    may_fail names measurements whose failure is itself a result, as in the bench's settings.
    No wall-clock limit is set here: the extracted pass device's deck takes minutes on a loaded
    machine, and sign-off's own time-out for the model bench bounds the whole run.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.spice"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise ModelError(f"{name}: ngspice exited {result.returncode}:\n{log[-2000:]}")

    # A failed meas or a missing vector is printed, not returned as an exit code
    for line in log.splitlines():
        measure = re.match(r"^\s*Error: measure\s+(\w+)", line)
        if measure and measure.group(1) in may_fail:
            continue
        if line.startswith("model_error") or re.match(r"^\s*Error\b", line):
            raise ModelError(f"{name}: {line.strip()}")
    return log


def figures(log):
    """Every 'name = number' line of a log."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return found


def figure(log, name, source="deck"):
    values = figures(log)
    if name not in values:
        raise ModelError(f"{source} printed no {name}")
    value = values[name]
    if not np.isfinite(value):
        raise ModelError(f"{source} printed {name} = {value}")
    return value


def read_table(path, columns):
    """Frequency and complex columns of a wrdata file written with wr_singlescale and wr_vecnames.

    A real column (a noise density) comes back real, a complex one as re + j im.
    """
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no simulator output {path.name}")
    rows = path.read_text().splitlines()
    if len(rows) < 3:
        raise ModelError(f"{path.name} holds no data")
    names = rows[0].split()

    # ngspice names a complex vector twice, once for each part
    pairs = names[1::2] == names[2::2] and len(names) == 1 + 2 * columns
    if not pairs and (len(names) != 1 + columns or len(set(names[1:])) != columns):
        raise ModelError(f"{path.name}: expected {columns} vectors, header reads {names}")
    try:
        data = np.array([[float(value) for value in row.split()] for row in rows[1:] if row.strip()])
    except ValueError as error:
        raise ModelError(f"{path.name}: unreadable number ({error})") from error
    if data.ndim != 2 or data.shape[1] != len(names):
        raise ModelError(f"{path.name}: ragged rows")
    if not np.all(np.isfinite(data)):
        raise ModelError(f"{path.name}: non-finite values")
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise ModelError(f"{path.name}: frequencies do not rise")
    if pairs:
        values = [data[:, 1 + 2 * i] + 1j * data[:, 2 + 2 * i] for i in range(columns)]
    else:
        values = [data[:, 1 + i] for i in range(columns)]
    return frequency, values


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ModelError(f"{name} is not set")
    return value


def spice_number(text):
    """A SPICE value such as 50u or 10m as a float."""
    scales = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
              "p": 1e-12, "f": 1e-15}
    match = re.fullmatch(r"\s*([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*\s*", text.lower())
    if not match:
        raise ModelError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * scales.get(match.group(2), 1.0)
