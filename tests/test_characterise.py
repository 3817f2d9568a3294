# ------------------------------------------------------------------
# test_characterise.py : characteriser against hand decks and bad input
# ------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from liberty.parser import parse_liberty
from liberty.types import EscapedString

from lowtide import cells, characterise, liberty
from lowtide.characterise import CharacteriseError, Job
from lowtide.measure import MeasureError

ROOT      = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted"
LIBERTY   = {"tt": ROOT / "lib" / "lowtide__tt_025C_1v80.lib",
             "ss": ROOT / "lib" / "lowtide__ss_100C_1v60.lib"}
CORNERS   = {"tt": liberty.Corner("tt", "tt", 1.8, 25.0),
             "ss": liberty.Corner("ss", "ss", 1.6, 100.0)}
AGREEMENT = 0.03          # relative, hand deck against Liberty

# operating point of the CPAL decks, ns
PERIOD        = 10.0
EIGHTH        = PERIOD / 8
SETTLE_PER_PF = 150.0     # ns per pF of the heaviest load
HEAVIEST      = 0.012     # pF, last load of the phase grid
STRETCH       = SETTLE_PER_PF * HEAVIEST


def full_ramp(index):
    return index / 0.6


def pwl(points):
    return " ".join(f"{t:.6g}n {v:.6g}" for t, v in points)


def simulate(folder, deck, names):
    """Run a deck in folder and return the named .meas results in ns."""
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    assert result.returncode == 0, log
    found = dict(re.findall(r"^(\w+)\s+=\s+([-+]?\d\S*)", log, re.M))
    assert all(name in found for name in names), log
    return {name: float(found[name]) * 1e9 for name in names}


def pin_group(path, cell, pin):
    return parse_liberty(Path(path).read_text()).get_group("cell", cell).get_group("pin", pin)


def attribute(group, name):
    value = group[name]
    return value.value if isinstance(value, EscapedString) else value


def table_value(path, cell, pin, related, kind, index, load):
    """One entry of a timing table, found by its index values."""
    timing = next(item for item in pin_group(path, cell, pin).get_groups("timing")
                  if attribute(item, "related_pin") == related)
    table = timing.get_group(kind)
    slews, loads = list(table.get_array("index_1")[0]), list(table.get_array("index_2")[0])
    return table.get_array("values")[slews.index(index)][loads.index(load)]


def header(corner, cell, ports):
    supplies = [f"vvpwr vpwr 0 {corner.vdd}", f"vvpb vpb 0 {corner.vdd}", "vvgnd vgnd 0 0", "vvnb vnb 0 0"]
    return [f"* {cell} hand check at {corner.name}",
            f'.lib "{characterise.device_models()}" {corner.process}',
            f'.include "{EXTRACTED / (cell + ".spice")}"',
            f".temp {corner.temp:g}",
            f"xdut {ports} {cell}"] + supplies


# ==================================================================
# Second deck: inverter, static arc
# ==================================================================

def test_inverter_point_matches_liberty(tmp_path):
    corner, index, load = CORNERS["tt"], 0.122, 0.0095
    vdd, ramp = corner.vdd, full_ramp(index)
    low, middle, high = 0.2 * vdd, 0.5 * vdd, 0.8 * vdd
    up, down = 1.0, 4.0

    lines = header(corner, "lowtide__inv_1", "a vgnd vnb vpb vpwr y")
    lines += [
        f"va a 0 pwl({pwl([(0, 0), (up, 0), (up + ramp, vdd), (down, vdd), (down + ramp, 0)])})",
        f"cload y 0 {load}p",
        ".tran 1p 8n 0 5p",
        f".meas tran cell_fall trig v(a) val={middle:.6g} rise=1 targ v(y) val={middle:.6g} fall=1",
        f".meas tran cell_rise trig v(a) val={middle:.6g} fall=1 targ v(y) val={middle:.6g} rise=1",
        f".meas tran fall_transition trig v(y) val={high:.6g} fall=1 targ v(y) val={low:.6g} fall=1",
        f".meas tran rise_transition trig v(y) val={low:.6g} rise=1 targ v(y) val={high:.6g} rise=1",
        ".end"]
    kinds = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
    measured = simulate(tmp_path, "\n".join(lines) + "\n", kinds)

    for kind in kinds:
        expected = table_value(LIBERTY["tt"], "lowtide__inv_1", "Y", "A", kind, index, load)
        assert measured[kind] == pytest.approx(expected, rel=AGREEMENT), kind


