# ------------------------------------------------------------------
# tap.py : lowtide__tap_1, n-well and substrate ties
# ------------------------------------------------------------------

from lowtide import primitives as prim
from lowtide import tech
from lowtide import template as row
from lowtide.cells.common import row_cell
from lowtide.models import CellModel

TAP_LEFT = 145
TAP_RIGHT = 315
PTAP = (row.IMPLANT_OVERHANG + 125, row.TAP_PSDM_TOP - 125)
NTAP = (row.TAP_NSDM_BOTTOM + 125, row.ROW_HEIGHT - row.IMPLANT_OVERHANG - 125)

MODEL = CellModel(pg_pins=[("VGND", "primary_ground"), ("VPWR", "primary_power")])


def generate(name="lowtide__tap_1"):
    layout = row_cell(name, 1, implants="tap", body_pins=False, cell_class="CORE WELLTAP")

    x = (TAP_LEFT + TAP_RIGHT) // 2
    for (y0, y1), net, rail in ((PTAP, "VGND", 0), (NTAP, "VPWR", row.ROW_HEIGHT)):
        layout.rect("tap", (TAP_LEFT, y0, TAP_RIGHT, y1))
        cuts = prim.licon_column(x, y0, y1, end=tech.LICON_TAP_END)
        for cut in cuts:
            layout.rect("licon1", cut)
        top = max(rail, cuts[-1][3] + tech.LI_LICON_END)
        bottom = min(rail, cuts[0][1] - tech.LI_LICON_END)
        layout.rect("li1", (x - 85, bottom, x + 85, top), net)
    return layout
