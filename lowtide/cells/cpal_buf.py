# ------------------------------------------------------------------
# cpal_buf.py : lowtide__cpal_buf_1, two-phase CPAL buffer
# ------------------------------------------------------------------
"""CPAL buffer: CPL pair N1-N4, pass devices N5 and N6, latch N7, N8, P1, P2.

The NMOS row holds three strips, left to right: B (N4, N3), A (N2, N1) and C
(N5, N7, N8, N6). P1 sits over N5 and P2 over N6, so the N7/N8 core has no
PMOS above it and its gate contacts can step over each other. Three met1
jumpers close what li1 cannot: t2 joins the two drains of each output and of
each input, t3 joins the two PHI columns, t4 carries Y from strip B to the
gate contact at the right end of the cell.
"""

from lowtide import primitives as prim
from lowtide import template as row
from lowtide.cells.common import row_cell

SITES = 15

# ==================================================================
# Device rows (nm)
# ==================================================================

N_Y0, N_W = 235, 420                  # NMOS diffusion, every finger 0.42
P_Y0, P_W = 1725, 420                 # PMOS diffusion, two fingers per device
N_TOP, P_BOTTOM = N_Y0 + N_W, P_Y0
GATE_TOP_N = N_TOP + 130              # poly.8 end cap
BRIDGE_LOW = (730, 880)               # poly joins above the NMOS row (poly.4)
BRIDGE_HIGH = (1500, 1650)            # poly joins below the PMOS row
IN_LINE = (1725, 1875)                # IN gates of N1 and N3, above strip A and B
LOW_CUT = (N_Y0, 525)                 # VGND contact kept low, clear of a gate contact

# ==================================================================
# Columns (nm)
# ==================================================================

# strip B: N4, N3
B0, GB01, B1, GB12, B2 = 260, 475, 690, 905, 1120
# strip A: N2, N1
A0, GA01, A1, GA12, A2 = 1640, 1855, 2070, 2285, 2500
X_CONTACT = 2800
# strip C: N5 (two fingers), N7, N8, N6 (two fingers)
C0, G01, C1, G12, C2 = 3450, 3680, 3910, 4125, 4340
G23, C3, G34, C4 = 4555, 4830, 5175, 5390
G45, C5, G56, C6 = 5605, 5820, 6035, 6250
Y_CONTACT = 6590

# gate contacts of the N7/N8 core step past each other
OUTB_GATE_CONTACT = (G23 + 125, 930)
OUT_GATE_CONTACT = (G34 - 200, 1470)

# pin bars on vertical tracks
INB_BAR, IN_BAR, OUT_BAR, PHI_BAR, OUTB_BAR = (row.column_x(k) for k in (0, 3, 7, 8, 13))

N_CONTACT_LI = (280, 610)
P_CONTACT_LI = (1770, 2100)


def _li(layout, x0, y0, x1, y1, net):
    layout.rect("li1", (x0, y0, x1, y1), net)


def _column(layout, x, y0, y1, net):
    _li(layout, x - 85, y0, x + 85, y1, net)


def _jumper(layout, track, xs, net):
    """A met1 jumper on track t<track> with an mcon at each x."""
    y = row.track_y(track)
    for x in xs:
        layout.place("mcon", x=x, y=y, net=net)
    layout.rect("met1", (min(xs) - 145, y - 70, max(xs) + 145, y + 70), net)


def _poly(layout, x0, y0, x1, y1, net):
    layout.rect("poly", (x0, y0, x1, y1), net)


