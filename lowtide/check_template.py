# ------------------------------------------------------------------
# check_template.py : row template check of lowtide cell layouts
# ------------------------------------------------------------------
"""python -m lowtide.check_template GDS ... [--lef DIR] checks pin bars, phase keep-outs and pin access."""

import argparse
import math
import struct
import sys
from dataclasses import dataclass, field
from pathlib import Path

import gdstk
import numpy as np

from lowtide import tech
from lowtide import template as row

# ==================================================================
# Layers, pins and limits
# ==================================================================

NM = 1e-9

SUPPLY_PINS = {"VPWR", "VGND", "VPB", "VNB"}
PHASE_PIN   = "PHI"

LI1_PIN     = tech.gds_number("li1", "pin")
LI1_LABEL   = tech.gds_number("li1", "label")
MET1_LAYERS = {tech.gds_number("met1", "drawing"): "met1", tech.gds_number("met1", "pin"): "met1 pin"}
PIN_LABELS  = {purposes["label"]: name for name, purposes in tech.LAYERS.items() if "label" in purposes}

PHASE_TRACKS = {row.PHI1_TRACK: "phi1", row.PHI2_TRACK: "phi2"}
RAIL_BANDS   = ((-row.RAIL_HALF, row.RAIL_HALF),
                (row.ROW_HEIGHT - row.RAIL_HALF, row.ROW_HEIGHT + row.RAIL_HALF))

GDS_HEADER = b"\x00\x06\x00\x02"
GDS_ENDLIB = 0x04

# met1 the router draws over an mcon: 0.03 past the cut, 0.06 on the horizontal ends
MCON_MET1_SIDE = 30
MCON_MET1_END  = 60
LANDING_HALF_X = row.LANDING // 2 + MCON_MET1_END      # 145
LANDING_HALF_Y = row.LANDING // 2 + MCON_MET1_SIDE     # 115

ACCESS_LAYERS = ("li1", "met1")
NAMED_BLOCKS  = {"SITE", "LAYER", "VIA", "VIARULE", "NONDEFAULTRULE"}
CLOSED_BLOCKS = {"UNITS", "PROPERTYDEFINITIONS", "SPACING"}
LEF_KEYWORDS  = {"VERSION", "BUSBITCHARS", "DIVIDERCHAR", "NAMESCASESENSITIVE", "MANUFACTURINGGRID",
                 "USEMINSPACING", "CLEARANCEMEASURE", "FIXEDMASK", "MAXVIASTACK"}

# words that never sit inside a statement; meeting one means a ';' went missing
STATEMENT_BREAKS = {"MACRO", "PIN", "PORT", "OBS", "END", "RECT"}


class TemplateError(Exception):
    """A layout or abstract that cannot be read well enough to check."""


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


@dataclass
class Abstract:
    path: Path
    macro: str
    pins: dict = field(default_factory=dict)
    obstructions: list = field(default_factory=list)


@dataclass
class PinAccess:
    net: str
    columns: list = field(default_factory=list)
    reachable: list = field(default_factory=list)

    def summary(self):
        tracks = " ".join(f"t{track}" for track in self.reachable) or "none"
        return f"{self.net} {tracks}"


@dataclass
class AbstractReport:
    path: Path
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
# Pin bars
# ==================================================================

def landing_gap(bar, x, y):
    """0 when the bar covers the mcon landing at (x, y), None when it misses, else the shortfall."""
    half = row.LANDING // 2
    square = gdstk.rectangle((x - half, y - half), (x + half, y + half))
    if not gdstk.boolean(square, bar, "and"):
        return None
    rest = gdstk.boolean(square, bar, "not")
    if not rest:
        return 0
    shortfalls = []
    for piece in rest:
        (x0, y0), (x1, y1) = piece.bounding_box()
        shortfalls.append(min(x1 - x0, y1 - y0))
    return int(round(max(shortfalls)))


def gap_text(track, gap):
    if gap is None:
        return f"t{track} missed"
    return f"t{track} short by {um(gap)} um"


