# ------------------------------------------------------------------
# access_dump.py : pin access of a routed block, as JSON
# ------------------------------------------------------------------
"""openroad -python -exit lowtide/block/access_dump.py BLOCK.odb OUT.json (run by lowtide.block.access)."""

# This file runs in OpenROAD's own Python, which has odb and openroad.
# They are imported where used, so that the tests can load the file.

import ctypes
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from lowtide.block import transform  # noqa: E402

OPENROAD_VERSION = "26Q2"      # the release whose vector layout is read below
SUPPLY_TYPES     = ("POWER", "GROUND")
POINTER          = ctypes.sizeof(ctypes.c_void_p)
SANE_LENGTH      = 1 << 20


class DumpError(Exception):
    pass


# ==================================================================
# Unwrapped SWIG results
# ==================================================================

# OpenROAD 26Q2 leaves dbAccessPoint::getVias() and dbMPin::getPinAccess()
# without Python or Tcl wrappers, so they come back as bare pointers and are
# read here as libstdc++ vectors. Any other release is refused, because the
# layout of these vectors is not part of its interface. Every pointer read
# must match an object that the database lists, the preferred point of every
# routed pin must be among those read, and lowtide.block.access checks each
# point against its pin, so a layout that differs from this reading stops the
# check instead of passing it.

def check_version(reported):
    if reported != OPENROAD_VERSION:
        raise DumpError(f"OpenROAD {reported or 'of no version'} is not {OPENROAD_VERSION}, the release whose "
                        f"access point vectors this dump reads from memory")


def address(swig):
    return int(swig.this) if hasattr(swig, "this") else int(swig)


def vector_span(where, what):
    begin, end, capacity = (ctypes.c_void_p.from_address(where + n * POINTER).value or 0 for n in range(3))
    if not begin <= end <= capacity or (begin == 0) != (end == 0):
        raise DumpError(f"{what}: not a vector (begin {begin:#x}, end {end:#x}, capacity {capacity:#x})")
    return begin, end


