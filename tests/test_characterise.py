# ------------------------------------------------------------------
# test_characterise.py : characteriser measurements and bad input
# ------------------------------------------------------------------

import re
from pathlib import Path

import numpy as np
import pytest

from lowtide.layout import cells

from lowtide.views import characterise, liberty
from lowtide.views.characterise import CharacteriseError, Job
from lowtide.views.measure import MeasureError

HEAVIEST  = characterise.PHASE_LOADS[-1]
ROOT      = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted"
CORNERS   = {"tt": liberty.Corner("tt", "tt", 1.8, 25.0),
             "ss": liberty.Corner("ss", "ss", 1.6, 100.0)}


# ==================================================================
# Missing netlist and unknown cell
# ==================================================================

def test_missing_netlist_is_named(tmp_path):
    path = tmp_path / "absent.spice"
    with pytest.raises(CharacteriseError, match=re.escape(str(path)) + ": no extracted netlist"):
        characterise.subckt_ports(path, "lowtide__inv_1")


def test_plan_names_missing_netlist(tmp_path):
    path = tmp_path / "absent" / "lowtide__inv_1.spice"
    with pytest.raises(CharacteriseError, match=re.escape(str(path))):
        characterise.plan(["lowtide__inv_1"], tmp_path / "absent", tmp_path / "runs")


def test_netlist_without_cell_is_named(tmp_path):
    path = tmp_path / "lowtide__inv_1.spice"
    path.write_text(".subckt lowtide__buf_1 A VGND VNB VPB VPWR X\n.ends\n")
    with pytest.raises(CharacteriseError, match=re.escape(str(path)) + ": no .subckt lowtide__inv_1"):
        characterise.subckt_ports(path, "lowtide__inv_1")


def test_ports_of_a_continued_header_leave_out_its_parameters(tmp_path):
    path = tmp_path / "lowtide__inv_1.spice"
    path.write_text("* Magic\n.SUBCKT lowtide__inv_1 A VGND\n  + VNB VPB $ body\n+ VPWR Y params: m=1\n.ENDS\n")
    assert characterise.subckt_ports(path, "lowtide__inv_1") == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]


def test_garbled_netlist_is_named(tmp_path):
    path = tmp_path / "lowtide__inv_1.spice"
    path.write_text(".subckt lowtide__inv_1 A VGND VNB VPB VPWR Y\nX0 Y A VGND VNB nfet w={0.5\n.ends\n")
    with pytest.raises(CharacteriseError, match=re.escape(str(path)) + ":2: a quote or brace is never closed"):
        characterise.subckt_ports(path, "lowtide__inv_1")


def test_main_reports_missing_netlist(tmp_path, capsys):
    argv = ["lowtide__inv_1", "--netlists", str(tmp_path / "absent"),
            "--runs", str(tmp_path / "runs"), "--out", str(tmp_path / "lib")]
    assert characterise.main(argv) == 2
    assert str(tmp_path / "absent" / "lowtide__inv_1.spice") in capsys.readouterr().err
    assert not (tmp_path / "lib").exists()


def test_unknown_cell_is_named(tmp_path):
    with pytest.raises(CharacteriseError, match="unknown cell lowtide__nand_9"):
        characterise.plan(["lowtide__nand_9"], EXTRACTED, tmp_path / "runs")


# ==================================================================
# ngspice errors
# ==================================================================

@pytest.mark.parametrize("body", [
    '.include "absent.spice"\nv1 a 0 1\nr1 a 0 1k\n',
    "v1 a 0 1\nm1 a a 0 0 nomodel w=1u l=1u\n",
], ids=["missing-include", "unknown-model"])
def test_ngspice_error_names_log(tmp_path, body):
    log = tmp_path / "ngspice.log"
    with pytest.raises(CharacteriseError, match=re.escape(str(log)) + ": ngspice failed"):
        characterise.run_ngspice(tmp_path, f"* rejected deck\n{body}.op\n.end\n")


# ==================================================================
# Garbled run output
# ==================================================================

