# ==============================================================================
# spice.py  One ngspice run in its own folder
# ==============================================================================

import os
import re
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


def subckt(path, cell, error):
    """Header words and body lines of one .subckt, continuation lines joined; error is the class to raise."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as problem:
        raise error(f"{path}: {problem.strerror}") from None

    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    start = next((i for i, line in enumerate(lines)
                  if re.match(rf"\.subckt\s+{re.escape(cell)}(\s|$)", line, re.I)), None)
    if start is None:
        raise error(f"{path}: no .subckt {cell}")
    end = next((i for i in range(start + 1, len(lines)) if re.match(r"\.ends\b", lines[i], re.I)), None)
    if end is None:
        raise error(f"{path}: .subckt {cell} has no .ends")
    return lines[start].split(), lines[start + 1:end]
