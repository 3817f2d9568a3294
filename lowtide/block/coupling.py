# ------------------------------------------------------------------
# coupling.py : phase-to-phase coupling of the routed block
# ------------------------------------------------------------------
"""python -m lowtide.block.coupling TOP.ext VERILOG --cells NETLIST prints the coupling of the floating rails."""

import argparse
import math
import re
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

from lowtide.views import spice

CPAL_CELL  = re.compile(r"^lowtide__cpal_\w+$")
RAIL_PINS  = ("OUT", "OUTb")
PHASE_PIN  = "PHI"
IN_TO_OUT  = ("IN", "OUT")
TOLERANCE  = 0.20             # in-cell IN-to-OUT coupling, Magic against the netlist
PARTNERS   = 3                # largest partners of the worst rail that are printed


class CouplingError(Exception):
    pass


def _number(word, where):
    try:
        value = float(word)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise CouplingError(f"{where}: not a number: {word}")
    return value


# ==================================================================
# Block netlist
# ==================================================================

INSTANCE   = re.compile(r"^\s*(\w+)\s+(\\?\S+)\s*\((.*?)\)\s*;", re.S | re.M)
CONNECTION = re.compile(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)")
KEYWORDS   = {"module", "input", "output", "inout", "wire", "assign", "reg", "supply0", "supply1"}


def block_instances(path):
    """(cell, instance, pins) of every instance of the block netlist."""
    path = Path(path)
    if not path.is_file():
        raise CouplingError(f"{path}: no block netlist")
    text = re.sub(r"//[^\n]*", "", path.read_text(errors="replace"))
    return [(cell, name, dict(CONNECTION.findall(body))) for cell, name, body in INSTANCE.findall(text)
            if cell not in KEYWORDS]


@dataclass
class Block:
    path: Path
    instances: dict                                  # instance to (cell, pins)
    phases: dict = field(default_factory=dict)       # CPAL instance to its phase net
    rails: dict = field(default_factory=dict)        # rail net to its phase net

    @property
    def nets(self):
        return {net for _, pins in self.instances.values() for net in pins.values()}


def read_block(path):
    block = Block(Path(path), {})
    for cell, name, pins in block_instances(path):
        if name in block.instances:
            raise CouplingError(f"{path}: instance {name} appears twice")
        block.instances[name] = (cell, pins)
        if not CPAL_CELL.match(cell):
            continue
        if PHASE_PIN not in pins or not all(pin in pins for pin in RAIL_PINS):
            raise CouplingError(f"{path}: instance {name} of {cell} lacks PHI, OUT or OUTb")
        block.phases[name] = pins[PHASE_PIN]
        for pin in RAIL_PINS:
            block.rails[pins[pin]] = pins[PHASE_PIN]
    if not block.instances:
        raise CouplingError(f"{path}: no instances")
    if len(set(block.rails.values())) < 2:
        raise CouplingError(f"{path}: CPAL outputs on fewer than two phases")
    both = sorted(set(block.rails) & set(block.phases.values()))
    if both:
        raise CouplingError(f"{path}: {', '.join(both)} is both a phase and a CPAL output")
    return block


# ==================================================================
# Magic .ext files
# ==================================================================

TOKEN   = re.compile(r'"((?:[^"\\]|\\.)*)"|(\S+)')
SKIPPED = {"timestamp", "version", "tech", "style", "resistclasses", "parameters", "attr", "killnode",
           "resist", "distance", "subcap", "abstract", "primitive"}


@dataclass
class Extraction:
    path: Path
    cell: str
    scale: float = 0.0                               # aF per capacitance unit of the file
    ports: list = field(default_factory=list)
    nodes: set = field(default_factory=set)
    aliases: list = field(default_factory=list)      # (name, name) of equiv and merge lines
    caps: list = field(default_factory=list)         # (name, name, fF, line number)
    uses: dict = field(default_factory=dict)         # use id to cell
    devices: int = 0


def _words(line):
    return [plain or quoted for quoted, plain in TOKEN.findall(line)]


