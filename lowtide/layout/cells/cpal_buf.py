# ------------------------------------------------------------------
# cpal_buf.py : lowtide__cpal_buf_1 and _2, two-phase CPAL buffers
# ------------------------------------------------------------------
"""CPAL buffer: CPL pairs N1-N4, pass devices N5 and N6, latch N7, N8, P1, P2.

One generator draws the buffer at any Sizes: the fingers of N5 and N6, of
N7 and N8 and of P1 and P2, every one 0.42 wide, and the length of MC1 and
MC2 (none at 0). The function floorplan places the columns from them, and
the function schematic writes the matching subcircuit. DRIVES holds the two
drives of the library: lowtide__cpal_buf_1 has four fingers of N5 and 0.81,
lowtide__cpal_buf_2 eight fingers and 2.16, with one finger of N1 to N4 and
of the latch in both.

The NMOS row holds, left to right, the CPL pair A (N1, N2), the strip C (N5,
N7, N8, N6) and the CPL pair B (N3, N4), so X and Y reach the gates of N5 and
N6 over a short path. In the drives P1 and P2 are one finger each (sizes
in cells/lowtide__cpal_buf_1.spice and cells/lowtide__cpal_buf_2.spice):
with the plan's 0.84 um pass devices the extracted buf_1 lost the race
between N5 and P2 at ss. Every NMOS is nfet_01v8_lvt and P1 and P2 are pfet_01v8, so
the cell has one lvtn band over its NMOS row and no hvtp: at ss the hvt PMOS
and standard N5 left the output of the previous bit near 1 V when PHI fell,
and that output won the next race (doc/datasheet.rst, section 9). MC1 and
MC2, under the risers of X and Y, lower the settled peak of X (still over
1.95 V at tt, doc/datasheet.rst, section 8).
P1 and P2 stand 0.37 below the upper cell edge: a static cell in the
mirrored row brings its hvtp 0.19 past that edge, and a gate outside hvtp
keeps 0.18 from it (hvtp.4). A poly bar above them joins the gate of P1
(P2) to the innermost gate of N7 (N8), which rises past the PMOS row.
The devices are laygo2 templates on the placement grid, and the pin bars
and met1 jumpers are routed on the routing grid and on a grid of the
cell's own contact columns.
IN crosses C on t3, INb on t4 and PHI joins its columns on t2, so OUT and
OUTb have their pin bars at the cell ends, clear of those jumpers. The drains
of each output are joined by a poly jumper under the PHI columns.
"""

from dataclasses import dataclass
from itertools import count

from lowtide.layout import primitives as prim
from lowtide.layout import tech, technology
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
P_W = 420                             # PMOS diffusion, one finger per device,
P_Y0 = row.STD_PMOS_TOP - P_W         # its gates 0.18 clear of a static neighbour's hvtp (hvtp.4)
N_TOP = N_Y0 + N_W
GATE_TOP_N = N_TOP + 130              # poly.8 end cap
BRIDGE_LOW = (730, 880)               # poly joins just above the NMOS row
BRIDGE_HIGH = (P_Y0 - 225, P_Y0 - 75)  # poly joins of N7's (N8's) fingers, just below the PMOS row
TOP_BAR = (P_Y0 + P_W + 75, P_Y0 + P_W + 225)   # poly above the PMOS row: P1 (P2) gate to N7's (N8's)
BOOT_LINE = (1395, 1545)              # X and Y from their contacts to the gaps
JUMPER_LINE = (1090, 1240)            # OUT and OUTb poly jumpers
LOW = 930                             # gate contacts just above the NMOS row
BOOT = 1470                           # X and Y contacts over the CPL pairs
JUMPER_HIGH, JUMPER_LOW = 1225, 1150  # jumper contacts over and beside the X and Y joins
OUT_CONTACT = 1470                    # OUT gate contact beside the common VGND, one finger of P1 and P2
# PMOS contacts keep licon.4 from the npc of that contact, which merges
# with the npc of the jumper contact beside P1's drain: their span starts
# licon.5c below that line
P_CUT = (OUT_CONTACT + tech.CONTACT // 2 + tech.NPC_ENCLOSURE + tech.LICON_NPC_SPACE - tech.LICON_DIFF_END - P_Y0,
         P_W)
