# ------------------------------------------------------------------
# template.py : lowtide7t row template
# ------------------------------------------------------------------
"""Numbers of the 7-track lowtide7t row, in nm, cell-local."""

from lowtide.layout import tech

# ==================================================================
# Site and tracks
# ==================================================================

SITE_NAME = "lowtide7t"
SITE_WIDTH = 460
ROW_HEIGHT = 2380

TRACK_PITCH = 340
TRACK_OFFSET = 170
TRACKS = [TRACK_OFFSET + TRACK_PITCH * k for k in range(7)]    # t0 .. t6

COLUMN_PITCH = 460
COLUMN_OFFSET = 230

PHI1_TRACK = 1
PHI2_TRACK = 5
ACCESS_TRACKS = (2, 3, 4)

# ==================================================================
# Rails, well and straps
# ==================================================================

RAIL_HALF = 240               # met1 rail from -0.24 to 0.24 about the cell edge
RAIL_LI_HALF = 85             # li1 beneath each rail

NWELL_BOTTOM = 1190
NWELL_TOP = 2570
NWELL_OVERHANG = 190          # past each side, so a tap at the row end keeps diff/tap.10

NSDM_TOP = 975                # logic cells: nsdm below, psdm above, none between
PSDM_BOTTOM = 1245
TAP_PSDM_TOP = 865            # tap cell: 0.38 from the logic bands (nsdm.1, psdm.1)
TAP_NSDM_BOTTOM = 1355
IMPLANT_OVERHANG = 190        # into the mirrored row

STRAP_WIDTH = 140             # phase strap drawn by the block flow
STRAP_LANDING_WIDTH = 230     # strap where it lands on a PHI pin
PHASE_KEEPOUT = STRAP_WIDTH // 2 + tech.MET1_SPACE    # 210 from the strap's centre line

LANDING = tech.CONTACT        # mcon landing square on a pin bar

# ==================================================================
# Device bounds
# ==================================================================

# Gates are the binding limit at the row edges: poly.8 end cap plus half of
# poly.2 to the mirrored row's gate, 0.235 from the edge, not difftap.3's 0.135.
NMOS_BOTTOM = 235
NMOS_TOP = 850                # difftap.9 to the n-well at 1.19
PMOS_BOTTOM = 1370            # difftap.8, n-well enclosure of p-diffusion
PMOS_TOP = 2145
# A pfet outside hvtp (a CPAL cell's pfet_01v8) keeps hvtp.4's 0.18 from
# the hvtp of a static cell in the mirrored row, which covers that cell's
# n-well to 0.19 past the shared edge, and 0.18 from either side.
HVTP_GATE_SPACE = 180         # hvtp.4
STD_PMOS_TOP = ROW_HEIGHT - (NWELL_TOP - ROW_HEIGHT) - HVTP_GATE_SPACE    # 2010
STD_PMOS_SIDE = HVTP_GATE_SPACE
POLY_CONTACT_Y = 1085         # gate contacts between the device rows
NMOS_TOP_CONTACTED = 810      # licon.14 below a gate contact
PMOS_BOTTOM_CONTACTED = 1405  # licon.9 with psdm.5a above a gate contact


def track_y(index):
    """Centre line of horizontal met1 track t<index>."""
    if not 0 <= index < len(TRACKS):
        raise ValueError(f"no track t{index} in the {SITE_NAME} row")
    return TRACKS[index]


def column_x(index):
    """Centre line of vertical li1 and met2 track <index>."""
    return COLUMN_OFFSET + COLUMN_PITCH * index


def is_column(x):
    """True when x lies on a vertical track."""
    return (x - COLUMN_OFFSET) % COLUMN_PITCH == 0


def width_of(sites):
    return sites * SITE_WIDTH


def sites_of(width):
    if width % SITE_WIDTH:
        raise ValueError(f"width {width} nm is not a whole number of {SITE_NAME} sites")
    return width // SITE_WIDTH
