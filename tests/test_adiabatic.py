# ------------------------------------------------------------------
# test_adiabatic.py : equations (1) to (3) against hand counts
# ------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from lowtide.benches import adiabatic, pattern

from lowtide.views import ngspice
from lowtide.benches.adiabatic import AdiabaticError, Corner, Inputs, ModelFigures

ROOT    = Path(__file__).resolve().parent.parent
CASES   = ROOT / "tests" / "cases"
BUFFER  = CASES / "adiabatic_buffer.spice"
CELL    = "lowtide__cpal_buf_1"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"
VDD     = 1.8
FF      = 1e-15

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_hvt"


def run_deck(folder, text, names):
    return ngspice.figures(ngspice.run(folder, text), names)


def case_deck(name, **fields):
    return (CASES / name).read_text().format(models="\n".join(ngspice.models("tt")), **fields)


# ==================================================================
# Equation (2): charges counted over a pattern
# ==================================================================

# Pattern 1 1 0 1 after a 0. X charges when the data goes from 0 to 1 and
# Y when it goes from 1 to 0; a repeated bit finds its node charged.
#   period 1: 0 -> 1, X charges
#   period 2: 1 -> 1, nothing
#   period 3: 1 -> 0, Y charges
#   period 4: 0 -> 1, X charges
# Three charges in four periods: two of X, one of Y, never both at once.
def test_four_bit_pattern_charges_against_hand_count():
    assert adiabatic.charges((1, 1, 0, 1), previous=0) == (2, 1)


# Repeated, the same pattern follows its own last bit (1), so period 1
# charges nothing: one charge of X and one of Y.
def test_four_bit_pattern_repeated_charges_against_hand_count():
    assert adiabatic.charges((1, 1, 0, 1)) == (1, 1)


# Per period: (2 E_X + 1 E_Y) / 4 from equation (2), and equation (3) for
# the active output of each period, OUT three times and OUTb once:
# (2 * 4 + 1 * 5 + 3 * 10 + 1 * 20) / 4 = 63 / 4 = 15.75 fJ.
def test_four_bit_pattern_energy_per_period_against_hand_calculation():
    energy = adiabatic.energy_per_period(4 * FF, 5 * FF, 10 * FF, 20 * FF, (1, 1, 0, 1), previous=0)
    assert energy == pytest.approx(15.75 * FF, rel=1e-12)


def test_energy_counts_x_and_y_apart_in_both_orders():
    rising = adiabatic.energy_per_period(1 * FF, 0, 0, 0, (1, 0), previous=0)
    falling = adiabatic.energy_per_period(1 * FF, 0, 0, 0, (0, 1), previous=1)
    assert rising == pytest.approx(0.5 * FF)
    assert falling == pytest.approx(0.5 * FF)
    assert adiabatic.energy_per_period(0, 1 * FF, 0, 0, (1, 0), previous=0) == pytest.approx(0.5 * FF)


def test_chain_pattern_charges():
    # 1 0 11 00 111 000 1111 0000 1 0 11 0 111 00 1 0 after the flush's
    # last 0: sixteen runs, eight of ones and eight of zeros
    assert adiabatic.charges(pattern.PATTERN, pattern.FLUSH[-1]) == (8, 8)


@pytest.mark.parametrize("bad", [(), (1, 2, 0), (1, None)])
def test_pattern_of_other_than_bits_fails(bad):
    with pytest.raises(AdiabaticError, match="pattern"):
        adiabatic.charges(bad)


# ==================================================================
# Equations (1), (2) and (3) at one point
# ==================================================================

# 2.1 / (0.26 + 0.26 + 1.18 + 2.1) * 1.8 = 2.1 / 3.8 * 1.8 = 0.994737 V
def test_bootstrap_against_hand_calculation():
    boost = adiabatic.bootstrap(2.1 * FF, 0.26 * FF, 0.26 * FF, 1.18 * FF, VDD)
    assert boost == pytest.approx(0.994737, abs=1e-6)


# 4 fF * 0.9 V * 0.9 V + 0.5 * 4 fF * 0.81 V2 = 3.24 + 1.62 = 4.86 fJ
def test_internal_energy_against_hand_calculation():
    assert adiabatic.internal_energy(4 * FF, VDD, 0.9) == pytest.approx(4.86 * FF, rel=1e-12)


