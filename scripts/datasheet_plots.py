# Datasheet curves
# This script generated doc/img/curve_*.png. It reruns signoff's generated decks at tt
# with the waveforms written out, since the sign-off tables hold figures only.
import os
import re
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from signoff_decks import rerun_copy

CONFIG = "signoff/viel.toml"
OUT = "build/datasheet"
IMAGES = "doc/img"
BENCHES = ["psrr", "loop", "load_step", "line_step", "startup", "enable", "noise", "model"]

# vectors written from each deck, and the plot they are taken from
WAVES = {
    "psrr": ("rejection_db", None),
    "loop": ("loop_mag loop_deg", None),
    "load_step": ("v(vout)", None),
    "line_step": ("v(vout) v(vin)", None),
    "startup": ("v(vout) v(xdut.xcore.gate) v(vin) v(vaux)", None),
    "enable": ("v(en) v(vout) v(xdut.xcore.gate)", None),
    "noise": ("onoise_spectrum", "noise1"),
}


def simulate():
    """Run the benches at tt through signoff, which writes the decks with the extracted cells."""
    print(f"datasheet_plots: signoff sim {' '.join(BENCHES)} at tt", flush=True)
    command = ["signoff", "sim", CONFIG, *BENCHES, "--corner", "tt", "--samples", "0", "--out", OUT]
    result = subprocess.run(command, capture_output=True, text=True)
    if not os.path.isdir(f"{OUT}/spec"):
        sys.exit(f"datasheet_plots: signoff sim wrote no decks\n{result.stdout}{result.stderr}")
    if result.returncode != 0:
        print(f"datasheet_plots: signoff sim exited {result.returncode}; a row was missed, the curves are still drawn", flush=True)


def rerun(bench, case):
    """Copy one generated deck, add a wrdata of its waves and run it with signoff's settings."""
    folder = f"{OUT}/spec/{bench}/{case}"
    if not os.path.isfile(f"{folder}/run.sp"):
        sys.exit(f"datasheet_plots: no deck at {folder}")

    vectors, plot = WAVES[bench]

    def add_waves(deck):
        deck = re.sub(r"^save .*$", "save all", deck, count=1, flags=re.M)
        writes = (f"setplot {plot}\n" if plot else "") + f"wrdata waves.txt {vectors}\n.endc"
        return deck.replace("\n.endc", "\n" + writes, 1)

    copy, result = rerun_copy(folder, "waves", add_waves, f"{OUT}/spice")
    if result.returncode != 0 or not os.path.isfile(f"{copy}/waves.txt"):
        sys.exit(f"datasheet_plots: {bench}/{case} failed\n{result.stdout[-2000:]}{result.stderr[-2000:]}")

    # wrdata writes the scale before every vector
    data = np.loadtxt(f"{copy}/waves.txt")
    columns = [data[:, 0]] + [data[:, 2 * k + 1] for k in range(len(vectors.split()))]
    print(f"datasheet_plots: {bench}/{case}: {len(data)} points", flush=True)
    return columns


def figure():
    fig, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axis.grid(True, which="both", alpha=0.3)
    return fig, axis


def save(fig, name):
    fig.tight_layout()
    path = f"{IMAGES}/curve_{name}.png"
    fig.savefig(path)
    plt.close(fig)
    print(f"datasheet_plots: wrote {path}", flush=True)


