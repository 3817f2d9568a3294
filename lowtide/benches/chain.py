# ------------------------------------------------------------------
# chain.py : figures of the four-stage CPAL chain benches
# ------------------------------------------------------------------
"""python -m lowtide.benches.chain pattern|constant prints the figures of a bench run; source writes its stimulus."""

import argparse
import os
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from lowtide.views import measure
from lowtide.benches import pattern as stimulus

ROOT      = Path(__file__).resolve().parents[2]
SOURCE    = ROOT / "benches" / "chain_source.sp"
GENERATOR = "lowtide.benches.chain (python -m lowtide.benches.chain source)"

# ==================================================================
# Pattern and timing
# ==================================================================

PERIOD        = stimulus.PERIOD
FLUSH_PERIODS = stimulus.FLUSH_PERIODS
PATTERN       = "".join(str(bit) for bit in stimulus.PATTERN)
TAIL_PERIODS  = 2         # zeros after the pattern, until the fourth stage has shown its last bit
JUDGED        = 4
LATENCY       = 2         # periods from a source bit to the same bit at the fourth stage

MIDPOINT  = 0.5           # share of the phase's peak at which a bit is read and an edge is timed
PULSE     = 3 / 8         # share of the period from a phase's rise to the end of its fall
SLOT_PEAK = 0.9           # least share of the phase's highest peak that each of its pulses reaches
SPREAD    = 1e-3          # largest share by which one phi1 period may differ from their mean


class ChainError(Exception):
    pass


@dataclass(frozen=True)
class Run:
    period:  float = PERIOD
    flush:   int   = FLUSH_PERIODS
    pattern: str   = PATTERN
    tail:    int   = TAIL_PERIODS

    @property
    def bits(self):
        return "".join(map(str, stimulus.sequence(self.flush, self.pattern, self.tail)))

    @property
    def periods(self):
        return len(self.bits)

    @property
    def judged_bits(self):
        return range(self.flush, self.flush + len(self.pattern))

    @property
    def shown_bits(self):
        """Bits that reach the last stage within the run: the tail only feeds the chain."""
        return range(self.flush + len(self.pattern))

    def slot(self, bit, stage):
        """Window of the phase pulse in which a stage shows a source bit.

        The source pulses on phi1's timing and each stage adds half a period,
        so the driver (stage 0) is on phi2 and the judged stages alternate.
        """
        start = (bit + (stage + 1) / 2) * self.period
        return start, start + PULSE * self.period


RUN = Run()


# ==================================================================
# Nodes of the chain bench
# ==================================================================

@dataclass(frozen=True)
class Stage:
    number:  int
    inputs:  tuple
    outputs: tuple
    phase:   str
    inner:   str = ""
    meter:   str = ""

    def column(self, role):
        nodes = {"in": self.inputs[0], "inb": self.inputs[1], "out": self.outputs[0],
                 "outb": self.outputs[1], "phi": self.phase}
        if role in nodes:
            return f"v({nodes[role]})"
        return f"v({self.inner}.{role})"


def chain_stages(judged=JUDGED):
    """Driver (0), the judged stages (1 to judged) and their rails, as benches/chain.sp names them."""
    rails = [("in0", "in0b"), ("d0", "d0b")] + [(f"s{number}", f"s{number}b") for number in range(1, judged + 1)]
    stages = [Stage(0, rails[0], rails[1], "phi2")]
    for number in range(1, judged + 1):
        phase = "phi1" if number % 2 else "phi2"
        stages.append(Stage(number, rails[number], rails[number + 1], phase, f"x{number}.xcell", f"vj{number}"))
    return stages


STAGES = chain_stages()

# drive of each judged stage, as benches/chain.sp's judged_odd and judged_even
DRIVES = {"buf_1": (1, 3), "buf_2": (2, 4)}

# drain, gate and source of N1 to N6, as in cells/lowtide__cpal_buf_1.spice
DEVICES = {
    "N1": ("x",    "in",  "in"),
    "N2": ("x",    "inb", "in"),
    "N3": ("y",    "in",  "inb"),
    "N4": ("y",    "inb", "inb"),
    "N5": ("out",  "x",   "phi"),
    "N6": ("outb", "y",   "phi"),
}
ROLES = ("in", "inb", "out", "outb", "phi", "x", "y")


def rail_columns(stages=STAGES):
    """The phases and every stage's input and output rails."""
    names = ["v(phi1)", "v(phi2)"]
    for stage in stages:
        names += [f"v({node})" for node in stage.inputs + stage.outputs if f"v({node})" not in names]
    return names


