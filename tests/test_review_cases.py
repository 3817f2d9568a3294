# ------------------------------------------------------------------
# test_review_cases.py : second-review cases on the extracted buffer
# ------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from lowtide.views import ngspice

ROOT    = Path(__file__).resolve().parent.parent
CASES   = ROOT / "tests" / "cases"
NETLIST = ROOT / "build" / "extracted" / "lowtide__cpal_buf_1.spice"
VDD     = 1.8
OXIDE   = 1.95            # V, chain.oxide_max_v
LATE    = 0.2             # V, the datasheet's bound on OUT after a late input


class CaseError(Exception):
    """A case deck that did not run or did not print its figures."""


def run_case(folder, name, process):
    """Run the case deck name at process in folder and return its log."""
    if not NETLIST.is_file():
        raise CaseError(f"{NETLIST}: no extracted netlist (run make)")
    try:
        models = "\n".join(ngspice.models(process))
        deck = (CASES / name).read_text().format(models=models, netlist=NETLIST)
        return ngspice.run(folder, deck)
    except ngspice.NgspiceError as error:
        raise CaseError(error.args[0]) from None


def case_figures(folder, name, process, names):
    log = run_case(folder, name, process)
    try:
        return ngspice.figures(log, names)
    except ngspice.NgspiceError as error:
        raise CaseError(error.args[0]) from None


@pytest.fixture(scope="module")
def held_high(tmp_path_factory):
    return case_figures(tmp_path_factory.mktemp("held_high"), "oxide_input_held_high.sp", "tt",
                        ("peak_first", "peak_last"))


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
    levels = case_figures(tmp_path, "late_input.sp", "tt", ("out_high", "outb_low"))
    assert levels["out_high"] < LATE
    assert levels["outb_low"] > VDD - LATE


# ==================================================================
# The case runner fails on a broken deck
# ==================================================================

def test_missing_figure_is_an_error(tmp_path, monkeypatch):
    monkeypatch.setattr(__import__(__name__), "CASES", tmp_path)
    (tmp_path / "silent.sp").write_text("* silent\nv1 a 0 1\nr1 a 0 1k\n.op\n.end\n")
    with pytest.raises(CaseError, match=re.escape(str(tmp_path / "ngspice.log")) + ": no peak_1"):
        case_figures(tmp_path, "silent.sp", "tt", ("peak_1",))


def test_ngspice_failure_is_an_error(tmp_path, monkeypatch):
    monkeypatch.setattr(__import__(__name__), "CASES", tmp_path)
    (tmp_path / "broken.sp").write_text("* broken\n.include \"absent.spice\"\n.op\n.end\n")
    with pytest.raises(CaseError, match=re.escape(str(tmp_path / "ngspice.log")) + ": ngspice failed"):
        case_figures(tmp_path, "broken.sp", "tt", ("peak_1",))


def test_unknown_process_is_an_error(tmp_path):
    with pytest.raises(CaseError, match="no section nokit"):
        run_case(tmp_path, "late_input.sp", "nokit")


# ==================================================================
# Input history at ss
# ==================================================================

HISTORY = re.compile(r"^high_ns (\S+) delay (\S+) xpeak (\S+)", re.M)


# IN high from power-up for a shorter time leaves X lower before PHI rises,
# and at ss N5 then drives OUT later: the history signoff's replay chooses
# moves the delay by far more than the 5% that arcs allows.
@pytest.fixture(scope="module")
def history(tmp_path_factory):
    log = run_case(tmp_path_factory.mktemp("ss_history"), "ss_history.sp", "ss")
    rows = [tuple(float(v) for v in row) for row in HISTORY.findall(log.read_text())]
    if len(rows) != 4:
        raise CaseError(f"{log}: {len(rows)} of 4 history rows")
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
