# Rejection before and after the cascode
# This script generated doc/img/rejection_cascode.png. It runs signoff's rejection bench on the
# extracted macro of the last commit without the cascode and of the working tree, at tt, at ss_cold,
# the worst corner without the cascode, and at ss_hot, the worst with it, and reruns each deck with
# its curve written out.
import os
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from signoff_decks import rerun_copy

BEFORE = "fe98bcd"
OUT = "build/rejection"
CORNERS = ["tt", "ss_cold", "ss_hot"]
LOADS = ["50u", "10m"]


def run(root, name):
    """Draw the layout in root and run the rejection bench there through signoff."""
    out = os.path.abspath(f"{OUT}/{name}")
    if name == "before" and os.path.isdir(f"{out}/spec/psrr"):
        print(f"rejection_plot: {name}: reusing {out}, the commit does not change", flush=True)
        return out
    print(f"rejection_plot: {name}: make layout in {root}", flush=True)
    subprocess.run(["make", "-s", "layout"], cwd=root, check=True, stdout=subprocess.DEVNULL)
    print(f"rejection_plot: {name}: signoff sim psrr at {','.join(CORNERS)}", flush=True)
    command = ["signoff", "sim", "signoff/viel.toml", "psrr", "--corner", ",".join(CORNERS),
               "--samples", "0", "--out", out]
    result = subprocess.run(command, cwd=root, capture_output=True, text=True)
    if not os.path.isdir(f"{out}/spec/psrr"):
        sys.exit(f"rejection_plot: signoff sim wrote no decks for {name}\n{result.stdout}{result.stderr}")
    return out


def curve(out, case):
    """Rerun one generated deck with its rejection curve written out."""
    folder = f"{out}/spec/psrr/{case}"

    def add_wave(deck):
        return deck.replace("\n.endc", "\nwrdata rejection.txt rejection_db\n.endc", 1)

    copy, result = rerun_copy(folder, "curve", add_wave, f"{out}/spice")
    if result.returncode != 0 or not os.path.isfile(f"{copy}/rejection.txt"):
        sys.exit(f"rejection_plot: {folder} failed\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    data = np.loadtxt(f"{copy}/rejection.txt")
    print(f"rejection_plot: {case}: worst {data[:, 1].min():.1f} dB", flush=True)
    return data[:, 0], data[:, 1]


def main():
    os.makedirs(OUT, exist_ok=True)

    # check out the commit before the cascode beside the working tree
    worktree = os.path.abspath(f"{OUT}/before_tree")
    if not os.path.isdir(worktree):
        subprocess.run(["git", "worktree", "add", "--detach", worktree, BEFORE], check=True)
    runs = {"before": run(worktree, "before"), "after": run(".", "after")}

    # one panel a corner, both loads, before dashed
    fig, axes = plt.subplots(1, len(CORNERS), figsize=(13.2, 3.8), dpi=100, sharey=True)
    for axis, corner in zip(axes, CORNERS):
        for load, colour in zip(LOADS, ["tab:blue", "tab:red"]):
            for name, style in [("before", "--"), ("after", "-")]:
                frequency, rejection = curve(runs[name], f"{corner}_iload_{load}")
                axis.semilogx(frequency, rejection, style, color=colour,
                              label=f"{load}A, {'cascode' if name == 'after' else 'no cascode'}")
        axis.axhline(30, color="grey", linewidth=0.8)
        axis.set_title(f"{corner}, extracted macro")
        axis.set_xlabel("frequency (Hz)")
        axis.grid(True, which="both", alpha=0.3)
    axes[0].set_ylabel("rejection (dB)")
    axes[-1].legend(fontsize=8)
    fig.tight_layout()
    fig.savefig("doc/img/rejection_cascode.png")
    print("rejection_plot: wrote doc/img/rejection_cascode.png", flush=True)


if __name__ == "__main__":
    main()
