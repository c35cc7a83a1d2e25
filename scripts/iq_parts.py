# Quiescent current by block
# This script printed the quiescent-current table of doc/datasheet.md. It runs signoff's iq
# bench on the schematic at tt, where the core keeps its blocks, gives each block its own
# zero-volt sources on VIN and VAUX, and reruns the deck with their currents read.
import os
import re
import subprocess
import sys

from signoff_decks import rerun_copy

CONFIG = "signoff/viel.toml"
OUT = "build/iq_parts"
RAILS = ["vin", "vaux"]


def split_core(cells):
    """Return the cells with every block of viel_core fed from its own sources on VIN and VAUX."""
    lines = cells.split("\n")
    start = next((i for i, line in enumerate(lines) if line.lower().startswith(".subckt viel_core ")), None)
    if start is None:
        sys.exit("iq_parts: no viel_core in the generated cells")
    end = next(i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends"))
    blocks, body = [], []
    for line in lines[start + 1:end]:
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            body.append(line)
            continue
        name = words[0][1:]
        used = [rail for rail in RAILS if rail in words[1:-1]]
        for rail in used:
            words = [words[0]] + [f"{rail}_{name}" if word == rail else word for word in words[1:-1]] + [words[-1]]
            body.append(f"v{rail}_{name} {rail} {rail}_{name} 0")
        body.append(" ".join(words))
        blocks.append((name, used))
    return "\n".join(lines[:start + 1] + body + lines[end:]), blocks


def main():
    print("iq_parts: signoff sim iq at tt on the schematic", flush=True)
    command = ["signoff", "sim", CONFIG, "iq", "--corner", "tt", "--schematic", "--samples", "0", "--out", OUT]
    subprocess.run(command, capture_output=True, text=True)
    folder = f"{OUT}/spec/iq/tt"
    if not os.path.isfile(f"{folder}/run.sp") or not os.path.isfile(f"{folder}/cells.spice"):
        sys.exit(f"iq_parts: no deck at {folder}")
    with open(f"{folder}/cells.spice") as handle:
        cells, blocks = split_core(handle.read())

    probes = [f"v{rail}_{name}" for name, used in blocks for rail in used]

    def edit(deck):
        with open(f"{folder}_parts/cells.spice", "w") as handle:
            handle.write(cells)
        saves = " ".join(f"v.xdut.xcore.{probe}#branch" for probe in probes)
        measures = "\n".join(f"meas tran {probe} avg i(v.xdut.xcore.{probe}) from=50u to=70u\n"
                             f"echo \"part {probe} = $&{probe}\"" for probe in probes)
        deck, count = re.subn(r"^save (.*)$", rf"save \1 {saves}", deck, count=1, flags=re.M)
        if count != 1:
            sys.exit("iq_parts: no save line in the iq deck")
        return deck.replace("\n.endc", f"\n{measures}\n.endc", 1)

    copy, result = rerun_copy(folder, "parts", edit, f"{OUT}/spice")
    found = dict(re.findall(r"^part (\S+) = (\S+)$", result.stdout, flags=re.M))
    total = re.search(r"^iq_ua = (\S+)$", result.stdout, flags=re.M)
    if result.returncode != 0 or total is None or set(found) != set(probes):
        sys.exit(f"iq_parts: the rerun in {copy} failed\n{result.stdout[-2000:]}{result.stderr[-2000:]}")

    print("| Block | VIN (uA) | VAUX (uA) | Both (uA) |")
    print("|---|---|---|---|")
    for name, used in blocks:
        if not used:
            continue
        currents = {rail: float(found[f"v{rail}_{name}"]) * 1e6 for rail in used}
        cells = [f"{currents[rail]:.2f}" if rail in currents else "" for rail in RAILS]
        print(f"| {name} | {cells[0]} | {cells[1]} | {sum(currents.values()):.2f} |")
    parts = sum(float(value) for value in found.values()) * 1e6
    whole = float(total.group(1))
    print(f"| sum of the blocks | | | {parts:.2f} |")
    print(f"| rest: EN's pull-down, with EN tied to VIN | | | {whole - parts:.2f} |")
    print(f"| iq bench, both rails | | | {whole:.2f} |")


if __name__ == "__main__":
    main()
