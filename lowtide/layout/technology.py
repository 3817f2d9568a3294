# ------------------------------------------------------------------
# technology.py : laygo2 templates and grids of lowtide7t
# ------------------------------------------------------------------
"""Templates and grids for the cell generators, from laygo2 or from lowtide.layout.plain."""

from lowtide.layout import plain
from lowtide.layout import primitives as prim
from lowtide.layout import tech
from lowtide.layout import template as row

try:
    import numpy as np
    from laygo2.object.database import Design
    from laygo2.object.grid import CircularMapping, CircularMappingArray, OneDimGrid, PlacementGrid, RoutingGrid
    from laygo2.object.physical import Pin, Rect, VirtualInstance
    from laygo2.object.template import UserDefinedTemplate
    HAVE_LAYGO2 = True
except ImportError:
    HAVE_LAYGO2 = False

LIBRARY = "lowtide_technology"

# classes of both kinds, fixed at import so that a design stays readable
RECTS     = (plain.Rect,) + ((Rect,) if HAVE_LAYGO2 else ())
PINS      = (plain.Pin,) + ((Pin,) if HAVE_LAYGO2 else ())
INSTANCES = (plain.VirtualInstance,) + ((VirtualInstance,) if HAVE_LAYGO2 else ())


# ==================================================================
# Grids
# ==================================================================

# Placement rows: the VGND rail (origin of the frame), the top edge of a
# contacted NMOS, the gate contacts and the bottom edge of a contacted PMOS.
# VPWR_ROW wraps to the first line of the next period, the VPWR rail.
RAIL_ROW, NMOS_ROW, GATE_ROW, PMOS_ROW, VPWR_ROW = 0, 1, 2, 3, 4

# A wire runs half a contact past its end lines, so it covers a via there.
# met1 runs on to the end of the via's landing (m1.5).
LI1_END  = tech.CONTACT // 2
MET1_END = tech.CONTACT // 2 + tech.MET1_MCON_END

TRACK_COUNT = len(row.TRACKS)

GRIDS = {
    "placement": {
        "type":       "placement",
        "vertical":   {"scope": [0, row.SITE_WIDTH], "elements": [0]},
        "horizontal": {"scope": [0, row.ROW_HEIGHT],
                       "elements": [0, row.NMOS_TOP_CONTACTED, row.POLY_CONTACT_Y, row.PMOS_BOTTOM_CONTACTED]},
    },
    "routing": {
        "type":         "routing",
        "primary_grid": "vertical",
        "vertical":     {"scope":     [0, row.COLUMN_PITCH],
                         "elements":  [row.COLUMN_OFFSET],
                         "width":     [tech.LI_WIDTH],
                         "extension": [LI1_END],
                         "layer":     [["li1", "drawing"]],
                         "pin_layer": [["li1", "pin"]]},
        "horizontal":   {"scope":     [0, row.ROW_HEIGHT],
                         "elements":  list(row.TRACKS),
                         "width":     [tech.MET1_WIDTH] * TRACK_COUNT,
                         "extension": [MET1_END] * TRACK_COUNT,
                         "layer":     [["met1", "drawing"]] * TRACK_COUNT,
                         "pin_layer": [["met1", "pin"]] * TRACK_COUNT},
        "via":          [["mcon_via"] * TRACK_COUNT],
    },
}


# ==================================================================
# Template drawings (nm, about the placement point)
# ==================================================================

CENTRE = row.SITE_WIDTH // 2

PTAP = (row.IMPLANT_OVERHANG + tech.IMPLANT_ENCLOSURE, row.TAP_PSDM_TOP - tech.IMPLANT_ENCLOSURE)
NTAP = (row.TAP_NSDM_BOTTOM + tech.IMPLANT_ENCLOSURE,
        row.ROW_HEIGHT - row.IMPLANT_OVERHANG - tech.IMPLANT_ENCLOSURE)


def _mos(y0, width, source, gate, drain, offset, rail):
    columns = [CENTRE - offset, CENTRE + offset]
    shapes = prim.mos_strip(columns, [source, drain], [(CENTRE, gate)], y0, width)
    if rail is not None:
        x0, bottom, x1, top = next(s.box for s in shapes if s.layer == "li1" and s.net == source)
        shapes.append(prim.shape("li1", prim.box(x0, min(rail, bottom), x1, max(rail, top)), source))
    return shapes


def nmos(width, source, gate, drain, offset, tie=False):
    """One gate on the site's centre line, hanging from the NMOS row; tie runs the source to VGND from there."""
    rail = -row.NMOS_TOP_CONTACTED if tie else None
    return _mos(-width, width, source, gate, drain, offset, rail)


def pmos(width, source, gate, drain, offset, tie=False):
    """One gate on the site's centre line, standing on the PMOS row; tie runs the source to VPWR from there."""
    rail = row.ROW_HEIGHT - row.PMOS_BOTTOM_CONTACTED if tie else None
    return _mos(0, width, source, gate, drain, offset, rail)