def read_ext(path):
    """One .ext file of Magic, with its capacitances in fF."""
    path = Path(path)
    if not path.is_file():
        raise CouplingError(f"{path}: no such .ext file")
    found = Extraction(path, path.stem)
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = _words(line)
        if not words:
            continue
        keyword, rest, where = words[0], words[1:], f"{path}:{number}"

        if keyword == "scale":
            if found.scale:
                raise CouplingError(f"{where}: a second scale line")
            if len(rest) != 3:
                raise CouplingError(f"{where}: unreadable scale line: {line}")
            found.scale = [_number(word, where) for word in rest][1]
            if found.scale <= 0:
                raise CouplingError(f"{where}: capacitance scale {rest[1]} is not positive")
        elif keyword == "cap":
            if len(rest) != 3:
                raise CouplingError(f"{where}: unreadable cap line: {line}")
            if not found.scale:
                raise CouplingError(f"{where}: cap before the scale line")
            found.caps.append((rest[0], rest[1], _number(rest[2], where) * found.scale * 1e-3, number))
        elif keyword in ("merge", "equiv"):
            if len(rest) < 2:
                raise CouplingError(f"{where}: unreadable {keyword} line: {line}")
            found.aliases.append((rest[0], rest[1]))
        elif keyword == "use":
            if len(rest) != 8 or "[" in rest[1]:
                raise CouplingError(f"{where}: unreadable use line: {line}")
            if rest[1] in found.uses:
                raise CouplingError(f"{where}: second use {rest[1]}")
            found.uses[rest[1]] = rest[0]
        elif keyword in ("device", "fet"):
            if len(rest) < 2:
                raise CouplingError(f"{where}: unreadable {keyword} line: {line}")
            found.devices += 1
        elif keyword in ("node", "substrate", "port"):
            if not rest:
                raise CouplingError(f"{where}: unreadable {keyword} line: {line}")
            found.nodes.add(rest[0])
            if keyword == "port":
                found.ports.append(rest[0])
        elif keyword not in SKIPPED:
            raise CouplingError(f"{where}: unexpected line: {line}")
    if not found.scale:
        raise CouplingError(f"{path}: no scale line")
    return found


class Joined:
    """Names that an .ext file joins with merge and equiv lines."""

    def __init__(self, pairs):
        self.parent = {}
        for first, second in pairs:
            self.parent[self.find(first)] = self.find(second)

    def find(self, name):
        self.parent.setdefault(name, name)
        while self.parent[name] != name:
            self.parent[name] = self.parent[self.parent[name]]
            name = self.parent[name]
        return name

    def groups(self):
        found = defaultdict(set)
        for name in list(self.parent):
            found[self.find(name)].add(name)
        return found


@dataclass
class Hierarchy:
    top: Extraction
    cells: dict                                      # cell name to Extraction

    def devices(self, cell=None):
        """Devices of a cell and of every use below it."""
        found = self.cells[cell] if cell else self.top
        return found.devices + sum(self.devices(child) for child in found.uses.values())


def read_hierarchy(path):
    """The top .ext and the .ext of every cell that it uses, from the same folder."""
    top = read_ext(path)
    cells, waiting = {}, sorted(set(top.uses.values()))
    while waiting:
        cell = waiting.pop()
        if cell in cells:
            continue
        cells[cell] = read_ext(top.path.parent / f"{cell}.ext")
        waiting += sorted(set(cells[cell].uses.values()))
    return Hierarchy(top, cells)


def pair_total(extraction, first, second):
    """Coupling in fF between two named nodes of one cell's .ext."""
    joined = Joined(extraction.aliases)
    wanted = {joined.find(first), joined.find(second)}
    if len(wanted) != 2:
        raise CouplingError(f"{extraction.path}: {first} and {second} are one node")
    missing = [name for name in (first, second) if name not in extraction.nodes]
    if missing:
        raise CouplingError(f"{extraction.path}: no node {', '.join(missing)}")
    return sum(value for a, b, value, _ in extraction.caps if {joined.find(a), joined.find(b)} == wanted)


