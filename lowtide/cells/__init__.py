# ------------------------------------------------------------------
# cells/__init__.py : registry of lowtide cell generators
# ------------------------------------------------------------------

from lowtide.cells import cpal_buf, fill, inv, tap

GENERATORS = {
    "lowtide__tap_1": tap.generate,
    "lowtide__fill_1": fill.generate,
    "lowtide__inv_1": inv.generate,
    "lowtide__cpal_buf_1": cpal_buf.generate,
}


class UnknownCell(KeyError):
    pass


def generate(name):
    try:
        generator = GENERATORS[name]
    except KeyError:
        known = ", ".join(sorted(GENERATORS))
        raise UnknownCell(f"unknown cell {name}; the library holds {known}") from None
    return generator(name)
