# ------------------------------------------------------------------
# cells/__main__.py : print the cell registry
# ------------------------------------------------------------------

import sys

from lowtide.layout.cells import main

sys.exit(main())
