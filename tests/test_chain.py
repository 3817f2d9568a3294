# ------------------------------------------------------------------
# test_chain.py : chain bench figures on synthetic waveforms
# ------------------------------------------------------------------

import re
import tomllib
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from lowtide.benches import chain
from lowtide.benches.chain import ChainError, Run

ROOT    = Path(__file__).resolve().parent.parent
CASES   = ROOT / "tests" / "cases"
SMALL   = CASES / "chain_small.dat"
VDD     = 1.8
DELAY   = 0.45e-9         # s, output behind its own phase in the synthetic chain
STEP    = 0.05e-9         # s, sample spacing of the synthetic chain


def limits():
    rows = tomllib.loads((ROOT / "signoff" / "lowtide.limits.toml").read_text())["spec"]
    return {row["figure"].split(".", 1)[1]: row for row in rows if row["figure"].startswith("chain.")}


LIMITS = limits()

# ==================================================================
# Synthetic chain
# ==================================================================

def pulse(time, start, delay, peak, period):
    """A rail that rises delay after its phase and falls with it."""
    eighth = period / 8
    return np.interp(time, [start + delay, start + delay + eighth, start + 2 * eighth, start + 3 * eighth],
                     [0.0, peak, peak, 0.0], left=0.0, right=0.0)


def synthetic(run=chain.RUN, stages=chain.STAGES, peaks=None, glitches=None, delays=None, wrong=(), step=STEP,
              time=None):
    """Columns of an ideal chain run. peaks and glitches, by (stage, bit), set the share of VDD
    reached by the output that must rise and by the one that must stay low; delays, by stage
    number, the delay of its outputs; a (stage, bit) in wrong swaps the outputs."""
    peaks, glitches, delays = peaks or {}, glitches or {}, delays or {}
    if time is None:
        time = np.arange(0.0, run.periods * run.period + step / 2, step)
    columns = {"time": time, "file": Path("synthetic")}
    for phase, offset in (("phi1", 0.0), ("phi2", 0.5)):
        columns[f"v({phase})"] = sum(pulse(time, (period + offset) * run.period, 0.0, VDD, run.period)
                                     for period in range(run.periods))
    for stage in stages:
        for role in ("in", "inb", "out", "outb") + ("x", "y") * bool(stage.inner):
            columns.setdefault(stage.column(role), np.zeros_like(time))
        if stage.meter:
            columns[f"i({stage.meter})"] = np.zeros_like(time)
    for rail, value in (("v(in0)", "1"), ("v(in0b)", "0")):
        columns[rail] = sum(pulse(time, bit * run.period, 0.0, VDD, run.period)
                            for bit, played in enumerate(run.bits) if played == value)
    for stage in stages:
        delay = delays.get(stage.number, DELAY)
        for bit, played in enumerate(run.bits):
            start = run.slot(bit, stage.number)[0]
            if start >= time[-1]:
                continue
            high, low = ("out", "outb") if (played == "1") != ((stage.number, bit) in wrong) else ("outb", "out")
            columns[stage.column(high)] += pulse(time, start, delay, VDD * peaks.get((stage.number, bit), 1.0), run.period)
            columns[stage.column(low)] += pulse(time, start, delay, VDD * glitches.get((stage.number, bit), 0.0), run.period)
    return columns


