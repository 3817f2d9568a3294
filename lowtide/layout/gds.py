# ------------------------------------------------------------------
# gds.py : gdstk writer for lowtide layouts
# ------------------------------------------------------------------

from pathlib import Path

import gdstk

from lowtide.layout import tech

UNIT = 1e-6
PRECISION = 1e-9


def cell_of(layout):
    """A gdstk cell holding the layout's shapes, pin shapes and labels."""
    cell = gdstk.Cell(layout.name)
    for s in layout.shapes():
        layer, datatype = tech.gds_number(s.layer, s.purpose)
        x0, y0, x1, y1 = (v / 1000 for v in s.box)
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
    for p in layout.pins:
        layer, datatype = tech.gds_number(p.layer, "pin")
        x0, y0, x1, y1 = (v / 1000 for v in p.box)
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
        text_layer, text_type = tech.gds_number(p.layer, "label")
        cell.add(gdstk.Label(p.net, ((x0 + x1) / 2, (y0 + y1) / 2), layer=text_layer, texttype=text_type))
    return cell


def write(layout, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library("lowtide", unit=UNIT, precision=PRECISION)
    library.add(cell_of(layout))
    partial = path.with_suffix(".gds.part")
    library.write_gds(str(partial))
    partial.replace(path)
    return path