def inverter_job(folder, netlist):
    arc = cells.model("lowtide__inv_1").arcs[0]
    return Job("lowtide__inv_1", "A-Y", CORNERS["tt"], str(netlist), str(folder), arc, [0.122], [0.0095])


def fake_run(text):
    def run(folder, deck):
        Path(folder).mkdir(parents=True, exist_ok=True)
        (Path(folder) / "point_0").write_text(text)
    return run


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "lowtide__inv_1.spice"
    path.write_text(".subckt lowtide__inv_1 A VGND VNB VPB VPWR Y\n.ends\n")
    return path


# time and seven probes: v(a), v(y), i(va) and the four supplies
FLAT = "".join(f"{k}e-10 0 1.8 0 0 0 0 0\n" for k in range(400))


@pytest.mark.parametrize("text", [
    "ngspice ran out of memory\n",
    "0 0 1.8 0 0 0 0 0\n1e-10 0.9 0.9 0\n2e-10 1.8 0 0 0 0 0 0\n",
], ids=["text", "ragged-row"])
def test_garbled_point_file_is_named(tmp_path, monkeypatch, netlist, text):
    monkeypatch.setattr(characterise, "run_ngspice", fake_run(text))
    runs = tmp_path / "runs"
    runs.mkdir()
    with pytest.raises(CharacteriseError, match=re.escape(str(runs / "point_0"))):
        characterise.run_arc(inverter_job(runs, netlist))


def test_point_without_edge_is_named(tmp_path, monkeypatch, netlist):
    monkeypatch.setattr(characterise, "run_ngspice", fake_run(FLAT))
    runs = tmp_path / "runs"
    runs.mkdir()
    with pytest.raises(CharacteriseError, match=re.escape(str(runs / "point_0")) + ": no .* crossing"):
        characterise.run_arc(inverter_job(runs, netlist))


def test_main_reports_garbled_point_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(characterise, "run_ngspice", fake_run("ngspice ran out of memory\n"))
    argv = ["lowtide__inv_1", "--netlists", str(EXTRACTED), "--runs", str(tmp_path / "runs"),
            "--out", str(tmp_path / "lib"), "--workers", "1"]
    assert characterise.main(argv) == 2
    assert "point_0" in capsys.readouterr().err


# ==================================================================
# Limits file
# ==================================================================

@pytest.mark.parametrize("text, message", [
    ('kind = "cells"\n\n[[spec]]\nname = "chain_errors"\nmax = 0\n', "no \\[\\[corner\\]\\]"),
    ('[[corner]\nname = "tt"\n', ""),
], ids=["no-corner", "garbled"])
def test_bad_limits_file_is_named(tmp_path, text, message):
    path = tmp_path / "lowtide.limits.toml"
    path.write_text(text)
    with pytest.raises(CharacteriseError, match=re.escape(str(path)) + ": " + message):
        characterise.corners(limits=path)


def test_missing_limits_file_is_named(tmp_path):
    path = tmp_path / "absent.toml"
    with pytest.raises(CharacteriseError, match=re.escape(str(path))):
        characterise.corners(limits=path)


@pytest.mark.parametrize("entry", [
    'name = "tt"\nprocess = "tt"\ntemp = 25\n',
    'name = "tt"\nprocess = "tt"\nvdd = "high"\ntemp = 25\n',
    'name = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 24.6\n',
], ids=["no-vdd", "word-vdd", "fractional-temp"])
def test_incomplete_corner_is_named(tmp_path, entry):
    path = tmp_path / "lowtide.limits.toml"
    path.write_text("[[corner]]\n" + entry)
    with pytest.raises(CharacteriseError, match=re.escape(str(path))):
        characterise.corners(limits=path)


# ==================================================================
# Output just short of and just past 80%
# ==================================================================

VDD    = 1.8
SWING  = 0.2e-9           # s, synthetic output edge
LAG    = 0.05e-9          # s, output behind input
STEP   = 1e-12            # s


def currents(time, names):
    return {f"i(v{name})": np.zeros_like(time) for name in names}


def supplies(time):
    return {"VPWR": np.full_like(time, VDD), "VGND": np.zeros_like(time)}


