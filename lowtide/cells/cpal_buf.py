# ------------------------------------------------------------------
# cpal_buf.py : lowtide__cpal_buf_1, two-phase CPAL buffer
# ------------------------------------------------------------------
"""CPAL buffer: CPL pairs N1-N4, pass devices N5 and N6, latch N7, N8, P1, P2.

The NMOS row holds, left to right, the CPL pair A (N1, N2), the strip C (N5,
N7, N8, N6) and the CPL pair B (N3, N4), so X and Y reach the gates of N5 and
N6 over a short path. N5 and N6 are four fingers each and P1 and P2 one
finger each (sizes in cells/lowtide__cpal_buf_1.spice): with the plan's 0.84
um pass devices the extracted cell lost the race between N5 and P2 at ss.
Every NMOS is nfet_01v8_lvt and P1 and P2 are pfet_01v8, so the cell has one
lvtn band over its NMOS row and no hvtp: at ss the hvt PMOS and standard N5
left the output of the previous bit near 1 V when PHI fell, and that output
won the next race (doc/datasheet.rst, section 9). MC1 and MC2, under the
risers of X and Y, hold the settled peak of X within 1.95 V.
IN crosses C on t3, INb on t4 and PHI joins its columns on t2, so OUT and
OUTb have their pin bars at the cell ends, clear of those jumpers. The three
drains of each output are joined by a poly jumper under the PHI columns.
"""

from lowtide import primitives as prim
from lowtide import tech
from lowtide import template as row
from lowtide.cells.common import row_cell
from lowtide.models import ArcModel, CellModel

# The outputs move only on the edges of PHI, while IN and INb rest low.
# The state is taken while PHI is low: an input that rises while PHI is
# high meets the output pair already held by its cross-coupled devices
# (tests/cases/late_input.sp), so no path runs from IN or INb to an output.
MODEL = CellModel(
    ["IN", "INb", "PHI"], {"OUT": "IQ & PHI", "OUTb": "IQN & PHI"},
    arcs=[ArcModel("PHI", "OUT", "phase", "positive_unate", state="IN", opposite="INb",
                   when="!IN & !INb"),
          ArcModel("PHI", "OUTb", "phase", "positive_unate", state="INb", opposite="IN",
                   when="!IN & !INb")],
    leakage=[("!IN & !INb & !PHI", []), ("IN & !INb & !PHI", ["IN"]), ("!IN & INb & !PHI", ["INb"])],
    latch=("IQ", "IQN", "(IN | INb) & !PHI", "IN"),
    start=["xdut.x", "xdut.y", "out", "outb"])

# ==================================================================
# Device rows (nm)
# ==================================================================

N_Y0, N_W = 235, 420                  # NMOS diffusion, every finger 0.42
P_Y0, P_W = 1725, 420                 # PMOS diffusion, one finger per device
N_TOP = N_Y0 + N_W
GATE_TOP_N = N_TOP + 130              # poly.8 end cap
BRIDGE_LOW = (730, 880)               # poly joins just above the NMOS row
BRIDGE_HIGH = (1500, 1650)            # poly joins just below the PMOS row
BOOT_LINE = (1395, 1545)              # X and Y from their contacts to the gaps
JUMPER_LINE = (1090, 1240)            # OUT and OUTb poly jumpers
LOW = 930                             # gate contacts just above the NMOS row
BOOT = 1470                           # X and Y contacts over the CPL pairs
JUMPER_HIGH, JUMPER_LOW = 1225, 1150  # jumper contacts over and beside the X and Y joins
LVTN_SIDE_INSET = 190                 # lvtn above 0.81 from a cell side: 0.38 to a neighbour's lvtn or hvtp
LOW_CUT = (N_Y0, 525)                 # VGND contact kept low, clear of a gate contact
N_LI = (280, 610)
P_LI_TOP = 2100

# ==================================================================
# Columns (nm)
# ==================================================================

