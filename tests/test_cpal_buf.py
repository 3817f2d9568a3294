# ------------------------------------------------------------------
# test_cpal_buf.py : sizes and floorplan of the CPAL buffer
# ------------------------------------------------------------------

from pathlib import Path

import pytest

from lowtide.layout import build, gds, lef
from lowtide.layout import tech
from lowtide.layout import template as row
from lowtide.layout.cells import cpal_buf

ROOT = Path(__file__).resolve().parents[1]
SHAPES = Path(__file__).parent / "cases" / "cpal_buf_shapes"


def shape_lines(layout):
    """Every rectangle and label of a layout's GDS cell, one sorted line each, in nm."""
    cell = gds.cell_of(layout)
    lines = []
    for polygon in cell.polygons:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        corners = " ".join(str(round(v * 1000)) for v in (x0, y0, x1, y1))
        lines.append(f"{polygon.layer}/{polygon.datatype} {corners}")
    for label in cell.labels:
        x, y = (round(v * 1000) for v in label.origin)
        lines.append(f"label {label.text} {label.layer}/{label.texttype} {x} {y}")
    return sorted(lines)


def recorded(name):
    return [line for line in (SHAPES / f"{name}.txt").read_text().splitlines() if not line.startswith("#")]


# ==================================================================
# Present drives
# ==================================================================

@pytest.mark.parametrize("name", list(cpal_buf.DRIVES))
def test_drives_draw_their_recorded_shapes(name):
    assert shape_lines(cpal_buf.generate(name)) == recorded(name)


@pytest.mark.parametrize("name", list(cpal_buf.DRIVES))
def test_drives_keep_their_committed_lef(name):
    text = lef.cell_lef(cpal_buf.generate(name), build.GENERATOR)
    assert text == (ROOT / "lef" / f"{name}.lef").read_text()


def test_drives_are_their_sizes():
    assert cpal_buf.DRIVES == {"lowtide__cpal_buf_1": cpal_buf.Sizes(4, 1, 1, 810),
                               "lowtide__cpal_buf_2": cpal_buf.Sizes(8, 1, 1, 2160)}
    named = cpal_buf.generate("lowtide__cpal_buf_1", cpal_buf.Sizes(4, 1, 1, 810))
    assert shape_lines(named) == recorded("lowtide__cpal_buf_1")


@pytest.mark.parametrize("name, sites", [("lowtide__cpal_buf_1", 29), ("lowtide__cpal_buf_2", 43)])
def test_drives_put_phi_on_a_track(name, sites):
    plan = cpal_buf.floorplan(cpal_buf.DRIVES[name])
    assert plan.sites == sites
    assert row.is_column(plan.phi_bar)
    assert list(plan.c) == sorted(plan.c) and list(plan.d) == sorted(plan.d, reverse=True)
    assert len(plan.c) == len(plan.d) == cpal_buf.DRIVES[name].n5_fingers + 1


def test_buf_1_keeps_its_columns():
    plan = cpal_buf.floorplan(cpal_buf.Sizes(4, 1, 1, 810))
    assert (plan.x_riser, plan.c[0], plan.c[-1], plan.g8[0], plan.d[0], plan.y_riser, plan.b2) == \
        (2900, 4000, 5915, 6845, 9210, 10310, 12650)


@pytest.mark.parametrize("name", list(cpal_buf.DRIVES))
def test_capacitors_keep_diffusion_space(name):
    plan = cpal_buf.floorplan(cpal_buf.DRIVES[name])
    reach = plan.cap_contact + tech.DIFF_END          # riser to the end of its capacitor's diffusion
    for left, riser, right in ((cpal_buf.A2, plan.x_riser, plan.c[0]), (plan.d[0], plan.y_riser, plan.b0)):
        assert (riser - reach) - (left + tech.DIFF_END) >= tech.DIFF_SPACE
        assert (right - tech.DIFF_END) - (riser + reach) >= tech.DIFF_SPACE


def test_unknown_drive_is_named():
    with pytest.raises(ValueError, match="no drive of the CPAL buffer is named lowtide__cpal_buf_3"):
        cpal_buf.generate("lowtide__cpal_buf_3")


# ==================================================================
# Sizes out of range
# ==================================================================

@pytest.mark.parametrize("sizes, message", [
    ((2, 1, 1, 810), "N5 and N6 take an even number of fingers from 4 to 16, not 2"),
    ((18, 1, 1, 810), "N5 and N6 take an even number of fingers from 4 to 16, not 18"),
    ((5, 1, 1, 810), "N5 and N6 take an even number of fingers from 4 to 16, not 5"),
    ((4, 0, 1, 810), "N7 and N8 take 1 to 4 fingers, not 0"),
    ((4, 5, 1, 810), "N7 and N8 take 1 to 4 fingers, not 5"),
    ((4, 1, 0, 810), "P1 and P2 take 1 or 2 fingers, not 0"),
    ((4, 1, 3, 810), "P1 and P2 take 1 or 2 fingers, not 3"),
    ((4, 1, 1, 260), "MC1 and MC2 are 0 .none. or 270 to 2160 nm long in steps of 10 nm, not 260"),
    ((4, 1, 1, 2170), "MC1 and MC2 are 0 .none. or 270 to 2160 nm long in steps of 10 nm, not 2170"),
    ((4, 1, 1, 815), "MC1 and MC2 are 0 .none. or 270 to 2160 nm long in steps of 10 nm, not 815"),
    ((4, 1, 1, -10), "MC1 and MC2 are 0 .none. or 270 to 2160 nm long in steps of 10 nm, not -10"),
    ((4.0, 1, 1, 810), "n5_fingers must be a whole number, not 4.0"),
    ((4, True, 1, 810), "n7_fingers must be a whole number, not True"),
    ((4, 1, 1, "810"), "cap_length must be a whole number, not '810'"),
])
def test_sizes_out_of_range_fail(sizes, message):
    with pytest.raises(ValueError, match="CPAL buffer sizes: " + message):
        cpal_buf.Sizes(*sizes)


