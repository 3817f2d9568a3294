# ------------------------------------------------------------------
# common.py : rails, wells and supply pins shared by every cell
# ------------------------------------------------------------------

from lowtide.layout import technology
from lowtide.layout import template as row
from lowtide.layout.layout import Layout


def row_cell(name, sites, implants="logic", body_pins=True, cell_class="CORE", hvt=True):
    """A cell with rails, n-well, boundary and supply pins, and hvtp over the n-well where hvt."""
    templates = technology.load_templates()
    placement = technology.load_grids(templates)["placement"]
    layout = Layout(name, sites, cell_class=cell_class)
    width = layout.width

    # frame
    frame = [templates["rails"].generate(name="RAILS", params={"width": width}),
             templates["wells"].generate(name="WELLS", params={"width": width, "hvt": hvt}),
             templates["boundary"].generate(name="BOUNDARY", params={"width": width})]
    if implants:
        frame.append(templates["implants"].generate(name="IMPLANTS",
                                                    params={"width": width, "tap": implants == "tap"}))
    for instance in frame:
        layout.place(instance, placement, [0, technology.RAIL_ROW])

    # supply pins
    half = row.RAIL_HALF
    layout.pin("VGND", "met1", (0, -half, width, half), "INOUT", "GROUND")
    layout.pin("VPWR", "met1", (0, row.ROW_HEIGHT - half, width, row.ROW_HEIGHT + half), "INOUT", "POWER")
    if body_pins:
        layout.pin("VPB", "nwell", (0, row.NWELL_BOTTOM, width, row.NWELL_TOP), "INOUT", "POWER")
        layout.pin("VNB", "pwell", (0, 0, width, row.NWELL_BOTTOM), "INOUT", "GROUND")
    return layout
