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
OXIDE   = 1.95            # V, chain.oxide_max_v


def run_case(folder, name, names=("peak_first", "peak_last")):
    deck = (CASES / name).read_text().format(models=characterise.device_models(), netlist=NETLIST)
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    found = dict(re.findall(r"^(\w+)\s+=\s+([-+]?\d\S*)", log, re.M))
    assert set(names) <= set(found), log
    return {name: float(value) for name, value in found.items()}


# X is charged a little further by every IN pulse and leaks only picoamps
# between them, so its bootstrapped peak keeps growing under constant data.
@pytest.mark.xfail(strict=True, reason="case 2 of the second review holds: X of buf_1 peaks at 1.98 V "
                                       "after 200 periods of constant 1 at tt, across N2's grounded gate")
def test_constant_one_keeps_x_within_oxide_limit(tmp_path):
    peaks = run_case(tmp_path, "oxide_constant_one.sp")
    assert peaks["peak_last"] > peaks["peak_first"]
    assert peaks["peak_last"] <= OXIDE


# With IN held at VDD, N1 settles X near VDD before PHI bootstraps it.
@pytest.mark.xfail(strict=True, reason="case 1 of the second review holds for a stage whose input "
                                       "never returns to ground: X of buf_1 peaks at 2.37 V at tt")
def test_input_held_high_keeps_x_within_oxide_limit(tmp_path):
    peaks = run_case(tmp_path, "oxide_input_held_high.sp")
    assert peaks["peak_last"] <= OXIDE


# The Verilog and Liberty latch takes the input only while PHI is low.
def test_late_input_leaves_outputs_as_latched(tmp_path):
    levels = run_case(tmp_path, "late_input.sp", ("out_high", "outb_low"))
    assert levels["out_high"] < 0.2 * 1.8
    assert levels["outb_low"] > 0.8 * 1.8
