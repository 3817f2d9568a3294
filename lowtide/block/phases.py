# ------------------------------------------------------------------
# phases.py : phase straps, spines and phase taps
# ------------------------------------------------------------------
"""openroad -python lowtide/block/phases.py straps|taps IN.odb OUT.odb"""

import math
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from lowtide.block import transform  # noqa: E402
from lowtide.layout import tech, template  # noqa: E402

PHASES = {"phi1": template.PHI1_TRACK, "phi2": template.PHI2_TRACK}
PHASE_PIN = "PHI"

STRAP_LAYER   = "met1"
SPINE_LAYER   = "met2"
SPINE_WIDTH   = 460           # met2, on one vertical track of the margin
SPINE_VIA     = "M1M2_PR"
SPINE_VIA_PAD = 160           # half the met1 of M1M2_PR along the strap
TAP_VIA       = "L1M1_PR"
PIN_LENGTH    = 920           # phase pin along its spine, from the lower die edge

LANDING_LENGTH = template.LANDING + 2 * tech.MET1_MCON_END         # 290, along the strap
LANDING_WIDTH  = template.STRAP_LANDING_WIDTH                      # 230, m1.4 on both sides


class PhaseError(Exception):
    pass


# ==================================================================
# Geometry in nm
# ==================================================================

@dataclass(frozen=True)
class Box:
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        if self.x0 > self.x1 or self.y0 > self.y1:
            raise PhaseError(f"box {self.show()} is inverted")

    def show(self):
        return "({:.3f} {:.3f}) ({:.3f} {:.3f})".format(*(value / 1000 for value in self.corners()))

    def corners(self):
        return self.x0, self.y0, self.x1, self.y1

    def gap(self, other):
        """Edge-to-edge distance, 0 where the boxes touch or overlap."""
        dx = max(other.x0 - self.x1, self.x0 - other.x1, 0)
        dy = max(other.y0 - self.y1, self.y0 - other.y1, 0)
        return (dx * dx + dy * dy) ** 0.5

    def overlaps(self, other):
        return self.x0 < other.x1 and other.x0 < self.x1 and self.y0 < other.y1 and other.y0 < self.y1


