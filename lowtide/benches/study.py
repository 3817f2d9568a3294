# ------------------------------------------------------------------
# study.py : CPAL buffer sizing study on the chain bench
# ------------------------------------------------------------------
"""python -m lowtide.benches.study VARIANTS.toml --out DIR [-j N] draws, simulates and tabulates buffer sizes."""

import argparse
import csv
import dataclasses
import io
import json
import math
import re
import shutil
import subprocess
import sys
import tarfile
import tomllib
import traceback
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from lowtide.benches import chain
from lowtide.layout import build, gds, lef
from lowtide.layout import cells as library
from lowtide.layout import template as row
from lowtide.layout.cells import cpal_buf

ROOT      = Path(__file__).resolve().parents[2]
CONFIG    = "signoff/lowtide.toml"
GENERATOR = "lowtide.benches.study"
CORNERS   = ("tt", "ss")
MARK      = "variant.json"    # written first into every variant folder, so that a rerun may empty it
SOURCE    = "_source"         # the tree that every variant copies; no variant name starts with '_'

# drives as the chain bench names them, and their cells
DRIVES = {drive: f"lowtide__cpal_{drive}" for drive in chain.DRIVES}

CHAIN    = "chain"
CONSTANT = {"buf_1": "chain_oxide_constant", "buf_2": "chain_oxide_constant_2"}
GROUPS   = {"chain": [CHAIN], "constant": list(CONSTANT.values())}   # one signoff sim each, finalists run both

FIGURES = ("swing_pct", "low_pct", "lag_min_deg", "lag_max_deg", "errors", "recovery_periods",
           "oxide_max_v", "energy_fj", "energy_buf_1_fj", "energy_buf_2_fj")
SPREAD  = "delay_spread_ps"
CONSTANT_FIGURES = ("oxide_max_v", "settled_v", "peak_v")

NAME          = re.compile(r"[A-Za-z0-9][A-Za-z0-9_-]*")
VARIANT_KEYS  = ("name", *DRIVES, "finalist")

# signoff sim prints a line "BENCH POINT: SUMMARY" for each run, whose
# summary is name=value words unless the run failed
RUN_LINE = re.compile(r"(\S+) ([^:]+): (.*)")
SUMMARY  = re.compile(r"\w+=[^,]+(, \w+=[^,]+)*( and \d+ more)?")


class StudyError(Exception):
    pass


# ==================================================================
# Variants file
# ==================================================================

@dataclass(frozen=True)
class Variant:
    name: str
    sizes: dict                 # drive to cpal_buf.Sizes
    finalist: bool = False

    @property
    def groups(self):
        return ["chain", "constant"] if self.finalist else ["chain"]


def size_fields():
    return [item.name for item in dataclasses.fields(cpal_buf.Sizes)]


def read_sizes(where, table):
    """One drive's Sizes, checked by the generator's own record."""
    names = size_fields()
    if not isinstance(table, dict):
        raise StudyError(f"{where}: the sizes are a table of {', '.join(names)}, not {table!r}")
    if unknown := sorted(set(table) - set(names)):
        raise StudyError(f"{where}: unknown field {', '.join(unknown)}; the sizes are {', '.join(names)}")
    if missing := [name for name in names if name not in table]:
        raise StudyError(f"{where}: no {', '.join(missing)}")
    try:
        return cpal_buf.Sizes(**{name: table[name] for name in names})
    except ValueError as error:
        raise StudyError(f"{where}: {error}") from None


