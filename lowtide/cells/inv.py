# ------------------------------------------------------------------
# inv.py : lowtide__inv_1, static inverter
# ------------------------------------------------------------------

from lowtide import tech
from lowtide import template as row
from lowtide.cells.common import row_cell
from lowtide.models import ArcModel, CellModel

NMOS_WIDTH = 520
PMOS_WIDTH = 740
SOURCE_X = 260
DRAIN_X = 1120
GATE_X = 690
NMOS_Y = row.NMOS_TOP_CONTACTED - NMOS_WIDTH
PMOS_Y = row.PMOS_BOTTOM_CONTACTED
POLY_CONTACT_Y = row.POLY_CONTACT_Y

MODEL = CellModel(
    ["A"], {"Y": "!A"},
    arcs=[ArcModel("A", "Y", "static", "negative_unate")],
    leakage=[("!A", []), ("A", ["A"])])


def generate(name="lowtide__inv_1"):
    layout = row_cell(name, 3)
    gates = [(GATE_X, "A")]
    layout.place("mos_strip", columns=[SOURCE_X, DRAIN_X], nets=["VGND", "Y"],
                 gates=gates, y0=NMOS_Y, width=NMOS_WIDTH)
    layout.place("mos_strip", columns=[SOURCE_X, DRAIN_X], nets=["VPWR", "Y"],
                 gates=gates, y0=PMOS_Y, width=PMOS_WIDTH)
    layout.place("gate", x=GATE_X, y0=NMOS_Y + NMOS_WIDTH, y1=PMOS_Y, net="A")
    layout.place("poly_contact", x=GATE_X, y=POLY_CONTACT_Y, net="A")

    # sources to the rails
    layout.rect("li1", (SOURCE_X - 85, 0, SOURCE_X + 85, NMOS_Y + 200), "VGND")
    layout.rect("li1", (SOURCE_X - 85, PMOS_Y + PMOS_WIDTH - 200, SOURCE_X + 85, row.ROW_HEIGHT), "VPWR")

    # pin bars
    a = row.column_x(1)
    layout.pin("A", "li1", (a - 85, row.track_y(2) - 85, a + 85, row.track_y(3) + 85))
    y = row.column_x(2)
    layout.rect("li1", (DRAIN_X - 85, NMOS_Y + 100, y + 85, PMOS_Y + PMOS_WIDTH - 100), "Y")
    layout.pin("Y", "li1", (y - 85, row.track_y(2) - 85, y + 85, row.track_y(4) + 85), "OUTPUT")
    return layout
