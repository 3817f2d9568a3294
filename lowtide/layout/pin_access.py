# ------------------------------------------------------------------
# pin_access.py : signal pin access on the row's met1 tracks
# ------------------------------------------------------------------

import math
from dataclasses import dataclass, field

import gdstk

from lowtide.layout import tech
from lowtide.layout import template as row
from lowtide.layout.template_rules import PHASE_PIN, SUPPLY_PINS, TemplateError, box_text, gap_text, landing_gap, um

# ==================================================================
# Limits
# ==================================================================

ROUTING = ("li1", "met1")

# met1 over an mcon on a horizontal track: m1.5 on the ends, m1.4 on the sides
LANDING_HALF_X = row.LANDING // 2 + tech.MET1_MCON_END          # 145
LANDING_HALF_Y = row.LANDING // 2 + tech.MET1_MCON_ENCLOSURE    # 115

@dataclass
class PinAccess:
    net: str
    columns: list = field(default_factory=list)
    reachable: list = field(default_factory=list)

    def summary(self):
        tracks = " ".join(f"t{track}" for track in self.reachable) or "none"
        return f"{self.net} {tracks}"


@dataclass
class AccessReport:
    cell: str
    pins: list = field(default_factory=list)
    problems: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.problems

    def summary(self):
        if not self.pins:
            return "no signal pins"
        return "access " + ", ".join(pin.summary() for pin in self.pins)


# ==================================================================
# Layout reading
# ==================================================================

def rectangle(cell, owner, box):
    try:
        x0, y0, x1, y1 = (int(value) for value in box)
    except (TypeError, ValueError):
        raise TemplateError(f"{cell}: {owner} box {box!r} is not four numbers") from None
    if x1 <= x0 or y1 <= y0:
        raise TemplateError(f"{cell}: {owner} box {box!r} is empty")
    return x0, y0, x1, y1


def routing_shapes(layout):
    """li1 boxes by net, and met1 boxes as (net, box), from pins and drawn shapes."""
    li1, met1 = {}, set()
    found = [(pin.net, pin.layer, pin.box, f"pin {pin.net}") for pin in layout.pins]
    found += [(shape.net, shape.layer, shape.box, f"{shape.layer} of {shape.net or 'no net'}")
              for shape in layout.shapes() if shape.purpose == "drawing"]

    for net, layer, box, owner in found:
        if layer not in ROUTING:
            continue
        box = rectangle(layout.name, owner, box)
        if layer == "li1":
            li1.setdefault(net, set()).add(box)
        elif layer == "met1":
            met1.add((net, box))
    return li1, met1


def owner_text(net):
    return f"met1 of {net}" if net else "met1 of no net"


# ==================================================================
# Landings and blockers
# ==================================================================

def landing_met1(x, y):
    return x - LANDING_HALF_X, y - LANDING_HALF_Y, x + LANDING_HALF_X, y + LANDING_HALF_Y


def separation(a, b):
    """Gaps in x and y between two boxes; negative where they overlap."""
    return max(b[0] - a[2], a[0] - b[2]), max(b[1] - a[3], a[1] - b[3])


def too_close(a, b):
    dx, dy = (max(gap, 0) for gap in separation(a, b))
    return dx * dx + dy * dy < tech.MET1_SPACE ** 2


def blocker_text(net, box, landing):
    dx, dy = separation(box, landing)
    gap = math.hypot(max(dx, 0), max(dy, 0))
    if dx < 0 and dy < 0:
        where = "overlapping"
    else:
        where = f"{um(gap)} um away" if gap else "touching"
    return f"{owner_text(net)} {box_text(box)} {where}"


def columns_under(boxes):
    low, high = min(box[0] for box in boxes), max(box[2] for box in boxes)
    first = -(-(low - row.COLUMN_OFFSET) // row.COLUMN_PITCH)
    last = (high - row.COLUMN_OFFSET) // row.COLUMN_PITCH
    return [row.column_x(k) for k in range(first, last + 1)]


# ==================================================================
# Pin access
# ==================================================================

def pin_access(net, li1, met1, problems):
    access = PinAccess(net)
    if not li1:
        problems.append(f"pin {net}: no li1 in the layout")
        return access

    boxes = sorted(li1)
    bar = [gdstk.rectangle(box[:2], box[2:]) for box in boxes]
    others = sorted(((other, box) for other, box in met1 if other != net),
                    key=lambda item: (item[1], owner_text(item[0])))
    reasons = {track: [] for track in row.ACCESS_TRACKS}
    reachable = set()

    # every vertical track that crosses the pin's li1
    for x in columns_under(boxes):
        gaps = {track: landing_gap(bar, x, row.track_y(track)) for track in row.ACCESS_TRACKS}
        if all(gap != 0 for gap in gaps.values()):
            continue
        access.columns.append(x)
        for track, gap in gaps.items():
            if gap != 0:
                reasons[track].append(f"{gap_text(track, gap)} at x = {um(x)}")
                continue
            landing = landing_met1(x, row.track_y(track))
            blockers = [blocker_text(other, box, landing) for other, box in others if too_close(box, landing)]
            if blockers:
                reasons[track].append(f"t{track} at x = {um(x)} blocked by " + ", ".join(blockers))
            else:
                reachable.add(track)
    access.reachable = sorted(reachable)

    access_names = ", ".join(f"t{track}" for track in row.ACCESS_TRACKS)
    if not access.columns:
        problems.append(f"pin {net}: no li1 on a vertical track takes an mcon landing on {access_names}")
    elif len(reachable) < 2:
        reached = f"t{access.reachable[0]} only" if access.reachable else "no access track"
        missing = "; ".join(reason for track in row.ACCESS_TRACKS if track not in reachable
                            for reason in reasons[track])
        problems.append(f"pin {net}: reaches {reached}, needs two of {access_names} ({missing})")
    return access


def inspect(layout, signals):
    """AccessReport of a cell layout against the model's signal pins; raises TemplateError when garbled."""
    report = AccessReport(layout.name)
    li1, met1 = routing_shapes(layout)
    drawn = {pin.net for pin in layout.pins if pin.net not in SUPPLY_PINS}

    for net in sorted(set(signals) | drawn):
        if net not in signals:
            report.problems.append(f"pin {net}: no pin {net} in the cell's model")
        elif net not in drawn:
            report.problems.append(f"pin {net}: not a pin of the layout")
        elif net != PHASE_PIN:
            report.pins.append(pin_access(net, li1.get(net, set()), met1, report.problems))
    return report


def check_layout(layout, signals):
    """Pin access problems of one cell layout, each naming the cell; empty means pass."""
    report = inspect(layout, signals)
    return [f"{report.cell}: {problem}" for problem in report.problems]
