# ------------------------------------------------------------------
# access.py : on-grid pin access of the routed block
# ------------------------------------------------------------------
"""python -m lowtide.block.access BLOCK.odb prints access.min_ongrid and access.utilisation_pct."""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from lowtide.views.spice import SpiceError, logical_lines, read_subckt

ROOT = Path(__file__).resolve().parents[2]
DUMP = Path(__file__).with_name("access_dump.py")

# ==================================================================
# Rules
# ==================================================================

PHASE_NETS = ("phi1", "phi2")
LAYER      = "met1"              # straps, landings, taps and cell met1
FILL_TYPE  = "CORE_SPACER"
BUCKET_UM  = 5.0                 # side of a square of the blocker index

# SWIG prints one of these for every unwrapped pointer that the dump reads
LEAK = re.compile(r"swig/python detected a memory leak of type '.*', no destructor found\.")


class AccessError(Exception):
    pass


# ==================================================================
# Dump of the database
# ==================================================================

@dataclass(frozen=True)
class Point:
    x: int
    y: int
    layer: str
    via: object


@dataclass
class Pin:
    instance: str
    pin: str
    net: str
    stored: bool
    shapes: list
    points: list

    @property
    def name(self):
        return f"{self.instance}/{self.pin}"


@dataclass(frozen=True)
class Blocker:
    net: object
    owner: str
    box: tuple


@dataclass
class Block:
    source: str
    name: str
    dbu: int
    core: tuple
    layers: dict
    tracks: dict
    vias: dict
    cells: list
    pins: list
    met1: list
    unrouted: list

    def um(self, value):
        return f"{value / self.dbu:.3f}".rstrip("0").rstrip(".")

    def where(self, x, y):
        return f"({self.um(x)}, {self.um(y)})"


class Reader:
    """Typed fields of a dump, each error naming the file and the field."""

    def __init__(self, path):
        self.path = path

    def fail(self, where, text):
        raise AccessError(f"{self.path}: {where}: {text}")

    def get(self, record, key, kind, where):
        if not isinstance(record, dict) or key not in record:
            self.fail(where, f"no field {key!r}")
        value = record[key]
        if kind is int and isinstance(value, bool) or not isinstance(value, kind):
            self.fail(f"{where}.{key}", f"{value!r} is not {kind.__name__}")
        return value

    def box(self, value, where):
        if not isinstance(value, list) or len(value) != 4 or not all(
                isinstance(number, int) and not isinstance(number, bool) for number in value):
            self.fail(where, f"{value!r} is not four whole numbers")
        if value[2] < value[0] or value[3] < value[1]:
            self.fail(where, f"box {value} is inverted")
        return tuple(value)

    def shape(self, value, where):
        if not isinstance(value, list) or len(value) != 5 or not isinstance(value[0], str):
            self.fail(where, f"{value!r} is not a layer and four numbers")
        return value[0], self.box(value[1:], where)

    def point(self, record, where):
        via = record.get("via") if isinstance(record, dict) else None
        if via is not None and not isinstance(via, str):
            self.fail(f"{where}.via", f"{via!r} is not a via name")
        return Point(self.get(record, "x", int, where), self.get(record, "y", int, where),
                     self.get(record, "layer", str, where), via)

    def pin(self, record, where):
        pin = Pin(self.get(record, "instance", str, where), self.get(record, "pin", str, where),
                  self.get(record, "net", str, where), self.get(record, "stored", bool, where), [], [])
        where = f"pin {pin.name}"
        pin.shapes = [self.shape(shape, f"{where} shape {n}")
                      for n, shape in enumerate(self.get(record, "shapes", list, where))]
        pin.points = [self.point(point, f"{where} point {n}")
                      for n, point in enumerate(self.get(record, "points", list, where))]
        return pin

    def block(self, data):
        top = "dump"
        block = Block(self.get(data, "database", str, top), self.get(data, "block", str, top),
                      self.get(data, "dbu", int, top), self.box(self.get(data, "core", list, top), "core"),
                      self.get(data, "layers", dict, top), self.get(data, "tracks", dict, top), {}, [], [], [],
                      [str(net) for net in self.get(data, "unrouted", list, top)])
        if block.dbu <= 0:
            self.fail("dbu", f"{block.dbu} units per micron")
        for name, layer in block.layers.items():
            self.get(layer, "direction", str, f"layer {name}")
            self.get(layer, "width", int, f"layer {name}")
            self.get(layer, "spacing", int, f"layer {name}")
            if layer.get("upper") is not None and not isinstance(layer["upper"], str):
                self.fail(f"layer {name}.upper", f"{layer['upper']!r} is not a layer name")
        for name, grid in block.tracks.items():
            for axis in ("x", "y"):
                for pattern in self.get(grid, axis, list, f"tracks {name}"):
                    if not isinstance(pattern, list) or len(pattern) != 3 or not all(
                            isinstance(number, int) for number in pattern) or pattern[1] < 0 or pattern[2] <= 0:
                        self.fail(f"tracks {name}.{axis}", f"{pattern!r} is not a start, count and step")
        for name, shapes in self.get(data, "vias", dict, top).items():
            if not isinstance(shapes, list):
                self.fail(f"via {name}", f"{shapes!r} is not a list of shapes")
            block.vias[name] = [self.shape(shape, f"via {name} shape {n}") for n, shape in enumerate(shapes)]
        for n, cell in enumerate(self.get(data, "cells", list, top)):
            where = f"cell {n}"
            block.cells.append({"instance": self.get(cell, "instance", str, where),
                                "master": self.get(cell, "master", str, where),
                                "type": self.get(cell, "type", str, where),
                                "placed": self.get(cell, "placed", bool, where),
                                "area": self.get(cell, "area", int, where)})
        block.pins = [self.pin(pin, f"pin {n}") for n, pin in enumerate(self.get(data, "pins", list, top))]
        for n, record in enumerate(self.get(data, "met1", list, top)):
            where = f"met1 {n}"
            net = record.get("net") if isinstance(record, dict) else None
            if net is not None and not isinstance(net, str):
                self.fail(f"{where}.net", f"{net!r} is not a net name")
            block.met1.append(Blocker(net, self.get(record, "owner", str, where),
                                      self.box(self.get(record, "box", list, where), where)))
        return block


