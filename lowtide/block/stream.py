# ------------------------------------------------------------------
# stream.py : block GDS and a picture of one row, with KLayout
# ------------------------------------------------------------------
"""klayout -b -r lowtide/block/stream.py, with BLOCK_DIR and PDK_ROOT set."""

import os
import re
import sys
from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from lowtide.block import library  # noqa: E402

DESIGN  = "lowtide_shift"
LIBRARY = "library.tcl"       # cells and row numbers, written by flow/run.py

USE_ID        = 61            # GDS property that Magic reads as an instance's use id
FRAME         = 0.5           # um of the neighbouring rows and margin around the pictured row
PICTURE_WIDTH = 4800          # pixels across one row, about 80 to the um


class StreamError(Exception):
    pass


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise StreamError(f"{name} is not set")
    return Path(value)


def existing(path, what):
    if not path.is_file():
        raise StreamError(f"{what} {path} is missing")
    return str(path)


# ==================================================================
# Inputs
# ==================================================================

def inputs():
    block, kit = environment("BLOCK_DIR"), environment("PDK_ROOT") / "sky130A"
    try:
        cells, site, height = library.read(block / LIBRARY)
    except library.LibraryError as error:
        raise StreamError(error.args[0]) from None
    return {
        "cells": cells,
        "height": height,
        "def":  existing(block / f"{DESIGN}.def", "routed DEF"),
        "lef":  [existing(kit / "libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef", "technology LEF"),
                 existing(ROOT / f"lef/{site}_site.lef", "site LEF")]
                + [existing(ROOT / f"lef/{cell}.lef", "cell LEF") for cell in cells],
        "gds":  [existing(ROOT / f"build/gds/{cell}.gds", "cell GDS") for cell in cells],
        "map":  existing(kit / "libs.tech/klayout/tech/sky130A.map", "layer map"),
        "lyp":  existing(kit / "libs.tech/klayout/tech/sky130A.lyp", "layer properties"),
        "out":  block / f"{DESIGN}.gds",
        "png":  block / f"{DESIGN}_row.png",
    }


# ==================================================================
# GDS
# ==================================================================

def differs(layout, cell, path):
    """Layers on which the block's copy of a cell is not the cell's own GDS."""
    own = pya.Layout()
    own.read(path)
    mine, theirs = layout.cell(cell), own.cell(cell)
    if mine is None or theirs is None:
        return "every layer"
    layers = {(info.layer, info.datatype) for info in [*layout.layer_infos(), *own.layer_infos()]}
    changed = []
    for number in sorted(layers):
        regions = []
        for source, top in ((layout, mine), (own, theirs)):
            index = source.find_layer(*number)
            regions.append(pya.Region() if index is None else pya.Region(top.begin_shapes_rec(index)))
        if not (regions[0] ^ regions[1]).is_empty():
            changed.append(f"{number[0]}/{number[1]}")
    return ", ".join(changed)


def stream(files):
    options = pya.LoadLayoutOptions()
    config = options.lefdef_config
    config.map_file = files["map"]
    config.lef_files = files["lef"]
    config.read_lef_with_def = False
    config.macro_resolution_mode = 0
    config.macro_layout_files = files["gds"]
    config.paths_relative_to_cwd = True
    config.instance_property_name = USE_ID

    layout = pya.Layout()
    layout.read(files["def"], options)
    top = layout.cell(DESIGN)
    if top is None:
        raise StreamError(f"{files['def']} holds no design {DESIGN}")

    used = {layout.cell(index).name for index in top.called_cells()}
    for cell, path in zip(files["cells"], files["gds"]):
        if cell not in used:
            raise StreamError(f"{DESIGN} does not use {cell}")
        changed = differs(layout, cell, path)
        if changed:
            raise StreamError(f"{cell} in the block differs from {path} on {changed}")

    options = pya.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(str(files["out"]), options)
    print(f"stream: wrote {files['out']}")
    return layout


# ==================================================================
# Picture of one row
# ==================================================================

def middle_row(path):
    """x0, y0 and x1 in um of the middle row of a DEF."""
    text = Path(path).read_text()
    rows = re.findall(r"^ROW \S+ \S+ (-?\d+) (-?\d+) \S+ DO (\d+) BY 1 STEP (\d+) 0 ;", text, re.M)
    units = re.search(r"^UNITS DISTANCE MICRONS (\d+) ;", text, re.M)
    if not rows or not units:
        raise StreamError(f"{path} has no rows or no units")
    x, y, count, step = map(int, rows[len(rows) // 2])
    return [value / int(units[1]) for value in (x, y, x + count * step)]


def picture(files):
    x0, y0, x1 = middle_row(files["def"])
    view = pya.LayoutView()
    view.load_layout(str(files["out"]), True)
    view.load_layer_props(files["lyp"])
    view.max_hier()
    frame = pya.DBox(x0 - FRAME, y0 - FRAME, x1 + FRAME, y0 + files["height"] + FRAME)
    view.zoom_box(frame)
    view.save_image(str(files["png"]), PICTURE_WIDTH, round(PICTURE_WIDTH * frame.height() / frame.width()))
    print(f"stream: wrote {files['png']}")


try:
    files = inputs()
    stream(files)
    picture(files)
except StreamError as error:
    print(f"stream: {error}", file=sys.stderr)
    sys.exit(1)
