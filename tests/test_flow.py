# ------------------------------------------------------------------
# test_flow.py : phase wiring, report and driver of the block flow
# ------------------------------------------------------------------

import importlib.util
import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import gdstk
import pytest

from lowtide.block import library, phases, report, transform
from lowtide.layout import cells, tech
from lowtide.layout import template as row

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"


def load(name):
    spec = importlib.util.spec_from_file_location(f"flow_{name}", ROOT / "flow" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


runner = load("run")
Box, PhaseError = phases.Box, phases.PhaseError

# ==================================================================
# Cell shapes from the committed LEF
# ==================================================================

def lef_shapes(cell):
    """{pin or OBS: {layer: [Box]}} in nm."""
    text = (ROOT / "lef" / f"{cell}.lef").read_text()
    shapes, owner, layer = {}, None, None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["PIN"]:
            owner = words[1]
        elif words[:1] == ["OBS"]:
            owner = "OBS"
        elif words[:1] == ["LAYER"] and owner:
            layer = words[1]
        elif words[:1] == ["RECT"] and owner:
            x0, y0, x1, y1 = (round(float(value) * 1000) for value in words[1:5])
            shapes.setdefault(owner, {}).setdefault(layer, []).append(Box(x0, y0, x1, y1))
        elif words[:1] == ["END"] and len(words) > 1 and words[1] == owner:
            owner = None
    return shapes


def tap_inputs(cell):
    shapes = lef_shapes(cell)
    bars, own = shapes["PHI"]["li1"], shapes["PHI"]["met1"]
    others = [box for name, layers in shapes.items() if name not in ("PHI", "VGND", "VPWR")
              for box in layers.get("met1", [])]
    return bars, own, others


T1, T5 = row.track_y(1), row.track_y(5)
BAR    = Box(605, T1 - 85, 775, T5 + 85)          # column 690 from the t1 to the t5 landing

# ==================================================================
# Straps and spines
# ==================================================================

def test_strap_on_local_tracks_whatever_the_flip():
    assert phases.strap_y(2380, "R0", "phi1") == 2380 + 510
    assert phases.strap_y(2380, "R0", "phi2") == 2380 + 1870
    assert phases.strap_y(4760, "MX", "phi1") == 4760 + 2380 - 510
    assert phases.strap_y(4760, "MX", "phi2") == 4760 + 2380 - 1870


def test_strap_in_a_turned_row_fails():
    with pytest.raises(PhaseError, match="neither R0 nor MX"):
        phases.strap_y(0, "R180", "phi1")


# a 1.04 x 2.38 um cell at (1, 2.38): x mirrors about 0.52 and y about 1.19
@pytest.mark.parametrize("orient, expected", [("R0",   (1100, 2700, 1300, 2800)),
                                              ("MX",   (1100, 4340, 1300, 4440)),
                                              ("MY",   (1740, 2700, 1940, 2800)),
                                              ("R180", (1740, 4340, 1940, 4440))])
def test_placed_box(orient, expected):
    assert transform.place((100, 320, 300, 420), orient, (1000, 2380), (1040, 2380)) == expected
    assert phases.place(Box(100, 320, 300, 420), orient, (1000, 2380), (1040, 2380)) == Box(*expected)


def test_placed_box_in_a_rotation_fails():
    with pytest.raises(transform.OrientError, match="orientation R90 is not one of R0, MX, MY, R180"):
        transform.place((0, 0, 10, 10), "R90", (0, 0), (460, 2380))
    with pytest.raises(PhaseError, match="R90"):
        phases.place(Box(0, 0, 10, 10), "R90", (0, 0), (460, 2380))


def test_feeds_join_every_row_to_its_own_spine():
    die, core = Box(0, 0, 67160, 16660), Box(5520, 2380, 61640, 14280)
    rows = [(2380 + 2380 * k, "R0" if k % 2 == 0 else "MX") for k in range(5)]
    feeds = phases.feeds(die, core, rows)
    for phase, feed in feeds.items():
        assert len(feed.straps) == len(feed.vias) == 5
        assert all(strap.y1 - strap.y0 == row.STRAP_WIDTH for strap in feed.straps)
        assert row.is_column((feed.spine.x0 + feed.spine.x1) // 2)
        assert feed.pin.y0 == die.y0 and feed.spine.x0 <= feed.pin.x0 < feed.pin.x1 <= feed.spine.x1
    assert feeds["phi1"].spine.x1 < core.x0 and feeds["phi2"].spine.x0 > core.x1
    assert {strap.x1 for strap in feeds["phi1"].straps} == {core.x1}
    assert {strap.x0 for strap in feeds["phi2"].straps} == {core.x0}


def test_spine_reaches_the_highest_strap_in_either_row_order():
    die, core = Box(0, 0, 67160, 16660), Box(5520, 2380, 61640, 14280)
    rows = [(2380, "R0"), (4760, "MX")]
    top = max(phases.strap_y(y, orient, "phi1") for y, orient in rows) + phases.SPINE_VIA_PAD
    assert phases.feeds(die, core, rows)["phi1"].spine.y1 == top
    assert phases.feeds(die, core, rows[::-1])["phi1"].spine.y1 == top


def test_spine_margin_limit():
    # a margin of 1.38 holds a spine on column 0.69 with 0.23 to spare on each side
    assert phases.spine_x(0, 1380) == 690
    assert phases.spine_x(1380, 0) == 690
    with pytest.raises(PhaseError, match="no room for a spine"):
        phases.spine_x(0, 1379)


def test_feeds_without_rows_fail():
    with pytest.raises(PhaseError, match="no rows"):
        phases.feeds(Box(0, 0, 10000, 10000), Box(2000, 2380, 8000, 4760), [])


# ==================================================================
# Phase taps
# ==================================================================

def test_box_gap_either_order():
    a, b = Box(0, 0, 100, 100), Box(130, 240, 200, 300)
    assert a.gap(b) == b.gap(a) == pytest.approx((30 ** 2 + 140 ** 2) ** 0.5)


def test_inverted_box_fails():
    with pytest.raises(PhaseError, match="inverted"):
        Box(10, 0, 0, 10)


def test_phase_column_on_a_track():
    assert phases.phase_column("cell", [BAR]) == 690


def test_phase_column_picks_the_least_x_in_either_order():
    other = Box(1065, T1 - 85, 1235, T5 + 85)
    assert phases.phase_column("cell", [BAR, other]) == 690
    assert phases.phase_column("cell", [other, BAR]) == 690


def test_phase_column_from_pieces():
    assert phases.phase_column("cell", [Box(605, T1 - 85, 775, 1200), Box(605, 1200, 775, T5 + 85)]) == 690


def test_phase_column_short_of_the_t5_landing_fails():
    with pytest.raises(PhaseError, match="no li1 bar"):
        phases.phase_column("cell", [Box(605, T1 - 85, 775, T5 + 80)])


def test_phase_column_off_track_fails():
    with pytest.raises(PhaseError, match="no li1 bar"):
        phases.phase_column("cell", [Box(610, T1 - 85, 780, T5 + 85)])


def test_landing_size():
    tap = phases.phase_tap("cell", "phi2", [BAR], [], [])
    assert tap.via == (690, T5)
    assert tap.landing == Box(545, T5 - 115, 835, T5 + 115)
    assert tap.bridges == []


def test_phase_keepout_limit():
    at_limit = Box(1200, T1 + row.PHASE_KEEPOUT, 1600, T1 + row.PHASE_KEEPOUT + 140)
    phases.phase_tap("cell", "phi2", [BAR], [], [at_limit])
    inside = Box(1200, T1 + row.PHASE_KEEPOUT - 1, 1600, T1 + row.PHASE_KEEPOUT + 139)
    with pytest.raises(PhaseError, match="inside the keep-out"):
        phases.phase_tap("cell", "phi2", [BAR], [], [inside])


def test_landing_against_another_net_limit():
    # met1 of another net above the t5 landing: m1.2 clear passes, 1 nm closer fails
    edge = T5 + phases.LANDING_WIDTH // 2 + tech.MET1_SPACE
    phases.phase_tap("cell", "phi2", [BAR], [], [Box(400, edge, 1000, edge + 140)])
    with pytest.raises(PhaseError, match="0.139 um from met1"):
        phases.phase_tap("cell", "phi2", [BAR], [], [Box(400, edge - 1, 1000, edge + 139)])


def test_bridge_to_own_metal_limit():
    landing = phases.centred(690, T1, 290, 230)
    below_limit = Box(545, landing.y1 + tech.MET1_SPACE - 1, 835, landing.y1 + 300)
    at_limit = Box(545, landing.y1 + tech.MET1_SPACE, 835, landing.y1 + 300)
    assert phases.bridges(landing, [below_limit]) == [Box(545, landing.y1, 835, below_limit.y0)]
    assert phases.bridges(landing, [at_limit]) == []


def test_bridge_above_and_below():
    landing = phases.centred(690, T1, 290, 230)
    above = Box(545, landing.y1 + 110, 835, landing.y1 + 340)
    below = Box(545, landing.y0 - 340, 835, landing.y0 - 110)
    assert phases.bridges(landing, [above, below]) == [Box(545, landing.y1, 835, above.y0),
                                                       Box(545, below.y1, 835, landing.y0)]
    assert phases.bridges(landing, [below, above]) == [Box(545, below.y1, 835, landing.y0),
                                                       Box(545, landing.y1, 835, above.y0)]


def test_bridge_at_a_corner_fails():
    landing = phases.centred(690, T1, 290, 230)
    with pytest.raises(PhaseError, match="corner to corner"):
        phases.bridges(landing, [Box(835 + 50, landing.y1 + 50, 1200, landing.y1 + 300)])


def test_tap_on_no_phase_fails():
    with pytest.raises(PhaseError, match="no phase net"):
        phases.phase_tap("cell", "VPWR", [BAR], [], [])


@pytest.mark.parametrize("cell, column", [("lowtide__cpal_buf_1", 5290), ("lowtide__cpal_buf_2", 8510)])
def test_cpal_cells_take_a_tap_on_both_phases(cell, column):
    for phase in phases.PHASES:
        tap = phases.phase_tap(cell, phase, *tap_inputs(cell))
        assert tap.via[0] == column


def mcon_centres(cell):
    library = gdstk.read_gds(ROOT / "build" / "gds" / f"{cell}.gds")
    top = next(each for each in library.top_level() if each.name == cell)
    centres = []
    for polygon in top.get_polygons(layer=67, datatype=44):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        centres.append((round((x0 + x1) * 500), round((y0 + y1) * 500)))
    return centres


def tap_mcon_clearance(cell, phase):
    tap = phases.phase_tap(cell, phase, *tap_inputs(cell))
    half = row.LANDING // 2
    via = phases.centred(*tap.via, 2 * half, 2 * half)
    return min(via.gap(phases.centred(x, y, 2 * half, 2 * half)) for x, y in mcon_centres(cell))


@pytest.mark.parametrize("cell", ["lowtide__cpal_buf_1", "lowtide__cpal_buf_2"])
def test_phi2_tap_clears_the_cells_mcons(cell):
    assert tap_mcon_clearance(cell, "phi2") >= tech.MCON_SPACE


@pytest.mark.parametrize("cell", ["lowtide__cpal_buf_1", "lowtide__cpal_buf_2"])
def test_phi1_tap_clears_the_cells_mcons(cell):
    assert tap_mcon_clearance(cell, "phi1") >= tech.MCON_SPACE


# ==================================================================
# Report
# ==================================================================

def test_violations_counted():
    assert report.violations(CASES / "route_drc_four.rpt") == 4


def test_empty_drc_report_means_none(tmp_path):
    (tmp_path / "drc.rpt").write_text("")
    assert report.violations(tmp_path / "drc.rpt") == 0


def test_garbled_drc_report_fails(tmp_path):
    (tmp_path / "drc.rpt").write_text("violations: many\n")
    with pytest.raises(report.ReportError, match="no violation markers"):
        report.violations(tmp_path / "drc.rpt")


def test_missing_drc_report_fails(tmp_path):
    with pytest.raises(report.ReportError, match="missing"):
        report.violations(tmp_path / "drc.rpt")


def test_run_times(tmp_path):
    path = tmp_path / "times.json"
    path.write_text(json.dumps([{"step": "place", "seconds": 1.5}, {"step": "route", "seconds": 0}]))
    assert report.run_times(path) == [("place", 1.5), ("route", 0.0)]


@pytest.mark.parametrize("text", ["[", "[]", '[{"step": "route"}]', '[{"step": "route", "seconds": -0.1}]'])
def test_garbled_run_times_fail(tmp_path, text):
    (tmp_path / "times.json").write_text(text)
    with pytest.raises(report.ReportError):
        report.run_times(tmp_path / "times.json")


def test_utilisation_leaves_fills_out():
    instances = [("CORE", 700), ("CORE_WELLTAP", 100), ("CORE_SPACER", 200)]
    assert report.utilisation(instances, 1000) == (80.0, 70.0)
    with pytest.raises(report.ReportError, match="no area"):
        report.utilisation(instances, 0)


def test_utilisation_limit():
    report.check_utilisation(70.0, 70.0)
    with pytest.raises(report.ReportError, match="below 70%"):
        report.check_utilisation(69.99, 70.0)


def test_utilisation_limit_is_the_locked_row():
    assert report.utilisation_limit() == 70.0


def limits(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    return path


def test_limit_from_a_row_of_its_own(tmp_path):
    path = limits(tmp_path, '[[spec]]\nname = "access_points"\nmin = 2\n\n'
                            '[[spec]]\nname = "block_utilisation"\nmin = 72.5\n')
    assert report.utilisation_limit(path) == 72.5


@pytest.mark.parametrize("text, message", [
    ('[[spec]]\nname = "access_points"\nmin = 2\n', "0 block_utilisation rows"),
    ('[[spec]]\nname = "block_utilisation"\nmax = 70\n', "no numeric min"),
    ('[[spec]]\nname = "block_utilisation"\nmin = "70"\n', "no numeric min"),
    ('[[spec]]\nname = "block_utilisation"\nmin = 70\n' * 2, "2 block_utilisation rows"),
    ('[[spec]\nname = "block_utilisation"\n', "not TOML"),
])
def test_bad_limits_fail_with_the_file(tmp_path, text, message):
    path = limits(tmp_path, text)
    with pytest.raises(report.ReportError, match=message) as error:
        report.utilisation_limit(path)
    assert str(path) in str(error.value)


def test_missing_limits_fail(tmp_path):
    with pytest.raises(report.ReportError, match=f"{tmp_path}/absent.toml"):
        report.utilisation_limit(tmp_path / "absent.toml")


# ==================================================================
# Driver and steps
# ==================================================================

def environment(**changes):
    return dict(os.environ, **changes)


def test_inputs_present():
    runner.check_inputs(dict(os.environ))


def test_missing_kit_is_named(tmp_path):
    with pytest.raises(runner.FlowError, match=f"technology LEF {tmp_path}"):
        runner.check_inputs(environment(PDK_ROOT=str(tmp_path)))


def test_unset_flow_home_fails(tmp_path):
    with pytest.raises(runner.FlowError, match="FLOW_HOME is not set"):
        runner.check_inputs(environment(FLOW_HOME=""))


def test_missing_tool_fails(tmp_path):
    with pytest.raises(runner.FlowError, match="openroad is not on PATH"):
        runner.check_inputs(environment(PATH=str(tmp_path)))


def test_missing_magic_fails(tmp_path):
    for tool in ("openroad", "klayout"):
        (tmp_path / tool).symlink_to(shutil.which(tool))
    with pytest.raises(runner.FlowError, match="magic is not on PATH"):
        runner.check_inputs(environment(PATH=str(tmp_path)))


def tcl_value(text, name):
    found = re.search(rf"(?m)^set {re.escape(name)}\s+(.*)$", text)
    assert found, f"no {name} in the generated Tcl"
    return found[1].strip("{}").split()


def test_library_tcl_holds_the_registry_and_the_row(tmp_path):
    text = runner.write_library(tmp_path).read_text()
    assert text.startswith("# Generated by flow/run.py")
    assert tcl_value(text, "cells") == cells.NAMES
    assert tcl_value(text, "site") == [row.SITE_NAME]
    assert [float(value) for value in tcl_value(text, "row_height") + tcl_value(text, "site_width")] == \
        [row.ROW_HEIGHT / 1000, row.SITE_WIDTH / 1000]
    assert tcl_value(text, "tracks(li1)") == ["0.23", "0.46", "0.17", "0.34"]
    assert tcl_value(text, "tracks(met1)") == ["0.17", "0.34", "0.17", "0.34"]
    assert tcl_value(text, "tracks(met2)") == ["0.23", "0.46", "0.23", "0.46"]


def test_library_number_off_the_nm_grid_fails():
    assert runner.um(2380) == "2.38"
    with pytest.raises(runner.FlowError, match="2380.5"):
        runner.um(2380.5)


def test_tcl_names_no_cell_list_and_no_row_number():
    for path in (ROOT / "flow").glob("*.tcl"):
        text = path.read_text()
        assert "lowtide__cpal_buf" not in text and "lowtide__inv_1" not in text, path
        assert not re.search(r"(?m)^\s*make_tracks\s+(li1|met1|met2)\s+-x_offset\s+[\d.]", text), path
        assert not re.search(r"(?m)^set\s+(site|site_width|row_height|rail_width)\s", text), path


def test_coupling_step_follows_the_stream(tmp_path):
    kit = tmp_path / "sky130A"
    everything = runner.steps(tmp_path, kit)
    names = [step.name for step in everything]
    assert names[-2:] == ["stream", "coupling"]
    step = everything[-1]
    assert step.command == ["magic", "-dnull", "-noconsole", "-rcfile", str(kit / "libs.tech/magic/sky130A.magicrc"),
                            str(ROOT / "flow" / "coupling.tcl")]
    assert set(step.outputs) == {f"magic/{name}.ext" for name in ["lowtide_shift", *runner.CELLS]}


def test_failed_step_stops_the_flow(tmp_path):
    with open(tmp_path / "log", "w") as log, pytest.raises(runner.FlowError, match="failed with exit 1"):
        runner.run_step(runner.Step("probe", ["false"], []), dict(os.environ), log, tmp_path)


def test_step_without_its_output_fails(tmp_path):
    with open(tmp_path / "log", "w") as log, pytest.raises(runner.FlowError, match="wrote no absent.odb"):
        runner.run_step(runner.Step("probe", ["true"], ["absent.odb"]), dict(os.environ), log, tmp_path)


def run_tool(command, tmp_path):
    return subprocess.run(command, cwd=ROOT, env=dict(os.environ, BLOCK_DIR=str(tmp_path)),
                          capture_output=True, text=True)


def test_step_without_the_library_tcl_fails(tmp_path):
    done = run_tool(["openroad", "-no_splash", "-exit", "flow/place.tcl"], tmp_path)
    assert done.returncode != 0
    assert f"{tmp_path}/library.tcl is missing" in done.stdout + done.stderr


def test_step_without_its_database_fails(tmp_path):
    runner.write_library(tmp_path)
    done = run_tool(["openroad", "-no_splash", "-exit", "flow/place.tcl"], tmp_path)
    assert done.returncode != 0
    assert f"database {tmp_path}/2_phases.odb is missing" in done.stdout + done.stderr


def test_phase_step_without_its_database_fails(tmp_path):
    done = run_tool(["openroad", "-python", "-no_splash", "-exit", "lowtide/block/phases.py", "taps",
                     str(tmp_path / "3_place.odb"), str(tmp_path / "4_taps.odb")], tmp_path)
    assert done.returncode != 0
    assert "3_place.odb is missing" in done.stderr
    assert not (tmp_path / "4_taps.odb").exists()


def test_stream_without_the_routed_def_fails(tmp_path):
    runner.write_library(tmp_path)
    done = run_tool(["klayout", "-b", "-r", "lowtide/block/stream.py"], tmp_path)
    assert done.returncode != 0
    assert "routed DEF" in done.stderr and "missing" in done.stderr


def test_library_tcl_read_back(tmp_path):
    names, site, height = library.read(runner.write_library(tmp_path))
    assert names == list(cells.NAMES) and site == row.SITE_NAME and height == pytest.approx(row.ROW_HEIGHT / 1000)


@pytest.mark.parametrize("text, message", [("set cells {lowtide__inv_1}\n", "no cells, site or row_height"),
                                           ("set cells {}\nset site s\nset row_height 2.38\n", "no cells"),
                                           ("set cells {a}\nset site s\nset row_height tall\n", "no cells, site")])
def test_garbled_library_tcl_fails(tmp_path, text, message):
    path = tmp_path / "library.tcl"
    path.write_text(text)
    with pytest.raises(library.LibraryError, match=re.escape(f"{path}: {message}")):
        library.read(path)


def test_missing_library_tcl_fails(tmp_path):
    with pytest.raises(library.LibraryError, match="is missing"):
        library.read(tmp_path / "library.tcl")


# ==================================================================
# Netlist
# ==================================================================

def test_netlist_is_a_chain_on_alternate_phases():
    text = (ROOT / "block" / "lowtide_shift.v").read_text()
    stages = re.findall(r"(lowtide__cpal_buf_\d) stage(\d+)\s*\(\.IN\((\w+)\),\s*\.INb\((\w+)\),\s*"
                        r"\.PHI\((\w+)\),\s*\.OUT\((\w+)\),\s*\.OUTb\((\w+)\)\);", text)
    assert len(stages) >= 16
    previous = ("din", "dinb")
    for index, (cell, number, data, complement, phase, out, outb) in enumerate(stages, 1):
        assert int(number) == index
        assert (data, complement) == previous
        assert phase == ("phi1" if index % 2 else "phi2")
        assert cell == ("lowtide__cpal_buf_2" if index > len(stages) - 2 else "lowtide__cpal_buf_1")
        previous = (out, outb)
    assert previous == ("dout", "doutb")
    assert re.search(r"lowtide__inv_1 \w+ \(\.A\(din\), \.Y\(dinb\)\);", text)
    assert re.search(r"lowtide__tie_1 \w+ \(\.HI\(one\), \.LO\(zero\)\);", text)