# ==================================================================
# Second deck: CPAL buffer, phase arc
# ==================================================================

@pytest.mark.parametrize("name", ["ss", "tt"])
def test_cpal_point_matches_liberty(tmp_path, name):
    corner, index, load = CORNERS[name], 0.15, 0.008
    vdd, ramp = corner.vdd, full_ramp(index)
    low, middle, high = 0.2 * vdd, 0.5 * vdd, 0.8 * vdd

    # INb and a PHI pulse evaluate first, then IN is taken while PHI is low
    opposite = [(0, 0), (EIGHTH, vdd), (2 * EIGHTH, vdd), (3 * EIGHTH, 0)]
    phase    = [(0, 0), (PERIOD / 2, 0), (PERIOD / 2 + EIGHTH, vdd),
                (PERIOD / 2 + 2 * EIGHTH + STRETCH, vdd), (PERIOD / 2 + 3 * EIGHTH + STRETCH, 0)]
    state    = PERIOD + STRETCH
    taken    = [(0, 0), (state, 0), (state + EIGHTH, vdd), (state + 2 * EIGHTH, vdd), (state + 3 * EIGHTH, 0)]
    edge     = state + 4 * EIGHTH
    phase   += [(edge, 0), (edge + ramp, vdd)]

    # OUTb carries the same load, as in characterisation
    lines = header(corner, "lowtide__cpal_buf_1", "in inb out outb phi vgnd vnb vpb vpwr")
    lines += [
        f"vinb inb 0 pwl({pwl(opposite)})",
        f"vphi phi 0 pwl({pwl(phase)})",
        f"vin in 0 pwl({pwl(taken)})",
        f"cout out 0 {load}p",
        f"coutb outb 0 {load}p",
        ".ic v(xdut.x)=0 v(xdut.y)=0 v(out)=0 v(outb)=0",
        f".tran 1p {edge + 4:.6g}n 0 5p",
        f".meas tran cell_rise trig v(phi) val={middle:.6g} td={edge:.6g}n rise=1 "
        f"targ v(out) val={middle:.6g} td={edge:.6g}n rise=1",
        f".meas tran rise_transition trig v(out) val={low:.6g} td={edge:.6g}n rise=1 "
        f"targ v(out) val={high:.6g} td={edge:.6g}n rise=1",
        ".end"]
    kinds = ("cell_rise", "rise_transition")
    measured = simulate(tmp_path, "\n".join(lines) + "\n", kinds)

    for kind in kinds:
        expected = table_value(LIBERTY[name], "lowtide__cpal_buf_1", "OUT", "PHI", kind, index, load)
        assert measured[kind] == pytest.approx(expected, rel=AGREEMENT), kind


# ==================================================================
# Input capacitance from gate area
# ==================================================================

EPS_OX    = 3.45e-11             # F/m
T_OX      = 4.1e-9               # m, sky130 1.8 V devices
COX       = EPS_OX / T_OX * 1e3  # fF/um2, about 8.4
NMOS_W    = 0.52                 # um
PMOS_W    = 0.74                 # um
GATE_L    = 0.15                 # um
EDGE_CAP  = 0.3                  # fF per um of gate width, overlap and fringe
EDGES     = 2                    # source and drain side of each gate
CAP_RANGE = 1.5


def test_inverter_capacitance_near_gate_area():
    width = NMOS_W + PMOS_W
    hand = COX * width * GATE_L + EDGES * EDGE_CAP * width
    pin = pin_group(LIBERTY["tt"], "lowtide__inv_1", "A")
    measured = float(attribute(pin, "capacitance")) * 1e3
    assert hand / CAP_RANGE < measured < hand * CAP_RANGE, f"{measured:.3f} fF against {hand:.3f} fF"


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
], ids=["no-vdd", "word-vdd"])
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
