# ------------------------------------------------------------------
# characterise.py : ngspice characterisation of lowtide cells
# ------------------------------------------------------------------
"""python -m lowtide.views.characterise writes one Liberty file per corner from build/extracted."""

import argparse
import os
import sys
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from lowtide.layout import cells as registry
from lowtide.views import liberty, measure, ngspice, spice
from lowtide.layout import template as row

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "lowtide.limits.toml"
GENERATOR = "lowtide.views.characterise (lowtide/views/characterise.py)"
SUPPLIES = ("VPWR", "VPB", "VGND", "VNB")

# ==================================================================
# Grids and timing of the stimulus
# ==================================================================

STATIC_SLEWS = [0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5]            # ns
STATIC_LOADS = [0.0005, 0.0013, 0.0036, 0.0095, 0.0254, 0.0679, 0.1813]  # pF
PHASE_SLEWS = [0.15, 0.3, 0.5, 0.75, 1.0, 1.4, 1.8]                      # ns, 20-80% of PHI
PHASE_LOADS = [0.0005, 0.001, 0.002, 0.003, 0.005, 0.008, 0.012]        # pF

SETTLE = 4e-9             # s, quiet time around each edge
SETTLE_PER_PF = 150e-9    # s of extra settling per pF of the largest load (12 fF: 1.8 ns)
PERIOD = 10e-9            # s, the plan's nominal period (architecture, section 7)
STATE_EDGE = 0.08e-9      # s, the fast PHI rise before a measured fall
CAP_POINT = (3, 3)        # grid point at which pin capacitance is taken


class CharacteriseError(Exception):
    pass


# ==================================================================
# Corners, models and netlists
# ==================================================================

def corners(limits=LIMITS):
    try:
        data = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharacteriseError(f"{limits}: {error}") from None
    try:
        found = [liberty.Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
                 for entry in data.get("corner", [])]
    except KeyError as error:
        raise CharacteriseError(f"{limits}: a [[corner]] has no {error.args[0]}") from None
    except (TypeError, ValueError) as error:
        raise CharacteriseError(f"{limits}: a [[corner]] value is not understood: {error}") from None
    if not found:
        raise CharacteriseError(f"{limits}: no [[corner]]")
    for corner in found:
        try:
            corner.label
        except ValueError as error:
            raise CharacteriseError(f"{limits}: {error}") from None
    return found


def device_models(process):
    """Deck lines that load the kit's section for process."""
    try:
        return ngspice.models(process)
    except ngspice.NgspiceError as error:
        raise CharacteriseError(error.args[0]) from None


def subckt_ports(netlist, cell):
    path = Path(netlist)
    if not path.is_file():
        raise CharacteriseError(f"{path}: no extracted netlist for {cell} (run signoff extract)")
    try:
        return spice.read_subckt(path, cell).ports
    except spice.SpiceError as error:
        raise CharacteriseError(error.args[0]) from None


# ==================================================================
# Decks
# ==================================================================

@dataclass
class Job:
    cell: str
    name: str
    corner: liberty.Corner
    netlist: str
    folder: str
    arc: object = None
    slews: list = field(default_factory=list)
    loads: list = field(default_factory=list)


def _pwl(points):
    return " ".join(f"{t:.9g} {v:.6g}" for t, v in points)


def static_times(slew, load):
    """Input ramp, its two edges and the stop time, in s, for a static arc."""
    ramp = measure.full_ramp(slew * 1e-9)
    settle = SETTLE + SETTLE_PER_PF * load + 4 * slew * 1e-9
    first = SETTLE
    second = first + ramp + settle
    stop = second + ramp + settle
    return ramp, first, second, stop


def phase_times(slew, load):
    """PHI ramp, release of the state input, the measured edges and stop time, in s.

    Each edge of PHI has a run of its own, at the plan's operating point
    (architecture, section 7): trapezoids of period PERIOD with ramps and
    flat tops of PERIOD / 8. The cell first evaluates the other value: the
    opposite input pulses from power-up and a PHI pulse follows. Then the
    state input pulses and falls PERIOD / 8 before the measured edge. The
    falling edge follows a fast rising one and a flat top lengthened for
    heavy loads.
    """
    ramp = measure.full_ramp(slew * 1e-9)
    eighth = PERIOD / 8
    stretch = SETTLE_PER_PF * load
    release = PERIOD + stretch + 2 * eighth
    rise = release + 2 * eighth
    fall = rise + STATE_EDGE + eighth + stretch
    settle = SETTLE + stretch
    return ramp, release, rise, fall, rise + ramp + settle, fall + ramp + settle