def read_variant(path, number, entry):
    if not isinstance(entry, dict):
        raise StudyError(f"{path}: variant {number} is not a table")
    name = entry.get("name")
    if not isinstance(name, str) or not NAME.fullmatch(name):
        raise StudyError(f"{path}: variant {number}: the name must be letters, digits, '_' and '-', not {name!r}")
    where = f"{path}: variant {name}"
    if unknown := sorted(set(entry) - set(VARIANT_KEYS)):
        raise StudyError(f"{where}: unknown field {', '.join(unknown)}; the fields are {', '.join(VARIANT_KEYS)}")
    finalist = entry.get("finalist", False)
    if not isinstance(finalist, bool):
        raise StudyError(f"{where}: finalist is true or false, not {finalist!r}")
    if missing := [drive for drive in DRIVES if drive not in entry]:
        raise StudyError(f"{where}: no sizes for {', '.join(missing)}")
    sizes = {drive: read_sizes(f"{where}, {drive}", entry[drive]) for drive in DRIVES}
    return Variant(name, sizes, finalist)


def read_variants(path):
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path}: no variants file")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise StudyError(f"{path}: {error}") from None
    if unknown := sorted(set(data) - {"variant"}):
        raise StudyError(f"{path}: unknown key {', '.join(unknown)}; the file holds [[variant]] entries only")
    entries = data.get("variant")
    if not isinstance(entries, list) or not entries:
        raise StudyError(f"{path}: no [[variant]] entry")
    variants = [read_variant(path, number, entry) for number, entry in enumerate(entries, 1)]
    names = [variant.name for variant in variants]
    if twice := sorted({name for name in names if names.count(name) > 1}):
        raise StudyError(f"{path}: variant {', '.join(twice)} is listed twice")
    return variants


# ==================================================================
# Specification rows
# ==================================================================

def read_spec(root=ROOT, config=CONFIG):
    """The [[spec]] rows of the sign-off configuration and of every file that it includes."""
    rows, queue, seen = [], [config], set()
    while queue:
        name = queue.pop(0)
        if name in seen:
            continue
        seen.add(name)
        path = Path(root) / name
        if not path.is_file():
            raise StudyError(f"{path}: no such configuration")
        try:
            data = tomllib.loads(path.read_text())
        except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
            raise StudyError(f"{path}: {error}") from None
        include = data.get("include", [])
        queue += [include] if isinstance(include, str) else list(include)
        for entry in data.get("spec", []):
            if not isinstance(entry.get("name"), str) or not isinstance(entry.get("figure"), str):
                raise StudyError(f"{path}: a [[spec]] row without a name or a figure")
            rows.append(entry)
    return rows


def bench_of(entry):
    return entry["figure"].split(".", 1)[0]


def binding(spec, benches):
    """Rows with a limit on a figure of one of the benches."""
    return [entry for entry in spec if bench_of(entry) in benches and not entry.get("stretch")
            and ("min" in entry or "max" in entry)]


def conditions(entry):
    """Runs a row takes at each corner: one for every combination of its at values."""
    return math.prod(len(value) if isinstance(value, list) else 1 for value in entry.get("at", {}).values())


def row_of(spec, figure, plain=True):
    """Name of the one row that reports figure (with no conditions of its own where plain)."""
    found = [entry["name"] for entry in spec if entry["figure"] == figure and not (plain and entry.get("at"))]
    if len(found) != 1:
        raise StudyError(f"{CONFIG}: {len(found)} rows report {figure}{' with no conditions' * plain}, not one")
    return found[0]


def margin(entry, value):
    """Distance inside the row's limits, negative outside, as signoff measures it."""
    sides = [sign * (value - entry[key]) for sign, key in ((1, "min"), (-1, "max")) if key in entry]
    return min(sides, default=0.0)


# ==================================================================
# Values of a signoff sim run
# ==================================================================

@dataclass(frozen=True)
class Values:
    path: Path
    entries: tuple              # (row, where, value); where is the corner, then any conditions

    def at(self, name, corner):
        """Values of a row at a corner, one for each of its conditions."""
        return [value for row_name, where, value in self.entries if row_name == name and where.split()[0] == corner]

    def plain(self, name, corner):
        found = [value for row_name, where, value in self.entries if row_name == name and where == corner]
        if len(found) > 1:
            raise StudyError(f"{self.path}: {len(found)} values of {name} at {corner}")
        return found[0] if found else None


