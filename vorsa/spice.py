# ==============================================================================
# spice.py  One ngspice run in its own folder
# ==============================================================================

import os
import shutil
import subprocess
from pathlib import Path

KIT = "ihp-sg13g2"
SPICEINIT = f"{KIT}/libs.tech/ngspice/.spiceinit"


class SimulationError(Exception):
    pass


def kit_root():
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SimulationError("PDK_ROOT is not set")
    if not (Path(pdk_root) / SPICEINIT).is_file():
        raise SimulationError(f"PDK_ROOT={pdk_root} holds no {KIT} kit ({SPICEINIT} is missing)")
    return pdk_root


def run(folder, deck_text, deck_name="deck.sp"):
    """Run one deck in batch mode on one thread in a fresh folder; returns what ngspice printed."""
    pdk_root = kit_root()
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    # the kit's .spiceinit loads the OSDI models; one thread for every run
    shutil.copy(Path(pdk_root) / SPICEINIT, folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as init:
        init.write("\nset num_threads=1\n")
    (folder / deck_name).write_text(deck_text)

    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, env=environment,
                            capture_output=True, text=True)
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-5:])
        raise SimulationError(f"ngspice exited with {result.returncode}, log in {folder / 'ngspice.log'}\n{tail}")
    return result.stdout