LVTN_SIDE_INSET = 190                 # lvtn above 0.81 from a cell side: 0.38 to a neighbour's lvtn or hvtp
LOW_CUT = (N_Y0, 525)                 # VGND contact kept low, clear of a gate contact
GROUND_CUT = (0, LOW_CUT[1] - N_Y0)   # the same from the diffusion's lower edge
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
LATCH_GAP = 450                       # outer drain of N5 (N6) to the first gate of N7 (N8), beside its jumper contact
LATCH_CENTRE = 240                    # innermost gate of N7 (N8) to their common VGND, one finger each
LATCH_CENTRE_WIDE = 275               # the same beside an inner OUT drain, which pushes the OUTb contact over
OUTB_CONTACT_SHIFT = (60, 125)        # OUTb gate contact right of the innermost N7 gate: one finger, more
DIFF_BREAK = 2 * tech.DIFF_END + tech.DIFF_SPACE   # 520, column to column across a break in a strip
# Without MC1 and MC2 the risers stop above the NMOS row: 0.335 from pair A
# (B) keeps difftap.3 between the pair and strip C, and 0.51 from strip C
# keeps poly.2 to the jumper contact on its outer drain.
CAPLESS_GAPS = (335, 510)
# With two fingers of P1 and P2, a PHI column in the PMOS row between them
# drops to the t2 jumper, so OUT and OUTb cross it in poly: OUT high from a
# contact left of it, OUTb low from one right of it.
PHI_DROP_SIDE = 340                   # PHI drop to the OUT and OUTb contacts beside it
CROSS_REACH = 450                     # cross-over contact to the nearest gate of the other net
OUT_CROSS = 1350                      # OUT cross-over line, OUTb's at BRIDGE_LOW
OUT_CROSS_CONTACT = JUMPER_HIGH       # OUT cross-over contact, licon.9 with psdm.5a below the PMOS row


# ==================================================================
# Sizes
# ==================================================================

N5_FINGERS = range(4, 17, 2)
N7_FINGERS = range(1, 5)
P1_FINGERS = range(1, 3)
CAP_LENGTHS = (270, 2160)


@dataclass(frozen=True)
class Sizes:
    """Fingers of N5 and N6, of N7 and N8 and of P1 and P2 (0.42 each), and the length of MC1 and MC2 in nm."""
    n5_fingers: int
    n7_fingers: int
    p1_fingers: int
    cap_length: int

    def __post_init__(self):
        for name, value in vars(self).items():
            if not isinstance(value, int) or isinstance(value, bool):
                raise ValueError(f"CPAL buffer sizes: {name} must be a whole number, not {value!r}")
        if self.n5_fingers not in N5_FINGERS:
            raise ValueError(f"CPAL buffer sizes: N5 and N6 take an even number of fingers from "
                             f"{N5_FINGERS.start} to {N5_FINGERS.stop - 1}, not {self.n5_fingers}")
        if self.n7_fingers not in N7_FINGERS:
            raise ValueError(f"CPAL buffer sizes: N7 and N8 take 1 to {N7_FINGERS.stop - 1} fingers, "
                             f"not {self.n7_fingers}")
        if self.p1_fingers not in P1_FINGERS:
            raise ValueError(f"CPAL buffer sizes: P1 and P2 take 1 or 2 fingers, not {self.p1_fingers}")
        low, high = CAP_LENGTHS
        on_grid = self.cap_length % (2 * tech.GRID) == 0
        if self.cap_length and not (low <= self.cap_length <= high and on_grid):
            raise ValueError(f"CPAL buffer sizes: MC1 and MC2 are 0 (none) or {low} to {high} nm long "
                             f"in steps of {2 * tech.GRID} nm, not {self.cap_length}")

    def __str__(self):
        cap = f"0.42 x {self.cap_length / 1000:g}" if self.cap_length else "none"
        return (f"N5 and N6 {self.n5_fingers} x 0.42, N7 and N8 {self.n7_fingers} x 0.42, "
                f"P1 and P2 {self.p1_fingers} x 0.42, MC1 and MC2 {cap}")


