# ------------------------------------------------------------------
# test_check_template.py : row template check on built and drawn cells
# ------------------------------------------------------------------

import importlib.util
import random
import re
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from lowtide import build, cells, gds, lef, tech
from lowtide import check_template as check
from lowtide import template as row

ROOT       = Path(__file__).resolve().parent.parent
CASE_DIR   = Path(__file__).resolve().parent / "cases" / "template"


def load_cases(file):
    spec = importlib.util.spec_from_file_location(f"template_{file.stem}", file)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.CASES


CASES     = load_cases(CASE_DIR / "cases.py")
LEF_CASES = load_cases(CASE_DIR / "lef_cases.py")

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
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    return path


# ==================================================================
# Abstract cases
# ==================================================================

def rect_line(box):
    return "        RECT " + " ".join(f"{value / 1000:.3f}" for value in box) + " ;"


def geometry_lines(layers, origin):
    dx, dy = origin
    lines = []
    for layer, boxes in layers.items():
        lines.append(f"      LAYER {layer} ;")
        lines += [rect_line((x0 - dx, y0 - dy, x1 - dx, y1 - dy)) for x0, y0, x1, y1 in boxes]
    return lines


def abstract_text(name, case):
    width = row.width_of(case.get("sites", 3))
    origin = case.get("origin", (0, 0))
    pins = {"VGND": {"met1": [(0, -row.RAIL_HALF, width, row.RAIL_HALF)]},
            "VPWR": {"met1": [(0, row.ROW_HEIGHT - row.RAIL_HALF, width, row.ROW_HEIGHT + row.RAIL_HALF)]}}
    obstructions = {}
    for entry in case["shapes"]:
        if entry[0] == "pin":
            _, net, layer, box = entry
            pins.setdefault(net, {}).setdefault(layer, []).append(box)
        elif entry[0] == "obs":
            _, layer, box = entry
            obstructions.setdefault(layer, []).append(box)
        else:
            raise ValueError(f"unknown abstract entry {entry[0]}")

    lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO case_{name}",
             "  CLASS CORE ;",
             f"  FOREIGN case_{name} ;",
             f"  ORIGIN {origin[0] / 1000:.3f} {origin[1] / 1000:.3f} ;",
             f"  SIZE {width / 1000:.3f} BY {row.ROW_HEIGHT / 1000:.3f} ;",
             f"  SITE {row.SITE_NAME} ;"]
    for net, layers in pins.items():
        lines += [f"  PIN {net}", "    DIRECTION INOUT ;", "    PORT"]
        lines += geometry_lines(layers, origin)
        lines += ["    END", f"  END {net}"]
    if obstructions:
        lines += ["  OBS"] + geometry_lines(obstructions, origin) + ["  END"]
    lines += [f"END case_{name}", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"


def write_abstract(name, case, folder):
    path = Path(folder) / f"case_{name}.lef"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(abstract_text(name, case))
    return path


# ==================================================================
# Fixtures
# ==================================================================

@pytest.fixture
def inverter(tmp_path):
    """Inverter layout in tmp/gds with its abstract in tmp/lef, as the build lays them out."""
    layout = cells.generate("lowtide__inv_1")
    lef.write(lef.cell_lef(layout), tmp_path / "lef" / "lowtide__inv_1.lef")
    return gds.write(layout, tmp_path / "gds" / "lowtide__inv_1.gds")


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("built")
    build.build(list(cells.NAMES), out)
    return out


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
# Abstract case table
# ==================================================================

@pytest.mark.parametrize("name", sorted(LEF_CASES))
def test_lef_case(name, tmp_path):
    case = LEF_CASES[name]
    path = write_abstract(name, case, tmp_path)
    problems = check.check_lef(path)

    assert len(problems) == len(case["expect"]), "\n".join(problems)
    for fragments in case["expect"]:
        matching = [p for p in problems if all(f in p for f in fragments)]
        assert matching, f"no problem holds {fragments}:\n" + "\n".join(problems)
    for problem in problems:
        assert problem.startswith(f"{path}: case_{name}: ")


def test_lef_case_table_covers_both_outcomes():
    passing = [name for name, case in LEF_CASES.items() if not case["expect"]]
    assert passing and len(passing) < len(LEF_CASES)


def test_lef_report_lists_reachable_tracks(tmp_path):
    case = {"shapes": [("pin", "Y", "li1", (1065, 765, 1235, 1615)),
                       ("pin", "A", "li1", (605, 765, 775, 1275)),
                       ("pin", "PHI", "li1", (145, 425, 315, 1955)),
                       ("obs", "met1", (0, 1460, 1380, 1600))]}
    report = check.inspect_lef(write_abstract("report", case, tmp_path))
    assert report.cell == "case_report" and report.passed
    assert [(pin.net, pin.columns, pin.reachable) for pin in report.pins] == [("A", [690], [2, 3]),
                                                                              ("Y", [1150], [2, 3])]
    assert report.summary() == "access A t2 t3, Y t2 t3"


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


BUILT_CELLS = sorted(cells.NAMES)


@pytest.mark.parametrize("name", BUILT_CELLS)
def test_built_abstract_passes(built, name):
    assert check.check_lef(built / "lef" / f"{name}.lef") == []


def test_built_abstracts_find_every_bar(built):
    for name in cells.NAMES:
        report = check.inspect_lef(built / "lef" / f"{name}.lef")
        assert report.cell == name
        for pin in report.pins:
            assert len(pin.columns) == 1 and row.is_column(pin.columns[0]), f"{name} pin {pin.net}"


def test_built_inverter_access(built):
    report = check.inspect_lef(built / "lef" / "lowtide__inv_1.lef")
    assert report.summary() == "access A t2 t3, Y t2 t3 t4"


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
# Unreadable abstracts
# ==================================================================

GOOD_LEF = abstract_text("two_tracks", LEF_CASES["two_tracks"])
A_RECT   = "        RECT 0.605 0.765 0.775 1.275 ;"

GARBLED = {
    "rect_three_values": (A_RECT, "        RECT 0.605 0.765 0.775 ;", "RECT has 3 values, needs 4"),
    "rect_five_values":  (A_RECT, "        RECT 0.605 0.765 0.775 1.275 1.300 ;", "RECT has 5 values"),
    "rect_not_a_number": (A_RECT, "        RECT 0.605 0.765 0.775 1.27S ;", "value '1.27S' is not a number"),
    "rect_no_semicolon": (A_RECT, "        RECT 0.605 0.765 0.775 1.275", "runs into END"),
    "rect_before_layer": ("      LAYER li1 ;\n" + A_RECT, A_RECT, "RECT before any LAYER"),
    "pin_end_mismatch":  ("  END A\n", "  END B\n", "END B closes A"),
    "macro_end_missing": ("END case_two_tracks\n", "\n", "END LIBRARY closes case_two_tracks"),
    "library_cut":       ("END case_two_tracks\n\nEND LIBRARY\n", "", "file ends inside MACRO case_two_tracks"),
    "stray_word":        ("VERSION 5.7 ;", "VERSION 5.7 ; garbage", "unexpected 'garbage'"),
    "polygon_on_met1":   (A_RECT, "      LAYER met1 ;\n        POLYGON 0 0 1 0 1 1 ;", "POLYGON on met1"),
}


@pytest.mark.parametrize("name", sorted(GARBLED))
def test_garbled_lef(tmp_path, name):
    old, new, message = GARBLED[name]
    assert GOOD_LEF.count(old) == 1
    text = GOOD_LEF.replace(old, new)
    path = tmp_path / f"{name}.lef"
    path.write_text(text)

    last = new.strip().splitlines()[-1] if new.strip() else None
    with pytest.raises(check.TemplateError, match=re.escape(message)) as caught:
        check.check_lef(path)
    assert str(caught.value).startswith(f"{path}:")
    if last:
        line = next(k for k, text_line in enumerate(text.splitlines(), 1) if last in text_line)
        assert str(caught.value).startswith(f"{path}:{line}: ")


def test_good_lef_text_passes(tmp_path):
    path = tmp_path / "good.lef"
    path.write_text(GOOD_LEF)
    assert check.check_lef(path) == []


@pytest.mark.parametrize("text", ["", "# nothing here\n",
                                  'VERSION 5.7 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n\nEND LIBRARY\n',
                                  "VERSION 5.7 ;\nSITE lowtide7t\n  CLASS CORE ;\nEND lowtide7t\n\nEND LIBRARY\n"])
def test_lef_without_macro(tmp_path, text):
    path = tmp_path / "empty.lef"
    path.write_text(text)
    with pytest.raises(check.TemplateError, match=re.escape(f"{path}: no MACRO")):
        check.check_lef(path)


def test_site_lef_has_no_macro():
    path = ROOT / "lef" / "lowtide7t_site.lef"
    with pytest.raises(check.TemplateError, match="lowtide7t_site.lef: no MACRO"):
        check.check_lef(path)


def test_lef_with_two_macros(tmp_path):
    second = abstract_text("other", LEF_CASES["two_tracks"])
    path = tmp_path / "pair.lef"
    path.write_text(GOOD_LEF.replace("END LIBRARY\n", "") + second.split("\n", 4)[4])
    with pytest.raises(check.TemplateError, match="pair.lef: 2 macros"):
        check.check_lef(path)


def test_missing_lef(tmp_path):
    path = tmp_path / "lowtide__gone_1.lef"
    with pytest.raises(check.TemplateError, match=re.escape(f"{path}: no such LEF file")):
        check.check_lef(path)


def test_lef_directory_is_unreadable(tmp_path):
    with pytest.raises(check.TemplateError, match=re.escape(f"{tmp_path}: cannot read LEF file")):
        check.check_lef(tmp_path)


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_random_bytes_as_lef(tmp_path, seed):
    path = tmp_path / f"garbled_{seed}.lef"
    path.write_bytes(random.Random(seed).randbytes(4096))
    with pytest.raises(check.TemplateError, match=f"garbled_{seed}.lef"):
        check.check_lef(path)


@pytest.mark.parametrize("keep", [0.25, 0.5, 0.75, 0.9])
def test_lef_cut_short(tmp_path, keep):
    path = tmp_path / "cut.lef"
    path.write_text(GOOD_LEF[:int(len(GOOD_LEF) * keep)])
    with pytest.raises(check.TemplateError, match="cut.lef"):
        check.check_lef(path)


# ==================================================================
# Command line
# ==================================================================

PHASE_CLEAN_PINS = {"sites": 4,
                    "shapes": [("pin", "PHI", "li1", (145, 425, 315, 1955)),
                               ("pin", "A", "li1", (605, 765, 775, 1275)),
                               ("pin", "Y", "li1", (1065, 765, 1235, 1615))]}


def test_main_passes_clean_cells(inverter, tmp_path, capsys):
    clean = write_case("phase_clean", CASES["phase_clean"], tmp_path / "gds")
    write_abstract("phase_clean", PHASE_CLEAN_PINS, tmp_path / "lef")
    assert check.main([str(inverter), str(clean)]) == 0

    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 2
    assert lines[0].startswith("PASS  lowtide__inv_1") and "signal pins A, Y; no PHI" in lines[0]
    assert f"{tmp_path / 'lef' / 'lowtide__inv_1.lef'}: access A t2 t3, Y t2 t3 t4" in lines[0]
    assert lines[1].startswith("PASS  case_phase_clean") and "PHI on t1 and t5" in lines[1]
    assert "access A t2 t3, Y t2 t3 t4" in lines[1]


@pytest.mark.parametrize("bad_first", [True, False])
def test_main_fails_on_any_bad_file(inverter, tmp_path, capsys, bad_first):
    short = write_case("landing_short_t3", CASES["landing_short_t3"], tmp_path / "gds")
    write_abstract("landing_short_t3", {"shapes": [("pin", "A", "li1", (605, 765, 775, 1270))]}, tmp_path / "lef")
    missing = tmp_path / "gds" / "lowtide__gone_1.gds"
    paths = [str(short), str(missing), str(inverter)]
    if not bad_first:
        paths.reverse()

    assert check.main(paths) == 1
    captured = capsys.readouterr()
    lines = {line.split()[1]: line for line in captured.out.splitlines()}
    assert lines["lowtide__inv_1"].startswith("PASS")
    assert lines["case_landing_short_t3"].startswith("FAIL")
    assert f"{short}: pin A" in lines["case_landing_short_t3"]
    assert "case_landing_short_t3.lef: pin A: reaches t2 only" in lines["case_landing_short_t3"]
    assert lines["(unreadable)"].startswith("FAIL") and str(missing) in lines["(unreadable)"]
    assert "2 of 3 files fail" in captured.err


def test_main_lef_folder(inverter, tmp_path, capsys):
    elsewhere = tmp_path / "abstracts"
    elsewhere.mkdir()
    (tmp_path / "lef" / "lowtide__inv_1.lef").rename(elsewhere / "lowtide__inv_1.lef")

    assert check.main([str(inverter), "--lef", str(elsewhere)]) == 0
    out = capsys.readouterr().out
    assert out.startswith("PASS  lowtide__inv_1") and f"{elsewhere / 'lowtide__inv_1.lef'}: access" in out

    assert check.main([str(inverter)]) == 1
    captured = capsys.readouterr()
    assert captured.out.startswith("FAIL  lowtide__inv_1")
    assert f"{tmp_path / 'lef' / 'lowtide__inv_1.lef'}: no such LEF file" in captured.out
    assert "1 of 1 files fail" in captured.err


def test_main_lef_access_problem(inverter, tmp_path, capsys):
    abstract = tmp_path / "lef" / "lowtide__inv_1.lef"
    jumper = "  OBS\n      LAYER met1 ;\n        RECT 0.000 1.120 1.380 1.260 ;\n"
    abstract.write_text(abstract.read_text().replace("  OBS\n", jumper))

    assert check.main([str(inverter)]) == 1
    out = capsys.readouterr().out
    assert out.startswith(f"FAIL  lowtide__inv_1           {abstract}: pin A: reaches t2 only")
    assert "OBS met1 (0.000, 1.120)-(1.380, 1.260) overlapping" in out
    assert str(inverter) not in out


def test_main_garbled_lef(inverter, tmp_path, capsys):
    abstract = tmp_path / "lef" / "lowtide__inv_1.lef"
    abstract.write_text(abstract.read_text().replace("RECT 0.605 0.765 0.775 1.275 ;", "RECT 0.605 0.765 ;"))

    assert check.main([str(inverter)]) == 1
    out = capsys.readouterr().out
    assert out.startswith("FAIL  lowtide__inv_1") and f"{abstract}:" in out and "RECT has 2 values" in out


def test_main_macro_must_match_cell(inverter, tmp_path, capsys):
    abstract = tmp_path / "lef" / "lowtide__inv_1.lef"
    abstract.write_text(abstract.read_text().replace("lowtide__inv_1", "lowtide__inv_2"))

    assert check.main([str(inverter)]) == 1
    assert "macro lowtide__inv_2 is not the GDS cell lowtide__inv_1" in capsys.readouterr().out


def test_main_on_built_inverter(built, capsys):
    assert check.main([str(built / "gds" / "lowtide__inv_1.gds")]) == 0
    assert "access A t2 t3, Y t2 t3 t4" in capsys.readouterr().out


@pytest.mark.parametrize("gds_path, lef_path", [
    ("build/gds/lowtide__inv_1.gds", "build/lef/lowtide__inv_1.lef"),
    ("/work/cells/gds/x.gds",        "/work/cells/lef/x.lef"),
])
def test_abstract_beside_layout(gds_path, lef_path):
    assert check.abstract_of(gds_path) == Path(lef_path)
    assert check.abstract_of(gds_path, "lef") == Path("lef") / Path(lef_path).name


def test_abstract_beside_bare_name(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert check.abstract_of("lowtide__inv_1.gds") == tmp_path.parent / "lef" / "lowtide__inv_1.lef"


def test_module_entry(inverter, tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(random.Random(5).randbytes(512))
    command = [sys.executable, "-m", "lowtide.check_template"]

    good = subprocess.run(command + [str(inverter)], cwd=ROOT, capture_output=True, text=True)
    assert good.returncode == 0, good.stdout + good.stderr
    bad = subprocess.run(command + [str(inverter), str(garbled)], cwd=ROOT, capture_output=True, text=True)
    assert bad.returncode == 1
    assert "FAIL" in bad.stdout and str(garbled) in bad.stdout
