# ------------------------------------------------------------------
# layout.py : laygo2 templates, grids and the cell canvas
# ------------------------------------------------------------------
"""Cell canvas on laygo2 designs, with a plain-list fallback when laygo2 is absent."""

from dataclasses import dataclass, field

from lowtide import primitives as prim
from lowtide import template as row

try:
    import numpy as np
    from laygo2.object.database import Design
    from laygo2.object.grid import OneDimGrid, PlacementGrid, RoutingGrid
    from laygo2.object.physical import Rect, VirtualInstance
    from laygo2.object.template import UserDefinedTemplate
    HAVE_LAYGO2 = True
except ImportError:
    HAVE_LAYGO2 = False


# ==================================================================
# Templates and grids
# ==================================================================

GENERATORS = {
    "mos_strip": prim.mos_strip,
    "diff_contacts": prim.diff_contacts,
    "poly_contact": prim.poly_contact,
    "gate": prim.gate_extension,
    "mcon": prim.mcon,
    "rails": prim.rails,
    "wells": prim.wells,
    "implants": prim.implants,
    "boundary": prim.boundary,
}


def _bbox_of(shapes):
    xs0, ys0, xs1, ys1 = zip(*(s.box for s in shapes))
    return [[min(xs0), min(ys0)], [max(xs1), max(ys1)]]


def _as_template(name, generator):
    def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
        shapes = generator(**params)
        elements = {
            f"s{k}": Rect(xy=[[s.box[0], s.box[1]], [s.box[2], s.box[3]]],
                          layer=[s.layer, s.purpose], netname=s.net)
            for k, s in enumerate(shapes)
        }
        return VirtualInstance(name=name, libname="lowtide_tech", cellname=generator.__name__,
                               xy=np.array([0, 0]), native_elements=elements, transform=transform)

    def bbox(params):
        return np.array(_bbox_of(generator(**params)))

    def pins(params):
        return dict()

    return UserDefinedTemplate(bbox_func=bbox, pins_func=pins, generate_func=generate, name=name)


def templates():
    if not HAVE_LAYGO2:
        return {}
    return {name: _as_template(name, gen) for name, gen in GENERATORS.items()}


def grids():
    """Placement grid of sites and the li1-by-met1 routing grid of the row."""
    if not HAVE_LAYGO2:
        return {}
    columns = OneDimGrid(name="columns", scope=[0, row.COLUMN_PITCH], elements=[row.COLUMN_OFFSET])
    tracks = OneDimGrid(name="tracks", scope=[0, row.ROW_HEIGHT], elements=row.TRACKS)
    sites = OneDimGrid(name="sites", scope=[0, row.SITE_WIDTH], elements=[0])
    rows = OneDimGrid(name="rows", scope=[0, row.ROW_HEIGHT], elements=[0])
    count = len(row.TRACKS)
    routing = RoutingGrid(
        name="li1_met1", vgrid=columns, hgrid=tracks,
        vwidth=OneDimGrid(name="vwidth", scope=[0, row.COLUMN_PITCH], elements=[170]),
        hwidth=OneDimGrid(name="hwidth", scope=[0, row.ROW_HEIGHT], elements=[140] * count),
        vextension=OneDimGrid(name="vext", scope=[0, row.COLUMN_PITCH], elements=[0]),
        hextension=OneDimGrid(name="hext", scope=[0, row.ROW_HEIGHT], elements=[0] * count),
        vlayer=[["li1", "drawing"]], hlayer=[["met1", "drawing"]] * count,
        pin_vlayer=[["li1", "pin"]], pin_hlayer=[["met1", "pin"]] * count, viamap=None)
    return {"placement": PlacementGrid(name="sites", vgrid=sites, hgrid=rows), "routing": routing}


# ==================================================================
# Cell canvas
# ==================================================================

@dataclass
class PinShape:
    net: str
    layer: str
    box: tuple
    direction: str = "INPUT"
    use: str = "SIGNAL"


@dataclass
class Layout:
    name: str
    sites: int
    pins: list = field(default_factory=list)
    obstructions: list = field(default_factory=list)
    cell_class: str = "CORE"

    def __post_init__(self):
        self.width = row.width_of(self.sites)
        self._plain = []
        self._templates = templates()
        self.design = Design(name=self.name, libname="lowtide") if HAVE_LAYGO2 else None
        self._count = 0

    def place(self, primitive, **params):
        """Instantiate a primitive template with params."""
        if primitive not in GENERATORS:
            raise KeyError(f"no primitive template {primitive}")
        self._count += 1
        if self.design is not None:
            self.design.append(self._templates[primitive].generate(name=f"I{self._count}", params=params))
        else:
            self._plain.extend(GENERATORS[primitive](**params))

    def rect(self, layer, b, net=None, purpose="drawing"):
        self._add([prim.shape(layer, prim.box(*b), net, purpose)])

    def _add(self, shapes):
        self._count += 1
        if self.design is not None:
            elements = {f"s{k}": Rect(xy=[[s.box[0], s.box[1]], [s.box[2], s.box[3]]],
                                      layer=[s.layer, s.purpose], netname=s.net)
                        for k, s in enumerate(shapes)}
            self.design.append(VirtualInstance(name=f"I{self._count}", libname="lowtide_tech",
                                               cellname="shapes", xy=np.array([0, 0]),
                                               native_elements=elements))
        else:
            self._plain.extend(shapes)

    def pin(self, net, layer, b, direction="INPUT", use="SIGNAL"):
        """A pin shape, drawn on the layer and recorded for LEF and labels."""
        b = prim.box(*b)
        if layer in ("li1", "met1", "met2"):
            self.rect(layer, b, net)
        self.pins.append(PinShape(net, layer, b, direction, use))

    def obstruct(self, layer, b):
        self.obstructions.append((layer, prim.box(*b)))

    def shapes(self):
        """Every drawn shape, flattened, in cell coordinates."""
        if self.design is None:
            return list(self._plain)
        flat = []
        for instance in self.design.virtual_instances.values():
            dx, dy = (int(v) for v in instance.xy)
            for element in instance.native_elements.values():
                (x0, y0), (x1, y1) = element.xy.tolist()
                flat.append(prim.Shape(element.layer[0], element.layer[1],
                                       (min(x0, x1) + dx, min(y0, y1) + dy,
                                        max(x0, x1) + dx, max(y0, y1) + dy), element.netname))
        return flat