@pytest.mark.parametrize("top, passes", [(0.79, False), (0.81, True)])
def test_static_rise_needs_80_percent(top, passes):
    job = Job("lowtide__inv_1", "A-Y", CORNERS["tt"], "", "", cells.model("lowtide__inv_1").arcs[0],
              [0.122], [0.0095])
    job.current_slew = 0.122
    ramp, first, second, stop = characterise.static_times(0.122, 0.0095)
    time = np.arange(0.0, stop, STEP)

    # inverter: the second input edge brings the output up to top
    columns = {"time": time,
               "v(a)": np.interp(time, [first, first + ramp, second, second + ramp], [0, VDD, VDD, 0]),
               "v(y)": np.interp(time, [first + LAG, first + LAG + SWING, second + LAG, second + LAG + SWING],
                                 [VDD, 0, 0, top * VDD]),
               "v_supply": supplies(time)}
    columns.update(currents(time, ["a", "vpwr", "vgnd"]))

    if not passes:
        with pytest.raises(MeasureError, match="no rising crossing of 1.44"):
            characterise.measure_static(job, columns)
        return
    result = characterise.measure_static(job, columns)
    assert result["rise_transition"] == pytest.approx(0.6 / top * SWING * 1e9, rel=1e-3)


@pytest.mark.parametrize("top, passes", [(0.79, False), (0.81, True)])
def test_phase_rise_needs_80_percent(top, passes):
    job = Job("lowtide__cpal_buf_1", "PHI-OUT", CORNERS["tt"], "", "", cells.model("lowtide__cpal_buf_1").arcs[0],
              [0.15], [0.008, HEAVIEST])
    job.current_slew = 0.15
    ramp, release, rise, fall, rise_stop, fall_stop = characterise.phase_times(0.15, HEAVIEST)

    # rise run stops at top, fall run swings fully
    time = np.arange(0.0, rise_stop, STEP)
    rising = {"time": time,
              "v(phi)": np.interp(time, [rise, rise + ramp], [0, VDD]),
              "v(out)": np.interp(time, [rise + LAG, rise + LAG + SWING], [0, top * VDD]),
              "v_supply": supplies(time)}
    rising.update(currents(time, ["phi", "in", "inb", "vpwr", "vgnd"]))
    time = np.arange(0.0, fall_stop, STEP)
    falling = {"time": time,
               "v(phi)": np.interp(time, [fall, fall + ramp], [VDD, 0]),
               "v(out)": np.interp(time, [fall + LAG, fall + LAG + SWING], [VDD, 0]),
               "v_supply": supplies(time)}
    falling.update(currents(time, ["phi", "in", "inb", "vpwr", "vgnd"]))

    if not passes:
        with pytest.raises(MeasureError, match="no rising crossing of 1.44"):
            characterise.measure_phase(job, rising, falling)
        return
    result = characterise.measure_phase(job, rising, falling)
    assert result["rise_transition"] == pytest.approx(0.6 / top * SWING * 1e9, rel=1e-3)


# ==================================================================
# PHI capacitance: the larger of the two phase arcs
# ==================================================================

def phase_grid(job, phase_charge):
    values = {"cell_rise": 0.4, "cell_fall": 0.3, "rise_transition": 0.8, "fall_transition": 0.8,
              "energy_rise": -5e-15, "energy_fall": 5e-15, "state_charge": 7.2e-15,
              "phase_charge": phase_charge, "load_voltage": 1.8}
    return {(i, j): dict(values) for i in range(len(job.slews)) for j in range(len(job.loads))}


@pytest.mark.parametrize("first, second", [(18e-15, 27e-15), (27e-15, 18e-15)])
def test_phi_capacitance_takes_larger_arc(first, second):
    model, corner = cells.model("lowtide__cpal_buf_1"), CORNERS["tt"]
    arcs = []
    for arc, charge in zip(model.arcs, (first, second)):
        job = Job("lowtide__cpal_buf_1", f"PHI-{arc.output}", corner, "unused", "unused", arc,
                  characterise.PHASE_SLEWS, characterise.PHASE_LOADS)
        arcs.append((job, phase_grid(job, charge)))

    cell = characterise.cell_view("lowtide__cpal_buf_1", 25.18, corner, arcs, [])

    phase = next(pin for pin in cell.pins if pin.name == "PHI")
    own = (27e-15 - characterise.PHASE_LOADS[0] * 1e-12 * 1.8) / 1.8 * 1e12
    assert phase.capacitance == pytest.approx(own)


