# ------------------------------------------------------------------
# primitives.py : device and contact primitives of lowtide cells
# ------------------------------------------------------------------
"""Primitive generators. Each returns a list of Shape in cell coordinates (nm)."""

from dataclasses import dataclass

from lowtide.layout import tech
from lowtide.layout import template as row


@dataclass(frozen=True)
class Shape:
    layer: str
    purpose: str
    box: tuple            # (x0, y0, x1, y1) in nm
    net: str = None

    def moved(self, dx, dy):
        x0, y0, x1, y1 = self.box
        return Shape(self.layer, self.purpose, (x0 + dx, y0 + dy, x1 + dx, y1 + dy), self.net)


def box(x0, y0, x1, y1):
    if x1 <= x0 or y1 <= y0:
        raise ValueError(f"empty box ({x0}, {y0}, {x1}, {y1})")
    for value in (x0, y0, x1, y1):
        if value % tech.GRID:
            raise ValueError(f"box ({x0}, {y0}, {x1}, {y1}) is off the {tech.GRID} nm grid")
    return (x0, y0, x1, y1)


def square(x, y, size):
    half = size // 2
    return box(x - half, y - half, x - half + size, y - half + size)


def shape(layer, b, net=None, purpose="drawing"):
    return Shape(layer, purpose, b, net)


# ==================================================================
# Contacts
# ==================================================================

def licon_column(x, y0, y1, end=tech.LICON_DIFF_END):
    """As many licon1 cuts as fit between y0 and y1, keeping `end` at each end."""
    pitch = tech.CONTACT + tech.LICON_SPACE
    room = y1 - y0 - 2 * end
    if room < tech.CONTACT:
        raise ValueError(f"no room for a contact between y = {y0} and {y1}")
    count = (room - tech.CONTACT) // pitch + 1
    span = tech.CONTACT + (count - 1) * pitch
    first = y0 + (y1 - y0 - span) // 2
    first -= first % tech.GRID
    return [box(x - 85, first + k * pitch, x + 85, first + k * pitch + tech.CONTACT) for k in range(count)]


def diff_contacts(x, y0, y1, net, end=tech.LICON_DIFF_END):
    """Contacts down a diffusion column, with the li1 bar over them."""
    cuts = licon_column(x, y0, y1, end)
    shapes = [shape("licon1", cut) for cut in cuts]
    top = cuts[-1][3] + tech.LI_LICON_END
    bottom = cuts[0][1] - tech.LI_LICON_END
    shapes.append(shape("li1", box(x - 85, bottom, x + 85, top), net))
    return shapes


def poly_contact(x, y, net, poly="h", li="h", npc=True):
    """A poly landing with its licon1 and li1 pad; poly and li name the long direction."""
    half = tech.CONTACT // 2
    long_end, short_end = tech.LICON_POLY_END, tech.LICON_POLY_ENCLOSURE
    ex, ey = (long_end, short_end) if poly == "h" else (short_end, long_end)
    lx, ly = (tech.LI_LICON_END, 0) if li == "h" else (0, tech.LI_LICON_END)
    shapes = [
        shape("poly", box(x - half - ex, y - half - ey, x + half + ex, y + half + ey), net),
        shape("licon1", square(x, y, tech.CONTACT)),
        shape("li1", box(x - half - lx, y - half - ly, x + half + lx, y + half + ly), net),
    ]
    if npc:
        shapes.append(shape("npc", npc_box(x, y)))
    return shapes


def npc_box(x, y):
    e = tech.CONTACT // 2 + tech.NPC_ENCLOSURE
    return box(x - e, y - e, x + e, y + e)


