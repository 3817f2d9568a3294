# ------------------------------------------------------------------
# build.py : build layouts and abstracts of lowtide cells
# ------------------------------------------------------------------
"""python -m lowtide.build [CELL ...] writes build/gds and build/lef for each cell."""

import argparse
import sys
from pathlib import Path

from lowtide import cells, gds, lef

ROOT = Path(__file__).resolve().parent.parent
GENERATOR = "lowtide.build (lowtide/cells/*.py)"


class BuildError(Exception):
    pass


def source_views(name, root=ROOT):
    """The hand-kept views that every cell needs next to its layout."""
    return [root / "cells" / f"{name}.spice", root / "verilog" / f"{name}.v"]


def check_sources(names, root=ROOT):
    for name in names:
        if name not in cells.GENERATORS:
            raise cells.UnknownCell(f"unknown cell {name}; the library holds "
                                    + ", ".join(sorted(cells.GENERATORS)))
        for path in source_views(name, root):
            if not path.is_file():
                raise BuildError(f"{name}: missing view {path.relative_to(root)}")


def build(names, out, root=ROOT):
    check_sources(names, root)
    out = Path(out)
    built = []
    for name in names:
        layout = cells.generate(name)
        gds.write(layout, out / "gds" / f"{name}.gds")
        lef.write(lef.cell_lef(layout, GENERATOR), out / "lef" / f"{name}.lef")
        built.append((name, layout.width))
    lef.write(lef.site_lef(GENERATOR), out / "lef" / "lowtide7t_site.lef")
    return built


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lowtide.build")
    parser.add_argument("cells", nargs="*", help="cells to build (default: all)")
    parser.add_argument("--out", default=str(ROOT / "build"))
    args = parser.parse_args(argv)
    names = args.cells or list(cells.GENERATORS)
    try:
        built = build(names, args.out)
    except (BuildError, cells.UnknownCell) as error:
        print(f"lowtide.build: error: {error.args[0]}", file=sys.stderr)
        return 2
    for name, width in built:
        print(f"{name:24s} {width / 1000:.2f} um  {width // 460} sites")
    return 0


if __name__ == "__main__":
    sys.exit(main())