def trapezoid(start, vdd, high):
    """A pulse that rises from start over PERIOD / 8 and falls after a flat top of high."""
    eighth = PERIOD / 8
    return [(start, 0), (start + eighth, vdd), (start + eighth + high, vdd), (start + 2 * eighth + high, 0)]


def _header(job, models, ports):
    corner = job.corner
    lines = [
        f"* {job.cell} {job.name} at {corner.name}, {corner.vdd:g} V, {corner.temp:g} C",
        *models,
        f'.include "{Path(job.netlist).resolve()}"',
        f".temp {corner.temp:g}",
        ".option method=gear reltol=1e-4",
        f"xdut {' '.join(port.lower() for port in ports)} {job.cell}",
    ]
    for supply in SUPPLIES:
        if supply in ports:
            level = corner.vdd if supply in ("VPWR", "VPB") else 0
            lines.append(f"v{supply.lower()} {supply.lower()} 0 {level:g}")
    return lines


def leakage_sources(ports, model):
    return [f"v{p.lower()}" for p in ports if p in SUPPLIES] + [f"v{p.lower()}" for p in model.inputs]


def leakage_deck(job, models, ports, model):
    vdd = job.corner.vdd
    lines = _header(job, models, ports)
    for port in model.inputs:
        lines.append(f"v{port.lower()} {port.lower()} 0 dc 0")
    sources = leakage_sources(ports, model)
    lines.append(".control")
    for number, (_, high) in enumerate(model.leakage):
        for port in model.inputs:
            lines.append(f"alter v{port.lower()} dc = {vdd if port in high else 0:g}")
        lines.append("op")
        lines.append(f"echo state {number} > state_{number}.txt")
        for source in sources:
            lines.append(f"echo {source} $&{source}#branch >> state_{number}.txt")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def arc_deck(job, models, ports, model):
    """One deck that sweeps the whole grid of one arc inside its .control block."""
    arc, vdd = job.arc, job.corner.vdd
    lines = _header(job, models, ports)
    others = [port for port in model.inputs if port != arc.related]
    for port in others:
        lines.append(f"v{port.lower()} {port.lower()} 0 pwl(0 0 1 0)")
    lines.append(f"v{arc.related.lower()} {arc.related.lower()} 0 pwl(0 0 1 0)")
    for port in model.outputs:
        lines.append(f"cload_{port.lower()} {port.lower()} 0 1f")
    for node in model.start:
        lines.append(f".ic v({node}) = 0")
    lines += [".control", "set wr_singlescale", "let point = 0"]
    for slew in job.slews:
        if arc.kind == "static":
            ramp, first, second, stop = static_times(slew, job.loads[-1])
            stimulus = [(0, 0), (first, 0), (first + ramp, vdd), (second, vdd), (second + ramp, 0), (stop, 0)]
            runs = [(stimulus, stop)]
        else:
            ramp, release, rise, fall, rise_stop, fall_stop = phase_times(slew, job.loads[-1])
            # in the period before, the opposite input and a PHI pulse; then the state input
            eighth, stretch = PERIOD / 8, SETTLE_PER_PF * job.loads[-1]
            state = [(0, 0)] + trapezoid(release - 2 * eighth, vdd, eighth) + [(fall_stop, 0)]
            lines.append(f"alter @v{arc.state.lower()}[pwl] = [ {_pwl(state)} ]")
            other = trapezoid(0, vdd, eighth) + [(fall_stop, 0)]
            lines.append(f"alter @v{arc.opposite.lower()}[pwl] = [ {_pwl(other)} ]")
            pulse = [(0, 0)] + trapezoid(PERIOD / 2, vdd, eighth + stretch)
            rising = pulse + [(rise, 0), (rise + ramp, vdd), (rise_stop, vdd)]
            falling = pulse + [(rise, 0), (rise + STATE_EDGE, vdd), (fall, vdd), (fall + ramp, 0), (fall_stop, 0)]
            runs = [(rising, rise_stop), (falling, fall_stop)]
        step = min(ramp / 20, 10e-12)
        for stimulus, stop in runs:
            lines.append(f"alter @v{arc.related.lower()}[pwl] = [ {_pwl(stimulus)} ]")
            lines.append("foreach load " + " ".join(f"{load * 1e-12:.6g}" for load in job.loads))
            for port in model.outputs:
                lines.append(f"  alter cload_{port.lower()} = $load")
            lines.append(f"  tran {step:.4g} {stop:.9g} 0 {step:.4g}")
            lines.append(f"  wrdata point_$&point {' '.join(probes(model, ports, arc))}")
            lines.append("  let point = point + 1")
            lines.append("end")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def probes(model, ports, arc):
    names = [f"v({arc.related.lower()})", f"v({arc.output.lower()})", f"i(v{arc.related.lower()})"]
    names += [f"i(v{port.lower()})" for port in model.inputs if port != arc.related]
    names += [f"i(v{supply.lower()})" for supply in SUPPLIES if supply in ports]
    return names