OUT_BAR = row.column_x(0)
# pair A: N1 (gate IN), N2 (gate INb)
A0, GN1, A1, GN2, A2 = 690, 905, 1120, 1460, 1800
# X rises between pair A and strip C; below it the riser poly widens to 0.81
# where it crosses a VGND diffusion of its own, the capacitor MC1 (0.42 by
# 0.81). 1.065 from each neighbour keeps difftap.3; 1.10 puts the PHI pin bar
# over C3 on a vertical track
RISER_GAP = 1100
CAP_LENGTH = 810                      # gate length of MC1 and MC2
CAP_CONTACT = CAP_LENGTH // 2 + tech.LICON_GATE_SPACE + tech.CONTACT // 2   # VGND columns of MC1 and MC2 from their riser
X_RISER = A2 + RISER_GAP
# N5: four fingers, drains OUT at C0, C2, C4 and sources PHI at C1, C3
C0, GX1, C1, GX2, C2, GX3, C3, GX4, C4 = (X_RISER + RISER_GAP + dx for dx in (0, 215, 430, 645, 860, 1075, 1290, 1505, 1915))
# N7 and N8 on a shared VGND contact
G23, C5, G34 = C4 + 450, C4 + 690, C4 + 930
# N6, mirrored: drains OUTb at D4, D2, D0 and sources PHI at D3, D1
D4, GY4, D3, GY3, D2, GY2, D1, GY1, D0 = (G34 + dx for dx in (450, 860, 1075, 1290, 1505, 1720, 1935, 2150, 2365))
Y_RISER = D0 + RISER_GAP
# pair B: N3 (gate IN), N4 (gate INb), against the OUTb pin bar; the slack of
# the last site lengthens Y's poly line from B1 to its riser
SITES = 29
B2 = row.column_x(SITES - 2)
B0, GN3, B1, GN4 = B2 - 1110, B2 - 770, B2 - 430, B2 - 215
IN_BAR = A0
PHI_BAR = C3
INB_BAR = B2
OUTB_BAR = row.column_x(SITES - 1)

OUTB_GATE_CONTACT = (G23 + 60, LOW)
OUT_GATE_CONTACT = (G34 - 60, 1470)
JUMPERS = {"OUT": ((C0, JUMPER_HIGH), (C2, JUMPER_HIGH), (C4, JUMPER_LOW)),
           "OUTb": ((D4, JUMPER_LOW), (D2, JUMPER_HIGH), (D0, JUMPER_HIGH))}


def _li(layout, x0, y0, x1, y1, net):
    layout.rect("li1", (x0, y0, x1, y1), net)


def _column(layout, x, y0, y1, net):
    _li(layout, x - 85, y0, x + 85, y1, net)


def _poly(layout, x0, y0, x1, y1, net):
    layout.rect("poly", (x0, y0, x1, y1), net)


def _jumper(layout, track, xs, net):
    """A met1 jumper on track t<track> with an mcon at each x."""
    y = row.track_y(track)
    for x in xs:
        layout.place("mcon", x=x, y=y, net=net)
    layout.rect("met1", (min(xs) - 145, y - 70, max(xs) + 145, y + 70), net)


def _npc(layout, contacts):
    """npc over every gate contact, merging boxes closer than npc.2 allows."""
    boxes = [list(prim.npc_box(x, y)) for x, y in contacts]
    merged = True
    while merged:
        merged = False
        for i in range(len(boxes)):
            for j in range(i + 1, len(boxes)):
                a, b = boxes[i], boxes[j]
                dx = max(b[0] - a[2], a[0] - b[2], 0)
                dy = max(b[1] - a[3], a[1] - b[3], 0)
                if dx * dx + dy * dy < 270 * 270:
                    boxes[i] = [min(a[0], b[0]), min(a[1], b[1]), max(a[2], b[2]), max(a[3], b[3])]
                    del boxes[j]
                    merged = True
                    break
            if merged:
                break
    for b in boxes:
        layout.rect("npc", tuple(b))