def pattern_columns(stages=STAGES):
    names = rail_columns(stages)
    for stage in stages[1:]:
        names += [stage.column("x"), stage.column("y"), f"i({stage.meter})"]
    return names


# ==================================================================
# Waveform file
# ==================================================================

def read_waveforms(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise ChainError(f"{path}: no waveform file")
    # ngspice writes no comment; a '#' line heads a hand-made case
    lines = [(number, line) for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1)
             if line.strip() and not line.startswith("#")]
    if not lines:
        raise ChainError(f"{path}: empty waveform file")
    header = lines[0][1].split()
    if header[0] != "time":
        raise ChainError(f"{path}: the first line does not name the vectors (wr_vecnames)")
    if missing := [name for name in names if name not in header]:
        raise ChainError(f"{path}: no column {', '.join(missing)}")
    try:
        data = measure.numeric_rows(path, lines[1:], len(header))
    except measure.MeasureError as error:
        raise ChainError(error.args[0]) from None
    columns = {name: data[:, header.index(name)] for name in ["time", *names]}
    columns["file"] = path
    return columns


def phase_period(columns, phase="v(phi1)"):
    """Period of the run from the rising midpoint crossings of a phase, checked against SIGNOFF_PERIOD."""
    time, value = columns["time"], columns[phase]
    level = MIDPOINT * value.max()
    above = value >= level
    index = np.flatnonzero(~above[:-1] & above[1:])
    if len(index) < 2:
        raise ChainError(f"{columns['file']}: {phase} rises through its midpoint {len(index)} times, "
                         "so the run's period cannot be read")
    before, after = index, index + 1
    rises = time[before] + (level - value[before]) * (time[after] - time[before]) / (value[after] - value[before])
    mean = (rises[-1] - rises[0]) / (len(rises) - 1)
    spacing = np.diff(rises)
    if np.max(np.abs(spacing - mean)) > SPREAD * mean:
        raise ChainError(f"{columns['file']}: {phase} rises at intervals from {spacing.min():.4g} "
                         f"to {spacing.max():.4g} s, so the run's period cannot be read")
    try:
        return stimulus.run_period(mean, columns["file"])
    except stimulus.PatternError as error:
        raise ChainError(error.args[0]) from None


def covers(columns, end):
    if columns["time"][-1] < end * (1 - 1e-9):
        raise ChainError(f"{columns['file']}: the run ends at {columns['time'][-1]:.4g} s, before {end:.4g} s")


# ==================================================================
# Bits at each stage
# ==================================================================

@dataclass
class Bit:
    stage: int
    bit: int
    expected: int
    active: float         # peak of the output that must rise, share of the phase's peak
    inactive: float       # peak of the output that must stay low
    read: object          # 1, 0, or None where neither or both outputs pass the midpoint
    lag_deg: object       # None where either edge never passes the midpoint
    delay: object         # s, output behind its own phase at the midpoint


def window(columns, start, end):
    time = columns["time"]
    mask = (time >= start) & (time <= end)
    if mask.sum() < 3:
        raise ChainError(f"{columns['file']}: fewer than three samples between {start:.4g} and {end:.4g} s")
    return mask


def rising(time, value, level):
    """First time at which value rises through level, or None."""
    try:
        return measure.crossing(time, value, level, True)
    except measure.MeasureError:
        return None


def judge_bit(columns, run, stages, number, bit):
    stage, before = stages[number], stages[number - 1]
    expected = int(run.bits[bit])
    time = columns["time"]
    mask = window(columns, *run.slot(bit, number))
    phase = columns[stage.column("phi")][mask]
    peak = phase.max()
    if peak < SLOT_PEAK * columns[stage.column("phi")].max():
        raise ChainError(f"{columns['file']}: {stage.phase} does not pulse between {run.slot(bit, number)[0]:.4g} "
                         f"and {run.slot(bit, number)[1]:.4g} s, so the bench's period is not {run.period:.4g} s")
    level = MIDPOINT * peak
    out, outb = columns[stage.column("out")][mask], columns[stage.column("outb")][mask]
    active, inactive = (out, outb) if expected else (outb, out)
    read = 1 if out.max() >= level > outb.max() else 0 if outb.max() >= level > out.max() else None

    before_mask = window(columns, *run.slot(bit, number - 1))
    before_peak = columns[before.column("phi")][before_mask].max()
    rail = before.column("out" if expected else "outb")
    input_edge = rising(time[before_mask], columns[rail][before_mask], MIDPOINT * before_peak)
    output_edge = rising(time[mask], active, level)
    phase_edge = rising(time[mask], phase, level)
    lag = None if input_edge is None or output_edge is None else (output_edge - input_edge) / run.period * 360
    delay = None if output_edge is None or phase_edge is None else output_edge - phase_edge
    return Bit(number, bit, expected, 100 * active.max() / peak, 100 * inactive.max() / peak, read, lag, delay)