def run_ngspice(folder, deck):
    folder = Path(folder)
    for stale in list(folder.glob("point_*")) + list(folder.glob("state_*")):
        stale.unlink()
    try:
        return ngspice.run(folder, deck)
    except ngspice.NgspiceError as error:
        raise CharacteriseError(error.args[0]) from None


# ==================================================================
# Measurements
# ==================================================================

def measure_static(job, columns):
    """Delays, transitions, supply energy and input charge of one static grid point."""
    arc, vdd = job.arc, job.corner.vdd
    t = columns["time"]
    stimulus, response = columns[f"v({arc.related.lower()})"], columns[f"v({arc.output.lower()})"]
    inverting = arc.sense == "negative_unate"
    slew = job.current_slew
    ramp, first, second, stop = static_times(slew, job.loads[-1])
    out_first_rising = not inverting
    result = {}
    for edge, start, in_rising, out_rising in (("first", first, True, out_first_rising),
                                               ("second", second, False, not out_first_rising)):
        key = "rise" if out_rising else "fall"
        result[f"cell_{key}"] = measure.delay(t, stimulus, response, vdd, in_rising, out_rising, start) * 1e9
        result[f"{key}_transition"] = measure.transition(t, response, vdd, out_rising, start) * 1e9
        end = second if edge == "first" else stop
        supply = sum(measure.energy(t, columns["v_supply"][name], columns[f"i(v{name.lower()})"], start, end)
                     for name in columns["v_supply"])
        result[f"energy_{key}"] = supply
        result[f"charge_{'rise' if in_rising else 'fall'}"] = measure.charge(
            t, columns[f"i(v{arc.related.lower()})"], start, end)
    return result


def measure_phase(job, rise_columns, fall_columns):
    """Delays, transitions and energies of one phase-arc grid point from its two runs."""
    arc, vdd = job.arc, job.corner.vdd
    ramp, release, rise, fall, rise_stop, fall_stop = phase_times(job.current_slew, job.loads[-1])
    result = {}
    for key, columns, rising, edge, stop in (("rise", rise_columns, True, rise, rise_stop),
                                             ("fall", fall_columns, False, fall, fall_stop)):
        t = columns["time"]
        phase, response = columns[f"v({arc.related.lower()})"], columns[f"v({arc.output.lower()})"]
        result[f"cell_{key}"] = measure.delay(t, phase, response, vdd, rising, rising, edge) * 1e9
        result[f"{key}_transition"] = measure.transition(t, response, vdd, rising, edge) * 1e9
        result[f"energy_{key}"] = sum(
            measure.energy(t, columns["v_supply"][name], columns[f"i(v{name.lower()})"], edge, stop)
            for name in columns["v_supply"])
        if rising:
            current = columns[f"i(v{arc.related.lower()})"]
            result["phase_charge"] = measure.charge(t, current, edge, stop)
            result["state_charge"] = -measure.charge(t, columns[f"i(v{arc.state.lower()})"], release, rise)
            result["load_voltage"] = float(response[-1])
    return result


