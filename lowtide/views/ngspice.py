# ------------------------------------------------------------------
# ngspice.py : batch runs of ngspice and the kit's models
# ------------------------------------------------------------------

import math
import os
import re
import subprocess
from pathlib import Path

# ngspice 45 runs two OpenMP threads per process unless told otherwise, and
# ignores OMP_NUM_THREADS; a .spiceinit in the run folder sets one
SPICEINIT = "* .spiceinit : written by lowtide.views.ngspice, one thread per ngspice run\nset num_threads=1\n"

FAILURE = re.compile(r"\berror\b|\bfatal\b|timestep too small|singular matrix|no such vector", re.I)
FIGURE  = re.compile(r"^\s*(\w+)\s*=\s*(\S+)", re.M)
QUOTES  = "\"'"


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


def models(process):
    """Deck lines that load the kit's section for process, its files included by whole paths.

    A .lib statement makes ngspice read the files of every section of the
    kit's library, which takes it about six seconds, so a deck includes the
    files of its own section instead, as signoff's header does.
    """
    source = device_models()
    lines, inside = [], False
    for number, line in enumerate(source.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".lib" and len(words) == 2:
            inside = words[1].lower() == process.lower()
        elif keyword == ".endl":
            if inside:
                break
        elif inside and keyword == ".include" and len(words) == 2:
            lines.append(f'.include "{source.parent / words[1].strip(QUOTES)}"')
        elif inside and keyword == ".param":
            lines.append(line.strip())
        elif inside:
            raise NgspiceError(f"{source}:{number}: '{line.strip()}' in section {process} is not read here")
    if not any(line.startswith(".include") for line in lines):
        raise NgspiceError(f"{source}: no section {process}")
    return lines


def figures(log, names):
    """Values printed as 'name = number' in a log, by meas or echo."""
    log = Path(log)
    try:
        text = log.read_text(errors="replace")
    except OSError as error:
        raise NgspiceError(f"{log}: no log ({error.strerror})") from None
    found = {}
    for name, word in FIGURE.findall(text):
        found.setdefault(name.lower(), word)
    values = {}
    for name in names:
        if name.lower() not in found:
            raise NgspiceError(f"{log}: no {name}")
        try:
            values[name] = float(found[name.lower()])
        except ValueError:
            values[name] = math.nan
        if not math.isfinite(values[name]):
            raise NgspiceError(f"{log}: {name} is '{found[name.lower()]}', not a number")
    return values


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
