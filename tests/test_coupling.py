# ------------------------------------------------------------------
# test_coupling.py : phase-to-phase coupling from SPEF
# ------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from lowtide import coupling
from lowtide.coupling import CouplingError

CASES   = Path(__file__).resolve().parent / "cases"
SPEF    = CASES / "coupling_block.spef"
NETLIST = CASES / "coupling_block.v"
RAILS   = ("q1", "q1b", "q2", "q2b")


def spef_text(pairs, unit="PF", scale=1e-3, rails=RAILS):
    """A SPEF of the rails, with each coupling of pairs (fF) written under its first net."""
    lines = ["*SPEF \"ieee 1481-1999\"", "*DELIMITER :", f"*C_UNIT 1 {unit}", ""]
    for net in rails:
        lines += [f"*D_NET {net} {scale:.6g}", "*CONN", f"*I x_{net}:OUT O", "*CAP", f"1 {net}:1 {scale:.6g}"]
        for number, ((first, second), value) in enumerate(pairs.items(), 2):
            if first == net:
                lines.append(f"{number} {first}:1 {second}:1 {value * scale:.6g}")
        lines += ["*END", ""]
    return "\n".join(lines) + "\n"


# ==================================================================
# Hand calculation on tests/cases/coupling_block.spef
# ==================================================================

def test_case_against_hand_sums():
    # q1 meets q2 (1.0 fF) and q2b (0.4 fF, written under q1 only), so its
    # sum is 1.4 fF; q2 meets q1 and q1b (0.2 fF, written through the pin
    # s2:INb), 1.2 fF; couplings to q1b, din and dinb are not of the other phase
    parasitics = coupling.read_spef(SPEF)
    phases = coupling.rail_phases(NETLIST)
    assert phases == {"q1": "phi1", "q1b": "phi1", "q2": "phi2", "q2b": "phi2"}
    assert coupling.floating_coupling(parasitics, phases) == (pytest.approx(1.4), "q1", "phi1")
    assert coupling.largest_pair(parasitics, phases) == (pytest.approx(1.0), "q1", "q2")
    assert parasitics.nets["q1"] == pytest.approx(8.0)


def test_command_prints_the_figures(capsys):
    assert coupling.main([str(SPEF), str(NETLIST)]) == 0
    found = dict(re.findall(r"(?m)^(\w+) = (\S+)$", capsys.readouterr().out))
    assert float(found["max_ff"]) == pytest.approx(1.4)
    assert float(found["pair_max_ff"]) == pytest.approx(1.0)


# ==================================================================
# Picks and units
# ==================================================================

@pytest.mark.parametrize("first, second, worst", [(2.0, 3.0, "q2b"), (3.0, 2.0, "q1")])
def test_largest_sum_in_both_orders(tmp_path, first, second, worst):
    path = tmp_path / "block.spef"
    path.write_text(spef_text({("q1", "q2"): first, ("q2b", "q1b"): second, ("q1", "q2b"): 0.5}))
    phases = coupling.rail_phases(NETLIST)
    value, net, _ = coupling.floating_coupling(coupling.read_spef(path), phases)
    expected = {"q1": first + 0.5, "q2b": second + 0.5}[worst]
    assert (value, net) == (pytest.approx(expected), worst)


@pytest.mark.parametrize("unit, scale", [("PF", 1e-3), ("FF", 1.0)])
def test_just_past_the_budget_in_either_unit(tmp_path, unit, scale):
    path = tmp_path / "block.spef"
    path.write_text(spef_text({("q1", "q2"): 5.01}, unit, scale))
    value, _, _ = coupling.floating_coupling(coupling.read_spef(path), coupling.rail_phases(NETLIST))
    assert value == pytest.approx(5.01)
    assert value > 5


def test_same_phase_coupling_is_not_counted(tmp_path):
    path = tmp_path / "block.spef"
    path.write_text(spef_text({("q1", "q1b"): 9.0, ("q2", "q2b"): 9.0}))
    assert coupling.floating_coupling(coupling.read_spef(path), coupling.rail_phases(NETLIST))[0] == 0


# ==================================================================
# Bad input
# ==================================================================

@pytest.mark.parametrize("which", ["spef", "netlist"])
def test_missing_input_fails(tmp_path, capsys, which):
    absent = tmp_path / "absent"
    args = [str(absent), str(NETLIST)] if which == "spef" else [str(SPEF), str(absent)]
    assert coupling.main(args) == 2
    assert str(absent) in capsys.readouterr().err


@pytest.mark.parametrize("edit, message", [
    (("2 *3:1 *5:1 0.0010", "2 *3:1 *5:1 0.00x0"), "not a number"),
    (("*C_UNIT 1 PF", "*C_UNIT 1 KF"), "unreadable capacitance unit"),
    (("*C_UNIT 1 PF\n", ""), "no \\*C_UNIT"),
    (("3 *3:2 *6:1 0.0004", "3 *3:2 *12:1 0.0004"), "no known net"),
    (("*CONN\n*I *8:OUTb O", "*CONN\n*X *8:OUTb O"), "unreadable connection"),
], ids=["number", "unit", "no-unit", "unknown-node", "connection"])
def test_garbled_spef_fails(tmp_path, edit, message):
    old, new = edit
    text = SPEF.read_text()
    assert old in text
    path = tmp_path / "block.spef"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(CouplingError, match=re.escape(str(path)) + ".*" + message):
        coupling.read_spef(path)


def test_rail_without_parasitics_fails(tmp_path):
    path = tmp_path / "block.spef"
    path.write_text(spef_text({("q1", "q2"): 1.0}, rails=RAILS[:3]))
    with pytest.raises(CouplingError, match="no parasitics for q2b"):
        coupling.floating_coupling(coupling.read_spef(path), coupling.rail_phases(NETLIST))


@pytest.mark.parametrize("edit, message", [
    ((".PHI(phi2), ", ""), "lacks PHI"),
    ((".PHI(phi2)", ".PHI(phi1)"), "fewer than two phases"),
], ids=["no-phi", "one-phase"])
def test_garbled_netlist_fails(tmp_path, edit, message):
    path = tmp_path / "block.v"
    path.write_text(NETLIST.read_text().replace(*edit))
    with pytest.raises(CouplingError, match=re.escape(str(path)) + ".*" + message):
        coupling.rail_phases(path)


# ==================================================================
# Extracted cells
# ==================================================================

def test_cells_of_the_block_are_extracted(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt lowtide__cpal_buf_1 IN INb OUT OUTb PHI VGND VNB VPB VPWR\n.ends\n")
    assert coupling.check_cells(NETLIST, netlist) == ["lowtide__cpal_buf_1"]


@pytest.mark.parametrize("text, message", [
    (".subckt lowtide__cpal_buf_2 IN INb OUT OUTb PHI\n.ends\n", "no .subckt lowtide__cpal_buf_1"),
    (".subckt lowtide__cpal_buf_1 IN INb OUT PHI\n.ends\n", "has no port OUTb"),
], ids=["absent-cell", "absent-port"])
def test_cells_missing_from_the_netlist_fail(tmp_path, text, message):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    with pytest.raises(CouplingError, match=re.escape(str(netlist)) + ".*" + message):
        coupling.check_cells(NETLIST, netlist)


def test_command_fails_without_its_cells(tmp_path, capsys):
    absent = tmp_path / "cells.spice"
    assert coupling.main([str(SPEF), str(NETLIST), "--cells", str(absent)]) == 2
    assert str(absent) in capsys.readouterr().err
