# ------------------------------------------------------------------
# test_hdchain.py : kit inverter chain bench and its stimulus
# ------------------------------------------------------------------

import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from lowtide.benches import adiabatic, chain, hdchain, pattern
from lowtide.benches.adiabatic import ModelFigures
from lowtide.benches.hdchain import HdchainError
from lowtide.benches.pattern import PatternError

ROOT     = Path(__file__).resolve().parent.parent
CASES    = ROOT / "tests" / "cases"
DECK     = ROOT / "benches" / "hdchain.sp"
INVERTER = CASES / "hdchain_inv.spice"
OUTPUTS  = CASES / "hdchain_outputs.dat"
LOG      = CASES / "hdchain_log.txt"
VDD      = 1.8
FF       = 1e-15


# ==================================================================
# Pattern and flush
# ==================================================================

def test_pattern_holds_every_run_up_to_four_and_none_longer():
    assert len(pattern.PATTERN) == 32
    found = set(pattern.runs(pattern.PATTERN))
    assert {(bit, length) for bit in (0, 1) for length in range(1, 5)} <= found
    assert max(length for _, length in found) == 4


def test_flush_alternates_for_twelve_periods():
    assert pattern.FLUSH == (1, 0) * 6
    assert pattern.sequence() == pattern.FLUSH + pattern.PATTERN


def test_runs_and_changes_of_a_short_pattern():
    assert pattern.runs((1, 1, 0, 1)) == [(1, 2), (0, 1), (1, 1)]
    assert pattern.changes((1, 1, 0, 1), previous=0) == 3
    assert pattern.changes((1, 1, 0, 1), previous=1) == 2


def test_sequence_of_a_short_flush_pattern_and_tail():
    assert pattern.sequence(2, "01", 1) == (1, 0, 0, 1, 0)
    assert pattern.sequence(3, (1,), 0) == (1, 0, 1, 1)
    assert pattern.sequence(0, "", 0) == ()


@pytest.mark.parametrize("arguments", [(2, "012", 0), (2, "1x", 0), (2, (1, 2), 0), (-1, "1", 0), (2, "1", -1)])
def test_sequence_of_other_than_bits_fails(arguments):
    with pytest.raises(PatternError):
        pattern.sequence(*arguments)


def test_edges_of_a_short_pattern():
    assert pattern.edges((1, 1, 0, 1)) == [(2, 1, 0), (3, 0, 1)]
    assert pattern.edges((0, 1)) == [(1, 0, 1)]
    assert pattern.edges((1, 1)) == pattern.edges(()) == []


def test_chain_bench_plays_the_same_flush_and_pattern():
    played = pattern.sequence() + (0,) * chain.TAIL_PERIODS
    assert chain.RUN.bits == "".join(map(str, played))


# ==================================================================
# Generated source of the deck
# ==================================================================

def test_source_of_a_short_pattern():
    assert pattern.pwl_source("vs", "n", (1, 0, 0, 1)) == (
        "vs n 0 pwl(\n"
        "+ 0 {vdd}\n"
        "+ {1*period} {vdd} {1*period+period/8} 0\n"
        "+ {3*period} 0 {3*period+period/8} {vdd}\n"
        "+ )")


def test_deck_source_is_the_generated_one():
    assert pattern.block("vsource", "a0") in DECK.read_text()


def test_source_of_other_than_bits_fails():
    with pytest.raises(PatternError, match="vs"):
        pattern.pwl_source("vs", "n", (1, 2))
    with pytest.raises(PatternError, match="vs"):
        pattern.pwl_source("vs", "n", ())


def test_rewrite_of_missing_or_unmarked_deck_fails_with_its_name(tmp_path):
    missing = tmp_path / "missing.sp"
    with pytest.raises(PatternError, match=str(missing)):
        pattern.rewrite(missing, "vsource", "a0")
    unmarked = tmp_path / "unmarked.sp"
    unmarked.write_text("* unmarked\n.end\n")
    with pytest.raises(PatternError, match=str(unmarked)):
        pattern.rewrite(unmarked, "vsource", "a0")