# ==================================================================
# Nodes of the top cell
# ==================================================================

def owners(hierarchy, block):
    """Each name of the top .ext to the net or inner node that it belongs to, or None.

    An owner is ("net", NET) or ("inner", INSTANCE, NODE). Names that several
    owners share are a short and fail.
    """
    top = hierarchy.top
    nets = block.nets
    cell_joins = {cell: Joined(found.aliases) for cell, found in hierarchy.cells.items()}

    def owner(name):
        instance, slash, node = name.partition("/")
        if not slash:
            return ("net", name) if name in nets else None
        if instance not in top.uses:
            raise CouplingError(f"{top.path}: {name} names no use of the top cell")
        cell = hierarchy.cells[top.uses[instance]]
        if "/" not in node:
            if node not in cell.nodes:
                raise CouplingError(f"{top.path}: {name}: {cell.path} has no node {node}")
            joined = cell_joins[cell.cell]
            ports = [port for port in cell.ports if joined.find(port) == joined.find(node)]
            if ports:
                pins = block.instances.get(instance, ("", {}))[1]
                connected = sorted({pins[port] for port in ports if port in pins})
                if len(connected) > 1:
                    raise CouplingError(f"{top.path}: ports {', '.join(ports)} of {instance} are one node "
                                        f"but on nets {', '.join(connected)}")
                return ("net", connected[0]) if connected else None
        return ("inner", instance, node) if instance in block.phases else None

    joined = Joined(top.aliases)
    for a, b, _, _ in top.caps:
        joined.find(a), joined.find(b)
    for name in top.nodes:
        joined.find(name)

    found = {}
    for group in joined.groups().values():
        named = {owner(name) for name in group} - {None}
        if len(named) > 1:
            shown = sorted(_label(each) for each in named)
            raise CouplingError(f"{top.path}: {', '.join(shown[:4])} are joined into one node")
        single = named.pop() if named else None
        for name in group:
            found[name] = single
    return found, joined


def _label(owner):
    return owner[1] if owner[0] == "net" else f"{owner[1]}/{owner[2]}"


def phase_of(owner, block):
    """The phase net that a node belongs to, or None."""
    if owner is None:
        return None
    if owner[0] == "inner":
        return block.phases.get(owner[1])
    net = owner[1]
    if net in set(block.phases.values()):
        return net
    return block.rails.get(net)


# ==================================================================
# Figures
# ==================================================================

@dataclass
class Coupling:
    pairs: dict                                      # frozenset of two owners to fF
    rails: dict = field(default_factory=dict)        # rail to (fF to the other phase, fF to that phase's net)


def couplings(hierarchy, block):
    """Coupling between owners, summed over the top .ext's cap lines."""
    names, joined = owners(hierarchy, block)
    pieces = defaultdict(set)
    for name, owner in names.items():
        if owner is not None and owner[0] == "net":
            pieces[owner[1]].add(joined.find(name))
    for net in sorted(set(block.rails) | set(block.phases.values())):
        if len(pieces.get(net, ())) > 1:
            raise CouplingError(f"{hierarchy.top.path}: net {net} is in {len(pieces[net])} unconnected pieces")

    pairs = defaultdict(float)
    for a, b, value, _ in hierarchy.top.caps:
        first, second = names[a], names[b]
        if first is None or second is None or first == second:
            continue
        pairs[frozenset((first, second))] += value
    result = Coupling(dict(pairs))

    for rail, phase in sorted(block.rails.items()):
        total = strap = 0.0
        for key, value in result.pairs.items():
            if ("net", rail) not in key:
                continue
            (other,) = key - {("net", rail)}
            other_phase = phase_of(other, block)
            if other_phase is None or other_phase == phase:
                continue
            total += value
            if other == ("net", other_phase):
                strap += value
        result.rails[rail] = (total, strap)
    return result


