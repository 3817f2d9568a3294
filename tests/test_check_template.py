# ------------------------------------------------------------------
# test_check_template.py : row template rules and pin access
# ------------------------------------------------------------------

import importlib.util
import random
import shutil
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from lowtide.layout import cells, gds, pin_access, tech, technology
from lowtide.layout import check_template as check
from lowtide.layout import template as row
from lowtide.layout import template_rules as rules
from lowtide.layout.cells import inv
from lowtide.layout.cells.common import row_cell
from lowtide.layout.layout import Layout, PinShape
from lowtide.layout.template_rules import TemplateError

ROOT      = Path(__file__).resolve().parent.parent
CASE_DIR  = Path(__file__).resolve().parent / "cases" / "template"
SUPPLIES  = ("VGND", "VPWR", "VPB", "VNB")


def load_cases(file):
    spec = importlib.util.spec_from_file_location(f"template_{file.stem}", file)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.CASES


CASES        = load_cases(CASE_DIR / "cases.py")
ACCESS_CASES = load_cases(CASE_DIR / "access_cases.py")


def assert_problems(problems, expect, prefix):
    assert len(problems) == len(expect), "\n".join(problems)
    for fragments in expect:
        matching = [p for p in problems if all(f in p for f in fragments)]
        assert matching, f"no problem holds {fragments}:\n" + "\n".join(problems)
    for problem in problems:
        assert problem.startswith(prefix)


# ==================================================================
# Drawn cases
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


def labelled_nets(entries):
    nets = []
    for entry in entries:
        if entry[0] == "pin":
            nets.append(entry[2])
        elif entry[0] == "label":
            nets.append(entry[2])
        elif entry[0] == "child":
            nets += labelled_nets(entry[2])
    return sorted({net for net in nets if net not in SUPPLIES})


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
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    return path


def case_pins(case):
    return case.get("pins", labelled_nets(case["shapes"]))


# ==================================================================
# Layout cases
# ==================================================================

def case_layout(name, case):
    layout = Layout(f"case_{name}", case.get("sites", 3))
    half = row.RAIL_HALF
    layout.pin("VGND", "met1", (0, -half, layout.width, half), "INOUT", "GROUND")
    layout.pin("VPWR", "met1", (0, row.ROW_HEIGHT - half, layout.width, row.ROW_HEIGHT + half), "INOUT", "POWER")

    for entry in case["shapes"]:
        kind = entry[0]
        if kind == "pin":
            _, net, layer, box = entry
            layout.pin(net, layer, box)
        elif kind == "wire":
            _, net, layer, box = entry
            layout.rect(layer, box, net)
        elif kind == "obs":
            # a shape of no net, appended as given: the corner cases sit off
            # the 5 nm grid that Layout.rect enforces
            _, layer, box = entry
            layout.design.append(technology.rect(box, layer))
        else:
            raise ValueError(f"unknown layout case entry {kind}")
    return layout


def access_signals(case):
    pins = {entry[1] for entry in case["shapes"] if entry[0] == "pin"}
    return case.get("signals", sorted(pins - set(SUPPLIES)))


# ==================================================================
# Fixtures
# ==================================================================

@pytest.fixture
def inverter(tmp_path):
    return gds.write(cells.generate("lowtide__inv_1"), tmp_path / "gds" / "lowtide__inv_1.gds")


@pytest.fixture
def gds_copy(built, tmp_path):
    return Path(shutil.copytree(built, tmp_path / "gds"))


INV_SIGNALS = ["A", "Y"]

# ==================================================================
# Template rule cases
# ==================================================================

@pytest.mark.parametrize("name", sorted(CASES))
def test_case(name, tmp_path):
    case = CASES[name]
    path = write_case(name, case, tmp_path)
    assert_problems(rules.check_file(path, case_pins(case)), case["expect"], f"{path}: case_{name}: ")


def test_case_table_covers_both_outcomes():
    passing = [name for name, case in CASES.items() if not case["expect"]]
    assert passing and len(passing) < len(CASES)


def test_inverter_passes(inverter):
    assert rules.check_file(inverter, INV_SIGNALS) == []
    report = rules.inspect(inverter, INV_SIGNALS)
    assert report.cell == "lowtide__inv_1"
    assert report.signals == ["A", "Y"] and not report.phase
    assert report.summary() == "signal pins A, Y; no PHI"