def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path}: no values file")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0][:3] != ["row", "where", "value"]:
        raise StudyError(f"{path}: the first line is not the header row,where,value")
    entries = []
    for number, line in enumerate(lines[1:], 2):
        if not line:
            continue
        if len(line) < 3 or not line[0] or not line[1].split():
            raise StudyError(f"{path}:{number}: line not understood: {','.join(line)}")
        try:
            value = float(line[2])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise StudyError(f"{path}:{number}: {line[2]!r} is not a number")
        entries.append((line[0], line[1], value))
    return Values(path, tuple(entries))


def misses(values, spec, benches, corners=CORNERS):
    """Binding rows of the benches that the values miss or leave unmeasured, one line for each corner."""
    found = []
    for entry in binding(spec, benches):
        for corner in corners:
            numbers = values.at(entry["name"], corner)
            if len(numbers) < conditions(entry):
                found.append(f"{entry['name']} at {corner}: not measured")
                continue
            worst = min(numbers, key=lambda number: margin(entry, number))
            if margin(entry, worst) < 0:
                found.append(f"{entry['name']} at {corner}: {worst:.4g}")
    return found


def run_faults(text, benches):
    """Runs of the benches that signoff sim reports as failed, and benches of which it reports no run."""
    faults, reported = [], set()
    for line in text.splitlines():
        match = RUN_LINE.fullmatch(line.strip())
        if not match or match[1] not in benches:
            continue
        reported.add(match[1])
        if not SUMMARY.fullmatch(match[3]):
            faults.append(line.strip())
    return faults + [f"no run of {bench} was reported" for bench in benches if bench not in reported]


# ==================================================================
# Phase delay spread
# ==================================================================

def delay_spread_ps(bits):
    """Greatest minus least delay of a judged output behind its own phase."""
    found = [bit.delay for bit in bits if bit.delay is not None]
    if not found:
        raise StudyError("no judged output passes its midpoint, so there is no phase delay to spread")
    return 1e12 * (max(found) - min(found))


def waveform_spread_ps(path, run=chain.RUN, stages=chain.STAGES):
    try:
        columns = chain.read_waveforms(path, chain.rail_columns(stages))
        bits, _ = chain.judge(columns, run, stages)
    except chain.ChainError as error:
        raise StudyError(error.args[0]) from None
    return delay_spread_ps(bits)


# ==================================================================
# Variant trees
# ==================================================================

@dataclass
class Outcome:
    variant: Variant
    folder: Path
    sites: dict = field(default_factory=dict)
    figures: dict = field(default_factory=dict)     # column to number, None where not measured
    misses: list = field(default_factory=list)
    notes: list = field(default_factory=list)
    failure: str = ""
    log: Path = None

    @property
    def mark(self):
        return "failed" if self.failure else "missed" if self.misses else "pass"

    def fail(self, text, log):
        self.failure, self.log = text, log


def clear(folder):
    """Empty a variant folder of an earlier run; refuse one that the study did not write."""
    if not folder.exists():
        return
    if (folder / MARK).is_file():
        shutil.rmtree(folder)
    elif any(folder.iterdir()):
        raise StudyError(f"{folder} holds files that the study did not write; give another --out")


def export_source(out, root=ROOT):
    """The project's tracked files at HEAD, once for every variant; the commit, marked where the generator differs.

    A copy of the working tree would take in half-made edits of the benches,
    so the trees hold the last commit, while the cells are drawn by the
    generator as it stands in the working tree.
    """
    source, record = out / SOURCE, out / f"{SOURCE}.json"
    if source.exists():
        if not record.is_file():
            raise StudyError(f"{source} holds files that the study did not write; give another --out")
        shutil.rmtree(source)
    commit = git(root, "rev-parse", "HEAD").decode().strip()
    changed = git(root, "status", "--porcelain", "--", "lowtide/layout").decode().split("\n")
    label = commit[:12] + " (generator with uncommitted changes)" * any(changed)
    record.write_text(json.dumps({"generator": GENERATOR, "commit": commit, "label": label}, indent=2) + "\n")
    with tarfile.open(fileobj=io.BytesIO(git(root, "archive", "--format=tar", "HEAD"))) as archive:
        archive.extractall(source, filter="data")
    return source, label