def worst_rail(result):
    """(fF, rail) of the largest coupling to the other phase; the first rail by name wins a tie."""
    worst = None
    for rail in sorted(result.rails):
        value = result.rails[rail][0]
        if worst is None or value > worst[0]:
            worst = (value, rail)
    return worst


def largest_pair(result, block):
    """(fF, rail, rail) of the largest coupling between two rails of different phases, or None."""
    worst = None
    for key, value in sorted(result.pairs.items(), key=lambda item: sorted(map(_label, item[0]))):
        if any(owner[0] != "net" or owner[1] not in block.rails for owner in key):
            continue
        first, second = sorted(owner[1] for owner in key)
        if block.rails[first] != block.rails[second] and (worst is None or value > worst[0]):
            worst = (value, first, second)
    return worst


def partners(result, rail, block):
    """Nodes of the other phase with the largest coupling to a rail, largest first."""
    phase = block.rails[rail]
    found = []
    for key, value in result.pairs.items():
        if ("net", rail) not in key:
            continue
        (other,) = key - {("net", rail)}
        if phase_of(other, block) not in (None, phase):
            found.append((value, _label(other)))
    return sorted(found, key=lambda item: (-item[0], item[1]))[:PARTNERS]


# ==================================================================
# Cross-checks against the extracted cells
# ==================================================================

def read_cells(netlist):
    """Subcircuits of the extracted cells' netlist, by name in lower case."""
    try:
        return spice.read_subckts(netlist)
    except spice.SpiceError as error:
        raise CouplingError(error.args[0]) from None


def _elements(netlist, subckt):
    for number, words in subckt.lines:
        try:
            yield number, spice.element(words, f"{netlist}:{number}")
        except spice.SpiceError as error:
            raise CouplingError(error.args[0]) from None


def netlist_devices(netlist, cells, cell, seen=()):
    """Devices that LVS finds in one cell: M, D and Q lines, and X lines of no subcircuit of the file."""
    if cell.lower() in seen:
        raise CouplingError(f"{netlist}: .subckt {cell} instantiates itself")
    count = 0
    for number, line in _elements(netlist, cells[cell.lower()]):
        if line.kind in "mdq":
            count += 1
        elif line.kind == "x":
            if not line.nodes:
                raise CouplingError(f"{netlist}:{number}: instance without a subcircuit: {line.name}")
            inner = line.nodes[-1]
            if inner.lower() in cells:
                count += netlist_devices(netlist, cells, inner, (*seen, cell.lower()))
            else:
                count += 1
    return count


def device_counts(hierarchy, block, netlist, cells):
    """(Magic's devices, the devices that LVS of the routed block finds)."""
    wanted = 0
    for cell in sorted({cell for cell, _ in block.instances.values()}):
        count = sum(1 for each, _ in block.instances.values() if each == cell)
        if cell.lower() in cells:
            wanted += count * netlist_devices(netlist, cells, cell)
        elif hierarchy.devices(cell):
            raise CouplingError(f"{netlist}: no .subckt {cell}, in which Magic finds "
                                f"{hierarchy.devices(cell)} devices ({hierarchy.cells[cell].path})")
    return hierarchy.devices(), wanted


def netlist_pair(netlist, cells, cell, first, second):
    """Capacitance in fF of the C lines between two nets of a subcircuit."""
    if cell.lower() not in cells:
        raise CouplingError(f"{netlist}: no .subckt {cell}")
    total, found = 0.0, False
    for number, line in _elements(netlist, cells[cell.lower()]):
        if line.kind != "c" or len(line.nodes) < 3:
            continue
        if {line.nodes[0], line.nodes[1]} == {first, second}:
            try:
                total += spice.number(line.nodes[2]) * 1e15
            except spice.SpiceError:
                raise CouplingError(f"{netlist}:{number}: not a value: {line.nodes[2]}") from None
            found = True
    if not found:
        raise CouplingError(f"{netlist}: .subckt {cell} holds no capacitor between {first} and {second}")
    return total