def load(path):
    """Block of a dump written by access_dump.py; raises AccessError naming the file when garbled."""
    path = Path(path)
    if not path.is_file():
        raise AccessError(f"{path}: no dump")
    try:
        data = json.loads(path.read_text())
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise AccessError(f"{path}: not JSON ({error})") from None
    return Reader(path).block(data)


def dump(database, folder):
    """Run access_dump.py in OpenROAD on a database; returns the path of the dump."""
    database = Path(database)
    if not database.is_file():
        raise AccessError(f"{database}: no such database")
    openroad = shutil.which("openroad")
    if openroad is None:
        raise AccessError(f"{database}: openroad is not on PATH, so the database cannot be read")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    output, log = folder / "access.json", folder / "openroad.log"
    output.unlink(missing_ok=True)
    command = [openroad, "-python", "-exit", "-no_splash", "-threads", "1", str(DUMP),
               str(database.resolve()), str(output.resolve())]
    done = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, cwd=folder)
    log.write_text("\n".join(without_leaks(done.stdout.decode(errors="replace"))) + "\n")
    if done.returncode != 0:
        raise AccessError(f"{database}: {failure(log, done.returncode)}; see {log}")
    if not output.is_file():
        raise AccessError(f"{database}: OpenROAD wrote no {output.name}; see {log}")
    return output


def without_leaks(text):
    """OpenROAD's output without SWIG's leak warnings, headed by their count."""
    lines = text.splitlines()
    kept = [line for line in lines if not LEAK.fullmatch(line)]
    return [f"# lowtide.block.access: {len(lines) - len(kept)} SWIG memory leak warnings left out"] + kept


def failure(log, status):
    lines = log.read_text(errors="replace").splitlines()
    for line in lines:
        if "access_dump: error:" in line:
            return line.split("access_dump: error:", 1)[1].strip()
    for line in lines:
        if "what():" in line:
            return f"OpenROAD cannot read it ({line.split('what():', 1)[1].strip()})"
    if "Traceback (most recent call last):" in lines:
        last = next(line for line in reversed(lines) if line.strip())
        return f"the dump stopped with {last.strip()}"
    return f"OpenROAD stopped with exit status {status}"


# ==================================================================
# Geometry
# ==================================================================

def gaps(a, b):
    """Gaps in x and y between two boxes; negative where they overlap."""
    return max(b[0] - a[2], a[0] - b[2]), max(b[1] - a[3], a[1] - b[3])


def distance(a, b):
    dx, dy = gaps(a, b)
    return math.hypot(max(dx, 0), max(dy, 0))


def inside(x, y, box):
    return box[0] <= x <= box[2] and box[1] <= y <= box[3]


def on_tracks(value, patterns):
    for start, count, step in patterns:
        if count > 0 and start <= value <= start + step * (count - 1) and (value - start) % step == 0:
            return True
    return False


class Index:
    """Blockers in square buckets, so that a point looks only at its neighbours."""

    def __init__(self, blockers, side, reach):
        self.side = side
        self.buckets = {}
        for blocker in blockers:
            for key in self.keys(blocker.box, reach):
                self.buckets.setdefault(key, []).append(blocker)

    def keys(self, box, reach):
        low_x, low_y = (box[0] - reach) // self.side, (box[1] - reach) // self.side
        high_x, high_y = (box[2] + reach) // self.side, (box[3] + reach) // self.side
        return [(i, j) for i in range(low_x, high_x + 1) for j in range(low_y, high_y + 1)]

    def near(self, box):
        found = {}
        for key in self.keys(box, 0):
            for blocker in self.buckets.get(key, ()):
                found[id(blocker)] = blocker
        return list(found.values())


