# ------------------------------------------------------------------
# ngspice.py : batch runs of ngspice and the kit's models
# ------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

# ngspice 45 runs two OpenMP threads per process unless told otherwise, and
# ignores OMP_NUM_THREADS; a .spiceinit in the run folder sets one
SPICEINIT = "* .spiceinit : written by lowtide.ngspice, one thread per ngspice run\nset num_threads=1\n"

FAILURE = re.compile(r"\berror\b|\bfatal\b|timestep too small|singular matrix|no such vector", re.I)


class NgspiceError(Exception):
    pass


def device_models():
    if not os.environ.get("PDK_ROOT"):
        raise NgspiceError("PDK_ROOT is not set, so the device models cannot be found")
    root = Path(os.environ["PDK_ROOT"]) / os.environ.get("PDK", "sky130A")
    path = root / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise NgspiceError(f"{path}: no device models")
    return path


def run(folder, deck, name="deck", log="ngspice.log"):
    """Write deck as NAME.sp in folder and run it on one thread; a failed run names its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    (folder / ".spiceinit").write_text(SPICEINIT)
    log = folder / log
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=handle,
                                    stderr=subprocess.STDOUT, env=environment)
    except OSError as error:
        raise NgspiceError(f"{log}: ngspice could not start: {error}") from None
    bad = [line for line in log.read_text(errors="replace").splitlines() if FAILURE.search(line)]
    if result.returncode != 0 or bad:
        first = bad[0].strip() if bad else f"exit status {result.returncode}"
        raise NgspiceError(f"{log}: ngspice failed: {first}")
    return log