# the two drives of the library
DRIVES = {"lowtide__cpal_buf_1": Sizes(4, 1, 1, 810), "lowtide__cpal_buf_2": Sizes(8, 1, 1, 2160)}


def _riser_gap(cap_length):
    """Least distance from a riser to a neighbouring diffusion contact (difftap.3)."""
    cap_diff_end = cap_length // 2 + tech.LICON_GATE_SPACE + tech.CONTACT + tech.LICON_DIFF_ENCLOSURE
    return tech.DIFF_SPACE + tech.DIFF_END + cap_diff_end


# ==================================================================
# Floorplan
# ==================================================================

@dataclass(frozen=True)
class Floorplan:
    """Columns of one size of the buffer."""
    sizes: Sizes
    sites: int
    x_riser: int
    c: tuple        # N5: drains OUT at the even columns, sources PHI at the odd ones
    gx: tuple       # N5 gates, left to right
    n7: tuple       # N7 columns right of c[-1] as (x, net), left to right; the last is VGND
    g7: tuple       # N7 gates, left to right
    centre: int     # N8's and N6's columns mirror N7's and N5's about this axis
    d: tuple        # N6, mirrored: d[k] mirrors c[k]
    gy: tuple       # N6 gates, gy[j] mirrors gx[j]
    y_riser: int
    b0: int
    gn3: int
    b1: int
    gn4: int
    b2: int

    @property
    def cap_length(self):
        return self.sizes.cap_length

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

    @property
    def shared(self):
        """True when N7 and N8 share the VGND column on the axis."""
        return self.n7[-1][0] == self.centre

    def mirror(self, x):
        return 2 * self.centre - x

    @property
    def n8(self):
        """N8 columns as (x, net), left to right."""
        return tuple((self.mirror(x), net.replace("OUT", "OUTb")) for x, net in self.n7[::-1])

    @property
    def g8(self):
        """N8 gates, left to right."""
        return tuple(self.mirror(x) for x in self.g7[::-1])

    def strips(self):
        """NMOS strips of strip C as (columns, nets, gates), split wherever no gate lies between two columns."""
        columns = [(x, "OUT" if k % 2 == 0 else "PHI") for k, x in enumerate(self.c)]
        gates = [(x, "X") for x in self.gx]
        even = self.sizes.n7_fingers % 2 == 0
        if even:
            gates.append(None)
        columns += self.n7
        gates += [(x, "OUTb") for x in self.g7]
        if self.shared:
            columns += self.n8[1:]
        else:
            gates.append(None)
            columns += self.n8
        gates += [(x, "OUT") for x in self.g8]
        if even:
            gates.append(None)
        columns += [(x, "OUTb" if k % 2 == 0 else "PHI") for k, x in reversed(list(enumerate(self.d)))]
        gates += [(x, "Y") for x in self.gy[::-1]]

        strips, first = [], 0
        for k, gate in enumerate(gates + [None]):
            if gate is None:
                strip = columns[first:k + 1]
                strips.append(([x for x, _ in strip], [net for _, net in strip], gates[first:k]))
                first = k + 1
        return strips


