# ------------------------------------------------------------------
# test_check_template.py : row template check on built and drawn cells
# ------------------------------------------------------------------

import importlib.util
import random
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from lowtide import cells, gds, tech
from lowtide import check_template as check
from lowtide import template as row

ROOT = Path(__file__).resolve().parent.parent
CASE_FILE = Path(__file__).resolve().parent / "cases" / "template" / "cases.py"


def load_cases():
    spec = importlib.util.spec_from_file_location("template_cases", CASE_FILE)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.CASES


CASES = load_cases()

# ==================================================================
# Drawing cases
# ==================================================================

def rectangle(box, layer, purpose):
    number, datatype = tech.gds_number(layer, purpose)
    x0, y0, x1, y1 = (v / 1000 for v in box)
    return gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype)


def label(text, layer, at):
    number, texttype = tech.gds_number(layer, "label")
    return gdstk.Label(text, (at[0] / 1000, at[1] / 1000), layer=number, texttype=texttype)


def draw(library, cell, entries):
    for entry in entries:
        kind = entry[0]
        if kind == "pin":
            _, layer, net, box = entry
            cell.add(rectangle(box, layer, "drawing"), rectangle(box, layer, "pin"))
            cell.add(label(net, layer, ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)))
        elif kind == "rect":
            _, layer, purpose, box = entry
            cell.add(rectangle(box, layer, purpose))
        elif kind == "label":
            _, layer, net, at = entry
            cell.add(label(net, layer, at))
        elif kind == "child":
            _, (dx, dy), inner = entry
            child = library.new_cell(f"{cell.name}_part{len(library.cells)}")
            draw(library, child, inner)
            cell.add(gdstk.Reference(child, (dx / 1000, dy / 1000)))
        else:
            raise ValueError(f"unknown case entry {kind}")


def write_case(name, case, folder):
    library = gdstk.Library("lowtide", unit=gds.UNIT, precision=gds.PRECISION)
    cell = library.new_cell(f"case_{name}")
    width = row.width_of(case.get("sites", 3))

    if case.get("rails", True):
        for net, y in (("VGND", 0), ("VPWR", row.ROW_HEIGHT)):
            box = (0, y - row.RAIL_HALF, width, y + row.RAIL_HALF)
            draw(library, cell, [("pin", "met1", net, box)])

    draw(library, cell, case["shapes"])
    path = Path(folder) / f"case_{name}.gds"
    library.write_gds(str(path))
    return path


@pytest.fixture
def inverter(tmp_path):
    return gds.write(cells.generate("lowtide__inv_1"), tmp_path / "lowtide__inv_1.gds")


# ==================================================================
# Case table
# ==================================================================

@pytest.mark.parametrize("name", sorted(CASES))
def test_case(name, tmp_path):
    case = CASES[name]
    path = write_case(name, case, tmp_path)
    problems = check.check_file(path)

    assert len(problems) == len(case["expect"]), "\n".join(problems)
    for fragments in case["expect"]:
        matching = [p for p in problems if all(f in p for f in fragments)]
        assert matching, f"no problem holds {fragments}:\n" + "\n".join(problems)
    for problem in problems:
        assert problem.startswith(f"{path}: case_{name}: ")


def test_case_table_covers_both_outcomes():
    passing = [name for name, case in CASES.items() if not case["expect"]]
    assert passing and len(passing) < len(CASES)


# ==================================================================
# Built cells
# ==================================================================

def test_inverter_passes(inverter):
    assert check.check_file(inverter) == []
    report = check.inspect(inverter)
    assert report.cell == "lowtide__inv_1"
    assert report.signals == ["A", "Y"] and not report.phase


def test_inverter_with_short_pin_fails(tmp_path):
    layout = cells.generate("lowtide__inv_1")
    a = row.column_x(1)
    for pin in layout.pins:
        if pin.net == "A":
            pin.box = (a - 85, row.track_y(2) - 85, a + 85, row.track_y(3) + 80)
    path = gds.write(layout, tmp_path / "lowtide__inv_1.gds")

    problems = check.check_file(path)
    assert len(problems) == 1
    assert "lowtide__inv_1: pin A" in problems[0] and "t3 short by 0.005 um" in problems[0]


