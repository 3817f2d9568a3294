# ------------------------------------------------------------------
# test_build.py : cell build and its errors
# ------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

from lowtide.layout import build, tech
from lowtide.layout import template as row
from lowtide.layout.cells import cpal_buf

ROOT = Path(__file__).resolve().parent.parent


def copy_sources(target):
    for folder in ("cells", "verilog"):
        shutil.copytree(ROOT / folder, target / folder)
    return target


# ==================================================================
# Bad input
# ==================================================================

def test_unknown_cell_is_named(capsys):
    assert build.main(["lowtide__nand_9", "--out", "unused"]) == 2
    assert "unknown cell lowtide__nand_9" in capsys.readouterr().err


def test_missing_view_is_named(tmp_path):
    root = copy_sources(tmp_path)
    (root / "verilog" / "lowtide__inv_1.v").unlink()
    with pytest.raises(build.BuildError, match=r"lowtide__inv_1: missing view verilog/lowtide__inv_1\.v"):
        build.build(["lowtide__inv_1"], tmp_path / "out", root)


def test_garbled_schematic_is_named(tmp_path):
    root = copy_sources(tmp_path)
    path = root / "cells" / "lowtide__inv_1.spice"
    path.write_text(path.read_text().replace(".ends", "ends here"))
    with pytest.raises(build.BuildError, match=r"lowtide__inv_1\.spice:\d+: line not understood"):
        build.build(["lowtide__inv_1"], tmp_path / "out", root)


def test_truncated_schematic_is_named(tmp_path):
    root = copy_sources(tmp_path)
    path = root / "cells" / "lowtide__cpal_buf_1.spice"
    lines = path.read_text().splitlines()
    opening = next(k for k, line in enumerate(lines) if line.startswith(".subckt"))
    path.write_text("\n".join(lines[:opening + 2]) + "\n")
    with pytest.raises(build.BuildError, match=r"lowtide__cpal_buf_1\.spice: \.subckt lowtide__cpal_buf_1 is never closed"):
        build.build(["lowtide__cpal_buf_1"], tmp_path / "out", root)


def test_schematic_ports_must_match_layout(tmp_path):
    root = copy_sources(tmp_path)
    path = root / "cells" / "lowtide__inv_1.spice"
    path.write_text(path.read_text().replace("A VGND VNB VPB VPWR Y", "A VGND VNB VPB VPWR Z"))
    with pytest.raises(build.BuildError, match="differ from the layout's pins"):
        build.build(["lowtide__inv_1"], tmp_path / "out", root)


def test_failed_build_keeps_earlier_output(tmp_path):
    root = copy_sources(tmp_path)
    out = tmp_path / "out"
    build.build(["lowtide__inv_1"], out, root)
    before = (out / "gds" / "lowtide__inv_1.gds").read_bytes()
    (root / "cells" / "lowtide__tap_1.spice").write_text("garbage\n")
    with pytest.raises(build.BuildError):
        build.build(["lowtide__inv_1", "lowtide__tap_1"], out, root)
    assert (out / "gds" / "lowtide__inv_1.gds").read_bytes() == before
    assert not (out / "gds" / "lowtide__tap_1.gds").exists()


# ==================================================================
# Row template
# ==================================================================

def test_template_numbers():
    assert row.TRACKS == [170, 510, 850, 1190, 1530, 1870, 2210]
    assert row.track_y(row.PHI1_TRACK) == 510 and row.track_y(row.PHI2_TRACK) == 1870
    assert row.PHASE_KEEPOUT == 210
    assert row.ROW_HEIGHT == 7 * row.TRACK_PITCH
    with pytest.raises(ValueError):
        row.track_y(7)
    with pytest.raises(ValueError):
        row.sites_of(500)


# ==================================================================
# npc.2 between gate contacts
# ==================================================================

class Recorder:
    def __init__(self):
        self.rects = []

    def rect(self, layer, box):
        self.rects.append((layer, box))


def npc_boxes(gap):
    """npc drawn over two gate contacts whose npc boxes are gap nm apart."""
    width = tech.CONTACT + 2 * tech.NPC_ENCLOSURE
    layout = Recorder()
    cpal_buf._npc(layout, [(1000, 1000), (1000 + width + gap, 1000)])
    return layout.rects


def test_npc_at_the_spacing_stays_apart():
    assert tech.NPC_SPACE == 270
    assert len(npc_boxes(tech.NPC_SPACE)) == 2


def test_npc_closer_than_the_spacing_is_merged():
    # one grid step closer, because npc boxes are drawn on the 5 nm grid
    width = tech.CONTACT + 2 * tech.NPC_ENCLOSURE
    gap = tech.NPC_SPACE - tech.GRID
    assert npc_boxes(gap) == [("npc", (1000 - width // 2, 1000 - width // 2,
                                       1000 + width + gap + width // 2, 1000 + width // 2))]


def test_npc_diagonal_gap_is_euclidean():
    # 200 across and 200 up is 283 nm corner to corner, past npc.2
    width = tech.CONTACT + 2 * tech.NPC_ENCLOSURE
    layout = Recorder()
    cpal_buf._npc(layout, [(1000, 1000), (1000 + width + 200, 1000 + width + 200)])
    assert len(layout.rects) == 2
