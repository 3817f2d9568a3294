# ------------------------------------------------------------------
# hdchain.py : kit inverter chain energy counted as C VDD^2
# ------------------------------------------------------------------
"""python -m lowtide.benches.hdchain prints the capacitance count of the hdchain bench beside its energy_fj."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from lowtide.benches import adiabatic, pattern

from lowtide.views import measure, ngspice
from lowtide.benches.adiabatic import AdiabaticError

KIT_CELL = "sky130_fd_sc_hd__inv_1"
OUTPUT   = "Y"
INPUT    = "A"
STAGES   = (2, 3, 4, 5)        # measured stages, on the supply vstages
COLUMNS  = tuple(f"v(a{stage})" for stage in STAGES)
PERIOD   = "v(nperiod)"        # the deck's period, written as a column after the outputs
DATA     = "hdchain.dat"
LOG      = "run.log"



class HdchainError(Exception):
    pass


# ==================================================================
# Rises of the measured outputs
# ==================================================================

def read_outputs(path):
    """Time, the measured stages' outputs and the period from the deck's wrdata file."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise HdchainError(f"{path}: no waveform file ({error.strerror})") from None
    # ngspice writes no comment; '#' lines head a hand-made case
    lines = [(number, line) for number, line in enumerate(text.splitlines(), 1) if not line.startswith("#")]
    try:
        data = measure.numeric_rows(path, lines, len(COLUMNS) + 2)
    except measure.MeasureError as error:
        raise HdchainError(error.args[0]) from None
    names = ("time", *COLUMNS, PERIOD)
    return {name: data[:, index] for index, name in enumerate(names)}


def run_period(columns, where):
    """The run's period from its column, which holds one value, checked against SIGNOFF_PERIOD."""
    column = columns[PERIOD]
    if column.min() != column.max():
        raise HdchainError(f"{where}: {PERIOD} runs from {column.min():.4g} to {column.max():.4g}, not one period")
    try:
        return pattern.run_period(float(column[0]), where)
    except pattern.PatternError as error:
        raise HdchainError(error.args[0]) from None


def rises(time, value, level, start, end):
    """Upward crossings of level with start <= t < end, taken at the later sample."""
    above = np.asarray(value) >= level
    crossed = ~above[:-1] & above[1:]
    at = np.asarray(time)[1:]
    return int(np.count_nonzero(crossed & (at >= start) & (at < end)))


def count_rises(columns, vdd, start, end, where):
    """Rises of every measured output in the window, which the run must cover."""
    time = columns["time"]
    if time[0] > start or time[-1] < end * (1 - 1e-9):
        raise HdchainError(f"{where}: the run covers {time[0]:.4g} to {time[-1]:.4g} s, "
                           f"not {start:.4g} to {end:.4g} s")
    return sum(rises(time, columns[name], vdd / 2, start, end) for name in COLUMNS)


# ==================================================================
# Capacitance of a stage output and the count
# ==================================================================

def stage_load(netlist, figures, load):
    """Output net and the next stage's input net of the kit cell, with the external load, in F."""
    return (adiabatic.net_capacitance(netlist, netlist.require(OUTPUT), figures)
            + adiabatic.net_capacitance(netlist, netlist.require(INPUT), figures) + load)


def counted_energy(count, capacitance, vdd, stages, periods):
    """C VDD^2 for each rise, per stage and period, in J."""
    if stages <= 0 or periods <= 0:
        raise HdchainError(f"{stages} stages over {periods} periods: nothing to count over")
    return count * capacitance * vdd ** 2 / (stages * periods)


def bench_energy(path):
    """energy_fj as the deck's log prints it."""
    try:
        energy = ngspice.figures(path, ["energy_fj"])["energy_fj"]
    except ngspice.NgspiceError as error:
        raise HdchainError(error.args[0]) from None
    if not energy > 0:
        raise HdchainError(f"{path}: energy_fj is {energy:g}, not positive")
    return energy


# ==================================================================
# Bench figures
# ==================================================================

def report(data, netlist, log, corner, folder):
    """Figures of the post step, from the run's files and the model probes in folder."""
    columns = read_outputs(data)
    period = run_period(columns, data)
    periods = len(pattern.PATTERN)
    start = pattern.FLUSH_PERIODS * period
    count = count_rises(columns, corner.vdd, start, start + periods * period, data)
    parsed = adiabatic.read_netlist(netlist, KIT_CELL)
    figures = adiabatic.model_figures(parsed, corner, folder, threshold=False)
    load = stage_load(parsed, figures, pattern.LOAD)
    counted = counted_energy(count, load, corner.vdd, len(STAGES), periods) * 1e15
    energy = bench_energy(log)
    return {"rises": count, "c_stage_ff": load * 1e15, "counted_fj": counted, "energy_over_count": energy / counted}


def _setting(name, given):
    if given is not None:
        return given
    found = os.environ.get(f"SIGNOFF_{name.upper()}")
    if found is None:
        raise HdchainError(f"no --{name} given and SIGNOFF_{name.upper()} is not set")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lowtide.benches.hdchain")
    parser.add_argument("--dir", help=f"run folder with {DATA} and {LOG} (default: $SIGNOFF_DIR)")
    parser.add_argument("--netlist", help="extracted kit cell (default: $SIGNOFF_NETLIST)")
    parser.add_argument("--process")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float)
    args = parser.parse_args(argv)
    try:
        folder = Path(_setting("dir", args.dir))
        corner = adiabatic.Corner(_setting("process", args.process), float(_setting("vdd", args.vdd)),
                                  float(_setting("temp", args.temp)))
        netlist = _setting("netlist", args.netlist)
        result = report(folder / DATA, netlist, folder / LOG, corner, folder / "hdchain_models")
    except (HdchainError, AdiabaticError) as error:
        print(f"lowtide.benches.hdchain: error: {error.args[0]}", file=sys.stderr)
        return 2
    print(f"rises = {result['rises']}")
    print(f"c_stage_ff = {result['c_stage_ff']:.4g}")
    print(f"counted_fj = {result['counted_fj']:.4g}")
    print(f"energy_over_count = {result['energy_over_count']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