@pytest.mark.parametrize("sizes", [(4, 1, 1, 0), (4, 1, 1, 270), (16, 4, 2, 2160), (6, 3, 2, 400)])
def test_sizes_at_the_limits_draw(sizes):
    layout = cpal_buf.generate("lowtide__cpal_buf_1", cpal_buf.Sizes(*sizes))
    assert sorted({pin.net for pin in layout.pins}) == sorted(cpal_buf.PORTS.split())


# ==================================================================
# Schematic
# ==================================================================

def devices(text):
    """Device name to (model, total width in um, length in um) of a schematic's text."""
    found = {}
    for line in text.splitlines():
        if line.startswith("M"):
            words = line.split()
            values = dict(word.split("=") for word in words if "=" in word)
            fingers = int(values.get("m", "1"))
            found[words[0]] = (words[5], round(float(values["w"]) * fingers, 3), float(values["l"]))
    return found


def test_schematic_has_the_widths_of_its_sizes():
    text = cpal_buf.schematic("lowtide__cpal_buf_1", cpal_buf.Sizes(6, 4, 2, 400))
    found = devices(text)
    nfet, pfet = "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8"
    assert found == {
        "MN1": (nfet, 0.42, 0.15), "MN2": (nfet, 0.42, 0.15), "MN3": (nfet, 0.42, 0.15), "MN4": (nfet, 0.42, 0.15),
        "MN5": (nfet, 2.52, 0.15), "MN6": (nfet, 2.52, 0.15),
        "MN7": (nfet, 1.68, 0.15), "MN8": (nfet, 1.68, 0.15),
        "MP1": (pfet, 0.84, 0.15), "MP2": (pfet, 0.84, 0.15),
        "MC1": (nfet, 0.42, 0.4), "MC2": (nfet, 0.42, 0.4)}
    assert text.splitlines()[0] == ("* lowtide__cpal_buf_1: N5 and N6 6 x 0.42, N7 and N8 4 x 0.42, "
                                    "P1 and P2 2 x 0.42, MC1 and MC2 0.42 x 0.4")


def test_schematic_without_capacitors():
    found = devices(cpal_buf.schematic("lowtide__cpal_buf_1", cpal_buf.Sizes(4, 3, 1, 0)))
    assert "MC1" not in found and "MC2" not in found
    assert found["MN7"][1] == found["MN8"][1] == 1.26


def test_schematic_of_a_drive_matches_its_committed_devices():
    for name, sizes in cpal_buf.DRIVES.items():
        committed = devices((ROOT / "cells" / f"{name}.spice").read_text())
        assert devices(cpal_buf.schematic(name, sizes)) == committed


def test_schematic_reads_back_with_the_layout_ports(tmp_path):
    path = tmp_path / "lowtide__cpal_buf_1.spice"
    sizes = cpal_buf.Sizes(4, 2, 2, 0)
    path.write_text(cpal_buf.schematic("lowtide__cpal_buf_1", sizes))
    ports = build.schematic_ports(path, "lowtide__cpal_buf_1")
    layout = cpal_buf.generate("lowtide__cpal_buf_1", sizes)
    assert sorted(ports) == sorted({pin.net for pin in layout.pins})


# ==================================================================
# Width against the latch
# ==================================================================

@pytest.mark.parametrize("fewer, more", [(1, 2), (2, 3), (3, 4)])
def test_width_grows_with_n7_fingers(fewer, more):
    narrow = cpal_buf.floorplan(cpal_buf.Sizes(4, fewer, 1, 810)).sites
    wide = cpal_buf.floorplan(cpal_buf.Sizes(4, more, 1, 810)).sites
    assert wide > narrow


@pytest.mark.parametrize("more, fewer", [(4, 1), (2, 1)])
def test_width_shrinks_with_fewer_n7_fingers(more, fewer):
    wide = cpal_buf.floorplan(cpal_buf.Sizes(6, more, 2, 810)).sites
    narrow = cpal_buf.floorplan(cpal_buf.Sizes(6, fewer, 2, 810)).sites
    assert narrow < wide


@pytest.mark.parametrize("sizes", [(4, 1, 1, 810), (4, 2, 1, 810), (4, 3, 2, 0), (6, 4, 2, 400)])
def test_strips_hold_every_latch_finger(sizes):
    sizes = cpal_buf.Sizes(*sizes)
    plan = cpal_buf.floorplan(sizes)
    gates = [net for _, _, strip_gates in plan.strips() for _, net in strip_gates]
    assert gates.count("X") == gates.count("Y") == sizes.n5_fingers
    assert gates.count("OUTb") == gates.count("OUT") == sizes.n7_fingers
    for columns, nets, strip_gates in plan.strips():
        assert len(nets) == len(columns) == len(strip_gates) + 1
        assert all(left < x < right for (x, _), left, right in zip(strip_gates, columns, columns[1:]))