# 2 * (20 kohm * 12 fF / 1.25 ns) * 12 fF * 3.24 V2 = 2 * 0.192 * 38.88 fJ = 14.93 fJ
def test_output_energy_against_hand_calculation():
    energy = adiabatic.output_energy(20e3, 12 * FF, 1.25e-9, VDD)
    assert energy == pytest.approx(14.92992 * FF, rel=1e-9)


@pytest.mark.parametrize("vtn", [0.0, VDD, VDD + 0.01, -0.01])
def test_threshold_outside_supply_fails(vtn):
    with pytest.raises(AdiabaticError, match="V_TN"):
        adiabatic.internal_energy(4 * FF, VDD, vtn)


def test_threshold_just_inside_supply_passes():
    assert adiabatic.internal_energy(4 * FF, VDD, VDD - 0.01) > 0
    assert adiabatic.internal_energy(4 * FF, VDD, 0.01) > 0


def test_transition_not_positive_fails():
    with pytest.raises(AdiabaticError, match="transition"):
        adiabatic.output_energy(20e3, 12 * FF, 0.0, VDD)


def test_bootstrap_without_capacitance_fails():
    with pytest.raises(AdiabaticError, match="equation \\(1\\)"):
        adiabatic.bootstrap(0.0, 0.0, 0.0, 0.0, VDD)
    with pytest.raises(AdiabaticError, match="equation \\(1\\)"):
        adiabatic.bootstrap(-1 * FF, 1 * FF, 1 * FF, 1 * FF, VDD)


# ==================================================================
# Netlist
# ==================================================================

def test_case_netlist_nets_and_devices():
    netlist = adiabatic.read_netlist(BUFFER, CELL)
    assert adiabatic.wiring(netlist, "x") == pytest.approx(1.75 * FF)
    assert adiabatic.wiring(netlist, "y") == pytest.approx(1.25 * FF)
    assert [d.name for d in adiabatic.gates(netlist, "x")] == ["XN5"]
    assert [(d.name, side) for d, side in adiabatic.diffusions(netlist, "x")] == [("XN1", "d"), ("XN2", "d")]
    assert adiabatic.charging_device(netlist, "x").name == "XN1"
    assert adiabatic.charging_device(netlist, "y").name == "XN4"
    assert {d.name for d in adiabatic.transmission_gate(netlist, "OUT")} == {"XN5", "XP1"}
    assert {d.name for d in adiabatic.transmission_gate(netlist, "OUTb")} == {"XN6", "XP2"}


def round_figures(netlist):
    """Round model figures: C_OX 8 fF/um2 (n) and 10 (p), overlap 0.1 fF/um a side, junctions 0.2 and 0.1 fF."""
    junction = {}
    for device in netlist.devices:
        for side in "ds":
            junction[(device.name, side, "low")] = 0.2 * FF
            junction[(device.name, side, "high")] = 0.1 * FF
    return ModelFigures(cox={NFET: 8e-3, PFET: 10e-3}, overlap={NFET: (1e-10, 1e-10), PFET: (1e-10, 1e-10)},
                        vtn=0.9, junction=junction)


# X of the case netlist, with round model figures:
#   C_G  = 1.68 um * 0.15 um * 8 fF/um2             = 2.016 fF
#   C_D1 = junction 0.1 + overlap 0.42 um * 0.1      = 0.142 fF (N1's drain)
#   C_D2 = the same on N2's drain                    = 0.142 fF
#   C_W  = 1 + 0.5 + 0.25                            = 1.75 fF
#   equation (1): 2.016 / (0.142 + 0.142 + 1.75 + 2.016) * 1.8 = 0.896000 V
def test_bootstrap_of_case_netlist_against_hand_calculation():
    netlist = adiabatic.read_netlist(BUFFER, CELL)
    node = adiabatic.node(netlist, "x", round_figures(netlist), pattern.LOAD)
    assert node.gate == pytest.approx(2.016 * FF)
    assert node.diffusion_1 == pytest.approx(0.142 * FF)
    assert node.diffusion_2 == pytest.approx(0.142 * FF)
    assert node.wiring == pytest.approx(1.75 * FF)
    boost = adiabatic.bootstrap(node.gate, node.diffusion_1, node.diffusion_2, node.wiring, VDD)
    assert boost == pytest.approx(2.016 / 4.05 * 1.8, rel=1e-9)
    assert boost == pytest.approx(0.896, abs=1e-6)


