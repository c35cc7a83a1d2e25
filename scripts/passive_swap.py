# Passive-corner crossings
import concurrent.futures
import glob
import os
import re
import shutil
import subprocess
import sys

FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)", re.M)
KEPT = ("pm_deg", "psrr_1m_db", "psrr_10m_db", "dev_mv", "vout_min_v", "vout_max_v",
        "settle_us", "vgs_max_v", "vout_err_pct", "iq_ua", "ib_ua", "bias_ua")


def swap_deck(deck, passives):
    """Point a deck's resistor and capacitor includes at the other passive corner."""
    deck = re.sub(r"parameters_(res|cap)_\w+\.spice", rf"parameters_\1_{passives}.spice", deck)
    return re.sub(r"rescap/res_\w+?__cap_\w+?(__lin)?\.spice",
                  lambda match: f"rescap/res_{passives}__cap_{passives}{match.group(1) or ''}.spice", deck)


def rerun(run, passives):
    folder = os.path.dirname(run)
    copy = f"{folder}_passives_{passives}"
    shutil.rmtree(copy, ignore_errors=True)
    shutil.copytree(folder, copy)
    with open(f"{copy}/run.sp") as handle:
        deck = swap_deck(handle.read(), passives)
    with open(f"{copy}/run.sp", "w") as handle:
        handle.write(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=copy, capture_output=True, text=True)
    figures = {name: value for name, value in FIGURE.findall(result.stdout) if name in KEPT}
    return os.path.basename(folder), result.returncode, figures


def main():
    source, passives = sys.argv[1], sys.argv[2]
    runs = sorted(glob.glob(f"{source}/spec/*/*/run.sp"))
    if not runs:
        sys.exit(f"passive_swap: no decks under {source}")

    # rerun each deck with the other passive corner
    failed = 0
    with concurrent.futures.ThreadPoolExecutor(6) as pool:
        for name, code, figures in pool.map(lambda run: rerun(run, passives), runs):
            print(f"{name} passives {passives}: exit {code} {figures}", flush=True)
            failed += code != 0
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