def write_wrdata(path, columns, names):
    lines = [" ".join(["time", *names])]
    for row in zip(columns["time"], *(columns[name] for name in names)):
        lines.append(" ".join(f"{value:.9e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


# ==================================================================
# Pattern, source and deck
# ==================================================================

def runs(bits):
    return [(match[0][0], len(match[0])) for match in re.finditer(r"0+|1+", bits)]


def test_pattern_holds_every_run_of_one_to_four():
    assert len(chain.PATTERN) == 32 and set(chain.PATTERN) == {"0", "1"}
    played = runs(chain.RUN.bits)
    flush_runs = len(runs(chain.RUN.bits[:chain.FLUSH_PERIODS]))
    # runs wholly inside the pattern: the first starts where the flush's last 0 ends
    inside = played[flush_runs:-1]
    assert sum(length for _, length in inside) == len(chain.PATTERN) - 1
    assert set(inside) >= {(value, length) for value in "01" for length in range(1, 5)}
    assert max(length for _, length in played) <= 4 + chain.TAIL_PERIODS


def test_flush_alternates_from_power_up():
    assert chain.RUN.bits[:chain.FLUSH_PERIODS] == "10" * (chain.FLUSH_PERIODS // 2)
    assert chain.FLUSH_PERIODS == 12


def test_committed_source_is_current():
    assert chain.main(["source", "--check"]) == 0


def table(text):
    """(time in periods, level) of the data table, which must run on time / {period}."""
    body = re.search(r"(?s)pwl\(time / \{period\},(.*)\)", text)[1]
    return [(float(time), level) for time, level in re.findall(r"(\S+), (\d)", body)]


def test_source_is_in_periods_with_its_header():
    lines = chain.source_text().splitlines()
    assert lines[0].startswith("* chain_source.sp : ")
    assert lines[1] == f"* generated by {chain.GENERATOR}; do not edit"
    assert "bdata data 0 v = pwl(time / {period}," in lines


# bits 1 0 0: one change, a quarter period before the second phi1 pulse,
# 0.1 ns wide at 10 ns and 1 ns at 100 ns; the table ends flat a period
# after the last bit
@pytest.mark.parametrize("period, times", [
    (10e-9,  [0.0, 7.45e-9, 7.55e-9, 40e-9]),
    (100e-9, [0.0, 74.5e-9, 75.5e-9, 400e-9]),
])
def test_source_data_changes_while_phi1_is_low(period, times):
    run = Run(period=period, flush=0, pattern="10", tail=1)
    points = table(chain.source_text(run))
    assert [level for _, level in points] == ["1", "1", "0", "0"]
    assert [time * period for time, _ in points] == pytest.approx(times, abs=1e-15)
    for time, _ in points[1:-1]:
        assert 3 / 8 < time % 1 < 1


@pytest.mark.parametrize("period", [10e-9, 100e-9])
def test_source_data_holds_every_bit_in_its_phi1_pulse(period):
    points = table(chain.source_text())
    times = [time * period for time, _ in points]
    levels = [int(level) for _, level in points]
    for bit, played in enumerate(chain.RUN.bits):
        for share in (0.0, 1 / 8, 2 / 8, 3 / 8):
            assert np.interp((bit + share) * period, times, levels) == int(played)


def phase_lines(path):
    return [line for line in path.read_text().splitlines()
            if line.startswith((".param period", ".func", "bphi", "vvp", "vvg", "vvn"))]


@pytest.mark.parametrize("deck", ["chain.sp", "chain_constant.sp"])
def test_benches_include_the_phases_and_write_none(deck):
    path = ROOT / "benches" / deck
    assert ".include phases.sp" in path.read_text().splitlines()
    assert phase_lines(path) == []


def test_phase_deck_holds_the_period_and_both_phases():
    lines = phase_lines(ROOT / "benches" / "phases.sp")
    assert ".param period=10n ramp={period/8}" in lines
    assert [line.split()[0] for line in lines if line.startswith("bphi")] == ["bphi1", "bphi2"]
    assert [line.split()[0] for line in lines if line.startswith("vv")] == ["vvpwr", "vvpb", "vvgnd", "vvnb"]
    assert chain.PERIOD == pytest.approx(10e-9)


def test_deck_writes_the_columns_that_the_report_reads():
    deck = (ROOT / "benches" / "chain.sp").read_text().replace("\n+", " ")
    written = re.search(r"(?m)^wrdata chain\.dat (.*)$", deck)[1].split()
    assert written == chain.pattern_columns()


def control_tran(deck, period):
    """Step, stop and largest step of the control block's tran line, from its let lines at period."""
    values = {}
    for name, expression in re.findall(r"(?m)^let (\w+)\s*=\s*(.+?)\s*$", deck):
        if expression == "@vperiod[dc]":
            values[name] = period
            continue
        assert re.fullmatch(r"[\w.\s*/]+", expression), expression
        values[name] = eval(expression, {"__builtins__": {}}, dict(values))
    words = re.search(r"(?m)^tran (.*)$", deck)[1].split()
    assert words[2] == "0" and all(word.startswith("$&") for word in words[:2] + words[3:])
    return tuple(values[word[2:]] for word in (words[0], words[1], words[3]))


def test_deck_period_source_follows_the_parameter():
    deck = (ROOT / "benches" / "chain.sp").read_text()
    assert re.findall(r"(?m)^vperiod .*$", deck) == ["vperiod nperiod 0 {period}"]


@pytest.mark.parametrize("period, expected", [
    (10e-9,  (10e-12, 460e-9, 20e-12)),
    (100e-9, (100e-12, 4.6e-6, 200e-12)),
])
def test_deck_tran_scales_with_the_period(period, expected):
    deck = (ROOT / "benches" / "chain.sp").read_text()
    assert control_tran(deck, period) == pytest.approx(expected, rel=1e-12)
    assert control_tran(deck, period)[1] == pytest.approx(chain.RUN.periods * period, rel=1e-12)


def test_constant_deck_writes_the_columns_that_the_report_reads():
    deck = (ROOT / "benches" / "chain_constant.sp").read_text().replace("\n+", " ")
    written = re.search(r"(?m)^wrdata constant\.dat (.*)$", deck)[1].split()
    assert written == chain.constant_columns()


# ==================================================================
# Hand calculation on tests/cases/chain_small.dat
# ==================================================================

# T = 8 ns, no flush, pattern 10 and two zeros. Each output rises over
# 1 ns from its delay behind its phase and falls with it; the delays are
# 0.25, 0.5, 0.4, 0.5 and 0.5 ns for the driver and stages 1 to 4. At the
# fourth stage bit 1 (a 0) reaches only 0.8 V on OUTb, and at stage 2
# bit 0 (a 1) OUTb rises to 0.1 V.
SMALL_RUN    = Run(period=8e-9, flush=0, pattern="10", tail=2)
SMALL_DELAYS = {0: 0.25e-9, 1: 0.5e-9, 2: 0.4e-9, 3: 0.5e-9, 4: 0.5e-9}
SMALL_NAMES  = chain.pattern_columns()[:14]


def small_case_text():
    run, ns = SMALL_RUN, 1e-9
    knots = set()
    for period in range(run.periods):
        knots |= {(period + half) * run.period + eighths * ns for half in (0, 0.5) for eighths in range(4)}
    for stage in chain.STAGES:
        for bit in range(run.periods):
            start = run.slot(bit, stage.number)[0] + SMALL_DELAYS[stage.number]
            knots |= {start, start + ns}
    time = np.array(sorted(knot for knot in knots if knot <= run.periods * run.period))
    columns = synthetic(run, peaks={(4, 1): 0.8 / VDD}, glitches={(2, 0): 0.1 / VDD}, delays=SMALL_DELAYS, time=time)
    rows = ["# chain_small.dat : synthetic chain waveforms for tests/test_chain.py",
            "# generated by small_case_text() in tests/test_chain.py",
            " ".join(["time", *SMALL_NAMES])]
    for index, moment in enumerate(time):
        rows.append(" ".join([f"{moment:.4e}", *(f"{columns[name][index]:.6f}" for name in SMALL_NAMES)]))
    return "\n".join(rows) + "\n"


def test_small_case_file_is_current():
    assert SMALL.read_text() == small_case_text()


def test_small_case_against_hand_calculation():
    columns = chain.read_waveforms(SMALL, SMALL_NAMES)
    bits, early = chain.judge(columns, SMALL_RUN)
    # lag = 180 + (own delay - input's delay) / T * 360 degrees:
    # stage 1: 180 + 0.25 * 45 = 191.25, stage 2: 180 - 0.1 * 45 = 175.5
    assert chain.lags(bits) == pytest.approx((175.5, 191.25), abs=1e-6)
    # swing: 0.8 V of 1.8 V; low: the 0.1 V glitch
    assert chain.swing_pct(bits) == pytest.approx(100 * 0.8 / 1.8, abs=1e-6)
    assert chain.low_pct(bits) == pytest.approx(100 * 0.1 / 1.8, abs=1e-6)
    # the fourth stage reads bit 0 right and bit 1 as neither value
    assert chain.errors(bits) == 1
    assert chain.recovery_periods(bits, early, SMALL_RUN) is None


# ==================================================================
# Limits: just past each one
# ==================================================================

def test_swing_just_under_limit():
    bar = LIMITS["swing_pct"]["min"]
    bits, _ = chain.judge(synthetic(peaks={(3, 20): (bar - 0.1) / 100}))
    assert chain.swing_pct(bits) == pytest.approx(bar - 0.1, abs=1e-3)
    assert chain.swing_pct(bits) < bar


def test_low_just_over_limit():
    bar = LIMITS["low_pct"]["max"]
    bits, _ = chain.judge(synthetic(glitches={(2, 30): (bar + 0.1) / 100}))
    assert chain.low_pct(bits) == pytest.approx(bar + 0.1, abs=1e-3)
    assert chain.low_pct(bits) > bar


@pytest.mark.parametrize("figure, sign", [("lag_min_deg", -1), ("lag_max_deg", 1)])
def test_lag_just_past_limit(figure, sign):
    bar = LIMITS[figure]["min" if sign < 0 else "max"]
    # stage 2 later than stage 1 by the lag past 180 degrees
    shift = (bar + 0.1 * sign - 180) / 360 * chain.PERIOD
    bits, _ = chain.judge(synthetic(delays={2: DELAY + shift, 3: DELAY + shift, 4: DELAY + shift}))
    least, greatest = chain.lags(bits)
    value = least if sign < 0 else greatest
    assert value == pytest.approx(bar + 0.1 * sign, abs=0.02)
    assert (value < bar) if sign < 0 else (value > bar)


def test_one_wrong_bit_is_one_error():
    assert LIMITS["errors"]["max"] == 0
    bits, _ = chain.judge(synthetic(wrong={(4, chain.FLUSH_PERIODS + 7)}))
    assert chain.errors(bits) == 1
    bits, _ = chain.judge(synthetic())
    assert chain.errors(bits) == 0


def test_recovery_just_past_limit():
    bar = LIMITS["recovery_periods"]["max"]
    # a bit shows at the fourth stage two periods after the source plays it
    last_wrong = bar - 1 - chain.LATENCY
    bits, early = chain.judge(synthetic(wrong={(4, 0), (4, last_wrong)}))
    assert chain.recovery_periods(bits, early) == bar
    bits, early = chain.judge(synthetic(wrong={(4, last_wrong + 1)}))
    assert chain.recovery_periods(bits, early) == bar + 1


def test_recovery_of_a_chain_right_from_the_start():
    bits, early = chain.judge(synthetic())
    assert chain.recovery_periods(bits, early) == chain.LATENCY


@pytest.mark.parametrize("bit", [chain.FLUSH_PERIODS, chain.RUN.shown_bits[-1]])
def test_recovery_is_none_when_a_pattern_bit_is_wrong(bit):
    bits, early = chain.judge(synthetic(wrong={(4, bit)}))
    assert chain.recovery_periods(bits, early) is None


def test_recovery_of_a_stuck_chain_that_ends_right():
    # the fourth stage stuck at 0 is right at the pattern's last bit
    stuck = {(4, bit) for bit, played in enumerate(chain.RUN.bits) if played == "1"}
    bits, early = chain.judge(synthetic(wrong=stuck))
    assert chain.RUN.bits[chain.RUN.shown_bits[-1]] == "0"
    assert chain.recovery_periods(bits, early) is None


def test_oxide_just_over_limit():
    bar = LIMITS["oxide_max_v"]["max"]
    columns = synthetic()
    stage = chain.STAGES[3]
    columns[stage.column("x")] = np.full_like(columns["time"], bar + 0.01)
    volts, cell, device, pair = chain.oxide(columns, {"stage 3": stage})
    assert volts == pytest.approx(bar + 0.01, abs=1e-9)
    assert volts > bar
    assert cell == "stage 3" and device in ("N1", "N2", "N5")


# ==================================================================
# Worst picks in both orders
# ==================================================================

@pytest.mark.parametrize("first, second", [(0.90, 0.93), (0.93, 0.90)])
def test_swing_takes_the_lowest(first, second):
    bits, _ = chain.judge(synthetic(peaks={(1, 14): first, (4, 30): second}))
    assert chain.swing_pct(bits) == pytest.approx(90.0, abs=1e-3)


@pytest.mark.parametrize("first, second", [(0.03, 0.06), (0.06, 0.03)])
def test_low_takes_the_highest(first, second):
    bits, _ = chain.judge(synthetic(glitches={(1, 14): first, (4, 30): second}))
    assert chain.low_pct(bits) == pytest.approx(6.0, abs=1e-3)


@pytest.mark.parametrize("sense", [1, -1])
def test_lags_take_least_and_greatest(sense):
    # stage 2 five degrees late or early: its lag and stage 3's move in opposite senses
    shift = sense * 5 / 360 * chain.PERIOD
    bits, _ = chain.judge(synthetic(delays={2: DELAY + shift}))
    assert chain.lags(bits) == pytest.approx((175.0, 185.0), abs=0.02)


@pytest.mark.parametrize("first, second", [(1.7, 1.9), (1.9, 1.7)])
def test_oxide_takes_the_largest(first, second):
    columns = synthetic()
    columns[chain.STAGES[1].column("x")] = np.full_like(columns["time"], first)
    columns[chain.STAGES[4].column("y")] = np.full_like(columns["time"], second)
    volts, cell, *_ = chain.oxide(columns, {f"stage {n}": chain.STAGES[n] for n in range(1, 5)})
    assert volts == pytest.approx(1.9, abs=1e-9)
    assert cell == ("stage 4" if second > first else "stage 1")


# ==================================================================
# Reported figures against hand calculations
# ==================================================================

def test_energy_per_stage_and_period():
    columns = synthetic()
    # 1 uA into every judged stage's PHI at 1.8 V for the whole run: 1.8 V * 1 uA * 10 ns = 18 fJ
    columns["v(phi1)"] = columns["v(phi2)"] = np.full_like(columns["time"], VDD)
    for stage in chain.STAGES[1:]:
        columns[f"i({stage.meter})"] = np.full_like(columns["time"], 1e-6)
    assert chain.energy_fj(columns) == pytest.approx(18.0, rel=1e-6)


@pytest.mark.parametrize("odd, even", [(1e-6, 3e-6), (3e-6, 1e-6)])
def test_energy_of_each_drive(odd, even):
    columns = synthetic()
    # stages 1 and 3 draw odd and stages 2 and 4 even at 1.8 V for the whole run
    columns["v(phi1)"] = columns["v(phi2)"] = np.full_like(columns["time"], VDD)
    for stage in chain.STAGES[1:]:
        columns[f"i({stage.meter})"] = np.full_like(columns["time"], odd if stage.number % 2 else even)
    assert chain.energy_fj(columns, numbers=chain.DRIVES["buf_1"]) == pytest.approx(VDD * odd * 1e-8 * 1e15)
    assert chain.energy_fj(columns, numbers=chain.DRIVES["buf_2"]) == pytest.approx(VDD * even * 1e-8 * 1e15)
    assert chain.energy_fj(columns) == pytest.approx(VDD * (odd + even) / 2 * 1e-8 * 1e15)


def test_energy_of_no_judged_stage_fails():
    with pytest.raises(ChainError, match="no judged stage"):
        chain.energy_fj(synthetic(), numbers=(7,))


def test_drives_follow_the_chain_deck():
    deck = (ROOT / "benches" / "chain.sp").read_text()
    cells = dict(re.findall(r"(?m)^\.subckt (judged_\w+) [^\n]*\nxcell [^\n]* (\S+)\n\.ends", deck))
    stages = dict(re.findall(r"(?m)^x(\d) .* (judged_\w+)$", deck))
    for drive, numbers in chain.DRIVES.items():
        assert {cells[stages[str(number)]] for number in numbers} == {f"lowtide__cpal_{drive}"}


def test_deck_loads_every_output_with_the_load_parameter():
    """Each output rail takes {load} besides the next stage's input, 2 fF unless a row sets it."""
    deck = (ROOT / "benches" / "chain.sp").read_text()
    assert re.findall(r"(?m)^\.param .*\bload=(\S+)", deck) == ["2f"]
    loads = dict(re.findall(r"(?m)^c(?!couple)\w+\s+(\w+)\s+0\s+(\S+)$", deck))
    outputs = {node for stage in chain.STAGES for node in stage.outputs} | {"l5", "l5b"}
    assert set(loads) == outputs
    assert set(loads.values()) == {"{load}"}


def test_energy_counts_the_pattern_only():
    columns = synthetic()
    time = columns["time"]
    # 2 uA on stage 1 during the flush only draws nothing that counts
    flush = time < chain.FLUSH_PERIODS * chain.PERIOD
    columns["i(vj1)"] = np.where(flush, 2e-6, 0.0)
    assert chain.energy_fj(columns) == pytest.approx(0.0, abs=1e-9)


def test_phase_delay_of_the_synthetic_chain():
    bits, _ = chain.judge(synthetic())
    assert chain.phase_delay_ps(bits) == pytest.approx(DELAY * 1e12, abs=0.5)


def test_boost_of_x_in_the_first_judged_stage():
    columns = synthetic()
    stage, run = chain.STAGES[1], chain.RUN
    x = np.full_like(columns["time"], 1.0)
    for bit in run.judged_bits:
        if run.bits[bit] == "1":
            start = run.slot(bit, 1)[0]
            x += pulse(columns["time"], start, 0.0, 0.75, run.period)
    columns[stage.column("x")] = x
    bits, _ = chain.judge(columns)
    assert chain.boost_mv(columns, bits, stage) == pytest.approx(750.0, abs=1e-6)


# ==================================================================
# Whole report and bad input
# ==================================================================

def test_pattern_report_of_a_clean_chain(tmp_path):
    path = tmp_path / "chain.dat"
    columns = synthetic(step=0.05e-9)
    columns[chain.STAGES[1].column("x")] = np.full_like(columns["time"], 1.0)
    write_wrdata(path, columns, chain.pattern_columns())
    found = dict(re.findall(r"(?m)^(\w+) = (\S+)$", "\n".join(chain.pattern_report(path))))
    assert float(found["errors"]) == 0
    assert float(found["swing_pct"]) == pytest.approx(100.0)
    assert float(found["recovery_periods"]) == chain.LATENCY
    assert 179.9 < float(found["lag_min_deg"]) <= float(found["lag_max_deg"]) < 180.1


def test_missing_waveform_file_fails_with_its_name(tmp_path, capsys):
    path = tmp_path / "chain.dat"
    assert chain.main(["pattern", "--data", str(path)]) == 2
    assert str(path) in capsys.readouterr().err


def test_missing_column_fails_with_the_file_named(tmp_path):
    path = tmp_path / "chain.dat"
    columns = synthetic(step=0.1e-9)
    write_wrdata(path, columns, chain.pattern_columns()[:-1])
    with pytest.raises(ChainError, match=re.escape(f"{path}: no column i(vj4)")):
        chain.pattern_report(path)


@pytest.mark.parametrize("damage, message", [
    (lambda lines: lines[:2] + ["1e-9 abc"] + lines[3:], "not a row of numbers"),
    (lambda lines: lines[:2] + [lines[2].rsplit(" ", 1)[0]] + lines[3:], "finite values"),
    (lambda lines: lines[:2] + [lines[2].replace(lines[2].split()[1], "nan", 1)] + lines[3:], "finite values"),
    (lambda lines: lines[1:], "does not name the vectors"),
    (lambda lines: lines[:3], "too few rows"),
    (lambda lines: [lines[0], lines[2], lines[1]] + lines[3:], "time runs backwards"),
    (lambda lines: ["", "# nothing"], "empty waveform file"),
])
def test_garbled_waveform_fails_with_the_file_named(tmp_path, damage, message):
    path = tmp_path / "chain.dat"
    columns = synthetic(step=0.1e-9)
    write_wrdata(path, columns, chain.pattern_columns())
    path.write_text("\n".join(damage(path.read_text().splitlines())) + "\n")
    with pytest.raises(ChainError, match=re.escape(str(path))) as error:
        chain.pattern_report(path)
    assert message in str(error.value)


def test_short_run_fails_with_the_file_named(tmp_path):
    path = tmp_path / "chain.dat"
    columns = synthetic(step=0.1e-9)
    keep = columns["time"] < 40 * chain.PERIOD
    write_wrdata(path, {name: value[keep] if name != "file" else value for name, value in columns.items()},
                 chain.pattern_columns())
    with pytest.raises(ChainError, match=re.escape(f"{path}: the run ends")):
        chain.pattern_report(path)


# ==================================================================
# Period of the run
# ==================================================================

@pytest.fixture(autouse=True)
def no_signoff_period(monkeypatch):
    monkeypatch.delenv("SIGNOFF_PERIOD", raising=False)


def figures(lines):
    return dict(re.findall(r"(?m)^(\w+) = (\S+)$", "\n".join(lines)))


@pytest.mark.parametrize("period, step", [(10e-9, 0.05e-9), (100e-9, 0.5e-9)])
def test_period_read_from_phi1(period, step):
    columns = synthetic(run=replace(chain.RUN, period=period), step=step)
    assert chain.phase_period(columns) == period


# 1 uA into every judged stage throughout, on phases at 1.8 V for a quarter
# of each period on average: 4.5 fJ a period at 10 ns and 45 fJ at 100 ns
@pytest.mark.parametrize("period, step, energy", [(10e-9, 0.05e-9, 4.5), (100e-9, 0.5e-9, 45.0)])
def test_report_judges_at_the_period_of_its_file(tmp_path, period, step, energy):
    path = tmp_path / "chain.dat"
    columns = synthetic(run=replace(chain.RUN, period=period), step=step,
                        wrong={(4, chain.FLUSH_PERIODS + 3)})
    for stage in chain.STAGES[1:]:
        columns[f"i({stage.meter})"] = np.full_like(columns["time"], 1e-6)
    write_wrdata(path, columns, chain.pattern_columns())
    found = figures(chain.pattern_report(path))
    assert float(found["errors"]) == 1
    assert 179.9 < float(found["lag_min_deg"]) <= float(found["lag_max_deg"]) < 180.1
    assert float(found["phase_delay_ps"]) == pytest.approx(DELAY * 1e12, abs=0.5)
    assert float(found["energy_fj"]) == pytest.approx(energy, rel=1e-5)


def test_report_of_a_slow_run_at_the_fast_period_fails(tmp_path):
    path = tmp_path / "chain.dat"
    write_wrdata(path, synthetic(run=replace(chain.RUN, period=100e-9), step=0.5e-9), chain.pattern_columns())
    with pytest.raises(ChainError, match="does not pulse"):
        chain.pattern_report(path, chain.RUN)


def one_pulse_columns(pulses):
    columns = synthetic(step=0.1e-9)
    time = columns["time"]
    columns["v(phi1)"] = sum((pulse(time, period * chain.PERIOD, 0.0, VDD, chain.PERIOD) for period in range(pulses)),
                             np.zeros_like(time))
    return columns


def test_phi1_rising_twice_gives_the_period():
    assert chain.phase_period(one_pulse_columns(2)) == chain.PERIOD


@pytest.mark.parametrize("pulses", [0, 1])
def test_phi1_rising_fewer_than_twice_fails_with_the_file_named(tmp_path, capsys, pulses):
    path = tmp_path / "chain.dat"
    write_wrdata(path, one_pulse_columns(pulses), chain.pattern_columns())
    assert chain.main(["pattern", "--data", str(path)]) == 2
    error = capsys.readouterr().err
    assert f"{path}: v(phi1) rises through its midpoint {pulses} times" in error


def test_uneven_phi1_fails_with_the_file_named():
    columns = synthetic(step=0.05e-9)
    # one pulse of phi1 moved 0.2 ns late, 2% of the period
    time = columns["time"]
    columns["v(phi1)"] = columns["v(phi1)"] - pulse(time, 20 * chain.PERIOD, 0.0, VDD, chain.PERIOD) \
        + pulse(time, 20 * chain.PERIOD + 0.2e-9, 0.0, VDD, chain.PERIOD)
    with pytest.raises(ChainError, match="synthetic: v\\(phi1\\) rises at intervals"):
        chain.phase_period(columns)


@pytest.mark.parametrize("given", ["100n", "100.05n", "99.95n", "1e-7"])
def test_signoff_period_within_tolerance_agrees(monkeypatch, given):
    monkeypatch.setenv("SIGNOFF_PERIOD", given)
    columns = synthetic(run=replace(chain.RUN, period=100e-9), step=0.5e-9)
    assert chain.phase_period(columns) == 100e-9


@pytest.mark.parametrize("given", ["100.2n", "99.8n", "10n"])
def test_signoff_period_just_past_tolerance_fails(monkeypatch, given):
    monkeypatch.setenv("SIGNOFF_PERIOD", given)
    columns = synthetic(run=replace(chain.RUN, period=100e-9), step=0.5e-9)
    with pytest.raises(ChainError, match=f"synthetic: the run's period is 1e-07 s, not SIGNOFF_PERIOD {given}"):
        chain.phase_period(columns)


@pytest.mark.parametrize("given", ["fast", "0", "-10n", ""])
def test_garbled_signoff_period_fails(monkeypatch, given):
    monkeypatch.setenv("SIGNOFF_PERIOD", given)
    with pytest.raises(ChainError, match="SIGNOFF_PERIOD is '.*', not a time"):
        chain.phase_period(synthetic(step=0.1e-9))


def test_run_of_another_period_fails():
    columns = synthetic(run=replace(chain.RUN, period=12e-9, flush=10, tail=0))
    with pytest.raises(ChainError, match="does not pulse"):
        chain.judge(columns)


# ==================================================================
# Constant-data report
# ==================================================================

def constant_columns(step=0.05e-9, x=2.1, y=0.3, charged="x", period=chain.PERIOD):
    run = replace(chain.RUN, period=period)
    time = np.arange(0.0, 6 * run.period + step / 2, step)
    columns = {name: np.zeros_like(time) for name in chain.constant_columns()}
    columns["time"] = time
    columns["v(phi1)"] = sum(pulse(time, n * run.period, 0.0, VDD, run.period) for n in range(6))
    columns[chain.CONSTANT.column("x")] = np.full_like(time, x)
    columns[chain.CONSTANT.column("y")] = np.full_like(time, y)
    columns[chain.CHARGED] = columns[chain.CONSTANT.column(charged)]
    return columns


def check_columns(drift_mv, level=1.35, periods=205, step=0.5e-9):
    """A check run: phi1 pulsing and the charged node drifting by drift_mv over the check window."""
    run = chain.RUN
    time = np.arange(0.0, periods * run.period + step / 2, step)
    first, last = chain.CHECK_WINDOW
    slope = 1e-3 * drift_mv / ((last - first) * run.period)
    return {"time": time,
            "v(phi1)": sum(pulse(time, n * run.period, 0.0, VDD, run.period) for n in range(periods)),
            chain.CHARGED: level + slope * (time - first * run.period)}


def write_checks(folder, above=-1.0, below=1.0, **options):
    for name, drift in (("above", above), ("below", below)):
        write_wrdata(Path(folder) / f"{name}.dat", check_columns(drift, **options), ["v(phi1)", chain.CHARGED])


def constant_figures(path):
    write_checks(path.parent)
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$",
                                                             "\n".join(chain.constant_report(path)))}


def test_check_drift_is_the_change_over_the_window(tmp_path):
    # a node that climbs 0.8 mV in 200 periods, taken 0.5 ns before phi1 rises
    write_checks(tmp_path, above=-0.8, below=0.8)
    assert chain.drift_mv(tmp_path / "below.dat") == pytest.approx(0.8, rel=1e-6)
    assert chain.drift_mv(tmp_path / "above.dat") == pytest.approx(-0.8, rel=1e-6)


def test_settled_check_prints_both_drifts(tmp_path):
    write_checks(tmp_path, above=-0.5, below=2.0)
    found = dict(re.findall(r"(?m)^(\w+) = (\S+)$", "\n".join(chain.settled_check(tmp_path))))
    assert float(found["drift_above_mv"]) == pytest.approx(-0.5, rel=1e-6)
    assert float(found["drift_below_mv"]) == pytest.approx(2.0, rel=1e-6)


@pytest.mark.parametrize("above, below, name", [
    (0.9, 1.0, "above"),     # the node still rises from above: the settled level lies higher
    (-1.0, -0.5, "below"),   # it falls from below: the settled level lies lower
    (-1.0, 0.399, "below"),  # a rise just under the margin from below
    (0.401, 1.0, "above"),   # just past the margin from above
])
def test_settled_check_with_a_wrong_drift_fails(tmp_path, above, below, name):
    write_checks(tmp_path, above=above, below=below)
    with pytest.raises(ChainError, match=re.escape(f"{tmp_path / (name + '.dat')}: from 30 mV {name}")):
        chain.settled_check(tmp_path)


@pytest.mark.parametrize("above, below", [(0.399, 0.401), (-0.5, 0.401), (0.1, 2.0)])
def test_settled_check_just_inside_the_margin_passes(tmp_path, above, below):
    # a node at rest from above, as buf_2's X is, passes like one that falls back
    write_checks(tmp_path, above=above, below=below)
    assert len(chain.settled_check(tmp_path)) == 2


def test_deck_bisects_on_the_margin_of_the_check():
    deck = (ROOT / "benches" / "chain_constant.sp").read_text()
    margin = re.findall(r"(?m)^\s*if last - first > (\S+)m$", deck)
    assert [float(value) for value in margin] == [chain.RISE_MV * 100 / (chain.CHECK_WINDOW[1] - chain.CHECK_WINDOW[0])]
    assert re.findall(r"at=(\S+)n", deck)[:2] == ["29.5", "1029.5"]
    assert ["above.dat", "below.dat"] == re.findall(r"(?m)^wrdata (\w+\.dat) v\(phi1\) charged$", deck)


def test_settled_check_needs_both_runs(tmp_path):
    write_checks(tmp_path)
    (tmp_path / "below.dat").unlink()
    with pytest.raises(ChainError, match=re.escape(f"{tmp_path / 'below.dat'}: no waveform file")):
        chain.settled_check(tmp_path)


def test_settled_check_of_a_short_run_fails(tmp_path):
    write_checks(tmp_path, periods=150)
    with pytest.raises(ChainError, match="the run ends at"):
        chain.settled_check(tmp_path)


def test_settled_check_of_a_garbled_run_fails(tmp_path):
    write_checks(tmp_path)
    path = tmp_path / "above.dat"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace(lines[40].split()[1], "1.2.3", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ChainError, match=re.escape(str(path))):
        chain.settled_check(tmp_path)


@pytest.mark.parametrize("x, y", [(2.1, 1.9), (1.9, 2.1)])
def test_constant_report_takes_the_largest(tmp_path, x, y):
    path = tmp_path / "constant.dat"
    write_wrdata(path, constant_columns(x=x, y=y), chain.constant_columns())
    found = constant_figures(path)
    assert found["oxide_max_v"] == pytest.approx(2.1)
    assert found["peak_v"] == pytest.approx(x)


@pytest.mark.parametrize("charged, peak", [("x", 1.7), ("y", 0.4)])
def test_constant_report_peak_is_the_charged_node(tmp_path, charged, peak):
    path = tmp_path / "constant.dat"
    write_wrdata(path, constant_columns(x=1.7, y=0.4, charged=charged), chain.constant_columns())
    assert constant_figures(path)["peak_v"] == pytest.approx(peak)


def test_constant_oxide_just_over_limit(tmp_path):
    bar = LIMITS["oxide_max_v"]["max"]
    path = tmp_path / "constant.dat"
    write_wrdata(path, constant_columns(x=bar + 0.005, y=0.0), chain.constant_columns())
    assert constant_figures(path)["oxide_max_v"] > bar


@pytest.mark.parametrize("deck, cell", [("chain_oxide_constant.sp", "lowtide__cpal_buf_1"),
                                        ("chain_oxide_constant_2.sp", "lowtide__cpal_buf_2")])
def test_constant_decks_place_each_drive(deck, cell):
    text = (ROOT / "benches" / deck).read_text()
    assert re.findall(r"(?m)^xdut .* (\S+)$", text) == [cell]
    assert ".include chain_constant.sp" in text


def test_braces_in_b_sources_hold_one_name():
    # ngspice reads braces in a B source as parentheses, so {1 - constant} * v(n)
    # would be 1 - constant * v(n)
    for deck in sorted((ROOT / "benches").glob("*.sp")):
        for line in deck.read_text().splitlines():
            if re.match(r"(?i)^b\w+ ", line):
                for inside in re.findall(r"\{([^}]*)\}", line):
                    assert re.fullmatch(r"\s*\w+\s*", inside), f"{deck.name}: {line}"


def test_constant_report_at_another_period_fails_with_the_file_named(tmp_path):
    path = tmp_path / "constant.dat"
    write_wrdata(path, constant_columns(step=0.5e-9, period=100e-9), chain.constant_columns())
    with pytest.raises(ChainError, match=re.escape(f"{path}: phi1 runs at a period of 1e-07 s")):
        chain.constant_report(path)


def test_constant_report_needs_its_file(tmp_path):
    path = tmp_path / "constant.dat"
    with pytest.raises(ChainError, match=re.escape(f"{path}: no waveform file")):
        chain.constant_report(path)


def test_report_without_a_waveform_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert chain.main(["pattern"]) == 2
    assert "give --data or set SIGNOFF_DIR" in capsys.readouterr().err


def test_report_reads_the_run_folder(tmp_path, monkeypatch, capsys):
    write_wrdata(tmp_path / "constant.dat", constant_columns(), chain.constant_columns())
    write_checks(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert chain.main(["constant"]) == 0
    assert re.search(r"(?m)^oxide_max_v = 2\.1$", capsys.readouterr().out)
