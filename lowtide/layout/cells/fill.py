# ------------------------------------------------------------------
# fill.py : lowtide__fill_1, rails and wells only
# ------------------------------------------------------------------

from lowtide.layout.cells.common import row_cell
from lowtide.views.models import CellModel

SITES = 1

MODEL = CellModel()


def generate(name="lowtide__fill_1"):
    return row_cell(name, SITES, implants=None, cell_class="CORE SPACER")