def test_inverter_with_short_pin_fails(tmp_path):
    layout = cells.generate("lowtide__inv_1")
    a = row.column_x(1)
    for pin in layout.pins:
        if pin.net == "A":
            pin.box = (a - 85, row.track_y(2) - 85, a + 85, row.track_y(3) + 80)
    path = gds.write(layout, tmp_path / "lowtide__inv_1.gds")

    problems = rules.check_file(path, INV_SIGNALS)
    assert len(problems) == 1
    assert "lowtide__inv_1: pin A" in problems[0] and "t3 short by 0.005 um" in problems[0]


def test_inverter_without_labels_fails(tmp_path):
    layout = cells.generate("lowtide__inv_1")
    layout.pins = [pin for pin in layout.pins if pin.net in SUPPLIES]
    path = gds.write(layout, tmp_path / "lowtide__inv_1.gds")

    problems = rules.check_file(path, INV_SIGNALS)
    assert problems == [f"{path}: lowtide__inv_1: pin A: no label in the layout",
                        f"{path}: lowtide__inv_1: pin Y: no label in the layout"]


# ==================================================================
# Unreadable GDS
# ==================================================================

def test_missing_file(tmp_path):
    path = tmp_path / "lowtide__gone_1.gds"
    with pytest.raises(TemplateError, match="lowtide__gone_1.gds: no such GDS file"):
        rules.check_file(path, INV_SIGNALS)


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_random_bytes(tmp_path, seed):
    path = tmp_path / f"garbled_{seed}.gds"
    path.write_bytes(random.Random(seed).randbytes(4096))
    with pytest.raises(TemplateError, match=f"garbled_{seed}.gds"):
        rules.check_file(path, INV_SIGNALS)


def test_random_bytes_behind_header(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + random.Random(4).randbytes(4096))
    with pytest.raises(TemplateError, match="garbled.gds"):
        rules.check_file(path, INV_SIGNALS)


@pytest.mark.parametrize("keep", [0, 6, 100, 0.5, -4])
def test_cut_short(inverter, tmp_path, keep):
    data = inverter.read_bytes()
    size = int(len(data) * keep) if isinstance(keep, float) else keep % len(data)
    path = tmp_path / "cut.gds"
    path.write_bytes(data[:size])
    with pytest.raises(TemplateError, match="cut.gds"):
        rules.check_file(path, INV_SIGNALS)


def test_no_top_cell(tmp_path):
    path = tmp_path / "empty.gds"
    gdstk.Library("lowtide", unit=gds.UNIT, precision=gds.PRECISION).write_gds(str(path))
    with pytest.raises(TemplateError, match="empty.gds: no top cell"):
        rules.check_file(path, INV_SIGNALS)


def test_two_top_cells(tmp_path):
    library = gdstk.Library("lowtide", unit=gds.UNIT, precision=gds.PRECISION)
    library.new_cell("lowtide__one_1")
    library.new_cell("lowtide__two_1")
    path = tmp_path / "pair.gds"
    library.write_gds(str(path))
    with pytest.raises(TemplateError, match="pair.gds: 2 top cells"):
        rules.check_file(path, INV_SIGNALS)


def test_directory_is_unreadable(tmp_path):
    with pytest.raises(TemplateError, match=str(tmp_path)):
        rules.check_file(tmp_path, INV_SIGNALS)


# ==================================================================
# Pin access cases
# ==================================================================

@pytest.mark.parametrize("name", sorted(ACCESS_CASES))
def test_access_case(name):
    case = ACCESS_CASES[name]
    problems = pin_access.check_layout(case_layout(name, case), access_signals(case))
    assert_problems(problems, case["expect"], f"case_{name}: ")


def test_access_case_table_covers_both_outcomes():
    passing = [name for name, case in ACCESS_CASES.items() if not case["expect"]]
    assert passing and len(passing) < len(ACCESS_CASES)


def test_access_report_lists_reachable_tracks():
    case = {"shapes": [("pin", "Y", "li1", (1065, 765, 1235, 1615)),
                       ("pin", "A", "li1", (605, 765, 775, 1275)),
                       ("pin", "PHI", "li1", (145, 425, 315, 1955)),
                       ("obs", "met1", (0, 1460, 1380, 1600))]}
    report = pin_access.inspect(case_layout("report", case), ["A", "PHI", "Y"])
    assert report.cell == "case_report" and report.passed
    assert [(pin.net, pin.columns, pin.reachable) for pin in report.pins] == [("A", [690], [2, 3]),
                                                                              ("Y", [1150], [2, 3])]
    assert report.summary() == "access A t2 t3, Y t2 t3"


@pytest.mark.parametrize("name", sorted(cells.NAMES))
def test_registry_layout_has_access(name):
    layout = cells.generate(name)
    report = pin_access.inspect(layout, check.signals_of(cells.model(name)))
    assert report.passed, report.problems
    for pin in report.pins:
        assert len(pin.columns) == 1 and row.is_column(pin.columns[0]), f"{name} pin {pin.net}"


