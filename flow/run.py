# ------------------------------------------------------------------
# run.py : lowtide_shift place and route, step by step
# ------------------------------------------------------------------
"""python flow/run.py [--block-dir build/block]"""

import argparse
import json
import os
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

ROOT   = Path(__file__).resolve().parent.parent
FLOW   = ROOT / "flow"
STEPS  = ROOT / "lowtide" / "block"      # the flow's steps in Python
DESIGN = "lowtide_shift"
CELLS  = ["lowtide__tap_1", "lowtide__fill_1", "lowtide__inv_1", "lowtide__tie_1",
          "lowtide__cpal_buf_1", "lowtide__cpal_buf_2"]

THREADS      = 2
LOG_TAIL     = 30             # lines of a failed step shown on the terminal

TOOLS = ["openroad", "klayout", "magic"]


class FlowError(Exception):
    pass


# ==================================================================
# Steps
# ==================================================================

@dataclass(frozen=True)
class Step:
    name:    str
    command: list
    outputs: list = field(default_factory=list)


def openroad(script):
    return ["openroad", "-no_splash", "-threads", str(THREADS), "-exit", str(FLOW / script)]


def odb_python(script, *arguments):
    return ["openroad", "-python", "-no_splash", "-exit", str(STEPS / script), *map(str, arguments)]


def magic(kit, script):
    return ["magic", "-dnull", "-noconsole", "-rcfile", str(kit / "libs.tech/magic/sky130A.magicrc"),
            str(FLOW / script)]


def steps(block, kit):
    return [
        Step("floorplan", openroad("floorplan.tcl"), ["1_floorplan.odb"]),
        Step("straps",    odb_python("phases.py", "straps", block / "1_floorplan.odb", block / "2_phases.odb"),
             ["2_phases.odb"]),
        Step("place",     openroad("place.tcl"), ["3_place.odb"]),
        Step("taps",      odb_python("phases.py", "taps", block / "3_place.odb", block / "4_taps.odb"),
             ["4_taps.odb"]),
        Step("fill",      openroad("fill.tcl"), ["5_fill.odb"]),
        Step("route",     openroad("route.tcl"), ["6_route.odb", "route_drc.rpt"]),
        Step("extract",   openroad("extract.tcl"), [f"{DESIGN}.spef"]),
        Step("write",     openroad("write.tcl"), [f"{DESIGN}.odb", f"{DESIGN}.def", f"{DESIGN}_routed.v"]),
        Step("stream",    ["klayout", "-b", "-r", str(STEPS / "stream.py")], [f"{DESIGN}.gds", f"{DESIGN}_row.png"]),
        Step("coupling",  magic(kit, "coupling.tcl"), [f"magic/{name}.ext" for name in (DESIGN, *CELLS)]),
    ]


def inputs(environ):
    """Every file the flow reads, with what it is."""
    kit, platform = Path(environ["PDK_ROOT"]) / "sky130A", Path(environ["FLOW_HOME"]) / "platforms" / "sky130hd"
    files = [
        (kit / "libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef", "technology LEF"),
        (kit / "libs.tech/klayout/tech/sky130A.map", "KLayout layer map"),
        (kit / "libs.tech/klayout/tech/sky130A.lyp", "KLayout layer properties"),
        (kit / "libs.tech/magic/sky130A.magicrc", "Magic startup file"),
        (platform / "make_tracks.tcl", "track file"),
        (platform / "rcx_patterns.rules", "OpenRCX rule file"),
        (ROOT / "lef/lowtide7t_site.lef", "site LEF"),
        (ROOT / "lib/lowtide__tt_025C_1v80.lib", "Liberty"),
        (ROOT / "block" / f"{DESIGN}.v", "netlist"),
    ]
    files += [(ROOT / f"lef/{cell}.lef", "cell LEF") for cell in CELLS]
    files += [(ROOT / f"build/gds/{cell}.gds", "cell GDS") for cell in CELLS]
    return files


def check_inputs(environ):
    for name in ("PDK_ROOT", "FLOW_HOME"):
        if not environ.get(name):
            raise FlowError(f"{name} is not set")
    for tool in TOOLS:
        if shutil.which(tool, path=environ.get("PATH")) is None:
            raise FlowError(f"{tool} is not on PATH")
    missing = [f"{what} {path}" for path, what in inputs(environ) if not path.is_file()]
    if missing:
        raise FlowError("missing input: " + "; ".join(missing))


# ==================================================================
# Running
# ==================================================================

def run_step(step, environ, log, block):
    log.write(f"\n# ---- {step.name}: {' '.join(step.command)}\n")
    log.flush()
    start = time.monotonic()
    # Magic falls back to its prompt after a script error, so no step may read the terminal
    process = subprocess.Popen(step.command, cwd=ROOT, env=environ, stdin=subprocess.DEVNULL,
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    output, _ = process.communicate()
    seconds = time.monotonic() - start
    log.write(output)
    log.write(f"# ---- {step.name}: exit {process.returncode} after {seconds:.1f} s\n")
    log.flush()
    if process.returncode != 0:
        tail = "\n".join(output.splitlines()[-LOG_TAIL:])
        raise FlowError(f"step {step.name} failed with exit {process.returncode}:\n{tail}")
    absent = [name for name in step.outputs if not (block / name).is_file()]
    if absent:
        raise FlowError(f"step {step.name} wrote no {', '.join(absent)}")
    return seconds


def flow(block):
    environ = dict(os.environ, BLOCK_DIR=str(block), OMP_NUM_THREADS=str(THREADS))
    check_inputs(environ)
    block.mkdir(parents=True, exist_ok=True)

    # nothing of an earlier run may pass for this run's result
    everything = steps(block, Path(environ["PDK_ROOT"]) / "sky130A")
    stale = [name for step in everything for name in step.outputs] + [f"{DESIGN}.log", f"{DESIGN}.rpt", "times.json"]
    for name in stale:
        (block / name).unlink(missing_ok=True)

    times = []
    with open(block / f"{DESIGN}.log", "w") as log:
        for step in everything:
            print(f"flow: {step.name}", flush=True)
            times.append({"step": step.name, "seconds": round(run_step(step, environ, log, block), 1)})
        (block / "times.json").write_text(json.dumps(times, indent=1) + "\n")
        report = Step("report", odb_python("report.py", block / f"{DESIGN}.odb", block / "route_drc.rpt",
                                           block / "times.json", block / f"{DESIGN}.rpt"), [f"{DESIGN}.rpt"])
        run_step(report, environ, log, block)
    print((block / f"{DESIGN}.rpt").read_text(), end="")


def main(argv=None):
    parser = argparse.ArgumentParser(description="place and route lowtide_shift")
    parser.add_argument("--block-dir", type=Path, default=ROOT / "build" / "block")
    arguments = parser.parse_args(argv)
    try:
        flow(arguments.block_dir.resolve())
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
