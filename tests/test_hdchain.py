# ------------------------------------------------------------------
# test_hdchain.py : kit inverter chain bench and its stimulus
# ------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

import pytest

from lowtide import adiabatic, pattern
from lowtide.pattern import PatternError

ROOT     = Path(__file__).resolve().parent.parent
DECK     = ROOT / "benches" / "hdchain.sp"
KIT_CELL = "sky130_fd_sc_hd__inv_1"
NETLIST  = ROOT / "build" / "extracted" / f"{KIT_CELL}.spice"
VDD      = 1.8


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
# Energy against the kit cell's capacitances
# ==================================================================

def run_bench(folder):
    """The bench deck with the header that signoff gives it at tt."""
    title, _, body = DECK.read_text().partition("\n")
    header = [f'.lib "{adiabatic.device_models()}" tt', ".temp 25", f".param vdd={VDD:g}",
              f'.include "{NETLIST}"']
    (folder / "deck.sp").write_text("\n".join([title] + header) + "\n" + body)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    found = re.search(r"^energy_fj\s+=\s+([-+]?\d\S*)", log, re.M)
    assert found, log
    return float(found.group(1))


# Rises of the four measured outputs in the 32 pattern periods. Stage k
# inverts the source k times, so stages 2 and 4 rise where the source
# rises (8 times after the flush's last 0) and stages 3 and 5 where it
# falls (8 times): 32 rises in 4 * 32 stage periods. Each rise draws
# C VDD^2 from the supply, with C the output net, the next input net and
# the 2 fF load; short-circuit current and the Miller charge of A to Y
# come on top, so the bench lies a little above this count.
def test_energy_against_capacitance_count(tmp_path):
    simulated = run_bench(tmp_path)

    netlist = adiabatic.read_netlist(NETLIST, KIT_CELL)
    corner = adiabatic.Corner("tt", VDD, 25)
    figures = adiabatic.model_figures(netlist, corner, tmp_path / "models", threshold=False)
    load = (adiabatic.net_capacitance(netlist, "Y", figures) + adiabatic.net_capacitance(netlist, "A", figures)
            + pattern.LOAD)
    bits = pattern.sequence()
    rises = sum(1 for stage in (2, 3, 4, 5) for k in range(pattern.FLUSH_PERIODS, len(bits))
                if bits[k] ^ stage % 2 and not bits[k - 1] ^ stage % 2)
    assert rises == 32
    counted = rises / (4 * len(pattern.PATTERN)) * load * VDD ** 2 * 1e15

    assert simulated == pytest.approx(counted, rel=0.2)
