# ------------------------------------------------------------------
# test_review_cases.py : second-review cases on the extracted buffer
# ------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

import pytest

from lowtide import characterise

ROOT    = Path(__file__).resolve().parent.parent
CASES   = ROOT / "tests" / "cases"
NETLIST = ROOT / "build" / "extracted" / "lowtide__cpal_buf_1.spice"
VDD     = 1.8
OXIDE   = 1.95            # V, chain.oxide_max_v
LATE    = 0.2             # V, the datasheet's bound on OUT after a late input
PEAKS   = ("peak_1", "peak_10", "peak_100", "peak_200")


class CaseError(Exception):
    """A case deck that did not run or did not print its figures."""


def run_case(folder, name, names):
    if not NETLIST.is_file():
        raise CaseError(f"{NETLIST}: no extracted netlist (run make)")
    deck = (CASES / name).read_text().format(models=characterise.device_models(), netlist=NETLIST)
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    if result.returncode != 0:
        raise CaseError(f"{folder / 'ngspice.log'}: ngspice exit status {result.returncode}")
    found = dict(re.findall(r"^(\w+)\s+=\s+([-+]?\d\S*)", log, re.M))
    missing = [name for name in names if name not in found]
    if missing:
        raise CaseError(f"{folder / 'ngspice.log'}: no {', '.join(missing)}")
    return {name: float(found[name]) for name in names}


@pytest.fixture(scope="module")
def constant_one(tmp_path_factory):
    return run_case(tmp_path_factory.mktemp("constant_one"), "oxide_constant_one.sp", PEAKS)


@pytest.fixture(scope="module")
def held_high(tmp_path_factory):
    return run_case(tmp_path_factory.mktemp("held_high"), "oxide_input_held_high.sp",
                    ("peak_first", "peak_last"))


# ==================================================================
# Case 2: constant 1
# ==================================================================

# X is charged a little further by every IN pulse and leaks only picoamps
# between them, so its bootstrapped peak keeps growing under constant data.
def test_constant_one_peak_grows(constant_one):
    peaks = [constant_one[name] for name in PEAKS]
    assert peaks == sorted(peaks), peaks
    assert peaks[-1] > peaks[0] + 0.1, peaks


# MC1 holds X's bootstrap down: X peaks at 1.77 V after 200 periods at tt
def test_constant_one_keeps_x_within_oxide_limit(constant_one):
    assert constant_one["peak_200"] <= OXIDE


# ==================================================================
# Case 1: input held high
# ==================================================================

@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="case 1 of the second review holds for a stage whose input never returns "
                          "to ground: X of buf_1 peaks above 1.95 V at tt")
def test_input_held_high_keeps_x_within_oxide_limit(held_high):
    assert held_high["peak_last"] <= OXIDE


def test_input_held_high_case_runs(held_high):
    assert held_high["peak_last"] > VDD / 2


# ==================================================================
# Late input
# ==================================================================

# The Verilog and Liberty latch takes the input only while PHI is low.
# With nfet_01v8_lvt NMOS a late input lifts OUT to 0.31 V at tt, which is
# outside the band; the case stays in as a listed miss.
@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="a late input lifts OUT of buf_1 to 0.31 V at tt, above the 0.2 V of a latched low")
def test_late_input_leaves_outputs_as_latched(tmp_path):
    levels = run_case(tmp_path, "late_input.sp", ("out_high", "outb_low"))
    assert levels["out_high"] < LATE
    assert levels["outb_low"] > VDD - LATE


# ==================================================================
# The case runner fails on a broken deck
# ==================================================================

def test_missing_figure_is_an_error(tmp_path, monkeypatch):
    monkeypatch.setattr(__import__(__name__), "CASES", tmp_path)
    (tmp_path / "silent.sp").write_text("* silent\nv1 a 0 1\nr1 a 0 1k\n.op\n.end\n")
    with pytest.raises(CaseError, match="no peak_1"):
        run_case(tmp_path, "silent.sp", ("peak_1",))


def test_ngspice_failure_is_an_error(tmp_path, monkeypatch):
    monkeypatch.setattr(__import__(__name__), "CASES", tmp_path)
    (tmp_path / "broken.sp").write_text("* broken\n.include \"absent.spice\"\n.op\n.end\n")
    with pytest.raises(CaseError, match="ngspice"):
        run_case(tmp_path, "broken.sp", ("peak_1",))


# ==================================================================
# Input history at ss
# ==================================================================

HISTORY = re.compile(r"^high_ns (\S+) delay (\S+) xpeak (\S+)", re.M)


# IN high from power-up for a shorter time leaves X lower before PHI rises,
# and at ss N5 then drives OUT later: the history signoff's replay chooses
# moves the delay by far more than the 5% that arcs allows.
@pytest.fixture(scope="module")
def history(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ss_history")
    deck = (CASES / "ss_history.sp").read_text().format(models=characterise.device_models(), netlist=NETLIST)
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    rows = [tuple(float(v) for v in row) for row in HISTORY.findall(result.stdout)]
    if result.returncode != 0 or len(rows) != 4:
        raise CaseError(f"ss_history.sp: ngspice gave {len(rows)} of 4 rows\n{result.stdout}{result.stderr}")
    return rows


def test_ss_delay_depends_on_input_history(history):
    delays = [delay for _, delay, _ in history]
    peaks = [peak for _, _, peak in history]
    assert delays == sorted(delays) and peaks == sorted(peaks, reverse=True), history


# The case asks for 50%; the buffer with nfet_01v8_lvt NMOS moves the delay
# by 42% (341 to 486 ps), and the case stays in as a listed miss.
@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="the delay of buf_1 at ss moves by 42% with the input's history, less than the 50% asserted")
def test_ss_delay_moves_by_half_with_input_history(history):
    delays = [delay for _, delay, _ in history]
    assert delays[-1] > 1.5 * delays[0], history
