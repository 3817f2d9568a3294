# ------------------------------------------------------------------
# adiabatic.py : CPAL bootstrap and energy from the reference
# ------------------------------------------------------------------
"""python -m lowtide.benches.adiabatic prints equations (1) to (3) of each CPAL drive as bench figures."""

import argparse
import math
import os
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from lowtide.views import ngspice, spice
from lowtide.benches import pattern as stimulus

EPSILON_0 = 8.8541878128e-12   # F/m
UM        = 1e-6

# nets of the CPAL buffer, as in the schematic
NODE_X, NODE_Y = "x", "y"
PHASE          = "PHI"
INPUTS         = {NODE_X: "IN", NODE_Y: "INb"}
OUTPUTS        = {NODE_X: "OUT", NODE_Y: "OUTb"}
NEXT_INPUT     = {"OUT": "IN", "OUTb": "INb"}
GROUNDS        = ("VGND", "VNB")
SUPPLIES       = ("VPWR", "VPB")

# probe settings
SWEEP_POINTS  = 41        # phase levels from 0 to VDD
THRESHOLD_RUN = 20        # fixed-point steps of the threshold
CONVERGED     = 1e-3      # V, last threshold step


class AdiabaticError(Exception):
    pass


# ==================================================================
# The reference's equations
# ==================================================================

def bootstrap(c_gate, c_diffusion_1, c_diffusion_2, c_wiring, vdd):
    """Equation (1): rise of the floating X as PHI goes from 0 to VDD, in V."""
    total = c_diffusion_1 + c_diffusion_2 + c_wiring + c_gate
    if c_gate < 0 or total <= 0:
        raise AdiabaticError(f"equation (1): capacitances must be positive (C_G {c_gate:g}, total {total:g})")
    return c_gate / total * vdd


def internal_energy(c_node, vdd, vtn):
    """Equation (2): energy lost in one charge of X or Y, in J."""
    if not 0 < vtn < vdd:
        raise AdiabaticError(f"equation (2): V_TN {vtn:g} V is not between 0 and VDD {vdd:g} V")
    return c_node * (vdd - vtn) * vtn + 0.5 * c_node * (vdd - vtn) ** 2


def output_energy(resistance, c_load, transition, vdd):
    """Equation (3): adiabatic loss of one output over a rise and a fall of PHI, in J."""
    if transition <= 0:
        raise AdiabaticError(f"equation (3): transition time {transition:g} s is not positive")
    return 2 * (resistance * c_load / transition) * c_load * vdd ** 2


def charges(pattern, previous=None):
    """Charges of X and of Y over a data pattern.

    X charges when the data goes from 0 to 1 and Y when it goes from 1 to 0;
    a repeated bit finds its node already charged. previous is the bit before
    the pattern, and the pattern is taken as repeating when it is None.
    """
    bits = tuple(pattern)
    if not bits or any(bit not in (0, 1) for bit in bits):
        raise AdiabaticError(f"pattern must hold only 0 and 1, got {pattern!r}")
    last = bits[-1] if previous is None else previous
    x_charges = y_charges = 0
    for bit in bits:
        if bit != last:
            if bit:
                x_charges += 1
            else:
                y_charges += 1
        last = bit
    return x_charges, y_charges


def energy_per_period(e_x, e_y, e_out, e_outb, pattern, previous=None):
    """Equation (2) for each charge of X or Y plus equation (3) for each active output, per period."""
    x_charges, y_charges = charges(pattern, previous)
    ones = sum(pattern)
    zeros = len(pattern) - ones
    return (x_charges * e_x + y_charges * e_y + ones * e_out + zeros * e_outb) / len(pattern)


# ==================================================================
# Extracted netlist
# ==================================================================

@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    w: float              # um
    l: float              # um
    ad: float = 0.0       # um2
    pd: float = 0.0       # um
    as_: float = 0.0      # um2
    ps: float = 0.0       # um
    m: float = 1.0

    @property
    def channel(self):
        return "p" if "pfet" in self.model else "n"

    def diffusion(self, side):
        return self.drain if side == "d" else self.source