def in_cell_check(hierarchy, block, netlist, cells):
    """(cell, Magic fF, netlist fF) of IN to OUT in each CPAL cell of the block."""
    rows = []
    for cell in sorted({block.instances[name][0] for name in block.phases}):
        if cell not in hierarchy.cells:
            raise CouplingError(f"{hierarchy.top.path}: no use of {cell}")
        magic = pair_total(hierarchy.cells[cell], *IN_TO_OUT)
        wanted = netlist_pair(netlist, cells, cell, *IN_TO_OUT)
        if abs(magic - wanted) > TOLERANCE * wanted:
            raise CouplingError(f"{hierarchy.cells[cell].path}: IN to OUT {magic:.4g} fF is more than "
                                f"{TOLERANCE:.0%} from {wanted:.4g} fF in {netlist}")
        rows.append((cell, magic, wanted))
    return rows


def check_uses(hierarchy, block):
    """The top cell's uses are the netlist's instances, of the same cells."""
    uses = hierarchy.top.uses
    for name, (cell, _) in sorted(block.instances.items()):
        if uses.get(name) != cell:
            raise CouplingError(f"{hierarchy.top.path}: no use {name} of {cell}, an instance of {block.path}")
    extra = sorted(set(uses) - set(block.instances))
    if extra:
        raise CouplingError(f"{hierarchy.top.path}: uses {', '.join(extra[:5])} are not instances of {block.path}")


# ==================================================================
# Report
# ==================================================================

def report(ext, verilog, netlist):
    block = read_block(verilog)
    hierarchy = read_hierarchy(ext)
    check_uses(hierarchy, block)
    netlist_cells = read_cells(netlist)
    magic, wanted = device_counts(hierarchy, block, netlist, netlist_cells)
    if magic != wanted:
        raise CouplingError(f"{hierarchy.top.path}: Magic finds {magic} devices, LVS of {block.path} "
                            f"against {netlist} needs {wanted}")
    cells = in_cell_check(hierarchy, block, netlist, netlist_cells)

    result = couplings(hierarchy, block)
    rail_pairs = [value for key, value in result.pairs.items()
                  if all(owner[0] == "net" and owner[1] in block.rails for owner in key)]
    if not any(rail_pairs):
        raise CouplingError(f"{hierarchy.top.path}: no coupling between two CPAL rails")
    value, rail = worst_rail(result)
    strap = max(each[1] for each in result.rails.values())
    pair = largest_pair(result, block)
    pair_value, first, second = pair if pair else (0.0, "none", "none")
    phase = block.rails[rail]
    near = ", ".join(f"{name} {amount:.4g}" for amount, name in partners(result, rail, block))

    lines = [
        f"max_ff = {value:.4g}",
        f"strap_max_ff = {strap:.4g}",
        f"pair_max_ff = {pair_value:.4g}",
        f"devices = {magic}",
        f"worst rail: {rail} on {phase}, {value:.4g} fF outside the cells, "
        f"{result.rails[rail][1]:.4g} fF of it to the other phase net",
        f"largest partners of {rail} (fF): {near or 'none'}",
        f"largest pair: {first} and {second}",
        f"device count: {magic} in Magic's extraction, {wanted} for LVS of the routed netlist",
    ]
    lines += [f"in-cell IN to OUT of {cell}: {magic_ff:.4g} fF in Magic, {netlist_ff:.4g} fF in the netlist"
              for cell, magic_ff, netlist_ff in cells]
    return lines


# ==================================================================
# Command line
# ==================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lowtide.block.coupling")
    parser.add_argument("ext", help="Magic's .ext of the routed block's top cell, beside its cells' .ext")
    parser.add_argument("netlist", help="routed Verilog netlist of the block")
    parser.add_argument("--cells", required=True, help="extracted cells ($SIGNOFF_NETLIST)")
    args = parser.parse_args(argv)
    try:
        print("\n".join(report(args.ext, args.netlist, args.cells)))
    except (CouplingError, ValueError) as error:
        print(f"lowtide.block.coupling: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
