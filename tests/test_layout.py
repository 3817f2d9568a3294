# ------------------------------------------------------------------
# test_layout.py : laygo2 grids against the plain-gdstk fallback
# ------------------------------------------------------------------

import itertools
import os

import pytest

from lowtide.layout import cells, gds, layout, plain, tech, technology
from lowtide.layout import template as row


def require_laygo2():
    """Skip where laygo2 is not installed, but fail in CI, which installs it."""
    if technology.HAVE_LAYGO2:
        return
    if os.environ.get("CI"):
        pytest.fail("laygo2 did not import in CI, so the two drawing paths cannot be compared")
    pytest.skip("laygo2 is not installed here")


def drawn_both_ways(name, monkeypatch):
    with monkeypatch.context() as patch:
        patch.setattr(technology, "HAVE_LAYGO2", True)
        drawn = cells.generate(name)
        patch.setattr(technology, "HAVE_LAYGO2", False)
        fallback = cells.generate(name)
    assert type(drawn.design).__module__ == "laygo2.object.database"
    assert isinstance(fallback.design, plain.Design)
    return drawn, fallback


def gds_records(drawn):
    cell = gds.cell_of(drawn)
    polygons = [(p.layer, p.datatype, p.points.tolist()) for p in cell.polygons]
    labels = [(t.text, t.layer, t.texttype, tuple(t.origin)) for t in cell.labels]
    return polygons + labels


def differences(first, second):
    a, b = gds_records(first), gds_records(second)
    return [pair for pair in itertools.zip_longest(a, b) if pair[0] != pair[1]]


# ==================================================================
# The two paths draw the same GDS
# ==================================================================

@pytest.mark.parametrize("name", cells.NAMES)
def test_fallback_draws_the_same_gds(name, monkeypatch):
    require_laygo2()
    drawn, fallback = drawn_both_ways(name, monkeypatch)
    assert gds_records(drawn)
    assert differences(drawn, fallback) == []


def shifted_fallback(grid, index):
    """plain_grids with one horizontal line of one grid moved by one grid step."""
    original = technology.plain_grids

    def plain_grids(templates):
        grids = original(templates)
        grids[grid].hgrid.elements[index] += tech.GRID
        return grids
    return plain_grids


@pytest.mark.parametrize("name, grid, index", [
    ("lowtide__inv_1",  "routing",   2),
    ("lowtide__inv_1",  "placement", technology.NMOS_ROW),
    ("lowtide__tap_1",  "placement", technology.RAIL_ROW),
    ("lowtide__fill_1", "placement", technology.RAIL_ROW),
])
def test_comparison_catches_a_moved_grid_line(name, grid, index, monkeypatch):
    require_laygo2()
    monkeypatch.setattr(technology, "plain_grids", shifted_fallback(grid, index))
    drawn, fallback = drawn_both_ways(name, monkeypatch)
    assert differences(drawn, fallback)


def test_ci_without_laygo2_fails(monkeypatch):
    monkeypatch.setattr(technology, "HAVE_LAYGO2", False)
    monkeypatch.setenv("CI", "true")
    with pytest.raises(pytest.fail.Exception, match="did not import in CI"):
        require_laygo2()
    monkeypatch.delenv("CI")
    with pytest.raises(pytest.skip.Exception):
        require_laygo2()


# ==================================================================
# Grid arithmetic
# ==================================================================

def test_grid_lines_match_the_row_template():
    require_laygo2()
    grids = technology.laygo2_grids(technology.laygo2_templates())
    placement, routing = grids["placement"], grids["routing"]
    assert [int(v) for v in placement[3, technology.NMOS_ROW]] == [1380, 810]
    assert [int(v) for v in placement[1, technology.GATE_ROW]] == [460, 1085]
    assert [int(v) for v in placement[0, technology.PMOS_ROW]] == [0, 1405]
    assert [int(v) for v in placement[2, technology.VPWR_ROW]] == [920, 2380]
    for k, t in itertools.product(range(23), range(7)):
        assert [int(v) for v in routing[k, t]] == [230 + 460 * k, 170 + 340 * t]
    assert [int(v) for v in routing[0, 7]] == [230, row.ROW_HEIGHT + 170]


def test_plain_grids_give_laygo2_coordinates():
    require_laygo2()
    ours = technology.plain_grids(technology.plain_templates())
    theirs = technology.laygo2_grids(technology.laygo2_templates())
    for name in technology.GRIDS:
        for m, n in itertools.product(range(-5, 26), range(-9, 16)):
            assert ours[name][m, n] == tuple(int(v) for v in theirs[name][m, n]), (name, m, n)


ROUTES = [
    ([[1, 2], [1, 4]], None),
    ([[4, 3], [1, 3]], None),
    ([[2, 5], [2, 5]], None),
    ([[0, 1], [0, 3], [5, 3], [5, 6]], None),
    ([[0, 1], [0, 3], [5, 3]], [True, True, False]),
    ([[-1, 6], [3, 6]], [False, True]),
]


@pytest.mark.parametrize("points, via_tag", ROUTES)
def test_plain_routes_match_laygo2(points, via_tag, monkeypatch):
    require_laygo2()
    drawn = {}
    for have in (True, False):
        monkeypatch.setattr(technology, "HAVE_LAYGO2", have)
        grids = technology.load_grids(technology.load_templates())
        design = technology.new_design("routes")
        design.route(grids["routing"], points, via_tag=via_tag)
        drawn[have] = layout.flatten(design)
    assert drawn[True]
    assert drawn[True] == drawn[False]


def test_pin_bar_spans_its_tracks_and_a_landing():
    grids = technology.plain_grids(technology.plain_templates())
    bar = grids["routing"].route([[1, 2], [1, 3]])
    assert layout.box_of(bar) == (605, 765, 775, 1275)
    jumper = grids["routing"].route([[0, 2], [3, 2]])
    assert layout.box_of(jumper) == (230 - 145, 850 - 70, 1610 + 145, 850 + 70)


# ==================================================================
# Canvas errors
# ==================================================================

def test_mirrored_instance_is_refused():
    templates = technology.plain_templates()
    design = plain.Design("lowtide__mirror")
    design.append(templates["ptap"].generate(name="TIE", transform="MX"))
    with pytest.raises(ValueError, match="lowtide__mirror: instance TIE has transform MX"):
        layout.flatten(design)


def test_unknown_element_is_refused():
    design = plain.Design("lowtide__odd")
    design.append(plain.Template("t", None))
    with pytest.raises(TypeError, match="lowtide__odd: cannot draw t, a Template"):
        layout.flatten(design)


def test_bbox_of_an_undrawn_net_is_refused():
    drawn = cells.generate("lowtide__inv_1")
    assert drawn.bbox("li1", "Y") == (1035, 385, 1235, 2110)
    with pytest.raises(ValueError, match="lowtide__inv_1: no li1 drawn on net Z"):
        drawn.bbox("li1", "Z")


def test_unknown_primitive_is_refused():
    drawn = cells.generate("lowtide__fill_1")
    with pytest.raises(KeyError, match="no primitive template nand"):
        drawn.place("nand", x=0)


def test_pin_on_a_bent_route_is_refused():
    routing = technology.load_grids(technology.load_templates())["routing"]
    drawn = cells.generate("lowtide__fill_1")
    route = drawn.route(routing, [[0, 2], [0, 4], [1, 4]], net="A")
    with pytest.raises(ValueError, match="pin A on a route of 3 pieces"):
        drawn.pin("A", route)