# ==================================================================
# The deck and the count agree on the stimulus
# ==================================================================

def deck_parameter(name):
    found = re.search(rf"^\.param\s+{name}\s*=\s*(\S+)", DECK.read_text(), re.M)
    assert found, f"{DECK}: no .param {name}"
    return found.group(1)


def test_deck_parameters_are_the_count_ones():
    assert deck_parameter("period") == "10n" and pattern.PERIOD == pytest.approx(10e-9)
    assert deck_parameter("load") == "2f" and pattern.LOAD == pytest.approx(2e-15)
    assert int(deck_parameter("flush")) == pattern.FLUSH_PERIODS
    assert int(deck_parameter("bits")) == len(pattern.PATTERN)
    assert int(deck_parameter("measured")) == len(hdchain.STAGES)


def test_deck_writes_the_outputs_that_the_count_reads():
    text = DECK.read_text()
    written = " ".join((*hdchain.COLUMNS, hdchain.PERIOD))
    assert re.search(rf"^wrdata {hdchain.DATA} " + re.escape(written) + "$", text, re.M)
    assert re.search(r"^vperiod nperiod 0 \{period\}$", text, re.M)
    assert re.search(r"^set wr_singlescale$", text, re.M)
    assert not re.search(r"^set wr_vecnames$", text, re.M)
    for stage in hdchain.STAGES:
        assert re.search(rf"^x{stage} a{stage - 1} 0 0 vstages vstages a{stage} {hdchain.KIT_CELL}$", text, re.M)


def deck_tran(period):
    """Step and stop of the deck's .tran line at period, with the deck's flush and bits."""
    words = re.search(r"^\.tran (.*)$", DECK.read_text(), re.M)[1].split()
    assert len(words) == 2, "a third word would set a start, a fourth a largest step"
    names = {"period": period, "flush": int(deck_parameter("flush")), "bits": int(deck_parameter("bits"))}
    values = []
    for word in words:
        expression = re.fullmatch(r"\{([\w()+*/]+)\}", word)
        assert expression, word
        values.append(eval(expression[1], {"__builtins__": {}}, names))
    return tuple(values)


# the step is also the largest step, being under a fiftieth of the run
@pytest.mark.parametrize("period, expected", [(10e-9, (5e-12, 440e-9)), (100e-9, (50e-12, 4.4e-6))])
def test_deck_tran_scales_with_the_period(period, expected):
    assert deck_tran(period) == pytest.approx(expected, rel=1e-12)


# ==================================================================
# Rises of the measured outputs
# ==================================================================

@pytest.fixture(autouse=True)
def no_signoff_period(monkeypatch):
    monkeypatch.delenv("SIGNOFF_PERIOD", raising=False)


def slowed(path, factor, period=None):
    """The case outputs with every time multiplied by factor, and the period column set to period."""
    period = 10e-9 * factor if period is None else period
    rows = []
    for line in OUTPUTS.read_text().splitlines():
        if line.startswith("#"):
            rows.append(line)
            continue
        words = line.split()
        rows.append(" ".join([f"{float(words[0]) * factor:.10e}", *words[1:-1], f"{period:.10e}"]))
    path.write_text("\n".join(rows) + "\n")
    return path

TIME = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])


def test_rises_in_the_window_only():
    value = np.array([0.0, 1.8, 0.0, 1.8, 0.0, 1.8])
    assert hdchain.rises(TIME, value, 0.9, 0.0, 6.0) == 3
    assert hdchain.rises(TIME, value, 0.9, 1.0, 5.0) == 2     # a rise at the start counts
    assert hdchain.rises(TIME, value, 0.9, 1.5, 5.0) == 1     # one just before it does not
    assert hdchain.rises(TIME, value, 0.9, 1.5, 5.0 + 1e-9) == 2
    assert hdchain.rises(TIME, 1.8 - value, 0.9, 0.0, 6.0) == 2


