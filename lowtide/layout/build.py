# ------------------------------------------------------------------
# build.py : build layouts and abstracts of lowtide cells
# ------------------------------------------------------------------
"""python -m lowtide.layout.build [CELL ...] writes build/gds and build/lef for each cell."""

import argparse
import sys
from pathlib import Path

from lowtide.layout import cells, gds, lef

from lowtide.views import spice
from lowtide.layout import template as row

ROOT = Path(__file__).resolve().parents[2]
GENERATOR = "lowtide.layout.build (lowtide/layout/cells/*.py)"


class BuildError(Exception):
    pass


def source_views(name, root=ROOT):
    """The hand-kept views that every cell needs next to its layout."""
    return [root / "cells" / f"{name}.spice", root / "verilog" / f"{name}.v"]


def check_sources(names, root=ROOT):
    for name in names:
        cells.entry(name)
        for path in source_views(name, root):
            if not path.is_file():
                raise BuildError(f"{name}: missing view {path.relative_to(root)}")


def schematic_ports(path, name):
    """Ports of the .subckt NAME of a schematic; any line but a kit device is an error."""
    def device(number, words):
        if words[0][0].lower() not in "mx" or len(words) < 6 \
                or not any(word.startswith("sky130_fd_pr__") for word in words):
            raise BuildError(f"{path}:{number}: line not understood: {' '.join(words)}")

    try:
        return spice.read_subckt(path, name, device).ports
    except spice.SpiceError as error:
        raise BuildError(error.args[0]) from None


def build(names, out, root=ROOT):
    """Generate and check every cell first, then write, so bad input overwrites nothing."""
    check_sources(names, root)
    layouts = []
    for name in names:
        try:
            layout = cells.generate(name)
        except ValueError as error:
            raise BuildError(f"{name}: {error}") from None
        spice = root / "cells" / f"{name}.spice"
        ports = schematic_ports(spice, name)
        pins = sorted({p.net for p in layout.pins})
        if sorted(ports) != pins:
            raise BuildError(f"{spice.relative_to(root)}: ports {' '.join(ports)} differ "
                             f"from the layout's pins {' '.join(pins)}")
        layouts.append(layout)

    out = Path(out)
    for layout in layouts:
        gds.write(layout, out / "gds" / f"{layout.name}.gds")
        lef.write(lef.cell_lef(layout, GENERATOR), out / "lef" / f"{layout.name}.lef")
    lef.write(lef.site_lef(GENERATOR), out / "lef" / "lowtide7t_site.lef")
    return [(layout.name, layout.width) for layout in layouts]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lowtide.layout.build")
    parser.add_argument("cells", nargs="*", help="cells to build (default: all)")
    parser.add_argument("--out", default=str(ROOT / "build"))
    args = parser.parse_args(argv)
    names = args.cells or cells.NAMES
    try:
        built = build(names, args.out)
    except (BuildError, cells.UnknownCell) as error:
        print(f"lowtide.layout.build: error: {error.args[0]}", file=sys.stderr)
        return 2
    for name, width in built:
        print(f"{name:24s} {width / 1000:.2f} um  {row.sites_of(width)} sites")
    return 0


if __name__ == "__main__":
    sys.exit(main())
