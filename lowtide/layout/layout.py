# ------------------------------------------------------------------
# layout.py : cell canvas on a laygo2 design
# ------------------------------------------------------------------
"""Cell canvas over a laygo2 design, or over lowtide.layout.plain's when laygo2 does not import."""

from dataclasses import dataclass, field

from lowtide.layout import primitives as prim
from lowtide.layout import technology
from lowtide.layout import template as row


# ==================================================================
# Flattening
# ==================================================================

def box_of(rect):
    """Drawn box of a laygo2 or plain Rect: its corners sorted, then its extensions added."""
    (x0, y0), (x1, y1) = ([int(v) for v in point] for point in rect.xy)
    return (min(x0, x1) - int(rect.hextension), min(y0, y1) - int(rect.vextension),
            max(x0, x1) + int(rect.hextension), max(y0, y1) + int(rect.vextension))


def _layer(rect):
    return str(rect.layer[0]), str(rect.layer[1])


def flatten(design):
    """Every drawn shape of a design, in the order the design holds them."""
    shapes = []
    for name, element in design.elements.items():
        if isinstance(element, technology.INSTANCES):
            # Only R0 is offset here: a mirrored instance would need its
            # elements transformed, and no generator places one yet.
            if element.transform != "R0":
                raise ValueError(f"{design.name}: instance {name} has transform {element.transform}; only R0 is drawn")
            dx, dy = (int(v) for v in element.xy)
            for native in element.native_elements.values():
                layer, purpose = _layer(native)
                x0, y0, x1, y1 = box_of(native)
                shapes.append(prim.Shape(layer, purpose, (x0 + dx, y0 + dy, x1 + dx, y1 + dy), native.netname))
        elif isinstance(element, technology.RECTS):
            layer, purpose = _layer(element)
            shapes.append(prim.Shape(layer, purpose, box_of(element), element.netname))
        elif not isinstance(element, technology.PINS):
            raise TypeError(f"{design.name}: cannot draw {name}, a {type(element).__name__}")
    return shapes


def _name_net(route, net):
    """Give a route's wires and its vias' metal the net; cuts keep none, as the primitives draw them."""
    for item in route if isinstance(route, list) else [route]:
        if isinstance(item, technology.INSTANCES):
            for native in item.native_elements.values():
                if _layer(native)[0] in ("li1", "met1", "met2"):
                    native.netname = net
        else:
            item.netname = net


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
    cell_class: str = "CORE"

    def __post_init__(self):
        self.width = row.width_of(self.sites)
        self.design = technology.new_design(self.name)
        self._templates = technology.load_templates()
        self._count = 0

    # placement and routing on grids
    def place(self, instance, grid=None, mn=None, **params):
        """Place an instance on a placement grid at mn.

        A template name in place of the instance draws that primitive in cell
        coordinates (nm) with params, for generators not yet on the grids.
        """
        if isinstance(instance, str):
            if instance not in self._templates:
                raise KeyError(f"no primitive template {instance}")
            self._count += 1
            self.design.append(self._templates[instance].generate(name=f"I{self._count}", params=params))
            return None
        return self.design.place(instance, grid, mn)

    def route(self, grid, mn, net=None, direction=None, via_tag=None):
        """Wires on a routing grid through the points mn."""
        route = self.design.route(grid, mn, direction=direction, via_tag=via_tag)
        _name_net(route, net)
        return route

    def via(self, grid, mn, net=None):
        via = self.design.via(grid, mn)
        _name_net(via, net)
        return via

    # shapes in cell coordinates
    def rect(self, layer, b, net=None, purpose="drawing"):
        self.design.append(technology.rect(prim.box(*b), layer, purpose, net))

    def pin(self, net, layer, b=None, direction="INPUT", use="SIGNAL"):
        """A pin on a box of a layer, drawn there on metal, or on a wire that route drew."""
        if isinstance(layer, str):
            b = prim.box(*b)
            if layer in ("li1", "met1", "met2"):
                self.rect(layer, b, net)
        elif isinstance(layer, list):
            raise ValueError(f"{self.name}: pin {net} on a route of {len(layer)} pieces; give it one wire")
        else:
            b = prim.box(*box_of(layer))
            layer = _layer(layer)[0]
        self.design.append(technology.pin(b, layer, net))
        self.pins.append(PinShape(net, layer, b, direction, use))

    def shapes(self):
        """Every drawn shape, flattened, in cell coordinates."""
        return flatten(self.design)

    def bbox(self, layer, net):
        """Bounding box of the drawn shapes of a net on a layer."""
        boxes = [s.box for s in self.shapes() if s.layer == layer and s.net == net]
        if not boxes:
            raise ValueError(f"{self.name}: no {layer} drawn on net {net}")
        return (min(b[0] for b in boxes), min(b[1] for b in boxes),
                max(b[2] for b in boxes), max(b[3] for b in boxes))
