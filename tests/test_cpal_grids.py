# ------------------------------------------------------------------
# test_cpal_grids.py : CPAL buffer on the templates and grids
# ------------------------------------------------------------------

import pytest

from lowtide.layout import layout, plain, primitives, technology
from lowtide.layout import template as row
from lowtide.layout.cells import cpal_buf

from test_layout import differences, require_laygo2

STUDY = [cpal_buf.Sizes(4, 2, 1, 810), cpal_buf.Sizes(6, 3, 2, 810), cpal_buf.Sizes(4, 4, 2, 810)]
SIZES = list(cpal_buf.DRIVES.values()) + STUDY + [cpal_buf.Sizes(4, 1, 1, 0), cpal_buf.Sizes(16, 4, 2, 2160)]
TEMPLATES = ("nmos_fingers", "pmos_fingers", "mos_cap", "poly_landing")
ROW_LINES = {row.NMOS_TOP_CONTACTED, row.POLY_CONTACT_Y, row.PMOS_BOTTOM_CONTACTED}


def instances(drawn):
    return {name: element for name, element in drawn.design.elements.items()
            if isinstance(element, technology.INSTANCES)}


# ==================================================================
# Placement and routing
# ==================================================================

@pytest.mark.parametrize("sizes", SIZES, ids=str)
def test_devices_stand_on_the_placement_grid(sizes):
    drawn = cpal_buf.generate("lowtide__cpal_buf_1", sizes)
    placed = {name: element for name, element in instances(drawn).items()
              if element.cellname in TEMPLATES}
    kinds = {element.cellname for element in placed.values()}
    assert kinds == (set(TEMPLATES) if sizes.cap_length else set(TEMPLATES) - {"mos_cap"})
    for name, element in placed.items():
        x, y = (int(v) for v in element.xy)
        assert x % row.SITE_WIDTH == 0 and y in ROW_LINES, (name, x, y)


@pytest.mark.parametrize("sizes", SIZES, ids=str)
def test_no_primitive_is_drawn_in_cell_coordinates(sizes):
    drawn = cpal_buf.generate("lowtide__cpal_buf_1", sizes)
    loose = {"mos_strip", "diff_contacts", "poly_contact", "gate", "mcon"}
    assert not [e.cellname for e in instances(drawn).values() if e.cellname in loose]


@pytest.mark.parametrize("sizes", SIZES, ids=str)
def test_both_paths_draw_the_same_gds(sizes, monkeypatch):
    require_laygo2()
    monkeypatch.setattr(technology, "HAVE_LAYGO2", True)
    drawn = cpal_buf.generate("lowtide__cpal_buf_1", sizes)
    monkeypatch.setattr(technology, "HAVE_LAYGO2", False)
    fallback = cpal_buf.generate("lowtide__cpal_buf_1", sizes)
    assert isinstance(fallback.design, plain.Design)
    assert differences(drawn, fallback) == []


@pytest.mark.parametrize("sizes, sites", list(zip(STUDY, (32, 39, 38))), ids=str)
def test_study_sizes_keep_their_sites(sizes, sites):
    assert cpal_buf.floorplan(sizes).sites == sites
    assert cpal_buf.generate("lowtide__cpal_buf_1", sizes).sites == sites


def test_pin_bars_are_routes_on_the_site_columns():
    drawn = cpal_buf.generate("lowtide__cpal_buf_1")
    bars = {pin.net: pin.box for pin in drawn.pins if pin.layer == "li1"}
    assert bars == {"OUT": (145, 765, 315, 1615), "IN": (605, 765, 775, 1615), "PHI": (5205, 425, 5375, 1955),
                    "INb": (12565, 765, 12735, 1615), "OUTb": (13025, 765, 13195, 1615)}


# ==================================================================
# Contact grid
# ==================================================================

@pytest.mark.parametrize("have", [True, False])
def test_contact_grid_takes_the_given_columns(have, monkeypatch):
    if have:
        require_laygo2()
    monkeypatch.setattr(technology, "HAVE_LAYGO2", have)
    templates = technology.load_templates()
    grid = technology.contact_grid("cell", [4000, 230, 4430, 230], 5000, templates)
    assert [tuple(int(v) for v in grid[m, 2]) for m in range(3)] == [(230, 850), (4000, 850), (4430, 850)]
    design = technology.new_design("jumper")
    design.route(grid, [[0, 3], [2, 3]], via_tag=[True, True])
    boxes = sorted(s.box for s in layout.flatten(design) if s.layer == "met1")
    assert boxes[0] == (230 - 145, 1190 - 115, 230 + 145, 1190 + 115)
    assert (230 - 145, 1190 - 70, 4430 + 145, 1190 + 70) in boxes


@pytest.mark.parametrize("columns", [[-5, 230], [230, 5000], []])
def test_contact_grid_outside_the_cell_fails(columns, monkeypatch):
    monkeypatch.setattr(technology, "HAVE_LAYGO2", False)
    with pytest.raises(ValueError, match="cell: contact columns must lie in the cell, 0 to 5000"):
        technology.contact_grid("cell", columns, 5000, technology.plain_templates())


def test_contact_grid_at_the_cell_edges_is_taken(monkeypatch):
    monkeypatch.setattr(technology, "HAVE_LAYGO2", False)
    grid = technology.contact_grid("cell", [0, 4995], 5000, technology.plain_templates())
    assert grid[1, 0] == (4995, 170)


# ==================================================================
# Templates
# ==================================================================

def test_fingers_hang_from_the_nmos_row():
    shapes = technology.nmos_fingers([100, 530], ["A", "B"], [(315, "G")], 420, 155,
                                     cuts=[(0, 290), (0, 420)])
    diff = next(s.box for s in shapes if s.layer == "diff")
    assert diff == (100 - 125, -575, 530 + 125, -155)
    expected = primitives.mos_strip([100, 530], ["A", "B"], [(315, "G")], -575, 420,
                                    contacts=[(-575, -285), (-575, -155)])
    assert shapes == expected


def test_fingers_stand_on_the_pmos_row():
    shapes = technology.pmos_fingers([0, 430], ["PHI", "OUT"], [(215, "OUTb")], 420, 320)
    assert next(s.box for s in shapes if s.layer == "diff") == (-125, 320, 555, 740)


def test_capacitor_gate_has_its_length():
    shapes = technology.mos_cap(200, 810, 575, "X", 420, 155, (0, 290))
    poly = [s.box for s in shapes if s.layer == "poly"]
    assert (200 - 405, -575 - 130, 200 + 405, -155 + 130) in poly
    assert {s.net for s in shapes if s.layer == "li1"} == {"VGND"}


def test_gate_contact_has_no_npc_of_its_own():
    shapes = technology.poly_landing(60, -155, "IN")
    assert "npc" not in {s.layer for s in shapes}
    assert next(s.box for s in shapes if s.layer == "licon1") == (-25, -240, 145, -70)


def test_pin_off_the_tracks_fails(monkeypatch):
    monkeypatch.setattr(cpal_buf, "IN_BAR", cpal_buf.A0 + 5)
    with pytest.raises(ValueError, match="lowtide__cpal_buf_1: pin IN at x = 695 is off the vertical tracks"):
        cpal_buf.generate("lowtide__cpal_buf_1")