def run_arc(job):
    model = registry.model(job.cell)
    ports = subckt_ports(job.netlist, job.cell)
    run_ngspice(job.folder, arc_deck(job, device_models(job.corner.process), ports, model))
    names = probes(model, ports, job.arc)
    supplies = {name: (job.corner.vdd if name in ("VPWR", "VPB") else 0.0) for name in SUPPLIES if name in ports}
    grid = {}
    point = 0
    runs = 1 if job.arc.kind == "static" else 2
    for i, slew in enumerate(job.slews):
        job.current_slew = slew
        sets = []
        for _ in range(runs):
            sets.append([])
            for j, load in enumerate(job.loads):
                path = Path(job.folder) / f"point_{point}"
                try:
                    columns = measure.read_wrdata(path, names)
                except measure.MeasureError as error:
                    raise CharacteriseError(f"{path}: {error}") from None
                columns["v_supply"] = {name: columns["time"] * 0 + level for name, level in supplies.items()}
                columns["path"] = path
                sets[-1].append(columns)
                point += 1
        for j, load in enumerate(job.loads):
            try:
                if job.arc.kind == "static":
                    values = measure_static(job, sets[0][j])
                else:
                    values = measure_phase(job, sets[0][j], sets[1][j])
            except measure.MeasureError as error:
                paths = " or ".join(str(runs_[j]["path"]) for runs_ in sets)
                raise CharacteriseError(f"{paths}: {error}") from None
            values["load"] = load
            grid[(i, j)] = values
    return job, grid


def read_state(path, number, levels):
    """Power in nW of one operating point; each source in levels exactly once."""
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"{path}: no operating point written")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or lines[0].split() != ["state", str(number)]:
        raise CharacteriseError(f"{path}: first line is not 'state {number}'")
    currents = {}
    for line in lines[1:]:
        words = line.split()
        if len(words) != 2:
            raise CharacteriseError(f"{path}: line not understood: {line}")
        source, value = words
        if source not in levels:
            raise CharacteriseError(f"{path}: unknown source {source}")
        if source in currents:
            raise CharacteriseError(f"{path}: source {source} given twice")
        try:
            currents[source] = float(value)
        except ValueError:
            raise CharacteriseError(f"{path}: current not a number: {line}") from None
    missing = [source for source in levels if source not in currents]
    if missing:
        raise CharacteriseError(f"{path}: no current for {', '.join(missing)}")
    return sum(-levels[source] * current for source, current in currents.items()) * 1e9


def run_leakage(job):
    model = registry.model(job.cell)
    ports = subckt_ports(job.netlist, job.cell)
    run_ngspice(job.folder, leakage_deck(job, device_models(job.corner.process), ports, model))
    vdd = job.corner.vdd
    states = []
    for number, (when, high) in enumerate(model.leakage):
        levels = {}
        for source in leakage_sources(ports, model):
            port = next(p for p in ports + model.inputs if f"v{p.lower()}" == source)
            levels[source] = vdd if port in ("VPWR", "VPB") or port in high else 0.0
        states.append((when, read_state(Path(job.folder) / f"state_{number}.txt", number, levels)))
    return job, states


def run(job):
    return run_leakage(job) if job.arc is None else run_arc(job)


# ==================================================================
# Liberty
# ==================================================================

def _table(grid, job, key, scale=1.0, shift=None):
    values = [[grid[(i, j)][key] * scale - (shift(i, j) if shift else 0.0)
               for j in range(len(job.loads))] for i in range(len(job.slews))]
    return liberty.Table(list(job.slews), list(job.loads), values)