# C_X over the swing: junctions at the mean of 0.2 and 0.1 (0.15 fF) with
# N1's and N2's overlap, 2 * (0.15 + 0.042) = 0.384 fF; C_G 2.016 fF; N5's
# overlap 1.68 um * 0.2 fF/um = 0.336 fF; wiring 1.75 fF: 4.486 fF.
def test_node_capacitance_of_case_netlist_against_hand_calculation():
    netlist = adiabatic.read_netlist(BUFFER, CELL)
    node = adiabatic.node(netlist, "x", round_figures(netlist), pattern.LOAD)
    assert node.overlap == pytest.approx(0.336 * FF)
    assert node.total == pytest.approx(4.486 * FF)


# A gate on X that does not drive from PHI loads X and boosts nothing:
# 0.42 um * 0.15 um * 8 fF/um2 = 0.504 fF beside C_G.
def test_other_gate_on_x_counts_beside_the_load_driver(tmp_path):
    extra = tmp_path / "extra.spice"
    extra.write_text(BUFFER.read_text().replace(
        "C1 x VGND 1f", f"XN9 VGND x VGND VNB {NFET} ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15\nC1 x VGND 1f"))
    netlist = adiabatic.read_netlist(extra, CELL)
    node = adiabatic.node(netlist, "x", round_figures(netlist), pattern.LOAD)
    assert node.gate == pytest.approx(2.016 * FF)
    assert node.other_gates == pytest.approx(0.504 * FF)


def test_node_without_load_driver_fails(tmp_path):
    cut = tmp_path / "cut.spice"
    cut.write_text(BUFFER.read_text().replace("XN5 OUT x PHI VNB", "XN5 OUT x VGND VNB"))
    netlist = adiabatic.read_netlist(cut, CELL)
    with pytest.raises(AdiabaticError, match="no gate on x drives from PHI"):
        adiabatic.node(netlist, "x", round_figures(netlist), pattern.LOAD)


def test_missing_netlist_fails_with_its_name(tmp_path):
    missing = tmp_path / "nothing.spice"
    with pytest.raises(AdiabaticError, match=str(missing)):
        adiabatic.read_netlist(missing, CELL)


@pytest.mark.parametrize("old, new, message", [
    ("C2 x OUT 0.5f", "C2 x OUT half", "not a number"),
    ("XN5 OUT x PHI VNB", "XN5 OUT x VNB", "four nets and a model"),
    ("C1 x VGND 1f", "C1 x 1f", "two nets and a value"),
    ("C6 IN VGND 1f", "L6 IN VGND 1n", "not read here"),
    ("w=1.68 l=0.15\nXN6", "w=1.68\nXN6", "no w or l"),
    (".ends lowtide__cpal_buf_1", "", "no .ends"),
    (".subckt lowtide__cpal_buf_1", ".subckt other_cell", "no .subckt"),
    ("C1 x VGND 1f", "C1 x VGND 1f m=2", "two nets and a value"),
    ("C1 x VGND 1f", "C1 x VGND 1f\nR1 x x__1 ohm", "not a number"),
    ("w=1.68 l=0.15\nXN6", "w=1.68 l=0.15 W=2\nXN6", "parameter W is given twice"),
    (".ends lowtide__cpal_buf_1", ".ends\n.subckt lowtide__cpal_buf_1 A\n.ends", "a second .subckt"),
])
def test_garbled_netlist_fails_with_its_name(tmp_path, old, new, message):
    text = BUFFER.read_text()
    assert old in text
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(text.replace(old, new, 1))
    with pytest.raises(AdiabaticError, match=message) as raised:
        adiabatic.read_netlist(garbled, CELL)
    assert str(garbled) in str(raised.value)


def test_unreadable_netlist_fails_with_its_name(tmp_path):
    binary = tmp_path / "binary.spice"
    binary.write_bytes(b"\xff\xfe\x00garbage\x80\x81")
    with pytest.raises(AdiabaticError, match=str(binary)):
        adiabatic.read_netlist(binary, CELL)


