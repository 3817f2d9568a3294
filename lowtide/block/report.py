# ------------------------------------------------------------------
# report.py : summary of the routed lowtide_shift block
# ------------------------------------------------------------------
"""openroad -python lowtide/block/report.py BLOCK.odb ROUTE_DRC.rpt TIMES.json REPORT.txt"""

import json
import re
import sys
import tomllib
from pathlib import Path

ROOT        = Path(__file__).resolve().parents[2]
GENERATOR   = "lowtide/block/report.py (make block)"
LIMITS      = ROOT / "signoff" / "lowtide.limits.toml"
UTILISATION = "block_utilisation"     # locked row: least % of cells and taps over the core area


class ReportError(Exception):
    pass


# ==================================================================
# Figures
# ==================================================================

def violations(path):
    """Markers in detailed_route's DRC report; an empty report means none."""
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    text = path.read_text()
    markers = len(re.findall(r"^\s*violation type:", text, re.M))
    if text.strip() and not markers:
        raise ReportError(f"{path} is not empty but holds no violation markers")
    return markers


def run_times(path):
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    try:
        times = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"{path} is not JSON: {error}") from None
    if not isinstance(times, list) or not times:
        raise ReportError(f"{path} lists no steps")
    for entry in times:
        if not isinstance(entry, dict) or not isinstance(entry.get("step"), str) \
                or not isinstance(entry.get("seconds"), (int, float)) or entry["seconds"] < 0:
            raise ReportError(f"{path} has a garbled entry {entry!r}")
    return [(entry["step"], float(entry["seconds"])) for entry in times]


def utilisation(instances, core_area):
    """Placed cell area over core area in percent, fills excluded, with and without taps."""
    if core_area <= 0:
        raise ReportError("the core has no area")
    cells = sum(area for kind, area in instances if kind not in ("CORE_SPACER", "CORE_WELLTAP"))
    taps = sum(area for kind, area in instances if kind == "CORE_WELLTAP")
    return 100 * (cells + taps) / core_area, 100 * cells / core_area


def utilisation_limit(path=LIMITS):
    """The min of the block_utilisation row of the locked limits."""
    try:
        limits = tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise ReportError(f"{path} is not TOML: {error}") from None
    rows = [spec for spec in limits.get("spec", []) if isinstance(spec, dict) and spec.get("name") == UTILISATION]
    if len(rows) != 1:
        raise ReportError(f"{path} has {len(rows)} {UTILISATION} rows, not one")
    least = rows[0].get("min")
    if isinstance(least, bool) or not isinstance(least, (int, float)):
        raise ReportError(f"{path}: the {UTILISATION} row has no numeric min")
    return float(least)


def check_utilisation(value, limit):
    if value < limit:
        raise ReportError(f"utilisation {value:.1f}% is below {limit:g}%")


def block_figures(path):
    import odb
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    db = odb.dbDatabase.create()
    odb.read_db(db, str(path))
    block = db.getChip().getBlock() if db.getChip() else None
    if block is None:
        raise ReportError(f"{path} holds no block")
    units = block.getDbUnitsPerMicron()
    core, die = block.getCoreArea(), block.getDieArea()
    masters = [(inst.getMaster().getType(), inst.getMaster().getWidth() * inst.getMaster().getHeight())
               for inst in block.getInsts()]
    kinds = [kind for kind, _ in masters]
    signal = [net for net in block.getNets() if not net.isSpecial()]
    unrouted = sorted(net.getName() for net in signal if net.getWire() is None and len(net.getITerms()) + len(net.getBTerms()) > 1)
    if unrouted:
        raise ReportError(f"{path} has unrouted nets: {', '.join(unrouted)}")
    special = {}
    for name in ("phi1", "phi2"):
        net = block.findNet(name)
        if net is None or not net.isSpecial():
            raise ReportError(f"{path}: {name} is not a special net")
        boxes = [box for wire in net.getSWires() for box in wire.getWires()]
        special[name] = (sum(1 for box in boxes if box.isVia() and box.getTechVia().getName() == "L1M1_PR"),
                         len(net.getITerms()))
    return {
        "die":         (die.dx() / units, die.dy() / units),
        "core":        (core.dx() / units, core.dy() / units),
        "rows":        len(block.getRows()),
        "logic":       sum(1 for kind in kinds if kind == "CORE"),
        "taps":        kinds.count("CORE_WELLTAP"),
        "fills":       kinds.count("CORE_SPACER"),
        "utilisation": utilisation(masters, core.dx() * core.dy()),
        "wirelength":  sum(net.getWire().getLength() for net in signal if net.getWire()) / units,
        "ndr":         sum(1 for net in signal if net.getNonDefaultRule() is not None),
        "signal":      len(signal),
        "special":     special,
    }


# ==================================================================
# Report
# ==================================================================

def render(figures, markers, times, source):
    with_taps, without_taps = figures["utilisation"]
    lines = [
        f"# Generated by {GENERATOR} from {source}; do not edit.",
        "",
        "lowtide_shift place and route",
        "",
        f"{'die (um)':<28}{figures['die'][0]:.2f} x {figures['die'][1]:.2f}",
        f"{'core (um)':<28}{figures['core'][0]:.2f} x {figures['core'][1]:.2f}, {figures['rows']} rows",
        f"{'instances':<28}{figures['logic']} logic, {figures['taps']} taps, {figures['fills']} fills",
        f"{'utilisation (%)':<28}{with_taps:.1f}  (cells and taps over core area, fills excluded)",
        f"{'utilisation, no taps (%)':<28}{without_taps:.1f}",
        f"{'signal nets':<28}{figures['signal']}, {figures['ndr']} with double spacing",
        f"{'signal wirelength (um)':<28}{figures['wirelength']:.1f}",
        f"{'routing violations':<28}{markers}",
    ]
    for name, (taps, pins) in figures["special"].items():
        lines.append(f"{name + ' phase taps':<28}{taps} on {pins} pins")
    lines += ["", f"{'step':<28}run time (s)"]
    lines += [f"{step:<28}{seconds:.1f}" for step, seconds in times]
    lines.append(f"{'total':<28}{sum(seconds for _, seconds in times):.1f}")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 5:
        raise ReportError("usage: openroad -python lowtide/block/report.py BLOCK.odb ROUTE_DRC.rpt TIMES.json REPORT.txt")
    odb_path, drc, times, target = map(Path, argv[1:])
    limit = utilisation_limit()
    figures = block_figures(odb_path)
    check_utilisation(figures["utilisation"][0], limit)
    markers = violations(drc)
    text = render(figures, markers, run_times(times), odb_path.name)
    for name, (taps, pins) in figures["special"].items():
        if taps != pins:
            raise ReportError(f"{name} has {taps} phase taps for {pins} PHI pins")
    target.write_text(text)
    print(text, end="")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except ReportError as error:
        print(f"report: {error}", file=sys.stderr)
        sys.exit(1)