def git(root, *words):
    done = subprocess.run(["git", "-C", str(root), *words], capture_output=True)
    if done.returncode:
        raise StudyError(f"{root}: git {words[0]} failed: {done.stderr.decode(errors='replace').strip()}")
    return done.stdout


def draw(variant, tree):
    """Every cell into the tree's build, the CPAL buffers at the variant's sizes; the sites of each drive."""
    others = [name for name in library.NAMES if name not in DRIVES.values()]
    build.build(others, tree / "build", tree)
    sites = {}
    for drive, name in DRIVES.items():
        sizes = variant.sizes[drive]
        layout = cpal_buf.generate(name, sizes)
        schematic = tree / "cells" / f"{name}.spice"
        schematic.write_text(f"* generated by {GENERATOR} for variant {variant.name}; do not edit\n"
                             + cpal_buf.schematic(name, sizes))
        ports = sorted(build.schematic_ports(schematic, name))
        pins = sorted({pin.net for pin in layout.pins})
        if ports != pins:
            raise StudyError(f"{schematic}: ports {' '.join(ports)} differ from the layout's pins {' '.join(pins)}")
        gds.write(layout, tree / "build" / "gds" / f"{name}.gds")
        lef.write(lef.cell_lef(layout, GENERATOR), tree / "build" / "lef" / f"{name}.lef")
        sites[drive] = row.sites_of(layout.width)
    return sites


def plain_chain_rows(config):
    """Drop the reported-only chain rows that set their own conditions.

    The stranded-OUTb, coupling and 10 MHz rows would add eight runs a
    variant, and the study tabulates only the plain run. Binding rows with
    conditions (the loaded chain at 25 and 100 C) stay, so that a variant's
    mark covers every binding row of the chain.
    """
    blocks = re.split(r"(?m)^(?=\[\[)", Path(config).read_text())
    kept = []
    for block in blocks:
        if block.startswith("[[spec]]"):
            entry = tomllib.loads(block.replace("[[spec]]", "", 1))
            if entry.get("figure", "").startswith(f"{CHAIN}.") and "at" in entry and entry.get("stretch"):
                continue
        kept.append(block)
    Path(config).write_text("".join(kept))


def prepare(variant, out, source, root=ROOT):
    folder = out / variant.name
    clear(folder)
    folder.mkdir(parents=True)
    record = {"generator": GENERATOR, "variant": variant.name, "finalist": variant.finalist,
              **{drive: dataclasses.asdict(sizes) for drive, sizes in variant.sizes.items()}}
    (folder / MARK).write_text(json.dumps(record, indent=2) + "\n")
    outcome = Outcome(variant, folder)
    log = folder / "draw.log"
    # a generator that throws fails its variant alone, with the traceback in its log
    try:
        shutil.copytree(source, folder / "tree", symlinks=True)
        (folder / "tree" / ".venv").symlink_to(root / ".venv")
        outcome.sites = draw(variant, folder / "tree")
        plain_chain_rows(folder / "tree" / CONFIG)
        log.write_text("".join(f"{drive}: {sites} sites\n" for drive, sites in outcome.sites.items()))
    except Exception as error:
        log.write_text(traceback.format_exc())
        outcome.fail(f"drawing failed: {error}", log)
    return outcome


# ==================================================================
# Runs
# ==================================================================