def test_absent_net_fails(tmp_path):
    netlist = adiabatic.read_netlist(BUFFER, CELL)
    with pytest.raises(AdiabaticError, match="net z is not in"):
        adiabatic.wiring(netlist, "z")
    renamed = tmp_path / "no_y.spice"
    renamed.write_text(re.sub(r"\by\b", "ynode", BUFFER.read_text()))
    with pytest.raises(AdiabaticError, match="net y is not in") as raised:
        adiabatic.figures(renamed, CELL, Corner("tt", VDD, 25), folder=tmp_path / "runs")
    assert str(renamed) in str(raised.value)
    assert not (tmp_path / "runs").exists()


def test_resistors_join_the_pieces_of_a_net(tmp_path):
    split = tmp_path / "split.spice"
    text = BUFFER.read_text().replace("C1 x VGND 1f", "C1 x__1 VGND 1f\nR1 x x__1 12.5")
    split.write_text(text)
    netlist = adiabatic.read_netlist(split, CELL)
    assert "x__1" not in netlist.nets
    assert adiabatic.wiring(netlist, "x") == pytest.approx(1.75 * FF)


# Magic's own output carries '$' comments and unit letters, and a netlist may
# continue a device on a '+' line or put blanks around '='.
def test_netlist_in_other_spellings_reads_as_the_case(tmp_path):
    text = (BUFFER.read_text()
            .replace(".subckt", ".SUBCKT").replace(".ends", ".ENDS")
            .replace("C1 x VGND 1f", "C1 x VGND 1fF $ **FLOATING")
            .replace("C4 y VGND 1e-15", "C4 y VGND 0.001p ; one femtofarad")
            .replace("XN5 OUT x PHI VNB sky130_fd_pr__nfet_01v8 ad=0.4 pd=4",
                     "XN5 OUT x PHI VNB\n  + sky130_fd_pr__nfet_01v8 AD = 0.4\n+pd= 4"))
    spelled = tmp_path / "spelled.spice"
    spelled.write_text(text)
    plain, other = adiabatic.read_netlist(BUFFER, CELL), adiabatic.read_netlist(spelled, CELL)
    assert other.ports == plain.ports
    assert other.devices == plain.devices
    assert [(a, b) for a, b, _ in other.capacitors] == [(a, b) for a, b, _ in plain.capacitors]
    assert [c for _, _, c in other.capacitors] == pytest.approx([c for _, _, c in plain.capacitors])


def test_values_with_suffixes():
    assert adiabatic.value("650000u", "n", 1) == pytest.approx(0.65)
    assert adiabatic.value("9.6424e-16", "n", 1) == pytest.approx(9.6424e-16)
    assert adiabatic.value("2meg", "n", 1) == pytest.approx(2e6)
    assert adiabatic.value("2.5fF", "n", 1) == pytest.approx(2.5e-15)
    with pytest.raises(AdiabaticError, match="n:1"):
        adiabatic.value("e-16", "n", 1)


# ==================================================================
# Transmission gate resistance
# ==================================================================

# Drops 0.1, 0.3, 0.1 V at 0, 1, 2 V: trapezoids (0.2 + 0.2) over 2 V = 0.2 V.
def test_mean_drop_against_hand_calculation():
    assert adiabatic.mean_drop([0, 1, 2], [-0.1, 0.7, 1.9], +1) == pytest.approx(0.2)
    assert adiabatic.mean_drop([0, 1, 2], [0.1, 1.3, 2.1], -1) == pytest.approx(0.2)


# (0.2 + 0.4) / 2 over 10 uA = 30 kohm
def test_gate_resistance_against_hand_calculation():
    assert adiabatic.gate_resistance(0.2, 0.4, 10e-6) == pytest.approx(30e3)
    assert adiabatic.gate_resistance(0.4, 0.2, 10e-6) == pytest.approx(30e3)


def test_drop_of_wrong_sense_fails():
    with pytest.raises(AdiabaticError, match="not positive"):
        adiabatic.mean_drop([0, 1, 2], [-0.1, 0.7, 1.9], -1)
    with pytest.raises(AdiabaticError, match="do not rise"):
        adiabatic.mean_drop([0, 2, 1], [-0.1, 1.9, 0.7], +1)
    with pytest.raises(AdiabaticError, match="not positive"):
        adiabatic.gate_resistance(0.2, 0.4, 0.0)