def pin_bar(net, labels, pin_shapes, problems):
    """The merged li1 pin polygon under the net's labels, or None after noting why not."""
    name = "PHI" if net == PHASE_PIN else f"pin {net}"
    polygons = [shape.polygon() for shape in pin_shapes]
    under = set()
    for label in labels:
        hits = {k for k, polygon in enumerate(polygons) if gdstk.inside([label.at], [polygon])[0]}
        if not hits:
            problems.append(f"{name}: label at ({um(label.at[0])}, {um(label.at[1])}) "
                            f"is on no li1 pin shape ({LI1_PIN[0]}/{LI1_PIN[1]})")
        under |= hits
    if not under:
        return None

    pieces = gdstk.boolean([polygons[k] for k in sorted(under)], [], "or")
    if len(pieces) != 1:
        problems.append(f"{name}: {len(pieces)} separate li1 pin shapes; expected one bar")
        return None
    bar = pieces[0]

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
# Cell check
# ==================================================================

def inspect(path):
    """CellReport of one GDS file; raises TemplateError when the file cannot be read."""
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
    for label in pins:
        if label.text in SUPPLY_PINS:
            continue
        if label.layer != LI1_LABEL:
            name = "PHI" if label.text == PHASE_PIN else f"pin {label.text}"
            problems.append(f"{name}: labelled on {PIN_LABELS[label.layer]}, not li1")
            continue
        nets.setdefault(label.text, []).append(label)

    # li1 pin bars
    li1_pins = [shape for shape in shapes if shape.layer == LI1_PIN]
    for net in sorted(nets):
        found = pin_bar(net, nets[net], li1_pins, problems)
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
    return report


def check_file(path):
    """Template problems of one cell, each naming the file and cell; empty means pass."""
    report = inspect(path)
    return [f"{report.path}: {report.cell}: {problem}" for problem in report.problems]


# ==================================================================
# Abstract reading
# ==================================================================

def shifted(box, offset):
    dx, dy = offset
    return box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy


