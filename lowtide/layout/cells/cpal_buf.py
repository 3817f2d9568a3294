# ------------------------------------------------------------------
# cpal_buf.py : lowtide__cpal_buf_1 and _2, two-phase CPAL buffers
# ------------------------------------------------------------------
"""CPAL buffer: CPL pairs N1-N4, pass devices N5 and N6, latch N7, N8, P1, P2.

One generator draws both drives from a floorplan (the function floorplan)
that places the columns from the number of fingers of N5 and N6 and the
length of MC1 and MC2 (DRIVES): lowtide__cpal_buf_1 has four fingers and
0.81, lowtide__cpal_buf_2 eight fingers and 2.16. N1 to N4 and the latch
are the same in both.

The NMOS row holds, left to right, the CPL pair A (N1, N2), the strip C (N5,
N7, N8, N6) and the CPL pair B (N3, N4), so X and Y reach the gates of N5 and
N6 over a short path. P1 and P2 are one finger each (sizes in
cells/lowtide__cpal_buf_1.spice and cells/lowtide__cpal_buf_2.spice): with
the plan's 0.84 um pass devices the extracted buf_1 lost the race between N5
and P2 at ss. Every NMOS is nfet_01v8_lvt and P1 and P2 are pfet_01v8, so
the cell has one lvtn band over its NMOS row and no hvtp: at ss the hvt PMOS
and standard N5 left the output of the previous bit near 1 V when PHI fell,
and that output won the next race (doc/datasheet.rst, section 9). MC1 and
MC2, under the risers of X and Y, hold the settled peak of X within 1.95 V.
IN crosses C on t3, INb on t4 and PHI joins its columns on t2, so OUT and
OUTb have their pin bars at the cell ends, clear of those jumpers. The drains
of each output are joined by a poly jumper under the PHI columns.
"""

from dataclasses import dataclass

from lowtide.layout import primitives as prim
from lowtide.layout import tech
from lowtide.layout import template as row
from lowtide.layout.cells.common import row_cell
from lowtide.views.models import ArcModel, CellModel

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
PHI_BRIDGE = (1930, P_LI_TOP)         # li1 from the PHI pin bar to the next PHI column, above t5

# ==================================================================
# Columns (nm)
# ==================================================================

OUT_BAR = row.column_x(0)
# pair A: N1 (gate IN), N2 (gate INb)
A0, GN1, A1, GN2, A2 = 690, 905, 1120, 1460, 1800
IN_BAR = A0
# X rises between pair A and strip C; below it the riser poly widens to the
# capacitor's length where it crosses a VGND diffusion of its own (MC1, and
# MC2 under Y). 1.10 from each neighbour at buf_1's 0.81 keeps difftap.3
# (1.065 would do) and puts the PHI pin bar on a vertical track.
RISER_GAP = 1100
PITCH = tech.CONTACTED_PITCH          # 430, contact to contact along a strip
LAST_GAP = 625                        # last gate of N5 or N6 to its outer drain, beside P1 or P2


def _riser_gap(cap_length):
    """Least distance from a riser to a neighbouring diffusion contact (difftap.3)."""
    cap_diff_end = cap_length // 2 + tech.LICON_GATE_SPACE + tech.CONTACT + tech.LICON_DIFF_ENCLOSURE
    return tech.DIFF_SPACE + tech.DIFF_END + cap_diff_end


@dataclass(frozen=True)
class Floorplan:
    """Columns of one drive of the buffer, from the fingers of N5 and N6 and the length of MC1 and MC2."""
    fingers: int
    cap_length: int
    sites: int
    x_riser: int
    c: tuple        # N5: drains OUT at the even columns, sources PHI at the odd ones
    gx: tuple       # N5 gates, left to right
    g23: int        # N7 (gate OUTb)
    c5: int         # VGND of N7 and N8
    g34: int        # N8 (gate OUT)
    d: tuple        # N6, mirrored: d[k] mirrors c[k]
    gy: tuple       # N6 gates, gy[j] mirrors gx[j]
    y_riser: int
    b0: int
    gn3: int
    b1: int
    gn4: int
    b2: int

    @property
    def cap_contact(self):
        """VGND columns of MC1 and MC2 from their riser."""
        return self.cap_length // 2 + tech.LICON_GATE_SPACE + tech.CONTACT // 2

    @property
    def phi_bar(self):
        return self.c[-2]

    @property
    def outb_bar(self):
        return row.column_x(self.sites - 1)