def main():
    os.makedirs(IMAGES, exist_ok=True)
    simulate()

    # rejection against frequency
    fig, axis = figure()
    for load in ["50u", "1m", "10m"]:
        frequency, rejection = rerun("psrr", f"tt_iload_{load}")
        line, = axis.semilogx(frequency, rejection, label=f"{load}A")
        model_curve = f"{OUT}/spec/model/tt_iload_{load}/model/rejection_model.txt"
        if load != "1m":
            if not os.path.isfile(model_curve):
                sys.exit(f"datasheet_plots: the model bench wrote no {model_curve}")
            frequency, rejection = np.loadtxt(model_curve, unpack=True)
            axis.semilogx(frequency, rejection, linestyle="--", color=line.get_color(), label=f"{load}A, model")
    axis.axhline(30, color="k", linestyle=":", linewidth=1)
    axis.set_xlim(1e3, 1e8)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Rejection (dB)")
    axis.set_title("Input-rail rejection, tt, extracted macro and model")
    axis.legend()
    save(fig, "rejection")

    # loop gain and phase
    fig, (gain_axis, phase_axis) = plt.subplots(2, 1, figsize=(6.4, 5.0), dpi=100, sharex=True)
    for load in ["50u", "10m"]:
        frequency, magnitude, phase = rerun("loop", f"tt_iload_{load}")
        gain_axis.semilogx(frequency, 20 * np.log10(magnitude), label=f"{load}A")
        phase_axis.semilogx(frequency, phase, label=f"{load}A")
    gain_axis.set_xlim(1e2, 1e9)
    gain_axis.axhline(0, color="k", linewidth=0.8)
    phase_axis.axhline(-180, color="k", linestyle=":", linewidth=0.8)
    gain_axis.set_ylabel("Loop gain (dB)")
    phase_axis.set_ylabel("Phase (deg)")
    phase_axis.set_xlabel("Frequency (Hz)")
    gain_axis.set_title("Loop gain by double injection, tt, 10 pF on VOUT, extracted macro")
    for axis in (gain_axis, phase_axis):
        axis.grid(True, which="both", alpha=0.3)
        axis.legend()
    save(fig, "loop")

    # load step
    fig, axis = figure()
    time, vout = rerun("load_step", "tt")
    axis.plot(time * 1e6, vout, linewidth=1)
    axis.set_xlabel("Time (us)")
    axis.set_ylabel("VOUT (V)")
    axis.set_title("Load step 50 uA to 10 mA and back, 1 us edges, tt")
    save(fig, "load_step")

    # line step
    fig, axis = figure()
    time, vout, vin = rerun("line_step", "tt_iload_10m")
    axis.plot(time * 1e6, (vout - vout[0]) * 1e3, linewidth=1, label="VOUT change (mV)")
    axis.plot(time * 1e6, (vin - vin[0]) * 1e3, linewidth=1, label="VIN change (mV)")
    axis.set_xlabel("Time (us)")
    axis.set_ylabel("Change (mV)")
    axis.set_title("Line step 200 mV in 2 us, 10 mA, tt")
    axis.legend()
    save(fig, "line_step")

    # start-up in both orders
    fig, axes = plt.subplots(1, 2, figsize=(8.0, 3.4), dpi=100, sharey=True)
    for axis, (order, title) in zip(axes, [("0", "VIN first"), ("1", "VAUX first")]):
        time, vout, gate, vin, vaux = rerun("startup", f"tt_aux_first_{order}_iload_10m")
        axis.plot(time * 1e6, vin, linewidth=1, label="VIN")
        axis.plot(time * 1e6, vaux, linewidth=1, label="VAUX")
        axis.plot(time * 1e6, gate, linewidth=1, label="gate")
        axis.plot(time * 1e6, vout, linewidth=1.5, label="VOUT")
        axis.set_title(f"Start-up, {title}, 10 mA, tt")
        axis.set_xlabel("Time (us)")
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("Voltage (V)")
    axes[1].legend(fontsize=8)
    save(fig, "startup")

    # modes: an EN cycle with both rails up, and power-up with EN tied to VIN
    fig, axes = plt.subplots(1, 2, figsize=(8.0, 3.4), dpi=100, sharey=True)
    time, en, vout, gate = rerun("enable", "tt_iload_10m")
    axes[0].plot(time * 1e6, en, linewidth=1, label="EN")
    axes[0].plot(time * 1e6, gate, linewidth=1, label="gate")
    axes[0].plot(time * 1e6, vout, linewidth=1.5, label="VOUT")
    axes[0].set_title("EN cycle, 10 mA, 200 pF, tt")
    time, vout, gate, vin, vaux = rerun("startup", "tt_aux_first_1_iload_50u")
    axes[1].plot(time * 1e6, vaux, linewidth=1, label="VAUX")
    axes[1].plot(time * 1e6, vin, linewidth=1, label="VIN = EN")
    axes[1].plot(time * 1e6, vout, linewidth=1.5, label="VOUT")
    axes[1].set_title("Power-up, VAUX first, 50 uA, tt")
    for axis in axes:
        axis.set_xlabel("Time (us)")
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=8)
    axes[0].set_ylabel("Voltage (V)")
    save(fig, "modes")

    # output noise density
    fig, axis = figure()
    for load in ["50u", "10m"]:
        frequency, density = rerun("noise", f"tt_iload_{load}")
        axis.loglog(frequency, density * 1e9, label=f"{load}A")
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Output noise (nV/rtHz)")
    axis.set_title("Output noise density, tt, reference source noiseless")
    axis.legend()
    save(fig, "noise")


if __name__ == "__main__":
    main()
