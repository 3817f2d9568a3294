# ------------------------------------------------------------------
# test_registry.py : the cell registry against the other lists
# ------------------------------------------------------------------

import re
import tomllib
from pathlib import Path

from lowtide.layout import cells

ROOT = Path(__file__).resolve().parent.parent
CONFIG = tomllib.loads((ROOT / "signoff" / "lowtide.toml").read_text())
LIMITS = tomllib.loads((ROOT / "signoff" / "lowtide.limits.toml").read_text())
PENDING = (ROOT / "signoff" / "pending").read_text()


def test_signoff_library_is_the_registry():
    assert CONFIG["library"]["cells"] == cells.NAMES


def test_cells_without_logic_carry_a_reason():
    reasons = {entry["name"] for entry in CONFIG.get("cell", []) if "reason" in entry}
    assert reasons == {name for name in cells.NAMES if name not in cells.LOGIC}


def test_source_views_are_the_registry():
    for folder, suffix in (("cells", ".spice"), ("verilog", ".v"), ("lef", ".lef")):
        found = {path.stem for path in (ROOT / folder).glob(f"*{suffix}")} - {"lowtide7t_site"}
        assert found == set(cells.NAMES), folder


def test_every_goal_cell_is_drawn_or_pending():
    for goal in LIMITS["goal"]:
        name = goal["figure"].split(".")[0]
        assert name in cells.NAMES or re.search(rf"^release:cell:{name}\s", PENDING, re.M), name


def test_pending_lists_no_drawn_cell():
    listed = re.findall(r"^release:cell:(\S+)", PENDING, re.M)
    assert not set(listed) & set(cells.NAMES)


def test_unknown_cell_is_named():
    try:
        cells.generate("lowtide__nand_9")
    except cells.UnknownCell as error:
        assert "unknown cell lowtide__nand_9" in error.args[0]
    else:
        raise AssertionError("no error for an unknown cell")


def test_command_lists_the_registry(capsys):
    cells.main([])
    assert capsys.readouterr().out.split() == cells.NAMES
    cells.main(["--logic"])
    assert capsys.readouterr().out.split() == cells.LOGIC
