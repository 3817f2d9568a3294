# ------------------------------------------------------------------
# tap.py : lowtide__tap_1, n-well and substrate ties
# ------------------------------------------------------------------

from lowtide.layout import technology
from lowtide.layout.cells.common import row_cell
from lowtide.views.models import CellModel

SITES = 1
SITE  = 0

MODEL = CellModel(pg_pins=[("VGND", "primary_ground"), ("VPWR", "primary_power")])


def generate(name="lowtide__tap_1"):
    templates = technology.load_templates()
    placement = technology.load_grids(templates)["placement"]
    layout = row_cell(name, SITES, implants="tap", body_pins=False, cell_class="CORE WELLTAP")

    # ties, each with its li1 to the rail
    ptap = templates["ptap"].generate(name="TIE_VGND")
    ntap = templates["ntap"].generate(name="TIE_VPWR")
    layout.place(ptap, placement, [SITE, technology.RAIL_ROW])
    layout.place(ntap, placement, [SITE, technology.VPWR_ROW])
    return layout