def pointer_vector(where, what):
    begin, end = vector_span(where, what)
    if (end - begin) % POINTER or (end - begin) // POINTER > SANE_LENGTH:
        raise DumpError(f"{what}: {end - begin} bytes is not a vector of pointers")
    return [ctypes.c_void_p.from_address(begin + n * POINTER).value for n in range((end - begin) // POINTER)]


def vector_of_vectors(where, what):
    begin, end = vector_span(where, what)
    size = 3 * POINTER
    if (end - begin) % size or (end - begin) // size > SANE_LENGTH:
        raise DumpError(f"{what}: {end - begin} bytes is not a vector of vectors")
    return [pointer_vector(begin + n * size, f"{what}[{n}]") for n in range((end - begin) // size)]


# ==================================================================
# Geometry
# ==================================================================

def box(shape):
    return [shape.xMin(), shape.yMin(), shape.xMax(), shape.yMax()]


def placer(inst):
    """Master coordinates to block coordinates for an unrotated orientation."""
    orient, origin = inst.getOrient(), tuple(inst.getLocation())
    size = inst.getMaster().getWidth(), inst.getMaster().getHeight()
    if orient not in transform.ORIENTS:
        raise DumpError(f"instance {inst.getName()}: orientation {orient} is not one of "
                        f"{', '.join(transform.ORIENTS)}")
    return lambda rect: list(transform.place(rect, orient, origin, size))


def via_shapes(via):
    return [[shape.getTechLayer().getName(), *box(shape)] for shape in via.getBoxes()]


# ==================================================================
# Block
# ==================================================================

def routing_layers(tech):
    layers = {}
    for layer in tech.getLayers():
        if layer.getType() != "ROUTING":
            continue
        upper = tech.findRoutingLayer(layer.getRoutingLevel() + 1)
        layers[layer.getName()] = {"direction": layer.getDirection(), "upper": upper.getName() if upper else None,
                                   "width": layer.getWidth(), "spacing": layer.getSpacing()}
    return layers


def track_grids(block):
    grids = {}
    for grid in block.getTrackGrids():
        grids[grid.getTechLayer().getName()] = {
            "x": [list(grid.getGridPatternX(n)) for n in range(grid.getNumGridPatternsX())],
            "y": [list(grid.getGridPatternY(n)) for n in range(grid.getNumGridPatternsY())]}
    return grids


def unrouted_nets(block):
    nets = []
    for net in block.getNets():
        if net.isSpecial() or net.getSigType() in SUPPLY_TYPES:
            continue
        if len(net.getITerms()) + len(net.getBTerms()) >= 2 and net.getWire() is None:
            nets.append(net.getName())
    return sorted(nets)


def special_met1(block, layer):
    shapes = []
    for net in block.getNets():
        if not net.isSpecial():
            continue
        for swire in net.getSWires():
            for shape in swire.getWires():
                found = shape.getViaBoxes([]) if shape.isVia() else [shape]
                for piece in found:
                    if piece.getTechLayer() and piece.getTechLayer().getName() == layer:
                        shapes.append({"net": net.getName(), "owner": f"special wiring of {net.getName()}",
                                       "box": box(piece)})
    return shapes


def cell_met1(inst, place, layer):
    shapes = []
    name = inst.getName()
    for iterm in inst.getITerms():
        net = iterm.getNet()
        pin = iterm.getMTerm().getName()
        for mpin in iterm.getMTerm().getMPins():
            for shape in mpin.getGeometry():
                if shape.getTechLayer() and shape.getTechLayer().getName() == layer:
                    shapes.append({"net": net.getName() if net else None, "owner": f"{name}/{pin}",
                                   "box": place(box(shape))})
    for shape in inst.getMaster().getObstructions():
        if shape.getTechLayer() and shape.getTechLayer().getName() == layer:
            shapes.append({"net": None, "owner": f"{name} obstruction", "box": place(box(shape))})
    return shapes


# ==================================================================
# Access points
# ==================================================================

class Catalogue:
    """Access points and vias of the block by address."""

    def __init__(self, block, tech):
        self.points = {address(point): point for point in block.getAccessPoints()}
        self.vias = {address(via): via for via in tech.getVias()}
        self.vias.update((address(via), via) for via in block.getVias())
        self.used_vias = {}

    def first_via(self, point, what):
        """The first one-cut via of a point, which the router drops, or None for planar access."""
        lists = vector_of_vectors(address(point.getVias()), f"{what} vias")
        for cuts, vias in enumerate(lists, 1):
            for where in vias:
                if where not in self.vias:
                    raise DumpError(f"{what}: {cuts}-cut via at {where:#x} is no via of the database")
        if not lists or not lists[0]:
            return None
        via = self.vias[lists[0][0]]
        self.used_vias[via.getName()] = via_shapes(via)
        return via.getName()

    def pin_points(self, iterm, inst, index):
        """Points of the instance's pin access, or None where none is stored."""
        found, read = [], set()
        left, bottom = inst.getLocation()
        what = f"{inst.getName()}/{iterm.getMTerm().getName()}"
        for mpin in iterm.getMTerm().getMPins():
            table = vector_of_vectors(address(mpin.getPinAccess()), f"{what} pin access")
            if index < 0 or index >= len(table):
                return None
            for where in table[index]:
                point = self.points.get(where)
                if point is None:
                    raise DumpError(f"{what}: access point at {where:#x} is not in the block")
                if address(point.getMPin()) != address(mpin):
                    raise DumpError(f"{what}: access point {point.getId()} belongs to another pin")
                # points are stored per class of instance, relative to the placed cell's lower left corner
                x, y = point.getPoint()
                read.add(where)
                found.append({"x": left + x, "y": bottom + y, "layer": point.getLayer().getName(),
                              "via": self.first_via(point, f"{what} access point {point.getId()}")})
        check_preferred(iterm, what, read, (left, bottom))
        return found


def check_preferred(iterm, what, read, origin):
    """The router's preferred point of a routed pin must be one of the points read from memory."""
    preferred = iterm.getPrefAccessPoints()
    net = iterm.getNet()
    if not preferred and not net.isSpecial() and net.getWire() is not None:
        raise DumpError(f"{what}: net {net.getName()} is routed but the pin has no preferred access point")
    for point in preferred:
        if address(point) not in read:
            x, y = (base + offset for base, offset in zip(origin, point.getPoint()))
            raise DumpError(f"{what}: preferred access point {point.getId()} at ({x}, {y}) is not among "
                            f"the {len(read)} points read from its pin access")


def signal_pins(block, catalogue):
    pins, blockers, cells = [], [], []
    for inst in block.getInsts():
        master = inst.getMaster()
        place = placer(inst)
        cells.append({"instance": inst.getName(), "master": master.getName(), "type": master.getType(),
                      "placed": bool(inst.isPlaced()), "area": master.getWidth() * master.getHeight()})
        blockers += cell_met1(inst, place, "met1")
        for iterm in inst.getITerms():
            net = iterm.getNet()
            if net is None or net.getSigType() in SUPPLY_TYPES:
                continue
            shapes = [[shape.getTechLayer().getName(), *place(box(shape))]
                      for mpin in iterm.getMTerm().getMPins() for shape in mpin.getGeometry() if shape.getTechLayer()]
            points = catalogue.pin_points(iterm, inst, inst.getPinAccessIdx())
            pins.append({"instance": inst.getName(), "pin": iterm.getMTerm().getName(), "net": net.getName(),
                         "stored": points is not None,
                         "shapes": shapes, "points": points or []})
    return pins, blockers, cells


def dump(database, output):
    import openroad
    check_version(openroad.openroad_version())
    import odb
    db = odb.dbDatabase.create()
    odb.read_db(db, str(database))
    chip = db.getChip()
    block = chip.getBlock() if chip else None
    if block is None:
        raise DumpError("the database holds no block")
    tech = db.getTech()
    catalogue = Catalogue(block, tech)
    pins, blockers, cells = signal_pins(block, catalogue)
    data = {
        "database": str(database),
        "block": block.getName(),
        "dbu": block.getDbUnitsPerMicron(),
        "core": box(block.getCoreArea()),
        "layers": routing_layers(tech),
        "tracks": track_grids(block),
        "vias": catalogue.used_vias,
        "cells": cells,
        "pins": pins,
        "met1": special_met1(block, "met1") + blockers,
        "unrouted": unrouted_nets(block),
    }
    partial = output.with_name(output.name + ".part")
    partial.write_text(json.dumps(data, indent=1))
    partial.replace(output)


def main(argv):
    if len(argv) != 3:
        print("usage: openroad -python -exit access_dump.py BLOCK.odb OUT.json", file=sys.stderr)
        return 2
    try:
        dump(Path(argv[1]), Path(argv[2]))
    except DumpError as error:
        print(f"access_dump: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