def test_registry_logic_cells_have_pins():
    for name in cells.LOGIC:
        report = pin_access.inspect(cells.generate(name), check.signals_of(cells.model(name)))
        assert report.pins, name


def test_inverter_access():
    report = pin_access.inspect(cells.generate("lowtide__inv_1"), INV_SIGNALS)
    assert report.summary() == "access A t2 t3, Y t2 t3 t4"


def test_inverter_jumper_takes_t3():
    layout = cells.generate("lowtide__inv_1")
    layout.rect("met1", (0, 1120, 1380, 1260), "X")
    problems = pin_access.check_layout(layout, INV_SIGNALS)
    assert len(problems) == 1
    assert problems[0].startswith("lowtide__inv_1: pin A: reaches t2 only")
    assert "met1 of X (0.000, 1.120)-(1.380, 1.260) overlapping" in problems[0]


# ==================================================================
# Garbled layouts
# ==================================================================

GARBLED_BOXES = {
    "empty":       (690, 765, 690, 1275),
    "upside_down": (605, 1275, 775, 765),
    "three":       (605, 765, 775),
    "none":        None,
    "text":        (605, 765, 775, "1.275 um"),
}


@pytest.mark.parametrize("name", sorted(GARBLED_BOXES))
def test_garbled_pin_box(name):
    layout = case_layout("garbled", {"shapes": [("pin", "A", "li1", (605, 765, 775, 1275))]})
    layout.pins.append(PinShape("Y", "li1", GARBLED_BOXES[name], "OUTPUT"))
    with pytest.raises(TemplateError, match="case_garbled: pin Y box"):
        pin_access.inspect(layout, ["A", "Y"])


def test_garbled_obstruction():
    layout = case_layout("garbled", {"shapes": [("pin", "A", "li1", (605, 765, 775, 1275))]})
    layout.design.append(technology.rect((400, 1440, 400, 1580), "met1"))
    with pytest.raises(TemplateError, match="case_garbled: met1 of no net box .* is empty"):
        pin_access.inspect(layout, ["A"])


# ==================================================================
# Command on the registry
# ==================================================================

def lines_by_cell(out):
    return {line.split()[1]: line for line in out.splitlines()}


def test_main_passes_registry(built, capsys):
    assert check.main(["--gds", str(built)]) == 0
    lines = lines_by_cell(capsys.readouterr().out)
    assert sorted(lines) == sorted(cells.NAMES)
    assert all(line.startswith("PASS") for line in lines.values())
    assert lines["lowtide__inv_1"].endswith("signal pins A, Y; no PHI; layout: access A t2 t3, Y t2 t3 t4")
    assert "PHI on t1 and t5" in lines["lowtide__cpal_buf_1"]
    assert "no signal pins; no PHI; layout: no signal pins" in lines["lowtide__tap_1"]


def test_main_missing_gds(gds_copy, capsys):
    (gds_copy / "lowtide__tap_1.gds").unlink()
    assert check.main(["--gds", str(gds_copy)]) == 1
    captured = capsys.readouterr()
    lines = lines_by_cell(captured.out)
    assert lines["lowtide__tap_1"] == f"FAIL  {'lowtide__tap_1':24s} {gds_copy / 'lowtide__tap_1.gds'}: no such GDS file"
    assert [name for name, line in lines.items() if line.startswith("FAIL")] == ["lowtide__tap_1"]
    assert f"1 of {len(cells.NAMES)} cells fail" in captured.err


def test_main_gds_of_another_cell(gds_copy, capsys):
    shutil.copy(gds_copy / "lowtide__fill_1.gds", gds_copy / "lowtide__tap_1.gds")
    assert check.main(["lowtide__tap_1", "--gds", str(gds_copy)]) == 1
    assert "top cell lowtide__fill_1 is not lowtide__tap_1" in capsys.readouterr().out


def test_main_garbled_gds(gds_copy, capsys):
    path = gds_copy / "lowtide__inv_1.gds"
    path.write_bytes(random.Random(5).randbytes(512))
    assert check.main(["lowtide__inv_1", "--gds", str(gds_copy)]) == 1
    out = capsys.readouterr().out
    assert out.startswith("FAIL  lowtide__inv_1") and f"{path}: not a GDSII stream" in out