def test_missing_or_garbled_sweep_fails_with_its_name(tmp_path):
    missing = tmp_path / "rise.txt"
    with pytest.raises(AdiabaticError, match=str(missing)):
        adiabatic.read_sweep(missing, 2)
    garbled = tmp_path / "fall.txt"
    garbled.write_text(" 0.0 1.0 1.0\n 0.045 1.1\n")
    with pytest.raises(AdiabaticError, match=str(garbled)):
        adiabatic.read_sweep(garbled, 2)
    garbled.write_text(" 0.0 1.0 nan-ish\n 0.045 1.1 1.2\n")
    with pytest.raises(AdiabaticError, match=str(garbled)):
        adiabatic.read_sweep(garbled, 2)
    garbled.write_text(" 0.0 1.0 1.0\n")
    with pytest.raises(AdiabaticError, match="fewer than two"):
        adiabatic.read_sweep(garbled, 2)


def test_missing_or_garbled_probe_results_fail_with_their_name(tmp_path):
    missing = tmp_path / "probes.txt"
    with pytest.raises(AdiabaticError, match=str(missing)):
        adiabatic.read_pairs(missing)
    missing.write_text("vtn 0.91\nj0_d_low\n")
    with pytest.raises(AdiabaticError, match=str(missing)):
        adiabatic.read_pairs(missing)
    missing.write_text("vtn nan\n")
    with pytest.raises(AdiabaticError, match=str(missing)):
        adiabatic.read_pairs(missing)
    card = tmp_path / "card_j0.txt"
    card.write_text("       toxe             4.148e-09\n     epsrox                   3.9\n")
    with pytest.raises(AdiabaticError, match=f"{card}: no cgdo, cgso"):
        adiabatic.read_model_card(card, ("toxe", "epsrox", "cgdo", "cgso"))




# ==================================================================
# Equations of one cell from round inputs
# ==================================================================

# The case netlist with round model figures, V_TN 0.9 V, R 20 kohm for OUT
# and 30 kohm for OUTb, over the pattern 1 1 0 1 after a 0:
#   C_X  = 4.486 fF, C_Y = 0.384 + 2.016 + 0.336 + 1.25 = 3.986 fF
#   C_L of OUT  = OUT 4.504 + IN 2.56 + 2 fF     = 9.064 fF
#   C_L of OUTb = OUTb 2.004 + INb 1.56 + 2 fF   = 5.564 fF
#   E_X  = 4.486 fF * (0.81 + 0.405) V2          = 5.45049 fJ
#   E_Y  = 3.986 fF * 1.215 V2                   = 4.84299 fJ
#   E_OUT  = 2 * (20 kohm * 9.064 fF / 1.25 ns) * 9.064 fF * 3.24 V2 = 8.51794 fJ
#   E_OUTb = 2 * (30 kohm * 5.564 fF / 1.25 ns) * 5.564 fF * 3.24 V2 = 4.81460 fJ
#   per period (2 E_X + E_Y + 3 E_OUT + E_OUTb) / 4               = 11.52810 fJ
def round_inputs():
    netlist = adiabatic.read_netlist(BUFFER, CELL)
    figures = round_figures(netlist)
    nodes = {name: adiabatic.node(netlist, name, figures, pattern.LOAD) for name in ("x", "y")}
    return Inputs(VDD, 0.9, nodes, {"x": 20e3, "y": 30e3}, 0.5)


def test_equations_of_round_inputs_against_hand_calculation():
    result = adiabatic.equations(round_inputs(), 10e-9, (1, 1, 0, 1), previous=0)
    assert result["boost_eq1_mv"] == pytest.approx(896.0, abs=1e-3)
    assert result["c_x_ff"] == pytest.approx(4.486)
    assert result["c_y_ff"] == pytest.approx(3.986)
    assert result["c_out_ff"] == pytest.approx(9.064)
    assert result["c_outb_ff"] == pytest.approx(5.564)
    assert result["e_x_fj"] == pytest.approx(5.45049, rel=1e-6)
    assert result["e_y_fj"] == pytest.approx(4.84299, rel=1e-6)
    assert result["e_out_fj"] == pytest.approx(8.51794, rel=1e-6)
    assert result["e_outb_fj"] == pytest.approx(4.81460, rel=1e-6)
    assert result["energy_eq2_fj"] == pytest.approx(11.52810, rel=1e-6)
    assert (result["r_out_kohm"], result["r_outb_kohm"]) == (20, 30)