class LefReader:
    """Cell LEF down to the li1 and met1 rectangles of each pin and of OBS."""

    def __init__(self, path, text):
        self.path = path
        self.words = []
        for number, line in enumerate(text.splitlines(), 1):
            for word in line.split("#", 1)[0].split():
                if word.endswith(";") and word != ";":
                    self.words += [(word[:-1], number), (";", number)]
                else:
                    self.words.append((word, number))
        self.position = 0
        self.last_line = len(text.splitlines())

    def fail(self, line, message):
        raise TemplateError(f"{self.path}:{line}: {message}")

    def take(self, inside):
        if self.position == len(self.words):
            self.fail(self.last_line, f"file ends inside {inside}")
        word = self.words[self.position]
        self.position += 1
        return word

    def statement(self, keyword, line):
        values = []
        while True:
            word, at = self.take(f"{keyword} statement of line {line}")
            if word == ";":
                return values
            if word in STATEMENT_BREAKS:
                self.fail(line, f"{keyword} statement runs into {word} on line {at} without ';'")
            values.append(word)

    def skip_block(self, closer, line):
        while True:
            word, _ = self.take(f"block of line {line}")
            if word == "END" and self.position < len(self.words) and self.words[self.position][0] == closer:
                self.position += 1
                return

    def name(self, keyword, line):
        word, _ = self.take(f"{keyword} of line {line}")
        if word == ";" or word in STATEMENT_BREAKS:
            self.fail(line, f"{keyword} without a name")
        return word

    def close(self, name, line, at):
        closer, _ = self.take(f"END of line {at}")
        if closer != name:
            self.fail(at, f"END {closer} closes {name} of line {line}")

    def number(self, word, line, keyword):
        try:
            return round(float(word) * 1000)
        except (ValueError, OverflowError):
            self.fail(line, f"{keyword} value {word!r} is not a number")

    # ------------------------------------------------------------------
    # Library, macro and pin
    # ------------------------------------------------------------------

    def read(self):
        macros = []
        while self.position < len(self.words):
            word, line = self.take("library")
            if word == "MACRO":
                macros.append(self.macro(self.name("MACRO", line), line))
            elif word == "END":
                closer, _ = self.take(f"END of line {line}")
                if closer != "LIBRARY":
                    self.fail(line, f"END {closer} outside any block")
                break
            elif word in NAMED_BLOCKS:
                self.skip_block(self.name(word, line), line)
            elif word in CLOSED_BLOCKS:
                self.skip_block(word, line)
            elif word in LEF_KEYWORDS:
                self.statement(word, line)
            else:
                self.fail(line, f"unexpected {word!r} at library level")

        if not macros:
            raise TemplateError(f"{self.path}: no MACRO")
        if len(macros) > 1:
            names = ", ".join(macro.macro for macro in macros)
            raise TemplateError(f"{self.path}: {len(macros)} macros ({names}); a cell LEF holds one")
        return macros[0]

    def macro(self, name, line):
        abstract = Abstract(self.path, name)
        origin = (0, 0)
        while True:
            word, at = self.take(f"MACRO {name} of line {line}")
            if word == "PIN":
                net = self.name("PIN", at)
                shapes = abstract.pins.setdefault(net, {layer: [] for layer in ACCESS_LAYERS})
                self.pin(net, at, shapes)
            elif word == "OBS":
                shapes = {layer: [] for layer in ACCESS_LAYERS}
                self.geometry("OBS", at, shapes)
                abstract.obstructions += shapes["met1"]
            elif word == "ORIGIN":
                values = self.statement(word, at)
                if len(values) != 2:
                    self.fail(at, f"ORIGIN has {len(values)} values, needs 2")
                origin = tuple(self.number(value, at, word) for value in values)
            elif word == "END":
                self.close(name, line, at)
                break
            else:
                self.statement(word, at)

        # LEF shapes sit relative to ORIGIN; the template counts from the lower left corner
        if origin != (0, 0):
            for shapes in abstract.pins.values():
                for layer in shapes:
                    shapes[layer] = [shifted(box, origin) for box in shapes[layer]]
            abstract.obstructions = [shifted(box, origin) for box in abstract.obstructions]
        return abstract

    def pin(self, net, line, shapes):
        while True:
            word, at = self.take(f"PIN {net} of line {line}")
            if word == "PORT":
                self.geometry(f"PORT of PIN {net}", at, shapes)
            elif word == "END":
                self.close(net, line, at)
                return
            else:
                self.statement(word, at)

    def geometry(self, owner, line, shapes):
        layer = None
        while True:
            word, at = self.take(f"{owner} of line {line}")
            if word == "END":
                return
            values = self.statement(word, at)
            if word == "LAYER":
                if not values:
                    self.fail(at, "LAYER without a name")
                layer = values[0]
            elif word == "RECT":
                if values[:1] == ["MASK"]:
                    values = values[2:]
                if len(values) != 4:
                    self.fail(at, f"RECT has {len(values)} values, needs 4")
                if layer is None:
                    self.fail(at, "RECT before any LAYER")
                if layer in shapes:
                    x0, y0, x1, y1 = (self.number(value, at, word) for value in values)
                    shapes[layer].append((min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))
            elif word in ("POLYGON", "PATH") and layer in shapes:
                self.fail(at, f"{word} on {layer} is not read; draw the abstract with RECT")
            elif word == "VIA":
                self.fail(at, "VIA in a port or OBS is not read; draw the abstract with RECT")


def read_lef(path):
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise TemplateError(f"{path}: no such LEF file") from None
    except UnicodeDecodeError as error:
        line = path.read_bytes()[:error.start].count(b"\n") + 1
        raise TemplateError(f"{path}:{line}: not a LEF text file ({error.reason})") from None
    except OSError as error:
        raise TemplateError(f"{path}: cannot read LEF file ({error.strerror or error})") from None
    return LefReader(path, text).read()


# ==================================================================
# Pin access
# ==================================================================

def landing_met1(x, y):
    return x - LANDING_HALF_X, y - LANDING_HALF_Y, x + LANDING_HALF_X, y + LANDING_HALF_Y


def separation(a, b):
    """Gaps in x and y between two boxes; negative where they overlap."""
    return max(b[0] - a[2], a[0] - b[2]), max(b[1] - a[3], a[1] - b[3])


def too_close(a, b):
    dx, dy = (max(gap, 0) for gap in separation(a, b))
    return dx * dx + dy * dy < row.MET1_SPACING ** 2


def blocker_text(owner, box, landing):
    dx, dy = separation(box, landing)
    gap = math.hypot(max(dx, 0), max(dy, 0))
    if dx < 0 and dy < 0:
        where = "overlapping"
    else:
        where = f"{um(gap)} um away" if gap else "touching"
    return f"{owner} {box_text(box)} {where}"