def judge(columns, run=RUN, stages=STAGES):
    """Every judged stage at every pattern bit, and the last stage at every bit the run shows."""
    last = len(stages) - 1
    covers(columns, run.slot(run.shown_bits[-1], last)[1])
    bits = [judge_bit(columns, run, stages, number, bit) for number in range(1, last + 1) for bit in run.judged_bits]
    early = [judge_bit(columns, run, stages, last, bit) for bit in run.shown_bits if bit not in run.judged_bits]
    return bits, early


# ==================================================================
# Figures
# ==================================================================

def swing_pct(bits):
    return min(bit.active for bit in bits)


def low_pct(bits):
    return max(bit.inactive for bit in bits)


def lags(bits):
    found = [bit.lag_deg for bit in bits if bit.lag_deg is not None]
    if not found:
        raise ChainError("no judged output passes its midpoint, so there is no lag to measure")
    return min(found), max(found)


def errors(bits, last=JUDGED):
    return sum(bit.read != bit.expected for bit in bits if bit.stage == last)


def recovery_periods(bits, early, run=RUN, last=JUDGED):
    """Periods from the first phase edge to the start of the period from which the last stage stays right.

    A bit shows at the last stage LATENCY periods after the source plays it,
    so a chain that is right from its first bit recovers in LATENCY periods.
    None where the last stage is wrong at any bit of the pattern: a stuck
    stage is right at the pattern's last bits by chance, not by following.
    """
    shown = sorted((bit for bit in bits + early if bit.stage == last), key=lambda bit: bit.bit)
    if [bit.bit for bit in shown] != list(run.shown_bits):
        raise ChainError("the last stage is not judged at every bit of the run")
    wrong = [bit.bit for bit in shown if bit.read != bit.expected]
    if not wrong:
        return LATENCY
    if wrong[-1] in run.judged_bits:
        return None
    return wrong[-1] + 1 + LATENCY


def phase_delay_ps(bits):
    found = [bit.delay for bit in bits if bit.delay is not None]
    if not found:
        raise ChainError("no judged output passes its midpoint, so there is no phase delay to measure")
    return 1e12 * float(np.mean(found))


def oxide(columns, cells, start=0.0):
    """Largest |Vgs|, |Vgd| or |Vds| of N1 to N6 from start on: (volts, cell, device, pair).

    cells maps a name to a Stage, whose columns are found by role.
    """
    mask = columns["time"] >= start
    if mask.sum() < 3:
        raise ChainError(f"{columns['file']}: fewer than three samples after {start:.4g} s")
    worst = (-1.0, "", "", "")
    for name, cell in cells.items():
        for device, (drain, gate, source) in DEVICES.items():
            for pair, (first, second) in (("gs", (gate, source)), ("gd", (gate, drain)), ("ds", (drain, source))):
                if first == second:
                    continue
                value = float(np.max(np.abs(columns[cell.column(first)][mask] - columns[cell.column(second)][mask])))
                if value > worst[0]:
                    worst = (value, name, device, pair)
    if worst[0] < 0:
        raise ChainError("no device to judge")
    return worst


def boost_mv(columns, bits, stage, run=RUN):
    """Mean rise of X above its level at the phase's rise, over the ones that a stage shows."""
    time, x = columns["time"], columns[stage.column("x")]
    rises = []
    for bit in bits:
        if bit.stage == stage.number and bit.expected:
            start, end = run.slot(bit.bit, stage.number)
            mask = window(columns, start, end)
            rises.append(x[mask].max() - float(np.interp(start, time, x)))
    if not rises:
        raise ChainError(f"stage {stage.number} shows no 1 in the pattern")
    return 1e3 * float(np.mean(rises))