def mcon(x, y, net, horizontal=True):
    """li1 to met1 contact with a met1 landing long in one direction."""
    half = tech.CONTACT // 2
    if horizontal:
        m1 = box(x - half - tech.MET1_MCON_END, y - half - tech.MET1_MCON_ENCLOSURE,
                 x + half + tech.MET1_MCON_END, y + half + tech.MET1_MCON_ENCLOSURE)
    else:
        m1 = box(x - half - tech.MET1_MCON_ENCLOSURE, y - half - tech.MET1_MCON_END,
                 x + half + tech.MET1_MCON_ENCLOSURE, y + half + tech.MET1_MCON_END)
    return [shape("mcon", square(x, y, tech.CONTACT)), shape("met1", m1, net)]


# ==================================================================
# Transistor strips
# ==================================================================

def mos_strip(columns, nets, gates, y0, width, contacts=None):
    """A diffusion strip with gates between its columns.

    columns: x of each source/drain column, left to right; nets: net of each column;
    gates: (x, net) of each gate, one between each pair of columns; contacts: an
    optional (y0, y1) span per column for its cuts, the whole width by default.
    """
    if len(nets) != len(columns) or len(gates) != len(columns) - 1:
        raise ValueError("a strip needs one net per column and one gate between each pair")
    y1 = y0 + width
    contacts = contacts or [(y0, y1)] * len(columns)
    left = columns[0] - tech.DIFF_END
    right = columns[-1] + tech.DIFF_END
    shapes = [shape("diff", box(left, y0, right, y1))]
    for x, net, (c0, c1) in zip(columns, nets, contacts):
        shapes += diff_contacts(x, c0, c1, net)
    for x, net in gates:
        half = tech.GATE_LENGTH // 2
        shapes.append(shape("poly", box(x - half, y0 - tech.POLY_ENDCAP, x + half, y1 + tech.POLY_ENDCAP), net))
    return shapes


def gate_extension(x, y0, y1, net=None):
    half = tech.GATE_LENGTH // 2
    return [shape("poly", box(x - half, y0, x + half, y1), net)]


# ==================================================================
# Rails, wells and taps
# ==================================================================

def rails(width):
    """VGND and VPWR met1 rails with li1 beneath and mcon on every column."""
    top = row.ROW_HEIGHT
    shapes = []
    for y, net in ((0, "VGND"), (top, "VPWR")):
        shapes.append(shape("met1", box(0, y - row.RAIL_HALF, width, y + row.RAIL_HALF), net))
        shapes.append(shape("li1", box(0, y - row.RAIL_LI_HALF, width, y + row.RAIL_LI_HALF), net))
        for column in range(width // row.COLUMN_PITCH):
            shapes.append(shape("mcon", square(row.column_x(column), y, tech.CONTACT)))
    return shapes


def wells(width, hvt=True):
    """N-well of a row cell, and hvtp over it unless its PMOS are pfet_01v8."""
    shapes = [shape("nwell", box(-row.NWELL_OVERHANG, row.NWELL_BOTTOM, width + row.NWELL_OVERHANG, row.NWELL_TOP))]
    if hvt:
        shapes.append(shape("hvtp", box(0, row.NWELL_BOTTOM, width, row.NWELL_TOP)))
    return shapes


def implants(width, tap=False):
    """Implant bands: nsdm on the VGND side and psdm on the VPWR side, swapped for a tap."""
    low, high = -row.IMPLANT_OVERHANG, row.ROW_HEIGHT + row.IMPLANT_OVERHANG
    if not tap:
        return [shape("nsdm", box(0, low, width, row.NSDM_TOP)),
                shape("psdm", box(0, row.PSDM_BOTTOM, width, high))]
    edge = row.IMPLANT_OVERHANG
    return [shape("nsdm", box(0, low, width, edge)),
            shape("psdm", box(0, edge, width, row.TAP_PSDM_TOP)),
            shape("nsdm", box(0, row.TAP_NSDM_BOTTOM, width, row.ROW_HEIGHT - edge)),
            shape("psdm", box(0, row.ROW_HEIGHT - edge, width, high))]


def boundary(width):
    return [
        shape("prBoundary", box(0, 0, width, row.ROW_HEIGHT)),
        shape("areaid", box(0, 0, width, row.ROW_HEIGHT), purpose="standardc"),
    ]