def simulate(tree, out, benches, cores, corners=CORNERS):
    """signoff sim in the variant's tree; its output goes to OUT.log."""
    command = ["signoff", "sim", CONFIG, *benches, "--corner", ",".join(corners), "--out", str(out),
               "-j", str(cores)]
    log = out.with_name(out.name + ".log")
    with open(log, "w") as stream:
        stream.write("$ " + " ".join(command) + "\n")
        stream.flush()
        done = subprocess.run(command, cwd=tree, stdout=stream, stderr=subprocess.STDOUT)
    # signoff sim exits 1 where a row misses its limits, which is a result here
    faults = run_faults(log.read_text(errors="replace"), benches)
    if done.returncode not in (0, 1):
        faults.insert(0, f"signoff sim exited with {done.returncode}")
    return log, faults


def tabulate(outcome, runs, spec, corners=CORNERS):
    """Figures, spreads and misses of a variant from the values of each of its groups."""
    chain_values = runs[CHAIN]
    for figure in FIGURES:
        name = row_of(spec, f"{CHAIN}.{figure}")
        for corner in corners:
            outcome.figures[f"{figure}_{corner}"] = chain_values.plain(name, corner)
            if outcome.figures[f"{figure}_{corner}"] is None:
                outcome.notes.append(f"{figure} at {corner}: not measured")
    for corner in corners:
        waveforms = chain_values.path.parent / CHAIN / corner / "chain.dat"
        try:
            outcome.figures[f"{SPREAD}_{corner}"] = waveform_spread_ps(waveforms)
        except StudyError as error:
            outcome.figures[f"{SPREAD}_{corner}"] = None
            outcome.notes.append(f"no delay spread at {corner}: {error.args[0]}")
    if outcome.variant.finalist:
        for drive, bench in CONSTANT.items():
            for figure in CONSTANT_FIGURES:
                name = row_of(spec, f"{bench}.{figure}", plain=False)
                entry = next(entry for entry in spec if entry["name"] == name)
                for corner in corners:
                    numbers = runs["constant"].at(name, corner)
                    worst = max(numbers) if len(numbers) >= conditions(entry) else None
                    outcome.figures[f"constant_{drive}_{figure}_{corner}"] = worst
    for group, values in runs.items():
        outcome.misses += misses(values, spec, GROUPS[group], corners)


def run_variant(outcome, cores, spec, corners=CORNERS):
    runs = {}
    for group in outcome.variant.groups:
        log, faults = simulate(outcome.folder / "tree", outcome.folder / group, GROUPS[group], cores, corners)
        outcome.log = outcome.log or log
        if faults:
            outcome.fail(faults[0], log)
            return outcome
        runs[group] = read_values(outcome.folder / group / "spec" / "values.csv")
    tabulate(outcome, runs, spec, corners)
    return outcome


def run_or_fail(outcome, cores, spec, corners=CORNERS):
    """run_variant, with any error failing the variant alone, so that the others still reach the table."""
    try:
        return run_variant(outcome, cores, spec, corners)
    except StudyError as error:
        outcome.fail(error.args[0], outcome.log)
    except Exception as error:
        log = outcome.folder / "study.log"
        log.write_text(traceback.format_exc())
        outcome.fail(f"the study failed: {error!r}", log)
    return outcome


def report_line(outcome):
    if outcome.failure:
        return f"{outcome.variant.name}: failed: {outcome.failure}; see {outcome.log}"
    low = ", ".join(f"{corner} {number(outcome.figures.get(f'low_pct_{corner}'))}" for corner in CORNERS)
    return f"{outcome.variant.name}: {outcome.mark}, low_pct {low}"