def test_level_just_missed_is_no_rise():
    value = np.array([0.0, 0.8999, 0.0, 0.9, 0.0, 1.8])
    assert hdchain.rises(TIME, value, 0.9, 0.0, 6.0) == 2


# Rows of the case: a2 and a4 rise at 100 ns (before the window) and at
# 200 ns, a3 and a5 at 125 ns and 300 ns: six rises from 120 to 440 ns.
def test_rises_of_the_case_against_hand_count():
    columns = hdchain.read_outputs(OUTPUTS)
    assert hdchain.count_rises(columns, VDD, 120e-9, 440e-9, OUTPUTS) == 6
    assert hdchain.count_rises(columns, VDD, 90e-9, 440e-9, OUTPUTS) == 8


def test_period_of_the_case():
    assert hdchain.run_period(hdchain.read_outputs(OUTPUTS), OUTPUTS) == 10e-9


# The case at 100 ns counts the same six rises from 1.2 to 4.4 us; a count
# at 10 ns would find none between 120 and 440 ns.
def test_period_of_the_slow_case(tmp_path):
    path = slowed(tmp_path / "hdchain.dat", 10)
    columns = hdchain.read_outputs(path)
    period = hdchain.run_period(columns, path)
    assert period == 100e-9
    start, end = 12 * period, 44 * period
    assert hdchain.count_rises(columns, VDD, start, end, path) == 6
    assert hdchain.count_rises(columns, VDD, 120e-9, 440e-9, path) == 0


def test_period_column_of_two_values_fails_with_its_name(tmp_path):
    path = tmp_path / "hdchain.dat"
    path.write_text(OUTPUTS.read_text().replace("1.0000000000e-08\n", "1.0000000000e-07\n", 1))
    with pytest.raises(HdchainError, match=re.escape(f"{path}: v(nperiod) runs from 1e-08 to 1e-07")):
        hdchain.run_period(hdchain.read_outputs(path), path)


@pytest.mark.parametrize("period", [0.0, -10e-9])
def test_period_that_is_no_time_fails_with_its_name(tmp_path, period):
    path = slowed(tmp_path / "hdchain.dat", 1, period)
    with pytest.raises(HdchainError, match=re.escape(f"{path}: the run's period reads as")):
        hdchain.run_period(hdchain.read_outputs(path), path)


@pytest.mark.parametrize("given, agrees", [("10n", True), ("10.005n", True), ("9.995n", True),
                                           ("10.02n", False), ("9.98n", False), ("100n", False)])
def test_period_against_signoff_period(monkeypatch, given, agrees):
    monkeypatch.setenv("SIGNOFF_PERIOD", given)
    columns = hdchain.read_outputs(OUTPUTS)
    if agrees:
        assert hdchain.run_period(columns, OUTPUTS) == 10e-9
    else:
        with pytest.raises(HdchainError, match=re.escape(f"{OUTPUTS}: the run's period is 1e-08 s, "
                                                         f"not SIGNOFF_PERIOD {given}")):
            hdchain.run_period(columns, OUTPUTS)


def test_run_short_of_the_window_fails_with_its_name():
    columns = hdchain.read_outputs(OUTPUTS)
    with pytest.raises(HdchainError, match=re.escape(f"{OUTPUTS}: the run covers")):
        hdchain.count_rises(columns, VDD, 120e-9, 450e-9, OUTPUTS)


@pytest.mark.parametrize("old, new, message", [
    ("2.0000000000e-07  1.8000000000e+00", "2.0000000000e-07  high", "not a row of numbers"),
    ("3.0000000000e-07  1.8000000000e+00", "3.0000000000e-07", "expected 6 finite values"),
    ("1.2500000000e-07", "0.5000000000e-07", "time runs backwards"),
], ids=["word", "short-row", "backwards"])
def test_garbled_outputs_fail_with_their_name(tmp_path, old, new, message):
    text = OUTPUTS.read_text()
    assert old in text
    garbled = tmp_path / "hdchain.dat"
    garbled.write_text(text.replace(old, new, 1))
    with pytest.raises(HdchainError, match=re.escape(str(garbled)) + ".*" + message):
        hdchain.read_outputs(garbled)


