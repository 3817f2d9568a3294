# ------------------------------------------------------------------
# coupling.py : phase-to-phase coupling of the routed block
# ------------------------------------------------------------------
"""python -m lowtide.coupling SPEF VERILOG prints the largest coupling of a floating rail."""

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from lowtide import spice

CPAL_CELL = re.compile(r"^lowtide__cpal_\w+$")
RAIL_PINS = ("OUT", "OUTb")
UNITS_FF  = {"FF": 1.0, "PF": 1e3, "NF": 1e6, "UF": 1e9}


class CouplingError(Exception):
    pass


# ==================================================================
# Block netlist
# ==================================================================

INSTANCE   = re.compile(r"^\s*(\w+)\s+(\\?\S+)\s*\((.*?)\)\s*;", re.S | re.M)
CONNECTION = re.compile(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)")


def block_instances(path):
    """(cell, instance, pins) of every instance of the block netlist."""
    path = Path(path)
    if not path.is_file():
        raise CouplingError(f"{path}: no block netlist")
    text = re.sub(r"//[^\n]*", "", path.read_text(errors="replace"))
    return [(cell, name, dict(CONNECTION.findall(body))) for cell, name, body in INSTANCE.findall(text)]


def rail_phases(path):
    """Net name to phase net for every OUT and OUTb of a CPAL instance."""
    phases = {}
    for cell, name, pins in block_instances(path):
        if not CPAL_CELL.match(cell):
            continue
        if "PHI" not in pins or not all(pin in pins for pin in RAIL_PINS):
            raise CouplingError(f"{path}: instance {name} of {cell} lacks PHI, OUT or OUTb")
        for pin in RAIL_PINS:
            phases[pins[pin]] = pins["PHI"]
    if len(set(phases.values())) < 2:
        raise CouplingError(f"{path}: CPAL outputs on fewer than two phases")
    return phases


def check_cells(block, netlist):
    """Every CPAL cell of the block is a subcircuit of the extracted netlist with PHI, OUT and OUTb."""
    masters = sorted({cell for cell, _, _ in block_instances(block) if CPAL_CELL.match(cell)})
    for cell in masters:
        try:
            ports = spice.read_subckt(netlist, cell).ports
        except spice.SpiceError as error:
            raise CouplingError(error.args[0]) from None
        missing = [pin for pin in ("PHI",) + RAIL_PINS if pin not in ports]
        if missing:
            raise CouplingError(f"{netlist}: .subckt {cell} has no port {', '.join(missing)}")
    return masters


# ==================================================================
# SPEF
# ==================================================================

@dataclass
class Parasitics:
    path: Path
    nets: dict = field(default_factory=dict)        # net name to total capacitance, fF
    pairs: dict = field(default_factory=dict)       # frozenset of two nets to coupling, fF


def _plain(name):
    return name.replace("\\", "")


def _number(word, path, number):
    try:
        return float(word)
    except ValueError:
        raise CouplingError(f"{path}:{number}: not a number: {word}") from None