@dataclass
class Netlist:
    path: Path
    cell: str
    ports: list
    devices: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)   # (net, net, F)

    @property
    def nets(self):
        found = set(self.ports)
        for device in self.devices:
            found.update((device.drain, device.gate, device.source, device.bulk))
        for a, b, _ in self.capacitors:
            found.update((a, b))
        return found

    def require(self, net):
        if net not in self.nets:
            raise AdiabaticError(f"{self.path}: net {net} is not in {self.cell}")
        return net


def value(text, path, number):
    try:
        return spice.number(text)
    except spice.SpiceError:
        raise AdiabaticError(f"{path}:{number}: '{text}' is not a number") from None


def read_netlist(path, cell):
    path = Path(path)
    try:
        subckt = spice.read_subckt(path, cell)
    except spice.SpiceError as error:
        raise AdiabaticError(error.args[0]) from None

    netlist, resistors = Netlist(path, cell, subckt.ports), []
    for number, words in subckt.lines:
        try:
            line = spice.element(words, f"{path}:{number}")
        except spice.SpiceError as error:
            raise AdiabaticError(error.args[0]) from None
        if line.kind in "xm":
            netlist.devices.append(_device(line, path, number))
        elif line.kind == "c":
            if len(line.nodes) != 3 or line.parameters:
                raise AdiabaticError(f"{path}:{number}: capacitor needs two nets and a value")
            netlist.capacitors.append((line.nodes[0], line.nodes[1], value(line.nodes[2], path, number)))
        elif line.kind == "r":
            if len(line.nodes) != 3 or line.parameters:
                raise AdiabaticError(f"{path}:{number}: resistor needs two nets and a value")
            value(line.nodes[2], path, number)
            resistors.append((line.nodes[0], line.nodes[1]))
        else:
            raise AdiabaticError(f"{path}:{number}: element '{line.name}' is not read here")

    if not netlist.devices:
        raise AdiabaticError(f"{path}: .subckt {cell} holds no transistor")
    if resistors:
        _merge(netlist, resistors)
    return netlist


def _device(line, path, number):
    """A sky130 device line: name, drain, gate, source, bulk, model, key=value parameters."""
    if len(line.nodes) != 5:
        raise AdiabaticError(f"{path}:{number}: device {line.name} needs four nets and a model")
    model = line.nodes[4]
    if not model.startswith("sky130_fd_pr__") or "fet" not in model:
        raise AdiabaticError(f"{path}:{number}: device {line.name} has model {model}, not a sky130 transistor")
    values = {key: value(text, path, number) for key, text in line.parameters.items()}
    if "w" not in values or "l" not in values:
        raise AdiabaticError(f"{path}:{number}: device {line.name} has no w or l")
    if values.get("nf", 1) != 1:
        raise AdiabaticError(f"{path}:{number}: device {line.name} has nf, which is not read here")
    drain, gate, source, bulk = line.nodes[:4]
    return Device(line.name, drain, gate, source, bulk, model, values["w"], values["l"],
                  values.get("ad", 0.0), values.get("pd", 0.0), values.get("as", 0.0),
                  values.get("ps", 0.0), values.get("m", 1.0))


