# ------------------------------------------------------------------
# spice.py : subcircuit reader for schematics and netlists
# ------------------------------------------------------------------

from dataclasses import dataclass, field
from pathlib import Path


class SpiceError(Exception):
    pass


@dataclass
class Subckt:
    name: str
    ports: list
    lines: list = field(default_factory=list)     # (line number, words) of each element


def logical_lines(path):
    """(number, words) of each statement, '+' continuations joined, comments dropped."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise SpiceError(f"{path}: {error.strerror}") from None
    statements = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].startswith("+"):
            if not statements:
                raise SpiceError(f"{path}:{number}: continuation line with nothing to continue")
            rest = [words[0][1:]] + words[1:]
            statements[-1][1].extend(word for word in rest if word)
            continue
        statements.append((number, words))
    return statements


def read_subckt(path, name, check=None):
    """The .subckt NAME of a SPICE file; check(number, words) may reject an element line."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path}: no such file")
    found, current = None, None
    for number, words in logical_lines(path):
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise SpiceError(f"{path}:{number}: .subckt inside .subckt {current.name}")
            if len(words) < 2:
                raise SpiceError(f"{path}:{number}: .subckt without a name")
            current = Subckt(words[1], words[2:])
            if words[1] == name:
                if found is not None:
                    raise SpiceError(f"{path}:{number}: a second .subckt {name}")
                found = current
        elif head == ".ends":
            if current is None:
                raise SpiceError(f"{path}:{number}: .ends without .subckt")
            current = None
        elif current is not None and current is found:
            if check is not None:
                check(number, words)
            found.lines.append((number, words))
        elif current is None and check is not None:
            check(number, words)
    if found is None:
        raise SpiceError(f"{path}: no .subckt {name}")
    if current is not None:
        raise SpiceError(f"{path}: .subckt {current.name} is never closed with .ends")
    return found