# ==================================================================
# Unreadable input
# ==================================================================

def test_missing_file(tmp_path):
    path = tmp_path / "lowtide__gone_1.gds"
    with pytest.raises(check.TemplateError, match="lowtide__gone_1.gds: no such GDS file"):
        check.check_file(path)


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_random_bytes(tmp_path, seed):
    path = tmp_path / f"garbled_{seed}.gds"
    path.write_bytes(random.Random(seed).randbytes(4096))
    with pytest.raises(check.TemplateError, match=f"garbled_{seed}.gds"):
        check.check_file(path)


def test_random_bytes_behind_header(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + random.Random(4).randbytes(4096))
    with pytest.raises(check.TemplateError, match="garbled.gds"):
        check.check_file(path)


@pytest.mark.parametrize("keep", [0, 6, 100, 0.5, -4])
def test_cut_short(inverter, tmp_path, keep):
    data = inverter.read_bytes()
    size = int(len(data) * keep) if isinstance(keep, float) else keep % len(data)
    path = tmp_path / "cut.gds"
    path.write_bytes(data[:size])
    with pytest.raises(check.TemplateError, match="cut.gds"):
        check.check_file(path)


def test_no_top_cell(tmp_path):
    path = tmp_path / "empty.gds"
    gdstk.Library("lowtide", unit=gds.UNIT, precision=gds.PRECISION).write_gds(str(path))
    with pytest.raises(check.TemplateError, match="empty.gds: no top cell"):
        check.check_file(path)


def test_two_top_cells(tmp_path):
    library = gdstk.Library("lowtide", unit=gds.UNIT, precision=gds.PRECISION)
    library.new_cell("lowtide__one_1")
    library.new_cell("lowtide__two_1")
    path = tmp_path / "pair.gds"
    library.write_gds(str(path))
    with pytest.raises(check.TemplateError, match="pair.gds: 2 top cells"):
        check.check_file(path)


def test_directory_is_unreadable(tmp_path):
    with pytest.raises(check.TemplateError, match=str(tmp_path)):
        check.check_file(tmp_path)


# ==================================================================
# Command line
# ==================================================================

def test_main_passes_clean_cells(inverter, tmp_path, capsys):
    clean = write_case("phase_clean", CASES["phase_clean"], tmp_path)
    assert check.main([str(inverter), str(clean)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 2
    assert lines[0].startswith("PASS  lowtide__inv_1") and "signal pins A, Y; no PHI" in lines[0]
    assert lines[1].startswith("PASS  case_phase_clean") and "PHI on t1 and t5" in lines[1]


@pytest.mark.parametrize("bad_first", [True, False])
def test_main_fails_on_any_bad_file(inverter, tmp_path, capsys, bad_first):
    short = write_case("landing_short_t3", CASES["landing_short_t3"], tmp_path)
    missing = tmp_path / "lowtide__gone_1.gds"
    paths = [str(short), str(missing), str(inverter)]
    if not bad_first:
        paths.reverse()

    assert check.main(paths) == 1
    captured = capsys.readouterr()
    lines = {line.split()[1]: line for line in captured.out.splitlines()}
    assert lines["lowtide__inv_1"].startswith("PASS")
    assert lines["case_landing_short_t3"].startswith("FAIL")
    assert f"{short}: pin A" in lines["case_landing_short_t3"]
    assert lines["(unreadable)"].startswith("FAIL") and str(missing) in lines["(unreadable)"]
    assert "2 of 3 files fail" in captured.err


def test_module_entry(inverter, tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(random.Random(5).randbytes(512))
    command = [sys.executable, "-m", "lowtide.check_template"]

    good = subprocess.run(command + [str(inverter)], cwd=ROOT, capture_output=True, text=True)
    assert good.returncode == 0, good.stdout + good.stderr
    bad = subprocess.run(command + [str(inverter), str(garbled)], cwd=ROOT, capture_output=True, text=True)
    assert bad.returncode == 1
    assert "FAIL" in bad.stdout and str(garbled) in bad.stdout
