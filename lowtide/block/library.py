# ------------------------------------------------------------------
# library.py : reader of the flow's generated library.tcl
# ------------------------------------------------------------------

from pathlib import Path


class LibraryError(Exception):
    pass


def read(path):
    """Cells, site and row height (um) from the library.tcl that flow/run.py writes."""
    path = Path(path)
    if not path.is_file():
        raise LibraryError(f"flow library file {path} is missing")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        words = line.split(None, 2)
        if len(words) == 3 and words[0] == "set":
            found[words[1]] = words[2].strip()
    try:
        cells = found["cells"].strip("{}").split()
        site, height = found["site"], float(found["row_height"])
    except (KeyError, ValueError):
        raise LibraryError(f"{path}: no cells, site or row_height") from None
    if not cells:
        raise LibraryError(f"{path}: no cells")
    return cells, site, height
