# ------------------------------------------------------------------
# test_coupling.py : phase-to-phase coupling from Magic's extraction
# ------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import gdstk
import pytest

from lowtide.block import coupling
from lowtide.block.coupling import CouplingError

ROOT   = Path(__file__).resolve().parent.parent
CASES  = ROOT / "tests" / "cases" / "coupling"
TOP    = "mini.ext"
BLOCK  = "block.v"
CELLS  = "cells.spice"
BUFFER = "lowtide__cpal_buf_1.ext"
TAP    = "lowtide__tap_1.ext"


def case(tmp_path, edits=(), drop=()):
    """A copy of tests/cases/coupling with each (file, old, new) edit made once."""
    folder = tmp_path / "case"
    shutil.copytree(CASES, folder)
    for name, old, new in edits:
        text = (folder / name).read_text()
        assert old in text, f"{old!r} is not in {name}"
        (folder / name).write_text(text.replace(old, new, 1))
    for name in drop:
        (folder / name).unlink()
    return folder


def run(folder):
    return coupling.report(folder / TOP, folder / BLOCK, folder / CELLS)


def figures(lines):
    return {name: float(value) for name, value in
            (re.fullmatch(r"(\w+) = (\S+)", line).groups() for line in lines if " = " in line)}


def top_with(folder, caps):
    """Replace the cap lines of the case's top cell by caps, (name, name, aF)."""
    path = folder / TOP
    kept = [line for line in path.read_text().splitlines() if not line.startswith("cap ")]
    kept += [f'cap "{first}" "{second}" {value}' for first, second, value in caps]
    path.write_text("\n".join(kept) + "\n")


# ==================================================================
# Hand sums on tests/cases/coupling
# ==================================================================

def test_case_against_hand_sums(tmp_path):
    # q1 meets the phi2 strap (300 aF, through the name s2/PHI) and q2
    # (150 aF), 0.45 fF; q2 meets phi1 (200 aF) and q1, 0.35 fF; q1b meets
    # an inner node of s2, 0.04 fF; q1 to phi1 (same phase) and q2b to the
    # tap's VPWR (no phase) are not counted
    found = figures(run(case(tmp_path)))
    assert found == pytest.approx({"max_ff": 0.45, "strap_max_ff": 0.3, "pair_max_ff": 0.15, "devices": 6})


def test_worst_rail_and_partners_are_named(tmp_path):
    lines = run(case(tmp_path))
    assert any(line.startswith("worst rail: q1 on phi1, 0.45 fF") for line in lines)
    assert "largest partners of q1 (fF): phi2 0.3, q2 0.15" in lines
    assert "largest pair: q1 and q2" in lines


def test_rails_by_owner(tmp_path):
    folder = case(tmp_path)
    block = coupling.read_block(folder / BLOCK)
    result = coupling.couplings(coupling.read_hierarchy(folder / TOP), block)
    assert result.rails == {"q1": pytest.approx((0.45, 0.3)), "q1b": pytest.approx((0.04, 0.0)),
                            "q2": pytest.approx((0.35, 0.2)), "q2b": (0.0, 0.0)}


def test_command_prints_the_figures(capsys):
    assert coupling.main([str(CASES / TOP), str(CASES / BLOCK), "--cells", str(CASES / CELLS)]) == 0
    out = capsys.readouterr().out
    assert figures(out.splitlines())["max_ff"] == pytest.approx(0.45)


# ==================================================================
# Picks
# ==================================================================

@pytest.mark.parametrize("to_phi2, to_phi1, worst", [(300, 500, "q2"), (500, 300, "q1")])
def test_worst_rail_in_both_orders(tmp_path, to_phi2, to_phi1, worst):
    folder = case(tmp_path)
    top_with(folder, [("m1_100_600#", "phi2", to_phi2), ("m2_300_600#", "s1/PHI", to_phi1),
                      ("s1/OUT", "s2/OUT", 10)])
    lines = run(folder)
    assert figures(lines)["max_ff"] == pytest.approx((max(to_phi1, to_phi2) + 10) / 1000)
    assert any(line.startswith(f"worst rail: {worst} on ") for line in lines)


def budget():
    rows = tomllib.loads((ROOT / "signoff" / "lowtide.toml").read_text())["spec"]
    (row,) = [row for row in rows if row["name"] == "block_coupling"]
    assert row["figure"] == "coupling.max_ff"
    return row["max"]


