# ------------------------------------------------------------------
# check_template.py : row template check of the registry's cells
# ------------------------------------------------------------------
"""python -m lowtide.layout.check_template [CELL ...] [--gds DIR] checks every registry cell, or the cells named."""

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

from lowtide.layout import cells, pin_access, template_rules
from lowtide.layout import template as row
from lowtide.layout.template_rules import TemplateError

ROOT     = Path(__file__).resolve().parents[2]
GDS_DIR  = ROOT / "build" / "gds"


@dataclass
class CellResult:
    name: str
    path: Path
    problems: list = field(default_factory=list)
    notes: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.problems


def signals_of(model):
    return list(model.inputs) + list(model.outputs)


def gds_path(name, folder=GDS_DIR):
    return Path(folder) / f"{name}.gds"


# ==================================================================
# One cell
# ==================================================================

def check_cell(name, folder=GDS_DIR):
    """Template rules on the cell's built GDS and pin access on its generated layout."""
    entry = cells.entry(name)
    signals = signals_of(entry.model)
    result = CellResult(name, gds_path(name, folder))

    # template rules on the built GDS
    try:
        rules = template_rules.inspect(result.path, signals)
    except TemplateError as error:
        result.problems.append(str(error))
    else:
        if rules.cell != name:
            result.problems.append(f"{result.path}: top cell {rules.cell} is not {name}")
        result.problems += [f"{result.path}: {problem}" for problem in rules.problems]
        result.notes.append(f"{result.path}: {rules.summary()}")

    # pin access on the generated layout
    try:
        layout = entry.generate(name)
        access = pin_access.inspect(layout, signals)
    except (ValueError, TemplateError) as error:
        result.problems.append(f"{name} layout: {error}")
    else:
        result.problems += [f"{name} layout: {problem}" for problem in access.problems]
        result.notes.append(f"layout: {access.summary()}")
    return result


# ==================================================================
# Command line
# ==================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lowtide.layout.check_template")
    parser.add_argument("cells", nargs="*", help="registry cells to check (default: every cell)")
    parser.add_argument("--gds", metavar="DIR", default=str(GDS_DIR), help="folder of the built cell GDS")
    args = parser.parse_args(argv)
    names = args.cells or cells.NAMES

    failed = 0
    for name in names:
        try:
            result = check_cell(name, args.gds)
        except cells.UnknownCell as error:
            failed += 1
            print(f"FAIL  {name:24s} {error.args[0]}")
            continue
        if result.passed:
            print(f"PASS  {name:24s} {'; '.join(result.notes)}")
        else:
            failed += 1
            print(f"FAIL  {name:24s} {'; '.join(result.problems)}")

    if failed:
        print(f"{failed} of {len(names)} cells fail the {row.SITE_NAME} template", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
