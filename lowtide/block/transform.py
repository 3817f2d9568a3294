# ------------------------------------------------------------------
# transform.py : master to block coordinates of a placed cell
# ------------------------------------------------------------------

# Imported by the OpenROAD Python steps as well as by the tests, so it
# imports nothing outside the standard library.

ORIENTS = ("R0", "MX", "MY", "R180")


class OrientError(ValueError):
    pass


def place(box, orient, origin, size):
    """A master's box (x0, y0, x1, y1) as placed, origin being the lower left of the placed cell."""
    if orient not in ORIENTS:
        raise OrientError(f"orientation {orient} is not one of {', '.join(ORIENTS)}")
    (x, y), (width, height) = origin, size
    x0, y0, x1, y1 = box
    if orient in ("MY", "R180"):
        x0, x1 = width - x1, width - x0
    if orient in ("MX", "R180"):
        y0, y1 = height - y1, height - y0
    return x + x0, y + y0, x + x1, y + y1
