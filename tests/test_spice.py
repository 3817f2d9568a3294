# ------------------------------------------------------------------
# test_spice.py : subcircuit reader
# ------------------------------------------------------------------

import re

import pytest

from lowtide.views import spice
from lowtide.views.spice import SpiceError

CONTINUED = """\
* a buffer whose header runs over three lines
.subckt lowtide__buf_1 A
+ VGND VNB
+VPB VPWR X
MN1 n A VGND VNB sky130_fd_pr__nfet_01v8
+ w=0.52 l=0.15
.ends
.subckt other B
.ends
"""


def write(tmp_path, text):
    path = tmp_path / "cell.spice"
    path.write_text(text)
    return path


def test_continued_header_and_element(tmp_path):
    found = spice.read_subckt(write(tmp_path, CONTINUED), "lowtide__buf_1")
    assert found.ports == ["A", "VGND", "VNB", "VPB", "VPWR", "X"]
    assert found.lines == [(5, ["MN1", "n", "A", "VGND", "VNB", "sky130_fd_pr__nfet_01v8", "w=0.52", "l=0.15"])]


def test_second_subckt_is_read_alone(tmp_path):
    found = spice.read_subckt(write(tmp_path, CONTINUED), "other")
    assert found.ports == ["B"] and found.lines == []


@pytest.mark.parametrize("text, message", [
    ("+ A B\n.subckt c A\n.ends\n", ":1: continuation line with nothing to continue"),
    (".subckt c A\nM1 a b c d e\n", ": .subckt c is never closed"),
    (".subckt d A\n.ends\n", ": no .subckt c"),
    (".subckt c A\n.ends\n.subckt c B\n.ends\n", ":3: a second .subckt c"),
    (".subckt c A\n.subckt d B\n.ends\n.ends\n", ":2: .subckt inside .subckt c"),
    (".ends\n", ":1: .ends without .subckt"),
    (".subckt\n.ends\n", ":1: .subckt without a name"),
    ("", ": no .subckt c"),
], ids=["orphan-continuation", "unclosed", "absent", "twice", "nested", "stray-ends", "nameless", "empty"])
def test_bad_file_is_named(tmp_path, text, message):
    path = write(tmp_path, text)
    with pytest.raises(SpiceError, match=re.escape(str(path) + message)):
        spice.read_subckt(path, "c")


def test_missing_file_is_named(tmp_path):
    with pytest.raises(SpiceError, match=re.escape(str(tmp_path / "absent.spice"))):
        spice.read_subckt(tmp_path / "absent.spice", "c")


def test_check_rejects_an_element(tmp_path):
    def check(number, words):
        if words[0] == "bad":
            raise SpiceError(f"line {number}")

    with pytest.raises(SpiceError, match="line 2"):
        spice.read_subckt(write(tmp_path, ".subckt c A\nbad line\n.ends\n"), "c", check)
