# ------------------------------------------------------------------
# test_check_hvtp.py : hvtp.3 and hvtp.4 on abutted cells and the block
# ------------------------------------------------------------------

import importlib.util
import shutil
from pathlib import Path

import gdstk
import pytest

from lowtide.layout import gds, tech
from lowtide.layout import check_hvtp as check
from lowtide.layout import template as row
from lowtide.layout.check_hvtp import CheckError

CASE_FILE = Path(__file__).resolve().parent / "cases" / "hvtp" / "cases.py"

def load_cases():
    spec = importlib.util.spec_from_file_location("hvtp_cases", CASE_FILE)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.CASES


CASES = load_cases()


def write_cell(path, name, shapes, sites=None):
    """A GDS file of one cell from (layer, box) shapes in nm, with a boundary of sites when given."""
    library = gdstk.Library("lowtide", unit=gds.UNIT, precision=gds.PRECISION)
    cell = library.new_cell(name)
    if sites:
        shapes = shapes + [("prBoundary", (0, 0, row.width_of(sites), row.ROW_HEIGHT))]
    for layer, (x0, y0, x1, y1) in shapes:
        number, datatype = tech.gds_number(layer)
        cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=number, datatype=datatype))
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    return path


# ==================================================================
# The rules on drawn cases
# ==================================================================

@pytest.mark.parametrize("name", sorted(CASES))
def test_case(name, tmp_path):
    case = CASES[name]
    result = check.run(write_cell(tmp_path / f"{name}.gds", name, case["shapes"]), tmp_path / "work")
    for rule, count in case["expect"].items():
        assert result.counts[rule] == count, result.summary()
    assert result.passed == (not any(case["expect"].values()))


def test_cases_hold_both_outcomes():
    outcomes = {bool(any(case["expect"].values())) for case in CASES.values()}
    assert outcomes == {True, False}


# ==================================================================
# Inputs that cannot be judged
# ==================================================================

def test_missing_gds_fails(tmp_path):
    with pytest.raises(CheckError, match=r"nothing\.gds: no such GDS file"):
        check.run(tmp_path / "nothing.gds", tmp_path / "work")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a stream at all\n")
    with pytest.raises(CheckError, match=r"garbled\.gds: not a GDSII stream"):
        check.run(path, tmp_path / "work")


def test_missing_klayout_fails(tmp_path, monkeypatch):
    path = write_cell(tmp_path / "cell.gds", "cell", CASES["above_limit"]["shapes"])
    monkeypatch.setattr(check.shutil, "which", lambda name: None)
    with pytest.raises(CheckError, match="klayout is not on PATH"):
        check.run(path, tmp_path / "work")


def test_broken_deck_fails(tmp_path, monkeypatch):
    path = write_cell(tmp_path / "cell.gds", "cell", CASES["above_limit"]["shapes"])
    monkeypatch.setattr(check, "DECK", "this is no deck(\n")
    with pytest.raises(CheckError, match=r"cell\.gds: KLayout exited with"):
        check.run(path, tmp_path / "work")


REPORT = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <categories>{categories}</categories>
 <items>{items}</items>