# ==================================================================
# Judgement
# ==================================================================

@dataclass
class PinCount:
    pin: Pin
    clear: list = field(default_factory=list)       # (x, y) of the on-grid points that count
    refused: list = field(default_factory=list)     # text for each on-grid point that does not

    @property
    def count(self):
        return len(self.clear)


@dataclass
class Result:
    block: Block
    pins: list
    placed_area: int
    core_area: int

    @property
    def utilisation(self):
        return 100.0 * self.placed_area / self.core_area

    @property
    def utilisation_text(self):
        """Percent to two decimals, cut rather than rounded, so that 69.996 never prints as 70.00."""
        hundredths = 10000 * self.placed_area // self.core_area
        return f"{hundredths // 100}.{hundredths % 100:02d}"

    @property
    def least(self):
        return min(self.pins, key=lambda entry: (entry.count, entry.pin.name))

    @property
    def min_ongrid(self):
        return self.least.count


class Judge:
    def __init__(self, block):
        self.block = block
        if LAYER not in block.layers:
            self.fail(f"no routing layer {LAYER} in the database")
        self.spacing = block.layers[LAYER]["spacing"]
        self.width = block.layers[LAYER]["width"]
        if self.spacing <= 0 or self.width <= 0:
            self.fail(f"{LAYER} has spacing {self.spacing} and width {self.width} in the database")
        self.index = Index(block.met1, max(1, round(BUCKET_UM * block.dbu)), self.spacing)

    def fail(self, text):
        raise AccessError(f"{self.block.source}: {text}")

    def on_grid(self, pin, point):
        """True for a point on the tracks of its layer and of the layer above."""
        where = self.block.where(point.x, point.y)
        upper = self.block.layers[point.layer].get("upper")
        if upper not in self.block.layers:
            self.fail(f"{pin.name}: no routing layer above {point.layer} for the point at {where}")
        on = True
        for name in (point.layer, upper):
            if name not in self.block.tracks:
                self.fail(f"no tracks on {name}, so the point of {pin.name} at {where} cannot be judged")
            direction = self.block.layers[name]["direction"]
            if direction not in ("VERTICAL", "HORIZONTAL"):
                self.fail(f"{name} has no preferred direction, so the point of {pin.name} at {where} "
                          f"cannot be judged")
            value, axis = (point.x, "x") if direction == "VERTICAL" else (point.y, "y")
            on = on and on_tracks(value, self.block.tracks[name][axis])
        return on

    def access_met1(self, pin, point):
        """met1 that the router draws to reach a point: its via's, or the wire end of planar access."""
        if point.via is None:
            if point.layer != LAYER:
                self.fail(f"{pin.name}: the point at {self.block.where(point.x, point.y)} on {point.layer} "
                          f"has no via")
            half = self.width // 2
            return [(point.x - half, point.y - half, point.x + half, point.y + half)]
        if point.via not in self.block.vias:
            self.fail(f"{pin.name}: via {point.via} of the point at {self.block.where(point.x, point.y)} "
                      f"has no shapes in the dump")
        return [(point.x + box[0], point.y + box[1], point.x + box[2], point.y + box[3])
                for layer, box in self.block.vias[point.via] if layer == LAYER]

    def blocker_text(self, blocker, box):
        if max(gaps(blocker.box, box)) < 0:
            return f"{blocker.owner} over it"
        return f"{blocker.owner} {self.block.um(distance(blocker.box, box))} um away"

    def refusal(self, pin, point):
        for box in self.access_met1(pin, point):
            for blocker in self.index.near(box):
                if blocker.net == pin.net:
                    continue
                if distance(blocker.box, box) < self.spacing:
                    return self.blocker_text(blocker, box)
        return None

    def count(self, pin):
        entry = PinCount(pin)
        if not pin.stored:
            self.fail(f"{pin.name} on net {pin.net}: no pin access stored for its instance "
                      f"(OpenROAD's detailed_route and pin_access store it)")
        clear = set()
        for point in pin.points:
            if point.layer not in self.block.layers:
                self.fail(f"{pin.name}: the point at {self.block.where(point.x, point.y)} is on {point.layer}, "
                          f"which is no routing layer")
            if not any(layer == point.layer and inside(point.x, point.y, box) for layer, box in pin.shapes):
                self.fail(f"{pin.name}: the point at {self.block.where(point.x, point.y)} on {point.layer} "
                          f"is off the pin")
            if not self.on_grid(pin, point):
                continue
            reason = self.refusal(pin, point)
            if reason:
                entry.refused.append(f"{point.layer} {self.block.where(point.x, point.y)}: {reason}")
            else:
                clear.add((point.x, point.y))
        entry.clear = sorted(clear)
        return entry