def test_missing_outputs_fail_with_their_name(tmp_path):
    with pytest.raises(HdchainError, match=re.escape(str(tmp_path / "hdchain.dat")) + ": no waveform file"):
        hdchain.read_outputs(tmp_path / "hdchain.dat")


# ==================================================================
# Capacitance count
# ==================================================================

def round_figures(netlist):
    """C_OX 8 fF/um2 (n) and 10 (p), overlap 0.1 fF/um a side, junctions 0.2 fF low and 0.1 fF high."""
    junction = {}
    for device in netlist.devices:
        for side in "ds":
            junction[(device.name, side, "low")] = 0.2 * FF
            junction[(device.name, side, "high")] = 0.1 * FF
    return ModelFigures(cox={"sky130_fd_pr__nfet_01v8": 8e-3, "sky130_fd_pr__pfet_01v8_hvt": 10e-3},
                        overlap={"sky130_fd_pr__nfet_01v8": (1e-10, 1e-10),
                                 "sky130_fd_pr__pfet_01v8_hvt": (1e-10, 1e-10)},
                        vtn=None, junction=junction)


# The case inverter with round model figures:
#   A: gates 0.5 * 0.2 * 8 + 1 * 0.2 * 10 = 2.8 fF, overlap (0.5 + 1) * 0.2 = 0.3 fF,
#      wiring 0.1 + 0.05 = 0.15 fF                                   3.25 fF
#   Y: drains 0.15 + 0.05 (n) and 0.15 + 0.1 (p), wiring 0.25 fF      0.70 fF
#   stage load with 2 fF                                              5.95 fF
#   32 rises in 4 stages * 32 periods: 32 * 5.95 fF * 3.24 V2 / 128 = 4.8195 fJ
def test_count_of_the_case_inverter_against_hand_calculation():
    netlist = adiabatic.read_netlist(INVERTER, hdchain.KIT_CELL)
    load = hdchain.stage_load(netlist, round_figures(netlist), pattern.LOAD)
    assert load == pytest.approx(5.95 * FF, rel=1e-12)
    assert hdchain.counted_energy(32, load, VDD, 4, 32) == pytest.approx(4.8195 * FF, rel=1e-12)


# The kit writes sizes in u of metres (w=500000u is 0.5 um).
def test_kit_sizes_count_as_the_case(tmp_path):
    kit = tmp_path / "kit.spice"
    kit.write_text(INVERTER.read_text().replace("w=0.5 l=0.2", "w=500000u l=200000u")
                                       .replace("w=1 l=0.2", "w=1e+06u l=200000u"))
    plain = adiabatic.read_netlist(INVERTER, hdchain.KIT_CELL)
    other = adiabatic.read_netlist(kit, hdchain.KIT_CELL)
    assert hdchain.stage_load(other, round_figures(other), pattern.LOAD) == \
        pytest.approx(hdchain.stage_load(plain, round_figures(plain), pattern.LOAD))


def test_count_over_no_stage_fails():
    with pytest.raises(HdchainError, match="nothing to count"):
        hdchain.counted_energy(32, 5.95 * FF, VDD, 0, 32)


def test_inverter_without_its_output_fails_with_its_name(tmp_path):
    renamed = tmp_path / "inv.spice"
    renamed.write_text(re.sub(r"\bY\b", "Z", INVERTER.read_text()))
    netlist = adiabatic.read_netlist(renamed, hdchain.KIT_CELL)
    with pytest.raises(adiabatic.AdiabaticError, match=re.escape(str(renamed)) + ": net Y is not in"):
        hdchain.stage_load(netlist, round_figures(netlist), pattern.LOAD)