def floorplan(sizes):
    """Place strip C and pair B for a Sizes."""
    fingers, cap_length = sizes.n5_fingers, sizes.cap_length
    if cap_length:
        pair_gap = strip_gap = max(RISER_GAP, _riser_gap(cap_length))
    else:
        pair_gap, strip_gap = CAPLESS_GAPS
    x_riser = A2 + pair_gap
    # the PHI pin bar, on the source beside P1, must lie on a vertical track
    phi_offset = PITCH * (fingers - 1)
    c0 = x_riser + strip_gap
    while not row.is_column(c0 + phi_offset):
        c0 += tech.GRID
    c = tuple(c0 + PITCH * k for k in range(fingers)) + (c0 + phi_offset + LAST_GAP,)
    gx = tuple(c0 + PITCH * k + PITCH // 2 for k in range(fingers))

    # N7 shares the outer drain of N5 when its fingers are odd and starts on
    # a VGND column of its own past a break when they are even, so that its
    # innermost column is a VGND beside N8 either way
    count = sizes.n7_fingers
    if count % 2:
        n7, first_gate = [], c[-1] + LATCH_GAP
    else:
        n7, first_gate = [(c[-1] + DIFF_BREAK, "VGND")], c[-1] + DIFF_BREAK + PITCH // 2
    g7 = tuple(first_gate + PITCH * k for k in range(count))
    for k, x in enumerate(g7[:-1]):
        n7.append((x + PITCH // 2, "VGND" if (count - k) % 2 else "OUT"))
    if sizes.p1_fingers == 1:
        centre = g7[-1] + (LATCH_CENTRE if count == 1 else LATCH_CENTRE_WIDE)
        n7.append((centre, "VGND"))
    else:
        n7.append((g7[-1] + PITCH // 2, "VGND"))
        centre = g7[-1] + CROSS_REACH + PHI_DROP_SIDE

    # N6 mirrors N5 about the latch: outer drain, last gate, then the pitch
    d_outer = 2 * centre - c[-1]
    d = tuple(d_outer + LAST_GAP + PITCH * (fingers - 1 - k) for k in range(fingers)) + (d_outer,)
    gy = tuple(d_outer + LAST_GAP - PITCH // 2 + PITCH * (fingers - j) for j in range(1, fingers + 1))
    y_riser = d[0] + strip_gap
    # pair B against the OUTb pin bar, in as few sites as keep difftap.3 from MC2
    sites = 0
    while True:
        sites += 1
        b2 = row.column_x(sites - 2)
        if b2 - 1110 - y_riser >= (_riser_gap(cap_length) if cap_length else pair_gap):
            break
    return Floorplan(sizes, sites, x_riser, c, gx, tuple(n7), g7, centre, d, gy, y_riser,
                     b2 - 1110, b2 - 770, b2 - 430, b2 - 215, b2)


def _li(layout, x0, y0, x1, y1, net):
    layout.rect("li1", (x0, y0, x1, y1), net)


def _column(layout, x, y0, y1, net):
    _li(layout, x - 85, y0, x + 85, y1, net)


def _poly(layout, x0, y0, x1, y1, net):
    layout.rect("poly", (x0, y0, x1, y1), net)


# ==================================================================
# Devices on the placement grid, wires on the routing grids
# ==================================================================

class _Drawing:
    """The buffer's layout with its templates and grids.

    Each device is placed at the site that holds its first column, its
    columns given from there, because the contacted pitch (0.43) and the
    riser gaps do not fall on whole sites.
    """

    def __init__(self, layout, contacts):
        self.layout = layout
        self.templates = technology.load_templates()
        grids = technology.load_grids(self.templates)
        self.placement, self.routing = grids["placement"], grids["routing"]
        self.columns = sorted(set(contacts))
        self.contacts = technology.contact_grid(f"{layout.name}_contacts", self.columns, layout.width,
                                                self.templates)
        self._serial = count(1)

    def _place(self, template, name, site, row_index, params):
        instance = self.templates[template].generate(name=name, params=params)
        self.layout.place(instance, self.placement, [site, row_index])

    def strip(self, name, columns, nets, gates, pmos=False, cuts=None):
        site = columns[0] // row.SITE_WIDTH
        origin = site * row.SITE_WIDTH
        params = {"columns": [x - origin for x in columns], "nets": list(nets),
                  "gates": [(x - origin, net) for x, net in gates], "width": P_W if pmos else N_W, "cuts": cuts}
        if pmos:
            params["lift"] = P_Y0 - row.PMOS_BOTTOM_CONTACTED
            self._place("pmos_fingers", name, site, technology.PMOS_ROW, params)
        else:
            params["drop"] = row.NMOS_TOP_CONTACTED - N_TOP
            self._place("nmos_fingers", name, site, technology.NMOS_ROW, params)

    def capacitor(self, name, riser, length, reach, net):
        site = riser // row.SITE_WIDTH
        params = {"offset": riser - site * row.SITE_WIDTH, "length": length, "reach": reach, "net": net,
                  "width": N_W, "drop": row.NMOS_TOP_CONTACTED - N_TOP, "cut": GROUND_CUT}
        self._place("mos_cap", name, site, technology.NMOS_ROW, params)

    def gate_contact(self, x, y, net, poly="v", li="v"):
        site = x // row.SITE_WIDTH
        params = {"offset": x - site * row.SITE_WIDTH, "lift": y - row.POLY_CONTACT_Y, "net": net,
                  "poly": poly, "li": li}
        self._place("poly_landing", f"G{next(self._serial)}", site, technology.GATE_ROW, params)

    def jumper(self, track, xs, net):
        """A met1 jumper on t<track> from the first contact to the last, with an mcon on each."""
        first, last = (self.columns.index(x) for x in (min(xs), max(xs)))
        self.layout.route(self.contacts, [[first, track], [last, track]], net=net, via_tag=[True, True])
        for x in xs:
            if x not in (min(xs), max(xs)):
                self.layout.via(self.contacts, [self.columns.index(x), track], net=net)

    def pin_bar(self, net, x, tracks, direction):
        if not row.is_column(x):
            raise ValueError(f"{self.layout.name}: pin {net} at x = {x} is off the vertical tracks")
        column = (x - row.COLUMN_OFFSET) // row.COLUMN_PITCH
        bar = self.layout.route(self.routing, [[column, tracks[0]], [column, tracks[1]]], net=net)
        self.layout.pin(net, bar, direction=direction)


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


def generate(name="lowtide__cpal_buf_1", sizes=None):
    """Draw the buffer under a cell name, at the sizes given or at those of the drive of that name."""
    if sizes is None:
        try:
            sizes = DRIVES[name]
        except KeyError:
            raise ValueError(f"no drive of the CPAL buffer is named {name}; "
                             f"the drives are {', '.join(DRIVES)}") from None
    plan = floorplan(sizes)
    cap_length = sizes.cap_length
    c, d, gx, gy = plan.c, plan.d, plan.gx, plan.gy
    g7, g8 = plan.g7, plan.g8
    layout = row_cell(name, plan.sites, implants=None, hvt=False)
    width = layout.width

    # met1 jumpers and the contacts each joins. The PHI pin bar carries no
    # cut on t2: the block's phi1 tap drops an mcon on the bar at t1, 0.17
    # below, against the 0.19 of ct.2. The bar joins the t2 jumper through
    # li1 to the next PHI column, above t5. The input landings step aside,
    # 0.14 from the other input's landing.
    phi_drops = [plan.centre] if sizes.p1_fingers == 2 else []
    a2_landing, b0_landing = A2 + 70, plan.b0 - 70
    jumpers = [(2, [OUT_BAR, c[0]], "OUT"),
               (2, list(c[1:-2:2]) + list(d[-2::-2]) + phi_drops, "PHI"),
               (2, [d[0], plan.outb_bar], "OUTb"),
               (3, [IN_BAR, a2_landing, plan.gn3], "IN"),
               (4, [GN2, b0_landing, plan.b2], "INb")]
    drawing = _Drawing(layout, [x for _, xs, _ in jumpers for x in xs])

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
    drawing.strip("NA", [A0, A1, A2], ["IN", "X", "IN"], [(GN1, "IN"), (GN2, "INb")])
    for k, (columns, nets, gates) in enumerate(plan.strips()):
        cuts = [GROUND_CUT if net == "VGND" else (0, N_W) for net in nets]
        drawing.strip(f"NC{k}", columns, nets, gates, cuts=cuts)
    drawing.strip("NB", [plan.b0, plan.b1, plan.b2], ["INb", "Y", "INb"], [(plan.gn3, "IN"), (plan.gn4, "INb")])

    # MC1 and MC2: the risers of X and Y cross a VGND diffusion each
    reach = plan.cap_contact
    if cap_length:
        for device, riser, net in (("MC1", plan.x_riser, "X"), ("MC2", plan.y_riser, "Y")):
            drawing.capacitor(device, riser, cap_length, reach, net)
    # P1 and P2 beside the outer drains of N5 and N6. Their second fingers
    # continue the innermost gates of N7 and N8 and share a PHI column on
    # the axis, with their drains on the inner columns beside those gates.
    if sizes.p1_fingers == 2 and sizes.n7_fingers == 1:
        drawing.strip("P12", [c[-2], c[-1], plan.centre, d[-1], d[-2]], ["PHI", "OUT", "PHI", "OUTb", "PHI"],
                      [(gx[-1], "OUTb"), (g7[-1], "OUTb"), (g8[0], "OUT"), (gy[-1], "OUT")], pmos=True,
                      cuts=[P_CUT] * 5)
    else:
        drawing.strip("P1", [c[-2], c[-1]], ["PHI", "OUT"], [(gx[-1], "OUTb")], pmos=True, cuts=[P_CUT] * 2)
        drawing.strip("P2", [d[-1], d[-2]], ["OUTb", "PHI"], [(gy[-1], "OUT")], pmos=True, cuts=[P_CUT] * 2)
    if sizes.p1_fingers == 2 and sizes.n7_fingers > 1:
        drawing.strip("P12", [g7[-1] - PITCH // 2, plan.centre, g8[0] + PITCH // 2], ["OUT", "PHI", "OUTb"],
                      [(g7[-1], "OUTb"), (g8[0], "OUT")], pmos=True, cuts=[P_CUT] * 3)

    # ------------------------------------------------------------------
    # CPL pairs: each input gate contacted beside its own column or under its jumper
    # ------------------------------------------------------------------
    low0, low1 = BRIDGE_LOW
    high0, high1 = BRIDGE_HIGH
    contacts = []
    for x, net in ((GN1 - 125, "IN"), (GN2, "INb"), (plan.gn3, "IN"), (plan.gn4 + 125, "INb")):
        drawing.gate_contact(x, LOW, net)
        contacts.append((x, LOW))
    for x, net in ((GN1, "IN"), (plan.gn4, "INb")):
        _poly(layout, x - 75, GATE_TOP_N - 10, x + 75, LOW, net)

    # ------------------------------------------------------------------
    # X and Y: contacts over their CPL columns, poly to the gaps beside strip C
    # ------------------------------------------------------------------
    line0, line1 = BOOT_LINE
    riser_bottom = N_Y0 - tech.POLY_ENDCAP if cap_length else low0
    for net, column, riser, first, last in (("X", A1, plan.x_riser, plan.x_riser - 135, gx[-1] + 75),
                                            ("Y", plan.b1, plan.y_riser, gy[-1] - 75, plan.y_riser + 135)):
        drawing.gate_contact(column, BOOT, net)
        contacts.append((column, BOOT))
        _poly(layout, min(column, riser - 135), line0, max(column, riser + 135), line1, net)
        _poly(layout, riser - 135, riser_bottom, riser + 135, line1, net)
        _poly(layout, first, low0, last, low1, net)

    # ------------------------------------------------------------------
    # Latch gates: OUTb on N7 and P1, OUT on N8 and P2
    # ------------------------------------------------------------------
    # The innermost gates of N7 and N8 rise past the PMOS row, where a poly
    # bar above it joins each to the gate of P1 (P2); their other fingers
    # join them just below the PMOS row.
    top0, top1 = TOP_BAR
    for x in g7:
        _poly(layout, x - 75, GATE_TOP_N - 10, x + 75, top1 if x == g7[-1] else high1, "OUTb")
    for x in g8:
        _poly(layout, x - 75, GATE_TOP_N - 10, x + 75, top1 if x == g8[0] else high1, "OUT")
    if len(g7) > 1:
        _poly(layout, g7[0] - 75, high0, g7[-1] + 75, high1, "OUTb")
        _poly(layout, g8[0] - 75, high0, g8[-1] + 75, high1, "OUT")
    _poly(layout, gx[-1] - 75, top0, g7[-1] + 75, top1, "OUTb")
    _poly(layout, g8[0] - 75, top0, gy[-1] + 75, top1, "OUT")
    if sizes.p1_fingers == 1:
        # contacts in steps beside the common VGND: OUTb low, OUT high
        shift = OUTB_CONTACT_SHIFT[0 if sizes.n7_fingers == 1 else 1]
        outb_gate_contact = (g7[-1] + shift, LOW)
        out_gate_contact = (g8[0] - 60, OUT_CONTACT)
        poly_shape = "v"
    else:
        # cross-overs under the PHI drop on the axis
        outb_gate_contact = (plan.centre + PHI_DROP_SIDE, LOW)
        out_gate_contact = (plan.centre - PHI_DROP_SIDE, OUT_CROSS_CONTACT)
        poly_shape = "h"
        _poly(layout, g7[-1] - 75, low0, outb_gate_contact[0], low1, "OUTb")
        _poly(layout, out_gate_contact[0], OUT_CROSS - 75, g8[0] + 75, OUT_CROSS + 75, "OUT")
    for net, (x, y) in (("OUTb", outb_gate_contact), ("OUT", out_gate_contact)):
        drawing.gate_contact(x, y, net, poly=poly_shape)
        contacts.append((x, y))

    # output jumpers in poly, under the PHI columns: every drain of N5 (N6)
    # but the outer one contacted high, the outer one low beside the latch
    poly_jumpers = {"OUT": [(x, JUMPER_HIGH) for x in c[:-1:2]] + [(c[-1], JUMPER_LOW)],
                    "OUTb": [(d[-1], JUMPER_LOW)] + [(x, JUMPER_HIGH) for x in d[-3::-2]]}
    for net, points in poly_jumpers.items():
        for x, y in points:
            drawing.gate_contact(x, y, net, poly="h", li="h")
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
    grounds = list(dict.fromkeys(x for x, net in plan.n7 + plan.n8 if net == "VGND"))
    if cap_length:
        grounds += [plan.x_riser - reach, plan.x_riser + reach, plan.y_riser - reach, plan.y_riser + reach]
    for x in grounds:
        _column(layout, x, 0, LOW_CUT[1] + 20, "VGND")

    x, y = outb_gate_contact
    _li(layout, x - 85, y - 85, d[-1] + 85, y + 85, "OUTb")
    x, y = out_gate_contact
    _li(layout, c[-1] - 85, y - 85, x + 85, y + 85, "OUT")

    # fill the notches between the jumper contacts and the latch segments
    _li(layout, c[-1] - 85, JUMPER_LOW - 85, c[-1] + 165, out_gate_contact[1] + 85, "OUT")
    _li(layout, d[-1] - 165, outb_gate_contact[1] - 85, d[-1] + 85, JUMPER_LOW + 85, "OUTb")

    # inner drains of N7 and N8 up to their own latch segments, or to the
    # PMOS row beside the innermost gates under the second fingers of P1 and P2
    walls = (g7[-1] - PITCH // 2, g8[0] + PITCH // 2) if sizes.p1_fingers == 2 else ()
    for x, net in plan.n7:
        if net == "OUT":
            _column(layout, x, n0, P_LI_TOP if x in walls else out_gate_contact[1] + 85, "OUT")
    for x, net in plan.n8:
        if net == "OUTb":
            _column(layout, x, n0, P_LI_TOP if x in walls else outb_gate_contact[1] + 85, "OUTb")
    for x in phi_drops:
        _column(layout, x, row.track_y(2) - 85, P_LI_TOP, "PHI")

    # ------------------------------------------------------------------
    # met1 jumpers
    # ------------------------------------------------------------------
    _li(layout, A2 - 85, row.track_y(3) - 85, a2_landing + 85, row.track_y(3) + 85, "IN")
    _li(layout, b0_landing - 85, row.track_y(4) - 85, plan.b0 + 85, row.track_y(4) + 85, "INb")
    for track, xs, net in jumpers:
        drawing.jumper(track, xs, net)

    # ------------------------------------------------------------------
    # Pin bars
    # ------------------------------------------------------------------
    for net, x, direction in (("OUT", OUT_BAR, "OUTPUT"), ("IN", IN_BAR, "INPUT"),
                              ("INb", plan.b2, "INPUT"), ("OUTb", plan.outb_bar, "OUTPUT")):
        drawing.pin_bar(net, x, (2, 4), direction)
    drawing.pin_bar("PHI", plan.phi_bar, (1, 5), "INPUT")
    return layout


# ==================================================================
# Schematic
# ==================================================================

NFET_LVT = "sky130_fd_pr__nfet_01v8_lvt"
PFET_STD = "sky130_fd_pr__pfet_01v8"
PORTS = "IN INb OUT OUTb PHI VGND VNB VPB VPWR"


def schematic(name, sizes):
    """The .subckt of the buffer at a Sizes, one line per device with m for its fingers, as LVS merges them."""
    devices = [
        ("MN1", "X    IN   IN   VNB", NFET_LVT, 1, 150),
        ("MN2", "X    INb  IN   VNB", NFET_LVT, 1, 150),
        ("MN3", "Y    IN   INb  VNB", NFET_LVT, 1, 150),
        ("MN4", "Y    INb  INb  VNB", NFET_LVT, 1, 150),
        ("MN5", "OUT  X    PHI  VNB", NFET_LVT, sizes.n5_fingers, 150),
        ("MN6", "OUTb Y    PHI  VNB", NFET_LVT, sizes.n5_fingers, 150),
        ("MN7", "OUT  OUTb VGND VNB", NFET_LVT, sizes.n7_fingers, 150),
        ("MN8", "OUTb OUT  VGND VNB", NFET_LVT, sizes.n7_fingers, 150),
        ("MP1", "OUT  OUTb PHI  VPB", PFET_STD, sizes.p1_fingers, 150),
        ("MP2", "OUTb OUT  PHI  VPB", PFET_STD, sizes.p1_fingers, 150),
    ]
    if sizes.cap_length:
        devices += [("MC1", "VGND X    VGND VNB", NFET_LVT, 1, sizes.cap_length),
                    ("MC2", "VGND Y    VGND VNB", NFET_LVT, 1, sizes.cap_length)]
    lines = [f"* {name}: {sizes}",
             "* Generated by lowtide.layout.cells.cpal_buf (schematic) from the sizes above.",
             f".subckt {name} {PORTS}"]
    for device, nodes, model, fingers, length in devices:
        multiplier = f" m={fingers}" if fingers > 1 else ""
        lines.append(f"{device} {nodes} {model:<27s} w={N_W / 1000:.2f} l={length / 1000:g}{multiplier}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"