def energy_fj(columns, run=RUN, stages=STAGES, numbers=None):
    """Energy from the phases per judged stage and period, over the pattern.

    numbers picks some judged stages, all of them where it is None.
    """
    time, total = columns["time"], 0.0
    judged = [stage for stage in stages[1:] if numbers is None or stage.number in numbers]
    if not judged:
        raise ChainError(f"no judged stage among {numbers}")
    for stage in judged:
        start = (run.flush + stage.number / 2) * run.period
        end = start + len(run.pattern) * run.period
        covers(columns, end)
        mask = window(columns, start, end)
        power = columns[stage.column("phi")] * columns[f"i({stage.meter})"]
        inside = np.concatenate(([start], time[mask], [end]))
        total += float(np.trapezoid(np.interp(inside, time, power), inside))
    return 1e15 * total / (len(judged) * len(run.pattern))


# ==================================================================
# Reports
# ==================================================================

def number(value):
    return "nan" if value is None else f"{value:.6g}"


def pattern_report(path, run=None, stages=STAGES):
    """Figures of a chain run; where run is None, the flush, pattern and tail of RUN at the run's own period."""
    columns = read_waveforms(path, pattern_columns(stages))
    if run is None:
        run = replace(RUN, period=phase_period(columns))
    bits, early = judge(columns, run, stages)
    least, greatest = lags(bits)
    recovery = recovery_periods(bits, early, run, len(stages) - 1)
    volts, cell, device, pair = oxide(columns, {f"stage {stage.number}": stage for stage in stages[1:]})
    shown = sorted((bit for bit in bits + early if bit.stage == len(stages) - 1), key=lambda bit: bit.bit)
    untimed = sum(bit.lag_deg is None for bit in bits)
    lines = [
        f"swing_pct = {number(swing_pct(bits))}",
        f"low_pct = {number(low_pct(bits))}",
        f"lag_min_deg = {number(least)}",
        f"lag_max_deg = {number(greatest)}",
        f"errors = {errors(bits, len(stages) - 1)}",
        f"recovery_periods = {number(recovery)}",
        f"oxide_max_v = {number(volts)}",
        f"phase_delay_ps = {number(phase_delay_ps(bits))}",
        f"boost_mv = {number(boost_mv(columns, bits, stages[1], run))}",
        f"energy_fj = {number(energy_fj(columns, run, stages))}",
        *(f"energy_{drive}_fj = {number(energy_fj(columns, run, stages, numbers))}"
          for drive, numbers in DRIVES.items() if max(numbers) < len(stages)),
        f"source plays        {run.bits[:len(shown)]}",
        f"fourth stage shows  {''.join('?' if bit.read is None else str(bit.read) for bit in shown)}",
        f"largest oxide voltage on {device} of {cell}, {pair}",
        f"judged edges that never pass the midpoint: {untimed}",
    ]
    if recovery is None:
        lines.append("the fourth stage is wrong within the pattern, so it has not recovered")
    return lines


# constant-data bench: a driver, the drive under test and a load, under
# one constant value a run; charged is X under a 1 and Y under a 0
CONSTANT     = Stage(1, ("a", "ab"), ("b", "bb"), "phi1", "xdut")
CHARGED      = "charged"
SETTLED_FROM = 2          # periods into the final run at which the settled level is taken

# The settled level is the one from which the charged node rises by at
# most 0.2 mV in 100 periods. The deck checks it with a run from 30 mV
# below, which must rise by more than 0.4 mV over its 200-period window,
# and one from 30 mV above, which must not, each written to a file of its
# own. Each level is taken 0.5 ns before phi1 rises, where the node is flat.
CHECK_WINDOW = (3, 203)   # periods of the check runs between which the drift is taken
CHECK_EARLY  = 0.05       # share of the period before phi1's rise at which a level is taken
RISE_MV      = 0.4        # rise over the check window that separates below from above
CHECKS       = ("above", "below")


def constant_columns():
    names = ["v(phi1)"]
    names += [CONSTANT.column(role) for role in ROLES if CONSTANT.column(role) not in names]
    return names + [CHARGED]


def constant_period(columns, path, run=RUN):
    """The constant-data decks hold fixed times, so they are judged at run's period only."""
    period = phase_period(columns)
    if period != run.period:
        raise ChainError(f"{path}: phi1 runs at a period of {period:.6g} s, but the constant-data "
                         f"benches hold fixed times for {run.period:.6g} s")