# MC1's gate on X counts with C_W in equation (1): 0.504 fF more below the line
def test_equations_count_other_gates_in_the_bootstrap():
    inputs = round_inputs()
    inputs.nodes["x"].other_gates = 0.504 * FF
    boost = adiabatic.equations(inputs, 10e-9, (1, 1, 0, 1), previous=0)["boost_eq1_mv"]
    assert boost == pytest.approx(2.016 / 4.554 * 1.8e3, rel=1e-9)


def test_equations_of_a_threshold_above_supply_fail():
    inputs = round_inputs()
    inputs.vtn = VDD + 0.01
    with pytest.raises(AdiabaticError, match="V_TN"):
        adiabatic.equations(inputs, 10e-9, (1, 1, 0, 1), previous=0)


# ==================================================================
# Command line
# ==================================================================

def test_figure_names_carry_the_drive():
    assert adiabatic.figure_name("boost_eq1_mv", "lowtide__cpal_buf_1") == "boost_eq1_buf_1_mv"
    assert adiabatic.figure_name("energy_eq2_fj", "lowtide__cpal_buf_2") == "energy_eq2_buf_2_fj"
    assert adiabatic.figure_name("r_out_kohm", "lowtide__cpal_buf_2") == "r_out_buf_2_kohm"


def test_command_line_prints_both_drives(monkeypatch, capsys, tmp_path):
    def fake(netlist, cell, corner, **options):
        return {key: 1.0 if cell.endswith("_1") else 2.0 for key in adiabatic.PRINTED}

    monkeypatch.setattr(adiabatic, "figures", fake)
    code = adiabatic.main(["--netlist", str(BUFFER), "--process", "tt", "--vdd", "1.8", "--temp", "25",
                           "--runs", str(tmp_path)])
    assert code == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["boost_eq1_buf_1_mv"] == "1" and printed["energy_eq2_buf_1_fj"] == "1"
    assert printed["boost_eq1_buf_2_mv"] == "2" and printed["energy_eq2_buf_2_fj"] == "2"
    assert len(printed) == 2 * len(adiabatic.PRINTED)


def test_command_line_names_a_missing_netlist(tmp_path, capsys):
    missing = tmp_path / "cells.spice"
    code = adiabatic.main(["--netlist", str(missing), "--process", "tt", "--vdd", "1.8", "--temp", "25"])
    assert code != 0
    assert str(missing) in capsys.readouterr().err


def test_command_line_names_a_missing_header(tmp_path, capsys):
    missing = tmp_path / "header.spice"
    code = adiabatic.main(["--cell", CELL, "--netlist", str(BUFFER), "--header", str(missing), "--vdd", "1.8",
                           "--runs", str(tmp_path)])
    assert code != 0
    assert f"{missing}: no simulation header" in capsys.readouterr().err


def test_command_line_fails_when_a_probe_fails(tmp_path, capsys):
    header = tmp_path / "header.spice"
    header.write_text(f'.include "{tmp_path / "absent.spice"}"\n.temp 25\n')
    code = adiabatic.main(["--cell", CELL, "--netlist", str(BUFFER), "--header", str(header), "--vdd", "1.8",
                           "--runs", str(tmp_path)])
    assert code != 0
    assert f"{tmp_path / 'adiabatic_buf_1' / 'models.log'}: ngspice failed" in capsys.readouterr().err


def test_command_line_without_a_corner_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_PROCESS", "SIGNOFF_HEADER"):
        monkeypatch.delenv(name, raising=False)
    code = adiabatic.main(["--netlist", str(BUFFER), "--vdd", "1.8", "--temp", "25"])
    assert code != 0
    assert "SIGNOFF_PROCESS" in capsys.readouterr().err


