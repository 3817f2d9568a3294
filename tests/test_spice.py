# ------------------------------------------------------------------
# test_spice.py : SPICE netlist reader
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


def write(tmp_path, text, name="cell.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


def lines_of(tmp_path, text):
    return [words for _, words in spice.logical_lines(write(tmp_path, text))]


# ==================================================================
# Numbers
# ==================================================================

@pytest.mark.parametrize("text, expected", [
    ("1t", 1e12), ("1g", 1e9), ("1meg", 1e6), ("1MEG", 1e6), ("1k", 1e3), ("1m", 1e-3), ("1M", 1e-3),
    ("1u", 1e-6), ("1n", 1e-9), ("1p", 1e-12), ("1f", 1e-15), ("1a", 1e-18), ("1mil", 25.4e-6),
    ("2.5fF", 2.5e-15), ("10pF", 1e-11), ("1mF", 1e-3), ("3V", 3.0), ("650000u", 0.65), ("1e+06u", 1.0),
    ("9.6424e-16", 9.6424e-16), ("1.45086f", 1.45086e-15), ("-.5k", -500.0), ("+2.", 2.0), ("0", 0.0),
])
def test_number_with_suffix(text, expected):
    assert spice.number(text) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("text", ["", "e-16", "half", "5e-1x6", "1k5", "1..2", "inf", "nan", "{w}", "1 k"])
def test_garbled_number_fails(text):
    with pytest.raises(SpiceError, match=re.escape(f"'{text}' is not a number")):
        spice.number(text)


# ==================================================================
# Statements
# ==================================================================

def test_continuation_at_column_zero_and_after_blanks(tmp_path):
    text = ("M1 d g s b nfet\n"
            "+w=1\n"
            "   + l=2\n"
            "\t+\tm=3\n"
            "* a comment between the pieces\n"
            "\n"
            "+ nf=1\n")
    assert lines_of(tmp_path, text) == [["M1", "d", "g", "s", "b", "nfet", "w=1", "l=2", "m=3", "nf=1"]]


def test_statement_numbered_by_its_first_line(tmp_path):
    found = spice.logical_lines(write(tmp_path, "* title\n\nR1 a b\n+ 1k\nR2 b c 2k\n"))
    assert [number for number, _ in found] == [3, 5]


@pytest.mark.parametrize("line, words", [
    ("C46 a b 1.45086f $ **FLOATING", ["C46", "a", "b", "1.45086f"]),
    ("C1 a b 1f ; the kit's style", ["C1", "a", "b", "1f"]),
    ("C1 a b 1f;no blank", ["C1", "a", "b", "1f"]),
    ("C1 a b 1f,$ after a comma", ["C1", "a", "b", "1f,"]),
    ("C1 net$1 b 1f", ["C1", "net$1", "b", "1f"]),
    ("   * indented comment", None),
    ("$ a whole line", None),
], ids=["dollar", "semicolon", "semicolon-joined", "dollar-after-comma", "dollar-in-name", "indented-star",
        "dollar-line"])
def test_comments(tmp_path, line, words):
    assert lines_of(tmp_path, line + "\n") == ([words] if words else [])


def test_comment_on_a_continuation_line(tmp_path):
    assert lines_of(tmp_path, "X1 a b sub ; first\n+ w=1 $ second\n") == [["X1", "a", "b", "sub", "w=1"]]


@pytest.mark.parametrize("line", ["X1 a b sub w = 1", "X1 a b sub w= 1", "X1 a b sub w =1", "X1 a b sub w=1"])
def test_blanks_around_equals(tmp_path, line):
    assert lines_of(tmp_path, line + "\n") == [["X1", "a", "b", "sub", "w=1"]]


def test_equals_across_a_continuation(tmp_path):
    assert lines_of(tmp_path, "X1 a sub w=\n+ 1\n") == [["X1", "a", "sub", "w=1"]]


def test_brace_and_quote_hold_their_blanks(tmp_path):
    text = "X1 a sub w={2 * {l + 1}} tag='a b' name=\"c d\"\n"
    assert lines_of(tmp_path, text) == [["X1", "a", "sub", "w={2 * {l + 1}}", "tag='a b'", 'name="c d"']]


def test_crlf_line_ends(tmp_path):
    path = tmp_path / "crlf.spice"
    path.write_bytes(b".subckt c A B\r\nR1 A B 1k\r\n.ends\r\n")
    assert spice.read_subckt(path, "c").lines == [(2, ["R1", "A", "B", "1k"])]


@pytest.mark.parametrize("text, message", [
    ("R1 a b 1k\x00\n", ":1: control character in the line"),
    ("X1 a sub w={1 + 2\n", ":1: a quote or brace is never closed"),
    ("X1 a sub tag='open\n", ":1: a quote or brace is never closed"),
    ("X1 a sub w=1}\n", ":1: '}' without '{'"),
    ("X1 a sub w=1 =\n", ":1: '=' without a name or a value in w=1="),
    ("X1 a sub w=\n", ":1: '=' without a name or a value in w="),
    ("= 1\n", ":1: '=' without a name or a value in =1"),
    ("R1 a b 1k\n+ =\n", ":1: '=' without a name or a value in 1k="),
], ids=["nul", "brace", "quote", "stray-brace", "trailing", "no-value", "alone", "continued"])
def test_garbled_line_is_named(tmp_path, text, message):
    path = write(tmp_path, text)
    with pytest.raises(SpiceError, match=re.escape(str(path) + message)):
        spice.logical_lines(path)


def test_binary_file_is_named(tmp_path):
    path = tmp_path / "binary.spice"
    path.write_bytes(b"\xff\xfe\x00garbage\x80\x81")
    with pytest.raises(SpiceError, match=re.escape(str(path)) + ": not a text file"):
        spice.logical_lines(path)


def test_missing_file_is_named_by_logical_lines(tmp_path):
    with pytest.raises(SpiceError, match=re.escape(str(tmp_path / "absent.spice")) + ": No such file"):
        spice.logical_lines(tmp_path / "absent.spice")


# ==================================================================
# Elements and parameters
# ==================================================================

def test_kit_device_line():
    line = spice.element("X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u".split(), "kit:1")
    assert (line.name, line.kind) == ("X0", "x")
    assert line.nodes == ["VGND", "A", "Y", "VNB", "sky130_fd_pr__nfet_01v8"]
    assert {key: spice.number(text) for key, text in line.parameters.items()} == \
        pytest.approx({"w": 0.65, "l": 0.15})


def test_parameter_names_ignore_case():
    line = spice.element("MN1 d g s b nfet W=1 L=2 params: AD=3".split(), "cell:4")
    assert line.parameters == {"w": "1", "l": "2", "ad": "3"}


@pytest.mark.parametrize("words, message", [
    ("M1 d g s b nfet w=1 W=2", "cell:7: parameter W is given twice"),
    ("M1 d g s w=1 b nfet", "cell:7: b follows the parameters"),
])
def test_garbled_element_is_named(words, message):
    with pytest.raises(SpiceError, match=re.escape(message)):
        spice.element(words.split(), "cell:7")


def test_subckt_parameters_are_no_ports(tmp_path):
    path = write(tmp_path, ".subckt c A B params: w=1 L = 2\n.ends\n")
    found = spice.read_subckt(path, "c")
    assert found.ports == ["A", "B"]
    assert found.parameters == {"w": "1", "l": "2"}


def test_port_after_a_parameter_fails(tmp_path):
    path = write(tmp_path, ".subckt c A w=1 B\n.ends\n")
    with pytest.raises(SpiceError, match=re.escape(f"{path}:1: B follows the parameters")):
        spice.read_subckt(path, "c")


# ==================================================================
# Subcircuits
# ==================================================================

def test_continued_header_and_element(tmp_path):
    found = spice.read_subckt(write(tmp_path, CONTINUED), "lowtide__buf_1")
    assert found.ports == ["A", "VGND", "VNB", "VPB", "VPWR", "X"]
    assert found.lines == [(5, ["MN1", "n", "A", "VGND", "VNB", "sky130_fd_pr__nfet_01v8", "w=0.52", "l=0.15"])]
    assert found.number == 2


def test_second_subckt_is_read_alone(tmp_path):
    found = spice.read_subckt(write(tmp_path, CONTINUED), "other")
    assert found.ports == ["B"] and found.lines == []


def test_every_subckt_by_lower_case_name(tmp_path):
    found = spice.read_subckts(write(tmp_path, CONTINUED.replace("other", "Other")))
    assert sorted(found) == ["lowtide__buf_1", "other"]
    assert found["other"].name == "Other"


def test_keywords_and_names_ignore_case(tmp_path):
    path = write(tmp_path, ".SUBCKT Inv A Y\nR1 A Y 1k\n.ENDS INV\n")
    found = spice.read_subckt(path, "inv")
    assert (found.name, found.ports, len(found.lines)) == ("Inv", ["A", "Y"], 1)


def test_lines_after_end_are_refused(tmp_path):
    path = write(tmp_path, ".subckt c A\n.ends\n.end\n* a comment may follow\n.subckt d B\n.ends\n")
    with pytest.raises(SpiceError, match=re.escape(f"{path}:5: .subckt after .end on line 3")):
        spice.read_subckt(path, "c")


def test_end_closes_the_file(tmp_path):
    assert spice.read_subckt(write(tmp_path, ".subckt c A\n.ends\n.END\n"), "c").ports == ["A"]


@pytest.mark.parametrize("text, message", [
    ("+ A B\n.subckt c A\n.ends\n", ":1: continuation line with nothing to continue"),
    (".subckt c A\nM1 a b c d e\n", ": .subckt c is never closed (no .ends)"),
    (".subckt c A\nM1 a b c d e\n.end\n", ": .subckt c is never closed (no .ends)"),
    (".subckt d A\n.ends\n", ": no .subckt c"),
    (".subckt c A\n.ends\n.subckt c B\n.ends\n", ":3: a second .subckt c, the first is on line 1"),
    (".subckt c A\n.ends\n.SUBCKT C B\n.ends\n", ":3: a second .subckt C, the first is on line 1"),
    (".subckt d A\n.ends\n.subckt d B\n.ends\n.subckt c A\n.ends\n", ":3: a second .subckt d"),
    (".subckt c A\n.subckt d B\n.ends\n.ends\n", ":2: .subckt inside .subckt c"),
    (".ends\n", ":1: .ends without .subckt"),
    (".subckt c A\n.ends\n.ends\n", ":3: .ends without .subckt"),
    (".subckt\n.ends\n", ":1: .subckt without a name"),
    (".subckt w=1\n.ends\n", ":1: .subckt without a name"),
    ("", ": no .subckt c"),
], ids=["orphan-continuation", "unclosed", "end-inside", "absent", "twice", "twice-other-case",
        "twice-another-name", "nested", "stray-ends", "extra-ends", "nameless", "parameter-as-name", "empty"])
def test_bad_file_is_named(tmp_path, text, message):
    path = write(tmp_path, text)
    with pytest.raises(SpiceError, match=re.escape(str(path) + message)):
        spice.read_subckt(path, "c")


@pytest.mark.parametrize("read", [lambda path: spice.read_subckt(path, "c"), spice.read_subckts],
                         ids=["one", "every"])
def test_missing_file_is_named(tmp_path, read):
    with pytest.raises(SpiceError, match=re.escape(str(tmp_path / "absent.spice")) + ": no such file"):
        read(tmp_path / "absent.spice")


def test_check_rejects_an_element(tmp_path):
    def check(number, words):
        if words[0] == "bad":
            raise SpiceError(f"line {number}")

    with pytest.raises(SpiceError, match="line 2"):
        spice.read_subckt(write(tmp_path, ".subckt c A\nbad line\n.ends\n"), "c", check)


def test_check_sees_the_wanted_subckt_and_the_lines_outside(tmp_path):
    seen = []
    text = "R0 a b 1\n.subckt d A\nR1 a b 1\n.ends\n.subckt C A\nR2 a b 1\n.ends\nR3 a b 1\n"
    spice.read_subckt(write(tmp_path, text), "c", lambda number, words: seen.append(words[0]))
    assert seen == ["R0", "R2", "R3"]