def cell_view(cell, area, corner, arcs, leakage):
    model = registry.model(cell)
    pins = []
    vdd = corner.vdd
    for name in model.inputs:
        pins.append(liberty.Pin(name, "input"))
    outputs = {name: liberty.Pin(name, "output", function=function) for name, function in model.outputs.items()}
    for job, grid in arcs:
        arc = job.arc
        center = grid[CAP_POINT]
        timing = liberty.Arc(arc.related, arc.sense,
                             _table(grid, job, "cell_rise"), _table(grid, job, "cell_fall"),
                             _table(grid, job, "rise_transition"), _table(grid, job, "fall_transition"),
                             when=arc.when)
        outputs[arc.output].arcs.append(timing)
        outputs[arc.output].max_capacitance = job.loads[-1]
        if arc.kind == "static":
            swing = vdd * vdd
            rise = _table(grid, job, "energy_rise", 1e12, lambda i, j: job.loads[j] * swing)
            related = next(pin for pin in pins if pin.name == arc.related)
            related.rise_capacitance = center["charge_rise"] / vdd * 1e12
            related.fall_capacitance = -center["charge_fall"] / vdd * 1e12
            related.capacitance = (related.rise_capacitance + related.fall_capacitance) / 2
        else:
            rise = _table(grid, job, "energy_rise", 1e12)
            state = next(pin for pin in pins if pin.name == arc.state)
            state.capacitance = center["state_charge"] / vdd * 1e12
            phase = next(pin for pin in pins if pin.name == arc.related)
            lightest = grid[(CAP_POINT[0], 0)]
            own = (lightest["phase_charge"] - job.loads[0] * 1e-12 * lightest["load_voltage"]) / vdd * 1e12
            phase.capacitance = max(phase.capacitance or 0.0, own)
        fall = _table(grid, job, "energy_fall", 1e12)
        outputs[arc.output].power.append(liberty.Power(arc.related, rise, fall, when=arc.when))
    pins += list(outputs.values())
    for pin in pins:
        if pin.direction == "input" and pin.capacitance is None:
            raise CharacteriseError(f"{cell}: no capacitance measured for input {pin.name}")
    return liberty.Cell(cell, area, model.pg_pins, pins=pins, leakage=leakage, latch=model.latch)


def library_name(corner):
    return f"lowtide__{corner.label}"


# ==================================================================
# Command
# ==================================================================

def plan(cells, netlists, out):
    jobs = []
    for corner in corners():
        for cell in cells:
            try:
                model = registry.model(cell)
            except registry.UnknownCell as error:
                raise CharacteriseError(error.args[0]) from None
            netlist = str(Path(netlists) / f"{cell}.spice")
            if model.arcs or model.leakage:
                subckt_ports(netlist, cell)
            for arc in model.arcs:
                slews, loads = (STATIC_SLEWS, STATIC_LOADS) if arc.kind == "static" else (PHASE_SLEWS, PHASE_LOADS)
                folder = Path(out) / corner.name / cell / f"{arc.related}-{arc.output}"
                jobs.append(Job(cell, f"{arc.related}-{arc.output}", corner, netlist, str(folder), arc, slews, loads))
            if model.leakage:
                folder = Path(out) / corner.name / cell / "leakage"
                jobs.append(Job(cell, "leakage", corner, netlist, str(folder)))
    return jobs


def characterise(cells, areas, netlists, out, workers=None):
    jobs = plan(cells, netlists, out)
    workers = workers or os.cpu_count() or 1
    with ProcessPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(run, jobs))
    libraries = []
    for corner in corners():
        views = []
        for cell in cells:
            arcs = [(job, grid) for job, grid in results
                    if job.corner.name == corner.name and job.cell == cell and job.arc is not None]
            leakage = next((states for job, states in results
                            if job.corner.name == corner.name and job.cell == cell and job.arc is None), [])
            views.append(cell_view(cell, areas[cell], corner, arcs, leakage))
        libraries.append(liberty.Library(library_name(corner), corner, views, GENERATOR))
    return libraries


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lowtide.views.characterise")
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--netlists", default=str(ROOT / "build" / "extracted"))
    parser.add_argument("--runs", default=str(ROOT / "build" / "char"))
    parser.add_argument("--out", default=str(ROOT / "build" / "lib"))
    parser.add_argument("--workers", type=int, default=None)
    args = parser.parse_args(argv)
    cells = args.cells or registry.NAMES
    start = time.monotonic()
    try:
        areas = {cell: registry.generate(cell).width * row.ROW_HEIGHT / 1e6 for cell in cells}
        libraries = characterise(cells, areas, args.netlists, args.runs, args.workers)
    except (CharacteriseError, registry.UnknownCell) as error:
        print(f"lowtide.views.characterise: error: {error.args[0]}", file=sys.stderr)
        return 2
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for library in libraries:
        path = out / f"{library.name}.lib"
        partial = path.with_name(path.name + ".part")
        partial.write_text(liberty.write(library))
        partial.replace(path)
        print(f"wrote {path}")
    print(f"characterisation took {time.monotonic() - start:.0f} s on {args.workers or os.cpu_count()} workers")
    return 0


if __name__ == "__main__":
    sys.exit(main())