def drift_mv(path, run=RUN, window=CHECK_WINDOW):
    """Drift of the charged node over the window of a check run, in mV."""
    columns = read_waveforms(path, ["v(phi1)", CHARGED])
    constant_period(columns, path, run)
    first, last = ((periods - CHECK_EARLY) * run.period for periods in window)
    covers(columns, last)
    time, charged = columns["time"], columns[CHARGED]
    return 1000 * float(np.interp(last, time, charged) - np.interp(first, time, charged))


def settled_check(folder, run=RUN):
    """Drift of the check run from above the settled level and of that from below.

    From below the node must rise by more than RISE_MV over the window, and
    from above by no more; otherwise the bisection did not find the level.
    """
    lines = []
    for name in CHECKS:
        path = Path(folder) / f"{name}.dat"
        drift = drift_mv(path, run)
        rises = drift > RISE_MV
        if rises != (name == "below"):
            wanted = "more" if name == "below" else "no more"
            raise ChainError(f"{path}: from 30 mV {name} the settled level the charged node drifts by "
                             f"{drift:+.3f} mV over periods {CHECK_WINDOW[0]} to {CHECK_WINDOW[1]}, where it "
                             f"must rise by {wanted} than {RISE_MV} mV, so the bisection did not find the "
                             f"settled level")
        lines.append(f"drift_{name}_mv = {number(drift)}")
    return lines


def constant_report(path, run=RUN):
    columns = read_waveforms(path, constant_columns())
    constant_period(columns, path, run)
    start = SETTLED_FROM * run.period
    covers(columns, start + run.period)
    mask = window(columns, start, columns["time"][-1])
    volts, _, device, pair = oxide(columns, {"dut": CONSTANT}, start)
    checks = settled_check(Path(path).parent, run)
    return [
        f"oxide_max_v = {number(volts)}",
        f"peak_v = {number(float(columns[CHARGED][mask].max()))}",
        *checks,
        f"largest oxide voltage on {device}, {pair}",
    ]


# ==================================================================
# Source of the chain bench
# ==================================================================

DATA_EDGE = 0.01          # periods, change of the data table, a quarter period before phi1 rises


def source_text(run=RUN):
    """Data of the ideal dual-rail source as a table of time in periods, for a B source.

    The deck multiplies phi1 by the data for IN and by its complement for
    INb, so the data may change only while phi1 is low. B sources set no
    breakpoint, and a table extrapolates its last segment, so it ends flat.
    The table follows the deck's period, so run.period is not used.
    """
    bits = stimulus.sequence(run.flush, run.pattern, run.tail)
    points = [(0.0, bits[0])]
    for bit, before, after in stimulus.edges(bits):
        change = bit - 0.25
        points += [(change - DATA_EDGE / 2, before), (change + DATA_EDGE / 2, after)]
    points.append((len(bits) + 1, bits[-1]))
    lines = [
        "* chain_source.sp : data of the dual-rail source of the chain bench",
        f"* generated by {GENERATOR}; do not edit",
        f"* {run.flush} periods of 1 0 from power-up, the pattern {run.pattern}, {run.tail} periods of 0",
        "* times in periods of the deck's parameter period",
        "bdata data 0 v = pwl(time / {period},",
    ]
    lines += [f"+ {time:8.4f}, {level}" + ("," if number < len(points) - 1 else ")")
              for number, (time, level) in enumerate(points)]
    return "\n".join(lines) + "\n"


# ==================================================================
# Command line
# ==================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lowtide.benches.chain")
    parser.add_argument("what", choices=("pattern", "constant", "source"))
    parser.add_argument("--data", help="waveform file (default: chain.dat or constant.dat in $SIGNOFF_DIR)")
    parser.add_argument("--check", action="store_true", help="source: compare with the committed file")
    args = parser.parse_args(argv)
    try:
        if args.what == "source":
            if not args.check:
                SOURCE.write_text(source_text())
                print(f"wrote {SOURCE}")
            elif not SOURCE.is_file() or SOURCE.read_text() != source_text():
                raise ChainError(f"{SOURCE} differs from what lowtide.benches.chain writes")
            return 0
        default = {"pattern": "chain.dat", "constant": "constant.dat"}[args.what]
        if args.data:
            path = Path(args.data)
        elif "SIGNOFF_DIR" in os.environ:
            path = Path(os.environ["SIGNOFF_DIR"]) / default
        else:
            raise ChainError("no waveform file: give --data or set SIGNOFF_DIR")
        report = pattern_report if args.what == "pattern" else constant_report
        print("\n".join(report(path)))
    except ChainError as error:
        print(f"lowtide.benches.chain: error: {error.args[0]}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
