# ------------------------------------------------------------------
# test_access.py : on-grid pin access of the routed block
# ------------------------------------------------------------------

import importlib.util
import json
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from lowtide.block import access

from lowtide.layout import tech
from lowtide.block.access import AccessError

ROOT   = Path(__file__).resolve().parent.parent
CASES  = ROOT / "tests" / "cases" / "access"
BLOCK  = ROOT / "build" / "block" / "lowtide_shift.odb"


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


def point(y, x=X, low=0, high=0, via="L1M1_PR_MR", layer="li1"):
    return {"x": x, "y": y, "layer": layer, "low": low, "high": high, "via": via}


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


def test_only_on_grid_points_count():
    points = [point(850), point(1020, high=1), point(1190, low=2)]
    assert judged(dump([pin("u1", (), points=points)])).min_ongrid == 1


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
    (lambda entry: entry["points"][0].update(x=X + 40), "off the li1 tracks"),
    (lambda entry: entry["points"][0].update(y=1020), "off the met1 tracks"),
    (lambda entry: entry["points"][0].update(via="L1M1_XX"), "has no shapes in the dump"),
    (lambda entry: entry["points"][0].update(via=None), "has no via"),
    (lambda entry: entry["points"][0].update(layer="poly"), "no routing layer"),
], ids=["not_stored", "off_pin", "off_column", "off_track", "unknown_via", "no_via", "unknown_layer"])
def test_cannot_judge(change, message):
    with pytest.raises(AccessError, match=message) as error:
        judged(garble(change))
    assert str(error.value).startswith("case.odb: ")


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
    data["pins"][0]["points"][1]["low"] = 7
    path = tmp_path / "access.json"
    path.write_text(json.dumps(data))
    with pytest.raises(AccessError, match=r"pin u1/A point 1.low: 7 is not an access type"):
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


@pytest.mark.parametrize("text, message", [(None, "no netlist"), ("* nothing\n", "no .subckt")],
                         ids=["missing", "empty"])
def test_garbled_netlist_fails(tmp_path, text, message):
    netlist = tmp_path / "cells.spice"
    if text is not None:
        netlist.write_text(text)
    result = judged(dump([pin("u1", (850, 1190))]))
    with pytest.raises(AccessError, match=message):
        access.check_netlist(result, netlist)


# ==================================================================
# Small block through OpenROAD
# ==================================================================

@pytest.fixture(scope="module")
def small(tmp_path_factory):
    return load_design().build(tmp_path_factory.mktemp("access_small"))


def test_small_block(small, tmp_path):
    design = load_design()
    result = access.run(small / "routed.odb", tmp_path)
    assert result.least.pin.name == "inv0/A"
    assert result.min_ongrid == 1

    # OpenROAD finds the point under the planted strap, and the check refuses it
    x, y = 15640 + X, design.PLANTED[1]
    found = json.loads((tmp_path / "access.json").read_text())
    points = next(entry["points"] for entry in found["pins"] if entry["instance"] == "inv0" and entry["pin"] == "A")
    assert any(p["x"] == x and p["y"] == y and p["layer"] == "li1" and p["low"] == p["high"] == 0 for p in points)
    assert result.least.refused == ["li1 (16.33, 1.19): special wiring of phi1 over it"]

    # two rows of 20.24 um, fills excluded: two buffers, two inverters and two taps
    area = 2 * (13.34 + 1.38 + 0.46) * 2.38
    assert result.utilisation == pytest.approx(100 * area / (20.24 * 4.76), abs=1e-9)


def test_small_block_before_routing_fails(small, tmp_path):
    with pytest.raises(AccessError, match=r"placed\.odb: no routed block: 8 signal nets"):
        access.run(small / "placed.odb", tmp_path)


def test_database_without_block_fails(small, tmp_path):
    with pytest.raises(AccessError, match=r"no_block\.odb: the database holds no block"):
        access.run(small / "no_block.odb", tmp_path)


def test_garbled_database_fails(tmp_path):
    garbled = tmp_path / "garbled.odb"
    garbled.write_bytes(bytes(range(256)) * 16)
    with pytest.raises(AccessError, match="OpenROAD cannot read it") as error:
        access.run(garbled, tmp_path / "run")
    assert str(error.value).startswith(str(garbled))


def test_small_block_against_its_def(small, tmp_path):
    """The second route of the block test, on the small block."""
    pins = both_routes(small / "routed.odb", tmp_path)
    assert next(iter(pins)) == "inv0/A"
    assert all(checked == read for checked, read in pins.values()), pins


# ==================================================================
# Second route: the DEF, the cells' LEF and the kit's vias
# ==================================================================

def number(text, units):
    return round(float(text) * units)


def lef_blocks(path):
    """Pins and obstructions of the macro in a cell LEF, in nm: {pin or None: [(layer, box)]}."""
    shapes, owner, layer = {}, None, None
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "PIN":
            owner = words[1]
        elif words[0] == "OBS":
            owner = None
        elif words[0] == "LAYER":
            layer = words[1]
        elif words[0] == "RECT":
            box = tuple(number(word, 1000) for word in words[1:5])
            shapes.setdefault(owner, []).append((layer, box))
        elif words[0] == "SIZE":
            size = (number(words[1], 1000), number(words[3], 1000))
    return size, shapes


