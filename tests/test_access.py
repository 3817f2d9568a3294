# ------------------------------------------------------------------
# test_access.py : on-grid pin access of the routed block
# ------------------------------------------------------------------

import importlib.util
import json
import os
import shutil
import subprocess
import sys
import tomllib
import types
from pathlib import Path

import pytest

from lowtide.block import access, access_dump
from lowtide.block.access import AccessError

ROOT      = Path(__file__).resolve().parent.parent
CASES     = ROOT / "tests" / "cases" / "access"
BLOCK     = ROOT / "build" / "block" / "lowtide_shift.odb"
BLOCK_DEF = ROOT / "build" / "block" / "lowtide_shift.def"


def limit(figure):
    rows = tomllib.loads((ROOT / "signoff" / "lowtide.limits.toml").read_text())["spec"]
    return next(row["min"] for row in rows if row["figure"] == figure)


MIN_ONGRID      = limit("access.min_ongrid")
MIN_UTILISATION = limit("access.utilisation_pct")


def load_design():
    spec = importlib.util.spec_from_file_location("access_design", CASES / "design.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# ==================================================================
# Dumps written here (nm, one pin column at x = 0.69)
# ==================================================================

X = 690

LAYERS = {
    "li1":  {"direction": "VERTICAL",   "upper": "met1", "width": 170, "spacing": 170},
    "met1": {"direction": "HORIZONTAL", "upper": "met2", "width": 140, "spacing": 140},
    "met2": {"direction": "VERTICAL",   "upper": None,   "width": 140, "spacing": 140},
}
TRACKS = {
    "li1":  {"x": [[230, 100, 460]], "y": [[170, 100, 340]]},
    "met1": {"x": [[170, 100, 340]], "y": [[170, 100, 340]]},
    "met2": {"x": [[230, 100, 460]], "y": [[230, 100, 460]]},
}
VIAS = {"L1M1_PR_MR": [["mcon", -85, -85, 85, 85], ["li1", -85, -85, 85, 85], ["met1", -145, -115, 145, 115]]}
CORE = [0, 0, 20000, 4760]


def point(y, x=X, via="L1M1_PR_MR", layer="li1"):
    return {"x": x, "y": y, "layer": layer, "via": via}


def pin(instance, ys, net=None, x=X, name="A", stored=True, points=None):
    """A pin on an li1 bar from y = 0.085 to 2.295 at x, with a point on each of ys."""
    return {"instance": instance, "pin": name, "net": net or f"n_{instance}", "stored": stored,
            "shapes": [["li1", x - 85, 85, x + 85, 2295]],
            "points": points if points is not None else [point(y, x) for y in ys]}


def met1(box, net=None, owner="blocker"):
    return {"net": net, "owner": owner, "box": list(box)}


def dump(pins, blockers=(), cells=None, unrouted=()):
    cells = cells if cells is not None else [
        {"instance": "u1", "master": "lowtide__inv_1", "type": "CORE", "placed": True, "area": 14_000_000}]
    return {"database": "case.odb", "block": "case", "dbu": 1000, "core": CORE, "layers": LAYERS,
            "tracks": TRACKS, "vias": VIAS, "cells": cells, "pins": pins, "met1": list(blockers),
            "unrouted": list(unrouted)}


def judged(data):
    return access.judge(access.Reader(Path("case.json")).block(data))


def strap(y, net="phi1"):
    return met1((0, y - 70, 20000, y + 70), net, f"special wiring of {net}")


# ==================================================================
# Counts and the least pin
# ==================================================================

@pytest.mark.parametrize("ys", [(850,), (850, 1190)], ids=["below", "at"])
def test_count_near_the_limit(ys):
    result = judged(dump([pin("u1", ys)]))
    assert result.min_ongrid == len(ys)
    assert (result.min_ongrid >= MIN_ONGRID) == (len(ys) >= 2)
    assert access.report(result)[0] == f"min_ongrid = {len(ys)}"


@pytest.mark.parametrize("order", [("u1", "u2"), ("u2", "u1")])
def test_least_pin_in_either_order(order):
    counts = {"u1": (850, 1190, 1530), "u2": (850, 1530)}
    result = judged(dump([pin(name, counts[name]) for name in order]))
    assert result.least.pin.name == "u2/A"
    assert result.min_ongrid == 2
    assert "least pin: u2/A on net n_u2" in access.report(result)[2]


def test_positions_count_once():
    points = [point(850), point(850, via=None, layer="met1"), point(1190)]
    data = dump([pin("u1", (), points=points)])
    data["pins"][0]["shapes"].append(["met1", 400, 780, 1000, 920])
    assert judged(data).min_ongrid == 2


# li1 columns at x = 0.23 + 0.46 k, met1 tracks at y = 0.17 + 0.34 k
@pytest.mark.parametrize("x, y, counted", [(X, 1190, True), (X, 1191, False), (X, 1020, False),
                                           (X + 1, 1190, False), (X + 40, 1190, False)],
                         ids=["on_grid", "1nm_off_track", "half_track", "1nm_off_column", "off_column"])
def test_only_points_on_both_grids_count(x, y, counted):
    points = [point(850), point(y, x=x)]
    assert judged(dump([pin("u1", (), points=points)])).min_ongrid == (2 if counted else 1)


# ==================================================================
# Special wiring and cell met1
# ==================================================================

def test_point_under_a_strap_does_not_count():
    result = judged(dump([pin("u1", (510, 850, 1190))], [strap(510)]))
    entry = result.pins[0]
    assert entry.clear == [(X, 850), (X, 1190)]
    assert entry.refused == ["li1 (0.69, 0.51): special wiring of phi1 over it"]


# via met1 on t2 reaches down to 0.735; m1.2 is 0.14
@pytest.mark.parametrize("top, counted", [(595, True), (600, False)], ids=["at_spacing", "just_inside"])
def test_landing_spacing(top, counted):
    landing = met1((400, top - 230, 1000, top), "phi1", "special wiring of phi1")
    result = judged(dump([pin("u1", (850, 1190))], [landing]))
    assert result.min_ongrid == (2 if counted else 1)


@pytest.mark.parametrize("net, counted", [("other", False), (None, False), ("n_u1", True)],
                         ids=["other_net", "obstruction", "same_net"])
def test_cell_met1_touching_the_via(net, counted):
    touching = met1((X + 145, 1415, X + 600, 1645), net, "u1/B" if net else "u1 obstruction")
    result = judged(dump([pin("u1", (850, 1530))], [touching]))
    assert result.min_ongrid == (2 if counted else 1)
    if not counted:
        assert result.pins[0].refused[0].startswith("li1 (0.69, 1.53): u1")


def test_planar_point_on_met1_is_judged_by_its_wire_end():
    points = [point(850, x=1150, via=None, layer="met1"), point(1190)]
    data = dump([pin("u1", (), points=points)], [met1((1150 + 70 + 139, 780, 1800, 920), "other")])
    data["pins"][0]["shapes"].append(["met1", 400, 780, 1300, 920])
    assert judged(data).pins[0].clear == [(X, 1190)]


def test_phase_pins_are_not_signal_pins():
    phase = pin("u1", (), net="phi2", name="PHI", stored=False)
    result = judged(dump([phase, pin("u2", (850, 1190))]))
    assert [entry.pin.name for entry in result.pins] == ["u2/A"]


# ==================================================================
# Points that cannot be judged
# ==================================================================

def garble(change):
    data = dump([pin("u1", (850, 1190))])
    change(data["pins"][0])
    return data


@pytest.mark.parametrize("change, message", [
    (lambda entry: entry.update(stored=False), "no pin access stored"),
    (lambda entry: entry["points"][0].update(x=X + 460), "is off the pin"),
    (lambda entry: entry["points"][0].update(via="L1M1_XX"), "has no shapes in the dump"),
    (lambda entry: entry["points"][0].update(via=None), "has no via"),
    (lambda entry: entry["points"][0].update(layer="poly"), "no routing layer"),
    (lambda entry: entry.update(shapes=[["met2", 0, 0, 2000, 2400]], points=[point(850, layer="met2")]),
     "no routing layer above met2"),
], ids=["not_stored", "off_pin", "unknown_via", "no_via", "unknown_layer", "top_layer"])
def test_cannot_judge(change, message):
    with pytest.raises(AccessError, match=message) as error:
        judged(garble(change))
    assert str(error.value).startswith("case.odb: ")


@pytest.mark.parametrize("layer", ["li1", "met1"])
def test_point_without_tracks_cannot_be_judged(layer):
    data = dump([pin("u1", (850, 1190))])
    data["tracks"] = {name: grid for name, grid in TRACKS.items() if name != layer}
    with pytest.raises(AccessError, match=f"no tracks on {layer}, so the point of u1/A at \\(0.69, 0.85\\)"):
        judged(data)


def test_unrouted_block_fails():
    with pytest.raises(AccessError, match="no routed block: 1 signal nets"):
        judged(dump([pin("u1", (850, 1190))], unrouted=["n_u1"]))


def test_block_without_signal_pins_fails():
    with pytest.raises(AccessError, match="no signal pin"):
        judged(dump([pin("u1", (), net="phi1", stored=False)]))


# ==================================================================
# Utilisation
# ==================================================================

def cell(name, area, kind="CORE", placed=True):
    return {"instance": name, "master": "m", "type": kind, "placed": placed, "area": area}


# core 20 x 4.76 um = 95.2 um2, so 66.64 um2 is 70% and 66.639 um2 69.9989%
@pytest.mark.parametrize("area, text", [(66_640_000, "70.00"), (66_639_000, "69.99")], ids=["at", "below"])
def test_utilisation_near_the_limit(area, text):
    cells = [cell("u1", area - 1_094_800), cell("tap", 1_094_800, "CORE_WELLTAP"),
             cell("fill", 9_000_000, access.FILL_TYPE)]
    result = judged(dump([pin("u1", (850, 1190))], cells=cells))
    assert access.report(result)[1] == f"utilisation_pct = {text}"
    assert (result.utilisation >= MIN_UTILISATION) == (text == "70.00")


def test_unplaced_cell_fails():
    with pytest.raises(AccessError, match="1 instances are not placed"):
        judged(dump([pin("u1", (850, 1190))], cells=[cell("u1", 1000, placed=False)]))


# ==================================================================
# Garbled dumps and missing databases
# ==================================================================

@pytest.mark.parametrize("text, message", [
    ("{", "not JSON"),
    (json.dumps({"block": "case"}), "no field 'database'"),
    (json.dumps(dict(dump([pin("u1", (850,))]), dbu="1000")), r"dump.dbu: '1000' is not int"),
    (json.dumps(dict(dump([pin("u1", (850,))]), core=[0, 0, 10])), "core: .* is not four whole numbers"),
], ids=["not_json", "no_database", "text_dbu", "short_core"])
def test_garbled_dump_fails(tmp_path, text, message):
    path = tmp_path / "access.json"
    path.write_text(text)
    with pytest.raises(AccessError, match=message) as error:
        access.load(path)
    assert str(error.value).startswith(str(path))


def test_garbled_point_fails(tmp_path):
    data = dump([pin("u1", (850, 1190))])
    data["pins"][0]["points"][1]["y"] = "1190"
    path = tmp_path / "access.json"
    path.write_text(json.dumps(data))
    with pytest.raises(AccessError, match=r"pin u1/A point 1.y: '1190' is not int"):
        access.load(path)


def test_dump_from_the_command_line(tmp_path, capsys):
    path = tmp_path / "access.json"
    path.write_text(json.dumps(dump([pin("u1", (850, 1190))])))
    assert access.main([str(path), "--dump"]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[:2] == ["min_ongrid = 2", "utilisation_pct = 14.70"]


def test_missing_database_fails(tmp_path, capsys):
    missing = tmp_path / "none.odb"
    assert access.main([str(missing), "--run", str(tmp_path / "run")]) == 2
    assert capsys.readouterr().err.strip() == f"lowtide.block.access: error: {missing}: no such database"


# ==================================================================
# Extracted cells
# ==================================================================

NETLIST = """* two cells
.subckt lowtide__inv_1 A VGND VNB VPB
  + VPWR Y
.ends lowtide__inv_1
.SUBCKT lowtide__tie_1 HI LO VGND VNB VPB VPWR w=1
.ends
"""


@pytest.mark.parametrize("master, pin_name, message", [
    ("lowtide__inv_1", "Y", None),
    ("lowtide__tie_1", "LO", None),
    ("lowtide__cpal_buf_1", "IN", "no subcircuit lowtide__cpal_buf_1, which u1 of the block places"),
    ("lowtide__inv_1", "Z", "subcircuit lowtide__inv_1 has no port Z"),
], ids=["continued_ports", "upper_case", "no_cell", "no_port"])
def test_block_pins_against_the_netlist(tmp_path, master, pin_name, message):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    cells = [cell("u1", 14_000_000)]
    cells[0]["master"] = master
    result = judged(dump([pin("u1", (850, 1190), name=pin_name)], cells=cells))
    if message is None:
        assert access.check_netlist(result, netlist) == [master]
    else:
        with pytest.raises(AccessError, match=message) as error:
            access.check_netlist(result, netlist)
        assert str(error.value).startswith(str(netlist))


@pytest.mark.parametrize("text, message", [
    (None, "no netlist"),
    ("* nothing\n", "no .subckt"),
    (".subckt lowtide__inv_1 A VGND VNB VPB VPWR Y\nX1 A Y inv\n", "never closed"),
    ("+ A Y\n.subckt lowtide__inv_1 A VGND VNB VPB VPWR Y\n.ends\n", "continuation line with nothing"),
], ids=["missing", "empty", "no_ends", "stray_continuation"])
def test_garbled_netlist_fails(tmp_path, text, message):
    netlist = tmp_path / "cells.spice"
    if text is not None:
        netlist.write_text(text)
    result = judged(dump([pin("u1", (850, 1190))]))
    with pytest.raises(AccessError, match=message) as error:
        access.check_netlist(result, netlist)
    assert str(error.value).startswith(str(netlist))


# ==================================================================
# OpenROAD's output and version
# ==================================================================

LEAK = "swig/python detected a memory leak of type 'dbAccessType *', no destructor found."


def test_leak_warnings_are_left_out_and_counted():
    text = "\n".join([LEAK, "[INFO ORD-0030] Using 1 thread(s).", LEAK, LEAK,
                      "Traceback (most recent call last):", "ctypes.ArgumentError: memory leak in the reader"])
    assert access.without_leaks(text) == [
        "# lowtide.block.access: 3 SWIG memory leak warnings left out", "[INFO ORD-0030] Using 1 thread(s).",
        "Traceback (most recent call last):", "ctypes.ArgumentError: memory leak in the reader"]


def test_output_without_leaks_counts_none():
    assert access.without_leaks("access_dump: error: the database holds no block") == [
        "# lowtide.block.access: 0 SWIG memory leak warnings left out",
        "access_dump: error: the database holds no block"]


def test_traceback_shows_through_the_leaks(tmp_path):
    log = tmp_path / "openroad.log"
    text = "\n".join(["Traceback (most recent call last):", '  File "access_dump.py", line 9, in <module>',
                      "ctypes.ArgumentError: argument 1: wrong type", LEAK, LEAK])
    log.write_text("\n".join(access.without_leaks(text)) + "\n")
    assert access.failure(log, 1) == "the dump stopped with ctypes.ArgumentError: argument 1: wrong type"


@pytest.mark.parametrize("reported, shown", [("26Q1", "26Q1"), ("", "of no version")], ids=["other", "none"])
def test_other_openroad_is_refused(monkeypatch, tmp_path, capsys, reported, shown):
    monkeypatch.setitem(sys.modules, "openroad", types.SimpleNamespace(openroad_version=lambda: reported))
    assert access_dump.main(["access_dump.py", str(tmp_path / "block.odb"), str(tmp_path / "access.json")]) == 2
    assert capsys.readouterr().err.strip() == (
        f"access_dump: error: OpenROAD {shown} is not {access_dump.OPENROAD_VERSION}, the release whose access "
        f"point vectors this dump reads from memory")
    assert not (tmp_path / "access.json").exists()


# ==================================================================
# Small block through OpenROAD
# ==================================================================

@pytest.fixture(scope="module")
def small(tmp_path_factory):
    return load_design().build(tmp_path_factory.mktemp("access_small"))


@pytest.fixture(scope="module")
def small_run(small, tmp_path_factory):
    folder = tmp_path_factory.mktemp("access_small_run")
    return folder, access.run(small / "routed.odb", folder)


def test_small_block(small_run):
    folder, result = small_run
    assert result.least.pin.name == "inv0/A"
    assert result.min_ongrid == 1

    # OpenROAD finds the point under the planted strap, and the check refuses it
    x, y = 15640 + X, load_design().PLANTED[1]
    found = json.loads((folder / "access.json").read_text())
    points = next(entry["points"] for entry in found["pins"] if entry["instance"] == "inv0" and entry["pin"] == "A")
    assert any(p["x"] == x and p["y"] == y and p["layer"] == "li1" for p in points)
    assert result.least.refused == ["li1 (16.33, 1.19): special wiring of phi1 over it"]

    # two rows of 20.24 um, fills excluded: two buffers, two inverters and two taps
    area = 2 * (13.34 + 1.38 + 0.46) * 2.38
    assert result.utilisation == pytest.approx(100 * area / (20.24 * 4.76), abs=1e-9)


def test_small_block_log_shows_no_leak_warnings(small_run):
    lines = (small_run[0] / "openroad.log").read_text().splitlines()
    count = int(lines[0].split()[2])
    assert lines[0] == f"# lowtide.block.access: {count} SWIG memory leak warnings left out" and count > 0
    assert not any("memory leak" in line for line in lines[1:])


def test_small_block_before_routing_fails(small, tmp_path):
    with pytest.raises(AccessError, match=r"placed\.odb: no routed block: 8 signal nets"):
        access.run(small / "placed.odb", tmp_path)


@pytest.mark.parametrize("database, message", [
    ("no_block", "the database holds no block"),
    ("other_preferred", r"inv0/A: preferred access point \d+ at \(\d+, \d+\) is not among the 3 points read "
                         "from its pin access"),
    ("no_preferred", "inv0/A: net o0 is routed but the pin has no preferred access point"),
], ids=["no_block", "other_preferred", "no_preferred"])
def test_dump_refuses_database(small, tmp_path, database, message):
    with pytest.raises(AccessError, match=f"{database}\\.odb: {message}; see "):
        access.run(small / f"{database}.odb", tmp_path)


def test_garbled_database_fails(tmp_path):
    garbled = tmp_path / "garbled.odb"
    garbled.write_bytes(bytes(range(256)) * 16)
    with pytest.raises(AccessError, match="OpenROAD cannot read it") as error:
        access.run(garbled, tmp_path / "run")
    assert str(error.value).startswith(str(garbled))


def test_small_block_against_its_def(small, small_run, tmp_path):
    """The second route of the block test, on the small block's own DEF."""
    pins = both_routes(small_run[1], small / "access_small.def", tmp_path)
    assert next(iter(pins)) == "inv0/A"
    assert all(checked == read for checked, read in pins.values()), pins


# ==================================================================
# Second route: the DEF and LEF read by KLayout
# ==================================================================

def both_routes(result, def_path, folder):
    """Each signal pin drawn in li1 alone, with its points from the check and from KLayout's reading."""
    interpreter = os.environ.get("PYTHON_EXE") or shutil.which("python3")
    assert interpreter, "neither PYTHON_EXE nor python3 names a Python with klayout.db"
    request, answer = folder / "route_request.json", folder / "route.json"
    request.write_text(json.dumps({
        "def":  str(def_path),
        "lefs": [str(path) for path in load_design().lef_files()],
        "nets": [[entry.instance, entry.pin, entry.net] for entry in result.block.pins],
        "pins": [[entry.pin.instance, entry.pin.pin] for entry in result.pins],
    }))
    done = subprocess.run([interpreter, str(CASES / "def_route.py"), str(request), str(answer)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr[-2000:]
    read = json.loads(answer.read_text())
    assert read["cells"] == {cell["instance"]: cell["master"] for cell in result.block.cells}

    pins = {}
    for entry in sorted(result.pins, key=lambda entry: (entry.count, entry.pin.name)):
        if entry.pin.name in read["pins"]:
            pins[entry.pin.name] = (entry.clear, [tuple(point) for point in read["pins"][entry.pin.name]])
    assert pins, "no signal pin of the block is drawn in li1 alone"
    return pins


@pytest.fixture(scope="module")
def block_routes(tmp_path_factory):
    for path in (BLOCK, BLOCK_DEF):
        assert path.is_file(), f"{path.relative_to(ROOT)} is not built (make block)"
    folder = tmp_path_factory.mktemp("block")
    return both_routes(access.run(BLOCK, folder), BLOCK_DEF, folder)


def test_block_least_li1_pin_against_its_def(block_routes):
    name, (checked, read) = next(iter(block_routes.items()))
    assert checked == read, name


# OpenROAD takes a point of ties/LO on the cell's li1 stub at x = 1.05 to
# 1.22, where the mcon landing overhangs the stub by 15 nm; the DEF route asks
# for a covered landing, as the datasheet's crossing rule does.
@pytest.mark.xfail(strict=True, reason="OpenROAD accepts a landing that overhangs the li1 of ties/LO")
def test_block_li1_pins_against_their_def(block_routes):
    differ = {name: pair for name, pair in block_routes.items() if pair[0] != pair[1]}
    assert not differ