def read_spef(path):
    path = Path(path)
    if not path.is_file():
        raise CouplingError(f"{path}: no SPEF file")
    names, unit, delimiter = {}, None, ":"
    node_net, sections = {}, []
    section, block = None, None
    for number, raw in enumerate(path.read_text(errors="replace").splitlines(), 1):
        line = raw.split("//")[0].strip()
        if not line:
            continue
        words = line.split()
        keyword = words[0]

        # header and name map
        if keyword == "*C_UNIT":
            if len(words) != 3 or words[2].upper() not in UNITS_FF:
                raise CouplingError(f"{path}:{number}: unreadable capacitance unit: {line}")
            unit = _number(words[1], path, number) * UNITS_FF[words[2].upper()]
        elif keyword == "*DELIMITER" and len(words) == 2:
            delimiter = words[1]
        elif keyword == "*NAME_MAP":
            block = "names"
        elif keyword in ("*PORTS", "*POWER_NETS", "*GROUND_NETS", "*DEFINE", "*PDEFINE"):
            block = "skip"

        # one net
        elif keyword == "*D_NET":
            if len(words) != 3:
                raise CouplingError(f"{path}:{number}: unreadable *D_NET line: {line}")
            net = _plain(names.get(words[1], words[1]))
            section = {"net": net, "total": _number(words[2], path, number), "caps": []}
            sections.append(section)
            block = None
        elif keyword in ("*CONN", "*CAP", "*RES", "*INDUC"):
            if section is None:
                raise CouplingError(f"{path}:{number}: {keyword} outside a *D_NET")
            block = keyword
        elif keyword == "*END":
            section, block = None, None
        elif block == "names":
            if len(words) != 2 or not keyword.startswith("*"):
                raise CouplingError(f"{path}:{number}: unreadable name map line: {line}")
            names[keyword] = words[1]
        elif block == "*CONN":
            if keyword not in ("*I", "*P") or len(words) < 3:
                raise CouplingError(f"{path}:{number}: unreadable connection: {line}")
            node_net[_node(words[1], names, delimiter)] = section["net"]
        elif block == "*CAP":
            if len(words) not in (3, 4):
                raise CouplingError(f"{path}:{number}: unreadable capacitance: {line}")
            section["caps"].append((words[1:-1], _number(words[-1], path, number), number))
        elif block in ("*RES", "*INDUC", "skip"):
            continue
        elif keyword.startswith("*") and section is None:
            continue
        else:
            raise CouplingError(f"{path}:{number}: unexpected line: {line}")
    if unit is None:
        raise CouplingError(f"{path}: no *C_UNIT")
    if not sections:
        raise CouplingError(f"{path}: no *D_NET")

    # couplings, each pair once
    parasitics = Parasitics(path)
    nets = {section["net"] for section in sections}
    for section in sections:
        net = section["net"]
        parasitics.nets[net] = section["total"] * unit
        here = {}
        for nodes, value, number in section["caps"]:
            if len(nodes) == 1:
                continue
            ends = [_owner(node, names, delimiter, node_net, nets) for node in nodes]
            if None in ends:
                raise CouplingError(f"{path}:{number}: coupling to a node of no known net")
            others = [end for end in ends if end != net]
            if len(others) != 1:
                raise CouplingError(f"{path}:{number}: coupling in *D_NET {net} does not join it to one other net")
            key = frozenset((net, others[0]))
            here[key] = here.get(key, 0.0) + value * unit
        # a coupling may be written under both of its nets, or under one
        for key, value in here.items():
            parasitics.pairs[key] = max(parasitics.pairs.get(key, 0.0), value)
    return parasitics


def _node(token, names, delimiter):
    base, _, pin = token.partition(delimiter)
    name = _plain(names.get(base, base))
    return f"{name}{delimiter}{pin}" if pin else name


def _owner(token, names, delimiter, node_net, nets):
    node = _node(token, names, delimiter)
    if node in node_net:
        return node_net[node]
    base = node.partition(delimiter)[0]
    return base if base in nets else None


# ==================================================================
# Figure
# ==================================================================

def floating_coupling(parasitics, phases):
    """Largest sum of coupling from one CPAL rail to the rails of other phases: (fF, net, phase)."""
    missing = sorted(net for net in phases if net not in parasitics.nets)
    if missing:
        raise CouplingError(f"{parasitics.path}: no parasitics for {', '.join(missing)}")
    worst = (-1.0, "", "")
    for net, phase in sorted(phases.items()):
        total = 0.0
        for key, value in parasitics.pairs.items():
            if net not in key:
                continue
            (other,) = key - {net}
            if other in phases and phases[other] != phase:
                total += value
        if total > worst[0]:
            worst = (total, net, phase)
    return worst


def largest_pair(parasitics, phases):
    """Largest single coupling between rails of different phases: (fF, net, net)."""
    worst = (0.0, "", "")
    for key, value in sorted(parasitics.pairs.items(), key=lambda item: sorted(item[0])):
        first, second = sorted(key)
        if first in phases and second in phases and phases[first] != phases[second] and value > worst[0]:
            worst = (value, first, second)
    return worst


def report(spef, netlist):
    phases = rail_phases(netlist)
    parasitics = read_spef(spef)
    value, net, phase = floating_coupling(parasitics, phases)
    pair, first, second = largest_pair(parasitics, phases)
    return [
        f"max_ff = {value:.4g}",
        f"pair_max_ff = {pair:.4g}",
        f"largest sum: rail {net} of {phase} to the rails of the other phase",
        f"largest pair: {first} and {second}",
    ]


# ==================================================================
# Command line
# ==================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lowtide.coupling")
    parser.add_argument("spef", help="SPEF of the routed block")
    parser.add_argument("netlist", help="Verilog netlist of the block")
    parser.add_argument("--cells", help="extracted cells ($SIGNOFF_NETLIST), which must hold the block's CPAL cells")
    args = parser.parse_args(argv)
    try:
        lines = report(args.spef, args.netlist)
        if args.cells:
            masters = check_cells(args.netlist, args.cells)
            lines.append(f"cells: {', '.join(masters)} have PHI, OUT and OUTb in the extracted netlist")
        print("\n".join(lines))
    except (CouplingError, ValueError) as error:
        print(f"lowtide.coupling: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