def tech_vias(path):
    vias, name, layer = {}, None, None
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0] == "VIA":
            name, vias[words[1]] = words[1], []
        elif words[:1] == ["END"] and name:
            name = None
        elif name and words[:1] == ["LAYER"]:
            layer = words[1]
        elif name and words[:1] == ["RECT"]:
            vias[name].append((layer, tuple(number(word, 1000) for word in words[1:5])))
    return vias


def statements(text, section):
    match = re.search(rf"(?ms)^{section} \d+ ;(.*?)^END {section}", text)
    assert match, f"no {section} in the DEF"
    return [part.strip() for part in re.split(r";\s*(?=-|$)", match[1]) if part.strip()]


def place(box, orient, location, size):
    (x, y), (width, height) = location, size
    x0, y0, x1, y1 = box
    if orient in ("FN", "S"):
        x0, x1 = width - x1, width - x0
    if orient in ("FS", "S"):
        y0, y1 = height - y1, height - y0
    assert orient in ("N", "FS", "FN", "S"), orient
    return x + x0, y + y0, x + x1, y + y1


def def_vias(text, units):
    vias = {}
    match = re.search(r"(?ms)^VIAS \d+ ;(.*?)^END VIAS", text)
    for part in re.split(r";\s*(?=-|$)", match[1] if match else ""):
        words = part.split()
        if not words:
            continue
        name, shapes = words[1], []
        for layer, x0, y0, x1, y1 in re.findall(r"\+ RECT (\S+) \( (\S+) (\S+) \) \( (\S+) (\S+) \)", part):
            shapes.append((layer, tuple(number(value, 1) for value in (x0, y0, x1, y1))))
        rule = dict(re.findall(r"\+ (CUTSIZE|CUTSPACING|ENCLOSURE|ROWCOL|LAYERS|ORIGIN|OFFSET) ([^+]*)", part))
        if rule:
            cut_x, cut_y = (int(value) for value in rule["CUTSIZE"].split())
            space_x, space_y = (int(value) for value in rule["CUTSPACING"].split())
            rows, columns = (int(value) for value in rule.get("ROWCOL", "1 1").split())
            bottom, _, top = rule["LAYERS"].split()
            enclosure = [int(value) for value in rule["ENCLOSURE"].split()]
            width = columns * cut_x + (columns - 1) * space_x
            height = rows * cut_y + (rows - 1) * space_y
            ox, oy = (int(value) for value in rule.get("ORIGIN", "0 0").split())
            offset = [int(value) for value in rule.get("OFFSET", "0 0 0 0").split()]
            for layer, ex, ey, dx, dy in ((bottom, *enclosure[:2], *offset[:2]), (top, *enclosure[2:], *offset[2:])):
                shapes.append((layer, (ox + dx - width // 2 - ex, oy + dy - height // 2 - ey,
                                       ox + dx + width // 2 + ex, oy + dy + height // 2 + ey)))
        vias[name] = shapes
    return vias


def special_met1(text, units, vias):
    """met1 of SPECIALNETS: paths without end extension, rectangles and vias."""
    boxes = []
    for part in statements(text, "SPECIALNETS"):
        assert "POLYGON" not in part, "special wiring with polygons is not read here"
        for layer, x0, y0, x1, y1 in re.findall(r"\+ RECT (\S+) \( (\S+) (\S+) \) \( (\S+) (\S+) \)", part):
            if layer == "met1":
                boxes.append(tuple(number(value, 1) for value in (x0, y0, x1, y1)))
        for segment in re.split(r"\bNEW\b|\+ (?:ROUTED|FIXED|COVER|SHIELD \S+)\b", part)[1:]:
            words = segment.split()
            layer, width = words[0], int(words[1])
            points, last = [], None
            for match in re.finditer(r"\( (\S+) (\S+)(?: \S+)? \)|([A-Za-z_]\w*)", " ".join(words[2:])):
                if match[1]:
                    x = last[0] if match[1] == "*" else int(match[1])
                    y = last[1] if match[2] == "*" else int(match[2])
                    last = (x, y)
                    points.append(last)
                elif match[3] in vias and last:
                    boxes += [(last[0] + b[0], last[1] + b[1], last[0] + b[2], last[1] + b[3])
                              for via_layer, b in vias[match[3]] if via_layer == "met1"]
                elif match[3] not in ("SHAPE", "MASK", "STRIPE", "FOLLOWPIN", "RING", "COREWIRE", "BLOCKWIRE",
                                      "PADRING", "IOWIRE", "BLOCKAGEWIRE", "FILLWIRE", "DRCFILL", "STYLE"):
                    raise AssertionError(f"special wiring names {match[3]}, which is no known via")
            if layer != "met1":
                continue
            half = width // 2
            for (xa, ya), (xb, yb) in zip(points, points[1:]):
                boxes.append((min(xa, xb) - half * (ya != yb), min(ya, yb) - half * (xa != xb),
                              max(xa, xb) + half * (ya != yb), max(ya, yb) + half * (xa != xb)))
    return boxes


def read_def(path):
    text = path.read_text()
    units = int(re.search(r"UNITS DISTANCE MICRONS (\d+)", text)[1])
    assert units == 1000, f"{path}: {units} units per micron"
    tracks = {(axis, layer): (int(start), int(count), int(step)) for axis, start, count, step, layer in
              re.findall(r"TRACKS ([XY]) (-?\d+) DO (\d+) STEP (\d+) LAYER (\S+)", text)}
    components = {}
    for part in statements(text, "COMPONENTS"):
        match = re.match(r"- (\S+) (\S+) .*?\+ (?:PLACED|FIXED) \( (-?\d+) (-?\d+) \) (\S+)", part, re.S)
        if match:
            components[match[1]] = (match[2], (int(match[3]), int(match[4])), match[5])
    nets = {}
    for part in statements(text, "NETS"):
        head = part.split(" + ")[0]
        name = head.split()[1]
        for owner, terminal in re.findall(r"\( (\S+) (\S+) \)", head):
            nets[(owner, terminal)] = name
    return text, units, tracks, components, nets


def second_route(def_path, instance, terminal):
    """Track crossings of a pin's li1 that take an mcon landing and keep the via's met1 clear."""
    text, units, tracks, components, nets = read_def(def_path)
    tlef = load_design().technology_lef()
    vias = tech_vias(tlef)
    vias.update(def_vias(text, units))
    blockers = [(None, box) for box in special_met1(text, units, vias)]

    for name, (master, location, orient) in components.items():
        size, shapes = lef_blocks(ROOT / "lef" / f"{master}.lef")
        for owner, found in shapes.items():
            if name == instance and owner == terminal:
                continue
            net = nets.get((name, owner)) if owner else None
            blockers += [(net, place(box, orient, location, size)) for layer, box in found if layer == "met1"]

    master, location, orient = components[instance]
    size, shapes = lef_blocks(ROOT / "lef" / f"{master}.lef")
    bar = [place(box, orient, location, size) for layer, box in shapes[terminal] if layer == "li1"]
    net = nets[(instance, terminal)]
    via_met1 = next(box for layer, box in vias["L1M1_PR"] if layer == "met1")
    half = tech.CONTACT // 2

    def covered(landing):
        xs = sorted({landing[0], landing[2], *(b[i] for b in bar for i in (0, 2) if landing[0] < b[i] < landing[2])})
        ys = sorted({landing[1], landing[3], *(b[i] for b in bar for i in (1, 3) if landing[1] < b[i] < landing[3])})
        return all(any(b[0] <= (xa + xb) / 2 <= b[2] and b[1] <= (ya + yb) / 2 <= b[3] for b in bar)
                   for xa, xb in zip(xs, xs[1:]) for ya, yb in zip(ys, ys[1:]))

    start_x, count_x, step_x = tracks[("X", "li1")]
    start_y, count_y, step_y = tracks[("Y", "met1")]
    found = []
    for x in range(start_x, start_x + count_x * step_x, step_x):
        for y in range(start_y, start_y + count_y * step_y, step_y):
            if not covered((x - half, y - half, x + half, y + half)):
                continue
            box = (x + via_met1[0], y + via_met1[1], x + via_met1[2], y + via_met1[3])
            if all(other == net or access.distance(blocker, box) >= tech.MET1_SPACE for other, blocker in blockers):
                found.append((x, y))
    return found


def both_routes(database, folder):
    """Each signal pin drawn in li1 alone, with its points from the check and from the routed DEF."""
    result = access.run(database, folder)
    written = folder / "routed.def"
    script = folder / "write_def.tcl"
    script.write_text(f"read_db {database}\nwrite_def {written}\n")
    done = subprocess.run([shutil.which("openroad"), "-exit", "-no_init", "-no_splash", str(script)],
                          capture_output=True, text=True)
    assert done.returncode == 0 and written.is_file(), done.stdout[-2000:]

    masters = {name: master for name, (master, _, _) in read_def(written)[3].items()}
    pins = {}
    for entry in sorted(result.pins, key=lambda entry: (entry.count, entry.pin.name)):
        _, shapes = lef_blocks(ROOT / "lef" / f"{masters[entry.pin.instance]}.lef")
        if {layer for layer, _ in shapes[entry.pin.pin]} == {"li1"}:
            pins[entry.pin.name] = (entry.clear, second_route(written, entry.pin.instance, entry.pin.pin))
    assert pins, "no signal pin of the block is drawn in li1 alone"
    return pins


@pytest.fixture(scope="module")
def block_routes(tmp_path_factory):
    assert BLOCK.is_file(), f"{BLOCK.relative_to(ROOT)} is not built (make block)"
    return both_routes(BLOCK, tmp_path_factory.mktemp("block"))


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