def generate(name="lowtide__cpal_buf_1"):
    layout = row_cell(name, SITES, implants=None)
    width = layout.width

    # implants: nsdm band below the gate contacts, psdm band above the lower ones
    layout.rect("nsdm", (0, -row.IMPLANT_OVERHANG, width, N_TOP + 125))
    layout.rect("psdm", (0, P_Y0 - 125, width, row.ROW_HEIGHT + row.IMPLANT_OVERHANG))

    # ------------------------------------------------------------------
    # NMOS strips
    # ------------------------------------------------------------------
    layout.place("mos_strip", columns=[B0, B1, B2], nets=["INb", "Y", "INb"],
                 gates=[(GB01, "IN"), (GB12, "INb")], y0=N_Y0, width=N_W)
    layout.place("mos_strip", columns=[A0, A1, A2], nets=["IN", "X", "IN"],
                 gates=[(GA01, "INb"), (GA12, "IN")], y0=N_Y0, width=N_W)
    cuts = [(N_Y0, N_TOP)] * 7
    cuts[3] = LOW_CUT
    layout.place("mos_strip", columns=[C0, C1, C2, C3, C4, C5, C6],
                 nets=["OUT", "PHI", "OUT", "VGND", "OUTb", "PHI", "OUTb"],
                 gates=[(G01, "X"), (G12, "X"), (G23, "OUTb"), (G34, "OUT"), (G45, "Y"), (G56, "Y")],
                 y0=N_Y0, width=N_W, contacts=cuts)

    # ------------------------------------------------------------------
    # PMOS strips: P1 over N5, P2 over N6
    # ------------------------------------------------------------------
    layout.place("mos_strip", columns=[C0, C1, C2], nets=["OUT", "PHI", "OUT"],
                 gates=[(G01, "OUTb"), (G12, "OUTb")], y0=P_Y0, width=P_W)
    layout.place("mos_strip", columns=[C4, C5, C6], nets=["OUTb", "PHI", "OUTb"],
                 gates=[(G45, "OUT"), (G56, "OUT")], y0=P_Y0, width=P_W)

    # ------------------------------------------------------------------
    # Poly: bridges, risers and gate contacts
    # ------------------------------------------------------------------
    low0, low1 = BRIDGE_LOW
    high0, high1 = BRIDGE_HIGH

    # INb gates of N4 and N2, contact on the B2 column
    _poly(layout, GB12 - 75, low0, GA01 + 75, low1, "INb")
    _poly(layout, B2 - 135, low0, B2 + 135, 1100, "INb")
    layout.place("poly_contact", x=B2, y=1190, net="INb", poly="v", li="v")

    # IN gates of N3 and N1, joined above both strips
    for x in (GB01, GA12):
        _poly(layout, x - 75, GATE_TOP_N - 10, x + 75, IN_LINE[1], "IN")
    _poly(layout, GB01 - 75, IN_LINE[0], GA12 + 75, IN_LINE[1], "IN")
    layout.place("poly_contact", x=A0, y=1800, net="IN", poly="h", li="v")

    # X gates of N5, contact in the gap between strips A and C
    _poly(layout, X_CONTACT - 75, low0, G12 + 75, low1, "X")
    _poly(layout, X_CONTACT - 135, low0, X_CONTACT + 135, 1100, "X")
    layout.place("poly_contact", x=X_CONTACT, y=1190, net="X", poly="v", li="h")

    # Y gates of N6, contact at the right end
    _poly(layout, G45 - 75, low0, Y_CONTACT + 75, low1, "Y")
    _poly(layout, Y_CONTACT - 135, low0, Y_CONTACT + 135, 1100, "Y")
    layout.place("poly_contact", x=Y_CONTACT, y=1190, net="Y", poly="v", li="v", npc=False)
    # npc runs to the cell edge, so it merges with a flipped neighbour's
    left, bottom, _, top = prim.npc_box(Y_CONTACT, 1190)
    layout.rect("npc", (left, bottom, width, top))

    # OUTb gate: N7 and both fingers of P1
    _poly(layout, G23 - 75, GATE_TOP_N - 10, G23 + 75, high1, "OUTb")
    _poly(layout, G01 - 75, high0, G23 + 75, high1, "OUTb")
    x, y = OUTB_GATE_CONTACT
    layout.place("poly_contact", x=x, y=y, net="OUTb", poly="v", li="v", npc=False)

    # OUT gate: N8 and both fingers of P2
    _poly(layout, G34 - 75, GATE_TOP_N - 10, G34 + 75, high1, "OUT")
    _poly(layout, G34 - 75, high0, G56 + 75, high1, "OUT")
    x, y = OUT_GATE_CONTACT
    layout.place("poly_contact", x=x, y=y, net="OUT", poly="v", li="v", npc=False)
    core = [prim.npc_box(*OUTB_GATE_CONTACT), prim.npc_box(*OUT_GATE_CONTACT)]
    layout.rect("npc", (min(b[0] for b in core), min(b[1] for b in core),
                        max(b[2] for b in core), max(b[3] for b in core)))

    # ------------------------------------------------------------------
    # li1 columns and cross connections
    # ------------------------------------------------------------------
    n0 = N_CONTACT_LI[0]
    _column(layout, B0, n0, 1615, "INb")
    _column(layout, B1, n0, 1615, "Y")
    _column(layout, B2, n0, 1355, "INb")
    _column(layout, A0, n0, 1965, "IN")
    _column(layout, A1, n0, 1275, "X")
    _li(layout, A1 - 85, 1105, X_CONTACT + 165, 1275, "X")
    _column(layout, A2, n0, 935, "IN")

    top = P_CONTACT_LI[1]
    for x, net in ((C0, "OUT"), (C1, "PHI"), (C2, "OUT"), (C4, "OUTb"), (C5, "PHI"), (C6, "OUTb")):
        _column(layout, x, n0, top, net)
    _column(layout, C3, 0, LOW_CUT[1] + 20, "VGND")

    x, y = OUTB_GATE_CONTACT
    _li(layout, x - 85, y - 85, C4 + 85, y + 85, "OUTb")
    x, y = OUT_GATE_CONTACT
    _li(layout, C2 - 85, y - 85, x + 85, y + 85, "OUT")
    _column(layout, Y_CONTACT, 1025, 1615, "Y")

    # ------------------------------------------------------------------
    # met1 jumpers
    # ------------------------------------------------------------------
    _jumper(layout, 2, [B0, B2], "INb")
    _jumper(layout, 2, [A0, A2], "IN")
    _jumper(layout, 2, [C0, C2], "OUT")
    _jumper(layout, 2, [C4, C6], "OUTb")
    # PHI lands left of its column, to keep 0.14 from the OUTb bar's t3 landing
    phi_landing = C5 - 40
    _li(layout, phi_landing - 85, row.track_y(3) - 85, C5 + 85, row.track_y(3) + 85, "PHI")
    _jumper(layout, 3, [C1, phi_landing], "PHI")
    _jumper(layout, 4, [B1, Y_CONTACT], "Y")

    # ------------------------------------------------------------------
    # Pin bars
    # ------------------------------------------------------------------
    t2, t4 = row.track_y(2), row.track_y(4)
    for net, x, direction in (("INb", INB_BAR, "INPUT"), ("IN", IN_BAR, "INPUT"),
                              ("OUT", OUT_BAR, "OUTPUT"), ("OUTb", OUTB_BAR, "OUTPUT")):
        layout.pin(net, "li1", (x - 85, t2 - 85, x + 85, t4 + 85), direction)
    layout.pin("PHI", "li1", (PHI_BAR - 85, row.track_y(1) - 85, PHI_BAR + 85, row.track_y(5) + 85), "INPUT")
    return layout
