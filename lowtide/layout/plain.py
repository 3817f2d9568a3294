# ------------------------------------------------------------------
# plain.py : stand-ins for laygo2 grids, templates and designs
# ------------------------------------------------------------------
"""The few laygo2 objects that lowtide uses, with laygo2's arithmetic, for when laygo2 does not import."""

# ==================================================================
# Grids
# ==================================================================

class OneDimGrid:
    """Coordinates of a 1-D grid that repeats its elements every scope."""

    def __init__(self, name, scope, elements):
        if scope[0] != 0:
            raise ValueError(f"grid {name}: scope must start at 0, not {scope[0]}")
        self.name = name
        self.scope = list(scope)
        self.elements = list(elements)

    def __getitem__(self, index):
        count = len(self.elements)
        return (index // count) * self.scope[1] + self.elements[index % count]


class CircularMapping:
    """A value for each grid line, repeating like the grid."""

    def __init__(self, elements):
        self.elements = list(elements)

    def __getitem__(self, index):
        return self.elements[index % len(self.elements)]


class Grid:
    def __init__(self, name, vgrid, hgrid):
        self.name = name
        self.vgrid = vgrid
        self.hgrid = hgrid

    def __getitem__(self, mn):
        m, n = (int(v) for v in mn)
        return (self.vgrid[m], self.hgrid[n])


class PlacementGrid(Grid):
    def place(self, inst, mn):
        inst.xy = self[mn]
        return inst


class RoutingGrid(Grid):
    def __init__(self, name, vgrid, hgrid, vwidth, hwidth, vextension, hextension, vlayer, hlayer,
                 pin_vlayer, pin_hlayer, viamap, primary_grid="vertical", vextension0=None,
                 hextension0=None):
        super().__init__(name, vgrid, hgrid)
        self.vwidth, self.hwidth = vwidth, hwidth
        self.vextension, self.hextension = vextension, hextension
        self.vextension0 = vextension if vextension0 is None else vextension0
        self.hextension0 = hextension if hextension0 is None else hextension0
        self.vlayer, self.hlayer = vlayer, hlayer
        self.pin_vlayer, self.pin_hlayer = pin_vlayer, pin_hlayer
        self.viamap = viamap
        self.primary_grid = primary_grid

    def _wire(self, start, end, direction):
        xy0, xy1 = self[start], self[end]
        m, n = (int(v) for v in start)
        if xy0 == xy1:
            vertical = direction == "vertical" or (direction is None and self.primary_grid == "vertical")
            vertical_end, horizontal_end = self.vextension0[m], self.hextension0[n]
        else:
            vertical = xy0[0] == xy1[0] or direction == "vertical"
            vertical_end, horizontal_end = self.vextension[m], self.hextension[n]
        if vertical:
            width = self.vwidth[m]
            return Rect([xy0, xy1], self.vlayer[m], hextension=int(width / 2), vextension=vertical_end)
        width = self.hwidth[n]
        return Rect([xy0, xy1], self.hlayer[n], hextension=horizontal_end, vextension=int(width / 2))

    def route(self, mn, direction=None, via_tag=None):
        """Wires through the points mn, with vias where via_tag says or at every bend."""
        points = [tuple(int(v) for v in point) for point in mn]
        route = []
        if via_tag is not None and via_tag[0]:
            route.append(self.via(points[0]))
        for i, (start, end) in enumerate(zip(points, points[1:])):
            route.append(self._wire(start, end, direction))
            if via_tag is None:
                if i > 0:
                    route.append(self.via(start))
            elif via_tag[i + 1]:
                route.append(self.via(end))
        return route[0] if len(route) == 1 else route

    def via(self, mn, params=None):
        m, n = (int(v) for v in mn)
        column = self.viamap[m % len(self.viamap)]
        via = column[n % len(column)].generate(params=params)
        via.xy = self[mn]
        return via


# ==================================================================
# Physical objects
# ==================================================================

class Rect:
    def __init__(self, xy, layer, hextension=0, vextension=0, netname=None, name=None):
        self.xy = [list(xy[0]), list(xy[1])]
        self.layer = list(layer)
        self.hextension = hextension
        self.vextension = vextension
        self.netname = netname
        self.name = name


class Pin:
    def __init__(self, xy, layer, netname=None, name=None):
        self.xy = [list(xy[0]), list(xy[1])]
        self.layer = list(layer)
        self.netname = netname
        self.name = name


class VirtualInstance:
    def __init__(self, name, xy, native_elements, transform="R0"):
        self.name = name
        self.xy = xy
        self.native_elements = native_elements
        self.transform = transform


class Template:
    """A template whose generate draws a VirtualInstance at the origin."""

    def __init__(self, name, generate_func):
        self.name = name
        self._generate = generate_func

    def generate(self, name=None, shape=None, pitch=None, transform="R0", params=None):
        return self._generate(name=name, shape=shape, pitch=pitch, transform=transform, params=params)


# ==================================================================
# Design
# ==================================================================

class Design:
    def __init__(self, name, libname=None):
        self.name = name
        self.libname = libname
        self.elements = {}
        self._unnamed = 0

    def append(self, item):
        if isinstance(item, list):
            return [self.append(i) for i in item]
        name = item.name
        if name is None:
            while f"NoName_{self._unnamed}" in self.elements:
                self._unnamed += 1
            name = f"NoName_{self._unnamed}"
            self._unnamed += 1
        if name in self.elements:
            raise KeyError(f"{name} cannot be added to {self.name}, as a child object with the same name exists.")
        self.elements[name] = item
        return name, item

    def place(self, inst, grid, mn=(0, 0)):
        inst = grid.place(inst, mn)
        self.append(inst)
        return inst

    def route(self, grid, mn, direction=None, via_tag=None):
        route = grid.route(mn=mn, direction=direction, via_tag=via_tag)
        self.append(route)
        return route

    def via(self, grid, mn, params=None):
        via = grid.via(mn=mn, params=params)
        self.append(via)
        return via