def gate_contact(net):
    """A gate contact with the poly that joins an NMOS gate to the PMOS gate above it."""
    low = row.NMOS_TOP_CONTACTED - row.POLY_CONTACT_Y
    high = row.PMOS_BOTTOM_CONTACTED - row.POLY_CONTACT_Y
    return prim.gate_extension(CENTRE, low, high, net) + prim.poly_contact(CENTRE, 0, net)


def _tie(y0, y1, net):
    half = tech.CONTACT // 2
    cuts = prim.licon_column(CENTRE, y0, y1, end=tech.LICON_TAP_END)
    bottom = min(0, cuts[0][1] - tech.LI_LICON_END)
    top = max(0, cuts[-1][3] + tech.LI_LICON_END)
    return ([prim.shape("tap", prim.box(CENTRE - half, y0, CENTRE + half, y1))]
            + [prim.shape("licon1", cut) for cut in cuts]
            + [prim.shape("li1", prim.box(CENTRE - half, bottom, CENTRE + half, top), net)])


def ptap():
    """Substrate tie on the VGND rail."""
    return _tie(*PTAP, "VGND")


def ntap():
    """N-well tie hanging from the VPWR rail."""
    return _tie(NTAP[0] - row.ROW_HEIGHT, NTAP[1] - row.ROW_HEIGHT, "VPWR")


def mcon_via():
    return prim.mcon(0, 0, None)


def _fingers(columns, nets, gates, width, bottom, cuts):
    contacts = None if cuts is None else [(bottom + low, bottom + high) for low, high in cuts]
    return prim.mos_strip(columns, nets, gates, bottom, width, contacts)


def nmos_fingers(columns, nets, gates, width, drop, cuts=None):
    """A strip of gates between contact columns, its diffusion ending drop below the NMOS row.

    x is taken from the placement point, and cuts gives each column's contact
    span up from the diffusion's lower edge (the whole width by default).
    """
    return _fingers(columns, nets, gates, width, -drop - width, cuts)


def pmos_fingers(columns, nets, gates, width, lift, cuts=None):
    """A strip of gates between contact columns, its diffusion starting lift above the PMOS row."""
    return _fingers(columns, nets, gates, width, lift, cuts)


def mos_cap(offset, length, reach, net, width, drop, cut):
    """An NMOS capacitor: gate of the given length on net, both contacts on VGND, reach from the gate."""
    bottom = -drop - width
    shapes = _fingers([offset - reach, offset + reach], ["VGND", "VGND"], [(offset, net)], width, bottom,
                      [cut, cut])
    half = length // 2
    shapes.append(prim.shape("poly", prim.box(offset - half, bottom - tech.POLY_ENDCAP,
                                              offset + half, bottom + width + tech.POLY_ENDCAP), net))
    return shapes


def poly_landing(offset, lift, net, poly="v", li="v"):
    """A gate contact offset and lift from the gate row, without npc of its own."""
    return prim.poly_contact(offset, lift, net, poly=poly, li=li, npc=False)


DRAWINGS = {
    # row frame, placed at the origin
    "rails":        prim.rails,
    "wells":        prim.wells,
    "implants":     prim.implants,
    "boundary":     prim.boundary,
    # devices and vias
    "nmos":         nmos,
    "pmos":         pmos,
    "gate_contact": gate_contact,
    "ptap":         ptap,
    "ntap":         ntap,
    "mcon_via":     mcon_via,
    "nmos_fingers": nmos_fingers,
    "pmos_fingers": pmos_fingers,
    "mos_cap":      mos_cap,
    "poly_landing": poly_landing,
    # primitives drawn in cell coordinates, for Layout.place(name, **params)
    "mos_strip":     prim.mos_strip,
    "diff_contacts": prim.diff_contacts,
    "poly_contact":  prim.poly_contact,
    "gate":          prim.gate_extension,
    "mcon":          prim.mcon,
}


# ==================================================================
# laygo2 objects
# ==================================================================

def _laygo2_template(name, draw):
    def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
        elements = {f"s{k}": Rect(xy=[[s.box[0], s.box[1]], [s.box[2], s.box[3]]],
                                  layer=[s.layer, s.purpose], netname=s.net)
                    for k, s in enumerate(draw(**(params or {})))}
        return VirtualInstance(name=name, libname=LIBRARY, cellname=draw.__name__, xy=np.array([0, 0]),
                               native_elements=elements, transform=transform)

    def bbox(params=None):
        boxes = [s.box for s in draw(**(params or {}))]
        return np.array([[min(b[0] for b in boxes), min(b[1] for b in boxes)],
                         [max(b[2] for b in boxes), max(b[3] for b in boxes)]])

    def pins(params=None):
        return {}

    return UserDefinedTemplate(bbox_func=bbox, pins_func=pins, generate_func=generate, name=name)


def laygo2_templates():
    return {name: _laygo2_template(name, draw) for name, draw in DRAWINGS.items()}