def centred(x, y, length, width):
    return Box(x - length // 2, y - width // 2, x + length // 2, y + width // 2)


def place(box, orient, origin, size):
    """A master's box as placed: origin is the lower left of the placed cell."""
    try:
        return Box(*transform.place(box.corners(), orient, origin, size))
    except transform.OrientError:
        raise PhaseError(f"orientation {orient} is not one of a row's") from None


def strap_y(row_y, orient, phase):
    """Centre line of a phase's strap in a row: local t1 or t5 whatever the flip."""
    local = template.track_y(PHASES[phase])
    if orient == "R0":
        return row_y + local
    if orient == "MX":
        return row_y + template.ROW_HEIGHT - local
    raise PhaseError(f"row orientation {orient} is neither R0 nor MX")


def spine_x(edge, core_edge):
    """The vertical track at or below the middle of a margin, half a spine clear of both edges."""
    middle = (edge + core_edge) / 2
    column = math.floor((middle - template.COLUMN_OFFSET) / template.COLUMN_PITCH)
    x = template.column_x(column)
    if not min(edge, core_edge) + SPINE_WIDTH <= x <= max(edge, core_edge) - SPINE_WIDTH:
        raise PhaseError(f"a margin from {edge / 1000:.3f} to {core_edge / 1000:.3f} um has no room for a spine")
    return x


@dataclass(frozen=True)
class Feed:
    straps: list    # Box on met1
    spine:  Box     # on met2
    vias:   list    # (x, y) of M1M2_PR
    pin:    Box     # on met2, at the lower die edge


def feeds(die, core, rows):
    """Straps of both phases through every row, each joined to its own spine.

    rows holds (y, orient). phi1 runs from the left spine across the core and
    phi2 from the core's left edge to the right spine, so neither strap
    crosses the other phase's spine.
    """
    if not rows:
        raise PhaseError("the floorplan has no rows")
    half = template.STRAP_WIDTH // 2
    left, right = spine_x(die.x0, core.x0), spine_x(die.x1, core.x1)
    ends = {"phi1": (left, core.x1), "phi2": (core.x0, right)}
    result = {}
    for phase, (x0, x1) in ends.items():
        spine = left if phase == "phi1" else right
        ys = sorted(strap_y(y, orient, phase) for y, orient in rows)
        straps = [Box(x0, y - half, x1, y + half) for y in ys]
        column = Box(spine - SPINE_WIDTH // 2, die.y0, spine + SPINE_WIDTH // 2, ys[-1] + SPINE_VIA_PAD)
        pin = Box(column.x0, die.y0, column.x1, die.y0 + PIN_LENGTH)
        result[phase] = Feed(straps, column, [(spine, y) for y in ys], pin)
    return result


# ==================================================================
# Phase taps
# ==================================================================

def covers(boxes, box):
    """True when the union of boxes covers box, for boxes that span its width."""
    spans = sorted((each.y0, each.y1) for each in boxes if each.x0 <= box.x0 and each.x1 >= box.x1)
    reach = box.y0
    for y0, y1 in spans:
        if y0 > reach:
            break
        reach = max(reach, y1)
    return reach >= box.y1


def phase_column(cell, bars):
    """x of the PHI bar on a vertical track that covers a landing on t1 and on t5."""
    half = template.LANDING // 2
    columns = sorted({(bar.x0 + bar.x1) // 2 for bar in bars if (bar.x0 + bar.x1) % 2 == 0})
    for x in columns:
        if not template.is_column(x):
            continue
        landings = [centred(x, template.track_y(track), 2 * half, 2 * half) for track in PHASES.values()]
        if all(covers(bars, landing) for landing in landings):
            return x
    raise PhaseError(f"{cell}: no li1 bar of pin {PHASE_PIN} on a vertical track covers a landing on t1 and t5")


def bridges(landing, own):
    """met1 that closes a gap under m1.2 between the landing and the cell's own PHI metal."""
    result = []
    for shape in own:
        if shape.overlaps(landing) or shape.gap(landing) >= tech.MET1_SPACE:
            continue
        x0, x1 = max(shape.x0, landing.x0), min(shape.x1, landing.x1)
        y0, y1 = max(shape.y0, landing.y0), min(shape.y1, landing.y1)
        if x0 < x1 and y0 >= y1:
            result.append(Box(x0, min(landing.y1, shape.y1), x1, max(landing.y0, shape.y0)))
        elif y0 < y1 and x0 >= x1:
            result.append(Box(min(landing.x1, shape.x1), y0, max(landing.x0, shape.x0), y1))
        else:
            raise PhaseError(f"PHI metal {shape.show()} lies corner to corner with the landing {landing.show()}")
    return result


@dataclass(frozen=True)
class Tap:
    via:     tuple    # (x, y) of L1M1_PR
    landing: Box
    bridges: list


def phase_tap(cell, phase, bars, own, others):
    """A CPAL master's phase tap in its own coordinates.

    bars are the li1 shapes of its PHI pin, own its PHI met1 and others the
    met1 of every other signal pin and obstruction. All of that met1 must keep
    the phase keep-out from the centre lines of t1 and t5, and the landing and
    any bridge must keep m1.2 from the others.
    """
    if phase not in PHASES:
        raise PhaseError(f"{cell}: pin {PHASE_PIN} is on {phase}, which is no phase net")
    for shape in [*own, *others]:
        for track in PHASES.values():
            y = template.track_y(track)
            distance = max(shape.y0 - y, y - shape.y1, 0)
            if distance < template.PHASE_KEEPOUT:
                raise PhaseError(f"{cell}: met1 {shape.show()} lies {distance / 1000:.3f} um from t{track}, "
                                 f"inside the keep-out of {template.PHASE_KEEPOUT / 1000:.3f}")
    x, y = phase_column(cell, bars), template.track_y(PHASES[phase])
    landing = centred(x, y, LANDING_LENGTH, LANDING_WIDTH)
    joins = bridges(landing, own)
    for shape in others:
        for drawn in [landing, *joins]:
            if drawn.gap(shape) < tech.MET1_SPACE:
                raise PhaseError(f"{cell}: the {phase} landing metal {drawn.show()} lies "
                                 f"{drawn.gap(shape) / 1000:.3f} um from met1 {shape.show()} of another net")
    return Tap((x, y), landing, joins)


# ==================================================================
# Database
# ==================================================================

def box_of(shape):
    return Box(shape.xMin(), shape.yMin(), shape.xMax(), shape.yMax())


def open_block(path):
    import odb
    if not Path(path).is_file():
        raise PhaseError(f"{path} is missing")
    db = odb.dbDatabase.create()
    odb.read_db(db, str(path))
    chip = db.getChip()
    if chip is None or chip.getBlock() is None:
        raise PhaseError(f"{path} holds no block")
    return db, chip.getBlock()


def phase_nets(block):
    nets = {}
    for phase in PHASES:
        net = block.findNet(phase)
        if net is None:
            raise PhaseError(f"block {block.getName()} has no net {phase}")
        nets[phase] = net
    return nets


def sbox(odb, wire, layer, box, kind):
    odb.dbSBox.create(wire, layer, *box.corners(), kind)


def draw_straps(block, tech_db):
    import odb
    die, core = box_of(block.getDieArea()), box_of(block.getCoreArea())
    if (die.x0, die.y0) != (0, 0):
        raise PhaseError("the die does not start at the origin, so the tracks would not match the rows")
    rows = [(row.getOrigin()[1], row.getOrient()) for row in block.getRows()]
    strap, spine = tech_db.findLayer(STRAP_LAYER), tech_db.findLayer(SPINE_LAYER)
    via = tech_db.findVia(SPINE_VIA)
    if via is None:
        raise PhaseError(f"the technology has no via {SPINE_VIA}")

    wanted = feeds(die, core, rows)
    for phase, net in phase_nets(block).items():
        if net.getSWires():
            raise PhaseError(f"{phase} already has special wiring")
        feed = wanted[phase]
        net.setSpecial()
        for iterm in net.getITerms():
            iterm.setSpecial()
        wire = odb.dbSWire.create(net, "ROUTED")
        for each in feed.straps:
            sbox(odb, wire, strap, each, "STRIPE")
        sbox(odb, wire, spine, feed.spine, "STRIPE")
        for x, y in feed.vias:
            odb.dbSBox.create(wire, via, x, y, "STRIPE")

        term = block.findBTerm(phase)
        if term is None:
            raise PhaseError(f"block {block.getName()} has no port {phase}")
        term.setSpecial()
        for old in term.getBPins():
            odb.dbBPin.destroy(old)
        pin = odb.dbBPin.create(term)
        odb.dbBox.create(pin, spine, *feed.pin.corners())
        pin.setPlacementStatus("FIRM")
        print(f"phases: {phase} has {len(feed.straps)} straps and a spine at x = {feed.spine.x0 / 1000 + SPINE_WIDTH / 2000:.3f} um")


def master_shapes(master):
    bars, own, others = [], [], []
    for term in master.getMTerms():
        for pin in term.getMPins():
            for shape in pin.getGeometry():
                layer = shape.getTechLayer()
                if layer is None:
                    continue
                name = layer.getName()
                if term.getName() == PHASE_PIN and name == "li1":
                    bars.append(box_of(shape))
                elif term.getName() == PHASE_PIN and name == STRAP_LAYER:
                    own.append(box_of(shape))
                elif name == STRAP_LAYER and term.getSigType() not in ("POWER", "GROUND"):
                    others.append(box_of(shape))
    for shape in master.getObstructions():
        if shape.getTechLayer() is not None and shape.getTechLayer().getName() == STRAP_LAYER:
            others.append(box_of(shape))
    return bars, own, others


def drop_taps(block, tech_db):
    import odb
    nets = phase_nets(block)
    layer, via = tech_db.findLayer(STRAP_LAYER), tech_db.findVia(TAP_VIA)
    if via is None:
        raise PhaseError(f"the technology has no via {TAP_VIA}")
    for phase, net in nets.items():
        if not net.isSpecial() or len(net.getSWires()) != 1:
            raise PhaseError(f"{phase} needs its straps and no taps yet, as the straps step leaves it")
    rows = {row.getOrigin()[1]: row.getOrient() for row in block.getRows()}
    wires = {phase: odb.dbSWire.create(net, "ROUTED") for phase, net in nets.items()}
    count = {phase: 0 for phase in PHASES}

    for inst in sorted(block.getInsts(), key=lambda each: each.getName()):
        master = inst.getMaster()
        term = inst.findITerm(PHASE_PIN)
        if term is None:
            continue
        name = f"{inst.getName()} ({master.getName()})"
        if not inst.isPlaced():
            raise PhaseError(f"{name} is not placed")
        net = term.getNet()
        phase = net.getName() if net is not None else "no net"
        bars, own, others = master_shapes(master)
        tap = phase_tap(master.getName(), phase, bars, own, others)

        origin, size = tuple(inst.getLocation()), (master.getWidth(), master.getHeight())
        outline = place(Box(0, 0, *size), inst.getOrient(), origin, size)
        if outline != box_of(inst.getBBox()):
            raise PhaseError(f"{name}: placed outline {outline.show()} differs from the database's")
        row_y = origin[1]
        if row_y not in rows:
            raise PhaseError(f"{name} does not sit on a row")
        landing = place(tap.landing, inst.getOrient(), origin, size)
        strap = strap_y(row_y, rows[row_y], phase)
        if (landing.y0 + landing.y1) // 2 != strap:
            raise PhaseError(f"{name}: its {phase} landing lies off the strap at y = {strap / 1000:.3f} um")

        point = place(Box(*tap.via, *tap.via), inst.getOrient(), origin, size)
        odb.dbSBox.create(wires[phase], via, point.x0, point.y0, "NONE")
        sbox(odb, wires[phase], layer, landing, "NONE")
        for join in tap.bridges:
            sbox(odb, wires[phase], layer, place(join, inst.getOrient(), origin, size), "NONE")
        count[phase] += 1

    if not any(count.values()):
        raise PhaseError(f"block {block.getName()} has no instance with a {PHASE_PIN} pin")
    for phase, taps in count.items():
        print(f"phases: {taps} phase taps on {phase}")


def main(argv):
    if len(argv) != 4 or argv[1] not in ("straps", "taps"):
        raise PhaseError("usage: openroad -python lowtide/block/phases.py straps|taps IN.odb OUT.odb")
    import odb
    step, source, target = argv[1:]
    db, block = open_block(source)
    if step == "straps":
        draw_straps(block, db.getTech())
    else:
        drop_taps(block, db.getTech())
    odb.write_db(db, target)
    print(f"phases: wrote {target}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except PhaseError as error:
        print(f"phases: {error}", file=sys.stderr)
        sys.exit(1)
