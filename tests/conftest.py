# ------------------------------------------------------------------
# conftest.py : fixtures shared by several test files
# ------------------------------------------------------------------

import pytest

from lowtide.layout import build, cells


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """GDS of every registry cell, built once for the session; tests that change a file copy it first."""
    out = tmp_path_factory.mktemp("built")
    build.build(list(cells.NAMES), out)
    return out / "gds"