def floorplan(fingers, cap_length):
    """Place strip C and pair B for N5 and N6 in `fingers` fingers and MC1 and MC2 `cap_length` long."""
    if fingers < 2 or fingers % 2:
        raise ValueError(f"N5 and N6 need an even number of fingers, so that both outer columns are drains, not {fingers}")
    gap = max(RISER_GAP, _riser_gap(cap_length))
    x_riser = A2 + gap
    # the PHI pin bar, on the source beside P1, must lie on a vertical track
    phi_offset = PITCH * (fingers - 1)
    c0 = x_riser + gap
    while not row.is_column(c0 + phi_offset):
        c0 += tech.GRID
    c = tuple(c0 + PITCH * k for k in range(fingers)) + (c0 + phi_offset + LAST_GAP,)
    gx = tuple(c0 + PITCH * k + PITCH // 2 for k in range(fingers))
    g23, c5, g34 = c[-1] + 450, c[-1] + 690, c[-1] + 930
    # N6 mirrors N5 about the latch: outer drain, last gate, then the pitch
    d_outer = g34 + 450
    d = tuple(d_outer + LAST_GAP + PITCH * (fingers - 1 - k) for k in range(fingers)) + (d_outer,)
    gy = tuple(d_outer + LAST_GAP - PITCH // 2 + PITCH * (fingers - j) for j in range(1, fingers + 1))
    y_riser = d[0] + gap
    # pair B against the OUTb pin bar, in as few sites as keep difftap.3 from MC2
    sites = 0
    while True:
        sites += 1
        b2 = row.column_x(sites - 2)
        if b2 - 1110 - y_riser >= _riser_gap(cap_length):
            break
    return Floorplan(fingers, cap_length, sites, x_riser, c, gx, g23, c5, g34, d, gy, y_riser,
                     b2 - 1110, b2 - 770, b2 - 430, b2 - 215, b2)


# the two drives: N5 and N6 fingers and the length of MC1 and MC2 (nm)
DRIVES = {"lowtide__cpal_buf_1": (4, 810), "lowtide__cpal_buf_2": (8, 2160)}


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
                if dx * dx + dy * dy < tech.NPC_SPACE * tech.NPC_SPACE:
                    boxes[i] = [min(a[0], b[0]), min(a[1], b[1]), max(a[2], b[2]), max(a[3], b[3])]
                    del boxes[j]
                    merged = True
                    break
            if merged:
                break
    for b in boxes:
        layout.rect("npc", tuple(b))


def generate(name="lowtide__cpal_buf_1"):
    try:
        fingers, cap_length = DRIVES[name]
    except KeyError:
        raise ValueError(f"no drive of the CPAL buffer is named {name}; "
                         f"the drives are {', '.join(DRIVES)}") from None
    plan = floorplan(fingers, cap_length)
    c, d, gx, gy = plan.c, plan.d, plan.gx, plan.gy
    layout = row_cell(name, plan.sites, implants=None, hvt=False)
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
    n5_nets = ["OUT" if k % 2 == 0 else "PHI" for k in range(len(c))]
    columns = list(c) + [plan.c5] + list(d[::-1])
    nets = n5_nets + ["VGND"] + [net.replace("OUT", "OUTb") for net in n5_nets[::-1]]
    gates = ([(x, "X") for x in gx] + [(plan.g23, "OUTb"), (plan.g34, "OUT")]
             + [(x, "Y") for x in gy[::-1]])
    cuts = [(N_Y0, N_TOP)] * len(columns)
    cuts[len(c)] = LOW_CUT
    layout.place("mos_strip", columns=columns, nets=nets, gates=gates, y0=N_Y0, width=N_W, contacts=cuts)
    layout.place("mos_strip", columns=[plan.b0, plan.b1, plan.b2], nets=["INb", "Y", "INb"],
                 gates=[(plan.gn3, "IN"), (plan.gn4, "INb")], y0=N_Y0, width=N_W)
    # MC1 and MC2: the risers of X and Y cross a VGND diffusion each
    reach = plan.cap_contact
    for riser, net in ((plan.x_riser, "X"), (plan.y_riser, "Y")):
        layout.place("mos_strip", columns=[riser - reach, riser + reach], nets=["VGND", "VGND"],
                     gates=[(riser, net)], y0=N_Y0, width=N_W, contacts=[LOW_CUT, LOW_CUT])
        _poly(layout, riser - cap_length // 2, N_Y0 - tech.POLY_ENDCAP, riser + cap_length // 2,
              N_TOP + tech.POLY_ENDCAP, net)
    # P1 and P2 beside the outer drains of N5 and N6
    layout.place("mos_strip", columns=[c[-2], c[-1]], nets=["PHI", "OUT"], gates=[(gx[-1], "OUTb")],
                 y0=P_Y0, width=P_W)
    layout.place("mos_strip", columns=[d[-1], d[-2]], nets=["OUTb", "PHI"], gates=[(gy[-1], "OUT")],
                 y0=P_Y0, width=P_W)

    # ------------------------------------------------------------------
    # CPL pairs: each input gate contacted beside its own column or under its jumper
    # ------------------------------------------------------------------
    low0, low1 = BRIDGE_LOW
    high0, high1 = BRIDGE_HIGH
    contacts = []
    for x, net in ((GN1 - 125, "IN"), (GN2, "INb"), (plan.gn3, "IN"), (plan.gn4 + 125, "INb")):
        layout.place("poly_contact", x=x, y=LOW, net=net, poly="v", li="v", npc=False)
        contacts.append((x, LOW))
    for x, net in ((GN1, "IN"), (plan.gn4, "INb")):
        _poly(layout, x - 75, GATE_TOP_N - 10, x + 75, LOW, net)

    # ------------------------------------------------------------------
    # X and Y: contacts over their CPL columns, poly to the gaps beside strip C
    # ------------------------------------------------------------------
    line0, line1 = BOOT_LINE
    for net, column, riser, first, last in (("X", A1, plan.x_riser, plan.x_riser - 135, gx[-1] + 75),
                                            ("Y", plan.b1, plan.y_riser, gy[-1] - 75, plan.y_riser + 135)):
        layout.place("poly_contact", x=column, y=BOOT, net=net, poly="v", li="v", npc=False)
        contacts.append((column, BOOT))
        _poly(layout, min(column, riser - 135), line0, max(column, riser + 135), line1, net)
        _poly(layout, riser - 135, N_Y0 - tech.POLY_ENDCAP, riser + 135, line1, net)
        _poly(layout, first, low0, last, low1, net)

    # ------------------------------------------------------------------
    # Latch gates: OUTb on N7 and P1, OUT on N8 and P2, contacts in steps
    # ------------------------------------------------------------------
    g23, g34 = plan.g23, plan.g34
    _poly(layout, g23 - 75, GATE_TOP_N - 10, g23 + 75, high1, "OUTb")
    _poly(layout, gx[-1] - 75, high0, g23 + 75, high1, "OUTb")
    _poly(layout, g34 - 75, GATE_TOP_N - 10, g34 + 75, high1, "OUT")
    _poly(layout, g34 - 75, high0, gy[-1] + 75, high1, "OUT")
    outb_gate_contact = (g23 + 60, LOW)
    out_gate_contact = (g34 - 60, 1470)
    for net, (x, y) in (("OUTb", outb_gate_contact), ("OUT", out_gate_contact)):
        layout.place("poly_contact", x=x, y=y, net=net, poly="v", li="v", npc=False)
        contacts.append((x, y))

    # output jumpers in poly, under the PHI columns: every drain of N5 (N6)
    # but the outer one contacted high, the outer one low beside the latch
    jumpers = {"OUT": [(x, JUMPER_HIGH) for x in c[:-1:2]] + [(c[-1], JUMPER_LOW)],
               "OUTb": [(d[-1], JUMPER_LOW)] + [(x, JUMPER_HIGH) for x in d[-3::-2]]}
    for net, points in jumpers.items():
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
    _column(layout, plan.b0, n0, 1615, "INb")
    _column(layout, plan.gn3, 765, 1275, "IN")
    _column(layout, plan.b1, n0, BOOT + 165, "Y")
    _column(layout, plan.b2, n0, 1615, "INb")
    _column(layout, plan.outb_bar, 765, 1615, "OUTb")

    # output columns: walls under the PMOS, stubs to the jumper contacts elsewhere
    for x, net in ((c[-2], "PHI"), (c[-1], "OUT"), (d[-1], "OUTb"), (d[-2], "PHI")):
        _column(layout, x, n0, P_LI_TOP, net)
    for x in c[:-2:2]:
        _column(layout, x, n0, JUMPER_HIGH + 85, "OUT")
    for x in d[:-2:2]:
        _column(layout, x, n0, JUMPER_HIGH + 85, "OUTb")
    for x in list(c[1:-4:2]) + list(d[1:-2:2]):
        _column(layout, x, n0, row.track_y(2) + 85, "PHI")
    _column(layout, c[-4], n0, PHI_BRIDGE[1], "PHI")
    _li(layout, c[-4] - 85, PHI_BRIDGE[0], c[-2] + 85, PHI_BRIDGE[1], "PHI")
    for x in (plan.c5, plan.x_riser - reach, plan.x_riser + reach, plan.y_riser - reach, plan.y_riser + reach):
        _column(layout, x, 0, LOW_CUT[1] + 20, "VGND")

    x, y = outb_gate_contact
    _li(layout, x - 85, y - 85, d[-1] + 85, y + 85, "OUTb")
    x, y = out_gate_contact
    _li(layout, c[-1] - 85, y - 85, x + 85, y + 85, "OUT")

    # fill the notches between the jumper contacts and the latch segments
    _li(layout, c[-1] - 85, JUMPER_LOW - 85, c[-1] + 165, out_gate_contact[1] + 85, "OUT")
    _li(layout, d[-1] - 165, outb_gate_contact[1] - 85, d[-1] + 85, JUMPER_LOW + 85, "OUTb")

    # ------------------------------------------------------------------
    # met1 jumpers
    # ------------------------------------------------------------------
    _jumper(layout, 2, [OUT_BAR, c[0]], "OUT")
    # The PHI pin bar carries no cut on t2: the block's phi1 tap drops an
    # mcon on the bar at t1, 0.17 below, against the 0.19 of ct.2. The bar
    # joins the t2 jumper through li1 to the next PHI column, above t5.
    _jumper(layout, 2, list(c[1:-2:2]) + list(d[-2::-2]), "PHI")
    _jumper(layout, 2, [d[0], plan.outb_bar], "OUTb")
    # the input landings step aside, 0.14 from the other input's landing
    a2_landing, b0_landing = A2 + 70, plan.b0 - 70
    _li(layout, A2 - 85, row.track_y(3) - 85, a2_landing + 85, row.track_y(3) + 85, "IN")
    _li(layout, b0_landing - 85, row.track_y(4) - 85, plan.b0 + 85, row.track_y(4) + 85, "INb")
    _jumper(layout, 3, [IN_BAR, a2_landing, plan.gn3], "IN")
    _jumper(layout, 4, [GN2, b0_landing, plan.b2], "INb")

    # ------------------------------------------------------------------
    # Pin bars
    # ------------------------------------------------------------------
    t2, t4 = row.track_y(2), row.track_y(4)
    for net, x, direction in (("OUT", OUT_BAR, "OUTPUT"), ("IN", IN_BAR, "INPUT"),
                              ("INb", plan.b2, "INPUT"), ("OUTb", plan.outb_bar, "OUTPUT")):
        layout.pin(net, "li1", (x - 85, t2 - 85, x + 85, t4 + 85), direction)
    phi = plan.phi_bar
    layout.pin("PHI", "li1", (phi - 85, row.track_y(1) - 85, phi + 85, row.track_y(5) + 85), "INPUT")
    return layout