def _merge(netlist, resistors):
    """Treat wire resistors as shorts: the equations are lumped, one capacitance a net."""
    parent = {}

    def root(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    ports = set(netlist.ports)
    for a, b in resistors:
        ra, rb = root(a), root(b)
        if ra != rb:
            # a port keeps its name, and otherwise the shorter name (NET beside NET__3)
            keep, drop = sorted((ra, rb), key=lambda net: (net not in ports, len(net), net))
            parent[drop] = keep
    netlist.devices = [Device(d.name, root(d.drain), root(d.gate), root(d.source), root(d.bulk),
                              d.model, d.w, d.l, d.ad, d.pd, d.as_, d.ps, d.m) for d in netlist.devices]
    netlist.capacitors = [(root(a), root(b), c) for a, b, c in netlist.capacitors]


# ==================================================================
# Capacitances from the netlist
# ==================================================================

def wiring(netlist, net):
    """Extracted capacitance from net to every other net, in F."""
    netlist.require(net)
    return sum(c for a, b, c in netlist.capacitors if (a == net) != (b == net))


def gates(netlist, net):
    return [device for device in netlist.devices if device.gate == net]


def diffusions(netlist, net):
    """(device, side) for every drain or source on net, side 'd' or 's'."""
    netlist.require(net)
    found = []
    for device in netlist.devices:
        for side in ("d", "s"):
            if device.diffusion(side) == net:
                found.append((device, side))
    return found


def bootstrap_gates(netlist, node):
    """The load drivers on node: gates on it with a diffusion on PHI (N5 for X, N6 for Y)."""
    found = [device for device in gates(netlist, node) if PHASE in (device.drain, device.source)]
    if not found:
        raise AdiabaticError(f"{netlist.path}: no gate on {node} drives from {PHASE} in {netlist.cell}")
    return found


def charging_device(netlist, node):
    """The device that charges node from its input as a diode (N1 for X, N4 for Y)."""
    netlist.require(node)
    for device, side in diffusions(netlist, node):
        other = device.source if side == "d" else device.drain
        if device.channel == "n" and device.gate == other:
            return device
    raise AdiabaticError(f"{netlist.path}: no diode-connected NMOS charges {node} in {netlist.cell}")


def transmission_gate(netlist, output):
    """Devices between PHI and output (N5 fingers and P1 for OUT)."""
    netlist.require(output)
    found = [device for device in netlist.devices if {device.drain, device.source} == {PHASE, output}]
    if not any(device.channel == "n" for device in found) or not any(device.channel == "p" for device in found):
        raise AdiabaticError(f"{netlist.path}: no NMOS and PMOS pair between {PHASE} and {output}")
    return found


# ==================================================================
# Node capacitances
# ==================================================================

@dataclass
class ModelFigures:
    """What the models give at one corner: oxide, overlap, threshold and junctions."""
    cox: dict             # model -> F/m2
    overlap: dict         # model -> (cgdo, cgso) in F/m
    vtn: float            # V
    junction: dict        # (device name, side, 'low' or 'high') -> F


def gate_capacitance(devices, figures):
    """W L C_OX summed over devices, in F."""
    return sum(d.w * d.l * UM * UM * d.m * figures.cox[d.model] for d in devices)


def gate_overlap(devices, figures):
    """Overlap of each gate on its drain and source, in F."""
    return sum(d.w * UM * d.m * sum(figures.overlap[d.model]) for d in devices)


def diffusion_capacitance(device, side, figures, level):
    """Junction at level ('low', 'high' or 'mean' of both) plus gate overlap of one diffusion, in F."""
    if level == "mean":
        junction = 0.5 * (figures.junction[(device.name, side, "low")]
                          + figures.junction[(device.name, side, "high")])
    else:
        junction = figures.junction[(device.name, side, level)]
    cgdo, cgso = figures.overlap[device.model]
    return junction + device.w * UM * device.m * (cgdo if side == "d" else cgso)


def net_capacitance(netlist, net, figures):
    """Gates, diffusions over the rail swing and wiring of one net, in F."""
    on_gates = gates(netlist, net)
    return (gate_capacitance(on_gates, figures) + gate_overlap(on_gates, figures)
            + sum(diffusion_capacitance(d, side, figures, "mean") for d, side in diffusions(netlist, net))
            + wiring(netlist, net))


@dataclass
class Node:
    """Capacitances of X or Y and of the output that it drives, in F."""
    gate: float                  # C_G, W L C_OX of the load driver
    diffusion_1: float           # C_D1 at VDD - V_TN, the charging device
    diffusion_2: float           # C_D2 at VDD - V_TN, the other CPL device
    wiring: float                # C_W
    other_gates: float           # gates on the node that are no load driver
    overlap: float               # overlap of every gate on the node
    swing_diffusion: float       # C_D1 + C_D2 averaged over 0 and VDD - V_TN
    load: float                  # C_L: output, next stage's input and external load

    @property
    def total(self):
        """C_X of equation (2): every capacitance on the node over its swing."""
        return self.swing_diffusion + self.gate + self.other_gates + self.overlap + self.wiring


def node(netlist, name, figures, load):
    drivers = bootstrap_gates(netlist, name)
    output = netlist.require(OUTPUTS[name])
    charger = charging_device(netlist, name)
    first = second = swing = 0.0
    for device, side in diffusions(netlist, name):
        high = diffusion_capacitance(device, side, figures, "high")
        swing += diffusion_capacitance(device, side, figures, "mean")
        if device.name == charger.name:
            first += high
        else:
            second += high
    return Node(gate=gate_capacitance(drivers, figures),
                diffusion_1=first,
                diffusion_2=second,
                wiring=wiring(netlist, name),
                other_gates=gate_capacitance([d for d in gates(netlist, name) if d not in drivers], figures),
                overlap=gate_overlap(gates(netlist, name), figures),
                swing_diffusion=swing,
                load=(net_capacitance(netlist, output, figures)
                      + net_capacitance(netlist, netlist.require(NEXT_INPUT[output]), figures)
                      + load))


# ==================================================================
# Transmission gate resistance
# ==================================================================

def mean_drop(levels, outputs, sense, where="sweep"):
    """Drop from PHI to the output (sense +1) or back (-1), averaged over the levels."""
    span = levels[-1] - levels[0]
    if span <= 0 or any(b <= a for a, b in zip(levels, levels[1:])):
        raise AdiabaticError(f"{where}: phase levels do not rise")
    drops = [sense * (level - output) for level, output in zip(levels, outputs)]
    if any(not math.isfinite(drop) or drop <= 0 for drop in drops):
        raise AdiabaticError(f"{where}: the drop across the gate is not positive at every level")
    area = sum(0.5 * (drops[i] + drops[i + 1]) * (levels[i + 1] - levels[i]) for i in range(len(levels) - 1))
    return area / span


def gate_resistance(rise, fall, current):
    """R of equation (3): mean drop over the rising and the falling ramp, over the ramp current.

    With PHI a straight ramp, the load draws a nearly constant current
    C_L VDD / T and each ramp loses that current times the mean drop across
    the gate. Taking the drop at this current, and not the small-signal
    resistance, keeps R finite where the gate is off at small signal in
    mid-ramp (the NMOS with its body effect and the high-threshold PMOS
    both below threshold) and the output lags PHI instead.
    """
    if current <= 0:
        raise AdiabaticError(f"ramp current {current:g} A is not positive")
    return 0.5 * (rise + fall) / current


# ==================================================================
# Equations of one cell
# ==================================================================

@dataclass
class Inputs:
    """What the equations take for one cell at one corner."""
    vdd: float            # V
    vtn: float            # V, threshold of the charging device
    nodes: dict           # 'x' and 'y' -> Node
    resistance: dict      # 'x' and 'y' -> ohm, the gate that the node drives
    drop: float           # V, largest drop across either gate at the ramp current


def equations(inputs, period, pattern, previous=None):
    """Equation (1) for X and equations (2) and (3) per period over pattern, with their inputs."""
    x, y = inputs.nodes[NODE_X], inputs.nodes[NODE_Y]
    vdd, transition = inputs.vdd, period / 8
    boost = bootstrap(x.gate, x.diffusion_1, x.diffusion_2, x.wiring + x.other_gates, vdd)
    e_internal = {name: internal_energy(n.total, vdd, inputs.vtn) for name, n in inputs.nodes.items()}
    e_output = {name: output_energy(inputs.resistance[name], n.load, transition, vdd)
                for name, n in inputs.nodes.items()}
    energy = energy_per_period(e_internal[NODE_X], e_internal[NODE_Y], e_output[NODE_X], e_output[NODE_Y],
                               pattern, previous)
    x_charges, y_charges = charges(pattern, previous)
    return {
        "boost_eq1_mv":  boost * 1e3,
        "energy_eq2_fj": energy * 1e15,
        "vtn_v":         inputs.vtn,
        "c_gate_ff":     x.gate * 1e15,
        "c_d1_ff":       x.diffusion_1 * 1e15,
        "c_d2_ff":       x.diffusion_2 * 1e15,
        "c_wiring_ff":   x.wiring * 1e15,
        "c_other_ff":    x.other_gates * 1e15,
        "c_overlap_ff":  x.overlap * 1e15,
        "c_x_ff":        x.total * 1e15,
        "c_y_ff":        y.total * 1e15,
        "c_out_ff":      x.load * 1e15,
        "c_outb_ff":     y.load * 1e15,
        "r_out_kohm":    inputs.resistance[NODE_X] / 1e3,
        "r_outb_kohm":   inputs.resistance[NODE_Y] / 1e3,
        "drop_max_v":    inputs.drop,
        "e_x_fj":        e_internal[NODE_X] * 1e15,
        "e_y_fj":        e_internal[NODE_Y] * 1e15,
        "e_out_fj":      e_output[NODE_X] * 1e15,
        "e_outb_fj":     e_output[NODE_Y] * 1e15,
        "x_charges":     x_charges,
        "y_charges":     y_charges,
        "periods":       len(pattern),
    }


# ==================================================================
# Probes in ngspice at the corner
# ==================================================================

@dataclass
class Corner:
    process: str
    vdd: float
    temp: float
    header: object = None     # signoff's header file: models, temperature and vdd of its corner

    @property
    def label(self):
        parts = [self.process] if self.process else []
        parts.append(f"{self.vdd:g} V")
        if math.isfinite(self.temp):
            parts.append(f"{self.temp:g} C")
        return ", ".join(parts)


def preamble(corner):
    """Deck lines that load the models and set the temperature."""
    if corner.header is not None:
        header = Path(corner.header)
        if not header.is_file():
            raise AdiabaticError(f"{header}: no simulation header")
        return [f'.include "{header.resolve()}"']
    try:
        return [*ngspice.models(corner.process), f".temp {corner.temp:g}"]
    except ngspice.NgspiceError as error:
        raise AdiabaticError(error.args[0]) from None


def instance(device, prefix, nodes):
    """A copy of device on probe nodes, keeping its size and diffusion geometry."""
    return (f"x{prefix} {nodes['d']} {nodes['g']} {nodes['s']} {nodes['b']} {device.model} "
            f"w={device.w:.6g} l={device.l:.6g} ad={device.ad:.6g} pd={device.pd:.6g} "
            f"as={device.as_:.6g} ps={device.ps:.6g} m={device.m:.6g}")


def _inner(prefix, device):
    return f"m.x{prefix}.m{device.model}"


def run_ngspice(folder, deck, name):
    try:
        return ngspice.run(folder, deck, name, f"{name}.log")
    except ngspice.NgspiceError as error:
        raise AdiabaticError(error.args[0]) from None


def read_pairs(path):
    """'name value' lines written by a probe deck."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise AdiabaticError(f"{path}: probe results missing ({error.strerror})") from None
    pairs = {}
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise AdiabaticError(f"{path}:{number}: expected 'name value', got '{line}'")
        try:
            pairs[words[0]] = float(words[1])
        except ValueError:
            raise AdiabaticError(f"{path}:{number}: '{words[1]}' is not a number") from None
        if not math.isfinite(pairs[words[0]]):
            raise AdiabaticError(f"{path}:{number}: {words[0]} is {words[1]}")
    return pairs


def read_model_card(path, names):
    """Parameters from an ngspice showmod listing."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise AdiabaticError(f"{path}: model listing missing ({error.strerror})") from None
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() in names:
            try:
                found[words[0].lower()] = float(words[1])
            except ValueError:
                raise AdiabaticError(f"{path}: {words[0]} is '{words[1]}'") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise AdiabaticError(f"{path}: no {', '.join(missing)} in the model listing")
    return found


def model_deck(netlist, corner, threshold=True):
    """Threshold of the charging device, model cards and junctions at two levels.

    V_TN is the threshold that ngspice reports for N1 connected as a diode
    from VDD, with its source at VDD - V_TN and its body at ground, found by
    fixed-point steps, because X charges through N1 as a source follower and
    its body effect at that level sets how far X falls short of VDD.
    """
    vdd = corner.vdd
    lines = [f"* adiabatic model probes of {netlist.cell} at {corner.label}",
             *preamble(corner),
             ".option reltol=1e-4",
             f"vvdd pvdd 0 {vdd:g}"]
    if threshold:
        diode = charging_device(netlist, NODE_X)
        lines += [instance(diode, "vt", {"d": "pvdd", "g": "pvdd", "s": "pvts", "b": "0"}),
                  f"vvts pvts 0 dc {vdd / 2:g}"]

    # a copy of every device, gate at ground, each diffusion on a source of its own
    devices = sorted(netlist.devices, key=lambda d: d.name)
    names = {}
    for index, device in enumerate(devices):
        prefix = f"j{index}"
        names[device.name] = prefix
        body = "pvdd" if device.channel == "p" else "0"
        lines.append(instance(device, prefix, {"d": f"{prefix}d", "g": "0", "s": f"{prefix}s", "b": body}))
        lines.append(f"v{prefix}d {prefix}d 0 dc 0")
        lines.append(f"v{prefix}s {prefix}s 0 dc 0")
    cards = {}
    for device in devices:
        cards.setdefault(device.model, (names[device.name], device))

    lines.append(".control")
    if threshold:
        lines += [f"let vx = {vdd / 2:g}",
                  "let step = 1",
                  "let k = 0",
                  f"while k < {THRESHOLD_RUN}",
                  "  alter vvts dc = $&vx",
                  "  op",
                  f"  let next = {vdd:g} - @{_inner('vt', diode)}[vth]",
                  "  let step = abs(next - vx)",
                  "  let vx = next",
                  "  let k = k + 1",
                  "end",
                  f"let vtn = {vdd:g} - vx",
                  "echo vtn $&vtn >> probes.txt",
                  "echo vtn_step $&step >> probes.txt"]
    for prefix, device in cards.values():
        lines.append(f"showmod {_inner(prefix, device)} : toxe epsrox cgdo cgso > card_{prefix}.txt")

    for level in ("low", "high"):
        for device in devices:
            prefix = names[device.name]
            for side in ("d", "s"):
                lines.append(f"alter v{prefix}{side} dc = {_level(device.diffusion(side), level, vdd)}")
        lines.append("op")
        for device in devices:
            prefix = names[device.name]
            for side, name in (("d", "capbd"), ("s", "capbs")):
                lines.append(f"let c = @{_inner(prefix, device)}[{name}]")
                lines.append(f"echo {prefix}_{side}_{level} $&c >> probes.txt")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names, cards


def _level(net, level, vdd):
    """Deck text for a net's level: X and Y charge to VDD - V_TN, others swing the rail."""
    if net in GROUNDS or level == "low":
        return "0"
    if net in (NODE_X, NODE_Y):
        return "$&vx"
    return f"{vdd:g}"


def model_figures(netlist, corner, folder, threshold=True):
    deck, names, cards = model_deck(netlist, corner, threshold)
    folder = Path(folder)
    for stale in [folder / "probes.txt"] + list(folder.glob("card_*.txt")):
        stale.unlink(missing_ok=True)
    run_ngspice(folder, deck, "models")
    results = folder / "probes.txt"
    pairs = read_pairs(results)
    wanted = [f"{p}_{s}_{l}" for p in names.values() for s in "ds" for l in ("low", "high")]
    if threshold:
        wanted += ["vtn", "vtn_step"]
    for key in wanted:
        if key not in pairs:
            raise AdiabaticError(f"{results}: no {key}")
    if threshold and pairs["vtn_step"] > CONVERGED:
        raise AdiabaticError(f"{results}: V_TN did not settle (last step {pairs['vtn_step'] * 1e3:.2f} mV)")
    cox, overlap = {}, {}
    for model, (prefix, _) in cards.items():
        card = read_model_card(folder / f"card_{prefix}.txt", ("toxe", "epsrox", "cgdo", "cgso"))
        cox[model] = card["epsrox"] * EPSILON_0 / card["toxe"]
        overlap[model] = (card["cgdo"], card["cgso"])
    junction = {}
    for name, prefix in names.items():
        for side in "ds":
            for level in ("low", "high"):
                junction[(name, side, level)] = pairs[f"{prefix}_{side}_{level}"]
    return ModelFigures(cox, overlap, pairs.get("vtn"), junction)


def gate_instances(netlist, name, phase, out, gate, prefix):
    """Copies of the transmission gate that X (or Y) drives, on the given nodes.

    The other output, which is the PMOS gate, is tied to ground, as its
    clamp holds it while this output follows PHI.
    """
    output = OUTPUTS[name]
    other = OUTPUTS[NODE_Y if name == NODE_X else NODE_X]
    mapping = {PHASE: phase, output: out, name: gate, other: "0"}
    mapping.update({net: "0" for net in GROUNDS})
    mapping.update({net: "pvdd" for net in SUPPLIES})
    lines = []
    for number, device in enumerate(transmission_gate(netlist, output)):
        nodes = {}
        for side, net in (("d", device.drain), ("g", device.gate), ("s", device.source), ("b", device.bulk)):
            if net not in mapping:
                raise AdiabaticError(f"{netlist.path}: {device.name} on {output} has {net} where the "
                                     f"transmission gate needs {name}, {other} or a supply")
            nodes[side] = mapping[net]
        lines.append(instance(device, f"{prefix}_{number}", nodes))
    return lines


@dataclass
class Drive:
    """How one transmission gate is driven along the ramp of PHI."""
    start: float          # V on the NMOS gate while PHI is low
    slope: float          # its rise per volt of PHI, from equation (1)
    current: float        # A, the load current C_L VDD / T


def gate_deck(netlist, corner, drives):
    """DC sweeps of PHI with each output's ramp current forced through its gate.

    The first sweep draws the current from PHI into the output, the second
    returns it. The NMOS gate follows PHI as equation (1) gives, from
    VDD - V_TN.
    """
    vdd = corner.vdd
    lines = [f"* adiabatic transmission gates of {netlist.cell} at {corner.label}",
             *preamble(corner),
             ".option reltol=1e-4",
             f"vvdd pvdd 0 {vdd:g}",
             "vphase tphase 0 dc 0"]
    probes = []
    for index, name in enumerate(OUTPUTS):
        drive = drives[name]
        lines += gate_instances(netlist, name, "tphase", f"tout{index}", f"tgate{index}", f"t{index}")
        lines.append(f"iload{index} tout{index} 0 dc {drive.current:.6g}")
        lines.append(f"bgate{index} tgate{index} 0 v = {drive.start:.6g} + {drive.slope:.6g} * v(tphase)")
        probes.append(f"v(tout{index})")
    step = vdd / (SWEEP_POINTS - 1)
    sweep = f"dc vphase 0 {vdd + step / 2:.6g} {step:.6g}"
    lines += [".control", "set wr_singlescale", sweep, f"wrdata rise.txt {' '.join(probes)}"]
    for index, name in enumerate(OUTPUTS):
        lines.append(f"alter iload{index} dc = {-drives[name].current:.6g}")
    lines += [sweep, f"wrdata fall.txt {' '.join(probes)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_sweep(path, columns):
    """Phase levels and output levels of a sweep written by wrdata."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise AdiabaticError(f"{path}: sweep results missing ({error.strerror})") from None
    rows = []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        if len(words) != columns + 1:
            raise AdiabaticError(f"{path}:{number}: expected {columns + 1} columns, got {len(words)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise AdiabaticError(f"{path}:{number}: a value is not a number") from None
    if len(rows) < 2:
        raise AdiabaticError(f"{path}: fewer than two sweep points")
    return [row[0] for row in rows], [[row[1 + i] for row in rows] for i in range(columns)]


def probe(netlist, corner, period, load, folder):
    """The inputs of the equations for a parsed netlist, from two ngspice runs in folder."""
    for net in (NODE_X, NODE_Y, PHASE) + tuple(INPUTS.values()) + tuple(OUTPUTS.values()):
        netlist.require(net)
    folder = Path(folder)
    models = model_figures(netlist, corner, folder)
    nodes = {name: node(netlist, name, models, load) for name in (NODE_X, NODE_Y)}
    drives = {}
    for name, n in nodes.items():
        boost = bootstrap(n.gate, n.diffusion_1, n.diffusion_2, n.wiring + n.other_gates, corner.vdd)
        drives[name] = Drive(corner.vdd - models.vtn, boost / corner.vdd, n.load * corner.vdd / (period / 8))

    rise, fall = folder / "rise.txt", folder / "fall.txt"
    for stale in (rise, fall):
        stale.unlink(missing_ok=True)
    run_ngspice(folder, gate_deck(netlist, corner, drives), "gates")
    levels, rising = read_sweep(rise, len(OUTPUTS))
    fall_levels, falling = read_sweep(fall, len(OUTPUTS))
    if fall_levels != levels:
        raise AdiabaticError(f"{fall}: phase levels differ from {rise}")
    resistance, drops = {}, []
    for index, name in enumerate(OUTPUTS):
        up = mean_drop(levels, rising[index], +1, rise)
        down = mean_drop(levels, falling[index], -1, fall)
        resistance[name] = gate_resistance(up, down, drives[name].current)
        drops += [level - out for level, out in zip(levels, rising[index])]
        drops += [out - level for level, out in zip(levels, falling[index])]
    return Inputs(corner.vdd, models.vtn, nodes, resistance, max(drops))


# ==================================================================
# Figures
# ==================================================================

def figures(netlist, cell, corner, *, period=stimulus.PERIOD, pattern=stimulus.PATTERN, load=stimulus.LOAD,
            previous=None, folder=None):
    """Equations (1) to (3) of one cell at one corner, with their inputs."""
    parsed = read_netlist(netlist, cell)
    charges(pattern, previous)
    if folder is None:
        with tempfile.TemporaryDirectory(prefix="adiabatic_") as scratch:
            inputs = probe(parsed, corner, period, load, scratch)
    else:
        inputs = probe(parsed, corner, period, load, folder)
    return equations(inputs, period, pattern, previous)


# ==================================================================
# Command line
# ==================================================================

DRIVES  = ("lowtide__cpal_buf_1", "lowtide__cpal_buf_2")
PRINTED = ("boost_eq1_mv", "energy_eq2_fj", "vtn_v", "c_gate_ff", "c_d1_ff", "c_d2_ff", "c_wiring_ff",
           "c_other_ff", "c_x_ff", "c_y_ff", "c_out_ff", "c_outb_ff", "r_out_kohm", "r_outb_kohm",
           "drop_max_v", "e_x_fj", "e_y_fj", "e_out_fj", "e_outb_fj")


def drive(cell):
    """buf_1 for lowtide__cpal_buf_1."""
    return cell.split("__", 1)[-1].removeprefix("cpal_")


def figure_name(key, cell):
    """boost_eq1_mv of lowtide__cpal_buf_1 is boost_eq1_buf_1_mv."""
    stem, _, unit = key.rpartition("_")
    return f"{stem}_{drive(cell)}_{unit}"


def _setting(name, given, required=True):
    if given is not None:
        return given
    found = os.environ.get(f"SIGNOFF_{name.upper()}")
    if found is None and required:
        raise AdiabaticError(f"no --{name} given and SIGNOFF_{name.upper()} is not set")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lowtide.benches.adiabatic")
    parser.add_argument("--cell", action="append", help=f"repeatable (default: {', '.join(DRIVES)})")
    parser.add_argument("--netlist", help="default: $SIGNOFF_NETLIST, else build/extracted/CELL.spice")
    parser.add_argument("--header", help="models and temperature (default: $SIGNOFF_HEADER, else the kit's "
                                         "library at --process and --temp)")
    parser.add_argument("--process")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--period", type=float, default=stimulus.PERIOD, help="s")
    parser.add_argument("--load", type=float, default=stimulus.LOAD, help="F on each output")
    parser.add_argument("--runs", help="folder for the probe decks (default: $SIGNOFF_DIR, else a temporary one)")
    args = parser.parse_args(argv)
    cells = args.cell or list(DRIVES)
    try:
        header = _setting("header", args.header, required=False)
        process = _setting("process", args.process, required=header is None)
        temp = _setting("temp", args.temp, required=header is None)
        corner = Corner(process, float(_setting("vdd", args.vdd)), float(temp) if temp is not None else math.nan,
                        header)
        netlist = _setting("netlist", args.netlist, required=False)
        runs = _setting("dir", args.runs, required=False)
        results = {}
        for cell in cells:
            path = netlist if netlist is not None else Path("build") / "extracted" / f"{cell}.spice"
            folder = Path(runs) / f"adiabatic_{drive(cell)}" if runs is not None else None
            results[cell] = figures(path, cell, corner, period=args.period, load=args.load,
                                    previous=stimulus.FLUSH[-1], folder=folder)
    except AdiabaticError as error:
        print(f"lowtide.benches.adiabatic: error: {error}", file=sys.stderr)
        return 2
    for cell, result in results.items():
        for key in PRINTED:
            print(f"{figure_name(key, cell)} = {result[key]:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
