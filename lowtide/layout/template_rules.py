# ------------------------------------------------------------------
# template_rules.py : pin bars, phase keep-out and pfet gates outside hvtp on cell GDS
# ------------------------------------------------------------------

import struct
from dataclasses import dataclass, field
from pathlib import Path

import gdstk
import numpy as np

from lowtide.views import models

from lowtide.layout import tech
from lowtide.layout import template as row

# ==================================================================
# Layers, pins and limits
# ==================================================================

NM = 1e-9

SUPPLY_PINS = {name for name, _ in models.PG_PINS}
PHASE_PIN   = "PHI"

LI1_PIN     = tech.gds_number("li1", "pin")
LI1_LABEL   = tech.gds_number("li1", "label")
MET1_LAYERS = {tech.gds_number("met1", "drawing"): "met1", tech.gds_number("met1", "pin"): "met1 pin"}
PIN_LABELS  = {purposes["label"]: name for name, purposes in tech.LAYERS.items() if "label" in purposes}

PHASE_TRACKS = {row.PHI1_TRACK: "phi1", row.PHI2_TRACK: "phi2"}
RAIL_BANDS   = ((-row.RAIL_HALF, row.RAIL_HALF),
                (row.ROW_HEIGHT - row.RAIL_HALF, row.ROW_HEIGHT + row.RAIL_HALF))

POLY     = tech.gds_number("poly")
DIFF     = tech.gds_number("diff")
PSDM     = tech.gds_number("psdm")
HVTP     = tech.gds_number("hvtp")
BOUNDARY = tech.gds_number("prBoundary")

GDS_HEADER = b"\x00\x06\x00\x02"
GDS_ENDLIB = 0x04


class TemplateError(Exception):
    """A layout that cannot be read well enough to check."""


@dataclass
class Shape:
    layer: tuple
    points: np.ndarray

    @property
    def box(self):
        (x0, y0), (x1, y1) = self.points.min(axis=0), self.points.max(axis=0)
        return int(x0), int(y0), int(x1), int(y1)

    def polygon(self):
        return gdstk.Polygon(self.points.tolist())


@dataclass
class Label:
    text: str
    layer: tuple
    at: tuple


@dataclass
class CellReport:
    path: Path
    cell: str
    signals: list = field(default_factory=list)
    phase: bool = False
    problems: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.problems

    def summary(self):
        signals = "signal pins " + ", ".join(self.signals) if self.signals else "no signal pins"
        return f"{signals}; {'PHI on t1 and t5' if self.phase else 'no PHI'}"


# ==================================================================
# Reading
# ==================================================================

def um(value):
    return f"{value / 1000:.3f}"


def box_text(box):
    x0, y0, x1, y1 = box
    return f"({um(x0)}, {um(y0)})-({um(x1)}, {um(y1)})"


def scan_records(path, data):
    """Walk the record chain up to ENDLIB so a damaged stream cannot pass as a short one."""
    if not data.startswith(GDS_HEADER):
        raise TemplateError(f"{path}: not a GDSII stream (no HEADER record)")
    offset = 0
    while offset + 4 <= len(data):
        length, kind = struct.unpack_from(">HB", data, offset)
        if length < 4 or length % 2:
            raise TemplateError(f"{path}: broken GDSII record at byte {offset}")
        if offset + length > len(data):
            raise TemplateError(f"{path}: GDSII record at byte {offset} runs past the end of the file")
        offset += length
        if kind == GDS_ENDLIB:
            return
    raise TemplateError(f"{path}: GDSII stream ends without ENDLIB")