def foreign_met1(abstract, net):
    shapes = [(f"met1 of pin {other}", box) for other, pin in abstract.pins.items() if other != net
              for box in pin["met1"]]
    return shapes + [("OBS met1", box) for box in abstract.obstructions]


def columns_under(boxes):
    low, high = min(box[0] for box in boxes), max(box[2] for box in boxes)
    first = -(-(low - row.COLUMN_OFFSET) // row.COLUMN_PITCH)
    last = (high - row.COLUMN_OFFSET) // row.COLUMN_PITCH
    return [row.column_x(k) for k in range(first, last + 1)]


def pin_access(abstract, net, problems):
    shapes = abstract.pins[net]
    access = PinAccess(net)
    if not shapes["li1"]:
        problems.append(f"pin {net}: no li1 in the abstract")
        return access

    li1 = [gdstk.rectangle(box[:2], box[2:]) for box in shapes["li1"]]
    others = foreign_met1(abstract, net)
    reasons = {track: [] for track in row.ACCESS_TRACKS}
    reachable = set()

    # every vertical track that crosses the pin's li1
    for x in columns_under(shapes["li1"]):
        gaps = {track: landing_gap(li1, x, row.track_y(track)) for track in row.ACCESS_TRACKS}
        if all(gap != 0 for gap in gaps.values()):
            continue
        access.columns.append(x)
        for track, gap in gaps.items():
            if gap != 0:
                reasons[track].append(f"{gap_text(track, gap)} at x = {um(x)}")
                continue
            landing = landing_met1(x, row.track_y(track))
            blockers = [blocker_text(owner, box, landing) for owner, box in others
                        if too_close(box, landing)]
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


# ==================================================================
# Abstract check
# ==================================================================

def inspect_lef(path):
    """AbstractReport of one cell LEF; raises TemplateError when the file cannot be read."""
    abstract = read_lef(path)
    report = AbstractReport(abstract.path, abstract.macro)
    for net in sorted(abstract.pins):
        if net in SUPPLY_PINS or net == PHASE_PIN:
            continue
        report.pins.append(pin_access(abstract, net, report.problems))
    return report


def check_lef(path):
    """Pin access problems of one cell abstract, each naming the file and macro; empty means pass."""
    report = inspect_lef(path)
    return [f"{report.path}: {report.cell}: {problem}" for problem in report.problems]


def abstract_of(gds, folder=None):
    """build/gds/NAME.gds pairs with build/lef/NAME.lef unless a LEF folder is given."""
    gds = Path(gds)
    if folder is None:
        parent = gds.parent
        if parent.name in ("", ".."):
            parent = parent.resolve()
        folder = parent.parent / "lef"
    return Path(folder) / f"{gds.stem}.lef"


# ==================================================================
# Command line
# ==================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lowtide.check_template")
    parser.add_argument("gds", nargs="+", help="cell layouts to check")
    parser.add_argument("--lef", metavar="DIR", help="folder of the cell LEFs (default: lef beside the GDS folder)")
    args = parser.parse_args(argv)

    failed = 0
    for path in args.gds:
        try:
            report = inspect(path)
        except TemplateError as error:
            failed += 1
            print(f"FAIL  {'(unreadable)':24s} {error}")
            continue

        lef = abstract_of(path, args.lef)
        try:
            access = inspect_lef(lef)
        except TemplateError as error:
            access, lef_failure = None, str(error)
        else:
            if access.cell != report.cell:
                access.problems.insert(0, f"macro {access.cell} is not the GDS cell {report.cell}")
            lef_failure = f"{access.path}: {'; '.join(access.problems)}" if access.problems else None

        if report.passed and not lef_failure:
            print(f"PASS  {report.cell:24s} {report.path}: {report.summary()}; {access.path}: {access.summary()}")
            continue
        failed += 1
        parts = [f"{report.path}: {'; '.join(report.problems)}"] if report.problems else []
        if lef_failure:
            parts.append(lef_failure)
        print(f"FAIL  {report.cell:24s} {'; '.join(parts)}")

    if failed:
        print(f"{failed} of {len(args.gds)} files fail the {row.SITE_NAME} template", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