def run_study(variants, out, source, cores, spec, root=ROOT):
    """Draw every variant, then run at most `cores` of them at once, sharing the cores between them."""
    outcomes = [prepare(variant, out, source, root) for variant in variants]
    ready = [outcome for outcome in outcomes if not outcome.failure]
    for outcome in outcomes:
        if outcome.failure:
            print(report_line(outcome), flush=True)
    if not ready:
        return outcomes
    workers = min(cores, len(ready))
    share = max(1, cores // workers)
    print(f"{len(ready)} variants, {workers} at once, signoff sim -j {share} each", flush=True)
    with ThreadPoolExecutor(workers) as pool:
        futures = [pool.submit(run_or_fail, outcome, share, spec) for outcome in ready]
        for future in as_completed(futures):
            print(report_line(future.result()), flush=True)
    return outcomes


# ==================================================================
# Tables
# ==================================================================

def shown(path, out):
    """A path relative to the study folder where it lies inside it."""
    if path is None:
        return ""
    path = Path(path)
    return str(path.relative_to(out)) if path.is_relative_to(out) else str(path)


def number(value, digits=4):
    return "" if value is None else f"{value:.{digits}g}"


def figure_columns(corners=CORNERS):
    return [f"{figure}_{corner}" for corner in corners for figure in (*FIGURES, SPREAD)]


def constant_columns(corners=CORNERS):
    return [f"constant_{drive}_{figure}_{corner}"
            for corner in corners for drive in CONSTANT for figure in CONSTANT_FIGURES]


def csv_header(corners=CORNERS):
    sizes = [f"{drive}_{name}" for drive in DRIVES for name in (*size_fields(), "sites")]
    return ["variant", "mark", "misses", *sizes, *figure_columns(corners), *constant_columns(corners),
            "failure", "log", "notes"]


def csv_row(outcome, out, corners=CORNERS):
    line = {"variant": outcome.variant.name, "mark": outcome.mark, "misses": "; ".join(outcome.misses),
            "failure": outcome.failure, "log": shown(outcome.log, out),
            "notes": "; ".join(outcome.notes)}
    for drive, sizes in outcome.variant.sizes.items():
        line |= {f"{drive}_{name}": value for name, value in dataclasses.asdict(sizes).items()}
        line[f"{drive}_sites"] = outcome.sites.get(drive, "")
    for column in (*figure_columns(corners), *constant_columns(corners)):
        line[column] = number(outcome.figures.get(column), 6)
    return [line[column] for column in csv_header(corners)]


def markdown_table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return lines + ["| " + " | ".join(str(cell).replace("|", r"\|") for cell in cells) + " |" for cells in rows]


def markdown(outcomes, out, source, commit, corners=CORNERS):
    sizes = size_fields()
    finalists = [outcome for outcome in outcomes if outcome.variant.finalist and not outcome.failure]
    failed = [outcome for outcome in outcomes if outcome.failure]
    noted = [outcome for outcome in outcomes if outcome.notes]
    last = len(corners) + 2 + bool(finalists)
    lines = [f"<!-- study.md : generated by {GENERATOR} from {source}; do not edit -->",
             "# CPAL buffer sizing study", "",
             "Each variant draws lowtide__cpal_buf_1 and lowtide__cpal_buf_2 at its own sizes, extracts them and "
             f"runs the four-stage chain at {' and '.join(corners)}, with the benches and specification of commit "
             f"{commit}. A variant passes where every bounded row of the specification on the benches that it ran "
             "holds at each corner.", "",
             "## 1. Sizes and verdict", "",
             "Fingers are 0.42 um wide and cap_length is the length of MC1 and MC2 in nm, 0 where they are left out. "
             "The table below gives the sizes of each drive, its width in sites and the variant's verdict.", ""]
    header = ["variant", *(f"{drive} {name}" for drive in DRIVES for name in (*sizes, "sites")), "mark", "missed"]
    rows = [[outcome.variant.name,
             *(value for drive in DRIVES for value in (*dataclasses.astuple(outcome.variant.sizes[drive]),
                                                       outcome.sites.get(drive, ""))),
             outcome.mark, f"failed, see section {last}" if outcome.failure else "; ".join(outcome.misses)]
            for outcome in outcomes]
    lines += markdown_table(header, rows)

    for section, corner in enumerate(corners, 2):
        lines += ["", f"## {section}. Chain at {corner}", "",
                  f"The chain bench's figures at {corner} are listed below. {SPREAD} is the greatest minus the "
                  "least delay of a judged output behind its own phase over the pattern.", ""]
        columns = [*FIGURES, SPREAD]
        rows = [[outcome.variant.name, *(number(outcome.figures.get(f"{figure}_{corner}")) for figure in columns)]
                for outcome in outcomes if not outcome.failure]
        lines += markdown_table(["variant", *columns], rows)

    if finalists:
        lines += ["", f"## {last - 1}. Constant data", "",
                  "The finalists ran the constant-data benches of each drive. Each figure is the greater of the "
                  "runs under a constant 0 and a constant 1.", ""]
        header = ["variant", "corner", *(f"{drive} {figure}" for drive in CONSTANT for figure in CONSTANT_FIGURES)]
        rows = [[outcome.variant.name, corner,
                 *(number(outcome.figures.get(f"constant_{drive}_{figure}_{corner}"))
                   for drive in CONSTANT for figure in CONSTANT_FIGURES)]
                for outcome in finalists for corner in corners]
        lines += markdown_table(header, rows)
    if failed or noted:
        lines += ["", f"## {last}. Failed runs and notes", "",
                  "The variants below failed to draw or to simulate, or lack a figure.", ""]
        rows = [[outcome.variant.name, outcome.failure, shown(outcome.log, out)] for outcome in failed]
        rows += [[outcome.variant.name, note, shown(outcome.folder, out)]
                 for outcome in noted for note in outcome.notes]
        lines += markdown_table(["variant", "what", "log"], rows)
    return "\n".join(lines) + "\n"


def write_tables(outcomes, out, source, commit, corners=CORNERS):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "study.md").write_text(markdown(outcomes, out, source, commit, corners))
    with open(out / "study.csv", "w", newline="") as stream:
        stream.write(f"# study.csv : generated by {GENERATOR} from {source}; do not edit\n")
        table = csv.writer(stream)
        table.writerow(csv_header(corners))
        table.writerows(csv_row(outcome, out, corners) for outcome in outcomes)
    return out / "study.md", out / "study.csv"