# ==================================================================
# The deck's own energy
# ==================================================================

def test_energy_of_the_case_log():
    assert hdchain.bench_energy(LOG) == 5.0


@pytest.mark.parametrize("old, new, message", [
    ("5.00000e+00", "failed", "not a number"),
    ("5.00000e+00", "-5.00000e+00", "not positive"),
    ("energy_fj", "energy_pj", "no energy_fj"),
], ids=["word", "negative", "absent"])
def test_garbled_log_fails_with_its_name(tmp_path, old, new, message):
    garbled = tmp_path / "run.log"
    garbled.write_text(LOG.read_text().replace(old, new))
    with pytest.raises(HdchainError, match=re.escape(str(garbled)) + ".*" + message):
        hdchain.bench_energy(garbled)


# ==================================================================
# Post step on the case run folder
# ==================================================================

@pytest.fixture
def run_folder(tmp_path):
    shutil.copy(OUTPUTS, tmp_path / hdchain.DATA)
    shutil.copy(LOG, tmp_path / hdchain.LOG)
    shutil.copy(INVERTER, tmp_path / "cells.spice")
    return tmp_path


def post(folder, monkeypatch):
    for name, value in (("DIR", folder), ("NETLIST", folder / "cells.spice"), ("PROCESS", "tt"),
                        ("VDD", VDD), ("TEMP", 25)):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    return hdchain.main([])


# The models at tt give the case inverter's nets; the figures must add up.
def test_post_step_prints_the_count_beside_the_energy(run_folder, monkeypatch, capsys):
    assert post(run_folder, monkeypatch) == 0
    printed = {name: float(value) for name, value in
               (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    assert set(printed) == {"rises", "c_stage_ff", "counted_fj", "energy_over_count"}
    assert printed["rises"] == 6
    assert 3 < printed["c_stage_ff"] < 10
    assert printed["counted_fj"] == pytest.approx(6 * printed["c_stage_ff"] * VDD ** 2 / 128, rel=1e-3)
    assert printed["energy_over_count"] == pytest.approx(5.0 / printed["counted_fj"], rel=1e-3)


def test_post_step_counts_at_the_period_of_the_run(run_folder, monkeypatch, capsys):
    slowed(run_folder / hdchain.DATA, 10)
    monkeypatch.setenv("SIGNOFF_PERIOD", "100n")
    assert post(run_folder, monkeypatch) == 0
    assert "rises = 6" in capsys.readouterr().out.splitlines()


def test_post_step_names_a_run_at_another_period_than_signoff_set(run_folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_PERIOD", "100n")
    assert post(run_folder, monkeypatch) != 0
    assert f"{run_folder / hdchain.DATA}: the run's period is 1e-08 s" in capsys.readouterr().err


@pytest.mark.parametrize("name", [hdchain.DATA, hdchain.LOG, "cells.spice"])
def test_post_step_names_a_missing_input(run_folder, monkeypatch, capsys, name):
    (run_folder / name).unlink()
    assert post(run_folder, monkeypatch) != 0
    assert str(run_folder / name) in capsys.readouterr().err


def test_post_step_names_a_garbled_netlist(run_folder, monkeypatch, capsys):
    netlist = run_folder / "cells.spice"
    netlist.write_text(INVERTER.read_text().replace("w=0.5 l=0.2", "w=0.5"))
    assert post(run_folder, monkeypatch) != 0
    assert f"{netlist}:3: device X0 has no w or l" in capsys.readouterr().err


def test_post_step_without_a_corner_fails(run_folder, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_PROCESS", raising=False)
    assert hdchain.main(["--dir", str(run_folder), "--netlist", str(run_folder / "cells.spice"),
                         "--vdd", "1.8", "--temp", "25"]) != 0
    assert "SIGNOFF_PROCESS" in capsys.readouterr().err
