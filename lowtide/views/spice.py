# ------------------------------------------------------------------
# spice.py : SPICE netlist reader for schematics and extractions
# ------------------------------------------------------------------

import re
from dataclasses import dataclass, field
from pathlib import Path

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*", re.I)

# ngspice ends a line at ';', and at '$' that opens the line or follows a blank or a comma
COMMENT = re.compile(r";|(?:^|(?<=[\s,]))\$")
CONTROL = re.compile(r"[\x00-\x08\x0e-\x1f\x7f]")
OPENING = {"{": "}", "'": "'", '"': '"'}
QUOTING = re.compile(r"[{}'\"]")


class SpiceError(Exception):
    pass


@dataclass
class Subckt:
    name: str
    ports: list
    lines: list = field(default_factory=list)        # (line number, words) of each element
    parameters: dict = field(default_factory=dict)   # name in lower case to its default as written
    number: int = 0                                  # line of the .subckt


@dataclass
class Element:
    name: str
    nodes: list                                      # every word before the parameters
    parameters: dict                                 # name in lower case to its value as written

    @property
    def kind(self):
        return self.name[0].lower()


# ==================================================================
# Numbers
# ==================================================================

def number(text):
    """Value of a SPICE number: 650000u, 2.5fF, 1meg, 1e-15."""
    match = NUMBER.fullmatch(text)
    if not match:
        raise SpiceError(f"'{text}' is not a number")
    scale = SCALES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


# ==================================================================
# Statements
# ==================================================================

def _words(line, where):
    """Blank-separated words; a brace or quote holds its blanks in one word."""
    if not QUOTING.search(line):
        return line.split()
    words, word, closing = [], "", []
    for character in line:
        if closing:
            word += character
            if character == closing[-1]:
                closing.pop()
            elif character == "{" and closing[-1] == "}":
                closing.append("}")
        elif character.isspace():
            if word:
                words.append(word)
            word = ""
        elif character in OPENING:
            word += character
            closing.append(OPENING[character])
        elif character == "}":
            raise SpiceError(f"{where}: '}}' without '{{'")
        else:
            word += character
    if closing:
        raise SpiceError(f"{where}: a quote or brace is never closed")
    if word:
        words.append(word)
    return words


def _assignments(words, where):
    """'w = 1' and 'w= 1' as the one word w=1."""
    joined = []
    for word in words:
        if joined and (word.startswith("=") or joined[-1].endswith("=")):
            joined[-1] += word
        else:
            joined.append(word)
    for word in joined:
        if word.startswith("=") or word.endswith("="):
            raise SpiceError(f"{where}: '=' without a name or a value in {word}")
    return joined


def logical_lines(path):
    """(line number, words) of each statement, '+' continuations joined, comments dropped."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except OSError as error:
        raise SpiceError(f"{path}: {error.strerror}") from None
    except UnicodeDecodeError as error:
        raise SpiceError(f"{path}: not a text file (byte {error.start} is not UTF-8)") from None

    statements = []
    for line_number, line in enumerate(text.split("\n"), 1):
        where = f"{path}:{line_number}"
        if CONTROL.search(line):
            raise SpiceError(f"{where}: control character in the line")
        line = line.lstrip()
        if line.startswith("*"):
            continue
        comment = COMMENT.search(line)
        if comment:
            line = line[:comment.start()]
        words = _words(line, where)
        if not words:
            continue
        if words[0].startswith("+"):
            if not statements:
                raise SpiceError(f"{where}: continuation line with nothing to continue")
            rest = [words[0][1:]] + words[1:]
            statements[-1][1].extend(word for word in rest if word)
            continue
        statements.append((line_number, words))
    return [(start, _assignments(words, f"{path}:{start}")) for start, words in statements]


def element(words, where):
    """An element line as its name, its nodes and model, and its parameters."""
    nodes, parameters = _split(words[1:], where)
    return Element(words[0], nodes, parameters)


def _split(words, where):
    nodes, parameters = [], {}
    for word in words:
        if word.lower() == "params:":
            continue
        key, equals, text = word.partition("=")
        if not equals:
            if parameters:
                raise SpiceError(f"{where}: {word} follows the parameters")
            nodes.append(word)
            continue
        if key.lower() in parameters:
            raise SpiceError(f"{where}: parameter {key} is given twice")
        parameters[key.lower()] = text
    return nodes, parameters


# ==================================================================
# Subcircuits
# ==================================================================

def _read(path, wanted=None, check=None):
    """Every .subckt of a file by name in lower case; check sees the wanted one's lines and those outside."""
    path = Path(path)
    found, current, end = {}, None, None
    for line_number, words in logical_lines(path):
        where = f"{path}:{line_number}"
        head = words[0].lower()
        if end is not None:
            raise SpiceError(f"{where}: {words[0]} after .end on line {end}")
        if head == ".subckt":
            if current is not None:
                raise SpiceError(f"{where}: .subckt inside .subckt {current.name}")
            if len(words) < 2 or "=" in words[1]:
                raise SpiceError(f"{where}: .subckt without a name")
            ports, parameters = _split(words[2:], where)
            current = Subckt(words[1], ports, [], parameters, line_number)
            first = found.get(current.name.lower())
            if first is not None:
                raise SpiceError(f"{where}: a second .subckt {current.name}, the first is on line {first.number}")
            found[current.name.lower()] = current
        elif head == ".ends":
            # the name after .ends is not compared, as in ngspice
            if current is None:
                raise SpiceError(f"{where}: .ends without .subckt")
            current = None
        elif head == ".end":
            if current is not None:
                break
            end = line_number
        else:
            if check is not None and (current is None or current.name.lower() == wanted):
                check(line_number, words)
            if current is not None:
                current.lines.append((line_number, words))
    if current is not None:
        raise SpiceError(f"{path}: .subckt {current.name} is never closed (no .ends)")
    return found


def read_subckts(path):
    """Every .subckt of a SPICE file by name in lower case, as SPICE compares names."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path}: no such file")
    return _read(path)


def read_subckt(path, name, check=None):
    """The .subckt NAME of a SPICE file; check(number, words) may reject a line of it or outside every .subckt."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path}: no such file")
    found = _read(path, name.lower(), check).get(name.lower())
    if found is None:
        raise SpiceError(f"{path}: no .subckt {name}")
    return found
