# ------------------------------------------------------------------
# tie.py : lowtide__tie_1, constant HI and LO through devices
# ------------------------------------------------------------------

from lowtide.layout import tech, technology
from lowtide.layout import template as row
from lowtide.layout.cells.common import row_cell
from lowtide.views.models import CellModel

SITES        = 3
WIDTH        = 460 * SITES
NMOS_WIDTH   = 420
PMOS_WIDTH   = 420
NMOS_BOTTOM  = 280
PMOS_BOTTOM  = 1500
CONTACT_Y    = 1085         # both poly contacts, between the device rows
HI_COLUMN    = 0
LO_COLUMN    = 1

# the two gates sit half a site off the grid, one contacted pitch apart
LEFT, MIDDLE, RIGHT = 260, 690, 1120
NMOS_GATE = (LEFT + MIDDLE) // 2
PMOS_GATE = (MIDDLE + RIGHT) // 2
# poly contacts keep half of poly.2 from the cell edges
HI_CONTACT = 245
LO_CONTACT = WIDTH - HI_CONTACT

MODEL = CellModel([], {"HI": "1", "LO": "0"}, leakage=[("", [])])


def generate(name="lowtide__tie_1"):
    templates = technology.load_templates()
    routing = technology.load_grids(templates)["routing"]
    layout = row_cell(name, SITES)
    half, li_half = tech.CONTACT // 2, tech.LI_WIDTH // 2
    nmos_top = NMOS_BOTTOM + NMOS_WIDTH

    # devices: MN holds LO with its gate on HI, MP holds HI with its gate on LO
    layout.place("mos_strip", columns=[LEFT, MIDDLE], nets=["VGND", "LO"], gates=[(NMOS_GATE, "HI")],
                 y0=NMOS_BOTTOM, width=NMOS_WIDTH)
    layout.place("mos_strip", columns=[MIDDLE, RIGHT], nets=["HI", "VPWR"], gates=[(PMOS_GATE, "LO")],
                 y0=PMOS_BOTTOM, width=PMOS_WIDTH)

    # gate contacts and the poly that reaches them
    layout.place("poly_contact", x=HI_CONTACT, y=CONTACT_Y, net="HI", poly="v", li="v", npc=False)
    layout.place("poly_contact", x=LO_CONTACT, y=CONTACT_Y, net="LO", poly="v", li="v", npc=False)
    pad_low, pad_high = CONTACT_Y - half - tech.LICON_POLY_END, CONTACT_Y + half + tech.LICON_POLY_END
    gate = tech.GATE_LENGTH // 2
    layout.rect("poly", (NMOS_GATE - gate, nmos_top, NMOS_GATE + gate, pad_high), "HI")
    layout.rect("poly", (HI_CONTACT, pad_low, NMOS_GATE + gate, pad_high), "HI")
    layout.rect("poly", (PMOS_GATE - gate, pad_low, PMOS_GATE + gate, PMOS_BOTTOM), "LO")
    layout.rect("poly", (PMOS_GATE - gate, pad_low, LO_CONTACT, pad_high), "LO")

    # npc out to the cell edges, so that abutting ties merge theirs
    npc = half + tech.NPC_ENCLOSURE
    layout.rect("npc", (0, CONTACT_Y - npc, HI_CONTACT + npc, CONTACT_Y + npc))
    layout.rect("npc", (LO_CONTACT - npc, CONTACT_Y - npc, WIDTH, CONTACT_Y + npc))

    # sources to the rails
    layout.rect("li1", (LEFT - li_half, 0, LEFT + li_half, NMOS_BOTTOM + NMOS_WIDTH // 2), "VGND")
    layout.rect("li1", (RIGHT - li_half, PMOS_BOTTOM + PMOS_WIDTH // 2, RIGHT + li_half, row.ROW_HEIGHT), "VPWR")

    # pin bars on the li1 columns, LO over t2 and t3, HI over t3 and t4
    lo = layout.route(routing, [[LO_COLUMN, 2], [LO_COLUMN, 3]], net="LO")
    hi = layout.route(routing, [[HI_COLUMN, 3], [HI_COLUMN, 4]], net="HI")

    # LO: drain up to the bar, across to the PMOS gate contact
    top = row.track_y(3) + technology.LI1_END
    layout.rect("li1", (MIDDLE - li_half, NMOS_BOTTOM + NMOS_WIDTH // 2, MIDDLE + li_half, top), "LO")
    layout.rect("li1", (MIDDLE - li_half, CONTACT_Y - half, LO_CONTACT + half, CONTACT_Y + half), "LO")

    # HI: gate contact up the bar, across above t4 to the PMOS drain,
    # clear of the landing at t4 on the LO column
    x0, top = row.column_x(HI_COLUMN) - li_half, row.track_y(4) + technology.LI1_END
    layout.rect("li1", (x0, CONTACT_Y - half - tech.LI_LICON_END, HI_CONTACT + half, top), "HI")
    layout.rect("li1", (x0, top, MIDDLE + li_half, top + tech.LI_WIDTH), "HI")

    # pins
    layout.pin("HI", hi, direction="OUTPUT")
    layout.pin("LO", lo, direction="OUTPUT")
    return layout

