# Reruns of signoff's generated decks
import os
import shutil
import subprocess


def rerun_copy(folder, suffix, edit, init):
    """Copy one run folder of signoff, change its deck with edit and run it with signoff's ngspice settings.

    init is the folder of signoff's .spiceinit, which sets the compatibility mode and with it the
    extracted cells' scale. Returns the copy's path and ngspice's result.
    """
    copy = f"{folder}_{suffix}"
    shutil.rmtree(copy, ignore_errors=True)
    shutil.copytree(folder, copy)
    with open(f"{copy}/run.sp") as handle:
        deck = edit(handle.read())
    with open(f"{copy}/run.sp", "w") as handle:
        handle.write(deck)

    env = dict(os.environ, SPICE_USERINIT_DIR=os.path.abspath(init))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=copy, capture_output=True, text=True, env=env)
    return copy, result