@pytest.mark.parametrize("over", [-1, 1])
def test_rail_just_past_the_budget(tmp_path, over):
    # q1 at the budget plus or minus 1 aF: 10 aF to q2 and the rest to the phi2 strap
    folder = case(tmp_path)
    value = round(budget() * 1000) + over
    top_with(folder, [("m1_100_600#", "phi2", value - 10), ("s1/OUT", "s2/OUT", 10)])
    assert (figures(run(folder))["max_ff"] > budget()) == (over > 0)


@pytest.mark.parametrize("first, second, pair", [(120, 80, ("q1", "q2")), (80, 120, ("q1b", "q2"))])
def test_largest_pair_in_both_orders(tmp_path, first, second, pair):
    folder = case(tmp_path)
    top_with(folder, [("s1/OUT", "s2/OUT", first), ("m1_100_700#", "m2_300_600#", second)])
    assert f"largest pair: {pair[0]} and {pair[1]}" in run(folder)
    assert figures(run(folder))["pair_max_ff"] == pytest.approx(max(first, second) / 1000)


def test_capacitance_scale_is_applied(tmp_path):
    folder = case(tmp_path, [(TOP, "scale 1000 1 500000", "scale 1000 0.5 500000")])
    assert figures(run(folder))["max_ff"] == pytest.approx(0.225)


# ==================================================================
# Checks that fail
# ==================================================================

def test_extraction_without_rail_coupling_fails(tmp_path):
    folder = case(tmp_path)
    top_with(folder, [])
    with pytest.raises(CouplingError, match=re.escape(str(folder / TOP)) + ".*no coupling between two CPAL rails"):
        run(folder)


def test_coupling_to_straps_alone_fails(tmp_path):
    folder = case(tmp_path)
    top_with(folder, [("m1_100_600#", "phi2", 300)])
    with pytest.raises(CouplingError, match="no coupling between two CPAL rails"):
        run(folder)


@pytest.mark.parametrize("edits", [
    [(CELLS, "Cw0 IN OUT", "X3 IN OUT VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\nCw0 IN OUT")],
    [(TOP, "substrate ", 'device msubckt sky130_fd_pr__nfet_01v8 0 0 1 1 l=30 w=84 "VSUBS" "phi1" 60 0\n'
                         "substrate ")],
    [(BUFFER, 'device msubckt sky130_fd_pr__pfet_01v8', 'fet pfet 0 0 1 1 "VPB"\n'
                                                        'device msubckt sky130_fd_pr__pfet_01v8')],
], ids=["netlist-more", "device-in-top", "cell-more"])
def test_wrong_device_count_fails(tmp_path, edits):
    folder = case(tmp_path, edits)
    with pytest.raises(CouplingError, match=re.escape(str(folder / TOP)) + r": Magic finds \d+ devices"):
        run(folder)


def test_cell_of_the_netlist_in_a_subcircuit_counts_its_devices(tmp_path):
    folder = case(tmp_path, [(CELLS, "sky130_fd_pr__pfet_01v8 w=0.42 l=0.15", "pmos"),
                             (CELLS, ".ends\n", ".ends\n.subckt pmos d g s b\n"
                                               "X0 d g s b sky130_fd_pr__pfet_01v8 w=0.42 l=0.15\n.ends\n")])
    assert figures(run(folder))["devices"] == 6


def test_device_free_cell_may_be_missing_from_the_netlist(tmp_path):
    # the tap cell is in no netlist: its .ext holds no device, so it counts 0
    assert figures(run(case(tmp_path)))["devices"] == 6


def test_cell_with_devices_missing_from_the_netlist_fails(tmp_path):
    folder = case(tmp_path, [(TAP, "cap ", 'device msubckt sky130_fd_pr__nfet_01v8 0 0 1 1 l=30 w=84 '
                                           '"VGND" "VPWR" 60 0\ncap ')])
    with pytest.raises(CouplingError, match=re.escape(str(folder / CELLS)) + ": no .subckt lowtide__tap_1"):
        run(folder)