</report-database>
"""


def category(name):
    return f"<category><name>'{name}'</name></category>"


def item(rule):
    return f"<item><category>'{rule}'</category><values><value>edge-pair: (0,0;1,0)/(0,1;1,1)</value></values></item>"


def test_report_counts_each_rule(tmp_path):
    path = tmp_path / "r.lyrdb"
    path.write_text(REPORT.format(categories=category("hvtp.3") + category("hvtp.4"),
                                  items=item("hvtp.4") + item("hvtp.4") + item("hvtp.3")))
    counts, places = check.read_report(path)
    assert counts == {"hvtp.3": 1, "hvtp.4": 2}
    assert places["hvtp.4"] == ["edge-pair: (0,0;1,0)/(0,1;1,1)"] * 2


def test_report_missing_fails(tmp_path):
    with pytest.raises(CheckError, match="KLayout wrote no report"):
        check.read_report(tmp_path / "none.lyrdb")


def test_report_garbled_fails(tmp_path):
    path = tmp_path / "r.lyrdb"
    path.write_text("<report-database><categories>")
    with pytest.raises(CheckError, match="the report cannot be parsed"):
        check.read_report(path)


def test_report_of_another_kind_fails(tmp_path):
    path = tmp_path / "r.lyrdb"
    path.write_text("<netlist/>")
    with pytest.raises(CheckError, match="not a KLayout report database"):
        check.read_report(path)


@pytest.mark.parametrize("present, missing", [("hvtp.3", "hvtp.4"), ("hvtp.4", "hvtp.3")])
def test_report_without_a_rule_fails(tmp_path, present, missing):
    path = tmp_path / "r.lyrdb"
    path.write_text(REPORT.format(categories=category(present), items=""))
    with pytest.raises(CheckError, match=f"no section for {missing}"):
        check.read_report(path)


def test_report_with_an_unknown_rule_fails(tmp_path):
    path = tmp_path / "r.lyrdb"
    path.write_text(REPORT.format(categories=category("hvtp.3") + category("hvtp.4"), items=item("hvtp.9")))
    with pytest.raises(CheckError, match="unknown rule 'hvtp.9'"):
        check.read_report(path)


# ==================================================================
# The array of abutted cells
# ==================================================================

def test_library_passes(built, tmp_path):
    result = check.check_library(built, tmp_path)
    assert result.passed, result.summary()


def test_missing_cell_fails(built, tmp_path):
    folder = Path(shutil.copytree(built, tmp_path / "gds"))
    (folder / "lowtide__inv_1.gds").unlink()
    with pytest.raises(CheckError, match=r"lowtide__inv_1\.gds: no such GDS file"):
        check.check_library(folder, tmp_path / "work")


# a 3-site cell with a pfet_01v8 gate and no hvtp, its diffusion's top at top
def std_pfet_cell(path, top):
    shapes = [("diff", (345, top - 420, 1035, top)), ("poly", (615, top - 550, 765, top + 130)),
              ("psdm", (0, 1250, 1380, 2570)), ("nwell", (-190, 1190, 1570, 2570))]
    return write_cell(path, path.stem, shapes, sites=3)


@pytest.mark.parametrize("top, items", [(row.STD_PMOS_TOP, 0), (row.STD_PMOS_TOP + 5, 1), (2145, 1)])
def test_pfet_beside_static_cells(built, tmp_path, top, items):
    """The inverter in the mirrored row brings hvtp 0.19 past the shared edge, down to y = 2.19."""
    case = std_pfet_cell(tmp_path / "case_pfet.gds", top)
    paths = [case, built / "lowtide__inv_1.gds"]
    check.array(paths, tmp_path / "array.gds")
    result = check.run(tmp_path / "array.gds", tmp_path / "work")
    assert result.counts["hvtp.3"] == 0
    assert (result.counts["hvtp.4"] > 0) == bool(items), result.summary()


def test_array_counts_every_pair(tmp_path):
    one = write_cell(tmp_path / "one.gds", "one", [], sites=1)
    three = write_cell(tmp_path / "three.gds", "three", [], sites=3)
    # offsets -wb..wa and one pair side by side, in four flips
    assert check.array([one, three], tmp_path / "array.gds") == 4 * ((3 + 1) + (5 + 1) + (5 + 1) + (7 + 1))


def test_array_cell_without_boundary_fails(tmp_path):
    path = write_cell(tmp_path / "bare.gds", "bare", [("poly", (0, 0, 150, 500))])
    with pytest.raises(CheckError, match=r"bare\.gds: cell bare has no boundary"):
        check.array([path], tmp_path / "array.gds")


@pytest.mark.parametrize("box", [(230, 0, 1610, 2380), (0, -5, 1380, 2375)])
def test_array_cell_boundary_off_the_origin_fails(tmp_path, box):
    path = write_cell(tmp_path / "moved.gds", "moved", [("prBoundary", box)])
    with pytest.raises(CheckError, match=r"moved\.gds: cell moved has a boundary that is not one shape from \(0, 0\)"):
        check.array([path], tmp_path / "array.gds")


def test_array_cell_with_two_boundaries_fails(tmp_path):
    path = write_cell(tmp_path / "two.gds", "two", [("prBoundary", (0, 0, 460, 2380))], sites=3)
    with pytest.raises(CheckError, match="not one shape from"):
        check.array([path], tmp_path / "array.gds")


def test_array_cell_off_the_sites_fails(tmp_path):
    path = write_cell(tmp_path / "odd.gds", "odd", [("prBoundary", (0, 0, 700, row.ROW_HEIGHT))])
    with pytest.raises(CheckError, match="700 nm wide, not a whole number of sites"):
        check.array([path], tmp_path / "array.gds")
