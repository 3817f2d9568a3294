# ------------------------------------------------------------------
# test_block.py : gate-level simulation of lowtide_shift
# ------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parent.parent
BENCH   = ROOT / "tests" / "cases" / "lowtide_shift_tb.v"
SOURCE  = ROOT / "block" / "lowtide_shift.v"
ROUTED  = ROOT / "build" / "block" / "lowtide_shift_routed.v"
MODELS  = sorted((ROOT / "verilog").glob("*.v"))


def simulate(netlist, folder):
    assert shutil.which("iverilog"), "iverilog is not on PATH; .ci/run installs it"
    assert netlist.is_file(), f"{netlist}: no netlist; make block writes the routed one"
    binary = folder / "bench.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(BENCH), str(netlist),
                               *map(str, MODELS)], capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=folder)
    lines = [line for line in result.stdout.splitlines() if line.startswith(("PASS", "FAIL"))]
    assert len(lines) == 1, result.stdout[-2000:]
    return lines[0], result.stdout


def test_source_netlist_shifts_half_a_period_per_stage(tmp_path):
    verdict, output = simulate(SOURCE, tmp_path)
    assert verdict.startswith("PASS"), output[-2000:]


def test_routed_netlist_shifts_half_a_period_per_stage(tmp_path):
    verdict, output = simulate(ROUTED, tmp_path)
    assert verdict.startswith("PASS"), output[-2000:]


def broken(folder, old, new):
    text = SOURCE.read_text()
    assert old in text
    path = folder / "lowtide_shift.v"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new", [
    (".IN(q7),   .INb(q7b)", ".IN(q7b),  .INb(q7)"),
    (".IN(q8),   .INb(q8b),   .PHI(phi1)", ".IN(q6),   .INb(q6b),   .PHI(phi1)"),
], ids=["swapped-pair", "two-stages-skipped"])
def test_bench_fails_a_broken_chain(tmp_path, old, new):
    verdict, _ = simulate(broken(tmp_path, old, new), tmp_path)
    assert verdict.startswith("FAIL")


# Stage 9 on phi1 fed from stage 7, also on phi1, cannot evaluate in the
# circuit, because its input pulses only while its own phase is high. The
# Verilog model takes it all the same: the input falls 0.27 ns after PHI
# (the specify delay), inside the latch's window (IN | INb) & !PHI, and the
# chain keeps its total latency.
@pytest.mark.xfail(strict=True, reason="the CPAL model latches an input of its own phase as it falls after PHI")
def test_bench_fails_a_stage_fed_from_its_own_phase(tmp_path):
    path = broken(tmp_path, ".IN(q8),   .INb(q8b),   .PHI(phi1)", ".IN(q7),   .INb(q7b),   .PHI(phi1)")
    verdict, _ = simulate(path, tmp_path)
    assert verdict.startswith("FAIL")