@pytest.mark.parametrize("magic, passes", [(599, True), (601, False), (401, True), (399, False)])
def test_in_cell_in_to_out_limit(tmp_path, magic, passes):
    # the netlist holds 0.5 fF from IN to OUT, so 0.4 to 0.6 fF pass
    folder = case(tmp_path, [(BUFFER, 'cap "OUT" "IN" 500', f'cap "OUT" "IN" {magic}')])
    if passes:
        run(folder)
        return
    with pytest.raises(CouplingError, match=re.escape(str(folder / BUFFER)) + r": IN to OUT .* more than 20%"):
        run(folder)


def test_in_to_out_missing_from_the_netlist_fails(tmp_path):
    folder = case(tmp_path, [(CELLS, "Cw0 IN OUT 5e-16\n", "")])
    with pytest.raises(CouplingError, match=re.escape(str(folder / CELLS)) + ".*no capacitor between IN and OUT"):
        run(folder)


def test_shorted_nets_fail(tmp_path):
    folder = case(tmp_path, [(TOP, 'merge "s1/VGND" "tap0/VGND"', 'merge "s1/OUTb" "s2/OUT"')])
    with pytest.raises(CouplingError, match=re.escape(str(folder / TOP)) + ".*joined into one node"):
        run(folder)


def test_phase_net_in_pieces_fails(tmp_path):
    folder = case(tmp_path, [(TOP, 'merge "phi2" "s2/PHI"\n', "")])
    with pytest.raises(CouplingError, match=re.escape(str(folder / TOP)) + ": net phi2 is in 2 unconnected pieces"):
        run(folder)


@pytest.mark.parametrize("edits, message", [
    ([(BLOCK, "lowtide__tap_1      tap0", "lowtide__tap_1      tap1")], "no use tap1 of lowtide__tap_1"),
    ([(TOP, "use lowtide__tap_1 tap0", "use lowtide__tap_1 tap9")], "no use tap0 of lowtide__tap_1"),
    ([(BLOCK, "    lowtide__tap_1      tap0 ();\n", "")], "uses tap0 are not instances"),
], ids=["renamed-instance", "renamed-use", "extra-use"])
def test_uses_must_be_the_instances(tmp_path, edits, message):
    folder = case(tmp_path, edits)
    with pytest.raises(CouplingError, match=re.escape(str(folder / TOP)) + ": " + message):
        run(folder)


# ==================================================================
# Missing and garbled input
# ==================================================================

@pytest.mark.parametrize("name", [TOP, BUFFER, TAP, BLOCK, CELLS])
def test_missing_file_fails(tmp_path, capsys, name):
    folder = case(tmp_path, drop=[name])
    assert coupling.main([str(folder / TOP), str(folder / BLOCK), "--cells", str(folder / CELLS)]) == 2
    assert str(folder / name) in capsys.readouterr().err


@pytest.mark.parametrize("name, old, new, message", [
    (TOP, 'cap "s1/OUT" "s2/OUT" 150', 'cap "s1/OUT" "s2/OUT" 1x0', ":27: not a number: 1x0"),
    (TOP, 'cap "s1/OUT" "s2/OUT" 150', 'cap "s1/OUT" 150', ":27: unreadable cap line"),
    (TOP, "use lowtide__tap_1 tap0 1 0 5336 0 1 0", "use lowtide__tap_1 tap0 1 0", ":8: unreadable use line"),
    (TOP, "merge \"phi2\" \"s2/PHI\"", "marge \"phi2\" \"s2/PHI\"", ":18: unexpected line"),
    (BUFFER, 'cap "PHI" "OUTb" 300', 'cap "PHI" "OUTb" three', ":24: not a number: three"),
    (TOP, "scale 1000 1 500000\n", "", ":24: cap before the scale line"),
    (TAP, "scale 1000 1 500000\n", "", ":9: cap before the scale line"),
    (TOP, "scale 1000 1 500000", "scale 1000 1", ":5: unreadable scale line"),
    (TOP, "scale 1000 1 500000", "scale 1000 0 500000", ":5: capacitance scale 0 is not positive"),
    (TOP, "scale 1000 1 500000", "scale 1000 1 500000\nscale 1000 1 500000", ":6: a second scale line"),
    (TOP, "scale 1000 1 500000", "scale 1000 1 5e5x", ":5: not a number: 5e5x"),
    (TOP, 'cap "s1/OUT" "s2/OUT" 150', 'cap "s1/OUT" "s2/OUT" nan', ":27: not a number: nan"),
    (TOP, 'cap "s1/OUT" "s2/OUT" 150', 'cap "s1/OUT" "s7/OUT" 150', ": s7/OUT names no use"),
    (TOP, 'cap "s1/OUT" "s2/OUT" 150', 'cap "s1/OUT" "s2/OUTc" 150', ": s2/OUTc: .* has no node OUTc"),
], ids=["number", "cap-fields", "use-fields", "keyword", "cell-number", "no-scale", "tap-no-scale", "scale-fields",
        "scale-zero", "two-scales", "scale-number", "nan", "unknown-use", "unknown-node"])
