# ------------------------------------------------------------------
# inv.py : lowtide__inv_1, static inverter
# ------------------------------------------------------------------

from lowtide.layout import technology
from lowtide.layout.cells.common import row_cell
from lowtide.views.models import ArcModel, CellModel

SITES          = 3
GATE_SITE      = 1
NMOS_WIDTH     = 520
PMOS_WIDTH     = 740
CONTACT_OFFSET = 430          # gate to source and drain columns; 0.135 from diffusion to the cell edge
INPUT_COLUMN   = 1
OUTPUT_COLUMN  = 2

MODEL = CellModel(
    ["A"], {"Y": "!A"},
    arcs=[ArcModel("A", "Y", "static", "negative_unate")],
    leakage=[("!A", []), ("A", ["A"])])


def generate(name="lowtide__inv_1"):
    templates = technology.load_templates()
    grids = technology.load_grids(templates)
    placement, routing = grids["placement"], grids["routing"]
    layout = row_cell(name, SITES)

    # devices
    nmos = templates["nmos"].generate(name="MN", params={
        "width": NMOS_WIDTH, "source": "VGND", "gate": "A", "drain": "Y", "offset": CONTACT_OFFSET, "tie": True})
    pmos = templates["pmos"].generate(name="MP", params={
        "width": PMOS_WIDTH, "source": "VPWR", "gate": "A", "drain": "Y", "offset": CONTACT_OFFSET, "tie": True})
    contact = templates["gate_contact"].generate(name="GATE_A", params={"net": "A"})

    # placement
    layout.place(nmos, placement, [GATE_SITE, technology.NMOS_ROW])
    layout.place(pmos, placement, [GATE_SITE, technology.PMOS_ROW])
    layout.place(contact, placement, [GATE_SITE, technology.GATE_ROW])

    # pin bars on the li1 columns, A over t2 and t3, Y over t2 to t4
    a = layout.route(routing, [[INPUT_COLUMN, 2], [INPUT_COLUMN, 3]], net="A")
    y = layout.route(routing, [[OUTPUT_COLUMN, 2], [OUTPUT_COLUMN, 4]], net="Y")

    # The drains sit 0.03 left of the Y column, so one li1 strap covers both
    # drain bars and the Y bar.
    layout.rect("li1", layout.bbox("li1", "Y"), "Y")

    # pins
    layout.pin("A", a)
    layout.pin("Y", y, direction="OUTPUT")
    return layout