def read_top(path):
    path = Path(path)
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise TemplateError(f"{path}: no such GDS file") from None
    except OSError as error:
        raise TemplateError(f"{path}: cannot read GDS file ({error.strerror or error})") from None
    scan_records(path, data)

    # gdstk reports damage as OSError in 1.0, but any failure here means the file is unreadable
    try:
        library = gdstk.read_gds(str(path), unit=NM)
    except Exception as error:
        raise TemplateError(f"{path}: gdstk cannot parse the file ({error})") from None

    tops = library.top_level()
    if not tops:
        raise TemplateError(f"{path}: no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise TemplateError(f"{path}: {len(tops)} top cells ({names}); a cell file holds one")
    return tops[0]


def flatten(cell):
    shapes = [Shape((polygon.layer, polygon.datatype), np.rint(polygon.points).astype(np.int64))
              for polygon in cell.get_polygons(depth=None)]
    labels = [Label(label.text, (label.layer, label.texttype),
                    tuple(int(v) for v in np.rint(label.origin)))
              for label in cell.get_labels(depth=None)]
    return shapes, labels


# ==================================================================
# Landings
# ==================================================================

def landing_gap(bar, x, y):
    """0 when the bar covers the mcon landing at (x, y), None when it misses, else the shortfall."""
    half = row.LANDING // 2
    left, bottom, right, top = x - half, y - half, x + half, y + half
    square = gdstk.rectangle((left, bottom), (right, top))
    covered = gdstk.boolean(square, bar, "and")
    if not covered:
        return None
    rest = gdstk.boolean(square, bar, "not")
    if not rest:
        return 0

    # The shortfall is the deepest side the bar stops short of. The uncovered
    # rest of a bar both narrow and short is one U-shaped piece, whose size
    # says nothing; only a notch inside the square is measured by its pieces.
    corners = np.array([corner for piece in covered for corner in piece.bounding_box()])
    (x0, y0), (x1, y1) = corners.min(axis=0), corners.max(axis=0)
    sides = max(x0 - left, y0 - bottom, right - x1, top - y1)
    if sides > 0:
        return int(round(sides))
    notches = []
    for piece in rest:
        (x0, y0), (x1, y1) = piece.bounding_box()
        notches.append(min(x1 - x0, y1 - y0))
    return int(round(max(notches)))


def gap_text(track, gap):
    if gap is None:
        return f"t{track} missed"
    return f"t{track} short by {um(gap)} um"


# ==================================================================
# Pin bars
# ==================================================================

def pin_name(net):
    return "PHI" if net == PHASE_PIN else f"pin {net}"


def pin_pieces(pin_shapes):
    """li1 pin shapes merged into the pieces they touch."""
    return gdstk.boolean([shape.polygon() for shape in pin_shapes], [], "or")


def pin_bar(net, labels, pieces, problems):
    """The li1 pin piece under the net's labels, or None after noting why not."""
    name = pin_name(net)
    under = set()
    for label in labels:
        hits = {k for k, piece in enumerate(pieces) if gdstk.inside([label.at], [piece])[0]}
        if not hits:
            problems.append(f"{name}: label at ({um(label.at[0])}, {um(label.at[1])}) "
                            f"is on no li1 pin shape ({LI1_PIN[0]}/{LI1_PIN[1]})")
        under |= hits
    if not under:
        return None
    if len(under) != 1:
        problems.append(f"{name}: {len(under)} separate li1 pin shapes; expected one bar")
        return None
    bar = pieces[under.pop()]

    # doubled coordinates keep a half-nm centre exact
    (x0, _), (x1, _) = bar.bounding_box()
    centre2 = int(round(x0 + x1))
    offset2 = (centre2 - 2 * row.COLUMN_OFFSET) % (2 * row.COLUMN_PITCH)
    if offset2:
        if offset2 > row.COLUMN_PITCH:
            offset2 -= 2 * row.COLUMN_PITCH
        nearest = (centre2 - offset2) // 2
        problems.append(f"{name}: bar centre x = {um(centre2 / 2)} is {um(abs(offset2) / 2)} um "
                        f"off vertical track x = {um(nearest)}")
        return None
    return bar, centre2 // 2


def check_shared(nets, pieces, problems):
    owners = {}
    for net, labels in nets.items():
        for k, piece in enumerate(pieces):
            if any(gdstk.inside([label.at for label in labels], [piece])):
                owners.setdefault(k, set()).add(net)
    for k in sorted(owners):
        if len(owners[k]) > 1:
            (x0, y0), (x1, y1) = pieces[k].bounding_box()
            box = tuple(int(round(v)) for v in (x0, y0, x1, y1))
            problems.append(f"pins {' and '.join(sorted(owners[k]))} share one li1 pin shape {box_text(box)}")


def check_signal(net, bar, x, problems):
    gaps = {track: landing_gap(bar, x, row.track_y(track)) for track in row.ACCESS_TRACKS}
    landed = [f"t{track}" for track, gap in gaps.items() if gap == 0]
    if len(landed) >= 2:
        return
    access = ", ".join(f"t{track}" for track in row.ACCESS_TRACKS)
    misses = ", ".join(gap_text(track, gap) for track, gap in gaps.items() if gap != 0)
    problems.append(f"pin {net}: lands on {len(landed)} of {access}, needs two ({misses})")


def check_phase(bar, x, problems):
    for track, strap in PHASE_TRACKS.items():
        gap = landing_gap(bar, x, row.track_y(track))
        if gap != 0:
            problems.append(f"PHI: {strap} landing {gap_text(track, gap)}")


# ==================================================================
# Phase strap keep-out
# ==================================================================

def on_rail(box):
    return any(low <= box[1] and box[3] <= high for low, high in RAIL_BANDS)


def check_keepout(shapes, problems):
    for shape in shapes:
        kind = MET1_LAYERS.get(shape.layer)
        if kind is None or on_rail(shape.box):
            continue
        _, y0, _, y1 = shape.box
        where = f"{kind} {box_text(shape.box)}"
        for track, strap in PHASE_TRACKS.items():
            line = row.track_y(track)
            if y0 <= line <= y1:
                problems.append(f"{where} crosses the t{track} centre line ({strap} strap)")
                continue
            distance = max(y0 - line, line - y1)
            if distance < row.PHASE_KEEPOUT:
                problems.append(f"{where} is {um(distance)} um from the t{track} centre line "
                                f"({strap} strap), needs {um(row.PHASE_KEEPOUT)}")


# ==================================================================
# pfet gates outside hvtp
# ==================================================================

def cell_width(shapes):
    """Right edge of the cell's boundary, or of its rails when it has none; None when it has neither."""
    boundary = [shape.box[2] for shape in shapes if shape.layer == BOUNDARY]
    if boundary:
        return max(boundary)
    rails = [shape.box[2] for shape in shapes if shape.layer in MET1_LAYERS and on_rail(shape.box)]
    return max(rails) if rails else None


def layer_polygons(shapes, layer):
    return [shape.polygon() for shape in shapes if shape.layer == layer]


def check_std_pmos(shapes, problems):
    """A pfet gate outside hvtp keeps hvtp.4's 0.18 from any hvtp that a neighbour may bring.

    A static cell in the mirrored row covers its n-well with hvtp to 0.19
    past the shared edge, and one beside this cell up to its side; the
    gate must also keep 0.18 from the cell's own hvtp.
    """
    gates = gdstk.boolean(gdstk.boolean(layer_polygons(shapes, POLY), layer_polygons(shapes, DIFF), "and"),
                          layer_polygons(shapes, PSDM), "and")
    if not gates:
        return
    width = cell_width(shapes)
    if width is None:
        problems.append("pfet gates but no cell boundary or rails to measure them from")
        return
    hvtp = layer_polygons(shapes, HVTP)
    space = row.HVTP_GATE_SPACE
    for gate in gates:
        if hvtp and gdstk.boolean(gate, hvtp, "and"):
            continue
        (x0, y0), (x1, y1) = gate.bounding_box()
        box = tuple(int(round(v)) for v in (x0, y0, x1, y1))
        where = f"pfet gate outside hvtp {box_text(box)}"
        if box[3] > row.STD_PMOS_TOP:
            problems.append(f"{where} reaches {um(box[3] - row.STD_PMOS_TOP)} um above y = "
                            f"{um(row.STD_PMOS_TOP)}, within {um(space)} um of a mirrored static cell's hvtp (hvtp.4)")
        for side, distance in (("left", box[0]), ("right", width - box[2])):
            if distance < row.STD_PMOS_SIDE:
                problems.append(f"{where} is {um(distance)} um from the {side} side, within {um(space)} um "
                                f"of a static neighbour's hvtp (hvtp.4)")
        if hvtp and gdstk.boolean(gdstk.offset(gate, space, join="round", tolerance=0.5), hvtp, "and"):
            problems.append(f"{where} is within {um(space)} um of the cell's own hvtp (hvtp.4)")


# ==================================================================
# Labels against the cell's model
# ==================================================================

def check_labels(labelled, signals, problems):
    for net in signals:
        if net not in labelled:
            problems.append(f"{pin_name(net)}: no label in the layout")
    for net in sorted(set(labelled) - set(signals)):
        problems.append(f"label {net}: no pin {net} in the cell's model")


# ==================================================================
# Cell check
# ==================================================================

def inspect(path, signals):
    """CellReport of one GDS file against the model's signal pins; raises TemplateError when unreadable."""
    path = Path(path)
    top = read_top(path)
    shapes, labels = flatten(top)
    report = CellReport(path, top.name)
    problems = report.problems

    pins = [label for label in labels if label.layer in PIN_LABELS]
    if not pins:
        problems.append("no pin labels")

    # signal and PHI labels by net
    nets = {}
    labelled = set()
    for label in pins:
        if label.text in SUPPLY_PINS:
            continue
        labelled.add(label.text)
        if label.layer != LI1_LABEL:
            problems.append(f"{pin_name(label.text)}: labelled on {PIN_LABELS[label.layer]}, not li1")
            continue
        nets.setdefault(label.text, []).append(label)
    check_labels(labelled, signals, problems)

    # li1 pin bars, one piece to a net
    pieces = pin_pieces([shape for shape in shapes if shape.layer == LI1_PIN])
    check_shared(nets, pieces, problems)
    for net in sorted(nets):
        found = pin_bar(net, nets[net], pieces, problems)
        if net == PHASE_PIN:
            report.phase = True
            if found:
                check_phase(*found, problems)
        else:
            report.signals.append(net)
            if found:
                check_signal(net, *found, problems)

    # met1 clear of the phase straps
    check_keepout(shapes, problems)

    # pfet gates outside hvtp clear of the hvtp of static neighbours
    check_std_pmos(shapes, problems)
    return report


def check_file(path, signals):
    """Template problems of one cell, each naming the file and cell; empty means pass."""
    report = inspect(path, signals)
    return [f"{report.path}: {report.cell}: {problem}" for problem in report.problems]