def test_garbled_ext_fails(tmp_path, name, old, new, message):
    folder = case(tmp_path, [(name, old, new)])
    with pytest.raises(CouplingError, match=re.escape(str(folder / name)) + message):
        run(folder)


def test_ext_without_a_scale_line_fails(tmp_path):
    folder = case(tmp_path, [(TAP, "scale 1000 1 500000\n", ""), (TAP, 'cap "VPWR" "VGND" 14.7\n', "")])
    with pytest.raises(CouplingError, match=re.escape(str(folder / TAP)) + ": no scale line"):
        run(folder)


@pytest.mark.parametrize("old, new, message", [
    (".PHI(phi2), ", "", "lacks PHI, OUT or OUTb"),
    (".PHI(phi2)", ".PHI(phi1)", "fewer than two phases"),
    (".OUT(q2)", ".OUT(phi1)", "phi1 is both a phase and a CPAL output"),
], ids=["no-phi", "one-phase", "phase-as-rail"])
def test_garbled_netlist_fails(tmp_path, old, new, message):
    folder = case(tmp_path, [(BLOCK, old, new)])
    with pytest.raises(CouplingError, match=re.escape(str(folder / BLOCK)) + ".*" + message):
        run(folder)


def test_garbled_cells_netlist_fails(tmp_path):
    folder = case(tmp_path, [(CELLS, "Cw0 IN OUT 5e-16", "Cw0 IN OUT 5e-1x6")])
    with pytest.raises(CouplingError, match=re.escape(str(folder / CELLS)) + r":\d+: not a value"):
        run(folder)


def test_cells_netlist_in_other_spellings_gives_the_same_report(tmp_path):
    plain = run(case(tmp_path / "plain"))
    folder = case(tmp_path / "spelled", [
        (CELLS, ".subckt lowtide__cpal_buf_1 IN INb OUT", ".SUBCKT lowtide__cpal_buf_1 IN INb\n+ OUT"),
        (CELLS, "Cw0 IN OUT 5e-16", "Cw0 IN OUT 0.5fF $ **FLOATING"),
        (CELLS, "X2 OUT OUTb PHI VPB sky130_fd_pr__pfet_01v8", "X2 OUT OUTb PHI VPB\n   + sky130_fd_pr__pfet_01v8"),
        (CELLS, ".ends", ".ENDS lowtide__cpal_buf_1")])
    assert run(folder) == plain


def test_subcircuit_names_ignore_case(tmp_path):
    # PMOS is the .subckt pmos, so each buffer counts its two devices: 2 * 4 against Magic's 6
    folder = case(tmp_path, [(CELLS, "sky130_fd_pr__pfet_01v8 w=0.42 l=0.15", "PMOS"),
                             (CELLS, ".ends\n", ".ends\n.subckt pmos d g s b\n"
                                               "X0 d g s b sky130_fd_pr__pfet_01v8 w=0.42 l=0.15\n"
                                               "X1 d g s b sky130_fd_pr__pfet_01v8 w=0.42 l=0.15\n.ends\n")])
    with pytest.raises(CouplingError, match=r"Magic finds 6 devices, .* needs 8"):
        run(folder)


@pytest.mark.parametrize("old, new, message", [
    (".ends\n", ".ends\n.subckt lowtide__cpal_buf_1 A\n.ends\n", r":9: a second \.subckt lowtide__cpal_buf_1"),
    (".ends\n", "", r": \.subckt lowtide__cpal_buf_1 is never closed"),
    ("X1 OUTb y PHI VNB", "X1 OUTb y PHI VNB w=1 W=2", r":4: parameter W is given twice"),
], ids=["twice", "unclosed", "parameter-twice"])
def test_garbled_cells_structure_fails(tmp_path, old, new, message):
    folder = case(tmp_path, [(CELLS, old, new)])
    with pytest.raises(CouplingError, match=re.escape(str(folder / CELLS)) + message):
        run(folder)