def generate(name="lowtide__cpal_buf_1"):
    layout = row_cell(name, SITES, implants=None, hvt=False)
    width = layout.width

    # Every NMOS is nfet_01v8_lvt: lvtn covers the NMOS row over the whole
    # width from the lower cell edge, so that it merges with the lvtn of any
    # CPAL cell beside it or in the mirrored row where they overlap (a region
    # of its own would stand within 0.38 of theirs at some offsets, against
    # lvtn.2). It reaches 0.18 above the gates (lvtn.4b) only 0.19 in from
    # the sides, so that it keeps 0.38 from a neighbour's hvtp (lvtn.9) and
    # leaves 0.38 between its own top and that of a CPAL cell beside it.
    top = N_TOP + tech.LVTN_GATE_ENCLOSURE
    inset = LVTN_SIDE_INSET
    layout.rect("lvtn", (0, 0, width, row.NWELL_BOTTOM - tech.LVTN_HVTP_SPACE))
    layout.rect("lvtn", (inset, 0, width - inset, top))

    # implants: nsdm band below the gate contacts, psdm band above the lower ones
    layout.rect("nsdm", (0, -row.IMPLANT_OVERHANG, width, N_TOP + 125))
    layout.rect("psdm", (0, P_Y0 - 125, width, row.ROW_HEIGHT + row.IMPLANT_OVERHANG))

    # ------------------------------------------------------------------
    # Transistors
    # ------------------------------------------------------------------
    layout.place("mos_strip", columns=[A0, A1, A2], nets=["IN", "X", "IN"],
                 gates=[(GN1, "IN"), (GN2, "INb")], y0=N_Y0, width=N_W)
    columns = [C0, C1, C2, C3, C4, C5, D4, D3, D2, D1, D0]
    nets = ["OUT", "PHI", "OUT", "PHI", "OUT", "VGND", "OUTb", "PHI", "OUTb", "PHI", "OUTb"]
    gates = [(GX1, "X"), (GX2, "X"), (GX3, "X"), (GX4, "X"), (G23, "OUTb"), (G34, "OUT"),
             (GY4, "Y"), (GY3, "Y"), (GY2, "Y"), (GY1, "Y")]
    cuts = [(N_Y0, N_TOP)] * len(columns)
    cuts[5] = LOW_CUT
    layout.place("mos_strip", columns=columns, nets=nets, gates=gates, y0=N_Y0, width=N_W, contacts=cuts)
    layout.place("mos_strip", columns=[B0, B1, B2], nets=["INb", "Y", "INb"],
                 gates=[(GN3, "IN"), (GN4, "INb")], y0=N_Y0, width=N_W)
    # MC1 and MC2: the risers of X and Y cross a VGND diffusion each
    for riser, net in ((X_RISER, "X"), (Y_RISER, "Y")):
        layout.place("mos_strip", columns=[riser - CAP_CONTACT, riser + CAP_CONTACT], nets=["VGND", "VGND"],
                     gates=[(riser, net)], y0=N_Y0, width=N_W, contacts=[LOW_CUT, LOW_CUT])
        _poly(layout, riser - CAP_LENGTH // 2, N_Y0 - tech.POLY_ENDCAP, riser + CAP_LENGTH // 2,
              N_TOP + tech.POLY_ENDCAP, net)
    layout.place("mos_strip", columns=[C3, C4], nets=["PHI", "OUT"], gates=[(GX4, "OUTb")],
                 y0=P_Y0, width=P_W)
    layout.place("mos_strip", columns=[D4, D3], nets=["OUTb", "PHI"], gates=[(GY4, "OUT")],
                 y0=P_Y0, width=P_W)

    # ------------------------------------------------------------------
    # CPL pairs: each input gate contacted beside its own column or under its jumper
    # ------------------------------------------------------------------
    low0, low1 = BRIDGE_LOW
    high0, high1 = BRIDGE_HIGH
    contacts = []
    for x, net in ((GN1 - 125, "IN"), (GN2, "INb"), (GN3, "IN"), (GN4 + 125, "INb")):
        layout.place("poly_contact", x=x, y=LOW, net=net, poly="v", li="v", npc=False)
        contacts.append((x, LOW))
    for x, net in ((GN1, "IN"), (GN4, "INb")):
        _poly(layout, x - 75, GATE_TOP_N - 10, x + 75, LOW, net)

    # ------------------------------------------------------------------
    # X and Y: contacts over their CPL columns, poly to the gaps beside strip C
    # ------------------------------------------------------------------
    line0, line1 = BOOT_LINE
    for net, column, riser, first, last in (("X", A1, X_RISER, X_RISER - 135, GX4 + 75),
                                            ("Y", B1, Y_RISER, GY4 - 75, Y_RISER + 135)):
        layout.place("poly_contact", x=column, y=BOOT, net=net, poly="v", li="v", npc=False)
        contacts.append((column, BOOT))
        _poly(layout, min(column, riser - 135), line0, max(column, riser + 135), line1, net)
        _poly(layout, riser - 135, N_Y0 - tech.POLY_ENDCAP, riser + 135, line1, net)
        _poly(layout, first, low0, last, low1, net)

    # ------------------------------------------------------------------
    # Latch gates: OUTb on N7 and P1, OUT on N8 and P2, contacts in steps
    # ------------------------------------------------------------------
    _poly(layout, G23 - 75, GATE_TOP_N - 10, G23 + 75, high1, "OUTb")
    _poly(layout, GX4 - 75, high0, G23 + 75, high1, "OUTb")
    _poly(layout, G34 - 75, GATE_TOP_N - 10, G34 + 75, high1, "OUT")
    _poly(layout, G34 - 75, high0, GY4 + 75, high1, "OUT")
    for net, (x, y) in (("OUTb", OUTB_GATE_CONTACT), ("OUT", OUT_GATE_CONTACT)):
        layout.place("poly_contact", x=x, y=y, net=net, poly="v", li="v", npc=False)
        contacts.append((x, y))

    # output jumpers in poly, under the PHI columns
    for net, points in JUMPERS.items():
        for x, y in points:
            layout.place("poly_contact", x=x, y=y, net=net, poly="h", li="h", npc=False)
            contacts.append((x, y))
        _poly(layout, points[0][0], JUMPER_LINE[0], points[-1][0], JUMPER_LINE[1], net)
    _npc(layout, contacts)

    # ------------------------------------------------------------------
    # li1 columns and cross connections
    # ------------------------------------------------------------------
    n0 = N_LI[0]
    _column(layout, OUT_BAR, 765, 1615, "OUT")
    _column(layout, A0, n0, 1615, "IN")
    _column(layout, A1, n0, BOOT + 165, "X")
    _column(layout, GN2, 765, 1615, "INb")
    _column(layout, A2, n0, 1275, "IN")
    _column(layout, B0, n0, 1615, "INb")
    _column(layout, GN3, 765, 1275, "IN")
    _column(layout, B1, n0, BOOT + 165, "Y")
    _column(layout, B2, n0, 1615, "INb")
    _column(layout, OUTB_BAR, 765, 1615, "OUTb")

    # output columns: walls under the PMOS, stubs to the jumper contacts elsewhere
    for x, net in ((C3, "PHI"), (C4, "OUT"), (D4, "OUTb"), (D3, "PHI")):
        _column(layout, x, n0, P_LI_TOP, net)
    for x, net in ((C0, "OUT"), (C2, "OUT"), (D2, "OUTb"), (D0, "OUTb")):
        _column(layout, x, n0, JUMPER_HIGH + 85, net)
    for x in (C1, D1):
        _column(layout, x, n0, row.track_y(2) + 85, "PHI")
    for x in (C5, X_RISER - CAP_CONTACT, X_RISER + CAP_CONTACT, Y_RISER - CAP_CONTACT, Y_RISER + CAP_CONTACT):
        _column(layout, x, 0, LOW_CUT[1] + 20, "VGND")

    x, y = OUTB_GATE_CONTACT
    _li(layout, x - 85, y - 85, D4 + 85, y + 85, "OUTb")
    x, y = OUT_GATE_CONTACT
    _li(layout, C4 - 85, y - 85, x + 85, y + 85, "OUT")

    # fill the notches between the jumper contacts and the latch segments
    _li(layout, C4 - 85, JUMPER_LOW - 85, C4 + 165, OUT_GATE_CONTACT[1] + 85, "OUT")
    _li(layout, D4 - 165, OUTB_GATE_CONTACT[1] - 85, D4 + 85, JUMPER_LOW + 85, "OUTb")

    # ------------------------------------------------------------------
    # met1 jumpers
    # ------------------------------------------------------------------
    _jumper(layout, 2, [OUT_BAR, C0], "OUT")
    _jumper(layout, 2, [C1, C3, D3, D1], "PHI")
    _jumper(layout, 2, [D0, OUTB_BAR], "OUTb")
    # the input landings step aside, 0.14 from the other input's landing
    a2_landing, b0_landing = A2 + 70, B0 - 70
    _li(layout, A2 - 85, row.track_y(3) - 85, a2_landing + 85, row.track_y(3) + 85, "IN")
    _li(layout, b0_landing - 85, row.track_y(4) - 85, B0 + 85, row.track_y(4) + 85, "INb")
    _jumper(layout, 3, [IN_BAR, a2_landing, GN3], "IN")
    _jumper(layout, 4, [GN2, b0_landing, INB_BAR], "INb")

    # ------------------------------------------------------------------
    # Pin bars
    # ------------------------------------------------------------------
    t2, t4 = row.track_y(2), row.track_y(4)
    for net, x, direction in (("OUT", OUT_BAR, "OUTPUT"), ("IN", IN_BAR, "INPUT"),
                              ("INb", INB_BAR, "INPUT"), ("OUTb", OUTB_BAR, "OUTPUT")):
        layout.pin(net, "li1", (x - 85, t2 - 85, x + 85, t4 + 85), direction)
    layout.pin("PHI", "li1", (PHI_BAR - 85, row.track_y(1) - 85, PHI_BAR + 85, row.track_y(5) + 85), "INPUT")
    return layout