def areas(block):
    """Placed cell area, fills excluded, and core area."""
    x0, y0, x1, y1 = block.core
    core = (x1 - x0) * (y1 - y0)
    if core <= 0:
        raise AccessError(f"{block.source}: the core area is empty")
    if unplaced := [cell["instance"] for cell in block.cells if not cell["placed"]]:
        raise AccessError(f"{block.source}: {len(unplaced)} instances are not placed ({', '.join(unplaced[:5])})")
    return sum(cell["area"] for cell in block.cells if cell["type"] != FILL_TYPE), core


def judge(block):
    """Result of a routed block; raises AccessError for anything that cannot be judged."""
    if block.unrouted:
        raise AccessError(f"{block.source}: no routed block: {len(block.unrouted)} signal nets carry no wiring "
                          f"({', '.join(block.unrouted[:5])})")
    signals = [pin for pin in block.pins if pin.net not in PHASE_NETS]
    if not signals:
        raise AccessError(f"{block.source}: no signal pin on any instance")
    counter = Judge(block)
    return Result(block, [counter.count(pin) for pin in signals], *areas(block))


# ==================================================================
# Extracted cells
# ==================================================================

def subcircuits(path, names):
    """Ports of the named subcircuits of a SPICE netlist."""
    path = Path(path)
    if not path.is_file():
        raise AccessError(f"{path}: no netlist")
    try:
        found = {words[1].lower() for _, words in logical_lines(path)
                 if words[0].lower() == ".subckt" and len(words) > 1}
        if not found:
            raise AccessError(f"{path}: no .subckt")
        return {name: {word for word in read_subckt(path, name).ports if "=" not in word}
                for name in names if name.lower() in found}
    except SpiceError as error:
        raise AccessError(str(error)) from None


def check_netlist(result, path):
    """Every cell of the block with a signal pin is an extracted cell that has that pin as a port."""
    masters = {cell["instance"]: cell["master"] for cell in result.block.cells}
    ports = subcircuits(path, sorted({masters.get(entry.pin.instance) for entry in result.pins} - {None}))
    for entry in result.pins:
        master = masters.get(entry.pin.instance)
        if master not in ports:
            raise AccessError(f"{path}: no subcircuit {master}, which {entry.pin.instance} of the block places")
        if entry.pin.pin not in ports[master]:
            raise AccessError(f"{path}: subcircuit {master} has no port {entry.pin.pin}, a signal pin in the block")
    return sorted({masters[entry.pin.instance] for entry in result.pins})


# ==================================================================
# Report
# ==================================================================

def report(result):
    block, least = result.block, result.least
    refused = sum(len(entry.refused) for entry in result.pins)
    points = ", ".join(block.where(x, y) for x, y in least.clear) or "none"
    return [
        f"min_ongrid = {result.min_ongrid}",
        f"utilisation_pct = {result.utilisation_text}",
        f"least pin: {least.pin.name} on net {least.pin.net}, on-grid points at {points}",
        f"block {block.name}: {len(result.pins)} signal pins, {refused} on-grid points refused "
        f"by special wiring or cell {LAYER}",
    ]


def details(result):
    lines = []
    for entry in sorted(result.pins, key=lambda entry: (entry.count, entry.pin.name)):
        points = " ".join(result.block.where(x, y) for x, y in entry.clear) or "none"
        lines.append(f"{entry.pin.name:32s} {entry.pin.net:20s} {entry.count:3d}  {points}")
        lines += [f"{'':32s} refused {text}" for text in entry.refused]
    return lines


def run(database, folder):
    path = dump(database, folder)
    result = judge(load(path))
    (Path(folder) / "access.rpt").write_text("\n".join(details(result)) + "\n")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lowtide.block.access")
    parser.add_argument("database", help="routed block, e.g. build/block/lowtide_shift.odb")
    parser.add_argument("--run", help="folder for the dump and the report (default: $SIGNOFF_DIR or build/access)")
    parser.add_argument("--dump", action="store_true", help="the argument is a dump written earlier, not a database")
    parser.add_argument("--netlist", help="extracted cells ($SIGNOFF_NETLIST), whose ports must hold the block's signal pins")
    args = parser.parse_args(argv)
    folder = Path(args.run or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "access")
    try:
        if args.dump:
            result = judge(load(args.database))
        else:
            result = run(args.database, folder)
        lines = report(result)
        if args.netlist:
            masters = check_netlist(result, args.netlist)
            lines.append(f"cells: {', '.join(masters)} have every signal pin of the block as a port of the netlist")
    except AccessError as error:
        print(f"lowtide.block.access: error: {error.args[0]}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