def test_main_unknown_cell(built, capsys):
    assert check.main(["lowtide__gone_1", "lowtide__inv_1", "--gds", str(built)]) == 1
    captured = capsys.readouterr()
    lines = lines_by_cell(captured.out)
    assert lines["lowtide__gone_1"].startswith("FAIL") and "unknown cell lowtide__gone_1" in lines["lowtide__gone_1"]
    assert lines["lowtide__inv_1"].startswith("PASS")
    assert "1 of 2 cells fail" in captured.err


def test_main_labels_missing(gds_copy, capsys):
    layout = cells.generate("lowtide__inv_1")
    layout.pins = [pin for pin in layout.pins if pin.net in SUPPLIES]
    path = gds.write(layout, gds_copy / "lowtide__inv_1.gds")

    assert check.main(["lowtide__inv_1", "--gds", str(gds_copy)]) == 1
    out = capsys.readouterr().out
    assert out.startswith("FAIL  lowtide__inv_1")
    assert f"{path}: pin A: no label in the layout; {path}: pin Y: no label in the layout" in out
    assert "lowtide__inv_1 layout" not in out


def bare(name):
    return row_cell(name, 3)


def test_main_logic_cell_without_pins(gds_copy, capsys, monkeypatch):
    name = "lowtide__bare_1"
    monkeypatch.setitem(cells.LIBRARY, name, cells.Entry(name, bare, inv.MODEL))
    path = gds.write(bare(name), gds_copy / f"{name}.gds")

    assert check.main([name, "--gds", str(gds_copy)]) == 1
    out = capsys.readouterr().out
    assert out.startswith(f"FAIL  {name}")
    for net in INV_SIGNALS:
        assert f"{path}: pin {net}: no label in the layout" in out
        assert f"{name} layout: pin {net}: not a pin of the layout" in out


def inverter_with_jumper(name):
    layout = inv.generate(name)
    layout.rect("met1", (0, 1120, 1380, 1260), "X")
    return layout


def test_main_access_problem(built, capsys, monkeypatch):
    monkeypatch.setitem(cells.LIBRARY, "lowtide__inv_1",
                        cells.Entry("lowtide__inv_1", inverter_with_jumper, inv.MODEL))
    assert check.main(["lowtide__inv_1", "--gds", str(built)]) == 1
    out = capsys.readouterr().out
    assert out.startswith("FAIL  lowtide__inv_1           lowtide__inv_1 layout: pin A: reaches t2 only")
    assert "met1 of X (0.000, 1.120)-(1.380, 1.260) overlapping" in out


def failing_generator(name):
    raise ValueError("box (0, 0, 0, 5) is empty")


def test_main_generator_fails(built, capsys, monkeypatch):
    monkeypatch.setitem(cells.LIBRARY, "lowtide__inv_1",
                        cells.Entry("lowtide__inv_1", failing_generator, inv.MODEL))
    assert check.main(["lowtide__inv_1", "--gds", str(built)]) == 1
    assert "lowtide__inv_1 layout: box (0, 0, 0, 5) is empty" in capsys.readouterr().out


@pytest.mark.parametrize("bad_first", [True, False])
def test_main_fails_on_any_bad_cell(gds_copy, capsys, bad_first):
    layout = cells.generate("lowtide__inv_1")
    a = row.column_x(1)
    for pin in layout.pins:
        if pin.net == "A":
            pin.box = (a - 85, row.track_y(2) - 85, a + 85, row.track_y(3) + 80)
    gds.write(layout, gds_copy / "lowtide__inv_1.gds")
    names = ["lowtide__inv_1", "lowtide__cpal_buf_1"]
    if not bad_first:
        names.reverse()

    assert check.main(names + ["--gds", str(gds_copy)]) == 1
    captured = capsys.readouterr()
    lines = lines_by_cell(captured.out)
    assert lines["lowtide__inv_1"].startswith("FAIL") and "t3 short by 0.005 um" in lines["lowtide__inv_1"]
    assert lines["lowtide__cpal_buf_1"].startswith("PASS")
    assert "1 of 2 cells fail" in captured.err


# one run of the command: the garbled cell fails and every other cell of the
# registry still passes
def test_module_entry(gds_copy):
    command = [sys.executable, "-m", "lowtide.layout.check_template", "--gds", str(gds_copy)]
    garbled = gds_copy / "lowtide__fill_1.gds"
    garbled.write_bytes(random.Random(5).randbytes(512))
    bad = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert bad.returncode == 1
    assert "FAIL  lowtide__fill_1" in bad.stdout and str(garbled) in bad.stdout
    lines = bad.stdout.splitlines()
    assert len(lines) == len(cells.NAMES)
    assert sum(line.startswith("PASS") for line in lines) == len(cells.NAMES) - 1