# As signoff runs the command bench: its header, netlist and run folder in
# the environment, and the probe decks include the header for the models.
def test_command_bench_takes_the_models_from_the_header(tmp_path, monkeypatch, capsys):
    header = tmp_path / "header.spice"
    header.write_text("\n".join(["* tt, as signoff writes it", *ngspice.models("tt"), ".temp 25",
                                 ".param vdd=1.8"]) + "\n")
    for name, value in (("HEADER", header), ("NETLIST", BUFFER), ("DIR", tmp_path), ("PROCESS", "tt"),
                        ("VDD", "1.8"), ("TEMP", "25")):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    assert adiabatic.main(["--cell", CELL]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["boost_eq1_buf_1_mv"]) > 0 and float(printed["energy_eq2_buf_1_fj"]) > 0
    for deck in ("models.sp", "gates.sp"):
        text = (tmp_path / "adiabatic_buf_1" / deck).read_text()
        assert f'.include "{header}"' in text and ".lib" not in text


# ==================================================================
# The extracted buffer at tt, against second simulations
# ==================================================================

@pytest.fixture(scope="module")
def extracted_tt(tmp_path_factory):
    netlist = adiabatic.read_netlist(NETLIST, CELL)
    inputs = adiabatic.probe(netlist, Corner("tt", VDD, 25), pattern.PERIOD, pattern.LOAD,
                             tmp_path_factory.mktemp("adiabatic_tt"))
    return netlist, inputs


# V_TN is the model's threshold of N1 with its body effect. In the chain's
# 2.5 ns input pulse X charges a little further in weak inversion, so the
# drop that a transient leaves is within 20% of V_TN, not equal to it.
def test_threshold_against_charge_of_x(tmp_path, extracted_tt):
    _, inputs = extracted_tt
    charged = run_deck(tmp_path, case_deck("vtn_charge.sp", netlist=NETLIST), ["x_charged"])["x_charged"]
    assert VDD - charged == pytest.approx(inputs.vtn, rel=0.2)


# Small-signal capacitance of X with every net held at the level where the
# bootstrap starts (X at VDD - V_TN, the rest of the cell low), against the
# sum that equation (1) and (2) use at that level.
def test_capacitance_of_x_against_ac_analysis(tmp_path, extracted_tt):
    netlist, inputs = extracted_tt
    vx0 = VDD - inputs.vtn
    lines = ["* capacitance of x in the extracted buffer at tt", *ngspice.models("tt"), ".temp 25"]
    for device in netlist.devices:
        nodes = {"d": device.drain, "g": device.gate, "s": device.source, "b": device.bulk}
        lines.append(adiabatic.instance(device, device.name.lower(), nodes))
    for number, (a, b, value) in enumerate(netlist.capacitors):
        lines.append(f"cw{number} {a} {b} {value:.6g}")
    for net in sorted(netlist.nets):
        if net == "x":
            lines.append(f"vnet_x x 0 dc {vx0:.6g} ac 1")
        else:
            level = VDD if net in ("VPWR", "VPB") else 0
            lines.append(f"vnet_{net.lower()} {net} 0 dc {level:g}")
    lines += [".control", "ac lin 1 1meg 1meg",
              "let cx = abs(imag(i(vnet_x))) / (2 * pi * 1e6)",
              "echo cx = $&cx", ".endc", ".end"]
    simulated = run_deck(tmp_path, "\n".join(lines) + "\n", ["cx"])["cx"]
    x = inputs.nodes["x"]
    summed = x.gate + x.diffusion_1 + x.diffusion_2 + x.wiring + x.overlap
    assert summed == pytest.approx(simulated, rel=0.25)


# R is the mean drop across the gate at the ramp's load current. A transient
# of the same gate, ramped by one PHI trapezoid into C_L with its NMOS gate
# following equation (1), loses what equation (3) gives with that R.
def test_resistance_against_transient_loss(tmp_path, extracted_tt):
    netlist, inputs = extracted_tt
    x = inputs.nodes["x"]
    boost = adiabatic.bootstrap(x.gate, x.diffusion_1, x.diffusion_2, x.wiring + x.other_gates, VDD)
    gate = "\n".join(adiabatic.gate_instances(netlist, "x", "tphase", "tout", "tgate", "t"))
    deck = case_deck("gate_ramp.sp", gate=gate, load=f"{x.load / FF:.6g}f", start=f"{VDD - inputs.vtn:.6g}",
                     slope=f"{boost / VDD:.6g}")
    lost = run_deck(tmp_path, deck, ["lost"])["lost"]
    equation = adiabatic.output_energy(inputs.resistance["x"], x.load, pattern.PERIOD / 8, VDD)
    assert equation == pytest.approx(lost, rel=0.2)