# ==================================================================
# Command line
# ==================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lowtide.benches.study")
    parser.add_argument("variants", help="TOML file of [[variant]] entries")
    parser.add_argument("--out", required=True, help="study folder: a folder per variant, study.md and study.csv")
    parser.add_argument("-j", dest="cores", type=int, default=1,
                        help="cores in all: at most this many variants at once, each signoff sim with its share")
    parser.add_argument("--only", help="the variants to run, with commas between them (default: all)")
    args = parser.parse_args(argv)
    try:
        if args.cores < 1:
            raise StudyError(f"-j takes 1 or more cores, not {args.cores}")
        variants = read_variants(args.variants)
        if args.only:
            names = args.only.split(",")
            if unknown := [name for name in names if name not in {variant.name for variant in variants}]:
                raise StudyError(f"{args.variants}: no variant {', '.join(unknown)}")
            variants = [variant for variant in variants if variant.name in names]
        if shutil.which("signoff") is None:
            raise StudyError("signoff is not on PATH")
        out = Path(args.out).resolve()
        out.mkdir(parents=True, exist_ok=True)
        source, commit = export_source(out)
        spec = read_spec(source)
        outcomes = run_study(variants, out, source, args.cores, spec)
        written = write_tables(outcomes, out, args.variants, commit)
    except StudyError as error:
        print(f"lowtide.benches.study: error: {error.args[0]}", file=sys.stderr)
        return 2
    failed = [outcome.variant.name for outcome in outcomes if outcome.failure]
    print(f"wrote {written[0]} and {written[1]}")
    if failed:
        print(f"lowtide.benches.study: {len(failed)} variants failed: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