# ==================================================================
# Leakage operating points
# ==================================================================

LEVELS = {"vvpwr": 1.8, "vvgnd": 0.0, "va": 1.8}


def state_file(tmp_path, lines):
    path = tmp_path / "state_0.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_state_power_from_every_source(tmp_path):
    path = state_file(tmp_path, ["state 0", "vvpwr -2e-12", "vvgnd 1e-12", "va -1e-12"])
    assert characterise.read_state(path, 0, LEVELS) == pytest.approx((1.8 * 2e-12 + 1.8 * 1e-12) * 1e9)


@pytest.mark.parametrize("lines, message", [
    (["state 0"], "no current for vvpwr, vvgnd, va"),
    ([], "first line is not 'state 0'"),
    (["state 1", "vvpwr -2e-12", "vvgnd 1e-12", "va 0"], "first line is not 'state 0'"),
    (["state 0", "vvpwr -2e-12", "vvgnd 1e-12"], "no current for va"),
    (["state 0", "vvpwr -2e-12", "vvgnd 1e-12", "va 0", "vvpb 0"], "unknown source vvpb"),
    (["state 0", "vvpwr -2e-12", "vvpwr -2e-12", "vvgnd 1e-12", "va 0"], "source vvpwr given twice"),
    (["state 0", "vvpwr", "vvgnd 1e-12", "va 0"], "line not understood"),
    (["state 0", "vvpwr nan-ish", "vvgnd 1e-12", "va 0"], "current not a number"),
], ids=["header-only", "empty", "wrong-state", "missing", "unknown", "twice", "no-value", "word"])
def test_bad_state_file_is_named(tmp_path, lines, message):
    path = state_file(tmp_path, lines)
    with pytest.raises(CharacteriseError, match=re.escape(str(path)) + ": " + re.escape(message)):
        characterise.read_state(path, 0, LEVELS)


def test_missing_state_file_is_named(tmp_path):
    with pytest.raises(CharacteriseError, match=re.escape(str(tmp_path / "state_0.txt"))):
        characterise.read_state(tmp_path / "state_0.txt", 0, LEVELS)


def test_extracted_ports_read_across_continuation(tmp_path):
    path = tmp_path / "lowtide__inv_1.spice"
    path.write_text("* extracted\n.subckt lowtide__inv_1 A VGND\n+ VNB VPB\n+VPWR Y\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15\n.ends\n")
    assert characterise.subckt_ports(path, "lowtide__inv_1") == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]


# ==================================================================
# A cell with no inputs
# ==================================================================

def test_tie_has_one_leakage_state_and_no_input_source(tmp_path):
    model = cells.model("lowtide__tie_1")
    ports = ["HI", "LO", "VGND", "VNB", "VPB", "VPWR"]
    job = Job("lowtide__tie_1", "leakage", CORNERS["tt"], str(tmp_path / "tie.spice"), str(tmp_path))
    deck = characterise.leakage_deck(job, ['.include "models.spice"'], ports, model)
    assert deck.count("\nop\n") == 1
    assert "alter" not in deck
    assert characterise.leakage_sources(ports, model) == ["vvgnd", "vvnb", "vvpb", "vvpwr"]


def test_tie_state_file_without_supply_fails(tmp_path):
    levels = {"vvgnd": 0.0, "vvnb": 0.0, "vvpb": 1.8, "vvpwr": 1.8}
    path = state_file(tmp_path, ["state 0", "vvgnd 1e-12", "vvnb 0", "vvpb 0"])
    with pytest.raises(CharacteriseError, match="no current for vvpwr"):
        characterise.read_state(path, 0, levels)