# ==================================================================
# Magic on drawn cases
# ==================================================================

TECH     = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "magic"
METAL1   = (68, 20)
LABEL1   = (68, 5)
EMPTY    = "VERSION 5.8 ;\nDESIGN lowtide_shift ;\nCOMPONENTS {count} ;\n{rows}END COMPONENTS\nEND DESIGN\n"


def draw_block(folder, wires, uses=()):
    """lowtide_shift.gds and .def in folder: met1 wires (name, x0, y0, x1, y1) and uses (id, x, y) of one cell."""
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    top = library.new_cell("lowtide_shift")
    for name, x0, y0, x1, y1 in wires:
        top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=METAL1[0], datatype=METAL1[1]))
        top.add(gdstk.Label(name, ((x0 + x1) / 2, (y0 + y1) / 2), layer=LABEL1[0], texttype=LABEL1[1]))
    if uses:
        child = library.new_cell("child")
        child.add(gdstk.rectangle((0, 0), (1, 1), layer=METAL1[0], datatype=METAL1[1]))
        for name, x, y in uses:
            top.add(gdstk.Reference(child, (x, y)).set_gds_property(61, name))
    library.write_gds(folder / "lowtide_shift.gds")
    rows = "".join(f"    - {name} child + PLACED ( {x * 1000:.0f} {y * 1000:.0f} ) N ;\n" for name, x, y in uses)
    (folder / "lowtide_shift.def").write_text(EMPTY.format(count=len(uses), rows=rows))


def extract(folder):
    return subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(TECH / "sky130A.magicrc"),
                           str(ROOT / "flow" / "coupling.tcl")], cwd=ROOT, env=dict(os.environ, BLOCK_DIR=str(folder)),
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)


def test_parallel_met1_against_hand_calculation(tmp_path):
    # The kit's Magic tech file, extract style ngspice at nominal, gives met1
    # to met1 sidewall coupling as 44 aF/um over (spacing + 0.25 um)
    # (defaultsidewall allm1 metal1 44 0.25). Two wires 20 um long at 0.3 um
    # spacing: 44 * 20 / (0.3 + 0.25) = 1600 aF.
    assert re.search(r"^\s*defaultsidewall\s+allm1\s+metal1\s+44\s+0\.25\s*$",
                     (TECH / "sky130A.tech").read_text(), re.M)
    length, width, spacing = 20.0, 0.3, 0.3
    draw_block(tmp_path, [("A", 0, 0, length, width), ("B", 0, width + spacing, length, 2 * width + spacing)])
    done = extract(tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    found = coupling.pair_total(coupling.read_ext(tmp_path / "magic" / "lowtide_shift.ext"), "A", "B")
    hand = 44 * length / (spacing + 0.25) * 1e-3
    assert found == pytest.approx(hand, rel=0.3)


def test_use_ids_come_from_the_gds(tmp_path):
    draw_block(tmp_path, [("A", 0, 0, 5, 0.3)], uses=[("u1", 20, 0), ("u2", 30, 0)])
    done = extract(tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    assert coupling.read_ext(tmp_path / "magic" / "lowtide_shift.ext").uses == {"u1": "child", "u2": "child"}


def test_use_ids_unlike_the_def_fail(tmp_path):
    draw_block(tmp_path, [("A", 0, 0, 5, 0.3)], uses=[("u1", 20, 0)])
    definition = tmp_path / "lowtide_shift.def"
    definition.write_text(definition.read_text().replace("- u1 ", "- u7 "))
    done = extract(tmp_path)
    assert done.returncode != 0
    assert f"use ids of {tmp_path}/lowtide_shift.gds differ" in done.stderr
    assert not (tmp_path / "magic" / "lowtide_shift.ext").exists()


def test_extraction_without_the_gds_fails(tmp_path):
    done = extract(tmp_path)
    assert done.returncode != 0
    assert f"{tmp_path}/lowtide_shift.gds is missing" in done.stderr
