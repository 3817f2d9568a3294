# ------------------------------------------------------------------
# cells/__init__.py : registry of lowtide cells
# ------------------------------------------------------------------
"""The one list of library cells. python -m lowtide.layout.cells [--logic] prints it."""

import argparse
from dataclasses import dataclass

from lowtide.layout.cells import cpal_buf, fill, inv, tap, tie
from lowtide.views.models import CellModel


@dataclass(frozen=True)
class Entry:
    name: str
    generate: object
    model: CellModel


# build order: tap and fill first, then the cells with logic
LIBRARY = {entry.name: entry for entry in (
    Entry("lowtide__tap_1", tap.generate, tap.MODEL),
    Entry("lowtide__fill_1", fill.generate, fill.MODEL),
    Entry("lowtide__inv_1", inv.generate, inv.MODEL),
    Entry("lowtide__tie_1", tie.generate, tie.MODEL),
    Entry("lowtide__cpal_buf_1", cpal_buf.generate, cpal_buf.MODEL),
    Entry("lowtide__cpal_buf_2", cpal_buf.generate, cpal_buf.MODEL),
)}

NAMES = list(LIBRARY)
LOGIC = [name for name, entry in LIBRARY.items() if entry.model.has_logic]


class UnknownCell(KeyError):
    pass


def entry(name):
    try:
        return LIBRARY[name]
    except KeyError:
        raise UnknownCell(f"unknown cell {name}; the library holds {', '.join(NAMES)}") from None


def generate(name):
    return entry(name).generate(name)


def model(name):
    return entry(name).model


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lowtide.layout.cells")
    parser.add_argument("--logic", action="store_true", help="only cells with signal outputs")
    args = parser.parse_args(argv)
    print(" ".join(LOGIC if args.logic else NAMES))
    return 0