def _laygo2_grid(name, table, templates):
    vertical, horizontal = table["vertical"], table["horizontal"]
    columns = OneDimGrid(name=f"{name}_v", scope=vertical["scope"], elements=vertical["elements"])
    lines = OneDimGrid(name=f"{name}_h", scope=horizontal["scope"], elements=horizontal["elements"])
    if table["type"] == "placement":
        return PlacementGrid(name=name, vgrid=columns, hgrid=lines)
    viamap = [[templates[via] for via in vias] for vias in table["via"]]
    return RoutingGrid(
        name=name, vgrid=columns, hgrid=lines,
        vwidth=CircularMapping(vertical["width"]), hwidth=CircularMapping(horizontal["width"]),
        vextension=CircularMapping(vertical["extension"]),
        hextension=CircularMapping(horizontal["extension"]),
        vlayer=CircularMapping(vertical["layer"], dtype=object),
        hlayer=CircularMapping(horizontal["layer"], dtype=object),
        pin_vlayer=CircularMapping(vertical["pin_layer"], dtype=object),
        pin_hlayer=CircularMapping(horizontal["pin_layer"], dtype=object),
        viamap=CircularMappingArray(elements=viamap, dtype=object),
        primary_grid=table["primary_grid"])


def laygo2_grids(templates):
    return {name: _laygo2_grid(name, table, templates) for name, table in GRIDS.items()}


# ==================================================================
# Plain stand-ins
# ==================================================================

def _plain_template(name, draw):
    def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
        elements = {f"s{k}": plain.Rect([[s.box[0], s.box[1]], [s.box[2], s.box[3]]],
                                        [s.layer, s.purpose], netname=s.net)
                    for k, s in enumerate(draw(**(params or {})))}
        return plain.VirtualInstance(name, (0, 0), elements, transform)

    return plain.Template(name, generate)


def plain_templates():
    return {name: _plain_template(name, draw) for name, draw in DRAWINGS.items()}


def _plain_grid(name, table, templates):
    vertical, horizontal = table["vertical"], table["horizontal"]
    columns = plain.OneDimGrid(f"{name}_v", vertical["scope"], vertical["elements"])
    lines = plain.OneDimGrid(f"{name}_h", horizontal["scope"], horizontal["elements"])
    if table["type"] == "placement":
        return plain.PlacementGrid(name, columns, lines)
    viamap = [[templates[via] for via in vias] for vias in table["via"]]
    return plain.RoutingGrid(
        name, columns, lines,
        plain.CircularMapping(vertical["width"]), plain.CircularMapping(horizontal["width"]),
        plain.CircularMapping(vertical["extension"]), plain.CircularMapping(horizontal["extension"]),
        plain.CircularMapping(vertical["layer"]), plain.CircularMapping(horizontal["layer"]),
        plain.CircularMapping(vertical["pin_layer"]), plain.CircularMapping(horizontal["pin_layer"]),
        viamap, primary_grid=table["primary_grid"])


def plain_grids(templates):
    return {name: _plain_grid(name, table, templates) for name, table in GRIDS.items()}


# ==================================================================
# Loaders
# ==================================================================

def load_templates():
    return laygo2_templates() if HAVE_LAYGO2 else plain_templates()


def load_grids(templates):
    return laygo2_grids(templates) if HAVE_LAYGO2 else plain_grids(templates)


def contact_grid(name, columns, width, templates):
    """The routing grid's tracks with vertical lines at the given x, for met1 jumpers
    between diffusion contacts on the contacted pitch (0.43), which misses the site columns."""
    columns = sorted(set(columns))
    if not columns or columns[0] < 0 or columns[-1] >= width:
        raise ValueError(f"{name}: contact columns must lie in the cell, 0 to {width}, not {columns}")
    count = len(columns)
    table = dict(GRIDS["routing"])
    table["vertical"] = {"scope":     [0, width],
                         "elements":  columns,
                         "width":     [tech.LI_WIDTH] * count,
                         "extension": [LI1_END] * count,
                         "layer":     [["li1", "drawing"]] * count,
                         "pin_layer": [["li1", "pin"]] * count}
    build = _laygo2_grid if HAVE_LAYGO2 else _plain_grid
    return build(name, table, templates)


def new_design(name):
    return Design(name=name, libname="lowtide") if HAVE_LAYGO2 else plain.Design(name, "lowtide")


def rect(box, layer, purpose="drawing", net=None):
    x0, y0, x1, y1 = box
    if HAVE_LAYGO2:
        return Rect(xy=[[x0, y0], [x1, y1]], layer=[layer, purpose], netname=net)
    return plain.Rect([[x0, y0], [x1, y1]], [layer, purpose], netname=net)


def pin(box, layer, net):
    x0, y0, x1, y1 = box
    if HAVE_LAYGO2:
        return Pin(xy=[[x0, y0], [x1, y1]], layer=[layer, "pin"], netname=net)
    return plain.Pin([[x0, y0], [x1, y1]], [layer, "pin"], netname=net)
